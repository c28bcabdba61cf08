//! Measurements of the emitter follower with an RC line (plan section 8.4, issue 8): the 50 %
//! delay of a small step, the -3 dB frequency of V(out)/V(in), the step-halving check, and the
//! figures of rows `ef_delay` and `ef_bandwidth`; and the readers of the transient and AC
//! `wrdata` records that these take, through the project's strict parser (`wrdata.rs`).
//!
//! Every function fails by name on input it cannot measure: vectors of unequal length, a scale
//! that does not rise, a NaN or infinity, a reference point outside the record, a step of zero
//! (or one so small against its DC level that its 50 % value rounds onto one of its ends), no
//! crossing. Nothing is defaulted.
//!
//! Definitions.
//! - `delay_50`: each waveform is taken relative to its value at `t[0]` (the operating point);
//!   its settled change is its value at `t_settle` (linearly interpolated) less that value; its
//!   50 % crossing is the first time, in the direction of its change, at which it reaches half its
//!   settled change, linearly interpolated between the two samples that bracket it. A sample
//!   strictly before `t_settle` must stand at or past 50 %: since the value at `t_settle` is the
//!   whole change, a waveform reaches its 50 % by `t_settle` on the interpolant whatever it does,
//!   so that is the rule with teeth; a waveform that passes 50 % only in the last interval before
//!   `t_settle` (or the one that holds it) is read mid-step and fails (`Never50`). delay = tout50 - tin50 (negative when the output crosses first).
//! - `bandwidth_3db`: the gain reference is |H(f_ref)|, with |H| in dB interpolated linearly in
//!   ln f between the samples around `f_ref`; the -3 dB frequency is the first frequency above
//!   `f_ref` where |H| falls to reference/sqrt(2), with |H| in dB interpolated linearly in ln f.
//! - Row figures: the delay bound is the larger of 5 % of the full circuit's delay and 2 ps (the
//!   specification's timed-path bound); the margin is bound - |d_net - d_full|; the bandwidth
//!   error is 100 |f_net - f_full| / f_full.

use crate::wrdata::{self, WrError};
use num_complex::Complex64;
use std::path::Path;

/// The specification's floor of the delay bound, in seconds (2 ps).
pub const DELAY_FLOOR_S: f64 = 2e-12;
/// The specification's relative delay bound (5 %).
pub const DELAY_REL: f64 = 0.05;

#[derive(Debug, thiserror::Error)]
pub enum MeasureError {
    #[error("{what}: {a} holds {na} samples, {b} holds {nb}: unequal lengths")]
    Lengths { what: &'static str, a: &'static str, na: usize, b: &'static str, nb: usize },
    #[error("{what}: {n} point(s), at least 2 needed")]
    TooFew { what: &'static str, n: usize },
    #[error("{what}: {name}[{k}] = {value:e} does not rise above {name}[{}] = {prev:e}", k - 1)]
    NotRising { what: &'static str, name: &'static str, k: usize, prev: f64, value: f64 },
    #[error("{what}: {name}[{k}] is not a finite number ({value})")]
    NotFinite { what: &'static str, name: &'static str, k: usize, value: String },
    #[error("{what}: f[0] = {f0:e} Hz is not above 0 (the interpolation is in ln f)")]
    NotPositive { what: &'static str, f0: f64 },
    #[error("delay_50: t_settle = {t_settle:e} s lies outside the record, above {t0:e} s up to {t1:e} s")]
    SettleOutside { t_settle: f64, t0: f64, t1: f64 },
    #[error("delay_50: {which}: a step of zero ({v0:e} V at t[0] and at t_settle = {t_settle:e} s)")]
    ZeroStep { which: &'static str, v0: f64, t_settle: f64 },
    #[error(
        "delay_50: {which}: a step of {step:e} V from {v0:e} V is below the resolution of its level: no 50 % value lies strictly between its ends in binary"
    )]
    StepUnresolved { which: &'static str, v0: f64, step: f64 },
    #[error(
        "delay_50: {which}: never reaches 50 % of its step ({step:e} V) at a sample before t_settle = {t_settle:e} s{}",
        match last_before { Some((t, x)) => format!(" (the last sample before it, at {t:e} s, stands at {x:.6} of the step)"), None => String::new() }
    )]
    Never50 { which: &'static str, step: f64, t_settle: f64, last_before: Option<(f64, f64)> },
    #[error("bandwidth_3db: f_ref = {f_ref:e} Hz lies outside the sweep {f0:e} Hz to {f1:e} Hz")]
    RefOutside { f_ref: f64, f0: f64, f1: f64 },
    #[error("bandwidth_3db: |H| is zero at f = {f:e} Hz: no gain in dB")]
    ZeroGain { f: f64 },
    #[error(
        "bandwidth_3db: no -3 dB crossing: |H| stays above {target:e} (reference {gain_ref:e} at {f_ref:e} Hz, over sqrt(2)) up to the sweep's end {f_last:e} Hz; least |H| after f_ref {least:e}"
    )]
    NoCrossing { f_ref: f64, gain_ref: f64, target: f64, f_last: f64, least: f64 },
    #[error(
        "step halving: the delay moves by {figure:e} of itself (full step {d_full:e} s, half step {d_half:e} s), past the bound {bound:e}: the circuit is not linear at this step"
    )]
    NotLinear { d_full: f64, d_half: f64, figure: f64, bound: f64 },
    #[error("step halving: {what}")]
    HalvingInput { what: String },
    #[error("{what}: no value (an empty set has no worst)")]
    Empty { what: &'static str },
    #[error("{file}: the scale is `{found}`; a {kind} record has `{want}`")]
    Scale { file: String, kind: &'static str, found: String, want: &'static str },
    #[error("{file}: {vector}: an imaginary part in a real record")]
    NotReal { file: String, vector: String },
    #[error("{file}: {den} is zero at {f:e} Hz: no ratio {num}/{den}")]
    ZeroDenominator { file: String, num: String, den: String, f: f64 },
    #[error(transparent)]
    Wrdata(#[from] WrError),
}

pub type Result<T> = std::result::Result<T, MeasureError>;

/// The 50 % delay of a step and what it was measured from (times in s, steps in V).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Delay {
    /// The input's 50 % crossing.
    pub tin50: f64,
    /// The output's 50 % crossing.
    pub tout50: f64,
    /// tout50 - tin50; negative when the output crosses first.
    pub delay: f64,
    /// The input's settled change: vin(t_settle) - vin[0].
    pub vin_step: f64,
    /// The output's settled change: vout(t_settle) - vout[0].
    pub vout_step: f64,
}

/// The -3 dB frequency and its gain reference.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bw {
    /// The first frequency above f_ref where |H| falls to gain_ref/sqrt(2), in Hz.
    pub f3db: f64,
    /// |H(f_ref)|.
    pub gain_ref: f64,
}

fn check_finite(what: &'static str, name: &'static str, x: &[f64]) -> Result<()> {
    match x.iter().position(|v| !v.is_finite()) {
        Some(k) => Err(MeasureError::NotFinite { what, name, k, value: x[k].to_string() }),
        None => Ok(()),
    }
}

fn check_rising(what: &'static str, name: &'static str, x: &[f64]) -> Result<()> {
    match (1..x.len()).find(|&k| x[k] <= x[k - 1]) {
        Some(k) => Err(MeasureError::NotRising { what, name, k, prev: x[k - 1], value: x[k] }),
        None => Ok(()),
    }
}

/// The index i of the interval [x[i], x[i+1]] that holds `v`, for x[0] <= v <= x[n-1] and n >= 2
/// (x strictly rising); the last interval for v = x[n-1].
fn interval(x: &[f64], v: f64) -> usize {
    let p = x.partition_point(|&a| a <= v); // first index with x > v
    p.saturating_sub(1).min(x.len() - 2)
}

/// Linear interpolation of (x, y) at v inside [x[i], x[i+1]].
fn lerp(x: &[f64], y: &[f64], i: usize, v: f64) -> f64 {
    if v == x[i] {
        return y[i];
    }
    y[i] + (y[i + 1] - y[i]) * (v - x[i]) / (x[i + 1] - x[i])
}

/// The 50 % crossing of one waveform (see the module's definitions); returns (time, step).
fn crossing(which: &'static str, t: &[f64], v: &[f64], t_settle: f64) -> Result<(f64, f64)> {
    let i = interval(t, t_settle);
    let settled = lerp(t, v, i, t_settle);
    let step = settled - v[0];
    if step == 0.0 {
        return Err(MeasureError::ZeroStep { which, v0: v[0], t_settle });
    }
    let s = step.signum();
    let half = v[0] + 0.5 * step;
    if !(s * (half - v[0]) > 0.0 && s * (settled - half) > 0.0) {
        return Err(MeasureError::StepUnresolved { which, v0: v[0], step });
    }
    // Samples strictly before t_settle: index 0..=last (t[i] <= t_settle, and t_settle > t[0]).
    let last = if t[i] < t_settle { i } else { i - 1 };
    for k in 1..=last {
        if s * (v[k] - half) >= 0.0 {
            // s * (v[k-1] - half) < 0 here (the first such k; index 0 is 50 % short of it).
            let tc = if v[k] == half { t[k] } else { t[k - 1] + (half - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]) };
            return Ok((tc, step));
        }
    }
    let last_before = if last >= 1 { Some((t[last], (v[last] - v[0]) / step)) } else { None };
    Err(MeasureError::Never50 { which, step, t_settle, last_before })
}

/// The 50 % delay of a step from `vin` to `vout` on the time record `t` (see the module's
/// definitions). Fails by name on unequal lengths, fewer than 2 samples, t not strictly rising,
/// a NaN or infinity, `t_settle` outside (t[0], t[n-1]], a step of zero or one whose 50 % level
/// rounds onto one of its ends, and a waveform that has not reached its 50 % at a sample strictly
/// before `t_settle`.
pub fn delay_50(t: &[f64], vin: &[f64], vout: &[f64], t_settle: f64) -> Result<Delay> {
    const W: &str = "delay_50";
    if vin.len() != t.len() {
        return Err(MeasureError::Lengths { what: W, a: "t", na: t.len(), b: "vin", nb: vin.len() });
    }
    if vout.len() != t.len() {
        return Err(MeasureError::Lengths { what: W, a: "t", na: t.len(), b: "vout", nb: vout.len() });
    }
    if t.len() < 2 {
        return Err(MeasureError::TooFew { what: W, n: t.len() });
    }
    check_finite(W, "t", t)?;
    check_finite(W, "vin", vin)?;
    check_finite(W, "vout", vout)?;
    check_rising(W, "t", t)?;
    if t_settle.is_nan() || t_settle <= t[0] || t_settle > t[t.len() - 1] {
        return Err(MeasureError::SettleOutside { t_settle, t0: t[0], t1: t[t.len() - 1] });
    }
    let (tin50, vin_step) = crossing("input", t, vin, t_settle)?;
    let (tout50, vout_step) = crossing("output", t, vout, t_settle)?;
    Ok(Delay { tin50, tout50, delay: tout50 - tin50, vin_step, vout_step })
}

/// The -3 dB frequency of `h` over the sweep `f` against the gain reference |H(f_ref)| (see the
/// module's definitions). Fails by name on unequal lengths, fewer than 2 points, f not strictly
/// rising or not above 0, a NaN or infinity, |H| = 0 at a point, `f_ref` outside the sweep, and
/// no crossing above `f_ref`.
pub fn bandwidth_3db(f: &[f64], h: &[Complex64], f_ref: f64) -> Result<Bw> {
    const W: &str = "bandwidth_3db";
    if h.len() != f.len() {
        return Err(MeasureError::Lengths { what: W, a: "f", na: f.len(), b: "h", nb: h.len() });
    }
    if f.len() < 2 {
        return Err(MeasureError::TooFew { what: W, n: f.len() });
    }
    check_finite(W, "f", f)?;
    if let Some(k) = h.iter().position(|z| !(z.re.is_finite() && z.im.is_finite())) {
        return Err(MeasureError::NotFinite { what: W, name: "h", k, value: h[k].to_string() });
    }
    check_rising(W, "f", f)?;
    if f[0] <= 0.0 {
        return Err(MeasureError::NotPositive { what: W, f0: f[0] });
    }
    if f_ref.is_nan() || f_ref < f[0] || f_ref > f[f.len() - 1] {
        return Err(MeasureError::RefOutside { f_ref, f0: f[0], f1: f[f.len() - 1] });
    }
    if let Some(k) = h.iter().position(|z| z.norm() == 0.0) {
        return Err(MeasureError::ZeroGain { f: f[k] });
    }
    let u: Vec<f64> = f.iter().map(|x| x.ln()).collect();
    let db: Vec<f64> = h.iter().map(|z| 20.0 * z.norm().log10()).collect();
    let u_ref = f_ref.ln();
    let i = interval(f, f_ref);
    let db_ref = lerp(&u, &db, i, u_ref);
    let gain_ref = 10f64.powf(db_ref / 20.0);
    // 20 log10(1/sqrt(2)) = -10 log10(2).
    let target = db_ref - 10.0 * 2f64.log10();
    // The first interval starts at f_ref itself (on the same line as the samples around it).
    let (mut u0, mut d0) = (u_ref, db_ref);
    for k in i + 1..f.len() {
        if u[k] <= u_ref {
            continue; // f_ref on a sample: the interval above it
        }
        if db[k] <= target {
            let uc = if db[k] == target { u[k] } else { u0 + (target - d0) * (u[k] - u0) / (db[k] - d0) };
            return Ok(Bw { f3db: uc.exp(), gain_ref });
        }
        (u0, d0) = (u[k], db[k]);
    }
    let least = h[i + 1..].iter().map(|z| z.norm()).fold(f64::INFINITY, f64::min);
    Err(MeasureError::NoCrossing { f_ref, gain_ref, target: 10f64.powf(target / 20.0), f_last: f[f.len() - 1], least })
}

/// The step-halving check: |d_half - d_full| / |d_full| (the delay's relative move when the step
/// is halved) at most `bound`, else `NotLinear` naming both delays and the bound. Returns the
/// figure. A delay that is zero or not finite, and a bound that is not finite and positive, fail.
pub fn linear_enough(d_full: f64, d_half: f64, bound: f64) -> Result<f64> {
    if !(d_full.is_finite() && d_half.is_finite()) {
        return Err(MeasureError::HalvingInput { what: format!("a delay is not finite (full {d_full}, half {d_half})") });
    }
    if d_full == 0.0 {
        return Err(MeasureError::HalvingInput { what: "the full step's delay is zero: no normalised figure".into() });
    }
    if !(bound.is_finite() && bound > 0.0) {
        return Err(MeasureError::HalvingInput { what: format!("bound {bound} is not finite and positive") });
    }
    let figure = (d_half - d_full).abs() / d_full.abs();
    if figure > bound {
        return Err(MeasureError::NotLinear { d_full, d_half, figure, bound });
    }
    Ok(figure)
}

/// The specification's delay bound in ps for the full circuit's delay `d_full` in s: the larger
/// of 5 % of |d_full| and 2 ps. NaN when `d_full` is not finite (a NaN meets no bound).
pub fn delay_bound_ps(d_full: f64) -> f64 {
    if !d_full.is_finite() {
        return f64::NAN;
    }
    (DELAY_REL * d_full.abs()).max(DELAY_FLOOR_S) * 1e12
}

/// Row `ef_delay`'s figure for one case, in ps: bound - |d_net - d_full| (delays in s); at least
/// 0 meets the row. NaN when a delay is not finite.
pub fn delay_margin_ps(d_full: f64, d_net: f64) -> f64 {
    if !(d_full.is_finite() && d_net.is_finite()) {
        return f64::NAN;
    }
    delay_bound_ps(d_full) - (d_net - d_full).abs() * 1e12
}

/// Row `ef_bandwidth`'s figure for one case, in %: 100 |f_net - f_full| / f_full. NaN when a
/// frequency is not finite or f_full is not above 0.
pub fn bw_err_pct(f_full: f64, f_net: f64) -> f64 {
    if !(f_full.is_finite() && f_net.is_finite() && f_full > 0.0) {
        return f64::NAN;
    }
    100.0 * (f_net - f_full).abs() / f_full
}

/// The least of `values` with its index (the first on a tie), for a row's worst margin. Fails on
/// an empty slice and on a value that is not finite.
pub fn least(values: &[f64]) -> Result<(usize, f64)> {
    pick("least", values, |a, b| a < b)
}

/// The greatest of `values` with its index (the first on a tie), for a row's worst error. Fails
/// on an empty slice and on a value that is not finite.
pub fn greatest(values: &[f64]) -> Result<(usize, f64)> {
    pick("greatest", values, |a, b| a > b)
}

fn pick(what: &'static str, values: &[f64], better: impl Fn(f64, f64) -> bool) -> Result<(usize, f64)> {
    check_finite(what, "values", values)?;
    let mut it = values.iter().copied().enumerate();
    let mut best = it.next().ok_or(MeasureError::Empty { what })?;
    for (k, v) in it {
        if better(v, best.1) {
            best = (k, v);
        }
    }
    Ok(best)
}

/// A transient record: time and two node voltages.
#[derive(Debug, Clone, PartialEq)]
pub struct Tran {
    pub file: String,
    pub t: Vec<f64>,
    pub vin: Vec<f64>,
    pub vout: Vec<f64>,
}

impl Tran {
    /// `delay_50` on this record.
    pub fn delay_50(&self, t_settle: f64) -> Result<Delay> {
        delay_50(&self.t, &self.vin, &self.vout, t_settle)
    }
}

/// An AC record: frequency and the ratio of two complex vectors.
#[derive(Debug, Clone, PartialEq)]
pub struct Ac {
    pub file: String,
    pub f: Vec<f64>,
    pub h: Vec<Complex64>,
}

impl Ac {
    /// `bandwidth_3db` on this record.
    pub fn bandwidth_3db(&self, f_ref: f64) -> Result<Bw> {
        bandwidth_3db(&self.f, &self.h, f_ref)
    }
}

/// Reads a transient `wrdata` record (`set wr_vecnames`, `set wr_singlescale`, one real column a
/// vector) holding `vin` and `vout` (for example `v(in)`, `v(out)`): the wrdata parser's checks,
/// then a scale named `time` and at least 2 rows.
pub fn read_tran(path: &Path, vin: &str, vout: &str) -> Result<Tran> {
    let tab = wrdata::read(path, &[vin, vout], false)?;
    if !tab.scale_name.eq_ignore_ascii_case("time") {
        return Err(MeasureError::Scale { file: tab.file, kind: "transient", found: tab.scale_name, want: "time" });
    }
    if tab.scale.len() < 2 {
        return Err(MeasureError::TooFew { what: "read_tran", n: tab.scale.len() });
    }
    let real = |name: &str| -> Result<Vec<f64>> {
        // Present: the parser checked the header against [vin, vout].
        let v = tab.get(name).expect("checked by wrdata::read");
        if v.iter().any(|z| z.im != 0.0) {
            return Err(MeasureError::NotReal { file: tab.file.clone(), vector: name.to_string() });
        }
        Ok(v.iter().map(|z| z.re).collect())
    };
    let (vi, vo) = (real(vin)?, real(vout)?);
    Ok(Tran { file: tab.file.clone(), t: tab.scale.clone(), vin: vi, vout: vo })
}

/// Reads an AC `wrdata` record (a real and an imaginary column a vector) holding `num` and `den`
/// and returns H = num/den per frequency: the wrdata parser's checks, then a scale named
/// `frequency`, at least 2 rows and `den` nowhere zero.
pub fn read_ac_ratio(path: &Path, num: &str, den: &str) -> Result<Ac> {
    let tab = wrdata::read(path, &[num, den], true)?;
    if !tab.scale_name.eq_ignore_ascii_case("frequency") {
        return Err(MeasureError::Scale { file: tab.file, kind: "AC", found: tab.scale_name, want: "frequency" });
    }
    if tab.scale.len() < 2 {
        return Err(MeasureError::TooFew { what: "read_ac_ratio", n: tab.scale.len() });
    }
    let (n, d) = (tab.get(num).expect("checked by wrdata::read"), tab.get(den).expect("checked by wrdata::read"));
    let mut h = Vec::with_capacity(n.len());
    for k in 0..n.len() {
        if d[k].norm() == 0.0 {
            return Err(MeasureError::ZeroDenominator { file: tab.file.clone(), num: num.into(), den: den.into(), f: tab.scale[k] });
        }
        h.push(n[k] / d[k]);
    }
    Ok(Ac { file: tab.file.clone(), f: tab.scale.clone(), h })
}
