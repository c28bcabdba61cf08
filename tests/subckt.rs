//! The written library on the project's own runs (issue 8, "The writer" and "Playback"): the
//! shipped configuration run once through the whole pipeline (ngspice through the project's
//! runner, its cache under target/), shared by the tests; then the library's sections, header,
//! read-back and playback, the playback's sensitivity to one digit of alpha0, exchanged nodes,
//! a missing section, a configuration whose missed bias points get no section, and the committed
//! sample under examples/. A missing ngspice or kit, a failed run or a garbled file fails.

use nalgebra::Matrix3;
use num_complex::Complex64;
use radiohbt_extract::config::Config;
use radiohbt_extract::elements::Elements;
use radiohbt_extract::network;
use radiohbt_extract::pipeline::{self, Outcome, Run};
use radiohbt_extract::runs::RunCtx;
use radiohbt_extract::subckt::{
    self, PLAYBACK_MAX_PPM, Provenance, lib_file_name, play_back, playback_points, read_lib, read_lib_file, run_section,
    section_name, summary_file_name,
};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

/// The shipped configuration, and the command that scripts/examples.sh runs on it.
const SHIPPED: &str = "configs/npn13g2_nx1_typ.toml";
const EXAMPLE_COMMAND: &str = "radiohbt-extract run configs/npn13g2_nx1_typ.toml";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The build folder of these tests (run folders and the content-addressed cache, whose entries
/// are checked against their manifests on a hit).
fn build() -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("subckt_build")
}

/// A fresh scratch folder for edited copies of the library.
fn scratch(case: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("subckt_scratch").join(format!("{case}-{}", std::process::id()));
    if d.exists() {
        std::fs::remove_dir_all(&d).unwrap();
    }
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn ctx() -> RunCtx {
    RunCtx { root: build(), header: None, netlist: None }
}

struct Shipped {
    cfg: Config,
    o: Box<Outcome>,
}

/// One run of the shipped configuration, as scripts/examples.sh makes it (its command in the
/// header), with the committed pending list.
fn shipped() -> &'static Shipped {
    static S: OnceLock<Shipped> = OnceLock::new();
    S.get_or_init(|| {
        let cfg = Config::load(&root().join(SHIPPED)).unwrap();
        let pending = radiohbt_extract::validate::pending_keys(&root().join("signoff/pending")).unwrap();
        let prov = Provenance { command: EXAMPLE_COMMAND.into(), config_file: SHIPPED.into() };
        let o = match pipeline::run_config_as(&cfg, &ctx(), &pending, &prov).unwrap() {
            Run::Done(o) => o,
            Run::Stopped { reason, .. } => panic!("the shipped configuration stopped: {reason}"),
        };
        radiohbt_extract::report::write_all(&o, &pending).unwrap();
        Shipped { cfg, o }
    })
}

fn lib_path(s: &Shipped) -> PathBuf {
    s.o.out_dir.join(lib_file_name(&s.cfg.name, &s.cfg.corner.hbt))
}

fn lib_text(s: &Shipped) -> String {
    std::fs::read_to_string(lib_path(s)).unwrap()
}

/// The fit currents (as configured) whose unseen-point check passes, and those that miss.
fn passing_and_missed(cfg: &Config, o: &Outcome) -> (Vec<f64>, Vec<f64>) {
    let (mut pass, mut miss) = (Vec::new(), Vec::new());
    for (h, &t) in o.extraction.hot.iter().zip(&cfg.bias.ic) {
        let c = o.checks.iter().find(|c| !c.unseen_current && c.hot_label.as_deref() == Some(h.label.as_str())).unwrap();
        if c.passes() { pass.push(t) } else { miss.push(t) }
    }
    (pass, miss)
}

#[test]
fn the_library_holds_every_written_bias_point_and_reads_back_bit_for_bit() {
    let s = shipped();
    let lib = s.o.library.as_ref().expect("a library");
    assert_eq!(lib.path, lib_path(s));
    assert_eq!(lib_file_name("npn13g2_nx1_typ", "typ"), "npn13g2_nx1_typ_typ.lib");
    let back = read_lib_file(&lib.path).unwrap();
    let (pass, miss) = passing_and_missed(&s.cfg, &s.o);
    assert!(miss.is_empty(), "the shipped configuration misses {miss:?}");
    let names: Vec<String> = pass.iter().map(|&ic| section_name(ic).unwrap()).collect();
    let read_names: Vec<&str> = back.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(read_names, names);
    // The biases of elements.csv, one row a section, in order.
    let csv = std::fs::read_to_string(s.o.out_dir.join("elements.csv")).unwrap();
    let csv_biases: Vec<&str> = csv.lines().skip(2).map(|l| l.split(',').next().unwrap()).collect();
    let from_sections: Vec<String> = back.iter().map(|(n, _)| format!("ic={:e}", subckt::section_current(n).unwrap())).collect();
    assert_eq!(csv_biases, from_sections);
    // Every value read back is the extracted one, bit for bit (17 significant digits).
    for ((name, el), h) in back.iter().zip(&s.o.extraction.hot) {
        for ((n, a, _), (_, b, _)) in el.named().into_iter().zip(h.elements.named()) {
            assert_eq!(a.map(f64::to_bits), b.map(f64::to_bits), "{name} {n}");
        }
    }
}

#[test]
fn the_header_names_its_sources_and_what_the_network_is_for() {
    let s = shipped();
    let text = lib_text(s);
    let version = radiohbt_extract::ngspice::version().unwrap();
    let first = version.lines().find(|l| l.contains("ngspice-")).unwrap().trim_start_matches('*').trim().to_string();
    let mut want = vec![
        "* npn13g2_nx1_typ_typ.lib: npn13G2 and the wiring placed around it".to_string(),
        format!("* Generated by `{EXAMPLE_COMMAND}`; do not edit"),
        format!("* Configuration file: {SHIPPED} (configuration npn13g2_nx1_typ)."),
        "* Corner: hbt_typ of the kit's cornerHBT.lib, temperature 27 degC, VCB 0.5 V at npn13G2's own pins.".into(),
        "* Kit: ihp-sg13g2 under $PDK_ROOT (".into(),
        format!("* ngspice --version: {first}"),
        "small-signal AC analysis and small-step transient analysis about the bias point".into(),
        "first to its last frequency, 1.0000e10 Hz to 2.8184e11 Hz".into(),
        "* No DC model: the network is linear and carries no bias.".into(),
        "* No noise model: in a .noise analysis the transport's 1 Ohm helper resistor Rxa adds thermal noise".into(),
        "* Pins: c b e s, npn13G2's order; s is the device's substrate pin bn.".into(),
        "* Transport: alpha(w) ie with alpha(w) = alpha0 P(j w tauD)/(1 + j w tauA)".into(),
        "every section here has tauD = 0 and writes no delay.".into(),
    ];
    // The worst unseen-point error of each section.
    for c in s.o.checks.iter().filter(|c| !c.unseen_current) {
        let ic: f64 = c.name.strip_prefix("ic=").unwrap().parse().unwrap();
        want.push(format!("* {:<12} {:<13} ", section_name(ic).unwrap(), format!("{ic:e}")));
        want.push(format!(" {:.3}\n", c.worst));
    }
    for w in want {
        assert!(text.contains(&w), "no `{w}` in the header of {}", lib_path(s).display());
    }
    // The short report beside it names the same corner, temperature and VCB, from the configuration.
    let summary = s.o.out_dir.join(summary_file_name(&s.cfg.name, &s.cfg.corner.hbt));
    let summary = std::fs::read_to_string(&summary).unwrap();
    let want = format!("hbt_typ at 27 degC, VCB {} V at npn13G2's own pins;", s.cfg.bias.vcb);
    assert!(want.contains("VCB 0.5 V"), "{want}");
    assert!(summary.contains(&want), "no `{want}` in\n{summary}");
}

#[test]
fn playback_meets_its_row() {
    let s = shipped();
    let lib = s.o.library.as_ref().unwrap();
    let figs = pipeline::figures(&s.o);
    let fig = figs.iter().find(|(n, _)| n == "playback_worst_err_ppm").and_then(|(_, v)| *v).expect("playback_worst_err_ppm");
    assert_eq!(lib.playback.len(), lib.sections.len());
    let n = radiohbt_extract::runs::reference_freqs(&s.cfg).len();
    for p in &lib.playback {
        println!(
            "playback {}: worst |dZ|/|Z| {:.3e} ppm (Z{}{} at {:.4e} Hz), {} points",
            p.section, p.worst.ppm, p.worst.entry.0, p.worst.entry.1, p.worst.f, p.worst.points
        );
        assert_eq!(p.worst.points, playback_points(n).len());
        assert!(p.worst.ppm <= fig);
    }
    assert!(fig <= PLAYBACK_MAX_PPM, "playback {fig:e} ppm against {PLAYBACK_MAX_PPM} ppm");
}

/// Worst |Za - Zb|/|Zb| (ppm) over the nine entries at `idx`, Z the inverse of each Y.
fn worst_ppm(a: &[Matrix3<Complex64>], b: &[Matrix3<Complex64>], idx: &[usize]) -> f64 {
    let mut w = 0.0f64;
    for &k in idx {
        let (za, zb) = (a[k].try_inverse().unwrap(), b[k].try_inverse().unwrap());
        for i in 0..9 {
            w = w.max(1e6 * (za[i] - zb[i]).norm() / zb[i].norm());
        }
    }
    w
}

/// The written value `v` (17 significant digits, `d.dddde±x`) with its k-th significant digit
/// moved by one: up, or down from 9.
fn move_digit(v: &str, k: usize) -> String {
    let mut seen = 0;
    let mut out = String::new();
    for c in v.chars() {
        if c.is_ascii_digit() && !out.contains('e') {
            seen += 1;
            if seen == k {
                let d = c.to_digit(10).unwrap();
                out.push(char::from_digit(if d == 9 { 8 } else { d + 1 }, 10).unwrap());
                continue;
            }
        }
        out.push(c);
    }
    assert!(seen >= k, "{v}: fewer than {k} digits");
    out
}

/// The library text with alpha0 of section `sec` moved in its k-th significant digit; the old
/// and new values as written.
fn with_alpha0_moved(text: &str, sec: &str, k: usize) -> (String, f64, f64) {
    let start = text.find(&format!("\n.lib {sec}\n")).unwrap();
    let gt_at = start + text[start..].find("\nGt ").unwrap() + 1;
    let line = text[gt_at..].lines().next().unwrap();
    let old = line.split_whitespace().last().unwrap();
    let new = move_digit(old, k);
    let edited = format!("{}{}{}", &text[..gt_at], line.replace(old, &new), &text[gt_at + line.len()..]);
    (edited, old.parse().unwrap(), new.parse().unwrap())
}

/// Playback's sensitivity to alpha0 (finding D10): the section whose entries move most with
/// alpha0, and the figure when alpha0 in the file moves by one unit in its 7th and in its 10th
/// significant digit while the model keeps the values read back before the change.
///
/// Derived bound: with Zn the ngspice Z of the changed file, Zm(a) the model's at the values
/// read back and Zm(a') at the changed ones, the figure F = max |Zn - Zm(a)|/|Zm(a)| and the
/// model's own move P = max |Zm(a') - Zm(a)|/|Zm(a)| differ by at most the changed file's own
/// playback figure p' = max |Zn - Zm(a')|/|Zm(a')| (triangle inequality entry by entry, then the
/// maximum), times |Zm(a')|/|Zm(a)| <= 1 + P, plus the rounding of forming the differences
/// (a few units of 2^-53 of |Z|: 1e-9 ppm).
#[test]
fn one_digit_of_alpha0_in_the_file_against_the_values_read_back() {
    let s = shipped();
    let lib = s.o.library.as_ref().unwrap();
    let text = lib_text(s);
    let back = read_lib(&text).unwrap();
    let (grid, ..) = subckt::playback_grid(&s.cfg).unwrap();
    let idx = playback_points(grid.len());
    let model = |el: &Elements| -> Vec<Matrix3<Complex64>> { grid.iter().map(|&f| network::y3(el, f).unwrap()).collect() };
    // Sensitivity S = (|dZ|/|Z|) / (|d alpha0|/alpha0) of each section over the playback points.
    let mut best: Option<(String, f64)> = None;
    for (name, el) in &back {
        let d = 1e-9 * el.alpha0;
        let moved = Elements { alpha0: el.alpha0 + d, ..el.clone() };
        let sens = worst_ppm(&model(&moved), &model(el), &idx) * 1e-6 / 1e-9;
        println!("alpha0 of {name} = {:.17}: S = {sens:.2}", el.alpha0);
        if best.as_ref().is_none_or(|b| sens > b.1) {
            best = Some((name.clone(), sens));
        }
    }
    let (sec, sens) = best.unwrap();
    let el0 = &back.iter().find(|(n, _)| *n == sec).unwrap().1;
    // Every other element of that section moves the entries less per relative change: alpha0
    // is the one whose printing matters most. Each element moved by 1e-9 of itself through its
    // serialised field (an open resistor and a zero delay have no relative change).
    let fields = serde_json::to_value(el0).unwrap();
    for (field, v) in fields.as_object().unwrap() {
        let Some(x) = v.as_f64().filter(|x| *x != 0.0) else { continue };
        let mut moved = fields.clone();
        moved[field.as_str()] = serde_json::json!(x * (1.0 + 1e-9));
        let moved: Elements = serde_json::from_value(moved).unwrap();
        let s_el = worst_ppm(&model(&moved), &model(el0), &idx) * 1e-6 / 1e-9;
        println!("{sec}: S of {field} = {s_el:.3}");
        if field != "alpha0" {
            assert!(s_el < sens, "{field}: S = {s_el} against alpha0's {sens}");
        }
    }
    let p0 = lib.playback.iter().find(|p| p.section == sec).unwrap().worst.ppm;
    let dir = scratch("alpha0_digit");
    for k in [7usize, 10] {
        let (edited, old, new) = with_alpha0_moved(&text, &sec, k);
        let path = dir.join(format!("digit{k}.lib"));
        std::fs::write(&path, &edited).unwrap();
        let el1 = read_lib_file(&path).unwrap().into_iter().find(|(n, _)| *n == sec).unwrap().1;
        assert_eq!(el1.alpha0, new);
        let run = run_section(&build(), &path, &sec, &s.cfg).unwrap();
        assert_eq!(run.freqs.len(), grid.len());
        let f = subckt::compare(&run.freqs, &run.y3, &idx, el0).unwrap().ppm;
        let own = subckt::compare(&run.freqs, &run.y3, &idx, &el1).unwrap().ppm;
        let p = worst_ppm(&model(&el1), &model(el0), &idx);
        let bound = own * (1.0 + 1e-6 * p) + 1e-9;
        println!(
            "{sec}: alpha0 {old:.17} -> {new:.17} (digit {k}, {:.3e} relative): figure {f:.4e} ppm, model's move {p:.4e} ppm, S = {sens:.2}, own playback {own:.2e} ppm (unchanged file {p0:.2e} ppm)",
            (new - old) / old
        );
        assert!((f - p).abs() <= bound, "digit {k}: figure {f:e} ppm against the model's move {p:e} ppm, bound {bound:e}");
        if k == 7 {
            // S |d alpha0|/alpha0 at the 7th digit is well past 1 ppm on this configuration.
            assert!(f > PLAYBACK_MAX_PPM, "digit 7: {f:e} ppm");
        } else {
            // The issue asks that the 10th digit move the figure past 1 ppm; with S near 23 at
            // 10 GHz it moves it by S times 1e-10. Held as 1 ppm / figure at most 1.
            radiohbt_extract::listed::hold("playback_10th_digit", PLAYBACK_MAX_PPM / f, 1.0);
        }
    }
}

/// The library text with the nodes of the first lines of instances `a` and `b` in section
/// `sec` exchanged (each keeps its value).
fn exchange_nodes(text: &str, sec: &str, a: &str, b: &str) -> String {
    let start = text.find(&format!("\n.lib {sec}\n")).unwrap();
    let end = start + text[start..].find(&format!("\n.endl {sec}")).unwrap();
    let body = &text[start..end];
    let find = |inst: &str| body.lines().find(|l| l.starts_with(&format!("{inst} "))).unwrap().to_string();
    let (la, lb) = (find(a), find(b));
    let w = |l: &str| l.split_whitespace().map(String::from).collect::<Vec<_>>();
    let (wa, wb) = (w(&la), w(&lb));
    let na = format!("{} {} {} {}", wa[0], wb[1], wb[2], wa[3]);
    let nb = format!("{} {} {} {}", wb[0], wa[1], wa[2], wb[3]);
    let body = body.replacen(&la, &na, 1).replacen(&lb, &nb, 1);
    format!("{}{body}{}", &text[..start], &text[end..])
}

#[test]
fn exchanged_nodes_fail_the_reader_and_the_playback() {
    let s = shipped();
    let text = lib_text(s);
    let back = read_lib(&text).unwrap();
    let dir = scratch("exchanged");
    let path = dir.join("exchanged.lib");
    std::fs::write(&path, exchange_nodes(&text, "ic1m2", "Cbeo", "Cbco")).unwrap();
    // The reader names the first element whose nodes differ from the template's.
    let e = format!("{:#}", read_lib_file(&path).unwrap_err());
    assert!(e.contains("section ic1m2") && e.contains("element Cbeo: word 2 is `cd`, the template's is `ed`"), "{e}");
    let names: Vec<String> = back.iter().map(|(n, _)| n.clone()).collect();
    assert!(play_back(&build(), &path, &names, &s.cfg).is_err());
    // ngspice on the exchanged text against the values read back from the true one: far past
    // the row (Cbeo 0.21 fF and Cbco 0.59 fF trade places).
    let el = &back.iter().find(|(n, _)| n == "ic1m2").unwrap().1;
    let run = run_section(&build(), &path, "ic1m2", &s.cfg).unwrap();
    let f = subckt::compare(&run.freqs, &run.y3, &playback_points(run.freqs.len()), el).unwrap();
    println!("exchanged Cbeo and Cbco nodes in ic1m2: playback {:.4e} ppm (Z{}{} at {:.4e} Hz)", f.ppm, f.entry.0, f.entry.1, f.f);
    assert!(f.ppm > PLAYBACK_MAX_PPM, "{f:?}");
}

#[test]
fn a_missing_section_fails_by_name() {
    let s = shipped();
    let text = lib_text(s);
    let names: Vec<String> = read_lib(&text).unwrap().into_iter().map(|(n, _)| n).collect();
    let start = text.find("\n.lib ic1m2\n").unwrap() + 1;
    let end = text.find("\n.endl ic1m2\n").unwrap() + "\n.endl ic1m2\n".len();
    let cut = format!("{}{}", &text[..start], &text[end..]);
    let dir = scratch("missing");
    let path = dir.join("missing.lib");
    std::fs::write(&path, &cut).unwrap();
    let e = format!("{:#}", play_back(&build(), &path, &names, &s.cfg).unwrap_err());
    assert!(e.contains("section ic1m2 is missing"), "{e}");
    // ngspice's bench on the missing section fails too, naming it.
    let e = format!("{:#}", run_section(&build(), &path, "ic1m2", &s.cfg).unwrap_err());
    assert!(e.contains("`ic1m2` not defined"), "{e}");
    // No file at all.
    assert!(read_lib_file(&dir.join("none.lib")).is_err());
    assert!(run_section(&build(), &dir.join("none.lib"), "ic1m2", &s.cfg).is_err());
}

#[test]
fn missed_bias_points_get_no_section() {
    // tests/cases/robust/robust_06.toml misses fit currents (signoff/pending, case:robust_06).
    let cfg = Config::load(&root().join("tests/cases/robust/robust_06.toml")).unwrap();
    let prov = Provenance { command: "radiohbt-extract run tests/cases/robust/robust_06.toml".into(), config_file: "tests/cases/robust/robust_06.toml".into() };
    let o = match pipeline::run_config_as(&cfg, &ctx(), &[], &prov).unwrap() {
        Run::Done(o) => o,
        Run::Stopped { reason, .. } => panic!("robust_06 stopped: {reason}"),
    };
    let (pass, miss) = passing_and_missed(&cfg, &o);
    assert!(!miss.is_empty() && !pass.is_empty(), "pass {pass:?}, miss {miss:?}");
    let back = read_lib_file(&o.out_dir.join(lib_file_name(&cfg.name, &cfg.corner.hbt))).unwrap();
    let got: Vec<String> = back.into_iter().map(|(n, _)| n).collect();
    let want: Vec<String> = pass.iter().map(|&ic| section_name(ic).unwrap()).collect();
    println!("robust_06: sections {got:?}; missed fit currents {miss:?}");
    assert_eq!(got, want);
}

/// examples/: scripts/examples.sh copies the shipped configuration's library and short report,
/// each under a first line that names it.
#[test]
fn the_examples_are_current() {
    let s = shipped();
    for (file, lead) in [
        (lib_file_name(&s.cfg.name, &s.cfg.corner.hbt), "* Generated by scripts/examples.sh"),
        (summary_file_name(&s.cfg.name, &s.cfg.corner.hbt), "Generated by scripts/examples.sh"),
    ] {
        let committed = std::fs::read_to_string(root().join("examples").join(&file)).unwrap();
        let (head, rest) = committed.split_once('\n').unwrap();
        assert!(head.starts_with(lead), "examples/{file}: first line `{head}`");
        let rest = if file.ends_with(".md") { rest.strip_prefix('\n').unwrap() } else { rest };
        let now = std::fs::read_to_string(s.o.out_dir.join(&file)).unwrap();
        assert_eq!(rest, now, "examples/{file} is not current: run scripts/examples.sh");
    }
}

/// The README's example deck runs on the committed sample library (its `/path/` the examples
/// folder), one thread, through the project's runner with its log scan; an emitter follower's
/// gain into 50 Ohm lies above 0 and at most 1.
#[test]
fn the_readme_deck_runs_on_the_sample() {
    let readme = std::fs::read_to_string(root().join("README.md")).unwrap();
    let start = readme.find("```spice\n").expect("a spice block in the README") + "```spice\n".len();
    let deck = &readme[start..start + readme[start..].find("```").unwrap()];
    assert!(deck.contains(".lib /path/npn13g2_nx1_typ_typ.lib ic1m2\n") && deck.contains("x1 0 b e 0 ic1m2\n"), "{deck}");
    let examples = root().join("examples").display().to_string();
    let deck = deck
        .replace("/path/", &format!("{examples}/"))
        .replace(".end\n", ".control\nset num_threads=1\nrun\nprint vm(e)[0]\n.endc\n.end\n");
    let run = radiohbt_extract::ngspice::run_fresh(&scratch("readme"), "readme_deck", "readme deck", &deck, &[]).unwrap();
    let log = std::fs::read_to_string(run.dir.join(radiohbt_extract::ngspice::LOG_FILE)).unwrap();
    let line = log.lines().find(|l| l.trim_start().starts_with("vm(e)[0] = ")).unwrap_or_else(|| panic!("no gain in\n{log}"));
    let g: f64 = line.split('=').nth(1).unwrap().trim().parse().unwrap();
    println!("README deck: |v(e)/v(b)| at 10 GHz = {g}");
    assert!(g > 0.0 && g <= 1.0, "{g}");
}

// ---------------------------------------------------------------------------------------------
// The delay's lines (issue 9, finding D20): a written library whose sections carry tauD above
// zero, without the shipped run (whose sections all have tauD = 0).

/// SG13G2-like, every value different, tauD as given.
fn delayed(tau_d: f64) -> Elements {
    Elements { rbcx: None, alpha0: 0.998_765_432_109_876_5, tau_d, ..Elements::sample() }
}

/// A library of two sections: ic20u with tauD = 0.05 ps, ic1m2 with tauD = 0.5 ps.
fn delayed_lib() -> (String, Vec<(String, Elements)>) {
    let h = subckt::Header {
        provenance: Provenance { command: "radiohbt-extract run configs/npn13g2_nx1_typ.toml".into(), config_file: SHIPPED.into() },
        config: "npn13g2_nx1_typ".into(),
        corner: "typ".into(),
        temp: 27.0,
        vcb: 0.5,
        kit: "ihp-sg13g2".into(),
        ngspice: "ngspice-45".into(),
        fstart: 1e10,
        fstop: 3e11,
    };
    let secs: Vec<subckt::Section> = [(2e-5, 0.05e-12), (1.2e-3, 0.5e-12)]
        .into_iter()
        .map(|(ic, td)| subckt::Section {
            name: section_name(ic).unwrap(),
            ic,
            ic_measured: ic,
            z_unseen_worst_pct: 0.5,
            elements: delayed(td),
        })
        .collect();
    let text = subckt::lib_text(&h, &secs).unwrap();
    (text, secs.into_iter().map(|s| (s.name, s.elements)).collect())
}

#[track_caller]
fn read_err(text: &str) -> String {
    match read_lib(text) {
        Ok(_) => panic!("read back without error"),
        Err(e) => format!("{e:#}"),
    }
}

#[test]
fn the_delay_lines_read_back_and_a_missing_or_garbled_one_fails() {
    let (text, want) = delayed_lib();
    assert!(text.contains("sections with it: ic20u ic1m2."), "{text}");
    assert!(!text.contains("TD=") && !text.contains("\nTd "), "{text}");
    let back = read_lib(&text).unwrap();
    assert_eq!(back.len(), 2);
    for ((n, a), (m, b)) in want.iter().zip(&back) {
        assert_eq!(n, m);
        assert_eq!(a.tau_d.to_bits(), b.tau_d.to_bits(), "{n}: tauD");
        for ((k, x, _), (_, y, _)) in a.named().into_iter().zip(b.named()) {
            assert_eq!(x.map(f64::to_bits), y.map(f64::to_bits), "{n} {k}");
        }
    }
    let line = |start: &str| text.lines().find(|l| l.starts_with(start)).unwrap_or_else(|| panic!("no {start}")).to_string();
    // Each line of the all-pass gone: the group stands together or not at all.
    for inst in ["Gdi ", "Gdr ", "Cdp ", "Gdl ", "Gdg ", "Cdl ", "Gda ", "Gdb ", "Rdt "] {
        let l = line(inst);
        let e = read_err(&text.replacen(&format!("{l}\n"), "", 1));
        assert!(e.contains("section ic20u") && e.contains(&format!("element {} is missing", inst.trim())), "{inst}: {e}");
    }
    // tauD garbled, not finite, negative, or the two capacitors apart by one unit in the last
    // place.
    let cdp = line("Cdp ");
    let v = cdp.split_whitespace().last().unwrap().to_string();
    let e = read_err(&text.replacen(&cdp, &format!("Cdp xp e {v}x"), 1));
    assert!(e.contains("element Cdp: value of tauD") && e.contains("is not a number"), "{e}");
    let e = read_err(&text.replacen(&cdp, "Cdp xp e inf", 1));
    assert!(e.contains("is not finite"), "{e}");
    let e = read_err(&text.replacen(&cdp, &format!("Cdp xp e -{v}"), 1).replacen(&line("Cdl "), &format!("Cdl xl e -{v}"), 1));
    assert!(e.contains("element tauD: negative"), "{e}");
    let next = f64::from_bits(v.parse::<f64>().unwrap().to_bits() + 1);
    let e = read_err(&text.replacen(&cdp, &format!("Cdp xp e {next:.16e}"), 1));
    assert!(e.contains("tauD =") && e.contains("differs from"), "{e}");
    // A gain of the all-pass changed, or its nodes exchanged: the template's literal word.
    let gdb = line("Gdb ");
    let e = read_err(&text.replacen(&gdb, "Gdb xt e xp e 3", 1));
    assert!(e.contains("element Gdb: word 5 is `3`, the template's is `2`"), "{e}");
    let e = read_err(&text.replacen(&gdb, "Gdb e xt xp e 2", 1));
    assert!(e.contains("element Gdb: word 1 is `e`, the template's is `xt`"), "{e}");
    // Gt reading V(xa) beside the all-pass.
    let gt = line("Gt ");
    let e = read_err(&text.replacen(&gt, &gt.replace(" xt ", " xa "), 1));
    assert!(e.contains("element Gt: word 3 is `xa`, the template's is `xt`"), "{e}");
}

/// Playback of the written sections with tauD above zero through the project's runner, on the
/// shipped configuration's playback grid: within the row's bound, 1 ppm.
#[test]
fn playback_of_written_delays_meets_its_row() {
    let cfg = Config::load(&root().join(SHIPPED)).unwrap();
    let (text, want) = delayed_lib();
    let dir = scratch("delay_lib");
    let path = dir.join(lib_file_name(&cfg.name, &cfg.corner.hbt));
    std::fs::write(&path, &text).unwrap();
    let names: Vec<String> = want.iter().map(|(n, _)| n.clone()).collect();
    let (p, _) = play_back(&build(), &path, &names, &cfg).unwrap();
    assert_eq!(p.len(), 2);
    for b in &p {
        println!("playback {} with tauD: {:.3e} ppm (Z{}{} at {:e} Hz)", b.section, b.worst.ppm, b.worst.entry.0, b.worst.entry.1, b.worst.f);
        assert!(b.worst.ppm <= PLAYBACK_MAX_PPM, "{}: {} ppm", b.section, b.worst.ppm);
    }
}
