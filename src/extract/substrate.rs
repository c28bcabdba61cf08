//! The collector-substrate branch, per bias, from port 3 (beyond the paper; the kit's topology:
//! Ccs from CP to S1, then Rsub parallel Csub from S1 to the substrate pin).
//!
//! With base and collector on the emitter, port 3 sees the branch in series with the rest of the
//! network seen from CP: 1/Y33 = zsub + zcp, exactly. zcp comes from the exact nodal model of the
//! elements already found at this bias (substrate branch left out), so
//! zsub = 1/(jw Ccs) + Rsub/(1 + jw Rsub Csub), and
//! 1/Re(zsub) = 1/Rsub + w^2 Rsub Csub^2 (a line against w^2), then
//! 1/Ccs = -w Im(zsub) - w^2 Rsub^2 Csub / (1 + (w Rsub Csub)^2).

use super::{ExtractError, NamedFit, Point, fit, mean, omega};
use crate::elements::Elements;
use crate::twoport::C64;
use serde::Serialize;

const STEP: &str = "substrate";
/// The cold Re(Z33 - Z23) line assumes w Rsub Csub at least this over its window: there the
/// branch's real part Rsub/(1 + (w Rsub Csub)^2) differs from its 1/w^2 asymptote by a 1/w^4
/// term that moves the line's intercept by 0.27 Ohm for Rsub = 400 Ohm over a window from
/// w Rsub Csub = 4 to 12.4 (0.11 Ohm from 5), about 1% of the intercept (docs/method.md).
pub const MIN_W_TAU: f64 = 4.0;
/// The cold step chooses its port-3 window by w Rsub Csub >= MIN_W_TAU (1 + TAU_MARGIN) with
/// Rsub Csub estimated from the cold port 3; this step checks MIN_W_TAU at that window's start
/// with its own Rsub Csub at every hot point. The margin covers the estimate against the hot
/// values (docs/method.md, section 3.1).
pub const TAU_MARGIN: f64 = 0.1;
/// The substrate window's rule: Re(zsub) at least this share of |Re(zcp)| (the branch's real part
/// falls as 1/w^2 above its corner; past this share an error in zcp weighs on it too much).
pub const DOMINANCE: f64 = 0.5;

#[derive(Debug, Clone, Serialize)]
pub struct Substrate {
    pub ccs: f64,
    pub rsub: f64,
    pub csub: f64,
    pub fits: Vec<NamedFit>,
}

/// The branch at one hot point; `port3_f_lo` is the lowest frequency of the cold port-3 window
/// (`Cold::port3_f_lo`), where w Rsub Csub must be at least MIN_W_TAU.
pub fn extract(p: &Point, el: &Elements, port3_f_lo: f64) -> Result<Substrate, ExtractError> {
    // Window: the frequencies where the branch's real part is at least DOMINANCE times that of
    // the rest of the network seen from CP, so that an error in zcp stays small against it.
    let mut x = Vec::new();
    let mut inv_re = Vec::new();
    let mut zs = Vec::new();
    let mut fw = Vec::new();
    for (f, y3) in p.freqs.iter().zip(&p.y3) {
        let w = omega(*f);
        let zcp = crate::network::z_cp(el, *f).map_err(|e| ExtractError::Network { step: STEP, msg: e.to_string() })?;
        let zsub = C64::from(1.0) / y3[(2, 2)] - zcp;
        zs.push((w, zsub));
        if zsub.re >= DOMINANCE * zcp.re.abs() {
            x.push(w * w);
            inv_re.push(1.0 / zsub.re);
            fw.push(*f);
        }
    }
    let l = fit(STEP, &format!("{}: 1/Re(zsub) against w^2", p.label), &x, &inv_re)?;
    if !(l.intercept > 0.0 && l.slope > 0.0) {
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!("{}: 1/Re(zsub) line has intercept {} and slope {}; both must be above 0", p.label, l.intercept, l.slope),
        });
    }
    let rsub = 1.0 / l.intercept;
    let csub = (l.slope / rsub).sqrt();
    let inv_ccs: Vec<f64> = zs
        .iter()
        .map(|(w, z)| {
            let wt = w * rsub * csub;
            -w * z.im - w * w * rsub * rsub * csub / (1.0 + wt * wt)
        })
        .collect();
    let ccs = 1.0 / mean(&inv_ccs);
    if !(ccs > 0.0 && ccs.is_finite()) {
        return Err(ExtractError::Step { step: STEP, msg: format!("{}: Ccs = {ccs} F is not above 0", p.label) });
    }
    let wt_min = omega(port3_f_lo) * rsub * csub;
    if wt_min < MIN_W_TAU {
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!("{}: w Rsub Csub = {wt_min:.3} at the start of the cold port-3 window, below {MIN_W_TAU}: the cold port-3 line does not hold", p.label),
        });
    }
    let win = format!("{:.4e} Hz to {:.4e} Hz", fw[0], fw[fw.len() - 1]);
    Ok(Substrate {
        ccs,
        rsub,
        csub,
        fits: vec![NamedFit::new("1/Re(zsub) against w^2", "w^2 (rad^2/s^2)", "1/Re(zsub) (S)", win, &l, "values")],
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::extract::{hot, testdata};

    #[test]
    fn w_rsub_csub_is_checked_at_the_start_of_the_cold_port3_window() {
        let el = testdata::elements();
        let mut p = testdata::point(&el, 6.3e-4);
        for (f, y) in p.freqs.iter().zip(p.y3.iter_mut()) {
            *y = crate::twoport::deembed_y3(y, &crate::twoport::pad_y2(el.cpbe, el.cpbc, el.cpce, omega(*f)));
        }
        let h = hot::hot_point(&p, &testdata::outer(&el), [el.cpbe, el.cpbc, el.cpce]).unwrap();
        // The window's start where w Rsub Csub is just above and just below MIN_W_TAU.
        let f_at = |wt: f64| wt / (2.0 * std::f64::consts::PI * el.rsub * el.csub);
        assert!(extract(&p, &h.elements, f_at(MIN_W_TAU * 1.001)).is_ok());
        let e = extract(&p, &h.elements, f_at(MIN_W_TAU * 0.999)).unwrap_err().to_string();
        assert!(e.contains("at the start of the cold port-3 window, below 4"), "{e}");
    }
}
