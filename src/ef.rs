//! The emitter follower with an RC line (plan section 8.4, issue 8; design review D17): the
//! cell-level proof of the written network, rows `ef_delay` and `ef_bandwidth`.
//!
//! One deck a case (`decks/ef.sp.tpl`), a case being one fit current of [`BIASES`] and one line
//! of [`LINES`]. Its five circuits are alike in every other line: (a) the full VBIC netlist with
//! the placed wiring, (b) the frozen-thermal twin of (a) (npn13G2_5t, thermal node on 1 F), (c)
//! the written section at that bias in place of device and wiring, read by ngspice from the
//! written library (`.lib FILE SECTION`, never values in memory), (d) a unity VCVS from the base
//! node in place of device and wiring, and (h) circuit (a) driven by half the step.
//!
//! The operating point. The supplies, the base bias and the emitter current source are set from
//! the bench deck's operating point at the same fit current ([`sources`]): with the emitter at
//! 0 V, the device's pins at the bench's VBE and VCB and its emitter current the bench's, the
//! follower's DC solution is the bench's, so that the device sits at the fit current with the
//! configuration's VCB and bn (s on ground) at the bench's collector-substrate voltage (D17).
//! The deck prints the operating point of (a), (b) and (h); a case whose Ic is off its fit current
//! by more than [`runs::IC_REL_TOL`], whose VCB is off by more than [`runs::VCB_TOL`], whose emitter
//! sits further than [`runs::VCB_TOL`] from 0 V, whose pin currents do not sum to zero, or whose
//! twin or half-step copy is not at (a)'s bias and temperature, is refused ([`check_op`]).
//!
//! The figures of a case. The 50 % delay of a step of [`STEP_V`] with a rise of [`RISE_S`]
//! (`measure::delay_50`, input node `in` to the line's far end), the settled values read at
//! [`T_SETTLE_S`]; the -3 dB frequency of V(out)/V(in) from `.ac` (`measure::bandwidth_3db`)
//! against the gain at [`F_REF_HZ`]. Refused, naming the case: the step halved moving the full
//! circuit's delay by more than [`HALVING_BOUND`] of itself; the thermal share
//! |H(a) - H(b)|/|H(b)| at [`F_REF_HZ`] above [`THERMAL_SHARE_MAX_PCT`]; the full circuit's -3 dB
//! frequency outside the configuration's proven band (the fit grid, `frequency.start` to its
//! last point: 10 GHz to 281.8 GHz for the shipped configuration); the device's share of the
//! delay, 1 - d(d)/d(a), below [`SHARE_MIN`].
//!
//! The rows take the worst over the cases: `delay_margin_ps` is the least of
//! `measure::delay_margin_ps` (bound - |d(c) - d(a)|, bound max(5 % of d(a), 2 ps)), and
//! `bw_err_pct` the greatest of `measure::bw_err_pct` (100 |f(c) - f(a)| / f(a)).

use crate::config::Config;
use crate::deck::{self, num};
use crate::measure::{self, Delay};
use crate::ngspice::{self, Expected};
use crate::runs::{self, DeckKind, RunCtx};
use anyhow::{Context, Result, anyhow, bail};
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The template.
pub const TEMPLATE: &str = "ef.sp.tpl";

/// The source resistance that drives the base (Ohm): a 50 Ohm driver.
pub const RS_OHM: f64 = 50.0;

/// Sections of the RC ladder (written out in the template's `ef_line`).
pub const SECTIONS: usize = 10;

/// One RC line: total series resistance, total capacitance to ground (spread evenly over the
/// [`SECTIONS`] sections, each R/N in series then C/N to ground), and the load at its far end.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Line {
    pub name: &'static str,
    pub r_total: f64,
    pub c_total: f64,
    pub c_load: f64,
}

/// The two lines. Sized by runs of this deck on the shipped configuration (the figures are in
/// the report's EF table): the long line sets most of the delay at the high
/// current and still leaves the device more than [`SHARE_MIN`] of it there; at the low current
/// its -3 dB frequency stays inside the proven band. The short line, at the high current, is
/// the case whose bandwidth follows RE most closely: RE x 1.5 in the written file moves it by
/// some 16 %, past the row's 5 %.
pub const LINES: [Line; 2] = [
    Line { name: "short", r_total: 100.0, c_total: 5e-15, c_load: 5e-15 },
    Line { name: "long", r_total: 300.0, c_total: 10e-15, c_load: 5e-15 },
];

/// The two fit currents (A): a low one, where the device's output resistance (1/gm near
/// 325 Ohm) dominates, and a high one, where RE (29.3 Ohm) is some half of it. Each must be a fit
/// current of the configuration, with a written section.
pub const BIASES: [f64; 2] = [8e-5, 1.2e-3];

/// The input step (V) and its linear rise (s), starting at T_STEP_S.
pub const STEP_V: f64 = 1e-3;
pub const RISE_S: f64 = 2e-12;
pub const T_STEP_S: f64 = 10e-12;

/// The time at which the settled values are read (s), and the end of the transient there: the
/// measurement reads nothing after it, and ngspice ends its transient on tstop itself (a
/// breakpoint), written as 2.000000000000000e-10. The slowest
/// electrical tail of the cases (the long line at the low current) has a time constant near
/// 13 ps, so that at 200 ps it has fallen below 1e-6 of the step; the device's thermal time
/// constant as ngspice takes it is rth cth = 11352 K/W x 1 pF = 11.4 ns (docs/method.md 7.1):
/// 200 ps is 1.8 % of it, and the free device's settled output differs from the frozen twin's by
/// 1.6e-4 of the step there at 1.2 mA (1.4e-5 at 80 uA).
pub const T_SETTLE_S: f64 = 200e-12;
pub const TSTOP_S: f64 = T_SETTLE_S;

/// The transient's time step: ngspice's trapezoidal rule with its step set by the local
/// truncation error test (LTE), and TMAX_S (s) only a cap, met on the settled tail. ngspice
/// (CKTterr) holds each charge's LTE estimate to trtol x max(abstol + reltol |i|,
/// reltol max(|q|, chgtol) / h). With its defaults, trtol 7 and chgtol 1e-14 C, the charge floor
/// reltol chgtol / h is 1e-7 A at h = 0.1 ps, 1 % of a line section's charging current
/// (1 mV on 100 Ohm), so the test hardly bound: the deck held the step to tmax 0.05 ps everywhere
/// instead (5014 rows a case). CHGTOL lies below every charge that the step moves (0.5 fF x
/// 0.5 mV = 2.5e-19 C), so that abstol + reltol |i| and the device charges' own reltol |q| set
/// the tolerance, and TRTOL holds the estimate to that tolerance, not to 7 times it. The step
/// is then fine where the waveforms bend (down to 2e-5 ps at the ramp's corners, 0.009 ps to
/// 0.047 ps at the outputs' 50 % crossings) and long on the tail: 417 to 776 rows a case.
///
/// The bound on the change. The old setting's error, estimated for one pole of time constant
/// tau at step h: the trapezoidal rule shortens tau by h^2/(12 tau^2) of itself, moving the 50 %
/// delay tau ln 2 by ln 2 h^2 / (12 tau), and the linear interpolation of the 50 % crossing
/// between rows errs by up to h^2 |v''| / (8 |v'|) = h^2 / (8 tau); with h = 0.05 ps and tau =
/// 1.02 ps (the least delay of the cases, 0.707 ps of the ideal follower on the short line, over
/// ln 2) that is (ln 2/12 + 1/8) h^2 / tau = 4.5e-4 ps. A setting no less accurate than the old
/// one moves no delay by more than twice that, 9.0e-4 ps, nor the row ef_delay's margin
/// (bound - |d(c) - d(a)|, the bound 2 ps in every case) by more than 1.8e-3 ps. Measured, all
/// five circuits of the four cases (`radiohbt-extract ef`, and runs of these decks at tmax
/// 0.01 ps, whose estimate is 25 times smaller, as the reference): the old setting lay within
/// 2.5e-4 ps of the reference, this one within 5.1e-5 ps; from the old setting to this one the
/// delays moved by at most 2.4e-4 ps (ic80u_short, circuit h), the margins by at most 2.7e-5 ps
/// (delay_margin_ps 1.984627 to 1.984603 ps), and no bandwidth (the transient reads none). Holding
/// the estimate to 0.3 of the tolerance (trtol 0.3) moved no delay by more than 1.5e-5 ps.
pub const TMAX_S: f64 = 5e-12;
pub const TRTOL: f64 = 1.0;
pub const CHGTOL: f64 = 1e-20;

/// ngspice's tolerances in the deck. The step is 1 mV (0.5 mV halved) on DC levels up to some
/// 1.4 V: reltol 1e-6 takes each node to within 1.4 uV, 0.14 % of the step (ngspice's default,
/// 1e-3, would be 1.4 times the step); vntol 1e-9 V; abstol stays at ngspice's 1e-12 A, 1e-5 of
/// the least pin current (the base at the low current, 94 nA) and some 1e-7 of the line's charging
/// current. Runs of the four cases with reltol 1e-7 and vntol 1e-10 V moved no delay by more than
/// 1.5e-4 ps (2.2e-4 ps with the step held at 0.05 ps). With abstol 1e-14 A the case ic1m2_long
/// stopped, ngspice's time step too small (4e-16 s with the step held at 0.02 ps, 6e-24 s with the
/// truncation-error test of TRTOL and CHGTOL).
pub const RELTOL: f64 = 1e-6;
pub const VNTOL: f64 = 1e-9;
pub const ABSTOL: f64 = 1e-12;

/// The negative supply that feeds the emitter's current source (V); the source is ideal, so its
/// value enters nothing but the source's own voltage.
pub const VEE_V: f64 = -1.5;

/// The capacitance on the twin's thermal node (F), as the thermal twin deck takes it.
pub const C_FREEZE_F: f64 = runs::TWIN_FREEZE_F;

/// The `.ac` sweep: per decade, from, to (Hz). It starts at the gain reference F_REF_HZ: the
/// measurement reads nothing below it (`measure::bandwidth_3db` takes |H| at f_ref and searches
/// above it; the thermal share is read at f_ref), and f_ref is then the sweep's first point
/// exactly. Starting at 1e8 Hz ran 100 more points of 401 and moved no figure in its 10 printed
/// digits: the points from 1e9 Hz up agree with the longer sweep's, frequencies and voltages,
/// within 3e-13 relative (ngspice multiplies the frequency up point by point). The density: with |H| in dB interpolated linearly in ln f between
/// points du = ln 10 / N apart, a single pole's -3 dB frequency errs by up to du^2/8 of itself
/// (|d2 dB/du2| / |d dB/du| = 1 at the pole): 6.6e-5 at N = 100, 2.7e-4 at 50. Against a sweep at
/// 400 a decade, N = 100 moved bw_err_pct by at most 0.0077 (ic1m2_short, 0.3979 against 0.3901)
/// and N = 50 by 0.019, so the density stays at 100 a decade.
pub const AC_PER_DECADE: u32 = 100;
pub const AC_START_HZ: f64 = F_REF_HZ;
pub const AC_STOP_HZ: f64 = 1e12;

/// The gain reference of the bandwidth (Hz). Not a low frequency: ngspice 45's AC takes the
/// electrothermal loop with the wrong sign (docs/method.md 7.2), so that below the thermal pole
/// (14 MHz) the free device's AC gain carries a thermal term of the wrong sign (1.0105 against
/// 0.9894 at 1.2 mA in the plan's probe), and a reference at 1 MHz moved the -3 dB point by
/// about 2 %. At 1 GHz, 70 times above the pole, the thermal share of the follower's gain is
/// measured in each case and must be below THERMAL_SHARE_MAX_PCT; and 1 GHz lies a decade below
/// the least -3 dB frequency allowed (10 GHz), where a single pole's gain is within 0.5 % of its
/// flat band, the same in both circuits compared.
pub const F_REF_HZ: f64 = 1e9;

/// The follower's thermal share |H(a) - H(b)|/|H(b)| at F_REF_HZ, at most (percent).
pub const THERMAL_SHARE_MAX_PCT: f64 = 0.5;

/// The device's share of the delay, 1 - d(ideal)/d(full), at least this (D17).
pub const SHARE_MIN: f64 = 0.30;

/// The step-halving bound on |d_half - d_full| / |d_full|. A delay that moves linearly with the
/// step's amplitude A, d(A) = d0 + k A, moves by k A/2 when the step is halved, and the full
/// step's delay lies k A, twice the halving figure, from the small-signal delay d0 that the
/// network models. With 1 % here the full circuit's large-signal part is at most 2 % of its
/// delay, under half the row's 5 % (and a tenth of the 2 ps floor at every delay under 10 ps).
pub const HALVING_BOUND: f64 = 0.01;

/// The records of one circuit's operating point, as the deck prints them (prefix a, b or h).
pub const OP_RECORDS: [&str; 9] = ["ib", "ic", "is", "ie", "vbe", "vce", "vcb", "ve", "tj"];

/// The output files of one case's deck.
pub const OP_FILE: &str = "op_ef.txt";
pub const TRAN_FILE: &str = "ef_tran.dat";
pub const AC_FILE: &str = "ef_ac.dat";

/// The bench deck's operating point at one fit current, as its records hold it.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct BenchOp {
    /// Currents into the collector and base pins, and out of the emitter pin (A).
    pub ic: f64,
    pub ib: f64,
    pub ie_out: f64,
    /// At the device's pins (V).
    pub vbe: f64,
    pub vcb: f64,
}

/// The follower's supplies and bias, from a bench operating point.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Sources {
    /// The base source's DC level (V), before the source resistance.
    pub vb_src: f64,
    /// The collector supply (V).
    pub vcc: f64,
    /// The emitter current source, out of the emitter (A).
    pub ie: f64,
}

/// The sources that put the follower at `op` with its emitter at 0 V: the emitter wiring RE
/// carries the emitter current (the device's emitter pin at ie RE), the device's base pin lies
/// VBE above that, the base wiring and the source resistance carry the base current, and the
/// collector supply lies VCB above the device's base pin plus the collector wiring's drop.
pub fn sources(cfg: &Config, op: &BenchOp) -> Sources {
    let w = &cfg.wiring;
    let ved = op.ie_out * w.re;
    let vbd = ved + op.vbe;
    Sources { vb_src: vbd + op.ib * (w.rb + RS_OHM), vcc: vbd + op.vcb + op.ic * w.rc, ie: op.ie_out }
}

/// The bench's operating point at the fit current `ic` from its record file: `r_ic`, `r_ib`,
/// `r_ie` (LE's branch current, into the emitter wiring), `r_vbe`, `r_vcb`.
pub fn bench_op(records: &BTreeMap<String, f64>, file: &str) -> Result<BenchOp> {
    let g = |k: &str| records.get(k).copied().ok_or_else(|| anyhow!("{file}: no record `{k}`"));
    Ok(BenchOp { ic: g("r_ic")?, ib: g("r_ib")?, ie_out: -g("r_ie")?, vbe: g("r_vbe")?, vcb: g("r_vcb")? })
}

/// One case's deck: the variables of `decks/ef.sp.tpl`.
pub fn deck_vars(
    cfg: &Config,
    ctx: &RunCtx,
    line: &Line,
    src: &Sources,
    lib: &Path,
    section: &str,
) -> Result<BTreeMap<String, String>> {
    // The models, the pads, the wiring and the device as every deck of the configuration
    // takes them (the bench deck's variables, the ones this template uses).
    let bench = runs::deck_vars(DeckKind::Bench, cfg, ctx)?;
    let mut v = BTreeMap::new();
    for k in [
        "kit_on", "signoff_on", "header", "netlist", "hbt", "temp", "cpbe", "cpbc", "cpce", "wire_lb", "wire_rb", "wire_lc",
        "wire_rc", "wire_le", "wire_re", "nx", "le", "we",
    ] {
        let x = bench.get(k).ok_or_else(|| anyhow!("the bench deck's variables lack `{k}`"))?;
        v.insert(k.to_string(), x.clone());
    }
    let lib = std::path::absolute(lib).with_context(|| format!("{}", lib.display()))?;
    let lib_s = lib.to_str().ok_or_else(|| anyhow!("library path {} is not UTF-8", lib.display()))?;
    if lib_s.contains('"') || lib_s.contains('\n') || lib_s.contains(' ') {
        bail!("library path {lib_s:?} holds a quote, a blank or a line break");
    }
    if section.is_empty() || !section.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("section name `{section}`: letters, digits and _ only");
    }
    let mut set = |k: &str, x: String| {
        v.insert(k.to_string(), x);
    };
    set("lib", lib_s.to_string());
    set("section", section.to_string());
    set("c_freeze", num(C_FREEZE_F));
    set("rs", num(RS_OHM));
    set("r_sec", num(line.r_total / SECTIONS as f64));
    set("c_sec", num(line.c_total / SECTIONS as f64));
    set("cl", num(line.c_load));
    set("vcc", num(src.vcc));
    set("vee", num(VEE_V));
    set("ie", num(src.ie));
    set("vb_src", num(src.vb_src));
    set("vb_top", num(src.vb_src + STEP_V));
    set("vb_top_half", num(src.vb_src + STEP_V / 2.0));
    set("step", num(STEP_V));
    set("step_half", num(STEP_V / 2.0));
    set("t_step", num(T_STEP_S));
    set("t_rise", num(RISE_S));
    set("t_top", num(T_STEP_S + RISE_S));
    set("reltol", num(RELTOL));
    set("vntol", num(VNTOL));
    set("abstol", num(ABSTOL));
    set("trtol", num(TRTOL));
    set("chgtol", num(CHGTOL));
    set("tmax", num(TMAX_S));
    set("tstop", num(TSTOP_S));
    set("per_decade", AC_PER_DECADE.to_string());
    set("fstart", num(AC_START_HZ));
    set("fstop", num(AC_STOP_HZ * (1.0 + runs::STOP_NUDGE)));
    Ok(v)
}

/// One case's deck text.
pub fn render(cfg: &Config, ctx: &RunCtx, line: &Line, src: &Sources, lib: &Path, section: &str) -> Result<String> {
    Ok(deck::render(TEMPLATE, &deck_vars(cfg, ctx, line, src, lib, section)?)?)
}

/// One circuit's operating point, as the deck printed it.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Op {
    /// Currents into the cell's base, collector and substrate pins and into its emitter pin (A).
    pub ib: f64,
    pub ic: f64,
    pub is: f64,
    pub ie: f64,
    /// At the device's pins (V).
    pub vbe: f64,
    pub vce: f64,
    pub vcb: f64,
    /// The emitter's DC level (V) and the junction temperature rise (K).
    pub ve: f64,
    pub tj: f64,
}

/// Reads the operating points of circuits a, b and h from the deck's record file: each record
/// present and finite, and no other.
pub fn read_ops(path: &Path) -> Result<[Op; 3]> {
    let r = runs::read_records(path)?;
    if r.len() != 3 * OP_RECORDS.len() {
        bail!("{}: {} records, {} expected", path.display(), r.len(), 3 * OP_RECORDS.len());
    }
    let mut out = [Op { ib: 0.0, ic: 0.0, is: 0.0, ie: 0.0, vbe: 0.0, vce: 0.0, vcb: 0.0, ve: 0.0, tj: 0.0 }; 3];
    for (k, p) in ["a", "b", "h"].iter().enumerate() {
        let g = |n: &str| {
            let key = format!("{p}_{n}");
            r.get(&key).copied().ok_or_else(|| anyhow!("{}: no record `{key}`", path.display()))
        };
        out[k] = Op {
            ib: g("ib")?,
            ic: g("ic")?,
            is: g("is")?,
            ie: g("ie")?,
            vbe: g("vbe")?,
            vce: g("vce")?,
            vcb: g("vcb")?,
            ve: g("ve")?,
            tj: g("tj")?,
        };
    }
    Ok(out)
}

/// The full circuit's operating point against its fit current `ic_target` and the configured
/// VCB: Ic within IC_REL_TOL, VCB within VCB_TOL, the emitter within VCB_TOL of 0 V, the pin
/// currents summing to zero (`runs::check_kcl`).
pub fn check_op(which: &str, op: &Op, ic_target: f64, vcb: f64) -> Result<()> {
    let terminals = [("Ib", op.ib), ("Ic", op.ic), ("Is", op.is), ("Ie", op.ie)];
    runs::check_kcl(&terminals).map_err(|m| anyhow!("{which}: {m}"))?;
    if !((op.ic / ic_target - 1.0).abs() <= runs::IC_REL_TOL) {
        bail!("{which}: Ic {:e} A is not within {:e} of the fit current {ic_target:e} A", op.ic, runs::IC_REL_TOL);
    }
    if !((op.vcb - vcb).abs() <= runs::VCB_TOL) {
        bail!("{which}: VCB {} V at the device pins, not {vcb} V within {} V", op.vcb, runs::VCB_TOL);
    }
    if !(op.ve.abs() <= runs::VCB_TOL) {
        bail!("{which}: the emitter sits at {:e} V DC, not 0 V within {} V", op.ve, runs::VCB_TOL);
    }
    Ok(())
}

/// A copy of the full circuit (the twin, the half-step circuit) at the full circuit's bias and
/// temperature: Ic within 1e-6 relative, the junction temperature rise within 1e-6 K per K.
pub fn check_same_op(which: &str, op: &Op, full: &Op) -> Result<()> {
    if !((op.ic / full.ic - 1.0).abs() <= 1e-6 && (op.tj - full.tj).abs() <= 1e-6 * full.tj.abs().max(1.0)) {
        bail!(
            "{which} is not at the full circuit's bias: Ic {:e} A against {:e} A, Tj rise {} K against {} K",
            op.ic,
            full.ic,
            op.tj,
            full.tj
        );
    }
    Ok(())
}

/// The proven band: the fit grid's first and last frequency (Hz).
pub fn proven_band(cfg: &Config) -> Result<(f64, f64)> {
    let g = cfg.fit_freqs();
    match (g.first(), g.last()) {
        (Some(a), Some(b)) => Ok((*a, *b)),
        _ => bail!("configuration {}: empty fit grid", cfg.name),
    }
}

/// The follower's -3 dB frequency inside the proven band [lo, hi], else refused.
pub fn check_band(which: &str, f3db: f64, band: (f64, f64)) -> Result<()> {
    if !(f3db >= band.0 && f3db <= band.1) {
        bail!(
            "{which}: the follower's -3 dB frequency {f3db:e} Hz lies outside the proven band {:e} Hz to {:e} Hz",
            band.0,
            band.1
        );
    }
    Ok(())
}

/// The device's share of the delay, 1 - d_ideal/d_full, at least SHARE_MIN, else refused.
pub fn device_share(which: &str, d_full: f64, d_ideal: f64) -> Result<f64> {
    if !(d_full.is_finite() && d_ideal.is_finite() && d_full > 0.0) {
        bail!("{which}: delays {d_full:e} s (full) and {d_ideal:e} s (ideal): no share");
    }
    let s = 1.0 - d_ideal / d_full;
    if !(s >= SHARE_MIN) {
        bail!(
            "{which}: the device carries {:.3} % of the delay ({d_full:e} s, the ideal follower {d_ideal:e} s), below {} %",
            100.0 * s,
            100.0 * SHARE_MIN
        );
    }
    Ok(s)
}

/// The follower's thermal share |H(a) - H(b)| / |H(b)| at F_REF_HZ, in percent, at most
/// THERMAL_SHARE_MAX_PCT; `f` must hold F_REF_HZ within 1e-9 relative.
pub fn thermal_share(which: &str, f: &[f64], ha: &[num_complex::Complex64], hb: &[num_complex::Complex64]) -> Result<f64> {
    let k = f
        .iter()
        .position(|x| (x / F_REF_HZ - 1.0).abs() <= 1e-9)
        .ok_or_else(|| anyhow!("{which}: the AC sweep holds no point at the gain reference {F_REF_HZ:e} Hz"))?;
    let (a, b) = (ha.get(k), hb.get(k));
    let (a, b) = match (a, b) {
        (Some(a), Some(b)) => (*a, *b),
        _ => bail!("{which}: the AC records are shorter than the sweep"),
    };
    let s = 100.0 * (a - b).norm() / b.norm();
    if !(s <= THERMAL_SHARE_MAX_PCT) {
        bail!("{which}: the thermal share of the follower's gain at {F_REF_HZ:e} Hz is {s:.4} %, above {THERMAL_SHARE_MAX_PCT} %");
    }
    Ok(s)
}

/// One case's figures.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Case {
    /// `<section>_<line>`, for instance `ic1m2_short`.
    pub name: String,
    pub section: String,
    pub ic_target: f64,
    pub line: Line,
    pub sources: Sources,
    /// Operating points of the full circuit and the twin.
    pub op_full: Op,
    pub op_twin: Op,
    /// 50 % delays (s): full, twin, network, ideal, and the full circuit at half the step.
    pub delay_full: f64,
    pub delay_twin: f64,
    pub delay_net: f64,
    pub delay_ideal: f64,
    pub delay_half: f64,
    /// The full circuit's settled output step against its input step.
    pub gain_full: f64,
    pub gain_net: f64,
    /// -3 dB frequencies (Hz).
    pub f3db_full: f64,
    pub f3db_twin: f64,
    pub f3db_net: f64,
    pub f3db_ideal: f64,
    /// |H(a) - H(b)| / |H(b)| at F_REF_HZ, percent.
    pub thermal_share_pct: f64,
    /// 1 - d_ideal/d_full.
    pub device_share: f64,
    /// |d_half - d_full| / |d_full|.
    pub halving: f64,
    /// The row figures: bound, |d_net - d_full| and their difference (ps); bandwidth error (%).
    pub delay_bound_ps: f64,
    pub delay_err_ps: f64,
    pub delay_margin_ps: f64,
    pub bw_err_pct: f64,
}

/// All cases and the rows' worst.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Ef {
    pub lib: PathBuf,
    pub band: (f64, f64),
    pub cases: Vec<Case>,
    /// The least delay margin (ps) and the greatest bandwidth error (%), with their cases.
    pub delay_margin_ps: f64,
    pub delay_worst_case: String,
    pub bw_err_pct: f64,
    pub bw_worst_case: String,
    /// Each case's ngspice run, in the order of `cases`.
    #[serde(skip)]
    pub runs: Vec<CaseRun>,
}

/// One case's ngspice run: its kind (`ef <case>`), the folder holding its outputs (the run
/// folder, or the cache entry), whether it came from the cache, ngspice's seconds (0 on a cache
/// hit) and the log's kept warnings.
#[derive(Debug, Clone, PartialEq)]
pub struct CaseRun {
    pub kind: String,
    pub dir: PathBuf,
    pub cached: bool,
    pub ngspice_seconds: f64,
    pub log: ngspice::LogScan,
}

/// The rows' worst over the cases: the least delay margin and the greatest bandwidth error
/// (`measure::least`, `measure::greatest`: the first on a tie; an empty set or a value that is
/// not finite fails).
pub fn worst(cases: &[Case]) -> Result<(usize, f64, usize, f64)> {
    let (kd, d) = measure::least(&cases.iter().map(|c| c.delay_margin_ps).collect::<Vec<_>>())?;
    let (kb, b) = measure::greatest(&cases.iter().map(|c| c.bw_err_pct).collect::<Vec<_>>())?;
    Ok((kd, d, kb, b))
}

/// Runs one case whose deck text is `text`; `ic_target` its fit current, `vcb` the configured
/// VCB, `band` the proven band. Returns the case and its run (cached or not, ngspice's seconds,
/// the log's kept warnings).
#[allow(clippy::too_many_arguments)]
fn run_case(
    ctx: &RunCtx,
    name: &str,
    section: &str,
    ic_target: f64,
    vcb: f64,
    band: (f64, f64),
    line: &Line,
    src: Sources,
    text: &str,
) -> Result<(Case, ngspice::RunOutcome)> {
    let expected = [Expected::record(OP_FILE), Expected::record(TRAN_FILE), Expected::data(AC_FILE, ac_rows())];
    let run = ngspice::run_deck(&ctx.root, ctx.header.as_deref(), "ef", text, &expected)
        .with_context(|| format!("ef case {name}"))?;
    let case = evaluate(&run.dir, name, section, ic_target, vcb, band, line, src)?;
    Ok((case, run))
}

/// The vectors that the delays read from the transient record (each looked up by name): the
/// two inputs, then the outputs of circuits a, b, c, d and h.
pub const TRAN_VECTORS: [&str; 7] = ["v(in)", "v(inh)", "v(o_a)", "v(o_b)", "v(o_c)", "v(o_d)", "v(o_h)"];

/// Reads the transient record `path` once (`wrdata::read`, real columns, every name of `names`
/// in its header) and returns the time followed by each vector of `names`, in that order, with
/// `measure::read_tran`'s checks: a scale named `time`, at least 2 rows, no imaginary part.
pub fn read_tran_vectors(path: &Path, names: &[&str]) -> measure::Result<Vec<Vec<f64>>> {
    let tab = crate::wrdata::read(path, names, false)?;
    if !tab.scale_name.eq_ignore_ascii_case("time") {
        return Err(measure::MeasureError::Scale { file: tab.file, kind: "transient", found: tab.scale_name, want: "time" });
    }
    if tab.scale.len() < 2 {
        return Err(measure::MeasureError::TooFew { what: "read_tran", n: tab.scale.len() });
    }
    let mut out = Vec::with_capacity(names.len() + 1);
    out.push(tab.scale.clone());
    for name in names {
        // Present: the parser checked the header against `names`.
        let v = tab.get(name).expect("checked by wrdata::read");
        if v.iter().any(|z| z.im != 0.0) {
            return Err(measure::MeasureError::NotReal { file: tab.file.clone(), vector: name.to_string() });
        }
        out.push(v.iter().map(|z| z.re).collect());
    }
    Ok(out)
}

/// Reads the AC record `path` once (`wrdata::read`, complex columns) and returns H = num/den
/// for each `num` of `nums`, with `measure::read_ac_ratio`'s checks: a scale named
/// `frequency`, at least 2 rows, `den` nowhere zero.
pub fn read_ac_ratios<const N: usize>(path: &Path, nums: [&str; N], den: &str) -> measure::Result<[measure::Ac; N]> {
    let mut names: Vec<&str> = nums.to_vec();
    names.push(den);
    let tab = crate::wrdata::read(path, &names, true)?;
    if !tab.scale_name.eq_ignore_ascii_case("frequency") {
        return Err(measure::MeasureError::Scale { file: tab.file, kind: "AC", found: tab.scale_name, want: "frequency" });
    }
    if tab.scale.len() < 2 {
        return Err(measure::MeasureError::TooFew { what: "read_ac_ratio", n: tab.scale.len() });
    }
    let d = tab.get(den).expect("checked by wrdata::read");
    if let Some(k) = d.iter().position(|x| x.norm() == 0.0) {
        return Err(measure::MeasureError::ZeroDenominator { file: tab.file.clone(), num: nums.join(", "), den: den.into(), f: tab.scale[k] });
    }
    Ok(nums.map(|num| {
        let n = tab.get(num).expect("checked by wrdata::read");
        measure::Ac { file: tab.file.clone(), f: tab.scale.clone(), h: n.iter().zip(d).map(|(a, b)| a / b).collect() }
    }))
}

/// The rows of the `.ac` sweep: AC_PER_DECADE a decade from AC_START_HZ to AC_STOP_HZ, and the
/// first point.
pub fn ac_rows() -> usize {
    (AC_PER_DECADE as f64 * (AC_STOP_HZ / AC_START_HZ).log10()).round() as usize + 1
}

/// A case's figures from its run folder `dir` (the deck's three files), with every check.
#[allow(clippy::too_many_arguments)]
pub fn evaluate(
    dir: &Path,
    name: &str,
    section: &str,
    ic_target: f64,
    vcb: f64,
    band: (f64, f64),
    line: &Line,
    src: Sources,
) -> Result<Case> {
    let ctxt = || format!("ef case {name}");
    let [op_full, op_twin, op_half] = read_ops(&dir.join(OP_FILE)).with_context(ctxt)?;
    check_op(&format!("ef case {name}, full circuit"), &op_full, ic_target, vcb)?;
    check_same_op(&format!("ef case {name}, twin"), &op_twin, &op_full)?;
    check_same_op(&format!("ef case {name}, half-step circuit"), &op_half, &op_full)?;
    // Each record is parsed once and its vectors taken from the one table.
    let tran = read_tran_vectors(&dir.join(TRAN_FILE), &TRAN_VECTORS).with_context(ctxt)?;
    let delay = |vin: usize, vout: usize| -> Result<Delay> {
        let t = &tran[0];
        measure::delay_50(t, &tran[vin], &tran[vout], T_SETTLE_S).with_context(|| format!("ef case {name}: {}", TRAN_VECTORS[vout - 1]))
    };
    // Columns of `tran` (after the time): v(in) 1, v(inh) 2, v(o_a) .. v(o_d) 3 to 6, v(o_h) 7.
    let (da, db, dc, dd, dh) = (delay(1, 3)?, delay(1, 4)?, delay(1, 5)?, delay(1, 6)?, delay(2, 7)?);
    let halving = measure::linear_enough(da.delay, dh.delay, HALVING_BOUND).with_context(ctxt)?;
    let [ha, hb, hc, hd] = read_ac_ratios(&dir.join(AC_FILE), ["v(o_a)", "v(o_b)", "v(o_c)", "v(o_d)"], "v(in)").with_context(ctxt)?;
    let th = thermal_share(&format!("ef case {name}"), &ha.f, &ha.h, &hb.h)?;
    let bw = |x: &measure::Ac, which: &str| x.bandwidth_3db(F_REF_HZ).with_context(|| format!("ef case {name}: {which}"));
    let (fa, fb, fc, fd) = (bw(&ha, "full")?, bw(&hb, "twin")?, bw(&hc, "network")?, bw(&hd, "ideal")?);
    check_band(&format!("ef case {name}"), fa.f3db, band)?;
    let share = device_share(&format!("ef case {name}"), da.delay, dd.delay)?;
    let bound = measure::delay_bound_ps(da.delay);
    Ok(Case {
        name: name.to_string(),
        section: section.to_string(),
        ic_target,
        line: *line,
        sources: src,
        op_full,
        op_twin,
        delay_full: da.delay,
        delay_twin: db.delay,
        delay_net: dc.delay,
        delay_ideal: dd.delay,
        delay_half: dh.delay,
        gain_full: da.vout_step / da.vin_step,
        gain_net: dc.vout_step / dc.vin_step,
        f3db_full: fa.f3db,
        f3db_twin: fb.f3db,
        f3db_net: fc.f3db,
        f3db_ideal: fd.f3db,
        thermal_share_pct: th,
        device_share: share,
        halving,
        delay_bound_ps: bound,
        delay_err_ps: 1e12 * (dc.delay - da.delay).abs(),
        delay_margin_ps: measure::delay_margin_ps(da.delay, dc.delay),
        bw_err_pct: measure::bw_err_pct(fa.f3db, fc.f3db),
    })
}

/// The bench deck's operating point at each fit current of `ics`, from the bench run (through
/// the cache: the same deck text, key and expected files as `runs::run_bench`). Only the points'
/// operating-point records are read, not their AC files: point kk of the bench deck is the cold
/// point at 0 V, then each reverse cold point, then each fit current in the configuration's
/// order (`runs::bench_points`), and `runs::read_op` refuses a record whose target is not that
/// fit current, with every check that the bench's own reading makes (Ic within IC_REL_TOL, VCB
/// within VCB_TOL, the pin currents summing to zero, every record finite).
pub fn bench_ops(cfg: &Config, ctx: &RunCtx, ics: &[f64]) -> Result<Vec<BenchOp>> {
    runs::check_signoff_corner(cfg, ctx, |k| std::env::var(k).ok().filter(|v| !v.is_empty()))?;
    let kind = DeckKind::Bench;
    let first_hot = 1 + cfg.bias.cold_reverse.len();
    let points = first_hot + cfg.bias.ic.len();
    let kks = ics
        .iter()
        .map(|&ic| match cfg.bias.ic.iter().position(|&x| x == ic) {
            Some(k) => Ok((ic, first_hot + k)),
            None => Err(anyhow!("ef: {ic:e} A is not a fit current of configuration {}", cfg.name)),
        })
        .collect::<Result<Vec<_>>>()?;
    let text = runs::render_deck(kind, cfg, ctx)?;
    let rows = cfg.fit_freqs().len();
    let expected: Vec<Expected> = (0..points).flat_map(|kk| runs::expected_point_files(kk, rows)).collect();
    let run = ngspice::run_deck(&ctx.root, ctx.header.as_deref(), kind.name(), &text, &expected)
        .with_context(|| format!("configuration {}: {} deck", cfg.name, kind.name()))?;
    kks.into_iter()
        .map(|(ic, kk)| {
            runs::read_op(&run.dir, kk, cfg, &format!("fit Ic={ic:e} A"), None, Some(ic))
                .with_context(|| format!("configuration {}: bench deck", cfg.name))?;
            let path = run.dir.join(format!("op_{kk}.txt"));
            bench_op(&runs::read_records(&path)?, &path.display().to_string())
        })
        .collect()
}

/// Every case: BIASES x LINES, against the written library `lib` (read back here: each bias
/// must have its section, named by `subckt::section_name`). Fails on the first case refused or
/// not run, naming it.
pub fn run(cfg: &Config, ctx: &RunCtx, lib: &Path) -> Result<Ef> {
    runs::check_signoff_corner(cfg, ctx, |k| std::env::var(k).ok().filter(|v| !v.is_empty()))?;
    let band = proven_band(cfg)?;
    let written = crate::subckt::read_lib_file(lib).with_context(|| format!("ef: the written library {}", lib.display()))?;
    let ops = bench_ops(cfg, ctx, &BIASES)?;
    let mut cases = Vec::new();
    let mut runs = Vec::new();
    for (ic, op) in BIASES.iter().zip(&ops) {
        let sec = crate::subckt::section_name(*ic)?;
        if !written.iter().any(|(n, _)| *n == sec) {
            bail!("ef: the written library {} has no section {sec} (fit current {ic:e} A): that bias point was not written", lib.display());
        }
        let src = sources(cfg, op);
        for line in &LINES {
            let name = format!("{sec}_{}", line.name);
            let text = render(cfg, ctx, line, &src, lib, &sec)?;
            let (case, run) = run_case(ctx, &name, &sec, *ic, cfg.bias.vcb, band, line, src, &text)?;
            cases.push(case);
            runs.push(CaseRun { kind: format!("ef {name}"), dir: run.dir, cached: run.cached, ngspice_seconds: run.ngspice_seconds, log: run.log });
        }
    }
    let (kd, d, kb, b) = worst(&cases)?;
    Ok(Ef {
        lib: lib.to_path_buf(),
        band,
        delay_worst_case: cases[kd].name.clone(),
        bw_worst_case: cases[kb].name.clone(),
        delay_margin_ps: d,
        bw_err_pct: b,
        cases,
        runs,
    })
}

/// The follower on a configuration's written library, as the run calls it: its ngspice runs
/// counted into `timing` and their kept warnings added to `warnings`; a run refused or failed,
/// or no library written, is the error's text (the rows then have no figure).
pub fn run_written(
    cfg: &Config,
    ctx: &RunCtx,
    lib: Option<&crate::subckt::Library>,
    timing: &mut crate::pipeline::Timing,
    warnings: &mut Vec<(String, ngspice::LogScan)>,
) -> std::result::Result<Ef, String> {
    let lib = lib.ok_or_else(|| format!("configuration {}: no library written, so no emitter follower", cfg.name))?;
    let e = run(cfg, ctx, &lib.path).map_err(|e| format!("configuration {}: {e:#}", cfg.name))?;
    for r in &e.runs {
        timing.runs += 1;
        if r.cached {
            timing.runs_cached += 1;
        } else {
            timing.ngspice_seconds += r.ngspice_seconds;
        }
        warnings.push((r.kind.clone(), r.log.clone()));
    }
    Ok(e)
}

/// The figures `radiohbt-extract ef` prints, `name = value`: the rows' two, then each case's.
pub fn figures(e: &Ef) -> Vec<(String, f64)> {
    let mut v = vec![("delay_margin_ps".to_string(), e.delay_margin_ps), ("bw_err_pct".to_string(), e.bw_err_pct)];
    for c in &e.cases {
        let mut put = |k: &str, x: f64| v.push((format!("{}_{k}", c.name), x));
        put("ic_a", c.op_full.ic);
        put("vcb_v", c.op_full.vcb);
        put("ve_v", c.op_full.ve);
        put("tj_rise_k", c.op_full.tj);
        put("delay_full_ps", 1e12 * c.delay_full);
        put("delay_twin_ps", 1e12 * c.delay_twin);
        put("delay_net_ps", 1e12 * c.delay_net);
        put("delay_ideal_ps", 1e12 * c.delay_ideal);
        put("delay_half_ps", 1e12 * c.delay_half);
        put("delay_err_ps", c.delay_err_ps);
        put("delay_bound_ps", c.delay_bound_ps);
        put("delay_margin_ps", c.delay_margin_ps);
        put("f3db_full_ghz", 1e-9 * c.f3db_full);
        put("f3db_twin_ghz", 1e-9 * c.f3db_twin);
        put("f3db_net_ghz", 1e-9 * c.f3db_net);
        put("f3db_ideal_ghz", 1e-9 * c.f3db_ideal);
        put("bw_err_pct", c.bw_err_pct);
        put("device_share_pct", 100.0 * c.device_share);
        put("halving_pct", 100.0 * c.halving);
        put("thermal_share_pct", c.thermal_share_pct);
    }
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tmp(tag: &str, name: &str, text: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("radiohbt-ef-{tag}-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let p = d.join(name);
        std::fs::write(&p, text).unwrap();
        p
    }

    // The file's columns in another order than TRAN_VECTORS: each vector is taken by its name.
    const TRAN: &str = " time v(o_h) v(o_d) v(o_c) v(o_b) v(o_a) v(inh) v(in) \n \
                        0 7 6 5 4 3 2 1 \n \
                        1e-12 17 16 15 14 13 12 11 \n";

    #[test]
    fn the_transient_record_is_read_once_into_named_columns() {
        let p = tmp("tran", "ok.dat", TRAN);
        let t = read_tran_vectors(&p, &TRAN_VECTORS).unwrap();
        assert_eq!(t[0], vec![0.0, 1e-12]);
        for (k, _) in TRAN_VECTORS.iter().enumerate() {
            assert_eq!(t[k + 1], vec![(k + 1) as f64, (k + 11) as f64], "{}", TRAN_VECTORS[k]);
        }
        std::fs::remove_file(&p).unwrap();
    }

    #[test]
    fn a_transient_record_that_is_short_garbled_or_not_a_transient_fails() {
        let err = |tag: &str, text: &str| {
            let p = tmp("tran-bad", tag, text);
            let e = read_tran_vectors(&p, &TRAN_VECTORS).unwrap_err().to_string();
            std::fs::remove_file(&p).unwrap();
            e
        };
        let one_row: String = TRAN.lines().take(2).map(|l| format!("{l}\n")).collect();
        assert!(err("short.dat", &one_row).contains("1 point(s), at least 2"));
        assert!(err("garbled.dat", &TRAN.replacen("1e-12", "1e-12x", 1)).contains("unparsable number `1e-12x`"));
        assert!(err("noh.dat", &TRAN.replacen("v(o_h)", "v(o_x)", 1)).contains("lacks vector `v(o_h)`"));
        assert!(err("scale.dat", &TRAN.replacen("time", "frequency", 1)).contains("the scale is `frequency`"));
        let e = read_tran_vectors(Path::new("/nonexistent/ef_tran.dat"), &TRAN_VECTORS).unwrap_err().to_string();
        assert!(e.contains("/nonexistent/ef_tran.dat: cannot read"), "{e}");
    }

    const AC: &str = " frequency v(in) v(in) v(o_a) v(o_a) v(o_b) v(o_b) \n \
                      1e9 2 0 1 1 0 2 \n \
                      2e9 0 4 4 0 1 0 \n";

    #[test]
    fn the_ac_record_is_read_once_into_ratios() {
        let p = tmp("ac", "ok.dat", AC);
        let [a, b] = read_ac_ratios(&p, ["v(o_a)", "v(o_b)"], "v(in)").unwrap();
        assert_eq!(a.f, vec![1e9, 2e9]);
        let c = num_complex::Complex64::new;
        assert_eq!(a.h, vec![c(0.5, 0.5), c(0.0, -1.0)]);
        assert_eq!(b.h, vec![c(0.0, 1.0), c(0.0, -0.25)]);
        std::fs::remove_file(&p).unwrap();
    }

    #[test]
    fn an_ac_record_with_a_zero_input_or_a_time_scale_fails() {
        let p = tmp("ac-bad", "zero.dat", &AC.replacen("2e9 0 4", "2e9 0 0", 1));
        let e = read_ac_ratios(&p, ["v(o_a)", "v(o_b)"], "v(in)").unwrap_err().to_string();
        assert!(e.contains("v(in) is zero at 2e9 Hz"), "{e}");
        let p = tmp("ac-bad", "time.dat", &AC.replacen("frequency", "time", 1));
        let e = read_ac_ratios(&p, ["v(o_a)"], "v(in)").unwrap_err().to_string();
        assert!(e.contains("the scale is `time`"), "{e}");
    }

    #[test]
    fn a_current_that_is_not_a_fit_current_is_refused_before_any_run() {
        let cfg = Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/npn13g2_nx1_typ.toml")).unwrap();
        let root = std::env::temp_dir().join(format!("radiohbt-ef-ops-{}", std::process::id()));
        let ctx = RunCtx { root: root.clone(), header: None, netlist: None };
        let e = format!("{:#}", bench_ops(&cfg, &ctx, &[8e-5, 1.2345e-3]).unwrap_err());
        assert!(e.contains("1.2345e-3 A is not a fit current"), "{e}");
        assert!(!root.join("runs").exists() && !root.join("cache").exists(), "a run was started");
    }
}
