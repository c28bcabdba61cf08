//! Proof at points the fit never saw (plan section 8.1): Z rebuilt from the extracted elements by
//! the exact nodal model, against the reference deck's Z, both on the two-port with bn on the
//! emitter; at the unseen frequencies (the log mid-points of the fit grid) at every fit current,
//! and at every frequency at the unseen currents, whose elements come from the two neighbouring
//! fit currents by interpolation in 1/Ic.

use crate::elements::Elements;
use crate::extract::{HotResult, Point};
use crate::fit::{interp_inv_ic_vec, worst};
use crate::twoport::{C64, M2, M3, y_to_z, y2_bn_grounded};
use serde::Serialize;
use std::collections::BTreeMap;

/// The accuracy bound of row z_unseen (the specification's), in percent.
pub const Z_UNSEEN_MAX_PCT: f64 = 5.0;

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
    /// Worst |Zrebuilt - Zref| / |Zref| per entry Z11, Z12, Z21, Z22, in percent.
    pub worst_pct: [f64; 4],
    pub worst: f64,
    pub points: usize,
}

impl BiasCheck {
    pub fn passes(&self) -> bool {
        self.worst <= Z_UNSEEN_MAX_PCT
    }
}

/// The pending list's project-own key for a bias point of a configuration that misses.
pub fn miss_key(config: &str, name: &str) -> String {
    format!("miss:bias:{config}/{}", name.replace(' ', "_"))
}

/// Element values that interpolate linearly in 1/Ic: re and re*Cbe (both are linear in 1/Ic by
/// the paper's Fig. 5), the rest as they are; Rbci as a conductance (an open one is 0).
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
    e
}

/// Elements at any current within the fit currents, by interpolation in 1/Ic.
pub fn elements_at(hot: &[HotResult], ic: f64) -> Result<Elements, ValidateError> {
    let ics: Vec<f64> = hot.iter().map(|h| h.ic).collect();
    let rows: Vec<Vec<f64>> = hot.iter().map(|h| to_row(&h.elements)).collect();
    let r = interp_inv_ic_vec(&ics, &rows, ic).map_err(|e| ValidateError::Msg(format!("interpolation at {ic} A: {e}")))?;
    Ok(from_row(&hot[0].elements, &r))
}

fn zgnd_of_y3(y3: &crate::twoport::M3, what: &str) -> Result<M2, ValidateError> {
    y_to_z(&y2_bn_grounded(y3)).map_err(|e| ValidateError::Msg(format!("{what}: {e}")))
}

/// Worst error per entry of the rebuilt Z against the reference at the given frequency indices.
pub fn compare(el: &Elements, r: &Point, idx: &[usize]) -> Result<[f64; 4], ValidateError> {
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

/// Worst error per entry of the rebuilt Z against the reference; `yn[m]` is the rebuilt
/// three-port Y at the reference frequency `idx[m]`.
fn compare_rebuilt(r: &Point, idx: &[usize], yn: &[M3]) -> Result<[f64; 4], ValidateError> {
    if idx.is_empty() {
        return err(format!("{}: no frequencies to compare", r.label));
    }
    if idx.len() != yn.len() {
        return err(format!("{}: {} rebuilt frequencies against {} to compare", r.label, yn.len(), idx.len()));
    }
    let mut w = [0.0f64; 4];
    for (&k, yn) in idx.iter().zip(yn) {
        let f = r.freqs[k];
        let zr = zgnd_of_y3(&r.y3[k], &r.label)?;
        let zn = zgnd_of_y3(yn, "rebuilt")?;
        for (i, (a, b)) in [(0, 0), (0, 1), (1, 0), (1, 1)].iter().enumerate() {
            let d: C64 = zn[(*a, *b)] - zr[(*a, *b)];
            let e = 100.0 * d.norm() / zr[(*a, *b)].norm();
            if !e.is_finite() {
                return err(format!("{}: error at {f} Hz is not finite", r.label));
            }
            w[i] = w[i].max(e);
        }
    }
    Ok(w)
}

fn on_grid(f: f64, grid: &[f64]) -> bool {
    grid.iter().any(|g| (f - g).abs() <= 1e-9 * g)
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
/// fit grid, unseen currents at every frequency.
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
    let mut out = Vec::new();
    let mut rebuilt = Vec::new();
    for (target, r) in reference {
        let is_fit = fit_targets.iter().any(|t| (t - target).abs() <= 1e-12 * t);
        let is_unseen = unseen_targets.iter().any(|t| (t - target).abs() <= 1e-12 * t);
        if is_fit == is_unseen {
            return err(format!("{}: target {target} A is neither one fit current nor one unseen current", r.label));
        }
        let (w, points, name, hot_label) = if is_fit {
            let h = hot
                .iter()
                .zip(fit_targets)
                .find(|(_, t)| (*t - target).abs() <= 1e-12 * *t)
                .map(|(h, _)| h)
                .ok_or_else(|| ValidateError::Msg(format!("fit current {target} A has no extracted elements")))?;
            let idx: Vec<usize> = (0..r.freqs.len()).filter(|&k| !on_grid(r.freqs[k], fit_grid)).collect();
            if idx.is_empty() {
                return err(format!("{}: no frequencies to compare", r.label));
            }
            let all = (0..r.freqs.len()).map(|k| rebuilt_y3(&h.elements, r, k)).collect::<Result<Vec<M3>, _>>()?;
            let picked: Vec<M3> = idx.iter().map(|&k| all[k]).collect();
            let w = compare_rebuilt(r, &idx, &picked)?;
            let name = format!("ic={target:e}");
            rebuilt.push(Rebuilt { name: name.clone(), freqs: r.freqs.clone(), y3: all });
            (w, idx.len(), name, Some(h.label.clone()))
        } else {
            let idx: Vec<usize> = (0..r.freqs.len()).collect();
            (compare(&elements_at(hot, r.ic)?, r, &idx)?, idx.len(), format!("unseen ic={target:e}"), None)
        };
        let worst_v = w.iter().cloned().fold(0.0, f64::max);
        out.push(BiasCheck { name, ic: r.ic, unseen_current: !is_fit, hot_label, worst_pct: w, worst: worst_v, points });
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
        BiasCheck { name: name.into(), ic: 1e-3, unseen_current: false, hot_label: None, worst_pct: [worst, 0.0, 0.0, 0.0], worst, points: 5 }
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
