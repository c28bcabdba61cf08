//! The high-level runs (plan sections 5.1 and 5.2): one deck per configuration and kind,
//! rendered from `decks/*.sp.tpl`, run once through the cache, read back into operating
//! points and three-port Y.
//!
//! - `run_open`: the placed pads alone, two-port Y over the fit grid.
//! - `run_bench`: cold points first (VBE = VBC = 0, then each `cold_reverse` volt on both
//!   junctions), then every fit current, rising; three excitations each over the fit grid.
//! - `run_reference`: fit and unseen currents in one rising sweep, each over the fit grid and
//!   its log mid-points.
//! - `run_twin` (finding D7): at the top fit current, the plain npn13G2 beside `npn13G2_5t`
//!   with its thermal node on 1 F; the dynamic thermal share of each |Zij| (bn on the emitter).
//!   The deck ends with DC operating points of the plain device and of a held copy (its
//!   thermal node on a DC source), which `thermal_second` compares with the twin's share at
//!   the twin grid's first frequency (issue 7, item 2).
//! - `run_delay` (issue 9, finding D19): at every fit current the plain npn13G2 beside its
//!   frozen-thermal twin from 100 MHz to 1 THz, the worst of the nine thermal shares per
//!   frequency and `f_start`, the frequency from which the delay analysis's sweep passes the
//!   thermal rule; `h21_unity_crossing` on its de-embedded h21 (`delay_h21`) gives fT's second
//!   figure.
//! - `write_dut`: the device and wiring alone as a four-pin cell `c b e s`.
//!
//! Under sign-off (`$SIGNOFF_HEADER` set) the decks include the header and the cell netlist in
//! place of the kit's `.lib` and `.temp` lines, run inside `$SIGNOFF_DIR`, and a configuration
//! whose corner differs from `$SIGNOFF_TEMP` or `$SIGNOFF_HBT` is refused before any run.

use crate::config::{Config, log_grid};
use crate::deck::{self, num};
use crate::ngspice::{self, Expected};
use crate::twoport::{self, C64, M2, M3};
use crate::wrdata;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Ports of every bench and reference file, in order: base, collector, substrate pin bn.
pub const PORT_VECTORS: [&str; 3] = ["i(vb)", "i(vc)", "i(vs)"];
/// The frozen twin's ports.
pub const TWIN_FROZEN_VECTORS: [&str; 3] = ["i(vbf)", "i(vcf)", "i(vsf)"];
/// Relative agreement of ngspice's `ac dec` grid with the configuration's grid.
pub const GRID_REL_TOL: f64 = 1e-9;
/// The bias search's tolerance in Ic (the decks stop at it).
pub const IC_REL_TOL: f64 = 1e-4;
/// VCB at the device pins against the configured value, at a hot point (V).
pub const VCB_TOL: f64 = 1e-4;
/// The bias search's cap on steps (the decks stop at it).
pub const MAX_STEPS: u32 = 40;
/// Added to the wiring's RE in the first slope n*Vt + Ic*(RE + this) of the bias search.
pub const FIRST_RE_OHM: f64 = 30.0;
/// Ideality in the first slope.
pub const FIRST_N: f64 = 1.0;

/// Instance values at the operating point, read as `@q.xq.qnpn13g2[...]` (as `show` prints them).
pub const SHOW_INSTANCE: [&str; 9] = ["cbe", "cbc", "cbep", "cbcp", "gm", "gpi", "gmu", "gx", "go"];
/// Model values of the instance, read as `@xq:npn13g2_nx_vbic[...]` (as `showmod` prints them).
pub const SHOW_MODEL: [&str; 13] =
    ["re", "rbx", "rbi", "rcx", "rci", "rbp", "cje", "cjc", "cjep", "cjcp", "cbeo", "cbco", "tf"];
const RECORDS: [&str; 12] =
    ["r_target", "r_vr", "r_steps", "r_ic", "r_ib", "r_is", "r_ie", "r_vbe", "r_vce", "r_vcb", "r_tj", "r_gm"];
/// The terminal currents of an operating point (into b, c and bn from their sources, and into
/// the emitter wiring as LE's branch current) sum to zero within KCL_ABS_A + KCL_REL times the
/// largest of them. The bound lies far below ngspice's own tolerances (abstol 1e-12 A, reltol
/// 1e-3), so that a current that leaves by another path, or a record of the wrong sign, shows at
/// a cold point (pA currents) as at a hot one. On nineteen configurations (Nx 1 to 10, series
/// wiring 0.2 Ohm to 10 Ohm, VCB 0.15 V to 1 V) the sums stayed within 1.8e-15 A, the solver's
/// rounding (the worst, 1.784e-15 A, at 0.24 mA, Nx = 3).
pub const KCL_ABS_A: f64 = 1e-13;
pub const KCL_REL: f64 = 1e-9;

/// Where runs go, and the sign-off files when under sign-off.
#[derive(Debug, Clone, PartialEq)]
pub struct RunCtx {
    /// `<root>/runs/` holds run folders, `<root>/cache/` the cache.
    pub root: PathBuf,
    /// `$SIGNOFF_HEADER`: the kit's `.lib` lines and `.temp`, included in place of the deck's own.
    pub header: Option<PathBuf>,
    /// `$SIGNOFF_NETLIST`: the cell netlist that sign-off names.
    pub netlist: Option<PathBuf>,
}

fn env_path(name: &str) -> Option<PathBuf> {
    std::env::var_os(name).filter(|v| !v.is_empty()).map(PathBuf::from)
}

impl RunCtx {
    /// From `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`: all three or none.
    pub fn from_env(default_root: &Path) -> Result<RunCtx> {
        let h = env_path("SIGNOFF_HEADER");
        let n = env_path("SIGNOFF_NETLIST");
        let d = env_path("SIGNOFF_DIR");
        match (h, n, d) {
            (None, None, None) => Ok(RunCtx { root: default_root.to_path_buf(), header: None, netlist: None }),
            (Some(h), Some(n), Some(d)) => {
                Ok(RunCtx { root: d, header: Some(std::path::absolute(&h)?), netlist: Some(std::path::absolute(&n)?) })
            }
            (h, n, d) => bail!(
                "sign-off environment is partial: SIGNOFF_HEADER {}, SIGNOFF_NETLIST {}, SIGNOFF_DIR {}; all three or none",
                if h.is_some() { "set" } else { "unset" },
                if n.is_some() { "set" } else { "unset" },
                if d.is_some() { "set" } else { "unset" },
            ),
        }
    }

    pub fn signoff(&self) -> bool {
        self.header.is_some()
    }
}

/// Under sign-off, refuses a configuration whose corner differs from sign-off's. `var` looks up
/// an environment variable (the runs pass `std::env::var`).
pub fn check_signoff_corner(cfg: &Config, ctx: &RunCtx, var: impl Fn(&str) -> Option<String>) -> Result<()> {
    if !ctx.signoff() {
        return Ok(());
    }
    if ctx.netlist.is_none() {
        bail!("under sign-off SIGNOFF_NETLIST is required");
    }
    let t = var("SIGNOFF_TEMP").ok_or_else(|| anyhow!("under sign-off SIGNOFF_TEMP is required"))?;
    let tv: f64 = t.trim().parse().map_err(|_| anyhow!("SIGNOFF_TEMP = `{t}` is not a number"))?;
    if (tv - cfg.corner.temp).abs() > 1e-9 {
        bail!(
            "configuration {}: corner.temp = {} differs from SIGNOFF_TEMP = {t}; refused before any run",
            cfg.name,
            cfg.corner.temp
        );
    }
    let h = var("SIGNOFF_HBT").ok_or_else(|| anyhow!("under sign-off SIGNOFF_HBT is required"))?;
    if h.trim() != cfg.corner.hbt {
        bail!(
            "configuration {}: corner.hbt = `{}` differs from SIGNOFF_HBT = `{h}`; refused before any run",
            cfg.name,
            cfg.corner.hbt
        );
    }
    Ok(())
}

fn env_var(name: &str) -> Option<String> {
    std::env::var(name).ok().filter(|v| !v.is_empty())
}

#[derive(Debug, Clone)]
pub struct DeckRun {
    pub kind: String,
    pub deck_text: String,
    pub dir: PathBuf,
    pub cached: bool,
    pub ngspice_seconds: f64,
    /// Kept warnings and stepping sequences of the run's log (of the stored log on a cache hit).
    pub log: ngspice::LogScan,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OpPoint {
    pub label: String,
    /// Some(0) for the zero-bias cold point, Some(VR) for a reverse cold point, None when hot.
    pub cold_reverse: Option<f64>,
    pub ic_target: Option<f64>,
    /// Current into the collector port (A), measured.
    pub ic: f64,
    pub ib: f64,
    /// At the device pins (V).
    pub vbe: f64,
    pub vce: f64,
    pub vcb: f64,
    /// Junction temperature rise v(xq.t) (K).
    pub tj_rise: f64,
    /// The instance's gm (S).
    pub gm: f64,
    /// Bias-search steps (hot points).
    pub steps: Option<u32>,
    /// `show` (SHOW_INSTANCE) and `showmod` (SHOW_MODEL) values by name.
    pub show: BTreeMap<String, f64>,
}

#[derive(Debug, Clone)]
pub struct Sweep {
    pub op: OpPoint,
    /// The frequencies as ngspice ran them: the configuration's grid within GRID_REL_TOL
    /// (in fact within 1.1e-12, see STOP_NUDGE).
    pub freqs: Vec<f64>,
    /// Three-port Y (b, c, bn against e) per frequency.
    pub y3: Vec<M3>,
}

/// The decks this module renders.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum DeckKind {
    Open,
    Bench,
    Reference,
    Twin,
    Delay,
}

impl DeckKind {
    pub fn name(self) -> &'static str {
        match self {
            DeckKind::Open => "open",
            DeckKind::Bench => "bench",
            DeckKind::Reference => "reference",
            DeckKind::Twin => "twin",
            DeckKind::Delay => "delay",
        }
    }
    pub fn template(self) -> &'static str {
        match self {
            DeckKind::Open => "open.sp.tpl",
            DeckKind::Bench => "bench.sp.tpl",
            DeckKind::Reference => "reference.sp.tpl",
            DeckKind::Twin => "twin.sp.tpl",
            DeckKind::Delay => "delay.sp.tpl",
        }
    }
}

type Vars = BTreeMap<String, String>;

fn set(v: &mut Vars, k: &str, s: String) {
    v.insert(k.to_string(), s);
}

fn path_text(p: &Path, what: &str) -> Result<String> {
    let s = p.to_str().ok_or_else(|| anyhow!("{what} path {} is not UTF-8", p.display()))?;
    if s.contains('"') || s.contains('\n') {
        bail!("{what} path {s:?} holds a quote or a line break");
    }
    Ok(s.to_string())
}

fn model_vars(v: &mut Vars, cfg: &Config, ctx: &RunCtx) -> Result<()> {
    set(v, "hbt", cfg.corner.hbt.clone());
    set(v, "temp", num(cfg.corner.temp));
    match (&ctx.header, &ctx.netlist) {
        (None, _) => {
            set(v, "kit_on", String::new());
            set(v, "signoff_on", "* ".into());
            set(v, "header", "none".into());
            set(v, "netlist", "none".into());
        }
        (Some(h), Some(n)) => {
            set(v, "kit_on", "* ".into());
            set(v, "signoff_on", String::new());
            set(v, "header", path_text(h, "SIGNOFF_HEADER")?);
            set(v, "netlist", path_text(n, "SIGNOFF_NETLIST")?);
        }
        (Some(_), None) => bail!("under sign-off SIGNOFF_NETLIST is required"),
    }
    Ok(())
}

fn pad_vars(v: &mut Vars, cfg: &Config) {
    let w = &cfg.wiring;
    set(v, "cpbe", num(w.cpbe));
    set(v, "cpbc", num(w.cpbc));
    set(v, "cpce", num(w.cpce));
}

fn device_vars(v: &mut Vars, cfg: &Config) {
    pad_vars(v, cfg);
    let w = &cfg.wiring;
    set(v, "wire_rb", num(w.rb));
    set(v, "wire_lb", num(w.lb));
    set(v, "wire_re", num(w.re));
    set(v, "wire_le", num(w.le));
    set(v, "wire_rc", num(w.rc));
    set(v, "wire_lc", num(w.lc));
    set(v, "nx", cfg.device.nx.to_string());
    set(v, "le", num(cfg.device.le));
    set(v, "we", num(cfg.device.we));
}

fn search_vars(v: &mut Vars, cfg: &Config) {
    const K_OVER_Q: f64 = 1.380649e-23 / 1.602176634e-19;
    set(v, "vcb", num(cfg.bias.vcb));
    set(v, "nvt", num(FIRST_N * K_OVER_Q * (cfg.corner.temp + 273.15)));
    set(v, "re_first", num(cfg.wiring.re + FIRST_RE_OHM));
}

fn list(xs: &[f64]) -> String {
    xs.iter().map(|&x| num(x)).collect::<Vec<_>>().join(" ")
}

/// A list for ngspice's `compose NAME values`, each value in parentheses: the command reads its
/// values as expressions, so that `1e-3 -1e-3` would be one value, 0.
fn signed_list(xs: &[f64]) -> String {
    xs.iter().map(|&x| format!("({})", num(x))).collect::<Vec<_>>().join(" ")
}

/// ngspice 45's `ac dec N f1 f2` takes floor(N*log10(f2/f1)) steps and stretches them so that
/// the last point is exactly f2. Given the grid's own last point as f2, the floor lands one short
/// when the logarithm rounds down (28 of 937 grids tried); given it raised by this share, every
/// grid tried (937) came out with log_grid's count and within 1.1e-12 of its points.
pub const STOP_NUDGE: f64 = 1e-12;

/// The top of the fit grid (log_grid's last point); the decks' `ac` stop is this raised by
/// STOP_NUDGE.
fn fit_top(cfg: &Config) -> Result<f64> {
    cfg.fit_freqs().last().copied().ok_or_else(|| anyhow!("configuration {}: empty fit grid", cfg.name))
}

/// Bias points of the bench: cold (zero, then each reverse volt), then fit currents.
fn bench_points(cfg: &Config) -> Vec<(String, Option<f64>, Option<f64>)> {
    let mut p = vec![("cold VR=0 V".to_string(), Some(0.0), None)];
    for &vr in &cfg.bias.cold_reverse {
        p.push((format!("cold VR={vr} V"), Some(vr), None));
    }
    for &i in &cfg.bias.ic {
        p.push((format!("fit Ic={i:e} A"), None, Some(i)));
    }
    p
}

/// Bias points of the reference: fit and unseen currents, rising.
fn reference_points(cfg: &Config) -> Vec<(String, Option<f64>, Option<f64>)> {
    let mut all: Vec<(f64, bool)> =
        cfg.bias.ic.iter().map(|&i| (i, true)).chain(cfg.bias.ic_unseen.iter().map(|&i| (i, false))).collect();
    all.sort_by(|a, b| a.0.total_cmp(&b.0));
    all.into_iter()
        .map(|(i, fit)| (format!("{} Ic={i:e} A", if fit { "fit" } else { "unseen" }), None, Some(i)))
        .collect()
}

/// The grid of the reference deck: the fit grid and its log mid-points, interleaved.
pub fn reference_freqs(cfg: &Config) -> Vec<f64> {
    let fit = cfg.fit_freqs();
    let mid = cfg.unseen_freqs();
    let mut g = Vec::with_capacity(fit.len() + mid.len());
    for (k, f) in fit.iter().enumerate() {
        g.push(*f);
        if let Some(m) = mid.get(k) {
            g.push(*m);
        }
    }
    g
}

/// The twin's grid starts this many times below the fit grid's start: 100 Hz under a 10 GHz
/// start, where the thermal node follows the bias fully (the second figure, `thermal_second`,
/// compares there).
pub const TWIN_START_BELOW_FIT: f64 = 1e8;

/// The capacitance on the frozen twin's thermal node (F; K/W against the card's rth of some
/// 11 kK/W makes its own thermal pole 14 uHz).
pub const TWIN_FREEZE_F: f64 = 1.0;

/// ngspice's Newton tolerances in the twin deck (option reltol, vntol in V, abstol in A).
pub const TWIN_RELTOL: f64 = 1e-9;
pub const TWIN_VNTOL: f64 = 1e-12;
pub const TWIN_ABSTOL: f64 = 1e-15;

/// Central-difference step of the twin's DC operating points in VB and VC (V), taken as h and
/// 2h, and of the held device's temperature (K).
pub const FD_STEP_V: f64 = 1e-3;
pub const FD_STEP_K: f64 = 0.1;

/// The DC points of the twin deck, in order: (step in VB, step in VC, step in the held
/// temperature). Point 0 is the bias itself; then VB +-h, VC +-h, VB +-2h, VC +-2h; then the
/// held temperature +-dT.
pub fn fd_steps() -> Vec<(f64, f64, f64)> {
    let (h, t) = (FD_STEP_V, FD_STEP_K);
    let mut p = vec![(0.0, 0.0, 0.0)];
    for m in [1.0, 2.0] {
        p.extend([(m * h, 0.0, 0.0), (-m * h, 0.0, 0.0), (0.0, m * h, 0.0), (0.0, -m * h, 0.0)]);
    }
    p.extend([(0.0, 0.0, t), (0.0, 0.0, -t)]);
    p
}

/// The grid of the twin: from start/TWIN_START_BELOW_FIT to the top of the fit grid,
/// per_decade a decade (so that start/100 and start lie on it).
pub fn twin_freqs(cfg: &Config) -> Result<Vec<f64>> {
    Ok(log_grid(cfg.frequency.start / TWIN_START_BELOW_FIT, fit_top(cfg)?, cfg.frequency.per_decade))
}

/// The variables of one deck.
pub fn deck_vars(kind: DeckKind, cfg: &Config, ctx: &RunCtx) -> Result<Vars> {
    let mut v = Vars::new();
    model_vars(&mut v, cfg, ctx)?;
    let top = fit_top(cfg)?;
    set(&mut v, "per_decade", cfg.frequency.per_decade.to_string());
    set(&mut v, "fstop", num(top * (1.0 + STOP_NUDGE)));
    match kind {
        DeckKind::Open => {
            pad_vars(&mut v, cfg);
            set(&mut v, "fstart", num(cfg.frequency.start));
        }
        DeckKind::Bench => {
            device_vars(&mut v, cfg);
            search_vars(&mut v, cfg);
            set(&mut v, "fstart", num(cfg.frequency.start));
            let cold: Vec<f64> = std::iter::once(0.0).chain(cfg.bias.cold_reverse.iter().copied()).collect();
            set(&mut v, "ncold", cold.len().to_string());
            set(&mut v, "cold_vr", list(&cold));
            set(&mut v, "nic", cfg.bias.ic.len().to_string());
            set(&mut v, "ic_targets", list(&cfg.bias.ic));
        }
        DeckKind::Reference => {
            device_vars(&mut v, cfg);
            search_vars(&mut v, cfg);
            v.remove("per_decade");
            set(&mut v, "per_decade_ref", (2 * cfg.frequency.per_decade).to_string());
            set(&mut v, "fstart", num(cfg.frequency.start));
            let ics: Vec<f64> = reference_points(cfg).iter().map(|p| p.2.unwrap()).collect();
            set(&mut v, "ic_targets", list(&ics));
        }
        DeckKind::Twin => {
            device_vars(&mut v, cfg);
            search_vars(&mut v, cfg);
            set(&mut v, "fstart_twin", num(cfg.frequency.start / TWIN_START_BELOW_FIT));
            let top_ic = *cfg.bias.ic.last().ok_or_else(|| anyhow!("configuration {}: no fit current", cfg.name))?;
            set(&mut v, "ic_top", num(top_ic));
            set(&mut v, "c_freeze", num(TWIN_FREEZE_F));
            set(&mut v, "reltol", num(TWIN_RELTOL));
            set(&mut v, "vntol", num(TWIN_VNTOL));
            set(&mut v, "abstol", num(TWIN_ABSTOL));
            let steps = fd_steps();
            set(&mut v, "fd_points", steps.len().to_string());
            set(&mut v, "fd_vb", signed_list(&steps.iter().map(|s| s.0).collect::<Vec<_>>()));
            set(&mut v, "fd_vc", signed_list(&steps.iter().map(|s| s.1).collect::<Vec<_>>()));
            set(&mut v, "fd_dt", signed_list(&steps.iter().map(|s| s.2).collect::<Vec<_>>()));
        }
        DeckKind::Delay => {
            device_vars(&mut v, cfg);
            search_vars(&mut v, cfg);
            let grid = delay_freqs(cfg);
            let top = *grid.last().ok_or_else(|| anyhow!("configuration {}: empty delay grid", cfg.name))?;
            set(&mut v, "per_decade", delay_per_decade(cfg).to_string());
            set(&mut v, "fstart", num(DELAY_START_HZ));
            set(&mut v, "fstop", num(top * (1.0 + STOP_NUDGE)));
            if cfg.bias.ic.is_empty() {
                bail!("configuration {}: no fit current", cfg.name);
            }
            set(&mut v, "nic", cfg.bias.ic.len().to_string());
            set(&mut v, "ic_targets", list(&cfg.bias.ic));
            set(&mut v, "c_freeze", num(TWIN_FREEZE_F));
            set(&mut v, "reltol", num(TWIN_RELTOL));
            set(&mut v, "vntol", num(TWIN_VNTOL));
            set(&mut v, "abstol", num(TWIN_ABSTOL));
        }
    }
    Ok(v)
}

/// The text of one deck, rendered from its template.
pub fn render_deck(kind: DeckKind, cfg: &Config, ctx: &RunCtx) -> Result<String> {
    let vars = deck_vars(kind, cfg, ctx)?;
    Ok(deck::render(kind.template(), &vars)?)
}

/// Parses a record file of `print` lines `[plot.]name = value`; each name once, each value finite.
pub fn read_records(path: &Path) -> Result<BTreeMap<String, f64>> {
    parse_records(path, true)
}

/// As `read_records`; with `finite_only` false a value of nan or inf is read as such (the
/// caller names it).
fn parse_records(path: &Path, finite_only: bool) -> Result<BTreeMap<String, f64>> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).with_context(|| format!("{file}: cannot read"))?;
    let mut out = BTreeMap::new();
    for (i, line) in text.lines().enumerate() {
        let t = line.trim();
        if t.is_empty() {
            continue;
        }
        let (k, v) = t.split_once(" = ").ok_or_else(|| anyhow!("{file}: line {}: not `name = value`: `{t}`", i + 1))?;
        let k = k.trim();
        let k = k.rsplit_once('.').map(|(_, n)| n).unwrap_or(k).to_string();
        let x: f64 = v.trim().parse().map_err(|_| anyhow!("{file}: line {}: `{}` is not a number", i + 1, v.trim()))?;
        if finite_only && !x.is_finite() {
            bail!("{file}: line {}: `{k}` is not finite", i + 1);
        }
        if out.insert(k.clone(), x).is_some() {
            bail!("{file}: line {}: `{k}` given twice", i + 1);
        }
    }
    Ok(out)
}

fn rec(r: &BTreeMap<String, f64>, path: &Path, key: &str) -> Result<f64> {
    r.get(key).copied().ok_or_else(|| anyhow!("{}: no record `{key}`", path.display()))
}

/// Checks that terminal currents (A, each into its terminal) sum to zero within KCL_ABS_A +
/// KCL_REL times the largest; each carries its name for the message.
pub fn check_kcl(currents: &[(&str, f64)]) -> std::result::Result<(), String> {
    let sum: f64 = currents.iter().map(|c| c.1).sum();
    let largest = currents.iter().map(|c| c.1.abs()).fold(0.0, f64::max);
    let bound = KCL_ABS_A + KCL_REL * largest;
    if !(sum.abs() <= bound) {
        let list: Vec<String> = currents.iter().map(|(n, x)| format!("{n} {x:e} A")).collect();
        return Err(format!(
            "terminal currents {} sum to {sum:e} A, beyond {bound:e} A ({KCL_ABS_A:e} A + {KCL_REL:e} of the largest)",
            list.join(", ")
        ));
    }
    Ok(())
}

/// One point's operating-point records, checked against what the deck was asked to do and on
/// their own terms: every record present and finite (the junction temperature rise first), the
/// terminal currents summing to zero (`check_kcl`), a cold point at its reverse volts, a hot
/// point at its current within the bias search's tolerance and at its VCB. Each failure names
/// the point.
pub fn read_op(
    dir: &Path,
    kk: usize,
    cfg: &Config,
    label: &str,
    cold: Option<f64>,
    target: Option<f64>,
) -> Result<OpPoint> {
    let path = dir.join(format!("op_{kk}.txt"));
    let r = parse_records(&path, false)?;
    for k in RECORDS {
        rec(&r, &path, k)?;
    }
    let g = |k: &str| rec(&r, &path, k);
    let tj = g("r_tj")?;
    if !tj.is_finite() {
        bail!("{}: point {kk} ({label}): the junction temperature rise r_tj = {tj} K is not finite", path.display());
    }
    if let Some((k, x)) = r.iter().find(|(_, x)| !x.is_finite()) {
        bail!("{}: point {kk} ({label}): `{k}` = {x} is not finite", path.display());
    }
    let terminals = [("Ib", g("r_ib")?), ("Ic", g("r_ic")?), ("Is", g("r_is")?), ("Ie", g("r_ie")?)];
    check_kcl(&terminals).map_err(|m| anyhow!("{}: point {kk} ({label}): {m}", path.display()))?;
    let mut show = BTreeMap::new();
    for k in SHOW_INSTANCE {
        show.insert(k.to_string(), g(&format!("i_{k}"))?);
    }
    for k in SHOW_MODEL {
        show.insert(k.to_string(), g(&format!("m_{k}"))?);
    }
    let (ic, vcb) = (g("r_ic")?, g("r_vcb")?);
    let steps = match (cold, target) {
        (Some(vr), None) => {
            if (g("r_vr")? - vr).abs() > 1e-12 || g("r_target")? != 0.0 {
                bail!("{}: point {kk} ({label}) records VR {} and target {}, not {vr}", path.display(), g("r_vr")?, g("r_target")?);
            }
            if (g("r_vbe")? + vr).abs() > 1e-3 || (vcb - vr).abs() > 1e-3 {
                bail!(
                    "{}: cold point {kk} ({label}): VBE {} V, VCB {} V at the device pins, not -{vr} V and {vr} V",
                    path.display(),
                    g("r_vbe")?,
                    vcb
                );
            }
            None
        }
        (None, Some(it)) => {
            let rt = g("r_target")?;
            if (rt / it - 1.0).abs() > 1e-12 {
                bail!("{}: point {kk} ({label}) records target {rt} A, not {it} A", path.display());
            }
            if !((ic / it - 1.0).abs() <= IC_REL_TOL) {
                bail!("{}: point {kk} ({label}): Ic {ic} A is not within {IC_REL_TOL} of {it} A", path.display());
            }
            if !((vcb - cfg.bias.vcb).abs() <= VCB_TOL) {
                bail!(
                    "{}: point {kk} ({label}): VCB {vcb} V at the device pins, not {} V within {VCB_TOL} V",
                    path.display(),
                    cfg.bias.vcb
                );
            }
            let s = g("r_steps")?;
            if !(s >= 1.0 && s <= MAX_STEPS as f64 && s.fract() == 0.0) {
                bail!("{}: point {kk} ({label}): step count {s} is outside 1..{MAX_STEPS}", path.display());
            }
            Some(s as u32)
        }
        _ => bail!("{}: point {kk} ({label}) is asked to be both cold and hot, or neither", path.display()),
    };
    Ok(OpPoint {
        label: label.to_string(),
        cold_reverse: cold,
        ic_target: target,
        ic,
        ib: g("r_ib")?,
        vbe: g("r_vbe")?,
        vce: g("r_vce")?,
        vcb,
        tj_rise: tj,
        gm: g("r_gm")?,
        steps,
        show,
    })
}

/// Checks that ngspice's grid equals the expected one within GRID_REL_TOL, point by point.
pub fn check_grid(file: &str, got: &[f64], want: &[f64]) -> Result<()> {
    if got.len() != want.len() {
        bail!(
            "{file}: ngspice's grid has {} points ({:e} to {:e} Hz), the configuration's {} ({:e} to {:e} Hz)",
            got.len(),
            got.first().copied().unwrap_or(f64::NAN),
            got.last().copied().unwrap_or(f64::NAN),
            want.len(),
            want.first().copied().unwrap_or(f64::NAN),
            want.last().copied().unwrap_or(f64::NAN)
        );
    }
    for (k, (g, w)) in got.iter().zip(want).enumerate() {
        if !((g / w - 1.0).abs() <= GRID_REL_TOL) {
            bail!("{file}: grid point {k}: ngspice {g:e} Hz, configuration {w:e} Hz (beyond {GRID_REL_TOL} relative)");
        }
    }
    Ok(())
}

/// Reads the excitations of one point: `cols[k][j]` is the current INTO port j's terminal with
/// port k driven (ngspice's i(v) runs from + through the source, so the terminal takes -i(v)).
/// Also returns the frequencies as ngspice ran them (checked against `grid`, equal in all files).
fn read_excitations(
    dir: &Path,
    files: [String; 3],
    names: [&str; 3],
    grid: &[f64],
) -> Result<(Vec<f64>, Vec<[[C64; 3]; 3]>)> {
    let mut out = vec![[[C64::new(0.0, 0.0); 3]; 3]; grid.len()];
    let mut scale: Option<Vec<f64>> = None;
    for (k, f) in files.iter().enumerate() {
        let path = dir.join(f);
        let t = wrdata::read(&path, &names, true)?;
        check_grid(&path.display().to_string(), &t.scale, grid)?;
        match &scale {
            None => scale = Some(t.scale.clone()),
            Some(s0) if *s0 != t.scale => bail!("{}: its frequencies differ from {}'s", path.display(), files[0]),
            Some(_) => {}
        }
        for (j, n) in names.iter().enumerate() {
            let v = t.get(n).ok_or_else(|| anyhow!("{}: no vector {n}", path.display()))?;
            for (m, x) in v.iter().enumerate() {
                out[m][k][j] = -*x;
            }
        }
    }
    Ok((scale.unwrap_or_default(), out))
}

/// The files that a bench or reference deck writes for its point `kk` over a grid of `rows`.
pub fn expected_point_files(kk: usize, rows: usize) -> Vec<Expected> {
    vec![
        Expected::record(format!("op_{kk}.txt")),
        Expected::record(format!("show_{kk}.txt")),
        Expected::data(format!("bias_{kk}_p1.dat"), rows),
        Expected::data(format!("bias_{kk}_p2.dat"), rows),
        Expected::data(format!("bias_{kk}_p3.dat"), rows),
    ]
}

fn run_kind(kind: DeckKind, cfg: &Config, ctx: &RunCtx, expected: &[Expected]) -> Result<DeckRun> {
    check_signoff_corner(cfg, ctx, env_var)?;
    let text = render_deck(kind, cfg, ctx)?;
    let o = ngspice::run_deck(&ctx.root, ctx.header.as_deref(), kind.name(), &text, expected)
        .with_context(|| format!("configuration {}: {} deck", cfg.name, kind.name()))?;
    Ok(DeckRun {
        kind: kind.name().into(),
        deck_text: text,
        dir: o.dir,
        cached: o.cached,
        ngspice_seconds: o.ngspice_seconds,
        log: o.log,
    })
}

fn run_sweeps(
    kind: DeckKind,
    cfg: &Config,
    ctx: &RunCtx,
    points: Vec<(String, Option<f64>, Option<f64>)>,
    grid: Vec<f64>,
) -> Result<(DeckRun, Vec<Sweep>)> {
    check_signoff_corner(cfg, ctx, env_var)?;
    let expected: Vec<Expected> = (0..points.len()).flat_map(|kk| expected_point_files(kk, grid.len())).collect();
    let run = run_kind(kind, cfg, ctx, &expected)?;
    let mut sweeps = Vec::with_capacity(points.len());
    for (kk, (label, cold, target)) in points.into_iter().enumerate() {
        sweeps.push(
            read_point(&run.dir, kk, cfg, &label, cold, target, &grid)
                .with_context(|| format!("configuration {}: {} deck", cfg.name, kind.name()))?,
        );
    }
    Ok((run, sweeps))
}

/// Point `kk` of a bench or reference run in `dir`: its operating point (checked by `read_op`)
/// and its three-port Y over `grid`. `cold` is Some(VR) for a cold point, `target` Some(Ic)
/// for a hot one.
pub fn read_point(
    dir: &Path,
    kk: usize,
    cfg: &Config,
    label: &str,
    cold: Option<f64>,
    target: Option<f64>,
    grid: &[f64],
) -> Result<Sweep> {
    let op = read_op(dir, kk, cfg, label, cold, target)?;
    let files = [1, 2, 3].map(|p| format!("bias_{kk}_p{p}.dat"));
    let (freqs, cols) =
        read_excitations(dir, files, PORT_VECTORS, grid).with_context(|| format!("point {kk} ({label})"))?;
    let y3 = cols.into_iter().map(twoport::y3_from_excitations).collect();
    Ok(Sweep { op, freqs, y3 })
}

/// The open structure (pads alone): two-port Y (b, c against e) over the fit grid.
pub fn run_open(cfg: &Config, ctx: &RunCtx) -> Result<(DeckRun, Vec<f64>, Vec<M2>)> {
    check_signoff_corner(cfg, ctx, env_var)?;
    let grid = cfg.fit_freqs();
    let expected = [Expected::data("open_p1.dat", grid.len()), Expected::data("open_p2.dat", grid.len())];
    let run = run_kind(DeckKind::Open, cfg, ctx, &expected)?;
    let names = ["i(vb)", "i(vc)"];
    let mut y = vec![M2::zeros(); grid.len()];
    let mut freqs: Option<Vec<f64>> = None;
    for k in 0..2 {
        let path = run.dir.join(format!("open_p{}.dat", k + 1));
        let t = wrdata::read(&path, &names, true).with_context(|| format!("configuration {}: open deck", cfg.name))?;
        check_grid(&path.display().to_string(), &t.scale, &grid)?;
        match &freqs {
            None => freqs = Some(t.scale.clone()),
            Some(f0) if *f0 != t.scale => bail!("{}: its frequencies differ from open_p1.dat's", path.display()),
            Some(_) => {}
        }
        for (j, n) in names.iter().enumerate() {
            let v = t.get(n).ok_or_else(|| anyhow!("{}: no vector {n}", path.display()))?;
            for (m, x) in v.iter().enumerate() {
                y[m][(j, k)] = -*x;
            }
        }
    }
    Ok((run, freqs.unwrap_or_default(), y))
}

/// The bench: cold points first, then the fit currents, each with its three-port Y.
pub fn run_bench(cfg: &Config, ctx: &RunCtx) -> Result<(DeckRun, Vec<Sweep>)> {
    run_sweeps(DeckKind::Bench, cfg, ctx, bench_points(cfg), cfg.fit_freqs())
}

/// The reference: fit and unseen currents, rising, over the fit grid and its mid-points.
pub fn run_reference(cfg: &Config, ctx: &RunCtx) -> Result<(DeckRun, Vec<Sweep>)> {
    run_sweeps(DeckKind::Reference, cfg, ctx, reference_points(cfg), reference_freqs(cfg))
}

/// The files of the twin deck: three excitations over the twin grid, the operating-point
/// record, and one record per DC point of `fd_steps`.
fn twin_expected(rows: usize) -> Vec<Expected> {
    let mut e: Vec<Expected> = (1..=3).map(|p| Expected::data(format!("twin_p{p}.dat"), rows)).collect();
    e.push(Expected::record("op_twin.txt"));
    e.extend((0..fd_steps().len()).map(|k| Expected::record(format!("fd_{k}.txt"))));
    e
}

/// The twin's three-port Y (b, c, bn against e) per frequency of `grid`: (frequencies as
/// ngspice ran them, the free device's, the frozen twin's).
pub fn read_twin_ac(dir: &Path, grid: &[f64]) -> Result<(Vec<f64>, Vec<M3>, Vec<M3>)> {
    let files = [1, 2, 3].map(|p| format!("twin_p{p}.dat"));
    let (freqs, free) = read_excitations(dir, files.clone(), PORT_VECTORS, grid)?;
    let (_, frozen) = read_excitations(dir, files, TWIN_FROZEN_VECTORS, grid)?;
    let y3 = |cols: Vec<[[C64; 3]; 3]>| -> Vec<M3> { cols.into_iter().map(twoport::y3_from_excitations).collect() };
    Ok((freqs, y3(free), y3(frozen)))
}

/// The dynamic thermal share |Zij(free) - Zij(frozen)| / |Zij(frozen)| of Z11, Z12, Z21, Z22.
pub fn thermal_shares(y_free: &M2, y_frozen: &M2) -> Result<[f64; 4]> {
    let zf = twoport::y_to_z(y_free)?;
    let zz = twoport::y_to_z(y_frozen)?;
    let s = |r: usize, c: usize| (zf[(r, c)] - zz[(r, c)]).norm() / zz[(r, c)].norm();
    Ok([s(0, 0), s(0, 1), s(1, 0), s(1, 1)])
}

/// The dynamic thermal share of the three-port Z's port-3 entries Z13, Z23, Z31, Z32, Z33 (b, c
/// and bn against e, the other ports open), as z_unseen takes them.
pub fn thermal_shares3(y_free: &M3, y_frozen: &M3) -> Result<[f64; 5]> {
    let inv = |y: &M3, which: &str| -> Result<M3> {
        let z = y.try_inverse().ok_or_else(|| anyhow!("the {which} three-port Y is singular"))?;
        if z.iter().all(|v| v.re.is_finite() && v.im.is_finite()) { Ok(z) } else { Err(anyhow!("the {which} three-port Z is not finite")) }
    };
    let (zf, zz) = (inv(y_free, "free")?, inv(y_frozen, "frozen")?);
    let s = |r: usize, c: usize| (zf[(r, c)] - zz[(r, c)]).norm() / zz[(r, c)].norm();
    Ok([s(0, 2), s(1, 2), s(2, 0), s(2, 1), s(2, 2)])
}

/// The thermal twin at the top fit current: per frequency, the dynamic thermal share
/// |Zij(free) - Zij(frozen)| / |Zij(frozen)| of every entry that z_unseen judges
/// (`validate::ENTRIES`): Z11, Z12, Z21, Z22 of the two-port with bn on the emitter, then Z13,
/// Z23, Z31, Z32, Z33 of the three-port (`thermal_shares3`). The DC points that the deck writes at its end
/// are read and checked here too (`read_twin_dc`); `thermal_second` compares with them.
pub fn run_twin(cfg: &Config, ctx: &RunCtx) -> Result<(DeckRun, Vec<f64>, Vec<[f64; 9]>)> {
    check_signoff_corner(cfg, ctx, env_var)?;
    let grid = twin_freqs(cfg)?;
    let run = run_kind(DeckKind::Twin, cfg, ctx, &twin_expected(grid.len()))?;
    let ctxt = || format!("configuration {}: twin deck", cfg.name);
    // Both circuits at the same bias and the same DC temperature.
    let opf = run.dir.join("op_twin.txt");
    let r = read_records(&opf).with_context(ctxt)?;
    let g = |k: &str| rec(&r, &opf, k);
    let it = *cfg.bias.ic.last().unwrap();
    let (ic, icf, tj, tjf) = (g("r_ic")?, g("r_icf")?, g("r_tj")?, g("r_tjf")?);
    if !((ic / it - 1.0).abs() <= IC_REL_TOL) {
        bail!("{}: Ic {ic} A is not within {IC_REL_TOL} of the top fit current {it} A", opf.display());
    }
    if !((icf / ic - 1.0).abs() <= 1e-6 && (tjf - tj).abs() <= 1e-6 * tj.abs().max(1.0)) {
        bail!("{}: the frozen twin is not at the free device's bias: Ic {icf} A against {ic} A, Tj rise {tjf} K against {tj} K", opf.display());
    }
    for (which, suffix) in [("free", ""), ("frozen", "f")] {
        let k = |n: &str| g(&format!("{n}{suffix}"));
        let terminals = [("Ib", k("r_ib")?), ("Ic", k("r_ic")?), ("Is", k("r_is")?), ("Ie", k("r_ie")?)];
        check_kcl(&terminals).map_err(|m| anyhow!("{}: the {which} twin: {m}", opf.display()))?;
    }
    read_twin_dc(&run.dir).with_context(ctxt)?;
    let (freqs, free, frozen) = read_twin_ac(&run.dir, &grid).with_context(ctxt)?;
    let mut shares = Vec::with_capacity(freqs.len());
    for (m, f) in freqs.iter().enumerate() {
        let (yf, yz) = (twoport::y2_bn_grounded(&free[m]), twoport::y2_bn_grounded(&frozen[m]));
        let two = thermal_shares(&yf, &yz).with_context(|| format!("twin at {f:e} Hz"))?;
        let three = thermal_shares3(&free[m], &frozen[m]).with_context(|| format!("twin at {f:e} Hz"))?;
        let mut all = [0.0; 9];
        all[..4].copy_from_slice(&two);
        all[4..].copy_from_slice(&three);
        shares.push(all);
    }
    Ok((run, freqs, shares))
}

/// One DC operating point at the end of the twin deck (record `fd_K.txt`).
#[derive(Debug, Clone, PartialEq)]
pub struct FdPoint {
    /// The steps applied: VB and VC of the free and the held circuit (V), the held device's
    /// temperature rise (K), as the deck recorded them.
    pub step: (f64, f64, f64),
    /// Currents into the free device's terminals b, c, bn and into its emitter wiring (A).
    pub free: [f64; 4],
    /// The same for the held device.
    pub held: [f64; 4],
    /// The held device's pin voltages bd, cd, ed, bn against the emitter terminal (V).
    pub held_pins: [f64; 4],
    /// Temperature rise of the free and of the held device (K).
    pub free_tj: f64,
    pub held_tj: f64,
}

impl FdPoint {
    /// Power that the held device dissipates (W): the sum over its pins of voltage times the
    /// current into the pin (at DC the capacitances carry none).
    pub fn held_power(&self) -> f64 {
        let [ib, ic, is, ie] = self.held;
        let [vb, vc, ve, vs] = self.held_pins;
        vb * ib + vc * ic + ve * ie + vs * is
    }
}

/// The DC points of the twin deck with the instance's thermal resistance and capacitance (as
/// ngspice took them, `showmod`).
#[derive(Debug, Clone, PartialEq)]
pub struct TwinDc {
    pub rth: f64,
    pub cth: f64,
    /// The free device's temperature rise at the bias (K).
    pub tj: f64,
    pub points: Vec<FdPoint>,
}

const FD_RECORDS: [&str; 17] = [
    "fd_vb", "fd_vc", "fd_dt", "f_ib", "f_ic", "f_is", "f_ie", "f_tj", "h_ib", "h_ic", "h_is", "h_ie", "h_vbd", "h_vcd",
    "h_ved", "h_vbn", "h_tj",
];

/// Reads and checks the twin deck's DC points: every record present, finite and no other, the
/// steps those of `fd_steps`, the terminal currents of both devices summing to zero, the held
/// device at the free device's temperature rise plus its step, and at the bias itself the
/// held device's currents equal to the free device's.
pub fn read_twin_dc(dir: &Path) -> Result<TwinDc> {
    let opf = dir.join("op_twin.txt");
    let r = read_records(&opf)?;
    let (rth, cth, tj) = (rec(&r, &opf, "m_rth")?, rec(&r, &opf, "m_cth")?, rec(&r, &opf, "r_tj")?);
    let mut points = Vec::new();
    for (k, want) in fd_steps().into_iter().enumerate() {
        let path = dir.join(format!("fd_{k}.txt"));
        let r = read_records(&path)?;
        let mut x = [0.0; 17];
        for (i, n) in FD_RECORDS.iter().enumerate() {
            x[i] = rec(&r, &path, n)?;
        }
        if r.len() != FD_RECORDS.len() {
            bail!("{}: {} records, {} expected", path.display(), r.len(), FD_RECORDS.len());
        }
        let step = (x[0], x[1], x[2]);
        let same = |a: f64, b: f64| (a - b).abs() <= 1e-12 * b.abs().max(1e-3);
        if !(same(step.0, want.0) && same(step.1, want.1) && same(step.2, want.2)) {
            bail!("{}: point {k} records steps {step:?}, not {want:?} (VB V, VC V, T K)", path.display());
        }
        let p = FdPoint {
            step,
            free: [x[3], x[4], x[5], x[6]],
            free_tj: x[7],
            held: [x[8], x[9], x[10], x[11]],
            held_pins: [x[12], x[13], x[14], x[15]],
            held_tj: x[16],
        };
        for (which, c) in [("free", p.free), ("held", p.held)] {
            let t = [("Ib", c[0]), ("Ic", c[1]), ("Is", c[2]), ("Ie", c[3])];
            check_kcl(&t).map_err(|m| anyhow!("{}: point {k}, the {which} device: {m}", path.display()))?;
        }
        if !((p.held_tj - (tj + want.2)).abs() <= 1e-9 * tj.abs().max(1.0)) {
            bail!("{}: point {k}: the held device is at {} K rise, not {} K", path.display(), p.held_tj, tj + want.2);
        }
        points.push(p);
    }
    let p0 = &points[0];
    for i in 0..2 {
        if !((p0.held[i] - p0.free[i]).abs() <= 1e-6 * p0.free[i].abs()) {
            bail!(
                "{}: at the bias the held device's {} {} A differs from the free device's {} A",
                dir.join("fd_0.txt").display(),
                ["Ib", "Ic"][i],
                p0.held[i],
                p0.free[i]
            );
        }
    }
    Ok(TwinDc { rth, cth, tj, points })
}

/// A real 2x2 matrix.
pub type R2 = nalgebra::Matrix2<f64>;

/// Central-difference Y (b, c against e; bn on the emitter) of the free (`held` false) or the
/// held device, with step `m` times FD_STEP_V (m 1 or 2): column j from the points that step
/// port j up and down.
pub fn fd_y(dc: &TwinDc, held: bool, m: usize) -> Result<R2> {
    let base = match m {
        1 => 1,
        2 => 5,
        _ => bail!("step multiple {m}: the deck takes 1 and 2"),
    };
    let pts = &dc.points;
    if pts.len() != fd_steps().len() {
        bail!("{} DC points, {} expected", pts.len(), fd_steps().len());
    }
    let cur = |p: &FdPoint| if held { p.held } else { p.free };
    let mut y = R2::zeros();
    for j in 0..2 {
        let (up, down) = (&pts[base + 2 * j], &pts[base + 2 * j + 1]);
        let h = if j == 0 { up.step.0 - down.step.0 } else { up.step.1 - down.step.1 };
        for i in 0..2 {
            y[(i, j)] = (cur(up)[i] - cur(down)[i]) / h;
        }
    }
    Ok(y)
}

/// Element-wise bound on |(Y + dY)^-1 - Y^-1| for every dY with |dY| <= e element-wise:
/// the Neumann series -Z dY Z + Z dY Z dY Z - ... is bounded term by term by M^k |Z|,
/// M = |Z| e, whose sum is (I - M)^-1 M |Z| while M's spectral radius is below 1 (required
/// below 1/2 here, so that the bound stays a small correction).
pub fn inverse_perturbation_bound(y: &R2, e: &R2) -> Result<R2> {
    let z = y.try_inverse().ok_or_else(|| anyhow!("central-difference Y {y:?} is singular"))?;
    let za = z.abs();
    let m = za * e;
    // the larger eigenvalue of a non-negative 2x2, (tr + sqrt(tr^2 - 4 det)) / 2, is real
    let (tr, det) = (m.trace(), m.determinant());
    let rho = 0.5 * (tr + (tr * tr - 4.0 * det).max(0.0).sqrt());
    if !(rho < 0.5) {
        bail!("the central differences' error bound is not small against Y: spectral radius of |Z| e is {rho}");
    }
    let inv = (R2::identity() - m).try_inverse().ok_or_else(|| anyhow!("I - |Z| e is singular"))?;
    Ok(inv * m * za)
}

/// The second figure of the thermal share (issue 7, item 2): at the twin grid's first
/// frequency `f_low`, the twin's share (free against frozen, both AC) beside the share that the
/// free device's DC operating points give (its Z by central differences, against the same
/// frozen Z), each entry with the bound that the approximations of the comparison set.
#[derive(Debug, Clone, PartialEq)]
pub struct ThermalSecond {
    pub f_low: f64,
    /// Z11, Z12, Z21, Z22: the twin's share at f_low, and the DC one.
    pub share_ac: [f64; 4],
    pub share_dc: [f64; 4],
    /// Bound on |share_ac - share_dc| (absolute, in share), from the steps and the frequency.
    pub bound: [f64; 4],
    /// The held device's central-difference Z against the frozen twin's AC Z at f_low,
    /// |Zheld - Zfrozen| / |Zfrozen|, and its bound: the same comparison without the thermal
    /// loop.
    pub held_err: [f64; 4],
    pub held_bound: [f64; 4],
    /// The instance's thermal resistance and capacitance as ngspice took them (K/W, J/K).
    pub rth: f64,
    pub cth: f64,
    /// Loop gain of the electrothermal feedback at fixed port voltages, rth dP/dT.
    pub loop_gain: f64,
    /// The instance's thermal pole 1/(2 pi rth cth), the Y pole f_th (1 - L) and the Z pole
    /// f_th (1 - L) |det Ydc / det Yheld| (Hz).
    pub f_th: f64,
    pub f_y: f64,
    pub f_z: f64,
    /// det Ydc / det Yheld: below 0 when the loop is unstable with current-driven ports.
    pub det_ratio: f64,
    /// Per Y entry, the AC twin's thermal change of Y against the DC one,
    /// Re(Yac - Yfrozen) / (Ydc - Yheld); and the DC change against the rank-one form
    /// u v^T / (g (1 - L)) that one thermal node gives (worst relative difference).
    pub dy_ratio: [f64; 4],
    pub dc_rank_one_err: f64,
    /// The O(h^2) term of the central differences measured from steps h and 2h,
    /// |Y(2h) - Y(h)| / 3, against |Y| (worst entry, free and held); the same for the steepest
    /// junction current, which it must stay within; and the closed form e_h of the bound.
    pub richardson: f64,
    pub richardson_max: f64,
    pub e_h: f64,
}

impl ThermalSecond {
    /// The entry whose difference lies furthest out against its own bound: (entry 0..3, the
    /// difference |share_ac - share_dc| / share_dc, the bound / share_dc). A difference or
    /// bound that is not a number is the worst.
    pub fn worst(&self) -> (usize, f64, f64) {
        let mut w = (0, f64::NAN, f64::NAN);
        let mut worst_ratio = f64::NEG_INFINITY;
        for k in 0..4 {
            let d = (self.share_ac[k] - self.share_dc[k]).abs() / self.share_dc[k];
            let b = self.bound[k] / self.share_dc[k];
            let ratio = if d.is_nan() || b.is_nan() { f64::INFINITY } else { d / b };
            if ratio > worst_ratio {
                worst_ratio = ratio;
                w = (k, d, b);
            }
        }
        w
    }
}

/// Boltzmann constant over the elementary charge (V/K).
const K_OVER_Q: f64 = 1.380649e-23 / 1.602176634e-19;

/// For I = exp(V/Vt), the central difference over 2h is I' sinh(u)/u, u = h/Vt: the value of
/// |D(2h) - D(h)| / 3 / I' that the steepest junction current gives,
/// (sinh(2u)/(2u) - sinh(u)/u) / 3 = u^2/6 + u^4/24 + ... (its O(h^2) term u^2/6 is e_h's).
pub fn fd_exponential_term(h: f64, vt: f64) -> f64 {
    let u = h / vt;
    ((2.0 * u).sinh() / (2.0 * u) - u.sinh() / u) / 3.0
}

/// The O(h^2) term of each entry of central-difference Y, measured from steps h (`a`) and 2h
/// (`b`) as |b - a| / 3, against |a|: within `limit` (the steepest junction's, from
/// `fd_exponential_term`), else Err. Returns the worst.
pub fn check_step_term(name: &str, a: &R2, b: &R2, limit: f64) -> Result<f64> {
    let mut worst: f64 = 0.0;
    for i in 0..2 {
        for j in 0..2 {
            let r = (b[(i, j)] - a[(i, j)]).abs() / 3.0 / a[(i, j)].abs();
            if !(r <= limit) {
                bail!(
                    "the {name} device's Y{}{}: the O(h^2) term measured from steps h and 2h is {r:e} of it, beyond the steepest junction's {limit:e}",
                    i + 1,
                    j + 1
                );
            }
            worst = worst.max(r);
        }
    }
    Ok(worst)
}

/// Each entry's bound must lie below half its share, so that a factor of 2 between the shares
/// (a relative difference of at least 1/2) passes it.
pub fn check_catches_factor_two(share: &[f64; 4], bound: &[f64; 4]) -> Result<()> {
    for k in 0..4 {
        let rel = bound[k] / share[k];
        if !(rel < 0.5) {
            bail!(
                "Z{}{}: the bound of the comparison is {rel:.3e} of the share, not below 1/2: it would not catch a factor of 2",
                k / 2 + 1,
                k % 2 + 1
            );
        }
    }
    Ok(())
}

/// The electrothermal loop at fixed port voltages must be stable, rth dP/dT below 1: else the
/// DC point is not the one the AC linearises.
pub fn check_loop_gain(l: f64) -> Result<()> {
    if !(l < 1.0 && l.is_finite()) {
        bail!("electrothermal loop gain rth dP/dT = {l} at fixed port voltages: no stable DC point to compare");
    }
    Ok(())
}

/// The second figure from the twin's AC Y at its first frequency and its DC points, at the
/// ambient temperature `temp_c` (degC).
///
/// The bound on |share_ac - share_dc| per entry, times |Zfrozen|, is E_fd + E_f (both shares
/// are taken against the same Zfrozen(f_low), so their difference is at most
/// |Zac(f_low) - Zdc|, which is at most the central differences' error plus the free
/// network's change from DC to f_low, if ngspice's AC and DC solve the same network):
///
/// - E_fd, the central differences. A central difference of I(V) over 2h is
///   I' (1 + h^2 I'''/(6 I') + O(h^4)); for the steepest current a junction carries,
///   exp(V/(n Vt)) with n >= 1, it is exactly I' sinh(u)/u with u = h/(n Vt): relative error
///   e_h = sinh(u)/u - 1, taken with n = 1 and Vt at the ambient (the junction only runs
///   hotter), 2.49e-4 at 1 mV and 27 degC. That every Y entry stays within it is checked on
///   the data: the O(h^2) term measured from steps h and 2h, |Y(2h) - Y(h)| / 3, must lie
///   within what the same exponential gives for it, `fd_exponential_term` (else Err). ngspice's Newton stop leaves each current within
///   reltol |I| + abstol, that is (reltol |I| + abstol) / h on a difference quotient. With e
///   the sum of both per entry, |Zdc - Zfree(0)| <= (I - M)^-1 M |Zdc|, M = |Zdc| e
///   (`inverse_perturbation_bound`).
/// - E_f, the frequency. The free network is a real rational function of jw, so at f_low its
///   change from DC is, to first order, imaginary. With one thermal node the thermal part of
///   Z is exactly rank one with one pole, dZ(f) = dZ(0) / (1 + j f/f_z), f_z = f_th (1 - L)
///   |det Ydc / det Yheld| (the zero of det Y(s)), so |dZ(f) - dZ(0)| <= |dZ(0)| f_low/f_z.
///   The electrical part moves like the frozen network: |Zfrozen(f) - Zfrozen(0)| <=
///   |Im Zfrozen(f)| (1 + eps), eps = max |Im Zfrozen| / |Zfrozen| (a real pole's real part
///   moves by its imaginary part times f/f_pole); it enters dZ through Zfrozen twice and
///   through the loop's denominator with weight kappa = |1 - det Yheld / det Ydc|, so dZ moves
///   by at most (2 + kappa) eps of itself. The frozen twin's own thermal node, on
///   TWIN_FREEZE_F, still follows by (f_z/f_low) (cth/TWIN_FREEZE_F) of dZ(0).
///   E_f = |Im Zfrozen| (1 + eps) + |dZ(0)| (f_low/f_z + (2 + kappa) eps + (f_z/f_low) cth/C),
///   with dZ(0) = Zdc - Zheld.
///
/// A factor of 2 between the shares is a relative difference of at least 1/2; each entry's
/// bound must lie below that (else Err), so that the comparison catches it.
pub fn thermal_second(f_low: f64, y_free_ac: &M2, y_frozen_ac: &M2, dc: &TwinDc, temp_c: f64) -> Result<ThermalSecond> {
    if !(dc.rth > 0.0 && dc.cth > 0.0) {
        bail!("rth = {} K/W, cth = {} J/K: the instance has no self-heating to compare", dc.rth, dc.cth);
    }
    let h = FD_STEP_V;
    let vt = K_OVER_Q * (temp_c + 273.15);
    let u = h / vt;
    let e_h = u.sinh() / u - 1.0;
    let (ydc, ydc2) = (fd_y(dc, false, 1)?, fd_y(dc, false, 2)?);
    let (yh, yh2) = (fd_y(dc, true, 1)?, fd_y(dc, true, 2)?);
    let u_max = fd_exponential_term(h, vt);
    let richardson = check_step_term("free", &ydc, &ydc2, u_max)?.max(check_step_term("held", &yh, &yh2, u_max)?);
    // E_fd: truncation and the Newton stop, per Y entry.
    let p0 = &dc.points[0];
    let err = |y: &R2, cur: [f64; 4]| -> R2 {
        R2::from_fn(|i, j| y[(i, j)].abs() * e_h + (TWIN_RELTOL * cur[i].abs() + TWIN_ABSTOL) / h)
    };
    let e_fd = inverse_perturbation_bound(&ydc, &err(&ydc, p0.free))?;
    let e_fd_held = inverse_perturbation_bound(&yh, &err(&yh, p0.held))?;
    // The loop: dP/dT of the held device at fixed port voltages, L = rth dP/dT.
    let last = dc.points.len() - 1;
    let (tp, tm) = (&dc.points[last - 1], &dc.points[last]);
    let dt = tp.step.2 - tm.step.2;
    let dpdt = (tp.held_power() - tm.held_power()) / dt;
    let loop_gain = dc.rth * dpdt;
    check_loop_gain(loop_gain)?;
    let f_th = 1.0 / (2.0 * std::f64::consts::PI * dc.rth * dc.cth);
    let det_ratio = ydc.determinant() / yh.determinant();
    let f_y = f_th * (1.0 - loop_gain);
    let f_z = f_y * det_ratio.abs();
    let zdc = ydc.try_inverse().ok_or_else(|| anyhow!("central-difference Y of the free device is singular"))?;
    let zh = yh.try_inverse().ok_or_else(|| anyhow!("central-difference Y of the held device is singular"))?;
    let zfr = twoport::y_to_z(y_frozen_ac)?;
    let zac = twoport::y_to_z(y_free_ac)?;
    let eps = (0..4).map(|k| zfr[(k / 2, k % 2)].im.abs() / zfr[(k / 2, k % 2)].norm()).fold(0.0, f64::max);
    let kappa = (1.0 - 1.0 / det_ratio).abs();
    let x_z = f_low / f_z;
    let x_f = (f_z / f_low) * (dc.cth / TWIN_FREEZE_F);
    let mut out = ThermalSecond {
        f_low,
        share_ac: [0.0; 4],
        share_dc: [0.0; 4],
        bound: [0.0; 4],
        held_err: [0.0; 4],
        held_bound: [0.0; 4],
        rth: dc.rth,
        cth: dc.cth,
        loop_gain,
        f_th,
        f_y,
        f_z,
        det_ratio,
        dy_ratio: [0.0; 4],
        dc_rank_one_err: 0.0,
        richardson,
        richardson_max: u_max,
        e_h,
    };
    for k in 0..4 {
        let (i, j) = (k / 2, k % 2);
        let zf = zfr[(i, j)];
        let dz0 = (zdc[(i, j)] - zh[(i, j)]).abs();
        let e_f = zf.im.abs() * (1.0 + eps) + dz0 * (x_z + (2.0 + kappa) * eps + x_f);
        out.share_ac[k] = (zac[(i, j)] - zf).norm() / zf.norm();
        out.share_dc[k] = (C64::new(zdc[(i, j)], 0.0) - zf).norm() / zf.norm();
        out.bound[k] = (e_fd[(i, j)] + e_f) / zf.norm();
        out.held_err[k] = (C64::new(zh[(i, j)], 0.0) - zf).norm() / zf.norm();
        out.held_bound[k] = (e_fd_held[(i, j)] + zf.im.abs() * (1.0 + eps) + dz0 * x_f) / zf.norm();
        out.dy_ratio[k] = (y_free_ac[(i, j)] - y_frozen_ac[(i, j)]).re / (ydc[(i, j)] - yh[(i, j)]);
    }
    check_catches_factor_two(&out.share_dc, &out.bound)?;
    // The DC change against one thermal node's rank-one form u v^T / (g (1 - L)):
    // u = dI/dT at fixed port voltages, v = dP/dV at fixed temperature, g = 1/rth.
    let pts = &dc.points;
    let uvec = [(tp.held[0] - tm.held[0]) / dt, (tp.held[1] - tm.held[1]) / dt];
    let v = [
        (pts[1].held_power() - pts[2].held_power()) / (pts[1].step.0 - pts[2].step.0),
        (pts[3].held_power() - pts[4].held_power()) / (pts[3].step.1 - pts[4].step.1),
    ];
    let g = 1.0 / dc.rth;
    let mut worst: f64 = 0.0;
    for i in 0..2 {
        for j in 0..2 {
            let d = ydc[(i, j)] - yh[(i, j)];
            let r1 = uvec[i] * v[j] / (g * (1.0 - loop_gain));
            worst = worst.max((d - r1).abs() / d.abs());
        }
    }
    out.dc_rank_one_err = worst;
    Ok(out)
}

/// The second figure of a twin run: reads its AC files and DC points and compares at the
/// twin grid's first frequency.
pub fn twin_second_figure(run: &DeckRun, cfg: &Config) -> Result<ThermalSecond> {
    let grid = twin_freqs(cfg)?;
    let (freqs, free, frozen) = read_twin_ac(&run.dir, &grid)?;
    let dc = read_twin_dc(&run.dir)?;
    let (yf, yz) = (twoport::y2_bn_grounded(&free[0]), twoport::y2_bn_grounded(&frozen[0]));
    thermal_second(freqs[0], &yf, &yz, &dc, cfg.corner.temp)
}

/// The delay deck's grid (issue 9, finding D19): from DELAY_START_HZ, well below the fit grid
/// and where the thermal share at low current is still far above its bound, to DELAY_STOP_HZ,
/// past fT at every fit current (fT is near 24 GHz at 20 uA and above 200 GHz at 2.5 mA), at
/// `delay_per_decade` points a decade.
pub const DELAY_START_HZ: f64 = 1e8;
pub const DELAY_STOP_HZ: f64 = 1e12;
/// The delay grid's least density: the configuration's per_decade where it is larger.
pub const DELAY_MIN_PER_DECADE: u32 = 20;

/// Points a decade of the delay grid: the configuration's per_decade, at least DELAY_MIN_PER_DECADE.
pub fn delay_per_decade(cfg: &Config) -> u32 {
    cfg.frequency.per_decade.max(DELAY_MIN_PER_DECADE)
}

/// The delay deck's grid: DELAY_START_HZ to DELAY_STOP_HZ at `delay_per_decade`.
pub fn delay_freqs(cfg: &Config) -> Vec<f64> {
    log_grid(DELAY_START_HZ, DELAY_STOP_HZ, delay_per_decade(cfg))
}

/// One fit current of the delay deck (issue 9, finding D19): the free device and its
/// frozen-thermal twin at the same bias, over the delay grid (`delay_freqs`).
#[derive(Debug, Clone)]
pub struct DelaySweep {
    pub label: String,
    pub ic_target: f64,
    /// The free device's operating point (checked by `read_op` as the bench's).
    pub op: OpPoint,
    /// The frequencies as ngspice ran them: `delay_freqs` within GRID_REL_TOL.
    pub freqs: Vec<f64>,
    /// Three-port Y (b, c, bn against e) of the free device and of the frozen twin.
    pub y3: Vec<M3>,
    pub y3_frozen: Vec<M3>,
    /// Per frequency the dynamic thermal share, worst over the nine entries that z_unseen
    /// judges (`thermal_shares`, `thermal_shares3`), as a fraction (not percent).
    pub share: Vec<f64>,
    /// The lowest frequency of the grid above which every share is at most
    /// pipeline::THERMAL_SHARE_MAX_PCT (`delay_f_start`).
    pub f_start: f64,
}

/// The files that the delay deck writes for its point `kk` over a grid of `rows`.
pub fn delay_point_files(kk: usize, rows: usize) -> Vec<Expected> {
    vec![
        Expected::record(format!("op_{kk}.txt")),
        Expected::record(format!("frozen_{kk}.txt")),
        Expected::data(format!("delay_{kk}_p1.dat"), rows),
        Expected::data(format!("delay_{kk}_p2.dat"), rows),
        Expected::data(format!("delay_{kk}_p3.dat"), rows),
    ]
}

/// The frozen circuit's records of a delay point, in the order the deck prints them.
const FROZEN_RECORDS: [&str; 6] = ["r_icf", "r_ibf", "r_isf", "r_ief", "r_vcbf", "r_tjf"];

/// The frozen twin stands at the free device's bias when its Ic is within this of the free
/// one's (relative) and its junction temperature rise within this times max(|rise|, 1 K), as
/// `run_twin` asks. Both circuits are one matrix solved to reltol TWIN_RELTOL (1e-9), so a
/// difference past 1e-6 is a circuit that differs, not the solver's rounding.
pub const FROZEN_SAME_REL: f64 = 1e-6;

/// The worst dynamic thermal share over the nine entries that z_unseen judges, at one
/// frequency: Z11, Z12, Z21, Z22 of the two-port with bn on the emitter and Z13, Z23, Z31, Z32,
/// Z33 of the three-port, each |Z(free) - Z(frozen)| / |Z(frozen)|. A share that is not a
/// number fails.
pub fn worst_share9(y_free: &M3, y_frozen: &M3) -> Result<f64> {
    let two = thermal_shares(&twoport::y2_bn_grounded(y_free), &twoport::y2_bn_grounded(y_frozen))?;
    let three = thermal_shares3(y_free, y_frozen)?;
    let mut worst: f64 = 0.0;
    for (k, s) in two.iter().chain(three.iter()).enumerate() {
        if !s.is_finite() {
            bail!("the thermal share of entry {k} of the nine is {s}");
        }
        worst = worst.max(*s);
    }
    Ok(worst)
}

/// f_start of one bias (finding D19, the thermal rule applied per bias): the lowest grid
/// frequency from which every share up to the top of the grid is at most
/// pipeline::THERMAL_SHARE_MAX_PCT (shares as fractions). Fails, naming `label`, when even the
/// top frequency does not pass, and on a share that is negative or not a number, a grid that
/// does not rise, or lengths that differ.
pub fn delay_f_start(label: &str, freqs: &[f64], share: &[f64]) -> Result<f64> {
    let max = crate::pipeline::THERMAL_SHARE_MAX_PCT;
    if freqs.is_empty() || freqs.len() != share.len() {
        bail!("{label}: {} frequencies against {} thermal shares", freqs.len(), share.len());
    }
    for (k, (f, s)) in freqs.iter().zip(share).enumerate() {
        if !(f.is_finite() && *f > 0.0) || (k > 0 && !(*f > freqs[k - 1])) {
            bail!("{label}: grid point {k} ({f:e} Hz) is not a positive frequency above the one before");
        }
        if !(s.is_finite() && *s >= 0.0) {
            bail!("{label}: the thermal share at {f:e} Hz is {s}");
        }
    }
    let mut lowest = None;
    for k in (0..freqs.len()).rev() {
        if 100.0 * share[k] <= max {
            lowest = Some(freqs[k]);
        } else {
            break;
        }
    }
    lowest.ok_or_else(|| {
        let n = freqs.len() - 1;
        anyhow!(
            "{label}: the dynamic thermal share never passes the thermal rule: {:.4}% at the top frequency {:e} Hz (bound {max}%)",
            100.0 * share[n],
            freqs[n]
        )
    })
}

/// Point `kk` of a delay run in `dir`: the free device's operating point (`read_op`), the
/// frozen twin at the same bias (Ic and junction temperature within FROZEN_SAME_REL, VCB within
/// VCB_TOL of the free one's, its terminal currents summing to zero), both circuits' three-port
/// Y over `grid`, the worst share per frequency and f_start.
pub fn read_delay_point(dir: &Path, kk: usize, cfg: &Config, target: f64, grid: &[f64]) -> Result<DelaySweep> {
    let label = format!("delay Ic={target:e} A");
    let op = read_op(dir, kk, cfg, &label, None, Some(target))?;
    let path = dir.join(format!("frozen_{kk}.txt"));
    let r = read_records(&path)?;
    if r.len() != FROZEN_RECORDS.len() {
        bail!("{}: {} records, {} expected", path.display(), r.len(), FROZEN_RECORDS.len());
    }
    let g = |k: &str| rec(&r, &path, k);
    let (icf, tjf, vcbf) = (g("r_icf")?, g("r_tjf")?, g("r_vcbf")?);
    if !((icf / op.ic - 1.0).abs() <= FROZEN_SAME_REL && (tjf - op.tj_rise).abs() <= FROZEN_SAME_REL * op.tj_rise.abs().max(1.0)) {
        bail!(
            "{}: point {kk} ({label}): the frozen twin is not at the free device's bias: Ic {icf} A against {} A, Tj rise {tjf} K against {} K",
            path.display(),
            op.ic,
            op.tj_rise
        );
    }
    if !((vcbf - op.vcb).abs() <= VCB_TOL) {
        bail!("{}: point {kk} ({label}): the frozen twin's VCB {vcbf} V against the free device's {} V", path.display(), op.vcb);
    }
    let terminals = [("Ib", g("r_ibf")?), ("Ic", icf), ("Is", g("r_isf")?), ("Ie", g("r_ief")?)];
    check_kcl(&terminals).map_err(|m| anyhow!("{}: point {kk} ({label}), the frozen twin: {m}", path.display()))?;
    let files = [1, 2, 3].map(|p| format!("delay_{kk}_p{p}.dat"));
    let ctx = || format!("point {kk} ({label})");
    let (freqs, free) = read_excitations(dir, files.clone(), PORT_VECTORS, grid).with_context(ctx)?;
    let (_, frozen) = read_excitations(dir, files, TWIN_FROZEN_VECTORS, grid).with_context(ctx)?;
    let y3: Vec<M3> = free.into_iter().map(twoport::y3_from_excitations).collect();
    let y3_frozen: Vec<M3> = frozen.into_iter().map(twoport::y3_from_excitations).collect();
    let mut share = Vec::with_capacity(freqs.len());
    for (m, f) in freqs.iter().enumerate() {
        share.push(worst_share9(&y3[m], &y3_frozen[m]).with_context(|| format!("{}: at {f:e} Hz", ctx()))?);
    }
    let f_start = delay_f_start(&label, &freqs, &share)?;
    Ok(DelaySweep { label, ic_target: target, op, freqs, y3, y3_frozen, share, f_start })
}

/// The delay deck at every fit current, rising: per bias the free device and its frozen twin
/// over `delay_freqs`, their thermal share and f_start. The run goes through the runner (run
/// folder, .spiceinit, PDK, one thread, cache, log scan); its files are checked like the
/// bench's (missing, short or extra fail).
pub fn run_delay(cfg: &Config, ctx: &RunCtx) -> Result<(DeckRun, Vec<DelaySweep>)> {
    check_signoff_corner(cfg, ctx, env_var)?;
    let grid = delay_freqs(cfg);
    let expected: Vec<Expected> = (0..cfg.bias.ic.len()).flat_map(|kk| delay_point_files(kk, grid.len())).collect();
    let run = run_kind(DeckKind::Delay, cfg, ctx, &expected)?;
    let mut sweeps = Vec::with_capacity(cfg.bias.ic.len());
    for (kk, &it) in cfg.bias.ic.iter().enumerate() {
        sweeps.push(read_delay_point(&run.dir, kk, cfg, it, &grid).with_context(|| format!("configuration {}: delay deck", cfg.name))?);
    }
    Ok((run, sweeps))
}

/// How `delay_h21` takes h21 from a delay sweep's three-port.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum H21Deembed {
    /// The placed pads of the configuration subtracted (`twoport::deembed_y3`), bn on the
    /// emitter: h21 = Y21/Y11 of the two-port.
    Pads,
    /// The placed pads subtracted, then the placed series wiring (rb + j w lb, re + j w le,
    /// rc + j w lc) taken off the two-port's Z with bn open, Z - [[Zb + Ze, Ze], [Ze, Zc + Ze]]:
    /// exact with bn open, where no current leaves by the substrate pin, so that the wiring is
    /// a T in series with the device's three terminals. h21 of the device alone, bn open.
    PadsAndSeries,
}

/// h21 of the free device of a delay sweep per frequency, de-embedded of the configuration's
/// placed wiring as `how` says.
pub fn delay_h21(cfg: &Config, s: &DelaySweep, how: H21Deembed) -> Result<Vec<C64>> {
    let w = &cfg.wiring;
    let mut out = Vec::with_capacity(s.freqs.len());
    for (f, y3) in s.freqs.iter().zip(&s.y3) {
        let wv = 2.0 * std::f64::consts::PI * f;
        let y = twoport::deembed_y3(y3, &twoport::pad_y2(w.cpbe, w.cpbc, w.cpce, wv));
        let h = match how {
            H21Deembed::Pads => twoport::h21_from_y(&twoport::y2_bn_grounded(&y)),
            H21Deembed::PadsAndSeries => {
                let z = twoport::z2_bn_open(&y).with_context(|| format!("{}: at {f:e} Hz", s.label))?;
                let (zb, ze, zc) = (C64::new(w.rb, wv * w.lb), C64::new(w.re, wv * w.le), C64::new(w.rc, wv * w.lc));
                let zd = z - M2::new(zb + ze, ze, ze, zc + ze);
                twoport::h21_from_y(&twoport::z_to_y(&zd).with_context(|| format!("{}: at {f:e} Hz", s.label))?)
            }
        };
        if !(h.re.is_finite() && h.im.is_finite()) {
            bail!("{}: h21 at {f:e} Hz is not finite", s.label);
        }
        out.push(h);
    }
    Ok(out)
}

/// The frequency where |h21| first falls through 1: the first grid interval with |h21| >= 1 at
/// its lower end and below 1 at its upper end, interpolated linearly in (ln f, ln |h21|)
/// (exact for a roll-off of constant slope in dB a decade); a grid point where |h21| is exactly
/// 1 is its own answer. Fails by name when |h21| never falls through 1 on the grid, and on a
/// grid that does not rise, lengths that differ, fewer than two points, or an h21 that is zero
/// or not finite.
pub fn h21_unity_crossing(freqs: &[f64], h21: &[C64]) -> Result<f64> {
    if freqs.len() != h21.len() {
        bail!("h21 unity crossing: {} frequencies against {} values of h21", freqs.len(), h21.len());
    }
    if freqs.len() < 2 {
        bail!("h21 unity crossing: {} points, two at least", freqs.len());
    }
    let mut mag = Vec::with_capacity(h21.len());
    for (k, (f, h)) in freqs.iter().zip(h21).enumerate() {
        if !(f.is_finite() && *f > 0.0) || (k > 0 && !(*f > freqs[k - 1])) {
            bail!("h21 unity crossing: grid point {k} ({f:e} Hz) is not a positive frequency above the one before");
        }
        let m = h.norm();
        if !(m.is_finite() && m > 0.0) {
            bail!("h21 unity crossing: |h21| at {f:e} Hz is {m}");
        }
        mag.push(m);
    }
    for k in 0..mag.len() - 1 {
        if mag[k] >= 1.0 && mag[k + 1] < 1.0 {
            if mag[k] == 1.0 {
                return Ok(freqs[k]);
            }
            let (x0, x1) = (freqs[k].ln(), freqs[k + 1].ln());
            let (y0, y1) = (mag[k].ln(), mag[k + 1].ln());
            return Ok((x0 - y0 * (x1 - x0) / (y1 - y0)).exp());
        }
    }
    let n = mag.len() - 1;
    bail!(
        "h21 unity crossing: |h21| does not fall through 1 between {:e} Hz and {:e} Hz (|h21| {:.4e} to {:.4e})",
        freqs[0],
        freqs[n],
        mag[0],
        mag[n]
    )
}

fn is_spice_name(s: &str) -> bool {
    let mut c = s.chars();
    matches!(c.next(), Some(ch) if ch.is_ascii_alphabetic()) && c.all(|ch| ch.is_ascii_alphanumeric() || ch == '_')
}

/// The cell netlist: the device and its placed wiring as `.subckt <name> c b e s`.
pub fn write_dut(cfg: &Config, name: &str) -> Result<String> {
    if !is_spice_name(name) {
        bail!("cell name `{name}`: a letter, then letters, digits or _");
    }
    let mut v = Vars::new();
    device_vars(&mut v, cfg);
    set(&mut v, "name", name.to_string());
    Ok(deck::render("dut.sp.tpl", &v)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cfg() -> Config {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/npn13g2_nx1_typ.toml");
        Config::load(&p).unwrap()
    }

    fn plain() -> RunCtx {
        RunCtx { root: PathBuf::from("/nonexistent"), header: None, netlist: None }
    }

    #[test]
    fn every_deck_renders() {
        let c = cfg();
        for k in [DeckKind::Open, DeckKind::Bench, DeckKind::Reference, DeckKind::Twin] {
            let t = render_deck(k, &c, &plain()).unwrap();
            assert!(t.contains("set num_threads=1") && t.contains("option numdgt=15"), "{k:?}");
            assert!(t.contains("\n.lib cornerHBT.lib hbt_typ\n") && t.contains("\n.temp 2.7000000000000000e1\n"), "{k:?}");
            assert!(t.contains("\n* .include \"none\"\n"), "{k:?}");
        }
        let s = RunCtx {
            root: "/x".into(),
            header: Some("/so/header.spice".into()),
            netlist: Some("/so/cells.spice".into()),
        };
        let t = render_deck(DeckKind::Bench, &c, &s).unwrap();
        assert!(t.contains("\n* .lib cornerHBT.lib") && t.contains("\n* .temp "));
        assert!(t.contains("\n.include \"/so/header.spice\"\n.include \"/so/cells.spice\"\n"));
        assert!(!t.lines().any(|l| l.trim_start().to_ascii_lowercase().starts_with(".temp")));
    }

    #[test]
    fn signoff_corner_is_checked() {
        let c = cfg();
        let s = RunCtx { root: "/x".into(), header: Some("/h".into()), netlist: Some("/n".into()) };
        let env = |t: &'static str, h: &'static str| move |k: &str| match k {
            "SIGNOFF_TEMP" => Some(t.to_string()),
            "SIGNOFF_HBT" => Some(h.to_string()),
            _ => None,
        };
        check_signoff_corner(&c, &s, env("27", "typ")).unwrap();
        let e = check_signoff_corner(&c, &s, env("85", "typ")).unwrap_err().to_string();
        assert!(e.contains("corner.temp = 27 differs from SIGNOFF_TEMP = 85"), "{e}");
        let e = check_signoff_corner(&c, &s, env("27.000001", "typ")).unwrap_err().to_string();
        assert!(e.contains("corner.temp"), "{e}");
        let e = check_signoff_corner(&c, &s, env("27", "wcs")).unwrap_err().to_string();
        assert!(e.contains("corner.hbt = `typ` differs from SIGNOFF_HBT = `wcs`"), "{e}");
        let e = check_signoff_corner(&c, &s, env("hot", "typ")).unwrap_err().to_string();
        assert!(e.contains("SIGNOFF_TEMP = `hot` is not a number"), "{e}");
        let e = check_signoff_corner(&c, &s, |_| None).unwrap_err().to_string();
        assert!(e.contains("SIGNOFF_TEMP is required"), "{e}");
        // outside sign-off the variables are not read
        check_signoff_corner(&c, &plain(), env("85", "wcs")).unwrap();
    }

    #[test]
    fn grids() {
        let c = cfg();
        let fit = c.fit_freqs();
        let r = reference_freqs(&c);
        assert_eq!(r.len(), 2 * fit.len() - 1);
        assert_eq!(r[0], fit[0]);
        assert_eq!(*r.last().unwrap(), *fit.last().unwrap());
        let t = twin_freqs(&c).unwrap();
        assert!((t[0] / (c.frequency.start / TWIN_START_BELOW_FIT) - 1.0).abs() < 1e-12);
        // start/100 and start lie on the twin grid
        for f0 in [c.frequency.start / 100.0, c.frequency.start] {
            assert!(t.iter().any(|f| (f / f0 - 1.0).abs() < 1e-12), "{f0}");
        }
        assert!((t.last().unwrap() / fit.last().unwrap() - 1.0).abs() < 1e-9);
        check_grid("x", &fit, &fit).unwrap();
        let mut off = fit.clone();
        off[3] *= 1.0 + 2e-9;
        assert!(check_grid("x", &off, &fit).unwrap_err().to_string().contains("grid point 3"));
        let e = check_grid("x", &fit[..fit.len() - 1], &fit).unwrap_err().to_string();
        assert!(e.contains("29 points"), "{e}");
    }

    #[test]
    fn records_parse_strictly() {
        let d = std::env::temp_dir().join(format!("radiohbt-rec-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let p = d.join("op_0.txt");
        std::fs::write(&p, "const.r_ic = 1.5e-03\nr_ib = 2e-6\n").unwrap();
        let r = read_records(&p).unwrap();
        assert_eq!(r["r_ic"], 1.5e-3);
        for (bad, want) in [
            ("r_ic = 1\nr_ic = 2\n", "line 2: `r_ic` given twice"),
            ("r_ic 1\n", "line 1: not `name = value`"),
            ("r_ic = x1\n", "line 1: `x1` is not a number"),
            ("r_ic = nan\n", "not finite"),
        ] {
            std::fs::write(&p, bad).unwrap();
            let e = read_records(&p).unwrap_err().to_string();
            assert!(e.contains(want), "{bad:?}: {e}");
        }
        let e = read_records(&d.join("none.txt")).unwrap_err().to_string();
        assert!(e.contains("none.txt: cannot read"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    /// An op record file of a hot point at `ic`, VCB 0.5 V, with the terminal currents given.
    fn op_text(kv: &[(&str, String)]) -> String {
        let mut m: BTreeMap<String, String> = BTreeMap::new();
        for (k, v) in [
            ("r_target", "3e-4"),
            ("r_vr", "0"),
            ("r_steps", "4"),
            ("r_ic", "3.0000001e-4"),
            ("r_ib", "1e-6"),
            ("r_is", "-2e-12"),
            ("r_ie", "-3.01000008e-4"),
            ("r_vbe", "0.85"),
            ("r_vce", "1.35"),
            ("r_vcb", "0.50000001"),
            ("r_tj", "4.5"),
            ("r_gm", "0.011"),
        ] {
            m.insert(k.into(), v.into());
        }
        for k in SHOW_INSTANCE {
            m.insert(format!("i_{k}"), "1e-3".into());
        }
        for k in SHOW_MODEL {
            m.insert(format!("m_{k}"), "1".into());
        }
        for (k, v) in kv {
            m.insert(k.to_string(), v.clone());
        }
        m.iter().map(|(k, v)| format!("{k} = {v}\n")).collect()
    }

    fn op_dir(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("radiohbt-op-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    fn hot(d: &Path, kv: &[(&str, String)]) -> Result<OpPoint> {
        std::fs::write(d.join("op_3.txt"), op_text(kv)).unwrap();
        read_op(d, 3, &cfg(), "fit Ic=3e-4 A", None, Some(3e-4))
    }

    #[test]
    fn an_operating_point_is_judged_on_its_own_terms() {
        let d = op_dir("own");
        let op = hot(&d, &[]).unwrap();
        assert_eq!((op.ic, op.tj_rise, op.steps), (3.0000001e-4, 4.5, Some(4)));
        let err = |kv: &[(&str, String)]| format!("{:#}", hot(&d, kv).unwrap_err());
        // off its target: just past the search's tolerance fails by name, just inside passes
        let ie = |ic: f64| format!("{:e}", -(ic + 1e-6 - 2e-12));
        for f in [1.0 + 1.01e-4, 1.0 - 1.01e-4] {
            let ic = 3e-4 * f;
            let e = err(&[("r_ic", format!("{ic:e}")), ("r_ie", ie(ic))]);
            assert!(e.contains("point 3 (fit Ic=3e-4 A): Ic") && e.contains("is not within 0.0001 of 0.0003 A"), "{e}");
        }
        for f in [1.0 + 0.99e-4, 1.0 - 0.99e-4] {
            let ic = 3e-4 * f;
            hot(&d, &[("r_ic", format!("{ic:e}")), ("r_ie", ie(ic))]).unwrap();
        }
        // VCB off its value by just more than its tolerance
        let e = err(&[("r_vcb", "0.50010002".into())]);
        assert!(e.contains("point 3 (fit Ic=3e-4 A): VCB 0.50010002 V"), "{e}");
        hot(&d, &[("r_vcb", "0.50009998".into())]).unwrap();
        // a junction temperature that is not finite
        for bad in ["nan", "inf", "-inf"] {
            let e = err(&[("r_tj", bad.into())]);
            assert!(e.contains("point 3 (fit Ic=3e-4 A): the junction temperature rise r_tj") && e.contains("is not finite"), "{e}");
        }
        // another record that is not finite, one missing, one garbled
        let e = err(&[("r_gm", "nan".into())]);
        assert!(e.contains("point 3 (fit Ic=3e-4 A): `r_gm` = NaN is not finite"), "{e}");
        std::fs::write(d.join("op_3.txt"), op_text(&[]).replace("r_ie = -3.01000008e-4\n", "")).unwrap();
        let e = format!("{:#}", read_op(&d, 3, &cfg(), "fit Ic=3e-4 A", None, Some(3e-4)).unwrap_err());
        assert!(e.contains("no record `r_ie`"), "{e}");
        std::fs::write(d.join("op_3.txt"), op_text(&[]).replace("r_ie = ", "r_ie ")).unwrap();
        assert!(read_op(&d, 3, &cfg(), "fit Ic=3e-4 A", None, Some(3e-4)).is_err());
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn terminal_currents_that_do_not_sum_to_zero_fail() {
        let d = op_dir("kcl");
        // the emitter current short by just more than the bound (1e-13 A + 1e-9 of 3.01e-4 A), then
        // by just less
        let bound = KCL_ABS_A + KCL_REL * 3.01000008e-4;
        let e = format!("{:#}", hot(&d, &[("r_ie", format!("{:e}", -3.01000008e-4 + 1.05 * bound))]).unwrap_err());
        assert!(e.contains("point 3 (fit Ic=3e-4 A): terminal currents Ib 1e-6 A, Ic 3.0000001e-4 A"), "{e}");
        assert!(e.contains("beyond"), "{e}");
        hot(&d, &[("r_ie", format!("{:e}", -3.01000008e-4 + 0.95 * bound))]).unwrap();
        // a record of the wrong sign
        assert!(hot(&d, &[("r_is", "2e-12".into())]).is_err());
        std::fs::remove_dir_all(&d).unwrap();
        // the bound follows the largest current wherever it stands, in either order
        for (a, b) in [(1e-3, -1e-3 - 1.5e-12), (-1e-3 - 1.5e-12, 1e-3)] {
            let e = check_kcl(&[("Ia", a), ("Ib", b)]).unwrap_err();
            assert!(e.contains("sum to"), "{e}");
        }
        for (a, b) in [(1e-3, -1e-3 - 0.5e-12), (-1e-3 - 0.5e-12, 1e-3)] {
            check_kcl(&[("Ia", a), ("Ib", b)]).unwrap();
        }
        // at pA currents the absolute part rules: 1.1e-13 A off fails, 0.9e-13 A passes
        assert!(check_kcl(&[("Ia", 2e-12), ("Ib", -2e-12 + 1.1e-13)]).is_err());
        check_kcl(&[("Ia", 2e-12), ("Ib", -2e-12 + 0.9e-13)]).unwrap();
        assert!(check_kcl(&[("Ia", f64::NAN), ("Ib", 0.0)]).is_err());
    }

    #[test]
    fn a_cold_point_off_its_volts_fails_by_name() {
        let d = op_dir("cold");
        let cold = |vbe: &str| {
            let t = op_text(&[
                ("r_target", "0".into()),
                ("r_vr", "0.5".into()),
                ("r_steps", "0".into()),
                ("r_ic", "1e-12".into()),
                ("r_ib", "-2e-12".into()),
                ("r_is", "0".into()),
                ("r_ie", "1e-12".into()),
                ("r_vbe", vbe.into()),
                ("r_vcb", "0.5".into()),
                ("r_tj", "1e-11".into()),
            ]);
            std::fs::write(d.join("op_2.txt"), t).unwrap();
            read_op(&d, 2, &cfg(), "cold VR=0.5 V", Some(0.5), None)
        };
        cold("-0.5009").unwrap();
        let e = format!("{:#}", cold("-0.5011").unwrap_err());
        assert!(e.contains("cold point 2 (cold VR=0.5 V): VBE -0.5011 V"), "{e}");
        // asked to be neither cold nor hot: refused, not a crash
        let e = format!("{:#}", read_op(&d, 2, &cfg(), "x", None, None).unwrap_err());
        assert!(e.contains("both cold and hot, or neither"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn dut_names_are_checked() {
        let c = cfg();
        let t = write_dut(&c, "npn13g2_nx1_cell").unwrap();
        assert!(t.contains(".subckt npn13g2_nx1_cell c b e s\n") && t.contains(".ends npn13g2_nx1_cell"));
        for bad in ["", "1cell", "a b", "a\nb", "a.b"] {
            assert!(write_dut(&c, bad).is_err(), "{bad:?}");
        }
    }

    // The second figure of the thermal share, on a synthetic self-heated device whose AC and DC
    // are known in closed form: port currents Ic = e + go (V2 - V20), Ib = e exp(kb T) / beta
    // with e = I0 exp((V1 - V10)/vt + kt T) (1 + (V2 - V20)/va), T the temperature rise, the power
    // V1 Ib + V2 Ic, and at DC T = rth P. vt = 50 mV: with the loop, the free device's current
    // still rises less steeply than exp(V/Vt) at 27 degC, as a degenerated junction's does.
    struct Synth {
        i0: f64,
        v10: f64,
        v20: f64,
        vt: f64,
        kt: f64,
        kb: f64,
        va: f64,
        go: f64,
        beta: f64,
        rth: f64,
        cth: f64,
    }

    const SYNTH: Synth =
        Synth { i0: 2.5e-3, v10: 0.9, v20: 1.4, vt: 0.05, kt: 0.003, kb: 0.002, va: 50.0, go: 1e-4, beta: 120.0, rth: 1e4, cth: 1e-12 };

    impl Synth {
        fn e(&self, v1: f64, v2: f64, t: f64) -> f64 {
            self.i0 * ((v1 - self.v10) / self.vt + self.kt * t).exp() * (1.0 + (v2 - self.v20) / self.va)
        }
        fn cur(&self, v1: f64, v2: f64, t: f64) -> [f64; 4] {
            let e = self.e(v1, v2, t);
            let (ib, ic) = (e * (self.kb * t).exp() / self.beta, e + self.go * (v2 - self.v20));
            [ib, ic, 0.0, -(ib + ic)]
        }
        fn power(&self, v1: f64, v2: f64, t: f64) -> f64 {
            let c = self.cur(v1, v2, t);
            v1 * c[0] + v2 * c[1]
        }
        /// The DC temperature rise: T = rth P(V, T), by Newton.
        fn rise(&self, v1: f64, v2: f64) -> f64 {
            let mut t = 0.0;
            for _ in 0..100 {
                let f = t - self.rth * self.power(v1, v2, t);
                let c = self.cur(v1, v2, t);
                let dpdt = (self.kt + self.kb) * v1 * c[0] + self.kt * v2 * (c[1] - self.go * (v2 - self.v20));
                t -= f / (1.0 - self.rth * dpdt);
            }
            t
        }
        fn dc(&self) -> TwinDc {
            let tj = self.rise(self.v10, self.v20);
            let points = fd_steps()
                .into_iter()
                .map(|(db, dcv, dt)| {
                    let (v1, v2) = (self.v10 + db, self.v20 + dcv);
                    let tf = self.rise(v1, v2);
                    FdPoint {
                        step: (db, dcv, dt),
                        free: self.cur(v1, v2, tf),
                        held: self.cur(v1, v2, tj + dt),
                        held_pins: [v1, v2, 0.0, 0.0],
                        free_tj: tf,
                        held_tj: tj + dt,
                    }
                })
                .collect();
            TwinDc { rth: self.rth, cth: self.cth, tj, points }
        }
        /// At the bias: G = dI/dV at fixed T, u = dI/dT, v = dP/dV, c = dP/dT.
        fn small_signal(&self) -> (R2, [f64; 2], [f64; 2], f64) {
            let (v1, v2) = (self.v10, self.v20);
            let t = self.rise(v1, v2);
            let e = self.e(v1, v2, t);
            let x = e / (1.0 + (v2 - self.v20) / self.va);
            let kb = (self.kb * t).exp() / self.beta;
            let g = R2::new(e * kb / self.vt, x * kb / self.va, e / self.vt, x / self.va + self.go);
            let c = self.cur(v1, v2, t);
            let u = [(self.kt + self.kb) * c[0], self.kt * e];
            let v = [c[0] + v1 * g[(0, 0)] + v2 * g[(1, 0)], c[1] + v1 * g[(0, 1)] + v2 * g[(1, 1)]];
            (g, u, v, v1 * u[0] + v2 * u[1])
        }
        /// AC Y at f of the free device (the loop with `sign` +1 as at DC, -1 reversed) and of
        /// the frozen one, with 1 fF and 2 fF of electrical capacitance at the ports.
        fn ac(&self, f: f64, sign: f64) -> (M2, M2) {
            let (g, u, v, c) = self.small_signal();
            let w = 2.0 * std::f64::consts::PI * f;
            let jw = C64::new(0.0, w);
            let cap = [[3e-15, -1e-15], [-1e-15, 3e-15]];
            let gth = 1.0 / self.rth;
            let y = |den: C64, s: f64| {
                M2::from_fn(|i, j| C64::new(g[(i, j)], 0.0) + jw * cap[i][j] + s * u[i] * v[j] / den)
            };
            let free = y(C64::new(gth - sign * c, 0.0) + jw * self.cth, sign);
            let frozen = y(C64::new(gth - c, 0.0) + jw * (self.cth + TWIN_FREEZE_F), 1.0);
            (free, frozen)
        }
        fn loop_gain(&self) -> f64 {
            self.rth * self.small_signal().3
        }
    }

    #[test]
    fn second_figure_agrees_where_ac_and_dc_solve_one_network() {
        let s = &SYNTH;
        let (free, frozen) = s.ac(100.0, 1.0);
        let r = thermal_second(100.0, &free, &frozen, &s.dc(), 27.0).unwrap();
        let (k, d, b) = r.worst();
        assert!(d <= b, "Z{k}: {d:e} against {b:e}");
        for k in 0..4 {
            assert!(r.share_dc[k] > 0.05, "{:?}", r.share_dc);
            assert!(r.held_err[k] <= r.held_bound[k], "{r:?}");
            assert!((r.dy_ratio[k] - 1.0).abs() < 1e-3, "{r:?}");
        }
        assert!((r.loop_gain / s.loop_gain() - 1.0).abs() < 1e-5, "{} {}", r.loop_gain, s.loop_gain());
        assert!(r.loop_gain > 0.1 && r.loop_gain < 0.3, "{}", r.loop_gain);
        assert!(r.dc_rank_one_err < 1e-3, "{}", r.dc_rank_one_err);
        assert!(r.richardson <= r.richardson_max && r.richardson > 0.0);
        assert!((r.f_th - 1.0 / (2.0 * std::f64::consts::PI * 1e4 * 1e-12)).abs() < 1.0);
    }

    #[test]
    fn second_figure_catches_the_loop_with_the_opposite_sign() {
        let s = &SYNTH;
        let (free, frozen) = s.ac(100.0, -1.0);
        let r = thermal_second(100.0, &free, &frozen, &s.dc(), 27.0).unwrap();
        let (_, d, b) = r.worst();
        assert!(d > 10.0 * b, "{d:e} against {b:e}");
        let l = s.loop_gain();
        for k in 0..4 {
            assert!((r.dy_ratio[k] + (1.0 - l) / (1.0 + l)).abs() < 1e-3, "{r:?}");
        }
        // a miss that is not listed fails
        let e = crate::listed::judge("", "twin_share_vs_dc", 100.0 * d, 100.0 * b).unwrap_err().to_string();
        assert!(e.contains("not listed"), "{e}");
        // the thermal change of the AC Y doubled: the bound catches it
        let (free, frozen) = s.ac(100.0, 1.0);
        let doubled = frozen + (free - frozen) * C64::new(2.0, 0.0);
        let r = thermal_second(100.0, &doubled, &frozen, &s.dc(), 27.0).unwrap();
        let (_, d, b) = r.worst();
        assert!(d > b, "{d:e} against {b:e}");
    }

    fn second(share_ac: [f64; 4], bound: [f64; 4]) -> ThermalSecond {
        ThermalSecond {
            f_low: 100.0,
            share_ac,
            share_dc: [1.0; 4],
            bound,
            held_err: [0.0; 4],
            held_bound: [1.0; 4],
            rth: 1.0,
            cth: 1.0,
            loop_gain: 0.0,
            f_th: 1.0,
            f_y: 1.0,
            f_z: 1.0,
            det_ratio: 1.0,
            dy_ratio: [1.0; 4],
            dc_rank_one_err: 0.0,
            richardson: 0.0,
            richardson_max: 1.0,
            e_h: 1.0,
        }
    }

    #[test]
    fn worst_entry_is_the_one_furthest_past_its_bound_in_both_orders() {
        // differences 0.3 (bound 0.2, 1.5 times) and 0.2 (bound 0.1, 2 times): the second is worst
        let a = second([1.3, 1.2, 1.0, 1.0], [0.2, 0.1, 0.1, 0.1]);
        assert_eq!(a.worst(), (1, 0.19999999999999996, 0.1));
        let b = second([1.2, 1.3, 1.0, 1.0], [0.1, 0.2, 0.1, 0.1]);
        assert_eq!(b.worst().0, 0);
        // a difference that is not a number is the worst
        let c = second([1.3, 1.0, f64::NAN, 1.0], [0.2, 0.1, 0.1, 0.1]);
        assert_eq!(c.worst().0, 2);
    }

    #[test]
    fn second_figure_limits_just_inside_and_past() {
        // the steepest junction's O(h^2) term: at 1 mV and 25.865 mV about 2.49e-4
        let lim = fd_exponential_term(1e-3, 0.025865);
        assert!((lim / 2.4915e-4 - 1.0).abs() < 1e-3, "{lim}");
        let a = R2::new(1.0, 2.0, 3.0, 4.0);
        let inside = a + R2::new(3.0 * lim * (1.0 - 1e-9), 0.0, 0.0, 0.0);
        let past = a + R2::new(0.0, 0.0, 0.0, 4.0 * 3.0 * lim * (1.0 + 1e-9));
        check_step_term("x", &a, &inside, lim).unwrap();
        let e = check_step_term("x", &a, &past, lim).unwrap_err().to_string();
        assert!(e.contains("Y22"), "{e}");
        assert!(check_step_term("x", &a, &R2::new(f64::NAN, 2.0, 3.0, 4.0), lim).is_err());
        // the bound must stay below half the share
        check_catches_factor_two(&[2.0; 4], &[0.999_999_999, 0.1, 0.1, 0.1]).unwrap();
        let e = check_catches_factor_two(&[2.0; 4], &[0.1, 0.1, 1.0, 0.1]).unwrap_err().to_string();
        assert!(e.contains("Z21") && e.contains("factor of 2"), "{e}");
        assert!(check_catches_factor_two(&[2.0; 4], &[0.1, f64::NAN, 0.1, 0.1]).is_err());
        // the loop gain below 1
        check_loop_gain(0.999_999).unwrap();
        assert!(check_loop_gain(1.0).is_err() && check_loop_gain(f64::NAN).is_err());
        // the inverse's perturbation bound while |Z| e has spectral radius below 1/2
        inverse_perturbation_bound(&R2::identity(), &R2::from_diagonal_element(0.499_999)).unwrap();
        assert!(inverse_perturbation_bound(&R2::identity(), &R2::from_diagonal_element(0.5)).is_err());
        assert!(inverse_perturbation_bound(&R2::zeros(), &R2::from_diagonal_element(0.1)).is_err());
        // and it holds at every corner of the box |dY| <= e
        let y = R2::new(2.0, 0.7, 1.1, 3.0);
        let e = R2::new(0.02, 0.01, 0.03, 0.015);
        let b = inverse_perturbation_bound(&y, &e).unwrap();
        let z = y.try_inverse().unwrap();
        for s in 0..16 {
            let sg = |k: usize| if s >> k & 1 == 1 { 1.0 } else { -1.0 };
            let dy = R2::new(sg(0) * e[(0, 0)], sg(1) * e[(0, 1)], sg(2) * e[(1, 0)], sg(3) * e[(1, 1)]);
            let d = ((y + dy).try_inverse().unwrap() - z).abs();
            // the majorant is reached at the corner whose signs match Z's; 1e-12 for rounding
            assert!(d.iter().zip(b.iter()).all(|(a, b)| *a <= b * (1.0 + 1e-12)), "{d:?} against {b:?}");
        }
        assert!(fd_y(&SYNTH.dc(), false, 3).is_err());
    }

    /// Writes a TwinDc as the deck's record files into `d`; `edit` changes the text of one file.
    fn write_dc(d: &Path, dc: &TwinDc, edit: impl Fn(usize, String) -> String) {
        let op = format!("r_tj = {:e}\nm_rth = {:e}\nm_cth = {:e}\nr_ic = 1\n", dc.tj, dc.rth, dc.cth);
        std::fs::write(d.join("op_twin.txt"), op).unwrap();
        for (k, p) in dc.points.iter().enumerate() {
            let v = [
                p.step.0, p.step.1, p.step.2, p.free[0], p.free[1], p.free[2], p.free[3], p.free_tj, p.held[0], p.held[1],
                p.held[2], p.held[3], p.held_pins[0], p.held_pins[1], p.held_pins[2], p.held_pins[3], p.held_tj,
            ];
            let text: String = FD_RECORDS.iter().zip(v).map(|(n, x)| format!("{n} = {x:e}\n")).collect();
            std::fs::write(d.join(format!("fd_{k}.txt")), edit(k, text)).unwrap();
        }
    }

    #[test]
    fn twin_dc_points_are_read_strictly() {
        let d = op_dir("twin-dc");
        let dc = SYNTH.dc();
        write_dc(&d, &dc, |_, t| t);
        assert_eq!(read_twin_dc(&d).unwrap(), dc);
        let fails = |edit: &dyn Fn(usize, String) -> String, what: &str| {
            write_dc(&d, &dc, edit);
            let e = format!("{:#}", read_twin_dc(&d).unwrap_err());
            assert!(e.contains(what), "{what}: {e}");
        };
        let line = |t: &str, name: &str| t.lines().find(|l| l.starts_with(&format!("{name} ="))).unwrap().to_string();
        fails(&|k, t| if k == 3 { t.replace(&line(&t, "f_ic"), "f_ic = nan") } else { t }, "not finite");
        fails(&|k, t| if k == 4 { t.replace(&line(&t, "h_vcd"), "") } else { t }, "no record `h_vcd`");
        fails(&|k, t| if k == 2 { t + "extra = 1\n" } else { t }, "18 records, 17 expected");
        fails(&|k, t| if k == 2 { t.replace(&line(&t, "f_ib"), "f_ib = x1") } else { t }, "is not a number");
        fails(&|k, t| if k == 6 { t.replace(&line(&t, "fd_vb"), "fd_vb = 1e-3") } else { t }, "point 6 records steps");
        fails(&|k, t| if k == 1 { t.replace(&line(&t, "h_ie"), "h_ie = 0") } else { t }, "point 1, the held device");
        fails(&|k, t| if k == 9 { t.replace(&line(&t, "h_tj"), &format!("h_tj = {:e}", dc.tj)) } else { t }, "the held device is at");
        fails(
            &|k, t| {
                if k == 0 {
                    let p = &dc.points[0];
                    let ib = p.held[0] * 1.00001;
                    t.replace(&line(&t, "h_ib"), &format!("h_ib = {ib:e}"))
                        .replace(&line(&t, "h_ie"), &format!("h_ie = {:e}", -(ib + p.held[1])))
                } else {
                    t
                }
            },
            "at the bias the held device's Ib",
        );
        write_dc(&d, &dc, |_, t| t);
        std::fs::remove_file(d.join("fd_10.txt")).unwrap();
        assert!(format!("{:#}", read_twin_dc(&d).unwrap_err()).contains("fd_10.txt"));
        write_dc(&d, &dc, |_, t| t);
        std::fs::write(d.join("op_twin.txt"), format!("r_tj = {:e}\nm_rth = 1e4\n", dc.tj)).unwrap();
        assert!(format!("{:#}", read_twin_dc(&d).unwrap_err()).contains("no record `m_cth`"));
        // an instance without self-heating reads, and has nothing to compare
        std::fs::write(d.join("op_twin.txt"), format!("r_tj = {:e}\nm_rth = 0\nm_cth = 1e-12\n", dc.tj)).unwrap();
        let cold = read_twin_dc(&d).unwrap();
        let (free, frozen) = SYNTH.ac(100.0, 1.0);
        let e = thermal_second(100.0, &free, &frozen, &cold, 27.0).unwrap_err().to_string();
        assert!(e.contains("no self-heating"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn twin_deck_steps_and_lists() {
        let steps = fd_steps();
        assert_eq!(steps.len(), 11);
        assert_eq!(steps[0], (0.0, 0.0, 0.0));
        assert_eq!((steps[5].0, steps[6].0, steps[7].1, steps[8].1), (2e-3, -2e-3, 2e-3, -2e-3));
        let t = render_deck(DeckKind::Twin, &cfg(), &plain()).unwrap();
        // negative steps stay separate values of compose
        assert!(t.contains("\ncompose s_fdvb values 0 (0.0000000000000000e0) (1.0000000000000000e-3) (-1.0000000000000000e-3) "), "{t}");
        assert!(t.contains("\nCthf tf 0 1.0000000000000000e0\n") && t.contains("\nvth th 0 dc 0\n"));
        assert!(t.contains("\noption reltol=1.0000000000000001e-9 vntol=9.9999999999999998e-13 abstol=1.0000000000000001e-15\n"), "{t}");
        assert!(t.contains("ac dec 20 1.0000000000000000e2 "), "{t}");
    }

    #[test]
    fn port3_thermal_shares_read_each_entry_where_it_is() {
        use crate::twoport::C64;
        // A three-port Z with every entry different (diagonally dominant: its condition is near 1,
        // so the two inversions each way leave some 1e-15, a thousandth of the 1e-12 asserted);
        // the free one differs in Z31 alone by 1 %,
        // then in Z23 alone by 2 %.
        let z = M3::from_fn(|r, c| C64::new(if r == c { 100.0 } else { 0.0 } + 10.0 + (3 * r + c) as f64, 1.0 + (r * r) as f64 - c as f64));
        let y = z.try_inverse().unwrap();
        let mut zf = z;
        zf[(2, 0)] *= C64::new(1.01, 0.0);
        let s = thermal_shares3(&zf.try_inverse().unwrap(), &y).unwrap();
        assert!((s[2] - 0.01).abs() < 1e-12 && s.iter().enumerate().all(|(k, v)| k == 2 || v.abs() < 1e-12), "{s:?}");
        let mut zf = z;
        zf[(1, 2)] *= C64::new(1.0, 0.02);
        let s = thermal_shares3(&zf.try_inverse().unwrap(), &y).unwrap();
        assert!((s[1] - 0.02).abs() < 1e-12 && s.iter().enumerate().all(|(k, v)| k == 1 || v.abs() < 1e-12), "{s:?}");
        assert!(thermal_shares3(&M3::zeros(), &y).is_err());
    }
}
