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
//!   w_max tauD is below 1 mrad. The network and the written file carry exp(-j w tauD) as the
//!   second-order Pade all-pass (`network::delay_allpass`), which keeps the same two Taylor
//!   terms; the rule sets no upper limit on tauD, where that form's phase error, (w tauD)^5/720
//!   to leading order, would grow (0.026 rad at w tauD = 1.9, tauD = 1 ps at 300 GHz).
//!
//! A window holds at least fit::MIN_POINTS points by count; fewer leaves that figure absent,
//! with the reason by name, but for the Fig. 7 lines: without them a fit current's tauD is not
//! measured, and the analysis stops by name (`tau_d_unmeasured`). A figure is never 0 for a
//! step that did not run.
//!
//! Second figures (issue 9), each with a bound derived from the approximation that sets it:
//! tauF of the line against the intercept through the window's first and last points
//! (`tau_f_two_point_bound_pct`), and fT by extrapolation against the frequency where |h21| of
//! the bench run (a second deck and run, on the fit grid) falls through 1 (`FtSecond`,
//! `ft_crossing_bound_pct`).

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
/// window's top, and the transport's own next term, (w tauA)^2 of its first, of the same size
/// on a quasi-static device (tauA near re Cbe). The known-answer test bounds the rule by the
/// first alone and lists where the second shows (signoff/pending, miss:known_answer:
/// delay_exact_tauec_*).
pub const W_RE_CBE_MAX: f64 = 0.1;
/// fT's window: the local slope of |h21| in dB against log10 f within SLOPE_TOL_DB of -20
/// dB/decade, f at least F_BETA_FACTOR fbeta, |h21| at least H21_MIN_DB (finding D19).
pub const SLOPE_DB: f64 = -20.0;
pub const SLOPE_TOL_DB: f64 = 0.5;
pub const F_BETA_FACTOR: f64 = 5.0;
pub const H21_MIN_DB: f64 = 10.0;
/// The names of the delay analysis's lines, each its own plot in the report: none is the name
/// of another step's fit (the hot step's Fig. 7 line over the fit grid is
/// "1/|alpha|^2 against w^2 (Fig. 7)"; these are on the delay sweep).
pub const FIG7_MAGNITUDE: &str = "1/|alpha|^2 against w^2 (Fig. 7, delay sweep)";
pub const FIG7_PHASE: &str = "Im(alpha)/Re(alpha) against w (Fig. 7, delay sweep)";
pub const TAUEC_RE_Z21: &str = "Re(Z21) against 1/w^2 (Fig. 8, eq. (20), delay sweep)";
pub const FT_H21: &str = "|h21| in dB against log10 f (fT, delay sweep)";
pub const TAU_F_LINE: &str = "re Cbe against re (tauF)";
pub const TAUEC_LINE: &str = "tauec against re (eq. (19))";
/// Every name above, in the order the report draws them.
pub const LINE_NAMES: [&str; 6] = [FIG7_MAGNITUDE, FIG7_PHASE, TAUEC_RE_Z21, FT_H21, TAU_F_LINE, TAUEC_LINE];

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
    /// 1/|alpha|^2 against w^2 and Im(alpha)/Re(alpha) against w, each with every point from
    /// the thermal start (the window's marked), for the plots.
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
    /// Its plot data hold every point from the thermal start, the window's marked.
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
    /// |h21| in dB against log10 f over the window; its slope is the measured roll-off. Its plot
    /// data hold every point from the thermal start, the window's marked.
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

/// A line over the fit currents (re Cbe or tauec against re) with its window; its plot data
/// hold every fit current, the window's marked.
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
    /// Eq. (19)'s intercept from the elements: tauF of the re Cbe line plus (RE + RCX + RCI)
    /// times the mean C_BC over the tauec line's window (s); absent without both lines.
    pub tauec_intercept_eq19: Option<f64>,
    /// Row tauc_causal: least over the fit currents of tauC + 3 sigma (s); absent when some fit
    /// current has no tauC.
    pub tauc_margin: Option<f64>,
    /// Second figure: tauF from the line against the intercept through the window's first and
    /// last points (the same points the line takes), 100 (line - two points)/two points, held to
    /// `tau_f_two_point_bound_pct`. A check of the line's fit against its window rule; the
    /// check from the written elements is the test `tau_f_from_two_rows_of_elements_csv`
    /// (tests/decks.rs).
    pub tau_f_two_point: Option<f64>,
    pub tau_f_two_point_diff_pct: Option<f64>,
    /// Second figure: fT by extrapolation against the frequency where |h21| of the bench run
    /// (a second deck and run) falls through 1, at one fit current (set by the caller that has
    /// the bench run).
    pub ft_vs_crossing: Option<Result<FtSecond, String>>,
}

/// fT by extrapolation (the delay deck) against the unity crossing of |h21| of the bench run
/// at the same fit current, both pad-de-embedded with the pads found.
#[derive(Debug, Clone, Serialize)]
pub struct FtSecond {
    pub label: String,
    pub ft: f64,
    pub crossing: f64,
    /// 100 (fT - crossing)/crossing.
    pub diff_pct: f64,
    /// The bound on |diff_pct| (`ft_crossing_bound_pct`).
    pub bound_pct: f64,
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
    // alpha0_ratio divides by the DC alpha0.
    if !(alpha0_dc > 0.0 && alpha0_dc.is_finite()) {
        return Err(format!("{label}: Fig. 7: the DC alpha0 {alpha0_dc:e} is not finite and above 0; alpha0_ratio divides by it"));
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
    // Every point from the thermal start for the plots, the window's marked.
    let w_all: Vec<f64> = alpha.iter().map(|(f, _)| omega(*f)).collect();
    let w2_all: Vec<f64> = w_all.iter().map(|w| w * w).collect();
    let ia2_all: Vec<f64> = alpha.iter().map(|(_, a)| 1.0 / a.norm_sqr()).collect();
    let ph_all: Vec<f64> = alpha.iter().map(|(_, a)| a.im / a.re).collect();
    let mut in_win = vec![false; alpha.len()];
    for &i in &idx {
        in_win[i] = true;
    }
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
    let plot_err = |e: ExtractError| format!("{label}: {e}");
    let magnitude = NamedFit::new(FIG7_MAGNITUDE, "w^2 (rad^2/s^2)", "1/|alpha|^2", win.clone(), &la, "values").with_data(STEP, &w2_all, &ia2_all, &in_win).map_err(plot_err)?;
    let phase = NamedFit::new(FIG7_PHASE, "w (rad/s)", "Im(alpha)/Re(alpha)", win, &lb, "range").with_data(STEP, &w_all, &ph_all, &in_win).map_err(plot_err)?;
    Ok(Fig7 {
        magnitude,
        phase,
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
    // Every point from the thermal start (for the plot), the window's marked.
    let (mut x_all, mut y_all, mut in_win) = (Vec::new(), Vec::new(), Vec::new());
    let mut x = Vec::new();
    let mut y = Vec::new();
    let mut f = Vec::new();
    for i in from_start(p)? {
        let w = omega(p.freqs[i]);
        let z = alg(STEP, z2_bn_open(&deembedded(p, i, pads)))?;
        let inside = w * rej * cbe <= W_RE_CBE_MAX;
        x_all.push(1.0 / (w * w));
        y_all.push(z[(1, 0)].re);
        in_win.push(inside);
        if inside {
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
    let (re_z21, g_bc, tauec) = match tauec_of_line(label, &l, c_bc, alpha0) {
        Ok(v) => v,
        Err(e) => return Ok(Err(e)),
    };
    let (f_lo, f_hi) = (f[0], f[f.len() - 1]);
    let win = format!("{f_lo:.4e} Hz to {f_hi:.4e} Hz (w re Cbe <= {W_RE_CBE_MAX})");
    Ok(Ok(Tauec {
        line: NamedFit::new(TAUEC_RE_Z21, "1/w^2 (s^2/rad^2)", "Re(Z21) (Ohm)", win, &l, "values").with_data(STEP, &x_all, &y_all, &in_win)?,
        re_z21,
        g_bc,
        c_bc,
        tauec,
        f_lo,
        f_hi,
    }))
}

/// What eq. (20)'s line gives: (R21, G, tauec) = (intercept, -slope C_BC^2/alpha0, intercept
/// C_BC). Refused by name, the figure absent: an intercept R21 at or below 0 (it would give a
/// tauec at or below 0, no delay), a C_BC not finite and above 0, and an alpha0 not finite and
/// above 0 (G divides by it).
pub fn tauec_of_line(label: &str, l: &LineFit, c_bc: f64, alpha0: f64) -> Result<(f64, f64, f64), String> {
    if !(alpha0 > 0.0 && alpha0.is_finite()) {
        return Err(format!("{label}: Re(Z21) (eq. (20)): alpha0 {alpha0:e} is not finite and above 0; the junction conductance divides by it"));
    }
    if !(c_bc > 0.0 && c_bc.is_finite()) {
        return Err(format!("{label}: Re(Z21) (eq. (20)): C_BC = Cbci + Cbcx + Cbco = {c_bc:e} F is not finite and above 0"));
    }
    if !(l.intercept > 0.0 && l.intercept.is_finite()) {
        return Err(format!("{label}: Re(Z21) (eq. (20)): the intercept R21 = {:e} Ohm is not above 0; no tauec", l.intercept));
    }
    Ok((l.intercept, -l.slope * c_bc * c_bc / alpha0, l.intercept * c_bc))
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
        line: NamedFit::new(FT_H21, "log10(f/Hz)", "|h21| (dB)", win, &l, "range")
            .with_data(STEP, &lf, &db, &(0..n).map(|i| (a..b).contains(&i)).collect::<Vec<bool>>())
            .map_err(|e| format!("{label}: {e}"))?,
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
    let in_win: Vec<bool> = (0..re.len()).map(|k| k < n).collect();
    Ok(CurrentLine {
        line: NamedFit::new(name, "re (Ohm)", y_label, win, &l, "values").with_data(STEP, re, y, &in_win).map_err(|e| e.to_string())?,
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

/// The bound on |100 (tauF - t2)/t2| of the tauF second figure, t2 the intercept through the
/// window's first and last points (percent). The line is fitted by least squares over the
/// window's n points (x_k = re, y_k = re Cbe); write y_k = t2 + S x_k + r_k about the chord
/// through points 0 and n - 1 (slope S, r_0 = r_{n-1} = 0). A line fit is linear in its data and
/// exact on a line, so tauF - t2 = sum b_k r_k, b_k the intercept's least-squares weights,
/// b_k = 1/n - xm (x_k - xm)/Sxx. With the local slopes s_j = (y_j - y_{j-1})/(x_j - x_{j-1}),
/// r_k = sum_{j <= k} (s_j - S) dx_j = -sum_{j > k} (s_j - S) dx_j, and S is a weighted mean of
/// the s_j, so |r_k| <= (s_max - s_min) min(|x_k - x_0|, |x_{n-1} - x_k|). The window rule
/// (`step_window`) keeps each s_j within SLOPE_STEP_TOL of s_{j-1}, so s_max/s_min <=
/// q^(n-2), q = 1/(1 - SLOPE_STEP_TOL), and s_max - s_min <= |S| (q^(n-2) - 1). Bound:
/// 100 |S| (q^(n-2) - 1) sum |b_k| min(|x_k - x_0|, |x_{n-1} - x_k|) / |t2|.
pub fn tau_f_two_point_bound_pct(l: &CurrentLine) -> Result<f64, String> {
    let n = l.ics.len();
    if n < crate::fit::MIN_POINTS || l.points.len() < n {
        return Err(format!("tauF second figure: {n} window currents against {} points; at least {} needed", l.points.len(), crate::fit::MIN_POINTS));
    }
    let (x, y): (Vec<f64>, Vec<f64>) = l.points[..n].iter().cloned().unzip();
    if x.iter().chain(&y).any(|v| !v.is_finite()) {
        return Err("tauF second figure: a window point is not finite".into());
    }
    let t2 = two_point_intercept(l.points[0], l.points[n - 1]);
    let s = (y[n - 1] - y[0]) / (x[n - 1] - x[0]);
    if !(t2.is_finite() && t2 != 0.0 && s.is_finite()) {
        return Err(format!("tauF second figure: the two-point intercept {t2:e} s (chord slope {s:e}) is not finite and non-zero"));
    }
    let nf = n as f64;
    let xm = x.iter().sum::<f64>() / nf;
    let sxx: f64 = x.iter().map(|v| (v - xm) * (v - xm)).sum();
    let q = 1.0 / (1.0 - SLOPE_STEP_TOL);
    let spread = s.abs() * (q.powi(n as i32 - 2) - 1.0);
    let sum: f64 = (0..n).map(|k| (1.0 / nf - xm * (x[k] - xm) / sxx).abs() * (x[k] - x[0]).abs().min((x[n - 1] - x[k]).abs())).sum();
    Ok(100.0 * spread * sum / t2.abs())
}

/// The bound on |100 (fT - f1)/f1| of the fT second figure (percent), f1 the frequency where
/// |h21| falls through 1, read by `runs::h21_unity_crossing` on the grid `freqs` (the bench
/// run's). From a single pole, h21 = beta0/(1 + j f/fbeta), and what the measured line leaves:
/// - the single pole crosses 1 at f1 = fbeta sqrt(beta0^2 - 1) = fT sqrt(1 - 1/beta0^2), fT =
///   beta0 fbeta: fT/f1 - 1 = 1/sqrt(1 - 1/beta0^2) - 1;
/// - the extrapolation carries the -20 dB/decade line from the window's centroid (lc, dc)
///   (mean log10 f and mean dB; the least-squares line passes through it) to 0 dB, log10 fT =
///   lc + dc/20, while the measured slope s (with its standard error e) carried on would
///   meet 0 dB at lc + dc/|s|: at most dc max over |s| +- e of |1/|s| - 1/20| decades;
/// - the crossing's log-log interpolation over the grid interval [f0, f0 r] that holds it: the
///   chord departs from ln|h21| by at most (ln r)^2/8 max|y''|, y'' = -2 u (1 - u), u =
///   x^2/(1 + x^2), x = f/fbeta, and |y'| >= u(f0), so ln f moves by at most (ln r)^2/8
///   2 (1 - u0)/u0 for u0 >= 1/2 (u(1 - u) falls above 1/2; tests/decks.rs
///   h21_crossing_of_a_single_pole_off_the_grid).
/// The three factors multiplied: (1 + a)(1 + b)(1 + c) - 1. A factor 2 in fT is +100 % or -50 %.
pub fn ft_crossing_bound_pct(ft: &Ft, beta0: f64, freqs: &[f64], crossing: f64) -> Result<f64, String> {
    if !(beta0 > 1.0 && beta0.is_finite()) {
        return Err(format!("fT second figure: beta0 {beta0:e} is not finite and above 1; a single pole with it does not cross 1"));
    }
    let a = 1.0 / (1.0 - 1.0 / (beta0 * beta0)).sqrt() - 1.0;
    let db: Vec<f64> = ft.line.points.iter().filter(|p| p.in_window).map(|p| p.y).collect();
    if db.len() < crate::fit::MIN_POINTS || db.len() != ft.line.n {
        return Err(format!("fT second figure: the fT line's window holds {} points against the fit's {}", db.len(), ft.line.n));
    }
    let dc = db.iter().sum::<f64>() / db.len() as f64;
    let (s, e) = (ft.slope_db_dec.abs(), ft.slope_std_err.abs());
    if !(s > e && dc.is_finite() && e.is_finite()) {
        return Err(format!("fT second figure: slope {:e} dB/decade +- {e:e}, centroid {dc:e} dB: not a roll-off", ft.slope_db_dec));
    }
    let dev = dc.abs() * [s - e, s, s + e].iter().map(|v| (1.0 / v - 1.0 / SLOPE_DB.abs()).abs()).fold(0.0, f64::max);
    let b = 10f64.powf(dev) - 1.0;
    let k = freqs.windows(2).position(|w| w[0] <= crossing && crossing <= w[1]).ok_or_else(|| format!("fT second figure: the crossing {crossing:e} Hz lies on no interval of the grid"))?;
    let (f0, r) = (freqs[k], freqs[k + 1] / freqs[k]);
    let x2 = (f0 / ft.f_beta).powi(2);
    let u0 = x2 / (1.0 + x2);
    if !(u0 >= 0.5 && r > 1.0) {
        return Err(format!("fT second figure: the crossing's interval starts at {f0:e} Hz, below fbeta {:e} Hz", ft.f_beta));
    }
    let c = (r.ln().powi(2) / 8.0 * 2.0 * (1.0 - u0) / u0).exp() - 1.0;
    Ok(100.0 * ((1.0 + a) * (1.0 + b) * (1.0 + c) - 1.0))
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

/// The stop of a fit current whose Fig. 7 lines failed (`reason`, which names the fit current):
/// its tauD is not measured, and the elements take no tauD that was not measured.
pub fn tau_d_unmeasured(reason: &str) -> ExtractError {
    ExtractError::Stopped {
        step: STEP,
        msg: format!("tauD not measured: no Fig. 7 lines ({reason}); no library section is written with a tauD that was not measured"),
        figures: Vec::new(),
    }
}

/// The delay analysis of every fit current. `points` and `hot` are paired by index (the same
/// bias); `outer` and `pads` are the extraction's; `w_max` the band's top (rad/s). The elements
/// of each fit current take the tauD (and, where tauD stays, tauA) of the rule. A fit current
/// whose Fig. 7 lines fail stops the analysis (`tau_d_unmeasured`, ExtractError::Stopped at
/// step delay): its tauD is not measured.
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
        // A fit current without the Fig. 7 lines has no measured tauD: the run stops here, so
        // that no library section is written with a tauD that was not measured.
        let (tau_d, tau_a, rule) = match &f7 {
            Ok(f) => tau_d_rule(f, w_max),
            Err(e) => return Err(tau_d_unmeasured(e)),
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
    let tau_f = current_line(TAU_F_LINE, "re Cbe (s)", &ics, &re, &rc);
    let tauec_line = match per_bias.iter().map(|b| b.tauec.as_ref().map(|t| t.tauec).map_err(|e| e.clone())).collect::<Result<Vec<f64>, String>>() {
        Ok(y) => current_line(TAUEC_LINE, "tauec (s)", &ics, &re, &y),
        Err(e) => Err(format!("tauec against re: a fit current has no tauec ({e})")),
    };
    let tauc_margin = tauc_margin(&per_bias).map_err(|e| step_err(e.to_string()))?.map(|(_, v)| v);
    let tauec_intercept_eq19 = match (&tau_f, &tauec_line) {
        (Ok(f), Ok(l)) => {
            let n = l.ics.len();
            let c_bc = per_bias[..n].iter().filter_map(|b| b.tauec.as_ref().ok().map(|t| t.c_bc)).sum::<f64>() / n as f64;
            Some(f.intercept + (outer.re + outer.rcx + outer.rci) * c_bc)
        }
        _ => None,
    };
    let (tau_f_two_point, tau_f_two_point_diff_pct) = match &tau_f {
        Ok(l) => {
            let k = l.ics.len() - 1;
            let t2 = two_point_intercept(l.points[0], l.points[k]);
            (Some(t2), Some(100.0 * (l.intercept - t2) / t2))
        }
        Err(_) => (None, None),
    };
    Ok(Delays { m, w_max, per_bias, tau_f, tauec_line, tauec_intercept_eq19, tauc_margin, tau_f_two_point, tau_f_two_point_diff_pct, ft_vs_crossing: None })
}


#[cfg(test)]
mod tests {
    use super::*;

    /// The unit roundoff of f64, 2^-53.
    const EPS: f64 = f64::EPSILON / 2.0;

    /// Least-squares weights of a line over x: slope = sum(a_i y_i), intercept = sum(b_i y_i),
    /// a_i = (x_i - xm)/Sxx, b_i = 1/n - xm a_i. The bias of either from an error e_i in y_i is
    /// sum(a_i e_i) or sum(b_i e_i), at most sum(|a_i| |e_i|) or sum(|b_i| |e_i|).
    fn ls_weights(x: &[f64]) -> (Vec<f64>, Vec<f64>) {
        let n = x.len() as f64;
        let xm = x.iter().sum::<f64>() / n;
        let sxx: f64 = x.iter().map(|v| (v - xm) * (v - xm)).sum();
        let a: Vec<f64> = x.iter().map(|v| (v - xm) / sxx).collect();
        let b: Vec<f64> = a.iter().map(|ai| 1.0 / n - xm * ai).collect();
        (a, b)
    }

    fn dot_abs(w: &[f64], e: &[f64]) -> f64 {
        w.iter().zip(e).map(|(a, b)| (a * b).abs()).sum()
    }

    fn dot(w: &[f64], e: &[f64]) -> f64 {
        w.iter().zip(e).map(|(a, b)| a * b).sum()
    }

    /// d tauC/dK and d tauC/dT (the derivation at `split`).
    fn dtau_c(k: f64, t: f64, m: f64) -> (f64, f64) {
        let p = 1.0 + m;
        let c = 3.0 + p * p;
        let r = (3.0 * (c * k - t * t)).sqrt();
        (-3.0 * p / (2.0 * r), (3.0 + 3.0 * p * t / r) / c)
    }

    #[test]
    fn split_returns_tau_b_and_tau_c_and_refuses_lines_without_a_solution() {
        for (tb, tc, m) in [(0.41e-12, 0.07e-12, 0.22), (0.3e-12, 0.0, 0.0), (2.7e-12, 0.015e-12, 0.0), (0.3e-12, -0.01e-12, 0.0)] {
            let k = tb * tb + tc * tc / 3.0;
            let t = (1.0 + m) * tb + tc;
            let (b, c, s) = split(k, t, m, 0.0, 0.0).unwrap();
            // Rounding: K and T carry 3 EPS relative each; D = 3 (cK - T^2) loses the factor
            // (cK + T^2)/(cK - T^2) in the subtraction and carries 8 EPS of its own operations,
            // sqrt(D) half of that; tauB = (pT + r)/c and tauC = (3T - p r)/c add 3 EPS and lose
            // (pT + r)/|...| and (3T + p r)/c of their terms' errors. Bound: 16 EPS (cK + T^2)/
            // (cK - T^2) times (3T + p r)/c.
            let p = 1.0 + m;
            let cc = 3.0 + p * p;
            let r = (3.0 * (cc * k - t * t)).sqrt();
            let bound = 16.0 * EPS * (cc * k + t * t) / (cc * k - t * t) * (3.0 * t + p * r) / cc;
            assert!((b - tb).abs() <= bound && (c - tc).abs() <= bound, "{tb:e} {tc:e} {m}: {b:e} {c:e}, bound {bound:e}");
            assert_eq!(s, 0.0);
        }
        // K just below T^2/c: no real tauB; refused by name, and a NaN too.
        let (t, m) = (0.3e-12, 0.0);
        let e = split(t * t / 4.0 * (1.0 - 1e-9), t, m, 0.0, 0.0).unwrap_err();
        assert!(e.contains("no tauB and tauC solve them"), "{e}");
        assert!(split(f64::NAN, t, m, 0.0, 0.0).is_err());
        // sigma by propagation: K's and T's errors in quadrature through the derivatives.
        let (tb, tc) = (0.41e-12, 0.07e-12);
        let (k, t) = (tb * tb + tc * tc / 3.0, 1.22 * tb + tc);
        let (dk, dt) = dtau_c(k, t, 0.22);
        let (_, _, s) = split(k, t, 0.22, 1e-27, 2e-16).unwrap();
        let want = ((dk * 1e-27).powi(2) + (dt * 2e-16).powi(2)).sqrt();
        assert!((s / want - 1.0).abs() < 1e-12, "{s:e} {want:e}");
        // Finite differences agree with the derivatives (a check of the derivation): central
        // steps h = 1e-4 of K and T leave a truncation of order h^2 = 1e-8 relative.
        let h = 1e-4;
        let tc_of = |k: f64, t: f64| split(k, t, 0.22, 0.0, 0.0).unwrap().1;
        let fk = (tc_of(k * (1.0 + h), t) - tc_of(k * (1.0 - h), t)) / (2.0 * h * k);
        let ft = (tc_of(k, t * (1.0 + h)) - tc_of(k, t * (1.0 - h))) / (2.0 * h * t);
        assert!((fk / dk - 1.0).abs() < 1e-6 && (ft / dt - 1.0).abs() < 1e-6, "{fk:e} {dk:e} {ft:e} {dt:e}");
    }

    fn single_pole(a0: f64, tau: f64, freqs: &[f64]) -> Vec<(f64, C64)> {
        freqs.iter().map(|&f| (f, a0 / C64::new(1.0, omega(f) * tau))).collect()
    }

    /// The rounding bound of tauB and tauC from lines fitted to data that carry `ey` relative
    /// error each: the slopes' and intercept's errors through the least-squares weights, K's
    /// by K = s/i, then the derivatives of tauB (by symmetry at most |d tauC| + p times it over
    /// c, taken as the sum of both derivatives' magnitudes) and tauC.
    fn line_rounding(alpha: &[(f64, C64)], f7: &Fig7, ey: f64) -> f64 {
        let w: Vec<f64> = alpha.iter().filter(|(f, _)| *f >= f7.f_lo && *f <= f7.f_hi).map(|(f, _)| omega(*f)).collect();
        let w2: Vec<f64> = w.iter().map(|w| w * w).collect();
        let a: Vec<(f64, C64)> = alpha.iter().filter(|(f, _)| *f >= f7.f_lo && *f <= f7.f_hi).cloned().collect();
        let ya: Vec<f64> = a.iter().map(|(_, a)| ey / a.norm_sqr()).collect();
        let yb: Vec<f64> = a.iter().map(|(_, a)| ey * (a.im / a.re).abs()).collect();
        let (sa, ia) = ls_weights(&w2);
        let (sb, _) = ls_weights(&w);
        let i = 1.0 / (f7.alpha0_line * f7.alpha0_line);
        let dk = dot_abs(&sa, &ya) / i + f7.k * dot_abs(&ia, &ya) / i;
        let dt = dot_abs(&sb, &yb);
        let (gk, gt) = dtau_c(f7.k, f7.t, f7.m);
        (gk.abs() + 1.0) * dk + (gt.abs() + 1.0) * dt
    }

    #[test]
    fn fig7_on_a_single_pole_gives_tau_b_and_a_tau_c_of_zero() {
        // 1/|alpha|^2 = (1 + w^2 tau^2)/alpha0^2 and Im/Re = -w tau hold exactly for a single
        // pole: both lines are exact, so tauB = tau and tauC = 0 but for rounding (1/|alpha|^2
        // and Im/Re each carry at most 8 EPS relative from alpha's own 4 operations and theirs).
        let (a0, tau) = (0.9981, 0.37e-12);
        let freqs = crate::config::log_grid(1e9, 1e12, 20);
        let a = single_pole(a0, tau, &freqs);
        let f = fig7("t", &a, tau, 0.0, 0.9983).unwrap();
        let bound = line_rounding(&a, &f, 8.0 * EPS);
        println!("single pole: tauB {:.15e} s, tauC {:.3e} s, sigma {:.3e} s, rounding bound {bound:.3e} s; {} points to {:.4e} Hz", f.tau_b, f.tau_c, f.tau_c_sigma, f.magnitude.n, f.f_hi);
        assert!((f.tau_b - tau).abs() <= bound, "{:e}", f.tau_b);
        assert!(f.tau_c.abs() <= bound, "{:e}", f.tau_c);
        assert!((f.alpha0_line / a0 - 1.0).abs() <= 1e3 * EPS, "{}", f.alpha0_line);
        assert!((f.alpha0_ratio - a0 / 0.9983).abs() <= 1e3 * EPS);
        // The window: w tau <= 0.3 from the thermal start, f_hi the last such frequency.
        assert!(omega(f.f_hi) * tau <= W_TAU_MAX && freqs.iter().any(|&g| g > f.f_hi && omega(g) * tau > W_TAU_MAX));
        // The causal form: tauA = sqrt(K) = tau, tauD = T - sqrt(K) = 0 but for rounding; the
        // rule writes tauD = 0.
        let (td, ta, rule) = tau_d_rule(&f, omega(300e9));
        assert_eq!((td, ta), (0.0, None), "{rule}");
    }

    #[test]
    fn the_fig7_window_takes_a_frequency_just_inside_w_tau_and_leaves_one_just_past() {
        let (a0, tau) = (0.998, 0.5e-12);
        // Six frequencies; the sixth at w tau = 0.3 (1 + 1e-9) is out, so five remain; moved to
        // 0.3 (1 - 1e-9) it is in (six).
        let fmax = W_TAU_MAX / (2.0 * std::f64::consts::PI * tau);
        let mut freqs: Vec<f64> = (1..=5).map(|k| fmax * k as f64 / 6.0).collect();
        freqs.push(fmax * (1.0 + 1e-9));
        let f = fig7("t", &single_pole(a0, tau, &freqs), tau, 0.0, a0).unwrap();
        assert_eq!((f.magnitude.n, f.phase.n), (5, 5));
        freqs[5] = fmax * (1.0 - 1e-9);
        let f = fig7("t", &single_pole(a0, tau, &freqs), tau, 0.0, a0).unwrap();
        assert_eq!(f.magnitude.n, 6);
        // The fifth moved past the bound too: four points, refused by name and count.
        freqs[4] = fmax * (1.0 + 2e-9);
        freqs[5] = fmax * (1.0 + 3e-9);
        let e = fig7("ic=1e-4", &single_pole(a0, tau, &freqs), tau, 0.0, a0).unwrap_err();
        assert!(e.starts_with("ic=1e-4: Fig. 7: 4 frequencies meet w tauA <= 0.3"), "{e}");
        // A tauA that is not a time above 0 is refused.
        assert!(fig7("t", &single_pole(a0, tau, &freqs), 0.0, 0.0, a0).is_err());
    }

    #[test]
    fn fig7_on_the_papers_form_moves_by_its_dropped_terms() {
        // alpha of the appendix form (A8) with tauB 0.3 ps, tauC 0.06 ps, m 0.22. With
        // v = w tauB, u = w tauC, the magnitude line's data are (1/alpha0^2)(1 + v^2) u^2/sin^2 u
        // = (1/alpha0^2)(1 + v^2 + u^2/3 + M4 + M6 + ...), M4 = v^2 u^2/3 + u^4/15, M6 = v^2
        // u^4/15 + 2 u^6/189; the phase line's, Im/Re = -tan(m v + atan v + u) = -(w T + L3 + L5
        // + ...), L3 = ((w T)^3 - v^3)/3, L5 = v^5/5 - (w T)^2 v^3/3 + 2 (w T)^5/15. The lines
        // take the linear terms, and the dropped ones move them by the least-squares fit of
        // those terms alone (a line fit is linear in its data). Prediction: the lines through
        // the kept and the leading dropped terms (M4, L3) give tauB', tauC'. Bound on the rest:
        // the next terms (M6, L5) through the fit weights, times 1/(1 - rho) for the terms after
        // them (each carries another (w tau)^2 with a coefficient no larger, rho = 2 (w T)^2 at
        // the window's top), carried to tauC by its derivatives, and the data's rounding.
        let (a0, tb, tc, m) = (0.9979, 0.3e-12, 0.06e-12, 0.22);
        let t = (1.0 + m) * tb + tc;
        let freqs = crate::config::log_grid(1e9, 1e12, 20);
        let a: Vec<(f64, C64)> = freqs.iter().map(|&f| (f, crate::synth::paper_alpha(a0, tb, tc, m, f))).collect();
        let f = fig7("t", &a, t, m, a0).unwrap();
        let sel: Vec<f64> = freqs.iter().cloned().filter(|g| *g >= f.f_lo && *g <= f.f_hi).collect();
        let w: Vec<f64> = sel.iter().map(|g| omega(*g)).collect();
        let w2: Vec<f64> = w.iter().map(|w| w * w).collect();
        let k = tb * tb + tc * tc / 3.0;
        let m4: Vec<f64> = w.iter().map(|w| ((w * tb).powi(2) * (w * tc).powi(2) / 3.0 + (w * tc).powi(4) / 15.0) / (a0 * a0)).collect();
        let m6: Vec<f64> = w.iter().map(|w| ((w * tb).powi(2) * (w * tc).powi(4) / 15.0 + 2.0 * (w * tc).powi(6) / 189.0) / (a0 * a0)).collect();
        let l3: Vec<f64> = w.iter().map(|w| ((w * t).powi(3) - (w * tb).powi(3)) / 3.0).collect();
        let l5: Vec<f64> = w.iter().map(|w| (w * tb).powi(5) / 5.0 - (w * t).powi(2) * (w * tb).powi(3) / 3.0 + 2.0 * (w * t).powi(5) / 15.0).collect();
        let (sa, ia) = ls_weights(&w2);
        let (sb, _) = ls_weights(&w);
        // Predicted lines: slope and intercept of (1/a0^2)(1 + K w^2) + M4, and -(T w + L3).
        let (s0, i0) = (k / (a0 * a0) + dot(&sa, &m4), 1.0 / (a0 * a0) + dot(&ia, &m4));
        let (kp, tp) = (s0 / i0, t + dot(&sb, &l3));
        let (_, tcp, _) = split(kp, tp, m, 0.0, 0.0).unwrap();
        let rho = 2.0 * (omega(f.f_hi) * t).powi(2);
        let dk = (dot_abs(&sa, &m6) / i0 + kp * dot_abs(&ia, &m6) / i0) / (1.0 - rho);
        let dt = dot_abs(&sb, &l5) / (1.0 - rho);
        let (gk, gt) = dtau_c(kp, tp, m);
        let bound = gk.abs() * dk + gt.abs() * dt + line_rounding(&a, &f, 8.0 * EPS);
        println!(
            "paper's form: tauB {:.6e} s (true {tb:e}), tauC {:.6e} s (true {tc:e}), predicted {tcp:.6e} s, off it by {:.3e} s, bound {bound:.3e} s",
            f.tau_b,
            f.tau_c,
            f.tau_c - tcp
        );
        assert!((f.tau_c - tcp).abs() <= bound);
        // The causal form: its first two Taylor terms match the lines' K and T.
        assert!((f.tau_a_causal - f.k.sqrt()).abs() <= 4.0 * EPS * f.tau_a_causal && (f.tau_a_causal + f.tau_d_causal - f.t).abs() <= 4.0 * EPS * f.t);
    }

    #[test]
    fn tau_d_is_zero_within_three_sigma_or_below_a_milliradian_and_written_past_both() {
        let freqs = crate::config::log_grid(1e9, 1e12, 20);
        let a: Vec<(f64, C64)> = freqs.iter().map(|&f| (f, crate::synth::paper_alpha(0.998, 0.3e-12, 0.06e-12, 0.0, f))).collect();
        let mut f = fig7("t", &a, 0.36e-12, 0.0, 0.998).unwrap();
        assert!(f.tau_c > 0.0 && f.tau_d_causal > 0.0);
        let w_max = omega(300e9);
        // |tauC| just within 3 sigma: 0; just past: the causal delay, with tauA = sqrt(K).
        f.tau_c_sigma = f.tau_c / SIGMAS * (1.0 + 1e-9);
        assert_eq!(tau_d_rule(&f, w_max).0, 0.0);
        f.tau_c_sigma = f.tau_c / SIGMAS * (1.0 - 1e-9);
        let (td, ta, _) = tau_d_rule(&f, w_max);
        assert_eq!((td, ta), (f.tau_d_causal, Some(f.tau_a_causal)));
        // w_max tauD just below 1 mrad: 0; just above: written.
        let w_mrad = TAU_D_MIN_PHASE / f.tau_d_causal;
        assert_eq!(tau_d_rule(&f, w_mrad * (1.0 - 1e-9)).0, 0.0);
        assert_eq!(tau_d_rule(&f, w_mrad * (1.0 + 1e-9)).0, f.tau_d_causal);
        // tauC past 3 sigma below 0: no causal delay; tauD = 0 (the row reads tauC).
        f.tau_c = -f.tau_c;
        f.tau_d_causal = -f.tau_d_causal;
        let (td, ta, rule) = tau_d_rule(&f, w_max);
        assert_eq!((td, ta), (0.0, None));
        assert!(rule.contains("not above 0"), "{rule}");
    }

    /// A DelayBias whose Fig. 7 lines give tauC and sigma (the lines themselves are placeholders).
    fn bias(label: &str, tau_c: Option<(f64, f64)>) -> DelayBias {
        let x = [1.0, 2.0, 3.0, 4.0, 5.0];
        let l = crate::fit::fit_line(&x, &[1.0, 2.0, 3.0, 4.0, 5.1]).unwrap();
        let nf = NamedFit::new("x", "x", "y", String::new(), &l, "values");
        let fig7 = match tau_c {
            Some((tc, s)) => Ok(Fig7 {
                magnitude: nf.clone(),
                phase: nf,
                alpha0_line: 0.998,
                alpha0_dc: 0.998,
                alpha0_ratio: 1.0,
                k: 0.0,
                k_sigma: 0.0,
                t: 0.0,
                t_sigma: 0.0,
                m: 0.0,
                tau_b: 0.3e-12,
                tau_c: tc,
                tau_c_sigma: s,
                tau_a_causal: 0.3e-12,
                tau_d_causal: 0.0,
                f_lo: 1e9,
                f_hi: 1e11,
            }),
            None => Err(format!("{label}: Fig. 7: 4 frequencies meet w tauA <= 0.3")),
        };
        DelayBias {
            label: label.into(),
            target: 1e-4,
            ic: 1e-4,
            f_start: 1e9,
            fig7,
            tauec: Err("none".into()),
            ft: Err("none".into()),
            tau_d: 0.0,
            tau_d_rule: String::new(),
        }
    }

    #[test]
    fn the_tauc_row_takes_the_least_margin_in_both_orders_and_fails_below_minus_three_sigma() {
        // tauC + 3 sigma: 0.002 ps at a; -0.0001 ps at b (tauC -1.0 fs, sigma 0.3 fs: 0.1 fs
        // past -3 sigma); 0.01 ps at c.
        let a = bias("a", Some((0.0005e-12, 0.0005e-12)));
        let b = bias("b", Some((-0.0010e-12, 0.0003e-12)));
        let c = bias("c", Some((0.004e-12, 0.002e-12)));
        for set in [vec![a.clone(), b.clone(), c.clone()], vec![c.clone(), b.clone(), a.clone()], vec![b.clone(), a.clone(), c.clone()]] {
            let (n, v) = tauc_margin(&set).unwrap().unwrap();
            assert_eq!(n, "b");
            assert!((v + 0.0001e-12).abs() < 1e-28, "{v:e}");
            assert!(v < 0.0, "the row (min 0) fails on {v:e}");
        }
        // Just inside: tauC at -3 sigma exactly (margin 0) passes the row's min 0.
        let b0 = bias("b", Some((-0.0009e-12, 0.0003e-12)));
        for set in [vec![a.clone(), b0.clone()], vec![b0.clone(), a.clone()]] {
            let (n, v) = tauc_margin(&set).unwrap().unwrap();
            assert_eq!(n, "b");
            assert!(v.abs() < 1e-28, "{v:e}");
        }
        // Both above: the lesser of two unequal margins, in both orders.
        for set in [vec![a.clone(), c.clone()], vec![c.clone(), a.clone()]] {
            assert_eq!(tauc_margin(&set).unwrap().unwrap().0, "a");
        }
        // A fit current without tauC leaves the figure absent, wherever it stands; so does none.
        let none = bias("n", None);
        for set in [vec![none.clone(), a.clone()], vec![a.clone(), none.clone()]] {
            assert_eq!(tauc_margin(&set).unwrap(), None);
        }
        assert_eq!(tauc_margin(&[]).unwrap(), None);
        // A NaN is refused by name.
        let nan = bias("nan", Some((f64::NAN, 0.0)));
        assert!(tauc_margin(&[a, nan]).is_err());
    }

    #[test]
    fn the_step_window_stops_at_a_bend_just_past_two_percent() {
        // Slopes 2.00, 2.03, 2.06, 2.09 (each within 2 % of the one before), then a bend.
        let x: Vec<f64> = (0..8).map(|k| 100.0 - 10.0 * k as f64).collect();
        let build = |bend: f64| {
            let s = [2.0, 2.03, 2.06, 2.09, 2.09 * bend, 2.09 * bend, 2.09 * bend];
            let mut y = vec![1.0];
            for k in 1..8 {
                y.push(y[k - 1] + s[k - 1] * (x[k] - x[k - 1]));
            }
            y
        };
        assert_eq!(step_window(&x, &build(1.0 + 0.02 * (1.0 + 1e-6)), "t").unwrap(), 5);
        assert_eq!(step_window(&x, &build(1.0 + 0.02 * (1.0 - 1e-6)), "t").unwrap(), 8);
        assert_eq!(step_window(&x, &build(1.0 - 0.02 * (1.0 + 1e-6)), "t").unwrap(), 5);
        // A bend after three currents: fewer than 5 points, refused with the count.
        let y: Vec<f64> = x.iter().enumerate().map(|(k, v)| if k < 3 { 2.0 * v } else { 2.0 * x[2] + 3.0 * (v - x[2]) }).collect();
        let e = step_window(&x, &y, "re Cbe against re").unwrap_err();
        assert!(e.contains("over only 3 currents"), "{e}");
        assert!(step_window(&x[..4], &y[..4], "t").is_err());
        assert!(step_window(&x, &y[..7], "t").is_err());
    }

    #[test]
    fn the_tau_f_line_and_its_two_point_hand_calculation() {
        // re Cbe = tauF + Cje re exactly (Cbe = Cje + tauF/re): intercept tauF, slope Cje.
        let (tf, cje) = (0.21e-12, 2.7e-15);
        let ics = [2e-5, 4e-5, 8e-5, 1.6e-4, 3e-4, 5e-4];
        let re: Vec<f64> = ics.iter().map(|i| 0.0259 / i).collect();
        let y: Vec<f64> = re.iter().map(|r| tf + cje * r).collect();
        let l = current_line("re Cbe against re (tauF)", "re Cbe (s)", &ics, &re, &y).unwrap();
        assert_eq!(l.ics.len(), 6);
        assert!((l.intercept / tf - 1.0).abs() < 1e-9 && (l.slope / cje - 1.0).abs() < 1e-12, "{:e} {:e}", l.intercept, l.slope);
        // Two points worked out: (re, re Cbe) = (10, 3) and (30, 7): slope 0.2, intercept 1.
        assert_eq!(two_point_intercept((10.0, 3.0), (30.0, 7.0)), 1.0);
        assert_eq!(two_point_intercept((30.0, 7.0), (10.0, 3.0)), 1.0);
    }

    /// h21 = A exp(j psi) f^(s/20) with a constant phase psi = -(pi/2 - delta): slope s dB a
    /// decade exactly, and f Re(1/h21)/Im(1/h21) = f tan(delta) at every f.
    fn power_law(freqs: &[f64], a: f64, s: f64, delta: f64) -> Vec<(f64, C64)> {
        freqs.iter().map(|&f| (f, C64::from_polar(a * f.powf(s / 20.0), -(std::f64::consts::FRAC_PI_2 - delta)))).collect()
    }

    #[test]
    fn ft_of_a_single_pole_lies_within_its_window_rules_bound() {
        // h21 = beta0/(1 + j f/fbeta): f |h21| = fT / sqrt(1 + (fbeta/f)^2) with fT = beta0
        // fbeta, and the local slope is -20 x^2/(1 + x^2), x = f/fbeta. The slope rule keeps
        // x^2 >= 39 (0.5 dB/decade), so each point's f |h21| lies within 1 - 1/sqrt(1 + 1/39)
        // = 1.26 % below fT, and so does the window's mean in log: 0 <= 1 - fT'/fT <= 1.26 %.
        // The central differences of the slope rule differ from the derivative by a third-order
        // term of the grid step (0.05 decade), below 1e-3 dB/decade here; the bound is for the
        // points the window takes, which the test reads back from the window.
        let (beta0, fbeta) = (420.0, 0.6e9);
        let freqs = crate::config::log_grid(1e8, 1e12, 20);
        let h: Vec<(f64, C64)> = freqs.iter().map(|&f| (f, beta0 / C64::new(1.0, f / fbeta))).collect();
        let r = ft("t", &h).unwrap();
        let ft_true = beta0 * fbeta;
        let x2 = (r.f_lo / fbeta).powi(2);
        let per_point = 1.0 - 1.0 / (1.0 + 1.0 / x2).sqrt();
        let bound = 1.0 - 1.0 / (1.0f64 + 1.0 / 39.0).sqrt();
        println!("single pole: fT {:.6e} Hz against {ft_true:.6e} Hz ({:.4}%), slope {:.4} dB/decade, window {:.4e} to {:.4e} Hz, fbeta {:.4e} Hz", r.ft, 100.0 * (r.ft / ft_true - 1.0), r.slope_db_dec, r.f_lo, r.f_hi, r.f_beta);
        assert!(x2 >= 39.0 * (1.0 - 1e-3), "{x2}");
        assert!(r.ft <= ft_true * (1.0 + 1e-12) && 1.0 - r.ft / ft_true <= per_point.min(bound) + 1e-12);
        assert!((r.f_beta / fbeta - 1.0).abs() < 1e-12);
        assert!((r.slope_db_dec + 20.0).abs() <= SLOPE_TOL_DB);
        assert!((r.inv_2pi_ft * 2.0 * std::f64::consts::PI * r.ft - 1.0).abs() < 1e-15);
    }

    #[test]
    fn each_ft_window_rule_takes_a_point_just_inside_and_leaves_one_just_past() {
        let freqs = crate::config::log_grid(1e9, 1e12, 20);
        let a = 1e12;
        // delta with fbeta = f0 tan(delta) = 1 MHz: f >= 5 fbeta everywhere.
        let d = (1e6f64 / 1e9).atan();
        let n_all = |s: f64| ft("t", &power_law(&freqs, a, s, d)).map(|r| r.line.n);
        // Slope: -20.5 (1 - 1e-9) is within 0.5 of -20 at every point; -20.5 (1 + 1e-9) at none.
        let s_in = -20.5 * (1.0 - 1e-9);
        let n_in = n_all(s_in).unwrap();
        let e = n_all(-20.5 * (1.0 + 1e-9)).unwrap_err();
        assert!(e.contains("no window of 5 points") && e.contains("the longest holds 0"), "{e}");
        // |h21| >= 10 dB: the points are those with A f^(s/20) >= 10^(1/2); one grid point set
        // to 10 dB (1 - 1e-9) at the top leaves it out, (1 + 1e-9) takes it.
        let h = power_law(&freqs, a, -20.0, d);
        let k = h.iter().rposition(|(_, h)| h.norm() >= 10f64.sqrt()).unwrap();
        let at = |scale: f64| {
            let mut g = h.clone();
            // Every point above k scaled down with it, so that the slopes stay -20 nearby.
            let target = 10f64.sqrt() * scale;
            let r = target / g[k].1.norm();
            for p in g.iter_mut() {
                p.1 *= r;
            }
            ft("t", &g).unwrap()
        };
        let hi_in = at(1.0 + 1e-9);
        let hi_out = at(1.0 - 1e-9);
        assert_eq!(hi_in.f_hi, freqs[k]);
        assert_eq!(hi_out.f_hi, freqs[k - 1]);
        assert_eq!(hi_in.line.n, hi_out.line.n + 1);
        // f >= 5 fbeta: fbeta set so that 5 fbeta falls on grid point j within 1e-9.
        let j = 10;
        let fb_in = freqs[j] / 5.0 * (1.0 - 1e-9);
        let fb_out = freqs[j] / 5.0 * (1.0 + 1e-9);
        let lo = |fb: f64| ft("t", &power_law(&freqs, a, -20.0, (fb / freqs[0]).atan())).unwrap();
        assert_eq!(lo(fb_in).f_lo, freqs[j]);
        assert_eq!(lo(fb_out).f_lo, freqs[j + 1]);
        assert!(n_in > 5);
    }

    #[test]
    fn an_h21_with_no_window_of_five_points_fails_by_name() {
        // A single pole with beta0 8 (18.1 dB): |h21| >= 10 dB holds only up to f = 2.32 fbeta,
        // where the slope is -20 x^2/(1 + x^2) = -16.9 dB/decade: no point meets both rules.
        let freqs = crate::config::log_grid(1e8, 1e12, 20);
        let h: Vec<(f64, C64)> = freqs.iter().map(|&f| (f, 8.0 / C64::new(1.0, f / 1e9))).collect();
        let e = ft("ic=2e-5", &h).unwrap_err();
        assert!(e.starts_with("ic=2e-5: fT: no window of 5 points"), "{e}");
        // Four qualifying points are not a window either: the power law on a grid of four.
        let d = (1e6f64 / 1e9).atan();
        let e = ft("t", &power_law(&freqs[..4], 1e12, -20.0, d)).unwrap_err();
        assert!(e.contains("4 frequencies of h21"), "{e}");
        // A garbled input fails: a non-finite gain, a frequency that does not rise.
        let mut h = power_law(&freqs, 1e12, -20.0, d);
        h[7].1 = C64::new(f64::NAN, 0.0);
        assert!(ft("t", &h).unwrap_err().contains("point 7"));
        let mut h = power_law(&freqs, 1e12, -20.0, d);
        h[7].0 = h[6].0;
        assert!(ft("t", &h).unwrap_err().contains("does not rise"));
    }

    /// h21 with |h21| in dB given per grid point and a phase of -(pi/2 - delta) (f Re(1/h21)/
    /// Im(1/h21) = f tan(delta), so fbeta = f0 tan(delta) at the lowest point).
    fn h21_of_db(freqs: &[f64], db: &[f64], delta: f64) -> Vec<(f64, C64)> {
        freqs.iter().zip(db).map(|(&f, &d)| (f, C64::from_polar(10f64.powf(d / 20.0), -(std::f64::consts::FRAC_PI_2 - delta)))).collect()
    }

    #[test]
    fn the_ft_window_is_the_longer_of_two_runs_in_both_orders_and_the_lower_on_a_tie() {
        // 61 points from 1 GHz to 1 THz (0.05 decade apart), |h21| from 120 dB falling at -20
        // dB/decade, except over the four grid intervals from point b to point b + 4, where it
        // falls at -25: the central slope of points b + 1 .. b + 3 is -25 and of points b and
        // b + 4 is -22.5, each past
        // 0.5 dB/decade of -20, so the points qualifying are 0 .. b - 1 and b + 5 .. 60 (f >= 5
        // fbeta everywhere with fbeta 1 MHz, |h21| >= 10 dB everywhere).
        let freqs = crate::config::log_grid(1e9, 1e12, 20);
        assert_eq!(freqs.len(), 61);
        let lf: Vec<f64> = freqs.iter().map(|f| f.log10()).collect();
        let d = (1e6f64 / 1e9).atan();
        let with_break = |b: usize| -> Vec<f64> {
            let mut db = vec![120.0];
            for k in 1..lf.len() {
                let s = if k > b && k <= b + 4 { -25.0 } else { -20.0 };
                db.push(db[k - 1] + s * (lf[k] - lf[k - 1]));
            }
            db
        };
        // The longer run first (b = 40: 40 points, then 16), then second (b = 16: 16, then 40).
        let r = ft("t", &h21_of_db(&freqs, &with_break(40), d)).unwrap();
        assert_eq!((r.f_lo, r.f_hi, r.line.n), (freqs[0], freqs[39], 40));
        let r = ft("t", &h21_of_db(&freqs, &with_break(16), d)).unwrap();
        assert_eq!((r.f_lo, r.f_hi, r.line.n), (freqs[21], freqs[60], 40));
        // Equal runs (b = 28: 0 .. 27 and 33 .. 60, 28 points each): the lower.
        let r = ft("t", &h21_of_db(&freqs, &with_break(28), d)).unwrap();
        assert_eq!((r.f_lo, r.f_hi, r.line.n), (freqs[0], freqs[27], 28));
    }

    /// A LineFit with a given slope and intercept (the other fields as fit_line would give for
    /// an exact line over 1..5).
    fn line(slope: f64, intercept: f64) -> LineFit {
        let x = vec![1.0, 2.0, 3.0, 4.0, 5.0];
        let y: Vec<f64> = x.iter().map(|v| intercept + slope * v).collect();
        LineFit { slope, intercept, n: 5, residuals: vec![0.0; 5], x, y, worst_abs_residual: 0.0, slope_std_err: 0.0 }
    }

    #[test]
    fn tauec_refuses_an_intercept_at_or_below_zero_and_an_alpha0_or_c_bc_not_above_zero() {
        let (c_bc, a0) = (1.77e-15, 0.9988);
        // R21 just above 0 gives a tauec; at 0 and just below, refused by name.
        let tiny = f64::MIN_POSITIVE;
        let (r, g, t) = tauec_of_line("ic=2e-5", &line(-5e21, tiny), c_bc, a0).unwrap();
        assert_eq!((r, t), (tiny, tiny * c_bc));
        assert!((g / (5e21 * c_bc * c_bc / a0) - 1.0).abs() < 1e-15);
        for i in [0.0, -tiny, -3668.0, f64::NAN] {
            let e = tauec_of_line("ic=2e-5", &line(-5e21, i), c_bc, a0).unwrap_err();
            assert!(e.starts_with("ic=2e-5: Re(Z21) (eq. (20)): the intercept R21") && e.contains("not above 0"), "{e}");
        }
        // alpha0 (G divides by it): just above 0 passes; 0, below, not finite refused.
        assert!(tauec_of_line("t", &line(-5e21, 3668.0), c_bc, tiny).is_ok());
        for a in [0.0, -tiny, f64::NAN, f64::INFINITY] {
            let e = tauec_of_line("t", &line(-5e21, 3668.0), c_bc, a).unwrap_err();
            assert!(e.contains("alpha0") && e.contains("the junction conductance divides by it"), "{e}");
        }
        // C_BC likewise.
        assert!(tauec_of_line("t", &line(-5e21, 3668.0), tiny, a0).is_ok());
        for c in [0.0, -tiny, f64::NAN] {
            assert!(tauec_of_line("t", &line(-5e21, 3668.0), c, a0).unwrap_err().contains("C_BC"));
        }
    }

    #[test]
    fn fig7_refuses_a_dc_alpha0_not_above_zero() {
        let freqs = crate::config::log_grid(1e9, 1e12, 20);
        let a = single_pole(0.998, 0.37e-12, &freqs);
        let tiny = f64::MIN_POSITIVE;
        let f = fig7("t", &a, 0.37e-12, 0.0, tiny).unwrap();
        assert_eq!(f.alpha0_ratio, f.alpha0_line / tiny);
        for a0 in [0.0, -tiny, f64::NAN, f64::INFINITY] {
            let e = fig7("ic=2e-5", &a, 0.37e-12, 0.0, a0).unwrap_err();
            assert!(e.starts_with("ic=2e-5: Fig. 7: the DC alpha0") && e.contains("alpha0_ratio divides by it"), "{e}");
        }
    }

    #[test]
    fn a_fit_current_without_fig7_lines_stops_the_analysis_by_name() {
        let e = tau_d_unmeasured("fit Ic=4e-5 A: Fig. 7: 4 frequencies meet w tauA <= 0.3");
        match &e {
            ExtractError::Stopped { step, msg, figures } => {
                assert_eq!(*step, "delay");
                assert!(msg.starts_with("tauD not measured: no Fig. 7 lines (fit Ic=4e-5 A: Fig. 7: 4 frequencies"), "{msg}");
                assert!(figures.is_empty());
            }
            other => panic!("{other}"),
        }
        assert!(e.to_string().starts_with("stopped after step delay: tauD not measured"), "{e}");
    }

    /// A CurrentLine over the points (x, y) with every point in the window.
    fn current(x: &[f64], y: &[f64]) -> CurrentLine {
        let ics: Vec<f64> = (0..x.len()).map(|k| 1e-5 * (k + 1) as f64).collect();
        current_line(TAU_F_LINE, "re Cbe (s)", &ics, x, y).unwrap()
    }

    #[test]
    fn the_tau_f_two_point_bound_holds_on_slopes_at_the_window_rule_and_catches_a_factor_of_two() {
        // Seven points (the shipped window's count), re from 1300 Ohm falling, local slopes
        // rising by just under SLOPE_STEP_TOL a step from 2.65 fF (the window keeps all seven),
        // in both orders of the steps: the line's intercept against the chord's within the bound.
        let x = [1330.0, 671.0, 341.0, 176.0, 98.0, 63.0, 42.0];
        let tf = 0.21e-12;
        for dir in [1.0, -1.0] {
            let mut y = vec![tf + 2.65e-15 * x[0]];
            let mut s = 2.65e-15;
            for k in 1..7 {
                y.push(y[k - 1] + s * (x[k] - x[k - 1]));
                s *= 1.0 + dir * SLOPE_STEP_TOL * (1.0 - 1e-6);
            }
            let l = current(&x, &y);
            assert_eq!(l.ics.len(), 7);
            let t2 = two_point_intercept(l.points[0], l.points[6]);
            let diff = 100.0 * (l.intercept - t2) / t2;
            let b = tau_f_two_point_bound_pct(&l).unwrap();
            println!("slopes {dir:+} 2 % a step: tauF {:.6e} s, two points {t2:.6e} s, {diff:+.3} % against {b:.3} %", l.intercept);
            assert!(diff.abs() <= b, "{diff} {b}");
            // A factor of 2 in tauF either way (+100 %, -50 %) lies past the bound.
            assert!(b < 50.0, "{b}");
            for f in [2.0, 0.5] {
                assert!((100.0 * (f * l.intercept - t2) / t2).abs() > b);
            }
        }
        // Fewer than 5 window points or a point not finite: refused.
        let mut l = current(&x, &x.iter().map(|v| tf + 2.65e-15 * v).collect::<Vec<f64>>());
        l.points[3].1 = f64::NAN;
        assert!(tau_f_two_point_bound_pct(&l).is_err());
        l.ics.truncate(4);
        assert!(tau_f_two_point_bound_pct(&l).is_err());
    }

    #[test]
    fn the_ft_crossing_bound_holds_on_a_single_pole_and_refuses_what_it_cannot_judge() {
        // h21 = beta0/(1 + j f/fbeta): the extrapolation gives fT within 1.26 % below beta0
        // fbeta (ft_of_a_single_pole_lies_within_its_window_rules_bound), the crossing on a
        // 20-a-decade grid from 10 GHz lies within its interpolation bound of f1.
        let (beta0, fbeta) = (830.0, 29e6);
        let fine = crate::config::log_grid(1e8, 1e12, 20);
        let h: Vec<(f64, C64)> = fine.iter().map(|&f| (f, beta0 / C64::new(1.0, f / fbeta))).collect();
        let r = ft("t", &h).unwrap();
        let grid = crate::config::log_grid(1e10, 2.8184e11, 20);
        let hb: Vec<C64> = grid.iter().map(|&f| beta0 / C64::new(1.0, f / fbeta)).collect();
        let c = crate::runs::h21_unity_crossing(&grid, &hb).unwrap();
        let b = ft_crossing_bound_pct(&r, beta0, &grid, c).unwrap();
        let d = 100.0 * (r.ft - c) / c;
        println!("single pole: fT {:.6e} Hz, crossing {c:.6e} Hz, {d:+.4} % against {b:.4} %", r.ft);
        assert!(d.abs() <= b && b < 50.0, "{d} {b}");
        for f in [2.0, 0.5] {
            assert!((100.0 * (f * r.ft - c) / c).abs() > b);
        }
        // beta0 at or below 1, a crossing off the grid, a crossing below fbeta: refused.
        assert!(ft_crossing_bound_pct(&r, 1.0, &grid, c).unwrap_err().contains("beta0"));
        assert!(ft_crossing_bound_pct(&r, f64::NAN, &grid, c).is_err());
        assert!(ft_crossing_bound_pct(&r, beta0, &grid, 1e9).unwrap_err().contains("lies on no interval"));
        let low = crate::config::log_grid(1e6, 1e8, 20);
        assert!(ft_crossing_bound_pct(&r, beta0, &low, 2e6).unwrap_err().contains("below fbeta"));
    }
}
