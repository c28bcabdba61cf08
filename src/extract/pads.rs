//! Step 1, pads (the paper's Section III, first method: an open test structure).
//!
//! The open deck holds the placed pads alone, so its two-port admittance is exactly
//! `[[jw(Cpbe+Cpbc), -jwCpbc], [-jwCpbc, jw(Cpce+Cpbc)]]` and
//! `Cpbe = Im(Y11+Y12)/w`, `Cpbc = -Im(Y12)/w`, `Cpce = Im(Y22+Y12)/w` at every frequency.

use super::{ExtractError, mean};
use crate::twoport::M2;
use serde::Serialize;

#[derive(Debug, Clone, Serialize)]
pub struct Pads {
    pub cpbe: f64,
    pub cpbc: f64,
    pub cpce: f64,
    /// Worst |extracted - placed| / placed over the three, in percent.
    pub extracted_err_pct: f64,
    /// What the de-embedded cold device keeps of the pads: its collector-emitter capacitance with
    /// bn open, Im(Y22 + Y12)/w at the lowest fit frequency, against the placed Cpce, in percent.
    /// The device has no collector-emitter element (the substrate branch floats with bn open),
    /// so this is near zero when the pads are removed and 200% when they are added (set by
    /// `residual`). The project's own invariant (figure deembed_residual_pct), not row pad_open.
    pub deembedded_residual_pct: Option<f64>,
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
    Ok(Pads { cpbe, cpbc, cpce, extracted_err_pct: worst, deembedded_residual_pct: None, worst_err_pct: worst })
}

/// Sets the de-embedding residual from the zero-bias cold point's bn-open Y (pads removed).
pub fn residual(p: &mut Pads, f: f64, yo: &M2, placed_cpce: f64) {
    let w = 2.0 * std::f64::consts::PI * f;
    let c_ce = (yo[(1, 1)] + yo[(0, 1)]).im / w;
    let r = 100.0 * c_ce.abs() / placed_cpce;
    p.deembedded_residual_pct = Some(r);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::twoport::pad_y2;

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

    #[test]
    fn deembedding_residual_reads_what_is_left_of_cpce() {
        let mut p = Pads { cpbe: 8e-15, cpbc: 3e-15, cpce: 6e-15, extracted_err_pct: 0.0, deembedded_residual_pct: None, worst_err_pct: 0.0 };
        let f = 1e10;
        let w = 2.0 * std::f64::consts::PI * f;
        // The pads added instead of subtracted leave 2 Cpce between collector and emitter.
        let y = pad_y2(2.0 * 8e-15, 2.0 * 3e-15, 2.0 * 6e-15, w);
        residual(&mut p, f, &y, 6e-15);
        assert!((p.deembedded_residual_pct.unwrap() - 200.0).abs() < 1e-9);
        // Nothing left: 0; one part in 1e4 of Cpce left: 0.01%.
        residual(&mut p, f, &pad_y2(1e-15, 1e-15, 0.0, w), 6e-15);
        assert!(p.deembedded_residual_pct.unwrap() < 1e-9);
        residual(&mut p, f, &pad_y2(0.0, 0.0, 6e-19, w), 6e-15);
        assert!((p.deembedded_residual_pct.unwrap() - 0.01).abs() < 1e-9);
    }

    #[test]
    fn too_few_points_fail() {
        let f = vec![1e10, 2e10];
        let y: Vec<M2> = f.iter().map(|f| pad_y2(8e-15, 3e-15, 6e-15, 2.0 * std::f64::consts::PI * f)).collect();
        assert!(extract(&f, &y, [8e-15, 3e-15, 6e-15]).is_err());
    }
}
