//! Step 4 and 5, the hot HBT (the paper's Section III, Figs. 4 to 6, eqs. (9), (10); Section IV,
//! Fig. 7) and the RE iteration.
//!
//! With the outer network known, the peel leaves Z = Z_T + diag(RBI, RCI) at (B1, C1), where the
//! intrinsic T gives exactly Z11 - Z12 = RBI, Z12 = ze, Z22 - Z21 = RCI + zbc and
//! alpha = (Z12 - Z21) / zbc (the paper's eqs. (9) and (10) with the impedance blocks known).
//! RE comes from the line of RE + re against 1/gm (finding 1 of the second review: the paper's
//! kTj/(q Ic) abscissa carries VBIC's high-injection term Vt/IKF into the intercept); the paper's
//! line against kTj/(q Ic) is kept as a figure (row re_line) and gives the ideality n.

use super::cold::{self, Cold};
use super::{ExtractError, HotResult, NamedFit, Outer, Point, fit, mean, omega, peel};
use crate::elements::Elements;
use crate::twoport::{C64, z2_bn_open};
use serde::Serialize;

const STEP: &str = "hot";
/// Boltzmann constant over the electron charge (V/K).
pub const K_OVER_Q: f64 = 8.617333262e-5;
/// The RE iteration stops when RE moves by less than this (Ohm), after at most MAX_STEPS steps.
pub const RE_TOL: f64 = 1e-3;
pub const MAX_STEPS: u32 = 50;
/// The 1/Ic window rule: local slopes within this fraction of the first (high injection out).
pub const SLOPE_TOL: f64 = 0.02;

#[derive(Debug, Clone, Serialize)]
pub struct ReIteration {
    /// Steps to convergence; None when it did not converge within MAX_STEPS.
    pub steps: Option<u32>,
    pub last_delta: f64,
    pub history: Vec<f64>,
}

#[derive(Debug, Clone, Serialize)]
pub struct ReLines {
    /// RE + re against 1/gm: its intercept is RE.
    pub gm_line: NamedFit,
    /// The paper's line: RE + re against k Tj / (q Ic); its slope is the ideality n.
    pub ic_line: NamedFit,
    /// Re(Z11 - Z12) at the lowest fit frequency against k Tj / (q Ic), for the report.
    pub z11m12_line: NamedFit,
    pub ideality: f64,
    /// re at the lowest fit current from the paper's line, n k Tj / (q Ic), and 1/gm there.
    pub re_lowest_from_line: f64,
    pub inv_gm_lowest: f64,
    pub re_vs_gm_err_pct: f64,
    pub re_line_worst_residual_pct: f64,
}

/// The first currents of a rising sweep whose local slopes stay within SLOPE_TOL of the first
/// local slope (a window from the lowest current up); at least MIN_POINTS points.
pub fn current_window(x: &[f64], y: &[f64], what: &str) -> Result<usize, ExtractError> {
    if x.len() < crate::fit::MIN_POINTS {
        return Err(ExtractError::Step { step: STEP, msg: format!("{what}: {} currents; at least {} needed", x.len(), crate::fit::MIN_POINTS) });
    }
    let s0 = (y[1] - y[0]) / (x[1] - x[0]);
    let mut n = 2;
    while n < x.len() {
        let s = (y[n] - y[n - 1]) / (x[n] - x[n - 1]);
        if ((s / s0) - 1.0).abs() > SLOPE_TOL {
            break;
        }
        n += 1;
    }
    if n < crate::fit::MIN_POINTS {
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!("{what}: the local slope stays within {}% over only {n} currents; at least {} needed", SLOPE_TOL * 100.0, crate::fit::MIN_POINTS),
        });
    }
    Ok(n)
}

/// RE + re of one hot point for the outer network in force: the emitter block (eq. (10)) after
/// the peel is ze = re || Cbe; re is the low-frequency limit of 1/Re(1/ze) (a line against w^2).
pub fn re_plus_rej(p: &Point, o: &Outer) -> Result<f64, ExtractError> {
    let mut x = Vec::new();
    let mut g = Vec::new();
    for (f, y3) in p.freqs.iter().zip(&p.y3) {
        let w = omega(*f);
        let z = super::alg(STEP, z2_bn_open(y3))?;
        let zi = peel(&z, w, o, STEP)?;
        x.push(w * w);
        g.push((C64::from(1.0) / zi[(0, 1)]).re);
    }
    let l = fit(STEP, &format!("{}: Re(1/ze) against w^2", p.label), &x, &g)?;
    if !(l.intercept > 0.0) {
        return Err(ExtractError::Step { step: STEP, msg: format!("{}: emitter conductance {} S is not above 0", p.label, l.intercept) });
    }
    Ok(o.re + 1.0 / l.intercept)
}

pub fn outer_of(c: &Cold, re: f64) -> Outer {
    Outer {
        lb: c.lb,
        le: c.le,
        lc: c.lc,
        cbeo: c.cbeo,
        cbco: c.cbco,
        rbx: c.rbx,
        re,
        rcx: c.rcx,
        rbp: c.rbp,
        cbcx: c.cbcx_hot,
        rci: c.rci,
    }
}

/// The first RE: Re(Z12) at the lowest fit frequency and the top current, less 1/gm there.
pub fn first_re(top: &Point) -> Result<f64, ExtractError> {
    let z = super::alg(STEP, z2_bn_open(&top.y3[0]))?;
    let re = z[(0, 1)].re - 1.0 / top.gm;
    if !(re > 0.0) {
        return Err(ExtractError::Step { step: STEP, msg: format!("first RE {re} Ohm at {} is not above 0", top.label) });
    }
    Ok(re)
}

/// RE + re of every hot point for the outer network in force (the ordinate of both 1/Ic plots).
fn ordinates(hot: &[&Point], o: &Outer) -> Result<Vec<f64>, ExtractError> {
    hot.iter().map(|p| re_plus_rej(p, o)).collect()
}

/// 1/gm of every hot point, the abscissa of the line against 1/gm; a gm not above 0 is refused.
fn gm_x(hot: &[&Point]) -> Result<Vec<f64>, ExtractError> {
    let mut x = Vec::new();
    for p in hot {
        if !(p.gm > 0.0) {
            return Err(ExtractError::Step { step: STEP, msg: format!("{}: gm {} S is not above 0", p.label, p.gm) });
        }
        x.push(1.0 / p.gm);
    }
    Ok(x)
}

/// The line of RE + re against 1/gm over its window (the hot points sorted by rising Ic, so the
/// window runs from the lowest current, at the largest 1/gm).
fn gm_line(hot: &[&Point], y: &[f64]) -> Result<(crate::fit::LineFit, usize), ExtractError> {
    let x = gm_x(hot)?;
    let n = current_window(&x, y, "RE + re against 1/gm")?;
    Ok((fit(STEP, "RE + re against 1/gm", &x[..n], &y[..n])?, n))
}

/// The RE iteration's loop (finding D8): from `re0`, `next(step, re)` gives the RE of the next
/// step, until RE moves by less than RE_TOL, at most MAX_STEPS steps by count. A loop that
/// reaches the cap has no step count (`steps` None) and keeps its last |dRE| and its history.
pub fn iterate_re(re0: f64, mut next: impl FnMut(u32, f64) -> Result<f64, ExtractError>) -> Result<ReIteration, ExtractError> {
    let mut re = re0;
    let mut history = vec![re];
    let mut steps = None;
    let mut last_delta = f64::NAN;
    for step in 1..=MAX_STEPS {
        let re_new = next(step, re)?;
        if !(re_new > 0.0 && re_new.is_finite()) {
            return Err(ExtractError::Step { step: STEP, msg: format!("RE iteration step {step}: RE = {re_new} Ohm") });
        }
        last_delta = (re_new - re).abs();
        re = re_new;
        history.push(re);
        if last_delta < RE_TOL {
            steps = Some(step);
            break;
        }
    }
    Ok(ReIteration { steps, last_delta, history })
}

/// Row re_below_cold's invariant, on every RE the iteration takes (the first guess too): the
/// cold Re(Z12) saturation `r12` holds RE plus shares of RBI and RBX, so RE lies below it. Past
/// it (a margin r12 - RE not above 0, or a figure that is not a number) the chain stops, with
/// the margin as figure re_margin_ohm.
pub fn re_below_cold(step: u32, re: f64, r12: f64) -> Result<(), ExtractError> {
    if re < r12 {
        return Ok(());
    }
    Err(ExtractError::Stopped {
        step: STEP,
        msg: format!(
            "RE iteration step {step}: RE = {re:.4} Ohm is not below the cold Re(Z12) saturation {r12:.4} Ohm (re_margin_ohm {:.4}, must be above 0); the cold step cannot hold it",
            r12 - re
        ),
        figures: vec![("re_margin_ohm".into(), Some(r12 - re))],
    })
}

/// The paper's RE iteration: cold resistances and inductances for the RE in force, then the hot
/// line's intercept, until RE moves by less than RE_TOL, at most MAX_STEPS steps (`iterate_re`).
pub fn re_iteration(c: &mut Cold, p0: &Point, hot: &[&Point], re0: f64) -> Result<(Outer, ReIteration, Vec<NamedFit>), ExtractError> {
    let mut lfits = Vec::new();
    let it = iterate_re(re0, |step, re| {
        re_below_cold(step, re, c.r12)?;
        cold::resistances(c, re)?;
        lfits = cold::inductances(c, p0, re)?;
        let o = outer_of(c, re);
        Ok(gm_line(hot, &ordinates(hot, &o)?)?.0.intercept)
    })?;
    let re = *it.history.last().expect("the history holds the first RE");
    cold::resistances(c, re)?;
    let more = cold::inductances(c, p0, re)?;
    if it.steps.is_some() {
        lfits = more;
    }
    Ok((outer_of(c, re), it, lfits))
}

/// The figures of the 1/Ic plots for the outer network in force.
pub fn re_lines(hot: &[&Point], o: &Outer, temp_c: f64) -> Result<ReLines, ExtractError> {
    let y = ordinates(hot, o)?;
    let (lg, ng) = gm_line(hot, &y)?;
    let gm_fit = NamedFit::new(
        "RE + re against 1/gm",
        "1/gm (Ohm)",
        "RE + re (Ohm)",
        format!("{:.4e} A to {:.4e} A", hot[0].ic, hot[ng - 1].ic),
        &lg,
        "values",
    )
    .with_data(STEP, &gm_x(hot)?, &y, &(0..hot.len()).map(|k| k < ng).collect::<Vec<_>>())?;
    let mut x = Vec::new();
    let mut y11 = Vec::new();
    for p in hot {
        let tj = temp_c + 273.15 + p.tj_rise;
        x.push(K_OVER_Q * tj / p.ic);
        let z = super::alg(STEP, z2_bn_open(&p.y3[0]))?;
        y11.push((z[(0, 0)] - z[(0, 1)]).re);
    }
    // Rising current is falling abscissa: the window runs from the lowest current.
    let n = current_window(&x, &y, "RE + re against kTj/(q Ic)")?;
    let l = fit(STEP, "RE + re against kTj/(q Ic)", &x[..n], &y[..n])?;
    let win = format!("{:.4e} A to {:.4e} A", hot[0].ic, hot[n - 1].ic);
    let in_win: Vec<bool> = (0..hot.len()).map(|k| k < n).collect();
    let ic_fit = NamedFit::new("RE + re against kTj/(q Ic)", "k Tj/(q Ic) (Ohm)", "RE + re (Ohm)", win.clone(), &l, "values").with_data(STEP, &x, &y, &in_win)?;
    let l11 = fit(STEP, "Re(Z11 - Z12) against kTj/(q Ic)", &x[..n], &y11[..n])?;
    let z_fit = NamedFit::new("Re(Z11-Z12) at the lowest fit frequency against kTj/(q Ic)", "k Tj/(q Ic) (Ohm)", "Re(Z11-Z12) (Ohm)", win, &l11, "values")
        .with_data(STEP, &x, &y11, &in_win)?;
    let ideality = l.slope;
    let p = hot[0];
    let tj = temp_c + 273.15 + p.tj_rise;
    let re_lowest = ideality * K_OVER_Q * tj / p.ic;
    let inv_gm = 1.0 / p.gm;
    let err = 100.0 * (re_lowest - inv_gm).abs() / inv_gm;
    let worst = ic_fit
        .worst_residual_pct
        .ok_or_else(|| ExtractError::Step { step: STEP, msg: "RE + re line: a zero ordinate".into() })?;
    Ok(ReLines {
        gm_line: gm_fit,
        ic_line: ic_fit,
        z11m12_line: z_fit,
        ideality,
        re_lowest_from_line: re_lowest,
        inv_gm_lowest: inv_gm,
        re_vs_gm_err_pct: err,
        re_line_worst_residual_pct: worst,
    })
}

/// Intrinsic elements of one hot point from the exact peel (the paper's eqs. (9), (10)).
pub fn hot_point(p: &Point, o: &Outer, pads: [f64; 3]) -> Result<HotResult, ExtractError> {
    let mut w = Vec::new();
    let mut rbi = Vec::new();
    let mut g_e = Vec::new();
    let mut b_e = Vec::new();
    let mut b_bc = Vec::new();
    let mut g_bc = Vec::new();
    let mut ia_im = Vec::new();
    let mut inv_a2 = Vec::new();
    for (f, y3) in p.freqs.iter().zip(&p.y3) {
        let om = omega(*f);
        let z = super::alg(STEP, z2_bn_open(y3))?;
        let zi = peel(&z, om, o, STEP)?;
        w.push(om);
        rbi.push((zi[(0, 0)] - zi[(0, 1)]).re);
        let ye = C64::from(1.0) / zi[(0, 1)];
        g_e.push(ye.re);
        b_e.push(ye.im);
        let zbc = zi[(1, 1)] - zi[(1, 0)] - o.rci;
        let ybc = C64::from(1.0) / zbc;
        b_bc.push(ybc.im);
        g_bc.push(ybc.re);
        let a = (zi[(0, 1)] - zi[(1, 0)]) / zbc;
        let ia = C64::from(1.0) / a;
        ia_im.push(ia.im);
        inv_a2.push(1.0 / a.norm_sqr());
    }
    let win = format!("{:.4e} Hz to {:.4e} Hz", p.freqs[0], p.freqs[p.freqs.len() - 1]);
    let mut fits = Vec::new();
    let rbi_v = mean(&rbi);
    let rej = 1.0 / mean(&g_e);
    let le = fit(STEP, &format!("{}: Im(1/ze) against w", p.label), &w, &b_e)?;
    fits.push(NamedFit::new("Im(1/ze) against w (Cbe)", "w (rad/s)", "Im(1/ze) (S)", win.clone(), &le, "range"));
    let lbc = fit(STEP, &format!("{}: Im(1/zbc) against w", p.label), &w, &b_bc)?;
    fits.push(NamedFit::new("Im(1/zbc) against w (Cbci)", "w (rad/s)", "Im(1/zbc) (S)", win.clone(), &lbc, "range"));
    // Rbci: the junction conductance is the w -> 0 intercept of Re(1/zbc) against w^2. An error
    // dR in the RCI taken off adds dR w^2 Cbci^2 to Re(1/zbc) (1/(zbc + dR) with zbc = 1/(jw Cbci)),
    // a term the line's slope takes and a mean over the grid would keep. Resolved when the
    // intercept stands clear of three standard errors of itself, of the worst residual of the
    // susceptance line Im(1/zbc) against w (what the peel's outer errors leave in the same
    // admittance: an error of Cbeo alone leaves a flat conductance of that size, docs/method.md,
    // section 4.1) and of the arithmetic's noise against the junction's susceptance; otherwise
    // unresolved, the paper's large value (open).
    let w2: Vec<f64> = w.iter().map(|w| w * w).collect();
    let lg = fit(STEP, &format!("{}: Re(1/zbc) against w^2", p.label), &w2, &g_bc)?;
    fits.push(NamedFit::new("Re(1/zbc) against w^2 (Rbci)", "w^2 (rad^2/s^2)", "Re(1/zbc) (S)", win.clone(), &lg, "range"));
    let gbc = lg.intercept;
    let gbc_se = lg.slope_std_err * (w2.iter().map(|x| x * x).sum::<f64>() / w2.len() as f64).sqrt();
    let bmax = b_bc.iter().map(|b| b.abs()).fold(0.0, f64::max);
    let rbci_resolved = gbc > 3.0 * gbc_se && gbc > lbc.worst_abs_residual && gbc > 1e-9 * bmax;
    // alpha0 is the common-base DC current gain (the paper's definition under eq. (A9)), from
    // the same run's operating point: the 1/|alpha|^2 line of Fig. 7 extrapolates it from 10 GHz
    // up, where 1 - alpha0 (about 0.002) is far below what the band resolves (second review,
    // finding 4). That line's intercept is kept as a figure beside it.
    let alpha0 = p.ic / (p.ic + p.ib);
    let la = fit(STEP, &format!("{}: Im(1/alpha) against w", p.label), &w, &ia_im)?;
    fits.push(NamedFit::new("Im(1/alpha) against w (tauA/alpha0)", "w (rad/s)", "Im(1/alpha)", win.clone(), &la, "range"));
    let l7 = fit(STEP, &format!("{}: 1/|alpha|^2 against w^2", p.label), &w2, &inv_a2)?;
    fits.push(NamedFit::new("1/|alpha|^2 against w^2 (Fig. 7)", "w^2 (rad^2/s^2)", "1/|alpha|^2", win, &l7, "values"));
    let cbe = le.slope;
    let cbci = lbc.slope;
    let tau_a = la.slope * alpha0;
    for (name, v) in [("RBI", rbi_v), ("re", rej), ("Cbe", cbe), ("Cbci", cbci), ("alpha0", alpha0)] {
        if !(v > 0.0 && v.is_finite()) {
            return Err(ExtractError::Step { step: STEP, msg: format!("{}: {name} = {v}: not above 0", p.label) });
        }
    }
    if !(tau_a >= 0.0 && tau_a.is_finite()) {
        return Err(ExtractError::Step { step: STEP, msg: format!("{}: transport time {tau_a} s is below 0", p.label) });
    }
    let elements = Elements {
        cpbe: pads[0],
        cpbc: pads[1],
        cpce: pads[2],
        lb: o.lb,
        le: o.le,
        lc: o.lc,
        cbeo: o.cbeo,
        cbco: o.cbco,
        rbx: o.rbx,
        re: o.re,
        rcx: o.rcx,
        rci: o.rci,
        rbi: rbi_v,
        cbcx: o.cbcx,
        rbcx: None,
        rbp: o.rbp,
        cbci,
        // The paper: where the junction conductance is not resolved, a large value (open).
        rbci: if rbci_resolved { Some(1.0 / gbc) } else { None },
        rej,
        cbe,
        alpha0,
        tau_a,
        tau_d: 0.0,
        // Placeholders until the substrate step, which leaves the branch out when it reads them.
        ccs: 0.0,
        rsub: 1.0,
        csub: 0.0,
    };
    Ok(HotResult { label: p.label.clone(), ic: p.ic, elements, fits })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn window_stops_at_the_first_bend_past_two_percent() {
        let x: Vec<f64> = (0..8).map(|k| 10.0 - k as f64).collect();
        // slope 2 for the first 6 points, then 2.05 (2.5% off).
        let mut y = vec![0.0];
        for k in 1..8 {
            let s = if k < 6 { 2.0 } else { 2.05 };
            y.push(y[k - 1] + s * (x[k] - x[k - 1]));
        }
        assert_eq!(current_window(&x, &y, "t").unwrap(), 6);
        // 1.9% off stays in.
        let mut y = vec![0.0];
        for k in 1..8 {
            let s = if k < 6 { 2.0 } else { 2.038 };
            y.push(y[k - 1] + s * (x[k] - x[k - 1]));
        }
        assert_eq!(current_window(&x, &y, "t").unwrap(), 8);
    }

    /// Finding D8: an RE iteration that does not converge. The step function swings between
    /// two values 0.4 Ohm apart; the loop reaches the cap of MAX_STEPS steps by count, gives no
    /// step count, and keeps its last |dRE|.
    #[test]
    fn an_oscillating_re_iteration_stops_at_the_cap_without_a_step_count() {
        let mut calls = 0;
        let it = iterate_re(29.0, |_, re| {
            calls += 1;
            Ok(if re < 29.2 { 29.4 } else { 29.0 })
        })
        .unwrap();
        println!("oscillating RE iteration: steps {:?}, last |dRE| {:.6} Ohm after {calls} steps", it.steps, it.last_delta);
        assert_eq!(it.steps, None);
        assert_eq!(calls, MAX_STEPS);
        assert_eq!(it.history.len(), MAX_STEPS as usize + 1);
        assert!((it.last_delta - 0.4).abs() < 1e-12, "last |dRE| {}", it.last_delta);
        // Just below RE_TOL the same loop converges with its count; just above, it runs on.
        let it = iterate_re(29.0, |_, re| Ok(if re < 29.0 + RE_TOL { 29.0 + 0.999 * RE_TOL } else { 29.0 })).unwrap();
        assert_eq!(it.steps, Some(1));
        let it = iterate_re(29.0, |_, re| Ok(if re < 29.0 + RE_TOL { 29.0 + 1.001 * RE_TOL } else { 29.0 })).unwrap();
        assert_eq!(it.steps, None);
        // A step that fails stops the loop with its error; an RE that is not above 0 is refused.
        assert!(iterate_re(29.0, |_, _| Ok(-1.0)).is_err());
        assert!(iterate_re(29.0, |_, _| Ok(f64::NAN)).is_err());
    }

    #[test]
    fn window_of_four_fails() {
        let x = vec![5.0, 4.0, 3.0, 2.0, 1.0, 0.5];
        let y = vec![10.0, 8.0, 6.0, 4.0, 1.0, 0.0];
        assert!(current_window(&x, &y, "t").is_err());
    }

    /// The cap of MAX_STEPS steps: a loop whose |dRE| falls below RE_TOL at step `k` (1 Ohm a
    /// step before it) converges with its count at k = MAX_STEPS - 1 and k = MAX_STEPS, and
    /// reaches the cap without a count at k = MAX_STEPS + 1, after MAX_STEPS steps.
    #[test]
    fn the_re_iteration_converges_at_its_last_step_and_not_one_past() {
        let run = |k: u32| {
            let mut calls = 0;
            let it = iterate_re(29.0, |step, re| {
                calls += 1;
                Ok(if step < k { re + 1.0 } else { re + 0.5 * RE_TOL })
            })
            .unwrap();
            (it, calls)
        };
        for k in [MAX_STEPS - 1, MAX_STEPS] {
            let (it, calls) = run(k);
            assert_eq!(it.steps, Some(k));
            assert_eq!(calls, k);
            assert!((it.last_delta - 0.5 * RE_TOL).abs() < 1e-9, "last |dRE| {}", it.last_delta);
        }
        let (it, calls) = run(MAX_STEPS + 1);
        assert_eq!(it.steps, None);
        assert_eq!(calls, MAX_STEPS);
        assert_eq!(it.history.len(), MAX_STEPS as usize + 1);
        // The figure it keeps is the last step's |dRE|, 1 Ohm, and the RE it reached.
        assert!((it.last_delta - 1.0).abs() < 1e-9, "last |dRE| {}", it.last_delta);
        assert!((it.history[MAX_STEPS as usize] - (29.0 + MAX_STEPS as f64)).abs() < 1e-9);
    }

    /// Row re_below_cold's invariant: RE 1 mOhm (RE_TOL, the iteration's own resolution) below
    /// the cold Re(Z12) saturation passes; equal to it and 1 mOhm above it stop the chain,
    /// naming RE, the saturation and the margin, which is also the figure re_margin_ohm.
    #[test]
    fn re_just_below_the_cold_re_z12_passes_and_at_or_just_above_it_stops() {
        let r12 = 83.3;
        assert!(re_below_cold(3, r12 - RE_TOL, r12).is_ok());
        for (re, margin) in [(r12, "0.0000"), (r12 + RE_TOL, "-0.0010")] {
            match re_below_cold(3, re, r12) {
                Err(ExtractError::Stopped { step, msg, figures }) => {
                    assert_eq!(step, STEP);
                    assert!(msg.contains(&format!("RE iteration step 3: RE = {re:.4} Ohm is not below the cold Re(Z12) saturation 83.3000 Ohm")), "{msg}");
                    assert!(msg.contains(&format!("(re_margin_ohm {margin}, must be above 0)")), "{msg}");
                    assert_eq!(figures.len(), 1);
                    assert_eq!(figures[0].0, "re_margin_ohm");
                    assert!((figures[0].1.unwrap() - (r12 - re)).abs() < 1e-12, "{figures:?}");
                }
                other => panic!("RE {re}: {other:?}"),
            }
        }
        // A figure that is not a number stops too.
        assert!(matches!(re_below_cold(1, f64::NAN, r12), Err(ExtractError::Stopped { .. })));
        assert!(matches!(re_below_cold(1, 29.0, f64::NAN), Err(ExtractError::Stopped { .. })));
    }

    /// The same invariant where the iteration applies it, on its first guess, on the synthetic
    /// set's data (docs/method.md, section 8): a first RE 1 mOhm past the cold Re(Z12)
    /// saturation stops at step 1 with the margin; 1 mOhm inside it goes on to the cold step.
    #[test]
    fn the_re_iteration_stops_on_a_first_re_just_past_the_cold_re_z12() {
        let s = crate::synth::undrawn();
        let d = s.data().unwrap();
        let deembed = |p: &Point| {
            let mut q = p.clone();
            for (f, y) in q.freqs.iter().zip(q.y3.iter_mut()) {
                *y = crate::twoport::deembed_y3(y, &crate::twoport::pad_y2(s.cpbe, s.cpbc, s.cpce, omega(*f)));
            }
            q
        };
        let mut cold: Vec<Point> = d.cold.iter().map(deembed).collect();
        cold.sort_by(|a, b| a.cold_reverse.partial_cmp(&b.cold_reverse).unwrap());
        let mut hot: Vec<Point> = d.hot.iter().map(deembed).collect();
        hot.sort_by(|a, b| a.ic.partial_cmp(&b.ic).unwrap());
        let cold_refs: Vec<&Point> = cold.iter().collect();
        let hot_refs: Vec<&Point> = hot.iter().collect();
        let c0 = cold::prepare(&cold_refs, s.ratio, s.vcb).unwrap();
        let mut c = c0.clone();
        match re_iteration(&mut c, cold_refs[0], &hot_refs, c0.r12 + RE_TOL) {
            Err(ExtractError::Stopped { msg, figures, .. }) => {
                assert!(msg.starts_with("RE iteration step 1: ") && msg.contains("(re_margin_ohm -0.0010, must be above 0)"), "{msg}");
                assert!((figures[0].1.unwrap() + RE_TOL).abs() < 1e-9, "{figures:?}");
            }
            other => panic!("{other:?}"),
        }
        // 1 mOhm inside, the first RE passes the invariant and reaches the cold resistances, which
        // refuse it on their own terms: an RE this near the saturation leaves RCI below 0
        // (-130.8 Ohm here), so the invariant is a necessary condition, not a sufficient one.
        let mut c = c0.clone();
        match re_iteration(&mut c, cold_refs[0], &hot_refs, c0.r12 - RE_TOL) {
            Err(ExtractError::Step { step: "cold", msg }) => {
                assert!(msg.contains(&format!("at RE = {} Ohm: not above 0", c0.r12 - RE_TOL)), "{msg}")
            }
            other => panic!("{other:?}"),
        }
    }
}
