//! Known-answer test of the extraction (plan sections 6 and 7; docs/method.md, section 8).
//!
//! A synthetic element set, every value different and SG13G2-like but not the kit's, gives
//! three-port Y data (pads in) at the fit grid, 10 GHz to 281.8 GHz at 20 points a decade: 25 cold
//! points (reverse volts 0 to 1.2 in steps of 0.05), 10 hot points (2e-5 A to 2.5e-3 A, log
//! spaced), and the open structure from `twoport::pad_y2`. The data come from the library's
//! generator `radiohbt_extract::synth` (the same code `radiohbt-extract synth` draws with):
//! `synth::y3_closed`, the section-3 network in closed form, which equals the exact nodal model
//! `network::y3` to rounding (test `closed_form_equals_the_nodal_model`).
//! `extract::extract_all` runs on the data, and every element it returns is compared with its
//! synthetic value within a bound derived from the approximations that set its error
//! (`bounds`): every step after the cold step is exact on exact inputs (test
//! `step_relations_are_exact_on_exact_inputs`), so each error is what the cold step's four
//! approximations (synth::SOURCES) make, each evaluated on the exact network with every other
//! input exact and carried through the later steps (`synth::trace`). Test `error_sources`
//! holds each full-run error to the sum of its sources and the second pad method's part to its
//! closed form. Z rebuilt from the extracted elements by `network::y3` (bn on the emitter) is
//! compared with the synthetic Z at the log mid-points of the fit grid within the first-order
//! sum of the elements' bounds. A second case doubles RE in the data only: the extracted RE must
//! move by the same amount. A third runs the junctions hot, Tj rising with Ic, and holds the
//! ideality read off the k Tj/(q Ic) line.
//!
//! A derived bound that the data exceed stays in as a listed miss (`listed::hold`, a row
//! `miss:known_answer:NAME` on signoff/pending), never widened.
//!
//! `cargo test --release --locked --test known_answer -- --nocapture --test-threads=1` prints the
//! tables of docs/method.md, section 8.

use radiohbt_extract::elements::Elements;
use radiohbt_extract::extract::{Extraction, Outer, Point, cold, extract_all, hot, substrate};
use radiohbt_extract::listed::hold;
use radiohbt_extract::network::y3;
use radiohbt_extract::synth::{self, Data, PAIRS, SOURCES, Set, Trace, y3_closed};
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

/// The base case's data, extraction and trace, built once and shared by the tests that read them.
fn base() -> &'static (Data, Extraction, Trace) {
    static BASE: OnceLock<(Data, Extraction, Trace)> = OnceLock::new();
    BASE.get_or_init(|| traced(&set()))
}

/// A set's data, its extraction and the extraction traced to its sources.
fn traced(s: &Set) -> (Data, Extraction, Trace) {
    let d = s.data().unwrap_or_else(|e| panic!("synthetic data: {e}"));
    let x = s.extract(&d).unwrap_or_else(|e| panic!("extract_all on the synthetic data: {e}"));
    let t = synth::trace(s, &d, &x).unwrap_or_else(|e| panic!("trace: {e}"));
    if let Some(f) = &t.prediction_failed {
        panic!("trace: {f}");
    }
    (d, x, t)
}

// ---------------------------------------------------------------------------------------------
// Bounds.

/// The unit roundoff of f64, 2^-53.
const EPS: f64 = f64::EPSILON / 2.0;

/// Rounding floor of a figure that passes the whole chain, relative: the data come through the
/// closed form's 4 inversions and the extraction's de-embedding, bn-open reduction and peel
/// through 6 more, 10 in all, each of a matrix of size n <= 3 whose condition number is at most
/// `kappa`; a solve by elimination has a backward error of about gamma_3n = 3 n EPS (Higham,
/// Accuracy and Stability of Numerical Algorithms, 2nd ed., ch. 9), which the condition number
/// turns into at most 3 n kappa EPS forward, so 10 of them at most 90 kappa EPS. The straight lines after them take intercepts near their data (the
/// lowest frequency or current is in every window) and add no more than their points' count in
/// EPS, which the factor's slack over the 2 n of a 2x2 solve covers.
fn floor_rel(kappa: f64) -> f64 {
    90.0 * kappa * EPS
}

/// The largest 2-norm condition number of the three-port Y over every point of the data.
fn kappa_max(d: &Data) -> f64 {
    let mut k: f64 = 0.0;
    for p in d.cold.iter().chain(&d.hot) {
        for y in &p.y3 {
            let sv = y.svd(false, false).singular_values;
            k = k.max(sv.max() / sv.min());
        }
    }
    assert!(k.is_finite() && k >= 1.0, "condition number {k}");
    k
}

/// The bound of one element of a trace, in percent, with its parts.
#[derive(Debug, Clone, Copy)]
struct Bound {
    /// e0 + sum d_k: the run with no source in, plus each source's effect (first order).
    listed: f64,
    /// sum |d_k|: the sources' effects in magnitude.
    first: f64,
    /// 2 sum |e_ij| + stop + floor: what the first-order sum leaves out.
    rest: f64,
    /// stop + floor: what the run with no source in may show, the steps being exact.
    none: f64,
}

impl Bound {
    /// The bound on |error|: every source at its full size, what the first-order sum leaves
    /// out, and the run with no source in.
    fn total(&self) -> f64 {
        self.first + self.rest + self.none
    }
}

/// Bounds of every element of a trace (docs/method.md, section 8, "Bounds"). The full run's
/// error is e0 + sum d_k + sum e_ij + the third and higher orders in the sources (synth::Trace).
/// e0, the error of the steps after the cold step on exact inputs, is not taken from the run
/// but bounded: those steps are exact (test `step_relations_are_exact_on_exact_inputs`), so e0
/// is the RE iteration's stop and rounding. The higher orders fall faster than the second (the
/// largest relative error among the cold step's quantities, RBP's and RCI's 0.6 %, sets how
/// fast), so they stay below the second order's own size: 2 sum |e_ij| holds both. Every run
/// stops its RE iteration at RE_TOL, a distance from its fixed point that `synth::trace` bounds
/// by contraction (stop_pct, the sum over all runs). Under all of them the rounding floor.
fn bounds(t: &Trace, floor_pct: f64) -> Vec<Bound> {
    (0..t.names.len())
        .map(|i| {
            let d = &t.sources_pct[i];
            let e = &t.pairs_pct[i];
            Bound {
                listed: t.none_pct[i] + d.iter().sum::<f64>(),
                first: d.iter().map(|v| v.abs()).sum::<f64>(),
                rest: 2.0 * e.iter().map(|v| v.abs()).sum::<f64>() + t.stop_pct[i] + floor_pct,
                none: t.stop_pct[i] + floor_pct,
            }
        })
        .collect()
}

/// The base case's bounds, and the percent floor under them.
fn base_bounds() -> &'static (Vec<Bound>, f64) {
    static B: OnceLock<(Vec<Bound>, f64)> = OnceLock::new();
    B.get_or_init(|| {
        let (d, _, t) = base();
        let floor_pct = 100.0 * floor_rel(kappa_max(d));
        (bounds(t, floor_pct), floor_pct)
    })
}

/// Index of an element in a trace: its name and, for a per-bias element, its hot point's label.
fn at(t: &Trace, name: &str, label: Option<&str>) -> usize {
    t.names
        .iter()
        .position(|(n, l)| *n == name && l.as_deref() == label)
        .unwrap_or_else(|| panic!("no element {name} {label:?} in the trace"))
}

/// A listed-miss name: spaces are not allowed in a pending row's key.
fn key(name: &str) -> String {
    format!("known_answer:{}", name.replace(' ', "_"))
}

/// The pads' own rounding bound, relative: each frequency's Cx = Im(Y11 + Y12)/w (or its like)
/// takes 3 roundings in the data (w (Cpbe + Cpbc), w Cpbc, their sum) and 2 here (the sum and the
/// division), the sum's weighted by (C + 2 Cpbc)/C where Cpbc cancels; the mean over n
/// frequencies adds n - 1 roundings of positive terms and one division (Higham, Thm. 4.1 form):
/// (n + 5 (C + 2 Cpbc)/C) EPS.
fn pad_bound_rel(c: f64, cpbc: f64, n: usize) -> f64 {
    (n as f64 + 5.0 * (c + 2.0 * cpbc) / c) * EPS
}

/// alpha0's rounding bound, relative: the data's ib = ic (1 - alpha0)/alpha0 takes 2 roundings
/// (1 - alpha0 is exact, Sterbenz), the extraction's ic/(ic + ib) one for the sum, where ib's
/// enter weighted by 1 - alpha0, and one for the division: 2 + 2 (1 - alpha0) < 3 EPS.
const ALPHA0_BOUND_REL: f64 = 3.0 * EPS;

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

/// Prints the rows as a Markdown table and holds every row to its bound (`listed::hold`, key
/// known_answer:NAME): past it and not listed, or not finite, fails.
fn print_and_check(title: &str, rows: &[Row]) {
    println!("\n{title}\n");
    println!("| element | synthetic | extracted | error % | bound % | approximation |");
    println!("|---|---|---|---|---|---|");
    for r in rows {
        println!("| {} | {:.6e} | {:.6e} | {:+.3e} | {:.3e} | {} |", r.name, r.want, r.got, r.err_pct(), r.bound_pct, r.why);
    }
    for r in rows {
        hold(&key(&r.name), r.err_pct().abs(), r.bound_pct);
    }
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

// What sets each element's error (figures in docs/method.md, section 8). The bound of every row
// is `bounds`: the sources' effects in magnitude, twice their pairs' interactions, the RE
// iteration's stop and the rounding floor; the text names the source that dominates.
const EXACT_PADS: &str = "exact: Im(Y) of the open structure; rounding: (n + 5 (C + 2 Cpbc)/C) EPS";
const PAD2_CBEO: &str = "second pad method: the five-point differences' h^4 term (closed form, error_sources), \
    and the totals' w^2-intercept error carried through the method";
const PAD2_LAW: &str = "second pad method: as Cbeo";
const CJ_COLD_BE: &str = "total less Cbeo: carries Cbeo's absolute error";
const CJ_COLD_BC: &str = "total less Cbco, split by the ratio: carries Cbco's absolute error";
const IND: &str = "w Im(Z) line, exact on the exact cold RC model; carries the cold saturations and Cbeo";
const COLD_R: &str = "cold saturations through the shares ke, kx, ki";
const COLD_RCI: &str = "port-3 line through RCX and RBP, divided by ki^2";
const COLD_PORT3: &str = "port-3 line Re(Z33-Z23) over the upper third, through the 2x2 solve (determinant ki)";
const RE_LINE: &str = "intercept of RE + re against 1/gm; exact on the exact outer network; carries the cold step's errors";
const N_LINE: &str = "slope of RE + re against kTj/(q Ic); carries the re errors";
const KNEE: &str = "intercept of the paper's kTj/(q Ic) line: RE + n Vt/IKF";
const HOT: &str = "hot relations exact on the exact outer network; carries the outer errors";
const HOT_CBE: &str = "as RBI; grows with current as Cbe's reactance falls toward LB, LE and Cbco's share";
const WHY_ALPHA0: &str = "ic/(ic+ib) of the operating point: exact; rounding 3 EPS";
const SUBST: &str = "substrate relations exact on the exact elements; zcp carries the extracted elements' errors";

#[test]
fn known_answer_every_element() {
    let s = set();
    let (d, x, t) = base();
    let (b, _) = base_bounds();
    let bd = |name: &str, label: Option<&str>| b[at(t, name, label)].total();
    let n = d.freqs.len();
    let mut rows = Vec::new();
    let mut row = |name: &str, want: f64, got: f64, bound_pct: f64, why: &'static str| {
        rows.push(Row { name: name.to_string(), want, got, bound_pct, why })
    };
    row("Cpbe", s.cpbe, x.pads.cpbe, 100.0 * pad_bound_rel(s.cpbe, s.cpbc, n), EXACT_PADS);
    row("Cpbc", s.cpbc, x.pads.cpbc, 100.0 * pad_bound_rel(s.cpbc, 0.0, n), EXACT_PADS);
    row("Cpce", s.cpce, x.pads.cpce, 100.0 * pad_bound_rel(s.cpce, s.cpbc, n), EXACT_PADS);
    row("Cbeo", s.cbeo, x.cold.cbeo, bd("Cbeo", None), PAD2_CBEO);
    row("Cbco", s.cbco, x.cold.cbco, bd("Cbco", None), PAD2_CBEO);
    row("m B-E", s.m_e, x.cold.m_be, bd("m B-E", None), PAD2_LAW);
    row("phi B-E", s.phi_e, x.cold.phi_be, bd("phi B-E", None), PAD2_LAW);
    row("m B-C", s.m_c, x.cold.m_bc, bd("m B-C", None), PAD2_LAW);
    row("phi B-C", s.phi_c, x.cold.phi_bc, bd("phi B-C", None), PAD2_LAW);
    let (cbcx0, cbci0) = s.cbc_split(0.0);
    let (cbcx_h, cbci_h) = s.cbc_split(s.vcb);
    row("Cbe cold 0 V", s.cbe_dep(0.0), x.cold.cbe0, bd("Cbe cold 0 V", None), CJ_COLD_BE);
    row("Cbcx cold 0 V", cbcx0, x.cold.cbcx0, bd("Cbcx cold 0 V", None), CJ_COLD_BC);
    row("Cbci cold 0 V", cbci0, x.cold.cbci0, bd("Cbci cold 0 V", None), CJ_COLD_BC);
    row("Cbcx at VCB", cbcx_h, x.outer.cbcx, bd("Cbcx at VCB", None), CJ_COLD_BC);
    row("Cbci cold at VCB", cbci_h, x.cold.cbci_hot, bd("Cbci cold at VCB", None), CJ_COLD_BC);
    row("LB", s.lb, x.outer.lb, bd("LB", None), IND);
    row("LE", s.le, x.outer.le, bd("LE", None), IND);
    row("LC", s.lc, x.outer.lc, bd("LC", None), IND);
    row("RBX", s.rbx, x.outer.rbx, bd("RBX", None), COLD_R);
    row("RBI cold", s.rbi_cold, x.cold.rbi0, bd("RBI cold", None), COLD_R);
    row("RCI", s.rci, x.outer.rci, bd("RCI", None), COLD_RCI);
    row("RCX", s.rcx, x.outer.rcx, bd("RCX", None), COLD_PORT3);
    row("RBP", s.rbp, x.outer.rbp, bd("RBP", None), COLD_PORT3);
    row("RE", s.re, x.outer.re, bd("RE", None), RE_LINE);
    row("n", s.ideality, x.re_lines.ideality, bd("n", None), N_LINE);
    row("RE + n Vt/IKF", s.re + s.ideality * s.vt() / s.ikf, x.re_lines.ic_line.intercept, bd("RE + n Vt/IKF", None), KNEE);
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
        let bl = |name: &str| bd(name, Some(l));
        let mut row = |name: &str, want: f64, got: f64, bound_pct: f64, why: &'static str| {
            rows.push(Row { name: format!("{name} {l}"), want, got, bound_pct, why })
        };
        row("RBI", syn.rbi, e.rbi, bl("RBI"), HOT);
        row("re", syn.rej, e.rej, bl("re"), HOT);
        row("Cbe", syn.cbe, e.cbe, bl("Cbe"), HOT_CBE);
        row("Cbci", syn.cbci, e.cbci, bl("Cbci"), HOT);
        row("alpha0", syn.alpha0, e.alpha0, 100.0 * ALPHA0_BOUND_REL, WHY_ALPHA0);
        row("tauA", syn.tau_a, e.tau_a, bl("tauA"), HOT);
        row("Ccs", syn.ccs, e.ccs, bl("Ccs"), SUBST);
        row("Rsub", syn.rsub, e.rsub, bl("Rsub"), SUBST);
        row("Csub", syn.csub, e.csub, bl("Csub"), SUBST);
        // Rbcx and Rbci are open in the data: open, or a conductance far below w Cbci
        // (2e-5 S at 10 GHz), in the extraction.
        assert_eq!(e.rbcx, None, "{l}: Rbcx");
        assert!(e.rbci.is_none_or(|r| r > 1e12), "{l}: Rbci {:?}", e.rbci);
    }
    print_and_check("Per bias", &rows);
}

/// The elements of one hot point with their bounds (fractions), in a fixed order; `perturbed`
/// moves element k of that order by the fraction r.
const FIELDS: [(&str, bool); 23] = [
    ("Cpbe", false),
    ("Cpbc", false),
    ("Cpce", false),
    ("LB", false),
    ("LE", false),
    ("LC", false),
    ("Cbeo", false),
    ("Cbco", false),
    ("RBX", false),
    ("RE", false),
    ("RCX", false),
    ("RCI", false),
    ("RBP", false),
    ("Cbcx at VCB", false),
    ("RBI", true),
    ("re", true),
    ("Cbe", true),
    ("Cbci", true),
    ("alpha0", true),
    ("tauA", true),
    ("Ccs", true),
    ("Rsub", true),
    ("Csub", true),
];

fn perturbed(el: &Elements, k: usize, r: f64) -> Elements {
    let mut e = el.clone();
    let v = match k {
        0 => &mut e.cpbe,
        1 => &mut e.cpbc,
        2 => &mut e.cpce,
        3 => &mut e.lb,
        4 => &mut e.le,
        5 => &mut e.lc,
        6 => &mut e.cbeo,
        7 => &mut e.cbco,
        8 => &mut e.rbx,
        9 => &mut e.re,
        10 => &mut e.rcx,
        11 => &mut e.rci,
        12 => &mut e.rbp,
        13 => &mut e.cbcx,
        14 => &mut e.rbi,
        15 => &mut e.rej,
        16 => &mut e.cbe,
        17 => &mut e.cbci,
        18 => &mut e.alpha0,
        19 => &mut e.tau_a,
        20 => &mut e.ccs,
        21 => &mut e.rsub,
        _ => &mut e.csub,
    };
    *v *= 1.0 + r;
    e
}

fn z_bn_grounded(el: &Elements, f: f64) -> radiohbt_extract::twoport::M2 {
    y_to_z(&y2_bn_grounded(&y3_closed(el, f).unwrap())).unwrap()
}

/// Worst |Zrebuilt - Zsyn| / |Zsyn| per entry (Z11, Z12, Z21, Z22), bn on the emitter, at the log
/// mid-points of the fit grid, over every hot point: the rebuilt Z from network::y3 of the
/// extracted elements. Bound at each point and frequency, per entry: the first-order change of Z
/// with each element at its bound (the table's), summed in magnitude, T = sum_k |Z(el with
/// element k moved by its bound) - Z(el)| / |Z|; the second-order terms are products of two of
/// those changes, at most T^2; and the rounding floor.
#[test]
fn rebuilt_z_at_the_mid_points() {
    let s = set();
    let (d, x, t) = base();
    let (b, floor_pct) = base_bounds();
    let n = d.freqs.len();
    let mids: Vec<f64> = d.freqs.windows(2).map(|p| (p[0] * p[1]).sqrt()).collect();
    // (measured, bound) where measured/bound is worst, and the largest bound, per entry.
    let mut worst = [(0.0f64, 1.0f64); 4];
    let mut largest = [0.0f64; 4];
    let mut measured_worst = [0.0f64; 4];
    for (p, syn) in d.hot.iter().zip(&d.hot_el) {
        let h = x.hot.iter().find(|h| h.ic == p.ic).expect("hot result");
        let frac: Vec<f64> = FIELDS
            .iter()
            .map(|&(name, per_bias)| {
                0.01 * match name {
                    "Cpbe" => 100.0 * pad_bound_rel(s.cpbe, s.cpbc, n),
                    "Cpbc" => 100.0 * pad_bound_rel(s.cpbc, 0.0, n),
                    "Cpce" => 100.0 * pad_bound_rel(s.cpce, s.cpbc, n),
                    "alpha0" => 100.0 * ALPHA0_BOUND_REL,
                    _ => b[at(t, name, if per_bias { Some(&p.label) } else { None })].total(),
                }
            })
            .collect();
        for &f in &mids {
            let zs = z_bn_grounded(syn, f);
            let yr = y3(&h.elements, f).unwrap_or_else(|e| panic!("{}: extracted elements refused: {e}", h.label));
            let zr = y_to_z(&y2_bn_grounded(&yr)).unwrap();
            let moved: Vec<_> = (0..FIELDS.len()).map(|k| z_bn_grounded(&perturbed(syn, k, frac[k]), f)).collect();
            for (i, (j, k)) in [(0, 0), (0, 1), (1, 0), (1, 1)].into_iter().enumerate() {
                let tt: f64 = moved.iter().map(|zm| (zm[(j, k)] - zs[(j, k)]).norm()).sum::<f64>() / zs[(j, k)].norm();
                let bound = 100.0 * (tt + tt * tt) + floor_pct;
                let m = 100.0 * (zr[(j, k)] - zs[(j, k)]).norm() / zs[(j, k)].norm();
                if !(m / bound <= worst[i].0 / worst[i].1) {
                    worst[i] = (m, bound);
                }
                largest[i] = largest[i].max(bound);
                measured_worst[i] = measured_worst[i].max(m);
            }
        }
    }
    println!("\n| entry | worst abs(dZ)/abs(Z) % | largest measured/bound, at its bound % | largest bound % |\n|---|---|---|---|");
    for (i, name) in ["Z11", "Z12", "Z21", "Z22"].into_iter().enumerate() {
        println!("| {name} | {:.3e} | {:.3e} of {:.3e} | {:.3e} |", measured_worst[i], worst[i].0 / worst[i].1, worst[i].1, largest[i]);
    }
    for (i, name) in ["Z11", "Z12", "Z21", "Z22"].into_iter().enumerate() {
        hold(&key(&format!("rebuilt_{name}")), worst[i].0, worst[i].1);
    }
}

/// RE doubled in the data only: the extracted RE moves by RE. Bound: the move's error is the
/// difference of the two runs' RE errors, each within its own bound (`bounds`, each set traced
/// on its own data): |moved - RE| <= bound(RE, 2 RE) 2 RE + bound(RE, RE) RE.
#[test]
fn re_doubled_in_the_data_moves_the_extracted_re() {
    let s = set();
    let (_, x, t) = base();
    let (b, _) = base_bounds();
    let s2 = set_re(2.0 * s.re);
    let (d2, x2, t2) = traced(&s2);
    let b2 = bounds(&t2, 100.0 * floor_rel(kappa_max(&d2)));
    let (doubled, base_re) = (x2.outer.re, x.outer.re);
    let moved = doubled - base_re;
    let bound = 0.01 * (b2[at(&t2, "RE", None)].total() * s2.re + b[at(t, "RE", None)].total() * s.re);
    println!("\nRE extracted {base_re:.6} Ohm; with RE doubled in the data {doubled:.6} Ohm: moved {moved:.6} Ohm against {} Ohm (|error| {:.3e} Ohm, bound {bound:.3e} Ohm)", s.re, (moved - s.re).abs());
    hold(&key("re_doubled_move"), (moved - s.re).abs(), bound);
}

/// Thermal resistance of the hot case (K/W): of the order of the kit's npn13G2 at Nx = 1 (plan,
/// section 2: about 11.4 kK/W), not its value. At the top current (2.5 mA, VCE 1.41 V) the
/// junction runs 42 K above the ambient.
const RTH: f64 = 1.2e4;

/// The set with the junctions hot: Tj = 300.15 K + RTH Ic VCE at each hot point, re = n k Tj/(q Ic)
/// at that Tj, and no knee (IKF open), so that the paper's k Tj/(q Ic) line is straight and its
/// slope is n exactly.
fn set_tj() -> Set {
    Set { rth: RTH, ikf: f64::INFINITY, ..set() }
}

/// Slope of the paper's line RE + re against the abscissa `x` (one per hot point, rising current)
/// over its current window (hot::current_window): the ideality.
fn n_line(x: &[f64], y: &[f64]) -> (f64, f64) {
    let w = hot::current_window(x, y, "n").unwrap();
    let l = radiohbt_extract::fit::fit_line(&x[..w], &y[..w]).unwrap();
    (l.slope, l.intercept)
}

/// The junction temperature rises with current and the data follow it; the ideality read off
/// RE + re against k Tj/(q Ic), and the line's intercept, stay within their bounds (`bounds`,
/// this set traced on its own data). With the rise proportional to Ic, re = n k Tj/(q Ic) is
/// n k T/(q Ic) plus the near-constant n k RTH VCE/q: the same ordinates against k T/(q Ic) with
/// the rise dropped, or with its sign turned, move n by -0.0090 % and -0.018 % (24 and 48 times
/// its bound) and the intercept by +5.4 % and +10.7 %.
#[test]
fn ideality_with_the_junction_heating_with_current() {
    let s = set_tj();
    let (d, x, t) = traced(&s);
    // The data: Tj rises with Ic, and re is n k Tj/(q Ic) at each point's Tj.
    let t0 = s.temp_c + 273.15;
    for (k, (p, el)) in d.hot.iter().zip(&d.hot_el).enumerate() {
        assert!(p.tj_rise > 0.0 && (k == 0 || p.tj_rise > d.hot[k - 1].tj_rise), "{}: Tj rise {}", p.label, p.tj_rise);
        assert_eq!(p.tj_rise, RTH * p.ic * p.vce);
        let want = s.ideality * synth::K_OVER_Q * (t0 + p.tj_rise) / p.ic;
        assert!((el.rej - want).abs() <= 4.0 * EPS * want, "{}: re {} against {want}", p.label, el.rej);
    }
    let top = d.hot.last().unwrap();
    println!("\nTj rise {:.3} K at {} to {:.3} K at {}", d.hot[0].tj_rise, d.hot[0].label, top.tj_rise, top.label);
    let b = bounds(&t, 100.0 * floor_rel(kappa_max(&d)));
    let i = at(&t, "n", None);
    let err = 100.0 * (x.re_lines.ideality - s.ideality) / s.ideality;
    println!("n {:.8} against {}: error {err:+.3e} %, bound {:.3e} %", x.re_lines.ideality, s.ideality, b[i].total());
    hold(&key("n_junction_heating"), err.abs(), b[i].total());
    // The line's intercept: RE here (no knee). A Tj dropped from the abscissa leaves the rise's
    // n k RTH VCE/q (about 1.4 Ohm) in it.
    let j = at(&t, "RE + n Vt/IKF", None);
    let ierr = 100.0 * (x.re_lines.ic_line.intercept - s.re) / s.re;
    println!("intercept {:.6} Ohm against RE {} Ohm: error {ierr:+.3e} %, bound {:.3e} %", x.re_lines.ic_line.intercept, s.re, b[j].total());
    hold(&key("re_line_intercept_junction_heating"), ierr.abs(), b[j].total());
    // The ordinates of the extraction (RE + re for its outer network) against the abscissa with
    // the rise dropped or turned: n moves far past the bound.
    let pads = [x.pads.cpbe, x.pads.cpbc, x.pads.cpce];
    let y: Vec<f64> = d
        .hot
        .iter()
        .map(|p| {
            let mut q = p.clone();
            for (f, y) in q.freqs.iter().zip(q.y3.iter_mut()) {
                let yp = radiohbt_extract::twoport::pad_y2(pads[0], pads[1], pads[2], 2.0 * std::f64::consts::PI * f);
                *y = radiohbt_extract::twoport::deembed_y3(y, &yp);
            }
            hot::re_plus_rej(&q, &x.outer).unwrap()
        })
        .collect();
    let abscissa = |sign: f64| d.hot.iter().map(|p| synth::K_OVER_Q * (t0 + sign * p.tj_rise) / p.ic).collect::<Vec<f64>>();
    // The same ordinates, abscissa, window and fit as hot::re_lines: the same line, bit for bit.
    let (n_right, i_right) = n_line(&abscissa(1.0), &y);
    assert_eq!((n_right, i_right), (x.re_lines.ideality, x.re_lines.ic_line.intercept));
    for (what, sign) in [("dropped", 0.0), ("turned", -1.0)] {
        let (nw, iw) = n_line(&abscissa(sign), &y);
        let (e, ie) = (100.0 * (nw - s.ideality) / s.ideality, 100.0 * (iw - s.re) / s.re);
        println!("Tj rise {what}: n {nw:.6}, error {e:+.3e} %; intercept {iw:.4} Ohm, error {ie:+.3e} %");
        assert!(e.abs() > b[i].total(), "Tj rise {what}: n {nw} within the bound {}", b[i].total());
        assert!(ie.abs() > b[j].total(), "Tj rise {what}: intercept {iw} within the bound {}", b[j].total());
    }
}

/// 2-norm condition number and 2-norm of a square complex matrix.
fn cond2<const N: usize>(m: &nalgebra::SMatrix<radiohbt_extract::twoport::C64, N, N>) -> (f64, f64) {
    let sv = nalgebra::DMatrix::from_column_slice(N, N, m.as_slice()).svd(false, false).singular_values;
    (sv.max() / sv.min(), sv.max())
}

/// gamma_k = k EPS / (1 - k EPS) (Higham, section 3.1).
fn gamma(k: f64) -> f64 {
    k * EPS / (1.0 - k * EPS)
}

/// The closed form against the nodal model, normwise: |Y closed - Y nodal|_2 / |Y nodal|_2 at four
/// element sets (cold at 0 V and 1.2 V, hot at the lowest and the top current) and four
/// frequencies. The bound at each set and frequency is the two computations' rounding:
/// - The nodal solve (`network::y3_solve_figures`): elimination with partial pivoting of the
///   equilibrated n x n system has a backward error |dA| <= gamma_3n |L||U| (Higham, Thm 9.4), at
///   most eps_b = 3 gamma_3n G |A|_1 in the 1-norm, G = |L|_1 |U|_1 / |A|_1 (the figure's
///   `growth`), the factor 3 for complex products (each errs by up to sqrt(2) gamma_2 where a
///   real one errs by EPS, Higham, Lemma 3.5). With kappa = 1/rcond (the solve's own figure, an
///   upper bound of the 1-norm condition number) each drive's equilibrated solution y_k is then
///   within d = kappa eps_b / (1 - kappa eps_b) of itself, relative, in the 1-norm; the one step
///   of refinement leaves at most d kappa eps_b + 2 gamma_(n+1) kappa of it (Higham, Thm 12.1),
///   which is below d. Entry (j, k) of Y is one component of y_k times its column scale, so it
///   is within d scale_jk, and |dY|_2 <= |dY|_F <= d |scale|_F.
/// - The closed form (`synth::y3_closed`): five inversions (the intrinsic T's 2x2 Z, then the
///   inner three-port's Y after CP is eliminated, the Z with RBX, RCX and RE, the Y with Cbeo
///   and Cbco, the Z with the inductances), each within 3 n kappa_i EPS of its result (n = 2 or
///   3; the solve's bound that `floor_rel` takes, Higham ch. 9), kappa_i the 2-norm condition
///   number of the matrix inverted, read off the closed form of the network stripped of what
///   the later stages add; and the four sums between them, one rounding each. Their sum,
///   relative to |Y|_2.
#[test]
fn closed_form_equals_the_nodal_model() {
    use radiohbt_extract::twoport::{C64, M2};
    let s = set();
    let els = [
        s.cold_elements(0.0),
        s.cold_elements(1.2),
        s.hot_elements(0, s.ic_lo),
        s.hot_elements(s.n_hot - 1, s.ic_hi),
    ];
    // (measured, bound) where measured/bound is largest, and the largest measured.
    let mut worst = (0.0f64, 1.0f64);
    let mut measured_worst: f64 = 0.0;
    println!("\n| set | f (Hz) | abs(dY)/abs(Y) | nodal part | closed-form part | rcond | growth |\n|---|---|---|---|---|---|---|");
    for (i, el) in els.iter().enumerate() {
        for f in [10e9, 95e9, 300e9, 1e12] {
            let a = y3_closed(el, f).unwrap();
            let (b, fig) = radiohbt_extract::network::y3_solve_figures(el, f).unwrap();
            assert_eq!(b, y3(el, f).unwrap(), "the figures' Y is y3's");
            let (_, norm) = cond2(&b);
            let measured = cond2(&(a - b)).1 / norm;
            // Nodal part.
            let kappa = 1.0 / fig.rcond;
            let eps_b = 3.0 * gamma(3.0 * fig.n as f64) * fig.growth;
            let d = kappa * eps_b / (1.0 - kappa * eps_b);
            let nodal = d * fig.scale.norm() / norm;
            // Closed-form part: the stages' matrices, as y3_closed builds them.
            let w = 2.0 * std::f64::consts::PI * f;
            let sj = C64::new(0.0, w);
            let one = C64::new(1.0, 0.0);
            let ze = el.rej / (one + sj * el.rej * el.cbe);
            let zbc = one / (sj * el.cbci + el.rbci.map_or(0.0, |r| 1.0 / r));
            let al = radiohbt_extract::network::alpha(el, f);
            let z_core = M2::new(el.rbi + ze, ze, ze - al * zbc, el.rci + ze + (one - al) * zbc);
            let pads0 = Elements { cpbe: 0.0, cpbc: 0.0, cpce: 0.0, ..el.clone() };
            let l0 = Elements { lb: 0.0, le: 0.0, lc: 0.0, ..pads0.clone() };
            let c0 = Elements { cbeo: 0.0, cbco: 0.0, ..l0.clone() };
            let r0 = Elements { rbx: 0.0, rcx: 0.0, re: 0.0, ..c0.clone() };
            let mut rounding = 4.0 * EPS + 3.0 * 2.0 * cond2(&z_core).0 * EPS;
            for st in [&r0, &c0, &l0, &pads0] {
                rounding += 3.0 * 3.0 * cond2(&y3_closed(st, f).unwrap()).0 * EPS;
            }
            let bound = nodal + rounding;
            println!("| {i} | {f:.3e} | {measured:.3e} | {nodal:.3e} | {rounding:.3e} | {:.3e} | {:.3} |", fig.rcond, fig.growth);
            if !(measured / bound <= worst.0 / worst.1) {
                worst = (measured, bound);
            }
            measured_worst = measured_worst.max(measured);
        }
    }
    println!("closed form against network::y3: worst abs(dY)/abs(Y) {measured_worst:.3e}; largest measured/bound {:.3e} of {:.3e}", worst.0 / worst.1, worst.1);
    hold(&key("closed_form_nodal"), worst.0, worst.1);
}

/// Pad-free copy of a point's data (the extraction de-embeds; the step functions do not).
fn without_pads(p: &Point, el: &Elements) -> Point {
    let el = Elements { cpbe: 0.0, cpbc: 0.0, cpce: 0.0, ..el.clone() };
    Point { y3: y3_data(&el, &p.freqs), ..p.clone() }
}

/// The step relations on their own: the hot step's on the exact outer network, the inductance
/// lines on the exact cold network, the substrate step's on the exact elements. Each returns
/// the synthetic values to rounding: within the rounding floor `floor_rel`.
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
    let floor = floor_rel(kappa_max(&d));
    println!("\nstep relations on exact inputs: worst relative error {worst:.3e} (rounding floor {floor:.3e})");
    hold(&key("step_relations"), worst, floor);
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

/// Where the errors of the full run come from (figures for docs/method.md, section 8): each
/// approximation alone, every other input exact. Held: the second pad method on the exact totals
/// to its closed form (synth::pad2_truncated: the h^4 and h^6 terms of the five-point
/// differences, and as much again as the h^6 term for the orders beyond, which fall at the rate
/// k6/k4 (h/(phi + 2h))^2, about 1 % an order here; and synth::pad2_rounding); every element's
/// full-run error to the sum of its sources (`bounds`: within twice its pairs' interactions, the
/// RE iteration's stop and the floor), and the steps' own error e0 to the stop and the floor.
#[test]
fn error_sources() {
    let s = set();
    let (d, x, t) = base();
    let (b, floor_pct) = base_bounds();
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

    // 7. The second pad method on the exact totals against its closed form.
    let h = s.cold_step;
    println!("\n| second pad method, exact totals | error % | closed form to h^4 % | to h^6 % | bound on the departure % |\n|---|---|---|---|---|");
    for (jn, law, tot) in [("B-E", (s.cbeo, s.cje0, s.phi_e, s.m_e), &exact_be), ("B-C", (s.cbco, s.cjc0, s.phi_c, s.m_c), &exact_bc)] {
        let (co, cj0, phi, m) = law;
        let (gco, gm, gphi, _) = cold::second_pad_method(jn, &v, tot).unwrap();
        let p4 = synth::pad2_truncated(co, cj0, phi, m, h, v.len(), 4).unwrap();
        let p6 = synth::pad2_truncated(co, cj0, phi, m, h, v.len(), 6).unwrap();
        for (what, want, got, a4, a6) in [("Co", co, gco, p4.0, p6.0), ("m", m, gm, p4.1, p6.1), ("phi", phi, gphi, p4.2, p6.2)] {
            let (e, e4, e6) = (pct(got, want), pct(a4, want), pct(a6, want));
            let bound = (e6 - e4).abs() + 100.0 * synth::pad2_rounding(co, cj0, phi, m, h, v.len());
            println!("| {what} {jn} | {e:+.5e} | {e4:+.5e} | {e6:+.5e} | {bound:.3e} |");
            hold(&key(&format!("pad2_{what}_{jn}")), (e - e6).abs(), bound);
        }
    }

    // 8. Every element's full-run error against the sum of its sources.
    println!("\n| element | error % | e0 % | e0 + sum of sources % | {} % | {} % | {} % | {} % | pairs' sum % | stop % | departure % | bound % |", SOURCES[0], SOURCES[1], SOURCES[2], SOURCES[3]);
    println!("|---|---|---|---|---|---|---|---|---|---|---|---|");
    for (i, (name, label)) in t.names.iter().enumerate() {
        let full = label.as_ref().map_or(name.to_string(), |l| format!("{name} {l}"));
        let bi = b[i];
        let dk = t.sources_pct[i];
        let pairs: f64 = t.pairs_pct[i].iter().sum();
        let dep = t.err_pct[i] - bi.listed;
        println!(
            "| {full} | {:+.4e} | {:+.2e} | {:+.4e} | {:+.3e} | {:+.3e} | {:+.3e} | {:+.3e} | {pairs:+.3e} | {:.2e} | {:+.3e} | {:.3e} |",
            t.err_pct[i], t.none_pct[i], bi.listed, dk[0], dk[1], dk[2], dk[3], t.stop_pct[i], dep, bi.rest
        );
        hold(&key(&format!("sources_{full}")), dep.abs(), bi.rest);
        hold(&key(&format!("exact_steps_{full}")), t.none_pct[i].abs(), bi.none);
    }
    let _ = (PAIRS, floor_pct);
}

/// A cold point's data with the pads `pads` removed, as extract_all removes them.
fn deembedded_with(p: &Point, pads: [f64; 3]) -> Point {
    let mut q = p.clone();
    for (f, y) in q.freqs.iter().zip(q.y3.iter_mut()) {
        let yp = radiohbt_extract::twoport::pad_y2(pads[0], pads[1], pads[2], 2.0 * std::f64::consts::PI * f);
        *y = radiohbt_extract::twoport::deembed_y3(y, &yp);
    }
    q
}

/// The depletion law C(V) = co + cj0 (1 + V/phi)^-m at the volts v.
fn law(l: (f64, f64, f64, f64), v: &[f64]) -> Vec<f64> {
    v.iter().map(|&v| l.0 + l.1 * (1.0 + v / l.2).powf(-l.3)).collect()
}

/// The law's parameters moved by the least-squares fit of `dc` (at the volts v) by the law's
/// first-order changes in co, cj0, phi and m.
fn law_moved_by(l: (f64, f64, f64, f64), v: &[f64], dc: &[f64]) -> (f64, f64, f64, f64) {
    let (_, cj0, phi, m) = l;
    // Columns scaled to the size of C (1 fF) for the solve.
    let a = nalgebra::DMatrix::from_fn(v.len(), 4, |i, j| {
        let x = 1.0 + v[i] / phi;
        match j {
            0 => 1e-15,
            1 => 1e-15 * x.powf(-m),
            2 => cj0 * m * v[i] / (phi * phi) * x.powf(-m - 1.0),
            _ => -cj0 * x.ln() * x.powf(-m),
        }
    });
    let t = a.svd(true, true).solve(&nalgebra::DVector::from_column_slice(dc), 0.0).unwrap();
    (l.0 + 1e-15 * t[0], l.1 + 1e-15 * t[1], l.2 + t[2], l.3 + t[3])
}

/// The cold bias grid moved (steps 0.5/8 V to 0.5/12 V, each holding the hot VCB, each to
/// 1.2 V or just below), on this set and on it with the B-E grading at 0.105 (issue 6, item 7).
///
/// First, every grid's totals are those of one low-frequency window, the h = 0.05 V grid's
/// (the zero-bias point's, in every grid): `cold::totals` over that window on each grid's
/// points, de-embedded as extract_all de-embeds them, gives the extraction's totals to the last
/// bit (the same operations on the same data). A window whose point count stepped from one cold
/// bias to the next put a step into the totals' error, which moved the part of Cbeo the totals
/// carry by 10 % to several times itself from grid to grid (docs/method.md, 3.2); this keeps it
/// out.
///
/// Then the part of Cbeo and Cbco that the totals carry, P(h) (the second pad method on the data
/// less the method on the exact totals of the same grid), moves from h = 0.05 V to each other h
/// by no more than the closed form and the totals' error allow. The totals' error dC splits into
/// a change of the depletion law, law(L') - law(L) with L' = L + dL, dL fitted to dC on the
/// h = 0.05 V grid by the law's first-order changes in Co, Cj0, phi and m (the same dL on every
/// grid), and the rest dR. So P(h) = Pl(h) + Pr(h) + e(h): Pl the method on law(L') less the
/// method on law(L), Pr the method on the exact totals plus dR less the method on the exact
/// totals, e their interaction (what is left). On a power law every grid gives the law's own
/// parameters but for the truncation of the differences, so Pl moves with h only as the closed
/// form does: synth::pad2_truncated to h^6 at L' less at L, within the change between L' and L
/// of the h^6 term's own effect (the orders past it fall by 0.04 of it an order, see
/// cold::tests::second_pad_method_is_fourth_order_in_the_step) and the rounding of both runs
/// (synth::pad2_rounding). dR is what no law holds, sampled by each grid's two lines over its
/// own points: it moves P by at most its part on either grid, |Pr(h)| + |Pr(0.05)|, and the
/// interaction by |e(h)| + |e(0.05)|. The bound is the sum.
#[test]
fn moving_the_cold_grid_makes_no_element_jump() {
    let pc = |a: f64, b: f64| 100.0 * (a - b) / b;
    for m_e in [set().m_e, 0.105] {
        println!("\nB-E grading {m_e}: error % against the cold step h");
        println!("| h (V) | points | Cbeo | Cbeo, totals' part | Cbco | Cbco, totals' part | RBX | RCI | RCX | RBP | LE |");
        println!("|---|---|---|---|---|---|---|---|---|---|---|");
        let mut grids: Vec<(f64, Set, Data, Extraction)> = Vec::new();
        for k in [8, 9, 10, 11, 12] {
            let h = 0.5 / k as f64;
            let n = (1.2 / h + 1e-9).floor() as usize + 1;
            let s = Set { m_e, cold_step: h, cold_n: n, ..set() };
            let d = s.data().unwrap();
            let x = s.extract(&d).unwrap_or_else(|e| panic!("h = {h}: {e}"));
            let v = s.cold_volts();
            let (obe, ..) = cold::second_pad_method("C_BE", &v, &law((s.cbeo, s.cje0, s.phi_e, s.m_e), &v)).unwrap();
            let (obc, ..) = cold::second_pad_method("C_BC", &v, &law((s.cbco, s.cjc0, s.phi_c, s.m_c), &v)).unwrap();
            println!(
                "| {h:.4} | {n} | {:+.4e} | {:+.4e} | {:+.4e} | {:+.4e} | {:+.4e} | {:+.4e} | {:+.4e} | {:+.4e} | {:+.4e} |",
                pc(x.cold.cbeo, s.cbeo),
                pc(x.cold.cbeo, s.cbeo) - pc(obe, s.cbeo),
                pc(x.cold.cbco, s.cbco),
                pc(x.cold.cbco, s.cbco) - pc(obc, s.cbco),
                pc(x.outer.rbx, s.rbx),
                pc(x.outer.rci, s.rci),
                pc(x.outer.rcx, s.rcx),
                pc(x.outer.rbp, s.rbp),
                pc(x.outer.le, s.le)
            );
            grids.push((h, s, d, x));
        }
        // One window for every grid: the h = 0.05 V grid's.
        let r = grids.iter().position(|g| (g.0 - 0.05).abs() < 1e-12).unwrap();
        let (_, s0, d0, x0) = &grids[r];
        let pads0 = [x0.pads.cpbe, x0.pads.cpbc, x0.pads.cpce];
        let cold0: Vec<Point> = d0.cold.iter().map(|p| deembedded_with(p, pads0)).collect();
        let idx0 = cold::cold_window(&cold0.iter().collect::<Vec<&Point>>()).unwrap();
        for (h, _, d, x) in &grids {
            let pads = [x.pads.cpbe, x.pads.cpbc, x.pads.cpce];
            let (be, bc): (Vec<f64>, Vec<f64>) = d.cold.iter().map(|p| cold::totals(&deembedded_with(p, pads), &idx0).unwrap()).unzip();
            let bits = |v: &[f64]| v.iter().map(|x| x.to_bits()).collect::<Vec<u64>>();
            assert_eq!(bits(&be), bits(&x.cold.cbe_tot), "m {m_e}, h {h}: C_BE totals are not those of the h = 0.05 V window");
            assert_eq!(bits(&bc), bits(&x.cold.cbc_tot), "m {m_e}, h {h}: C_BC totals are not those of the h = 0.05 V window");
        }

        // The totals' part and its split, per junction and grid.
        println!("\n| junction | h (V) | totals' part % | law's part % | its closed form % | rest's part % | interaction % | move from h = 0.05 V % | bound % |");
        println!("|---|---|---|---|---|---|---|---|---|");
        for jn in ["B-E", "B-C"] {
            let lw = |s: &Set| if jn == "B-E" { (s.cbeo, s.cje0, s.phi_e, s.m_e) } else { (s.cbco, s.cjc0, s.phi_c, s.m_c) };
            let tot = |x: &Extraction| if jn == "B-E" { x.cold.cbe_tot.clone() } else { x.cold.cbc_tot.clone() };
            let l = lw(s0);
            let v0 = s0.cold_volts();
            let dc0: Vec<f64> = tot(x0).iter().zip(law(l, &v0)).map(|(a, b)| a - b).collect();
            let l1 = law_moved_by(l, &v0, &dc0);
            // Per grid: (P, Pl, closed form of Pl, its departure bound, Pr, e).
            let mut parts = Vec::new();
            for (h, s, _, x) in &grids {
                let (v, n) = (s.cold_volts(), s.cold_n);
                let method = |c: &[f64]| cold::second_pad_method(jn, &v, c).unwrap().0;
                let ex = law(l, &v);
                let m_ex = method(&ex);
                let p = pc(method(&tot(x)), l.0) - pc(m_ex, l.0);
                let l1v = law(l1, &v);
                let pl = pc(method(&l1v), l.0) - pc(m_ex, l.0);
                // The exact totals plus dR = dC - (law(L') - law(L)) = totals - law(L').
                let with_rest: Vec<f64> = ex.iter().zip(tot(x)).zip(&l1v).map(|((e, t), a)| e + (t - a)).collect();
                let pr = pc(method(&with_rest), l.0) - pc(m_ex, l.0);
                let cf = |q: (f64, f64, f64, f64), o: u32| synth::pad2_truncated(q.0, q.1, q.2, q.3, *h, n, o).unwrap().0;
                let pl_cf = 100.0 * (cf(l1, 6) - cf(l, 6)) / l.0;
                let h6 = 100.0 * ((cf(l1, 6) - cf(l1, 4)) - (cf(l, 6) - cf(l, 4))).abs() / l.0;
                let rounding = 100.0 * (synth::pad2_rounding(l1.0, l1.1, l1.2, l1.3, *h, n) * l1.0 + synth::pad2_rounding(l.0, l.1, l.2, l.3, *h, n) * l.0) / l.0;
                parts.push((*h, p, pl, pl_cf, h6 + rounding, pr, p - pl - pr));
            }
            let q0 = parts[r];
            for &(h, p, pl, pl_cf, dep, pr, e) in &parts {
                let moved = (p - q0.1).abs();
                let bound = (pl_cf - q0.3).abs() + dep + q0.4 + pr.abs() + q0.5.abs() + e.abs() + q0.6.abs();
                println!("| {jn} | {h:.4} | {p:+.5e} | {pl:+.5e} | {pl_cf:+.5e} | {pr:+.4e} | {e:+.2e} | {moved:.3e} | {bound:.3e} |");
                // The law's part against its closed form, on its own.
                hold(&key(&format!("grid_law_part_m{m_e}_{jn}_h{h:.4}")), (pl - pl_cf).abs(), dep);
                if (h - 0.05).abs() > 1e-12 {
                    hold(&key(&format!("grid_move_m{m_e}_{jn}_h{h:.4}")), moved, bound);
                }
            }
        }
    }
}

// ---------------------------------------------------------------------------------------------
// Delays (the paper's Section IV; src/extract/delay.rs) on the set's own delay sweep.

use radiohbt_extract::extract::delay::{self, DelayPoint};
use radiohbt_extract::extract::{HotResult, omega};
use radiohbt_extract::twoport::{C64, h21_from_y, z2_bn_open};

/// The delay deck's grid (runs::delay_freqs at its least density): 100 MHz to 1 THz.
fn delay_grid() -> Vec<f64> {
    use radiohbt_extract::runs::{DELAY_MIN_PER_DECADE, DELAY_START_HZ, DELAY_STOP_HZ};
    radiohbt_extract::config::log_grid(DELAY_START_HZ, DELAY_STOP_HZ, DELAY_MIN_PER_DECADE)
}

/// The first-order (low-frequency) terms of the section-3 network with the junction resistances
/// open, in closed form: T, where 1/h21 = 1/beta0 + j w T + O(w^2) for the two-port with bn on
/// the emitter, and R21, where Re(Z21) = R21 + O(w^2) for the bn-open two-port; and C_BC =
/// Cbci + Cbcx + Cbco.
///
/// h21 (collector and bn on the emitter): take ie = 1 through the emitter junction. At DC the
/// nodes sit at V(E1) = RE, V(B2) = RE + re, V(B1) = V(B2) + RBI (1 - a0), V(BD) = V(B1) +
/// RBX (1 - a0), V(C1) = V(CP) = -a0 RCX, V(C2) = -a0 (RCX + RCI), V(S1) = 0 (a0 = alpha0).
/// To first order the capacitors carry s C times those voltages and alpha = a0 (1 - s ta),
/// ta = tauA + tauD. KCL gives I1 = (1 - a0) + s (a0 ta + Q + Cbeo V(BD)) and I2 = a0 - s (a0 ta
/// + Q + a0 RCX Ccs), with Q = Cbci V(B2,C2) + Cbcx V(B1,CP) + Cbco V(BD), so
/// T = (a0 ta + Q + Cbeo V(BD))/a0 + ((1 - a0)/a0) (ta + Q/a0 + RCX Ccs).
///
/// Z21 (collector and bn open): the collector side floats at DC, at -a0/(s C_BC) + O(1); the
/// capacitors carry O(1) currents, i_k = a0 C_k/C_BC of the transport current each, which set
/// the O(1) drops on both sides: V(B2) = RE + re, V(B1) = V(B2) + RBI (1 - i_o - i_x), V(BD) =
/// V(B1) + RBX (1 - i_o); from CD, V(C1) = -RCX i_o, V(CP) = V(C1) + RBP i_x, V(C2) = V(C1) -
/// RCI (a0 - i_i). With ie = 1 - s Cbeo V(BD), sum_k s C_k (Vbase_k - Vcoll_k) = alpha ie gives
/// the collector's O(1) term, so R21 C_BC = a0 ta + a0 Cbeo V(BD) + Cbci (V(B2) - V(C2)) +
/// Cbcx (V(B1) - V(CP)) + Cbco V(BD), all voltages relative to V(CD).
///
/// Eq. (20) reads tauec = R21 C_BC = 1/(2 pi fT) = T: the difference is what the paper leaves out
/// (most of it the collector resistances' share RCX, RCI with the capacitive split).
fn first_order(el: &Elements) -> (f64, f64, f64) {
    let a0 = el.alpha0;
    let ta = el.tau_a + el.tau_d;
    let cbc = el.cbci + el.cbcx + el.cbco;
    let vci = el.re + el.rej + a0 * (el.rcx + el.rci);
    let vcx = el.re + el.rej + el.rbi * (1.0 - a0) + a0 * el.rcx;
    let vbd = el.re + el.rej + (el.rbi + el.rbx) * (1.0 - a0);
    let q = el.cbci * vci + el.cbcx * vcx + el.cbco * vbd;
    let t = (a0 * ta + q + el.cbeo * vbd) / a0 + (1.0 - a0) / a0 * (ta + q / a0 + el.rcx * el.ccs);
    let (io, ix, ii) = (a0 * el.cbco / cbc, a0 * el.cbcx / cbc, a0 * el.cbci / cbc);
    let vb2 = el.re + el.rej;
    let vb1 = vb2 + el.rbi * (1.0 - io - ix);
    let vbd = vb1 + el.rbx * (1.0 - io);
    let sum = el.cbci * (vb2 + el.rcx * io + el.rci * (a0 - ii)) + el.cbcx * (vb1 + el.rcx * io - el.rbp * ix) + el.cbco * vbd;
    let r21 = (a0 * ta + a0 * el.cbeo * vbd + sum) / cbc;
    (t, r21, cbc)
}

/// 2-norm condition number of a three-port Y.
fn cond3(y: &radiohbt_extract::twoport::M3) -> f64 {
    let sv = y.svd(false, false).singular_values;
    sv.max() / sv.min()
}

/// Eq. (20) on the exact network (network::y3): its own h21's first-order time T and its
/// Re(Z21)'s low-frequency limit R21, each read at 10 MHz, 20 MHz and 40 MHz and extrapolated
/// (both are even in w after their first term: Im(1/h21)/w = T + c2 w^2 + c4 w^4 ...,
/// Re(Z21) = R21 + d2 w^2 + ...), against their closed forms (`first_order`). Two Richardson
/// steps, g1 = (4 g(w) - g(2w))/3 and g2 = (4 g(2w) - g(4w))/3, leave -4 c4 w^4 and 16 times
/// that: |g1 - g2| = 60 |c4| w^4 bounds g1's remainder. Rounding: each Y entry within 90 kappa
/// EPS of its own size (floor_rel: the nodal solve and the bn-open reduction), so Im(1/h21),
/// a part wT of |1/h21|, within 2 floor |1/h21|/(wT) relative, and Re(Z21), a part of |Z21|,
/// within 2 floor |Z21|/Re(Z21); Richardson multiplies by 5/3. Then eq. (20)'s difference,
/// T - R21 C_BC, is the closed form's.
#[test]
fn eq20_on_the_exact_network() {
    let el = Elements {
        cpbe: 0.0,
        cpbc: 0.0,
        cpce: 0.0,
        lb: 28e-12,
        le: 13e-12,
        lc: 22e-12,
        cbeo: 0.25e-15,
        cbco: 0.5e-15,
        rbx: 33.0,
        re: 27.0,
        rcx: 60.0,
        rci: 45.0,
        rbi: 71.0,
        cbcx: 0.9e-15,
        rbcx: None,
        rbp: 19.0,
        cbci: 0.34e-15,
        rbci: None,
        rej: 41.0,
        cbe: 9.0e-15,
        alpha0: 0.9983,
        tau_a: 0.37e-12,
        tau_d: 0.05e-12,
        ccs: 1.05e-15,
        rsub: 450.0,
        csub: 18e-15,
    };
    let (t_cf, r_cf, cbc) = first_order(&el);
    let read = |f: f64| {
        let y3m = y3(&el, f).unwrap();
        let inv = C64::from(1.0) / h21_from_y(&y2_bn_grounded(&y3m));
        let z = z2_bn_open(&y3m).unwrap();
        let fl = floor_rel(cond3(&y3m));
        let w = omega(f);
        (inv.im / w, z[(1, 0)].re, 2.0 * fl * inv.norm() / inv.im.abs(), 2.0 * fl * z[(1, 0)].norm() / z[(1, 0)].re.abs())
    };
    let (f1, f2, f3) = (1e7, 2e7, 4e7);
    let (a, b, c) = (read(f1), read(f2), read(f3));
    let rich = |g1: f64, g2: f64| (4.0 * g1 - g2) / 3.0;
    let (t1, t2) = (rich(a.0, b.0), rich(b.0, c.0));
    let (r1, r2) = (rich(a.1, b.1), rich(b.1, c.1));
    let t_bound = (t1 - t2).abs() + 5.0 / 3.0 * a.2.max(b.2) * t1.abs();
    let r_bound = (r1 - r2).abs() + 5.0 / 3.0 * a.3.max(b.3) * r1.abs();
    println!("\neq. (20) on the exact network: T {t1:.12e} s against {t_cf:.12e} s (bound {t_bound:.3e}); R21 {r1:.10e} Ohm against {r_cf:.10e} Ohm (bound {r_bound:.3e})");
    hold(&key("eq20_t_closed_form"), (t1 - t_cf).abs(), t_bound);
    hold(&key("eq20_r21_closed_form"), (r1 - r_cf).abs(), r_bound);
    let diff = t1 - r1 * cbc;
    let diff_cf = t_cf - r_cf * cbc;
    println!("eq. (20): 1/(2 pi fT) = T {:.6} ps, tauec = R21 C_BC {:.6} ps, T - R21 C_BC {:.6} ps ({:.3}% of T), closed form {:.6} ps", 1e12 * t1, 1e12 * r1 * cbc, 1e12 * diff, 100.0 * diff / t1, 1e12 * diff_cf);
    hold(&key("eq20_difference"), (diff - diff_cf).abs(), t_bound + r_bound * cbc);
}

/// The true outer network of a set (as the hot step peels it).
fn true_outer(s: &Set) -> Outer {
    let (cbcx, _) = s.cbc_split(s.vcb);
    Outer { lb: s.lb, le: s.le, lc: s.lc, cbeo: s.cbeo, cbco: s.cbco, rbx: s.rbx, re: s.re, rcx: s.rcx, rbp: s.rbp, cbcx, rci: s.rci }
}

/// Least-squares weights of a line over x (slope = sum a_i y_i, intercept = sum b_i y_i).
fn ls_weights(x: &[f64]) -> (Vec<f64>, Vec<f64>) {
    let n = x.len() as f64;
    let xm = x.iter().sum::<f64>() / n;
    let sxx: f64 = x.iter().map(|v| (v - xm) * (v - xm)).sum();
    let a: Vec<f64> = x.iter().map(|v| (v - xm) / sxx).collect();
    let b: Vec<f64> = a.iter().map(|ai| 1.0 / n - xm * ai).collect();
    (a, b)
}

fn dot_abs(w: &[f64], e: &[f64]) -> f64 {
    w.iter().zip(e).map(|(a, b)| (a * b).abs()).sum()
}

/// First-order bound on tauB's and tauC's errors when the alpha the Fig. 7 lines read is off by
/// at most `eps` relative at each frequency of their window: 1/|alpha|^2 moves by at most
/// (2 eps + eps^2)/|alpha|^2 and Im/Re = tan(phase), whose phase moves by at most asin(eps), by
/// at most (1 + tan^2) asin(eps)/(1 - (1 + |tan|) asin(eps)); the lines move by the
/// least-squares weights times those, K = s/i by ds/i + K di/i, T by the slope's move; tauB and
/// tauC by their derivatives (`delay::split`: d tauC/dK = -3p/(2r), d tauC/dT = (3 + 3pT/r)/c,
/// d tauB/dK = 3/(2r), d tauB/dT = (p - 3T/r)/c, r = sqrt(3 (cK - T^2))).
fn fig7_bound(f7: &delay::Fig7, alpha: &[(f64, C64)], eps: impl Fn(f64) -> f64) -> (f64, f64) {
    let win: Vec<(f64, C64)> = alpha.iter().filter(|(f, _)| *f >= f7.f_lo && *f <= f7.f_hi).cloned().collect();
    assert_eq!(win.len(), f7.magnitude.n);
    let w: Vec<f64> = win.iter().map(|(f, _)| omega(*f)).collect();
    let w2: Vec<f64> = w.iter().map(|w| w * w).collect();
    let ea: Vec<f64> = win.iter().map(|(f, a)| (2.0 * eps(*f) + eps(*f).powi(2)) / a.norm_sqr()).collect();
    let eb: Vec<f64> = win
        .iter()
        .map(|(f, a)| {
            let t = (a.im / a.re).abs();
            let d = eps(*f).min(1.0).asin();
            (1.0 + t * t) * d / (1.0 - (1.0 + t) * d)
        })
        .collect();
    let (sa, ia) = ls_weights(&w2);
    let (sb, _) = ls_weights(&w);
    let i = 1.0 / (f7.alpha0_line * f7.alpha0_line);
    let dk = dot_abs(&sa, &ea) / i + f7.k * dot_abs(&ia, &ea) / i;
    let dt = dot_abs(&sb, &eb);
    let p = 1.0 + f7.m;
    let c = 3.0 + p * p;
    let r = (3.0 * (c * f7.k - f7.t * f7.t)).sqrt();
    let tc = 3.0 * p / (2.0 * r) * dk + (3.0 + 3.0 * p * f7.t / r) / c * dt;
    let tb = 3.0 / (2.0 * r) * dk + (p - 3.0 * f7.t / r).abs() / c * dt;
    (tb, tc)
}

/// The delay set: the known-answer set's hot points on the delay grid, with the true elements.
fn delay_points(s: &Set, tr: Option<&synth::PaperTransport>) -> (Vec<DelayPoint>, Vec<Elements>) {
    let dd = s.delay_data(&delay_grid(), tr).unwrap_or_else(|e| panic!("delay data: {e}"));
    dd.into_iter().unzip()
}

/// The delay step on exact inputs: the true outer network, pads and per-bias elements, on the
/// set's own single-pole transport (tauA = re Cbe). Each figure against its known answer:
/// tauB = re Cbe and tauC = 0 within the rounding of alpha carried through the lines
/// (`fig7_bound` with eps the rounding floor), alpha0; tauF of re Cbe = tauF + Cje re (the set's
/// law, exact) within its rounding; tauec (eq. (20)) against the closed form R21 C_BC within
/// the rule's dropped terms, (w re Cbe)^2 of R21 at each point of the window through the
/// intercept's weights; 1/(2 pi fT) against the closed form T within the fT rule's single-pole
/// bound, 1.26 % (h21 = 1/(1/beta0 + j w T + O(w^2)), and its window keeps the local slope
/// within 0.5 dB/decade of -20, x^2 >= 39 for a single pole: delay::tests). tauD = 0 at every
/// current. The paper's transport passes through the peel: alpha of the peel is (A8)'s.
#[test]
fn delay_step_on_exact_inputs() {
    let s = set();
    let (pts, els) = delay_points(&s, None);
    let outer = true_outer(&s);
    let pads = [s.cpbe, s.cpbc, s.cpce];
    let mut hot: Vec<HotResult> = pts.iter().zip(&els).map(|(p, el)| HotResult { label: p.label.clone(), ic: p.ic, elements: el.clone(), fits: vec![] }).collect();
    let d = delay::analyse(&pts, &mut hot, &outer, pads, 0.0, omega(300e9)).unwrap();
    let kappa = pts.iter().flat_map(|p| p.y3.iter().map(cond3)).fold(1.0f64, f64::max);
    let fl = floor_rel(kappa);
    println!("\ndelay step on exact inputs (rounding floor {fl:.3e}):\n| bias | tauB - re Cbe (s) | bound | tauC (s) | bound | sigma | tauec/(R21 C_BC) - 1 | bound | 1/(2 pi fT T) - 1 | slope (dB/decade) |\n|---|---|---|---|---|---|---|---|---|---|");
    let mut checks: Vec<(String, f64, f64)> = Vec::new();
    let mut hold = |k: String, v: f64, b: f64| checks.push((k, v, b));
    for ((b, p), el) in d.per_bias.iter().zip(&pts).zip(&els) {
        let f7 = b.fig7.as_ref().unwrap();
        let alpha = delay::alpha_points(p, &outer, pads).unwrap();
        let (tb_b, tc_b) = fig7_bound(f7, &alpha, |_| fl);
        let tau = el.rej * el.cbe;
        hold(key(&format!("delay_exact_taub_{}", p.label)), (f7.tau_b - tau).abs(), tb_b);
        hold(key(&format!("delay_exact_tauc_{}", p.label)), f7.tau_c.abs(), tc_b);
        assert!((f7.alpha0_line / el.alpha0 - 1.0).abs() <= 1e6 * fl, "alpha0 {}", f7.alpha0_line);
        assert_eq!(b.tau_d, 0.0, "{}", b.tau_d_rule);
        let (t_cf, r_cf, cbc) = first_order(el);
        let te = b.tauec.as_ref().unwrap();
        let win: Vec<f64> = p.freqs.iter().cloned().filter(|f| *f >= te.f_lo && *f <= te.f_hi).collect();
        let x: Vec<f64> = win.iter().map(|f| 1.0 / omega(*f).powi(2)).collect();
        let (_, bi) = ls_weights(&x);
        let dropped: Vec<f64> = win.iter().map(|f| (omega(*f) * el.rej * el.cbe).powi(2)).collect();
        let te_bound = dot_abs(&bi, &dropped);
        let te_rel = te.tauec / (r_cf * cbc) - 1.0;
        hold(key(&format!("delay_exact_tauec_{}", p.label)), te_rel.abs(), te_bound);
        let ft = b.ft.as_ref().unwrap();
        let ft_rel = ft.inv_2pi_ft / t_cf - 1.0;
        let single_pole = 1.0 - 1.0 / (1.0f64 + 1.0 / 39.0).sqrt();
        hold(key(&format!("delay_exact_ft_{}", p.label)), (ft.ft * t_cf * 2.0 * std::f64::consts::PI - 1.0).abs(), single_pole);
        println!("| {} | {:+.3e} | {tb_b:.3e} | {:+.3e} | {tc_b:.3e} | {:.3e} | {te_rel:+.4e} | {te_bound:.4e} | {ft_rel:+.4e} | {:.4} |", p.label, f7.tau_b - tau, f7.tau_c, f7.tau_c_sigma, ft.slope_db_dec);
    }
    // tauF: re Cbe = tauF + Cje re exactly; y carries 4 EPS (Cbe = Cje + tauF/re and the
    // product), the line n EPS more, through the intercept's weights.
    let l = d.tau_f.as_ref().unwrap();
    let n = l.ics.len();
    let xs: Vec<f64> = l.points[..n].iter().map(|p| p.0).collect();
    let ey: Vec<f64> = l.points[..n].iter().map(|p| (4.0 + n as f64) * EPS * p.1).collect();
    let (_, bi) = ls_weights(&xs);
    let tf_bound = dot_abs(&bi, &ey);
    println!("tauF {:.15e} s against {:e} s (bound {tf_bound:.3e}), slope {:.6e} F against Cje {:e} F over {n} currents", l.intercept, s.tau_f, l.slope, s.cje_hot);
    hold(key("delay_exact_tauf"), (l.intercept - s.tau_f).abs(), tf_bound);
    // The paper's transport through the peel: alpha of the peeled T is (A8)'s to the floor.
    let tr = synth::PaperTransport { tau_b: None, tau_c: 0.05e-12, m: 0.22 };
    let (pp, pe) = delay_points(&s, Some(&tr));
    let mut worst: f64 = 0.0;
    for (p, el) in pp.iter().zip(&pe) {
        for (f, a) in delay::alpha_points(p, &outer, pads).unwrap() {
            worst = worst.max((a / tr.alpha(el, f) - 1.0).norm());
        }
    }
    let kp = pp.iter().flat_map(|p| p.y3.iter().map(cond3)).fold(1.0f64, f64::max);
    println!("alpha of the peel against (A8) with tauC 0.05 ps, m 0.22: worst {worst:.3e} relative (floor {:.3e})", floor_rel(kp));
    hold(key("delay_exact_paper_alpha"), worst, floor_rel(kp));
    for (k, v, b) in checks {
        radiohbt_extract::listed::hold(&k, v, b);
    }
}

/// The delay step on the extraction of the known-answer set (its outer network and per-bias
/// elements as extract_all found them). tauB and tauC carry the peel's alpha errors, which
/// the cold step's approximations leave in the outer network: each against its known answer
/// within `fig7_bound` with eps the measured alpha error at each frequency (alpha of the
/// extracted peel against the set's own transport). tauF carries re's and Cbe's errors:
/// within the first-order move of the intercept, sum |b_i| |d(re Cbe)_i - slope d(re)_i|, and
/// the true line's own rounding. Row tauc_causal's figure is printed: the true tauC is 0, so
/// its sign is the sign of the errors.
#[test]
fn delay_step_on_the_extraction() {
    let s = set();
    let (_, x, _) = base();
    let mut x = x.clone();
    let (pts, els) = delay_points(&s, None);
    let pads = [x.pads.cpbe, x.pads.cpbc, x.pads.cpce];
    let d = delay::analyse(&pts, &mut x.hot, &x.outer, pads, 0.0, omega(300e9)).unwrap();
    println!("\ndelay step on the extraction:\n| bias | worst alpha error | tauB/(re Cbe) - 1 | tauC (s) | bound | sigma | tauC + 3 sigma (s) |\n|---|---|---|---|---|---|---|");
    for ((b, p), el) in d.per_bias.iter().zip(&pts).zip(&els) {
        let f7 = b.fig7.as_ref().unwrap();
        let alpha = delay::alpha_points(p, &x.outer, pads).unwrap();
        let err: Vec<(f64, f64)> = alpha.iter().map(|(f, a)| (*f, (a / radiohbt_extract::network::alpha(el, *f) - 1.0).norm())).collect();
        let eps = |f: f64| err.iter().find(|e| e.0 == f).unwrap().1;
        let (tb_b, tc_b) = fig7_bound(f7, &alpha, eps);
        let tau = el.rej * el.cbe;
        let worst = err.iter().filter(|e| e.0 >= f7.f_lo && e.0 <= f7.f_hi).map(|e| e.1).fold(0.0f64, f64::max);
        println!("| {} | {worst:.3e} | {:+.4e} | {:+.4e} | {tc_b:.3e} | {:.3e} | {:+.4e} |", p.label, f7.tau_b / tau - 1.0, f7.tau_c, f7.tau_c_sigma, f7.tau_c + delay::SIGMAS * f7.tau_c_sigma);
        hold(&key(&format!("delay_extracted_taub_{}", p.label)), (f7.tau_b - tau).abs(), tb_b);
        hold(&key(&format!("delay_extracted_tauc_{}", p.label)), f7.tau_c.abs(), tc_b);
    }
    println!("row tauc_causal's figure on this set: {:?} s", d.tauc_margin);
    let l = d.tau_f.as_ref().unwrap();
    let n = l.ics.len();
    let xs: Vec<f64> = l.points[..n].iter().map(|p| p.0).collect();
    let (_, bi) = ls_weights(&xs);
    let moved: Vec<f64> = (0..n).map(|k| (l.points[k].1 - els[k].rej * els[k].cbe) - s.cje_hot * (l.points[k].0 - els[k].rej)).collect();
    let ey: Vec<f64> = (0..n).map(|k| (4.0 + n as f64) * EPS * l.points[k].1).collect();
    let bound = dot_abs(&bi, &moved) + dot_abs(&bi, &ey);
    println!("tauF {:.6e} s against {:e} s, off by {:.3e} s (first-order bound {bound:.3e} s); two points {:?} s, {:?} %", l.intercept, s.tau_f, l.intercept - s.tau_f, d.tau_f_two_point, d.tau_f_two_point_diff_pct);
    hold(&key("delay_extracted_tauf"), (l.intercept - s.tau_f).abs(), bound);
}

/// tauC against one error at a time in the outer network that the peel takes off (docs/method.md,
/// section 13.6): the known-answer set's single-pole transport (true tauC = 0) on the delay grid,
/// peeled with the true outer network but for one element moved by the amount that the shipped
/// configuration's extraction stands off the instance's card (section 3.3: RBX +6.0 Ohm, RCI
/// +39.7 Ohm, RBP +0.55 Ohm, RCX +0.4 Ohm, RE -0.2 Ohm, Cbcx at the hot VCB +0.033 fF), and by
/// +10 % of each element. Printed: tauC at the lowest and highest current.
///
/// Checked: (1) the true outer network gives tauC within its rounding bound (`fig7_bound`).
/// (2) RCI off by dR: with Rbci open, zbc = 1/(j w Cbci) and alpha of the peel is
/// alpha zbc/(zbc - dR) = alpha/(1 - j x), x = w d, d = Cbci dR, exactly. So the magnitude line
/// reads K + d^2 (1/|1 - jx|^2 = 1/(1 + x^2)) and the phase line T - d + (cubic terms of
/// atan x). With m = 0, split(K + d^2, T - d) on K = T^2 = tau^2 gives
/// tauC = -d - d^2/(3 tau) + O(d^3/tau^2) (expansion of sqrt(9 tau^2 + 6 tau d + 9 d^2)). Bound
/// on |tauC + d|: d^2/(3 tau) (that term; the O(d^3) rest is below it by d/tau < 0.01 here);
/// the cubic term of atan x, whose least-squares slope against w over a window [w_lo, w_hi] lies
/// between its derivatives at the ends, at most d (w_hi d)^2; the magnitude line's dropped w^4
/// term tau^2 d^2 w^4, whose slope against w^2 is at most 2 w_hi^2 tau^2 d^2, moving K by that
/// and tauC by 1/(2 tau) of it (d tauC/dK = -3p/(2r), r = 3 tau): tau d^2 w_hi^2; and the
/// rounding bound of (1).
#[test]
fn tauc_against_outer_errors() {
    let s = set();
    let (pts, els) = delay_points(&s, None);
    let outer = true_outer(&s);
    let pads = [s.cpbe, s.cpbc, s.cpce];
    let fit = |o: &Outer, p: &DelayPoint, el: &Elements| {
        let a = delay::alpha_points(p, o, pads).unwrap();
        let f = delay::fig7(&p.label, &a, el.tau_a, 0.0, el.alpha0).unwrap();
        (f, a)
    };
    let tauc = |o: &Outer| -> Vec<f64> { pts.iter().zip(&els).map(|(p, el)| fit(o, p, el).0.tau_c).collect() };
    let kappa = pts.iter().flat_map(|p| p.y3.iter().map(cond3)).fold(1.0f64, f64::max);
    let fl = floor_rel(kappa);
    let mut checks: Vec<(String, f64, f64)> = Vec::new();
    let d_r = 39.7;
    let mut o_r = outer.clone();
    o_r.rci += d_r;
    println!("\nRCI off by {d_r} Ohm: tauC against -Cbci dR\n| bias | tauC, true outer (s) | bound | tauC (fs) | -Cbci dR (fs) | difference (fs) | bound (fs) |\n|---|---|---|---|---|---|---|");
    for (p, el) in pts.iter().zip(&els) {
        let (f0, a0) = fit(&outer, p, el);
        let (_, b0) = fig7_bound(&f0, &a0, |_| fl);
        checks.push((key(&format!("tauc_true_outer_{}", p.label)), f0.tau_c.abs(), b0));
        let (f1, a1) = fit(&o_r, p, el);
        let (_, b1) = fig7_bound(&f1, &a1, |_| fl);
        let d = el.cbci * d_r;
        let tau = el.rej * el.cbe;
        let w_hi = omega(f1.f_hi);
        let bound = d * d / (3.0 * tau) + d * (w_hi * d).powi(2) + tau * d * d * w_hi * w_hi + b1;
        println!("| {} | {:+.3e} | {b0:.3e} | {:+.5} | {:+.5} | {:+.5} | {:.5} |", p.label, f0.tau_c, 1e15 * f1.tau_c, -1e15 * d, 1e15 * (f1.tau_c + d), 1e15 * bound);
        checks.push((key(&format!("tauc_rci_error_{}", p.label)), (f1.tau_c + d).abs(), bound));
    }
    type Move = (&'static str, fn(&mut Outer, f64), f64, f64);
    let moves: [Move; 8] = [
        ("Cbcx", |o, d| o.cbcx += d, 0.033e-15, 0.1 * outer.cbcx),
        ("RBX", |o, d| o.rbx += d, 6.0, 0.1 * outer.rbx),
        ("RCI", |o, d| o.rci += d, 39.7, 0.1 * outer.rci),
        ("RBP", |o, d| o.rbp += d, 0.55, 0.1 * outer.rbp),
        ("RCX", |o, d| o.rcx += d, 0.4, 0.1 * outer.rcx),
        ("RE", |o, d| o.re += d, -0.2, 0.1 * outer.re),
        ("Cbco", |o, d| o.cbco += d, 0.0, 0.1 * outer.cbco),
        ("Cbeo", |o, d| o.cbeo += d, 0.0, 0.1 * outer.cbeo),
    ];
    let n = pts.len() - 1;
    println!("\ntauC against outer errors (true tauC 0), at {} and {}:", pts[0].label, pts[n].label);
    println!("| element | move as on ngspice | tauC lowest (fs) | tauC highest (fs) | move +10 % | tauC lowest (fs) | tauC highest (fs) |\n|---|---|---|---|---|---|---|");
    for (name, f, d_ng, d10) in moves {
        let mut o1 = outer.clone();
        f(&mut o1, d_ng);
        let a = tauc(&o1);
        let mut o2 = outer.clone();
        f(&mut o2, d10);
        let b = tauc(&o2);
        println!("| {name} | {d_ng:.4e} | {:+.4} | {:+.4} | {d10:.4e} | {:+.4} | {:+.4} |", 1e15 * a[0], 1e15 * a[n], 1e15 * b[0], 1e15 * b[n]);
    }
    for (k, v, b) in checks {
        hold(&k, v, b);
    }
}

// ---------------------------------------------------------------------------------------------
// RCI on the instance's values (docs/method.md, sections 3.3 and 13.8).

/// The section-3 network at the shipped configuration's own values: the instance's card as
/// `showmod` gives it (npn13G2, Nx = 1, typ, tnom 27 C) with the placed wiring merged into the
/// series resistances (rbx + 4, re + 1, rcx + 3 Ohm), the card's split Cbci/Cbcx = cjc/cjep, its
/// depletion laws (pe 0.92 V, me 0.12; pc 0.558 V, mc 0.12), cbeo, cbco, cjcp as Ccs, the
/// subcircuit's Rsub and Csub, and the placed pads and inductances. Hot-point values are the
/// fixed set's.
fn instance_set() -> Set {
    let (cjc, cjep) = (0.3825e-15, 0.89e-15);
    Set {
        cpbe: 8e-15,
        cpbc: 3e-15,
        cpce: 6e-15,
        lb: 30e-12,
        le: 15e-12,
        lc: 25e-12,
        cbeo: 2.07053e-16,
        cbco: 0.59e-15,
        rbx: 25.8637 + 4.0,
        re: 28.52 + 1.0,
        rcx: 52.0 + 3.0,
        rci: 51.6,
        rbp: 22.0,
        rsub: 400.0,
        csub: 21.5e-15,
        ccs_cold: 1.50424e-15,
        cje0: 2.17872e-15,
        phi_e: 0.92,
        m_e: 0.12,
        cjc0: cjc + cjep,
        phi_c: 0.558,
        m_c: 0.12,
        ratio: cjc / cjep,
        rbi_cold: 82.1069,
        ..set()
    }
}

/// Step 1 of the RCI question: on the exact section-3 network with this device's values the
/// cold closure returns RCI (and every cold resistance) within the bound that the cold step's
/// approximations set (the known-answer bounds, `bounds`, traced on this set). The 40 Ohm that
/// the shipped run finds above the card are therefore not the closure's on the section-3
/// network.
#[test]
fn cold_closure_on_the_instance_values() {
    let s = instance_set();
    let (d, x, t) = traced(&s);
    let b = bounds(&t, 100.0 * floor_rel(kappa_max(&d)));
    println!("\ncold closure on the section-3 network at the instance's values\n| element | set | extracted | error % | bound % |\n|---|---|---|---|---|");
    let mut checks = Vec::new();
    for (name, want, got) in [
        ("RBX", s.rbx, x.outer.rbx),
        ("RBI cold", s.rbi_cold, x.cold.rbi0),
        ("RCI", s.rci, x.outer.rci),
        ("RCX", s.rcx, x.outer.rcx),
        ("RBP", s.rbp, x.outer.rbp),
        ("RE", s.re, x.outer.re),
    ] {
        let err = 100.0 * (got - want) / want;
        let bound = b[at(&t, name, None)].total();
        println!("| {name} | {want:.4} | {got:.4} | {err:+.4} | {bound:.4} |");
        checks.push((key(&format!("instance_cold_{name}")), err.abs(), bound));
    }
    for (k, v, bd) in checks {
        hold(&k, v, bd);
    }
}

/// The five cold relations (Re Z11, Re Z12, Re Z22, Re Z23, Re(Z33 - Z23)) at the w -> 0 limit
/// of the cold relations (docs/method.md, section 3.1: each resistance times the product of its
/// current shares), for the instance's device resistances `d` = [RBX, RBI, RE, RCX, RCI, RBP]
/// and wiring `w` = [rb, re, rc], the wiring either merged into RBX, RE, RCX inside Cbeo and
/// Cbco (the section-3 network) or at the device's pins outside them, as the bench places it
/// (VBIC's cbeo and cbco sit between its own terminals), and `rs` in series with the substrate
/// junction (VBIC's RS, S to SI; 0 in the section-3 network). Port 1 drive: every wiring
/// resistance of the base and emitter carries share 1 outside Cbeo; port 2: rc and re carry 1,
/// rb 0; port 3: re carries 1, rb and rc 0, RS 1.
fn cold_relations(d: [f64; 6], w: [f64; 3], at_pins: bool, rs: f64, k: [f64; 4]) -> [f64; 5] {
    let [rbx, rbi, re, rcx, rci, rbp] = d;
    let [rbw, rew, rcw] = w;
    let [ke, kx, ki, ko] = k;
    let (sb, se, sc) = if at_pins { (0.0, 0.0, 0.0) } else { (rbw, rew, rcw) };
    let (rbx_m, re_m, rcx_m) = (rbx + sb, re + se, rcx + sc);
    let (ob, oe, oc) = if at_pins { (rbw, rew, rcw) } else { (0.0, 0.0, 0.0) };
    let r11 = (rbx_m + rbi + re_m) * ke * ke + ob + oe;
    let r12 = re_m * ke * ke + rbi * ke * (ke - ki) + rbx_m * ke * (ke - ki - kx) + oe;
    let base2 = rbi * (ke - ki).powi(2) + rbx_m * (ke - ki - kx).powi(2) + re_m * ke * ke + oe;
    let r22 = rcx_m * (kx + ki).powi(2) + rci * ki * ki + rbp * kx * kx + base2 + oc;
    let r22m23 = rcx_m * (kx + ki) + rbp * kx + oc;
    let r33m23 = rcx_m * ko + rbp * (ki + ko) + rs;
    [r11, r12, r22, r22 - r22m23, r33m23]
}

/// The cold closure (cold::shares_and_port3, cold::resistances) on five relations, with the
/// totals, Cbeo, Cbco, area ratio and RE given: [RBX, RBI, RCX, RBP, RCI].
fn closure(base: &cold::Cold, tot: [f64; 4], ratio: f64, r: [f64; 5], re: f64) -> [f64; 5] {
    let mut c = base.clone();
    c.cbe_tot[0] = tot[0];
    c.cbeo = tot[1];
    c.cbc_tot[0] = tot[2];
    c.cbco = tot[3];
    c.ratio = ratio;
    (c.r11, c.r12, c.r22, c.r23, c.r33m23) = (r[0], r[1], r[2], r[3], r[4]);
    cold::shares_and_port3(&mut c).unwrap();
    cold::resistances(&mut c, re).unwrap();
    [c.rbx, c.rbi0, c.rcx, c.rbp, c.rci]
}

/// Step 2 of the RCI question (docs/method.md, section 13.8): the cold relations with the
/// instance's values put in, in the section-3 network and with the wiring at the device's pins
/// and VBIC's RS, against the shipped run's (tests/cases/cold/npn13g2_nx1_typ_relations.txt),
/// and what the cold closure makes of each. Held: the closure returns the instance's
/// resistances from the section-3 relations at the card's split to rounding. Printed: the
/// relations against the run's and RCI's parts; the run's figures are a sample, not bounded.
#[test]
fn cold_relations_with_the_wiring_at_the_device_pins() {
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cold/npn13g2_nx1_typ_relations.txt");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let mut run = std::collections::HashMap::new();
    for l in text.lines().filter(|l| !l.trim().is_empty() && !l.starts_with('#')) {
        let mut it = l.split_whitespace();
        let (Some(n), Some(v), None) = (it.next(), it.next(), it.next()) else { panic!("{}: line `{l}` is not `name value`", path.display()) };
        let v: f64 = v.parse().unwrap_or_else(|e| panic!("{}: `{l}`: {e}", path.display()));
        assert!(run.insert(n.to_string(), v).is_none(), "{}: {n} twice", path.display());
    }
    let g = |n: &str| *run.get(n).unwrap_or_else(|| panic!("{}: no {n}", path.display()));
    let base = base().1.cold.clone();
    // The instance (showmod) and the placed wiring.
    let (cje, cbeo, cjc, cjep, cbco) = (2.17872e-15, 2.07053e-16, 0.3825e-15, 0.89e-15, 0.59e-15);
    let dev = [25.8637, 82.1069, 28.52, 52.0, 51.6, 22.0];
    let wire = [4.0, 1.0, 3.0];
    let rs = 1.0;
    let (cbe_t, cbc_t) = (cje + cbeo, cjc + cjep + cbco);
    let k = [cje / cbe_t, cjep / cbc_t, cjc / cbc_t, cbco / cbc_t];
    let tot = [cbe_t, cbeo, cbc_t, cbco];
    let card_ratio = cjc / cjep;
    let re_m = dev[2] + wire[1];
    let sec3 = cold_relations(dev, wire, false, 0.0, k);
    // The closure is exact on the section-3 relations, so only rounding is left. Each
    // resistance is a sum of at most 10 rounded terms, each of them at most the sum of the five
    // relations in size, divided by the closure's pivots: ke kx (RBX), the port-3 determinant
    // ki (RCX, RBP, which enter RCI once more, 1 + 1/ki) and ki^2 (RCI). So every resistance's
    // absolute error is at most 10 EPS (sum of relations) (1 + 1/ki) / (ki^2 ke kx).
    let got = closure(&base, tot, card_ratio, sec3, re_m);
    let want = [dev[0] + wire[0], dev[1], dev[3] + wire[2], dev[5], dev[4]];
    let scale: f64 = sec3.iter().sum::<f64>() * (1.0 + 1.0 / k[2]) / (k[2] * k[2] * k[0] * k[1]);
    let bound = 10.0 * EPS * scale;
    for (name, (a, b)) in ["RBX", "RBI cold", "RCX", "RBP", "RCI"].iter().zip(got.iter().zip(&want)) {
        hold(&key(&format!("instance_closure_{name}")), (a - b).abs(), bound);
    }
    let vbic = cold_relations(dev, wire, true, rs, k);
    let wiring_only = cold_relations(dev, wire, true, 0.0, k);
    let rs_only = cold_relations(dev, wire, false, rs, k);
    let measured = [g("r11"), g("r12"), g("r22"), g("r23"), g("r33m23")];
    println!("\ncold relations (Ohm) with the instance's values\n| relation | section-3 network | wiring at the pins, RS | run |\n|---|---|---|---|");
    for (i, n) in ["Re Z11", "Re Z12", "Re Z22", "Re Z23", "Re(Z33-Z23)"].iter().enumerate() {
        println!("| {n} | {:.4} | {:.4} | {:.4} |", sec3[i], vbic[i], measured[i]);
    }
    let ratio = 0.375;
    let run_tot = [g("cbe_tot"), g("cbeo"), g("cbc_tot"), g("cbco")];
    println!("\ncold closure [RBX, RBI, RCX, RBP, RCI] (Ohm)\n| relations | split | RE | RBX | RBI | RCX | RBP | RCI |\n|---|---|---|---|---|---|---|---|");
    for (name, r, t, ra, re) in [
        ("section-3", sec3, tot, card_ratio, re_m),
        ("section-3", sec3, tot, ratio, re_m),
        ("wiring at the pins", wiring_only, tot, ratio, re_m),
        ("RS", rs_only, tot, ratio, re_m),
        ("wiring at the pins, RS", vbic, tot, card_ratio, re_m),
        ("wiring at the pins, RS", vbic, tot, ratio, re_m),
        ("wiring at the pins, RS; run's totals", vbic, run_tot, ratio, g("re")),
        ("run", measured, run_tot, ratio, g("re")),
    ] {
        let c = closure(&base, t, ra, r, re);
        println!("| {name} | {ra:.4} | {re:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} |", c[0], c[1], c[2], c[3], c[4]);
    }
    let c = closure(&base, run_tot, ratio, measured, g("re"));
    assert!((c[4] - g("rci")).abs() < 1e-3 * g("rci"), "the sample's relations give RCI {} against the run's {}", c[4], g("rci"));
}

/// A fit current whose Fig. 7 lines fail has no measured tauD: the analysis stops by name at
/// step delay (ExtractError::Stopped), so that no library section is written with a tauD that
/// was not measured. On the known-answer set with the true outer network, one fit current's
/// tauA (the Fig. 7 window's w tauA <= 0.3) is set so that 5 grid points of its sweep meet the
/// window (1 - 1e-9 of the fifth's bound: the lines stand) or 4 (1 + 1e-9: refused), at the
/// lowest and at a middle fit current.
#[test]
fn a_fit_current_without_fig7_lines_stops_the_delay_step() {
    let s = set();
    let (pts, els) = delay_points(&s, None);
    let outer = true_outer(&s);
    let pads = [s.cpbe, s.cpbc, s.cpce];
    for k in [0, pts.len() / 2] {
        let p = &pts[k];
        let f: Vec<f64> = p.freqs.iter().cloned().filter(|f| *f >= p.f_start).collect();
        let at = |scale: f64| {
            let mut hot: Vec<HotResult> = pts.iter().zip(&els).map(|(p, el)| HotResult { label: p.label.clone(), ic: p.ic, elements: el.clone(), fits: vec![] }).collect();
            hot[k].elements.tau_a = delay::W_TAU_MAX / omega(f[4]) * scale;
            delay::analyse(&pts, &mut hot, &outer, pads, 0.0, omega(300e9))
        };
        let d = at(1.0 - 1e-9).unwrap();
        assert_eq!(d.per_bias[k].fig7.as_ref().unwrap().magnitude.n, 5);
        assert!(d.per_bias.iter().all(|b| b.fig7.is_ok()));
        match at(1.0 + 1e-9) {
            Err(radiohbt_extract::extract::ExtractError::Stopped { step, msg, figures }) => {
                assert_eq!(step, "delay");
                let want = format!("tauD not measured: no Fig. 7 lines ({}: Fig. 7: 4 frequencies meet w tauA <= 0.3", p.label);
                assert!(msg.starts_with(&want), "{msg}");
                assert!(figures.is_empty());
            }
            Err(e) => panic!("{}: another error: {e}", p.label),
            Ok(_) => panic!("{}: the delay step ran on without Fig. 7 lines", p.label),
        }
    }
}
