//! The extraction, in the reference paper's order (plan section 7; derivations in docs/method.md):
//! pads, de-embedding, cold HBT, hot HBT with the RE iteration, transport, substrate branch.
//!
//! Every element comes from closed-form relations of the section-3 network and straight-line
//! fits over windows chosen by stated rules; nothing is found by numerical optimisation. The one
//! loop is the paper's RE iteration (cold step, hot step, cold step ...), bounded by count.

pub mod cold;
pub mod delay;
pub mod hot;
pub mod pads;
pub mod substrate;

use crate::elements::Elements;
use crate::fit::{FitError, LineFit};
use crate::twoport::{C64, M2, M3, TwoPortError};
use serde::Serialize;

#[derive(Debug, thiserror::Error)]
pub enum ExtractError {
    #[error("extraction step {step}: {msg}")]
    Step { step: &'static str, msg: String },
    #[error("extraction step {step}: fit {fit}: {source}")]
    Fit { step: &'static str, fit: String, source: FitError },
    #[error("extraction step {step}: {source}")]
    Algebra { step: &'static str, source: TwoPortError },
    #[error("extraction step {step}: network: {msg}")]
    Network { step: &'static str, msg: String },
    /// An invariant failed its bound with later steps resting on it: the chain stops there and
    /// the figures measured so far stand; the rest are not measured (their rows fail).
    #[error("stopped after step {step}: {msg}")]
    Stopped { step: &'static str, msg: String, figures: Vec<(String, Option<f64>)> },
}

/// The de-embedding invariant's bound, in percent of the open structure's admittance: the
/// specification's bound for pad errors (row pad_open) taken for the project's own figure (row
/// deembed_open). Past it the chain stops.
pub const DEEMBED_OPEN_MAX_PCT: f64 = 0.01;

pub(crate) fn fit(step: &'static str, name: &str, x: &[f64], y: &[f64]) -> Result<LineFit, ExtractError> {
    crate::fit::fit_line(x, y).map_err(|source| ExtractError::Fit { step, fit: name.to_string(), source })
}

pub(crate) fn alg<T>(step: &'static str, r: Result<T, TwoPortError>) -> Result<T, ExtractError> {
    r.map_err(|source| ExtractError::Algebra { step, source })
}

pub fn mean(v: &[f64]) -> f64 {
    v.iter().sum::<f64>() / v.len() as f64
}

pub fn omega(f: f64) -> f64 {
    2.0 * std::f64::consts::PI * f
}

/// One measured bias point after pad de-embedding: the three-port Y (ports base, collector,
/// substrate pin bn, against the emitter) at each frequency of the fit grid, and its operating point.
#[derive(Debug, Clone)]
pub struct Point {
    pub label: String,
    /// Reverse volts on both junctions for a cold point (0 for the zero-bias point); None when hot.
    pub cold_reverse: Option<f64>,
    /// Collector current at the terminal (A), as measured; the 1/Ic fits use this, not the target.
    pub ic: f64,
    pub ib: f64,
    pub vbe: f64,
    pub vce: f64,
    /// Junction temperature rise (K) from the subcircuit's thermal node.
    pub tj_rise: f64,
    /// The instance's gm (S) at this operating point, from ngspice.
    pub gm: f64,
    pub freqs: Vec<f64>,
    pub y3: Vec<M3>,
}

/// A named straight-line fit with its window, for the report.
#[derive(Debug, Clone, Serialize)]
pub struct NamedFit {
    pub name: String,
    pub x_label: String,
    pub y_label: String,
    pub window: String,
    pub n: usize,
    pub slope: f64,
    pub intercept: f64,
    pub worst_residual_pct: Option<f64>,
    pub residual_basis: String,
}

impl NamedFit {
    pub fn new(name: &str, x_label: &str, y_label: &str, window: String, f: &LineFit, basis: &str) -> NamedFit {
        let pct = match basis {
            "intercept" => f.worst_residual_pct_of_intercept(),
            "range" => f.worst_residual_pct_of_range(),
            _ => f.worst_residual_pct_of_values(),
        };
        NamedFit {
            name: name.into(),
            x_label: x_label.into(),
            y_label: y_label.into(),
            window,
            n: f.n,
            slope: f.slope,
            intercept: f.intercept,
            worst_residual_pct: pct,
            residual_basis: basis.into(),
        }
    }
}

/// The bias-independent outer part of the network that the hot step peels off.
#[derive(Debug, Clone, Serialize)]
pub struct Outer {
    pub lb: f64,
    pub le: f64,
    pub lc: f64,
    pub cbeo: f64,
    pub cbco: f64,
    pub rbx: f64,
    pub re: f64,
    pub rcx: f64,
    pub rbp: f64,
    /// Extrinsic base-collector capacitance at the hot points' VCB.
    pub cbcx: f64,
    pub rci: f64,
}

/// Peels the outer network off a bn-open two-port Z (pads already removed) at angular frequency
/// w, exactly: series inductances, terminal capacitances Cbeo and Cbco, series RBX, RE, RCX, and
/// the extrinsic branch (Cbcx in series with RBP) between B1 and C1. What is left is the
/// two-port at (B1, C1) against E1 without that branch: Z = Z_T + diag(RBI, RCI), where Z_T is
/// the intrinsic T (docs/method.md, section "Peeling").
pub fn peel(z: &M2, w: f64, o: &Outer, step: &'static str) -> Result<M2, ExtractError> {
    let s = C64::new(0.0, w);
    let mut z = *z;
    z[(0, 0)] -= s * (o.lb + o.le);
    z[(0, 1)] -= s * o.le;
    z[(1, 0)] -= s * o.le;
    z[(1, 1)] -= s * (o.lc + o.le);
    let mut y = alg(step, crate::twoport::z_to_y(&z))?;
    let yb = s * o.cbeo;
    let yc = s * o.cbco;
    y[(0, 0)] -= yb + yc;
    y[(0, 1)] += yc;
    y[(1, 0)] += yc;
    y[(1, 1)] -= yc;
    let mut z = alg(step, crate::twoport::y_to_z(&y))?;
    z[(0, 0)] -= C64::from(o.rbx + o.re);
    z[(0, 1)] -= C64::from(o.re);
    z[(1, 0)] -= C64::from(o.re);
    z[(1, 1)] -= C64::from(o.rcx + o.re);
    let mut y = alg(step, crate::twoport::z_to_y(&z))?;
    let yx = C64::from(1.0) / (C64::from(1.0) / (s * o.cbcx) + o.rbp);
    y[(0, 0)] -= yx;
    y[(0, 1)] += yx;
    y[(1, 0)] += yx;
    y[(1, 1)] -= yx;
    alg(step, crate::twoport::y_to_z(&y))
}

/// Elements for one fit current, with the fits that gave them.
#[derive(Debug, Clone, Serialize)]
pub struct HotResult {
    pub label: String,
    pub ic: f64,
    pub elements: Elements,
    pub fits: Vec<NamedFit>,
}

/// Everything the extraction found for one configuration.
#[derive(Debug, Clone, Serialize)]
pub struct Extraction {
    pub pads: pads::Pads,
    pub cold: cold::Cold,
    pub outer: Outer,
    pub re_iteration: hot::ReIteration,
    pub re_lines: hot::ReLines,
    pub hot: Vec<HotResult>,
    /// Steps 5 and 6 on the delay analysis's own sweep (`delay::analyse`, which also sets each
    /// fit current's tauD); None where that sweep was not run.
    pub delays: Option<delay::Delays>,
}

/// Runs every step on one configuration's data. `open` is the open structure's two-port Y;
/// `cold` and `hot` carry the measured three-port Y with the pads still in (they are removed
/// here with the pad values just found).
pub fn extract_all(
    open: (&[f64], &[M2]),
    placed_pads: [f64; 3],
    cold: &[Point],
    hot: &[Point],
    ratio: f64,
    vcb: f64,
    temp_c: f64,
) -> Result<Extraction, ExtractError> {
    let mut pads = pads::extract(open.0, open.1, placed_pads)?;
    let (cpbe, cpbc, cpce) = (pads.cpbe, pads.cpbc, pads.cpce);
    let deembed = |p: &Point| -> Point {
        let mut q = p.clone();
        for (f, y) in q.freqs.iter().zip(q.y3.iter_mut()) {
            let yp = crate::twoport::pad_y2(cpbe, cpbc, cpce, omega(*f));
            *y = crate::twoport::deembed_y3(y, &yp);
        }
        q
    };
    let mut cold_d: Vec<Point> = cold.iter().map(deembed).collect();
    cold_d.sort_by(|a, b| a.cold_reverse.partial_cmp(&b.cold_reverse).unwrap_or(std::cmp::Ordering::Equal));
    let zero = cold_d
        .first()
        .filter(|p| p.cold_reverse == Some(0.0) && !p.y3.is_empty())
        .ok_or_else(|| ExtractError::Step { step: "pads", msg: "the zero-bias cold point is missing".into() })?;
    let yo = alg("pads", crate::twoport::z2_bn_open(&zero.y3[0]).and_then(|z| crate::twoport::z_to_y(&z)))?;
    pads::device_cce(&mut pads, zero.freqs[0], &yo, placed_pads[2]);
    pads::open_residual(&mut pads, open.0, open.1)?;
    let resid = pads.deembed_open_residual_pct.unwrap_or(f64::NAN);
    if !(resid <= DEEMBED_OPEN_MAX_PCT) {
        return Err(ExtractError::Stopped {
            step: "pads",
            msg: format!(
                "the open structure de-embedded with the pads found keeps {resid:.4}% of its admittance (bound {DEEMBED_OPEN_MAX_PCT}%); every later step rests on the de-embedding and is not run"
            ),
            figures: vec![
                ("pad_worst_err_pct".into(), Some(pads.worst_err_pct)),
                ("deembed_open_residual_pct".into(), pads.deembed_open_residual_pct),
                ("device_cce_pct".into(), pads.device_cce_pct),
            ],
        });
    }
    let mut hot_d: Vec<Point> = hot.iter().map(deembed).collect();
    hot_d.sort_by(|a, b| a.ic.partial_cmp(&b.ic).unwrap_or(std::cmp::Ordering::Equal));
    if hot_d.is_empty() {
        return Err(ExtractError::Step { step: "hot", msg: "no hot points".into() });
    }
    let cold_refs: Vec<&Point> = cold_d.iter().collect();
    let hot_refs: Vec<&Point> = hot_d.iter().collect();
    let mut c = cold::prepare(&cold_refs, ratio, vcb)?;
    let re0 = hot::first_re(hot_refs[hot_refs.len() - 1])?;
    let (outer, re_iteration, lfits) = match hot::re_iteration(&mut c, cold_refs[0], &hot_refs, re0) {
        Ok(r) => r,
        Err(ExtractError::Stopped { step, msg, figures }) => {
            let mut f = vec![
                ("pad_worst_err_pct".to_string(), Some(pads.worst_err_pct)),
                ("deembed_open_residual_pct".to_string(), pads.deembed_open_residual_pct),
                ("device_cce_pct".to_string(), pads.device_cce_pct),
                ("cold_sat_worst_residual_pct".to_string(), Some(c.sat_worst_residual_pct)),
            ];
            f.extend(figures);
            return Err(ExtractError::Stopped { step, msg, figures: f });
        }
        Err(e) => return Err(e),
    };
    c.fits.extend(lfits);
    let re_lines = hot::re_lines(&hot_refs, &outer, temp_c)?;
    let pad_vals = [pads.cpbe, pads.cpbc, pads.cpce];
    let mut results = Vec::new();
    for p in &hot_refs {
        let mut h = hot::hot_point(p, &outer, pad_vals)?;
        let s = substrate::extract(p, &h.elements, c.port3_f_lo)?;
        h.elements.ccs = s.ccs;
        h.elements.rsub = s.rsub;
        h.elements.csub = s.csub;
        h.fits.extend(s.fits);
        results.push(h);
    }
    Ok(Extraction { pads, cold: c, outer, re_iteration, re_lines, hot: results, delays: None })
}

#[cfg(test)]
pub(crate) mod testdata {
    use super::*;

    /// A synthetic element set, every value different, SG13G2-like but not the kit's.
    pub fn elements() -> Elements {
        Elements {
            cpbe: 7.5e-15,
            cpbc: 2.5e-15,
            cpce: 5.5e-15,
            lb: 28e-12,
            le: 13e-12,
            lc: 22e-12,
            cbeo: 0.25e-15,
            cbco: 0.5e-15,
            rbx: 33.0,
            re: 27.0,
            rcx: 60.0,
            rci: 45.0,
            rbi: 71.0,
            cbcx: 0.9e-15,
            rbcx: None,
            rbp: 19.0,
            cbci: 0.34e-15,
            rbci: Some(3.0e6),
            rej: 41.0,
            cbe: 9.0e-15,
            alpha0: 0.9983,
            tau_a: 0.37e-12,
            tau_d: 0.0,
            ccs: 1.05e-15,
            rsub: 450.0,
            csub: 18e-15,
        }
    }

    /// The outer part of an element set, as the hot step peels it.
    pub fn outer(el: &Elements) -> Outer {
        Outer {
            lb: el.lb,
            le: el.le,
            lc: el.lc,
            cbeo: el.cbeo,
            cbco: el.cbco,
            rbx: el.rbx,
            re: el.re,
            rcx: el.rcx,
            rbp: el.rbp,
            cbcx: el.cbcx,
            rci: el.rci,
        }
    }

    /// A hot point whose three-port Y is the exact network's (pads in), on the fit grid.
    pub fn point(el: &Elements, ic: f64) -> Point {
        let freqs = crate::config::log_grid(10e9, 300e9, 20);
        let y3 = freqs.iter().map(|f| crate::network::y3(el, *f).unwrap()).collect();
        Point {
            label: "synthetic".into(),
            cold_reverse: None,
            ic,
            ib: ic * (1.0 - el.alpha0) / el.alpha0,
            vbe: 0.85,
            vce: 1.35,
            tj_rise: 0.0,
            gm: el.alpha0 / el.rej,
            freqs,
            y3,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_peel_returns_the_intrinsic_elements_of_an_exact_network() {
        let el = testdata::elements();
        let mut p = testdata::point(&el, 6.3e-4);
        for (f, y) in p.freqs.iter().zip(p.y3.iter_mut()) {
            *y = crate::twoport::deembed_y3(y, &crate::twoport::pad_y2(el.cpbe, el.cpbc, el.cpce, omega(*f)));
        }
        let o = testdata::outer(&el);
        let h = hot::hot_point(&p, &o, [el.cpbe, el.cpbc, el.cpce]).unwrap();
        let e = &h.elements;
        let rel = |a: f64, b: f64| (a - b).abs() / b.abs();
        assert!(rel(e.rbi, el.rbi) < 1e-9, "RBI {}", e.rbi);
        assert!(rel(e.rej, el.rej) < 1e-9, "re {}", e.rej);
        assert!(rel(e.cbe, el.cbe) < 1e-9, "Cbe {}", e.cbe);
        assert!(rel(e.cbci, el.cbci) < 1e-9, "Cbci {}", e.cbci);
        assert!(rel(e.rbci.unwrap(), el.rbci.unwrap()) < 1e-6, "Rbci {:?}", e.rbci);
        assert!(rel(e.alpha0, el.alpha0) < 1e-12, "alpha0 {}", e.alpha0);
        assert!(rel(e.tau_a, el.tau_a) < 1e-9, "tauA {}", e.tau_a);
        // RE + re of the emitter block: the low-frequency limit is exact for a constant re.
        assert!(rel(hot::re_plus_rej(&p, &o).unwrap(), el.re + el.rej) < 1e-9);
        // The substrate branch from port 3 with everything else known.
        let s = substrate::extract(&p, &h.elements, cold::upper_third(&p.freqs)).unwrap();
        assert!(rel(s.rsub, el.rsub) < 1e-9 && rel(s.csub, el.csub) < 1e-9 && rel(s.ccs, el.ccs) < 1e-9, "{s:?}");
    }

    #[test]
    fn a_wrong_re_moves_the_emitter_block_by_the_same_amount() {
        // RE 10% high in the outer part. The peel takes the outer part off exactly but for the
        // RE in force: dRE = RE - RE_o stays in the common emitter lead, and the extrinsic branch
        // (B1 to C1, between the two ports' own terminals) carries no current through that lead,
        // so after the peel Z12 = ze + dRE exactly, ze = re/(1 + jw re Cbe). Then
        // Re(1/Z12) = (1/A)(1 + d(1 - d) x/(1 + d^2 x)), A = re + dRE, d = dRE/A,
        // x = (w re Cbe)^2: the line against w^2 has intercept 1/A but for the remainder
        // -(1/A) d^3 (1 - d) x^2/(1 + d^2 x), whose own line over the grid has intercept g; so
        // RE + re read = RE_o + 1/(1/A + g) in closed form, which the RE iteration's fixed point
        // carries back. Bound on the departure from it: rounding, 90 kappa EPS (RE + re) for the
        // 10 solves of size <= 3 from the elements to the line (3 n kappa EPS each; kappa the
        // largest condition number of the point's three-port Y).
        let el = testdata::elements();
        let mut p = testdata::point(&el, 6.3e-4);
        for (f, y) in p.freqs.iter().zip(p.y3.iter_mut()) {
            *y = crate::twoport::deembed_y3(y, &crate::twoport::pad_y2(el.cpbe, el.cpbc, el.cpce, omega(*f)));
        }
        let kappa = p.y3.iter().map(|y| {
            let sv = y.svd(false, false).singular_values;
            sv.max() / sv.min()
        });
        let kappa = kappa.fold(1.0f64, f64::max);
        let want = el.re + el.rej;
        let rounding = 90.0 * kappa * f64::EPSILON / 2.0 * want;
        let mut o = Outer { re: el.re * 1.1, ..testdata::outer(&el) };
        let got = hot::re_plus_rej(&p, &o).unwrap();
        let a = el.rej + (el.re - o.re);
        let d = (el.re - o.re) / a;
        let tau = el.rej * el.cbe;
        let w2: Vec<f64> = p.freqs.iter().map(|f| omega(*f).powi(2)).collect();
        let rem: Vec<f64> = w2
            .iter()
            .map(|w2| {
                let x = w2 * tau * tau;
                -(1.0 / a) * d.powi(3) * (1.0 - d) * x * x / (1.0 + d * d * x)
            })
            .collect();
        let g = crate::fit::fit_line(&w2, &rem).unwrap().intercept;
        let pred = o.re + 1.0 / (1.0 / a + g);
        println!("RE + re with RE 10% high: {got} Ohm against {want} Ohm ({:+.4e} Ohm), closed form {pred} Ohm; rounding bound {rounding:.3e} Ohm", got - want);
        crate::listed::hold("extract:wrong_re_closed_form", (got - pred).abs(), rounding);
        o.re = el.re;
        let exact = hot::re_plus_rej(&p, &o).unwrap();
        crate::listed::hold("extract:right_re_exact", (exact - want).abs(), rounding);
    }
}
