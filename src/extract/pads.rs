//! Step 1, pads (the paper's Section III, first method: an open test structure).
//!
//! The open deck holds the placed pads alone, so its two-port admittance is exactly
//! `[[jw(Cpbe+Cpbc), -jwCpbc], [-jwCpbc, jw(Cpce+Cpbc)]]` and
//! `Cpbe = Im(Y11+Y12)/w`, `Cpbc = -Im(Y12)/w`, `Cpce = Im(Y22+Y12)/w` at every frequency.

use super::{ExtractError, mean};
use crate::twoport::{M2, M3, deembed_y3, pad_y2};
use serde::Serialize;

#[derive(Debug, Clone, Serialize)]
pub struct Pads {
    pub cpbe: f64,
    pub cpbc: f64,
    pub cpce: f64,
    /// Worst |extracted - placed| / placed over the three, in percent.
    pub extracted_err_pct: f64,
    /// The open structure de-embedded by the same function as every bench point
    /// (`twoport::deembed_y3` with the pad values just found): worst |Y_open - Y_pad| / |Y_open|
    /// (Frobenius norms of the 2x2 blocks) over the grid, in percent. Zero for a right
    /// de-embedding whatever the device behind the pads, 200% when the pads are added instead of
    /// subtracted (set by `open_residual`). The project's own invariant (figure
    /// deembed_open_residual_pct, row deembed_open), not row pad_open.
    pub deembed_open_residual_pct: Option<f64>,
    /// The de-embedded cold device's own collector-emitter capacitance with bn open,
    /// Im(Y22 + Y12)/w at the lowest fit frequency, against the placed Cpce, in percent (set by
    /// `device_cce`). A printed figure with no bound: the device's T network seen with bn open has
    /// a C-E admittance of its own (the star of Cbe, Cbc and the base resistance has a delta with a
    /// C-E branch), which grows with the junction capacitances and so with Nx.
    pub device_cce_pct: Option<f64>,
    /// Row pad_open: the extracted pads against the placed ones (the same as extracted_err_pct).
    pub worst_err_pct: f64,
}

pub fn extract(freqs: &[f64], y: &[M2], placed: [f64; 3]) -> Result<Pads, ExtractError> {
    if freqs.len() != y.len() || freqs.len() < crate::fit::MIN_POINTS {
        return Err(ExtractError::Step {
            step: "pads",
            msg: format!("{} frequencies and {} matrices; at least {} needed", freqs.len(), y.len(), crate::fit::MIN_POINTS),
        });
    }
    let mut be = Vec::new();
    let mut bc = Vec::new();
    let mut ce = Vec::new();
    for (f, m) in freqs.iter().zip(y) {
        let w = 2.0 * std::f64::consts::PI * f;
        be.push((m[(0, 0)] + m[(0, 1)]).im / w);
        bc.push(-m[(0, 1)].im / w);
        ce.push((m[(1, 1)] + m[(0, 1)]).im / w);
    }
    let (cpbe, cpbc, cpce) = (mean(&be), mean(&bc), mean(&ce));
    let mut worst: f64 = 0.0;
    for (got, want) in [cpbe, cpbc, cpce].iter().zip(placed.iter()) {
        if !(want.is_finite() && *want > 0.0 && got.is_finite()) {
            return Err(ExtractError::Step { step: "pads", msg: format!("pad value {got} against placed {want}") });
        }
        worst = worst.max(100.0 * (got - want).abs() / want);
    }
    Ok(Pads {
        cpbe,
        cpbc,
        cpce,
        extracted_err_pct: worst,
        deembed_open_residual_pct: None,
        device_cce_pct: None,
        worst_err_pct: worst,
    })
}

/// Sets the de-embedding figure: the open structure (pads alone, its measured two-port Y per
/// frequency) de-embedded by `twoport::deembed_y3`, the function every bench point goes through,
/// with the pad values found. Fails on mismatched lengths, an empty grid, or a zero open.
pub fn open_residual(p: &mut Pads, freqs: &[f64], y_open: &[M2]) -> Result<(), ExtractError> {
    if freqs.is_empty() || freqs.len() != y_open.len() {
        return Err(ExtractError::Step {
            step: "pads",
            msg: format!("de-embedding figure: {} frequencies and {} open matrices", freqs.len(), y_open.len()),
        });
    }
    let mut worst: f64 = 0.0;
    for (f, y) in freqs.iter().zip(y_open) {
        let w = 2.0 * std::f64::consts::PI * f;
        let mut y3 = M3::zeros();
        for r in 0..2 {
            for c in 0..2 {
                y3[(r, c)] = y[(r, c)];
            }
        }
        let d = deembed_y3(&y3, &pad_y2(p.cpbe, p.cpbc, p.cpce, w));
        let left = (0..2).flat_map(|r| (0..2).map(move |c| (r, c))).map(|rc| d[rc].norm_sqr()).sum::<f64>().sqrt();
        let open = y.iter().map(|v| v.norm_sqr()).sum::<f64>().sqrt();
        if !(open > 0.0 && open.is_finite() && left.is_finite()) {
            return Err(ExtractError::Step { step: "pads", msg: format!("de-embedding figure: open structure admittance {open} S at {f:e} Hz") });
        }
        worst = worst.max(100.0 * left / open);
    }
    p.deembed_open_residual_pct = Some(worst);
    Ok(())
}

/// Sets the device's own collector-emitter capacitance with bn open from the zero-bias cold
/// point's bn-open Y (pads removed), against the placed Cpce (a printed figure).
pub fn device_cce(p: &mut Pads, f: f64, yo: &M2, placed_cpce: f64) {
    let w = 2.0 * std::f64::consts::PI * f;
    let c_ce = (yo[(1, 1)] + yo[(0, 1)]).im / w;
    p.device_cce_pct = Some(100.0 * c_ce.abs() / placed_cpce);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::twoport::{C64, pad_y2};

    #[test]
    fn exact_pads_come_back_and_a_wrong_one_is_measured() {
        let f: Vec<f64> = (0..6).map(|k| 1e10 * 1.5f64.powi(k)).collect();
        let y: Vec<M2> = f.iter().map(|f| pad_y2(8e-15, 3e-15, 6e-15, 2.0 * std::f64::consts::PI * f)).collect();
        let p = extract(&f, &y, [8e-15, 3e-15, 6e-15]).unwrap();
        assert!(p.worst_err_pct < 1e-9, "{}", p.worst_err_pct);
        // Cpbc placed 1% off: the worst error reads 1% (just past the row's 0.01% by a factor of 100).
        let p = extract(&f, &y, [8e-15, 3.03e-15, 6e-15]).unwrap();
        assert!((p.worst_err_pct - 100.0 * 0.03 / 3.03).abs() < 1e-6, "{}", p.worst_err_pct);
    }

    #[test]
    fn just_past_the_bound_reads_past_it() {
        let f: Vec<f64> = (0..6).map(|k| 1e10 * 1.5f64.powi(k)).collect();
        let y: Vec<M2> = f.iter().map(|f| pad_y2(8e-15, 3e-15, 6e-15, 2.0 * std::f64::consts::PI * f)).collect();
        // Cpce placed 0.0101% away from the simulated one.
        let p = extract(&f, &y, [8e-15, 3e-15, 6e-15 / (1.0 + 1.01e-4)]).unwrap();
        assert!(p.worst_err_pct > 0.01 && p.worst_err_pct < 0.0102, "{}", p.worst_err_pct);
    }

    fn pads() -> Pads {
        Pads {
            cpbe: 8e-15,
            cpbc: 3e-15,
            cpce: 6e-15,
            extracted_err_pct: 0.0,
            deembed_open_residual_pct: None,
            device_cce_pct: None,
            worst_err_pct: 0.0,
        }
    }

    fn open(f: &[f64], cpbe: f64, cpbc: f64, cpce: f64) -> Vec<M2> {
        f.iter().map(|f| pad_y2(cpbe, cpbc, cpce, 2.0 * std::f64::consts::PI * f)).collect()
    }

    #[test]
    fn the_open_structure_deembeds_to_nothing_and_a_wrong_sign_reads_200_percent() {
        let f: Vec<f64> = (0..6).map(|k| 1e10 * 1.5f64.powi(k)).collect();
        let mut p = pads();
        open_residual(&mut p, &f, &open(&f, 8e-15, 3e-15, 6e-15)).unwrap();
        assert!(p.deembed_open_residual_pct.unwrap() < 1e-12, "{:?}", p.deembed_open_residual_pct);
        // Pads added instead of subtracted (the fault; here by pad values of the other sign): the
        // open de-embeds to 2 Y_open, 200% of it.
        let mut q = pads();
        q.cpbe = -8e-15;
        q.cpbc = -3e-15;
        q.cpce = -6e-15;
        open_residual(&mut q, &f, &open(&f, 8e-15, 3e-15, 6e-15)).unwrap();
        assert!((q.deembed_open_residual_pct.unwrap() - 200.0).abs() < 1e-9, "{:?}", q.deembed_open_residual_pct);
    }

    #[test]
    fn the_open_residual_takes_the_worst_frequency_in_both_orders_and_reads_a_factor_two() {
        // One frequency whose open holds 2 Cpbc (the pads found hold 1): |Y - Ypad|/|Y| there.
        let f = vec![1e10, 2e10, 4e10];
        let mut y = open(&f, 8e-15, 3e-15, 6e-15);
        let w = 2.0 * std::f64::consts::PI * 2e10;
        y[1] = pad_y2(8e-15, 6e-15, 6e-15, w);
        let want = 100.0 * (pad_y2(0.0, 3e-15, 0.0, w).iter().map(|v| v.norm_sqr()).sum::<f64>().sqrt())
            / y[1].iter().map(|v| v.norm_sqr()).sum::<f64>().sqrt();
        let mut p = pads();
        open_residual(&mut p, &f, &y).unwrap();
        assert!((p.deembed_open_residual_pct.unwrap() - want).abs() < 1e-9 * want);
        let (mut fr, mut yr) = (f.clone(), y.clone());
        fr.reverse();
        yr.reverse();
        let mut p = pads();
        open_residual(&mut p, &fr, &yr).unwrap();
        assert!((p.deembed_open_residual_pct.unwrap() - want).abs() < 1e-9 * want);
        // Just past the row's 0.01%: Cpce in the open 2.5e-4 above the one found leaves
        // w 1.5e-18 F in Y22 against |Y_open| = w sqrt(11^2 + 3^2 + 3^2 + 9^2) fF: 0.0101%.
        let y = open(&f, 8e-15, 3e-15, 6e-15 * (1.0 + 2.5e-4));
        let mut p = pads();
        open_residual(&mut p, &f, &y).unwrap();
        let r = p.deembed_open_residual_pct.unwrap();
        assert!(r > 0.01 && r < 0.0102, "{r}");
    }

    #[test]
    fn the_open_residual_refuses_missing_or_garbled_input() {
        let f = vec![1e10, 2e10];
        let mut p = pads();
        assert!(open_residual(&mut p, &f, &open(&f[..1], 8e-15, 3e-15, 6e-15)).is_err());
        assert!(open_residual(&mut p, &[], &[]).is_err());
        assert!(open_residual(&mut p, &f, &[M2::zeros(), M2::zeros()]).is_err());
        let mut bad = open(&f, 8e-15, 3e-15, 6e-15);
        bad[0][(0, 0)] = C64::new(f64::NAN, 0.0);
        assert!(open_residual(&mut p, &f, &bad).is_err());
        assert!(p.deembed_open_residual_pct.is_none());
    }

    #[test]
    fn the_device_cce_reads_what_is_left_of_cpce() {
        let mut p = pads();
        let f = 1e10;
        let w = 2.0 * std::f64::consts::PI * f;
        device_cce(&mut p, f, &pad_y2(2.0 * 8e-15, 2.0 * 3e-15, 2.0 * 6e-15, w), 6e-15);
        assert!((p.device_cce_pct.unwrap() - 200.0).abs() < 1e-9);
        device_cce(&mut p, f, &pad_y2(0.0, 0.0, 6e-19, w), 6e-15);
        assert!((p.device_cce_pct.unwrap() - 0.01).abs() < 1e-9);
    }

    #[test]
    fn too_few_points_fail() {
        let f = vec![1e10, 2e10];
        let y: Vec<M2> = f.iter().map(|f| pad_y2(8e-15, 3e-15, 6e-15, 2.0 * std::f64::consts::PI * f)).collect();
        assert!(extract(&f, &y, [8e-15, 3e-15, 6e-15]).is_err());
    }

    /// The de-embedding stop of `extract_all` (bound DEEMBED_OPEN_MAX_PCT, 0.01 %), driven by an
    /// open structure whose Cpce reads c(1 + d) at one frequency and c(1 - d) at another: the mean
    /// the pads step takes is c, and the open de-embeds to w c d in Y22 at both. Against
    /// |Y_open| = w sqrt((Cpbe + Cpbc)^2 + 2 Cpbc^2 + (c (1 -+ d) + Cpbc)^2) the residual is
    /// worst at c(1 - d): r(d) = 100 c d / sqrt(...), w out. d is set for 0.0099 % and 0.0101 %
    /// (the bound -+ 1 %) with the d = 0 norm, and r(d) itself is checked on its side of the bound.
    #[test]
    fn the_chain_goes_past_a_deembedding_residual_just_under_its_bound_and_stops_just_over_it() {
        use super::super::{DEEMBED_OPEN_MAX_PCT, ExtractError, extract_all, testdata};
        let el = testdata::elements();
        let (a, b, c) = (el.cpbe, el.cpbc, el.cpce);
        let mut zero = testdata::point(&el, 6.3e-4);
        zero.cold_reverse = Some(0.0);
        let f = zero.freqs.clone();
        let norm = |cc: f64| ((a + b).powi(2) + 2.0 * b * b + (cc + b).powi(2)).sqrt();
        let run = |target_pct: f64| {
            let d = target_pct / 100.0 * norm(c) / c;
            let r = 100.0 * c * d / norm(c * (1.0 - d));
            let mut y = open(&f, a, b, c);
            y[3] = pad_y2(a, b, c * (1.0 + d), 2.0 * std::f64::consts::PI * f[3]);
            y[11] = pad_y2(a, b, c * (1.0 - d), 2.0 * std::f64::consts::PI * f[11]);
            (r, extract_all((&f, &y), [a, b, c], std::slice::from_ref(&zero), &[], 0.4, 0.5, 27.0))
        };
        let (r, res) = run(0.0099);
        assert!(r > 0.0098 && r < DEEMBED_OPEN_MAX_PCT, "{r}");
        match res {
            Err(ExtractError::Step { step: "hot", msg }) => assert_eq!(msg, "no hot points"),
            other => panic!("residual {r} %: {other:?}"),
        }
        let (r, res) = run(0.0101);
        assert!(r > DEEMBED_OPEN_MAX_PCT && r < 0.0102, "{r}");
        match res {
            Err(ExtractError::Stopped { step: "pads", msg, figures }) => {
                assert!(msg.contains("keeps 0.0101% of its admittance (bound 0.01%)"), "{msg}");
                let got = figures.iter().find(|(n, _)| n == "deembed_open_residual_pct").and_then(|(_, v)| *v).unwrap();
                assert!((got - r).abs() < 1e-9 * r, "{got} against {r}");
            }
            other => panic!("residual {r} %: {other:?}"),
        }
    }
}
