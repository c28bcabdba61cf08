//! Step 3, the cold HBT (the paper's Section III, Figs. 2 and 3, eqs. (7), (8), (13)), on the
//! bn-open two-port and the three-port, with the pads removed.
//!
//! At a cold point both junctions are at zero or reverse bias: no transport, junction
//! resistances far beyond the capacitances' reactance. Below the network's RC corner the port
//! currents divide between the capacitances by capacitance ratio, and each series resistance
//! carries a fixed share of a port current; the real parts of Z then settle at sums of the
//! resistances weighted by those shares (docs/method.md derives them):
//!
//! - Re Z11 = (RBX + RBI + RE) ke²
//! - Re Z12 = RE ke² + RBI ke (ke - ki) + RBX ke (ke - ki - kx)
//! - Re Z22 = RCX (kx+ki)² + RCI ki² + RBP kx² + RBI (ke-ki)² + RBX (ke-ki-kx)² + RE ke²
//! - Re (Z22 - Z23) = RCX (kx + ki) + RBP kx            (port 3 is the substrate pin)
//! - Re (Z33 - Z23) = RCX ko + RBP (ki + ko) + Re zsub   (zsub falls as 1/w² above its corner)
//!
//! with ke = Cbe/(Cbe+Cbeo), kx = Cbcx/Cbct, ki = Cbci/Cbct, ko = Cbco/Cbct, Cbct = Cbco+Cbcx+Cbci.
//! Cbeo and Cbco come from the paper's second pad method: the total capacitances against reverse
//! bias, with the depletion law's grading m and potential phi found from the ratio of the first
//! and second derivatives, which is a straight line in V: (-C')/C'' = (phi + V)/(m + 1).

use super::{ExtractError, NamedFit, Point, alg, fit, omega};
use crate::elements::Elements;
use crate::twoport::{M2, z2_bn_open, z_to_y};
use serde::Serialize;

const STEP: &str = "cold";
/// Validity ratio of the low-frequency cold relations: w * R * C at most this (docs/method.md).
pub const LOW_FREQ_RATIO: f64 = 0.1;
/// The fewest cold points the second pad method takes: five-point differences at the inner
/// points leave n - 4 ratios, and its line needs MIN_POINTS of them.
pub const MIN_COLD_POINTS: usize = crate::fit::MIN_POINTS + 4;

#[derive(Debug, Clone, Serialize)]
pub struct Cold {
    /// Reverse volts of each cold point (0 first) and the total capacitances there.
    pub v: Vec<f64>,
    pub cbe_tot: Vec<f64>,
    pub cbc_tot: Vec<f64>,
    pub cbeo: f64,
    pub cbco: f64,
    pub m_be: f64,
    pub phi_be: f64,
    pub m_bc: f64,
    pub phi_bc: f64,
    /// Area ratio Cbci/Cbcx from the geometry of the device as simulated.
    pub ratio: f64,
    /// Reverse volts of the cold point whose base-collector capacitance the hot points take (VCB).
    pub vcb: f64,
    /// Zero-bias junction capacitances and the current shares.
    pub cbe0: f64,
    pub cbcx0: f64,
    pub cbci0: f64,
    pub ke: f64,
    pub kx: f64,
    pub ki: f64,
    pub ko: f64,
    /// Saturated real parts (Ohm): Re Z11, Re Z12, Re Z22, Re Z23, Re (Z33 - Z23).
    pub r11: f64,
    pub r12: f64,
    pub r22: f64,
    pub r23: f64,
    pub r33m23: f64,
    /// Rsub Csub (s) estimated from the zero-bias point's port 3, and the lowest frequency of
    /// the port-3 window it chose (w Rsub Csub >= MIN_W_TAU (1 + TAU_MARGIN) there and above).
    pub rsub_csub_est: f64,
    pub port3_f_lo: f64,
    /// Worst residual of the paper's three cold lines, in percent of their intercepts.
    pub sat_worst_residual_pct: f64,
    /// Base-collector capacitances at the hot points' VCB (the cold point at that reverse bias).
    pub cbcx_hot: f64,
    pub cbci_hot: f64,
    pub rcx: f64,
    pub rbp: f64,
    /// Set by `resistances` for the RE in force.
    pub rbx: f64,
    pub rbi0: f64,
    pub rci: f64,
    pub lb: f64,
    pub le: f64,
    pub lc: f64,
    /// Worst residual of the three w*Im(Z) lines, in percent of the fitted range.
    pub w_im_z_worst_residual_pct: f64,
    pub fits: Vec<NamedFit>,
}

/// Start of the upper third of a rising grid in log frequency.
pub fn upper_third(f: &[f64]) -> f64 {
    f[0].powf(1.0 / 3.0) * f[f.len() - 1].powf(2.0 / 3.0) * (1.0 - 1e-12)
}

/// Rsub Csub from the zero-bias point's Re(Z33 - Z23) = r + Rsub/(1 + (w Rsub Csub)^2), r the
/// rest of the network's share (docs/method.md, section 3.1): with r the intercept of the line
/// over `win`, 1/(Re(Z33-Z23) - r) = (1 + w^2 (Rsub Csub)^2)/Rsub is a line against w^2 over
/// the frequencies where the branch's part is at least r (there an error in r weighs little);
/// Rsub Csub = sqrt(slope/intercept).
fn port3_tau(freqs: &[f64], y: &[f64], win: &[usize]) -> Result<f64, ExtractError> {
    let x: Vec<f64> = win.iter().map(|&k| 1.0 / omega(freqs[k]).powi(2)).collect();
    let yw: Vec<f64> = win.iter().map(|&k| y[k]).collect();
    let r = fit(STEP, "cold Re(Z33-Z23) against 1/w^2", &x, &yw)?.intercept;
    let low: Vec<usize> = (0..freqs.len()).filter(|&k| y[k] - r >= r.abs()).collect();
    if low.len() < crate::fit::MIN_POINTS {
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!(
                "port 3: the substrate branch's real part is at least the rest's ({r:.4} Ohm) at {} frequencies; at least {} needed to estimate Rsub Csub",
                low.len(),
                crate::fit::MIN_POINTS
            ),
        });
    }
    let xl: Vec<f64> = low.iter().map(|&k| omega(freqs[k]).powi(2)).collect();
    let yl: Vec<f64> = low.iter().map(|&k| 1.0 / (y[k] - r)).collect();
    let l = fit(STEP, "cold 1/(Re(Z33-Z23) - r) against w^2", &xl, &yl)?;
    let tau = (l.slope / l.intercept).sqrt();
    if !(l.intercept > 0.0 && l.slope > 0.0 && tau.is_finite()) {
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!("port 3: 1/(Re(Z33-Z23) - r) line has intercept {} and slope {}; both must be above 0", l.intercept, l.slope),
        });
    }
    Ok(tau)
}

/// The cold port-3 line Re(Z33 - Z23) against 1/w^2 and its window: the upper third of the
/// grid in log frequency, and of it the frequencies where the line holds,
/// w Rsub Csub >= substrate::MIN_W_TAU (1 + substrate::TAU_MARGIN), with Rsub Csub estimated
/// by `port3_tau` first on the upper third, then once more on the window so found (two passes
/// by count). The upper third's lower edge stays: below it the rest of the network's share
/// departs from its low-frequency value as w^2 and pulls the intercept down (docs/method.md,
/// section 3.1). Refused when the window holds fewer than MIN_POINTS frequencies. Returns
/// (Rsub Csub, window, line).
pub fn port3_line(freqs: &[f64], y: &[f64]) -> Result<(f64, Vec<usize>, crate::fit::LineFit), ExtractError> {
    use super::substrate::{MIN_W_TAU, TAU_MARGIN};
    let n = freqs.len();
    let f_hi = upper_third(freqs);
    let third: Vec<usize> = (0..n).filter(|&k| freqs[k] >= f_hi).collect();
    let mut win = third.clone();
    let mut tau = f64::NAN;
    for _ in 0..2 {
        if win.len() < crate::fit::MIN_POINTS {
            break;
        }
        tau = port3_tau(freqs, y, &win)?;
        win = third.iter().copied().filter(|&k| omega(freqs[k]) * tau >= MIN_W_TAU * (1.0 + TAU_MARGIN)).collect();
    }
    if win.len() < crate::fit::MIN_POINTS {
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!(
                "port 3: {} frequencies of the upper third of the grid ({f_hi:.4e} Hz up) have w Rsub Csub >= {} (Rsub Csub estimated {tau:.4e} s); at least {} needed: the cold port-3 line does not hold on this grid",
                win.len(),
                MIN_W_TAU * (1.0 + TAU_MARGIN),
                crate::fit::MIN_POINTS
            ),
        });
    }
    let x: Vec<f64> = win.iter().map(|&k| 1.0 / omega(freqs[k]).powi(2)).collect();
    let yw: Vec<f64> = win.iter().map(|&k| y[k]).collect();
    let l = fit(STEP, "cold Re(Z33-Z23) against 1/w^2", &x, &yw)?;
    Ok((tau, win, l))
}

fn window_str(f: &[f64]) -> String {
    format!("{:.4e} Hz to {:.4e} Hz", f.first().copied().unwrap_or(0.0), f.last().copied().unwrap_or(0.0))
}

/// The bn-open Z and Y of one cold point at every frequency of its grid.
fn bn_open(p: &Point) -> Result<(Vec<M2>, Vec<M2>), ExtractError> {
    let mut zo = Vec::new();
    let mut yo = Vec::new();
    for y3 in &p.y3 {
        let z = alg(STEP, z2_bn_open(y3))?;
        yo.push(alg(STEP, z_to_y(&z))?);
        zo.push(z);
    }
    Ok((zo, yo))
}

/// w * |Re(Z11)| * (C_BE + C_BC) of one cold point at every frequency of its grid, the
/// capacitance Im(Y11)/w at the lowest frequency. Refused when that capacitance is not above 0
/// or a figure is not finite.
fn wrc(p: &Point, zo: &[M2], yo: &[M2]) -> Result<Vec<f64>, ExtractError> {
    if p.freqs.is_empty() || zo.len() != p.freqs.len() || yo.len() != p.freqs.len() {
        return Err(ExtractError::Step { step: STEP, msg: format!("{}: {} frequencies and {} matrices", p.label, p.freqs.len(), zo.len()) });
    }
    let c0 = (yo[0][(0, 0)].im) / omega(p.freqs[0]);
    if !(c0 > 0.0 && c0.is_finite()) {
        return Err(ExtractError::Step { step: STEP, msg: format!("{}: C_BE + C_BC = Im(Y11)/w = {c0} F at the lowest frequency: not above 0", p.label) });
    }
    let r: Vec<f64> = (0..p.freqs.len()).map(|k| omega(p.freqs[k]) * zo[k][(0, 0)].re.abs() * c0).collect();
    if let Some(k) = r.iter().position(|x| !x.is_finite()) {
        return Err(ExtractError::Step { step: STEP, msg: format!("{}: w*R*C = {} at {:.4e} Hz: not finite", p.label, r[k], p.freqs[k]) });
    }
    Ok(r)
}

/// The frequencies of one cold point where its low-frequency relations hold:
/// w * Re(Z11) * (C_BE + C_BC) <= LOW_FREQ_RATIO, the capacitance Im(Y11)/w at the lowest frequency.
#[cfg(test)]
fn own_window(p: &Point, zo: &[M2], yo: &[M2]) -> Vec<usize> {
    let r = wrc(p, zo, yo).unwrap();
    (0..p.freqs.len()).filter(|&k| r[k] <= LOW_FREQ_RATIO).collect()
}

/// The cold window from each cold point's w*R*C (`(label, figure per frequency)`, one grid):
/// the frequencies where the greatest w*R*C over the cold points is at most LOW_FREQ_RATIO,
/// that is the intersection of the points' own windows. Refused with fewer than MIN_POINTS
/// frequencies, naming their count, the rule, and the frequency outside the window nearest to
/// entering it (the least of its greatest w*R*C) with that figure and the point it belongs to.
pub fn low_freq_window(freqs: &[f64], wrc: &[(&str, Vec<f64>)]) -> Result<Vec<usize>, ExtractError> {
    if wrc.is_empty() {
        return Err(ExtractError::Step { step: STEP, msg: "no cold points".into() });
    }
    // The greatest w*R*C over the points at each frequency, and the point that has it.
    let mut worst: Vec<(f64, &str)> = Vec::with_capacity(freqs.len());
    for k in 0..freqs.len() {
        let mut w: Option<(f64, &str)> = None;
        for (label, r) in wrc {
            if r.len() != freqs.len() {
                return Err(ExtractError::Step { step: STEP, msg: format!("{label}: {} figures w*R*C on a grid of {} frequencies", r.len(), freqs.len()) });
            }
            if !r[k].is_finite() {
                return Err(ExtractError::Step { step: STEP, msg: format!("{label}: w*R*C = {} at {:.4e} Hz: not finite", r[k], freqs[k]) });
            }
            if w.is_none_or(|(x, _)| r[k] > x) {
                w = Some((r[k], label));
            }
        }
        worst.push(w.expect("at least one cold point"));
    }
    let idx: Vec<usize> = (0..freqs.len()).filter(|&k| worst[k].0 <= LOW_FREQ_RATIO).collect();
    if idx.len() < crate::fit::MIN_POINTS {
        let next = (0..freqs.len()).filter(|k| !idx.contains(k)).min_by(|&a, &b| worst[a].0.total_cmp(&worst[b].0));
        let next = match next {
            Some(k) => format!("; the nearest frequency outside, {:.4e} Hz, has w*R*C = {:.4} at {}", freqs[k], worst[k].0, worst[k].1),
            None => String::new(),
        };
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!(
                "{} frequencies meet w*R*C <= {LOW_FREQ_RATIO} at every cold point; at least {} needed{next}",
                idx.len(),
                crate::fit::MIN_POINTS
            ),
        });
    }
    Ok(idx)
}

/// The cold window: the frequencies where the low-frequency relations hold at every cold point
/// (the intersection of their own windows; the zero-bias point, with the largest capacitances,
/// is the most restrictive). Every cold point takes the same frequencies, so the totals' small
/// intercept error moves smoothly with bias and no window step enters the second differences of
/// the second pad method (docs/method.md, section 3.1). At least MIN_POINTS frequencies
/// (`low_freq_window`).
pub fn cold_window(cold: &[&Point]) -> Result<Vec<usize>, ExtractError> {
    let p0 = cold.first().ok_or_else(|| ExtractError::Step { step: STEP, msg: "no cold points".into() })?;
    let mut figs = Vec::new();
    for p in cold {
        if p.freqs != p0.freqs {
            return Err(ExtractError::Step { step: STEP, msg: format!("{}: its frequencies are not those of {}", p.label, p0.label) });
        }
        let (zo, yo) = bn_open(p)?;
        figs.push((p.label.as_str(), wrc(p, &zo, &yo)?));
    }
    low_freq_window(&p0.freqs, &figs)
}

/// Low-frequency total capacitances of one cold point from the bn-open Y over the cold window:
/// the w -> 0 intercepts of Im(Y11+Y12)/w and -Im(Y12)/w against w^2.
pub fn totals(p: &Point, idx: &[usize]) -> Result<(f64, f64), ExtractError> {
    let (_, yo) = bn_open(p)?;
    let x: Vec<f64> = idx.iter().map(|&k| omega(p.freqs[k]).powi(2)).collect();
    let be: Vec<f64> = idx.iter().map(|&k| (yo[k][(0, 0)] + yo[k][(0, 1)]).im / omega(p.freqs[k])).collect();
    let bc: Vec<f64> = idx.iter().map(|&k| -yo[k][(0, 1)].im / omega(p.freqs[k])).collect();
    let fbe = fit(STEP, &format!("{} C_BE against w^2", p.label), &x, &be)?;
    let fbc = fit(STEP, &format!("{} C_BC against w^2", p.label), &x, &bc)?;
    Ok((fbe.intercept, fbc.intercept))
}

/// The bias-independent part of a total capacitance against reverse bias (second pad method):
/// returns (Co, m, phi, fits). `v` must be evenly spaced from 0.
pub fn second_pad_method(name: &str, v: &[f64], c: &[f64]) -> Result<(f64, f64, f64, Vec<NamedFit>), ExtractError> {
    let n = v.len();
    if n < MIN_COLD_POINTS {
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!("{name}: {n} cold points; the derivative rule needs at least {MIN_COLD_POINTS}"),
        });
    }
    let h = v[1] - v[0];
    if v[0] != 0.0 || !(h > 0.0) || v.windows(2).any(|p| ((p[1] - p[0]) - h).abs() > 1e-9 * h.max(1.0)) {
        return Err(ExtractError::Step { step: STEP, msg: format!("{name}: reverse volts {v:?} are not evenly spaced from 0") });
    }
    // Five-point central differences, O(h^4): the three-point ones bias -C'/C'' by
    // h^2 (m+2)(m-1) / (12 (phi+V)^2) relative, which the depletion line carries into Co
    // amplified by Cj0/(Co m) (docs/method.md, section 3.2).
    let mut x = Vec::new();
    let mut r = Vec::new();
    for k in 2..n - 2 {
        let d1 = -(c[k - 2] - 8.0 * c[k - 1] + 8.0 * c[k + 1] - c[k + 2]) / (12.0 * h);
        let d2 = (-c[k - 2] + 16.0 * c[k - 1] - 30.0 * c[k] + 16.0 * c[k + 1] - c[k + 2]) / (12.0 * h * h);
        x.push(v[k]);
        r.push(d1 / d2);
    }
    let l1 = fit(STEP, &format!("{name}: -C'/C'' against V"), &x, &r)?;
    let m = 1.0 / l1.slope - 1.0;
    let phi = l1.intercept / l1.slope;
    if !(m > 0.0 && m.is_finite() && phi > 0.0 && phi.is_finite()) {
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!("{name}: the derivative line gives grading m = {m} and potential phi = {phi} V; both must be above 0"),
        });
    }
    let u: Vec<f64> = v.iter().map(|v| (1.0 + v / phi).powf(-m)).collect();
    let l2 = fit(STEP, &format!("{name}: C against (1+V/phi)^-m"), &u, c)?;
    if !(l2.intercept >= 0.0) {
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!("{name}: the bias-independent part comes out {} F, below 0", l2.intercept),
        });
    }
    let fits = vec![
        NamedFit::new(&format!("{name} derivative ratio"), "V (V)", "-C'/C'' (V)", format!("{} V to {} V", x[0], x[x.len() - 1]), &l1, "values"),
        NamedFit::new(&format!("{name} depletion line"), "(1+V/phi)^-m", "C (F)", format!("{} V to {} V", v[0], v[n - 1]), &l2, "values"),
    ];
    Ok((l2.intercept, m, phi, fits))
}

/// Everything of the cold step that does not depend on RE: capacitances, Cbeo and Cbco, the
/// saturated real parts, RCX and RBP. `cold` is sorted by reverse volts, zero first.
pub fn prepare(cold: &[&Point], ratio: f64, vcb: f64) -> Result<Cold, ExtractError> {
    if cold.is_empty() || cold[0].cold_reverse != Some(0.0) {
        return Err(ExtractError::Step { step: STEP, msg: "the zero-bias cold point is missing".into() });
    }
    if !(ratio.is_finite() && ratio > 0.0) {
        return Err(ExtractError::Step { step: STEP, msg: format!("area ratio Cbci/Cbcx {ratio} is not above 0") });
    }
    let idx = cold_window(cold)?;
    let mut v = Vec::new();
    let mut cbe_tot = Vec::new();
    let mut cbc_tot = Vec::new();
    for p in cold {
        let (cbe, cbc) = totals(p, &idx)?;
        v.push(p.cold_reverse.unwrap_or(f64::NAN));
        cbe_tot.push(cbe);
        cbc_tot.push(cbc);
    }
    let (zo, _) = bn_open(cold[0])?;
    let mut fits = Vec::new();
    let (cbeo, m_be, phi_be, f1) = second_pad_method("C_BE", &v, &cbe_tot)?;
    let (cbco, m_bc, phi_bc, f2) = second_pad_method("C_BC", &v, &cbc_tot)?;
    fits.extend(f1);
    fits.extend(f2);

    let p0 = cold[0];
    // The paper's three cold real parts against 1/w^2 over the low-frequency window.
    let fw: Vec<f64> = idx.iter().map(|&k| p0.freqs[k]).collect();
    let x: Vec<f64> = fw.iter().map(|f| 1.0 / omega(*f).powi(2)).collect();
    let a: Vec<f64> = idx.iter().map(|&k| (zo[k][(0, 0)] - zo[k][(0, 1)]).re).collect();
    let b: Vec<f64> = idx.iter().map(|&k| zo[k][(0, 1)].re).collect();
    let c: Vec<f64> = idx.iter().map(|&k| (zo[k][(1, 1)] - zo[k][(1, 0)]).re).collect();
    let la = fit(STEP, "cold Re(Z11-Z12) against 1/w^2", &x, &a)?;
    let lb = fit(STEP, "cold Re(Z12) against 1/w^2", &x, &b)?;
    let lc = fit(STEP, "cold Re(Z22-Z21) against 1/w^2", &x, &c)?;
    let win = window_str(&fw);
    // Every frequency of the zero-bias point, for the plots: 1/w^2 and the three real parts,
    // and whether the window took it.
    let all_x: Vec<f64> = p0.freqs.iter().map(|f| 1.0 / omega(*f).powi(2)).collect();
    let in_win: Vec<bool> = (0..p0.freqs.len()).map(|k| idx.contains(&k)).collect();
    let all_a: Vec<f64> = zo.iter().map(|z| (z[(0, 0)] - z[(0, 1)]).re).collect();
    let all_b: Vec<f64> = zo.iter().map(|z| z[(0, 1)].re).collect();
    let all_c: Vec<f64> = zo.iter().map(|z| (z[(1, 1)] - z[(1, 0)]).re).collect();
    let mut sat_worst: f64 = 0.0;
    for (name, l, yl, all_y) in [
        ("cold Re(Z11-Z12)", &la, "Re(Z11-Z12) (Ohm)", &all_a),
        ("cold Re(Z12)", &lb, "Re(Z12) (Ohm)", &all_b),
        ("cold Re(Z22-Z21)", &lc, "Re(Z22-Z21) (Ohm)", &all_c),
    ] {
        let nf = NamedFit::new(name, "1/w^2 (s^2)", yl, win.clone(), l, "intercept").with_data(STEP, &all_x, all_y, &in_win)?;
        match nf.worst_residual_pct {
            Some(p) => sat_worst = sat_worst.max(p),
            None => return Err(ExtractError::Step { step: STEP, msg: format!("{name}: intercept 0, residual undefined") }),
        }
        fits.push(nf);
    }
    let r12 = lb.intercept;
    let r11 = la.intercept + r12;
    // Reciprocal at cold: Z21 = Z12 to the data's precision; Re Z22 = Re(Z22-Z21) + Re Z21.
    let z21: Vec<f64> = idx.iter().map(|&k| zo[k][(1, 0)].re).collect();
    let l21 = fit(STEP, "cold Re(Z21) against 1/w^2", &x, &z21)?;
    let r22 = lc.intercept + l21.intercept;

    // Port 3: the three-port Z of the zero-bias point.
    let mut z3 = Vec::new();
    for y3 in &p0.y3 {
        z3.push(y3.try_inverse().ok_or_else(|| ExtractError::Step { step: STEP, msg: "zero-bias three-port Y is singular".into() })?);
    }
    let z23: Vec<f64> = idx.iter().map(|&k| z3[k][(1, 2)].re).collect();
    let l23 = fit(STEP, "cold Re(Z23) against 1/w^2", &x, &z23)?;
    let all_23: Vec<f64> = z3.iter().map(|z| z[(1, 2)].re).collect();
    fits.push(NamedFit::new("cold Re(Z23)", "1/w^2 (s^2)", "Re(Z23) (Ohm)", win.clone(), &l23, "intercept").with_data(STEP, &all_x, &all_23, &in_win)?);
    let r23 = l23.intercept;
    // Port 3: Re(Z33-Z23) against 1/w^2 over the window where the substrate branch's real part
    // has fallen as 1/w^2, chosen by that line's validity rule with Rsub Csub estimated first.
    let d33: Vec<f64> = z3.iter().map(|z| (z[(2, 2)] - z[(1, 2)]).re).collect();
    let (rsub_csub_est, hi, l33) = port3_line(&p0.freqs, &d33)?;
    let port3_f_lo = p0.freqs[hi[0]];
    fits.push(NamedFit::new(
        "cold Re(Z33-Z23)",
        "1/w^2 (s^2)",
        "Re(Z33-Z23) (Ohm)",
        window_str(&hi.iter().map(|&k| p0.freqs[k]).collect::<Vec<_>>()),
        &l33,
        "intercept",
    )
    .with_data(STEP, &all_x, &d33, &(0..p0.freqs.len()).map(|k| hi.contains(&k)).collect::<Vec<_>>())?);
    let r33m23 = l33.intercept;

    let mut c = Cold {
        v,
        cbe_tot,
        cbc_tot,
        cbeo,
        cbco,
        m_be,
        phi_be,
        m_bc,
        phi_bc,
        ratio,
        vcb,
        cbe0: f64::NAN,
        cbcx0: f64::NAN,
        cbci0: f64::NAN,
        ke: f64::NAN,
        kx: f64::NAN,
        ki: f64::NAN,
        ko: f64::NAN,
        r11,
        r12,
        r22,
        r23,
        r33m23,
        rsub_csub_est,
        port3_f_lo,
        sat_worst_residual_pct: sat_worst,
        cbcx_hot: f64::NAN,
        cbci_hot: f64::NAN,
        rcx: f64::NAN,
        rbp: f64::NAN,
        rbx: f64::NAN,
        rbi0: f64::NAN,
        rci: f64::NAN,
        lb: f64::NAN,
        le: f64::NAN,
        lc: f64::NAN,
        w_im_z_worst_residual_pct: f64::NAN,
        fits,
    };
    shares_and_port3(&mut c)?;
    Ok(c)
}

/// From the totals, Cbeo, Cbco, the area ratio and the saturated real parts of a `Cold`: the
/// zero-bias junction capacitances, the current shares, the base-collector split at the hot VCB
/// (the cold point at that reverse bias), and RCX, RBP from the two port-3 relations.
pub fn shares_and_port3(c: &mut Cold) -> Result<(), ExtractError> {
    let (cbeo, cbco, ratio) = (c.cbeo, c.cbco, c.ratio);
    let cbe0 = c.cbe_tot[0] - cbeo;
    let cbc0 = c.cbc_tot[0] - cbco;
    if !(cbe0 > 0.0 && cbc0 > 0.0) {
        return Err(ExtractError::Step { step: STEP, msg: format!("zero-bias junction capacitances Cbe {cbe0} F, Cbc {cbc0} F are not above 0") });
    }
    let cbcx0 = cbc0 / (1.0 + ratio);
    let cbci0 = cbc0 - cbcx0;
    let ke = cbe0 / c.cbe_tot[0];
    let kx = cbcx0 / c.cbc_tot[0];
    let ki = cbci0 / c.cbc_tot[0];
    let ko = cbco / c.cbc_tot[0];
    // RCX (kx+ki) + RBP kx = r22 - r23;  RCX ko + RBP (ki+ko) = r33m23; determinant = ki.
    let (r22m23, r33m23) = (c.r22 - c.r23, c.r33m23);
    let det = (kx + ki) * (ki + ko) - kx * ko;
    let rcx = (r22m23 * (ki + ko) - kx * r33m23) / det;
    let rbp = ((kx + ki) * r33m23 - ko * r22m23) / det;
    if !(rcx > 0.0 && rbp > 0.0) {
        return Err(ExtractError::Step { step: STEP, msg: format!("RCX = {rcx} Ohm, RBP = {rbp} Ohm: not both above 0") });
    }
    // Base-collector capacitances at the hot points' VCB: the cold point at that reverse bias.
    let vcb = c.vcb;
    let k = c
        .v
        .iter()
        .position(|x| (x - vcb).abs() < 1e-9)
        .ok_or_else(|| ExtractError::Step { step: STEP, msg: format!("no cold point at the hot VCB {vcb} V") })?;
    let cbc_hot = c.cbc_tot[k] - cbco;
    let cbcx_hot = cbc_hot / (1.0 + ratio);
    (c.cbe0, c.cbcx0, c.cbci0) = (cbe0, cbcx0, cbci0);
    (c.ke, c.kx, c.ki, c.ko) = (ke, kx, ki, ko);
    (c.rcx, c.rbp) = (rcx, rbp);
    (c.cbcx_hot, c.cbci_hot) = (cbcx_hot, cbc_hot - cbcx_hot);
    Ok(())
}

/// RBX, RBI (cold) and RCI from the cold real parts for a given RE.
pub fn resistances(c: &mut Cold, re: f64) -> Result<(), ExtractError> {
    let (ke, kx, ki) = (c.ke, c.kx, c.ki);
    let p = c.r11 / (ke * ke) - re;
    let rbx = (ke * (ke - ki) * p - (c.r12 - re * ke * ke)) / (ke * kx);
    let rbi0 = p - rbx;
    let rci = (c.r22
        - c.rcx * (kx + ki).powi(2)
        - c.rbp * kx * kx
        - rbi0 * (ke - ki).powi(2)
        - rbx * (ke - ki - kx).powi(2)
        - re * ke * ke)
        / (ki * ki);
    for (name, val) in [("RBX", rbx), ("RBI", rbi0), ("RCI", rci)] {
        if !(val > 0.0 && val.is_finite()) {
            return Err(ExtractError::Step { step: STEP, msg: format!("{name} = {val} Ohm at RE = {re} Ohm: not above 0") });
        }
    }
    c.rbx = rbx;
    c.rbi0 = rbi0;
    c.rci = rci;
    Ok(())
}

/// The cold network as elements (pads and inductances zero: they are not in the data's RC part).
pub fn cold_network(c: &Cold, re: f64) -> Elements {
    Elements {
        cpbe: 0.0,
        cpbc: 0.0,
        cpce: 0.0,
        lb: 0.0,
        le: 0.0,
        lc: 0.0,
        cbeo: c.cbeo,
        cbco: c.cbco,
        rbx: c.rbx,
        re,
        rcx: c.rcx,
        rci: c.rci,
        rbi: c.rbi0,
        cbcx: c.cbcx0,
        rbcx: None,
        rbp: c.rbp,
        cbci: c.cbci0,
        rbci: None,
        rej: 1e15,
        cbe: c.cbe0,
        alpha0: 0.0,
        tau_a: 0.0,
        tau_d: 0.0,
        // The substrate branch hangs free in the bn-open two-port; any finite values serve.
        ccs: 1e-15,
        rsub: 1e3,
        csub: 1e-14,
    }
}

/// LB, LE, LC: w*Im(Z) against w^2 (the paper's Fig. 3) on the zero-bias point, after the cold
/// network's RC part, computed by the exact nodal model at the current values, is taken out:
/// its second-order terms act as a negative inductance of a few pH (docs/method.md).
pub fn inductances(c: &mut Cold, p0: &Point, re: f64) -> Result<Vec<NamedFit>, ExtractError> {
    let el = cold_network(c, re);
    let mut x = Vec::new();
    let mut yb = Vec::new();
    let mut ye = Vec::new();
    let mut yc = Vec::new();
    for (f, y3) in p0.freqs.iter().zip(&p0.y3) {
        let w = omega(*f);
        let zd = alg(STEP, z2_bn_open(y3))?;
        let ym = crate::network::y3(&el, *f).map_err(|e| ExtractError::Network { step: STEP, msg: e.to_string() })?;
        let zm = alg(STEP, z2_bn_open(&ym))?;
        let d = zd - zm;
        x.push(w * w);
        yb.push(w * (d[(0, 0)] - d[(0, 1)]).im);
        ye.push(w * d[(0, 1)].im);
        yc.push(w * (d[(1, 1)] - d[(1, 0)]).im);
    }
    let win = window_str(&p0.freqs);
    let mut fits = Vec::new();
    let mut worst: f64 = 0.0;
    let mut l = [0.0; 3];
    for (i, (name, y)) in [("LB: w*Im(Z11-Z12)", &yb), ("LE: w*Im(Z12)", &ye), ("LC: w*Im(Z22-Z21)", &yc)].into_iter().enumerate() {
        let lf = fit(STEP, name, &x, y)?;
        let nf = NamedFit::new(name, "w^2 (rad^2/s^2)", "w*Im(Z - Z_RC) (Ohm rad/s)", win.clone(), &lf, "range");
        match nf.worst_residual_pct {
            Some(p) => worst = worst.max(p),
            None => return Err(ExtractError::Step { step: STEP, msg: format!("{name}: flat line, residual undefined") }),
        }
        l[i] = lf.slope;
        fits.push(nf);
    }
    for (name, val) in [("LB", l[0]), ("LE", l[1]), ("LC", l[2])] {
        if !(val >= 0.0 && val.is_finite()) {
            return Err(ExtractError::Step { step: STEP, msg: format!("{name} = {val} H: below 0") });
        }
    }
    c.lb = l[0];
    c.le = l[1];
    c.lc = l[2];
    c.w_im_z_worst_residual_pct = worst;
    Ok(fits)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn second_pad_method_recovers_a_power_law() {
        // C = Co + Cj0 (1 + V/phi)^-m, every value different from the kit's; h = 0.05 V, 21 points.
        // On exact values the method errs only by the truncation of its five-point differences:
        // -C'/C'' comes out (phi + V)/(m + 1) (1 + k4 (h/u)^4 + k6 (h/u)^6 + ...), u = phi + V,
        // k4 = (1 - m)(m+2)(m+3)(m+4)/45, k6 = (1 - m)(m+2)...(m+6)/336 (synth::pad2_truncated,
        // which takes both lines of the method exactly). Bound on each figure's departure from
        // the closed form to h^6: the h^6 term is k6/k4 (h/u)^2 = 1.7 % of the h^4 term at the
        // first inner point (u = phi + 2h) and less further in, and the terms beyond fall at
        // about that rate, so together they stay below the h^6 term's own effect |e6 - e4|;
        // and the rounding (synth::pad2_rounding: the second difference loses (16/3) C/(h^2 C'')
        // of the unit roundoff, carried to m by (m + 1)/m and to Co by Cj0/(Co m)).
        let (co, cj0, phi, m): (f64, f64, f64, f64) = (0.3e-15, 1.7e-15, 0.7, 0.3);
        let (h, n) = (0.05, 21);
        let v: Vec<f64> = (0..n).map(|k| h * k as f64).collect();
        let c: Vec<f64> = v.iter().map(|v| co + cj0 * (1.0 + v / phi).powf(-m)).collect();
        let (got, gm, gphi, _) = second_pad_method("test", &v, &c).unwrap();
        let p4 = crate::synth::pad2_truncated(co, cj0, phi, m, h, n, 4).unwrap();
        let p6 = crate::synth::pad2_truncated(co, cj0, phi, m, h, n, 6).unwrap();
        let rounding = crate::synth::pad2_rounding(co, cj0, phi, m, h, n);
        let rel = |a: f64, b: f64| (a - b) / b;
        for (what, want, g, a4, a6) in [("Co", co, got, p4.0, p6.0), ("m", m, gm, p4.1, p6.1), ("phi", phi, gphi, p4.2, p6.2)] {
            let (e, e4, e6) = (rel(g, want), rel(a4, want), rel(a6, want));
            let bound = (e6 - e4).abs() + rounding;
            println!("{what}: error {e:+.5e}, closed form to h^4 {e4:+.5e}, to h^6 {e6:+.5e}; departure {:.3e}, bound {bound:.3e}", (e - e6).abs());
            crate::listed::hold(&format!("cold:pad2_power_law_{what}"), (e - e6).abs(), bound);
            // The h^4 term alone already places the figure: it is the truncation's own size.
            assert!(e.signum() == e4.signum() && (e - e4).abs() < e4.abs(), "{what}: {e} against the h^4 term {e4}");
        }
    }

    #[test]
    fn second_pad_method_refuses_uneven_or_short_sweeps() {
        let v = vec![0.0, 0.1, 0.2, 0.35, 0.4, 0.5, 0.6];
        let c: Vec<f64> = v.iter().map(|v: &f64| 1e-15 * (1.0 + v).powf(-0.3)).collect();
        assert!(second_pad_method("t", &v, &c).is_err());
        let v = vec![0.0, 0.1, 0.2, 0.3, 0.4, 0.5];
        let c: Vec<f64> = v.iter().map(|v: &f64| 1e-15 * (1.0 + v).powf(-0.3)).collect();
        assert!(second_pad_method("t", &v, &c).is_err());
    }

    #[test]
    fn resistances_invert_the_cold_relations() {
        // Forward: build the saturated real parts from known resistances and shares.
        let (rbx, rbi, re, rcx, rci, rbp): (f64, f64, f64, f64, f64, f64) = (31.0, 78.0, 29.0, 56.0, 50.0, 21.0);
        let (ke, kx, ki): (f64, f64, f64) = (0.91, 0.47, 0.21);
        let ko = 1.0 - kx - ki;
        let r11 = (rbx + rbi + re) * ke * ke;
        let r12 = re * ke * ke + rbi * ke * (ke - ki) + rbx * ke * (ke - ki - kx);
        let r22 = rcx * (kx + ki).powi(2) + rci * ki * ki + rbp * kx * kx + rbi * (ke - ki).powi(2) + rbx * (ke - ki - kx).powi(2) + re * ke * ke;
        let mut c = Cold {
            v: vec![],
            cbe_tot: vec![],
            cbc_tot: vec![],
            cbeo: 0.0,
            cbco: 0.0,
            m_be: 0.0,
            phi_be: 0.0,
            m_bc: 0.0,
            phi_bc: 0.0,
            ratio: 0.4,
            vcb: 0.5,
            cbe0: 0.0,
            cbcx0: 0.0,
            cbci0: 0.0,
            ke,
            kx,
            ki,
            ko,
            r11,
            r12,
            r22,
            r23: 0.0,
            r33m23: 0.0,
            rsub_csub_est: 0.0,
            port3_f_lo: 0.0,
            sat_worst_residual_pct: 0.0,
            cbcx_hot: 0.0,
            cbci_hot: 0.0,
            rcx,
            rbp,
            rbx: 0.0,
            rbi0: 0.0,
            rci: 0.0,
            lb: 0.0,
            le: 0.0,
            lc: 0.0,
            w_im_z_worst_residual_pct: 0.0,
            fits: vec![],
        };
        resistances(&mut c, re).unwrap();
        // Rounding: every figure is a sum of products of the inputs, the shares and their
        // reciprocals, made here and inverted there in fewer than 30 operations along any
        // path; so within gamma_30 times the sum of its terms in magnitude (Higham, ch. 3):
        // s_p for RBX + RBI, s_x for RBX, s_p + s_x for RBI, s_c for RCI.
        let u = f64::EPSILON / 2.0;
        let g30 = 30.0 * u / (1.0 - 30.0 * u);
        let s_p = r11 / (ke * ke) + re;
        let s_x = (ke * (ke - ki).abs() * s_p + r12 + re * ke * ke) / (ke * kx);
        let s_c = (r22 + rcx * (kx + ki).powi(2) + rbp * kx * kx + (s_p + s_x) * (ke - ki).powi(2) + s_x * (ke - ki - kx).powi(2) + re * ke * ke) / (ki * ki);
        for (what, got, want, s) in [("RBX", c.rbx, rbx, s_x), ("RBI", c.rbi0, rbi, s_p + s_x), ("RCI", c.rci, rci, s_c)] {
            assert!((got - want).abs() <= g30 * s, "{what}: {got} against {want}, bound {:e}", g30 * s);
        }
        // An RE past the cold Re(Z11) share leaves no room for RBX + RBI: refused, never clamped.
        assert!(resistances(&mut c, r11 / (ke * ke) + 1.0).is_err());
    }

    /// Re(Z33 - Z23) of a port whose rest is a constant r and whose branch is Rsub || Csub.
    fn port3(freqs: &[f64], r: f64, rsub: f64, tau: f64) -> Vec<f64> {
        freqs.iter().map(|f| r + rsub / (1.0 + (omega(*f) * tau).powi(2))).collect()
    }

    #[test]
    fn port3_window_moves_up_for_a_small_rsub_csub_and_holds_five_points_at_least() {
        use super::super::substrate::{MIN_W_TAU, TAU_MARGIN};
        let f = crate::config::log_grid(10e9, 300e9, 20);
        let bound = MIN_W_TAU * (1.0 + TAU_MARGIN);
        // Rsub Csub 8.1 ps: the whole upper third (100 GHz up, 10 points) holds the rule.
        let (tau, win, l) = port3_line(&f, &port3(&f, 29.0, 450.0, 8.1e-12)).unwrap();
        assert_eq!(win.len(), 10);
        assert!((tau - 8.1e-12).abs() < 0.01 * 8.1e-12, "{tau}");
        assert!((l.intercept - 29.0).abs() < 0.5, "{}", l.intercept);
        // The fifth frequency from the top at w tau just above and just below the bound (3%, the
        // estimate is within 1.1% here): five points pass, four are refused by name.
        let f5 = f[f.len() - 5];
        let tau5 = bound / omega(f5);
        let (_, win, _) = port3_line(&f, &port3(&f, 29.0, 450.0, tau5 * 1.03)).unwrap();
        assert_eq!(win.len(), 5);
        assert!(win.iter().all(|&k| omega(f[k]) * tau5 * 1.03 >= bound));
        let e = port3_line(&f, &port3(&f, 29.0, 450.0, tau5 * 0.97)).unwrap_err().to_string();
        assert!(e.contains("4 frequencies of the upper third") && e.contains("at least 5 needed"), "{e}");
        // A garbled port (the branch's part never above the rest's) is refused by name.
        let e = port3_line(&f, &vec![29.0; f.len()]).unwrap_err().to_string();
        assert!(e.contains("to estimate Rsub Csub"), "{e}");
    }

    #[test]
    fn the_cold_window_is_the_same_for_every_cold_point() {
        let s = crate::synth::draw(2, 1).remove(0);
        let d = s.data().unwrap();
        let refs: Vec<&Point> = d.cold.iter().collect();
        let idx = cold_window(&refs).unwrap();
        let mut smallest = usize::MAX;
        for p in &refs {
            let (zo, yo) = bn_open(p).unwrap();
            let own = own_window(p, &zo, &yo);
            assert!(idx.iter().all(|k| own.contains(k)), "{}: the window is not inside its own", p.label);
            smallest = smallest.min(own.len());
        }
        assert_eq!(idx.len(), smallest);
        // In either order of the points.
        let rev: Vec<&Point> = refs.iter().rev().copied().collect();
        let mut r = cold_window(&rev).unwrap();
        r.sort();
        assert_eq!(r, idx);
        // A grid of four frequencies (10 GHz to 14.1 GHz) is refused by name.
        let hi = crate::synth::Set { f_stop: 15e9, ..s };
        let d = hi.data().unwrap();
        let refs: Vec<&Point> = d.cold.iter().collect();
        let e = cold_window(&refs).unwrap_err().to_string();
        assert!(e.contains("meet w*R*C <= 0.1 at every cold point"), "{e}");
    }

    #[test]
    fn second_pad_method_is_fourth_order_in_the_step() {
        // On exact totals the method errs only by the truncation of its five-point differences,
        // whose closed form (synth::pad2_truncated) runs in (h/u)^4 and (h/u)^6, u = phi + V:
        // -C'/C'' = u/(m + 1) (1 + k4 (h/u)^4 + k6 (h/u)^6 + ...). Held at h = 0.1 V (13 points)
        // and h = 0.05 V (25 points), both to 1.2 V: each figure's departure from the closed form
        // to h^6 is the orders past h^6 and rounding. At m = 0.15 the orders fall by
        // k6/k4 (h/u)^2 = 4.24 (h/u)^2 and k8/k6 (h/u)^2 = 4.01 (h/u)^2 (k8 = (1 - m)(m+2)...(m+8)/5400
        // + k4 (m+2)(m+3)(m+4)(m+5)/90), the rate tending to 4 (h/u)^2 as the stencils reach 2h:
        // at most 0.039 at h = 0.1 V (first inner point, u = phi + 2h = 1.05 V), so together they
        // stay below 0.04 of the h^6 term's own effect |e6 - e4|. The bound takes that effect
        // whole, as `second_pad_method_recovers_a_power_law` does, plus the rounding
        // (synth::pad2_rounding). Co's error then falls with h as the closed form's does: the
        // ratio of the errors at the two steps is printed beside the closed form's.
        let (co, cj0, phi, m): (f64, f64, f64, f64) = (0.25e-15, 2.0e-15, 0.85, 0.15);
        let rel = |a: f64, b: f64| (a - b) / b;
        let mut co_err = Vec::new();
        for (h, n) in [(0.1, 13), (0.05, 25)] {
            let v: Vec<f64> = (0..n).map(|k| h * k as f64).collect();
            let c: Vec<f64> = v.iter().map(|v| co + cj0 * (1.0 + v / phi).powf(-m)).collect();
            let (gco, gm, gphi, _) = second_pad_method("t", &v, &c).unwrap();
            let p4 = crate::synth::pad2_truncated(co, cj0, phi, m, h, n, 4).unwrap();
            let p6 = crate::synth::pad2_truncated(co, cj0, phi, m, h, n, 6).unwrap();
            let rounding = crate::synth::pad2_rounding(co, cj0, phi, m, h, n);
            for (what, want, g, a4, a6) in [("Co", co, gco, p4.0, p6.0), ("m", m, gm, p4.1, p6.1), ("phi", phi, gphi, p4.2, p6.2)] {
                let (e, e4, e6) = (rel(g, want), rel(a4, want), rel(a6, want));
                let bound = (e6 - e4).abs() + rounding;
                println!("h {h} V, {what}: error {e:+.5e}, closed form to h^4 {e4:+.5e}, to h^6 {e6:+.5e}; departure {:.3e}, bound {bound:.3e}", (e - e6).abs());
                crate::listed::hold(&format!("cold:pad2_step_{h}V_{what}"), (e - e6).abs(), bound);
                if what == "Co" {
                    co_err.push((e, e6));
                }
            }
        }
        println!(
            "Co: error at 0.1 V over error at 0.05 V {:.4}, closed form to h^6 {:.4}",
            co_err[0].0 / co_err[1].0,
            co_err[0].1 / co_err[1].1
        );
        // Fewer than MIN_COLD_POINTS points are refused.
        let v: Vec<f64> = (0..MIN_COLD_POINTS - 1).map(|k| 0.05 * k as f64).collect();
        let c: Vec<f64> = v.iter().map(|v| co + cj0 * (1.0 + v / phi).powf(-m)).collect();
        assert!(second_pad_method("t", &v, &c).is_err());
        let v: Vec<f64> = (0..MIN_COLD_POINTS).map(|k| 0.05 * k as f64).collect();
        let c: Vec<f64> = v.iter().map(|v| co + cj0 * (1.0 + v / phi).powf(-m)).collect();
        assert!(second_pad_method("t", &v, &c).is_ok());
    }

    /// w*R*C of two cold points on six frequencies: `a` is the greatest at the first four
    /// frequencies and at the last, `b` at the fifth, where it reads `fifth`.
    fn two_points(fifth: f64) -> (Vec<f64>, Vec<(&'static str, Vec<f64>)>) {
        let f: Vec<f64> = (1..=6).map(|k| 1e10 * k as f64).collect();
        let a = vec![0.02, 0.04, 0.06, 0.08, 0.05, 0.15];
        let b = vec![0.01, 0.02, 0.03, 0.04, fifth, 0.12];
        (f, vec![("a", a), ("b", b)])
    }

    #[test]
    fn the_cold_window_takes_w_r_c_just_at_the_ratio_and_refuses_it_just_past() {
        // The fifth frequency's greatest w*R*C at 0.0999, 0.1 and 0.1001 (LOW_FREQ_RATIO +- 0.1%).
        for r in [LOW_FREQ_RATIO * 0.999, LOW_FREQ_RATIO] {
            let (f, w) = two_points(r);
            assert_eq!(low_freq_window(&f, &w).unwrap(), vec![0, 1, 2, 3, 4], "{r}");
        }
        let (f, w) = two_points(LOW_FREQ_RATIO * 1.001);
        let e = low_freq_window(&f, &w).unwrap_err().to_string();
        assert!(e.contains("4 frequencies meet w*R*C <= 0.1 at every cold point; at least 5 needed"), "{e}");
        // The figure named is the fifth frequency's greatest, point b's 0.1001, not point a's
        // 0.05 there nor the 0.15 of the sixth frequency; the same in either order of the points.
        assert!(e.contains("the nearest frequency outside, 5.0000e10 Hz, has w*R*C = 0.1001 at b"), "{e}");
        let rev: Vec<(&str, Vec<f64>)> = w.iter().rev().cloned().collect();
        assert_eq!(low_freq_window(&f, &rev).unwrap_err().to_string(), e);
    }

    #[test]
    fn the_cold_window_refuses_garbled_figures() {
        let (f, mut w) = two_points(0.09);
        assert!(low_freq_window(&f, &[]).unwrap_err().to_string().contains("no cold points"));
        w[1].1.pop();
        let e = low_freq_window(&f, &w).unwrap_err().to_string();
        assert!(e.contains("b: 5 figures w*R*C on a grid of 6 frequencies"), "{e}");
        let (f, mut w) = two_points(0.09);
        w[0].1[2] = f64::NAN;
        let e = low_freq_window(&f, &w).unwrap_err().to_string();
        assert!(e.contains("a: w*R*C = NaN at 3.0000e10 Hz: not finite"), "{e}");
        // A cold point with no frequencies, or a capacitance that is not above 0, is refused.
        let el = super::super::testdata::elements();
        let mut p = super::super::testdata::point(&el, 6.3e-4);
        p.freqs.clear();
        p.y3.clear();
        assert!(cold_window(&[&p]).is_err());
        let mut p = super::super::testdata::point(&el, 6.3e-4);
        for y in p.y3.iter_mut() {
            *y = -*y;
        }
        let e = cold_window(&[&p]).unwrap_err().to_string();
        assert!(e.contains("at the lowest frequency: not above 0"), "{e}");
    }
}
