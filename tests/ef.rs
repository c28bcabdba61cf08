//! The emitter follower with an RC line (src/ef.rs, decks/ef.sp.tpl): the deck as rendered, each
//! refusal just inside and just past its bound, strict reading of the deck's records, and the
//! whole run on the shipped configuration (an accuracy gate: rows ef_delay and ef_bandwidth
//! fail this test when missed), with RE x 1.5 in a copy of the written library.

use radiohbt_extract::config::Config;
use radiohbt_extract::deck;
use radiohbt_extract::ef::{self, BenchOp, Case, Line, Op, Sources};
use radiohbt_extract::measure;
use radiohbt_extract::pipeline;
use radiohbt_extract::runs::{self, RunCtx};
use radiohbt_extract::subckt;
use num_complex::Complex64;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU32, Ordering};

fn cfg() -> Config {
    Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/npn13g2_nx1_typ.toml")).unwrap()
}

fn fresh(name: &str) -> PathBuf {
    static N: AtomicU32 = AtomicU32::new(0);
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("ef-{name}-{}-{}", std::process::id(), N.fetch_add(1, Ordering::SeqCst)));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn plain(root: &Path) -> RunCtx {
    RunCtx { root: root.to_path_buf(), header: None, netlist: None }
}

/// A bench operating point near the shipped configuration's at 1.2 mA, every value different.
const OP: BenchOp = BenchOp { ic: 1.2e-3, ib: 2.1e-6, ie_out: 1.2021e-3, vbe: 0.8828, vcb: 0.5 };

/// The lines of `text` from `.subckt NAME` to `.ends NAME`, without those two.
fn subckt_body<'a>(text: &'a str, name: &str) -> Vec<&'a str> {
    let lines: Vec<&str> = text.lines().collect();
    let b = lines.iter().position(|l| l.split_whitespace().take(2).eq([".subckt", name])).unwrap();
    let e = lines.iter().position(|l| l.split_whitespace().eq([".ends", name])).unwrap();
    lines[b + 1..e].to_vec()
}

/// The card of `text` whose first word is `name` (case-insensitive), split into words.
fn card<'a>(text: &'a str, name: &str) -> Vec<&'a str> {
    let hits: Vec<&str> = text.lines().filter(|l| l.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(name))).collect();
    assert_eq!(hits.len(), 1, "{name}: {hits:?}");
    hits[0].split_whitespace().collect()
}

#[test]
fn the_sources_put_the_emitter_at_zero_and_the_pins_at_the_bench_bias() {
    let c = cfg();
    let s = ef::sources(&c, &OP);
    // Walking from the emitter at 0 V: RE of the wiring carries ie, the device's pins stand VBE
    // and VCB apart, the base wiring and RS carry ib, the collector wiring ic.
    let w = &c.wiring;
    let vbd = OP.ie_out * w.re + OP.vbe;
    assert_eq!(s.ie, OP.ie_out);
    // Each a sum of three or four terms of some 1 V: within a few ulps of 1 V.
    assert!((s.vb_src - (vbd + OP.ib * (w.rb + ef::RS_OHM))).abs() <= 1e-15, "{s:?}");
    assert!((s.vcc - (vbd + OP.vcb + OP.ic * w.rc)).abs() <= 1e-15, "{s:?}");
    // The bench's records, read back by name; a missing one is refused by name.
    let mut r = std::collections::BTreeMap::new();
    for (k, v) in [("r_ic", OP.ic), ("r_ib", OP.ib), ("r_ie", -OP.ie_out), ("r_vbe", OP.vbe), ("r_vcb", OP.vcb)] {
        r.insert(k.to_string(), v);
    }
    assert_eq!(ef::bench_op(&r, "op_32.txt").unwrap(), OP);
    r.remove("r_ie");
    let e = ef::bench_op(&r, "op_32.txt").unwrap_err().to_string();
    assert!(e.contains("op_32.txt: no record `r_ie`"), "{e}");
}

#[test]
fn the_deck_renders_with_the_stated_values() {
    let c = cfg();
    let ctx = plain(Path::new("/unused"));
    let src = Sources { vb_src: 0.884, vcc: 1.3876, ie: 1.2021e-3 };
    let lib = Path::new("/some/out/npn13g2_nx1_typ_typ.lib");
    for line in &ef::LINES {
        let t = ef::render(&c, &ctx, line, &src, lib, "ic1m2").unwrap();
        // The written section, by path and name, and the kit's corner.
        assert!(t.contains("\n.lib \"/some/out/npn13g2_nx1_typ_typ.lib\" ic1m2\n"), "{t}");
        assert!(t.contains("\n.lib cornerHBT.lib hbt_typ\n.temp 2.7000000000000000e1\n"), "{t}");
        assert_eq!(card(&t, "xc"), ["xc", "c_c", "b_c", "ep_c", "s_c", "ic1m2"]);
        // The line: SECTIONS sections of R/N in series and C/N to ground, then the load.
        let body = subckt_body(&t, "ef_line");
        assert_eq!(body.iter().filter(|l| l.starts_with('R')).count(), ef::SECTIONS);
        assert_eq!(body.iter().filter(|l| l.starts_with('C')).count(), ef::SECTIONS);
        for l in &body {
            if l.starts_with('*') {
                continue;
            }
            let w: Vec<&str> = l.split_whitespace().collect();
            let want = if w[0].starts_with('R') { line.r_total } else { line.c_total } / ef::SECTIONS as f64;
            assert_eq!(deck::parse_spice_number(w[3]), Some(want), "{l}");
        }
        // The series chain runs from a through n1..n9 to z; each C sits at a section's far end.
        let rs: Vec<Vec<&str>> = body.iter().filter(|l| l.starts_with('R')).map(|l| l.split_whitespace().collect()).collect();
        for (k, r) in rs.iter().enumerate() {
            let from = if k == 0 { "a".to_string() } else { format!("n{k}") };
            let to = if k + 1 == ef::SECTIONS { "z".to_string() } else { format!("n{}", k + 1) };
            assert_eq!((r[1], r[2]), (from.as_str(), to.as_str()));
        }
        for x in ["a", "b", "c", "d", "h"] {
            assert_eq!(deck::parse_spice_number(card(&t, &format!("CL{x}"))[3]), Some(line.c_load));
        }
        // Sources: RS, IE, the supplies, the step of STEP_V (half for h) rising in RISE_S.
        for x in ["a", "b", "c", "d", "h"] {
            assert_eq!(deck::parse_spice_number(card(&t, &format!("RS{x}"))[3]), Some(ef::RS_OHM));
        }
        for x in ["a", "b", "c", "h"] {
            assert_eq!(deck::parse_spice_number(card(&t, &format!("IE{x}"))[4]), Some(src.ie));
        }
        assert_eq!(deck::parse_spice_number(card(&t, "VCC")[4]), Some(src.vcc));
        assert_eq!(deck::parse_spice_number(card(&t, "VEE")[4]), Some(ef::VEE_V));
        let n = deck::num;
        let pwl = |top: f64| {
            format!("pwl(0 {} {} {} {} {})", n(src.vb_src), n(ef::T_STEP_S), n(src.vb_src), n(ef::T_STEP_S + ef::RISE_S), n(src.vb_src + top))
        };
        assert!(t.contains(&format!("\nVIN in 0 dc {} ac 1 {}\n", n(src.vb_src), pwl(ef::STEP_V))), "{t}");
        assert!(t.contains(&format!("\nVINH inh 0 dc {} {}\n", n(src.vb_src), pwl(ef::STEP_V / 2.0))), "{t}");
        // The tolerances, the transient and the sweep.
        assert!(t.contains(&format!("\noption reltol={} vntol={} abstol={}\n", n(ef::RELTOL), n(ef::VNTOL), n(ef::ABSTOL))));
        assert!(t.contains(&format!("\ntran {} {} 0 {}\n", n(ef::TMAX_S), n(ef::TSTOP_S), n(ef::TMAX_S))));
        assert!(t.contains(&format!("\nac dec {} {} ", ef::AC_PER_DECADE, n(ef::AC_START_HZ))));
        // The twin's thermal node on C_FREEZE_F, the ideal follower a unity VCVS of its base.
        assert!(subckt_body(&t, "ef_twin").contains(&format!("Cth t 0 {}", n(ef::C_FREEZE_F)).as_str()));
        assert_eq!(card(&t, "Ed"), ["Ed", "e_d", "0", "b_d", "0", "1"]);
        // The device and wiring are the cell netlist's, value by value.
        assert_eq!(deck::device_lines(&t).unwrap(), deck::device_lines(&runs::write_dut(&c, "cell").unwrap()).unwrap());
        // The twin holds the same wiring and pads as the full cell.
        let full: Vec<&str> = subckt_body(&t, "ef_full").into_iter().filter(|l| !l.starts_with('*') && !l.starts_with("xq")).collect();
        let twin = subckt_body(&t, "ef_twin");
        for l in &full {
            assert!(twin.contains(l), "{l}");
        }
    }
}

#[test]
fn under_signoff_the_deck_takes_the_header_and_keeps_the_written_section() {
    let c = cfg();
    let ctx = RunCtx { root: "/unused".into(), header: Some("/h/header.spice".into()), netlist: Some("/h/cells.spice".into()) };
    let src = Sources { vb_src: 0.78, vcc: 1.28, ie: 8.0e-5 };
    let t = ef::render(&c, &ctx, &ef::LINES[0], &src, Path::new("/o/x.lib"), "ic80u").unwrap();
    assert!(t.contains("\n.include \"/h/header.spice\"\n.include \"/h/cells.spice\"\n.lib \"/o/x.lib\" ic80u\n"), "{t}");
    assert!(!t.lines().any(|l| l.starts_with(".temp") || l.starts_with(".lib cornerHBT")), "{t}");
}

#[test]
fn a_library_path_or_section_the_deck_cant_hold_is_refused() {
    let c = cfg();
    let ctx = plain(Path::new("/unused"));
    let src = Sources { vb_src: 0.78, vcc: 1.28, ie: 8.0e-5 };
    for (lib, sec, what) in [
        ("/a b/x.lib", "ic80u", "a blank"),
        ("/a\"b/x.lib", "ic80u", "a quote"),
        ("/o/x.lib", "ic80u x", "letters, digits and _"),
        ("/o/x.lib", "", "letters, digits and _"),
    ] {
        let e = ef::render(&c, &ctx, &ef::LINES[0], &src, Path::new(lib), sec).unwrap_err().to_string();
        assert!(e.contains(what), "{lib} {sec}: {e}");
    }
}

fn op(ic: f64, vcb: f64, ve: f64) -> Op {
    let ib = ic / 500.0;
    Op { ib, ic, is: -1e-12, ie: -(ib + ic - 1e-12), vbe: 0.88, vce: 1.38, vcb, ve, tj: 18.9 }
}

#[test]
fn an_operating_point_off_its_fit_current_or_vcb_is_refused() {
    let (it, vcb) = (1.2e-3, 0.5);
    let tol = runs::IC_REL_TOL;
    // Ic just inside and just past the bias search's tolerance, above and below.
    for s in [1.0, -1.0] {
        ef::check_op("x", &op(it * (1.0 + s * tol * (1.0 - 1e-6)), vcb, 0.0), it, vcb).unwrap();
        let e = ef::check_op("x", &op(it * (1.0 + s * tol * (1.0 + 1e-6)), vcb, 0.0), it, vcb).unwrap_err().to_string();
        assert!(e.contains("is not within") && e.contains("fit current 1.2e-3 A"), "{e}");
    }
    // VCB and the emitter's DC level, just inside and just past VCB_TOL, either side.
    let v = runs::VCB_TOL;
    for s in [1.0, -1.0] {
        ef::check_op("x", &op(it, vcb + s * v * (1.0 - 1e-6), 0.0), it, vcb).unwrap();
        let e = ef::check_op("x", &op(it, vcb + s * v * (1.0 + 1e-6), 0.0), it, vcb).unwrap_err().to_string();
        assert!(e.contains("VCB") && e.contains("at the device pins"), "{e}");
        ef::check_op("x", &op(it, vcb, s * v * (1.0 - 1e-6)), it, vcb).unwrap();
        let e = ef::check_op("x", &op(it, vcb, s * v * (1.0 + 1e-6)), it, vcb).unwrap_err().to_string();
        assert!(e.contains("the emitter sits at"), "{e}");
    }
    // Pin currents that do not sum to zero, and a value that is not a number.
    let mut bad = op(it, vcb, 0.0);
    bad.is = 1e-9;
    assert!(ef::check_op("x", &bad, it, vcb).unwrap_err().to_string().contains("sum to"));
    let mut nan = op(it, vcb, 0.0);
    nan.vcb = f64::NAN;
    assert!(ef::check_op("x", &nan, it, vcb).is_err());
    // A copy (twin, half step) at the full circuit's bias and temperature.
    let full = op(it, vcb, 0.0);
    ef::check_same_op("twin", &op(it * (1.0 + 0.9e-6), vcb, 0.0), &full).unwrap();
    assert!(ef::check_same_op("twin", &op(it * (1.0 + 1.1e-6), vcb, 0.0), &full).is_err());
    let mut hot = full;
    hot.tj += 1.1e-6 * full.tj;
    assert!(ef::check_same_op("twin", &hot, &full).unwrap_err().to_string().contains("Tj rise"));
}

#[test]
fn a_case_outside_the_proven_band_is_refused() {
    let band = ef::proven_band(&cfg()).unwrap();
    // The shipped configuration's fit grid: 10 GHz to its last point, 10^(11 + 9/20) Hz.
    assert_eq!(band.0, 1e10);
    assert!((band.1 / 10f64.powf(11.45) - 1.0).abs() < 1e-12, "{band:?}");
    for f in [band.0, band.0 * (1.0 + 1e-9), band.1 * (1.0 - 1e-9), band.1] {
        ef::check_band("x", f, band).unwrap();
    }
    for f in [band.0 * (1.0 - 1e-9), band.1 * (1.0 + 1e-9), f64::NAN] {
        let e = ef::check_band("x", f, band).unwrap_err().to_string();
        assert!(e.contains("outside the proven band"), "{e}");
    }
}

#[test]
fn the_device_share_just_inside_and_just_past_its_bound() {
    let d = 4e-12;
    let inside = d * (1.0 - ef::SHARE_MIN * (1.0 + 1e-9));
    let past = d * (1.0 - ef::SHARE_MIN * (1.0 - 1e-9));
    let s = ef::device_share("x", d, inside).unwrap();
    assert!((s - ef::SHARE_MIN).abs() < 1e-8, "{s}");
    let e = ef::device_share("x", d, past).unwrap_err().to_string();
    assert!(e.contains("below 30 %"), "{e}");
    // An ideal follower slower than the full circuit leaves the device no share; no delay, none.
    assert!(ef::device_share("x", d, 1.5 * d).is_err());
    assert!(ef::device_share("x", 0.0, 1e-12).is_err());
    assert!(ef::device_share("x", f64::NAN, 1e-12).is_err());
}

#[test]
fn the_halving_check_refuses_past_its_bound() {
    let d = 3.3e-12;
    for s in [1.0, -1.0] {
        let inside = measure::linear_enough(d, d * (1.0 + s * ef::HALVING_BOUND * (1.0 - 1e-6)), ef::HALVING_BOUND).unwrap();
        assert!(inside <= ef::HALVING_BOUND);
        assert!(measure::linear_enough(d, d * (1.0 + s * ef::HALVING_BOUND * (1.0 + 1e-6)), ef::HALVING_BOUND).is_err());
    }
}

#[test]
fn the_thermal_share_at_the_reference_is_bounded_and_read_at_the_reference() {
    let f = vec![1e8, 3e8, ef::F_REF_HZ * (1.0 + 1e-12), 3e9];
    let hb = vec![Complex64::new(0.99, -0.01); 4];
    let b = hb[2].norm();
    let at = |share_pct: f64| {
        let mut ha = hb.clone();
        ha[2] = hb[2] + Complex64::new(0.0, share_pct / 100.0 * b);
        // The other points move far more: only the reference's counts.
        ha[1] = hb[1] * 2.0;
        ha[3] = hb[3] * 2.0;
        ha
    };
    let m = ef::THERMAL_SHARE_MAX_PCT;
    let s = ef::thermal_share("x", &f, &at(m * (1.0 - 1e-6)), &hb).unwrap();
    assert!((s - m).abs() < 1e-5, "{s}");
    let e = ef::thermal_share("x", &f, &at(m * (1.0 + 1e-6)), &hb).unwrap_err().to_string();
    assert!(e.contains("thermal share"), "{e}");
    // No point at the reference: refused.
    let g = vec![1e8, 3e8, 1.001e9, 3e9];
    assert!(ef::thermal_share("x", &g, &at(0.1), &hb).unwrap_err().to_string().contains("no point at the gain reference"));
}

fn case(name: &str, margin: f64, bw: f64) -> Case {
    let o = op(1.2e-3, 0.5, 0.0);
    Case {
        name: name.into(),
        section: "ic1m2".into(),
        ic_target: 1.2e-3,
        line: Line { name: "short", r_total: 100.0, c_total: 5e-15, c_load: 5e-15 },
        sources: Sources { vb_src: 0.88, vcc: 1.38, ie: 1.2e-3 },
        op_full: o,
        op_twin: o,
        delay_full: 2e-12,
        delay_twin: 2e-12,
        delay_net: 2e-12,
        delay_ideal: 0.7e-12,
        delay_half: 2e-12,
        gain_full: 1.0,
        gain_net: 1.0,
        f3db_full: 1e11,
        f3db_twin: 1e11,
        f3db_net: 1e11,
        f3db_ideal: 2e11,
        thermal_share_pct: 0.01,
        device_share: 0.65,
        halving: 1e-4,
        delay_bound_ps: 2.0,
        delay_err_ps: 2.0 - margin,
        delay_margin_ps: margin,
        bw_err_pct: bw,
    }
}

#[test]
fn the_rows_take_the_least_margin_and_the_greatest_error_in_both_orders() {
    let (p, q) = (case("p", 1.2, 0.4), case("q", 1.9, 3.1));
    for (cases, kd, kb) in [(vec![p.clone(), q.clone()], 0, 1), (vec![q.clone(), p.clone()], 1, 0)] {
        let (i, d, j, b) = ef::worst(&cases).unwrap();
        assert_eq!((i, d, j, b), (kd, 1.2, kb, 3.1));
    }
    assert!(ef::worst(&[]).is_err());
    assert!(ef::worst(&[p, case("r", f64::NAN, 1.0)]).is_err());
}

/// Writes a record file of circuits a, b and h; `edit` changes its text.
fn write_ops(path: &Path, edit: impl Fn(String) -> String) {
    let mut t = String::new();
    for p in ["a", "b", "h"] {
        for (k, v) in ef::OP_RECORDS.iter().zip([2.1e-6, 1.2e-3, -1.3e-12, -1.2021e-3, 0.8828, 1.3828, 0.5, -2.7e-6, 18.86]) {
            t += &format!("{p}_{k} = {v:e}\n");
        }
    }
    std::fs::write(path, edit(t)).unwrap();
}

#[test]
fn the_operating_point_records_are_read_strictly() {
    let d = fresh("ops");
    let p = d.join(ef::OP_FILE);
    write_ops(&p, |t| t);
    let [a, b, h] = ef::read_ops(&p).unwrap();
    assert_eq!((a.ic, b.vbe, h.tj), (1.2e-3, 0.8828, 18.86));
    let fails = |edit: &dyn Fn(String) -> String, what: &str| {
        write_ops(&p, edit);
        let e = format!("{:#}", ef::read_ops(&p).unwrap_err());
        assert!(e.contains(what), "{what}: {e}");
    };
    fails(&|t| t.replace("b_vcb = 5e-1\n", ""), "26 records, 27 expected");
    fails(&|t| t.replace("b_vcb = 5e-1\n", "b_vcx = 5e-1\n"), "no record `b_vcb`");
    fails(&|t| t + "h_extra = 1\n", "28 records");
    fails(&|t| t.replace("a_ic = 1.2e-3", "a_ic = 1.2e-3x"), "is not a number");
    fails(&|t| t.replace("a_ic = 1.2e-3", "a_ic = nan"), "not finite");
    fails(&|t| t.replace("h_tj = 1.886e1", "h_tj"), "not `name = value`");
    std::fs::remove_file(&p).unwrap();
    assert!(format!("{:#}", ef::read_ops(&p).unwrap_err()).contains("cannot read"));
    std::fs::remove_dir_all(&d).unwrap();
}

/// The shipped configuration's run in `root`, with its library and follower.
fn shipped(root: &Path) -> Box<pipeline::Outcome> {
    match pipeline::run_config(&cfg(), &plain(root), &[]).unwrap() {
        pipeline::Run::Done(o) => o,
        pipeline::Run::Stopped { reason, .. } => panic!("{reason}"),
    }
}

#[test]
fn the_full_ef_run_on_the_shipped_configuration_meets_both_rows() {
    let root = fresh("shipped");
    let o = shipped(&root);
    let e = o.ef.as_ref().unwrap_or_else(|m| panic!("{m}"));
    for (n, v) in ef::figures(e) {
        println!("{n} = {v:.6}");
    }
    // Two biases by two lines, each refused had it missed its band, share, halving or
    // operating point.
    let names: Vec<&str> = e.cases.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, ["ic80u_short", "ic80u_long", "ic1m2_short", "ic1m2_long"]);
    // The rows (accuracy: a miss fails here, never stands on the pending list).
    assert!(e.delay_margin_ps >= 0.0, "ef_delay: margin {} ps at {}", e.delay_margin_ps, e.delay_worst_case);
    assert!(e.bw_err_pct <= 5.0, "ef_bandwidth: {} % at {}", e.bw_err_pct, e.bw_worst_case);
    // The long line sets most of the delay at the high current; the device keeps its share.
    let long = &e.cases[3];
    assert!(long.delay_ideal > 0.5 * long.delay_full && long.device_share >= ef::SHARE_MIN, "{long:?}");
    // The report holds the table.
    radiohbt_extract::report::write_all(&o, &[]).unwrap();
    let md = std::fs::read_to_string(o.out_dir.join("report.md")).unwrap();
    assert!(md.contains("## Emitter follower with an RC line") && md.contains("| ic1m2 | long (300 Ohm, 10.0 fF, 5.0 fF) |"), "{md}");

    // A garbled or short transient record of a case that ran is refused by name.
    let cfg = cfg();
    let c = &e.cases[2];
    let band = ef::proven_band(&cfg).unwrap();
    let copy = root.join("case-copy");
    std::fs::create_dir_all(&copy).unwrap();
    for f in [ef::OP_FILE, ef::TRAN_FILE, ef::AC_FILE] {
        std::fs::copy(e.runs[2].dir.join(f), copy.join(f)).unwrap();
    }
    let again = ef::evaluate(&copy, &c.name, &c.section, c.ic_target, cfg.bias.vcb, band, &c.line, c.sources).unwrap();
    assert_eq!(&again, c);
    let tran = std::fs::read_to_string(copy.join(ef::TRAN_FILE)).unwrap();
    let head: String = tran.lines().take(200).map(|l| format!("{l}\n")).collect();
    std::fs::write(copy.join(ef::TRAN_FILE), &head).unwrap();
    let err = format!("{:#}", ef::evaluate(&copy, &c.name, &c.section, c.ic_target, cfg.bias.vcb, band, &c.line, c.sources).unwrap_err());
    assert!(err.contains("ef case ic1m2_short") && err.contains("t_settle"), "{err}");
    std::fs::write(copy.join(ef::TRAN_FILE), tran.replacen("e-12 ", "e-12x ", 1)).unwrap();
    let err = format!("{:#}", ef::evaluate(&copy, &c.name, &c.section, c.ic_target, cfg.bias.vcb, band, &c.line, c.sources).unwrap_err());
    assert!(err.contains("ef_tran.dat") && err.contains("unparsable number"), "{err}");

    // The follower reads the written file: a library without the low current's section, and
    // no library at all, are refused by name.
    let lib = &o.library.as_ref().unwrap().path;
    let text = std::fs::read_to_string(lib).unwrap();
    let (b, en) = (text.find("\n.lib ic80u\n").unwrap(), text.find("\n.endl ic80u\n").unwrap());
    let without = root.join("without_ic80u.lib");
    std::fs::write(&without, format!("{}{}", &text[..b], &text[en + "\n.endl ic80u".len()..])).unwrap();
    let err = format!("{:#}", ef::run(&cfg, &plain(&root), &without).unwrap_err());
    assert!(err.contains("has no section ic80u"), "{err}");
    let err = format!("{:#}", ef::run(&cfg, &plain(&root), &root.join("none.lib")).unwrap_err());
    assert!(err.contains("none.lib"), "{err}");
}

#[test]
fn re_scaled_in_the_written_file_fails_the_bandwidth_row() {
    // The planted fault's effect (tests/faults/written_re_scaled.patch) without the patch: the
    // library written again with RE x 1.5 in every section, the follower run on that file.
    let root = fresh("re-scaled");
    let o = shipped(&root);
    let l = o.library.as_ref().unwrap();
    let mut sections = l.sections.clone();
    for s in &mut sections {
        s.elements.re *= 1.5;
    }
    let path = root.join("re_scaled.lib");
    std::fs::write(&path, subckt::lib_text(&l.header, &sections).unwrap()).unwrap();
    let e = ef::run(&cfg(), &plain(&root), &path).unwrap();
    for c in &e.cases {
        println!("{}: delay margin {:.4} ps, bandwidth error {:.3} %", c.name, c.delay_margin_ps, c.bw_err_pct);
    }
    assert!(e.bw_err_pct > 5.0, "{} % at {}", e.bw_err_pct, e.bw_worst_case);
}
