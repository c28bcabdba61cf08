//! The VBIC comparison (src/vbic.rs, decks/vbic.sp.tpl): the showmod reader on the committed
//! samples (tests/cases/vbic/) and on garbled text, a missing parameter refused by name, VBIC's
//! temperature law at one point against a calculation written out here and against ngspice at
//! 67 deg C, the check of showmod against the bench's records just inside and just past its
//! bound, the worst show difference in both orders, and the whole comparison on the shipped
//! configuration (every figure finite, the section in report.md).

use radiohbt_extract::config::Config;
use radiohbt_extract::pipeline;
use radiohbt_extract::runs::RunCtx;
use radiohbt_extract::vbic::{self, BiasRow, Card, CardRow, Comparison, TauF, Temps};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU32, Ordering};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/vbic")
}

fn sample(name: &str) -> String {
    std::fs::read_to_string(cases().join(name)).unwrap()
}

fn card(text: &str) -> Card {
    vbic::parse_showmod(text, "sample", vbic::MODEL).unwrap()
}

fn cfg() -> Config {
    Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/npn13g2_nx1_typ.toml")).unwrap()
}

fn fresh(name: &str) -> PathBuf {
    static N: AtomicU32 = AtomicU32::new(0);
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("vbic-{name}-{}-{}", std::process::id(), N.fetch_add(1, Ordering::SeqCst)));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn plain(root: &Path) -> RunCtx {
    RunCtx { root: root.to_path_buf(), header: None, netlist: None }
}

fn err_of(text: &str) -> String {
    format!("{:#}", vbic::parse_showmod(text, "t.txt", vbic::MODEL).unwrap_err())
}

#[test]
fn the_committed_showmod_sample_is_read_with_every_parameter() {
    let c = card(&sample("showmod.txt"));
    assert_eq!(c.model, "xq:npn13g2_nx_vbic");
    c.require(&vbic::REQUIRED).unwrap();
    // The values as showmod prints them (the card of npn13G2 at Nx = 1, hbt_typ); each decimal
    // string reads to the same double as the literal.
    for (k, v) in [
        ("tnom", 27.0),
        ("dtemp", 0.0),
        ("re", 28.52),
        ("rbx", 25.8637),
        ("rbi", 82.1069),
        ("rcx", 52.0),
        ("rci", 51.6),
        ("cje", 2.17872e-15),
        ("pe", 0.92),
        ("me", 0.12),
        ("cbeo", 2.07053e-16),
        ("cjc", 3.825e-16),
        ("cjep", 8.9e-16),
        ("pc", 0.558),
        ("mc", 0.12),
        ("cbco", 5.9e-16),
        ("tf", 2.08e-13),
        ("td", 0.0),
        ("xre", -0.42),
        ("xrbx", 0.9),
        ("xrbi", 0.0),
        ("xrcx", 0.245),
        ("xrci", 0.0),
        ("eaie", 1.056),
        ("eaic", 1.12),
        ("vsub_max", 1e99),
    ] {
        assert_eq!(c.get(k).unwrap(), v, "{k}");
    }
    // The run folder's pair: the card and the instance's temperature.
    let (c2, t) = vbic::read_dir(&cases()).unwrap();
    assert_eq!(c2, c);
    assert_eq!(t, 27.0);
}

#[test]
fn garbled_short_or_foreign_showmod_text_is_refused_with_its_line() {
    let e = err_of(&sample("showmod_garbled.txt"));
    assert!(e.contains("t.txt: line 12: `rbx` = `25.86x7` is not a number"), "{e}");
    let e = err_of(&sample("showmod_short.txt"));
    assert!(e.contains("t.txt: line 22: `cje` is not `name value`"), "{e}");
    let good = sample("showmod.txt");
    let cases: [(String, &str); 10] = [
        (String::new(), "empty"),
        (good.replacen("VBIC models", "BJT models", 1), "is not showmod's VBIC header"),
        (good.replacen("xq:npn13g2_nx_vbic", "xq:npn13g2l_nx_vbic", 1), "not the instance's model `xq:npn13g2_nx_vbic`"),
        (good.replacen("      model    xq:", "      mode    xq:", 1), "is not `model NAME`"),
        (good.replacen("type                   npn", "type                   pnp", 1), "type `pnp`, not npn"),
        (good.replacen("       type                   npn\n", "", 1), "no `type` line"),
        (format!("{good}         re                 28.52\n"), "`re` given twice"),
        (good.replacen("28.52", "nan", 1), "`re` = nan is not finite"),
        (good.replacen("28.52", "28.52 Ohm", 1), "is not `name value`"),
        (good.replacen("        re ", "        Re ", 1), "`Re` is not a parameter name"),
    ];
    for (text, want) in cases {
        let e = err_of(&text);
        assert!(e.contains(want), "want `{want}` in: {e}");
    }
    // A header and model with nothing after them: no parameters.
    let head: String = good.lines().take(4).map(|l| format!("{l}\n")).collect();
    assert!(err_of(&head).contains("no parameters"), "{}", err_of(&head));
}

#[test]
fn a_missing_parameter_fails_by_name() {
    let c = card(&sample("showmod_no_xre.txt"));
    let e = format!("{:#}", c.require(&vbic::REQUIRED).unwrap_err());
    assert!(e.contains("no parameter `xre`"), "{e}");
    let t = Temps::of(&c, 27.0).unwrap();
    let e = format!("{:#}", vbic::card_at(&c, t, "re", 10.0).unwrap_err());
    assert!(e.contains("no parameter `xre`"), "{e}");
    // Other laws do not read it.
    vbic::card_at(&c, t, "rbx", 10.0).unwrap();
    // A run folder whose showmod lacks it is refused by name.
    let d = fresh("no-xre");
    std::fs::write(d.join(vbic::SHOWMOD_FILE), sample("showmod_no_xre.txt")).unwrap();
    std::fs::write(d.join(vbic::OP_FILE), sample("vbic_op.txt")).unwrap();
    let e = format!("{:#}", vbic::read_dir(&d).unwrap_err());
    assert!(e.contains("no parameter `xre`"), "{e}");
    // And one without its temperature record, one with a record more, and an instance that
    // scales its card (area 2, or a multiplier of 2).
    std::fs::write(d.join(vbic::SHOWMOD_FILE), sample("showmod.txt")).unwrap();
    let op = sample("vbic_op.txt");
    for (text, want) in [
        (op.replace("v_temp", "v_other"), "no record `v_temp`"),
        (format!("{op}v_other = 1\n"), "4 records, not the three"),
        (op.replace("v_area = 1.000000000000000e+00", "v_area = 2.000000000000000e+00"), "scales its card by area 2 and multiplier 1"),
        (op.replace("v_m = 1.000000000000000e+00", "v_m = 2.000000000000000e+00"), "scales its card by area 1 and multiplier 2"),
    ] {
        std::fs::write(d.join(vbic::OP_FILE), &text).unwrap();
        let e = format!("{:#}", vbic::read_dir(&d).unwrap_err());
        assert!(e.contains(want), "want `{want}` in: {e}");
    }
}

#[test]
fn the_temperature_law_at_one_point_against_a_written_calculation() {
    let c = card(&sample("showmod.txt"));
    // tnom 27 deg C, the instance at 27 deg C, the junction 40 K above it: T0 = 300.15 K,
    // T = 340.15 K, rT = 340.15/300.15 = 1.133266700 (ln rT = 0.1251043471).
    let t = Temps::of(&c, 27.0).unwrap();
    assert_eq!(t, Temps { tnom_k: 300.15, t1_k: 300.15 });
    // RE = 28.52 rT^-0.42 = 28.52 exp(-0.42 x 0.1251043471) = 28.52 exp(-0.05254382578)
    //    = 28.52 x 0.9488127377 = 27.06013928 Ohm.
    // Each step is written with 10 significant digits: the result is within 5e-10 of its value
    // for each of the 3 rounded steps (1.5e-9 together); bound 2e-9 relative.
    let re = vbic::card_at(&c, t, "re", 40.0).unwrap();
    assert!((re / 27.06013928 - 1.0).abs() <= 2e-9, "RE {re}");
    // RBI: xrbi = 0, no law; RBX: 25.8637 rT^0.9 = 25.8637 exp(0.9 x 0.1251043471)
    //    = 25.8637 exp(0.1125939124) = 25.8637 x 1.119177357 = 28.94606740 Ohm (3 steps: 2e-9).
    assert_eq!(vbic::card_at(&c, t, "rbi", 40.0).unwrap(), 82.1069);
    let rbx = vbic::card_at(&c, t, "rbx", 40.0).unwrap();
    assert!((rbx / 28.94606740 - 1.0).abs() <= 2e-9, "RBX {rbx}");
    // CJE through PE (0.92 V, eaie 1.056 eV, me 0.12):
    //   Vtv = 1.380662e-23 x 340.15/1.602189e-19 = 0.02931190885 V, Vtv/rT = 0.02586496969 V;
    //   a = 0.5 x 0.92 x rT/Vtv = 17.78467191; exp(a) = 5.294011414e7, exp(-a) = 1.888926793e-8;
    //   psiio = 2 x 0.02586496969 x ln(5.294011414e7 - 1.888926793e-8) = 0.9200000000 V;
    //   psiin = 0.92 x rT - 3 Vtv ln(rT) - 1.056 (rT - 1)
    //         = 1.042605364 - 0.01100114166 - 0.1407296352 = 0.8908745871 V;
    //   exp(-psiin/Vtv) = 6.317151248e-14, so the last term 2 Vtv ln((1 + sqrt(1 + 4 x that))/2)
    //   = 2 x 0.02931190885 x 6.317151248e-14 = 3.7e-15 V: PE(T) = 0.8908745871 V;
    //   CJE(T) = 2.17872e-15 x (0.92/0.8908745871)^0.12 = 2.17872e-15 x 1.003867862
    //          = 2.187146988e-15 F.
    // Ten rounded steps of 10 digits: within 5e-9 relative of the value; bound 5e-9.
    let cje = vbic::card_at(&c, t, "cje", 40.0).unwrap();
    assert!((cje / 2.187146988e-15 - 1.0).abs() <= 5e-9, "CJE {cje}");
    // The rise 0 returns the card itself (the identity of both laws at their own temperature,
    // within a few roundings: 1e-14).
    for p in ["re", "rbx", "rcx", "cje", "cjc", "cjep"] {
        let v = vbic::card_at(&c, t, p, 0.0).unwrap();
        assert!((v / c.get(p).unwrap() - 1.0).abs() <= 1e-14, "{p} {v}");
    }
    // No law for cbeo, cbco, tf; none here for a parameter the comparison does not read.
    for p in ["cbeo", "cbco", "tf"] {
        assert_eq!(vbic::card_at(&c, t, p, 40.0).unwrap(), c.get(p).unwrap());
    }
    let e = format!("{:#}", vbic::card_at(&c, t, "rci", 40.0).unwrap_err());
    assert!(e.contains("`rci`: no temperature law here"), "{e}");
    assert!(vbic::card_at(&c, t, "re", f64::NAN).is_err());
}

#[test]
fn the_capacitance_law_against_ngspice_at_67_deg_c() {
    // The instance alone at zero bias, flagged off, at 27 deg C and then at 67 deg C (option
    // temp): cbe, cbc and cbep at zero bias are CJE, CJC and CJEP at the instance's temperature,
    // plus diffusion terms of the transit times: TF IS(T)/(NF Vtv) on cbe and TR IS(T)/(NR Vtv) on
    // cbc. At 67 deg C IS(T) = IS (rT^XIS exp(-EA (1 - rT)/Vtv))^(1/NF) = 1.78e-15 A, so these
    // are 1.25e-26 F (5.7e-12 of CJE) and 2.1e-26 F (5.4e-11 of CJC); at 27 deg C 149 times less;
    // cbep's (ISP = 1e-20 A) far less. The ratio C(67)/C(27) of ngspice's values against the
    // law's ratio (pe, me, eaie, pc, mc, eaic are short decimals that showmod prints exactly) is
    // then within 5.5e-11 and the doubles' roundings (some 30 operations: 1e-14); bound 1e-10.
    let root = fresh("law67");
    let ctx = plain(&root);
    let base = vbic::render(&cfg(), &ctx).unwrap();
    let cut = base.find(".control").unwrap();
    let deck = format!(
        "{}.control\nset num_threads=1\noption numdgt=15\nalter @q.xq.qnpn13g2[off] = 1\nop\n\
         let c27e = @q.xq.qnpn13g2[cbe]\nlet c27c = @q.xq.qnpn13g2[cbc]\nlet c27p = @q.xq.qnpn13g2[cbep]\n\
         print c27e c27c c27p > law.txt\noption temp=67\nop\nlet t67 = @q.xq.qnpn13g2[temp]\n\
         let c67e = @q.xq.qnpn13g2[cbe]\nlet c67c = @q.xq.qnpn13g2[cbc]\nlet c67p = @q.xq.qnpn13g2[cbep]\n\
         print t67 c67e c67c c67p >> law.txt\n.endc\n.end\n",
        &base[..cut]
    );
    let o = radiohbt_extract::ngspice::run_deck(&root, None, "vbic-law", &deck, &[radiohbt_extract::ngspice::Expected::record("law.txt")]).unwrap();
    let r = radiohbt_extract::runs::read_records(&o.dir.join("law.txt")).unwrap();
    assert_eq!(r["t67"], 67.0);
    let c = card(&sample("showmod.txt"));
    let t = Temps::of(&c, 27.0).unwrap();
    for (p, k) in [("cje", "e"), ("cjc", "c"), ("cjep", "p")] {
        let ng = r[&format!("c67{k}")] / r[&format!("c27{k}")];
        let law = vbic::card_at(&c, t, p, 40.0).unwrap() / c.get(p).unwrap();
        println!("{p}: ngspice {ng:.15} law {law:.15} ({:.3e})", ng / law - 1.0);
        assert!((ng / law - 1.0).abs() <= 1e-10, "{p}: ngspice {ng} law {law}");
    }
    // At 67 deg C the law moves them by far more than the bound (0.39 %, 2.0 %, 2.0 %).
    assert!((r["c67e"] / r["c27e"] - 1.0).abs() > 1e-3);
}

#[test]
fn showmod_against_the_benchs_records_just_inside_and_just_past_its_bound() {
    let c = card(&sample("showmod.txt"));
    let show: BTreeMap<String, f64> = radiohbt_extract::runs::SHOW_MODEL.iter().map(|k| (k.to_string(), c.get(k).unwrap())).collect();
    vbic::check_bench_records(&c, &show).unwrap();
    // 4.9e-6 relative off: within showmod's 6 digits; 5.1e-6: past them, named.
    let mut near = show.clone();
    *near.get_mut("rbx").unwrap() *= 1.0 + 4.9e-6;
    vbic::check_bench_records(&c, &near).unwrap();
    let mut far = show.clone();
    *far.get_mut("rbx").unwrap() *= 1.0 + 5.1e-6;
    let e = format!("{:#}", vbic::check_bench_records(&c, &far).unwrap_err());
    assert!(e.starts_with("`rbx`: showmod gives"), "{e}");
    let mut none = show.clone();
    none.remove("tf");
    let e = format!("{:#}", vbic::check_bench_records(&c, &none).unwrap_err());
    assert!(e.contains("hold no `tf`"), "{e}");
}

fn bias_row(name: &str, rbi: f64, rbi_gx: f64) -> BiasRow {
    BiasRow {
        name: name.into(),
        ic: 1e-4,
        tj_rise: 1.0,
        re_tj: 28.0,
        rbx_tj: 26.0,
        rcx_tj: 52.0,
        rbi_tj: 82.0,
        rbi,
        rbi_gx,
        cbe: 3.0e-15,
        cbe_show: 3.0e-15,
        cbci: 3.2e-16,
        cbc_show: 3.5e-16,
        cbcx: 8.6e-16,
        cbep_show: 8.2e-16,
    }
}

fn small_comparison(bias: Vec<BiasRow>, tf: Result<CardRow, String>) -> Comparison {
    let re = CardRow {
        key: "re",
        element: "RE",
        param: "re",
        at: "test".into(),
        extracted: 29.3,
        wiring: 1.0,
        card: 28.52,
        tj_rise: 4.0,
        card_tj: 28.36,
        why: "test",
    };
    Comparison { model: vbic::MODEL.into(), tnom_c: 27.0, t_inst_c: 27.0, dtemp_k: 0.0, rows: vec![re], tf, bias }
}

#[test]
fn the_worst_show_difference_is_the_greatest_magnitude_in_both_orders() {
    // RBI against 1/gx: -10 % at one bias, +12 % at the other; the worst is +12 % either way.
    let a = bias_row("ic=2e-5", 63.0, 70.0);
    let b = bias_row("ic=2.5e-3", 33.6, 30.0);
    for set in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
        let f = vbic::figures(&small_comparison(set, Err("no tauF".into()))).unwrap();
        let v = f.iter().find(|(n, _)| n == "rbi_gx_worst_diff_pct").unwrap().1;
        assert!((v - 12.0).abs() < 1e-9, "{v}");
        // RE's two figures, no TF figure.
        let names: Vec<&str> = f.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["re_diff_pct", "re_tj_diff_pct", "rbi_gx_worst_diff_pct", "cbe_show_worst_diff_pct", "cbci_show_worst_diff_pct", "cbcx_show_worst_diff_pct"]);
    }
    // The sign flipped: -12 % is the worst.
    let b2 = bias_row("ic=2.5e-3", 26.4, 30.0);
    for set in [vec![a.clone(), b2.clone()], vec![b2.clone(), a.clone()]] {
        let f = vbic::figures(&small_comparison(set, Err("no tauF".into()))).unwrap();
        let v = f.iter().find(|(n, _)| n == "rbi_gx_worst_diff_pct").unwrap().1;
        assert!((v + 12.0).abs() < 1e-9, "{v}");
    }
    // A show value of 0 makes a difference that is not finite: refused by name.
    let mut z = a.clone();
    z.cbe_show = 0.0;
    let e = format!("{:#}", vbic::figures(&small_comparison(vec![z], Err(String::new()))).unwrap_err());
    assert!(e.contains("cbe_show_worst_diff_pct") && e.contains("not finite"), "{e}");
}

#[test]
fn the_whole_comparison_on_the_shipped_configuration() {
    let root = fresh("shipped");
    let ctx = plain(&root);
    let cfg = cfg();
    let o = match pipeline::run_config(&cfg, &ctx, &[]).unwrap() {
        pipeline::Run::Done(o) => o,
        pipeline::Run::Stopped { reason, .. } => panic!("{reason}"),
    };
    let c = vbic::run(&cfg, &ctx, &o.extraction).unwrap();
    let f = vbic::figures(&c).unwrap();
    for (n, v) in &f {
        println!("{n} = {v:.6e}");
        assert!(v.is_finite(), "{n} = {v}");
    }
    // One pair of figures per card row, TF's last (the delay analysis gives tauF on the shipped
    // configuration), then the four worst show differences.
    let mut want: Vec<String> = Vec::new();
    for k in ["re", "rbx", "rbi", "rbx_rbi", "rcx", "cje", "cbeo", "cje_cbeo", "cjc", "cjep", "cjc_cjep", "cbco", "tf"] {
        want.push(format!("{k}_diff_pct"));
        want.push(format!("{k}_tj_diff_pct"));
    }
    for k in ["rbi_gx", "cbe_show", "cbci_show", "cbcx_show"] {
        want.push(format!("{k}_worst_diff_pct"));
    }
    assert_eq!(f.iter().map(|(n, _)| n.clone()).collect::<Vec<_>>(), want);
    assert_eq!(c.bias.len(), cfg.bias.ic.len());
    // TF's row is the delay analysis's tauF against the card's tf, which has no law.
    let line = o.extraction.delays.as_ref().unwrap().tau_f.as_ref().unwrap();
    let tf = c.tf.as_ref().unwrap();
    assert_eq!((tf.extracted, tf.wiring, tf.card, tf.card_tj), (line.intercept, 0.0, 2.08e-13, 2.08e-13));
    // Each row's wiring is the configuration's where the element holds it.
    let row = |k: &str| c.rows.iter().find(|r| r.key == k).unwrap();
    assert_eq!((row("re").wiring, row("rbx").wiring, row("rcx").wiring, row("rbi").wiring), (cfg.wiring.re, cfg.wiring.rb, cfg.wiring.rc, 0.0));
    // The junction runs hot at the top current (tens of K) and the card at Tj moves with it.
    let top = c.bias.last().unwrap();
    assert!(top.tj_rise > 10.0 && top.re_tj < row("re").card, "{top:?}");

    // tauF from an extraction without the delay analysis, and with a line that failed: the TF
    // row is absent with the reason; with a line whose current the bench lacks, an error.
    let (cold0, hot) = vbic::bench_points(&cfg, &ctx).unwrap();
    let mut x = o.extraction.clone();
    x.delays = None;
    assert!(vbic::tau_f_of(&x, &hot).unwrap().unwrap_err().contains("did not run"));
    let mut x = o.extraction.clone();
    x.delays.as_mut().unwrap().tau_f = Err("no window".into());
    let why = vbic::tau_f_of(&x, &hot).unwrap().unwrap_err();
    assert!(why.contains("gives no tauF (no window)"), "{why}");
    let none = vbic::compare(&x, &cfg.wiring, &cold0, &hot, &card(&sample("showmod.txt")), 27.0, Err(why.clone())).unwrap();
    assert_eq!(none.tf, Err(why));
    assert!(!vbic::figures(&none).unwrap().iter().any(|(n, _)| n.starts_with("tf_")));
    let mut x = o.extraction.clone();
    x.delays.as_mut().unwrap().tau_f.as_mut().unwrap().ics[0] *= 1.5;
    let e = format!("{:#}", vbic::tau_f_of(&x, &hot).unwrap_err());
    assert!(e.contains("tauF's line: no bench operating point at"), "{e}");
    // A tauF made up for the path: 2.0e-13 s against the card's 2.08e-13 s, -3.846 %.
    let tau = TauF { value: 2.0e-13, at: "made-up tauF".into(), tj_rise: 3.0 };
    let c2 = vbic::compare(&o.extraction, &cfg.wiring, &cold0, &hot, &card(&sample("showmod.txt")), 27.0, Ok(&tau)).unwrap();
    let tf = c2.tf.as_ref().unwrap();
    assert!((tf.diff_pct() - 100.0 * (2.0e-13 - 2.08e-13) / 2.08e-13).abs() < 1e-9 && tf.diff_tj_pct() == tf.diff_pct(), "{tf:?}");

    // The section in report.md, once, however often it is written.
    radiohbt_extract::report::write_all(&o, &[]).unwrap();
    radiohbt_extract::report::write_vbic(&o.out_dir, &c).unwrap();
    radiohbt_extract::report::write_vbic(&o.out_dir, &c).unwrap();
    let md = std::fs::read_to_string(o.out_dir.join("report.md")).unwrap();
    assert_eq!(md.matches(radiohbt_extract::report::VBIC_HEADING).count(), 1);
    for r in &c.rows {
        assert!(md.contains(&format!("| {} | {} |", r.element, r.param)), "{}", r.element);
    }
    assert!(md.contains("| tauF | tf |") && md.contains("- tf_diff_pct = ") && md.contains("- rbi_gx_worst_diff_pct = "), "{md}");

    // A card without xre, a card with CJE at 0, and a bench short of one fit point: refused.
    // The operating points read from the records alone are the bench's own.
    let (_, sweeps) = radiohbt_extract::runs::run_bench(&cfg, &ctx).unwrap();
    assert_eq!(sweeps.iter().find(|s| s.op.cold_reverse == Some(0.0)).unwrap().op, cold0);
    assert_eq!(sweeps.iter().filter(|s| s.op.cold_reverse.is_none()).map(|s| s.op.clone()).collect::<Vec<_>>(), hot);
    let good = card(&sample("showmod.txt"));
    vbic::compare(&o.extraction, &cfg.wiring, &cold0, &hot, &good, 27.0, Err(String::new())).unwrap();
    let e = format!("{:#}", vbic::compare(&o.extraction, &cfg.wiring, &cold0, &hot, &card(&sample("showmod_no_xre.txt")), 27.0, Err(String::new())).unwrap_err());
    assert!(e.contains("no parameter `xre`"), "{e}");
    let mut zero = good.clone();
    zero.values.insert("cje".into(), 0.0);
    let e = format!("{:#}", vbic::compare(&o.extraction, &cfg.wiring, &cold0, &hot, &zero, 27.0, Err(String::new())).unwrap_err());
    assert!(e.contains("Cbe (cold) against cje") && e.contains("value is 0"), "{e}");
    let e = format!("{:#}", vbic::compare(&o.extraction, &cfg.wiring, &cold0, &hot[1..], &good, 27.0, Err(String::new())).unwrap_err());
    assert!(e.contains("9 bench fit points against 10 extracted"), "{e}");
    let e = format!("{:#}", vbic::compare(&o.extraction, &cfg.wiring, &hot[0], &hot, &good, 27.0, Err(String::new())).unwrap_err());
    assert!(e.contains("not the zero-bias cold point"), "{e}");
}

#[test]
fn the_deck_renders_for_the_kit_and_under_signoff() {
    let cfg = cfg();
    let kit = vbic::render(&cfg, &plain(Path::new("/unused"))).unwrap();
    assert!(kit.contains("\n.lib cornerHBT.lib hbt_typ\n") && kit.contains("\n* .include \"none\"\n"), "{kit}");
    assert!(kit.contains("\nxq c b 0 bn npn13G2 Nx=1 le=8.9999999999999996e-7 we=7.0000000000000005e-8\n"), "{kit}");
    assert!(kit.contains("\nshowmod q.xq.qnpn13g2 > showmod.txt\n") && kit.contains("\nprint v_temp v_area v_m > vbic_op.txt\n"));
    let ctx = RunCtx { root: "/unused".into(), header: Some("/h/header.spice".into()), netlist: Some("/h/cells.spice".into()) };
    let so = vbic::render(&cfg, &ctx).unwrap();
    assert!(so.contains("\n* .lib cornerHBT.lib hbt_typ\n") && so.contains("\n.include \"/h/header.spice\"\n") && so.contains("\n.include \"/h/cells.spice\"\n"), "{so}");
}

#[test]
fn rbi_without_a_temperature_law_against_ngspices_gx_at_67_deg_c() {
    // src/vbic.rs reads from ngspice's source that the card's `xrb` is xrbx's alias, so that
    // xrbi stays 0 and RBI has no temperature law (card_at gives RBI unchanged at any rise). A
    // second simulation: the instance alone at zero bias, flagged off, at 27 deg C and at 67 deg C
    // (option temp): its gx = qb/RBI(T). At zero junction voltages qb = 1; the op's node
    // voltages stand within vntol (ngspice's default 1e-6 V; the deck sets none) of 0, which
    // moves q1 = 1 + qje/VER + qjc/VEF (the normalised depletion charges at most the junction
    // voltage) by at most vntol (1/VER + 1/VEF), and q2 = IS/IKF (exp(V/Vt) - 1) by far less;
    // gx printed with 15 digits adds 5e-15 each. The law's alternative, xrbi = xrbx = 0.9,
    // would move RBI by rT^0.9 - 1 = 11.9 % at 67 deg C.
    let root = fresh("rbi67");
    let ctx = plain(&root);
    let base = vbic::render(&cfg(), &ctx).unwrap();
    let cut = base.find(".control").unwrap();
    let deck = format!(
        "{}.control\nset num_threads=1\noption numdgt=15\nalter @q.xq.qnpn13g2[off] = 1\nop\n\
         let g27 = @q.xq.qnpn13g2[gx]\nprint g27 > gx.txt\noption temp=67\nop\nlet t67 = @q.xq.qnpn13g2[temp]\n\
         let g67 = @q.xq.qnpn13g2[gx]\nprint t67 g67 >> gx.txt\n.endc\n.end\n",
        &base[..cut]
    );
    let o = radiohbt_extract::ngspice::run_deck(&root, None, "vbic-rbi", &deck, &[radiohbt_extract::ngspice::Expected::record("gx.txt")]).unwrap();
    let r = radiohbt_extract::runs::read_records(&o.dir.join("gx.txt")).unwrap();
    assert_eq!(r["t67"], 67.0);
    let c = card(&sample("showmod.txt"));
    let t = Temps::of(&c, 27.0).unwrap();
    let ng = r["g27"] / r["g67"];
    let law = vbic::card_at(&c, t, "rbi", 40.0).unwrap() / c.get("rbi").unwrap();
    let bound = 1e-6 * (1.0 / c.get("ver").unwrap() + 1.0 / c.get("vef").unwrap()) + 1e-14;
    println!("RBI(67 deg C)/RBI(27 deg C): ngspice {ng:.15} law {law:.15} ({:.3e}, bound {bound:.3e}); 1/gx at 27 deg C {:.6} Ohm", ng / law - 1.0, 1.0 / r["g27"]);
    assert!((ng / law - 1.0).abs() <= bound, "ngspice {ng} law {law}");
    // 1/gx at zero bias is the card's rbi within showmod's 6 digits (SHOWMOD_RTOL) and qb's move.
    assert!(((1.0 / r["g27"]) / c.get("rbi").unwrap() - 1.0).abs() <= vbic::SHOWMOD_RTOL + bound);
}
