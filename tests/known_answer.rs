//! Known-answer test of the extraction (plan sections 6 and 7; docs/method.md, section 8).
//!
//! A synthetic element set, every value different and SG13G2-like but not the kit's, gives
//! three-port Y data (pads in) at the fit grid, 10 GHz to 300 GHz at 20 points a decade: 25 cold
//! points (reverse volts 0 to 1.2 in steps of 0.05), 10 hot points (2e-5 A to 2.5e-3 A, log
//! spaced), and the open structure from `twoport::pad_y2`. The data come from the library's
//! generator `radiohbt_extract::synth` (the same code `radiohbt-extract synth` draws with):
//! `synth::y3_closed`, the section-3 network in closed form, which equals the exact nodal model `network::y3` to 1e-13
//! (test `closed_form_equals_the_nodal_model`) at a small part of its cost in a debug build.
//! `extract::extract_all` runs on the data, and every element it returns is compared with its
//! synthetic value within a bound stated beside it with the approximation that sets it; each
//! bound is about twice the error measured on this data. Z rebuilt from the extracted elements
//! by `network::y3` (bn on the emitter) is compared with the synthetic Z at the log mid-points
//! of the fit grid. A second case doubles RE in the data only: the extracted RE must move by
//! the same amount. The step relations are shown exact on their own (hot step and inductance
//! lines on the exact outer network, substrate step on the exact elements), so that the errors
//! of the full run are traced to the second pad method, the cold saturations and the port-3 line.
//!
//! `cargo test --test known_answer -- --nocapture` prints the tables of docs/method.md, section 8.

use radiohbt_extract::elements::Elements;
use radiohbt_extract::extract::{Extraction, Outer, Point, cold, extract_all, hot, substrate};
use radiohbt_extract::network::y3;
use radiohbt_extract::synth::{Data, Set, y3_closed};
use radiohbt_extract::twoport::{y_to_z, y2_bn_grounded};
use std::sync::OnceLock;

// ---------------------------------------------------------------------------------------------
// The synthetic element set (SI units); the generator is radiohbt_extract::synth.

/// The fixed set: every value different, SG13G2-like but not the kit's.
fn set() -> Set {
    Set {
        cpbe: 7.5e-15,
        cpbc: 2.5e-15,
        cpce: 5.5e-15,
        lb: 28e-12,
        le: 13e-12,
        lc: 22e-12,
        cbeo: 0.25e-15,
        cbco: 0.5e-15,
        rbx: 33.0,
        re: 27.0,
        rcx: 60.0,
        rci: 45.0,
        rbp: 19.0,
        rsub: 450.0,
        csub: 18e-15,
        // Ccs at the cold points; at the hot points it falls by 0.4% a step (one value per bias).
        ccs_cold: 1.0e-15,
        ccs_step: 0.004,
        // Emitter junction: Cbe(V) = 2 fF (1 + V/0.85)^-0.15 at V reverse volts.
        cje0: 2.0e-15,
        phi_e: 0.85,
        m_e: 0.15,
        // Base-collector junction: Cbc(V) = 1.3 fF (1 + V/0.6)^-0.14, split Cbci/Cbcx = 0.375.
        cjc0: 1.3e-15,
        phi_c: 0.6,
        m_c: 0.14,
        ratio: 0.375,
        // Cold points: RBI.
        rbi_cold: 80.0,
        irb: 1.5e-3,
        ideality: 1.02,
        ikf: 3e-3,
        cje_hot: 2.6e-15,
        tau_f: 0.25e-12,
        alpha0: 0.998,
        // The cold junction resistance (1e15 Ohm, open) and the bias plan are the generator's
        // (synth::undrawn): cold reverse volts 0, 0.05, ..., 1.2; 10 hot currents 2e-5 A to
        // 2.5e-3 A at VCB 0.5 V, 27 C; fit grid 10 GHz to 300 GHz at 20 points a decade.
        ..radiohbt_extract::synth::undrawn()
    }
}

/// The set with the emitter series resistance `re` in the data.
fn set_re(re: f64) -> Set {
    Set { re, ..set() }
}

fn data(re: f64) -> Data {
    set_re(re).data().unwrap_or_else(|e| panic!("synthetic data: {e}"))
}

fn y3_data(el: &Elements, freqs: &[f64]) -> Vec<radiohbt_extract::twoport::M3> {
    Set::y3_data(el, freqs).unwrap_or_else(|e| panic!("synthetic data: {e}"))
}

/// The base case's data and extraction, built once and shared by the tests that read them.
fn base() -> &'static (Data, Extraction) {
    static BASE: OnceLock<(Data, Extraction)> = OnceLock::new();
    BASE.get_or_init(|| {
        let d = data(set().re);
        let x = run(&d);
        (d, x)
    })
}

/// extract_all on the data (synth::Set::extract hands the cold and hot points over in falling
/// order; extract_all sorts them itself).
fn run(d: &Data) -> Extraction {
    set().extract(d).unwrap_or_else(|e| panic!("extract_all on the synthetic data: {e}"))
}

// ---------------------------------------------------------------------------------------------
// Comparison table.

struct Row {
    name: String,
    want: f64,
    got: f64,
    /// Bound on |got - want| / want, in percent.
    bound_pct: f64,
    why: &'static str,
}

impl Row {
    fn err_pct(&self) -> f64 {
        100.0 * (self.got - self.want) / self.want
    }
}

fn row(rows: &mut Vec<Row>, name: &str, want: f64, got: f64, bound_pct: f64, why: &'static str) {
    rows.push(Row { name: name.to_string(), want, got, bound_pct, why });
}

/// Prints the rows as a Markdown table and fails on every row past its bound (or not finite).
fn print_and_check(title: &str, rows: &[Row]) {
    println!("\n{title}\n");
    println!("| element | synthetic | extracted | error % | bound % | approximation |");
    println!("|---|---|---|---|---|---|");
    for r in rows {
        let bound = if r.bound_pct < 1e-3 { format!("{:e}", r.bound_pct) } else { format!("{}", r.bound_pct) };
        println!("| {} | {:.6e} | {:.6e} | {:+.3e} | {bound} | {} |", r.name, r.want, r.got, r.err_pct(), r.why);
    }
    let bad: Vec<String> = rows
        .iter()
        .filter(|r| r.err_pct().is_nan() || r.err_pct().abs() > r.bound_pct)
        .map(|r| format!("{}: {:+.4}% (bound {}%)", r.name, r.err_pct(), r.bound_pct))
        .collect();
    assert!(bad.is_empty(), "{title}: off their synthetic values:\n{}", bad.join("\n"));
}

#[test]
fn table_check_fails_just_past_a_bound() {
    let one = |got: f64| vec![Row { name: "X".into(), want: 1.0, got, bound_pct: 1.0, why: "" }];
    print_and_check("just inside the bound", &one(1.0099));
    print_and_check("just inside the bound", &one(0.9901));
    for got in [1.0101, 0.9899, f64::NAN] {
        let r = std::panic::catch_unwind(|| print_and_check("past the bound", &one(got)));
        assert!(r.is_err(), "{got} passed a 1% bound");
    }
}

// Why each bound is what it is (measured errors in docs/method.md, section 8).
const EXACT_PADS: &str = "exact: Im(Y) of the open structure; rounding only";
const PAD2_CBEO: &str = "second pad method: five-point differences at h = 0.05 V, O(h^4) (+0.014% on exact totals), \
    and the totals' 3e-6 w^2-intercept error, smooth in V under one window for every cold point (+0.011%)";
const PAD2_CBCO: &str = "second pad method, as Cbeo (+0.012% on exact totals)";
const PAD2_LAW: &str = "second pad method: O(h^4) bias of the derivative ratio";
const CJ_COLD_BE: &str = "total less Cbeo: carries Cbeo's absolute error";
const CJ_COLD_BC: &str = "total less Cbco, split by the ratio: carries Cbco's absolute error";
const IND: &str = "w Im(Z) line, exact on the exact cold RC model; carries the cold RBI and Cbeo errors through that model";
const COLD_R: &str = "cold saturations (0.01% on Re Z11, Re Z12 at w R C <= 0.1) through the shares ke, kx, ki, \
    which carry Cbeo's and Cbco's errors";
const COLD_RCI: &str = "as RBX, divided by ki^2 = 0.039: -0.55% with exact shares, the rest from the shares";
const COLD_PORT3: &str = "port-3 line Re(Z33-Z23) over the upper third: the substrate branch's 1/w^4 remainder \
    (w Rsub Csub >= 4.9 there), -0.1% on its intercept, through the 2x2 solve";
const RE_LINE: &str = "intercept of RE + re against 1/gm; exact on the exact outer network; carries the peel's outer errors";
const N_LINE: &str = "slope of RE + re against kTj/(q Ic); the knee moves only the intercept";
const KNEE: &str = "intercept of the paper's kTj/(q Ic) line: RE + n Vt/IKF, the knee term the 1/gm line keeps out";
const HOT: &str = "hot relations exact on the exact outer network; carries the outer errors (Cbco, Cbcx, Cbeo, LB, LE)";
const HOT_CBE: &str = "as RBI; grows with current as Cbe's reactance falls toward LB, LE and Cbco's share \
    (Cbco +0.08%, Cbcx -0.03% each alone at 2.5 mA)";
const WHY_ALPHA0: &str = "ic/(ic+ib) of the operating point: exact";
const SUBST: &str = "substrate relations exact on the exact elements; zcp carries the extracted elements' errors";

#[test]
fn known_answer_every_element() {
    let s = set();
    let (d, x) = base();
    let mut rows = Vec::new();
    // Bounds in percent, each about twice the error measured on this data.
    row(&mut rows, "Cpbe", s.cpbe, x.pads.cpbe, 1e-12, EXACT_PADS);
    row(&mut rows, "Cpbc", s.cpbc, x.pads.cpbc, 1e-12, EXACT_PADS);
    row(&mut rows, "Cpce", s.cpce, x.pads.cpce, 1e-12, EXACT_PADS);
    row(&mut rows, "Cbeo", s.cbeo, x.cold.cbeo, 4.0, PAD2_CBEO);
    row(&mut rows, "Cbco", s.cbco, x.cold.cbco, 0.35, PAD2_CBCO);
    row(&mut rows, "m (B-E)", s.m_e, x.cold.m_be, 0.7, PAD2_LAW);
    row(&mut rows, "phi (B-E)", s.phi_e, x.cold.phi_be, 0.2, PAD2_LAW);
    row(&mut rows, "m (B-C)", s.m_c, x.cold.m_bc, 0.25, PAD2_LAW);
    row(&mut rows, "phi (B-C)", s.phi_c, x.cold.phi_bc, 0.2, PAD2_LAW);
    let (cbcx0, cbci0) = s.cbc_split(0.0);
    let (cbcx_h, cbci_h) = s.cbc_split(s.vcb);
    row(&mut rows, "Cbe cold 0 V", s.cbe_dep(0.0), x.cold.cbe0, 0.5, CJ_COLD_BE);
    row(&mut rows, "Cbcx cold 0 V", cbcx0, x.cold.cbcx0, 0.15, CJ_COLD_BC);
    row(&mut rows, "Cbci cold 0 V", cbci0, x.cold.cbci0, 0.15, CJ_COLD_BC);
    row(&mut rows, "Cbcx at VCB", cbcx_h, x.outer.cbcx, 0.15, CJ_COLD_BC);
    row(&mut rows, "Cbci cold at VCB", cbci_h, x.cold.cbci_hot, 0.15, CJ_COLD_BC);
    row(&mut rows, "LB", s.lb, x.outer.lb, 0.25, IND);
    row(&mut rows, "LE", s.le, x.outer.le, 0.9, IND);
    row(&mut rows, "LC", s.lc, x.outer.lc, 0.17, IND);
    row(&mut rows, "RBX", s.rbx, x.outer.rbx, 0.06, COLD_R);
    row(&mut rows, "RBI cold", s.rbi_cold, x.cold.rbi0, 1.7, COLD_R);
    row(&mut rows, "RCI", s.rci, x.outer.rci, 3.0, COLD_RCI);
    row(&mut rows, "RCX", s.rcx, x.outer.rcx, 0.4, COLD_PORT3);
    row(&mut rows, "RBP", s.rbp, x.outer.rbp, 1.0, COLD_PORT3);
    row(&mut rows, "RE", s.re, x.outer.re, 0.035, RE_LINE);
    row(&mut rows, "n", s.ideality, x.re_lines.ideality, 0.012, N_LINE);
    row(&mut rows, "RE + n Vt/IKF", s.re + s.ideality * s.vt() / s.ikf, x.re_lines.ic_line.intercept, 0.025, KNEE);
    print_and_check("Bias-independent elements", &rows);
    assert!(x.re_iteration.steps.is_some(), "RE iteration did not converge: {:?}", x.re_iteration);
    println!("\nRE iteration: {:?} steps, history {:?}", x.re_iteration.steps, x.re_iteration.history);

    assert_eq!(x.hot.len(), d.hot_el.len(), "hot results");
    let mut rows = Vec::new();
    for (p, syn) in d.hot.iter().zip(&d.hot_el) {
        let h = x
            .hot
            .iter()
            .find(|h| h.ic == p.ic)
            .unwrap_or_else(|| panic!("no result for {}", p.label));
        let (e, l) = (&h.elements, &h.label);
        row(&mut rows, &format!("RBI {l}"), syn.rbi, e.rbi, 1.0, HOT);
        row(&mut rows, &format!("re {l}"), syn.rej, e.rej, 0.09, HOT);
        row(&mut rows, &format!("Cbe {l}"), syn.cbe, e.cbe, 3.2, HOT_CBE);
        row(&mut rows, &format!("Cbci {l}"), syn.cbci, e.cbci, 0.32, HOT);
        row(&mut rows, &format!("alpha0 {l}"), syn.alpha0, e.alpha0, 1e-12, WHY_ALPHA0);
        row(&mut rows, &format!("tauA {l}"), syn.tau_a, e.tau_a, 0.4, HOT);
        row(&mut rows, &format!("Ccs {l}"), syn.ccs, e.ccs, 0.005, SUBST);
        row(&mut rows, &format!("Rsub {l}"), syn.rsub, e.rsub, 0.1, SUBST);
        row(&mut rows, &format!("Csub {l}"), syn.csub, e.csub, 0.014, SUBST);
        // Rbcx and Rbci are open in the data: open, or a conductance far below w Cbci
        // (2e-5 S at 10 GHz), in the extraction.
        assert_eq!(e.rbcx, None, "{l}: Rbcx");
        assert!(e.rbci.is_none_or(|r| r > 1e12), "{l}: Rbci {:?}", e.rbci);
    }
    print_and_check("Per bias", &rows);
}

/// Worst |Zrebuilt - Zsyn| / |Zsyn| per entry (Z11, Z12, Z21, Z22), bn on the emitter, at the log
/// mid-points of the fit grid, over every hot point: the rebuilt Z from network::y3 of the
/// extracted elements.
#[test]
fn rebuilt_z_at_the_mid_points() {
    let (d, x) = base();
    let mids: Vec<f64> = d.freqs.windows(2).map(|p| (p[0] * p[1]).sqrt()).collect();
    let mut worst = [0.0f64; 4];
    for (p, syn) in d.hot.iter().zip(&d.hot_el) {
        let h = x.hot.iter().find(|h| h.ic == p.ic).expect("hot result");
        for &f in &mids {
            let zs = y_to_z(&y2_bn_grounded(&y3_closed(syn, f).unwrap())).unwrap();
            let yr = y3(&h.elements, f).unwrap_or_else(|e| panic!("{}: extracted elements refused: {e}", h.label));
            let zr = y_to_z(&y2_bn_grounded(&yr)).unwrap();
            for (i, (j, k)) in [(0, 0), (0, 1), (1, 0), (1, 1)].into_iter().enumerate() {
                worst[i] = worst[i].max(100.0 * (zr[(j, k)] - zs[(j, k)]).norm() / zs[(j, k)].norm());
            }
        }
    }
    // Bounds about twice the measured worst; all far inside the z_unseen gate (5%).
    let bound = [0.17, 0.15, 0.35, 0.1];
    println!("\n| entry | worst abs(dZ)/abs(Z) % | bound % |\n|---|---|---|");
    for (i, name) in ["Z11", "Z12", "Z21", "Z22"].into_iter().enumerate() {
        println!("| {name} | {:.3e} | {} |", worst[i], bound[i]);
    }
    for i in 0..4 {
        assert!(worst[i] <= bound[i], "Z entry {i}: {}% past {}%", worst[i], bound[i]);
    }
}

#[test]
fn re_doubled_in_the_data_moves_the_extracted_re() {
    let s = set();
    let doubled = run(&data(2.0 * s.re)).outer.re;
    let base_re = base().1.outer.re;
    let moved = doubled - base_re;
    println!("\nRE extracted {base_re:.6} Ohm; with RE doubled in the data {doubled:.6} Ohm: moved {moved:.6} Ohm against {} Ohm", s.re);
    assert!((moved - s.re).abs() <= 0.02 * s.re, "RE moved by {moved} Ohm, want {} Ohm within 2%", s.re);
}

#[test]
fn closed_form_equals_the_nodal_model() {
    let s = set();
    let els = [
        s.cold_elements(0.0),
        s.cold_elements(1.2),
        s.hot_elements(0, s.ic_lo),
        s.hot_elements(s.n_hot - 1, s.ic_hi),
    ];
    let mut worst: f64 = 0.0;
    for el in &els {
        for f in [10e9, 95e9, 300e9, 1e12] {
            let (a, b) = (y3_closed(el, f).unwrap(), y3(el, f).unwrap());
            for (p, q) in a.iter().zip(b.iter()) {
                worst = worst.max((p - q).norm() / q.norm());
            }
        }
    }
    println!("\nclosed form against network::y3: worst abs(dY)/abs(Y) {worst:.3e}");
    // Rounding of two solution orders: measured 9e-14.
    assert!(worst < 2e-13, "closed form differs from network::y3 by {worst:e}");
}

/// Pad-free copy of a point's data (the extraction de-embeds; the step functions do not).
fn without_pads(p: &Point, el: &Elements) -> Point {
    let el = Elements { cpbe: 0.0, cpbc: 0.0, cpce: 0.0, ..el.clone() };
    Point { y3: y3_data(&el, &p.freqs), ..p.clone() }
}

/// The step relations on their own: the hot step's on the exact outer network, the inductance
/// lines on the exact cold network, the substrate step's on the exact elements. Each returns
/// the synthetic values to rounding (measured 3e-13 relative at worst; bound 1e-11).
#[test]
fn step_relations_are_exact_on_exact_inputs() {
    let s = set();
    let d = data(s.re);
    let (cbcx_h, _) = s.cbc_split(s.vcb);
    let o = Outer { lb: s.lb, le: s.le, lc: s.lc, cbeo: s.cbeo, cbco: s.cbco, rbx: s.rbx, re: s.re, rcx: s.rcx, rbp: s.rbp, cbcx: cbcx_h, rci: s.rci };
    let rel = |a: f64, b: f64| ((a - b) / b).abs();
    let mut worst: f64 = 0.0;
    for (k, (p, syn)) in d.hot.iter().zip(&d.hot_el).enumerate() {
        let q = without_pads(p, syn);
        let e = hot::hot_point(&q, &o, [0.0; 3]).unwrap().elements;
        for (a, b) in [(e.rbi, syn.rbi), (e.rej, syn.rej), (e.cbe, syn.cbe), (e.cbci, syn.cbci), (e.tau_a, syn.tau_a)] {
            worst = worst.max(rel(a, b));
        }
        assert!(e.rbci.is_none_or(|r| r > 1e12), "{}: Rbci {:?}", p.label, e.rbci);
        let re_sum = hot::re_plus_rej(&q, &o).unwrap();
        worst = worst.max(rel(re_sum, s.re + syn.rej));
        if k == 0 || k == s.n_hot - 1 {
            let s = substrate::extract(&q, syn, cold::upper_third(&q.freqs)).unwrap();
            for (a, b) in [(s.ccs, syn.ccs), (s.rsub, syn.rsub), (s.csub, syn.csub)] {
                worst = worst.max(rel(a, b));
            }
        }
    }
    let c0 = without_pads(&d.cold[0], &s.cold_elements(0.0));
    let refs: Vec<Point> = d.cold.iter().zip(s.cold_volts()).map(|(p, v)| without_pads(p, &s.cold_elements(v))).collect();
    let refs: Vec<&Point> = refs.iter().collect();
    let mut c = cold::prepare(&refs, s.ratio, s.vcb).unwrap();
    (c.cbeo, c.cbco, c.cbe0, c.cbcx0, c.cbci0) = (s.cbeo, s.cbco, s.cbe_dep(0.0), s.cbc_split(0.0).0, s.cbc_split(0.0).1);
    (c.rbx, c.rbi0, c.rci, c.rcx, c.rbp) = (s.rbx, s.rbi_cold, s.rci, s.rcx, s.rbp);
    cold::inductances(&mut c, &c0, s.re).unwrap();
    for (a, b) in [(c.lb, s.lb), (c.le, s.le), (c.lc, s.lc)] {
        worst = worst.max(rel(a, b));
    }
    println!("\nstep relations on exact inputs: worst relative error {worst:.3e}");
    assert!(worst < 1e-11, "a step relation is off by {worst:e} on exact inputs");
}

/// Missing or garbled inputs fail with an error that names what is wrong.
#[test]
fn refused_inputs_name_the_cause() {
    let s = set();
    let d = data(s.re);
    let open = (&d.freqs[..], &d.open[..]);
    let pads = [s.cpbe, s.cpbc, s.cpce];
    let msg = |r: Result<Extraction, _>| match r {
        Ok(_) => panic!("accepted"),
        Err(e) => radiohbt_extract::extract::ExtractError::to_string(&e),
    };
    let e = msg(extract_all(open, pads, &d.cold[1..], &d.hot, s.ratio, s.vcb, s.temp_c));
    assert!(e.contains("zero-bias cold point is missing"), "{e}");
    let e = msg(extract_all(open, pads, &d.cold, &d.hot, s.ratio, 0.52, s.temp_c));
    assert!(e.contains("no cold point at the hot VCB 0.52 V"), "{e}");
    let e = msg(extract_all(open, pads, &d.cold, &[], s.ratio, s.vcb, s.temp_c));
    assert!(e.contains("no hot points"), "{e}");
    let mut hot = d.hot.clone();
    hot[0].gm = 0.0;
    let e = msg(extract_all(open, pads, &d.cold, &hot, s.ratio, s.vcb, s.temp_c));
    assert!(e.contains(&format!("{}: gm 0 S is not above 0", d.hot[0].label)), "{e}");
    let e = msg(extract_all(open, pads, &d.cold, &d.hot, 0.0, s.vcb, s.temp_c));
    assert!(e.contains("area ratio Cbci/Cbcx 0 is not above 0"), "{e}");
}

/// Where the errors of the full run come from (figures for docs/method.md, section 8, printed, not
/// bounded): each approximation alone, every other input exact.
#[test]
fn error_sources() {
    let s = set();
    let (d, x) = base();
    let pct = |a: f64, b: f64| 100.0 * (a - b) / b;
    let mut fig: Vec<(String, f64)> = Vec::new();
    let c = &x.cold;
    // 1. Total capacitances from the w^2 lines over the low-frequency window, per cold point.
    let v = s.cold_volts();
    let (mut we, mut wc) = (0.0f64, 0.0f64);
    for (k, &vk) in v.iter().enumerate() {
        we = we.max(pct(c.cbe_tot[k], s.cbeo + s.cbe_dep(vk)).abs());
        wc = wc.max(pct(c.cbc_tot[k], s.cbco + s.cbc_dep(vk)).abs());
    }
    fig.push(("cold C_BE totals, worst abs error %".into(), we));
    fig.push(("cold C_BC totals, worst abs error %".into(), wc));
    // 2. The second pad method on the exact totals.
    let exact_be: Vec<f64> = v.iter().map(|&v| s.cbeo + s.cbe_dep(v)).collect();
    let exact_bc: Vec<f64> = v.iter().map(|&v| s.cbco + s.cbc_dep(v)).collect();
    let (co, m, phi, _) = cold::second_pad_method("C_BE", &v, &exact_be).unwrap();
    fig.push(("second pad method on exact totals: Cbeo %".into(), pct(co, s.cbeo)));
    fig.push(("  m (B-E) %".into(), pct(m, s.m_e)));
    fig.push(("  phi (B-E) %".into(), pct(phi, s.phi_e)));
    let (co, m, phi, _) = cold::second_pad_method("C_BC", &v, &exact_bc).unwrap();
    fig.push(("second pad method on exact totals: Cbco %".into(), pct(co, s.cbco)));
    fig.push(("  m (B-C) %".into(), pct(m, s.m_c)));
    fig.push(("  phi (B-C) %".into(), pct(phi, s.phi_c)));
    // 3. Cold saturated real parts against the low-frequency relations with the exact shares.
    let (cbcx0, cbci0) = s.cbc_split(0.0);
    let cbct = s.cbco + s.cbc_dep(0.0);
    let (ke, kx, ki, ko) = (s.cbe_dep(0.0) / (s.cbe_dep(0.0) + s.cbeo), cbcx0 / cbct, cbci0 / cbct, s.cbco / cbct);
    let r11 = (s.rbx + s.rbi_cold + s.re) * ke * ke;
    let r12 = s.re * ke * ke + s.rbi_cold * ke * (ke - ki) + s.rbx * ke * (ke - ki - kx);
    let r22 = s.rcx * (kx + ki).powi(2) + s.rci * ki * ki + s.rbp * kx * kx + s.rbi_cold * (ke - ki).powi(2)
        + s.rbx * (ke - ki - kx).powi(2)
        + s.re * ke * ke;
    let r22m23 = s.rcx * (kx + ki) + s.rbp * kx;
    let r33m23 = s.rcx * ko + s.rbp * (ki + ko);
    fig.push(("cold Re Z11 saturation %".into(), pct(c.r11, r11)));
    fig.push(("cold Re Z12 saturation %".into(), pct(c.r12, r12)));
    fig.push(("cold Re Z22 saturation %".into(), pct(c.r22, r22)));
    fig.push(("cold Re (Z22-Z23) saturation %".into(), pct(c.r22 - c.r23, r22m23)));
    fig.push(("cold Re (Z33-Z23), upper third %".into(), pct(c.r33m23, r33m23)));
    fig.push(("share ke %".into(), pct(c.ke, ke)));
    fig.push(("share kx %".into(), pct(c.kx, kx)));
    fig.push(("share ki %".into(), pct(c.ki, ki)));
    fig.push(("share ko %".into(), pct(c.ko, ko)));
    // 4. Cold resistances from the data's saturations with the exact shares and the exact RE.
    let mut ce = c.clone();
    (ce.ke, ce.kx, ce.ki, ce.ko) = (ke, kx, ki, ko);
    let det = (kx + ki) * (ki + ko) - kx * ko;
    ce.rcx = ((c.r22 - c.r23) * (ki + ko) - kx * c.r33m23) / det;
    ce.rbp = ((kx + ki) * c.r33m23 - ko * (c.r22 - c.r23)) / det;
    cold::resistances(&mut ce, s.re).unwrap();
    for (n, a, b) in [("RBX", ce.rbx, s.rbx), ("RBI cold", ce.rbi0, s.rbi_cold), ("RCI", ce.rci, s.rci), ("RCX", ce.rcx, s.rcx), ("RBP", ce.rbp, s.rbp)] {
        fig.push((format!("{n} with exact shares and RE %"), pct(a, b)));
    }
    // 5. Inductances: the exact cold RC model with one extracted value put back.
    let c0 = without_pads(&d.cold[0], &s.cold_elements(0.0));
    let mut exact = c.clone();
    (exact.cbeo, exact.cbco, exact.cbe0, exact.cbcx0, exact.cbci0) = (s.cbeo, s.cbco, s.cbe_dep(0.0), cbcx0, cbci0);
    (exact.rbx, exact.rbi0, exact.rci, exact.rcx, exact.rbp) = (s.rbx, s.rbi_cold, s.rci, s.rcx, s.rbp);
    for which in ["RBI cold", "Cbeo"] {
        let mut ci = exact.clone();
        match which {
            "Cbeo" => ci.cbeo = c.cbeo,
            _ => ci.rbi0 = c.rbi0,
        }
        cold::inductances(&mut ci, &c0, s.re).unwrap();
        fig.push((format!("LE with the extracted {which} alone %"), pct(ci.le, s.le)));
        fig.push((format!("LB with the extracted {which} alone %"), pct(ci.lb, s.lb)));
    }
    // 6. Hot elements at the top current on the exact outer network with one extracted value.
    let (cbcx_h, _) = s.cbc_split(s.vcb);
    let o = Outer { lb: s.lb, le: s.le, lc: s.lc, cbeo: s.cbeo, cbco: s.cbco, rbx: s.rbx, re: s.re, rcx: s.rcx, rbp: s.rbp, cbcx: cbcx_h, rci: s.rci };
    let k = s.n_hot - 1;
    let q = without_pads(&d.hot[k], &d.hot_el[k]);
    let xo = &x.outer;
    for which in ["LB", "LE", "Cbeo", "Cbco", "Cbcx"] {
        let mut oi = o.clone();
        match which {
            "LB" => oi.lb = xo.lb,
            "LE" => oi.le = xo.le,
            "Cbeo" => oi.cbeo = xo.cbeo,
            "Cbco" => oi.cbco = xo.cbco,
            _ => oi.cbcx = xo.cbcx,
        }
        let e = hot::hot_point(&q, &oi, [0.0; 3]).unwrap().elements;
        let s = &d.hot_el[k];
        fig.push((format!("at {}, the extracted {which} alone: Cbe %", q.label), pct(e.cbe, s.cbe)));
        fig.push(("  RBI %".to_string(), pct(e.rbi, s.rbi)));
        fig.push(("  Cbci %".to_string(), pct(e.cbci, s.cbci)));
    }
    println!("\n| error source | figure |\n|---|---|");
    for (n, v) in &fig {
        println!("| {n} | {v:+.3e} |");
        assert!(v.is_finite(), "{n}: {v}");
    }
}

/// The cold bias grid moved (steps 0.5/8 V to 0.5/12 V, each holding the hot VCB, each to
/// 1.2 V or just below), on this set and on it with the B-E grading at 0.105 (issue 6, item 7):
/// every cold point takes the same low-frequency window, so the part of Cbeo and Cbco that the
/// cold totals carry (the second pad method on the data less the method on the exact totals of
/// the same grid) stays the same from grid to grid. A window whose point count stepped from one
/// cold bias to the next moved that part by 10% to several times itself (docs/method.md, 3.2).
#[test]
fn moving_the_cold_grid_makes_no_element_jump() {
    for m_e in [set().m_e, 0.105] {
        let mut parts: Vec<(f64, f64, f64)> = Vec::new();
        println!("\nB-E grading {m_e}: error % against the cold step h");
        println!("| h (V) | points | Cbeo | Cbeo, totals' part | Cbco | Cbco, totals' part | RBX | RCI | RCX | RBP | LE |");
        println!("|---|---|---|---|---|---|---|---|---|---|---|");
        for k in [8, 9, 10, 11, 12] {
            let h = 0.5 / k as f64;
            let n = (1.2 / h + 1e-9).floor() as usize + 1;
            let s = Set { m_e, cold_step: h, cold_n: n, ..set() };
            let d = s.data().unwrap();
            let x = s.extract(&d).unwrap_or_else(|e| panic!("h = {h}: {e}"));
            let v = s.cold_volts();
            let ebe: Vec<f64> = v.iter().map(|&v| s.cbeo + s.cbe_dep(v)).collect();
            let ebc: Vec<f64> = v.iter().map(|&v| s.cbco + s.cbc_dep(v)).collect();
            let (obe, ..) = cold::second_pad_method("C_BE", &v, &ebe).unwrap();
            let (obc, ..) = cold::second_pad_method("C_BC", &v, &ebc).unwrap();
            let pc = |a: f64, b: f64| 100.0 * (a - b) / b;
            let (pe, pb) = (pc(x.cold.cbeo, s.cbeo) - pc(obe, s.cbeo), pc(x.cold.cbco, s.cbco) - pc(obc, s.cbco));
            println!(
                "| {h:.4} | {n} | {:+.4e} | {pe:+.4e} | {:+.4e} | {pb:+.4e} | {:+.4e} | {:+.4e} | {:+.4e} | {:+.4e} | {:+.4e} |",
                pc(x.cold.cbeo, s.cbeo),
                pc(x.cold.cbco, s.cbco),
                pc(x.outer.rbx, s.rbx),
                pc(x.outer.rci, s.rci),
                pc(x.outer.rcx, s.rcx),
                pc(x.outer.rbp, s.rbp),
                pc(x.outer.le, s.le)
            );
            parts.push((h, pe, pb));
        }
        let (_, e0, b0) = *parts.iter().find(|p| (p.0 - 0.05).abs() < 1e-12).unwrap();
        for &(h, pe, pb) in &parts {
            assert!((pe - e0).abs() <= 0.1 * e0.abs(), "m {m_e}, h {h}: Cbeo's totals part {pe}% against {e0}% at h = 0.05");
            assert!((pb - b0).abs() <= 0.1 * b0.abs(), "m {m_e}, h {h}: Cbco's totals part {pb}% against {b0}% at h = 0.05");
        }
    }
}
