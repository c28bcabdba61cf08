//! Deck templates, the template filler and the ngspice runner (plan 5.1, 5.2). The runs here
//! use ngspice with the kit (PDK_ROOT must name it); each is one small sweep. Run folders and
//! caches go to a fresh folder under the target's tmp folder.

use radiohbt_extract::config::Config;
use radiohbt_extract::deck;
use radiohbt_extract::ngspice::{self, Expected, NgspiceError};
use radiohbt_extract::runs::{self, DeckKind, RunCtx};
use radiohbt_extract::twoport;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU32, Ordering};

fn cfg() -> Config {
    Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/npn13g2_nx1_typ.toml")).unwrap()
}

fn fresh_root(name: &str) -> PathBuf {
    static N: AtomicU32 = AtomicU32::new(0);
    let d = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join(format!("decks-{name}-{}-{}", std::process::id(), N.fetch_add(1, Ordering::SeqCst)));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn plain(root: &Path) -> RunCtx {
    RunCtx { root: root.to_path_buf(), header: None, netlist: None }
}

fn bench_vars() -> BTreeMap<String, String> {
    runs::deck_vars(DeckKind::Bench, &cfg(), &plain(Path::new("/unused"))).unwrap()
}

#[test]
fn render_refuses_a_missing_and_an_unknown_hole() {
    let mut v = bench_vars();
    deck::render("bench.sp.tpl", &v).unwrap();
    v.remove("wire_lc");
    let e = deck::render("bench.sp.tpl", &v).unwrap_err().to_string();
    assert!(e.contains("bench.sp.tpl: line") && e.contains("hole `{{wire_lc}}` has no value"), "{e}");
    let mut v = bench_vars();
    v.insert("wire_lx".into(), "1".into());
    let e = deck::render("bench.sp.tpl", &v).unwrap_err().to_string();
    assert!(e.contains("bench.sp.tpl: variable `wire_lx` fills no hole"), "{e}");
    let e = deck::render("nokit.sp.tpl", &bench_vars()).unwrap_err().to_string();
    assert!(e.contains("nokit.sp.tpl: cannot read template"), "{e}");
}

#[test]
fn device_lines_agree_across_decks() {
    let c = cfg();
    let ctx = plain(Path::new("/unused"));
    let bench = deck::device_lines(&runs::render_deck(DeckKind::Bench, &c, &ctx).unwrap()).unwrap();
    let reference = deck::device_lines(&runs::render_deck(DeckKind::Reference, &c, &ctx).unwrap()).unwrap();
    let twin = deck::device_lines(&runs::render_deck(DeckKind::Twin, &c, &ctx).unwrap()).unwrap();
    let dut = deck::device_lines(&runs::write_dut(&c, "npn13g2_nx1_typ_cell").unwrap()).unwrap();
    assert_eq!(bench.len(), 10, "{bench:?}");
    assert_eq!(bench["xq"]["le"], 0.9e-6);
    assert_eq!(bench["le"]["value"], 15e-12);
    assert_eq!(bench["cpce"]["value"], 6e-15);
    assert_eq!(bench, reference);
    assert_eq!(bench, twin);
    assert_eq!(bench, dut);
}

/// Entries (element, parameter) whose values differ, or that one side lacks.
fn differing(a: &BTreeMap<String, BTreeMap<String, f64>>, b: &BTreeMap<String, BTreeMap<String, f64>>) -> Vec<String> {
    let mut keys: Vec<(String, String)> = Vec::new();
    for m in [a, b] {
        for (e, p) in m {
            for k in p.keys() {
                if !keys.contains(&(e.clone(), k.clone())) {
                    keys.push((e.clone(), k.clone()));
                }
            }
        }
    }
    keys.into_iter()
        .filter(|(e, k)| a.get(e).and_then(|p| p.get(k)) != b.get(e).and_then(|p| p.get(k)))
        .map(|(e, k)| format!("{e}.{k}"))
        .collect()
}

#[test]
fn device_lines_differ_by_one_entry_when_le_differs() {
    let c = cfg();
    let mut doubled = c.clone();
    doubled.device.le *= 2.0;
    let ctx = plain(Path::new("/unused"));
    let bench = deck::device_lines(&runs::render_deck(DeckKind::Bench, &doubled, &ctx).unwrap()).unwrap();
    let reference = deck::device_lines(&runs::render_deck(DeckKind::Reference, &c, &ctx).unwrap()).unwrap();
    assert_eq!(differing(&bench, &reference), vec!["xq.le".to_string()]);
    assert_eq!(differing(&reference, &bench), vec!["xq.le".to_string()]);
    // the wiring's LE is another entry
    let mut wle = c.clone();
    wle.wiring.le *= 1.5;
    let w = deck::device_lines(&runs::render_deck(DeckKind::Bench, &wle, &ctx).unwrap()).unwrap();
    assert_eq!(differing(&w, &reference), vec!["le.value".to_string()]);
}

#[test]
fn instance_geometry_reads_nx_le_we_back() {
    let mut c = cfg();
    c.device.nx = 3;
    c.device.le = 1.8e-6;
    c.device.we = 0.1e-6;
    let t = runs::render_deck(DeckKind::Bench, &c, &plain(Path::new("/unused"))).unwrap();
    assert_eq!(deck::instance_geometry(&t).unwrap(), (3, 1.8e-6, 0.1e-6));
    let t = runs::render_deck(DeckKind::Bench, &cfg(), &plain(Path::new("/unused"))).unwrap();
    assert_eq!(deck::instance_geometry(&t).unwrap(), (1, 0.9e-6, 0.07e-6));
}

#[test]
fn bench_run() {
    let c = cfg();
    let root = fresh_root("bench");
    let (run, sweeps) = runs::run_bench(&c, &plain(&root)).unwrap();
    assert!(!run.cached);
    // cold points first (zero, then each reverse volt), then every fit current
    let ncold = 1 + c.bias.cold_reverse.len();
    assert_eq!(sweeps.len(), ncold + c.bias.ic.len());
    assert_eq!(sweeps[0].op.cold_reverse, Some(0.0));
    for (k, vr) in c.bias.cold_reverse.iter().enumerate() {
        assert_eq!(sweeps[1 + k].op.cold_reverse, Some(*vr));
        assert!(sweeps[1 + k].op.steps.is_none());
    }
    // exactly the expected file set
    let mut names: Vec<String> =
        std::fs::read_dir(&run.dir).unwrap().map(|d| d.unwrap().file_name().to_string_lossy().to_string()).collect();
    names.sort();
    let mut want: Vec<String> = [".spiceinit", "deck.sp", "ngspice.log", "ngspice.out"].map(String::from).to_vec();
    for kk in 0..sweeps.len() {
        want.extend([
            format!("op_{kk}.txt"),
            format!("show_{kk}.txt"),
            format!("bias_{kk}_p1.dat"),
            format!("bias_{kk}_p2.dat"),
            format!("bias_{kk}_p3.dat"),
        ]);
    }
    want.sort();
    assert_eq!(names, want);
    let mut steps = Vec::new();
    for (s, it) in sweeps[ncold..].iter().zip(&c.bias.ic) {
        assert_eq!(s.op.ic_target, Some(*it));
        assert!((s.op.ic / it - 1.0).abs() <= 1e-4, "{}: Ic {}", s.op.label, s.op.ic);
        assert!((s.op.vcb - c.bias.vcb).abs() <= 1e-4, "{}: VCB {}", s.op.label, s.op.vcb);
        assert!(s.op.show.len() == 22 && s.op.gm > 0.0 && s.op.tj_rise > 0.0);
        assert!(s.freqs.iter().zip(c.fit_freqs()).all(|(a, b)| (a / b - 1.0).abs() <= 1e-11));
        assert_eq!(s.freqs.len(), c.fit_freqs().len());
        assert_eq!(s.y3.len(), s.freqs.len());
        steps.push((s.op.label.clone(), s.op.steps.unwrap(), s.op.ic, s.op.tj_rise));
    }
    // every op, and the op inside every ac, converged by the direct Newton iteration: the log
    // holds no stepping sequence and no warning
    assert!(run.log.steppings.is_empty() && run.log.warnings.is_empty(), "{:?}", run.log);
    // Re Y21 at the lowest fit current and the lowest frequency against gm / (1 + gm RE): see
    // y21_against_gm for the formula, what it leaves out and the bound.
    let low = &sweeps[ncold];
    let (dev, bound) = y21_against_gm(&c, &low.op, low.y3[0][(1, 0)].re, low.freqs[0]);
    println!(
        "bench: {} at {:.3e} Hz: Re Y21 {:.6e} S against gm/(1 + gm RE) {:.6e} S: {:+.4}% (bound {:.4}%)",
        low.op.label,
        low.freqs[0],
        low.y3[0][(1, 0)].re,
        low.op.gm / (1.0 + low.op.gm * (low.op.show["re"] + c.wiring.re)),
        100.0 * dev,
        100.0 * bound
    );
    assert!(dev.abs() <= bound, "{dev} against {bound}");
    // The bound is tight enough to see RE or gm wrong by a factor of 2: RE doubled moves the
    // reference by gm RE / (1 + 2 gm RE) of itself (2.1 % here), gm doubled by nearly half.
    let gre = low.op.gm * (low.op.show["re"] + c.wiring.re);
    assert!(gre / (1.0 + 2.0 * gre) > 2.0 * bound, "gm RE {gre}, bound {bound}");
    println!("bench: ngspice {:.3} s, run folder {}", run.ngspice_seconds, run.dir.display());
    for (l, n, ic, tj) in &steps {
        println!("bench: {l}: {n} steps, Ic {ic:.9e} A, Tj rise {tj:.3} K");
    }
    // a second run is a cache hit with the same numbers
    let (again, s2) = runs::run_bench(&c, &plain(&root)).unwrap();
    assert!(again.cached);
    assert_eq!(again.ngspice_seconds, 0.0);
    assert_eq!(s2.len(), sweeps.len());
    assert_eq!(s2.last().unwrap().op, sweeps.last().unwrap().op);
    assert_eq!(s2.last().unwrap().y3, sweeps.last().unwrap().y3);
    assert_eq!(again.log, run.log);
    std::fs::remove_dir_all(&root).unwrap();
}

/// Re Y21 of a hot bench point at frequency `f` against gm / (1 + gm RE): returns
/// (Re Y21 / (gm / (1 + gm RE)) - 1, its bound).
///
/// gm is the instance's (`show`, op record r_gm); RE = re + wiring.re, re the instance's
/// emitter resistance (`showmod`, op record m_re: the card's value at tnom) and wiring.re the
/// placed emitter strap from the configuration. With the collector port on AC ground and the
/// base driven, the hybrid-pi with series base and emitter impedances gives
/// Y21 = (gm - j w Cfb) / (A + j B), with
///   A = 1 + gm RE + (rb + RE)/rpi - w^2 (LB Cin + LE Cpi),
///   B = w (rb Cin + RE Cpi + LE gm + LB/rpi),
/// rb = wiring.rb + rbx + rbi (showmod; VBIC divides rbi by qb >= 1, so the card's rbi is the
/// larger), rpi = 1/gpi = beta/gm, Cpi = cbe, Cin = cbe + cbc + cbep (the capacitances behind
/// rb), Cfb = cbc + cbep (base to collector, cbep through rbp), all from `show`. So
/// Re Y21 = (gm/A0) (A0/A) (1 - w Cfb B/(gm A)) / (1 + (B/A)^2), A0 = 1 + gm RE, and what
/// gm/A0 leaves out is, to first order in each small term,
///   the base resistance with beta (rb + RE)/(rpi A0),
///   the series inductances w^2 (LB Cin + LE Cpi)/A0,
///   the input time constant (B/A0)^2,
///   the feed-through w Cfb B/(gm A0).
/// The pads leave Re Y21 alone to every order: Cpbe and Cpce shunt the driven ports and Cpbc
/// adds -j w Cpbc. The bound is the sum S of the four magnitudes plus S^2 for their products.
/// Left out as smaller still: the collector series resistance under the Early effect
/// (go rc), and re's temperature scaling (the card's xre = -0.42 at the 0.28 K rise of the
/// lowest current moves re by 4e-4 of itself, the ratio by 1e-5).
fn y21_against_gm(c: &radiohbt_extract::config::Config, op: &runs::OpPoint, re_y21: f64, f: f64) -> (f64, f64) {
    let s = |k: &str| op.show[k];
    let w = 2.0 * std::f64::consts::PI * f;
    let gm = op.gm;
    let re = s("re") + c.wiring.re;
    let rb = c.wiring.rb + s("rbx") + s("rbi");
    let rpi = 1.0 / s("gpi");
    let (cpi, cin, cfb) = (s("cbe"), s("cbe") + s("cbc") + s("cbep"), s("cbc") + s("cbep"));
    let (lb, le) = (c.wiring.lb, c.wiring.le);
    let a0 = 1.0 + gm * re;
    let b = w * (rb * cin + re * cpi + le * gm + lb / rpi);
    let terms = [(rb + re) / (rpi * a0), w * w * (lb * cin + le * cpi) / a0, (b / a0).powi(2), w * cfb * b / (gm * a0)];
    let sum: f64 = terms.iter().sum();
    (re_y21 / (gm / a0) - 1.0, sum + sum * sum)
}

#[test]
fn open_run_is_the_pads() {
    let c = cfg();
    let root = fresh_root("open");
    let (run, freqs, y) = runs::run_open(&c, &plain(&root)).unwrap();
    assert_eq!(freqs.len(), c.fit_freqs().len());
    assert!(freqs.iter().zip(c.fit_freqs()).all(|(a, b)| (a / b - 1.0).abs() <= 1e-11));
    let w = &c.wiring;
    let mut worst: f64 = 0.0;
    for (f, y) in freqs.iter().zip(&y) {
        let jw = num_complex::Complex64::new(0.0, 2.0 * std::f64::consts::PI * f);
        for (got, want) in [
            (y[(0, 0)], jw * (w.cpbe + w.cpbc)),
            (y[(0, 1)], -jw * w.cpbc),
            (y[(1, 0)], -jw * w.cpbc),
            (y[(1, 1)], jw * (w.cpce + w.cpbc)),
        ] {
            worst = worst.max((got - want).norm() / want.norm());
        }
    }
    assert!(worst < 1e-9, "worst {worst:e}");
    println!("open: ngspice {:.3} s, worst |Y - jwC|/|jwC| {worst:.2e}", run.ngspice_seconds);
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn reference_run() {
    let c = cfg();
    let root = fresh_root("reference");
    let (run, sweeps) = runs::run_reference(&c, &plain(&root)).unwrap();
    let mut all: Vec<f64> = c.bias.ic.iter().chain(&c.bias.ic_unseen).copied().collect();
    all.sort_by(f64::total_cmp);
    assert_eq!(sweeps.len(), all.len());
    let fit = c.fit_freqs();
    let unseen = c.unseen_freqs();
    for (s, it) in sweeps.iter().zip(&all) {
        assert!((s.op.ic / it - 1.0).abs() <= 1e-4, "{}: Ic {}", s.op.label, s.op.ic);
        assert_eq!(s.freqs.len(), fit.len() + unseen.len());
        for (k, f) in fit.iter().enumerate() {
            assert!((s.freqs[2 * k] / f - 1.0).abs() <= 1e-11);
        }
        for (k, f) in unseen.iter().enumerate() {
            assert!((s.freqs[2 * k + 1] / f - 1.0).abs() <= 1e-11);
        }
    }
    println!("reference: ngspice {:.3} s", run.ngspice_seconds);
    assert!(run.log.steppings.is_empty() && run.log.warnings.is_empty(), "{:?}", run.log);
    for s in &sweeps {
        println!("reference: {}: {} steps", s.op.label, s.op.steps.unwrap());
    }
    // the reference deck's device and wiring agree with the bench's
    let bench = runs::render_deck(DeckKind::Bench, &c, &plain(&root)).unwrap();
    assert_eq!(deck::device_lines(&bench).unwrap(), deck::device_lines(&run.deck_text).unwrap());
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn twin_run_thermal_share_falls_with_frequency() {
    let c = cfg();
    let root = fresh_root("twin");
    let (run, freqs, shares) = runs::run_twin(&c, &plain(&root)).unwrap();
    assert_eq!(freqs.len(), shares.len());
    assert!((freqs[0] / (c.frequency.start / runs::TWIN_START_BELOW_FIT) - 1.0).abs() < 1e-9);
    let at = |f0: f64| {
        let k = freqs.iter().position(|f| (f / f0 - 1.0).abs() < 1e-6).unwrap();
        shares[k]
    };
    let (lo, hi) = (at(1e8), at(c.frequency.start));
    for e in 0..4 {
        assert!(lo[e] > hi[e], "entry {e}: {} at 100 MHz, {} at start", lo[e], hi[e]);
    }
    println!("twin: ngspice {:.3} s", run.ngspice_seconds);
    assert!(run.log.steppings.is_empty() && run.log.warnings.is_empty(), "{:?}", run.log);
    let rule = radiohbt_extract::pipeline::thermal_rule(&freqs, &shares, c.frequency.start).unwrap();
    println!("twin: {:.4}% at the start, lowest passing {:.4e} Hz", rule.share_at_start_pct, rule.lowest_passing_hz);
    for f0 in [1e8, 1e9, 6.30957344480193e9, 1e10, 1e11] {
        let s = at(f0);
        println!(
            "twin: {f0:.3e} Hz: Z11 {:.3}%  Z12 {:.3}%  Z21 {:.3}%  Z22 {:.3}%",
            100.0 * s[0],
            100.0 * s[1],
            100.0 * s[2],
            100.0 * s[3]
        );
    }
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn twin_share_against_dc_operating_points() {
    // The second figure of the thermal share (issue 7, item 2): at the twin grid's first
    // frequency (start / runs::TWIN_START_BELOW_FIT, 100 Hz here, where the thermal node
    // follows the bias fully), the twin's share against the share that the free device's DC
    // operating points give by central differences. The bound of each entry is derived in
    // runs::thermal_second (steps h and 2h, O(h^2) in closed form, and the frequency's distance
    // from the thermal pole); thermal_second refuses a bound that would not catch a factor of 2.
    let c = cfg();
    let root = fresh_root("twin2");
    let (run, freqs, _) = runs::run_twin(&c, &plain(&root)).unwrap();
    let s = runs::twin_second_figure(&run, &c).unwrap();
    assert_eq!(s.f_low, freqs[0]);
    println!(
        "twin second figure at {:.3e} Hz: rth {:.1} K/W, cth {:.3e} J/K, f_th {:.4e} Hz, loop gain L {:.4}, Y pole {:.4e} Hz, Z pole {:.4e} Hz",
        s.f_low, s.rth, s.cth, s.f_th, s.loop_gain, s.f_y, s.f_z
    );
    println!(
        "twin second figure: O(h^2) term from h and 2h {:.3e} of |Y| (the steepest junction gives {:.3e}); e_h {:.3e}",
        s.richardson, s.richardson_max, s.e_h
    );
    let dc = runs::read_twin_dc(&run.dir).unwrap();
    let zdc = runs::fd_y(&dc, false, 1).unwrap().try_inverse().unwrap();
    let zheld = runs::fd_y(&dc, true, 1).unwrap().try_inverse().unwrap();
    let z = |m: &nalgebra::Matrix2<f64>| format!("Z11 {:.1}, Z12 {:.1}, Z21 {:.1}, Z22 {:.1} Ohm", m[(0, 0)], m[(0, 1)], m[(1, 0)], m[(1, 1)]);
    println!("twin second figure: det Ydc / det Yheld {:.4}; DC points, free: {}; held: {}", s.det_ratio, z(&zdc), z(&zheld));
    let names = ["Z11", "Z12", "Z21", "Z22"];
    for k in 0..4 {
        println!(
            "twin second figure: {}: share AC {:.4}%, DC {:.4}%, |AC - DC| / DC {:.4}% against its bound {:.4}%; held DC Z against frozen AC Z {:.3e} against {:.3e}; Re dY(AC) / dY(DC) {:.5}",
            names[k],
            100.0 * s.share_ac[k],
            100.0 * s.share_dc[k],
            100.0 * (s.share_ac[k] - s.share_dc[k]).abs() / s.share_dc[k],
            100.0 * s.bound[k] / s.share_dc[k],
            s.held_err[k],
            s.held_bound[k],
            s.dy_ratio[k]
        );
    }
    println!(
        "twin second figure: DC dY against u v^T / (g (1 - L)) {:.3e}; -(1 - L)/(1 + L) = {:.5}",
        s.dc_rank_one_err,
        -(1.0 - s.loop_gain) / (1.0 + s.loop_gain)
    );
    // Without the thermal loop (the held device's DC Z against the frozen twin's AC Z) the two
    // simulations agree within the same kind of bound.
    for k in 0..4 {
        assert!(s.held_err[k] <= s.held_bound[k], "{}: {} against {}", names[k], s.held_err[k], s.held_bound[k]);
    }
    let (k, d, b) = s.worst();
    println!("twin second figure: worst {}: {:.4}% against {:.4}%", names[k], 100.0 * d, 100.0 * b);
    radiohbt_extract::listed::hold("twin_share_vs_dc", 100.0 * d, 100.0 * b);
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn twin_share_of_the_device_without_its_wiring() {
    // The plan's figures for the twin at 2.5 mA (26 % at 1 GHz, 0.65 % at 6.3 GHz, 0.26 % at
    // 10 GHz, Z11) against this configuration's (docs/method.md section 7): the same twin with
    // the placed pads and series wiring taken out (1e-21 F, 1e-3 Ohm, 1e-18 H; a smaller
    // resistance leaves its current to rounding, past the terminal currents' KCL check) gives the
    // plan's figures to the digits they are given in, so that each must lie within half a unit
    // of their last digit. Printed beside them: bn open as well as on the emitter, and |Z21/Z11|
    // of the frozen twin, which the Z11 share follows (Z11 is taken with the collector port
    // open, so the collector swing Z21 i1 drives the power Ic Z21 i1 into 1/(j w cth)).
    let mut bare = cfg();
    let w = &mut bare.wiring;
    (w.cpbe, w.cpbc, w.cpce) = (1e-21, 1e-21, 1e-21);
    (w.rb, w.re, w.rc) = (1e-3, 1e-3, 1e-3);
    (w.lb, w.le, w.lc) = (1e-18, 1e-18, 1e-18);
    let root = fresh_root("twin-bare");
    let fs = [1e9, 6.30957344480193e9, 1e10];
    let mut z11 = Vec::new();
    for (name, c) in [("configured", cfg()), ("without wiring", bare)] {
        let (run, _, _) = runs::run_twin(&c, &plain(&root)).unwrap();
        let grid = runs::twin_freqs(&c).unwrap();
        let (freqs, free, frozen) = runs::read_twin_ac(&run.dir, &grid).unwrap();
        let mut row = Vec::new();
        for f0 in fs {
            let k = freqs.iter().position(|f| (f / f0 - 1.0).abs() < 1e-6).unwrap();
            let gnd = runs::thermal_shares(&twoport::y2_bn_grounded(&free[k]), &twoport::y2_bn_grounded(&frozen[k])).unwrap();
            let (zf, zz) = (twoport::z2_bn_open(&free[k]).unwrap(), twoport::z2_bn_open(&frozen[k]).unwrap());
            let open = (zf[(0, 0)] - zz[(0, 0)]).norm() / zz[(0, 0)].norm();
            let zg = twoport::y_to_z(&twoport::y2_bn_grounded(&frozen[k])).unwrap();
            println!(
                "twin {name}: {f0:.4e} Hz: Z11 share {:.4}% (bn on the emitter), {:.4}% (bn open); frozen |Z11| {:.2} Ohm, |Z21| {:.1} Ohm, |Z21/Z11| {:.2}",
                100.0 * gnd[0],
                100.0 * open,
                zg[(0, 0)].norm(),
                zg[(1, 0)].norm(),
                zg[(1, 0)].norm() / zg[(0, 0)].norm()
            );
            row.push(gnd[0]);
        }
        z11.push(row);
    }
    println!("twin: Z11 share without wiring over configured: {:.3} {:.3} {:.3}", z11[1][0] / z11[0][0], z11[1][1] / z11[0][1], z11[1][2] / z11[0][2]);
    for (got, (plan, half)) in z11[1].iter().zip([(0.26, 0.005), (0.0065, 0.00005), (0.0026, 0.00005)]) {
        assert!((got - plan).abs() <= half, "{got} against the plan's {plan}");
    }
    std::fs::remove_dir_all(&root).unwrap();
}

const RC_DECK: &str = "* rc\nr1 a 0 1k\nc1 a 0 1p\nv1 a 0 dc 0 ac 1\n.control\nset wr_vecnames\nset wr_singlescale\noption numdgt=15\nac dec 10 1e6 1e9\nwrdata rc.dat i(v1)\n.endc\n.end\n";

#[test]
fn a_deck_with_an_error_line_fails() {
    let root = fresh_root("error");
    let deck = RC_DECK.replace("r1 a 0 1k\n", "r1 a 0 1k\n.lib cornerHBT.lib hbt_nokit\n");
    let e = ngspice::run_fresh(&root, "e0", "probe", &deck, &[Expected::data("rc.dat", 31)]).unwrap_err();
    assert!(matches!(e, NgspiceError::Log { .. } | NgspiceError::Exit { .. }), "{e}");
    println!("error deck: {e}");
    let deck = RC_DECK.replace("wrdata rc.dat i(v1)", "wrdata rc.dat i(v9)");
    let e = ngspice::run_fresh(&root, "e1", "probe", &deck, &[Expected::data("rc.dat", 31)]).unwrap_err().to_string();
    assert!(e.contains("probe run:") && e.contains("ngspice.log: line"), "{e}");
    std::fs::remove_dir_all(&root).unwrap();
}

/// The committed case deck tests/cases/ngspice/kept_warning.sp (robust_09's wiring, one cold point,
/// the instance not flagged off): the direct Newton iteration stops on a singular matrix, dynamic
/// gmin stepping completes, and the log holds no temperature-limiting note (which voids a run).
fn kept_warning_deck() -> String {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice/kept_warning.sp");
    std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

#[test]
fn kept_warnings_travel_with_a_cache_hit() {
    let root = fresh_root("kept");
    let expected = [Expected::record("ic.txt")];
    let deck = kept_warning_deck();
    let a = ngspice::run_deck(&root, None, "probe", &deck, &expected).unwrap();
    assert!(!a.cached);
    assert_eq!(a.log.steppings.len(), 1, "{:?}", a.log);
    assert!(a.log.steppings[0].method == ngspice::Stepping::DynamicGmin && a.log.steppings[0].completed);
    assert_eq!(a.log.warnings.len(), 1, "{:?}", a.log);
    assert!(a.log.warnings[0].text.starts_with("Warning: singular matrix:"), "{:?}", a.log.warnings[0]);
    assert!(a.log.warnings[0].file.ends_with("ngspice.log"));
    let b = ngspice::run_deck(&root, None, "probe", &deck, &expected).unwrap();
    assert!(b.cached);
    assert_eq!(b.log.steppings.len(), 1);
    assert_eq!(b.log.warnings.len(), 1);
    assert_eq!((b.log.warnings[0].line, &b.log.warnings[0].text), (a.log.warnings[0].line, &a.log.warnings[0].text));
    assert!(b.log.warnings[0].file.starts_with(root.join("cache").to_str().unwrap()), "{}", b.log.warnings[0].file);
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn a_failed_homotopy_fails_the_run() {
    // The committed deck whose operating point has no solution: the log's finding is the error.
    let deck = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice/failed_homotopy.sp")).unwrap();
    let root = fresh_root("homotopy");
    let e = ngspice::run_fresh(&root, "h0", "probe", &deck, &[]).unwrap_err().to_string();
    assert!(e.contains("ngspice.log: line 11: failed homotopy (every stepping method failed): Warning: Dynamic gmin stepping failed"), "{e}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn short_missing_and_extra_files_fail() {
    let root = fresh_root("files");
    ngspice::run_fresh(&root, "f0", "probe", RC_DECK, &[Expected::data("rc.dat", 31)]).unwrap();
    let e = ngspice::run_fresh(&root, "f1", "probe", RC_DECK, &[Expected::data("rc.dat", 32)]).unwrap_err().to_string();
    assert!(e.contains("rc.dat: short: 31 data rows, the grid has 32"), "{e}");
    let e = ngspice::run_fresh(&root, "f2", "probe", RC_DECK, &[Expected::data("rc.dat", 31), Expected::data("rc2.dat", 31)])
        .unwrap_err()
        .to_string();
    assert!(e.contains("rc2.dat: missing"), "{e}");
    let deck = RC_DECK.replace("wrdata rc.dat i(v1)", "wrdata rc.dat i(v1)\nwrdata old.dat i(v1)");
    let e = ngspice::run_fresh(&root, "f3", "probe", &deck, &[Expected::data("rc.dat", 31)]).unwrap_err().to_string();
    assert!(e.contains("extra file(s) the deck should not write: old.dat"), "{e}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn a_bias_point_that_does_not_converge_fails_by_name() {
    // 1e-30 A lies below the device's leakage: 40 clamped steps cannot reach it.
    let mut v = bench_vars();
    v.insert("ncold".into(), "1".into());
    v.insert("cold_vr".into(), deck::num(0.0));
    v.insert("nic".into(), "2".into());
    v.insert("ic_targets".into(), format!("{} {}", deck::num(2e-5), deck::num(1e-30)));
    let text = deck::render("bench.sp.tpl", &v).unwrap();
    let rows = cfg().fit_freqs().len();
    let expected: Vec<Expected> = (0..3)
        .flat_map(|kk| {
            [
                Expected::record(format!("op_{kk}.txt")),
                Expected::record(format!("show_{kk}.txt")),
                Expected::data(format!("bias_{kk}_p1.dat"), rows),
                Expected::data(format!("bias_{kk}_p2.dat"), rows),
                Expected::data(format!("bias_{kk}_p3.dat"), rows),
            ]
        })
        .collect();
    let root = fresh_root("noconv");
    let e = ngspice::run_fresh(&root, "n0", "bench", &text, &expected).unwrap_err();
    let s = e.to_string();
    assert!(matches!(e, NgspiceError::NotConverged { .. }), "{s}");
    assert!(s.contains("point 2 target 1E-30 A") && s.contains("after 40 steps"), "{s}");
    // and through the cache, nothing is stored
    let e = ngspice::run_deck(&root, None, "bench", &text, &expected).unwrap_err();
    assert!(matches!(e, NgspiceError::NotConverged { .. }), "{e}");
    assert!(!root.join("cache").exists() || std::fs::read_dir(root.join("cache")).unwrap().next().is_none());
    std::fs::remove_dir_all(&root).unwrap();
}

/// The bench template with its lists overridden: `cold` reverse volts, then `ics` fit currents.
fn bench_deck_of(cold: &[f64], ics: &[f64]) -> String {
    let mut v = bench_vars();
    let list = |xs: &[f64]| xs.iter().map(|&x| deck::num(x)).collect::<Vec<_>>().join(" ");
    v.insert("ncold".into(), cold.len().to_string());
    v.insert("cold_vr".into(), list(cold));
    v.insert("nic".into(), ics.len().to_string());
    v.insert("ic_targets".into(), list(ics));
    deck::render("bench.sp.tpl", &v).unwrap()
}

#[test]
fn bench_deck_of_one_point() {
    // One cold point alone, then one fit current alone, from the bench template with its lists
    // and counts overridden; each runs and reads back like a point of the full bench.
    let c = cfg();
    let grid = c.fit_freqs();
    let root = fresh_root("one");
    let cold = bench_deck_of(&[0.5], &[]);
    assert!(cold.contains("\ncompose s_coldvr values 0 5.0000000000000000e-1\n"), "{cold}");
    assert!(cold.contains("\ncompose s_ictgt values 0 \n"), "{cold}");
    let o = ngspice::run_fresh(&root, "c1", "bench", &cold, &runs::expected_point_files(0, grid.len())).unwrap();
    let s = runs::read_point(&o.dir, 0, &c, "cold VR=0.5 V", Some(0.5), None, &grid).unwrap();
    assert_eq!(s.op.cold_reverse, Some(0.5));
    assert!((s.op.vbe + 0.5).abs() <= 1e-3 && (s.op.vcb - 0.5).abs() <= 1e-3, "{:?}", s.op);
    assert_eq!(s.y3.len(), grid.len());
    let hot = bench_deck_of(&[], &[3e-4]);
    let o = ngspice::run_fresh(&root, "h1", "bench", &hot, &runs::expected_point_files(0, grid.len())).unwrap();
    let s = runs::read_point(&o.dir, 0, &c, "fit Ic=3e-4 A", None, Some(3e-4), &grid).unwrap();
    assert!((s.op.ic / 3e-4 - 1.0).abs() <= 1e-4, "{:?}", s.op);
    assert!(s.op.steps.unwrap() >= 1);
    println!("one point: cold VR 0.5 V and fit Ic 3e-4 A ({} steps), each in its own ngspice run", s.op.steps.unwrap());
    // a count that disagrees with its list fails the run on the deck's own error line
    let mut v = bench_vars();
    v.insert("ncold".into(), "2".into());
    v.insert("cold_vr".into(), deck::num(0.5));
    v.insert("nic".into(), "0".into());
    v.insert("ic_targets".into(), String::new());
    let bad = deck::render("bench.sp.tpl", &v).unwrap();
    let e = ngspice::run_fresh(&root, "b1", "bench", &bad, &runs::expected_point_files(0, grid.len())).unwrap_err().to_string();
    assert!(e.contains("the cold list holds 1 points, its count says 2"), "{e}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn side_by_side_runs_use_different_folders() {
    let root = fresh_root("side");
    let r2 = root.clone();
    let a = std::thread::spawn(move || ngspice::run_fresh(&r2, "samekey", "probe", RC_DECK, &[Expected::data("rc.dat", 31)]));
    let b = ngspice::run_fresh(&root, "samekey", "probe", RC_DECK, &[Expected::data("rc.dat", 31)]).unwrap();
    let a = a.join().unwrap().unwrap();
    assert_ne!(a.dir, b.dir);
    assert_eq!(std::fs::read(a.dir.join("rc.dat")).unwrap(), std::fs::read(b.dir.join("rc.dat")).unwrap());
    // and two cached runs of one deck side by side both succeed
    let r3 = root.clone();
    let c = std::thread::spawn(move || ngspice::run_deck(&r3, None, "probe", RC_DECK, &[Expected::data("rc.dat", 31)]));
    let d = ngspice::run_deck(&root, None, "probe", RC_DECK, &[Expected::data("rc.dat", 31)]).unwrap();
    let c = c.join().unwrap().unwrap();
    assert!(c.dir.join("rc.dat").is_file() && d.dir.join("rc.dat").is_file());
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn signoff_corner_refused_before_any_run() {
    // Outside sign-off's own environment SIGNOFF_TEMP is unset here: the run is refused, and
    // no run folder is made.
    if std::env::var_os("SIGNOFF_TEMP").is_some() {
        panic!("SIGNOFF_TEMP is set in the test's environment; this test needs it unset");
    }
    let root = fresh_root("signoff");
    let header = root.join("header.spice");
    std::fs::write(&header, ".lib cornerHBT.lib hbt_typ\n.temp 85\n").unwrap();
    let netlist = root.join("cells.spice");
    std::fs::write(&netlist, runs::write_dut(&cfg(), "cell").unwrap()).unwrap();
    let ctx = RunCtx { root: root.clone(), header: Some(header), netlist: Some(netlist) };
    let e = runs::run_bench(&cfg(), &ctx).unwrap_err().to_string();
    assert!(e.contains("SIGNOFF_TEMP is required"), "{e}");
    assert!(!root.join("runs").exists());
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn dut_netlist_loads_in_ngspice() {
    let c = cfg();
    let root = fresh_root("dut");
    let cell = runs::write_dut(&c, "npn13g2_nx1_typ_cell").unwrap();
    std::fs::write(root.join("cell.sp"), &cell).unwrap();
    let deck = format!(
        "* dut\n.lib cornerHBT.lib hbt_typ\n.include \"{}\"\nvb b 0 dc 0.85\nvc c 0 dc 1.4\nxd c b 0 0 npn13g2_nx1_typ_cell\n\
         .control\noption numdgt=15\nop\nprint -i(vc) > ic.txt\n.endc\n.end\n",
        root.join("cell.sp").display()
    );
    let o = ngspice::run_fresh(&root.join("runs"), "d0", "dut", &deck, &[Expected::record("ic.txt")]).unwrap();
    let t = std::fs::read_to_string(o.dir.join("ic.txt")).unwrap();
    let ic: f64 = t.split('=').nth(1).unwrap().trim().parse().unwrap();
    assert!(ic > 1e-4 && ic < 3e-3, "{ic}");
    std::fs::remove_dir_all(&root).unwrap();
}

#[test]
fn ngspice_grid_equals_log_grid_where_the_floor_rounds_down() {
    // Given log_grid's own last point as its stop, ngspice took one step less on the first two
    // grids (floor of 14.999999999999998); the decks' stop is raised by runs::STOP_NUDGE.
    let root = fresh_root("grid");
    for (pd, start, stop) in [(13, 1.7e10, 2.5e11), (25, 1.7e10, 2.5e11), (20, 1e10, 3e11)] {
        let mut c = cfg();
        c.frequency.per_decade = pd;
        c.frequency.start = start;
        c.frequency.stop = stop;
        let (_, freqs, _) = runs::run_open(&c, &plain(&root)).unwrap();
        let want = c.fit_freqs();
        assert_eq!(freqs.len(), want.len(), "per_decade {pd}, {start:e} to {stop:e} Hz");
        assert!(freqs.iter().zip(&want).all(|(a, b)| (a / b - 1.0).abs() <= 1e-11));
    }
    std::fs::remove_dir_all(&root).unwrap();
}

// ---- The delay deck (issue 9, finding D19) ----

#[test]
fn delay_deck_renders_with_its_grid() {
    let c = cfg();
    let ctx = plain(Path::new("/unused"));
    let t = runs::render_deck(DeckKind::Delay, &c, &ctx).unwrap();
    assert!(t.contains("set num_threads=1") && t.contains("option numdgt=15"));
    assert!(t.contains("\n.lib cornerHBT.lib hbt_typ\n") && t.contains("\n* .include \"none\"\n"));
    // 100 MHz to 1 THz at 20 points a decade, the stop raised by STOP_NUDGE as in every deck
    let grid = runs::delay_freqs(&c);
    assert_eq!(grid.len(), 81);
    assert_eq!((grid[0], runs::delay_per_decade(&c)), (1e8, 20));
    assert!((grid[80] / 1e12 - 1.0).abs() < 1e-12, "{}", grid[80]);
    let ac = format!("ac dec 20 {} {}", deck::num(1e8), deck::num(grid[80] * (1.0 + runs::STOP_NUDGE)));
    assert_eq!(t.matches(&ac).count(), 3, "{ac}");
    assert!(!t.contains(&deck::num(c.frequency.start)), "the fit grid's start is not the delay deck's");
    // every fit current, the frozen twin on TWIN_FREEZE_F, the twin's tolerances
    assert!(t.contains(&format!("\ncompose s_ictgt values {}\n", c.bias.ic.iter().map(|&x| deck::num(x)).collect::<Vec<_>>().join(" "))));
    assert!(t.contains("\nlet s_nic = 10\n"));
    assert!(t.contains("\nxqf cdf bdf edf bnf tf npn13G2_5t ") && t.contains("\nCthf tf 0 1.0000000000000000e0\n"));
    assert!(t.contains("\noption reltol=1.0000000000000001e-9 vntol=9.9999999999999998e-13 abstol=1.0000000000000001e-15\n"), "{t}");
    // the device and wiring lines are the bench's
    let bench = runs::render_deck(DeckKind::Bench, &c, &ctx).unwrap();
    assert_eq!(deck::device_lines(&t).unwrap(), deck::device_lines(&bench).unwrap());
    // a denser configuration grid carries over; a sparser one keeps 20 a decade
    let mut d = c.clone();
    d.frequency.per_decade = 40;
    assert_eq!(runs::delay_freqs(&d).len(), 161);
    assert_eq!(runs::render_deck(DeckKind::Delay, &d, &ctx).unwrap().matches("ac dec 40 ").count(), 3);
    d.frequency.per_decade = 10;
    assert_eq!(runs::delay_freqs(&d).len(), 81);
    // under sign-off the header and the cell netlist stand in for the kit's lines
    let s = RunCtx { root: "/x".into(), header: Some("/so/header.spice".into()), netlist: Some("/so/cells.spice".into()) };
    let t = runs::render_deck(DeckKind::Delay, &c, &s).unwrap();
    assert!(t.contains("\n* .lib cornerHBT.lib") && t.contains("\n.include \"/so/header.spice\"\n.include \"/so/cells.spice\"\n"));
    // no fit current: refused before any run
    let mut e = c.clone();
    e.bias.ic.clear();
    assert!(runs::render_deck(DeckKind::Delay, &e, &ctx).unwrap_err().to_string().contains("no fit current"));
}

#[test]
fn delay_f_start_is_the_lowest_point_of_the_passing_top_run() {
    let f: Vec<f64> = (0..6).map(|k| 1e8 * 10f64.powi(k)).collect();
    // the bound is pipeline::THERMAL_SHARE_MAX_PCT = 0.5 %, shares as fractions
    let at = radiohbt_extract::pipeline::THERMAL_SHARE_MAX_PCT / 100.0;
    let inside = at * (1.0 - 1e-9);
    let past = at * (1.0 + 1e-9);
    assert_eq!(runs::delay_f_start("b", &f, &[0.3, 0.02, inside, 0.001, 1e-4, 1e-5]).unwrap(), 1e10);
    assert_eq!(runs::delay_f_start("b", &f, &[0.3, 0.02, past, 0.001, 1e-4, 1e-5]).unwrap(), 1e11);
    // a share above the bound above a passing stretch moves f_start up past it
    assert_eq!(runs::delay_f_start("b", &f, &[1e-4, 1e-4, 1e-4, 0.02, 1e-4, 1e-5]).unwrap(), 1e12);
    assert_eq!(runs::delay_f_start("b", &f, &[1e-4; 6]).unwrap(), 1e8);
    // a sweep whose share never passes fails by name
    let e = runs::delay_f_start("delay Ic=2e-5 A", &f, &[0.3, 0.2, 0.1, 0.05, 0.02, past]).unwrap_err().to_string();
    assert!(e.contains("delay Ic=2e-5 A: the dynamic thermal share never passes") && e.contains("at the top frequency 1e13 Hz"), "{e}");
    // garbled inputs fail
    assert!(runs::delay_f_start("b", &f, &[1e-4; 5]).is_err());
    assert!(runs::delay_f_start("b", &[], &[]).is_err());
    assert!(runs::delay_f_start("b", &f, &[1e-4, 1e-4, f64::NAN, 1e-4, 1e-4, 1e-4]).unwrap_err().to_string().contains("NaN"));
    assert!(runs::delay_f_start("b", &f, &[1e-4, 1e-4, -1e-4, 1e-4, 1e-4, 1e-4]).is_err());
    let mut g = f.clone();
    g.swap(2, 3);
    assert!(runs::delay_f_start("b", &g, &[1e-4; 6]).unwrap_err().to_string().contains("grid point 3"));
}

/// |h21| of a single pole, h0 / |1 + j f/fb|.
fn single_pole(h0: f64, fb: f64, f: f64) -> num_complex::Complex64 {
    num_complex::Complex64::new(h0, 0.0) / num_complex::Complex64::new(1.0, f / fb)
}

#[test]
fn h21_crossing_of_a_single_pole_off_the_grid() {
    // h21 = h0/(1 + j f/fb) crosses 1 at f1 = fb sqrt(h0^2 - 1) exactly.
    // Bound on the log-log interpolation: with x = ln f, y(x) = ln|h21| = ln h0 - ln(1 + e^(2u))/2,
    // u = x - ln fb, so y' = -s and y'' = -2 s (1 - s), s = (f/fb)^2 / (1 + (f/fb)^2) rising in f.
    // The chord through the grid points (x0, y0), (x1, y1) around the crossing departs from y
    // by at most eps = (x1 - x0)^2 / 8 max|y''| on the interval, and the chord's zero x^ against
    // y's zero x*: |y(x^)| <= eps and |y(x^) - y(x*)| >= min|y'| |x^ - x*|, so
    // |x^ - x*| <= eps / min|y'| = eps / s(f0), and max|y''| <= 2 s(1 - s) at f0 when s(f0) >= 1/2
    // (s(1 - s) falls above 1/2), else 1/2. The frequency: |f^/f1 - 1| <= exp(|x^ - x*|) - 1.
    for (h0, fb, per_decade) in [(37.0, 2.3e9, 20u32), (120.0, 2.1e8, 20), (12.0, 2e9, 3), (1.5, 1e10, 2)] {
        let f1 = fb * (h0 * h0 - 1.0f64).sqrt();
        let freqs = radiohbt_extract::config::log_grid(1e8, 1e12, per_decade);
        let h: Vec<_> = freqs.iter().map(|&f| single_pole(h0, fb, f)).collect();
        let got = runs::h21_unity_crossing(&freqs, &h).unwrap();
        let k = freqs.iter().position(|&f| f > f1).unwrap() - 1;
        assert!(freqs.iter().all(|f| (f / f1 - 1.0).abs() > 1e-3), "f1 {f1:e} lies on the grid");
        let s = |f: f64| (f / fb).powi(2) / (1.0 + (f / fb).powi(2));
        let s0 = s(freqs[k]);
        let ypp = if s0 >= 0.5 { 2.0 * s0 * (1.0 - s0) } else { 0.5 };
        let eps = (freqs[k + 1] / freqs[k]).ln().powi(2) / 8.0 * ypp;
        let bound = (eps / s0).exp() - 1.0;
        let err = (got / f1 - 1.0).abs();
        println!("single pole h0 {h0}, fb {fb:e} Hz, {per_decade}/decade: crossing {got:.6e} Hz against {f1:.6e} Hz, {err:.3e} (bound {bound:.3e})");
        assert!(err <= bound, "{err:e} against {bound:e}");
        // and the bound catches a factor of 2
        assert!(bound < 0.5, "{bound}");
    }
}

#[test]
fn h21_crossing_picks_the_first_fall_in_both_orders_and_fails_without_one() {
    let c = |m: f64| num_complex::Complex64::new(0.0, m);
    let f = [1e9, 2e9, 4e9, 8e9, 16e9];
    // two falls through 1, the steeper first, then the shallower first: each time the first
    let a = runs::h21_unity_crossing(&f, &[c(4.0), c(0.25), c(4.0), c(0.5), c(0.5)]).unwrap();
    assert!((a / (1e9 * 2f64.powf(0.5)) - 1.0).abs() < 1e-12, "{a:e}");
    let b = runs::h21_unity_crossing(&f, &[c(4.0), c(0.5), c(4.0), c(0.25), c(0.25)]).unwrap();
    assert!((b / (1e9 * 2f64.powf(2.0 / 3.0)) - 1.0).abs() < 1e-12, "{b:e}");
    // a rise through 1 is not a fall: the fall after it is taken
    let r = runs::h21_unity_crossing(&f, &[c(0.5), c(2.0), c(2.0), c(0.5), c(0.5)]).unwrap();
    assert!((r / (4e9 * 2f64.powf(0.5)) - 1.0).abs() < 1e-12, "{r:e}");
    // exactly 1 at a grid point with a fall after it
    assert_eq!(runs::h21_unity_crossing(&f, &[c(2.0), c(1.0), c(0.5), c(0.2), c(0.1)]).unwrap(), 2e9);
    // no crossing: above 1 throughout, below 1 throughout, a rise alone
    for m in [[3.0, 2.5, 2.0, 1.5, 1.0 + 1e-12], [0.9, 0.8, 0.7, 0.6, 0.5], [0.5, 0.8, 1.0, 1.2, 1.5]] {
        let h: Vec<_> = m.iter().map(|&x| c(x)).collect();
        let e = runs::h21_unity_crossing(&f, &h).unwrap_err().to_string();
        assert!(e.contains("|h21| does not fall through 1 between 1e9 Hz and 1.6e10 Hz"), "{e}");
    }
    // garbled inputs
    assert!(runs::h21_unity_crossing(&f[..4], &[c(2.0), c(0.5), c(0.4), c(0.3), c(0.2)]).is_err());
    assert!(runs::h21_unity_crossing(&f[..1], &[c(2.0)]).is_err());
    assert!(runs::h21_unity_crossing(&f, &[c(2.0), c(f64::NAN), c(0.5), c(0.2), c(0.1)]).unwrap_err().to_string().contains("NaN"));
    assert!(runs::h21_unity_crossing(&f, &[c(2.0), c(0.0), c(0.5), c(0.2), c(0.1)]).is_err());
    assert!(runs::h21_unity_crossing(&[1e9, 2e9, 2e9, 8e9, 16e9], &[c(2.0), c(1.5), c(0.5), c(0.2), c(0.1)]).unwrap_err().to_string().contains("grid point 2"));
}

#[test]
fn delay_run() {
    // The delay deck on the shipped configuration: per fit current f_start, the frequency where
    // the pad-de-embedded |h21| (the placed pads from the configuration, bn on the emitter)
    // falls through 1, and the top of the grid. The delay analysis compares its extrapolated
    // fT with this crossing (issue 9, second figures).
    let c = cfg();
    let root = fresh_root("delay");
    let (run, sweeps) = runs::run_delay(&c, &plain(&root)).unwrap();
    assert!(!run.cached);
    assert_eq!(sweeps.len(), c.bias.ic.len());
    let grid = runs::delay_freqs(&c);
    println!("delay: ngspice {:.3} s, {} points a bias, run folder {}", run.ngspice_seconds, grid.len(), run.dir.display());
    for (s, it) in sweeps.iter().zip(&c.bias.ic) {
        assert_eq!(s.ic_target, *it);
        assert!((s.op.ic / it - 1.0).abs() <= 1e-4 && (s.op.vcb - c.bias.vcb).abs() <= 1e-4, "{:?}", s.op);
        assert_eq!((s.freqs.len(), s.y3.len(), s.y3_frozen.len(), s.share.len()), (grid.len(), grid.len(), grid.len(), grid.len()));
        assert!(s.freqs.iter().zip(&grid).all(|(a, b)| (a / b - 1.0).abs() <= 1e-11));
        let h21 = runs::delay_h21(&c, s, runs::H21Deembed::Pads).unwrap();
        let ft = runs::h21_unity_crossing(&s.freqs, &h21).unwrap();
        let bare = runs::delay_h21(&c, s, runs::H21Deembed::PadsAndSeries).unwrap();
        let ft_bare = runs::h21_unity_crossing(&s.freqs, &bare).unwrap();
        // for orientation: f |h21| at the last grid point where |h21| is 10 or more (20 dB)
        let m = h21.iter().rposition(|h| h.norm() >= 10.0).unwrap();
        let k = s.freqs.iter().position(|f| *f >= s.f_start).unwrap();
        println!(
            "delay: {}: Ic {:.6e} A, Tj rise {:.3} K, {} steps; f_start {:.4e} Hz (share {:.4}% there, {:.4}% a point below); |h21| = 1 at {:.4e} Hz (pads off), {:.4e} Hz (pads and series wiring off, bn open); f|h21| {:.4e} Hz at {:.4e} Hz; top {:.4e} Hz, |h21| {:.4} there",
            s.label,
            s.op.ic,
            s.op.tj_rise,
            s.op.steps.unwrap(),
            s.f_start,
            100.0 * s.share[k],
            if k > 0 { 100.0 * s.share[k - 1] } else { f64::NAN },
            ft,
            ft_bare,
            s.freqs[m] * h21[m].norm(),
            s.freqs[m],
            s.freqs.last().unwrap(),
            h21.last().unwrap().norm()
        );
        // the crossing lies inside the sweep, above its f_start
        assert!(ft > s.f_start && ft < *s.freqs.last().unwrap(), "{ft:e}");
        assert!(ft_bare > s.f_start && ft_bare < *s.freqs.last().unwrap(), "{ft_bare:e}");
    }
    assert!(run.log.steppings.is_empty() && run.log.warnings.is_empty(), "{:?}", run.log);
    // Against the thermal twin (a second run of the same two circuits at the top fit current,
    // its grid from start/1e8 to the top of the fit grid at the same density, so that every
    // delay frequency up to that top lies on it): the worst of the nine shares per frequency,
    // and the lowest frequency from which they pass. The two runs reach the top current by
    // different search paths, each within 1e-4 of it, so that their shares differ by a little.
    // The thermal part of Z is rth times (dI/dT)(dP/dV) over the loop, each factor at most
    // proportional to Ic near a fixed VBE (the junction currents' temperature derivative, the
    // dissipated power's voltage derivative), against |Z| that falls at most as 1/Ic (the
    // emitter entries, re = n Vt/Ic): the share goes at most as Ic^3 (est.), so that a relative
    // difference d in Ic moves it by at most 3 d of itself. The f_start's are compared where the
    // shares at f_start and a point below lie outside the bound by more than that in both runs.
    let (twin, tf, tshares) = runs::run_twin(&c, &plain(&root)).unwrap();
    let top = sweeps.last().unwrap();
    let ic_twin = runs::read_records(&twin.dir.join("op_twin.txt")).unwrap()["r_ic"];
    let margin = 3.0 * (ic_twin / top.op.ic - 1.0).abs();
    let bound = radiohbt_extract::pipeline::THERMAL_SHARE_MAX_PCT / 100.0;
    let mut worst_rel: f64 = 0.0;
    let mut common = 0;
    for (f, share) in top.freqs.iter().zip(&top.share) {
        if let Some(k) = tf.iter().position(|g| (g / f - 1.0).abs() < 1e-9) {
            let t = tshares[k].iter().cloned().fold(0.0, f64::max);
            worst_rel = worst_rel.max((t - share).abs() / share);
            common += 1;
            if (f / top.f_start - 1.0).abs() < 1e-9 {
                assert!(t <= bound * (1.0 - margin) && *share <= bound * (1.0 - margin), "{t} {share} at f_start {f:e}");
            }
            if (f * 10f64.powf(1.0 / runs::delay_per_decade(&c) as f64) / top.f_start - 1.0).abs() < 1e-9 {
                assert!(t >= bound * (1.0 + margin) && *share >= bound * (1.0 + margin), "{t} {share} below f_start, {f:e}");
            }
        }
    }
    let rule = radiohbt_extract::pipeline::thermal_rule(&tf, &tshares, c.frequency.start).unwrap();
    println!(
        "delay: top current against the twin: Ic {:.9e} A against {ic_twin:.9e} A; f_start {:.4e} Hz against the twin's lowest passing {:.4e} Hz; worst share differs by {:.3e} of itself over {common} common frequencies (3 dIc/Ic {margin:.3e})",
        top.op.ic, top.f_start, rule.lowest_passing_hz, worst_rel
    );
    assert!(worst_rel <= margin, "{worst_rel:e} against {margin:e}");
    assert!(common >= 60, "{common}");
    assert!((rule.lowest_passing_hz / top.f_start - 1.0).abs() < 1e-9);
    // a second run is a cache hit with the same numbers
    let (again, s2) = runs::run_delay(&c, &plain(&root)).unwrap();
    assert!(again.cached && again.ngspice_seconds == 0.0);
    assert_eq!(s2.last().unwrap().y3, sweeps.last().unwrap().y3);
    assert_eq!(s2.last().unwrap().f_start, sweeps.last().unwrap().f_start);
    std::fs::remove_dir_all(&root).unwrap();
}

/// Copies a run folder's files into a fresh folder.
fn copy_dir(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap() {
        let e = e.unwrap();
        std::fs::copy(e.path(), to.join(e.file_name())).unwrap();
    }
}

#[test]
fn delay_read_refuses_a_frozen_twin_off_bias_and_a_garbled_or_missing_file() {
    // One delay run on the shipped configuration; its first point read again from edited copies.
    let c = cfg();
    let root = fresh_root("delay-read");
    let (run, sweeps) = runs::run_delay(&c, &plain(&root)).unwrap();
    let grid = runs::delay_freqs(&c);
    let it = c.bias.ic[0];
    let read = |d: &Path| runs::read_delay_point(d, 0, &c, it, &grid).map_err(|e| format!("{e:#}"));
    let (ic, tj) = (sweeps[0].op.ic, sweeps[0].op.tj_rise);
    let rec = std::fs::read_to_string(run.dir.join("frozen_0.txt")).unwrap();
    let value = |name: &str| -> f64 {
        let l = rec.lines().find(|l| l.trim_start().starts_with(&format!("{name} ="))).unwrap();
        l.split(" = ").nth(1).unwrap().trim().parse().unwrap()
    };
    // the frozen record rewritten with Ic and Tj moved by `di` and `dt` of the bound
    // FROZEN_SAME_REL, Ie moved with Ic so that the terminal currents still sum to zero
    let edited = |tag: &str, di: f64, dt: f64| -> PathBuf {
        let d = root.join(tag);
        copy_dir(&run.dir, &d);
        let b = runs::FROZEN_SAME_REL;
        let icf = ic * (1.0 + di * b);
        let ief = value("r_ief") - (icf - value("r_icf"));
        let tjf = tj + dt * b * tj.abs().max(1.0);
        let text = format!(
            "r_icf = {icf:e}\nr_ibf = {:e}\nr_isf = {:e}\nr_ief = {ief:e}\nr_vcbf = {:e}\nr_tjf = {tjf:e}\n",
            value("r_ibf"),
            value("r_isf"),
            value("r_vcbf")
        );
        std::fs::write(d.join("frozen_0.txt"), text).unwrap();
        d
    };
    read(&edited("inside", 0.9, 0.9)).unwrap();
    read(&edited("inside-neg", -0.9, -0.9)).unwrap();
    let e = read(&edited("ic-past", 1.1, 0.0)).unwrap_err();
    assert!(e.contains("the frozen twin is not at the free device's bias"), "{e}");
    let e = read(&edited("tj-past", 0.0, -1.1)).unwrap_err();
    assert!(e.contains("the frozen twin is not at the free device's bias"), "{e}");
    // Ib of the frozen record moved by 1e-3 of itself (2.4e-11 A at 20 uA, past the sum's bound
    // of 1e-13 A + 1e-9 of the largest current): its terminal currents no longer sum to zero
    let d = root.join("kcl");
    copy_dir(&run.dir, &d);
    let text: String = ["r_icf", "r_ibf", "r_isf", "r_ief", "r_vcbf", "r_tjf"]
        .iter()
        .map(|n| format!("{n} = {:e}\n", if *n == "r_ibf" { value(n) * 1.001 } else { value(n) }))
        .collect();
    std::fs::write(d.join("frozen_0.txt"), text).unwrap();
    let e = read(&d).unwrap_err();
    assert!(e.contains("the frozen twin: terminal currents"), "{e}");
    // a record missing, one too many, one garbled
    let d = root.join("missing-rec");
    copy_dir(&run.dir, &d);
    let no_tj: String = rec.lines().filter(|l| !l.contains("r_tjf")).map(|l| format!("{l}\n")).collect();
    std::fs::write(d.join("frozen_0.txt"), no_tj).unwrap();
    assert!(read(&d).unwrap_err().contains("5 records, 6 expected"));
    std::fs::write(d.join("frozen_0.txt"), format!("{rec}r_extra = 1\n")).unwrap();
    assert!(read(&d).unwrap_err().contains("7 records, 6 expected"));
    std::fs::write(d.join("frozen_0.txt"), rec.replacen(" = ", " = x", 1)).unwrap();
    assert!(read(&d).unwrap_err().contains("is not a number"));
    // an excitation file missing, or short
    let d = root.join("missing-dat");
    copy_dir(&run.dir, &d);
    std::fs::remove_file(d.join("delay_0_p2.dat")).unwrap();
    assert!(read(&d).unwrap_err().contains("delay_0_p2.dat"));
    let d = root.join("short-dat");
    copy_dir(&run.dir, &d);
    let t = std::fs::read_to_string(d.join("delay_0_p3.dat")).unwrap();
    let short: String = t.lines().take(t.lines().count() - 1).map(|l| format!("{l}\n")).collect();
    std::fs::write(d.join("delay_0_p3.dat"), short).unwrap();
    let e = read(&d).unwrap_err();
    assert!(e.contains("delay_0_p3.dat") && e.contains("grid has 80 points"), "{e}");
    // the runner's own file check: missing, short and extra files fail the run
    let expected: Vec<ngspice::Expected> = (0..c.bias.ic.len()).flat_map(|kk| runs::delay_point_files(kk, grid.len())).collect();
    ngspice::check_outputs(&run.dir, &expected, true).unwrap();
    let mut more = expected.clone();
    more.push(Expected::data("delay_10_p1.dat", grid.len()));
    assert!(ngspice::check_outputs(&run.dir, &more, true).unwrap_err().contains("delay_10_p1.dat: missing"));
    assert!(ngspice::check_outputs(&run.dir, &expected[5..], true).unwrap_err().contains("extra file(s) the deck should not write: delay_0_p1.dat"));
    std::fs::remove_dir_all(&root).unwrap();
}

// ---------------------------------------------------------------------------------------------
// The delay analysis's second figures on the shipped configuration (issue 9): each against the
// bound that src/extract/delay.rs derives for it, held with listed::hold (a miss stands on
// signoff/pending as miss:NAME), and each shown to catch a factor of 2.

/// The shipped configuration run once through the whole pipeline in a fresh root (ngspice
/// through the project's runner), its outputs written as `radiohbt-extract run` writes them.
fn shipped_run() -> &'static (Config, RunCtx, Box<radiohbt_extract::pipeline::Outcome>) {
    static S: std::sync::OnceLock<(Config, RunCtx, Box<radiohbt_extract::pipeline::Outcome>)> = std::sync::OnceLock::new();
    S.get_or_init(|| {
        let c = cfg();
        let ctx = plain(&fresh_root("second"));
        let pending = radiohbt_extract::validate::pending_keys(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
        let o = match radiohbt_extract::pipeline::run_config(&c, &ctx, &pending).unwrap() {
            radiohbt_extract::pipeline::Run::Done(o) => o,
            radiohbt_extract::pipeline::Run::Stopped { reason, .. } => panic!("the shipped configuration stopped: {reason}"),
        };
        radiohbt_extract::report::write_all(&o, &pending).unwrap();
        (c, ctx, o)
    })
}

/// A factor of 2 either way in a figure `x` against the reference `r` (100 (x - r)/r: +100 % or
/// -50 %) is past `bound` and, not listed, fails listed::judge.
fn factor_two_fails(name: &str, x: f64, r: f64, bound: f64) {
    assert!(bound < 50.0, "{name}: bound {bound} % does not catch a factor of 2");
    for f in [2.0, 0.5] {
        let d = (100.0 * (f * x - r) / r).abs();
        let e = radiohbt_extract::listed::judge("", name, d, bound).unwrap_err().to_string();
        assert!(e.contains("exceeds its bound"), "{e}");
    }
}

#[test]
fn ft_second_figure_against_the_bench_runs_unity_crossing() {
    // fT by extrapolation on the delay deck against |h21| = 1 of the bench run (a second deck
    // and run) at the lowest fit current, both de-embedded of the pads found; the bound is
    // delay::ft_crossing_bound_pct's (a single pole, the measured slope and window, the
    // crossing's interpolation on the bench grid).
    let (c, ctx, o) = shipped_run();
    let d = o.extraction.delays.as_ref().unwrap();
    let s = d.ft_vs_crossing.as_ref().unwrap().as_ref().unwrap();
    let k = radiohbt_extract::pipeline::FT_SECOND_INDEX;
    assert_eq!(k, 0);
    assert_eq!(s.label, o.extraction.hot[k].label);
    let f = d.per_bias[k].ft.as_ref().unwrap();
    assert_eq!(s.ft, f.ft);
    // The crossing again from the bench run (a cache hit of the same deck): the pads found off,
    // bn on the emitter, h21 = Y21/Y11.
    let (bench, sweeps) = runs::run_bench(c, ctx).unwrap();
    assert!(bench.cached);
    let b = sweeps.iter().find(|w| w.op.label == s.label).unwrap();
    let p = &o.extraction.pads;
    let h: Vec<num_complex::Complex64> = b
        .freqs
        .iter()
        .zip(&b.y3)
        .map(|(fr, y)| {
            let yd = twoport::deembed_y3(y, &twoport::pad_y2(p.cpbe, p.cpbc, p.cpce, 2.0 * std::f64::consts::PI * fr));
            twoport::h21_from_y(&twoport::y2_bn_grounded(&yd))
        })
        .collect();
    assert_eq!(runs::h21_unity_crossing(&b.freqs, &h).unwrap(), s.crossing);
    // The delay deck's grid differs from the bench's: the crossing is read on another run.
    assert_ne!(runs::delay_freqs(c).len(), b.freqs.len());
    // For orientation (no bound): a feed-through floor h of |h21| (its value at the bench grid's
    // top) moves a single pole's crossing to f1 = fT/sqrt(1 - h^2), 100 (fT - f1)/f1 =
    // 100 (sqrt(1 - h^2) - 1).
    let top = h.last().unwrap().norm();
    println!(
        "fT second figure at {}: fT {:.6e} Hz (delay deck, slope {:.4} dB/decade) against |h21| = 1 at {:.6e} Hz (bench run): {:+.4} % against its bound {:.4} %; |h21| {top:.4} at {:.4e} Hz, a floor that alone gives {:+.3} %",
        s.label,
        s.ft,
        f.slope_db_dec,
        s.crossing,
        s.diff_pct,
        s.bound_pct,
        b.freqs.last().unwrap(),
        100.0 * ((1.0 - top * top).sqrt() - 1.0)
    );
    factor_two_fails("ft_vs_crossing_pct", s.ft, s.crossing, s.bound_pct);
    radiohbt_extract::listed::hold("ft_vs_crossing_pct", s.diff_pct.abs(), s.bound_pct);
}

/// re (Ohm) and Cbe (F) of the row of elements.csv at measured current `ic` (A), read by
/// column name. A missing column or row, an unparsed number: refused.
fn re_cbe_of_csv(text: &str, ic: f64) -> Result<(f64, f64), String> {
    let mut lines = text.lines().filter(|l| !l.starts_with('#'));
    let head: Vec<&str> = lines.next().ok_or("no header")?.split(',').collect();
    let col = |n: &str| head.iter().position(|h| *h == n).ok_or(format!("no column {n}"));
    let (ci, cr, cc) = (col("Ic_A")?, col("re_Ohm")?, col("Cbe_F")?);
    let num = |v: Option<&&str>, n: &str| -> Result<f64, String> {
        let v = v.ok_or(format!("a row without {n}"))?;
        v.parse::<f64>().map_err(|e| format!("{n} `{v}`: {e}"))
    };
    for l in lines {
        let v: Vec<&str> = l.split(',').collect();
        if (num(v.get(ci), "Ic_A")? / ic - 1.0).abs() <= 1e-15 {
            return Ok((num(v.get(cr), "re_Ohm")?, num(v.get(cc), "Cbe_F")?));
        }
    }
    Err(format!("no row at Ic {ic:e} A"))
}

#[test]
fn tau_f_from_two_rows_of_elements_csv() {
    // tauF of the line re Cbe against re, against the intercept through two rows of the run's
    // written elements.csv (the window's first and last fit currents), by its own arithmetic:
    // the line through (re1, re1 Cbe1) and (re2, re2 Cbe2) meets re = 0 at
    // (re1 Cbe1 re2 - re2 Cbe2 re1)/(re2 - re1) = re1 re2 (Cbe1 - Cbe2)/(re2 - re1). Bound:
    // delay::tau_f_two_point_bound_pct (the window rule's slope spread through the intercept's
    // weights). The line's own two-point figure is held to the same bound.
    let (_, _, o) = shipped_run();
    let d = o.extraction.delays.as_ref().unwrap();
    let l = d.tau_f.as_ref().unwrap();
    let n = l.ics.len();
    let text = std::fs::read_to_string(o.out_dir.join("elements.csv")).unwrap();
    let (re1, cbe1) = re_cbe_of_csv(&text, l.ics[0]).unwrap();
    let (re2, cbe2) = re_cbe_of_csv(&text, l.ics[n - 1]).unwrap();
    let by_rows = |(ra, ca): (f64, f64), (rb, cb): (f64, f64)| ra * rb * (ca - cb) / (rb - ra);
    let t2 = by_rows((re1, cbe1), (re2, cbe2));
    // Both orders of the rows give one intercept (to rounding: 6 operations, 6 EPS each side).
    let t2r = by_rows((re2, cbe2), (re1, cbe1));
    assert!((t2r / t2 - 1.0).abs() <= 12.0 * f64::EPSILON, "{t2:e} {t2r:e}");
    let bound = radiohbt_extract::extract::delay::tau_f_two_point_bound_pct(l).unwrap();
    let diff = 100.0 * (l.intercept - t2) / t2;
    println!(
        "tauF second figure: line {:.6e} s over {} to {} A ({n} currents); two rows of elements.csv (re {re1:.6e} Ohm, Cbe {cbe1:.6e} F; re {re2:.6e} Ohm, Cbe {cbe2:.6e} F) {t2:.6e} s: {diff:+.4} % against its bound {bound:.4} %; the line's own two-point figure {:+.4} %",
        l.intercept,
        l.ics[0],
        l.ics[n - 1],
        d.tau_f_two_point_diff_pct.unwrap()
    );
    factor_two_fails("tauf_two_rows_pct", l.intercept, t2, bound);
    radiohbt_extract::listed::hold("tauf_two_rows_pct", diff.abs(), bound);
    radiohbt_extract::listed::hold("tauf_two_point_diff_pct", d.tau_f_two_point_diff_pct.unwrap().abs(), bound);
    // A missing column or row and a garbled number are refused.
    assert!(re_cbe_of_csv(&text.replace(",Cbe_F,", ",Cxx_F,"), l.ics[0]).unwrap_err().contains("no column Cbe_F"));
    assert!(re_cbe_of_csv(&text, 1.2345e-7).unwrap_err().contains("no row"));
    let row = text.lines().find(|r| r.starts_with("ic=2e-5,")).unwrap();
    let garbled = text.replace(row, &row.replacen(",", ",x", 2));
    assert!(re_cbe_of_csv(&garbled, l.ics[0]).is_err());
}
