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
    /// Rows alpha0_below_one and beta_vs_instance, from `beta` by [`gain_figures`].
    pub gains: GainFigures,
    pub bias_steps: Vec<(String, Option<u32>)>,
    pub timing: Timing,
    /// Per ngspice run (its kind, in the order run): the solver warnings kept by the log scan,
    /// with file and line, and the stepping sequences.
    pub solver_warnings: Vec<(String, crate::ngspice::LogScan)>,
    pub out_dir: PathBuf,
    /// The written library `<config>_<corner>.lib` in `out_dir` with its playback (row
    /// `playback`); None when no bias point passed (no file is written).
    pub library: Option<crate::subckt::Library>,
    /// The emitter follower's cases on the written library, or why it has none.
    pub ef: std::result::Result<crate::ef::Ef, String>,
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
pub fn thermal_rule<S: AsRef<[f64]>>(freqs: &[f64], shares: &[S], start: f64) -> Result<Thermal> {
    if freqs.len() != shares.len() || freqs.is_empty() {
        bail!("thermal twin: {} frequencies against {} share rows", freqs.len(), shares.len());
    }
    let worst: Vec<f64> = shares.iter().map(|s| 100.0 * s.as_ref().iter().cloned().fold(0.0, f64::max)).collect();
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

/// `run_config_as` with the provenance of this process's command line (`Provenance::from_process`).
pub fn run_config(cfg: &Config, ctx: &RunCtx, pending: &[String]) -> Result<Run> {
    run_config_as(cfg, ctx, pending, &crate::subckt::Provenance::from_process(&cfg.name))
}

/// A configuration's run, its library's header naming `provenance` as what generated it.
pub fn run_config_as(cfg: &Config, ctx: &RunCtx, pending: &[String], provenance: &crate::subckt::Provenance) -> Result<Run> {
    let t0 = std::time::Instant::now();
    // An earlier run's library goes first: a run that stops leaves none.
    crate::subckt::clear_library(&out_dir(ctx, cfg), &cfg.name, &cfg.corner.hbt)?;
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
    let mut extraction = match crate::extract::extract_all(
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
    let gains = gain_figures(&beta).with_context(|| format!("configuration {}", cfg.name))?;
    // Steps 5 and 6 on the delay deck's own sweep per fit current (finding D19); they set each
    // fit current's tauD (finding D20) before the proof and the library read the elements.
    eprintln!("{}: delay sweep", cfg.name);
    let (delay_run, delay_sweeps) = runs::run_delay(cfg, ctx)?;
    note(&delay_run, &mut timing);
    let delays = match delay_analysis(cfg, &mut extraction, &hot_sweeps, &delay_sweeps) {
        Ok(d) => d,
        // A stop of the delay step (a fit current whose tauD is not measured): the run stops
        // there, before any library is written.
        Err(e) => match e.downcast_ref::<crate::extract::ExtractError>() {
            Some(crate::extract::ExtractError::Stopped { step, msg, figures }) => {
                return Ok(Run::Stopped { figures: figures.clone(), reason: format!("configuration {}: stopped after step {step}: {msg}", cfg.name) });
            }
            _ => return Err(e.context(format!("configuration {}", cfg.name))),
        },
    };
    extraction.delays = Some(delays);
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
    // The library of the written bias points, read back and played back (row playback).
    eprintln!("{}: library and playback", cfg.name);
    let sections = crate::subckt::written_sections(&extraction.hot, &cfg.bias.ic, &checks)
        .with_context(|| format!("configuration {}: written bias points", cfg.name))?;
    let library = crate::subckt::write_and_play(cfg, &ctx.root, &out_dir(ctx, cfg), provenance, sections)
        .with_context(|| format!("configuration {}: library", cfg.name))?;
    let mut solver_warnings: Vec<(String, crate::ngspice::LogScan)> =
        [&twin, &open, &bench, &delay_run, &reference].iter().map(|r| (r.kind.clone(), r.log.clone())).collect();
    if let Some(l) = &library {
        for p in &l.playback {
            timing.runs += 1;
            if p.cached {
                timing.runs_cached += 1;
            } else {
                timing.ngspice_seconds += p.ngspice_seconds;
            }
        }
        solver_warnings.extend(l.logs.iter().cloned());
    }
    // The emitter follower on the written library (rows ef_delay and ef_bandwidth).
    eprintln!("{}: emitter follower", cfg.name);
    let ef = crate::ef::run_written(cfg, ctx, library.as_ref(), &mut timing, &mut solver_warnings);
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
        gains,
        bias_steps,
        timing,
        solver_warnings,
        out_dir: out_dir(ctx, cfg),
        library,
        ef,
        reference: refs,
        rebuilt,
    })))
}

/// A finished run's outputs as `run` writes them: report::write_all, then the VBIC comparison
/// (its showmod deck and its section of report.md). Returns the comparison and the showmod run
/// (the budget counts its ngspice time). One place for `run`, `ef`, `vbic` and `budget`.
pub fn write_outputs(cfg: &Config, ctx: &RunCtx, o: &Outcome, pending: &[String]) -> Result<(crate::vbic::Comparison, runs::DeckRun)> {
    crate::report::write_all(o, pending)?;
    let sm = crate::vbic::run_showmod(cfg, ctx)?;
    let v = crate::vbic::run_with(cfg, ctx, &o.extraction, &sm)?;
    crate::report::write_vbic(&o.out_dir, &v)?;
    Ok((v, sm.run))
}

/// The fit current at which the fT second figure is taken (index among the rising fit
/// currents): the lowest. There fT (24 GHz on the shipped configuration) lies inside the bench
/// deck's fit grid (10 GHz to 282 GHz) and furthest below the frequencies where the
/// base-collector feed-through holds |h21| up: |h21| flattens near 0.47 past fT at 20 uA and
/// near 0.67 at 80 uA, while at 0.5 mA it falls through 1 only at 660 GHz against an
/// extrapolated fT of 243 GHz, a crossing that is no fT.
pub const FT_SECOND_INDEX: usize = 0;

/// The delay analysis (extract::delay) on the delay deck's sweeps: each fit current's sweep is
/// paired with its extracted elements by the configured current (the bench point of the same
/// label holds it), analysed with the pads and outer elements found, and the elements take the
/// tauD rule's values. The fT second figure (a second simulation): fT by extrapolation on the
/// delay deck against the frequency where |h21| of the bench run at the same fit current
/// falls through 1 (runs::h21_unity_crossing), both de-embedded of the pads found, at the
/// lowest fit current (FT_SECOND_INDEX), with its bound (delay::ft_crossing_bound_pct).
pub fn delay_analysis(cfg: &Config, x: &mut Extraction, bench: &[&Sweep], sweeps: &[runs::DelaySweep]) -> Result<crate::extract::delay::Delays> {
    use crate::extract::delay;
    let mut points = Vec::with_capacity(x.hot.len());
    let mut bench_of = Vec::with_capacity(x.hot.len());
    for h in &x.hot {
        let b = bench.iter().find(|s| s.op.label == h.label).ok_or_else(|| anyhow!("{}: no bench point of that label", h.label))?;
        let target = b.op.ic_target.ok_or_else(|| anyhow!("{}: the bench point has no target current", h.label))?;
        let mut found = sweeps.iter().filter(|d| d.ic_target == target);
        let d = found.next().ok_or_else(|| anyhow!("{}: the delay deck has no sweep at {target:e} A", h.label))?;
        if found.next().is_some() {
            bail!("{}: the delay deck has two sweeps at {target:e} A", h.label);
        }
        points.push(delay::DelayPoint { label: h.label.clone(), target, ic: d.op.ic, freqs: d.freqs.clone(), y3: d.y3.clone(), f_start: d.f_start });
        bench_of.push(*b);
    }
    if points.len() != sweeps.len() {
        bail!("the delay deck ran {} sweeps for {} fit currents", sweeps.len(), points.len());
    }
    let pads = [x.pads.cpbe, x.pads.cpbc, x.pads.cpce];
    let w_max = crate::extract::omega(cfg.frequency.stop);
    let mut d = delay::analyse(&points, &mut x.hot, &x.outer, pads, cfg.device.m, w_max)?;
    let k = FT_SECOND_INDEX;
    let label = &points[k].label;
    let second = match &d.per_bias[k].ft {
        Ok(f) => ft_second(f, label, bench_of[k], pads, x.hot[k].elements.alpha0),
        Err(e) => Err(format!("no fT by extrapolation ({e})")),
    };
    d.ft_vs_crossing = Some(second);
    Ok(d)
}

/// The fT second figure at one fit current: `f` (the delay deck's extrapolation) against the
/// frequency where |h21| of the bench run's sweep `b` at the same fit current, de-embedded of
/// `pads` (bn on the emitter), falls through 1; its bound from beta0 = alpha0/(1 - alpha0).
pub fn ft_second(f: &crate::extract::delay::Ft, label: &str, b: &Sweep, pads: [f64; 3], alpha0: f64) -> Result<crate::extract::delay::FtSecond, String> {
    use crate::twoport::{deembed_y3, h21_from_y, pad_y2, y2_bn_grounded};
    if b.freqs.len() != b.y3.len() {
        return Err(format!("{label}: the bench sweep holds {} frequencies against {} three-port Y", b.freqs.len(), b.y3.len()));
    }
    let h: Vec<crate::twoport::C64> = b
        .freqs
        .iter()
        .zip(&b.y3)
        .map(|(fr, y)| h21_from_y(&y2_bn_grounded(&deembed_y3(y, &pad_y2(pads[0], pads[1], pads[2], crate::extract::omega(*fr))))))
        .collect();
    let c = runs::h21_unity_crossing(&b.freqs, &h).map_err(|e| format!("{label}: bench run: {e}"))?;
    let bound_pct = crate::extract::delay::ft_crossing_bound_pct(f, alpha0 / (1.0 - alpha0), &b.freqs, c).map_err(|e| format!("{label}: {e}"))?;
    Ok(crate::extract::delay::FtSecond { label: label.to_string(), ft: f.ft, crossing: c, diff_pct: 100.0 * (f.ft - c) / c, bound_pct })
}

/// The delay analysis's figures: row tauc_causal's `tauc_margin_ps`, the lines over the fit
/// currents and the second figures, and per fit current (named by its section,
/// subckt::section_name) alpha0 of the Fig. 7 line and its ratio to the DC alpha0, tauB, tauC
/// and its sigma, tauD, tauec, 1/(2 pi fT), their difference, fT, the roll-off slope and the
/// thermal start. A part that was not measured leaves its figures absent.
pub fn delay_figures(d: &crate::extract::delay::Delays) -> Vec<(String, Option<f64>)> {
    let ps = |x: f64| 1e12 * x;
    let mut v: Vec<(String, Option<f64>)> = vec![("tauc_margin_ps".into(), d.tauc_margin.map(ps))];
    v.push(("tauf_ps".into(), d.tau_f.as_ref().ok().map(|l| ps(l.intercept))));
    v.push(("cje_line_ff".into(), d.tau_f.as_ref().ok().map(|l| 1e15 * l.slope)));
    v.push(("tauec_intercept_ps".into(), d.tauec_line.as_ref().ok().map(|l| ps(l.intercept))));
    v.push(("tauec_intercept_eq19_ps".into(), d.tauec_intercept_eq19.map(ps)));
    v.push(("tauf_two_point_diff_pct".into(), d.tau_f_two_point_diff_pct));
    v.push(("tauf_two_point_bound_pct".into(), d.tau_f.as_ref().ok().and_then(|l| crate::extract::delay::tau_f_two_point_bound_pct(l).ok())));
    v.push(("ft_vs_crossing_pct".into(), d.ft_vs_crossing.as_ref().and_then(|r| r.as_ref().ok()).map(|s| s.diff_pct)));
    v.push(("ft_vs_crossing_bound_pct".into(), d.ft_vs_crossing.as_ref().and_then(|r| r.as_ref().ok()).map(|s| s.bound_pct)));
    for b in &d.per_bias {
        let Ok(sec) = crate::subckt::section_name(b.target) else {
            v.push((format!("bias_{:e}_named", b.target), None));
            continue;
        };
        let f7 = b.fig7.as_ref().ok();
        let te = b.tauec.as_ref().ok();
        let ft = b.ft.as_ref().ok();
        let mut put = |k: &str, x: Option<f64>| v.push((format!("{sec}_{k}"), x));
        put("f_start_ghz", Some(1e-9 * b.f_start));
        put("alpha0_line", f7.map(|f| f.alpha0_line));
        put("alpha0_ratio", f7.map(|f| f.alpha0_ratio));
        put("taub_ps", f7.map(|f| ps(f.tau_b)));
        put("tauc_ps", f7.map(|f| ps(f.tau_c)));
        put("tauc_sigma_ps", f7.map(|f| ps(f.tau_c_sigma)));
        put("taud_ps", f7.map(|_| ps(b.tau_d)));
        put("tauec_ps", te.map(|t| ps(t.tauec)));
        put("inv_2pi_ft_ps", ft.map(|f| ps(f.inv_2pi_ft)));
        put("ft_minus_tauec_ps", b.ft_minus_tauec().map(ps));
        put("ft_ghz", ft.map(|f| 1e-9 * f.ft));
        put("rolloff_db_dec", ft.map(|f| f.slope_db_dec));
    }
    v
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
        ("playback_worst_err_ppm".into(), playback_figure(o)),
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
    v.push(("alpha0_max".into(), o.gains.alpha0_max));
    v.push(("beta_ratio_worst".into(), o.gains.beta_ratio_worst));
    match &e.delays {
        Some(d) => v.extend(delay_figures(d)),
        None => v.push(("tauc_margin_ps".into(), None)),
    }
    v
}

/// Row playback: the worst over the written library's sections (ppm); absent when no library
/// was written.
pub fn playback_figure(o: &Outcome) -> Option<f64> {
    o.library.as_ref().and_then(|l| crate::subckt::playback_figure(&l.playback).ok().flatten())
}

/// The figures of rows alpha0_below_one (`alpha0_max`) and beta_vs_instance
/// (`beta_ratio_worst`); an absent one fails its row as not measured.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct GainFigures {
    /// The greatest alpha0 over the fit currents; absent over no fit current.
    pub alpha0_max: Option<f64>,
    /// The worst over the fit currents of max(B/b, b/B), B = alpha0/(1 - alpha0) and b = gm/gpi
    /// of the instance; absent over no fit current, and absent where some alpha0 is 1 or above
    /// (B is then infinite or below 0 and no ratio exists; alpha0_max fails its row on value).
    pub beta_ratio_worst: Option<f64>,
}

/// Rows alpha0_below_one and beta_vs_instance from `(name, alpha0, _, gm/gpi)` per fit current
/// (the third entry, alpha0/(1 - alpha0) as printed, is formed again here from alpha0).
///
/// Refused, naming the bias: a value or ratio that is not finite, and a current gain at or
/// below 0 (alpha0 = Ic/(Ic + Ib) <= 0, or gm/gpi <= 0). Such a point is no forward transistor:
/// alpha0_max would meet its row at alpha0 <= 0, and no ratio of two gains of opposite sign
/// exists, so no figure is given and the run fails.
pub fn gain_figures(beta: &[(String, f64, f64, f64)]) -> Result<GainFigures> {
    for (name, a, _, g) in beta {
        if !a.is_finite() || !g.is_finite() {
            bail!("{name}: alpha0 = {a}, gm/gpi = {g}: a current gain that is not finite");
        }
        if *a <= 0.0 || *g <= 0.0 {
            bail!(
                "{name}: alpha0 = {a}, gm/gpi = {g}: a current gain at or below 0; rows alpha0_below_one and beta_vs_instance can't judge it"
            );
        }
    }
    let alpha0_max = crate::fit::worst(beta.iter().map(|b| (b.0.as_str(), b.1)))?.map(|(_, v)| v);
    let ratios: Option<Vec<(&str, f64)>> = beta
        .iter()
        .map(|(name, a, _, g)| {
            let big_b = a / (1.0 - a);
            (*a < 1.0 && big_b.is_finite()).then(|| (name.as_str(), (big_b / g).max(g / big_b)))
        })
        .collect();
    let beta_ratio_worst = match ratios {
        Some(r) => {
            if let Some((name, v)) = r.iter().find(|(_, v)| !v.is_finite()) {
                bail!("{name}: the ratio of alpha0/(1 - alpha0) to gm/gpi is {v}: not finite");
            }
            crate::fit::worst(r)?.map(|(_, v)| v)
        }
        None => None,
    };
    Ok(GainFigures { alpha0_max, beta_ratio_worst })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A part of the delay analysis that was not measured leaves its figures absent, never 0:
    /// an h21 with no window of 5 points (fT, 1/(2 pi fT), their difference with tauec, the
    /// slope), and a fit current without Fig. 7 lines (its tauB, tauC, and row tauc_causal's
    /// figure over all fit currents).
    #[test]
    fn delay_figures_of_a_part_not_measured_are_absent() {
        use crate::extract::delay::{self, DelayBias, Delays};
        let freqs = crate::config::log_grid(1e9, 1e12, 20);
        let alpha: Vec<(f64, crate::twoport::C64)> =
            freqs.iter().map(|&f| (f, 0.998 / crate::twoport::C64::new(1.0, crate::extract::omega(f) * 0.4e-12))).collect();
        let f7 = delay::fig7("fit Ic=2e-5 A", &alpha, 0.4e-12, 0.0, 0.998).unwrap();
        // beta0 8: no fT window (delay::tests).
        let h: Vec<(f64, crate::twoport::C64)> = freqs.iter().map(|&f| (f, 8.0 / crate::twoport::C64::new(1.0, f / 1e9))).collect();
        let ft = delay::ft("fit Ic=2e-5 A", &h);
        assert!(ft.is_err());
        let b = |label: &str, target: f64, fig7: Result<delay::Fig7, String>| DelayBias {
            label: label.into(),
            target,
            ic: target,
            f_start: 1e9,
            fig7,
            tauec: Err("not measured".into()),
            ft: ft.clone(),
            tau_d: 0.0,
            tau_d_rule: String::new(),
        };
        let per_bias = vec![b("fit Ic=2e-5 A", 2e-5, Ok(f7)), b("fit Ic=4e-5 A", 4e-5, Err("no lines".into()))];
        let tauc_margin = delay::tauc_margin(&per_bias).unwrap().map(|x| x.1);
        let d = Delays {
            m: 0.0,
            w_max: 2e12,
            per_bias,
            tau_f: Err("not measured".into()),
            tauec_line: Err("not measured".into()),
            tauec_intercept_eq19: None,
            tauc_margin,
            tau_f_two_point: None,
            tau_f_two_point_diff_pct: None,
            ft_vs_crossing: None,
        };
        let v = delay_figures(&d);
        let get = |n: &str| v.iter().find(|(k, _)| k == n).unwrap_or_else(|| panic!("{n} not among the figures")).1;
        for n in ["ic20u_ft_ghz", "ic20u_inv_2pi_ft_ps", "ic20u_ft_minus_tauec_ps", "ic20u_rolloff_db_dec", "ic40u_taub_ps", "ic40u_tauc_ps", "tauc_margin_ps", "tauf_ps", "ft_vs_crossing_pct"] {
            assert_eq!(get(n), None, "{n}");
        }
        assert!(get("ic20u_tauc_ps").is_some() && get("ic20u_taub_ps").is_some());
        // tauD without the Fig. 7 lines is not measured: absent, never 0.
        assert_eq!(get("ic40u_taud_ps"), None);
        assert_eq!(get("ic20u_taud_ps"), Some(0.0));
    }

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

    /// A fit current's gain entry as run_config forms it, from alpha0 and gm/gpi.
    fn gain(name: &str, a: f64, g: f64) -> (String, f64, f64, f64) {
        (name.to_string(), a, a / (1.0 - a), g)
    }

    /// alpha0 whose alpha0/(1 - alpha0) is `b`: b/(1 + b).
    fn alpha_of(b: f64) -> f64 {
        b / (1.0 + b)
    }

    // Rounding bound for B = alpha0/(1 - alpha0) formed again from alpha0 = b/(1 + b): alpha0
    // carries one rounding (at most eps = 2^-52 relative); 1 - alpha0 is exact (Sterbenz,
    // alpha0 in [1/2, 1]) but carries alpha0's absolute error, eps * alpha0, which relative to
    // 1 - alpha0 is eps times alpha0/(1 - alpha0) = b. With B's division and the ratio's own,
    // the ratio is within (b + 3) * eps relative: at b = 840, 843 * 2.2e-16 = 1.9e-13.
    // Bound 1e-12.
    const GAIN_RTOL: f64 = 1e-12;

    #[test]
    fn gain_rows_take_the_worst_ratio_either_way_in_both_orders() {
        // Ratio 1.5 (B = 600 against gm/gpi 400) and 1/2.1 (B = 400 against 840): 2.1 either way.
        let p = gain("ic=2e-4", alpha_of(600.0), 400.0);
        let q = gain("ic=8e-4", alpha_of(400.0), 840.0);
        for set in [vec![p.clone(), q.clone()], vec![q.clone(), p.clone()]] {
            let f = gain_figures(&set).unwrap();
            let r = f.beta_ratio_worst.unwrap();
            assert!((r - 2.1).abs() <= GAIN_RTOL * 2.1, "{r}");
            assert_eq!(f.alpha0_max, Some(alpha_of(600.0)));
        }
        // The inverse ratios (2/3 and 2.1): still 2.1, and 1.5 alone where it is the worst.
        let p2 = gain("ic=2e-4", alpha_of(400.0), 600.0);
        let q2 = gain("ic=8e-4", alpha_of(840.0), 400.0);
        for set in [vec![p2.clone(), q2.clone()], vec![q2, p2.clone()]] {
            let r = gain_figures(&set).unwrap().beta_ratio_worst.unwrap();
            assert!((r - 2.1).abs() <= GAIN_RTOL * 2.1, "{r}");
        }
        let r = gain_figures(&[p2]).unwrap().beta_ratio_worst.unwrap();
        assert!((r - 1.5).abs() <= GAIN_RTOL * 1.5, "{r}");
        // alpha0_max: the greater of two unequal values, in both orders.
        let (a, b) = (gain("x", 0.9983, 500.0), gain("y", 0.9991, 500.0));
        assert_eq!(gain_figures(&[a.clone(), b.clone()]).unwrap().alpha0_max, Some(0.9991));
        assert_eq!(gain_figures(&[b, a]).unwrap().alpha0_max, Some(0.9991));
    }

    #[test]
    fn gain_rows_over_no_fit_current_are_absent() {
        assert_eq!(gain_figures(&[]).unwrap(), GainFigures { alpha0_max: None, beta_ratio_worst: None });
    }

    #[test]
    fn a_gain_at_or_below_zero_or_not_finite_is_refused_by_bias() {
        let good = gain("ic=1e-3", 0.998, 450.0);
        for (a, g) in [(0.0, 450.0), (-0.01, 450.0), (0.998, 0.0), (0.998, -450.0), (f64::NAN, 450.0), (0.998, f64::NAN), (0.998, f64::INFINITY)] {
            for set in [vec![good.clone(), gain("ic=2e-3", a, g)], vec![gain("ic=2e-3", a, g), good.clone()]] {
                let e = gain_figures(&set).unwrap_err().to_string();
                assert!(e.starts_with("ic=2e-3: "), "alpha0 {a}, gm/gpi {g}: {e}");
            }
        }
        // A small gain above 0 is a figure (a ratio far past any bound), not a refusal.
        let small = gain("ic=2e-3", 1e-6, 450.0);
        assert!(gain_figures(&[good.clone(), small]).unwrap().beta_ratio_worst.unwrap() > 4e8);
        // One so small that the ratio overflows: refused by bias, never printed as inf.
        let tiny = gain("ic=2e-3", f64::MIN_POSITIVE, 450.0);
        let e = gain_figures(&[good, tiny]).unwrap_err().to_string();
        assert!(e.starts_with("ic=2e-3: ") && e.contains("not finite"), "{e}");
    }

    #[test]
    fn alpha0_at_or_above_one_gives_its_figure_and_no_ratio() {
        // alpha0 >= 1: B = alpha0/(1 - alpha0) is infinite or below 0, so beta_vs_instance has no
        // figure (its row fails as not measured) and alpha0_max carries the value that fails
        // alpha0_below_one.
        let good = gain("ic=1e-3", 0.998, 450.0);
        for a in [1.0, 1.0002] {
            for set in [vec![good.clone(), gain("ic=2e-3", a, 450.0)], vec![gain("ic=2e-3", a, 450.0), good.clone()]] {
                let f = gain_figures(&set).unwrap();
                assert_eq!(f.alpha0_max, Some(a));
                assert_eq!(f.beta_ratio_worst, None);
            }
        }
        // Just below 1 (one ulp): B is finite (about 9e15) and the ratio is a figure.
        let a = 1.0 - f64::EPSILON / 2.0;
        let f = gain_figures(&[good, gain("ic=2e-3", a, 450.0)]).unwrap();
        assert_eq!(f.alpha0_max, Some(a));
        assert!(f.beta_ratio_worst.unwrap() > 1e13);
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
        // So does a port-3 entry alone (the twin's rows hold the nine entries of z_unseen), just
        // past the bound and just inside it.
        let row = |k: usize, v: f64| {
            let mut r = [0.0; 9];
            r[k] = v;
            r
        };
        let s3 = vec![row(8, 0.0), row(8, 0.0), row(8, 0.0), row(8, 0.0051), row(8, 0.0)];
        let e = thermal_rule(&f, &s3, 1e10).unwrap_err().to_string();
        assert!(e.contains("0.510%") && e.contains("3e10"), "{e}");
        let s3 = vec![row(4, 0.0), row(4, 0.0), row(4, 0.0), row(4, 0.0049), row(4, 0.0)];
        assert!((thermal_rule(&f, &s3, 1e10).unwrap().share_at_start_pct - 0.49).abs() < 1e-12);
    }
}
