//! The follower's measurements (src/measure.rs): each rule on waveforms whose answer is exact, a
//! case just past each limit, unequal values in both orders where a first, least or greatest is
//! taken, missing and garbled input; the committed wrdata samples of tests/cases/measure/; and the
//! two second figures with ngspice (decks/rc_ladder.sp.tpl through the project's runner): the 50 %
//! delay of a 10-section RC ladder against the ladder's exact closed form, and the -3 dB frequency
//! of one RC section against 1/(2 pi R C).
//!
//! Waveforms of the exact tests hold dyadic numbers (t in units of 1, steps of 1/8 and the like),
//! so that every interpolation is exact in binary and the answers are held to the last bit.

use nalgebra::{DMatrix, SymmetricEigen};
use num_complex::Complex64;
use radiohbt_extract::measure::{
    Delay, MeasureError, bandwidth_3db, bw_err_pct, delay_50, delay_bound_ps, delay_margin_ps, greatest, least,
    linear_enough, read_ac_ratio, read_tran,
};
use radiohbt_extract::ngspice::{self, Expected};
use radiohbt_extract::wrdata::WrError;
use radiohbt_extract::{deck, listed};
use std::collections::BTreeMap;
use std::f64::consts::{LN_10, PI};
use std::path::{Path, PathBuf};

const EPS: f64 = f64::EPSILON;

fn t17() -> Vec<f64> {
    (0..17).map(|k| k as f64).collect()
}

/// 0 up to t = 4, 1/4 at 5, 3/4 at 6, 1 from 7: its 50 % is at 5.5.
fn vin_rise() -> Vec<f64> {
    let mut v = vec![0.0; 17];
    v[5] = 0.25;
    v[6] = 0.75;
    for x in &mut v[7..] {
        *x = 1.0;
    }
    v
}

/// A step of 1/2 that stands at 1/8 at `at` and 3/8 at `at + 1`: its 50 % is at `at + 0.5`.
fn vout_rise(at: usize) -> Vec<f64> {
    let mut v = vec![0.0; 17];
    v[at] = 0.125;
    v[at + 1] = 0.375;
    for x in &mut v[at + 2..] {
        *x = 0.5;
    }
    v
}

#[test]
fn delay_output_after_and_before_the_input() {
    let t = t17();
    // After: the output's 50 % at 9.5, the input's at 5.5.
    let d = delay_50(&t, &vin_rise(), &vout_rise(9), 16.0).unwrap();
    assert_eq!(d, Delay { tin50: 5.5, tout50: 9.5, delay: 4.0, vin_step: 1.0, vout_step: 0.5 });
    // Before: the output's 50 % at 2.5, ahead of the input.
    let d = delay_50(&t, &vin_rise(), &vout_rise(2), 16.0).unwrap();
    assert_eq!(d, Delay { tin50: 5.5, tout50: 2.5, delay: -3.0, vin_step: 1.0, vout_step: 0.5 });
    // The roles exchanged: the delay changes sign and nothing else moves.
    let d = delay_50(&t, &vout_rise(9), &vin_rise(), 16.0).unwrap();
    assert_eq!((d.tin50, d.tout50, d.delay), (9.5, 5.5, -4.0));
}

#[test]
fn delay_of_a_falling_step_on_a_dc_level() {
    let t = t17();
    let vin: Vec<f64> = vin_rise().iter().map(|v| 1.5 - v).collect();
    let vout: Vec<f64> = vout_rise(9).iter().map(|v| 0.75 - v).collect();
    let d = delay_50(&t, &vin, &vout, 16.0).unwrap();
    assert_eq!(d, Delay { tin50: 5.5, tout50: 9.5, delay: 4.0, vin_step: -1.0, vout_step: -0.5 });
    // A rising output against a falling input: each is measured in its own direction.
    let d = delay_50(&t, &vin, &vout_rise(9), 16.0).unwrap();
    assert_eq!((d.delay, d.vin_step, d.vout_step), (4.0, -1.0, 0.5));
}

#[test]
fn delay_takes_the_first_crossing_in_the_step_direction() {
    let t = t17();
    // The output first moves the wrong way (to -1/2 at 3), then rises through 50 % at 9.5,
    // overshoots, falls back below 50 % at 12 and settles at 1/2: the crossing at 9.5 counts.
    let mut v = vout_rise(9);
    v[3] = -0.5;
    v[11] = 0.75;
    v[12] = 0.125;
    let d = delay_50(&t, &vin_rise(), &v, 16.0).unwrap();
    assert_eq!((d.tout50, d.delay), (9.5, 4.0));
    // The same on a falling step: the first crossing downwards, not the recrossing.
    let vf: Vec<f64> = v.iter().map(|x| -x).collect();
    let d = delay_50(&t, &vin_rise(), &vf, 16.0).unwrap();
    assert_eq!((d.tout50, d.vout_step), (9.5, -0.5));
    // A sample exactly at 50 % is the crossing.
    let mut v = vout_rise(9);
    v[10] = 0.25;
    assert_eq!(delay_50(&t, &vin_rise(), &v, 16.0).unwrap().tout50, 10.0);
}

#[test]
fn delay_never_reaching_fifty_percent_fails_by_name() {
    let t = t17();
    // The output stands at x at t = 12 and at 1 from t = 13; t_settle = 12.5 reads (x + 1)/2, so
    // 50 % is (x + 1)/4 and the sample at 12 reaches it when x >= 1/3.
    let out = |x: f64| {
        let mut v = vec![0.0; 17];
        v[12] = x;
        for y in &mut v[13..] {
            *y = 1.0;
        }
        v
    };
    // Just inside: x = 11/32 reaches 43/128 at the sample t = 12.
    let d = delay_50(&t, &vin_rise(), &out(0.34375), 12.5).unwrap();
    assert!(d.tout50 > 11.0 && d.tout50 < 12.0, "{d:?}");
    // Just past: x = 21/64 stays below 85/256 at every sample before t_settle.
    for x in [0.328125, 0.0] {
        let e = delay_50(&t, &vin_rise(), &out(x), 12.5).unwrap_err();
        assert!(matches!(e, MeasureError::Never50 { which: "output", .. }), "{e}");
        assert!(e.to_string().contains("output: never reaches 50 %"), "{e}");
        assert!(e.to_string().contains(&format!("at 1.2e1 s, stands at {:.6} of the step", x / ((x + 1.0) / 2.0))), "{e}");
    }
    // t_settle on a sample, the whole step inside the interval before it (0 at 11, 1 at 12):
    // no sample strictly before t_settle reaches 50 %.
    let e = delay_50(&t, &vin_rise(), &out(0.0).iter().enumerate().map(|(k, &v)| if k == 12 { 1.0 } else { v }).collect::<Vec<_>>(), 12.0)
        .unwrap_err();
    assert!(matches!(e, MeasureError::Never50 { which: "output", .. }), "{e}");
    // ... and with the sample at 11 at 1/2, it is reached there.
    let mut v = out(0.0);
    v[11] = 0.5;
    v[12] = 1.0;
    assert_eq!(delay_50(&t, &vin_rise(), &v, 12.0).unwrap().tout50, 11.0);
    // The input read as it starts to rise (t_settle = 4.5, inside its first rising interval,
    // every sample before it at 0) fails alike.
    let e = delay_50(&t, &vin_rise(), &vout_rise(2), 4.5).unwrap_err();
    assert!(matches!(e, MeasureError::Never50 { which: "input", .. }), "{e}");
}

#[test]
fn delay_of_a_step_of_zero_fails_by_name() {
    let t = t17();
    let flat = vec![0.7; 17];
    let e = delay_50(&t, &vin_rise(), &flat, 16.0).unwrap_err();
    assert!(matches!(e, MeasureError::ZeroStep { which: "output", .. }), "{e}");
    let e = delay_50(&t, &flat, &vout_rise(9), 16.0).unwrap_err();
    assert!(matches!(e, MeasureError::ZeroStep { which: "input", .. }), "{e}");
    // A step of one unit in the last place of its level: its 50 % value rounds onto an end.
    let up = |ulps: u64| {
        let mut v = flat.clone();
        for x in &mut v[10..] {
            *x = f64::from_bits(0.7f64.to_bits() + ulps);
        }
        v
    };
    let e = delay_50(&t, &vin_rise(), &up(1), 16.0).unwrap_err();
    assert!(matches!(e, MeasureError::StepUnresolved { which: "output", .. }), "{e}");
    // Just past it: two units hold a 50 % value between the ends, reached at t = 9.5.
    assert_eq!(delay_50(&t, &vin_rise(), &up(2), 16.0).unwrap().tout50, 9.5);
    // Falling alike.
    let down = |ulps: u64| {
        let mut v = flat.clone();
        for x in &mut v[10..] {
            *x = f64::from_bits(0.7f64.to_bits() - ulps);
        }
        v
    };
    assert!(matches!(delay_50(&t, &vin_rise(), &down(1), 16.0).unwrap_err(), MeasureError::StepUnresolved { .. }));
    assert_eq!(delay_50(&t, &vin_rise(), &down(2), 16.0).unwrap().tout50, 9.5);
}

#[test]
fn delay_refuses_garbled_input_by_name() {
    let t = t17();
    let (vi, vo) = (vin_rise(), vout_rise(9));
    let e = delay_50(&t, &vi[..16], &vo, 16.0).unwrap_err();
    assert!(matches!(e, MeasureError::Lengths { b: "vin", nb: 16, .. }), "{e}");
    let e = delay_50(&t, &vi, &vo[..16], 16.0).unwrap_err();
    assert!(matches!(e, MeasureError::Lengths { b: "vout", nb: 16, .. }), "{e}");
    let e = delay_50(&t[..1], &vi[..1], &vo[..1], 0.5).unwrap_err();
    assert!(matches!(e, MeasureError::TooFew { n: 1, .. }), "{e}");
    for (k, x) in [(4, 4.0), (4, 2.5)] {
        let mut tt = t.clone();
        tt[5] = x; // equal to, then below, the sample before
        let e = delay_50(&tt, &vi, &vo, 16.0).unwrap_err();
        assert!(matches!(e, MeasureError::NotRising { name: "t", k: 5, .. }), "{k}: {e}");
    }
    for (name, which) in [("t", 0), ("vin", 1), ("vout", 2)] {
        for bad in [f64::NAN, f64::INFINITY] {
            let mut w = [t.clone(), vi.clone(), vo.clone()];
            w[which][7] = bad;
            let e = delay_50(&w[0], &w[1], &w[2], 16.0).unwrap_err();
            assert!(matches!(e, MeasureError::NotFinite { k: 7, .. }), "{name}: {e}");
            assert!(e.to_string().contains(&format!("{name}[7]")), "{e}");
        }
    }
    // t_settle: just past each end, and NaN; the record's last time is inside.
    for ts in [0.0, 16.0 + 16.0 * EPS, f64::NAN, -1.0] {
        let e = delay_50(&t, &vi, &vo, ts).unwrap_err();
        assert!(matches!(e, MeasureError::SettleOutside { .. }), "{ts}: {e}");
    }
    assert!(delay_50(&t, &vi, &vo, 16.0).is_ok());
}

/// |H| of one pole at `fp`.
fn pole(f: f64, fp: f64) -> Complex64 {
    1.0 / Complex64::new(1.0, f / fp)
}

/// `n` frequencies a decade from `f0` to `f1`, both ends, as ngspice's `ac dec` sweeps them.
fn dec_grid(n: u32, f0: f64, f1: f64) -> Vec<f64> {
    let k = ((f1 / f0).log10() * n as f64).round() as i32;
    (0..=k).map(|i| f0 * 10f64.powf(i as f64 / n as f64)).collect()
}

/// The bound on the relative error of the -3 dB frequency that `bandwidth_3db` reads from one
/// pole at `fp` sampled at `f`, against the pole's own -3 dB frequency from |H(f_ref)|,
/// fp sqrt(1 + 2 (f_ref/fp)^2), given the frequency `f3` it read and the relative rounding
/// `round_rel` of each |H| sample. Derivation: in u = ln f the pole's gain in dB is
/// g(u) = -10 log10(1 + x), x = (f/fp)^2, with |g'| = (20/ln 10) x/(1+x) (rising in x) and
/// |g''| = (40/ln 10) x/(1+x)^2 (largest at x = 1). Linear interpolation of g over an interval of
/// width h errs by at most h^2/8 max|g''| on it: e_ref on f_ref's interval, e_c on the interval
/// that holds the crossing read. The level read is the true level within e_ref, the interpolant
/// meets it within e_c of g, so g at the u read lies within e_ref + e_c of the true level, and
/// the u read lies within (e_ref + e_c)/min|g'| of the true one, min|g'| taken from one interval
/// width below the crossing's interval up (checked to hold the true u). The rounding of the
/// samples adds (20/ln 10) round_rel in dB to each of the two. Returns exp(du) - 1.
fn single_pole_bound(f: &[f64], fp: f64, f_ref: f64, f3: f64, round_rel: f64) -> f64 {
    let x = |fr: f64| (fr / fp).powi(2);
    let g1 = |x: f64| 20.0 / LN_10 * x / (1.0 + x);
    let g2max = |xa: f64, xb: f64| {
        let x = 1f64.clamp(xa, xb);
        40.0 / LN_10 * x / (1.0 + x).powi(2)
    };
    let seg = |v: f64| f.partition_point(|&a| a <= v).saturating_sub(1).min(f.len() - 2);
    let (i, j) = (seg(f_ref), seg(f3));
    let h = |k: usize| (f[k + 1] / f[k]).ln();
    let e_ref = h(i).powi(2) / 8.0 * g2max(x(f[i]), x(f[i + 1]));
    let e_c = h(j).powi(2) / 8.0 * g2max(x(f[j]), x(f[j + 1]));
    let e_round = 2.0 * 20.0 / LN_10 * round_rel;
    let u_lo = f[j].ln() - h(j);
    let f_true = fp * (1.0 + 2.0 * x(f_ref)).sqrt();
    assert!(f_true.ln() >= u_lo, "the true -3 dB point lies below the slope's interval");
    let du = (e_ref + e_c + e_round) / g1(x(u_lo.exp()));
    du.exp_m1()
}

/// The relative rounding of |H| = |1/(1 + j f/fp)| evaluated here: a complex division (a few
/// operations, each within eps/2) and a modulus (hypot, within an ulp): 4 eps.
const POLE_ROUND: f64 = 4.0 * EPS;

#[test]
fn bandwidth_of_one_pole_off_the_grid() {
    // 20 points a decade, pole and reference off the grid.
    let f = dec_grid(20, 1e6, 1e11);
    let (fp, f_ref) = (1.2345e9, 1.1e7);
    let h: Vec<Complex64> = f.iter().map(|&x| pole(x, fp)).collect();
    let bw = bandwidth_3db(&f, &h, f_ref).unwrap();
    let f_true = fp * (1.0 + 2.0 * (f_ref / fp).powi(2)).sqrt();
    let err = (bw.f3db / f_true - 1.0).abs();
    let bound = single_pole_bound(&f, fp, f_ref, bw.f3db, POLE_ROUND);
    println!("one pole, 20 a decade: f3db {:.9e} Hz against {f_true:.9e} Hz: {err:.3e} (bound {bound:.3e})", bw.f3db);
    listed::hold("measure_one_pole_20_a_decade", err, bound);
    // The gain reference: g interpolated on f_ref's interval errs by at most h^2/8 max|g''|
    // (x <= 1 there, so max|g''| at the upper end), in dB; as a ratio, exp(ln 10/20 * that) - 1.
    let i = f.partition_point(|&a| a <= f_ref) - 1;
    let xb = (f[i + 1] / fp).powi(2);
    let e_ref_db = (f[i + 1] / f[i]).ln().powi(2) / 8.0 * 40.0 / LN_10 * xb / (1.0 + xb).powi(2) + 20.0 / LN_10 * POLE_ROUND;
    let g_err = (bw.gain_ref / pole(f_ref, fp).norm() - 1.0).abs();
    listed::hold("measure_one_pole_gain_ref", g_err, (LN_10 / 20.0 * e_ref_db).exp_m1());
    // 5 points a decade: the same rule, a wider bound.
    let f = dec_grid(5, 1e6, 1e11);
    let h: Vec<Complex64> = f.iter().map(|&x| pole(x, fp)).collect();
    let bw = bandwidth_3db(&f, &h, f_ref).unwrap();
    let err = (bw.f3db / f_true - 1.0).abs();
    let bound = single_pole_bound(&f, fp, f_ref, bw.f3db, POLE_ROUND);
    println!("one pole, 5 a decade: f3db {:.9e} Hz: {err:.3e} (bound {bound:.3e})", bw.f3db);
    listed::hold("measure_one_pole_5_a_decade", err, bound);
}

#[test]
fn bandwidth_takes_the_first_crossing_in_both_orders() {
    let f: Vec<f64> = (0..8).map(|k| 2f64.powi(k)).collect();
    let r = std::f64::consts::FRAC_1_SQRT_2;
    // Two dips below 1/sqrt(2) of the reference at f = 1: one at index 2, one at index 5.
    for (a, b) in [(0.5, 0.6), (0.6, 0.5)] {
        let mag = [1.0, 1.0, a, 1.0, 1.0, b, 1.0, 1.0];
        let h: Vec<Complex64> = mag.iter().map(|&m| Complex64::new(m, 0.0)).collect();
        let bw = bandwidth_3db(&f, &h, 1.0).unwrap();
        assert_eq!(bw.gain_ref, 1.0);
        assert!(bw.f3db > 2.0 && bw.f3db < 4.0, "dips {a} {b}: {}", bw.f3db);
        // In dB, linear in ln f on [2, 4]: the crossing's exact place on that line.
        let (d1, dt) = (20.0 * a.log10(), 20.0 * r.log10());
        let want = (2f64.ln() + dt / d1 * 2f64.ln()).exp();
        // Rounding: the log and exp evaluations and a handful of operations, each within 2 eps
        // of values of order ln 4; 32 eps on the result covers them.
        assert!((bw.f3db / want - 1.0).abs() <= 32.0 * EPS, "dips {a} {b}: {} against {want}", bw.f3db);
    }
}

#[test]
fn bandwidth_with_no_crossing_fails_by_name() {
    let f: Vec<f64> = (0..6).map(|k| 2f64.powi(k)).collect();
    // The last point just above and just below 1/sqrt(2) = 0.70711 of the reference.
    let with_last = |m: f64| -> Vec<Complex64> { [1.0, 1.0, 0.9, 0.8, 0.75, m].iter().map(|&x| Complex64::new(x, 0.0)).collect() };
    let e = bandwidth_3db(&f, &with_last(0.7072), 1.0).unwrap_err();
    assert!(matches!(e, MeasureError::NoCrossing { .. }), "{e}");
    assert!(e.to_string().contains("no -3 dB crossing"), "{e}");
    let bw = bandwidth_3db(&f, &with_last(0.7070), 1.0).unwrap();
    assert!(bw.f3db > 16.0 && bw.f3db < 32.0, "{bw:?}");
    // A high-pass (R and C of the section exchanged): |H| rises, no -3 dB above f_ref.
    let fg = dec_grid(20, 1e6, 1e11);
    let hp: Vec<Complex64> = fg.iter().map(|&x| Complex64::new(0.0, x / 1e9) / Complex64::new(1.0, x / 1e9)).collect();
    let e = bandwidth_3db(&fg, &hp, 1e7).unwrap_err();
    assert!(matches!(e, MeasureError::NoCrossing { .. }), "{e}");
    // The reference at the sweep's last point leaves nothing above it.
    let e = bandwidth_3db(&f, &with_last(0.5), 32.0).unwrap_err();
    assert!(matches!(e, MeasureError::NoCrossing { .. }), "{e}");
}

#[test]
fn bandwidth_refuses_garbled_input_by_name() {
    let f: Vec<f64> = (0..6).map(|k| 2f64.powi(k)).collect();
    let h: Vec<Complex64> = [1.0, 1.0, 0.9, 0.6, 0.5, 0.4].iter().map(|&x| Complex64::new(x, 0.0)).collect();
    assert!(bandwidth_3db(&f, &h, 1.0).is_ok());
    // f_ref just past each end, and NaN; each end itself is inside.
    for fr in [1.0 - EPS, 32.0 * (1.0 + EPS), f64::NAN] {
        let e = bandwidth_3db(&f, &h, fr).unwrap_err();
        assert!(matches!(e, MeasureError::RefOutside { .. }), "{fr}: {e}");
    }
    assert!(bandwidth_3db(&f, &h, 1.0).is_ok());
    let e = bandwidth_3db(&f, &h[..5], 1.0).unwrap_err();
    assert!(matches!(e, MeasureError::Lengths { na: 6, nb: 5, .. }), "{e}");
    let e = bandwidth_3db(&f[..1], &h[..1], 1.0).unwrap_err();
    assert!(matches!(e, MeasureError::TooFew { n: 1, .. }), "{e}");
    for x in [4.0, 3.0] {
        let mut ff = f.clone();
        ff[3] = x; // equal to, then below, the point before
        let e = bandwidth_3db(&ff, &h, 1.0).unwrap_err();
        assert!(matches!(e, MeasureError::NotRising { name: "f", k: 3, .. }), "{e}");
    }
    let mut ff = f.clone();
    ff[0] = 0.0;
    let e = bandwidth_3db(&ff, &h, 1.0).unwrap_err();
    assert!(matches!(e, MeasureError::NotPositive { .. }), "{e}");
    let mut ff = f.clone();
    ff[2] = f64::NAN;
    assert!(matches!(bandwidth_3db(&ff, &h, 1.0).unwrap_err(), MeasureError::NotFinite { name: "f", k: 2, .. }));
    for bad in [Complex64::new(f64::NAN, 0.0), Complex64::new(0.5, f64::INFINITY)] {
        let mut hh = h.clone();
        hh[4] = bad;
        let e = bandwidth_3db(&f, &hh, 1.0).unwrap_err();
        assert!(matches!(e, MeasureError::NotFinite { name: "h", k: 4, .. }), "{e}");
    }
    let mut hh = h.clone();
    hh[5] = Complex64::new(0.0, 0.0);
    assert!(matches!(bandwidth_3db(&f, &hh, 1.0).unwrap_err(), MeasureError::ZeroGain { f } if f == 32.0));
}

#[test]
fn halving_just_inside_and_just_past_its_bound_in_both_orders() {
    // d_full = 64, bound 1/32: the half step's delay may move by 2 either way.
    let b = 0.03125;
    for d_half in [66.0, 62.0, 65.9375, 62.0625] {
        let fig = linear_enough(64.0, d_half, b).unwrap();
        assert_eq!(fig, (d_half - 64.0f64).abs() / 64.0);
    }
    for d_half in [66.0625, 61.9375] {
        let e = linear_enough(64.0, d_half, b).unwrap_err();
        assert!(matches!(e, MeasureError::NotLinear { .. }), "{e}");
        let s = e.to_string();
        assert!(s.contains("6.4e1") && s.contains(&format!("{d_half:e}")) && s.contains("3.125e-2"), "{s}");
    }
    // A negative full delay (output first) normalises by its size.
    assert_eq!(linear_enough(-64.0, -66.0, b).unwrap(), b);
    assert!(linear_enough(-64.0, -66.0625, b).is_err());
    for (df, dh, bd) in [(0.0, 1.0, b), (f64::NAN, 1.0, b), (1.0, f64::INFINITY, b), (1.0, 1.0, 0.0), (1.0, 1.0, -b), (1.0, 1.0, f64::NAN)] {
        let e = linear_enough(df, dh, bd).unwrap_err();
        assert!(matches!(e, MeasureError::HalvingInput { .. }), "{df} {dh} {bd}: {e}");
    }
}

/// Rounding bound on the row figures: the inputs (decimal seconds rounded to binary, eps/2
/// relative each) and at most five operations (eps/2 of a result no larger than `scale` ps each).
fn row_rounding(scale: f64) -> f64 {
    4.0 * EPS * scale
}

#[test]
fn delay_bound_takes_the_larger_in_both_orders() {
    // 5 % of 50 ps (2.5 ps) above 2 ps; 5 % of 30 ps (1.5 ps) below it; 40 ps meets both.
    for (d, want) in [(50e-12, 2.5), (30e-12, 2.0), (40e-12, 2.0), (-50e-12, 2.5), (0.0, 2.0)] {
        let got = delay_bound_ps(d);
        assert!((got - want).abs() <= row_rounding(want), "{d}: {got} against {want}");
    }
    assert!(delay_bound_ps(f64::NAN).is_nan());
}

#[test]
fn delay_margin_in_both_orders_and_just_past_zero() {
    // Full 50 ps, bound 2.5 ps: the network 1 ps slow or fast leaves 1.5 ps either way.
    for (net, want) in [(51e-12, 1.5), (49e-12, 1.5), (52.4e-12, 0.1), (52.6e-12, -0.1), (47.4e-12, -0.1)] {
        let got = delay_margin_ps(50e-12, net);
        assert!((got - want).abs() <= row_rounding(2.5 + 2.6), "{net}: {got} against {want}");
    }
    // Full 30 ps: the 2 ps floor holds, 1.9 ps off leaves 0.1 ps, 2.1 ps off misses by 0.1 ps.
    assert!((delay_margin_ps(30e-12, 31.9e-12) - 0.1).abs() <= row_rounding(4.0));
    assert!((delay_margin_ps(30e-12, 27.9e-12) + 0.1).abs() <= row_rounding(4.0));
    assert!(delay_margin_ps(f64::NAN, 1e-12).is_nan() && delay_margin_ps(1e-12, f64::INFINITY).is_nan());
}

#[test]
fn bandwidth_error_in_both_orders() {
    for (net, want) in [(10.4e9, 4.0), (9.6e9, 4.0), (10.5e9, 5.0), (9.49e9, 5.1)] {
        let got = bw_err_pct(10e9, net);
        assert!((got - want).abs() <= row_rounding(100.0), "{net}: {got} against {want}");
    }
    for (a, b) in [(0.0, 1e9), (-1e9, 1e9), (f64::NAN, 1e9), (1e9, f64::NAN)] {
        assert!(bw_err_pct(a, b).is_nan(), "{a} {b}");
    }
}

#[test]
fn least_and_greatest_in_both_orders() {
    let v = [1.5, -2.0, 3.0, -2.0];
    assert_eq!(least(&v).unwrap(), (1, -2.0));
    assert_eq!(greatest(&v).unwrap(), (2, 3.0));
    let r: Vec<f64> = v.iter().rev().copied().collect();
    assert_eq!(least(&r).unwrap(), (0, -2.0));
    assert_eq!(greatest(&r).unwrap(), (1, 3.0));
    assert!(matches!(least(&[]).unwrap_err(), MeasureError::Empty { .. }));
    assert!(matches!(greatest(&[]).unwrap_err(), MeasureError::Empty { .. }));
    assert!(matches!(greatest(&[1.0, f64::NAN]).unwrap_err(), MeasureError::NotFinite { k: 1, .. }));
    assert!(matches!(least(&[f64::NEG_INFINITY]).unwrap_err(), MeasureError::NotFinite { k: 0, .. }));
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/measure").join(name)
}

// ---- The exact response of an RC ladder (closed form) --------------------------------------

/// An N-section RC ladder: N times (r/N in series, c/N to ground), then `cl` at the far end.
struct Ladder {
    n: usize,
    r: f64,
    c: f64,
    cl: f64,
}

/// A source ramping from 0 at t0 to v at t0 + tr, then holding.
#[derive(Clone, Copy)]
struct Ramp {
    v: f64,
    t0: f64,
    tr: f64,
}

/// The ladder's modes: with node voltages x, C x' = -G x + b u; in w = C^(1/2) x the matrix
/// A = C^(-1/2) G C^(-1/2) is symmetric, A = Q diag(lam) Q^T, and z = Q^T w decouples into
/// z_m' = -lam_m z_m + beta_m u, with beta = Q^T C^(-1/2) b and v_out = sum c_m z_m,
/// c = row N of C^(-1/2) Q.
struct Modes {
    lam: Vec<f64>,
    beta: Vec<f64>,
    cout: Vec<f64>,
    /// lam_max / lam_min.
    kappa: f64,
    /// The node conductance matrix (source node eliminated) and the node capacitances.
    g: DMatrix<f64>,
    cap: Vec<f64>,
}

impl Modes {
    fn new(l: &Ladder) -> Modes {
        let n = l.n;
        let g = n as f64 / l.r;
        let mut cap = vec![l.c / n as f64; n];
        cap[n - 1] += l.cl;
        let mut gm = DMatrix::<f64>::zeros(n, n);
        for k in 0..n {
            gm[(k, k)] = if k + 1 < n { 2.0 * g } else { g };
            if k + 1 < n {
                gm[(k, k + 1)] = -g;
                gm[(k + 1, k)] = -g;
            }
        }
        let a = DMatrix::from_fn(n, n, |i, j| gm[(i, j)] / (cap[i] * cap[j]).sqrt());
        let e = SymmetricEigen::new(a);
        let lam: Vec<f64> = e.eigenvalues.iter().copied().collect();
        assert!(lam.iter().all(|&x| x > 0.0), "{lam:?}");
        let beta: Vec<f64> = (0..n).map(|m| e.eigenvectors[(0, m)] * g / cap[0].sqrt()).collect();
        let cout: Vec<f64> = (0..n).map(|m| e.eigenvectors[(n - 1, m)] / cap[n - 1].sqrt()).collect();
        let kappa = lam.iter().cloned().fold(0.0, f64::max) / lam.iter().cloned().fold(f64::INFINITY, f64::min);
        Modes { lam, beta, cout, kappa, g: gm, cap }
    }

    /// z_m(t) for the ramp: 0 before t0; beta r (lam tau + expm1(-lam tau))/lam^2 on the ramp
    /// (tau = t - t0, r = v/tr); beta v/lam (1 - exp(-lam (tau - tr)) (1 - exp(-lam tr))/(lam tr))
    /// after it.
    fn z(&self, m: usize, p: Ramp, t: f64) -> f64 {
        let (l, b) = (self.lam[m], self.beta[m]);
        let tau = t - p.t0;
        if tau <= 0.0 {
            0.0
        } else if tau <= p.tr {
            b * p.v / p.tr * (l * tau + (-l * tau).exp_m1()) / (l * l)
        } else {
            b * p.v / l * (1.0 - (-l * (tau - p.tr)).exp() * -(-l * p.tr).exp_m1() / (l * p.tr))
        }
    }

    fn vout(&self, p: Ramp, t: f64) -> f64 {
        (0..self.lam.len()).map(|m| self.cout[m] * self.z(m, p, t)).sum()
    }

    /// The time in [lo, hi] at which the rising v_out meets `level` (bisection to the last bit).
    fn time_at(&self, p: Ramp, level: f64, mut lo: f64, mut hi: f64) -> f64 {
        assert!(self.vout(p, lo) <= level && self.vout(p, hi) >= level, "level {level} not bracketed");
        for _ in 0..200 {
            let mid = 0.5 * (lo + hi);
            if mid <= lo || mid >= hi {
                break;
            }
            if self.vout(p, mid) < level {
                lo = mid;
            } else {
                hi = mid;
            }
        }
        0.5 * (lo + hi)
    }

    /// The exact delay as `delay_50` defines it, with the settled value at `ts`:
    /// (tin50, tout50, settled output).
    fn delay(&self, p: Ramp, ts: f64) -> (f64, f64, f64) {
        let vs = self.vout(p, ts);
        (p.t0 + 0.5 * p.tr, self.time_at(p, 0.5 * vs, p.t0, ts), vs)
    }

    /// A bound on the condition figure (2-norm) of every matrix G + alpha C that a time step
    /// solves for the node voltages (alpha = 0 at the operating point, 1/h_n for backward Euler,
    /// 2/h_n for the trapezoid): G and C are symmetric positive definite, so |G + alpha C| <=
    /// |G| + alpha c_max and its least eigenvalue is at least lam_min(G) + alpha c_min; the ratio
    /// of the two moves monotonically in alpha from kappa(G) to c_max/c_min, and the larger of
    /// those bounds it for every alpha >= 0.
    fn step_kappa(&self) -> f64 {
        let e = SymmetricEigen::new(self.g.clone());
        let (gmax, gmin) = (e.eigenvalues.max(), e.eigenvalues.min());
        let cmax = self.cap.iter().cloned().fold(0.0, f64::max);
        let cmin = self.cap.iter().cloned().fold(f64::INFINITY, f64::min);
        (gmax / gmin).max(cmax / cmin)
    }

    /// The bound on |delay read - exact delay| for a record of every point that a solver using
    /// the trapezoidal rule or backward Euler computed with steps of at most `h`, hitting the
    /// ramp's two corners, printed with 16 significant digits, up to `ts`; `level` is the largest
    /// node voltage (a DC level included), `steps` the record's steps, `kappa_step` the step
    /// matrices' condition figure. Returns (bound in s, level band Delta in V).
    ///
    /// Derivation, per mode z' = -lam z + beta u (lam > 0): one step of either rule leaves a
    /// defect of the exact solution of at most h_n^2/2 max|z''| over the step (backward Euler:
    /// |int (z'(s) - z'(t+h)) ds|; trapezoid: |z'(s) - (z'(t) + z'(t+h))/2| <= h max|z''|/2 in
    /// the step), divided by 1 + theta lam h_n >= 1, and both rules carry an earlier error forward
    /// by a factor of modulus at most 1; so the error at any time is at most
    /// sum_n h_n^2/2 max|z''| <= h/2 sum_n h_n max|z''|. |z''| is beta r exp(-lam tau) on the ramp
    /// and beta r (1 - exp(-lam tr)) exp(-lam (tau - tr)) after it (r = v/tr): falling on each
    /// piece, so the upper sum is at most its integral, 2 |beta| r (1 - exp(-lam tr))/lam, plus h
    /// times its values at the pieces' starts, |beta| r (2 - exp(-lam tr)). E = sum |c_m| (mode
    /// bounds). Rounding: each step's solve (LU, backward error 3n eps with a growth of at most 2
    /// on these diagonally dominant matrices) errs by at most 6n eps kappa_step sqrt(n) level in
    /// the node voltages' 2-norm, which enters each mode through C^(1/2) (at most sqrt(c_max)
    /// times it) and is carried by factors of modulus at most 1: Rs = steps sum |c_m| sqrt(c_max)
    /// times that. The interpolation's own error is I = h^2/8 max|v_out''| <= h^2/8 sum |c_m beta_m| r.
    /// So the sampled output near its crossing is within E + Rs + I of v_out, and the 50 % level
    /// within the same (half of the settled value's error and half of the start's); the print
    /// adds 0.5e-15 level to each value, to the two sides 2e-15 level; the closed form's own
    /// rounding is of order n eps kappa |v| (the eigenproblem's backward error n eps |A| over the
    /// least mode). Delta is their sum. The exact v_out rises (an RC ladder's step response is
    /// monotone, so is its response to a rising ramp), so the crossing read lies between the times
    /// at which v_out meets level -/+ Delta. The input is linear between the corners, so its
    /// crossing is exact but for the times' print, 1e-15 ts with the output's.
    fn delay_bound(&self, p: Ramp, ts: f64, h: f64, level: f64, steps: usize, kappa_step: f64) -> (f64, f64) {
        let r = p.v / p.tr;
        let n = self.lam.len();
        let mut e = 0.0;
        let mut cb = 0.0;
        let mut csum = 0.0;
        for m in 0..n {
            let (l, b, c) = (self.lam[m], self.beta[m].abs(), self.cout[m].abs());
            let q = -(-l * p.tr).exp_m1();
            e += c * h / 2.0 * b * r * (2.0 * q / l + h * (1.0 + q));
            cb += c * b * r;
            csum += c;
        }
        let cmax = self.cap.iter().cloned().fold(0.0, f64::max);
        let rs = steps as f64 * csum * cmax.sqrt() * 6.0 * n as f64 * EPS * kappa_step * (n as f64).sqrt() * level;
        let i = h * h / 8.0 * cb;
        let delta = 2.0 * (e + rs + i) + 2e-15 * level + n as f64 * EPS * self.kappa * p.v.abs();
        let (_, tc, vs) = self.delay(p, ts);
        let ta = self.time_at(p, 0.5 * vs - delta, p.t0, tc);
        let tb = self.time_at(p, 0.5 * vs + delta, tc, ts);
        ((tc - ta).max(tb - tc) + 1e-15 * ts, delta)
    }
}

/// The record's premises of `delay_bound`: every step at most h (to the print of the times) and
/// both corners of the ramp among the samples (to the print).
fn check_record_premises(t: &[f64], h: f64, p: Ramp, ts: f64) {
    let pr = 1e-15 * ts;
    let worst = t.windows(2).map(|w| w[1] - w[0]).fold(0.0, f64::max);
    assert!(worst <= h + 2.0 * pr, "a step of {worst:e} s, past h = {h:e} s");
    for c in [p.t0, p.t0 + p.tr] {
        assert!(t.iter().any(|&x| (x - c).abs() <= pr), "corner {c:e} s is not a sample");
    }
}

#[test]
fn committed_samples_read_and_measure() {
    let tr = read_tran(&case("step_tran.dat"), "v(in)", "v(out)").unwrap();
    assert_eq!(tr.t.len(), 65);
    assert_eq!((tr.t[0], tr.vin[0], *tr.t.last().unwrap()), (0.0, 1.2, 1e-10));
    // The input ramps 10 mV from 5 ps to 10 ps on 1.2 V: its 50 % at 7.5 ps, between two samples
    // on the ramp, where linear interpolation is exact but for rounding: each value within 2
    // ulps of 1.21 V (ngspice's evaluation of the ramp) plus the print's 0.5e-15 of it, over the
    // ramp's slope of 2e9 V/s, for the two samples and the 50 % level; the times' print 1e-15 of
    // 7.5 ps.
    let d = tr.delay_50(1e-10).unwrap();
    let b_in = 3.0 * (2.0 * EPS + 0.5e-15) * 1.21 / 2e9 + 1e-15 * 7.5e-12;
    assert!((d.tin50 - 7.5e-12).abs() <= b_in, "{:e}", d.tin50);
    // 1.21 and 1.2 each read to binary within half an ulp (2^-53 of 2, EPS/2), their difference
    // exact (Sterbenz): within EPS of 0.01 (itself within 2^-60 of its decimal).
    assert!((d.vin_step - 0.01).abs() <= EPS, "{}", d.vin_step);
    assert!(d.delay > 0.0 && d.vout_step > 0.0 && d.vout_step < d.vin_step, "{d:?}");
    println!("sample: delay {:.6e} s, input's 50 % at {:.15e} s", d.delay, d.tin50);

    let ac = read_ac_ratio(&case("step_ac.dat"), "v(out)", "v(in)").unwrap();
    assert_eq!(ac.f.len(), 16);
    let fp = 1.0 / (2.0 * PI * 1e3 * 20e-15);
    let bw = ac.bandwidth_3db(1e8).unwrap();
    let f_true = fp * (1.0 + 2.0 * (1e8 / fp).powi(2)).sqrt();
    let err = (bw.f3db / f_true - 1.0).abs();
    let bound = single_pole_bound(&ac.f, fp, 1e8, bw.f3db, SECTION_ROUND);
    println!("sample: f3db {:.6e} Hz against {f_true:.6e} Hz: {err:.3e} (bound {bound:.3e})", bw.f3db);
    listed::hold("measure_sample_f3db", err, bound);
}

#[test]
fn garbled_and_short_samples_fail() {
    let e = read_tran(&case("step_tran_garbled.dat"), "v(in)", "v(out)").unwrap_err();
    assert!(matches!(e, MeasureError::Wrdata(WrError::BadNumber { line: 21, column: 2, .. })), "{e}");
    assert!(e.to_string().contains("step_tran_garbled.dat: line 21"), "{e}");
    let e = read_tran(&case("step_tran_short.dat"), "v(in)", "v(out)").unwrap_err();
    assert!(matches!(e, MeasureError::Wrdata(WrError::ColumnCount { line: 31, expected: 3, found: 2, .. })), "{e}");
    // Whole rows that stop at 12 ps: the reader takes them; a delay settled at 100 ps fails.
    let early = read_tran(&case("step_tran_early.dat"), "v(in)", "v(out)").unwrap();
    assert_eq!(early.t.len(), 13);
    let e = early.delay_50(1e-10).unwrap_err();
    assert!(matches!(e, MeasureError::SettleOutside { .. }), "{e}");
    // Two numbers run together on line 5: one column short.
    let e = read_ac_ratio(&case("step_ac_garbled.dat"), "v(out)", "v(in)").unwrap_err();
    assert!(matches!(e, MeasureError::Wrdata(WrError::ColumnCount { line: 5, expected: 5, found: 4, .. })), "{e}");
    let e = read_ac_ratio(&case("step_ac_short.dat"), "v(out)", "v(in)").unwrap_err();
    assert!(matches!(e, MeasureError::Wrdata(WrError::ColumnCount { line: 5, expected: 5, found: 1, .. })), "{e}");
    // A record of the wrong kind, a vector it lacks, a missing file.
    let e = read_tran(&case("step_ac.dat"), "v(in)", "v(out)").unwrap_err();
    assert!(matches!(e, MeasureError::Wrdata(WrError::DuplicateVector { .. })), "{e}");
    let e = read_ac_ratio(&case("step_tran.dat"), "v(out)", "v(in)").unwrap_err();
    assert!(matches!(e, MeasureError::Wrdata(WrError::HeaderLayout { .. })), "{e}");
    let e = read_tran(&case("step_tran.dat"), "v(in)", "v(x)").unwrap_err();
    assert!(matches!(e, MeasureError::Wrdata(WrError::MissingVector { .. })), "{e}");
    let e = read_tran(&case("no_such.dat"), "v(in)", "v(out)").unwrap_err();
    assert!(matches!(e, MeasureError::Wrdata(WrError::Read { .. })), "{e}");
}

#[test]
fn records_with_the_wrong_scale_or_too_few_rows_fail() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("measure-scale-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let w = |name: &str, text: &str| {
        let p = dir.join(name);
        std::fs::write(&p, text).unwrap();
        p
    };
    // An op record read as a transient: scale V(1), not time.
    let p = w("op.dat", " v(1) v(in) v(out) \n 1 0.5 0.25 \n");
    assert!(matches!(read_tran(&p, "v(in)", "v(out)").unwrap_err(), MeasureError::Scale { want: "time", .. }));
    let p = w("one.dat", " time v(in) v(out) \n 0 0.5 0.25 \n");
    assert!(matches!(read_tran(&p, "v(in)", "v(out)").unwrap_err(), MeasureError::TooFew { n: 1, .. }));
    let p = w("two.dat", " time v(in) v(out) \n 0 0.5 0.25 \n 1 0.5 0.25 \n");
    assert_eq!(read_tran(&p, "v(in)", "v(out)").unwrap().t, vec![0.0, 1.0]);
    let p = w("ac_one.dat", " frequency v(out) v(out) v(in) v(in) \n 1 1 0 1 0 \n");
    assert!(matches!(read_ac_ratio(&p, "v(out)", "v(in)").unwrap_err(), MeasureError::TooFew { n: 1, .. }));
    let p = w("sweep.dat", " v-sweep v(out) v(out) v(in) v(in) \n 1 1 0 1 0 \n 2 1 0 1 0 \n");
    assert!(matches!(read_ac_ratio(&p, "v(out)", "v(in)").unwrap_err(), MeasureError::Scale { want: "frequency", .. }));
    let p = w("zero.dat", " frequency v(out) v(out) v(in) v(in) \n 1 1 0 1 0 \n 2 1 0 0 0 \n");
    assert!(matches!(read_ac_ratio(&p, "v(out)", "v(in)").unwrap_err(), MeasureError::ZeroDenominator { f, .. } if f == 2.0));
    std::fs::remove_dir_all(&dir).unwrap();
}

// ---- Second figures with ngspice --------------------------------------------------------

/// The relative rounding of |V(aout)/V(ain)| from ngspice for one RC section: its node equation
/// with the source node eliminated, (1/R + j w C) v = 1/R, is one unknown (condition figure 1),
/// solved within the backward error 6n eps of LU with n = 1; the print of 16 digits adds 0.5e-15
/// of each part, within 1e-15 of |v|; V(ain) is the source's 1 exactly.
const SECTION_ROUND: f64 = 6.0 * EPS + 1e-15;

/// The ladder of figure (a): 10 sections, 1 kOhm and 50 fF in all, 10 fF load.
const LADDER: Ladder = Ladder { n: 10, r: 1e3, c: 50e-15, cl: 10e-15 };
/// A 1 V ramp from 5 ps, rise time (0 to 100 %) 10 ps.
const RAMP: Ramp = Ramp { v: 1.0, t0: 5e-12, tr: 10e-12 };
/// Largest time step, and the end of the record where the settled value is read.
const TMAX: f64 = 0.02e-12;
const TSTOP: f64 = 200e-12;
/// The single section of figure (b) and its sweep, 20 points a decade, 10 MHz to 100 GHz.
const R1: f64 = 1e3;
const C1: f64 = 100e-15;
const AC_POINTS: usize = 81;
/// The gain reference of figure (b), off the grid, far below the pole.
const F_REF: f64 = 2e7;

fn ladder_deck() -> String {
    assert_eq!(LADDER.n, 10, "the template holds 10 sections");
    let mut v = BTreeMap::new();
    for (k, x) in [
        ("rsec", LADDER.r / 10.0),
        ("csec", LADDER.c / 10.0),
        ("cload", LADDER.cl),
        ("v_step", RAMP.v),
        ("t0", RAMP.t0),
        ("t1", RAMP.t0 + RAMP.tr),
        ("tmax", TMAX),
        ("tstop", TSTOP),
        ("r1", R1),
        ("c1", C1),
        ("fstart", 1e7),
        ("fstop", 1e11),
    ] {
        v.insert(k.to_string(), deck::num(x));
    }
    v.insert("per_decade".into(), "20".into());
    deck::render("rc_ladder.sp.tpl", &v).unwrap()
}

#[test]
fn second_figures_with_ngspice() {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("measure-rc-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    let run = ngspice::run_fresh(
        &root,
        "rc_ladder",
        "rc_ladder",
        &ladder_deck(),
        &[Expected::record("ladder_tran.dat"), Expected::data("section_ac.dat", AC_POINTS)],
    )
    .unwrap_or_else(|e| panic!("{e}"));

    // (a) The ladder's 50 % delay against its exact closed form.
    let tr = read_tran(&run.dir.join("ladder_tran.dat"), "v(in)", "v(out)").unwrap();
    check_record_premises(&tr.t, TMAX, RAMP, TSTOP);
    let d = tr.delay_50(TSTOP).unwrap();
    let m = Modes::new(&LADDER);
    let (tin, tout, vs) = m.delay(RAMP, TSTOP);
    let exact = tout - tin;
    let kappa = m.step_kappa();
    let (bound, delta) = m.delay_bound(RAMP, TSTOP, TMAX, RAMP.v, tr.t.len() - 1, kappa);
    let err = (d.delay - exact).abs();
    let elmore = LADDER.r * LADDER.c * (LADDER.n as f64 + 1.0) / (2.0 * LADDER.n as f64) + LADDER.r * LADDER.cl;
    println!(
        "ladder: {} rows; delay {:.6} ps, closed form {:.6} ps, error {:.3e} ps, bound {:.3e} ps (level band {delta:.3e} V); \
         settled {:.9} V (closed form {vs:.9} V); Elmore {:.3} ps, ln2 Elmore {:.3} ps (context)",
        tr.t.len(),
        d.delay * 1e12,
        exact * 1e12,
        err * 1e12,
        bound * 1e12,
        d.vout_step,
        elmore * 1e12,
        elmore * 2f64.ln() * 1e12
    );
    listed::hold("measure_ladder_delay", err, bound);
    // Teeth: the ladder with R doubled (a factor 2 in the line's RC) and the input read at its
    // 0 % corner instead of its 50 % point (a swapped edge, tr/2 = 5 ps) each move the delay past
    // the bound; so does the sign of input and output exchanged.
    let (tin2, tout2, _) = Modes::new(&Ladder { r: 2.0 * LADDER.r, ..LADDER }).delay(RAMP, TSTOP);
    assert!(((tout2 - tin2) - d.delay).abs() > bound, "a factor of 2 would pass");
    assert!(((tout - RAMP.t0) - d.delay).abs() > bound && 0.5 * RAMP.tr > bound, "a swapped edge would pass");
    assert!((2.0 * exact).abs() > bound);

    // (b) The single section's -3 dB frequency against 1/(2 pi R C).
    let ac = read_ac_ratio(&run.dir.join("section_ac.dat"), "v(aout)", "v(ain)").unwrap();
    let fp = 1.0 / (2.0 * PI * R1 * C1);
    let bw = ac.bandwidth_3db(F_REF).unwrap();
    // Against 1/(2 pi R C): the reference at F_REF moves the -3 dB point to
    // fp sqrt(1 + 2 (F_REF/fp)^2); that offset plus the interpolation's bound is the bound.
    let offset = (1.0 + 2.0 * (F_REF / fp).powi(2)).sqrt();
    let interp = single_pole_bound(&ac.f, fp, F_REF, bw.f3db, SECTION_ROUND);
    let bound_b = (offset - 1.0) + offset * interp;
    let err_b = (bw.f3db / fp - 1.0).abs();
    println!(
        "section: f3db {:.6e} Hz, 1/(2 pi R C) {fp:.6e} Hz, error {err_b:.3e} (bound {bound_b:.3e}: reference offset {:.3e}, \
         interpolation {interp:.3e}); against fp sqrt(1 + 2 (f_ref/fp)^2): {:.3e}; gain_ref {:.12}",
        bw.f3db,
        offset - 1.0,
        (bw.f3db / (fp * offset) - 1.0).abs(),
        bw.gain_ref
    );
    listed::hold("measure_section_f3db", err_b, bound_b);
    listed::hold("measure_section_f3db_interp", (bw.f3db / (fp * offset) - 1.0).abs(), interp);
    // Teeth: a factor of 2 in R or C moves fp by 50 % or 100 %; a section with R and C exchanged
    // (a high-pass) has no -3 dB above F_REF and fails by name (bandwidth_with_no_crossing_fails_by_name).
    assert!(0.5 > bound_b);
    std::fs::remove_dir_all(&root).unwrap();
}
