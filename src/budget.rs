//! The benchmark of plan section 14: `radiohbt-extract budget CONFIG [--build DIR]`. A
//! measurement, never a timed test; it fails only when a figure cannot be measured.
//!
//! In one run, for one configuration, in a private folder DIR (made empty first; see
//! [`fresh_folder`]):
//!
//! 1. **Cold run** in this process against DIR's empty cache, so every deck runs: `ngspice_s`
//!    is the sum of the ngspice processes' wall times, `rest_s` the wall time of the whole
//!    configuration (`pipeline::run_config` and `report::write_all`, and the process's one
//!    `ngspice --version`, timed at the start as the tool check) less `ngspice_s`, and
//!    `rest_share_pct` = 100 rest_s / ngspice_s.
//! 2. **Alter loop against one process per bias point**, on the points and grid of the bench
//!    deck: the bench deck as the configuration renders it (every cold point and fit current
//!    in one ngspice process, `alter` between them), run fresh before and after; then one deck
//!    per point, rendered from the same template with only the point lists
//!    (`cold_vr`, `ic_targets`) narrowed to that point, each run fresh in its own process.
//!    Each point's record must hold the same target and reverse volts as the alter loop's.
//!    `alter_ratio` = sum of the per-point process times / the mean of the two alter-loop
//!    process times.
//! 3. **Cache hit end to end**: the tool's own `run` on the same configuration against DIR's
//!    warm cache, spawned [`CACHE_HIT_REPEATS`] times, wall clock from spawn to exit each; no
//!    run folder may appear (a run folder means ngspice ran). The median is judged.
//! 4. **Peak memory** (max RSS from getrusage): this process through the cold run (the tool's
//!    own peak, `RUSAGE_SELF`), the largest child process before the cache hits (`RUSAGE_CHILDREN`:
//!    the ngspice runs of steps 1 and 2, `ngspice --version`, and the PCell script when its
//!    record was not cached), and each cache-hit child (from `wait4`, which counts that child's
//!    own waited-for child, its `ngspice --version`). The budget is judged on
//!    the tool's cold peak plus the largest child (both resident while ngspice runs), and on
//!    the cache-hit child.
//!
//! Every figure prints as `name = value unit (budget ...: met|not met)`. A missing tool, a
//! failed or stopped run, a cache hit that ran ngspice, or a figure that is not a finite
//! number fails the command; nothing is defaulted.

use crate::config::Config;
use crate::deck;
use crate::ngspice::{self, Expected};
use crate::pipeline;
use crate::runs::{self, DeckKind, RunCtx};
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

/// Plan 14: ngspice of one configuration, at most this on one core (s).
pub const NGSPICE_MAX_S: f64 = 3.0;
/// Plan 14: everything else, at most this share of the ngspice time (%).
pub const REST_MAX_PCT: f64 = 5.0;
/// Plan 14: a cache hit end to end, at most this (s).
pub const CACHE_HIT_MAX_S: f64 = 0.3;
/// Plan 14: memory, at most this (MB, 10^6 bytes).
pub const MEMORY_MAX_MB: f64 = 200.0;
/// Cache-hit runs spawned; the median is judged.
pub const CACHE_HIT_REPEATS: usize = 5;
/// The file that marks a folder as this command's own (it is emptied by the next run).
pub const MARKER: &str = "RADIOHBT-BUDGET-FOLDER";

/// One printed figure.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub name: String,
    pub value: f64,
    pub unit: &'static str,
    /// Some(limit): the value must be at most the limit.
    pub at_most: Option<f64>,
    /// What the figure is, said after the verdict.
    pub note: String,
}

impl Figure {
    pub fn new(name: &str, value: f64, unit: &'static str, at_most: Option<f64>, note: impl Into<String>) -> Result<Figure> {
        if !value.is_finite() {
            bail!("{name}: the measured figure is not a finite number ({value})");
        }
        Ok(Figure { name: name.into(), value, unit, at_most, note: note.into() })
    }

    /// None when the figure has no budget.
    pub fn met(&self) -> Option<bool> {
        self.at_most.map(|l| self.value <= l)
    }

    pub fn line(&self) -> String {
        let v = format!("{} = {}{}{}", self.name, sig(self.value), if self.unit.is_empty() { "" } else { " " }, self.unit);
        let b = match (self.at_most, self.met()) {
            (Some(l), Some(m)) => {
                format!("budget at most {} {}: {}", sig(l), self.unit, if m { "met" } else { "NOT MET" })
            }
            _ => "no budget".to_string(),
        };
        if self.note.is_empty() { format!("{v} ({b})") } else { format!("{v} ({b}; {})", self.note) }
    }
}

/// Four significant digits.
fn sig(x: f64) -> String {
    if x == 0.0 {
        return "0".into();
    }
    let d = (3 - x.abs().log10().floor() as i32).max(0) as usize;
    format!("{x:.d$}")
}

/// The median of finite values (the mean of the middle two for an even count); an empty list or
/// a value that is not finite is an error.
pub fn median(xs: &[f64]) -> Result<f64> {
    if xs.is_empty() {
        bail!("median of no values");
    }
    if let Some(x) = xs.iter().find(|x| !x.is_finite()) {
        bail!("median: value {x} is not finite");
    }
    let mut v = xs.to_vec();
    v.sort_by(f64::total_cmp);
    let n = v.len();
    Ok(if n % 2 == 1 { v[n / 2] } else { 0.5 * (v[n / 2 - 1] + v[n / 2]) })
}

/// num / den for measured times: both finite, num at least 0, den above 0.
pub fn ratio(num: f64, den: f64, what: &str) -> Result<f64> {
    if !(num.is_finite() && num >= 0.0) {
        bail!("{what}: numerator {num} is not a finite figure at least 0");
    }
    if !(den.is_finite() && den > 0.0) {
        bail!("{what}: denominator {den} is not a finite figure above 0");
    }
    Ok(num / den)
}

// ---------------------------------------------------------------------------------------------
// Process figures: getrusage and wait4 (Linux, 64-bit: struct rusage is two timevals and 14 longs)

#[cfg(all(target_os = "linux", target_pointer_width = "64"))]
mod sys {
    #[repr(C)]
    #[derive(Default, Clone, Copy)]
    pub struct Timeval {
        pub sec: i64,
        pub usec: i64,
    }
    #[repr(C)]
    #[derive(Default, Clone, Copy)]
    pub struct Rusage {
        pub utime: Timeval,
        pub stime: Timeval,
        /// Kibibytes.
        pub maxrss: i64,
        pub other: [i64; 13],
    }
    pub const RUSAGE_SELF: i32 = 0;
    pub const RUSAGE_CHILDREN: i32 = -1;
    unsafe extern "C" {
        pub fn getrusage(who: i32, usage: *mut Rusage) -> i32;
        pub fn wait4(pid: i32, status: *mut i32, options: i32, usage: *mut Rusage) -> i32;
    }
}

/// Max RSS (KiB) of this process (`children` false) or of its largest waited-for child.
#[cfg(all(target_os = "linux", target_pointer_width = "64"))]
pub fn max_rss_kib(children: bool) -> Result<i64> {
    let mut u = sys::Rusage::default();
    let who = if children { sys::RUSAGE_CHILDREN } else { sys::RUSAGE_SELF };
    // SAFETY: `u` is a valid, writable struct rusage for this target.
    let r = unsafe { sys::getrusage(who, &mut u) };
    if r != 0 {
        bail!("getrusage: {}", std::io::Error::last_os_error());
    }
    if u.maxrss <= 0 {
        bail!("getrusage: max RSS {} KiB is not a figure", u.maxrss);
    }
    Ok(u.maxrss)
}

#[cfg(not(all(target_os = "linux", target_pointer_width = "64")))]
pub fn max_rss_kib(_children: bool) -> Result<i64> {
    bail!("peak memory: getrusage is read only on 64-bit Linux")
}

/// A child process that ran to exit status 0.
#[derive(Debug, Clone, PartialEq)]
pub struct ChildRun {
    /// Wall clock from spawn to exit (s).
    pub seconds: f64,
    /// Its max RSS (KiB), with that of its own waited-for children.
    pub max_rss_kib: i64,
}

/// Spawns `cmd` with stdout and stderr into `log`, waits for it with wait4, and returns its
/// wall time and max RSS. A child that cannot start, exits non-zero or dies by a signal is an
/// error that names its status and quotes the last lines of its log.
#[cfg(all(target_os = "linux", target_pointer_width = "64"))]
pub fn time_child(cmd: &mut Command, log: &Path) -> Result<ChildRun> {
    let out = std::fs::File::create(log).with_context(|| format!("{}: cannot create", log.display()))?;
    let err = out.try_clone().with_context(|| format!("{}: cannot open twice", log.display()))?;
    cmd.stdin(Stdio::null()).stdout(Stdio::from(out)).stderr(Stdio::from(err));
    let what = format!("{:?}", cmd);
    let t0 = Instant::now();
    let child = cmd.spawn().with_context(|| format!("cannot start {what}"))?;
    let pid = i32::try_from(child.id()).map_err(|_| anyhow!("{what}: process id out of range"))?;
    let mut status = 0i32;
    let mut u = sys::Rusage::default();
    loop {
        // SAFETY: pid is our own child, not yet waited for; status and u are valid and writable.
        let r = unsafe { sys::wait4(pid, &mut status, 0, &mut u) };
        if r == pid {
            break;
        }
        let e = std::io::Error::last_os_error();
        if e.kind() != std::io::ErrorKind::Interrupted {
            bail!("{what}: wait4: {e}");
        }
    }
    let seconds = t0.elapsed().as_secs_f64();
    drop(child);
    let tail = || {
        let t = std::fs::read_to_string(log).unwrap_or_default();
        let lines: Vec<&str> = t.lines().collect();
        lines[lines.len().saturating_sub(5)..].join(" | ")
    };
    if status & 0x7f != 0 {
        bail!("{what}: killed by signal {} (log {}: {})", status & 0x7f, log.display(), tail());
    }
    let code = (status >> 8) & 0xff;
    if code != 0 {
        bail!("{what}: exit status {code} (log {}: {})", log.display(), tail());
    }
    if u.maxrss <= 0 {
        bail!("{what}: wait4 gave no max RSS ({} KiB)", u.maxrss);
    }
    Ok(ChildRun { seconds, max_rss_kib: u.maxrss })
}

#[cfg(not(all(target_os = "linux", target_pointer_width = "64")))]
pub fn time_child(_cmd: &mut Command, _log: &Path) -> Result<ChildRun> {
    bail!("child processes are timed with wait4 only on 64-bit Linux")
}

fn mb(kib: i64) -> f64 {
    kib as f64 * 1024.0 / 1e6
}

// ---------------------------------------------------------------------------------------------
// The private folder

/// Makes `dir` a new, empty folder with [`MARKER`] in it. A folder that holds the marker (an
/// earlier budget run's) is deleted first; any other folder that is not empty is refused.
pub fn fresh_folder(dir: &Path) -> Result<()> {
    if dir.exists() {
        if dir.join(MARKER).is_file() {
            std::fs::remove_dir_all(dir).with_context(|| format!("{}: cannot delete the earlier budget folder", dir.display()))?;
        } else {
            let mut it = std::fs::read_dir(dir).with_context(|| format!("{}: cannot list", dir.display()))?;
            if it.next().is_some() {
                bail!("{}: not empty and not a budget folder (no {MARKER}); name a new or empty folder", dir.display());
            }
        }
    }
    std::fs::create_dir_all(dir).with_context(|| format!("{}: cannot create", dir.display()))?;
    std::fs::write(dir.join(MARKER), "radiohbt-extract budget: this folder is deleted and made again by the next budget run\n")
        .with_context(|| format!("{}: cannot write {MARKER}", dir.display()))?;
    Ok(())
}

fn run_folders(runs_root: &Path) -> Result<usize> {
    match std::fs::read_dir(runs_root) {
        Ok(it) => Ok(it.count()),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(0),
        Err(e) => Err(anyhow!("{}: cannot list: {e}", runs_root.display())),
    }
}

// ---------------------------------------------------------------------------------------------
// Bias points of the bench deck, one process each

/// A bias point of the bench deck, in the deck's order.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum BenchPoint {
    /// Reverse volts on both junctions (0: the zero-bias point).
    Cold(f64),
    /// A fit current (A).
    Hot(f64),
}

/// The bench deck's points: the zero-bias point, each reverse volt, then every fit current.
pub fn bench_points(cfg: &Config) -> Vec<BenchPoint> {
    std::iter::once(0.0)
        .chain(cfg.bias.cold_reverse.iter().copied())
        .map(BenchPoint::Cold)
        .chain(cfg.bias.ic.iter().copied().map(BenchPoint::Hot))
        .collect()
}

/// The bench deck's variables with the two point lists (and their counts) narrowed to `p`.
pub fn point_vars(cfg: &Config, ctx: &RunCtx, p: BenchPoint) -> Result<BTreeMap<String, String>> {
    let mut v = runs::deck_vars(DeckKind::Bench, cfg, ctx)?;
    let (cold, ncold, hot, nic) = match p {
        BenchPoint::Cold(vr) => (deck::num(vr), "1", String::new(), "0"),
        BenchPoint::Hot(ic) => (String::new(), "0", deck::num(ic), "1"),
    };
    for (k, s) in [("cold_vr", cold), ("ncold", ncold.into()), ("ic_targets", hot), ("nic", nic.into())] {
        let slot = v.get_mut(k).ok_or_else(|| anyhow!("the bench deck's variables have no `{k}`"))?;
        *slot = s;
    }
    Ok(v)
}

impl BenchPoint {
    fn label(self) -> String {
        match self {
            BenchPoint::Cold(vr) => format!("cold VR={vr} V"),
            BenchPoint::Hot(ic) => format!("fit Ic={ic:e} A"),
        }
    }
    fn cold(self) -> Option<f64> {
        if let BenchPoint::Cold(vr) = self { Some(vr) } else { None }
    }
    fn target(self) -> Option<f64> {
        if let BenchPoint::Hot(ic) = self { Some(ic) } else { None }
    }
}

/// Runs a deck fresh (no cache) under `<root>/runs/` and returns its folder and ngspice time.
fn run_fresh(ctx: &RunCtx, kind: &str, text: &str, expected: &[Expected]) -> Result<(PathBuf, f64)> {
    let runs_root = ctx.root.join("runs");
    let key = ngspice::deck_key(&runs_root, text, None)?;
    let o = ngspice::run_fresh(&runs_root, &key, kind, text, expected)?;
    if !(o.ngspice_seconds.is_finite() && o.ngspice_seconds > 0.0) {
        bail!("{kind}: ngspice time {} s is not a figure", o.ngspice_seconds);
    }
    Ok((o.dir, o.ngspice_seconds))
}

/// Checks that a per-point run (its point 0) stands at the alter loop's point `kk`: both read
/// as that point (`runs::read_point`: its reverse volts, or its target current reached within
/// the bias search's tolerance, and the three excitations over the grid), on the same
/// frequencies.
fn same_point(cfg: &Config, grid: &[f64], alter: &Path, kk: usize, single: &Path, p: BenchPoint) -> Result<()> {
    let label = p.label();
    let a = runs::read_point(alter, kk, cfg, &label, p.cold(), p.target(), grid).with_context(|| format!("alter loop, point {kk}"))?;
    let s = runs::read_point(single, 0, cfg, &label, p.cold(), p.target(), grid).with_context(|| format!("point {kk} in its own process"))?;
    if a.freqs != s.freqs {
        bail!("point {kk} ({label}): the frequencies of its own process differ from the alter loop's");
    }
    Ok(())
}

/// The alter loop (twice) and one process per point.
pub struct SideBySide {
    pub alter_s: [f64; 2],
    pub per_point_s: Vec<f64>,
}

pub fn side_by_side(cfg: &Config, ctx: &RunCtx) -> Result<SideBySide> {
    let grid = cfg.fit_freqs();
    let rows = grid.len();
    let points = bench_points(cfg);
    let all: Vec<Expected> = (0..points.len()).flat_map(|kk| runs::expected_point_files(kk, rows)).collect();
    let text = runs::render_deck(DeckKind::Bench, cfg, ctx)?;
    eprintln!("{}: budget: alter loop ({} points in one process)", cfg.name, points.len());
    let (alter_dir, a0) = run_fresh(ctx, "bench (alter loop)", &text, &all)?;
    let mut per = Vec::with_capacity(points.len());
    eprintln!("{}: budget: one process per point ({} processes)", cfg.name, points.len());
    for (kk, p) in points.iter().enumerate() {
        let t = deck::render(DeckKind::Bench.template(), &point_vars(cfg, ctx, *p)?)?;
        let (dir, s) = run_fresh(ctx, &format!("bench point {kk}"), &t, &runs::expected_point_files(0, rows))
            .with_context(|| format!("bench point {kk} ({}) in its own process", p.label()))?;
        same_point(cfg, &grid, &alter_dir, kk, &dir, *p)?;
        per.push(s);
    }
    eprintln!("{}: budget: alter loop again", cfg.name);
    let (_, a1) = run_fresh(ctx, "bench (alter loop)", &text, &all)?;
    Ok(SideBySide { alter_s: [a0, a1], per_point_s: per })
}

// ---------------------------------------------------------------------------------------------
// The command

/// What the command needs besides the configuration.
pub struct Args<'a> {
    pub config: &'a Path,
    /// The private folder (made empty first).
    pub build: &'a Path,
    /// The pending list, as `run` takes it.
    pub pending: &'a Path,
    /// The tool's own executable, spawned for the cache hits.
    pub exe: &'a Path,
}

/// Measures every figure and returns the lines to print, in order.
pub fn measure(a: &Args) -> Result<Vec<Figure>> {
    for v in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"] {
        if std::env::var_os(v).is_some_and(|x| !x.is_empty()) {
            bail!("budget: ${v} is set; the budgets are measured on the kit outside sign-off");
        }
    }
    // The tool check; `ngspice --version` runs once per process, so its time joins the rest.
    let tv = Instant::now();
    ngspice::version()?;
    let version_s = tv.elapsed().as_secs_f64();
    ngspice::spiceinit()?;
    if !a.exe.is_file() {
        bail!("budget: the tool's executable {} is not a file", a.exe.display());
    }
    let cfg = Config::load(a.config)?;
    let keys = crate::validate::pending_keys(a.pending)?;
    fresh_folder(a.build)?;
    let build = std::path::absolute(a.build)?;
    let ctx = RunCtx { root: build.clone(), header: None, netlist: None };

    // 1. Cold run, in this process.
    eprintln!("{}: budget: cold run (empty cache in {})", cfg.name, build.display());
    let t0 = Instant::now();
    let o = match pipeline::run_config(&cfg, &ctx, &keys)? {
        pipeline::Run::Done(o) => o,
        pipeline::Run::Stopped { reason, .. } => bail!("budget: the cold run stopped: {reason}"),
    };
    // The outputs as `run` writes them (the VBIC comparison's showmod deck is one more run).
    let (_, sm) = pipeline::write_outputs(&cfg, &ctx, &o, &keys)?;
    let wall = t0.elapsed().as_secs_f64();
    if o.timing.runs == 0 || o.timing.runs_cached != 0 || sm.cached {
        bail!(
            "budget: the cold run took {} of {} decks from the cache; every deck must run",
            o.timing.runs_cached + usize::from(sm.cached),
            o.timing.runs + 1
        );
    }
    let ngs = o.timing.ngspice_seconds + sm.ngspice_seconds;
    if !(ngs.is_finite() && ngs > 0.0) {
        bail!("budget: ngspice time {ngs} s is not a figure");
    }
    let rest = wall + version_s - ngs;
    if !(rest >= 0.0) {
        bail!("budget: the whole configuration took {wall} s, less than its ngspice time {ngs} s");
    }
    let self_kib = max_rss_kib(false)?;

    // 2. Alter loop against one process per point.
    let sbs = side_by_side(&cfg, &ctx)?;
    let child_kib = max_rss_kib(true)?;
    let per_sum: f64 = sbs.per_point_s.iter().sum();
    let alter_mean = 0.5 * (sbs.alter_s[0] + sbs.alter_s[1]);
    let alter_ratio = ratio(per_sum, alter_mean, "alter_ratio")?;

    // 3. Cache hits, each a child process of the tool's own `run`.
    let runs_root = build.join("runs");
    let mut hits = Vec::with_capacity(CACHE_HIT_REPEATS);
    for k in 0..CACHE_HIT_REPEATS {
        eprintln!("{}: budget: cache hit {} of {CACHE_HIT_REPEATS}", cfg.name, k + 1);
        let before = run_folders(&runs_root)?;
        let mut cmd = Command::new(a.exe);
        cmd.arg("run").arg(a.config).arg("--build").arg(&build).arg("--pending").arg(a.pending).args(["-j", "1"]);
        let r = time_child(&mut cmd, &build.join(format!("cache_hit_{k}.log"))).with_context(|| format!("cache hit {}", k + 1))?;
        let after = run_folders(&runs_root)?;
        if after != before {
            bail!("cache hit {}: {} run folder(s) appeared under {}: ngspice ran, so it was not a cache hit", k + 1, after - before, runs_root.display());
        }
        hits.push(r);
    }
    let hit_s: Vec<f64> = hits.iter().map(|h| h.seconds).collect();
    let hit_median = median(&hit_s)?;
    let hit_kib = hits.iter().map(|h| h.max_rss_kib).max().ok_or_else(|| anyhow!("no cache hit ran"))?;

    let each = hit_s.iter().map(|s| sig(*s)).collect::<Vec<_>>().join(", ");
    let n_pts = sbs.per_point_s.len();
    Ok(vec![
        Figure::new("ngspice_s", ngs, "s", Some(NGSPICE_MAX_S), format!("{} decks run from an empty cache, one process each", o.timing.runs + 1))?,
        Figure::new("rest_s", rest, "s", None, format!("wall time of the whole configuration {} s with `ngspice --version` {} s, less ngspice", sig(wall), sig(version_s)))?,
        Figure::new("rest_share_pct", 100.0 * rest / ngs, "%", Some(REST_MAX_PCT), "of the ngspice time")?,
        Figure::new("cache_hit_s", hit_median, "s", Some(CACHE_HIT_MAX_S), format!("median of {CACHE_HIT_REPEATS} runs of `run` from spawn to exit: {each} s"))?,
        Figure::new("rss_tool_cold_mb", mb(self_kib), "MB", None, "this process through the cold run")?,
        Figure::new("rss_largest_child_mb", mb(child_kib), "MB", None, "largest child process of the cold and side-by-side runs: ngspice (and the PCell script where its record was not cached)")?,
        Figure::new("peak_memory_mb", mb(self_kib + child_kib), "MB", Some(MEMORY_MAX_MB), "the tool's cold peak plus the largest child, both resident while ngspice runs")?,
        Figure::new("rss_cache_hit_mb", mb(hit_kib), "MB", Some(MEMORY_MAX_MB), "largest cache-hit `run` process, with its own child `ngspice --version` (wait4)")?,
        Figure::new("alter_loop_s", alter_mean, "s", None, format!("bench deck, {n_pts} points in one ngspice process: {} s and {} s, mean", sig(sbs.alter_s[0]), sig(sbs.alter_s[1])))?,
        Figure::new("per_point_s", per_sum, "s", None, format!("the same {n_pts} points and grid, one ngspice process each, summed"))?,
        Figure::new("alter_ratio", alter_ratio, "", None, "per_point_s / alter_loop_s")?,
    ])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn median_of_unequal_values_in_either_order() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[1.0, 2.0, 3.0]).unwrap(), 2.0);
        assert_eq!(median(&[0.4, 0.1, 0.3, 0.2]).unwrap(), 0.25);
        assert_eq!(median(&[0.1, 0.2, 0.3, 0.4]).unwrap(), 0.25);
        assert_eq!(median(&[0.5]).unwrap(), 0.5);
        assert!(median(&[]).is_err());
        assert!(median(&[0.1, f64::NAN, 0.2]).is_err());
        assert!(median(&[0.1, f64::INFINITY]).is_err());
    }

    #[test]
    fn ratio_of_measured_times() {
        assert_eq!(ratio(6.0, 2.0, "r").unwrap(), 3.0);
        assert_eq!(ratio(2.0, 6.0, "r").unwrap(), 2.0 / 6.0);
        assert_eq!(ratio(0.0, 2.0, "r").unwrap(), 0.0);
        for (n, d) in [(1.0, 0.0), (1.0, -1.0), (-1.0, 1.0), (f64::NAN, 1.0), (1.0, f64::NAN), (1.0, f64::INFINITY)] {
            let e = ratio(n, d, "alter_ratio").unwrap_err().to_string();
            assert!(e.starts_with("alter_ratio:"), "{n} / {d}: {e}");
        }
    }

    #[test]
    fn verdict_at_and_just_past_each_limit() {
        for (limit, unit) in [(NGSPICE_MAX_S, "s"), (REST_MAX_PCT, "%"), (CACHE_HIT_MAX_S, "s"), (MEMORY_MAX_MB, "MB")] {
            let at = Figure::new("x", limit, unit, Some(limit), "").unwrap();
            assert_eq!(at.met(), Some(true), "{limit}");
            assert!(at.line().ends_with(": met)"), "{}", at.line());
            let past = Figure::new("x", limit * (1.0 + 1e-9), unit, Some(limit), "").unwrap();
            assert_eq!(past.met(), Some(false), "{limit}");
            assert!(past.line().contains(": NOT MET"), "{}", past.line());
        }
        let free = Figure::new("alter_ratio", 3.2, "", None, "n").unwrap();
        assert_eq!(free.met(), None);
        assert_eq!(free.line(), "alter_ratio = 3.200 (no budget; n)");
        assert!(Figure::new("x", f64::NAN, "s", Some(1.0), "").is_err());
        assert_eq!(Figure::new("cache_hit_s", 0.1234567, "s", Some(0.3), "").unwrap().line(), "cache_hit_s = 0.1235 s (budget at most 0.3000 s: met)");
    }

    fn tmp(tag: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("radiohbt-budget-{}-{tag}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        d
    }

    #[test]
    fn a_failed_child_fails_with_its_status_and_log() {
        let d = tmp("child");
        std::fs::create_dir_all(&d).unwrap();
        let log = d.join("c.log");
        let ok = time_child(Command::new("sh").args(["-c", "echo fine"]), &log).unwrap();
        assert!(ok.seconds > 0.0 && ok.max_rss_kib > 0);
        assert_eq!(std::fs::read_to_string(&log).unwrap(), "fine\n");
        let e = time_child(Command::new("sh").args(["-c", "echo boom >&2; exit 3"]), &log).unwrap_err().to_string();
        assert!(e.contains("exit status 3") && e.contains("boom"), "{e}");
        let e = time_child(Command::new("sh").args(["-c", "kill -9 $$"]), &log).unwrap_err().to_string();
        assert!(e.contains("killed by signal 9"), "{e}");
        let e = time_child(&mut Command::new(d.join("no-such-tool")), &log).unwrap_err().to_string();
        assert!(e.contains("cannot start"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn own_and_child_peaks_are_read() {
        assert!(max_rss_kib(false).unwrap() > 0);
        let log = std::env::temp_dir().join(format!("radiohbt-budget-{}-rss.log", std::process::id()));
        time_child(Command::new("sh").args(["-c", "true"]), &log).unwrap();
        assert!(max_rss_kib(true).unwrap() > 0);
        std::fs::remove_file(&log).unwrap();
    }

    #[test]
    fn the_private_folder_is_emptied_only_when_it_is_ours() {
        let d = tmp("folder");
        fresh_folder(&d).unwrap();
        assert!(d.join(MARKER).is_file());
        std::fs::create_dir_all(d.join("cache/x")).unwrap();
        fresh_folder(&d).unwrap();
        assert!(!d.join("cache").exists() && d.join(MARKER).is_file());
        // A folder of someone else's, not empty: refused and left alone.
        std::fs::remove_file(d.join(MARKER)).unwrap();
        std::fs::write(d.join("keep.txt"), "x").unwrap();
        let e = fresh_folder(&d).unwrap_err().to_string();
        assert!(e.contains("not a budget folder"), "{e}");
        assert!(d.join("keep.txt").is_file());
        // An empty one is taken.
        std::fs::remove_file(d.join("keep.txt")).unwrap();
        fresh_folder(&d).unwrap();
        std::fs::remove_dir_all(&d).unwrap();
    }

    fn cfg() -> Config {
        Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/npn13g2_nx1_typ.toml")).unwrap()
    }

    #[test]
    fn a_point_deck_differs_from_the_bench_deck_only_in_its_point_lists() {
        let c = cfg();
        let ctx = RunCtx { root: PathBuf::from("/nonexistent"), header: None, netlist: None };
        let pts = bench_points(&c);
        assert_eq!(pts.len(), 1 + c.bias.cold_reverse.len() + c.bias.ic.len());
        assert_eq!(pts[0], BenchPoint::Cold(0.0));
        assert_eq!(*pts.last().unwrap(), BenchPoint::Hot(*c.bias.ic.last().unwrap()));
        let full = runs::render_deck(DeckKind::Bench, &c, &ctx).unwrap();
        for p in [pts[0], pts[3], BenchPoint::Hot(c.bias.ic[4])] {
            let one = deck::render(DeckKind::Bench.template(), &point_vars(&c, &ctx, p).unwrap()).unwrap();
            let differ: Vec<(&str, &str)> = full.lines().zip(one.lines()).filter(|(a, b)| a != b).collect();
            assert_eq!(full.lines().count(), one.lines().count());
            assert_eq!(differ.len(), 4, "{p:?}: {differ:?}");
            for (a, _) in &differ {
                assert!(
                    ["compose s_coldvr values", "compose s_ictgt values", "let s_ncold =", "let s_nic ="].iter().any(|k| a.starts_with(k)),
                    "{p:?}: {a}"
                );
            }
            let (want_cold, nc, want_hot, ni) = match p {
                BenchPoint::Cold(v) => (deck::num(v), 1, String::new(), 0),
                BenchPoint::Hot(i) => (String::new(), 0, deck::num(i), 1),
            };
            assert!(one.contains(&format!("compose s_coldvr values 0 {want_cold}\n")), "{p:?}");
            assert!(one.contains(&format!("compose s_ictgt values 0 {want_hot}\n")), "{p:?}");
            assert!(one.contains(&format!("let s_ncold = {nc}\nlet s_nic = {ni}\n")), "{p:?}");
        }
    }
}
