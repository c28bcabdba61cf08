//! Runs ngspice on one deck (plan section 5.2).
//!
//! Each ngspice process gets a fresh, empty run folder under `<root>/runs/`, named
//! `<first 16 hex of the cache key>-<pid>-<n>` (n a process-wide counter) and made with
//! `create_dir`, so that it fails rather than reuses a folder (finding D2). The kit's
//! `.spiceinit` is copied in (ngspice reads the one in its working folder, finding D15), the deck
//! is written as `deck.sp`, and `ngspice -b deck.sp -o ngspice.log` runs there with
//! `PDK=ihp-sg13g2` and one thread (the deck sets `num_threads=1`).
//!
//! A run fails by name, and is not cached, on: a non-zero exit; a line of the log (or of
//! ngspice's own output) holding `error` (any case), `no convergence`, `singular`, a failed
//! measure, an unavailable vector, or the bias search's not-converged line; a missing, short
//! or extra output file. A cache hit (`cache.rs`, keyed by the deck text, every file it loads,
//! the `.spiceinit`, `ngspice --version` and the sign-off header's text) skips ngspice.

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

/// Why a log line voids a run, if it does.
pub fn log_line_problem(line: &str) -> Option<&'static str> {
    let l = line.to_ascii_lowercase();
    if line.contains(NOT_CONVERGED_MARK) {
        Some("bias point did not converge")
    } else if l.contains("error") {
        Some("error line")
    } else if l.contains("no convergence") {
        Some("no convergence")
    } else if l.contains("singular") {
        Some("singular matrix")
    } else if l.contains("meas") && l.contains("fail") {
        Some("failed measure")
    } else if l.contains("checkvalid") || l.contains("is not available") {
        Some("vector not available")
    } else {
        None
    }
}

/// Every line of `text` that voids a run: (line number from 1, line, why).
pub fn scan_log(text: &str) -> Vec<(usize, String, &'static str)> {
    text.lines()
        .enumerate()
        .filter_map(|(i, l)| log_line_problem(l).map(|why| (i + 1, l.trim().to_string(), why)))
        .collect()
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
    // The not-converged line names the point; report it before any follow-on error.
    let mut problems = Vec::new();
    for f in [LOG_FILE, OUT_FILE] {
        let p = dir.join(f);
        let text = std::fs::read_to_string(&p).map_err(|e| NgspiceError::Files {
            kind: kind.into(),
            dir: dir_s.clone(),
            msg: format!("{f}: cannot read: {e}"),
        })?;
        for (line, t, why) in scan_log(&text) {
            problems.push((p.display().to_string(), line, t, why));
        }
    }
    if let Some((file, line, text, _)) = problems.iter().find(|p| p.2.contains(NOT_CONVERGED_MARK)) {
        return Err(NgspiceError::NotConverged { kind: kind.into(), file: file.clone(), line: *line, text: text.clone() });
    }
    if !status.success() {
        return Err(NgspiceError::Exit { kind: kind.into(), dir: dir_s, status: status.to_string() });
    }
    if let Some((file, line, text, why)) = problems.into_iter().next() {
        return Err(NgspiceError::Log { kind: kind.into(), file, line, why: why.into(), text });
    }
    check_outputs(&dir, expected, true).map_err(|msg| NgspiceError::Files { kind: kind.into(), dir: dir_s, msg })?;
    Ok(RunOutcome { dir, cached: false, ngspice_seconds: seconds, key: key.to_string() })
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
        return Ok(RunOutcome { dir, cached: true, ngspice_seconds: 0.0, key });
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

    #[test]
    fn log_lines_that_void_a_run() {
        let log = "Circuit: * bench\nDoing analysis at TEMP = 27\nNote: Starting dynamic gmin stepping\n\
                   The temperature limiting function received NaN.\nError: no such vector x\n\
                   Warning: singular matrix: check node b\nop: no convergence in DC\n\
                   RADIOHBT-BIAS-NOT-CONVERGED point 7 target 0.0025 A\nmeasure tdel failed!\n\
                   Warning from checkvalid: vector v(q) is not available or has zero length.\n";
        let p = scan_log(log);
        let lines: Vec<usize> = p.iter().map(|x| x.0).collect();
        assert_eq!(lines, vec![5, 6, 7, 8, 9, 10]);
        assert_eq!(p[3].2, "bias point did not converge");
        assert_eq!(p[4].2, "failed measure");
        assert!(scan_log("No. of Data Rows : 30\nNote: Simulation executed from .control section\n").is_empty());
    }

    fn tmp(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("radiohbt-ng-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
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
