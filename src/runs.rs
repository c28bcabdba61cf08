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
const RECORDS: [&str; 10] = ["r_target", "r_vr", "r_steps", "r_ic", "r_ib", "r_vbe", "r_vce", "r_vcb", "r_tj", "r_gm"];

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
}

impl DeckKind {
    pub fn name(self) -> &'static str {
        match self {
            DeckKind::Open => "open",
            DeckKind::Bench => "bench",
            DeckKind::Reference => "reference",
            DeckKind::Twin => "twin",
        }
    }
    pub fn template(self) -> &'static str {
        match self {
            DeckKind::Open => "open.sp.tpl",
            DeckKind::Bench => "bench.sp.tpl",
            DeckKind::Reference => "reference.sp.tpl",
            DeckKind::Twin => "twin.sp.tpl",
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

/// The grid of the twin: from start/100 to the top of the fit grid, per_decade a decade.
pub fn twin_freqs(cfg: &Config) -> Result<Vec<f64>> {
    Ok(log_grid(cfg.frequency.start / 100.0, fit_top(cfg)?, cfg.frequency.per_decade))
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
            set(&mut v, "fstart_twin", num(cfg.frequency.start / 100.0));
            let top_ic = *cfg.bias.ic.last().ok_or_else(|| anyhow!("configuration {}: no fit current", cfg.name))?;
            set(&mut v, "ic_top", num(top_ic));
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
        if !x.is_finite() {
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

/// One point's operating-point records, checked against what the deck was asked to do.
pub fn read_op(
    dir: &Path,
    kk: usize,
    cfg: &Config,
    label: &str,
    cold: Option<f64>,
    target: Option<f64>,
) -> Result<OpPoint> {
    let path = dir.join(format!("op_{kk}.txt"));
    let r = read_records(&path)?;
    for k in RECORDS {
        rec(&r, &path, k)?;
    }
    let g = |k: &str| rec(&r, &path, k);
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
        _ => unreachable!("a point is cold or hot"),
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
        tj_rise: g("r_tj")?,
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
    Ok(DeckRun { kind: kind.name().into(), deck_text: text, dir: o.dir, cached: o.cached, ngspice_seconds: o.ngspice_seconds })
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

/// The thermal twin at the top fit current: per frequency, the dynamic thermal share of
/// |Z11|, |Z12|, |Z21|, |Z22| of the two-port with bn on the emitter,
/// |Zij(free) - Zij(frozen)| / |Zij(frozen)|.
pub fn run_twin(cfg: &Config, ctx: &RunCtx) -> Result<(DeckRun, Vec<f64>, Vec<[f64; 4]>)> {
    check_signoff_corner(cfg, ctx, env_var)?;
    let grid = twin_freqs(cfg)?;
    let files = [1, 2, 3].map(|p| format!("twin_p{p}.dat"));
    let mut expected: Vec<Expected> = files.iter().map(|f| Expected::data(f.clone(), grid.len())).collect();
    expected.push(Expected::record("op_twin.txt"));
    let run = run_kind(DeckKind::Twin, cfg, ctx, &expected)?;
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
    let (freqs, free) = read_excitations(&run.dir, files.clone(), PORT_VECTORS, &grid).with_context(ctxt)?;
    let (_, frozen) = read_excitations(&run.dir, files, TWIN_FROZEN_VECTORS, &grid).with_context(ctxt)?;
    let mut shares = Vec::with_capacity(freqs.len());
    for (m, f) in freqs.iter().enumerate() {
        let z = |cols: [[C64; 3]; 3]| -> Result<M2> {
            Ok(twoport::y_to_z(&twoport::y2_bn_grounded(&twoport::y3_from_excitations(cols)))
                .map_err(|e| anyhow!("twin at {f:e} Hz: {e}"))?)
        };
        let (zf, zz) = (z(free[m])?, z(frozen[m])?);
        let s = |r: usize, c: usize| (zf[(r, c)] - zz[(r, c)]).norm() / zz[(r, c)].norm();
        shares.push([s(0, 0), s(0, 1), s(1, 0), s(1, 1)]);
    }
    Ok((run, freqs, shares))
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
        assert!((t[0] / (c.frequency.start / 100.0) - 1.0).abs() < 1e-12);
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

    #[test]
    fn dut_names_are_checked() {
        let c = cfg();
        let t = write_dut(&c, "npn13g2_nx1_cell").unwrap();
        assert!(t.contains(".subckt npn13g2_nx1_cell c b e s\n") && t.contains(".ends npn13g2_nx1_cell"));
        for bad in ["", "1cell", "a b", "a\nb", "a.b"] {
            assert!(write_dut(&c, bad).is_err(), "{bad:?}");
        }
    }
}
