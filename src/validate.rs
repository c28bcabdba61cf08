//! Proof at points the fit never saw (plan section 8.1): Z rebuilt from the extracted elements by
//! the exact nodal model, against the reference deck's Z, on nine entries: the two-port with bn on
//! the emitter (Z11, Z12, Z21, Z22), and the port-3 entries of the three-port Z with b, c and s
//! against e (Z13, Z23, Z31, Z32, Z33), since a cell ties s to ground while e moves; at the unseen
//! frequencies (the log mid-points of the fit grid) at every fit current, and at every frequency
//! at the unseen currents, whose elements come from the two neighbouring fit currents by
//! interpolation in 1/Ic.

use crate::elements::Elements;
use crate::extract::{HotResult, Point};
use crate::fit::{interp_inv_ic_vec, worst};
use crate::twoport::{C64, M2, M3, SINGULAR_REL_DET, y_to_z, y2_bn_grounded};
use serde::Serialize;
use std::collections::BTreeMap;

/// The accuracy bound of row z_unseen (the specification's), in percent.
pub const Z_UNSEEN_MAX_PCT: f64 = 5.0;

/// The entries that z_unseen judges, in the order of [`BiasCheck::worst_pct`]: first the
/// two-port with bn on the emitter (ports b and c against e), then the port-3 entries of the
/// three-port Z (ports b, c and s against e, every port open but the driven one).
pub const ENTRIES: [&str; 9] = ["Z11", "Z12", "Z21", "Z22", "Z13", "Z23", "Z31", "Z32", "Z33"];

/// (row, column) of each entry of [`ENTRIES`]: the first four in the bn-grounded two-port's Z,
/// the last five in the three-port Z.
const TWO_PORT: [(usize, usize); 4] = [(0, 0), (0, 1), (1, 0), (1, 1)];
const PORT3: [(usize, usize); 5] = [(0, 2), (1, 2), (2, 0), (2, 1), (2, 2)];

#[derive(Debug, thiserror::Error)]
pub enum ValidateError {
    #[error("validate: {0}")]
    Msg(String),
}

fn err<T>(m: String) -> Result<T, ValidateError> {
    Err(ValidateError::Msg(m))
}

#[derive(Debug, Clone, Serialize)]
pub struct BiasCheck {
    /// Name used in misses.txt and the pending list: `ic=<target>` or `unseen ic=<target>`.
    pub name: String,
    pub ic: f64,
    pub unseen_current: bool,
    /// The fit current's extracted elements (label of its HotResult); None at an unseen current.
    pub hot_label: Option<String>,
    /// Worst |Zrebuilt - Zref| / |Zref| per entry of [`ENTRIES`], in percent: Z11, Z12, Z21,
    /// Z22 of the bn-grounded two-port, then Z13, Z23, Z31, Z32, Z33 of the three-port.
    pub worst_pct: [f64; 9],
    pub worst: f64,
    pub points: usize,
    /// Each compared point's error per entry (percent), in frequency order: what the worst is
    /// taken over, kept for the report's error histograms.
    #[serde(skip)]
    pub point_pct: Vec<[f64; 9]>,
}

impl BiasCheck {
    pub fn passes(&self) -> bool {
        self.worst <= Z_UNSEEN_MAX_PCT
    }

    /// The entry that gives the worst error (the first of equal ones, in the order of
    /// [`ENTRIES`]).
    pub fn worst_entry(&self) -> &'static str {
        ENTRIES[worst_index(&self.worst_pct)]
    }
}

/// The index of the greatest value, the first on a tie (a NaN is never the greatest; the
/// check refuses one before it is stored).
fn worst_index(v: &[f64; 9]) -> usize {
    let mut k = 0;
    for i in 1..v.len() {
        if v[i] > v[k] {
            k = i;
        }
    }
    k
}

/// The pending list's project-own key for a bias point of a configuration that misses.
pub fn miss_key(config: &str, name: &str) -> String {
    format!("miss:bias:{config}/{}", name.replace(' ', "_"))
}

/// Element values that interpolate linearly in 1/Ic: re and re*Cbe (both are linear in 1/Ic by
/// the paper's Fig. 5), the rest as they are; Rbci as a conductance (an open one is 0); tauD
/// (finding D20: it moves with bias where the delay analysis writes it, and is 0 elsewhere).
fn to_row(e: &Elements) -> Vec<f64> {
    vec![
        e.rej,
        e.rej * e.cbe,
        e.rbi,
        e.cbci,
        e.rbci.map(|r| 1.0 / r).unwrap_or(0.0),
        e.alpha0,
        e.tau_a,
        e.ccs,
        e.rsub,
        e.csub,
        e.tau_d,
    ]
}

fn from_row(base: &Elements, r: &[f64]) -> Elements {
    let mut e = base.clone();
    e.rej = r[0];
    e.cbe = r[1] / r[0];
    e.rbi = r[2];
    e.cbci = r[3];
    e.rbci = if r[4] > 0.0 { Some(1.0 / r[4]) } else { None };
    e.alpha0 = r[5];
    e.tau_a = r[6];
    e.ccs = r[7];
    e.rsub = r[8];
    e.csub = r[9];
    e.tau_d = r[10];
    e
}

/// The elements that are not columns of the 1/Ic table, with the table's set to 0 (open).
fn outside_table(e: &Elements) -> Elements {
    Elements {
        rej: 0.0,
        cbe: 0.0,
        rbi: 0.0,
        cbci: 0.0,
        rbci: None,
        alpha0: 0.0,
        tau_a: 0.0,
        ccs: 0.0,
        rsub: 0.0,
        csub: 0.0,
        tau_d: 0.0,
        ..e.clone()
    }
}

/// Elements at any current within the fit currents, by interpolation in 1/Ic. The elements
/// that are not columns of the table are taken from the first fit current, so they must be
/// equal at every fit current; one that differs is refused by name.
pub fn elements_at(hot: &[HotResult], ic: f64) -> Result<Elements, ValidateError> {
    if let Some(h0) = hot.first() {
        let base = outside_table(&h0.elements).named();
        for h in &hot[1..] {
            for ((name, v0, _), (_, v, _)) in base.iter().zip(outside_table(&h.elements).named()) {
                if *v0 != v {
                    return err(format!(
                        "interpolation at {ic} A: {name} is {v:?} at {} and {v0:?} at {}, and it is not a column of the 1/Ic table",
                        h.label, h0.label
                    ));
                }
            }
        }
    }
    let ics: Vec<f64> = hot.iter().map(|h| h.ic).collect();
    let rows: Vec<Vec<f64>> = hot.iter().map(|h| to_row(&h.elements)).collect();
    let r = interp_inv_ic_vec(&ics, &rows, ic).map_err(|e| ValidateError::Msg(format!("interpolation at {ic} A: {e}")))?;
    Ok(from_row(&hot[0].elements, &r))
}

fn zgnd_of_y3(y3: &crate::twoport::M3, what: &str) -> Result<M2, ValidateError> {
    y_to_z(&y2_bn_grounded(y3)).map_err(|e| ValidateError::Msg(format!("{what}: {e}")))
}

/// The three-port Z (b, c and s against e) of a three-port Y, refusing one that is singular
/// (|det| of Y scaled by its largest entry below twoport::SINGULAR_REL_DET) or holds an entry
/// that is not finite, naming `what`. Scaled by the largest entry before nalgebra's closed-form
/// inverse, as twoport's inversions are, so that admittances near 1e-15 S do not underflow.
fn z3_of_y3(y3: &M3, what: &str) -> Result<M3, ValidateError> {
    for (k, v) in y3.iter().enumerate() {
        if !(v.re.is_finite() && v.im.is_finite()) {
            return err(format!("{what}: three-port Y holds a non-finite entry at row {}, column {} ({v})", k % 3, k / 3));
        }
    }
    let scale = y3.iter().map(|v| v.norm()).fold(0.0_f64, f64::max);
    let singular = |rel_det: f64| format!("{what}: three-port Y is singular (|det| / max|entry|^3 = {rel_det:e}, limit {SINGULAR_REL_DET:e}); no three-port Z for the port-3 entries");
    if scale == 0.0 {
        return err(singular(0.0));
    }
    let ms = y3.map(|v| v / scale);
    let rel_det = ms.determinant().norm();
    if !rel_det.is_finite() || rel_det < SINGULAR_REL_DET {
        return err(singular(rel_det));
    }
    let inv = ms.try_inverse().ok_or_else(|| ValidateError::Msg(singular(rel_det)))?.map(|v| v / scale);
    if inv.iter().any(|v| !(v.re.is_finite() && v.im.is_finite())) {
        return err(format!("{what}: the three-port Z holds an entry that is not finite"));
    }
    Ok(inv)
}

/// Worst error per entry of the rebuilt Z against the reference at the given frequency indices.
pub fn compare(el: &Elements, r: &Point, idx: &[usize]) -> Result<[f64; 9], ValidateError> {
    if idx.is_empty() {
        return err(format!("{}: no frequencies to compare", r.label));
    }
    let yn = idx.iter().map(|&k| rebuilt_y3(el, r, k)).collect::<Result<Vec<M3>, _>>()?;
    compare_rebuilt(r, idx, &yn)
}

/// The exact network's three-port Y at the reference point's frequency index k.
fn rebuilt_y3(el: &Elements, r: &Point, k: usize) -> Result<M3, ValidateError> {
    let f = r.freqs[k];
    crate::network::y3(el, f).map_err(|e| ValidateError::Msg(format!("{}: network at {f} Hz: {e}", r.label)))
}

/// Worst error per entry of [`ENTRIES`] of the rebuilt Z against the reference; `yn[m]` is the
/// rebuilt three-port Y at the reference frequency `idx[m]`.
fn compare_rebuilt(r: &Point, idx: &[usize], yn: &[M3]) -> Result<[f64; 9], ValidateError> {
    Ok(worst_of(&point_errors(r, idx, yn)?))
}

/// The greatest of each entry over the points (0 over none; the callers refuse an empty set).
fn worst_of(pe: &[[f64; 9]]) -> [f64; 9] {
    let mut w = [0.0f64; 9];
    for e in pe {
        for i in 0..9 {
            w[i] = w[i].max(e[i]);
        }
    }
    w
}

/// Each point's error per entry of [`ENTRIES`], |Zrebuilt - Zref|/|Zref| in percent, in the
/// order of `idx`; `yn[m]` is the rebuilt three-port Y at the reference frequency `idx[m]`.
pub fn point_errors(r: &Point, idx: &[usize], yn: &[M3]) -> Result<Vec<[f64; 9]>, ValidateError> {
    if idx.is_empty() {
        return err(format!("{}: no frequencies to compare", r.label));
    }
    if idx.len() != yn.len() {
        return err(format!("{}: {} rebuilt frequencies against {} to compare", r.label, yn.len(), idx.len()));
    }
    let mut out = Vec::with_capacity(idx.len());
    for (&k, yn) in idx.iter().zip(yn) {
        let f = r.freqs[k];
        let zr = zgnd_of_y3(&r.y3[k], &r.label)?;
        let zn = zgnd_of_y3(yn, "rebuilt")?;
        let zr3 = z3_of_y3(&r.y3[k], &format!("{} at {f} Hz", r.label))?;
        let zn3 = z3_of_y3(yn, &format!("rebuilt at {f} Hz"))?;
        let pairs = TWO_PORT.iter().map(|&(a, b)| (zn[(a, b)], zr[(a, b)])).chain(PORT3.iter().map(|&(a, b)| (zn3[(a, b)], zr3[(a, b)])));
        let mut w = [0.0f64; 9];
        for (i, (n, rf)) in pairs.enumerate() {
            let d: C64 = n - rf;
            let e = 100.0 * d.norm() / rf.norm();
            if !e.is_finite() {
                return err(format!("{}: error of {} at {f} Hz is not finite", r.label, ENTRIES[i]));
            }
            w[i] = e;
        }
        out.push(w);
    }
    Ok(out)
}

fn on_grid(f: f64, grid: &[f64]) -> bool {
    grid.iter().any(|g| (f - g).abs() <= 1e-9 * g)
}

/// Whether a reference point's target current is the configured current `t`.
fn same_current(t: f64, target: f64) -> bool {
    (t - target).abs() <= 1e-12 * t
}

/// The rebuilt network of one fit current over its reference point's whole grid (the
/// frequencies its check compares and those of the fit grid), solved once for the check and
/// the Touchstone files alike.
#[derive(Debug, Clone)]
pub struct Rebuilt {
    /// The check's name (`ic=<target>`).
    pub name: String,
    pub freqs: Vec<f64>,
    /// Three-port Y (B, C, S against E) of the exact network at each frequency.
    pub y3: Vec<M3>,
}

/// Checks every reference point: fit currents (matched by target) at the frequencies off the
/// fit grid, unseen currents at every frequency. Refused: a configured current with no reference
/// point or with more than one, a reference point that is not one configured current, and a
/// fit current's reference with no frequency off the fit grid.
pub fn check_all(
    hot: &[HotResult],
    fit_targets: &[f64],
    unseen_targets: &[f64],
    reference: &[(f64, Point)],
    fit_grid: &[f64],
) -> Result<Vec<BiasCheck>, ValidateError> {
    check_all_rebuilt(hot, fit_targets, unseen_targets, reference, fit_grid).map(|(c, _)| c)
}

/// [`check_all`], with each fit current's rebuilt network over its reference point's whole
/// grid (one nodal solve per point and frequency), in the order of the checks.
pub fn check_all_rebuilt(
    hot: &[HotResult],
    fit_targets: &[f64],
    unseen_targets: &[f64],
    reference: &[(f64, Point)],
    fit_grid: &[f64],
) -> Result<(Vec<BiasCheck>, Vec<Rebuilt>), ValidateError> {
    if hot.len() != fit_targets.len() {
        return err(format!("{} extracted fit currents against {} configured", hot.len(), fit_targets.len()));
    }
    // Every configured current has exactly one reference point: one with none would be left
    // out of z_unseen, and two would give two checks of one name.
    for (kind, targets) in [("fit", fit_targets), ("unseen", unseen_targets)] {
        for &t in targets {
            match reference.iter().filter(|(target, _)| same_current(t, *target)).count() {
                1 => {}
                0 => return err(format!("{kind} current {t:e} A has no reference point; z_unseen can't judge it")),
                n => return err(format!("{kind} current {t:e} A has {n} reference points; one is needed")),
            }
        }
    }
    let mut out = Vec::new();
    let mut rebuilt = Vec::new();
    for (target, r) in reference {
        let is_fit = fit_targets.iter().any(|&t| same_current(t, *target));
        let is_unseen = unseen_targets.iter().any(|&t| same_current(t, *target));
        if is_fit == is_unseen {
            return err(format!("{}: target {target} A is neither one fit current nor one unseen current", r.label));
        }
        let (pe, name, hot_label) = if is_fit {
            let h = hot
                .iter()
                .zip(fit_targets)
                .find(|(_, t)| same_current(**t, *target))
                .map(|(h, _)| h)
                .ok_or_else(|| ValidateError::Msg(format!("fit current {target} A has no extracted elements")))?;
            let idx: Vec<usize> = (0..r.freqs.len()).filter(|&k| !on_grid(r.freqs[k], fit_grid)).collect();
            if idx.is_empty() {
                return err(format!("{}: no frequencies to compare", r.label));
            }
            let all = (0..r.freqs.len()).map(|k| rebuilt_y3(&h.elements, r, k)).collect::<Result<Vec<M3>, _>>()?;
            let picked: Vec<M3> = idx.iter().map(|&k| all[k]).collect();
            let pe = point_errors(r, &idx, &picked)?;
            let name = format!("ic={target:e}");
            rebuilt.push(Rebuilt { name: name.clone(), freqs: r.freqs.clone(), y3: all });
            (pe, name, Some(h.label.clone()))
        } else {
            let idx: Vec<usize> = (0..r.freqs.len()).collect();
            let el = elements_at(hot, r.ic)?;
            let yn = idx.iter().map(|&k| rebuilt_y3(&el, r, k)).collect::<Result<Vec<M3>, _>>()?;
            (point_errors(r, &idx, &yn)?, format!("unseen ic={target:e}"), None)
        };
        let w = worst_of(&pe);
        let worst_v = w.iter().cloned().fold(0.0, f64::max);
        let points = pe.len();
        out.push(BiasCheck { name, ic: r.ic, unseen_current: !is_fit, hot_label, worst_pct: w, worst: worst_v, points, point_pct: pe });
    }
    Ok((out, rebuilt))
}

/// Row z_unseen: the worst error over every checked point that is not named on the committed
/// pending list (finding 2 of the second review: a new miss fails the row until it is listed
/// by name). Absent (None) over an empty set.
pub fn z_unseen_figure(checks: &[BiasCheck], config: &str, pending_keys: &[String]) -> Result<Option<f64>, ValidateError> {
    let items: Vec<(&str, f64)> = checks
        .iter()
        .filter(|c| !pending_keys.contains(&miss_key(config, &c.name)))
        .map(|c| (c.name.as_str(), c.worst))
        .collect();
    worst(items).map(|o| o.map(|(_, v)| v)).map_err(|e| ValidateError::Msg(e.to_string()))
}

/// The keys (first words) of a pending list's rows; a missing file is an empty list.
pub fn pending_keys(path: &std::path::Path) -> Result<Vec<String>, ValidateError> {
    let text = match std::fs::read_to_string(path) {
        Ok(t) => t,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(vec![]),
        Err(e) => return err(format!("{}: {e}", path.display())),
    };
    Ok(text
        .lines()
        .map(|l| l.trim())
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .filter_map(|l| l.split_whitespace().next().map(|s| s.to_string()))
        .collect())
}

/// Row deck_agreement: device and wiring entries that differ between two decks as run.
pub fn deck_mismatches(a: &BTreeMap<String, BTreeMap<String, f64>>, b: &BTreeMap<String, BTreeMap<String, f64>>) -> usize {
    let mut n = 0;
    let names: std::collections::BTreeSet<&String> = a.keys().chain(b.keys()).collect();
    for name in names {
        match (a.get(name), b.get(name)) {
            (Some(pa), Some(pb)) => {
                let keys: std::collections::BTreeSet<&String> = pa.keys().chain(pb.keys()).collect();
                for k in keys {
                    match (pa.get(k), pb.get(k)) {
                        (Some(x), Some(y)) if x == y || (x - y).abs() <= 1e-12 * x.abs().max(y.abs()) => {}
                        _ => n += 1,
                    }
                }
            }
            _ => n += 1,
        }
    }
    n
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::extract::HotResult;

    fn check(name: &str, worst: f64) -> BiasCheck {
        BiasCheck { name: name.into(), ic: 1e-3, unseen_current: false, hot_label: None, worst_pct: [worst, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], worst, points: 5, point_pct: Vec::new() }
    }

    #[test]
    fn z_unseen_takes_the_worst_in_both_orders_and_skips_only_listed_points() {
        let a = vec![check("ic=1e-3", 2.0), check("ic=2e-3", 7.0)];
        let b = vec![check("ic=2e-3", 7.0), check("ic=1e-3", 2.0)];
        assert_eq!(z_unseen_figure(&a, "c", &[]).unwrap(), Some(7.0));
        assert_eq!(z_unseen_figure(&b, "c", &[]).unwrap(), Some(7.0));
        // Listed by name: left out of the figure.
        let keys = vec![miss_key("c", "ic=2e-3")];
        assert_eq!(z_unseen_figure(&a, "c", &keys).unwrap(), Some(2.0));
        // Listed for another configuration: not left out.
        let keys = vec![miss_key("other", "ic=2e-3")];
        assert_eq!(z_unseen_figure(&a, "c", &keys).unwrap(), Some(7.0));
        // Everything listed: the figure is absent, never 0.
        let keys = vec![miss_key("c", "ic=2e-3"), miss_key("c", "ic=1e-3")];
        assert_eq!(z_unseen_figure(&a, "c", &keys).unwrap(), None);
    }

    #[test]
    fn compare_reads_a_known_scaling_error() {
        // Reference Z 1.03 times the network's: |dZ|/|Zref| = 0.03/1.03 on every entry.
        let el = crate::extract::testdata::elements();
        let mut p = crate::extract::testdata::point(&el, 5e-4);
        for y in p.y3.iter_mut() {
            *y /= C64::from(1.03);
        }
        let w = compare(&el, &p, &[0, 5, 29]).unwrap();
        for e in w {
            assert!((e - 100.0 * 0.03 / 1.03).abs() < 1e-9, "{e}");
        }
        assert!(compare(&el, &p, &[]).is_err());
    }

    #[test]
    fn the_rebuilt_network_is_solved_once_for_the_check_and_the_touchstone_files() {
        // Two fit currents whose elements differ, and one unseen current between them; the
        // reference is each point's own network at 1.01 times its admittance, so every check
        // reads a known error.
        let base = crate::extract::testdata::elements();
        let mk = |ic: f64, rej: f64| HotResult { label: format!("h{ic}"), ic, elements: Elements { rej, ..base.clone() }, fits: vec![] };
        let hot = vec![mk(2e-4, 131.0), mk(4e-4, 66.0)];
        let point = |el: &Elements, ic: f64| {
            let mut p = crate::extract::testdata::point(el, ic);
            p.freqs.push(1e12); // one frequency off the fit grid past its top
            p.y3.push(crate::network::y3(el, 1e12).unwrap());
            p.y3.iter_mut().for_each(|y| *y *= C64::from(1.01));
            p
        };
        let fit_grid: Vec<f64> = crate::config::log_grid(10e9, 300e9, 20);
        let unseen = elements_at(&hot, 3e-4).unwrap();
        let reference = vec![(2e-4, point(&hot[0].elements, 2e-4)), (3e-4, point(&unseen, 3e-4)), (4e-4, point(&hot[1].elements, 4e-4))];
        let (checks, rebuilt) = check_all_rebuilt(&hot, &[2e-4, 4e-4], &[3e-4], &reference, &fit_grid).unwrap();
        let plain = check_all(&hot, &[2e-4, 4e-4], &[3e-4], &reference, &fit_grid).unwrap();
        assert_eq!(checks.len(), 3);
        for (a, b) in checks.iter().zip(&plain) {
            assert_eq!((&a.name, a.worst_pct, a.points), (&b.name, b.worst_pct, b.points));
        }
        assert_eq!(checks.iter().map(|c| c.points).collect::<Vec<_>>(), vec![1, reference[1].1.freqs.len(), 1]);
        for c in &checks {
            // Y 1.01 times the network's: Z 1/1.01 times, |dZ|/|Zref| = 0.01 on every entry.
            assert!((c.worst - 1.0).abs() < 1e-9, "{}: {}", c.name, c.worst);
        }
        // One rebuilt sweep per fit current, over the whole reference grid, equal to the network.
        assert_eq!(rebuilt.iter().map(|b| b.name.as_str()).collect::<Vec<_>>(), vec!["ic=2e-4", "ic=4e-4"]);
        for (b, (h, (_, r))) in rebuilt.iter().zip(hot.iter().zip([&reference[0], &reference[2]])) {
            assert_eq!(b.freqs, r.freqs);
            for (f, y) in b.freqs.iter().zip(&b.y3) {
                assert_eq!(*y, crate::network::y3(&h.elements, *f).unwrap(), "{} at {f}", b.name);
            }
        }
        // A rebuilt sweep that does not match the frequencies to compare is refused.
        let r = &reference[0].1;
        let e = compare_rebuilt(r, &[0, 1], &rebuilt[0].y3[..1]).unwrap_err().to_string();
        assert!(e.contains("1 rebuilt frequencies against 2 to compare"), "{e}");
        assert!(compare_rebuilt(r, &[], &[]).is_err());
    }

    #[test]
    fn elements_interpolate_in_inverse_ic_off_grid_and_in_the_last_interval() {
        // Three fit currents whose values all differ; re and re*Cbe are linear in 1/Ic.
        let base = crate::extract::testdata::elements();
        let mk = |ic: f64, rej: f64, cbe: f64, rbi: f64| HotResult {
            label: format!("{ic}"),
            ic,
            elements: Elements { rej, cbe, rbi, ..base.clone() },
            fits: vec![],
        };
        let hot = vec![mk(1e-4, 260.0, 4e-15, 70.0), mk(2e-4, 131.0, 5e-15, 64.0), mk(4e-4, 66.0, 7e-15, 55.0)];
        for (ic, lo, hi) in [(1.5e-4, 0, 1), (3e-4, 1, 2)] {
            let t = (1.0 / ic - 1.0 / hot[lo].ic) / (1.0 / hot[hi].ic - 1.0 / hot[lo].ic);
            let e = elements_at(&hot, ic).unwrap();
            let (a, b) = (&hot[lo].elements, &hot[hi].elements);
            let rej = a.rej + t * (b.rej - a.rej);
            let tau = a.rej * a.cbe + t * (b.rej * b.cbe - a.rej * a.cbe);
            assert!((e.rej - rej).abs() < 1e-9 * rej, "re at {ic}");
            assert!((e.cbe - tau / rej).abs() < 1e-9 * e.cbe, "Cbe at {ic}");
            assert!((e.rbi - (a.rbi + t * (b.rbi - a.rbi))).abs() < 1e-9, "RBI at {ic}");
        }
        assert!(elements_at(&hot, 5e-4).is_err());
        assert!(elements_at(&hot, 0.9e-4).is_err());
    }

    /// Unit roundoff of f64 (2^-53).
    const U: f64 = f64::EPSILON / 2.0;

    fn ne(a: f64, b: f64, rtol: f64) -> bool {
        (a - b).abs() > rtol * b.abs()
    }

    #[test]
    fn every_table_column_interpolates_in_inverse_ic_with_rbci_open_at_one_current() {
        // Four fit currents; every column of the table differs at every current, no two columns
        // move alike, and Rbci is open at the third. The elements outside the table are equal at
        // all four (the extraction's outer elements).
        let base = crate::extract::testdata::elements();
        let mk = |ic: f64, rej: f64, cbe: f64, rbi: f64, cbci: f64, rbci: Option<f64>, alpha0: f64, tau_a: f64, ccs: f64, rsub: f64, csub: f64| HotResult {
            label: format!("h{ic:e}"),
            ic,
            elements: Elements { rej, cbe, rbi, cbci, rbci, alpha0, tau_a, ccs, rsub, csub, ..base.clone() },
            fits: vec![],
        };
        let hot = vec![
            mk(1e-4, 262.0, 4.1e-15, 71.0, 0.31e-15, Some(2.0e6), 0.9978, 0.52e-12, 1.12e-15, 430.0, 17.0e-15),
            mk(2e-4, 133.0, 5.3e-15, 66.0, 0.37e-15, Some(5.0e6), 0.9985, 0.61e-12, 1.07e-15, 470.0, 19.5e-15),
            mk(4e-4, 67.0, 7.6e-15, 58.0, 0.44e-15, None, 0.9981, 0.49e-12, 0.98e-15, 520.0, 16.2e-15),
            mk(8e-4, 35.0, 11.9e-15, 49.0, 0.52e-15, Some(9.0e6), 0.9972, 0.57e-12, 0.91e-15, 610.0, 21.4e-15),
        ];
        // Rounding bound. Library and test each form t = (1/Ic - 1/Ic_lo)/(1/Ic_hi - 1/Ic_lo)
        // and a + t*(b - a): the reciprocals round once each (U), the differences 1/Ic - 1/Ic_lo
        // amplify that by 1/Ic_lo/|1/Ic - 1/Ic_lo| <= 5 at the points below (at least a fifth of
        // an interval in 1/Ic from either end), so t is within 4*5*U + 2U = 22U; a + t*(b - a)
        // adds 3U and the amplification (|a| + |b - a|)/|a + t*(b - a)| <= 3 for columns that
        // stay within a factor 2 of each other over an interval (Rbci's conductance goes to 0 at
        // the open end, but there a = 0 and the result is t*b: 2U). Cbe = (re*Cbe)/re and
        // Rbci = 1/G add 2U each and the two errors of a quotient add: (3*(22 + 3) + 2)*U*2 =
        // 154U = 1.7e-14 relative. Bound 1e-12.
        let rtol = 1e-12;
        assert!(154.0 * U < rtol);
        for (ic, lo, hi) in [(1.3e-4, 0, 1), (2.9e-4, 1, 2), (6.1e-4, 2, 3)] {
            let (a, b) = (&hot[lo].elements, &hot[hi].elements);
            let t = (1.0 / ic - 1.0 / hot[lo].ic) / (1.0 / hot[hi].ic - 1.0 / hot[lo].ic);
            assert!(t > 0.2 && t < 0.8, "{ic}: t = {t}");
            let e = elements_at(&hot, ic).unwrap();
            let rej = a.rej + t * (b.rej - a.rej);
            let cbe = (a.rej * a.cbe + t * (b.rej * b.cbe - a.rej * a.cbe)) / rej;
            let rbi = a.rbi + t * (b.rbi - a.rbi);
            let cbci = a.cbci + t * (b.cbci - a.cbci);
            let ga = match a.rbci {
                Some(r) => 1.0 / r,
                None => 0.0,
            };
            let gb = match b.rbci {
                Some(r) => 1.0 / r,
                None => 0.0,
            };
            let rbci = 1.0 / (ga + t * (gb - ga));
            let alpha0 = a.alpha0 + t * (b.alpha0 - a.alpha0);
            let tau_a = a.tau_a + t * (b.tau_a - a.tau_a);
            let ccs = a.ccs + t * (b.ccs - a.ccs);
            let rsub = a.rsub + t * (b.rsub - a.rsub);
            let csub = a.csub + t * (b.csub - a.csub);
            for (name, got, want) in [
                ("re", e.rej, rej),
                ("Cbe", e.cbe, cbe),
                ("RBI", e.rbi, rbi),
                ("Cbci", e.cbci, cbci),
                ("Rbci", e.rbci.expect("Rbci resolved at one end"), rbci),
                ("alpha0", e.alpha0, alpha0),
                ("tauA", e.tau_a, tau_a),
                ("Ccs", e.ccs, ccs),
                ("Rsub", e.rsub, rsub),
                ("Csub", e.csub, csub),
            ] {
                assert!(!ne(got, want, rtol), "{name} at {ic} A: {got:e} against {want:e}");
            }
            // The elements outside the table: the fit currents' own, unchanged.
            assert_eq!(outside_table(&e), outside_table(&base), "at {ic} A");
        }
        // On a fit current the table's row comes back as it is: Rbci open at 4e-4 A.
        for h in &hot {
            assert_eq!(elements_at(&hot, h.ic).unwrap(), h.elements, "at {} A", h.ic);
        }
        // Past either end: refused, never extrapolated.
        assert!(elements_at(&hot, 8e-4 * (1.0 + 1e-9)).is_err());
        assert!(elements_at(&hot, 1e-4 * (1.0 - 1e-9)).is_err());
    }

    #[test]
    fn an_element_outside_the_table_that_moves_with_bias_is_refused_by_name() {
        let base = crate::extract::testdata::elements();
        let mk = |ic: f64, rej: f64, rbx: f64| HotResult { label: format!("h{ic:e}"), ic, elements: Elements { rej, rbx, ..base.clone() }, fits: vec![] };
        let hot = vec![mk(1e-4, 262.0, 33.0), mk(2e-4, 133.0, 33.0), mk(4e-4, 67.0, 33.0)];
        assert!(elements_at(&hot, 3e-4).is_ok());
        // RBX is not a column of the table: one that moves at the last current is refused,
        // naming it, at any current asked (not only in the interval that reaches it).
        let hot = vec![mk(1e-4, 262.0, 33.0), mk(2e-4, 133.0, 33.0), mk(4e-4, 67.0, 33.5)];
        for ic in [1.5e-4, 3e-4] {
            let e = elements_at(&hot, ic).unwrap_err().to_string();
            assert!(e.contains("RBX") && e.contains("h4e-4"), "{e}");
        }
        let mut hot = vec![mk(1e-4, 262.0, 0.0), mk(2e-4, 133.0, 0.0)];
        hot[1].elements.rbcx = Some(1e7);
        let e = elements_at(&hot, 1.5e-4).unwrap_err().to_string();
        assert!(e.contains("Rbcx"), "{e}");
    }

    /// Finding D20: tauD is a column of the 1/Ic table. Four fit currents whose tauD differs at
    /// every one (0 at the second, as the delay rule writes where tauC is within 3 sigma), with
    /// every other column different too, so that each corner of each interval differs; asked
    /// off the grid in both axes: at currents between the fit currents (the last interval
    /// included) and, through the network, at a frequency off the fit grid, where the rebuilt
    /// three-port must be the one of the elements interpolated in the test's own arithmetic.
    #[test]
    fn tau_d_interpolates_in_inverse_ic_with_every_corner_different_off_both_grids() {
        let base = crate::extract::testdata::elements();
        let mk = |ic: f64, rej: f64, cbe: f64, alpha0: f64, tau_a: f64, tau_d: f64| HotResult {
            label: format!("h{ic:e}"),
            ic,
            elements: Elements { rej, cbe, alpha0, tau_a, tau_d, ..base.clone() },
            fits: vec![],
        };
        let hot = vec![
            mk(1e-4, 262.0, 4.1e-15, 0.9978, 0.52e-12, 0.031e-12),
            mk(2e-4, 133.0, 5.3e-15, 0.9985, 0.61e-12, 0.0),
            mk(4e-4, 67.0, 7.6e-15, 0.9981, 0.49e-12, 0.017e-12),
            mk(8e-4, 35.0, 11.9e-15, 0.9972, 0.57e-12, 0.044e-12),
        ];
        // Rounding bound as in the test above: t within 22 U, a + t (b - a) within 3 U more, the
        // amplification (|a| + |b - a|)/|a + t (b - a)| at most 3 for tauD in [0.017, 0.044] ps
        // at t >= 0.2 (and t b alone, 2 U, where the interval starts at 0): 3 (22 + 3) U = 75 U,
        // relative. Bound 1e-12 (U = 1.1e-16).
        let rtol = 1e-12;
        assert!(75.0 * U < rtol);
        let f_off = 2.3e10;
        for (ic, lo, hi) in [(1.3e-4, 0, 1), (2.9e-4, 1, 2), (6.1e-4, 2, 3), (7.2e-4, 2, 3)] {
            let (a, b) = (&hot[lo].elements, &hot[hi].elements);
            let t = (1.0 / ic - 1.0 / hot[lo].ic) / (1.0 / hot[hi].ic - 1.0 / hot[lo].ic);
            assert!(t > 0.2 && t < 0.9, "{ic}: t = {t}");
            let e = elements_at(&hot, ic).unwrap();
            let tau_d = a.tau_d + t * (b.tau_d - a.tau_d);
            assert!(!ne(e.tau_d, tau_d, rtol), "tauD at {ic} A: {:e} against {tau_d:e}", e.tau_d);
            assert!(e.tau_d > 0.0, "tauD at {ic} A is {:e}", e.tau_d);
            // The other columns move with it (re, alpha0, tauA), the outer elements do not.
            assert!(!ne(e.alpha0, a.alpha0 + t * (b.alpha0 - a.alpha0), rtol) && !ne(e.tau_a, a.tau_a + t * (b.tau_a - a.tau_a), rtol));
            assert_eq!(outside_table(&e), outside_table(&base), "at {ic} A");
            // Off the frequency grid too: the network of the interpolated elements is the
            // network of the elements interpolated in the test's own arithmetic. Only tauD differs between the two,
            // by at most rtol of itself; an entry moves by at most S w |d tauD| with S <= 30 (the
            // largest sensitivity of an entry to alpha, plan 8.3) and w tauD <= 0.007 here:
            // 2.1e-13. Bound 1e-9.
            let by_hand = Elements { tau_d, ..e.clone() };
            let (y, yh) = (crate::network::y3(&e, f_off).unwrap(), crate::network::y3(&by_hand, f_off).unwrap());
            let d = (y - yh).norm() / yh.norm();
            assert!(d < 1e-9, "{ic} A: |dY|/|Y| = {d:e}");
        }
        // On a fit current its own tauD comes back, 0 included.
        for h in &hot {
            assert_eq!(elements_at(&hot, h.ic).unwrap().tau_d, h.elements.tau_d, "at {} A", h.ic);
        }
        // Past the table's ends: refused, never extrapolated.
        assert!(elements_at(&hot, 8e-4 * (1.0 + 1e-9)).is_err());
        assert!(elements_at(&hot, 1e-4 * (1.0 - 1e-9)).is_err());
    }

    /// Permanent of the moduli of a square matrix of order 1 to 3 (rows as slices): the sum of
    /// the moduli of the terms of its determinant.
    fn perm_abs(a: &[Vec<C64>]) -> f64 {
        match a.len() {
            1 => a[0][0].norm(),
            n => (0..n).map(|j| a[0][j].norm() * perm_abs(&minor(a, 0, j))).sum(),
        }
    }

    fn det(a: &[Vec<C64>]) -> C64 {
        match a.len() {
            1 => a[0][0],
            n => (0..n).map(|j| a[0][j] * det(&minor(a, 0, j)) * if j % 2 == 0 { 1.0 } else { -1.0 }).sum(),
        }
    }

    /// `a` without row i and column j.
    fn minor(a: &[Vec<C64>], i: usize, j: usize) -> Vec<Vec<C64>> {
        a.iter().enumerate().filter(|(r, _)| *r != i).map(|(_, row)| row.iter().enumerate().filter(|(c, _)| *c != j).map(|(_, v)| *v).collect()).collect()
    }

    fn rows<const N: usize>(m: &nalgebra::SMatrix<C64, N, N>) -> Vec<Vec<C64>> {
        (0..N).map(|i| (0..N).map(|j| m[(i, j)]).collect()).collect()
    }

    /// Rounding bound of the inverses that the check takes (`z3_of_y3` for the three-port,
    /// twoport's y_to_z for the two-port): the greatest relative error of an entry of the
    /// computed inverse of `a` (order 2 or 3), to first order in U, when each entry of `a` is
    /// off by at most `eps_in` relative.
    ///
    /// Both scale `a` by its largest modulus (U on each entry), take nalgebra's closed form
    /// X_ij = C_ji / det (C_ji the cofactor, a signed determinant of the minor without row j and
    /// column i) and scale back (U). In complex f64 a product is off by at most sqrt(2)*2U < 3U
    /// relative, a quotient by at most 3U + 2U + U = 6U (num_complex: the numerator's products,
    /// the squared modulus, the two real divisions), and a sum's additions by at most
    /// sqrt(2)*U < 2U each times the sum of the moduli of its terms. A sum of products of k
    /// entries each off by e, each term passing at most s additions, is then off by at most
    /// (k*e + 3(k-1)U + 2s*U) * perm(|M|), perm the permanent of the moduli (the sum of the
    /// terms' moduli). nalgebra's 3x3 determinant m11*(m22*m33 - m32*m23) - m12*(..) + m13*(..)
    /// has k = 3, s = 3: (3e + 12U); a 2x2 determinant, and so a 3x3 cofactor, k = 2, s = 1:
    /// (2e + 5U); a 2x2 cofactor is one entry: e. Relative to the exact value each is divided by
    /// |det M|, so with rho(M) = perm(|M|)/|det M| the entry X_ij is off by at most
    /// rho(minor_ji)*(cofactor's) + rho(a)*(determinant's) + 6U + U.
    fn inv_bound(a: &[Vec<C64>], eps_in: f64) -> f64 {
        let n = a.len();
        let e = eps_in + U;
        let rho = |m: &[Vec<C64>]| perm_abs(m) / det(m).norm();
        let det_err = match n {
            2 => (2.0 * e + 5.0 * U) * rho(a),
            3 => (3.0 * e + 12.0 * U) * rho(a),
            _ => panic!("order {n}"),
        };
        let mut worst = 0.0f64;
        for i in 0..n {
            for j in 0..n {
                let m = minor(a, j, i);
                let cof_err = if n == 2 { e } else { (2.0 * e + 5.0 * U) * rho(&m) };
                worst = worst.max(cof_err + det_err + 7.0 * U);
            }
        }
        worst
    }

    /// The exact network's three-port Y at `f`, changed so that each entry i of ENTRIES reads
    /// 1 + d[i] times the network's (the check then reads 100*|d|/|1 + d| % on entry i); with
    /// the rounding bound, in percent, of that reading.
    ///
    /// The bn-grounded Z is the Schur complement of the three-port Z:
    /// Zg = Z_A - z_b z_c / Z33 (Z_A the upper 2x2 block, z_b = (Z13, Z23), z_c = (Z31, Z32)).
    /// So the three-port Z with port-3 entries Z3_i3, Z3_3j times 1 + d and upper block
    /// Zg*(1 + d) + z_b' z_c' / Z33' has both sets of entries as asked, and its inverse is the
    /// reference Y. The rebuilt side of the check inverts the network's Y with the same
    /// functions as here, so it reads these very Zg and Z3.
    ///
    /// Bound: the targets times 1 + d are off by at most 4U (1 + d rounded, one product with a
    /// real); the upper block's sum Zg' + s, s = Z13'*Z32'/Z33' (9U: one product and one
    /// quotient), is off by at most 2U(|Zg'| + |s|) + 9U|s|, so the bn-grounded Z of the matrix
    /// as stored is off from Zg*(1 + d) by at most 6U + 11U*|s|/|Zg'| relative. Inverting that
    /// matrix gives Y' off by eps_y = inv_bound(Z3', 0); the check's inversions of Y' then give
    /// Z3 off by inv_bound(Y', eps_y) and Zg off by inv_bound(Y'_A, eps_y). With eta the
    /// greatest of the entries' relative errors, the read error is within
    /// 100*(2*eta/(1 - eta)) of 100*|d|/|1 + d| (|d + eta(1 + d)| / (|1 + d||1 + eta|)), and the
    /// check's own difference, moduli and quotient add at most 100*9U for |d| <= 0.5.
    fn perturbed(el: &Elements, f: f64, d: [f64; 9]) -> (M3, f64) {
        let y = crate::network::y3(el, f).unwrap();
        let zg = zgnd_of_y3(&y, "network").unwrap();
        let z3 = z3_of_y3(&y, "network").unwrap();
        assert!(d.iter().all(|v| v.abs() <= 0.5), "{d:?}");
        let k = |i: usize| C64::from(1.0 + d[i]);
        let mut zt = M3::zeros();
        for (i, &(a, b)) in PORT3.iter().enumerate() {
            zt[(a, b)] = z3[(a, b)] * k(4 + i);
        }
        let mut form = 0.0f64;
        for (i, &(a, b)) in TWO_PORT.iter().enumerate() {
            let g = zg[(a, b)] * k(i);
            let s = zt[(a, 2)] * zt[(2, b)] / zt[(2, 2)];
            zt[(a, b)] = g + s;
            form = form.max(6.0 * U + 11.0 * U * s.norm() / g.norm());
        }
        let yt = z3_of_y3(&zt, "target").unwrap();
        let eps_y = inv_bound(&rows(&zt), 0.0);
        let eta3 = 4.0 * U + inv_bound(&rows(&yt), eps_y);
        let eta2 = form + inv_bound(&rows(&y2_bn_grounded(&yt)), eps_y);
        let eta = eta3.max(eta2);
        assert!(eta < 1e-6, "eta {eta:e}: the first-order bound needs eta far below 1");
        (yt, 100.0 * (2.0 * eta / (1.0 - eta) + 9.0 * U))
    }

    /// 100*|d|/|1 + d| per entry, the greatest over the given perturbations.
    fn reads(ds: &[[f64; 9]]) -> [f64; 9] {
        let mut w = [0.0f64; 9];
        for d in ds {
            for i in 0..9 {
                w[i] = w[i].max(100.0 * d[i].abs() / (1.0 + d[i]).abs());
            }
        }
        w
    }

    #[test]
    fn perturbed_reads_each_entry_alone() {
        // One entry at a time: that entry reads its error, the eight others read the rounding.
        let el = crate::extract::testdata::elements();
        let p0 = crate::extract::testdata::point(&el, 5e-4);
        for i in 0..9 {
            let mut d = [0.0; 9];
            d[i] = 0.04;
            let mut p = p0.clone();
            let (y, tol) = perturbed(&el, p.freqs[11], d);
            p.y3[11] = y;
            let w = compare(&el, &p, &[11]).unwrap();
            for j in 0..9 {
                let want = if i == j { 100.0 * 0.04 / 1.04 } else { 0.0 };
                assert!((w[j] - want).abs() <= tol, "{} perturbed, {} reads {} against {want} (tol {tol:e})", ENTRIES[i], ENTRIES[j], w[j]);
            }
        }
    }

    #[test]
    fn compare_takes_the_worst_of_unequal_errors_per_entry_in_both_orders() {
        let el = crate::extract::testdata::elements();
        let p0 = crate::extract::testdata::point(&el, 5e-4);
        // Two frequencies with unequal errors, each entry's worst at a different one of them,
        // the port-3 entries' too (Z13, Z31, Z33 worst at the first, Z23, Z32 at the second).
        let da = [0.01, 0.04, -0.02, 0.03, 0.045, -0.01, -0.035, 0.015, 0.025];
        let db = [0.03, -0.01, 0.05, 0.02, -0.02, 0.035, 0.01, -0.04, 0.012];
        let want = reads(&[da, db]);
        for (fa, fb) in [(3, 17), (17, 3)] {
            let mut p = p0.clone();
            let (ya, ta) = perturbed(&el, p.freqs[fa], da);
            let (yb, tb) = perturbed(&el, p.freqs[fb], db);
            p.y3[fa] = ya;
            p.y3[fb] = yb;
            let tol = ta.max(tb);
            assert!(tol < 1e-4, "{tol}");
            for idx in [vec![fa, fb], vec![fb, fa], vec![fa, 9, fb]] {
                let w = compare(&el, &p, &idx).unwrap();
                for i in 0..9 {
                    assert!((w[i] - want[i]).abs() <= tol, "{}, frequencies {idx:?}: {} against {}", ENTRIES[i], w[i], want[i]);
                }
            }
        }
    }

    #[test]
    fn check_all_compares_fit_currents_off_the_grid_and_unseen_currents_everywhere() {
        // Two fit currents and one unseen current between them. The fit grid is 10, 20 and 40
        // GHz; each reference runs on it and on its mid-points 14.1 and 28.3 GHz. The reference
        // errs by 50% (33.3% read) on every entry at the fit grid's frequencies of the fit
        // currents, so a fit check that did not skip them would read 33.3%.
        let base = crate::extract::testdata::elements();
        let mk = |ic: f64, rej: f64, cbe: f64| HotResult { label: format!("h{ic:e}"), ic, elements: Elements { rej, cbe, ..base.clone() }, fits: vec![] };
        let hot = vec![mk(2e-4, 131.0, 5e-15), mk(4e-4, 66.0, 7e-15)];
        let fit_grid = [10e9, 20e9, 40e9];
        let freqs = vec![10e9, 14.1e9, 20e9, 28.3e9, 40e9];
        let tol = std::cell::Cell::new(0.0f64);
        let point = |el: &Elements, ic_measured: f64, d: &[[f64; 9]]| {
            let mut p = crate::extract::testdata::point(el, ic_measured);
            p.label = format!("ref{ic_measured:e}");
            p.freqs = freqs.clone();
            p.y3 = freqs
                .iter()
                .zip(d)
                .map(|(f, d)| {
                    let (y, t) = perturbed(el, *f, *d);
                    tol.set(tol.get().max(t));
                    y
                })
                .collect();
            p
        };
        let big = [0.5; 9];
        // Fit currents: unequal errors at the two mid-points, in one order at 2e-4 A and in the
        // other at 4e-4 A.
        let da = [0.01, 0.04, -0.02, 0.03, 0.045, -0.01, -0.035, 0.015, 0.025];
        let db = [0.03, -0.01, 0.05, 0.02, -0.02, 0.035, 0.01, -0.04, 0.012];
        let want_fit = reads(&[da, db]);
        let r_lo = point(&hot[0].elements, 2.0002e-4, &[big, da, big, db, big]);
        let r_hi = point(&hot[1].elements, 3.9996e-4, &[big, db, big, da, big]);
        // The unseen current: its worst entries at fit-grid frequencies (10 and 40 GHz), which it
        // compares too.
        let unseen = elements_at(&hot, 3e-4).unwrap();
        let du = [
            [0.02, 0.0, 0.0, 0.06, 0.0, 0.0, 0.04, 0.0, 0.0],
            [0.01; 9],
            [0.0, 0.03, 0.0, 0.0, 0.05, 0.0, 0.0, 0.0, 0.08],
            [0.01; 9],
            [0.0, 0.0, 0.07, 0.0, 0.0, 0.02, 0.0, 0.03, 0.0],
        ];
        let want_unseen = reads(&du);
        let r_un = point(&unseen, 3e-4, &du);
        let tol = tol.get();
        assert!(tol < 1e-4, "{tol}");
        let fit_t = [2e-4, 4e-4];
        let un_t = [3e-4];
        // In the reference's order, whatever that order is.
        let orders: [Vec<(f64, Point)>; 2] = [
            vec![(2e-4, r_lo.clone()), (3e-4, r_un.clone()), (4e-4, r_hi.clone())],
            vec![(4e-4, r_hi.clone()), (3e-4, r_un.clone()), (2e-4, r_lo.clone())],
        ];
        for reference in &orders {
            let checks = check_all(&hot, &fit_t, &un_t, reference, &fit_grid).unwrap();
            assert_eq!(checks.len(), 3);
            for (c, (target, r)) in checks.iter().zip(reference) {
                // ic is the reference's measured current, not the target.
                assert_eq!(c.ic, r.ic);
                let (name, unseen_current, label, points, want) = if *target == 3e-4 {
                    ("unseen ic=3e-4".to_string(), true, None, 5, want_unseen)
                } else {
                    (format!("ic={target:e}"), false, Some(format!("h{target:e}")), 2, want_fit)
                };
                assert_eq!((&c.name, c.unseen_current, &c.hot_label, c.points), (&name, unseen_current, &label, points));
                for i in 0..9 {
                    assert!((c.worst_pct[i] - want[i]).abs() <= tol, "{name} {}: {} against {}", ENTRIES[i], c.worst_pct[i], want[i]);
                }
                let w = want.iter().cloned().fold(0.0, f64::max);
                assert!((c.worst - w).abs() <= tol, "{name}: {} against {w}", c.worst);
            }
            // The unseen current's worst is a port-3 entry, Z33 (8 % at 20 GHz).
            assert_eq!(checks.iter().find(|c| c.unseen_current).unwrap().worst_entry(), "Z33");
        }
        // A frequency 0.5e-9 relative off a grid frequency is on the grid; 2e-9 off is not.
        assert!(on_grid(20e9 * (1.0 + 0.5e-9), &fit_grid));
        assert!(!on_grid(20e9 * (1.0 + 2e-9), &fit_grid));
        assert!(!on_grid(20e9 * (1.0 - 2e-9), &fit_grid));
        let mut r_near = r_lo.clone();
        r_near.freqs[2] = 20e9 * (1.0 + 2e-9); // now off the grid: compared, and it reads 33.3%
        let (y, t) = perturbed(&hot[0].elements, r_near.freqs[2], big);
        r_near.y3[2] = y;
        let c = check_all(&hot, &fit_t, &un_t, &[(2e-4, r_near), (3e-4, r_un.clone()), (4e-4, r_hi.clone())], &fit_grid).unwrap();
        assert_eq!(c[0].points, 3);
        assert!((c[0].worst - 100.0 * 0.5 / 1.5).abs() <= t, "{}", c[0].worst);
        // A fit current's reference with no frequency off the grid: refused.
        let mut r_on = r_lo.clone();
        r_on.freqs = vec![10e9, 10e9 * (1.0 + 0.5e-9), 20e9, 40e9 * (1.0 - 0.5e-9), 40e9];
        assert!(check_all(&hot, &fit_t, &un_t, &[(2e-4, r_on), (3e-4, r_un.clone()), (4e-4, r_hi.clone())], &fit_grid).is_err());
    }

    #[test]
    fn a_point_that_misses_only_on_a_port3_entry_is_named_with_it() {
        // Each port-3 entry in turn 6 % off at one mid-point of a fit current, the two-port's
        // four entries exact: the point misses, and its worst entry is that port-3 entry.
        let base = crate::extract::testdata::elements();
        let mk = |ic: f64, rej: f64| HotResult { label: format!("h{ic:e}"), ic, elements: Elements { rej, ..base.clone() }, fits: vec![] };
        let hot = vec![mk(2e-4, 131.0), mk(4e-4, 66.0)];
        let fit_grid = [10e9, 20e9, 40e9];
        let freqs = vec![10e9, 14.1e9, 20e9, 28.3e9, 40e9];
        let unseen = elements_at(&hot, 3e-4).unwrap();
        let exact = |el: &Elements, ic: f64| {
            let mut p = crate::extract::testdata::point(el, ic);
            p.freqs = freqs.clone();
            p.y3 = freqs.iter().map(|f| crate::network::y3(el, *f).unwrap()).collect();
            p
        };
        for i in 4..9 {
            let mut d = [0.0; 9];
            d[i] = 0.06;
            let mut r_lo = exact(&hot[0].elements, 2e-4);
            let (y, tol) = perturbed(&hot[0].elements, freqs[3], d);
            r_lo.y3[3] = y;
            let reference = vec![(2e-4, r_lo), (3e-4, exact(&unseen, 3e-4)), (4e-4, exact(&hot[1].elements, 4e-4))];
            let checks = check_all(&hot, &[2e-4, 4e-4], &[3e-4], &reference, &fit_grid).unwrap();
            let c = &checks[0];
            assert!(!c.passes(), "{}: {}", ENTRIES[i], c.worst);
            assert_eq!(c.worst_entry(), ENTRIES[i]);
            assert!((c.worst - 100.0 * 0.06 / 1.06).abs() <= tol, "{}", c.worst);
            for j in 0..4 {
                assert!(c.worst_pct[j] <= tol, "{} perturbed, {} reads {}", ENTRIES[i], ENTRIES[j], c.worst_pct[j]);
            }
            // The other points pass; z_unseen reads the miss until it is listed by name.
            assert!(checks[1..].iter().all(|c| c.passes()));
            assert_eq!(z_unseen_figure(&checks, "c", &[]).unwrap(), Some(c.worst));
            let listed = z_unseen_figure(&checks, "c", &[miss_key("c", "ic=2e-4")]).unwrap().unwrap();
            assert!(listed < Z_UNSEEN_MAX_PCT, "{listed}");
        }
    }

    #[test]
    fn a_singular_three_port_y_is_refused_by_name() {
        let el = crate::extract::testdata::elements();
        let p0 = crate::extract::testdata::point(&el, 5e-4);
        let f = p0.freqs[7];
        // The substrate port cut off (its row and column 0): the two-port with bn on the emitter
        // is as before, but no three-port Z exists.
        let mut p = p0.clone();
        for k in 0..3 {
            p.y3[7][(2, k)] = C64::from(0.0);
            p.y3[7][(k, 2)] = C64::from(0.0);
        }
        assert!(zgnd_of_y3(&p.y3[7], "two-port").is_ok());
        let e = compare(&el, &p, &[3, 7]).unwrap_err().to_string();
        assert!(e.contains(&format!("synthetic at {f} Hz: three-port Y is singular")), "{e}");
        // A zero matrix, and a non-finite entry: refused, naming the point.
        let mut p = p0.clone();
        p.y3[7] = M3::zeros();
        let e = compare(&el, &p, &[7]).unwrap_err().to_string();
        assert!(e.contains("synthetic") && e.contains("singular"), "{e}");
        let mut p = p0.clone();
        p.y3[7][(2, 1)] = C64::new(f64::NAN, 0.0);
        let e = compare(&el, &p, &[7]).unwrap_err().to_string();
        assert!(e.contains("synthetic") && e.contains("non-finite"), "{e}");
        // The rebuilt side: refused by the same name.
        let mut y = crate::network::y3(&el, f).unwrap();
        for k in 0..3 {
            y[(2, k)] = C64::from(0.0);
            y[(k, 2)] = C64::from(0.0);
        }
        let e = compare_rebuilt(&p0, &[7], &[y]).unwrap_err().to_string();
        assert!(e.contains(&format!("rebuilt at {f} Hz: three-port Y is singular")), "{e}");
        // Past the singular limit (|det| of the scaled matrix against twoport::SINGULAR_REL_DET;
        // diag(1, 1, t) has |det|/max^3 = t): refused as singular. Just inside it the closed
        // form divides by det through its squared modulus, which underflows to 0 below
        // |det| = 2^-511 (about 1.5e-154): the inverse is not finite and is refused so. At
        // 1e-150 the inverse is finite: 1/1e-150 where the identity has 1, zeros elsewhere.
        let diag = |t: f64| M3::from_diagonal(&nalgebra::Vector3::new(C64::from(1.0), C64::from(1.0), C64::from(t)));
        let e = z3_of_y3(&diag(0.5 * SINGULAR_REL_DET), "x").unwrap_err().to_string();
        assert!(e.starts_with("validate: x: three-port Y is singular"), "{e}");
        let e = z3_of_y3(&diag(2.0 * SINGULAR_REL_DET), "x").unwrap_err().to_string();
        assert!(e.starts_with("validate: x: the three-port Z holds an entry that is not finite"), "{e}");
        let z = z3_of_y3(&diag(1e-150), "x").unwrap();
        assert_eq!((z[(2, 2)], z[(0, 0)], z[(0, 2)]), (C64::from(1.0 / 1e-150), C64::from(1.0), C64::from(0.0)));
    }

    #[test]
    fn the_worst_entry_is_the_greatest_in_both_orders_and_the_first_on_a_tie() {
        let mk = |w: [f64; 9]| BiasCheck { name: "x".into(), ic: 1e-3, unseen_current: false, hot_label: None, worst_pct: w, worst: w.iter().cloned().fold(0.0, f64::max), points: 5, point_pct: Vec::new() };
        let mut a = [0.0; 9];
        a[2] = 5.5; // Z21
        a[6] = 6.0; // Z31
        assert_eq!(mk(a).worst_entry(), "Z31");
        a.swap(2, 6);
        assert_eq!(mk(a).worst_entry(), "Z21");
        let mut t = [1.0; 9];
        t[4] = 3.0;
        t[8] = 3.0;
        assert_eq!(mk(t).worst_entry(), "Z13");
        // Only a port-3 entry past the bound: just past misses, at the bound passes.
        let mut p = [4.9, 1.0, 2.0, 0.5, 0.1, 0.2, 0.3, 0.4, 5.0];
        assert!(mk(p).passes());
        p[8] = 5.0001;
        assert!(!mk(p).passes());
        assert_eq!(mk(p).worst_entry(), "Z33");
    }

    #[test]
    fn check_all_refuses_a_configured_current_without_one_reference_point() {
        let base = crate::extract::testdata::elements();
        let mk = |ic: f64, rej: f64| HotResult { label: format!("h{ic:e}"), ic, elements: Elements { rej, ..base.clone() }, fits: vec![] };
        let hot = vec![mk(2e-4, 131.0), mk(4e-4, 66.0)];
        let fit_grid = crate::config::log_grid(10e9, 300e9, 20);
        let mid = |el: &Elements, ic: f64| {
            let mut p = crate::extract::testdata::point(el, ic);
            p.freqs.push(1e12);
            p.y3.push(crate::network::y3(el, 1e12).unwrap());
            p
        };
        let un = elements_at(&hot, 3e-4).unwrap();
        let (a, u, b) = ((2e-4, mid(&hot[0].elements, 2e-4)), (3e-4, mid(&un, 3e-4)), (4e-4, mid(&hot[1].elements, 4e-4)));
        let run = |r: Vec<(f64, Point)>| check_all(&hot, &[2e-4, 4e-4], &[3e-4], &r, &fit_grid).map(|c| c.len()).map_err(|e| e.to_string());
        assert_eq!(run(vec![a.clone(), u.clone(), b.clone()]), Ok(3));
        // A configured current with no reference point: refused, naming it (fit or unseen).
        let e = run(vec![a.clone(), u.clone()]).unwrap_err();
        assert!(e.contains("fit current 4e-4 A has no reference point"), "{e}");
        let e = run(vec![a.clone(), b.clone()]).unwrap_err();
        assert!(e.contains("unseen current 3e-4 A has no reference point"), "{e}");
        let e = run(vec![u.clone(), b.clone()]).unwrap_err();
        assert!(e.contains("fit current 2e-4 A has no reference point"), "{e}");
        // Two reference points of one current: refused.
        let e = run(vec![a.clone(), u.clone(), b.clone(), u.clone()]).unwrap_err();
        assert!(e.contains("unseen current 3e-4 A has 2 reference points"), "{e}");
        // A target 0.5e-12 relative off a configured current is that current; 2e-12 off is
        // neither current (the configured one then has no reference point).
        let near = |t: f64, p: &(f64, Point)| (t, p.1.clone());
        assert_eq!(run(vec![near(2e-4 * (1.0 + 0.5e-12), &a), u.clone(), b.clone()]), Ok(3));
        assert!(run(vec![near(2e-4 * (1.0 + 2e-12), &a), u.clone(), b.clone()]).is_err());
        assert!(run(vec![near(3e-4 * (1.0 - 2e-12), &u), a.clone(), b.clone()]).is_err());
        // A reference point that is no configured current, besides all that are: refused.
        let e = run(vec![a.clone(), u.clone(), b.clone(), near(5e-4, &b)]).unwrap_err();
        assert!(e.contains("neither one fit current nor one unseen current"), "{e}");
        // Extracted fit currents that are not the configured count: refused.
        assert!(check_all(&hot[..1], &[2e-4, 4e-4], &[3e-4], &[a, u, b], &fit_grid).is_err());
    }

    #[test]
    fn a_point_just_past_five_percent_misses() {
        assert!(check("x", 5.0).passes());
        assert!(!check("x", 5.0001).passes());
    }

    #[test]
    fn deck_mismatches_count_each_differing_entry() {
        let mut a = BTreeMap::new();
        let mut p = BTreeMap::new();
        p.insert("nx".to_string(), 1.0);
        p.insert("le".to_string(), 0.9e-6);
        a.insert("xq".to_string(), p.clone());
        let mut b = a.clone();
        assert_eq!(deck_mismatches(&a, &b), 0);
        b.get_mut("xq").unwrap().insert("le".to_string(), 1.8e-6);
        assert_eq!(deck_mismatches(&a, &b), 1);
        assert_eq!(deck_mismatches(&b, &a), 1);
        b.insert("rb".to_string(), BTreeMap::new());
        assert_eq!(deck_mismatches(&a, &b), 2);
    }

    #[test]
    fn pending_keys_read_first_words_and_a_missing_file_is_empty() {
        let d = std::env::temp_dir().join(format!("radiohbt-pending-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let f = d.join("pending");
        std::fs::write(&f, "# comment\nmiss:bias:c/ic=1e-3  7.1% > 5%\n\nunbuilt:row:x reason\n").unwrap();
        assert_eq!(pending_keys(&f).unwrap(), vec!["miss:bias:c/ic=1e-3".to_string(), "unbuilt:row:x".to_string()]);
        assert_eq!(pending_keys(&d.join("none")).unwrap(), Vec::<String>::new());
        std::fs::remove_dir_all(&d).unwrap();
    }
}
