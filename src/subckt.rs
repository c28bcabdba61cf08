//! The written library (issue 8, "The writer" and "Playback"; plan sections 3, 8.3 and 10).
//!
//! One file per configuration and corner, `<config>_<corner>.lib` ([`lib_file_name`]), in the
//! run's output folder, with one `.lib SECTION` ... `.endl SECTION` per written bias point (a fit
//! current whose unseen-point check passed; a bias that missed has no section). Each section
//! holds the section-3 network as the four-pin subcircuit SECTION, pins `c b e s`, of
//! `decks/network.sp.tpl` (`network::subckt_text`), values with 17 significant digits. Sections
//! are named after the fit current ([`section_name`]: `ic1m2` for 1.2 mA), so that a testbench
//! takes `.lib npn13g2_nx1_typ_typ.lib ic1m2` and `x1 c b e s ic1m2`. The header says what
//! generated the file and from what, and what the network is for.
//!
//! [`read_lib`] parses a written file back, strictly, against the template's subcircuit block.
//!
//! Playback (row `playback`, plan section 8.3): for each section ngspice runs the template's
//! three-port bench around that section loaded from the written file (`.lib FILE SECTION`,
//! `network::bench_lib_text`; ports b, c and s against e) through the project's runner
//! (`ngspice::run_deck`: run folder, the kit's `.spiceinit`, `PDK`, one thread, cache, log scan),
//! on the reference deck's grid (the fit grid and its log mid-points, `runs::reference_freqs`),
//! and its three-port Z is compared with `network::y3` fed the values read back from the same
//! file: worst |dZij|/|Zij| over the nine entries, in ppm, at the unseen frequencies (the
//! mid-points) and at the grid's two ends. The ends are taken because the header states the
//! network proven from the configuration's first to its last frequency, and the mid-points
//! stop half a step inside them; the low end is also where the entries are most sensitive to
//! alpha0 (finding D10), the element whose printing matters most.

use crate::config::Config;
use crate::elements::Elements;
use crate::extract::HotResult;
use crate::network;
use crate::ngspice::{self, Expected, LogScan};
use crate::validate::BiasCheck;
use crate::wrdata;
use anyhow::{Context, Result, anyhow, bail};
use nalgebra::Matrix3;
use num_complex::Complex64;
use serde::Serialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// The row `playback`'s bound (ppm): worst |dZ|/|Z| of ngspice's playback against the nodal
/// model fed the values read back (plan section 8.3).
pub const PLAYBACK_MAX_PPM: f64 = 1.0;

/// Engineering prefixes of a section name, with their powers of ten: 1 fA to below 1 A.
const PREFIXES: [(char, i32); 5] = [('f', -15), ('p', -12), ('n', -9), ('u', -6), ('m', -3)];

/// The section (and subcircuit) name of a bias point from its fit current `ic` (A): `ic`, then
/// the current in engineering notation with the prefix letter as the decimal point, in the
/// shortest form that reads back as exactly `ic`: 1.2e-3 -> `ic1m2`, 2e-5 -> `ic20u`,
/// 2.5e-3 -> `ic2m5`, 1.6e-4 -> `ic160u`, 1e-3 -> `ic1m`. Refused: a current that is not finite
/// and above zero, one below 1 fA or at or above 1 A (no prefix letter names it), and one whose
/// name does not read back as the same number ([`section_current`]).
pub fn section_name(ic: f64) -> Result<String> {
    if !(ic.is_finite() && ic > 0.0) {
        bail!("current {ic:e} A: a section is named after a current above zero");
    }
    // Rust's `{:e}` prints the shortest digits that read back as the same f64.
    let s = format!("{ic:e}");
    let (mant, exp) = s.split_once('e').ok_or_else(|| anyhow!("current {ic:e} A: `{s}` has no exponent"))?;
    let exp: i32 = exp.parse().with_context(|| format!("current {ic:e} A: exponent of `{s}`"))?;
    let digits: String = mant.chars().filter(|c| c.is_ascii_digit()).collect();
    let group = exp.div_euclid(3) * 3;
    let Some(&(letter, _)) = PREFIXES.iter().find(|p| p.1 == group) else {
        bail!("current {ic:e} A: outside 1 fA to 1 A, no prefix letter names it exactly");
    };
    let int_len = (exp - group + 1) as usize;
    let (int, frac) = if digits.len() <= int_len {
        (format!("{digits:0<int_len$}"), String::new())
    } else {
        (digits[..int_len].to_string(), digits[int_len..].to_string())
    };
    let name = format!("ic{int}{letter}{frac}");
    let back = section_current(&name)?;
    if back.to_bits() != ic.to_bits() {
        bail!("current {ic:e} A: the name `{name}` reads back as {back:e} A, not exactly the current");
    }
    Ok(name)
}

/// The current (A) that a section name stands for; the inverse of [`section_name`]. Refused by
/// name: anything but `ic`, one to three digits without a leading zero, a prefix letter (f p n
/// u m), and digits that do not end in 0 (the shortest form).
pub fn section_current(name: &str) -> Result<f64> {
    let bad = |why: &str| anyhow!("section name `{name}`: {why}");
    let rest = name.strip_prefix("ic").ok_or_else(|| bad("does not start with `ic`"))?;
    let at = rest.find(|c: char| !c.is_ascii_digit()).ok_or_else(|| bad("no prefix letter"))?;
    let (int, tail) = rest.split_at(at);
    let mut ch = tail.chars();
    let letter = ch.next().ok_or_else(|| bad("no prefix letter"))?;
    let frac = ch.as_str();
    let &(_, power) = PREFIXES
        .iter()
        .find(|p| p.0 == letter)
        .ok_or_else(|| bad(&format!("`{letter}` is not one of the prefix letters f p n u m")))?;
    if int.is_empty() || int.len() > 3 || int.starts_with('0') {
        return Err(bad("one to three digits, the first not 0, must stand before the prefix letter"));
    }
    if !frac.chars().all(|c| c.is_ascii_digit()) {
        return Err(bad("only digits may follow the prefix letter"));
    }
    if frac.ends_with('0') {
        return Err(bad("a trailing 0 after the prefix letter: not the shortest form"));
    }
    let text = format!("{int}.{}e{power}", if frac.is_empty() { "0" } else { frac });
    let v: f64 = text.parse().map_err(|e| bad(&format!("`{text}`: {e}")))?;
    Ok(v)
}

/// The library's file name for a configuration and an HBT corner: `<config>_<corner>.lib`.
pub fn lib_file_name(config: &str, corner: &str) -> String {
    format!("{config}_{corner}.lib")
}

/// The short report written beside the library: `<config>_<corner>.md`.
pub fn summary_file_name(config: &str, corner: &str) -> String {
    format!("{config}_{corner}.md")
}

// ---------------------------------------------------------------------------------------------
// Writer

/// What made a run: the command line and the configuration file, for the library's header.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Provenance {
    pub command: String,
    pub config_file: String,
}

impl Provenance {
    /// From this process's command line: the argument that names a `.toml` file whose stem is
    /// the configuration's name (or a note that the command line names none), and the command
    /// that writes this library, `radiohbt-extract run CONFIG_FILE` with the command line's
    /// `--corner` if it has one. Options that change no output (-j, --build, --pending) and the
    /// subcommand that ran (run, bench, ef, budget) stay out, so that the same network gives the
    /// same file, and the playback and follower runs that load it hit the cache.
    pub fn from_process(config: &str) -> Provenance {
        let args: Vec<String> = std::env::args().collect();
        Provenance::from_args(config, &args)
    }

    /// `from_process` on a given command line (`args[0]` the executable).
    pub fn from_args(config: &str, args: &[String]) -> Provenance {
        let config_file = args
            .iter()
            .skip(1)
            .find(|a| {
                let p = Path::new(a.as_str());
                p.extension().is_some_and(|e| e == "toml") && p.file_stem().is_some_and(|s| s == config)
            })
            .map(|a| relative_to_cwd(a))
            .unwrap_or_else(|| format!("{config}.toml (its path is not on the command line)"));
        let corner = args.iter().skip(1).position(|a| a == "--corner").and_then(|k| args.get(k + 2)).cloned().or_else(|| {
            args.iter().skip(1).find_map(|a| a.strip_prefix("--corner=").map(str::to_string))
        });
        let mut command = format!("radiohbt-extract run {config_file}");
        if let Some(c) = corner {
            command.push_str(&format!(" --corner {c}"));
        }
        Provenance { command, config_file }
    }
}

/// A configuration path as the header names it: relative to the working folder where it lies
/// inside it, without a leading `./`, so that `configs/x.toml`, `./configs/x.toml` and its
/// absolute path write the same file.
fn relative_to_cwd(a: &str) -> String {
    let p = Path::new(a);
    let rel = match std::env::current_dir() {
        Ok(cwd) if p.is_absolute() => p.strip_prefix(&cwd).map(Path::to_path_buf).unwrap_or_else(|_| p.to_path_buf()),
        _ => p.to_path_buf(),
    };
    let rel = rel.strip_prefix(".").map(Path::to_path_buf).unwrap_or(rel);
    rel.to_string_lossy().to_string()
}

/// One written bias point.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Section {
    /// Section and subcircuit name ([`section_name`] of `ic`).
    pub name: String,
    /// The fit current (A) as configured.
    pub ic: f64,
    /// The bench's terminal Ic at that point (A).
    pub ic_measured: f64,
    /// The unseen-point check's worst |Zrebuilt - Zref|/|Zref| (percent).
    pub z_unseen_worst_pct: f64,
    pub elements: Elements,
}

/// The written bias points, in the order of the fit currents: each fit current (paired with
/// its extracted elements by position, as the proof pairs them) whose unseen-point check
/// passes. Refused: unequal counts, a fit current with no check or two, and two biases with
/// one section name.
pub fn written_sections(hot: &[HotResult], fit_targets: &[f64], checks: &[BiasCheck]) -> Result<Vec<Section>> {
    if hot.len() != fit_targets.len() {
        bail!("{} extracted fit currents against {} configured", hot.len(), fit_targets.len());
    }
    let mut out: Vec<Section> = Vec::new();
    for (h, &target) in hot.iter().zip(fit_targets) {
        let found: Vec<&BiasCheck> =
            checks.iter().filter(|c| !c.unseen_current && c.hot_label.as_deref() == Some(h.label.as_str())).collect();
        let c = match found.as_slice() {
            [c] => *c,
            [] => bail!("{}: no unseen-point check of this fit current", h.label),
            _ => bail!("{}: {} unseen-point checks of this fit current; one is needed", h.label, found.len()),
        };
        if !c.passes() {
            continue;
        }
        let name = section_name(target).with_context(|| format!("{}", h.label))?;
        if let Some(o) = out.iter().find(|s| s.name == name) {
            bail!("fit currents {:e} A and {target:e} A share the section name {name}", o.ic);
        }
        out.push(Section { name, ic: target, ic_measured: h.ic, z_unseen_worst_pct: c.worst, elements: h.elements.clone() });
    }
    Ok(out)
}

/// The header's facts.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Header {
    pub provenance: Provenance,
    /// Configuration name.
    pub config: String,
    /// HBT corner (`typ`: the section `hbt_typ` of the kit's cornerHBT.lib).
    pub corner: String,
    /// Temperature (degC).
    pub temp: f64,
    /// VCB (V) at npn13G2's own pins, held at every section's bias (the configuration's
    /// `[bias] vcb`).
    pub vcb: f64,
    /// The kit and what identifies its version ([`kit_description`]).
    pub kit: String,
    /// `ngspice --version` ([`ngspice_description`]).
    pub ngspice: String,
    /// The configuration's first and last frequency (Hz): the fit grid's ends.
    pub fstart: f64,
    pub fstop: f64,
}

impl Header {
    /// The VCB every section holds at, as the header and the short report both write it.
    pub fn vcb_phrase(&self) -> String {
        format!("VCB {} V at npn13G2's own pins", self.vcb)
    }

    /// The header of a configuration's library, with the kit and ngspice read off this machine.
    pub fn of(cfg: &Config, provenance: &Provenance) -> Result<Header> {
        let grid = cfg.fit_freqs();
        let (Some(&fstart), Some(&fstop)) = (grid.first(), grid.last()) else {
            bail!("configuration {}: empty fit grid", cfg.name);
        };
        Ok(Header {
            provenance: provenance.clone(),
            config: cfg.name.clone(),
            corner: cfg.corner.hbt.clone(),
            temp: cfg.corner.temp,
            vcb: cfg.bias.vcb,
            kit: kit_description(),
            ngspice: ngspice_description()?,
            fstart,
            fstop,
        })
    }
}

/// `ihp-sg13g2` with what identifies its version under `$PDK_ROOT/ihp-sg13g2`: a git commit
/// (`.git/HEAD`, resolved through its ref) when there is one, and the latest entry heading of
/// `CHANGELOG.md`; what is not there is said so.
pub fn kit_description() -> String {
    let kit = ngspice::PDK;
    let Some(root) = std::env::var_os("PDK_ROOT").filter(|r| !r.is_empty()) else {
        return format!("{kit} (PDK_ROOT is not set: no version or commit readable)");
    };
    let dir = PathBuf::from(root).join(kit);
    let commit = git_commit(&dir.join(".git"));
    let changelog = std::fs::read_to_string(dir.join("CHANGELOG.md"))
        .ok()
        .and_then(|t| t.lines().find(|l| l.starts_with("## [")).map(|l| l.trim_start_matches('#').trim().to_string()));
    let mut parts = Vec::new();
    match commit {
        Some(c) => parts.push(format!("commit {c}")),
        None => parts.push("no git commit".to_string()),
    }
    match changelog {
        Some(c) => parts.push(format!("CHANGELOG.md's latest entry `{c}`")),
        None => parts.push("no CHANGELOG.md entry".to_string()),
    }
    format!("{kit} under $PDK_ROOT ({}; no version number is recorded there)", parts.join(", "))
}

fn git_commit(git: &Path) -> Option<String> {
    let head = std::fs::read_to_string(git.join("HEAD")).ok()?;
    let head = head.trim();
    let c = match head.strip_prefix("ref: ") {
        Some(r) => std::fs::read_to_string(git.join(r)).ok()?.trim().to_string(),
        None => head.to_string(),
    };
    (c.len() == 40 && c.chars().all(|x| x.is_ascii_hexdigit())).then_some(c)
}

/// The lines of `ngspice --version` that name the release, its build and its date, joined by
/// `; `. Refused when none names an `ngspice-` release.
pub fn ngspice_description() -> Result<String> {
    let v = ngspice::version()?;
    describe_ngspice(&v)
}

fn describe_ngspice(v: &str) -> Result<String> {
    let lines: Vec<&str> = v
        .lines()
        .map(|l| l.trim().trim_start_matches('*').trim())
        .filter(|l| l.contains("ngspice-") || l.starts_with("Compiled with") || l.starts_with("Creation Date"))
        .collect();
    if !lines.iter().any(|l| l.contains("ngspice-")) {
        bail!("`ngspice --version` names no ngspice- release: {v:?}");
    }
    Ok(lines.join("; "))
}

fn e(x: f64) -> String {
    format!("{x:.4e}")
}

/// The library's text: the header, then one `.lib SECTION` ... `.endl SECTION` per section with
/// the template's subcircuit SECTION inside. Refused: no section, a name that is not the
/// section name of its current, two sections of one name, and an element set the network
/// refuses (`network::check`, by element).
pub fn lib_text(h: &Header, sections: &[Section]) -> Result<String> {
    if sections.is_empty() {
        bail!("configuration {}: no written bias point, so no library", h.config);
    }
    let mut seen = BTreeSet::new();
    for s in sections {
        let want = section_name(s.ic)?;
        if s.name != want {
            bail!("section {}: the current {:e} A is named {want}", s.name, s.ic);
        }
        if !seen.insert(s.name.clone()) {
            bail!("section {} stands twice", s.name);
        }
    }
    let file = lib_file_name(&h.config, &h.corner);
    let any_delay = sections.iter().filter(|s| s.elements.tau_d > 0.0).map(|s| s.name.as_str()).collect::<Vec<_>>();
    let mut t = String::new();
    let mut w = |l: &str| {
        t.push_str(if l.is_empty() { "*" } else { "* " });
        t.push_str(l);
        t.push('\n');
    };
    w(&format!("{file}: npn13G2 and the wiring placed around it, seen from its pins as the small-signal"));
    w("network of radiohbt-extract (the section-3 network of its plan), one library section per bias point.");
    w(&format!("Generated by `{}`; do not edit (regenerate it).", h.provenance.command));
    w(&format!("Configuration file: {} (configuration {}).", h.provenance.config_file, h.config));
    w(&format!("Corner: hbt_{} of the kit's cornerHBT.lib, temperature {} degC, {}.", h.corner, h.temp, h.vcb_phrase()));
    w(&format!("Kit: {}.", h.kit));
    w(&format!("ngspice --version: {}.", h.ngspice));
    w("");
    w("What it is for: small-signal AC analysis and small-step transient analysis about the bias point");
    w("that names each section (its fit current, at the VCB above; at another VCB a section does not");
    w("hold), in place of the device and its wiring. Proven from the configuration's");
    w(&format!(
        "first to its last frequency, {} Hz to {} Hz: against the kit's VBIC netlist at the unseen",
        e(h.fstart),
        e(h.fstop)
    ));
    w("frequencies (the log mid-points of the fit grid), worst |dZ|/|Z| per section listed below, bound 5 %.");
    w("No DC model: the network is linear and carries no bias. It sets no operating point, its DC pin");
    w("voltages and currents are not the device's, and it says nothing of large signals or of other biases;");
    w("only changes about the bias that names the section are modelled.");
    w("No noise model: in a .noise analysis the transport's 1 Ohm helper resistor Rxa adds thermal noise");
    w("that the device does not have, and the output noise reads far above the device's.");
    w("Pins: c b e s, npn13G2's order; s is the device's substrate pin bn.");
    w("Elements: linear R, L, C and controlled sources only; values in SI units with 17 significant digits.");
    w("Transport: alpha(w) ie with alpha(w) = alpha0 P(j w tauD)/(1 + j w tauA), ie the current of the");
    w("emitter junction re || Cbe (sensed by Vie, from b2 to e1), P(s) = (1 - s tauD/2 + s^2 tauD^2/12)/");
    w("(1 + s tauD/2 + s^2 tauD^2/12) the second-order Pade all-pass of exp(-s tauD) (|P| = 1; its phase");
    w("differs from -w tauD by (w tauD)^5/720 to leading order). Fie drives ie into Rxa (1 Ohm) || Cxa");
    w("(tauA farads), so V(xa) = ie/(1 + j w tauA); Gt takes alpha0 V(xa) out of c2 and delivers it into b2.");
    w("With tauD above zero, Gdi to Rdt form V(xt) = P V(xa) from R, C and controlled sources (Cdp and Cdl");
    if any_delay.is_empty() {
        w("hold tauD farads) and Gt reads V(xt); every section here has tauD = 0 and writes no delay.");
    } else {
        w(&format!("hold tauD farads) and Gt reads V(xt); sections with it: {}.", any_delay.join(" ")));
    }
    w(&format!("Use: .lib /path/{file} ic1m2   then   x1 c b e s ic1m2"));
    w("");
    w("section      Ic (A)        Ic at the bench (A)   worst unseen |dZ|/|Z| (%)");
    for s in sections {
        w(&format!("{:<12} {:<13} {:<21} {:.3}", s.name, format!("{:e}", s.ic), e(s.ic_measured), s.z_unseen_worst_pct));
    }
    for s in sections {
        t.push('\n');
        let _ = writeln!(t, ".lib {}", s.name);
        t.push_str(&network::subckt_text(&s.elements, &s.name).with_context(|| format!("section {}", s.name))?);
        let _ = writeln!(t, ".endl {}", s.name);
    }
    Ok(t)
}

// ---------------------------------------------------------------------------------------------
// Reader

/// One token of a template element line: literal text, or a value hole with the literal text
/// around it (a word such as `X={{name}}`).
#[derive(Debug, Clone)]
enum Tok {
    Lit(String),
    Val { pre: String, name: String, post: String },
}

/// One element line of the template's subcircuit block.
#[derive(Debug, Clone)]
struct Entry {
    line: usize,
    /// The guard: (written when present, element); None for a line always written.
    guard: Option<(bool, String)>,
    inst: String,
    toks: Vec<Tok>,
}

struct Template {
    file: String,
    pins: Vec<String>,
    entries: Vec<Entry>,
}

fn load_template() -> Result<Template> {
    let (file, lines) = network::subckt_template()?;
    let mut pins: Option<Vec<String>> = None;
    let mut ends = false;
    let mut entries = Vec::new();
    for (n, raw) in &lines {
        let t = raw.trim();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        let bad = |why: &str| anyhow!("{file}:{n}: `{t}`: {why}");
        let holes = network::holes_of(t, &file, *n)?;
        if t.starts_with('.') {
            let w: Vec<&str> = t.split_whitespace().collect();
            match w.as_slice() {
                [".subckt", "{{NAME}}", p @ ..] if pins.is_none() => pins = Some(p.iter().map(|s| s.to_string()).collect()),
                [".ends", "{{NAME}}"] if pins.is_some() && !ends => ends = true,
                _ => return Err(bad("a dot line the library reader does not know")),
            }
            continue;
        }
        if pins.is_none() || ends {
            return Err(bad("an element line outside `.subckt` ... `.ends`"));
        }
        let (guard, body) = match holes.first() {
            Some((g, 0, end)) if g.starts_with(['?', '!']) => (Some((g.starts_with('?'), g[1..].to_string())), &t[*end..]),
            _ => (None, t),
        };
        let mut toks = Vec::new();
        for tok in body.split_whitespace() {
            let h = network::holes_of(tok, &file, *n)?;
            match h.as_slice() {
                [] => toks.push(Tok::Lit(tok.to_string())),
                [(name, s, e)] if !name.starts_with(['?', '!']) => {
                    toks.push(Tok::Val { pre: tok[..*s].to_string(), name: name.clone(), post: tok[*e..].to_string() })
                }
                _ => return Err(bad(&format!("token `{tok}`: one value hole a token at most"))),
            }
        }
        let inst = match toks.first() {
            Some(Tok::Lit(i)) => i.clone(),
            _ => return Err(bad("an element line must start with its instance name")),
        };
        entries.push(Entry { line: *n, guard, inst, toks });
    }
    let pins = pins.ok_or_else(|| anyhow!("{file}: no `.subckt {{{{NAME}}}}` line in the subcircuit block"))?;
    if !ends {
        bail!("{file}: no `.ends {{{{NAME}}}}` line in the subcircuit block");
    }
    Ok(Template { file, pins, entries })
}

/// Reads a library file back: its sections in order, each with the element values of its
/// subcircuit. Strict: outside a section only comment and blank lines; a section is `.lib
/// NAME` (a name [`section_current`] reads), `.subckt NAME <the template's pins>`, the
/// template's element lines, `.ends NAME`, `.endl NAME`; comment and blank lines may stand
/// anywhere. Each element line must stand as the template writes it, its instance name, nodes
/// and literal words equal, each value a finite number; a guarded line (Rbcx, Rbci, the delay
/// line) stands or is absent as a whole group. Refused by name: a missing or repeated section,
/// element, node or value; a line the template does not hold; a section that is not closed;
/// an element set the network refuses (`network::check`); a file with no section.
pub fn read_lib(text: &str) -> Result<Vec<(String, Elements)>> {
    let tpl = load_template()?;
    let mut out: Vec<(String, Elements)> = Vec::new();
    let mut open: Option<(String, usize, Vec<(usize, &str)>)> = None;
    for (i, raw) in text.lines().enumerate() {
        let n = i + 1;
        let t = raw.trim();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        let w: Vec<&str> = t.split_whitespace().collect();
        match (w.as_slice(), open.take()) {
            ([".lib", name], None) => {
                section_current(name).with_context(|| format!("line {n}: `{t}`"))?;
                if out.iter().any(|(s, _)| s == name) {
                    bail!("line {n}: section {name} stands twice");
                }
                open = Some((name.to_string(), n, Vec::new()));
            }
            ([".lib", ..], None) => bail!("line {n}: `{t}`: a section opens with `.lib NAME`"),
            ([".lib", ..], Some((name, at, _))) => bail!("line {n}: `{t}`: inside section {name} (line {at}), which has no `.endl`"),
            ([".endl", end], Some((name, _, body))) if *end == name => {
                let el = read_section(&tpl, &name, &body).with_context(|| format!("section {name}"))?;
                out.push((name, el));
            }
            ([".endl", ..], Some((name, at, _))) => bail!("line {n}: `{t}`: section {name} (line {at}) closes with `.endl {name}`"),
            (_, Some((name, at, mut body))) => {
                body.push((n, t));
                open = Some((name, at, body));
            }
            (_, None) => bail!("line {n}: `{t}`: a line outside any `.lib` section"),
        }
    }
    if let Some((name, at, _)) = open {
        bail!("section {name} (line {at}) has no `.endl {name}`");
    }
    if out.is_empty() {
        bail!("no `.lib` section");
    }
    Ok(out)
}

/// [`read_lib`] on a file, naming it in every error.
pub fn read_lib_file(path: &Path) -> Result<Vec<(String, Elements)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    read_lib(&text).with_context(|| format!("{}", path.display()))
}

fn read_section(tpl: &Template, name: &str, body: &[(usize, &str)]) -> Result<Elements> {
    let Some(((n0, first), rest)) = body.split_first() else {
        bail!("no `.subckt {name}` line");
    };
    let want_head = format!(".subckt {name} {}", tpl.pins.join(" "));
    if first.split_whitespace().collect::<Vec<_>>().join(" ") != want_head {
        bail!("line {n0}: `{first}`: expected `{want_head}` (pins of {})", tpl.file);
    }
    let Some(((n_end, last), elems)) = rest.split_last() else {
        bail!("no `.ends {name}` line");
    };
    if last.split_whitespace().collect::<Vec<_>>() != [".ends", name] {
        bail!("line {n_end}: `{last}`: expected `.ends {name}` as the section's last line before `.endl`");
    }
    // The element lines by instance name.
    let mut lines: BTreeMap<&str, (usize, Vec<&str>)> = BTreeMap::new();
    for (n, t) in elems {
        let w: Vec<&str> = t.split_whitespace().collect();
        if t.starts_with(['.', '+']) {
            bail!("line {n}: `{t}`: a line the template does not hold");
        }
        if let Some((m, _)) = lines.insert(w[0], (*n, w.clone())) {
            bail!("line {n}: element {} stands twice (also line {m})", w[0]);
        }
    }
    // Each guard's state: present when a line of it stands whose instance name no other
    // template line has; every such line of the guard must then stand, or none.
    let count = |inst: &str| tpl.entries.iter().filter(|e| e.inst == inst).count();
    let mut state: BTreeMap<String, bool> = BTreeMap::new();
    for g in tpl.entries.iter().filter_map(|e| e.guard.as_ref().map(|g| g.1.clone())) {
        if state.contains_key(&g) {
            continue;
        }
        let decisive: Vec<&Entry> =
            tpl.entries.iter().filter(|e| e.guard.as_ref().is_some_and(|x| x.1 == g) && count(&e.inst) == 1).collect();
        let present_as: Vec<bool> = decisive.iter().map(|e| lines.contains_key(e.inst.as_str()) == e.guard.as_ref().unwrap().0).collect();
        let Some(&first) = present_as.first() else {
            bail!("{}: guard `{g}` has no line of its own to tell whether it is written", tpl.file);
        };
        if let Some(k) = present_as.iter().position(|&p| p != first) {
            let (a, b) = (decisive[0], decisive[k]);
            let say = |e: &Entry| if lines.contains_key(e.inst.as_str()) { "stands" } else { "is missing" };
            bail!("element {} {} but element {} {}: the lines of `{g}` stand together or not at all", a.inst, say(a), b.inst, say(b));
        }
        state.insert(g, first);
    }
    let mut values: BTreeMap<String, f64> = BTreeMap::new();
    let mut used: BTreeSet<&str> = BTreeSet::new();
    for entry in &tpl.entries {
        if let Some((when_present, g)) = &entry.guard {
            if state[g] != *when_present {
                continue;
            }
        }
        let Some((n, w)) = lines.get(entry.inst.as_str()) else {
            bail!("element {} is missing (template line {})", entry.inst, entry.line);
        };
        used.insert(entry.inst.as_str());
        if w.len() != entry.toks.len() {
            bail!("line {n}: element {}: {} words, the template's line {} has {}", entry.inst, w.len(), entry.line, entry.toks.len());
        }
        let want_nodes = || {
            entry
                .toks
                .iter()
                .skip(1)
                .map(|t| match t {
                    Tok::Lit(l) => l.clone(),
                    Tok::Val { pre, name, post } => format!("{pre}<{name}>{post}"),
                })
                .collect::<Vec<_>>()
                .join(" ")
        };
        for (k, (tok, word)) in entry.toks.iter().zip(w).enumerate().skip(1) {
            match tok {
                Tok::Lit(l) => {
                    if l != word {
                        bail!(
                            "line {n}: element {}: word {k} is `{word}`, the template's is `{l}` (template line {}: `{} {}`)",
                            entry.inst,
                            entry.line,
                            entry.inst,
                            want_nodes()
                        );
                    }
                }
                Tok::Val { pre, name, post } => {
                    let v = word
                        .strip_prefix(pre.as_str())
                        .and_then(|x| x.strip_suffix(post.as_str()))
                        .ok_or_else(|| anyhow!("line {n}: element {}: word {k} `{word}` is not `{pre}<{name}>{post}`", entry.inst))?;
                    let x: f64 = v.parse().map_err(|_| anyhow!("line {n}: element {}: value of {name} `{v}` is not a number", entry.inst))?;
                    if !x.is_finite() {
                        bail!("line {n}: element {}: value of {name} `{v}` is not finite", entry.inst);
                    }
                    if let Some(old) = values.insert(name.clone(), x) {
                        if old.to_bits() != x.to_bits() {
                            bail!("line {n}: element {}: {name} = {x:e} differs from {old:e} on another line", entry.inst);
                        }
                    }
                }
            }
        }
    }
    if let Some((inst, (n, _))) = lines.iter().find(|(i, _)| !used.contains(**i)) {
        bail!("line {n}: element {inst}: a line the template does not hold here");
    }
    let absent: BTreeSet<String> = state.iter().filter(|(_, p)| !**p).map(|(g, _)| g.clone()).collect();
    let el = elements_from(&values, &absent)?;
    network::check(&el)?;
    Ok(el)
}

/// The element set from the values read (by the names of `Elements::named`): an element in
/// `absent` is an open resistor (Rbcx, Rbci) or a zero delay (tauD); any other absent or missing
/// value is refused by name.
fn elements_from(v: &BTreeMap<String, f64>, absent: &BTreeSet<String>) -> Result<Elements> {
    let get = |n: &str| -> Result<f64> {
        if absent.contains(n) {
            bail!("element {n} can't be left out");
        }
        v.get(n).copied().ok_or_else(|| anyhow!("no value for element {n}"))
    };
    let open = |n: &str| -> Result<Option<f64>> { if absent.contains(n) { Ok(None) } else { get(n).map(Some) } };
    let el = Elements {
        cpbe: get("Cpbe")?,
        cpbc: get("Cpbc")?,
        cpce: get("Cpce")?,
        lb: get("LB")?,
        le: get("LE")?,
        lc: get("LC")?,
        cbeo: get("Cbeo")?,
        cbco: get("Cbco")?,
        rbx: get("RBX")?,
        re: get("RE")?,
        rcx: get("RCX")?,
        rci: get("RCI")?,
        rbi: get("RBI")?,
        cbcx: get("Cbcx")?,
        rbcx: open("Rbcx")?,
        rbp: get("RBP")?,
        cbci: get("Cbci")?,
        rbci: open("Rbci")?,
        rej: get("re")?,
        cbe: get("Cbe")?,
        alpha0: get("alpha0")?,
        tau_a: get("tauA")?,
        tau_d: if absent.contains("tauD") { 0.0 } else { get("tauD")? },
        ccs: get("Ccs")?,
        rsub: get("Rsub")?,
        csub: get("Csub")?,
    };
    // Every value read belongs to an element, and an absent guard names one.
    let known: BTreeSet<&str> = el.named().iter().map(|(n, _, _)| *n).collect();
    if let Some(n) = v.keys().chain(absent.iter()).find(|n| !known.contains(n.as_str())) {
        bail!("`{n}` is not an element of the network");
    }
    Ok(el)
}

// ---------------------------------------------------------------------------------------------
// Playback

/// One section's ngspice playback: its frequencies (as ngspice printed them) and three-port Y
/// (ports b, c, s against e).
#[derive(Debug, Clone)]
pub struct PlaybackRun {
    pub section: String,
    pub freqs: Vec<f64>,
    pub y3: Vec<Matrix3<Complex64>>,
    pub cached: bool,
    /// Seconds of the ngspice process (0 on a cache hit); a figure, never a limit.
    pub ngspice_seconds: f64,
    pub log: LogScan,
}

/// The playback's grid: the reference deck's (`runs::reference_freqs`), run as `ac dec
/// 2*per_decade start top` with the top raised by `runs::STOP_NUDGE` as the decks do.
pub fn playback_grid(cfg: &Config) -> Result<(Vec<f64>, f64, f64, u32)> {
    let grid = crate::runs::reference_freqs(cfg);
    let (Some(&start), Some(&top)) = (grid.first(), grid.last()) else {
        bail!("configuration {}: empty reference grid", cfg.name);
    };
    Ok((grid, start, top * (1.0 + crate::runs::STOP_NUDGE), 2 * cfg.frequency.per_decade))
}

/// The points of a reference grid of `n` points that playback compares: the two ends and the
/// log mid-points of the fit grid (odd indices), rising.
pub fn playback_points(n: usize) -> Vec<usize> {
    let mut idx: Vec<usize> = (0..n).filter(|k| k % 2 == 1 || *k == 0 || *k + 1 == n).collect();
    idx.dedup();
    idx
}

/// Runs section `section` of the library file `lib` in the template's three-port bench on the
/// configuration's playback grid, through the project's runner (cache under `root`), and reads
/// its three-port Y with the strict wrdata parser. Refused: a failed run (by the runner's log
/// scan and output checks), a garbled file, frequencies that differ between the files or from
/// the grid by more than `runs::GRID_REL_TOL`.
pub fn run_section(root: &Path, lib: &Path, section: &str, cfg: &Config) -> Result<PlaybackRun> {
    let lib = std::path::absolute(lib).with_context(|| format!("{}", lib.display()))?;
    let (grid, start, stop, npd) = playback_grid(cfg)?;
    let deck = network::bench_lib_text(&lib, section, start, stop, npd)?;
    let expected: Vec<Expected> = network::BENCH_FILES.iter().map(|f| Expected::data(*f, grid.len())).collect();
    let kind = format!("playback {section}");
    let run = ngspice::run_deck(root, None, &kind, &deck, &expected)?;
    let mut freqs: Option<Vec<f64>> = None;
    let mut ys = vec![Matrix3::from_element(Complex64::new(0.0, 0.0)); grid.len()];
    for (k, name) in network::BENCH_FILES.iter().enumerate() {
        let path = run.dir.join(name);
        let table = wrdata::read(&path, &network::BENCH_VECTORS, true)?;
        if !table.scale_name.eq_ignore_ascii_case("frequency") {
            bail!("{}: scale `{}`, not frequency", path.display(), table.scale_name);
        }
        if table.scale.len() != grid.len() {
            bail!("{}: {} frequencies, the grid has {}", path.display(), table.scale.len(), grid.len());
        }
        for (i, (f, g)) in table.scale.iter().zip(&grid).enumerate() {
            if (f / g - 1.0).abs() > crate::runs::GRID_REL_TOL {
                bail!("{}: row {}: {f:e} Hz against the grid's {g:e} Hz", path.display(), i + 1);
            }
        }
        if let Some(f0) = &freqs {
            if *f0 != table.scale {
                bail!("{}: frequencies differ from {}", path.display(), network::BENCH_FILES[0]);
            }
        }
        // Column k of Y from file k: the current into terminal j is minus the current that
        // ngspice gives for source j (positive from its + node through the source).
        for (j, v) in network::BENCH_VECTORS.iter().enumerate() {
            let col = table.get(v).ok_or_else(|| anyhow!("{}: no vector {v}", path.display()))?;
            for (i, x) in col.iter().enumerate() {
                ys[i][(j, k)] = -x;
            }
        }
        freqs = Some(table.scale);
    }
    Ok(PlaybackRun {
        section: section.into(),
        freqs: freqs.ok_or_else(|| anyhow!("{kind}: no output file"))?,
        y3: ys,
        cached: run.cached,
        ngspice_seconds: run.ngspice_seconds,
        log: run.log,
    })
}

/// The worst |dZij|/|Zij| of one comparison, in ppm, with where it stands.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Worst {
    pub ppm: f64,
    /// Entry (row, column), from 1: port 1 b, 2 c, 3 s, against e.
    pub entry: (usize, usize),
    pub f: f64,
    pub points: usize,
}

/// Compares the three-port Z of ngspice's Y (`ys`, at `freqs`) with the nodal model's,
/// `network::y3(el, f)` at ngspice's own frequencies, at the points `idx`: worst
/// |Zngspice - Zmodel|/|Zmodel| over the nine entries and the points, in ppm (the first on a
/// tie). Refused: no point, an index off the grid, a singular Y, a zero model entry, and a
/// figure that is not finite.
pub fn compare(freqs: &[f64], ys: &[Matrix3<Complex64>], idx: &[usize], el: &Elements) -> Result<Worst> {
    if idx.is_empty() {
        bail!("no point to compare");
    }
    if freqs.len() != ys.len() {
        bail!("{} frequencies against {} Y matrices", freqs.len(), ys.len());
    }
    let mut worst: Option<Worst> = None;
    for &k in idx {
        let f = *freqs.get(k).ok_or_else(|| anyhow!("point {k} is off a grid of {} points", freqs.len()))?;
        let zn = ys[k].try_inverse().ok_or_else(|| anyhow!("ngspice's Y at {f:e} Hz is singular"))?;
        let zm = network::y3(el, f)?.try_inverse().ok_or_else(|| anyhow!("the model's Y at {f:e} Hz is singular"))?;
        for i in 0..3 {
            for j in 0..3 {
                let m = zm[(i, j)].norm();
                if m == 0.0 {
                    bail!("Z{}{} of the model is zero at {f:e} Hz", i + 1, j + 1);
                }
                let ppm = 1e6 * (zn[(i, j)] - zm[(i, j)]).norm() / m;
                if !ppm.is_finite() {
                    bail!("Z{}{} at {f:e} Hz: the error is {ppm}", i + 1, j + 1);
                }
                if worst.is_none_or(|w| ppm > w.ppm) {
                    worst = Some(Worst { ppm, entry: (i + 1, j + 1), f, points: idx.len() });
                }
            }
        }
    }
    worst.ok_or_else(|| anyhow!("no point to compare"))
}

/// One section's playback figure.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct PlaybackBias {
    pub section: String,
    pub worst: Worst,
    pub cached: bool,
    pub ngspice_seconds: f64,
}

/// Playback of a written library: reads it back ([`read_lib_file`]), requires exactly the
/// sections `expected` (a missing or an extra section fails by name), runs each
/// ([`run_section`]) and compares it with the values read back at [`playback_points`].
pub fn play_back(root: &Path, lib: &Path, expected: &[String], cfg: &Config) -> Result<(Vec<PlaybackBias>, Vec<(String, LogScan)>)> {
    let read = read_lib_file(lib)?;
    for name in expected {
        if !read.iter().any(|(s, _)| s == name) {
            bail!("{}: section {name} is missing", lib.display());
        }
    }
    if let Some((s, _)) = read.iter().find(|(s, _)| !expected.contains(s)) {
        bail!("{}: section {s} is not a written bias point", lib.display());
    }
    let mut out = Vec::new();
    let mut logs = Vec::new();
    for (name, el) in &read {
        let run = run_section(root, lib, name, cfg)?;
        let idx = playback_points(run.freqs.len());
        let worst = compare(&run.freqs, &run.y3, &idx, el).with_context(|| format!("playback of section {name}"))?;
        out.push(PlaybackBias { section: name.clone(), worst, cached: run.cached, ngspice_seconds: run.ngspice_seconds });
        logs.push((format!("playback {name}"), run.log));
    }
    Ok((out, logs))
}

/// Row `playback`: the worst over the sections (ppm); None over no section.
pub fn playback_figure(p: &[PlaybackBias]) -> Result<Option<f64>> {
    Ok(crate::fit::worst(p.iter().map(|b| (b.section.as_str(), b.worst.ppm)))?.map(|(_, v)| v))
}

/// A configuration's written library with its playback.
#[derive(Debug, Clone, Serialize)]
pub struct Library {
    pub path: PathBuf,
    pub header: Header,
    pub sections: Vec<Section>,
    pub playback: Vec<PlaybackBias>,
    /// The playback runs' kept warnings, as the other runs'.
    #[serde(skip)]
    pub logs: Vec<(String, LogScan)>,
}

/// Removes the library and its short report of an earlier run from `dir`, so that a run that
/// stops or writes no library leaves none of another run's.
pub fn clear_library(dir: &Path, config: &str, corner: &str) -> Result<()> {
    for f in [lib_file_name(config, corner), summary_file_name(config, corner)] {
        let p = dir.join(f);
        match std::fs::remove_file(&p) {
            Ok(()) => {}
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => {}
            Err(e) => return Err(e).with_context(|| format!("removing {}", p.display())),
        }
    }
    Ok(())
}

/// Writes the library of the written bias points into `dir`, plays it back, and writes its
/// short report beside it; None (and no file) when no bias point passed.
pub fn write_and_play(cfg: &Config, root: &Path, dir: &Path, provenance: &Provenance, sections: Vec<Section>) -> Result<Option<Library>> {
    clear_library(dir, &cfg.name, &cfg.corner.hbt)?;
    if sections.is_empty() {
        return Ok(None);
    }
    let header = Header::of(cfg, provenance)?;
    let text = lib_text(&header, &sections)?;
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let path = dir.join(lib_file_name(&cfg.name, &cfg.corner.hbt));
    std::fs::write(&path, &text).with_context(|| format!("writing {}", path.display()))?;
    let names: Vec<String> = sections.iter().map(|s| s.name.clone()).collect();
    let (playback, logs) = play_back(root, &path, &names, cfg)?;
    let lib = Library { path, header, sections, playback, logs };
    let summary = dir.join(summary_file_name(&cfg.name, &cfg.corner.hbt));
    std::fs::write(&summary, summary_text(&lib)?).with_context(|| format!("writing {}", summary.display()))?;
    Ok(Some(lib))
}

/// The short report beside the library: per section its current, the unseen-point check's worst
/// and the playback's worst, and the two rows' figures.
pub fn summary_text(lib: &Library) -> Result<String> {
    let h = &lib.header;
    let file = lib_file_name(&h.config, &h.corner);
    let mut s = String::new();
    let _ = writeln!(s, "# {file}: figures per section\n");
    let _ = writeln!(s, "Generated by `{}` with the library beside it; do not edit.", h.provenance.command);
    let _ = writeln!(
        s,
        "Configuration file {}, hbt_{} at {} degC, {}; {}.\n",
        h.provenance.config_file,
        h.corner,
        h.temp,
        h.vcb_phrase(),
        h.ngspice.split(';').next().unwrap_or("")
    );
    let _ = writeln!(s, "| section | Ic (A) | z_unseen worst (%) | playback worst (ppm) | at |");
    let _ = writeln!(s, "|---|---|---|---|---|");
    for sec in &lib.sections {
        let p = lib
            .playback
            .iter()
            .find(|p| p.section == sec.name)
            .ok_or_else(|| anyhow!("section {}: no playback figure", sec.name))?;
        let _ = writeln!(
            s,
            "| {} | {:e} | {:.3} | {:.2e} | Z{}{} at {} Hz |",
            sec.name, sec.ic, sec.z_unseen_worst_pct, p.worst.ppm, p.worst.entry.0, p.worst.entry.1, e(p.worst.f)
        );
    }
    let z = crate::fit::worst(lib.sections.iter().map(|x| (x.name.as_str(), x.z_unseen_worst_pct)))?;
    let pb = playback_figure(&lib.playback)?;
    let _ = writeln!(
        s,
        "\nWorst over the sections: z_unseen {} % (bound {} %, at unseen frequencies {} Hz to {} Hz); playback {} ppm (bound {PLAYBACK_MAX_PPM} ppm, at those frequencies and both ends).",
        z.map(|(_, v)| format!("{v:.3}")).unwrap_or_else(|| "absent".into()),
        crate::validate::Z_UNSEEN_MAX_PCT,
        e(h.fstart),
        e(h.fstop),
        pb.map(|v| format!("{v:.2e}")).unwrap_or_else(|| "absent".into()),
    );
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// SG13G2-like, every value different; Rbcx and Rbci present, tauD above zero.
    fn synthetic() -> Elements {
        Elements { alpha0: 0.998_765_432_109_876_5, ..Elements::sample() }
    }

    fn header() -> Header {
        Header {
            provenance: Provenance { command: "radiohbt-extract run configs/x.toml".into(), config_file: "configs/x.toml".into() },
            config: "x".into(),
            corner: "typ".into(),
            temp: 27.0,
            vcb: 0.25,
            kit: "ihp-sg13g2".into(),
            ngspice: "ngspice-45".into(),
            fstart: 1e10,
            fstop: 2.8183829312644538e11,
        }
    }

    fn section(ic: f64, el: Elements) -> Section {
        Section { name: section_name(ic).unwrap(), ic, ic_measured: ic * (1.0 - 1e-5), z_unseen_worst_pct: 0.5, elements: el }
    }

    /// Three sections: every optional line written; Rbcx and Rbci open with tauD = 0; Rbci
    /// alone open.
    fn three() -> Vec<Section> {
        let a = synthetic();
        let b = Elements { rbcx: None, rbci: None, tau_d: 0.0, alpha0: 0.997_1, ..synthetic() };
        let c = Elements { rbci: None, rbx: 35.5, ..synthetic() };
        vec![section(2e-5, a), section(1.2e-3, b), section(2.5e-3, c)]
    }

    #[track_caller]
    fn err(text: &str) -> String {
        match read_lib(text) {
            Ok(_) => panic!("read back without error"),
            Err(e) => format!("{e:#}"),
        }
    }

    #[test]
    fn section_names_of_the_issue() {
        for (ic, name) in [(1.2e-3, "ic1m2"), (2e-5, "ic20u"), (2.5e-3, "ic2m5"), (1.6e-4, "ic160u"), (1e-3, "ic1m")] {
            assert_eq!(section_name(ic).unwrap(), name, "{ic:e}");
            assert_eq!(section_current(name).unwrap().to_bits(), ic.to_bits(), "{name}");
        }
    }

    #[test]
    fn section_names_both_ways() {
        // Every prefix, one to three digits before the letter, and a long measured current:
        // each name reads back as exactly the current, bit for bit.
        let cases = [
            (1e-15, "ic1f"),
            (5e-14, "ic50f"),
            (3.3e-12, "ic3p3"),
            (4.7e-10, "ic470p"),
            (1e-9, "ic1n"),
            (1.23456e-4, "ic123u456"),
            (0.999, "ic999m"),
            (1.199972919171899e-3, "ic1m199972919171899"),
        ];
        for (ic, name) in cases {
            assert_eq!(section_name(ic).unwrap(), name, "{ic:e}");
            assert_eq!(section_current(name).unwrap().to_bits(), ic.to_bits(), "{name}");
        }
        // A sweep of currents: the name of each reads back as the same bits.
        let mut x = 1.0000000000000002e-15;
        while x < 1.0 {
            let n = section_name(x).unwrap();
            assert_eq!(section_current(&n).unwrap().to_bits(), x.to_bits(), "{x:e} {n}");
            x *= 1.37;
        }
    }

    #[test]
    fn currents_that_no_name_holds_are_refused() {
        // Not above zero or not finite; just below 1 fA and at 1 A (no prefix letter), while
        // 1 fA and the greatest current below 1 A are named.
        for ic in [0.0, -1e-3, f64::NAN, f64::INFINITY, 1.0, 9.999999999999999e-16, 2.0] {
            assert!(section_name(ic).is_err(), "{ic:e}");
        }
        assert_eq!(section_name(1e-15).unwrap(), "ic1f");
        assert_eq!(section_name(1.0 - f64::EPSILON / 2.0).unwrap(), "ic999m9999999999999");
        for bad in [
            "", "ic", "ic1", "icm2", "ic01m", "ic1000u", "ic1m20", "ic1x2", "ib1m2", "ic1m2a", "ic1m-2", "IC1m2", "ic 1m2", "ic1M2",
        ] {
            assert!(section_current(bad).is_err(), "{bad:?}");
        }
    }

    #[test]
    fn two_sections_of_one_name_are_refused() {
        let s = section(1.2e-3, synthetic());
        let e = lib_text(&header(), &[s.clone(), s.clone()]).unwrap_err().to_string();
        assert!(e.contains("section ic1m2 stands twice"), "{e}");
        // A name that is not its current's.
        let mut w = s.clone();
        w.name = "ic1m".into();
        let e = lib_text(&header(), &[w]).unwrap_err().to_string();
        assert!(e.contains("is named ic1m2"), "{e}");
        assert!(lib_text(&header(), &[]).is_err());
    }

    #[test]
    fn the_file_reads_back_bit_for_bit() {
        let secs = three();
        let text = lib_text(&header(), &secs).unwrap();
        let back = read_lib(&text).unwrap();
        assert_eq!(back.len(), 3);
        for (s, (name, el)) in secs.iter().zip(&back) {
            assert_eq!(&s.name, name);
            for ((n, a, _), (_, b, _)) in s.elements.named().into_iter().zip(el.named()) {
                assert_eq!(a.map(f64::to_bits), b.map(f64::to_bits), "{name} {n}");
            }
        }
        assert_eq!(back[1].1.tau_d, 0.0);
        assert_eq!((back[1].1.rbcx, back[1].1.rbci), (None, None));
        assert_eq!((back[2].1.rbcx, back[2].1.rbci), (Some(7e6), None));
    }

    #[test]
    fn the_header_holds_its_fields() {
        let text = lib_text(&header(), &three()).unwrap();
        for want in [
            "* x_typ.lib: ",
            "* Generated by `radiohbt-extract run configs/x.toml`",
            "* Configuration file: configs/x.toml (configuration x).",
            "* Corner: hbt_typ of the kit's cornerHBT.lib, temperature 27 degC, VCB 0.25 V at npn13G2's own pins.",
            "(its fit current, at the VCB above; at another VCB a section does not",
            "* No noise model: in a .noise analysis the transport's 1 Ohm helper resistor Rxa adds thermal noise",
            "* Kit: ihp-sg13g2.",
            "* ngspice --version: ngspice-45.",
            "small-signal AC analysis and small-step transient analysis",
            "first to its last frequency, 1.0000e10 Hz to 2.8184e11 Hz",
            "* No DC model:",
            "* Pins: c b e s, npn13G2's order; s is the device's substrate pin bn.",
            "* Transport: alpha(w) ie with alpha(w) = alpha0 P(j w tauD)/(1 + j w tauA)",
            "the second-order Pade all-pass of exp(-s tauD)",
            "and Gt reads V(xt); sections with it: ic20u ic2m5.",
            "* ic1m2        1.2e-3        1.2000e-3             0.500",
        ] {
            assert!(text.contains(want), "no `{want}` in\n{text}");
        }
        // Every header line is a comment, before the first section.
        let head: Vec<&str> = text.lines().take_while(|l| !l.starts_with(".lib")).collect();
        assert!(head.iter().all(|l| l.starts_with('*') || l.is_empty()), "{head:?}");
    }

    /// The text with line `from` (its first match) replaced by `to`.
    fn edit(text: &str, from: &str, to: &str) -> String {
        assert!(text.contains(from), "no `{from}`");
        text.replacen(from, to, 1)
    }

    fn line_of<'a>(text: &'a str, start: &str) -> &'a str {
        text.lines().find(|l| l.starts_with(start)).unwrap_or_else(|| panic!("no line {start}"))
    }

    #[test]
    fn a_missing_or_repeated_element_or_value_fails_by_name() {
        let text = lib_text(&header(), &three()).unwrap();
        let rbx = line_of(&text, "RBX ");
        // The line gone.
        let e = err(&edit(&text, &format!("{rbx}\n"), ""));
        assert!(e.contains("section ic20u") && e.contains("element RBX is missing"), "{e}");
        // Its value gone, or not a number, or not finite.
        let e = err(&edit(&text, rbx, "RBX bd b1"));
        assert!(e.contains("element RBX: 3 words"), "{e}");
        let e = err(&edit(&text, rbx, "RBX bd b1 3.0e1x"));
        assert!(e.contains("element RBX: value of RBX `3.0e1x` is not a number"), "{e}");
        assert_eq!(read_lib(&edit(&text, rbx, "RBX bd b1 30")).unwrap()[0].1.rbx, 30.0);
        let e = err(&edit(&text, rbx, "RBX bd b1 30k"));
        assert!(e.contains("`30k` is not a number"), "{e}");
        let e = err(&edit(&text, rbx, "RBX bd b1 inf"));
        assert!(e.contains("is not finite"), "{e}");
        // Twice.
        let e = err(&edit(&text, rbx, &format!("{rbx}\n{rbx}")));
        assert!(e.contains("element RBX stands twice"), "{e}");
        // A value the network refuses.
        let e = err(&edit(&text, rbx, "RBX bd b1 -3.0e1"));
        assert!(e.contains("element RBX: negative"), "{e}");
        // Part of the delay's group.
        let gdi = line_of(&text, "Gdi ");
        let e = err(&edit(&text, &format!("{gdi}\n"), ""));
        assert!(e.contains("element Gdi is missing but element Gdr stands"), "{e}");
        // The delayed Gt where the delay is absent (section ic1m2, tauD = 0).
        let at = text.find("\n.lib ic1m2\n").unwrap();
        let (a, b) = text.split_at(at);
        let gt = line_of(b, "Gt ");
        let e = err(&format!("{a}{}", edit(b, gt, &gt.replace(" xa ", " xt "))));
        assert!(e.contains("section ic1m2") && e.contains("element Gt: word 3 is `xt`, the template's is `xa`"), "{e}");
    }

    #[test]
    fn exchanged_nodes_fail_by_element() {
        let text = lib_text(&header(), &three()).unwrap();
        // RBX and RE with each other's nodes: RBX is named (it comes first in the template).
        let (rbx, re) = (line_of(&text, "RBX "), line_of(&text, "RE "));
        let v = |l: &str| l.split_whitespace().last().unwrap().to_string();
        let swapped = edit(&edit(&text, rbx, &format!("RBX ed e1 {}", v(rbx))), re, &format!("RE bd b1 {}", v(re)));
        let e = err(&swapped);
        assert!(e.contains("section ic20u") && e.contains("element RBX: word 1 is `ed`, the template's is `bd`"), "{e}");
        // One element's nodes in the other order.
        let e = err(&edit(&text, rbx, &format!("RBX b1 bd {}", v(rbx))));
        assert!(e.contains("element RBX: word 1 is `b1`"), "{e}");
    }

    #[test]
    fn a_line_the_template_does_not_hold_fails() {
        let text = lib_text(&header(), &three()).unwrap();
        let rbx = line_of(&text, "RBX ");
        let e = err(&edit(&text, rbx, &format!("{rbx}\nRX9 bd b1 1.0")));
        assert!(e.contains("element RX9: a line the template does not hold"), "{e}");
        let e = err(&edit(&text, rbx, &format!("{rbx}\n+ 1.0")));
        assert!(e.contains("`+ 1.0`: a line the template does not hold"), "{e}");
        let e = err(&edit(&text, rbx, &format!("{rbx}\n.param q=1")));
        assert!(e.contains("a line the template does not hold"), "{e}");
        // Outside a section.
        let e = err(&format!("R1 a b 1\n{text}"));
        assert!(e.contains("line 1: `R1 a b 1`: a line outside any `.lib` section"), "{e}");
    }

    #[test]
    fn sections_open_and_close_by_name() {
        let text = lib_text(&header(), &three()).unwrap();
        let e = err(&edit(&text, ".endl ic1m2", ".endl ic1m"));
        assert!(e.contains("section ic1m2") && e.contains("closes with `.endl ic1m2`"), "{e}");
        let e = err(&edit(&text, ".endl ic2m5\n", ""));
        assert!(e.contains("section ic2m5") && e.contains("has no `.endl ic2m5`"), "{e}");
        let e = err(&edit(&text, ".endl ic20u\n", ""));
        assert!(e.contains("inside section ic20u"), "{e}");
        let e = err(&edit(&text, ".subckt ic1m2 c b e s", ".subckt ic1m2 c b e"));
        assert!(e.contains("section ic1m2") && e.contains("expected `.subckt ic1m2 c b e s`"), "{e}");
        let e = err(&edit(&text, ".ends ic1m2", ".ends ic20u"));
        assert!(e.contains("expected `.ends ic1m2`"), "{e}");
        let e = err(&edit(&text, "\n.lib ic1m2\n", "\n.lib icx\n"));
        assert!(e.contains("section name `icx`"), "{e}");
        // A repeated section, and a file with none.
        let first = &text[text.find("\n.lib ic20u").unwrap() + 1..text.find(".endl ic20u").unwrap() + ".endl ic20u\n".len()];
        let e = err(&format!("{text}{first}"));
        assert!(e.contains("section ic20u stands twice"), "{e}");
        let head: String = text.lines().take_while(|l| !l.starts_with(".lib")).map(|l| format!("{l}\n")).collect();
        assert!(err(&head).contains("no `.lib` section"));
        assert!(err("").contains("no `.lib` section"));
    }

    #[test]
    fn ngspice_version_lines() {
        let v = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n** The U. C. Berkeley CAD Group\n** Creation Date: Thu Jan  1 00:00:01 UTC 1970\n******\n";
        assert_eq!(
            describe_ngspice(v).unwrap(),
            "ngspice-45 : Circuit level simulation program; Compiled with KLU Direct Linear Solver; Creation Date: Thu Jan  1 00:00:01 UTC 1970"
        );
        assert!(describe_ngspice("** Compiled with KLU\n").is_err());
    }

    #[test]
    fn playback_points_are_the_ends_and_the_mid_points() {
        assert_eq!(playback_points(7), vec![0, 1, 3, 5, 6]);
        assert_eq!(playback_points(1), vec![0]);
        assert!(playback_points(0).is_empty());
    }

    #[test]
    fn compare_takes_the_worst_entry_and_point_in_both_orders() {
        let el = synthetic();
        let freqs = [1e10, 3e10, 1e11];
        let exact: Vec<Matrix3<Complex64>> = freqs.iter().map(|&f| network::y3(&el, f).unwrap()).collect();
        // Exact data: every error is rounding (the model's Y inverted twice, once on each
        // side, is the same computation): zero.
        assert_eq!(compare(&freqs, &exact, &[0, 1, 2], &el).unwrap().ppm, 0.0);
        // Z = Y^-1; a Y scaled by 1/(1 + d) is a Z scaled by 1 + d in every entry: d = 3e-6
        // at point 1 and 2e-6 at point 2 give 3 ppm at point 1 whichever order the points
        // stand in (to the rounding of the scaling and the inversions, far below 1e-3 ppm).
        let mut ys = exact.clone();
        ys[1] /= Complex64::new(1.0 + 3e-6, 0.0);
        ys[2] /= Complex64::new(1.0 + 2e-6, 0.0);
        for idx in [[1, 2], [2, 1]] {
            let w = compare(&freqs, &ys, &idx, &el).unwrap();
            assert!((w.ppm - 3.0).abs() < 1e-3 && w.f == 3e10 && w.points == 2, "{w:?}");
        }
        // One entry off: its name.
        let mut zs: Vec<Matrix3<Complex64>> = exact.iter().map(|y| y.try_inverse().unwrap()).collect();
        zs[0][(2, 1)] *= Complex64::new(1.0 + 5e-6, 0.0);
        let ys: Vec<Matrix3<Complex64>> = zs.iter().map(|z| z.try_inverse().unwrap()).collect();
        let w = compare(&freqs, &ys, &[0, 1, 2], &el).unwrap();
        assert_eq!(w.entry, (3, 2), "{w:?}");
        assert!((w.ppm - 5.0).abs() < 1e-3, "{w:?}");
        // Refused: no point, an index off the grid, a singular Y, a NaN.
        assert!(compare(&freqs, &exact, &[], &el).is_err());
        assert!(compare(&freqs, &exact, &[3], &el).is_err());
        let mut sing = exact.clone();
        sing[0] = Matrix3::from_element(Complex64::new(1.0, 0.0));
        assert!(compare(&freqs, &sing, &[0], &el).unwrap_err().to_string().contains("singular"));
        let mut nan = exact.clone();
        nan[0][(0, 0)] = Complex64::new(f64::NAN, 0.0);
        assert!(compare(&freqs, &nan, &[0], &el).is_err());
    }

    #[test]
    fn the_playback_figure_is_the_worst_section_in_both_orders() {
        let p = |name: &str, ppm: f64| PlaybackBias {
            section: name.into(),
            worst: Worst { ppm, entry: (1, 1), f: 1e10, points: 31 },
            cached: false,
            ngspice_seconds: 0.0,
        };
        let (a, b) = (p("ic20u", 2e-8), p("ic2m5", 0.7));
        assert_eq!(playback_figure(&[a.clone(), b.clone()]).unwrap(), Some(0.7));
        assert_eq!(playback_figure(&[b, a]).unwrap(), Some(0.7));
        assert_eq!(playback_figure(&[]).unwrap(), None);
        assert!(playback_figure(&[p("ic1m", f64::NAN)]).is_err());
    }

    #[test]
    fn the_provenance_is_the_command_that_writes_the_file_whatever_ran() {
        let a = |v: &[&str]| v.iter().map(|x| x.to_string()).collect::<Vec<String>>();
        let run = Provenance::from_args("npn13g2_nx1_typ", &a(&["/x/radiohbt-extract", "run", "configs/npn13g2_nx1_typ.toml", "-j", "8", "--build", "b"]));
        let budget = Provenance::from_args("npn13g2_nx1_typ", &a(&["radiohbt-extract", "budget", "configs/npn13g2_nx1_typ.toml"]));
        let bench = Provenance::from_args("npn13g2_nx1_typ", &a(&["target/release/radiohbt-extract", "bench", "--config", "configs/npn13g2_nx1_typ.toml", "--pending", "p"]));
        assert_eq!(run.command, "radiohbt-extract run configs/npn13g2_nx1_typ.toml");
        assert_eq!((&budget, &bench), (&run, &run));
        let c = Provenance::from_args("n", &a(&["radiohbt-extract", "run", "c/n.toml", "--corner", "typ"]));
        assert_eq!(c.command, "radiohbt-extract run c/n.toml --corner typ");
        let c = Provenance::from_args("n", &a(&["radiohbt-extract", "run", "--corner=typ", "c/n.toml"]));
        assert_eq!(c.command, "radiohbt-extract run c/n.toml --corner typ");
        let cwd = std::env::current_dir().unwrap();
        let abs = cwd.join("configs/npn13g2_nx1_typ.toml").to_string_lossy().to_string();
        for form in [abs.as_str(), "./configs/npn13g2_nx1_typ.toml"] {
            assert_eq!(Provenance::from_args("npn13g2_nx1_typ", &a(&["radiohbt-extract", "run", form])), run, "{form}");
        }
        let none = Provenance::from_args("n", &a(&["radiohbt-extract", "run", "c/m.toml"]));
        assert_eq!(none.config_file, "n.toml (its path is not on the command line)");
    }
}
