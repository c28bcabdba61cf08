//! One configuration end to end: thermal rule, open, bench, geometry, extraction, reference,
//! proof, figures. Data moves one way (plan section 5).

use crate::config::Config;
use crate::extract::{Extraction, Point};
use crate::geometry::Geometry;
use crate::runs::{self, DeckRun, RunCtx, Sweep};
use crate::validate::{self, BiasCheck};
use anyhow::{Context, Result, anyhow, bail};
use serde::Serialize;
use std::path::{Path, PathBuf};

/// The thermal rule (finding D7): a fit grid may start only where the dynamic thermal share of
/// every |Zij| is at most this, in percent.
pub const THERMAL_SHARE_MAX_PCT: f64 = 0.5;

#[derive(Debug, Clone, Serialize)]
pub struct Thermal {
    /// The share at the grid's start (worst entry), percent.
    pub share_at_start_pct: f64,
    /// The lowest twin frequency from which every share stays within the bound.
    pub lowest_passing_hz: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Timing {
    pub ngspice_seconds: f64,
    pub total_seconds: f64,
    pub runs_cached: usize,
    pub runs: usize,
}

#[derive(Debug, Clone, Serialize)]
pub struct Outcome {
    pub config: String,
    pub corner: String,
    pub thermal: Thermal,
    pub geometry: Geometry,
    pub extraction: Extraction,
    pub checks: Vec<BiasCheck>,
    pub deck_mismatches: usize,
    pub z_unseen: Option<f64>,
    /// Per fit current: (name, alpha0, alpha0/(1-alpha0), gm/gpi of the instance).
    pub beta: Vec<(String, f64, f64, f64)>,
    pub bias_steps: Vec<(String, Option<u32>)>,
    pub timing: Timing,
    /// Per ngspice run (its kind, in the order run): the solver warnings kept by the log scan,
    /// with file and line, and the stepping sequences.
    pub solver_warnings: Vec<(String, crate::ngspice::LogScan)>,
    pub out_dir: PathBuf,
    /// The reference points (target current, data), for the Touchstone files.
    #[serde(skip)]
    pub reference: Vec<(f64, Point)>,
    /// Each fit current's rebuilt network over its reference grid, as the proof solved it, for
    /// the Touchstone files.
    #[serde(skip)]
    pub rebuilt: Vec<validate::Rebuilt>,
}

pub fn to_point(s: &Sweep) -> Point {
    Point {
        label: s.op.label.clone(),
        cold_reverse: s.op.cold_reverse,
        ic: s.op.ic,
        ib: s.op.ib,
        vbe: s.op.vbe,
        vce: s.op.vce,
        tj_rise: s.op.tj_rise,
        gm: s.op.gm,
        freqs: s.freqs.clone(),
        y3: s.y3.clone(),
    }
}

/// The thermal rule on the twin's shares.
pub fn thermal_rule(freqs: &[f64], shares: &[[f64; 4]], start: f64) -> Result<Thermal> {
    if freqs.len() != shares.len() || freqs.is_empty() {
        bail!("thermal twin: {} frequencies against {} share rows", freqs.len(), shares.len());
    }
    let worst: Vec<f64> = shares.iter().map(|s| 100.0 * s.iter().cloned().fold(0.0, f64::max)).collect();
    // From the top down, the lowest frequency above which every share passes.
    let mut lowest = None;
    for k in (0..freqs.len()).rev() {
        if worst[k] <= THERMAL_SHARE_MAX_PCT {
            lowest = Some(freqs[k]);
        } else {
            break;
        }
    }
    let lowest = lowest.ok_or_else(|| anyhow!("thermal twin: the dynamic thermal share exceeds {THERMAL_SHARE_MAX_PCT}% even at the top frequency"))?;
    // The share at the start: the twin grid point nearest below or at the start.
    let k = freqs
        .iter()
        .rposition(|f| *f <= start * (1.0 + 1e-9))
        .ok_or_else(|| anyhow!("thermal twin: its grid starts above the fit grid's start {start} Hz"))?;
    let at_start = worst[k];
    if start < lowest * (1.0 - 1e-9) {
        bail!(
            "frequency.start = {start:e} Hz: the dynamic thermal share there is {at_start:.3}% (bound {THERMAL_SHARE_MAX_PCT}%); the lowest frequency that passes is {lowest:e} Hz"
        );
    }
    Ok(Thermal { share_at_start_pct: at_start, lowest_passing_hz: lowest })
}

/// Under sign-off, the cell netlist that the configuration names must be this configuration's
/// device and wiring, value by value; it is read through $SIGNOFF_NETLIST's includes.
pub fn check_signoff_netlist(cfg: &Config, netlist: &Path) -> Result<()> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("reading {}", netlist.display()))?;
    let mut included = Vec::new();
    for line in text.lines() {
        let t = line.trim();
        if t.to_ascii_lowercase().starts_with(".include") {
            let p = t[8..].trim().trim_matches('"').trim_matches('\'');
            let pb = PathBuf::from(p);
            let pb = if pb.is_absolute() { pb } else { netlist.parent().unwrap_or(Path::new(".")).join(pb) };
            included.push(std::fs::read_to_string(&pb).with_context(|| format!("{}: include {}", netlist.display(), pb.display()))?);
        }
    }
    let want = crate::deck::device_lines(&runs::write_dut(cfg, "dut")?)?;
    for t in std::iter::once(&text).chain(included.iter()) {
        if t.contains("* begin device and wiring") {
            let got = crate::deck::device_lines(t)?;
            let n = validate::deck_mismatches(&want, &got);
            if n > 0 {
                bail!("{}: the sign-off cell netlist differs from configuration {} in {n} device or wiring values", netlist.display(), cfg.name);
            }
            return Ok(());
        }
    }
    bail!("{}: no device and wiring block found in the sign-off cell netlist or its includes", netlist.display())
}

pub fn out_dir(ctx: &RunCtx, cfg: &Config) -> PathBuf {
    ctx.root.join("out").join(&cfg.name).join(&cfg.corner.hbt)
}

fn note(run: &DeckRun, t: &mut Timing) {
    t.runs += 1;
    if run.cached {
        t.runs_cached += 1;
    } else {
        t.ngspice_seconds += run.ngspice_seconds;
    }
}

/// A configuration's run: done, or stopped at an invariant whose failure voids every later step
/// (the figures measured up to there stand; the rest are absent and their rows fail).
pub enum Run {
    Done(Box<Outcome>),
    Stopped { figures: Vec<(String, Option<f64>)>, reason: String },
}

pub fn run_config(cfg: &Config, ctx: &RunCtx, pending: &[String]) -> Result<Run> {
    let t0 = std::time::Instant::now();
    let mut timing = Timing { ngspice_seconds: 0.0, total_seconds: 0.0, runs_cached: 0, runs: 0 };
    if let Some(n) = &ctx.netlist {
        check_signoff_netlist(cfg, n)?;
    }
    eprintln!("{}: thermal twin", cfg.name);
    let (twin, tf, shares) = runs::run_twin(cfg, ctx)?;
    note(&twin, &mut timing);
    let thermal = thermal_rule(&tf, &shares, cfg.frequency.start).with_context(|| format!("configuration {}", cfg.name))?;
    eprintln!("{}: open structure", cfg.name);
    let (open, of, oy) = runs::run_open(cfg, ctx)?;
    note(&open, &mut timing);
    eprintln!("{}: bench", cfg.name);
    let (bench, sweeps) = runs::run_bench(cfg, ctx)?;
    note(&bench, &mut timing);
    let (nx, le, we) = crate::deck::instance_geometry(&bench.deck_text)?;
    let geometry = crate::geometry::area_ratio(nx, le, we, &ctx.root.join("pcell"))
        .with_context(|| format!("configuration {}: geometry of the bench deck's device", cfg.name))?;
    let cold: Vec<Point> = sweeps.iter().filter(|s| s.op.cold_reverse.is_some()).map(to_point).collect();
    let hot_sweeps: Vec<&Sweep> = sweeps.iter().filter(|s| s.op.cold_reverse.is_none()).collect();
    let hot: Vec<Point> = hot_sweeps.iter().map(|s| to_point(s)).collect();
    let bias_steps: Vec<(String, Option<u32>)> = hot_sweeps.iter().map(|s| (s.op.label.clone(), s.op.steps)).collect();
    let extraction = match crate::extract::extract_all(
        (&of, &oy),
        [cfg.wiring.cpbe, cfg.wiring.cpbc, cfg.wiring.cpce],
        &cold,
        &hot,
        geometry.ratio,
        cfg.bias.vcb,
        cfg.corner.temp,
    ) {
        Ok(e) => e,
        Err(crate::extract::ExtractError::Stopped { step, msg, figures }) => {
            return Ok(Run::Stopped {
                figures,
                reason: format!("configuration {}: stopped after step {step}: {msg}", cfg.name),
            });
        }
        Err(e) => return Err(anyhow::Error::new(e).context(format!("configuration {}", cfg.name))),
    };
    let mut beta = Vec::new();
    for h in &extraction.hot {
        let s = hot_sweeps
            .iter()
            .find(|s| s.op.label == h.label)
            .ok_or_else(|| anyhow!("{}: no bench point of that label", h.label))?;
        let a = h.elements.alpha0;
        let gpi = *s.op.show.get("gpi").ok_or_else(|| anyhow!("{}: no gpi recorded", s.op.label))?;
        beta.push((h.label.clone(), a, a / (1.0 - a), s.op.gm / gpi));
    }
    eprintln!("{}: reference", cfg.name);
    let (reference, rsweeps) = runs::run_reference(cfg, ctx)?;
    note(&reference, &mut timing);
    let refs: Vec<(f64, Point)> = rsweeps
        .iter()
        .map(|s| Ok((s.op.ic_target.ok_or_else(|| anyhow!("{}: reference point without a target", s.op.label))?, to_point(s))))
        .collect::<Result<_>>()?;
    let (checks, rebuilt) =
        validate::check_all_rebuilt(&extraction.hot, &cfg.bias.ic, &cfg.bias.ic_unseen, &refs, &cfg.fit_freqs())?;
    let z_unseen = validate::z_unseen_figure(&checks, &cfg.name, pending)?;
    let deck_mismatches = validate::deck_mismatches(
        &crate::deck::device_lines(&bench.deck_text)?,
        &crate::deck::device_lines(&reference.deck_text)?,
    );
    timing.total_seconds = t0.elapsed().as_secs_f64();
    Ok(Run::Done(Box::new(Outcome {
        config: cfg.name.clone(),
        corner: cfg.corner.hbt.clone(),
        thermal,
        geometry,
        extraction,
        checks,
        deck_mismatches,
        z_unseen,
        beta,
        bias_steps,
        timing,
        solver_warnings: [&twin, &open, &bench, &reference].iter().map(|r| (r.kind.clone(), r.log.clone())).collect(),
        out_dir: out_dir(ctx, cfg),
        reference: refs,
        rebuilt,
    })))
}

/// Each fit current's elements with its unseen-frequency check, paired by label.
pub fn fit_pairs(o: &Outcome) -> Result<Vec<(&crate::extract::HotResult, &BiasCheck)>> {
    o.checks
        .iter()
        .filter(|c| !c.unseen_current)
        .map(|c| {
            let label = c.hot_label.as_deref().ok_or_else(|| anyhow!("{}: no extracted elements named", c.name))?;
            let h = o.extraction.hot.iter().find(|h| h.label == label).ok_or_else(|| anyhow!("{}: no extracted elements {label}", c.name))?;
            Ok((h, c))
        })
        .collect()
}

/// The figures that the sign-off rows read, `name = value`; a figure with no value is left out
/// (its row then fails as not measured).
pub fn figures(o: &Outcome) -> Vec<(String, Option<f64>)> {
    let e = &o.extraction;
    let mut v: Vec<(String, Option<f64>)> = vec![
        ("pad_worst_err_pct".into(), Some(e.pads.worst_err_pct)),
        ("cold_sat_worst_residual_pct".into(), Some(e.cold.sat_worst_residual_pct)),
        ("w_im_z_worst_residual_pct".into(), Some(e.cold.w_im_z_worst_residual_pct)),
        ("re_line_worst_residual_pct".into(), Some(e.re_lines.re_line_worst_residual_pct)),
        ("re_margin_ohm".into(), Some(e.cold.r12 - e.outer.re)),
        ("re_vs_gm_err_pct".into(), Some(e.re_lines.re_vs_gm_err_pct)),
        ("re_iteration_steps".into(), e.re_iteration.steps.map(|s| s as f64)),
        ("deck_mismatches".into(), Some(o.deck_mismatches as f64)),
        ("z_unseen_worst_err_pct".into(), o.z_unseen),
    ];
    // Printed figures with no bound of the specification (some bounded by the project's goals).
    v.push(("deembed_open_residual_pct".into(), e.pads.deembed_open_residual_pct));
    v.push(("device_cce_pct".into(), e.pads.device_cce_pct));
    let written = o.checks.iter().filter(|c| !c.unseen_current && c.passes()).count();
    v.push(("biases_written".into(), Some(written as f64)));
    v.push(("biases_missed".into(), Some(o.checks.iter().filter(|c| !c.passes()).count() as f64)));
    v.push(("re_ohm".into(), Some(e.outer.re)));
    v.push(("ideality".into(), Some(e.re_lines.ideality)));
    v.push(("area_ratio".into(), Some(o.geometry.ratio)));
    v.push(("thermal_share_at_start_pct".into(), Some(o.thermal.share_at_start_pct)));
    let alpha_max = o.beta.iter().map(|b| b.1).fold(f64::NEG_INFINITY, f64::max);
    v.push(("alpha0_max".into(), if o.beta.is_empty() { None } else { Some(alpha_max) }));
    let ratio = o
        .beta
        .iter()
        .map(|b| if b.2 > 0.0 && b.3 > 0.0 { (b.2 / b.3).max(b.3 / b.2) } else { f64::INFINITY })
        .fold(f64::NEG_INFINITY, f64::max);
    v.push(("beta_ratio_worst".into(), if o.beta.is_empty() { None } else { Some(ratio) }));
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_signoff_netlist_must_be_the_configurations() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cfg = Config::load(&root.join("configs/npn13g2_nx1_typ.toml")).unwrap();
        let d = std::env::temp_dir().join(format!("radiohbt-netlist-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let cell = d.join("cell.sp");
        let cells = d.join("cells.spice");
        std::fs::write(&cells, format!(".include \"{}\"\n", cell.display())).unwrap();
        let good = runs::write_dut(&cfg, "npn13g2_nx1_typ").unwrap();
        std::fs::write(&cell, &good).unwrap();
        check_signoff_netlist(&cfg, &cells).unwrap();
        // One wiring value off: refused, naming the count.
        std::fs::write(&cell, good.replace("Rwb b1 bd 4.0000000000000000e0", "Rwb b1 bd 4.5")).unwrap();
        let e = check_signoff_netlist(&cfg, &cells).unwrap_err().to_string();
        assert!(e.contains("1 device or wiring values"), "{e}");
        // No device block at all: refused.
        std::fs::write(&cell, "* nothing\n").unwrap();
        assert!(check_signoff_netlist(&cfg, &cells).is_err());
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn thermal_rule_names_the_lowest_passing_frequency() {
        let f = vec![1e8, 1e9, 3e9, 1e10, 3e10];
        let s = vec![[0.3, 0.1, 0.1, 0.1], [0.02, 0.0, 0.0, 0.0], [0.006, 0.0, 0.0, 0.0], [0.004, 0.0, 0.0, 0.001], [0.001, 0.0, 0.0, 0.0]];
        let t = thermal_rule(&f, &s, 1e10).unwrap();
        assert_eq!(t.lowest_passing_hz, 1e10);
        assert!((t.share_at_start_pct - 0.4).abs() < 1e-12);
        // Just past the bound at the start: refused, naming 1e10.
        let e = thermal_rule(&f, &s, 3e9).unwrap_err().to_string();
        assert!(e.contains("1e10"), "{e}");
        // A share in the entry Z22 alone counts too (worst over entries).
        let s2 = vec![[0.0; 4], [0.0; 4], [0.0; 4], [0.0, 0.0, 0.0, 0.0051], [0.0; 4]];
        assert!(thermal_rule(&f, &s2, 1e10).is_err());
        assert!(thermal_rule(&f, &s2[..4], 1e10).is_err());
    }
}
