//! Known-answer test of the extraction (plan sections 6 and 7; docs/method.md, section 8).
//!
//! A synthetic element set, every value different and SG13G2-like but not the kit's, gives
//! three-port Y data (pads in) at the fit grid, 10 GHz to 300 GHz at 20 points a decade: 25 cold
//! points (reverse volts 0 to 1.2 in steps of 0.05), 10 hot points (2e-5 A to 2.5e-3 A, log
//! spaced), and the open structure from `twoport::pad_y2`. The data come from `y3_closed`, the
//! section-3 network in closed form, which equals the exact nodal model `network::y3` to 1e-13
//! (test `closed_form_equals_the_nodal_model`) at a small part of its cost in a debug build.
//! `extract::extract_all` runs on the data, and every element it returns is compared with its
//! synthetic value within a bound stated beside it with the approximation that sets it; each
//! bound is about twice the error measured on this data. Z rebuilt from the extracted elements
//! by `network::y3` (bn on the emitter) is compared with the synthetic Z at the log mid-points
//! of the fit grid. A second case doubles RE in the data only: the extracted RE must move by
//! the same amount. The step relations are shown exact on their own (hot step and inductance
//! lines on the exact outer network, substrate step on the exact elements), so that the errors
//! of the full run are traced to the second pad method and the cold saturations.
//!
//! `cargo test --test known_answer -- --nocapture` prints the tables of docs/method.md, section 8.

use radiohbt_extract::config::log_grid;
use radiohbt_extract::elements::Elements;
use radiohbt_extract::extract::{Extraction, Outer, Point, cold, extract_all, hot, substrate};
use radiohbt_extract::network::{alpha, y3};
use radiohbt_extract::twoport::{C64, M2, M3, pad_y2, y_to_z, y2_bn_grounded};
use std::ops::AddAssign;
use std::sync::OnceLock;

// ---------------------------------------------------------------------------------------------
// The synthetic element set (SI units).

const CPBE: f64 = 7.5e-15;
const CPBC: f64 = 2.5e-15;
const CPCE: f64 = 5.5e-15;
const LB: f64 = 28e-12;
const LE: f64 = 13e-12;
const LC: f64 = 22e-12;
const CBEO: f64 = 0.25e-15;
const CBCO: f64 = 0.5e-15;
const RBX: f64 = 33.0;
const RE: f64 = 27.0;
const RCX: f64 = 60.0;
const RCI: f64 = 45.0;
const RBP: f64 = 19.0;
const RSUB: f64 = 450.0;
const CSUB: f64 = 18e-15;
/// Ccs at the cold points; at the hot points it falls by 0.4% a step (one value per bias).
const CCS_COLD: f64 = 1.0e-15;
/// Emitter junction depletion law: Cbe(V) = CJE0 (1 + V/PHI_E)^-M_E at V reverse volts.
const CJE0: f64 = 2.0e-15;
const PHI_E: f64 = 0.85;
const M_E: f64 = 0.15;
/// Base-collector junction: Cbc(V) = CJC0 (1 + V/PHI_C)^-M_C, split Cbci/Cbcx = RATIO.
const CJC0: f64 = 1.3e-15;
const PHI_C: f64 = 0.6;
const M_C: f64 = 0.14;
const RATIO: f64 = 0.375;
/// Cold points: RBI, and a junction resistance that is effectively open.
const RBI_COLD: f64 = 80.0;
const REJ_COLD: f64 = 1e15;
/// Hot points.
const VCB: f64 = 0.5;
const TEMP_C: f64 = 27.0;
const IDEALITY: f64 = 1.02;
const IKF: f64 = 3e-3;
const CJE_HOT: f64 = 2.6e-15;
const TAU_F: f64 = 0.25e-12;
const IRB: f64 = 1.5e-3;
const ALPHA0: f64 = 0.998;
const IC_LO: f64 = 2e-5;
const IC_HI: f64 = 2.5e-3;
const N_HOT: usize = 10;
/// k/q (V/K), the value src/extract/hot.rs uses.
const K_OVER_Q: f64 = 8.617333262e-5;

fn vt() -> f64 {
    K_OVER_Q * (TEMP_C + 273.15)
}

/// Cold reverse volts: 0, 0.05, ..., 1.2 (as configs/npn13g2_nx1_typ.toml with its zero point).
fn cold_volts() -> Vec<f64> {
    (0..=24).map(|k| 0.05 * k as f64).collect()
}

fn hot_currents() -> Vec<f64> {
    (0..N_HOT)
        .map(|k| IC_LO * (IC_HI / IC_LO).powf(k as f64 / (N_HOT - 1) as f64))
        .collect()
}

fn cbe_dep(v: f64) -> f64 {
    CJE0 * (1.0 + v / PHI_E).powf(-M_E)
}

fn cbc_dep(v: f64) -> f64 {
    CJC0 * (1.0 + v / PHI_C).powf(-M_C)
}

/// (Cbcx, Cbci) at reverse volts v.
fn cbc_split(v: f64) -> (f64, f64) {
    let cbcx = cbc_dep(v) / (1.0 + RATIO);
    (cbcx, cbc_dep(v) - cbcx)
}

/// The bias-independent part; `re` is the emitter series resistance in the data.
fn outer(re: f64) -> Elements {
    Elements {
        cpbe: CPBE,
        cpbc: CPBC,
        cpce: CPCE,
        lb: LB,
        le: LE,
        lc: LC,
        cbeo: CBEO,
        cbco: CBCO,
        rbx: RBX,
        re,
        rcx: RCX,
        rci: RCI,
        rbi: RBI_COLD,
        cbcx: 0.0,
        rbcx: None,
        rbp: RBP,
        cbci: 0.0,
        rbci: None,
        rej: REJ_COLD,
        cbe: 0.0,
        alpha0: 0.0,
        tau_a: 0.0,
        tau_d: 0.0,
        ccs: CCS_COLD,
        rsub: RSUB,
        csub: CSUB,
    }
}

fn cold_elements(v: f64, re: f64) -> Elements {
    let (cbcx, cbci) = cbc_split(v);
    Elements { cbe: cbe_dep(v), cbcx, cbci, ..outer(re) }
}

/// The paper's junction re at collector current ic, with the finite knee.
fn rej_at(ic: f64) -> f64 {
    IDEALITY * vt() / ic * (1.0 + ic / IKF)
}

fn hot_elements(k: usize, ic: f64, re: f64) -> Elements {
    let (cbcx, cbci) = cbc_split(VCB);
    let rej = rej_at(ic);
    let cbe = CJE_HOT + TAU_F / rej;
    Elements {
        rbi: RBI_COLD / (1.0 + ic / IRB),
        cbcx,
        cbci,
        rej,
        cbe,
        alpha0: ALPHA0,
        tau_a: rej * cbe,
        tau_d: 0.0,
        ccs: CCS_COLD * (1.0 - 0.004 * k as f64),
        ..outer(re)
    }
}

fn fit_grid() -> Vec<f64> {
    log_grid(10e9, 300e9, 20)
}

fn w(f: f64) -> f64 {
    2.0 * std::f64::consts::PI * f
}

/// The section-3 three-port Y (B, C, S against E, pads in) in closed form, by two-port and
/// three-port algebra from the inside out: the intrinsic T with RBI and RCI as a Z at (B1, C1);
/// the extrinsic branch (Cbcx to CP, RBP to C1) and the substrate branch (CP to S) stamped as
/// admittances and CP eliminated; RBX, RCX and the common RE added in Z; Cbeo, Cbco in Y; LB, LC
/// and the common LE in Z; the pads in Y. It is network::y3 without the nodal solve (which costs
/// some 11 ms a call in a debug build); `closed_form_equals_the_nodal_model` holds the two equal.
fn y3_closed(el: &Elements, f: f64) -> M3 {
    let s = C64::new(0.0, w(f));
    let one = C64::new(1.0, 0.0);
    let g = |r: Option<f64>| r.map_or(0.0, |r| 1.0 / r);
    let ze = el.rej / (one + s * el.rej * el.cbe);
    let zbc = one / (s * el.cbci + g(el.rbci));
    let a = alpha(el, f);
    let z_core = M2::new(el.rbi + ze, ze, ze - a * zbc, el.rci + ze + (one - a) * zbc);
    let y_core = z_core.try_inverse().expect("intrinsic T is singular");
    // Nodes B1, C1, S, CP against E1.
    let mut y4 = nalgebra::Matrix4::<C64>::zeros();
    y4.fixed_view_mut::<2, 2>(0, 0).copy_from(&y_core);
    let mut adm = |i: usize, j: usize, y: C64| {
        y4[(i, i)] += y;
        y4[(j, j)] += y;
        y4[(i, j)] -= y;
        y4[(j, i)] -= y;
    };
    assert!(el.rbp > 0.0, "closed form needs RBP above 0");
    adm(0, 3, s * el.cbcx + g(el.rbcx));
    adm(3, 1, C64::from(1.0 / el.rbp));
    let zsub = one / (s * el.ccs) + one / (C64::from(1.0 / el.rsub) + s * el.csub);
    adm(3, 2, one / zsub);
    let yc = y4[(3, 3)];
    let y3i = M3::from_fn(|i, j| y4[(i, j)] - y4[(i, 3)] * y4[(3, j)] / yc);
    let common = |d: [C64; 3], c: C64| M3::from_fn(|i, j| if i == j { d[i] + c } else { c });
    let zero = C64::from(0.0);
    let z = y3i.try_inverse().expect("inner three-port is singular")
        + common([C64::from(el.rbx), C64::from(el.rcx), zero], C64::from(el.re));
    let mut y = z.try_inverse().expect("three-port Z is singular");
    let (yeo, yco) = (s * el.cbeo, s * el.cbco);
    y[(0, 0)] += yeo + yco;
    y[(0, 1)] -= yco;
    y[(1, 0)] -= yco;
    y[(1, 1)] += yco;
    let z = y.try_inverse().expect("three-port Y is singular")
        + common([s * el.lb, s * el.lc, zero], s * el.le);
    let mut y = z.try_inverse().expect("three-port Z is singular");
    let yp = pad_y2(el.cpbe, el.cpbc, el.cpce, w(f));
    y.fixed_view_mut::<2, 2>(0, 0).add_assign(&yp);
    y
}

fn y3_data(el: &Elements, freqs: &[f64]) -> Vec<M3> {
    freqs.iter().map(|&f| y3_closed(el, f)).collect()
}

struct Data {
    freqs: Vec<f64>,
    open: Vec<M2>,
    cold: Vec<Point>,
    hot: Vec<Point>,
    hot_el: Vec<Elements>,
}

fn data(re: f64) -> Data {
    let freqs = fit_grid();
    let open = freqs.iter().map(|&f| pad_y2(CPBE, CPBC, CPCE, w(f))).collect();
    let cold = cold_volts()
        .into_iter()
        .map(|v| Point {
            label: format!("cold V={v:.2}"),
            cold_reverse: Some(v),
            ic: 0.0,
            ib: 0.0,
            vbe: -v,
            vce: 0.0,
            tj_rise: 0.0,
            gm: 0.0,
            freqs: freqs.clone(),
            y3: y3_data(&cold_elements(v, re), &freqs),
        })
        .collect();
    let mut hot = Vec::new();
    let mut hot_el = Vec::new();
    for (k, ic) in hot_currents().into_iter().enumerate() {
        let el = hot_elements(k, ic, re);
        let vbe = 0.78 + IDEALITY * vt() * (ic / IC_LO).ln();
        hot.push(Point {
            label: format!("ic={ic:.3e}"),
            cold_reverse: None,
            ic,
            ib: ic * (1.0 - ALPHA0) / ALPHA0,
            vbe,
            vce: vbe + VCB,
            tj_rise: 0.0,
            // The T's transconductance: alpha0 / re.
            gm: ALPHA0 / el.rej,
            freqs: freqs.clone(),
            y3: y3_data(&el, &freqs),
        });
        hot_el.push(el);
    }
    Data { freqs, open, cold, hot, hot_el }
}

/// The base case's data and extraction, built once and shared by the tests that read them.
fn base() -> &'static (Data, Extraction) {
    static BASE: OnceLock<(Data, Extraction)> = OnceLock::new();
    BASE.get_or_init(|| {
        let d = data(RE);
        let x = run(&d);
        (d, x)
    })
}

/// extract_all on the data, cold and hot points handed over in falling order (extract_all sorts
/// them itself).
fn run(d: &Data) -> Extraction {
    let cold: Vec<Point> = d.cold.iter().rev().cloned().collect();
    let hot: Vec<Point> = d.hot.iter().rev().cloned().collect();
    extract_all((&d.freqs, &d.open), [CPBE, CPBC, CPCE], &cold, &hot, RATIO, VCB, TEMP_C)
        .unwrap_or_else(|e| panic!("extract_all on the synthetic data: {e}"))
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
const PAD2_CBEO: &str = "second pad method: central differences at h = 0.05 V bias -C'/C'' by O(h^2) \
    (-0.83% on exact totals), and the second difference lifts the totals' 3e-6 w^2-intercept error to a further -1.1%";
const PAD2_CBCO: &str = "second pad method, as Cbeo (-0.44% on exact totals)";
const PAD2_LAW: &str = "second pad method: O(h^2) bias of the derivative ratio";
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
    (LB -0.8%, LE -0.7%, Cbco -0.9% each alone at 2.5 mA)";
const WHY_ALPHA0: &str = "ic/(ic+ib) of the operating point: exact";
const SUBST: &str = "substrate relations exact on the exact elements; zcp carries the extracted elements' errors";

#[test]
fn known_answer_every_element() {
    let (d, x) = base();
    let mut rows = Vec::new();
    // Bounds in percent, each about twice the error measured on this data.
    row(&mut rows, "Cpbe", CPBE, x.pads.cpbe, 1e-12, EXACT_PADS);
    row(&mut rows, "Cpbc", CPBC, x.pads.cpbc, 1e-12, EXACT_PADS);
    row(&mut rows, "Cpce", CPCE, x.pads.cpce, 1e-12, EXACT_PADS);
    row(&mut rows, "Cbeo", CBEO, x.cold.cbeo, 4.0, PAD2_CBEO);
    row(&mut rows, "Cbco", CBCO, x.cold.cbco, 0.35, PAD2_CBCO);
    row(&mut rows, "m (B-E)", M_E, x.cold.m_be, 0.7, PAD2_LAW);
    row(&mut rows, "phi (B-E)", PHI_E, x.cold.phi_be, 0.2, PAD2_LAW);
    row(&mut rows, "m (B-C)", M_C, x.cold.m_bc, 0.25, PAD2_LAW);
    row(&mut rows, "phi (B-C)", PHI_C, x.cold.phi_bc, 0.2, PAD2_LAW);
    let (cbcx0, cbci0) = cbc_split(0.0);
    let (cbcx_h, cbci_h) = cbc_split(VCB);
    row(&mut rows, "Cbe cold 0 V", cbe_dep(0.0), x.cold.cbe0, 0.5, CJ_COLD_BE);
    row(&mut rows, "Cbcx cold 0 V", cbcx0, x.cold.cbcx0, 0.15, CJ_COLD_BC);
    row(&mut rows, "Cbci cold 0 V", cbci0, x.cold.cbci0, 0.15, CJ_COLD_BC);
    row(&mut rows, "Cbcx at VCB", cbcx_h, x.outer.cbcx, 0.15, CJ_COLD_BC);
    row(&mut rows, "Cbci cold at VCB", cbci_h, x.cold.cbci_hot, 0.15, CJ_COLD_BC);
    row(&mut rows, "LB", LB, x.outer.lb, 0.25, IND);
    row(&mut rows, "LE", LE, x.outer.le, 0.9, IND);
    row(&mut rows, "LC", LC, x.outer.lc, 0.17, IND);
    row(&mut rows, "RBX", RBX, x.outer.rbx, 0.06, COLD_R);
    row(&mut rows, "RBI cold", RBI_COLD, x.cold.rbi0, 1.7, COLD_R);
    row(&mut rows, "RCI", RCI, x.outer.rci, 3.0, COLD_RCI);
    row(&mut rows, "RCX", RCX, x.outer.rcx, 0.4, COLD_PORT3);
    row(&mut rows, "RBP", RBP, x.outer.rbp, 1.0, COLD_PORT3);
    row(&mut rows, "RE", RE, x.outer.re, 0.035, RE_LINE);
    row(&mut rows, "n", IDEALITY, x.re_lines.ideality, 0.012, N_LINE);
    row(&mut rows, "RE + n Vt/IKF", RE + IDEALITY * vt() / IKF, x.re_lines.ic_line.intercept, 0.025, KNEE);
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
            let zs = y_to_z(&y2_bn_grounded(&y3_closed(syn, f))).unwrap();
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
    let doubled = run(&data(2.0 * RE)).outer.re;
    let base_re = base().1.outer.re;
    let moved = doubled - base_re;
    println!("\nRE extracted {base_re:.6} Ohm; with RE doubled in the data {doubled:.6} Ohm: moved {moved:.6} Ohm against {RE} Ohm");
    assert!((moved - RE).abs() <= 0.02 * RE, "RE moved by {moved} Ohm, want {RE} Ohm within 2%");
}

#[test]
fn closed_form_equals_the_nodal_model() {
    let els = [
        cold_elements(0.0, RE),
        cold_elements(1.2, RE),
        hot_elements(0, IC_LO, RE),
        hot_elements(N_HOT - 1, IC_HI, RE),
    ];
    let mut worst: f64 = 0.0;
    for el in &els {
        for f in [10e9, 95e9, 300e9, 1e12] {
            let (a, b) = (y3_closed(el, f), y3(el, f).unwrap());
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
    let d = data(RE);
    let (cbcx_h, _) = cbc_split(VCB);
    let o = Outer { lb: LB, le: LE, lc: LC, cbeo: CBEO, cbco: CBCO, rbx: RBX, re: RE, rcx: RCX, rbp: RBP, cbcx: cbcx_h, rci: RCI };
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
        worst = worst.max(rel(re_sum, RE + syn.rej));
        if k == 0 || k == N_HOT - 1 {
            let s = substrate::extract(&q, syn).unwrap();
            for (a, b) in [(s.ccs, syn.ccs), (s.rsub, syn.rsub), (s.csub, syn.csub)] {
                worst = worst.max(rel(a, b));
            }
        }
    }
    let c0 = without_pads(&d.cold[0], &cold_elements(0.0, RE));
    let refs: Vec<Point> = d.cold.iter().zip(cold_volts()).map(|(p, v)| without_pads(p, &cold_elements(v, RE))).collect();
    let refs: Vec<&Point> = refs.iter().collect();
    let mut c = cold::prepare(&refs, RATIO, VCB).unwrap();
    (c.cbeo, c.cbco, c.cbe0, c.cbcx0, c.cbci0) = (CBEO, CBCO, cbe_dep(0.0), cbc_split(0.0).0, cbc_split(0.0).1);
    (c.rbx, c.rbi0, c.rci, c.rcx, c.rbp) = (RBX, RBI_COLD, RCI, RCX, RBP);
    cold::inductances(&mut c, &c0, RE).unwrap();
    for (a, b) in [(c.lb, LB), (c.le, LE), (c.lc, LC)] {
        worst = worst.max(rel(a, b));
    }
    println!("\nstep relations on exact inputs: worst relative error {worst:.3e}");
    assert!(worst < 1e-11, "a step relation is off by {worst:e} on exact inputs");
}

/// Missing or garbled inputs fail with an error that names what is wrong.
#[test]
fn refused_inputs_name_the_cause() {
    let d = data(RE);
    let open = (&d.freqs[..], &d.open[..]);
    let pads = [CPBE, CPBC, CPCE];
    let msg = |r: Result<Extraction, _>| match r {
        Ok(_) => panic!("accepted"),
        Err(e) => radiohbt_extract::extract::ExtractError::to_string(&e),
    };
    let e = msg(extract_all(open, pads, &d.cold[1..], &d.hot, RATIO, VCB, TEMP_C));
    assert!(e.contains("zero-bias cold point is missing"), "{e}");
    let e = msg(extract_all(open, pads, &d.cold, &d.hot, RATIO, 0.52, TEMP_C));
    assert!(e.contains("no cold point at the hot VCB 0.52 V"), "{e}");
    let e = msg(extract_all(open, pads, &d.cold, &[], RATIO, VCB, TEMP_C));
    assert!(e.contains("no hot points"), "{e}");
    let mut hot = d.hot.clone();
    hot[0].gm = 0.0;
    let e = msg(extract_all(open, pads, &d.cold, &hot, RATIO, VCB, TEMP_C));
    assert!(e.contains(&format!("{}: gm 0 S is not above 0", d.hot[0].label)), "{e}");
    let e = msg(extract_all(open, pads, &d.cold, &d.hot, 0.0, VCB, TEMP_C));
    assert!(e.contains("area ratio Cbci/Cbcx 0 is not above 0"), "{e}");
}

/// Where the errors of the full run come from (figures for docs/method.md, section 8, printed, not
/// bounded): each approximation alone, every other input exact.
#[test]
fn error_sources() {
    let (d, x) = base();
    let pct = |a: f64, b: f64| 100.0 * (a - b) / b;
    let mut fig: Vec<(String, f64)> = Vec::new();
    let c = &x.cold;
    // 1. Total capacitances from the w^2 lines over the low-frequency window, per cold point.
    let v = cold_volts();
    let (mut we, mut wc) = (0.0f64, 0.0f64);
    for (k, &vk) in v.iter().enumerate() {
        we = we.max(pct(c.cbe_tot[k], CBEO + cbe_dep(vk)).abs());
        wc = wc.max(pct(c.cbc_tot[k], CBCO + cbc_dep(vk)).abs());
    }
    fig.push(("cold C_BE totals, worst abs error %".into(), we));
    fig.push(("cold C_BC totals, worst abs error %".into(), wc));
    // 2. The second pad method on the exact totals.
    let exact_be: Vec<f64> = v.iter().map(|&v| CBEO + cbe_dep(v)).collect();
    let exact_bc: Vec<f64> = v.iter().map(|&v| CBCO + cbc_dep(v)).collect();
    let (co, m, phi, _) = cold::second_pad_method("C_BE", &v, &exact_be).unwrap();
    fig.push(("second pad method on exact totals: Cbeo %".into(), pct(co, CBEO)));
    fig.push(("  m (B-E) %".into(), pct(m, M_E)));
    fig.push(("  phi (B-E) %".into(), pct(phi, PHI_E)));
    let (co, m, phi, _) = cold::second_pad_method("C_BC", &v, &exact_bc).unwrap();
    fig.push(("second pad method on exact totals: Cbco %".into(), pct(co, CBCO)));
    fig.push(("  m (B-C) %".into(), pct(m, M_C)));
    fig.push(("  phi (B-C) %".into(), pct(phi, PHI_C)));
    // 3. Cold saturated real parts against the low-frequency relations with the exact shares.
    let (cbcx0, cbci0) = cbc_split(0.0);
    let cbct = CBCO + cbc_dep(0.0);
    let (ke, kx, ki, ko) = (cbe_dep(0.0) / (cbe_dep(0.0) + CBEO), cbcx0 / cbct, cbci0 / cbct, CBCO / cbct);
    let r11 = (RBX + RBI_COLD + RE) * ke * ke;
    let r12 = RE * ke * ke + RBI_COLD * ke * (ke - ki) + RBX * ke * (ke - ki - kx);
    let r22 = RCX * (kx + ki).powi(2) + RCI * ki * ki + RBP * kx * kx + RBI_COLD * (ke - ki).powi(2)
        + RBX * (ke - ki - kx).powi(2)
        + RE * ke * ke;
    let r22m23 = RCX * (kx + ki) + RBP * kx;
    let r33m23 = RCX * ko + RBP * (ki + ko);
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
    cold::resistances(&mut ce, RE).unwrap();
    for (n, a, b) in [("RBX", ce.rbx, RBX), ("RBI cold", ce.rbi0, RBI_COLD), ("RCI", ce.rci, RCI), ("RCX", ce.rcx, RCX), ("RBP", ce.rbp, RBP)] {
        fig.push((format!("{n} with exact shares and RE %"), pct(a, b)));
    }
    // 5. Inductances: the exact cold RC model with one extracted value put back.
    let c0 = without_pads(&d.cold[0], &cold_elements(0.0, RE));
    let mut exact = c.clone();
    (exact.cbeo, exact.cbco, exact.cbe0, exact.cbcx0, exact.cbci0) = (CBEO, CBCO, cbe_dep(0.0), cbcx0, cbci0);
    (exact.rbx, exact.rbi0, exact.rci, exact.rcx, exact.rbp) = (RBX, RBI_COLD, RCI, RCX, RBP);
    for which in ["RBI cold", "Cbeo"] {
        let mut ci = exact.clone();
        match which {
            "Cbeo" => ci.cbeo = c.cbeo,
            _ => ci.rbi0 = c.rbi0,
        }
        cold::inductances(&mut ci, &c0, RE).unwrap();
        fig.push((format!("LE with the extracted {which} alone %"), pct(ci.le, LE)));
        fig.push((format!("LB with the extracted {which} alone %"), pct(ci.lb, LB)));
    }
    // 6. Hot elements at the top current on the exact outer network with one extracted value.
    let (cbcx_h, _) = cbc_split(VCB);
    let o = Outer { lb: LB, le: LE, lc: LC, cbeo: CBEO, cbco: CBCO, rbx: RBX, re: RE, rcx: RCX, rbp: RBP, cbcx: cbcx_h, rci: RCI };
    let k = N_HOT - 1;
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
