//! Playback (plan section 8.3, second simulation): ngspice runs the network's subcircuit from
//! decks/network.sp.tpl, ports B, C and S driven against E in turn, 10 GHz to 1 THz at 20 points
//! per decade; its three-port Y must equal `network::y3` at every frequency, worst |dY|/|Y| per
//! entry within 1e-6. A missing ngspice, a failed run, an error line in the log, or a missing or
//! garbled output file fails the test. The
//! output is read with the project's strict wrdata parser (src/wrdata.rs).

use nalgebra::Matrix3;
use num_complex::Complex64;
use radiohbt_extract::elements::Elements;
use radiohbt_extract::network::{BENCH_FILES, BENCH_VECTORS, bench_text, y3};
use radiohbt_extract::wrdata;
use std::path::PathBuf;
use std::process::Command;

const BOUND: f64 = 1e-6;
const FSTART: f64 = 10e9;
const FSTOP: f64 = 1e12;
const PER_DECADE: u32 = 20;
/// 10 GHz to 1 THz, both ends, at 20 per decade.
const POINTS: usize = 41;

/// SG13G2-like, every value different; Rbcx open, Rbci 5 MOhm, tauD 0.
fn synthetic() -> Elements {
    Elements { rbcx: None, tau_d: 0.0, ..Elements::sample() }
}

/// Runs the bench in a fresh folder under target/ and returns its frequencies and three-port Y.
fn ngspice_y3(el: &Elements, case: &str) -> (Vec<f64>, Vec<Matrix3<Complex64>>) {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("network_playback")
        .join(format!("{case}-{}", std::process::id()));
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    let deck = bench_text(el, "hbt_playback", FSTART, FSTOP, PER_DECADE).unwrap();
    std::fs::write(dir.join("bench.sp"), &deck).unwrap();
    let out = Command::new("ngspice")
        .args(["-b", "bench.sp"])
        .current_dir(&dir)
        .env("PDK", "ihp-sg13g2")
        .output()
        .unwrap_or_else(|e| panic!("{case}: cannot start ngspice: {e}"));
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    std::fs::write(dir.join("bench.log"), &log).unwrap();
    assert!(
        out.status.success(),
        "{case}: ngspice exit {:?}, log in {}",
        out.status,
        dir.display()
    );
    if let Some(l) = log
        .lines()
        .find(|l| l.to_ascii_lowercase().contains("error"))
    {
        panic!(
            "{case}: error line in {}: {l}",
            dir.join("bench.log").display()
        );
    }
    // Column k of Y from file k: the current into terminal j is minus the current that ngspice
    // gives for source j (positive from its + node through the source).
    let mut freqs: Option<Vec<f64>> = None;
    let mut ys = vec![Matrix3::from_element(Complex64::new(0.0, 0.0)); POINTS];
    for (k, name) in BENCH_FILES.iter().enumerate() {
        let table = wrdata::read(&dir.join(name), &BENCH_VECTORS, true)
            .unwrap_or_else(|e| panic!("{case}: {e}"));
        assert_eq!(table.scale_name, "frequency", "{case}: {name}: scale");
        let f = table.scale.clone();
        let cols: Vec<&[Complex64]> = BENCH_VECTORS
            .iter()
            .map(|v| {
                table
                    .get(v)
                    .unwrap_or_else(|| panic!("{case}: {name}: no {v}"))
            })
            .collect();
        assert_eq!(f.len(), POINTS, "{case}: {name}: {} frequencies", f.len());
        if let Some(f0) = &freqs {
            assert_eq!(
                f0, &f,
                "{case}: {name}: frequencies differ from {}",
                BENCH_FILES[0]
            );
        }
        freqs = Some(f);
        for (j, col) in cols.iter().enumerate() {
            for (i, v) in col.iter().enumerate() {
                ys[i][(j, k)] = -v;
            }
        }
    }
    // The run folder goes once its files are read; a failed run keeps it for inspection.
    std::fs::remove_dir_all(&dir).unwrap();
    (freqs.unwrap(), ys)
}

/// Worst |dY|/|Y| over frequency, per entry, against y3; returns (worst, entry, frequency).
fn playback(el: &Elements, case: &str) -> (f64, (usize, usize), f64) {
    let (freqs, ys) = ngspice_y3(el, case);
    let (first, last) = (freqs[0], *freqs.last().unwrap());
    assert!(
        (first / FSTART - 1.0).abs() < 1e-12 && (last / FSTOP - 1.0).abs() < 1e-12,
        "{case}: grid {first:e}..{last:e}"
    );
    let mut worst = (0.0, (0, 0), 0.0);
    for (f, y_ng) in freqs.iter().zip(&ys) {
        let y = y3(el, *f).unwrap();
        for j in 0..3 {
            for k in 0..3 {
                let e = (y_ng[(j, k)] - y[(j, k)]).norm() / y[(j, k)].norm();
                assert!(e.is_finite(), "{case}: Y{}{} at {f:e}: {e}", j + 1, k + 1);
                if e > worst.0 {
                    worst = (e, (j + 1, k + 1), *f);
                }
            }
        }
    }
    println!(
        "playback {case}: worst |dY|/|Y| = {:.3e} (Y{}{} at {:.4e} Hz), {} frequencies",
        worst.0,
        worst.1.0,
        worst.1.1,
        worst.2,
        freqs.len()
    );
    worst
}

fn assert_within(case: &str, el: &Elements) {
    let (e, (j, k), f) = playback(el, case);
    assert!(
        e <= BOUND,
        "{case}: worst |dY|/|Y| {e:e} on Y{j}{k} at {f:e} Hz, bound {BOUND:e}"
    );
}

#[test]
fn playback_rbcx_open_rbci_present() {
    assert_within("rbcx_open", &synthetic());
}

#[test]
fn playback_junction_resistors_present() {
    let mut el = synthetic();
    el.rbcx = Some(7e6);
    assert_within("both_present", &el);
}

#[test]
fn playback_junction_resistors_open() {
    let mut el = synthetic();
    (el.rbcx, el.rbci) = (None, None);
    assert_within("both_open", &el);
}

/// tauD above zero writes the delay's all-pass (decks/network.sp.tpl, Gdi to Rdt), the same
/// rational P(j w tauD) that `network::alpha` carries, so playback stays within 1 ppm. 0.05 ps
/// (w tauD from 3.1e-3 rad at 10 GHz to 0.31 rad at 1 THz) and 0.5 ps (to 3.1 rad).
#[test]
fn playback_with_delay_0p05ps() {
    let mut el = synthetic();
    el.rbcx = Some(7e6);
    el.tau_d = 0.05e-12;
    assert_within("delay_0p05ps", &el);
}

#[test]
fn playback_with_delay_0p5ps() {
    let mut el = synthetic();
    el.tau_d = 0.5e-12;
    assert_within("delay_0p5ps", &el);
}

/// Playback resolves the delay: the deck for tauD = 0.5 ps against `y3` at tauD = 0.505 ps
/// differs by far more than the bound.
#[test]
fn playback_sees_a_changed_delay() {
    let mut el = synthetic();
    el.tau_d = 0.5e-12;
    let (freqs, ys) = ngspice_y3(&el, "delay_changed");
    let mut other = el.clone();
    other.tau_d = 0.505e-12;
    let worst = freqs
        .iter()
        .zip(&ys)
        .flat_map(|(f, y_ng)| {
            let y = y3(&other, *f).unwrap();
            (0..9).map(move |i| (y_ng[i] - y[i]).norm() / y[i].norm())
        })
        .fold(0.0, f64::max);
    println!("playback delay changed: tauD 0.5 vs 0.505 ps, worst |dY|/|Y| = {worst:.3e}");
    assert!(worst > 1e3 * BOUND, "{worst:e}");
}

/// Runs the transient deck of `el` in a fresh folder; returns the number of time points.
fn transient_points(el: &Elements, case: &str) -> usize {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("network_playback")
        .join(format!("{case}-{}", std::process::id()));
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    let sub = radiohbt_extract::network::subckt_text(el, "hbt_tran").unwrap();
    let deck = format!(
        "* transient of one section of decks/network.sp.tpl, tauD {:e} s\n{sub}\
         Vb bs 0 dc 0 pulse(0 1m 100p 20p 20p 400p 2n)\n\
         Rs bs b 50\n\
         Rl c 0 50\n\
         X1 c b 0 0 hbt_tran\n\
         .control\n\
         set num_threads=1\n\
         set wr_vecnames\n\
         set wr_singlescale\n\
         option numdgt=15\n\
         tran 10p 1n\n\
         wrdata tran.dat v(c) v(b)\n\
         .endc\n\
         .end\n",
        el.tau_d
    );
    std::fs::write(dir.join("tran.sp"), &deck).unwrap();
    let out = Command::new("ngspice")
        .args(["-b", "tran.sp"])
        .current_dir(&dir)
        .env("PDK", "ihp-sg13g2")
        .output()
        .unwrap_or_else(|e| panic!("{case}: cannot start ngspice: {e}"));
    let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    std::fs::write(dir.join("tran.log"), &log).unwrap();
    assert!(out.status.success(), "{case}: ngspice exit {:?}, log in {}", out.status, dir.display());
    if let Some(l) = log.lines().find(|l| l.to_ascii_lowercase().contains("error")) {
        panic!("{case}: error line in {}: {l}", dir.join("tran.log").display());
    }
    let table = wrdata::read(&dir.join("tran.dat"), &["v(c)", "v(b)"], false).unwrap_or_else(|e| panic!("{case}: {e}"));
    assert_eq!(table.scale_name, "time", "{case}: scale");
    let t = &table.scale;
    assert!(t.len() >= 2 && t[0] == 0.0 && (t[t.len() - 1] / 1e-9 - 1.0).abs() < 1e-9, "{case}: time {:?}..{:?}", t.first(), t.last());
    assert!(t.windows(2).all(|w| w[1] > w[0]), "{case}: time not rising");
    // The step reached the collector: v(c) moved (the output is not a run that did nothing).
    let vc = table.get("v(c)").unwrap();
    let swing = vc.iter().map(|v| v.re.abs()).fold(0.0, f64::max);
    assert!(swing > 1e-5, "{case}: v(c) swing {swing:e} V");
    std::fs::remove_dir_all(&dir).unwrap();
    t.len()
}

/// A transient of one section with tauD = 0.05 ps over 1 ns: a 1 mV step of 20 ps edges into
/// the base through 50 Ohm, the collector on 50 Ohm, e and s on ground, `tran 10p 1n` (ngspice's
/// largest step is then tstep, 10 ps). The bound: no more time points than the same deck with
/// tauD = 0. Why that holds for the all-pass: its two states follow V(xa) through time constants
/// of tauD/2 and tauD/12 (25 fs and 4 fs here), so between time points they sit on the
/// quasi-static response of V(xa), whose truncation error Cxa's already sets; the all-pass sets
/// no step of its own, where a lossless line of TD = tauD (the form written before, finding D20)
/// adds time points of its own: the former lines (Ed, Td, Rtd) in this deck on ngspice-45 took
/// 1684 time points at TD = 0.05 ps and 2175 at TD = 0.1 fs, against 120 without a delay. A
/// missing ngspice, a failed run, an error line or a missing or garbled output fails.
#[test]
fn transient_with_delay_is_not_held_to_tau_d() {
    let mut el = synthetic();
    el.tau_d = 0.05e-12;
    let n = transient_points(&el, "tran_delay");
    let mut el0 = el.clone();
    el0.tau_d = 0.0;
    let n0 = transient_points(&el0, "tran_no_delay");
    println!("transient 1 ns: {n} time points with tauD 0.05 ps, {n0} with tauD 0 (the bound)");
    assert!(n <= n0, "{n} time points with tauD 0.05 ps, {n0} with tauD 0");
}

#[test]
fn playback_sees_a_changed_element() {
    // The comparison resolves one element: a deck for RBP 22 Ohm against y3 with RBP 22.5 Ohm.
    let el = synthetic();
    let (freqs, ys) = ngspice_y3(&el, "changed");
    let mut other = el.clone();
    other.rbp = 22.5;
    let worst = freqs
        .iter()
        .zip(&ys)
        .flat_map(|(f, y_ng)| {
            let y = y3(&other, *f).unwrap();
            (0..9).map(move |i| (y_ng[i] - y[i]).norm() / y[i].norm())
        })
        .fold(0.0, f64::max);
    println!("playback changed: RBP 22 vs 22.5 Ohm, worst |dY|/|Y| = {worst:.3e}");
    assert!(worst > 1e3 * BOUND, "{worst:e}");
}
