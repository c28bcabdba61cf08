//! Robustness cases (issue 6): the twelve configurations that `python3 scripts/robust_cases.py`
//! writes to tests/cases/robust/ (drawn wiring, VCB and Nx, currents scaled by Nx), each run
//! through the library to a verdict:
//!
//! - `written, worst z_unseen X %`: every bias point within the z_unseen bound;
//! - `misses N of M bias points: NAME X % ZIJ, ...`: the points past the bound, by name, with the
//!   entry that gives each one's worst (one of the nine that z_unseen judges: Z11, Z12, Z21, Z22
//!   of the bn-grounded two-port, Z13, Z23, Z31, Z32, Z33 of the three-port);
//! - `stopped after step S: MSG`: a stop at an invariant, or an error of the run.
//!
//! The verdict comes from the per-point checks of the run, not from the z_unseen figure (which
//! leaves out what signoff/pending lists). A case that misses or stops stands on signoff/pending
//! as `case:NAME` with its measured errors or its stop. The test fails when an outcome and its
//! row disagree, never because a case misses or stops; on a disagreement it prints the rows that
//! agree with the outcomes, from which the list is renewed.

use radiohbt_extract::config::Config;
use radiohbt_extract::extract::ExtractError;
use radiohbt_extract::pipeline::{self, Run};
use radiohbt_extract::runs::RunCtx;
use radiohbt_extract::validate::{BiasCheck, ENTRIES, ValidateError, Z_UNSEEN_MAX_PCT};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

const CASES: usize = 12;
const KEY_PREFIX: &str = "case:";

/// One checked bias point: its name, its worst error (percent) and the entry that gives it.
#[derive(Debug, Clone, PartialEq)]
struct Point {
    name: String,
    pct: f64,
    entry: &'static str,
}

#[derive(Debug, Clone, PartialEq)]
enum Verdict {
    /// Every bias point within the bound; the worst of them.
    Written { worst: Point, of: usize },
    /// The points past the bound, in the run's order.
    Misses { missed: Vec<Point>, of: usize },
    /// A stop or an error, with the step and the message.
    Stopped { step: String, msg: String },
}

/// What a `case:` row of the pending list says.
#[derive(Debug, Clone, PartialEq)]
enum Listed {
    Misses { names: BTreeSet<String> },
    Stopped { step: String },
}

/// The greatest of unequal values, the first on a tie; None over an empty set.
fn worst_point(points: &[Point]) -> Option<&Point> {
    let mut w: Option<&Point> = None;
    for p in points {
        if w.is_none_or(|b| p.pct > b.pct) {
            w = Some(p);
        }
    }
    w
}

fn point_of(c: &BiasCheck) -> Result<Point, String> {
    let mut k = 0;
    for i in 0..ENTRIES.len() {
        if !c.worst_pct[i].is_finite() {
            return Err(format!("{}: error of {} is not finite", c.name, ENTRIES[i]));
        }
        if c.worst_pct[i] > c.worst_pct[k] {
            k = i;
        }
    }
    if !c.worst.is_finite() || c.worst != c.worst_pct[k] {
        return Err(format!("{}: worst {} is not its worst entry {}", c.name, c.worst, c.worst_pct[k]));
    }
    Ok(Point { name: c.name.clone(), pct: c.worst, entry: ENTRIES[k] })
}

/// The verdict of a finished run from its per-point checks. An empty set of checks is no verdict.
fn verdict_of_checks(checks: &[BiasCheck]) -> Result<Verdict, String> {
    if checks.is_empty() {
        return Err("no bias point was checked".into());
    }
    let points: Vec<Point> = checks.iter().map(point_of).collect::<Result<_, _>>()?;
    let missed: Vec<Point> = checks.iter().zip(&points).filter(|(c, _)| !c.passes()).map(|(_, p)| p.clone()).collect();
    if missed.is_empty() {
        let worst = worst_point(&points).expect("non-empty").clone();
        Ok(Verdict::Written { worst, of: points.len() })
    } else {
        Ok(Verdict::Misses { missed, of: points.len() })
    }
}

/// A message on one line, with the run root and the run folder's name (its cache key and
/// process id, which change from run to run) shortened to `<run>`.
fn one_line(msg: &str, root: Option<&Path>) -> String {
    let m = msg.split_whitespace().collect::<Vec<_>>().join(" ");
    let Some(r) = root else { return m };
    let prefix = format!("{}/runs/", r.display());
    let mut out = String::new();
    let mut rest = m.as_str();
    while let Some(k) = rest.find(&prefix) {
        out.push_str(&rest[..k]);
        let after = &rest[k + prefix.len()..];
        let end = after.find(|c: char| c == '/' || c.is_whitespace()).unwrap_or(after.len());
        out.push_str("<run>");
        rest = &after[end..];
    }
    out.push_str(rest);
    out.replace(&r.display().to_string(), "<root>")
}

/// The step of a stop: `configuration NAME: stopped after step S: MSG`.
fn verdict_of_stop(name: &str, reason: &str) -> Result<Verdict, String> {
    let rest = reason
        .strip_prefix(&format!("configuration {name}: "))
        .and_then(|r| r.strip_prefix("stopped after step "))
        .ok_or_else(|| format!("stop reason not read: {reason}"))?;
    let (step, msg) = rest.split_once(": ").ok_or_else(|| format!("stop reason not read: {reason}"))?;
    if step.is_empty() || step.contains(char::is_whitespace) || msg.trim().is_empty() {
        return Err(format!("stop reason not read: {reason}"));
    }
    Ok(Verdict::Stopped { step: step.into(), msg: msg.into() })
}

/// The step of an error of the run. run_config's errors carry no step of their own: it is the
/// extraction's step, the proof's, or the deck (twin, open, bench, reference) or the geometry
/// named in the context that the run puts on its errors; else `run`.
fn step_of_error(e: &anyhow::Error, name: &str) -> String {
    for cause in e.chain() {
        if let Some(x) = cause.downcast_ref::<ExtractError>() {
            return match x {
                ExtractError::Step { step, .. }
                | ExtractError::Fit { step, .. }
                | ExtractError::Algebra { step, .. }
                | ExtractError::Network { step, .. }
                | ExtractError::Stopped { step, .. } => step.to_string(),
            };
        }
        if cause.downcast_ref::<ValidateError>().is_some() {
            return "proof".into();
        }
    }
    for cause in e.chain() {
        let m = cause.to_string();
        if let Some(r) = m.strip_prefix(&format!("configuration {name}: ")) {
            if let Some((kind, _)) = r.split_once(" deck") {
                if ["twin", "open", "bench", "reference"].contains(&kind) {
                    return kind.into();
                }
            }
            if r.starts_with("geometry") {
                return "geometry".into();
            }
        }
        if m.starts_with("thermal twin") || m.starts_with("frequency.start") {
            return "thermal".into();
        }
    }
    "run".into()
}

/// One case through the library; Err when the run gives no verdict (an unread stop, a check
/// over an empty set).
fn run_case(cfg: &Config, ctx: &RunCtx) -> Result<Verdict, String> {
    match pipeline::run_config(cfg, ctx, &[]) {
        Ok(Run::Done(o)) => verdict_of_checks(&o.checks),
        Ok(Run::Stopped { reason, .. }) => verdict_of_stop(&cfg.name, &one_line(&reason, Some(&ctx.root))),
        Err(e) => {
            let step = step_of_error(&e, &cfg.name);
            let msg = one_line(&format!("{e:#}"), Some(&ctx.root));
            let msg = msg.strip_prefix(&format!("configuration {}: ", cfg.name)).unwrap_or(&msg).to_string();
            Ok(Verdict::Stopped { step, msg })
        }
    }
}

/// A percentage to three places; a miss that three places would print at the bound (5.0001 as
/// 5.000) gets as many more places as it needs to read past it, so that its row reads back.
fn fmt_pct(pct: f64) -> String {
    for places in 3..=17 {
        let s = format!("{pct:.places$}");
        if pct <= Z_UNSEEN_MAX_PCT || s.parse::<f64>().is_ok_and(|v| v > Z_UNSEEN_MAX_PCT) {
            return s;
        }
    }
    format!("{pct:e}")
}

fn fmt_point(p: &Point) -> String {
    format!("{} {} % {}", p.name, fmt_pct(p.pct), p.entry)
}

/// The line the test prints for a case.
fn line(name: &str, v: &Verdict) -> String {
    match v {
        Verdict::Written { worst, of } => {
            format!("{name}: written, worst z_unseen {:.3} % ({} {}, {of} bias points)", worst.pct, worst.name, worst.entry)
        }
        Verdict::Misses { missed, of } => format!(
            "{name}: misses {} of {of} bias points: {}",
            missed.len(),
            missed.iter().map(fmt_point).collect::<Vec<_>>().join(", ")
        ),
        Verdict::Stopped { step, msg } => format!("{name}: stopped after step {step}: {msg}"),
    }
}

/// The pending row that agrees with a verdict; none for a case that is written.
fn row(name: &str, v: &Verdict) -> Option<String> {
    match v {
        Verdict::Written { .. } => None,
        Verdict::Misses { missed, of } => {
            let w = worst_point(missed).expect("a miss");
            Some(format!(
                "{KEY_PREFIX}{name}  misses {} of {of} bias points, worst {} % ({} {}); {}",
                missed.len(),
                fmt_pct(w.pct),
                w.name,
                w.entry,
                missed.iter().map(fmt_point).collect::<Vec<_>>().join(", ")
            ))
        }
        Verdict::Stopped { step, msg } => Some(format!("{KEY_PREFIX}{name}  stopped after step {step}: {msg}")),
    }
}

/// One missed point of a row, `NAME X % ZIJ`, read from the right (a name may hold a space).
fn parse_point(s: &str) -> Result<String, String> {
    let t: Vec<&str> = s.rsplitn(4, ' ').collect();
    if t.len() != 4 || !ENTRIES.contains(&t[0]) || t[1] != "%" || t[3].trim().is_empty() {
        return Err(format!("`{s}` is not `NAME X % ZIJ`"));
    }
    let pct: f64 = t[2].parse().map_err(|_| format!("`{s}`: `{}` is not a number", t[2]))?;
    if !(pct.is_finite() && pct > Z_UNSEEN_MAX_PCT) {
        return Err(format!("`{s}`: {pct} % is not past the bound {Z_UNSEEN_MAX_PCT} %"));
    }
    Ok(t[3].to_string())
}

/// One `case:` row: its case name and what it says. A row that does not read is an error.
fn parse_row(l: &str) -> Result<(String, Listed), String> {
    let bad = |why: String| format!("pending row `{l}`: {why}");
    let (key, rest) = l.trim().split_once(char::is_whitespace).ok_or_else(|| bad("no verdict after the key".into()))?;
    let name = key.strip_prefix(KEY_PREFIX).filter(|n| !n.is_empty()).ok_or_else(|| bad(format!("key `{key}` is not {KEY_PREFIX}NAME")))?;
    let rest = rest.trim();
    if let Some(r) = rest.strip_prefix("misses ") {
        let (n, r) = r.split_once(" of ").ok_or_else(|| bad("no `of`".into()))?;
        let (m, r) = r.split_once(" bias points, worst ").ok_or_else(|| bad("no `bias points, worst`".into()))?;
        let n: usize = n.parse().map_err(|_| bad(format!("`{n}` is not a count")))?;
        let m: usize = m.parse().map_err(|_| bad(format!("`{m}` is not a count")))?;
        let (head, list) = r.split_once("; ").ok_or_else(|| bad("no `;` before the missed points".into()))?;
        let (x, h) = head.split_once(" % (").ok_or_else(|| bad("the worst is not `X % (NAME ZIJ)`".into()))?;
        if !x.parse::<f64>().is_ok_and(|v| v.is_finite()) || !h.ends_with(')') {
            return Err(bad("the worst is not `X % (NAME ZIJ)`".into()));
        }
        let mut names = BTreeSet::new();
        for p in list.split(", ") {
            if !names.insert(parse_point(p).map_err(bad)?) {
                return Err(bad(format!("`{p}` is listed twice")));
            }
        }
        if n == 0 || n != names.len() || n > m {
            return Err(bad(format!("says {n} of {m} and lists {}", names.len())));
        }
        Ok((name.into(), Listed::Misses { names }))
    } else if let Some(r) = rest.strip_prefix("stopped after step ") {
        let (step, msg) = r.split_once(": ").ok_or_else(|| bad("no `: MSG` after the step".into()))?;
        if step.is_empty() || step.contains(char::is_whitespace) || msg.trim().is_empty() {
            return Err(bad("not `stopped after step S: MSG`".into()));
        }
        Ok((name.into(), Listed::Stopped { step: step.into() }))
    } else {
        Err(bad("neither `misses ...` nor `stopped after step ...`".into()))
    }
}

/// The `case:` rows of a pending list's text; the other rows are not this test's.
fn case_rows(text: &str) -> Result<Vec<(String, Listed)>, String> {
    text.lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .filter(|l| l.split_whitespace().next().is_some_and(|k| k.starts_with(KEY_PREFIX)))
        .map(parse_row)
        .collect()
}

/// Each disagreement between the outcomes and the `case:` rows, one sentence each.
fn disagreements(outcomes: &[(String, Verdict)], rows: &[(String, Listed)]) -> Vec<String> {
    let mut out = Vec::new();
    for (name, _) in rows {
        if !outcomes.iter().any(|(n, _)| n == name) {
            out.push(format!("{KEY_PREFIX}{name}: the row names no case"));
        }
        if rows.iter().filter(|(n, _)| n == name).count() > 1 && !out.iter().any(|d| d.starts_with(&format!("{KEY_PREFIX}{name}: listed"))) {
            out.push(format!("{KEY_PREFIX}{name}: listed more than once"));
        }
    }
    for (name, v) in outcomes {
        let listed = rows.iter().find(|(n, _)| n == name).map(|(_, l)| l);
        match (v, listed) {
            (Verdict::Written { .. }, None) => {}
            (Verdict::Written { .. }, Some(_)) => out.push(format!("{name}: written, but listed")),
            (_, None) => out.push(format!("{name}: {}, but not listed", if matches!(v, Verdict::Misses { .. }) { "misses" } else { "stopped" })),
            (Verdict::Misses { missed, .. }, Some(Listed::Misses { names })) => {
                let got: BTreeSet<String> = missed.iter().map(|p| p.name.clone()).collect();
                let unlisted: Vec<&String> = got.difference(names).collect();
                let listed_passing: Vec<&String> = names.difference(&got).collect();
                if !unlisted.is_empty() || !listed_passing.is_empty() {
                    out.push(format!("{name}: missed points differ: missed, not listed {unlisted:?}; listed, not missed {listed_passing:?}"));
                }
            }
            (Verdict::Misses { .. }, Some(Listed::Stopped { step })) => {
                out.push(format!("{name}: misses, but listed as stopped after step {step}"))
            }
            (Verdict::Stopped { step, .. }, Some(Listed::Misses { .. })) => {
                out.push(format!("{name}: stopped after step {step}, but listed as missing"))
            }
            (Verdict::Stopped { step, .. }, Some(Listed::Stopped { step: s })) => {
                if step != s {
                    out.push(format!("{name}: stopped after step {step}, but listed as stopped after step {s}"));
                }
            }
        }
    }
    out
}

fn fresh_root() -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("robustness-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn case_files() -> Vec<PathBuf> {
    let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/robust");
    let mut v: Vec<PathBuf> = std::fs::read_dir(&dir)
        .unwrap_or_else(|e| panic!("{}: {e}", dir.display()))
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    v.sort();
    v
}

/// Runs every case (a pool of as many workers as the machine has cores; each ngspice run is one
/// process, one thread), prints each verdict, and holds them against signoff/pending.
#[test]
fn robustness_cases_reach_a_verdict_that_agrees_with_the_pending_list() {
    let files = case_files();
    assert_eq!(files.len(), CASES, "tests/cases/robust/ holds {} configurations", files.len());
    let cfgs: Vec<Config> = files.iter().map(|p| Config::load(p).unwrap_or_else(|e| panic!("{e}"))).collect();
    let ctx = RunCtx { root: fresh_root(), header: None, netlist: None };
    let workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1).min(cfgs.len());
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<(Result<Verdict, String>, f64)>>> = Mutex::new(vec![None; cfgs.len()]);
    let t0 = Instant::now();
    std::thread::scope(|s| {
        for _ in 0..workers {
            s.spawn(|| {
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    if i >= cfgs.len() {
                        break;
                    }
                    let t = Instant::now();
                    let r = std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| run_case(&cfgs[i], &ctx)))
                        .unwrap_or_else(|p| {
                            let m = p.downcast_ref::<String>().cloned().or_else(|| p.downcast_ref::<&str>().map(|s| s.to_string()));
                            Err(format!("the run panicked: {}", m.unwrap_or_default()))
                        });
                    results.lock().unwrap()[i] = Some((r, t.elapsed().as_secs_f64()));
                }
            });
        }
    });
    let wall = t0.elapsed().as_secs_f64();
    let results = results.into_inner().unwrap();
    let mut outcomes = Vec::new();
    let mut no_verdict = Vec::new();
    let mut cpu = 0.0;
    for (cfg, r) in cfgs.iter().zip(results) {
        let (r, secs) = r.expect("every case was taken by a worker");
        cpu += secs;
        match r {
            Ok(v) => {
                println!("{} ({secs:.0} s)", line(&cfg.name, &v));
                outcomes.push((cfg.name.clone(), v));
            }
            Err(e) => {
                println!("{}: no verdict ({secs:.0} s): {e}", cfg.name);
                no_verdict.push(format!("{}: {e}", cfg.name));
            }
        }
    }
    println!("{} cases on {workers} workers: {wall:.0} s wall, {cpu:.0} s summed over the cases", cfgs.len());
    let _ = std::fs::remove_dir_all(&ctx.root);
    assert!(no_verdict.is_empty(), "cases without a verdict: {no_verdict:?}");
    let pending = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
    let text = std::fs::read_to_string(&pending).unwrap_or_else(|e| panic!("{}: {e}", pending.display()));
    let rows = case_rows(&text).unwrap_or_else(|e| panic!("{}: {e}", pending.display()));
    let d = disagreements(&outcomes, &rows);
    if !d.is_empty() {
        println!("rows of signoff/pending that agree with these outcomes:");
        for (name, v) in &outcomes {
            if let Some(r) = row(name, v) {
                println!("{r}");
            }
        }
        panic!("signoff/pending disagrees with the outcomes: {d:#?}");
    }
}

/// The committed configurations are the generator's output, and each one reads.
#[test]
fn the_committed_cases_are_the_generators_and_read() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let python = std::env::var_os("PYTHON_EXE").filter(|p| !p.is_empty()).unwrap_or_else(|| "python3".into());
    let o = std::process::Command::new(&python)
        .arg(root.join("scripts/robust_cases.py"))
        .arg("--check")
        .current_dir(root)
        .output()
        .unwrap_or_else(|e| panic!("{}: {e}", Path::new(&python).display()));
    assert!(o.status.success(), "regenerate with `python3 scripts/robust_cases.py`: {}", String::from_utf8_lossy(&o.stderr));
    let files = case_files();
    assert_eq!(files.len(), CASES);
    let mut nx = BTreeSet::new();
    for p in &files {
        let c = Config::load(p).unwrap_or_else(|e| panic!("{e}"));
        let head = std::fs::read_to_string(p).unwrap();
        assert!(head.starts_with("# Generated by `python3 scripts/robust_cases.py` (random.Random("), "{}", p.display());
        assert!((0.0..=1.0).contains(&c.bias.vcb), "{}: vcb {}", p.display(), c.bias.vcb);
        nx.insert(c.device.nx);
    }
    for n in [1, 2, 3, 4, 6, 8, 10] {
        assert!(nx.contains(&n), "no case at Nx = {n}");
    }
}

// ---- the comparison itself

fn pt(name: &str, pct: f64, entry: &'static str) -> Point {
    Point { name: name.into(), pct, entry }
}

fn misses(names: &[(&str, f64)]) -> Verdict {
    Verdict::Misses { missed: names.iter().map(|(n, p)| pt(n, *p, "Z21")).collect(), of: 13 }
}

fn stopped(step: &str) -> Verdict {
    Verdict::Stopped { step: step.into(), msg: "bench run: singular matrix".into() }
}

fn written() -> Verdict {
    Verdict::Written { worst: pt("ic=2e-5", 2.5, "Z11"), of: 13 }
}

fn rows_of(outcomes: &[(String, Verdict)]) -> Vec<(String, Listed)> {
    let text: String = outcomes.iter().filter_map(|(n, v)| row(n, v)).map(|r| r + "\n").collect();
    case_rows(&text).unwrap()
}

fn named(v: Vec<Verdict>) -> Vec<(String, Verdict)> {
    v.into_iter().enumerate().map(|(i, v)| (format!("robust_{:02}", i + 1), v)).collect()
}

#[test]
fn rows_written_from_the_outcomes_agree_with_them() {
    let o = named(vec![written(), misses(&[("ic=1.2e-3", 7.01), ("unseen ic=2.1e-3", 5.4)]), stopped("hot")]);
    let rows = rows_of(&o);
    assert_eq!(rows.len(), 2);
    assert!(disagreements(&o, &rows).is_empty());
    // A name with a space reads back whole.
    assert_eq!(
        rows[0].1,
        Listed::Misses { names: ["ic=1.2e-3".to_string(), "unseen ic=2.1e-3".to_string()].into_iter().collect() }
    );
    assert_eq!(
        row("robust_02", &o[1].1).unwrap(),
        "case:robust_02  misses 2 of 13 bias points, worst 7.010 % (ic=1.2e-3 Z21); ic=1.2e-3 7.010 % Z21, unseen ic=2.1e-3 5.400 % Z21"
    );
    // Other rows of the list are not this test's.
    let text = "# comment\nunbuilt:part:x  reason\nmiss:bias:c/ic=1e-3  7.1%\ncase:robust_03  stopped after step hot: x\n";
    assert_eq!(case_rows(text).unwrap(), vec![("robust_03".to_string(), Listed::Stopped { step: "hot".into() })]);
}

#[test]
fn written_but_listed_and_missing_but_unlisted_disagree() {
    let listed = rows_of(&named(vec![misses(&[("ic=2e-5", 5.1)])]));
    assert_eq!(disagreements(&named(vec![written()]), &listed).len(), 1);
    assert_eq!(disagreements(&named(vec![misses(&[("ic=2e-5", 5.1)])]), &[]).len(), 1);
    assert_eq!(disagreements(&named(vec![stopped("pads")]), &[]).len(), 1);
    assert!(disagreements(&named(vec![written()]), &[]).is_empty());
}

#[test]
fn misses_against_stopped_disagree_in_both_directions() {
    let m = named(vec![misses(&[("ic=2e-5", 5.1)])]);
    let s = named(vec![stopped("hot")]);
    let d = disagreements(&m, &rows_of(&s));
    assert!(d.len() == 1 && d[0].contains("listed as stopped"), "{d:?}");
    let d = disagreements(&s, &rows_of(&m));
    assert!(d.len() == 1 && d[0].contains("listed as missing"), "{d:?}");
}

#[test]
fn a_different_set_of_missed_names_disagrees_in_both_directions() {
    let two = named(vec![misses(&[("ic=2e-5", 5.1), ("ic=4e-5", 6.0)])]);
    let one = named(vec![misses(&[("ic=2e-5", 5.1)])]);
    let other = named(vec![misses(&[("ic=4e-5", 6.0)])]);
    assert_eq!(disagreements(&two, &rows_of(&one)).len(), 1);
    assert_eq!(disagreements(&one, &rows_of(&two)).len(), 1);
    assert_eq!(disagreements(&one, &rows_of(&other)).len(), 1);
    // The same names with other errors agree: the errors move, the names are the verdict.
    let moved = named(vec![misses(&[("ic=4e-5", 9.0), ("ic=2e-5", 5.3)])]);
    assert!(disagreements(&two, &rows_of(&moved)).is_empty());
}

#[test]
fn a_different_step_disagrees_in_both_directions() {
    let hot = named(vec![stopped("hot")]);
    let pads = named(vec![stopped("pads")]);
    assert_eq!(disagreements(&hot, &rows_of(&pads)).len(), 1);
    assert_eq!(disagreements(&pads, &rows_of(&hot)).len(), 1);
    // The same step with another message agrees.
    let other = vec![("robust_01".to_string(), Verdict::Stopped { step: "hot".into(), msg: "another".into() })];
    assert!(disagreements(&hot, &rows_of(&other)).is_empty());
}

#[test]
fn a_row_naming_no_case_or_listed_twice_disagrees() {
    let o = named(vec![stopped("hot")]);
    let rows = case_rows("case:robust_01  stopped after step hot: x\ncase:robust_13  stopped after step hot: x\n").unwrap();
    let d = disagreements(&o, &rows);
    assert!(d.len() == 1 && d[0].contains("robust_13"), "{d:?}");
    let rows = case_rows("case:robust_01  stopped after step hot: x\ncase:robust_01  stopped after step hot: y\n").unwrap();
    assert_eq!(disagreements(&o, &rows).len(), 1);
}

#[test]
fn a_garbled_row_fails() {
    for l in [
        "case:robust_01",
        "case:  misses 1 of 13 bias points, worst 7.0 % (ic=2e-5 Z21); ic=2e-5 7.0 % Z21",
        "case:robust_01  written",
        "case:robust_01  misses one of 13 bias points, worst 7.0 % (ic=2e-5 Z21); ic=2e-5 7.0 % Z21",
        "case:robust_01  misses 2 of 13 bias points, worst 7.0 % (ic=2e-5 Z21); ic=2e-5 7.0 % Z21",
        "case:robust_01  misses 1 of 13 bias points, worst 7.0 % (ic=2e-5 Z21); ic=2e-5 7.0 Z21",
        "case:robust_01  misses 1 of 13 bias points, worst 7.0 % (ic=2e-5 Z21); ic=2e-5 7.0 % Z34",
        "case:robust_01  misses 1 of 13 bias points, worst 7.0 % (ic=2e-5 Z21); ic=2e-5 7.0 % Z3",
        "case:robust_01  misses 1 of 13 bias points, worst 7.0 % (ic=2e-5 Z21); ic=2e-5 seven % Z21",
        "case:robust_01  misses 1 of 13 bias points, worst 7.0 % (ic=2e-5 Z21)",
        "case:robust_01  misses 2 of 13 bias points, worst 7.0 % (ic=2e-5 Z21); ic=2e-5 7.0 % Z21, ic=2e-5 6.0 % Z21",
        "case:robust_01  misses 1 of 13 bias points, worst x % (ic=2e-5 Z21); ic=2e-5 7.0 % Z21",
        "case:robust_01  stopped after step : x",
        "case:robust_01  stopped after step hot",
        "case:robust_01  stopped after step hot: ",
    ] {
        assert!(case_rows(l).is_err(), "read: {l}");
    }
    // A miss listed at or below the bound is not a miss; just past it is.
    let at = "case:robust_01  misses 1 of 13 bias points, worst 5.0 % (ic=2e-5 Z21); ic=2e-5 5.0 % Z21";
    assert!(case_rows(at).is_err());
    assert!(case_rows(&at.replace("5.0 % Z21", "5.001 % Z21")).is_ok());
}

fn check(name: &str, worst_pct: [f64; 9]) -> BiasCheck {
    let worst = worst_pct.iter().cloned().fold(0.0, f64::max);
    BiasCheck { name: name.into(), ic: 1e-3, unseen_current: false, hot_label: None, worst_pct, worst, points: 14, point_pct: Vec::new() }
}

#[test]
fn the_verdict_reads_the_per_point_checks() {
    // Just within the bound: written; just past it: a miss, by name, with its worst entry.
    let within = [check("ic=1e-3", [1.0, 5.0, 2.0, 0.5, 0.1, 0.2, 0.3, 0.4, 0.6]), check("ic=2e-3", [0.2, 0.1, 3.0, 0.4, 0.1, 0.1, 0.1, 0.1, 0.1])];
    assert_eq!(verdict_of_checks(&within).unwrap(), Verdict::Written { worst: pt("ic=1e-3", 5.0, "Z12"), of: 2 });
    let past = [check("ic=1e-3", [1.0, 5.0001, 2.0, 0.5, 0.1, 0.2, 0.3, 0.4, 0.6]), check("ic=2e-3", [0.2, 0.1, 3.0, 0.4, 0.1, 0.1, 0.1, 0.1, 0.1])];
    assert_eq!(verdict_of_checks(&past).unwrap(), Verdict::Misses { missed: vec![pt("ic=1e-3", 5.0001, "Z12")], of: 2 });
    // The worst of unequal values, in both orders.
    let a = [check("ic=1e-3", [1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]), check("ic=2e-3", [0.0, 0.0, 0.0, 2.0, 0.0, 0.0, 0.0, 0.0, 0.0])];
    let b = [a[1].clone(), a[0].clone()];
    for c in [&a[..], &b[..]] {
        match verdict_of_checks(c).unwrap() {
            Verdict::Written { worst, .. } => assert_eq!(worst, pt("ic=2e-3", 2.0, "Z22")),
            v => panic!("{v:?}"),
        }
    }
    let m = misses(&[("a", 6.0), ("b", 9.0)]);
    let n = misses(&[("b", 9.0), ("a", 6.0)]);
    assert!(row("r", &m).unwrap().contains("worst 9.000 % (b Z21)"));
    assert!(row("r", &n).unwrap().contains("worst 9.000 % (b Z21)"));
    // No checks, or an error that is not finite: no verdict.
    assert!(verdict_of_checks(&[]).is_err());
    assert!(verdict_of_checks(&[check("x", [f64::NAN, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])]).is_err());
    assert!(verdict_of_checks(&[check("x", [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, f64::NAN])]).is_err());
}

#[test]
fn a_percentage_past_the_bound_prints_past_it() {
    assert_eq!(fmt_pct(7.2714), "7.271");
    assert_eq!(fmt_pct(5.0), "5.000");
    assert_eq!(fmt_pct(4.99996), "5.000");
    assert_eq!(fmt_pct(5.0004), "5.0004");
    assert_eq!(fmt_pct(5.00000004), "5.00000004");
    assert_eq!(fmt_pct(5.0006), "5.001");
}

#[test]
fn a_point_that_misses_only_on_a_port3_entry_is_named_with_it() {
    // The two-port's four entries within the bound, one port-3 entry just past it: a miss, named
    // with that entry, in the verdict and in the row, and the row reads back.
    for (k, entry) in ENTRIES.iter().enumerate().skip(4) {
        let mut w = [1.0, 4.9, 2.0, 0.5, 0.1, 0.2, 0.3, 0.4, 0.6];
        w[k] = 5.0001;
        let v = verdict_of_checks(&[check("ic=1e-3", w), check("ic=2e-3", [0.2; 9])]).unwrap();
        assert_eq!(v, Verdict::Misses { missed: vec![pt("ic=1e-3", 5.0001, entry)], of: 2 });
        let r = row("robust_01", &v).unwrap();
        // 5.0001 to three places would read 5.000, at the bound: it gets a fourth place.
        assert_eq!(r, format!("case:robust_01  misses 1 of 2 bias points, worst 5.0001 % (ic=1e-3 {entry}); ic=1e-3 5.0001 % {entry}"));
        assert_eq!(case_rows(&r).unwrap(), vec![("robust_01".to_string(), Listed::Misses { names: ["ic=1e-3".to_string()].into_iter().collect() })]);
    }
    // Unequal port-3 and two-port errors, in both orders: the greater names the entry.
    let mut w = [0.0; 9];
    w[2] = 5.5;
    w[6] = 6.0;
    assert_eq!(verdict_of_checks(&[check("ic=1e-3", w)]).unwrap(), Verdict::Misses { missed: vec![pt("ic=1e-3", 6.0, "Z31")], of: 1 });
    w.swap(2, 6);
    assert_eq!(verdict_of_checks(&[check("ic=1e-3", w)]).unwrap(), Verdict::Misses { missed: vec![pt("ic=1e-3", 6.0, "Z21")], of: 1 });
}

#[test]
fn a_stop_and_an_error_name_their_step() {
    let v = verdict_of_stop("robust_01", "configuration robust_01: stopped after step pads: keeps 0.05% of Cpce").unwrap();
    assert_eq!(v, Verdict::Stopped { step: "pads".into(), msg: "keeps 0.05% of Cpce".into() });
    assert!(verdict_of_stop("robust_01", "configuration robust_02: stopped after step pads: x").is_err());
    assert!(verdict_of_stop("robust_01", "configuration robust_01: something else").is_err());
    let e = anyhow::anyhow!("bench run: ngspice.log: line 9: singular matrix").context("configuration robust_01: bench deck");
    assert_eq!(step_of_error(&e, "robust_01"), "bench");
    let e = anyhow::Error::new(ExtractError::Step { step: "cold", msg: "x".into() }).context("configuration robust_01");
    assert_eq!(step_of_error(&e, "robust_01"), "cold");
    let e = anyhow::anyhow!("frequency.start = 1e10 Hz: the dynamic thermal share ...").context("configuration robust_01");
    assert_eq!(step_of_error(&e, "robust_01"), "thermal");
    assert_eq!(
        one_line("a\n  b\tc /tmp/x/runs/k-1-2/ngspice.log: /tmp/x/pcell", Some(Path::new("/tmp/x"))),
        "a b c <run>/ngspice.log: <root>/pcell"
    );
}
