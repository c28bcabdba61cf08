//! The topology floor (design-review finding D16, plan sections 3 and 8.3a): the exact nodal
//! model (`network::y3`) fed element values taken from the instance's own operating point
//! (`show`, `showmod`) and the configured wiring, against ngspice's three-port of the same device
//! and wiring at the same bias from the project's bench deck: the best the section-3 network can
//! do. Worst |dZ|/|Z| per entry Z11 Z12 Z21 Z22 over the fit grid, on the two-port with `bn` on
//! the emitter (Y3 upper 2x2 inverted) and with `bn` open ((Y3^-1) upper 2x2), for the full
//! network and the three reduced networks of D16:
//!
//! - (a) paper: Cbeo = Cbco = 0, RCI merged into RCX, RBP ~ 0, substrate branch kept;
//! - (b) (a) plus Cbeo, Cbco;
//! - (c) (b) with RCX and RCI split;
//! - (d) full: (c) plus RBP.
//!
//! Element values from the operating point: RBX = rbx + wiring rb, RE = re + wiring re,
//! RCX = rcx + wiring rc, LB LE LC and the pads from the wiring; RBI = 1/gx; RCI = rci;
//! RBP = rbp; Cbeo = cbeo; Cbco = cbco; Cbcx = cbep; Cbci = cbc; Rbci = 1/gmu (open if
//! gmu <= 0); Rbcx open; re = 1/(gm + gpi); Cbe = cbe; alpha0 = gm/(gm + gpi); tauA = re*Cbe;
//! tauD = 0; Ccs = cbcp; Rsub = 300 + 100*Nx, Csub = 23e-15 - 1.5e-15*Nx (the kit's npn13G2
//! subcircuit, sg13g2_hbt_mod.lib).
//!
//! The bound: the full network within 5% on every entry at every fit current, bn on the emitter.
//! Table: `cargo test --test topology_floor -- --nocapture` (docs/method.md, section 9).
//! The bench's cache lives under target/ (CARGO_TARGET_TMPDIR/topology_floor) and is reused.

use anyhow::{Context, Result, anyhow, bail};
use radiohbt_extract::config::Config;
use radiohbt_extract::elements::Elements;
use radiohbt_extract::network;
use radiohbt_extract::runs::{self, RunCtx, Sweep};
use radiohbt_extract::twoport::{self, M2, M3};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The accuracy bound the extraction must live under (plan 8.1).
const BOUND: f64 = 0.05;
/// The currents of the printed table (A); the bound is asserted at every fit current.
const TABLE_IC: [f64; 3] = [8e-5, 5e-4, 2.5e-3];
/// A series resistance that stands for a short in the reduced networks (Ohm).
const SHORT: f64 = 1e-6;
const ENTRIES: [&str; 4] = ["Z11", "Z12", "Z21", "Z22"];

#[derive(Debug, Clone, Copy, PartialEq)]
enum Net {
    Paper,
    Terminal,
    Split,
    Full,
    /// The full network with the instance's series resistances at the junction temperature
    /// (a finding beside the table; the bound is on `Full`, the mapping stated above).
    FullTj,
}

const NETS: [Net; 5] = [Net::Paper, Net::Terminal, Net::Split, Net::Full, Net::FullTj];

impl Net {
    fn label(self) -> &'static str {
        match self {
            Net::Paper => "(a) paper",
            Net::Terminal => "(b) (a) + Cbeo, Cbco",
            Net::Split => "(c) (b) + RCX/RCI split",
            Net::Full => "(d) (c) + RBP (full)",
            Net::FullTj => "(d') (d), RE RBX RCX RCI at Tj",
        }
    }

    /// The network's elements from the full set and, for `FullTj`, the set at Tj.
    fn reduce(self, full: &Elements, at_tj: &Elements) -> Elements {
        let mut e = full.clone();
        if self == Net::FullTj {
            return at_tj.clone();
        }
        if matches!(self, Net::Paper | Net::Terminal | Net::Split) {
            e.rbp = SHORT;
        }
        if matches!(self, Net::Paper | Net::Terminal) {
            e.rcx = full.rcx + full.rci;
            e.rci = SHORT;
        }
        if self == Net::Paper {
            e.cbeo = 0.0;
            e.cbco = 0.0;
        }
        e
    }
}

/// The card's temperature exponents (sg13g2_hbt_mod.lib, npn13G2_NX_vbic: xre, xrb, xrc; ngspice's
/// VBIC takes xrb for RBX and RBI, xrc for RCX and RCI; the card gives no xrbp, so RBP stays) and
/// its tnom (deg C). `showmod` prints the values at tnom; the self-heated instance runs at
/// Tj = ambient + v(xq.t).
const XRE: f64 = -0.42;
const XRB: f64 = 0.90;
const XRC: f64 = 0.245;
const TNOM_C: f64 = 27.0;

/// The full set with RE, RBX, RCX and RCI (device parts; the wiring stays) at Tj.
fn at_tj(cfg: &Config, full: &Elements, show: &BTreeMap<String, f64>, tj_rise: f64, point: &str) -> Result<Elements> {
    let g = |k: &str| value(show, k, point);
    if !(tj_rise.is_finite() && tj_rise > -100.0) {
        bail!("{point}: junction temperature rise {tj_rise} K is not usable");
    }
    let rt = (273.15 + cfg.corner.temp + tj_rise) / (273.15 + TNOM_C);
    let w = &cfg.wiring;
    let mut e = full.clone();
    e.re = g("re")? * rt.powf(XRE) + w.re;
    e.rbx = g("rbx")? * rt.powf(XRB) + w.rb;
    e.rcx = g("rcx")? * rt.powf(XRC) + w.rc;
    e.rci = g("rci")? * rt.powf(XRC);
    Ok(e)
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Bn {
    Emitter,
    Open,
}

fn z2(y3: &M3, bn: Bn) -> Result<M2> {
    Ok(match bn {
        Bn::Emitter => twoport::y_to_z(&twoport::y2_bn_grounded(y3))?,
        Bn::Open => twoport::z2_bn_open(y3)?,
    })
}

/// A `show`/`showmod` value by name; a missing or non-finite one is an error naming the key
/// and the point.
fn value(show: &BTreeMap<String, f64>, key: &str, point: &str) -> Result<f64> {
    let v = *show.get(key).ok_or_else(|| anyhow!("{point}: no operating-point value `{key}`"))?;
    if !v.is_finite() {
        bail!("{point}: operating-point value `{key}` = {v} is not finite");
    }
    Ok(v)
}

/// The full section-3 network from one operating point and the configured wiring.
fn elements_from_op(cfg: &Config, show: &BTreeMap<String, f64>, point: &str) -> Result<Elements> {
    let g = |k: &str| value(show, k, point);
    let (gm, gpi, gx, gmu) = (g("gm")?, g("gpi")?, g("gx")?, g("gmu")?);
    if !(gx > 0.0) {
        bail!("{point}: gx = {gx} S is not above 0, so RBI = 1/gx is not defined");
    }
    if !(gm + gpi > 0.0) {
        bail!("{point}: gm + gpi = {} S is not above 0, so re = 1/(gm + gpi) is not defined", gm + gpi);
    }
    let w = &cfg.wiring;
    let nx = cfg.device.nx as f64;
    let rej = 1.0 / (gm + gpi);
    let cbe = g("cbe")?;
    Ok(Elements {
        cpbe: w.cpbe,
        cpbc: w.cpbc,
        cpce: w.cpce,
        lb: w.lb,
        le: w.le,
        lc: w.lc,
        cbeo: g("cbeo")?,
        cbco: g("cbco")?,
        rbx: g("rbx")? + w.rb,
        re: g("re")? + w.re,
        rcx: g("rcx")? + w.rc,
        rci: g("rci")?,
        rbi: 1.0 / gx,
        cbcx: g("cbep")?,
        rbcx: None,
        rbp: g("rbp")?,
        cbci: g("cbc")?,
        rbci: if gmu > 0.0 { Some(1.0 / gmu) } else { None },
        rej,
        cbe,
        alpha0: gm / (gm + gpi),
        tau_a: rej * cbe,
        tau_d: 0.0,
        ccs: g("cbcp")?,
        rsub: 300.0 + 100.0 * nx,
        csub: 23e-15 - 1.5e-15 * nx,
    })
}

/// Worst |dZ|/|Z| per entry (Z11 Z12 Z21 Z22) over paired sweeps, with the frequency index of
/// each worst; empty or unequal sweeps are refused.
fn worst(model: &[M2], reference: &[M2]) -> Result<[(f64, usize); 4]> {
    if model.is_empty() || model.len() != reference.len() {
        bail!("sweeps of {} and {} points cannot be compared", model.len(), reference.len());
    }
    let mut out = [(f64::NEG_INFINITY, 0usize); 4];
    for (m, (zm, zr)) in model.iter().zip(reference).enumerate() {
        for (k, (r, c)) in [(0, 0), (0, 1), (1, 0), (1, 1)].into_iter().enumerate() {
            let e = (zm[(r, c)] - zr[(r, c)]).norm() / zr[(r, c)].norm();
            if !e.is_finite() {
                bail!("{} at point {m}: relative error {e} is not finite", ENTRIES[k]);
            }
            if e > out[k].0 {
                out[k] = (e, m);
            }
        }
    }
    Ok(out)
}

/// One row of the table: a network at one current and one bn connection.
struct Row {
    net: Net,
    bn: Bn,
    ic: f64,
    err: [(f64, usize); 4],
}

fn compare(cfg: &Config, sw: &Sweep) -> Result<Vec<Row>> {
    let full = elements_from_op(cfg, &sw.op.show, &sw.op.label)?;
    let tj = at_tj(cfg, &full, &sw.op.show, sw.op.tj_rise, &sw.op.label)?;
    let mut rows = Vec::new();
    for bn in [Bn::Emitter, Bn::Open] {
        let zs: Vec<M2> = sw.y3.iter().map(|y| z2(y, bn)).collect::<Result<_>>()?;
        for net in NETS {
            let el = net.reduce(&full, &tj);
            let zn: Vec<M2> = sw
                .freqs
                .iter()
                .map(|&f| z2(&network::y3(&el, f)?, bn))
                .collect::<Result<_>>()
                .with_context(|| format!("{}: network {}", sw.op.label, net.label()))?;
            rows.push(Row { net, bn, ic: sw.op.ic, err: worst(&zn, &zs)? });
        }
    }
    Ok(rows)
}

fn print_elements(sw: &Sweep, el: &Elements) {
    let s = |k: &str| sw.op.show.get(k).copied().unwrap_or(f64::NAN);
    println!(
        "{}: Ic {:.4e} A, VBE {:.4} V, VCE {:.4} V, Tj rise {:.2} K, gm {:.4e} S, gpi {:.4e} S, gmu {:.3e} S, gx {:.4e} S, go {:.3e} S",
        sw.op.label, sw.op.ic, sw.op.vbe, sw.op.vce, sw.op.tj_rise, s("gm"), s("gpi"), s("gmu"), s("gx"), s("go")
    );
    let line: Vec<String> =
        el.named().into_iter().map(|(n, v, u)| format!("{n} {}", v.map_or("open".into(), |v| format!("{v:.5e} {u}")))).collect();
    println!("  {}", line.join(", "));
}

fn bench() -> Result<(Config, Vec<Sweep>)> {
    let cfg = Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/npn13g2_nx1_typ.toml"))?;
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("topology_floor");
    std::fs::create_dir_all(&root).with_context(|| format!("{}: cannot create", root.display()))?;
    let ctx = RunCtx { root, header: None, netlist: None };
    let (_run, sweeps) = runs::run_bench(&cfg, &ctx)?;
    let hot: Vec<Sweep> = sweeps.into_iter().filter(|s| s.op.ic_target.is_some()).collect();
    if hot.len() != cfg.bias.ic.len() {
        bail!("bench: {} hot points, the configuration has {} fit currents", hot.len(), cfg.bias.ic.len());
    }
    Ok((cfg, hot))
}

fn pct(x: f64) -> String {
    format!("{:.2}", 100.0 * x)
}

fn row_worst(r: &Row) -> f64 {
    r.err.iter().map(|e| e.0).fold(f64::NEG_INFINITY, f64::max)
}

#[test]
fn full_network_within_bound_at_every_fit_current() {
    let (cfg, hot) = bench().unwrap();
    let freqs = &hot[0].freqs;
    let ghz = |m: usize| freqs[m] / 1e9;
    println!(
        "topology floor: {}, VCB {} V, fit grid {:.4e} Hz to {:.4e} Hz, {} points",
        cfg.name, cfg.bias.vcb, freqs[0], freqs[freqs.len() - 1], freqs.len()
    );
    let mut rows = Vec::new();
    for sw in &hot {
        print_elements(sw, &elements_from_op(&cfg, &sw.op.show, &sw.op.label).unwrap());
        rows.extend(compare(&cfg, sw).unwrap());
    }
    for &it in &TABLE_IC {
        assert!(hot.iter().any(|s| s.op.ic_target == Some(it)), "table current {it:e} A is not a fit current");
    }
    println!("\nworst |dZ|/|Z| in % over the fit grid (frequency of the worst in GHz); * a table current");
    for bn in [Bn::Emitter, Bn::Open] {
        println!("\nbn {}", if bn == Bn::Emitter { "on the emitter" } else { "open" });
        println!("| network | Ic (A) | Z11 | Z12 | Z21 | Z22 | worst |");
        println!("|---|---|---|---|---|---|---|");
        for net in NETS {
            for r in rows.iter().filter(|r| r.bn == bn && r.net == net) {
                let cells: Vec<String> = r.err.iter().map(|&(e, m)| format!("{} ({:.0})", pct(e), ghz(m))).collect();
                let mark = if TABLE_IC.iter().any(|&i| (r.ic / i - 1.0).abs() < 1e-3) { "*" } else { "" };
                println!("| {} | {:.3e}{mark} | {} | {} |", net.label(), r.ic, cells.join(" | "), pct(row_worst(r)));
            }
        }
    }
    println!("\nworst over all {} fit currents, in %", hot.len());
    println!("| network | bn on the emitter | bn open |");
    println!("|---|---|---|");
    for net in NETS {
        let w = |bn: Bn| rows.iter().filter(|r| r.bn == bn && r.net == net).map(row_worst).fold(f64::NEG_INFINITY, f64::max);
        println!("| {} | {} | {} |", net.label(), pct(w(Bn::Emitter)), pct(w(Bn::Open)));
    }
    // Findings: a reduced network that beats the full one at a current.
    for bn in [Bn::Emitter, Bn::Open] {
        for sw in &hot {
            let at = |net: Net| rows.iter().find(|r| r.bn == bn && r.net == net && r.ic == sw.op.ic).map(row_worst).unwrap();
            for net in [Net::Paper, Net::Terminal, Net::Split] {
                if at(net) < at(Net::Full) {
                    println!(
                        "finding: bn {bn:?}, Ic {:.3e} A: network {} ({:.4}%) beats the full network ({:.4}%)",
                        sw.op.ic,
                        net.label(),
                        100.0 * at(net),
                        100.0 * at(Net::Full)
                    );
                }
            }
        }
    }
    let misses: Vec<String> = rows
        .iter()
        .filter(|r| r.bn == Bn::Emitter && r.net == Net::Full)
        .flat_map(|r| {
            r.err.iter().enumerate().filter(|(_, e)| !(e.0 <= BOUND)).map(move |(k, e)| {
                format!("Ic {:.3e} A {}: {}% at {:.1} GHz", r.ic, ENTRIES[k], pct(e.0), ghz(e.1))
            })
        })
        .collect();
    assert!(misses.is_empty(), "full network beyond {}% with bn on the emitter: {misses:?}", pct(BOUND));
}

// ---- the helpers' own cases ----

fn show_map() -> BTreeMap<String, f64> {
    let v = [
        ("cbe", 6e-15), ("cbc", 0.36e-15), ("cbep", 0.83e-15), ("cbcp", 1.1e-15), ("gm", 0.036),
        ("gpi", 1.2e-4), ("gmu", 2e-9), ("gx", 0.0125), ("go", 1e-5), ("re", 28.5), ("rbx", 25.9),
        ("rbi", 82.1), ("rcx", 52.0), ("rci", 51.6), ("rbp", 22.0), ("cje", 2.2e-15), ("cjc", 0.38e-15),
        ("cjep", 0.89e-15), ("cjcp", 1.5e-15), ("cbeo", 0.2e-15), ("cbco", 0.59e-15), ("tf", 0.21e-12),
    ];
    v.iter().map(|&(k, x)| (k.to_string(), x)).collect()
}

fn cfg() -> Config {
    Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/npn13g2_nx1_typ.toml")).unwrap()
}

#[test]
fn elements_follow_the_mapping() {
    let c = cfg();
    let e = elements_from_op(&c, &show_map(), "p").unwrap();
    assert_eq!(e.rbx, 25.9 + c.wiring.rb);
    assert_eq!(e.re, 28.5 + c.wiring.re);
    assert_eq!(e.rcx, 52.0 + c.wiring.rc);
    assert_eq!(e.rbi, 1.0 / 0.0125);
    assert_eq!(e.rbci, Some(1.0 / 2e-9));
    assert_eq!(e.rsub, 400.0);
    assert!((e.csub - 21.5e-15).abs() < 1e-30);
    assert!((e.alpha0 - 0.036 / 0.03612).abs() < 1e-15);
    assert!((e.tau_a - 6e-15 / 0.03612).abs() < 1e-27);
    let tj = at_tj(&c, &e, &show_map(), 40.0, "p").unwrap();
    let (a, full) = (Net::Paper.reduce(&e, &tj), Net::Full.reduce(&e, &tj));
    assert_eq!((a.rcx, a.rci, a.rbp, a.cbeo, a.cbco), (e.rcx + e.rci, SHORT, SHORT, 0.0, 0.0));
    assert_eq!(full, e);
    let c3 = Net::Split.reduce(&e, &tj);
    assert_eq!((c3.rcx, c3.rci, c3.rbp, c3.cbeo), (e.rcx, e.rci, SHORT, e.cbeo));
    assert_eq!(Net::FullTj.reduce(&e, &tj), tj);
    // at Tj = tnom + 40 K: RE falls, RBX and RCX rise, RBP and the wiring stay
    let rt: f64 = (300.15 + 40.0) / 300.15;
    assert!((tj.re - (28.5 * rt.powf(-0.42) + c.wiring.re)).abs() < 1e-12 && tj.re < e.re);
    assert!((tj.rbx - (25.9 * rt.powf(0.9) + c.wiring.rb)).abs() < 1e-12 && tj.rbx > e.rbx);
    assert!((tj.rcx - (52.0 * rt.powf(0.245) + c.wiring.rc)).abs() < 1e-12 && tj.rci > e.rci);
    assert_eq!((tj.rbp, tj.rbi, tj.cbe), (e.rbp, e.rbi, e.cbe));
    let at_tnom = at_tj(&c, &e, &show_map(), 0.0, "p").unwrap();
    assert!((at_tnom.re - e.re).abs() < 1e-12 && (at_tnom.rcx - e.rcx).abs() < 1e-12);
    let err = at_tj(&c, &e, &show_map(), f64::NAN, "fit Ic=2.5e-3 A").unwrap_err().to_string();
    assert!(err.contains("fit Ic=2.5e-3 A") && err.contains("temperature rise"), "{err}");
}

#[test]
fn rbci_open_at_zero_gmu_and_set_just_above() {
    let mut s = show_map();
    s.insert("gmu".into(), 0.0);
    assert_eq!(elements_from_op(&cfg(), &s, "p").unwrap().rbci, None);
    s.insert("gmu".into(), -1e-12);
    assert_eq!(elements_from_op(&cfg(), &s, "p").unwrap().rbci, None);
    s.insert("gmu".into(), 1e-300);
    assert_eq!(elements_from_op(&cfg(), &s, "p").unwrap().rbci, Some(1.0 / 1e-300));
}

#[test]
fn missing_or_garbled_value_is_named() {
    let mut s = show_map();
    s.remove("cbep");
    let e = elements_from_op(&cfg(), &s, "fit Ic=5e-4 A").unwrap_err().to_string();
    assert!(e.contains("fit Ic=5e-4 A") && e.contains("`cbep`"), "{e}");
    let mut s = show_map();
    s.insert("rbp".into(), f64::NAN);
    let e = elements_from_op(&cfg(), &s, "p").unwrap_err().to_string();
    assert!(e.contains("`rbp`") && e.contains("not finite"), "{e}");
    let mut s = show_map();
    s.insert("gx".into(), 0.0);
    let e = elements_from_op(&cfg(), &s, "p").unwrap_err().to_string();
    assert!(e.contains("gx"), "{e}");
}

#[test]
fn worst_picks_the_largest_in_either_order() {
    use num_complex::Complex64 as C;
    let r = M2::from_element(C::new(1.0, 0.0));
    let small = M2::from_element(C::new(1.01, 0.0));
    let big = M2::new(C::new(1.0, 0.06), C::new(1.02, 0.0), C::new(1.0, 0.0), C::new(0.95, 0.0));
    for (seq, at) in [(vec![small, big], 1), (vec![big, small], 0)] {
        let w = worst(&seq, &[r, r]).unwrap();
        assert!((w[0].0 - 0.06).abs() < 1e-12 && w[0].1 == at, "{w:?}");
        assert!((w[1].0 - 0.02).abs() < 1e-12 && w[1].1 == at, "{w:?}");
        assert!((w[2].0 - 0.01).abs() < 1e-12 && w[2].1 == 1 - at, "{w:?}");
        assert!((w[3].0 - 0.05).abs() < 1e-12 && w[3].1 == at, "{w:?}");
    }
    // just past the bound: 5.01% is a miss, 4.99% is not
    let near = |x: f64| worst(&[M2::from_element(C::new(1.0 + x, 0.0))], &[r]).unwrap()[0].0;
    assert!(near(0.0501) > BOUND && near(0.0499) <= BOUND);
    assert!(worst(&[r], &[r, r]).unwrap_err().to_string().contains("1 and 2 points"));
    assert!(worst(&[], &[]).is_err());
    assert!(worst(&[r], &[M2::zeros()]).unwrap_err().to_string().contains("Z11 at point 0"));
}
