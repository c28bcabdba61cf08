//! Steps 5 and 6: transport and delays (the paper's Section IV, Figs. 7 and 8, eqs. (15) to
//! (20)) and fT by extrapolation, on the delay analysis's own AC sweep per bias (finding D19).
//!
//! Per fit current, from the sweep's frequencies at and above that bias's thermal start:
//! - alpha(w) of the peeled intrinsic T (eq. (9)): the pads found are de-embedded, the outer
//!   elements found are peeled as the hot step does, and alpha = (Z12 - Z21)/zbc.
//! - The two Fig. 7 lines. With the appendix form (A8),
//!   `alpha = alpha0 exp(-j m w tauB)/(1 + j w tauB) sin(w tauC)/(w tauC) exp(-j w tauC)`:
//!   `1/|alpha|^2 = (1/alpha0^2) (1 + w^2 K) + O(w^4)`, `K = tauB^2 + tauC^2/3` (eq. (15):
//!   1/sinc^2(x) = 1 + x^2/3 + O(x^4)), and `Im(alpha)/Re(alpha) = tan(phase) = -w T + O(w^3)`,
//!   `T = (1 + m) tauB + tauC` (eqs. (16), (17)). The first line's intercept gives alpha0 and
//!   slope/intercept gives K; the second line's slope gives -T. With p = 1 + m and c = 3 + p^2,
//!   the two equations give c tauB^2 - 2 p T tauB + T^2 - 3K = 0, so
//!   `tauB = (p T + sqrt(D))/c`, `tauC = (3T - p sqrt(D))/c`, `D = 3 (c K - T^2)` (the root
//!   that gives tauB = tau, tauC = 0 on a single pole at m = 0; D < 0 has no solution and fails
//!   by name).
//! - tauF and the depletion term: re Cbe against re over the fit currents (intercept tauF, slope
//!   the emitter depletion capacitance; finding D18: not against 1/Ic, whose high-injection
//!   knee enters the intercept).
//! - tauec by the low-frequency rule, eq. (20): the low-frequency Re(Z21) of the pad-de-embedded
//!   bn-open two-port times the whole base-collector capacitance at the hot VCB, Cbci + Cbcx +
//!   Cbco (D18), over the window w re Cbe <= 0.1 (D19). With the collector open, the transport
//!   current returns through the base-collector branch, so Z21 = ... - alpha/(G + j w C_BC) with
//!   alpha = alpha0 (1 - j w tau) + O(w^2): Re(Z21) = R21 - alpha0 G/(w C_BC)^2 + O(w^2) for
//!   w C_BC >> G, where R21 C_BC is the paper's tauec and G the junction's conductance (the
//!   paper's large Rbci, open in the network where the hot step does not resolve it). The rule
//!   reads R21 as the intercept of Re(Z21) against 1/w^2 (on the shipped configuration the
//!   1/w^2 term holds Re(Z21) below its plateau up to some 1.5 GHz at 20 uA: G about 16 nS).
//!   tauec against re: intercept tauF + (RE + RC) Cbc by the paper's eq. (19).
//! - fT: |h21| in dB of the pad-de-embedded two-port with bn on the emitter against log f, over
//!   the window where the local slope is within 0.5 dB/decade of -20, f >= 5 fbeta and
//!   |h21| >= 10 dB; fT where the -20 dB/decade line through the window reaches 0 dB; the
//!   window's own slope reported; 1/(2 pi fT) beside tauec.
//! - Row tauc_causal (finding D20): the least over the fit currents of tauC + 3 sigma, sigma
//!   from the two lines' own standard errors (`tau_c_sigma`). tauD of the network: the causal
//!   form `alpha0 exp(-j w tauD)/(1 + j w tauA)` matched to the two lines by its first two
//!   Taylor terms (tauA = sqrt(K), tauD = T - sqrt(K)); 0 where |tauC| is within 3 sigma or
//!   w_max tauD is below 1 mrad.
//!
//! A window holds at least fit::MIN_POINTS points by count; fewer leaves that figure absent,
//! with the reason by name. A figure is never 0 for a step that did not run.

use super::{ExtractError, HotResult, NamedFit, Outer, alg, omega, peel};
use crate::fit::LineFit;
use crate::twoport::{C64, M3, deembed_y3, pad_y2, y2_bn_grounded, z2_bn_open};
use serde::Serialize;

const STEP: &str = "delay";

/// The Fig. 7 window: w tauA <= W_TAU_MAX, tauA the hot step's transport time at that bias
/// (the slope of Im(1/alpha) against w times alpha0, which is T of the lines to first order).
/// Why 0.3: the lines drop, relative to the terms they keep, the next terms of the expansions.
/// Magnitude: (1 + x_B^2)/sinc^2(x_C) = 1 + (x_B^2 + x_C^2/3) + (x_B^2 x_C^2/3 + x_C^4/15) + ...
/// (x_B = w tauB, x_C = w tauC), the dropped part at most (1/3 + 1/15) (w tau)^2 = 0.4 (w tau)^2
/// of the kept one for tauB, tauC <= tau. Phase: tan(w T - (w tauB)^3/3 + ...) = w T (1 +
/// (w T)^2/3 + ...) - (w tauB)^3/3, the dropped part within (w T)^2/3 of the kept one. At
/// w tau = 0.3 that is 3.6 % and 3 % at the window's top, less over the window.
pub const W_TAU_MAX: f64 = 0.3;
/// The eq. (20) window (finding D19): w re Cbe <= 0.1. The rule reads the low-frequency limit of
/// Re(Z21) from a line against 1/w^2 (module doc) that drops the terms of relative size
/// (w re Cbe)^2 (the emitter block's next term, re/(1 + j w re Cbe)), at most 1 % at the
/// window's top.
pub const W_RE_CBE_MAX: f64 = 0.1;
/// fT's window: the local slope of |h21| in dB against log10 f within SLOPE_TOL_DB of -20
/// dB/decade, f at least F_BETA_FACTOR fbeta, |h21| at least H21_MIN_DB (finding D19).
pub const SLOPE_DB: f64 = -20.0;
pub const SLOPE_TOL_DB: f64 = 0.5;
pub const F_BETA_FACTOR: f64 = 5.0;
pub const H21_MIN_DB: f64 = 10.0;
/// Row tauc_causal: tauC + SIGMAS sigma at or above 0 (finding D20).
pub const SIGMAS: f64 = 3.0;
/// tauD is written only where w_max tauD reaches this phase (rad) at the band's top.
pub const TAU_D_MIN_PHASE: f64 = 1e-3;

/// One bias point of the delay analysis's own sweep: the three-port Y (b, c, bn against e;
/// pads in, as measured) and the frequency from which that bias's thermal share passes the
/// thermal rule.
#[derive(Debug, Clone)]
pub struct DelayPoint {
    pub label: String,
    /// The configured fit current (A) that the point was biased to, and the measured one.
    pub target: f64,
    pub ic: f64,
    pub freqs: Vec<f64>,
    pub y3: Vec<M3>,
    pub f_start: f64,
}

/// The two Fig. 7 lines at one bias and what they give.
#[derive(Debug, Clone, Serialize)]
pub struct Fig7 {
    /// 1/|alpha|^2 against w^2 and Im(alpha)/Re(alpha) against w.
    pub magnitude: NamedFit,
    pub phase: NamedFit,
    /// alpha0 from the magnitude line's intercept, the DC-gain alpha0 the network carries
    /// (Ic/(Ic + Ib) of the bench's operating point), and the first over the second.
    pub alpha0_line: f64,
    pub alpha0_dc: f64,
    pub alpha0_ratio: f64,
    /// K = tauB^2 + tauC^2/3 (s^2) and T = (1 + m) tauB + tauC (s), with their standard errors.
    pub k: f64,
    pub k_sigma: f64,
    pub t: f64,
    pub t_sigma: f64,
    pub m: f64,
    pub tau_b: f64,
    pub tau_c: f64,
    pub tau_c_sigma: f64,
    /// The causal form matched by its first two Taylor terms: tauA = sqrt(K), tauD = T - sqrt(K).
    pub tau_a_causal: f64,
    pub tau_d_causal: f64,
    /// The window's frequencies.
    pub f_lo: f64,
    pub f_hi: f64,
}

/// tauec by eq. (20) at one bias.
#[derive(Debug, Clone, Serialize)]
pub struct Tauec {
    /// Re(Z21) against 1/w^2 over the window; its intercept is the low-frequency Re(Z21), R21.
    pub line: NamedFit,
    pub re_z21: f64,
    /// The junction conductance that the line's slope gives, G = -slope C_BC^2/alpha0 (S).
    pub g_bc: f64,
    /// Cbci + Cbcx + Cbco at the hot VCB (F).
    pub c_bc: f64,
    pub tauec: f64,
    pub f_lo: f64,
    pub f_hi: f64,
}

/// fT by extrapolation at one bias.
#[derive(Debug, Clone, Serialize)]
pub struct Ft {
    /// |h21| in dB against log10 f over the window; its slope is the measured roll-off.
    pub line: NamedFit,
    pub slope_db_dec: f64,
    pub slope_std_err: f64,
    pub f_beta: f64,
    pub ft: f64,
    pub inv_2pi_ft: f64,
    pub f_lo: f64,
    pub f_hi: f64,
}

/// Everything the delay analysis found at one fit current. A part that could not be measured
/// holds the reason; its figures are absent.
#[derive(Debug, Clone, Serialize)]
pub struct DelayBias {
    pub label: String,
    pub target: f64,
    pub ic: f64,
    pub f_start: f64,
    pub fig7: Result<Fig7, String>,
    pub tauec: Result<Tauec, String>,
    pub ft: Result<Ft, String>,
    /// tauD written into the elements (s), and the rule that set it.
    pub tau_d: f64,
    pub tau_d_rule: String,
}

impl DelayBias {
    /// 1/(2 pi fT) - tauec (s), where both stand.
    pub fn ft_minus_tauec(&self) -> Option<f64> {
        match (&self.ft, &self.tauec) {
            (Ok(f), Ok(t)) => Some(f.inv_2pi_ft - t.tauec),
            _ => None,
        }
    }
}

/// A line over the fit currents (re Cbe or tauec against re) with its window.
#[derive(Debug, Clone, Serialize)]
pub struct CurrentLine {
    pub line: NamedFit,
    pub intercept: f64,
    pub slope: f64,
    /// The window's currents, lowest first.
    pub ics: Vec<f64>,
    /// Every point (re, y) in rising current, the window's first.
    pub points: Vec<(f64, f64)>,
}

/// The delay analysis of one configuration.
#[derive(Debug, Clone, Serialize)]
pub struct Delays {
    pub m: f64,
    /// The band's top angular frequency that the tauD rule reads (rad/s).
    pub w_max: f64,
    pub per_bias: Vec<DelayBias>,
    /// re Cbe against re: intercept tauF, slope the depletion term.
    pub tau_f: Result<CurrentLine, String>,
    /// tauec against re: intercept tauF + (RE + RC) Cbc by eq. (19).
    pub tauec_line: Result<CurrentLine, String>,
    /// Row tauc_causal: least over the fit currents of tauC + 3 sigma (s); absent when some fit
    /// current has no tauC.
    pub tauc_margin: Option<f64>,
    /// Second figure: tauF from the line against the intercept through the window's first and
    /// last points of the table, 100 (line - two points)/two points.
    pub tau_f_two_point: Option<f64>,
    pub tau_f_two_point_diff_pct: Option<f64>,
    /// Second figure: fT by extrapolation against the frequency where |h21| of the same sweep
    /// falls through 1, at one fit current (set by the caller that has the crossing).
    pub ft_vs_crossing: Option<Result<FtSecond, String>>,
}

/// fT by extrapolation against the unity crossing of |h21| at one fit current.
#[derive(Debug, Clone, Serialize)]
pub struct FtSecond {
    pub label: String,
    pub ft: f64,
    pub crossing: f64,
    /// 100 (fT - crossing)/crossing.
    pub diff_pct: f64,
}

fn step_err(msg: String) -> ExtractError {
    ExtractError::Step { step: STEP, msg }
}

/// Standard errors of a line's slope and intercept and their covariance, from its residuals:
/// with s^2 = SSR/(n - 2), var(slope) = s^2/Sxx (fit::LineFit::slope_std_err squared),
/// var(intercept) = s^2 (1/n + xm^2/Sxx) = var(slope) sum(x^2)/n, cov = -xm var(slope).
pub fn line_errors(l: &LineFit) -> (f64, f64, f64) {
    let n = l.n as f64;
    let vs = l.slope_std_err * l.slope_std_err;
    let sx2 = l.x.iter().map(|x| x * x).sum::<f64>();
    let xm = l.x.iter().sum::<f64>() / n;
    (vs, vs * sx2 / n, -xm * vs)
}

/// tauB and tauC from K and T (module doc) and tauC's standard error by first-order
/// propagation of K's and T's (the two lines are fitted apart, so their errors are taken as
/// independent). With sqrt(D) = r: d r/dK = 3c/(2r), d r/dT = -3T/r, so
/// d tauC/dK = -3p/(2r) and d tauC/dT = (3 + 3pT/r)/c;
/// sigma^2 = (d tauC/dK)^2 sigma_K^2 + (d tauC/dT)^2 sigma_T^2.
pub fn split(k: f64, t: f64, m: f64, k_sigma: f64, t_sigma: f64) -> Result<(f64, f64, f64), String> {
    let p = 1.0 + m;
    let c = 3.0 + p * p;
    let d = 3.0 * (c * k - t * t);
    if !(d > 0.0) || !k.is_finite() || !t.is_finite() {
        return Err(format!("the Fig. 7 lines give K = {k:.6e} s^2 and T = {t:.6e} s with m = {m}: 3 (c K - T^2) = {d:.6e} is not above 0, no tauB and tauC solve them"));
    }
    let r = d.sqrt();
    let tau_b = (p * t + r) / c;
    let tau_c = (3.0 * t - p * r) / c;
    let dk = -3.0 * p / (2.0 * r);
    let dt = (3.0 + 3.0 * p * t / r) / c;
    let sigma = ((dk * k_sigma).powi(2) + (dt * t_sigma).powi(2)).sqrt();
    Ok((tau_b, tau_c, sigma))
}

/// De-embedded (pads found) three-port Y of a delay point at frequency index i.
fn deembedded(p: &DelayPoint, i: usize, pads: [f64; 3]) -> M3 {
    deembed_y3(&p.y3[i], &pad_y2(pads[0], pads[1], pads[2], omega(p.freqs[i])))
}

/// The indices of a delay point's frequencies at and above its thermal start.
fn from_start(p: &DelayPoint) -> Result<Vec<usize>, ExtractError> {
    if p.freqs.len() != p.y3.len() {
        return Err(step_err(format!("{}: {} frequencies against {} three-port Y", p.label, p.freqs.len(), p.y3.len())));
    }
    if !(p.f_start.is_finite() && p.f_start > 0.0) {
        return Err(step_err(format!("{}: thermal start {} Hz is not a frequency above 0", p.label, p.f_start)));
    }
    for (i, w) in p.freqs.windows(2).enumerate() {
        if !(w[1] > w[0]) {
            return Err(step_err(format!("{}: frequency {} ({:e} Hz) does not rise above {:e} Hz", p.label, i + 1, w[1], w[0])));
        }
    }
    Ok((0..p.freqs.len()).filter(|&i| p.freqs[i] >= p.f_start * (1.0 - 1e-12)).collect())
}

/// alpha(w) of the peeled intrinsic T (eq. (9)) at the point's frequencies from its thermal
/// start: (f, alpha).
pub fn alpha_points(p: &DelayPoint, o: &Outer, pads: [f64; 3]) -> Result<Vec<(f64, C64)>, ExtractError> {
    let mut out = Vec::new();
    for i in from_start(p)? {
        let w = omega(p.freqs[i]);
        let z = alg(STEP, z2_bn_open(&deembedded(p, i, pads)))?;
        let zi = peel(&z, w, o, STEP)?;
        let zbc = zi[(1, 1)] - zi[(1, 0)] - o.rci;
        out.push((p.freqs[i], (zi[(0, 1)] - zi[(1, 0)]) / zbc));
    }
    Ok(out)
}

/// The points of a window by count, or the reason by name.
fn window_or(what: &str, label: &str, idx: &[usize], rule: &str) -> Result<(), String> {
    if idx.len() < crate::fit::MIN_POINTS {
        return Err(format!("{label}: {what}: {} frequencies meet {rule}; at least {} needed", idx.len(), crate::fit::MIN_POINTS));
    }
    Ok(())
}

/// The two Fig. 7 lines at one bias over w tau_ref <= W_TAU_MAX, and tauB, tauC with m.
pub fn fig7(label: &str, alpha: &[(f64, C64)], tau_ref: f64, m: f64, alpha0_dc: f64) -> Result<Fig7, String> {
    if !(tau_ref > 0.0 && tau_ref.is_finite()) {
        return Err(format!("{label}: Fig. 7: the hot step's tauA {tau_ref:e} s is not a time above 0"));
    }
    let idx: Vec<usize> = (0..alpha.len()).filter(|&i| omega(alpha[i].0) * tau_ref <= W_TAU_MAX).collect();
    window_or("Fig. 7", label, &idx, &format!("w tauA <= {W_TAU_MAX} (tauA {tau_ref:.4e} s)"))?;
    let w: Vec<f64> = idx.iter().map(|&i| omega(alpha[i].0)).collect();
    let w2: Vec<f64> = w.iter().map(|w| w * w).collect();
    let ia2: Vec<f64> = idx.iter().map(|&i| 1.0 / alpha[i].1.norm_sqr()).collect();
    let ph: Vec<f64> = idx.iter().map(|&i| alpha[i].1.im / alpha[i].1.re).collect();
    let (f_lo, f_hi) = (alpha[idx[0]].0, alpha[idx[idx.len() - 1]].0);
    let win = format!("{f_lo:.4e} Hz to {f_hi:.4e} Hz (w tauA <= {W_TAU_MAX})");
    let la = crate::fit::fit_line(&w2, &ia2).map_err(|e| format!("{label}: 1/|alpha|^2 against w^2: {e}"))?;
    let lb = crate::fit::fit_line(&w, &ph).map_err(|e| format!("{label}: Im(alpha)/Re(alpha) against w: {e}"))?;
    if !(la.intercept > 0.0) {
        return Err(format!("{label}: 1/|alpha|^2 against w^2: intercept {:.6e} is not above 0", la.intercept));
    }
    // K = slope/intercept, var(K) by first-order propagation with the slope-intercept covariance.
    let (vs, vi, cov) = line_errors(&la);
    let (s, i) = (la.slope, la.intercept);
    let k = s / i;
    let vk = vs / (i * i) + s * s * vi / i.powi(4) - 2.0 * s * cov / i.powi(3);
    let k_sigma = vk.max(0.0).sqrt();
    let t = -lb.slope;
    let t_sigma = lb.slope_std_err;
    let (tau_b, tau_c, tau_c_sigma) = split(k, t, m, k_sigma, t_sigma).map_err(|e| format!("{label}: {e}"))?;
    let alpha0_line = 1.0 / i.sqrt();
    let ka = k.max(0.0).sqrt();
    Ok(Fig7 {
        magnitude: NamedFit::new("1/|alpha|^2 against w^2 (Fig. 7)", "w^2 (rad^2/s^2)", "1/|alpha|^2", win.clone(), &la, "values"),
        phase: NamedFit::new("Im(alpha)/Re(alpha) against w (Fig. 7)", "w (rad/s)", "Im(alpha)/Re(alpha)", win, &lb, "range"),
        alpha0_line,
        alpha0_dc,
        alpha0_ratio: alpha0_line / alpha0_dc,
        k,
        k_sigma,
        t,
        t_sigma,
        m,
        tau_b,
        tau_c,
        tau_c_sigma,
        tau_a_causal: ka,
        tau_d_causal: t - ka,
        f_lo,
        f_hi,
    })
}

/// tauD for the network (finding D20): 0 where |tauC| is within SIGMAS sigma, where the causal
/// delay is not above 0, or where w_max tauD is below TAU_D_MIN_PHASE; else the causal delay.
/// Returns (tauD, tauA to write where tauD stays, the rule that set it).
pub fn tau_d_rule(f: &Fig7, w_max: f64) -> (f64, Option<f64>, String) {
    if f.tau_c.abs() <= SIGMAS * f.tau_c_sigma {
        return (0.0, None, format!("|tauC| {:.4e} s within {SIGMAS} sigma ({:.4e} s): tauD = 0", f.tau_c, SIGMAS * f.tau_c_sigma));
    }
    if !(f.tau_d_causal > 0.0) {
        return (0.0, None, format!("the causal delay T - sqrt(K) = {:.4e} s is not above 0: tauD = 0 (tauC {:.4e} s, row tauc_causal reads it)", f.tau_d_causal, f.tau_c));
    }
    if w_max * f.tau_d_causal < TAU_D_MIN_PHASE {
        return (0.0, None, format!("w_max tauD = {:.4e} rad below {TAU_D_MIN_PHASE} rad: tauD = 0", w_max * f.tau_d_causal));
    }
    (f.tau_d_causal, Some(f.tau_a_causal), format!("tauD = T - sqrt(K) = {:.4e} s, tauA = sqrt(K) = {:.4e} s", f.tau_d_causal, f.tau_a_causal))
}

/// tauec by eq. (20): Re(Z21) of the pad-de-embedded bn-open two-port against 1/w^2 over
/// w re Cbe <= W_RE_CBE_MAX from the thermal start; its intercept times c_bc.
pub fn tauec(p: &DelayPoint, pads: [f64; 3], rej: f64, cbe: f64, c_bc: f64, alpha0: f64) -> Result<Result<Tauec, String>, ExtractError> {
    let label = p.label.as_str();
    let mut x = Vec::new();
    let mut y = Vec::new();
    let mut f = Vec::new();
    for i in from_start(p)? {
        let w = omega(p.freqs[i]);
        if w * rej * cbe <= W_RE_CBE_MAX {
            let z = alg(STEP, z2_bn_open(&deembedded(p, i, pads)))?;
            x.push(1.0 / (w * w));
            y.push(z[(1, 0)].re);
            f.push(p.freqs[i]);
        }
    }
    let idx: Vec<usize> = (0..x.len()).collect();
    if let Err(e) = window_or("Re(Z21) (eq. (20))", label, &idx, &format!("w re Cbe <= {W_RE_CBE_MAX} (re Cbe {:.4e} s)", rej * cbe)) {
        return Ok(Err(e));
    }
    let l = match crate::fit::fit_line(&x, &y) {
        Ok(l) => l,
        Err(e) => return Ok(Err(format!("{label}: Re(Z21) against 1/w^2: {e}"))),
    };
    let (f_lo, f_hi) = (f[0], f[f.len() - 1]);
    let win = format!("{f_lo:.4e} Hz to {f_hi:.4e} Hz (w re Cbe <= {W_RE_CBE_MAX})");
    Ok(Ok(Tauec {
        line: NamedFit::new("Re(Z21) against 1/w^2 (Fig. 8, eq. (20))", "1/w^2 (s^2/rad^2)", "Re(Z21) (Ohm)", win, &l, "values"),
        re_z21: l.intercept,
        g_bc: -l.slope * c_bc * c_bc / alpha0,
        c_bc,
        tauec: l.intercept * c_bc,
        f_lo,
        f_hi,
    }))
}

/// h21 of the pad-de-embedded two-port with bn on the emitter at the point's frequencies from
/// its thermal start.
pub fn h21_points(p: &DelayPoint, pads: [f64; 3]) -> Result<Vec<(f64, C64)>, ExtractError> {
    Ok(from_start(p)?
        .into_iter()
        .map(|i| (p.freqs[i], crate::twoport::h21_from_y(&y2_bn_grounded(&deembedded(p, i, pads)))))
        .collect())
}

/// fT by extrapolation (module doc). fbeta from the lowest frequency: for a single pole
/// h21 = beta0/(1 + j f/fbeta), f Re(1/h21)/Im(1/h21) = fbeta at every f. The local slope at a
/// point is the central difference of dB against log10 f (one-sided at the ends). The window is
/// the longest run of consecutive points that meet all three conditions (the lowest on a tie).
pub fn ft(label: &str, h21: &[(f64, C64)]) -> Result<Ft, String> {
    let n = h21.len();
    if n < crate::fit::MIN_POINTS {
        return Err(format!("{label}: fT: {n} frequencies of h21; at least {} needed", crate::fit::MIN_POINTS));
    }
    for (i, (f, h)) in h21.iter().enumerate() {
        if !(f.is_finite() && *f > 0.0 && h.re.is_finite() && h.im.is_finite() && h.norm() > 0.0) {
            return Err(format!("{label}: fT: point {i} ({f:e} Hz, h21 {h}) is not a finite gain at a frequency above 0"));
        }
        if i > 0 && !(*f > h21[i - 1].0) {
            return Err(format!("{label}: fT: frequency {f:e} Hz does not rise above {:e} Hz", h21[i - 1].0));
        }
    }
    let inv0 = C64::from(1.0) / h21[0].1;
    let f_beta = h21[0].0 * inv0.re / inv0.im;
    if !(f_beta > 0.0 && f_beta.is_finite()) {
        return Err(format!("{label}: fT: fbeta from the lowest frequency, f Re(1/h21)/Im(1/h21) = {f_beta:e} Hz, is not above 0"));
    }
    let lf: Vec<f64> = h21.iter().map(|(f, _)| f.log10()).collect();
    let db: Vec<f64> = h21.iter().map(|(_, h)| 20.0 * h.norm().log10()).collect();
    let slope = |i: usize| {
        let (a, b) = if i == 0 { (0, 1) } else if i == n - 1 { (n - 2, n - 1) } else { (i - 1, i + 1) };
        (db[b] - db[a]) / (lf[b] - lf[a])
    };
    let ok: Vec<bool> = (0..n)
        .map(|i| (slope(i) - SLOPE_DB).abs() <= SLOPE_TOL_DB && h21[i].0 >= F_BETA_FACTOR * f_beta && db[i] >= H21_MIN_DB)
        .collect();
    let (mut best, mut start) = ((0usize, 0usize), None);
    for i in 0..=n {
        match (i < n && ok[i], start) {
            (true, None) => start = Some(i),
            (false, Some(s)) => {
                if i - s > best.1 - best.0 {
                    best = (s, i);
                }
                start = None;
            }
            _ => {}
        }
    }
    let (a, b) = best;
    if b - a < crate::fit::MIN_POINTS {
        return Err(format!(
            "{label}: fT: no window of {} points where the local slope is within {SLOPE_TOL_DB} dB/decade of {SLOPE_DB}, f >= {F_BETA_FACTOR} fbeta ({:.4e} Hz) and |h21| >= {H21_MIN_DB} dB; the longest holds {}",
            crate::fit::MIN_POINTS,
            F_BETA_FACTOR * f_beta,
            b - a
        ));
    }
    let l = crate::fit::fit_line(&lf[a..b], &db[a..b]).map_err(|e| format!("{label}: fT line: {e}"))?;
    // The -20 dB/decade line through the window: 0 dB at log10 fT = mean(log10 f + dB/20).
    let lft = (a..b).map(|i| lf[i] + db[i] / 20.0).sum::<f64>() / (b - a) as f64;
    let ft = 10f64.powf(lft);
    let (f_lo, f_hi) = (h21[a].0, h21[b - 1].0);
    let win = format!("{f_lo:.4e} Hz to {f_hi:.4e} Hz (slope within {SLOPE_TOL_DB} dB/decade of -20, f >= {F_BETA_FACTOR} fbeta, |h21| >= {H21_MIN_DB} dB)");
    Ok(Ft {
        line: NamedFit::new("|h21| in dB against log10 f (fT)", "log10(f/Hz)", "|h21| (dB)", win, &l, "range"),
        slope_db_dec: l.slope,
        slope_std_err: l.slope_std_err,
        f_beta,
        ft,
        inv_2pi_ft: 1.0 / (2.0 * std::f64::consts::PI * ft),
        f_lo,
        f_hi,
    })
}

/// The window of a line over the fit currents (rising current): from the lowest current while
/// each local slope departs from the one before it by at most SLOPE_STEP_TOL, at least
/// fit::MIN_POINTS points. The lines against re have for slope the emitter depletion
/// capacitance, which rises smoothly with VBE (by 1.2 % to 1.5 % a doubling of the current on
/// the shipped configuration), so a slope against the first (the RE line's rule, hot::
/// current_window) stops where nothing bends; the high-injection knee (D18) is a bend, 13 %
/// in one step there.
pub const SLOPE_STEP_TOL: f64 = 0.02;

pub fn step_window(x: &[f64], y: &[f64], what: &str) -> Result<usize, String> {
    let min = crate::fit::MIN_POINTS;
    if x.len() != y.len() || x.len() < min {
        return Err(format!("{what}: {} currents against {} values; at least {min} needed", x.len(), y.len()));
    }
    let slope = |k: usize| (y[k] - y[k - 1]) / (x[k] - x[k - 1]);
    let mut n = 2;
    while n < x.len() {
        let (a, b) = (slope(n - 1), slope(n));
        if !(((b / a) - 1.0).abs() <= SLOPE_STEP_TOL) {
            break;
        }
        n += 1;
    }
    if n < min {
        return Err(format!("{what}: the local slope stays within {}% of the one before over only {n} currents; at least {min} needed", SLOPE_STEP_TOL * 100.0));
    }
    Ok(n)
}

/// A line of `y` against re over the fit currents (rising current) over `step_window`.
pub fn current_line(name: &str, y_label: &str, ics: &[f64], re: &[f64], y: &[f64]) -> Result<CurrentLine, String> {
    let n = step_window(re, y, name)?;
    let l = crate::fit::fit_line(&re[..n], &y[..n]).map_err(|e| format!("{name}: {e}"))?;
    let win = format!("{:.4e} A to {:.4e} A", ics[0], ics[n - 1]);
    Ok(CurrentLine {
        line: NamedFit::new(name, "re (Ohm)", y_label, win, &l, "values"),
        intercept: l.intercept,
        slope: l.slope,
        ics: ics[..n].to_vec(),
        points: re.iter().zip(y).map(|(a, b)| (*a, *b)).collect(),
    })
}

/// The intercept of the line through two points (x1, y1), (x2, y2): (y1 x2 - y2 x1)/(x2 - x1).
pub fn two_point_intercept(p1: (f64, f64), p2: (f64, f64)) -> f64 {
    (p1.1 * p2.0 - p2.1 * p1.0) / (p2.0 - p1.0)
}

/// Row tauc_causal's figure: the least over the fit currents of tauC + SIGMAS sigma (s), with
/// the bias that gives it; absent over no fit current and when some fit current has no tauC
/// (a figure over a part of the currents would hide the one that failed).
pub fn tauc_margin(per_bias: &[DelayBias]) -> Result<Option<(String, f64)>, crate::fit::FitError> {
    let mut v = Vec::new();
    for b in per_bias {
        match &b.fig7 {
            Ok(f) => v.push((b.label.as_str(), f.tau_c + SIGMAS * f.tau_c_sigma)),
            Err(_) => return Ok(None),
        }
    }
    Ok(crate::fit::least(v)?.map(|(n, x)| (n.to_string(), x)))
}

/// The delay analysis of every fit current. `points` and `hot` are paired by index (the same
/// bias); `outer` and `pads` are the extraction's; `w_max` the band's top (rad/s). The elements
/// of each fit current take the tauD (and, where tauD stays, tauA) of the rule.
pub fn analyse(points: &[DelayPoint], hot: &mut [HotResult], outer: &Outer, pads: [f64; 3], m: f64, w_max: f64) -> Result<Delays, ExtractError> {
    if points.len() != hot.len() {
        return Err(step_err(format!("{} delay points against {} fit currents", points.len(), hot.len())));
    }
    if !(w_max > 0.0 && w_max.is_finite()) || !m.is_finite() || m < 0.0 {
        return Err(step_err(format!("w_max {w_max} rad/s and m {m}: not a band's top and an excess-phase factor at or above 0")));
    }
    for w in hot.windows(2) {
        if !(w[1].ic > w[0].ic) {
            return Err(step_err(format!("fit currents do not rise: {} ({:e} A) after {} ({:e} A)", w[1].label, w[1].ic, w[0].label, w[0].ic)));
        }
    }
    let mut per_bias = Vec::new();
    for (p, h) in points.iter().zip(hot.iter_mut()) {
        let el = h.elements.clone();
        let alpha = alpha_points(p, outer, pads)?;
        let f7 = fig7(&p.label, &alpha, el.tau_a, m, el.alpha0);
        let c_bc = el.cbci + outer.cbcx + outer.cbco;
        let te = tauec(p, pads, el.rej, el.cbe, c_bc, el.alpha0)?;
        let ftr = ft(&p.label, &h21_points(p, pads)?);
        let (tau_d, tau_a, rule) = match &f7 {
            Ok(f) => tau_d_rule(f, w_max),
            Err(e) => (0.0, None, format!("no Fig. 7 lines ({e}): tauD = 0")),
        };
        h.elements.tau_d = tau_d;
        if let Some(a) = tau_a {
            h.elements.tau_a = a;
        }
        per_bias.push(DelayBias { label: p.label.clone(), target: p.target, ic: p.ic, f_start: p.f_start, fig7: f7, tauec: te, ft: ftr, tau_d, tau_d_rule: rule });
    }
    let ics: Vec<f64> = hot.iter().map(|h| h.ic).collect();
    let re: Vec<f64> = hot.iter().map(|h| h.elements.rej).collect();
    let rc: Vec<f64> = hot.iter().map(|h| h.elements.rej * h.elements.cbe).collect();
    let tau_f = current_line("re Cbe against re (tauF)", "re Cbe (s)", &ics, &re, &rc);
    let tauec_line = match per_bias.iter().map(|b| b.tauec.as_ref().map(|t| t.tauec).map_err(|e| e.clone())).collect::<Result<Vec<f64>, String>>() {
        Ok(y) => current_line("tauec against re (eq. (19))", "tauec (s)", &ics, &re, &y),
        Err(e) => Err(format!("tauec against re: a fit current has no tauec ({e})")),
    };
    let tauc_margin = tauc_margin(&per_bias).map_err(|e| step_err(e.to_string()))?.map(|(_, v)| v);
    let (tau_f_two_point, tau_f_two_point_diff_pct) = match &tau_f {
        Ok(l) => {
            let k = l.ics.len() - 1;
            let t2 = two_point_intercept(l.points[0], l.points[k]);
            (Some(t2), Some(100.0 * (l.intercept - t2) / t2))
        }
        Err(_) => (None, None),
    };
    Ok(Delays { m, w_max, per_bias, tau_f, tauec_line, tauc_margin, tau_f_two_point, tau_f_two_point_diff_pct, ft_vs_crossing: None })
}

