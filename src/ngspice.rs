//! Runs ngspice on one deck (plan section 5.2).
//!
//! Each ngspice process gets a fresh, empty run folder under `<root>/runs/`, named
//! `<first 16 hex of the cache key>-<pid>-<n>` (n a process-wide counter) and made with
//! `create_dir`, so that it fails rather than reuses a folder (finding D2). The kit's
//! `.spiceinit` is copied in (ngspice reads the one in its working folder, finding D15), the deck
//! is written as `deck.sp`, and `ngspice -b deck.sp -o ngspice.log` runs there with
//! `PDK=ihp-sg13g2` and one thread (the deck sets `num_threads=1`).
//!
//! The log is read in the order its lines stand (`scan_log`). A run fails by name, and is not
//! cached, on what voids a result: a line holding `error` (any case); a failed operating point
//! (`solution failed`, `operating point failed`, `no convergence`, `timestep too small`,
//! `simulation(s) aborted`); a failed homotopy (every stepping method of an operating point
//! failed); a warning that no completion of its stepping sequence (or of a later method of the
//! same operating point) follows; VBIC's temperature-limiting note; a failed measure; an
//! unavailable vector; the bias search's not-converged line; a non-zero exit; a missing, short or
//! extra output file. A warning inside a dynamic gmin, true gmin, spice3 gmin, source stepping or
//! transient-op sequence that ends in completion is kept: counted per run with its file and line
//! (`LogScan`), never fatal. A cache hit (`cache.rs`, keyed by the deck text, every file it
//! loads, the `.spiceinit`, `ngspice --version` and the sign-off header's text) skips ngspice and
//! scans the stored log again, so that its kept warnings travel with it and a stored log that
//! this reader now refuses fails the hit.
//!
//! The temperature-limiting note ("The temperature limiting function received NaN.", then "Please
//! check your power dissipation and improve your heat sink Rth!") voids the run wherever it stands,
//! inside a stepping sequence that completes as well as alone; either of its two lines is a
//! finding. ngspice's DEVlimitlog (devsup.c), which VBIC's load (vbicload.c) calls on the thermal
//! node voltage that each Newton iterate leaves (not at the junction start), prints it when that
//! voltage, or the one stored at the iterate before, is NaN, sets the voltage to 0 and goes on; and
//! it prints it once a process ("This message will be shown only once"), so a NaN later in the same
//! run is not seen, and no point of the run can be told clean from its log.
//!
//! The decks avoid it. It came from the bench deck's cold points while the instance was not flagged
//! off: their operating point (and the one inside each ac) started from ngspice's junction start
//! (Vbe = Vcrit, Vbc = -Vcrit, at pins held at VBE = VBC = -VR), the direct Newton iteration
//! reached a NaN and failed, and dynamic gmin stepping, which starts again from zero, completed.
//! Each cold point run alone in its own process: 423 of 575 (25 points of each of the shipped
//! configuration, the twelve robustness configurations and the shipped wiring at Nx 1 to 10, with
//! its currents scaled by Nx) printed it; none printed it once the instance starts `off`. With gmin
//! and source stepping turned off the note still stands before ngspice's transient op, and with the
//! direct iteration skipped (`optran 0 1 1 ...`) it is gone: it comes from the direct iteration.
//! ngspice 45 raises any `itl1` below 100 to 100 (niiter.c), so the iterate within it could not be
//! isolated. In `npn13G2_5t`, whose thermal node is a pin, the thermal node held at 0 V by a source
//! prints no note and the direct iteration still fails; 1 Ohm from it to ground (no thermal
//! runaway possible) leaves the note: the NaN is not a thermal runaway's, and reaches the thermal
//! node through the solve. On the shipped configuration `off` moved the extracted elements by at most
//! 3.3e-7 relative (Cbeo) and z_unseen's worst by at most 1.9e-6 relative; over all 575 cold points
//! `off` moves the cold points' Y by at most 1.8e-6 of a row's largest entry and their junction
//! capacitances by at most 1.9e-6 relative (ngspice's reltol is 1e-3). None of the decks of every
//! kind the tool runs (open, bench, reference, twin, and the bench subcommand's sign-off decks),
//! rendered for those 23 configurations, prints it or any stepping line.

use crate::cache;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::OnceLock;
use std::sync::atomic::{AtomicU64, Ordering};

/// The kit every run names in `PDK`.
pub const PDK: &str = "ihp-sg13g2";
/// The line a deck's bias search prints for a point that did not converge.
pub const NOT_CONVERGED_MARK: &str = "RADIOHBT-BIAS-NOT-CONVERGED";
/// Files of a run folder besides the deck's outputs.
pub const DECK_FILE: &str = "deck.sp";
pub const LOG_FILE: &str = "ngspice.log";
pub const OUT_FILE: &str = "ngspice.out";
pub const SPICEINIT: &str = ".spiceinit";

static RUN_COUNTER: AtomicU64 = AtomicU64::new(0);

/// One output file a deck must write: a `wrdata` table with exactly `rows` data rows, or a
/// record (`rows: None`) that must exist and hold text.
#[derive(Debug, Clone, PartialEq)]
pub struct Expected {
    pub name: String,
    pub rows: Option<usize>,
}

impl Expected {
    pub fn data(name: impl Into<String>, rows: usize) -> Expected {
        Expected { name: name.into(), rows: Some(rows) }
    }
    pub fn record(name: impl Into<String>) -> Expected {
        Expected { name: name.into(), rows: None }
    }
}

#[derive(Debug, Clone)]
pub struct RunOutcome {
    /// The folder holding the outputs: the run folder, or the cache entry on a hit.
    pub dir: PathBuf,
    pub cached: bool,
    /// Seconds that the ngspice process took (0 on a cache hit); a figure, never a limit.
    pub ngspice_seconds: f64,
    pub key: String,
    /// The kept warnings and stepping sequences of its log (scanned again on a cache hit).
    pub log: LogScan,
}

#[derive(Debug, thiserror::Error)]
pub enum NgspiceError {
    #[error("environment: {0}")]
    Env(String),
    #[error("{path}: {msg}")]
    Io { path: String, msg: String },
    #[error("cache: {0}")]
    Cache(String),
    #[error("{kind} run: cannot start ngspice in {dir}: {msg}")]
    Spawn { kind: String, dir: String, msg: String },
    #[error("{kind} run: ngspice exited with {status} (run folder {dir})")]
    Exit { kind: String, dir: String, status: String },
    #[error("{kind} run: bias point did not converge: {file}: line {line}: {text}")]
    NotConverged { kind: String, file: String, line: usize, text: String },
    #[error("{kind} run: {file}: line {line}: {why}: {text}")]
    Log { kind: String, file: String, line: usize, why: String, text: String },
    #[error("{kind} run: {dir}: {msg}")]
    Files { kind: String, dir: String, msg: String },
}

fn io_err(path: &Path) -> impl Fn(std::io::Error) -> NgspiceError + '_ {
    move |e| NgspiceError::Io { path: path.display().to_string(), msg: e.to_string() }
}

/// `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice`.
pub fn kit_ngspice_dir() -> Result<PathBuf, NgspiceError> {
    let root = std::env::var_os("PDK_ROOT")
        .filter(|r| !r.is_empty())
        .ok_or_else(|| NgspiceError::Env("PDK_ROOT is not set; the kit's ngspice files are found through it".into()))?;
    let d = PathBuf::from(root).join(PDK).join("libs.tech").join("ngspice");
    if !d.is_dir() {
        return Err(NgspiceError::Env(format!("{}: no such folder (kit {PDK} under PDK_ROOT)", d.display())));
    }
    Ok(d)
}

/// The kit's `.spiceinit`, copied into every run folder.
pub fn spiceinit() -> Result<PathBuf, NgspiceError> {
    let p = kit_ngspice_dir()?.join(SPICEINIT);
    if !p.is_file() {
        return Err(NgspiceError::Env(format!("{}: the kit's .spiceinit is missing", p.display())));
    }
    Ok(p)
}

/// The folders that the kit's `.spiceinit` puts on ngspice's sourcepath for model files.
pub fn sourcepath() -> Result<Vec<PathBuf>, NgspiceError> {
    Ok(vec![kit_ngspice_dir()?.join("models")])
}

/// The output of `ngspice --version` (once per process).
pub fn version() -> Result<String, NgspiceError> {
    static V: OnceLock<Result<String, String>> = OnceLock::new();
    V.get_or_init(|| {
        let out = Command::new("ngspice")
            .arg("--version")
            .stdin(Stdio::null())
            .output()
            .map_err(|e| format!("cannot run `ngspice --version`: {e}"))?;
        if !out.status.success() {
            return Err(format!("`ngspice --version` exited with {}", out.status));
        }
        let s = String::from_utf8_lossy(&out.stdout).to_string();
        if !s.contains("ngspice") {
            return Err(format!("`ngspice --version` printed no version: {s:?}"));
        }
        Ok(s)
    })
    .clone()
    .map_err(NgspiceError::Env)
}

/// Why a log line voids a run by itself, if it does (the stepping rules are `scan_log`'s).
pub fn log_line_problem(line: &str) -> Option<&'static str> {
    let l = line.to_ascii_lowercase();
    if line.contains(NOT_CONVERGED_MARK) {
        Some("bias point did not converge")
    } else if l.contains("error") {
        Some("error line")
    } else if l.contains("solution failed")
        || l.contains("operating point failed")
        || l.contains("no convergence")
        || l.contains("timestep too small")
        || l.contains("simulation(s) aborted")
    {
        Some("failed operating point")
    } else if l.contains("meas") && l.contains("fail") {
        Some("failed measure")
    } else if l.contains("checkvalid") || l.contains("is not available") || l.contains("no such vector") {
        Some("vector not available")
    } else if l.contains(TEMP_NAN_NOTE) || l.contains(TEMP_NAN_ADVICE) {
        Some(TEMP_NAN_WHY)
    } else {
        None
    }
}

/// The methods ngspice 45 tries, in order, when an operating point's direct Newton iteration
/// fails (cktop.c): dynamic gmin, true gmin (or spice3 gmin), source stepping, transient op.
#[derive(Debug, Clone, Copy, PartialEq, Eq, serde::Serialize)]
pub enum Stepping {
    DynamicGmin,
    TrueGmin,
    Spice3Gmin,
    Source,
    TransientOp,
}

impl Stepping {
    pub const ALL: [Stepping; 5] =
        [Stepping::DynamicGmin, Stepping::TrueGmin, Stepping::Spice3Gmin, Stepping::Source, Stepping::TransientOp];
    /// (start, completed, failed): the phrases of ngspice 45's lines, lower case.
    fn phrases(self) -> (&'static str, &'static str, &'static str) {
        match self {
            Stepping::DynamicGmin => {
                ("starting dynamic gmin stepping", "dynamic gmin stepping completed", "dynamic gmin stepping failed")
            }
            Stepping::TrueGmin => ("starting true gmin stepping", "true gmin stepping completed", "true gmin stepping failed"),
            Stepping::Spice3Gmin => {
                ("starting spice3 gmin stepping", "spice3 gmin stepping completed", "spice3 gmin stepping failed")
            }
            Stepping::Source => ("starting source stepping", "source stepping completed", "source stepping failed"),
            Stepping::TransientOp => ("transient op started", "transient op finished successfully", "transient op failed"),
        }
    }
    pub fn name(self) -> &'static str {
        match self {
            Stepping::DynamicGmin => "dynamic gmin stepping",
            Stepping::TrueGmin => "true gmin stepping",
            Stepping::Spice3Gmin => "spice3 gmin stepping",
            Stepping::Source => "source stepping",
            Stepping::TransientOp => "transient op",
        }
    }
}

/// A warning line kept: it stands inside an operating point whose stepping completed.
#[derive(Debug, Clone, PartialEq, serde::Serialize)]
pub struct KeptWarning {
    pub file: String,
    /// Line number from 1.
    pub line: usize,
    pub text: String,
}

/// One stepping sequence that ngspice ran, with the line that started it.
#[derive(Debug, Clone, PartialEq, serde::Serialize)]
pub struct SteppingRun {
    pub file: String,
    pub line: usize,
    pub method: Stepping,
    pub completed: bool,
}

/// A finding of the log that voids the run.
#[derive(Debug, Clone, PartialEq)]
pub struct LogProblem {
    pub file: String,
    /// Line number from 1.
    pub line: usize,
    pub text: String,
    pub why: &'static str,
}

/// What a log holds besides its results: the warnings kept, the stepping sequences, and every
/// finding that voids the run, each in the order the lines stand.
#[derive(Debug, Clone, Default, PartialEq, serde::Serialize)]
pub struct LogScan {
    pub warnings: Vec<KeptWarning>,
    pub steppings: Vec<SteppingRun>,
    #[serde(skip)]
    pub problems: Vec<LogProblem>,
}

impl LogScan {
    fn append(&mut self, other: LogScan) {
        self.warnings.extend(other.warnings);
        self.steppings.extend(other.steppings);
        self.problems.extend(other.problems);
    }
}

/// The first line of VBIC's temperature-limiting note (lower case), printed by ngspice's
/// DEVlimitlog when a Newton iterate's thermal node voltage is NaN; it voids the run.
pub const TEMP_NAN_NOTE: &str = "the temperature limiting function received nan";
/// The note's second line (lower case): a finding too, so that the note voids the run if its
/// first line is lost.
pub const TEMP_NAN_ADVICE: &str = "improve your heat sink rth";
/// Why the note voids a run.
pub const TEMP_NAN_WHY: &str =
    "VBIC temperature-limiting note: a Newton iterate's thermal node voltage was NaN (ngspice prints this once a process)";

fn is_warning(lower: &str) -> bool {
    lower.trim_start().starts_with("warning") || lower.contains("singular")
}

/// The state of one operating point (from one `Doing analysis` line to the next).
#[derive(Default)]
struct OpState {
    /// The method running: (method, index into steppings, line).
    open: Option<(Stepping, usize, usize)>,
    /// Warnings since the point began or since its last completion.
    pending: Vec<KeptWarning>,
    /// The methods that failed in this point since its last completion, with line and text.
    failed: Vec<(Stepping, usize, String)>,
}

/// Reads a log in the order its lines stand; `file` names it in what it keeps.
///
/// An operating point runs from one `Doing analysis` line to the next (or to the end). A
/// warning line in it (a line opening with `warning`, or naming a singular matrix) is kept when
/// a later line of the same point completes the stepping sequence it stands in, or a later
/// method; else it voids the run: as a failed homotopy when a method failed and none completed
/// after it, as a warning with no completion otherwise. A completion or a failure of a method
/// that was not started, a start while another method runs, and a start with no end are
/// findings too (the log is not what this reader knows).
pub fn scan_log(file: &str, text: &str) -> LogScan {
    let mut out = LogScan::default();
    let mut st = OpState::default();
    let problem = |line: usize, text: &str, why: &'static str| LogProblem { file: file.to_string(), line, text: text.to_string(), why };
    let close = |st: &mut OpState, out: &mut LogScan| {
        if let Some((m, _, line)) = st.open {
            out.problems.push(problem(line, &format!("{} started and never ended", m.name()), "stepping with no end"));
        } else if let Some((_, line, text)) = st.failed.first() {
            let mut t = text.clone();
            if st.failed.len() > 1 {
                let rest: Vec<&str> = st.failed[1..].iter().map(|f| f.0.name()).collect();
                t = format!("{t}; then {} failed", rest.join(", "));
            }
            out.problems.push(problem(*line, &t, "failed homotopy (every stepping method failed)"));
        } else if let Some(w) = st.pending.first() {
            out.problems.push(problem(w.line, &w.text, "warning with no completion after it"));
        }
        *st = OpState::default();
    };
    for (i, raw) in text.lines().enumerate() {
        let line = i + 1;
        let t = raw.trim();
        let l = t.to_ascii_lowercase();
        if l.contains("doing analysis at") {
            close(&mut st, &mut out);
            continue;
        }
        if let Some(why) = log_line_problem(t) {
            out.problems.push(problem(line, t, why));
        }
        let kept = KeptWarning { file: file.to_string(), line, text: t.to_string() };
        let mut stepping_line = false;
        for m in Stepping::ALL {
            let (start, done, failed) = m.phrases();
            if l.contains(start) {
                stepping_line = true;
                if st.open.is_some() {
                    out.problems.push(problem(line, t, "stepping started while another had not ended"));
                }
                out.steppings.push(SteppingRun { file: file.to_string(), line, method: m, completed: false });
                st.open = Some((m, out.steppings.len() - 1, line));
            } else if l.contains(done) {
                stepping_line = true;
                match st.open {
                    Some((o, k, _)) if o == m => {
                        out.steppings[k].completed = true;
                        out.warnings.append(&mut st.pending);
                        st.failed.clear();
                        st.open = None;
                    }
                    _ => out.problems.push(problem(line, t, "completion of a stepping that was not started")),
                }
            } else if l.contains(failed) {
                stepping_line = true;
                match st.open {
                    Some((o, _, _)) if o == m => {
                        st.pending.push(kept.clone());
                        st.failed.push((m, line, t.to_string()));
                        st.open = None;
                    }
                    _ => out.problems.push(problem(line, t, "failure of a stepping that was not started")),
                }
            }
        }
        if !stepping_line && is_warning(&l) {
            st.pending.push(kept);
        }
    }
    close(&mut st, &mut out);
    // A finding decided at the end of its point stands at the line it names.
    out.problems.sort_by_key(|p| p.line);
    out
}

/// Scans the log and ngspice's own output in `dir`.
pub fn scan_run_logs(dir: &Path, kind: &str) -> Result<LogScan, NgspiceError> {
    let mut scan = LogScan::default();
    for f in [LOG_FILE, OUT_FILE] {
        let p = dir.join(f);
        let text = std::fs::read_to_string(&p).map_err(|e| NgspiceError::Files {
            kind: kind.into(),
            dir: dir.display().to_string(),
            msg: format!("{f}: cannot read: {e}"),
        })?;
        scan.append(scan_log(&p.display().to_string(), &text));
    }
    Ok(scan)
}

/// The finding that voids the run, if any: the bias search's not-converged line first (it
/// names the point), then the first finding in the order of the lines.
pub fn log_error(kind: &str, scan: &LogScan) -> Option<NgspiceError> {
    if let Some(p) = scan.problems.iter().find(|p| p.text.contains(NOT_CONVERGED_MARK)) {
        return Some(NgspiceError::NotConverged { kind: kind.into(), file: p.file.clone(), line: p.line, text: p.text.clone() });
    }
    scan.problems.first().map(|p| NgspiceError::Log {
        kind: kind.into(),
        file: p.file.clone(),
        line: p.line,
        why: p.why.into(),
        text: p.text.clone(),
    })
}

fn data_rows(text: &str) -> usize {
    text.lines().skip(1).filter(|l| !l.trim().is_empty()).count()
}

/// Checks the outputs in `dir`: each expected file present (a table with exactly its rows, a
/// record non-empty); with `no_extra`, no file but those and the run's own.
pub fn check_outputs(dir: &Path, expected: &[Expected], no_extra: bool) -> Result<(), String> {
    for e in expected {
        let p = dir.join(&e.name);
        let text = match std::fs::read_to_string(&p) {
            Ok(t) => t,
            Err(err) => return Err(format!("{}: missing ({err})", e.name)),
        };
        match e.rows {
            Some(n) => {
                let r = data_rows(&text);
                if r < n {
                    return Err(format!("{}: short: {r} data rows, the grid has {n}", e.name));
                }
                if r > n {
                    return Err(format!("{}: {r} data rows, more than the grid's {n}", e.name));
                }
            }
            None => {
                if text.trim().is_empty() {
                    return Err(format!("{}: empty", e.name));
                }
            }
        }
    }
    if no_extra {
        let own = [DECK_FILE, LOG_FILE, OUT_FILE, SPICEINIT];
        let mut extra: Vec<String> = std::fs::read_dir(dir)
            .map_err(|e| format!("cannot list: {e}"))?
            .filter_map(|d| d.ok())
            .map(|d| d.file_name().to_string_lossy().to_string())
            .filter(|n| !own.contains(&n.as_str()) && !expected.iter().any(|e| &e.name == n))
            .collect();
        extra.sort();
        if !extra.is_empty() {
            return Err(format!("extra file(s) the deck should not write: {}", extra.join(", ")));
        }
    }
    Ok(())
}

/// A fresh, empty run folder `<runs_root>/<key16>-<pid>-<n>`; fails rather than reuses one.
pub fn new_run_dir(runs_root: &Path, key: &str) -> Result<PathBuf, NgspiceError> {
    std::fs::create_dir_all(runs_root).map_err(io_err(runs_root))?;
    let short: String = key.chars().take(16).collect();
    let n = RUN_COUNTER.fetch_add(1, Ordering::SeqCst);
    let dir = runs_root.join(format!("{short}-{}-{n}", std::process::id()));
    std::fs::create_dir(&dir).map_err(io_err(&dir))?;
    Ok(dir)
}

/// Runs ngspice on `deck_text` in a fresh folder under `runs_root` and checks the run; no cache.
pub fn run_fresh(
    runs_root: &Path,
    key: &str,
    kind: &str,
    deck_text: &str,
    expected: &[Expected],
) -> Result<RunOutcome, NgspiceError> {
    let init = spiceinit()?;
    let dir = new_run_dir(runs_root, key)?;
    let dir_s = dir.display().to_string();
    std::fs::copy(&init, dir.join(SPICEINIT)).map_err(io_err(&dir))?;
    std::fs::write(dir.join(DECK_FILE), deck_text).map_err(io_err(&dir))?;
    let out_path = dir.join(OUT_FILE);
    let out = std::fs::File::create(&out_path).map_err(io_err(&out_path))?;
    let err = out.try_clone().map_err(io_err(&out_path))?;
    let t0 = std::time::Instant::now();
    let status = Command::new("ngspice")
        .args(["-b", DECK_FILE, "-o", LOG_FILE])
        .current_dir(&dir)
        .env("PDK", PDK)
        .stdin(Stdio::null())
        .stdout(Stdio::from(out))
        .stderr(Stdio::from(err))
        .status()
        .map_err(|e| NgspiceError::Spawn { kind: kind.into(), dir: dir_s.clone(), msg: e.to_string() })?;
    let seconds = t0.elapsed().as_secs_f64();
    // The log's own findings say more than the exit status: they come first.
    let log = scan_run_logs(&dir, kind)?;
    if let Some(e) = log_error(kind, &log) {
        return Err(e);
    }
    if !status.success() {
        return Err(NgspiceError::Exit { kind: kind.into(), dir: dir_s, status: status.to_string() });
    }
    check_outputs(&dir, expected, true).map_err(|msg| NgspiceError::Files { kind: kind.into(), dir: dir_s, msg })?;
    Ok(RunOutcome { dir, cached: false, ngspice_seconds: seconds, key: key.to_string(), log })
}

/// The cache key of a deck: its text, every file it loads (resolved through the kit's
/// sourcepath), the kit's `.spiceinit`, `ngspice --version` and the sign-off header's text.
pub fn deck_key(runs_root: &Path, deck_text: &str, header: Option<&Path>) -> Result<String, NgspiceError> {
    let sp = sourcepath()?;
    let init = spiceinit()?;
    let ver = version()?;
    let mut loaded = cache::resolve_loaded(deck_text, runs_root, &sp).map_err(|e| NgspiceError::Cache(e.to_string()))?;
    let header_text = match header {
        Some(h) => {
            let t = std::fs::read_to_string(h).map_err(io_err(h))?;
            let hdir = h.parent().unwrap_or(Path::new("."));
            for f in cache::resolve_loaded(&t, hdir, &sp).map_err(|e| NgspiceError::Cache(e.to_string()))? {
                if !loaded.contains(&f) {
                    loaded.push(f);
                }
            }
            Some(t)
        }
        None => None,
    };
    cache::deck_key(deck_text, &loaded, &init, &ver, header_text.as_deref()).map_err(|e| NgspiceError::Cache(e.to_string()))
}

/// Runs a deck through the cache: a hit skips ngspice; a run that passes every check is put
/// into `<root>/cache/`.
pub fn run_deck(
    root: &Path,
    header: Option<&Path>,
    kind: &str,
    deck_text: &str,
    expected: &[Expected],
) -> Result<RunOutcome, NgspiceError> {
    let runs_root = root.join("runs");
    let key = deck_key(&runs_root, deck_text, header)?;
    let store = cache::Cache { root: root.join("cache") };
    if let Some(dir) = store.get(&key).map_err(|e| NgspiceError::Cache(e.to_string()))? {
        check_outputs(&dir, expected, false).map_err(|msg| NgspiceError::Files {
            kind: kind.into(),
            dir: dir.display().to_string(),
            msg: format!("cache entry: {msg}"),
        })?;
        // The stored log is read again: its kept warnings travel with the hit, and a log that
        // this reader refuses fails the hit as it would fail a fresh run.
        let log = scan_run_logs(&dir, kind)?;
        if let Some(e) = log_error(kind, &log) {
            return Err(e);
        }
        return Ok(RunOutcome { dir, cached: true, ngspice_seconds: 0.0, key, log });
    }
    let run = run_fresh(&runs_root, &key, kind, deck_text, expected)?;
    let mut files: Vec<String> = expected.iter().map(|e| e.name.clone()).collect();
    files.extend([DECK_FILE, LOG_FILE, OUT_FILE].map(String::from));
    store.put(&key, &run.dir, &files).map_err(|e| NgspiceError::Cache(e.to_string()))?;
    Ok(run)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn whys(s: &LogScan) -> Vec<(usize, &'static str)> {
        s.problems.iter().map(|p| (p.line, p.why)).collect()
    }

    #[test]
    fn log_lines_that_void_a_run() {
        let log = "Circuit: * bench\nDoing analysis at TEMP = 27\nNote: Starting dynamic gmin stepping\n\
                   The temperature limiting function received NaN.\nError: no such vector x\n\
                   Warning: singular matrix: check node b\nop: no convergence in DC\n\
                   RADIOHBT-BIAS-NOT-CONVERGED point 7 target 0.0025 A\nmeasure tdel failed!\n\
                   Warning from checkvalid: vector v(q) is not available or has zero length.\n\
                   DC solution failed -\nAC operating point failed -\nop simulation(s) aborted\n\
                   doAnalyses: OP:  Timestep too small; trouble with node \"a\"\n";
        let s = scan_log("x.log", log);
        assert_eq!(
            whys(&s),
            vec![
                (3, "stepping with no end"),
                (4, TEMP_NAN_WHY),
                (5, "error line"),
                (7, "failed operating point"),
                (8, "bias point did not converge"),
                (9, "failed measure"),
                (10, "vector not available"),
                (11, "failed operating point"),
                (12, "failed operating point"),
                (13, "failed operating point"),
                (14, "failed operating point"),
            ]
        );
        assert!(s.problems.iter().all(|p| p.file == "x.log"));
        // the not-converged line names the point: it is the error reported
        let e = log_error("bench", &s).unwrap().to_string();
        assert!(e.contains("bias point did not converge: x.log: line 8: RADIOHBT-BIAS-NOT-CONVERGED point 7"), "{e}");
        let clean = scan_log("x.log", "No. of Data Rows : 30\nNote: Simulation executed from .control section\n");
        assert_eq!(clean, LogScan::default());
        assert!(log_error("bench", &clean).is_none());
    }

    fn case(name: &str) -> String {
        let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice").join(name);
        std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
    }

    #[test]
    fn a_recovered_gmin_sequence_is_kept_and_counted() {
        // A real bench log (trimmed): a singular matrix inside dynamic gmin stepping, which fails,
        // then true gmin stepping completes; four analyses of one cold point. Its head holds the
        // temperature-limiting note, which voids it; the recovered sequences are kept all the same.
        let s = scan_log("recovered_gmin.log.txt", &case("recovered_gmin.log.txt"));
        assert_eq!(whys(&s), vec![(12, TEMP_NAN_WHY), (13, TEMP_NAN_WHY)]);
        assert_eq!(s.problems[0].text, "The temperature limiting function received NaN.");
        assert_eq!(s.problems[1].text, "Please check your power dissipation and improve your heat sink Rth!");
        let lines: Vec<usize> = s.warnings.iter().map(|w| w.line).collect();
        assert_eq!(lines, vec![38, 40, 49, 51, 60, 62, 71, 73]);
        assert_eq!(s.warnings[0].text, "Warning: singular matrix:  check nodes q.xq.qnpn13g2#emitter and xq.s1");
        assert_eq!(s.warnings[1].text, "Warning: Dynamic gmin stepping failed");
        let count = |m: Stepping, done: bool| s.steppings.iter().filter(|x| x.method == m && x.completed == done).count();
        assert_eq!(count(Stepping::DynamicGmin, true), 3);
        assert_eq!(count(Stepping::DynamicGmin, false), 4);
        assert_eq!(count(Stepping::TrueGmin, true), 4);
        assert_eq!(s.steppings.len(), 11);
        let e = log_error("bench", &s).unwrap().to_string();
        assert!(e.contains("recovered_gmin.log.txt: line 12: VBIC temperature-limiting note"), "{e}");
    }

    #[test]
    fn a_failed_homotopy_fails() {
        // A real log: every method of ngspice 45 fails on an operating point with no solution.
        let s = scan_log("failed_homotopy.log.txt", &case("failed_homotopy.log.txt"));
        let first = &s.problems[0];
        assert_eq!((first.line, first.why), (11, "failed homotopy (every stepping method failed)"));
        assert_eq!(
            first.text,
            "Warning: Dynamic gmin stepping failed; then true gmin stepping, source stepping, transient op failed"
        );
        let w = whys(&s);
        assert!(w.contains(&(17, "error line")) && w.contains(&(24, "failed operating point")), "{w:?}");
        let e = log_error("probe", &s).unwrap().to_string();
        assert!(e.contains("failed_homotopy.log.txt: line 11: failed homotopy"), "{e}");
        assert!(s.warnings.is_empty());
    }

    #[test]
    fn a_warning_with_no_completion_after_it_fails() {
        let rec = case("recovered_gmin.log.txt");
        // the recovered log with the last point's completion taken out: its dynamic gmin failure
        // has no later method that completes
        let cut: String = rec
            .lines()
            .enumerate()
            .filter(|(i, _)| *i + 1 != 75)
            .map(|(_, l)| format!("{l}\n"))
            .collect();
        assert!(rec.lines().nth(74).unwrap().contains("True gmin stepping completed"));
        let note = [(12, TEMP_NAN_WHY), (13, TEMP_NAN_WHY)];
        let s = scan_log("cut", &cut);
        assert_eq!(whys(&s), [&note[..], &[(74, "stepping with no end")]].concat());
        // ... and with its start taken out as well: a failure, then nothing
        let cut2: String = rec
            .lines()
            .enumerate()
            .filter(|(i, _)| *i + 1 != 74 && *i + 1 != 75)
            .map(|(_, l)| format!("{l}\n"))
            .collect();
        let s = scan_log("cut2", &cut2);
        assert_eq!(whys(&s), [&note[..], &[(73, "failed homotopy (every stepping method failed)")]].concat());
        // a warning with no stepping at all
        let d = "Doing analysis at TEMP = 27\nWarning: singular matrix:  check node b\n\nNo. of Data Rows : 1\n";
        assert_eq!(whys(&scan_log("d", d)), vec![(2, "warning with no completion after it")]);
        // a warning after the completion, in the same point
        let d = "Doing analysis at TEMP = 27\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\
                 Warning: singular matrix:  check node b\n";
        assert_eq!(whys(&scan_log("d", d)), vec![(4, "warning with no completion after it")]);
        // a completion in the next point does not cover a warning of this one
        let d = "Doing analysis at TEMP = 27\nWarning: singular matrix:  check node b\nDoing analysis at TEMP = 27\n\
                 Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n";
        let s = scan_log("d", d);
        assert_eq!(whys(&s), vec![(2, "warning with no completion after it")]);
        // a warning before any analysis has no completion to follow it
        let d = "Warning: model npn: parameter xyz ignored\nDoing analysis at TEMP = 27\n";
        assert_eq!(whys(&scan_log("d", d)), vec![(1, "warning with no completion after it")]);
    }

    #[test]
    fn stepping_rules_just_past_each() {
        // a warning of the direct Newton iteration, before the ladder, is kept by its completion
        let d = "Doing analysis at TEMP = 27\nWarning: singular matrix:  check node b\n\
                 Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n";
        let s = scan_log("d", d);
        assert!(s.problems.is_empty() && s.warnings.len() == 1 && s.warnings[0].line == 2, "{s:?}");
        // every method fails but the transient op finishes: kept (source stepping and the
        // transient op are later methods of the same point)
        let d = "Doing analysis at TEMP = 27\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n\
                 Note: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\n\
                 Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n";
        let s = scan_log("d", d);
        assert!(s.problems.is_empty(), "{:?}", s.problems);
        assert_eq!(s.warnings.len(), 3);
        assert_eq!(s.steppings.iter().filter(|x| x.completed).count(), 1);
        // source stepping completes after both gmin methods failed
        let d = "Doing analysis at TEMP = 27\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n\
                 Note: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\n\
                 Note: Source stepping completed\n";
        assert!(scan_log("d", d).problems.is_empty());
        // the same, one line short: source stepping fails, nothing after it
        let d = d.replace("Note: Source stepping completed", "Warning: source stepping failed");
        assert_eq!(whys(&scan_log("d", &d)), vec![(3, "failed homotopy (every stepping method failed)")]);
        // a completion of another method than the one started
        let d = "Doing analysis at TEMP = 27\nNote: Starting dynamic gmin stepping\nNote: True gmin stepping completed\n";
        assert_eq!(
            whys(&scan_log("d", d)),
            vec![(2, "stepping with no end"), (3, "completion of a stepping that was not started")]
        );
        // a failure with no start, a start while another runs
        let d = "Doing analysis at TEMP = 27\nWarning: True gmin stepping failed\n";
        assert_eq!(whys(&scan_log("d", d)), vec![(2, "failure of a stepping that was not started")]);
        let d = "Doing analysis at TEMP = 27\nNote: Starting dynamic gmin stepping\nNote: Starting true gmin stepping\n\
                 Note: True gmin stepping completed\n";
        assert_eq!(whys(&scan_log("d", d)), vec![(3, "stepping started while another had not ended")]);
    }

    #[test]
    fn the_temperature_nan_note_voids_the_run() {
        let note = "The temperature limiting function received NaN.\n\
                    Please check your power dissipation and improve your heat sink Rth!\n    This message will be shown only once.\n";
        // the note alone, in an operating point with no stepping
        let d = format!("Doing analysis at TEMP = 27\n{note}No. of Data Rows : 1\n");
        let s = scan_log("d", &d);
        assert_eq!(whys(&s), vec![(2, TEMP_NAN_WHY), (3, TEMP_NAN_WHY)]);
        assert!(s.warnings.is_empty() && s.steppings.is_empty(), "{s:?}");
        let e = log_error("bench", &s).unwrap().to_string();
        assert_eq!(
            e,
            format!("bench run: d: line 2: {TEMP_NAN_WHY}: The temperature limiting function received NaN.")
        );
        // before a dynamic gmin sequence that completes, as ngspice prints it
        let d = format!(
            "Doing analysis at TEMP = 27\n{note}Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
        );
        let s = scan_log("d", &d);
        assert_eq!(whys(&s), vec![(2, TEMP_NAN_WHY), (3, TEMP_NAN_WHY)]);
        assert_eq!(s.steppings.len(), 1);
        assert!(s.steppings[0].completed && s.warnings.is_empty(), "{s:?}");
        // inside a dynamic gmin sequence that completes
        let d = format!(
            "Doing analysis at TEMP = 27\nNote: Starting dynamic gmin stepping\n{note}Note: Dynamic gmin stepping completed\n"
        );
        let s = scan_log("d", &d);
        assert_eq!(whys(&s), vec![(3, TEMP_NAN_WHY), (4, TEMP_NAN_WHY)]);
        assert!(s.steppings[0].completed && s.warnings.is_empty(), "{s:?}");
        // inside a dynamic gmin sequence that fails, then true gmin stepping completes
        let d = format!(
            "Doing analysis at TEMP = 27\nNote: Starting dynamic gmin stepping\n{note}Warning: Dynamic gmin stepping failed\n\
             Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
        );
        let s = scan_log("d", &d);
        assert_eq!(whys(&s), vec![(3, TEMP_NAN_WHY), (4, TEMP_NAN_WHY)]);
        assert_eq!(s.warnings.len(), 1);
        assert_eq!(s.warnings[0].text, "Warning: Dynamic gmin stepping failed");
        // in a later analysis of the run, after clean ones
        let d = format!("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\nDoing analysis at TEMP = 27\n{note}");
        assert_eq!(whys(&scan_log("d", &d)), vec![(4, TEMP_NAN_WHY), (5, TEMP_NAN_WHY)]);
        // before any analysis, and either line alone (the other lost), in any case
        assert_eq!(whys(&scan_log("d", note)), vec![(1, TEMP_NAN_WHY), (2, TEMP_NAN_WHY)]);
        let first = "Doing analysis at TEMP = 27\nTHE TEMPERATURE LIMITING FUNCTION RECEIVED NAN.\n";
        assert_eq!(whys(&scan_log("d", first)), vec![(2, TEMP_NAN_WHY)]);
        let second = "Doing analysis at TEMP = 27\nPlease check your power dissipation and improve your heat sink Rth!\n";
        assert_eq!(whys(&scan_log("d", second)), vec![(2, TEMP_NAN_WHY)]);
        // the line that only follows the note is not a finding by itself
        assert!(scan_log("d", "Doing analysis at TEMP = 27\n    This message will be shown only once.\n").problems.is_empty());
    }

    #[test]
    fn a_real_log_with_the_temperature_nan_note_fails() {
        // The shipped configuration's bench log before its cold points were flagged off: the note
        // at the first cold point's op, then 100 dynamic gmin sequences, each completed.
        let text = case("temperature_nan_bench.log.txt");
        let s = scan_log("temperature_nan_bench.log.txt", &text);
        assert_eq!(whys(&s), vec![(13, TEMP_NAN_WHY), (14, TEMP_NAN_WHY)]);
        assert_eq!(text.lines().nth(12), Some("The temperature limiting function received NaN."));
        assert!(s.warnings.is_empty());
        assert_eq!(s.steppings.len(), 100);
        assert!(s.steppings.iter().all(|x| x.method == Stepping::DynamicGmin && x.completed));
        let e = log_error("bench", &s).unwrap().to_string();
        assert!(e.contains("temperature_nan_bench.log.txt: line 13: VBIC temperature-limiting note"), "{e}");
        // the same log with the note's three lines taken out passes
        let cut: String = text
            .lines()
            .enumerate()
            .filter(|(i, _)| !(12..=14).contains(i))
            .map(|(_, l)| format!("{l}\n"))
            .collect();
        let s = scan_log("cut", &cut);
        assert!(s.problems.is_empty(), "{:?}", s.problems);
        assert_eq!(s.steppings.len(), 100);
    }

    #[test]
    fn a_real_log_with_a_kept_warning_and_no_note_passes() {
        // One cold point of robust_09 with the instance not off: a singular matrix in the direct
        // iteration, then dynamic gmin stepping completes; no temperature-limiting note.
        let s = scan_log("kept_warning.log.txt", &case("kept_warning.log.txt"));
        assert!(s.problems.is_empty(), "{:?}", s.problems);
        assert_eq!(s.warnings.len(), 1);
        assert_eq!(
            (s.warnings[0].line, s.warnings[0].text.as_str()),
            (11, "Warning: singular matrix:  check nodes q.xq.qnpn13g2#baseBP and q.xq.qnpn13g2#collCI")
        );
        assert_eq!(s.steppings.len(), 1);
        assert!(s.steppings[0].method == Stepping::DynamicGmin && s.steppings[0].completed);
        assert!(log_error("probe", &s).is_none());
    }

    fn tmp(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("radiohbt-ng-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    /// npn13G2 at zero bias, the instance not flagged off: the direct Newton iteration reaches a
    /// NaN (VBIC's temperature-limiting note), then dynamic gmin stepping completes.
    const NAN_DECK: &str = "* npn13G2 at zero bias, instance not off\n.lib cornerHBT.lib hbt_typ\nvb b 0 dc 0\nvc c 0 dc 0\n\
                            xq c b 0 0 npn13G2 Nx=1\n.control\nset num_threads=1\noption numdgt=15\nop\n\
                            print -i(vc) > ic.txt\n.endc\n.end\n";

    #[test]
    fn a_run_whose_log_holds_the_note_fails_and_is_not_cached() {
        let root = tmp("nan-run");
        let expected = [Expected::record("ic.txt")];
        let why_of = |e: &NgspiceError| match e {
            NgspiceError::Log { file, line, why, text, .. } => (file.clone(), *line, why.clone(), text.clone()),
            other => panic!("not a log finding: {other}"),
        };
        let e = run_deck(&root, None, "probe", NAN_DECK, &expected).unwrap_err();
        let (file, line, why, text) = why_of(&e);
        assert!(file.ends_with("ngspice.log") && file.starts_with(root.join("runs").to_str().unwrap()), "{file}");
        assert_eq!((why.as_str(), text.as_str()), (TEMP_NAN_WHY, "The temperature limiting function received NaN."));
        // the run completed otherwise: ngspice wrote its output and a completed gmin sequence
        let runs: Vec<PathBuf> = std::fs::read_dir(root.join("runs")).unwrap().map(|d| d.unwrap().path()).collect();
        assert_eq!(runs.len(), 1);
        assert!(runs[0].join("ic.txt").is_file());
        let scan = scan_run_logs(&runs[0], "probe").unwrap();
        assert!(scan.steppings.len() == 1 && scan.steppings[0].completed, "{scan:?}");
        assert!(!root.join("cache").exists(), "a run the note voids is not cached");
        // an entry with that log stored in the cache (as a run before this rule was) fails the hit
        let key = deck_key(&root.join("runs"), NAN_DECK, None).unwrap();
        let files: Vec<String> = ["ic.txt", DECK_FILE, LOG_FILE, OUT_FILE].map(String::from).to_vec();
        cache::Cache { root: root.join("cache") }.put(&key, &runs[0], &files).unwrap();
        let e = run_deck(&root, None, "probe", NAN_DECK, &expected).unwrap_err();
        let (file, hit_line, why, _) = why_of(&e);
        assert!(file.starts_with(root.join("cache").to_str().unwrap()), "{file}");
        assert_eq!((hit_line, why.as_str()), (line, TEMP_NAN_WHY));
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn output_checks_name_the_file() {
        let d = tmp("outputs");
        let table = " frequency i(vb) i(vb)\n 1e9 1 2 \n 2e9 1 2 \n";
        std::fs::write(d.join("a.dat"), table).unwrap();
        std::fs::write(d.join("op.txt"), "r_ic = 1\n").unwrap();
        let ok = [Expected::data("a.dat", 2), Expected::record("op.txt")];
        check_outputs(&d, &ok, true).unwrap();
        let e = check_outputs(&d, &[Expected::data("a.dat", 3), Expected::record("op.txt")], true).unwrap_err();
        assert!(e.contains("a.dat: short: 2 data rows, the grid has 3"), "{e}");
        let e = check_outputs(&d, &[Expected::data("a.dat", 1), Expected::record("op.txt")], true).unwrap_err();
        assert!(e.contains("more than the grid's 1"), "{e}");
        let e = check_outputs(&d, &[Expected::data("b.dat", 2)], false).unwrap_err();
        assert!(e.contains("b.dat: missing"), "{e}");
        let e = check_outputs(&d, &[Expected::data("a.dat", 2)], true).unwrap_err();
        assert!(e.contains("extra file(s)") && e.contains("op.txt"), "{e}");
        std::fs::write(d.join("op.txt"), "  \n").unwrap();
        let e = check_outputs(&d, &ok, true).unwrap_err();
        assert!(e.contains("op.txt: empty"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn run_folders_are_fresh() {
        let d = tmp("fresh");
        let a = new_run_dir(&d, "0123456789abcdef0123").unwrap();
        let b = new_run_dir(&d, "0123456789abcdef0123").unwrap();
        assert_ne!(a, b);
        let name = a.file_name().unwrap().to_string_lossy().to_string();
        assert!(name.starts_with(&format!("0123456789abcdef-{}-", std::process::id())), "{name}");
        std::fs::remove_dir_all(&d).unwrap();
    }
}
