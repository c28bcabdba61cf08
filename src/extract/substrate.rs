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
/// remainder that moves the line's intercept up by 0.27 Ohm for Rsub = 400 Ohm over a window
/// from w Rsub Csub = 4 to 12.4 (0.11 Ohm from 5), about 1% of the intercept. That remainder is
/// one of two parts of the line's error, of opposite sign: the rest of the network seen from
/// port 3 departs from its low-frequency share as w^2 and pulls the intercept down. On the
/// known-answer set (Rsub Csub 8.1 ps, window from 100 GHz) the remainder gives +0.51 %, the
/// rest -0.61 %, and the line errs by -0.098 % (docs/method.md, section 3.1).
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

/// The substrate window: the frequencies where Re(zsub) >= DOMINANCE |Re(zcp)|. Refused when
/// fewer than MIN_POINTS frequencies hold the rule, naming their count, the rule and the largest
/// share Re(zsub)/|Re(zcp)| left outside (the frequency nearest to entering the window); refused
/// too for lists of unequal lengths and a value that is not finite.
pub fn window(label: &str, freqs: &[f64], re_zsub: &[f64], re_zcp: &[f64]) -> Result<Vec<usize>, ExtractError> {
    if freqs.len() != re_zsub.len() || freqs.len() != re_zcp.len() {
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!("{label}: {} frequencies, {} values of Re(zsub), {} of Re(zcp)", freqs.len(), re_zsub.len(), re_zcp.len()),
        });
    }
    for (k, f) in freqs.iter().enumerate() {
        if !(re_zsub[k].is_finite() && re_zcp[k].is_finite()) {
            return Err(ExtractError::Step {
                step: STEP,
                msg: format!("{label}: Re(zsub) = {} Ohm, Re(zcp) = {} Ohm at {f:.4e} Hz: not finite", re_zsub[k], re_zcp[k]),
            });
        }
    }
    let win: Vec<usize> = (0..freqs.len()).filter(|&k| re_zsub[k] >= DOMINANCE * re_zcp[k].abs()).collect();
    if win.len() < crate::fit::MIN_POINTS {
        let next = (0..freqs.len())
            .filter(|k| !win.contains(k))
            .map(|k| (re_zsub[k] / re_zcp[k].abs(), freqs[k]))
            .max_by(|a, b| a.0.total_cmp(&b.0));
        let next = match next {
            Some((share, f)) => format!("the largest share outside it is Re(zsub)/|Re(zcp)| = {share:.4} at {f:.4e} Hz"),
            None => "no frequency is outside it".to_string(),
        };
        return Err(ExtractError::Step {
            step: STEP,
            msg: format!(
                "{label}: {} frequencies have Re(zsub) >= {DOMINANCE} |Re(zcp)|, at least {} needed; {next}",
                win.len(),
                crate::fit::MIN_POINTS
            ),
        });
    }
    Ok(win)
}

/// The branch at one hot point; `port3_f_lo` is the lowest frequency of the cold port-3 window
/// (`Cold::port3_f_lo`), where w Rsub Csub must be at least MIN_W_TAU.
pub fn extract(p: &Point, el: &Elements, port3_f_lo: f64) -> Result<Substrate, ExtractError> {
    // Window: the frequencies where the branch's real part is at least DOMINANCE times that of
    // the rest of the network seen from CP, so that an error in zcp stays small against it.
    let mut zs = Vec::new();
    let mut re_zcp = Vec::new();
    for (f, y3) in p.freqs.iter().zip(&p.y3) {
        let zcp = crate::network::z_cp(el, *f).map_err(|e| ExtractError::Network { step: STEP, msg: e.to_string() })?;
        zs.push((omega(*f), C64::from(1.0) / y3[(2, 2)] - zcp));
        re_zcp.push(zcp.re);
    }
    let re_zsub: Vec<f64> = zs.iter().map(|(_, z)| z.re).collect();
    let win = window(&p.label, &p.freqs, &re_zsub, &re_zcp)?;
    let x: Vec<f64> = win.iter().map(|&k| zs[k].0 * zs[k].0).collect();
    let inv_re: Vec<f64> = win.iter().map(|&k| 1.0 / re_zsub[k]).collect();
    let fw: Vec<f64> = win.iter().map(|&k| p.freqs[k]).collect();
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
    let in_win: Vec<bool> = (0..p.freqs.len()).map(|k| win.contains(&k)).collect();
    let win = format!("{:.4e} Hz to {:.4e} Hz", fw[0], fw[fw.len() - 1]);
    Ok(Substrate {
        ccs,
        rsub,
        csub,
        fits: vec![NamedFit::new("1/Re(zsub) against w^2", "w^2 (rad^2/s^2)", "1/Re(zsub) (S)", win, &l, "values").with_data(
            STEP,
            &zs.iter().map(|(w, _)| w * w).collect::<Vec<_>>(),
            &re_zsub.iter().map(|r| 1.0 / r).collect::<Vec<_>>(),
            &in_win,
        )?],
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
        // The message names the figure: Rsub Csub comes back exact here (1e-9, the peel test),
        // so w Rsub Csub reads 4 x 0.999 = 3.996 to its three decimals.
        assert!(e.contains("w Rsub Csub = 3.996 at the start"), "{e}");
    }

    /// Re(zsub) of six frequencies against |Re(zcp)| = 20 Ohm: the rule's line is 10 Ohm.
    fn shares(fifth: f64) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let f: Vec<f64> = (1..=6).map(|k| 1e10 * k as f64).collect();
        (f, vec![100.0, 60.0, 30.0, 15.0, fifth, 5.0], vec![20.0; 6])
    }

    #[test]
    fn the_substrate_window_takes_a_share_just_at_dominance_and_refuses_one_just_under() {
        // Fifth frequency at a share of 0.5005, 0.5 and 0.4995 (DOMINANCE 0.5 +- 0.1%).
        let (f, zs, zc) = shares(DOMINANCE * 20.0 * 1.001);
        assert_eq!(window("t", &f, &zs, &zc).unwrap(), vec![0, 1, 2, 3, 4]);
        let (f, zs, zc) = shares(DOMINANCE * 20.0);
        assert_eq!(window("t", &f, &zs, &zc).unwrap(), vec![0, 1, 2, 3, 4]);
        // The rule reads |Re(zcp)|: a rest with a negative real part gives the same window.
        let neg: Vec<f64> = zc.iter().map(|v| -v).collect();
        assert_eq!(window("t", &f, &zs, &neg).unwrap(), vec![0, 1, 2, 3, 4]);
        // Just under: four frequencies, refused by name with the count, the rule and the share.
        let (f, zs, zc) = shares(DOMINANCE * 20.0 * 0.999);
        let e = window("t", &f, &zs, &zc).unwrap_err().to_string();
        assert!(e.contains("t: 4 frequencies have Re(zsub) >= 0.5 |Re(zcp)|, at least 5 needed"), "{e}");
        assert!(e.contains("Re(zsub)/|Re(zcp)| = 0.4995 at 5.0000e10 Hz"), "{e}");
        // The largest share outside is named whatever the order of the frequencies.
        let (mut f, mut zs, zc) = (f, zs, zc);
        f.reverse();
        zs.reverse();
        let e2 = window("t", &f, &zs, &zc).unwrap_err().to_string();
        assert_eq!(e2, e);
    }

    #[test]
    fn the_substrate_window_refuses_garbled_input() {
        let (f, mut zs, zc) = shares(12.0);
        assert!(window("t", &f[..5], &zs, &zc).unwrap_err().to_string().contains("5 frequencies, 6 values of Re(zsub), 6 of Re(zcp)"));
        assert!(window("t", &f, &zs, &zc[..5]).is_err());
        zs[5] = f64::NAN;
        let e = window("t", &f, &zs, &zc).unwrap_err().to_string();
        assert!(e.contains("at 6.0000e10 Hz: not finite"), "{e}");
        let (f, zs, mut zc) = shares(12.0);
        zc[0] = f64::INFINITY;
        assert!(window("t", &f, &zs, &zc).is_err());
        // No frequency at all: refused, with nothing outside to name.
        let e = window("t", &[], &[], &[]).unwrap_err().to_string();
        assert!(e.contains("0 frequencies have") && e.contains("no frequency is outside it"), "{e}");
    }
}
