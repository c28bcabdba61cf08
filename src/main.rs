//! radiohbt-extract: command line (plan section 11).

use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};
use radiohbt_extract::config::Config;
use radiohbt_extract::pipeline;
use radiohbt_extract::runs::RunCtx;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

#[derive(Parser)]
#[command(name = "radiohbt-extract", about = "Analytic T-equivalent extraction of IHP SG13G2's npn13G2 and its wiring from ngspice runs")]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Runs every step on each configuration and writes build/out/<config>/<corner>/.
    Run {
        configs: Vec<PathBuf>,
        /// Configurations side by side (each ngspice run is one process, one thread).
        #[arg(short = 'j', long = "jobs")]
        jobs: Option<usize>,
        /// Runs at this HBT corner in place of the configuration's own.
        #[arg(long)]
        corner: Option<String>,
        /// The pending list whose misses z_unseen leaves out.
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// The build folder: run folders, cache and outputs (under sign-off, $SIGNOFF_DIR).
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// The benchmark of the plan's budgets (section 14) on one configuration: ngspice time, the
    /// rest, a cache hit end to end, peak memory, and the alter loop against one ngspice process
    /// per bias point; prints `name = value unit (budget: met or not)`. Runs in a private folder.
    Budget {
        config: PathBuf,
        /// The private folder, made empty first (one that this command made, or a new or empty one).
        #[arg(long, default_value = "build/budget")]
        build: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// The sign-off bench: reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, runs the
    /// configuration at the corner and prints every figure as `name = value`.
    Bench {
        #[arg(long)]
        config: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// The emitter follower with an RC line (rows ef_delay and ef_bandwidth): runs the
    /// configuration (through the cache) and writes its library and report, then prints the
    /// follower's figures on the written library as `name = value`: `delay_margin_ps` (least over
    /// the cases), `bw_err_pct` (worst), and each case's. Under sign-off it reads
    /// $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR as `bench` does. Exits non-zero when a
    /// simulation fails or a case is refused.
    Ef {
        #[arg(long)]
        config: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// The build folder outside sign-off: run folders, cache and outputs.
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// The VBIC comparison (plan 8.2; findings, no bounds): runs the configuration (through the
    /// cache) and writes its outputs, runs `showmod` of its instance, and compares the extracted
    /// elements less the placed wiring with the card at tnom and at the junction temperature,
    /// and the bias-point elements with the instance's `show` values; adds the section to
    /// report.md and prints the figures as `name = value`. Under sign-off it reads
    /// $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR as `bench` does. Exits non-zero when a
    /// simulation fails, the card lacks a parameter or a figure is not finite.
    Vbic {
        #[arg(long)]
        config: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// The build folder outside sign-off: run folders, cache and outputs.
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Writes the cell netlist (device and placed wiring as a subcircuit c b e s) of a configuration.
    Netlist {
        config: PathBuf,
        #[arg(long)]
        name: String,
        #[arg(short = 'o', long)]
        out: PathBuf,
    },
    /// Reads a configuration and refuses it as a run would, without running anything.
    Check { configs: Vec<PathBuf> },
    /// A score, never a gate: draws section-3 networks at random inside stated ranges
    /// (docs/method.md, section 10), extracts each from its exact data and prints each element's
    /// error against the error the paper's approximations predict, the rebuilt Z and a verdict.
    Synth {
        /// Seed of the splitmix64 stream the draws come from.
        #[arg(long)]
        seed: u64,
        /// Networks drawn from that stream, one after the other.
        #[arg(long, default_value_t = 1)]
        draws: usize,
        /// Draws side by side (one a thread); all cores when not given.
        #[arg(short = 'j', long = "jobs")]
        jobs: Option<usize>,
    },
}

fn load(p: &Path, corner: &Option<String>) -> Result<Config> {
    let mut c = Config::load(p)?;
    if let Some(k) = corner {
        if !radiohbt_extract::config::HBT_CORNERS.contains(&k.as_str()) {
            bail!("--corner {k}: not one of {:?}", radiohbt_extract::config::HBT_CORNERS);
        }
        c.corner.hbt = k.clone();
    }
    Ok(c)
}

fn run_one(cfg: &Config, ctx: &RunCtx, pending: &[String]) -> Result<()> {
    let dir = pipeline::out_dir(ctx, cfg);
    // A run that stops, at an invariant or on an error, leaves `stopped.txt` with the reason and
    // the figures measured up to there in place of the outputs of an earlier run.
    let o = match pipeline::run_config(cfg, ctx, pending) {
        Ok(pipeline::Run::Done(o)) => o,
        Ok(pipeline::Run::Stopped { reason, figures }) => {
            radiohbt_extract::report::write_stopped(&dir, &cfg.name, &cfg.corner.hbt, &reason, &figures)?;
            bail!("{reason} (see {})", dir.join(radiohbt_extract::report::STOPPED).display());
        }
        Err(e) => {
            radiohbt_extract::report::write_stopped(&dir, &cfg.name, &cfg.corner.hbt, &format!("{e:#}"), &[])?;
            return Err(e.context(format!("see {}", dir.join(radiohbt_extract::report::STOPPED).display())));
        }
    };
    // report.md and the rest, with the VBIC comparison's section (plan 8.2).
    pipeline::write_outputs(cfg, ctx, &o, pending)?;
    let missed: Vec<String> = o.checks.iter().filter(|c| !c.passes()).map(|c| format!("{} {:.3}%", c.name, c.worst)).collect();
    eprintln!(
        "{}: written to {}; {} bias points checked, missed: {}",
        cfg.name,
        o.out_dir.display(),
        o.checks.len(),
        if missed.is_empty() { "none".to_string() } else { missed.join(", ") }
    );
    Ok(())
}

fn main() {
    let cli = Cli::parse();
    if let Err(e) = real_main(cli) {
        eprintln!("radiohbt-extract: error: {e:#}");
        std::process::exit(1);
    }
}

fn real_main(cli: Cli) -> Result<()> {
    match cli.cmd {
        Cmd::Check { configs } => {
            if configs.is_empty() {
                bail!("no configuration given");
            }
            for p in configs {
                Config::load(&p)?;
                println!("{}: ok", p.display());
            }
            Ok(())
        }
        Cmd::Synth { seed, draws, jobs } => {
            use radiohbt_extract::synth;
            if draws == 0 {
                bail!("--draws 0: nothing to draw");
            }
            let sets = synth::draw(seed, draws);
            // Draws side by side, one a thread; printed in draw order.
            let n = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).clamp(1, draws);
            let next = Mutex::new(0usize);
            let done = Mutex::new(vec![None; draws]);
            std::thread::scope(|s| {
                for _ in 0..n {
                    s.spawn(|| {
                        loop {
                            let i = {
                                let mut k = next.lock().unwrap();
                                *k += 1;
                                *k - 1
                            };
                            if i >= draws {
                                break;
                            }
                            let sc = synth::score(&sets[i], seed, i);
                            done.lock().unwrap()[i] = Some(sc);
                        }
                    });
                }
            });
            let scores: Vec<synth::DrawScore> = done.into_inner().unwrap().into_iter().map(|s| s.expect("every draw scored")).collect();
            for sc in &scores {
                println!("{}", synth::render(sc));
            }
            println!("{}", synth::summary(seed, &scores));
            Ok(())
        }
        Cmd::Netlist { config, name, out } => {
            let cfg = Config::load(&config)?;
            let text = radiohbt_extract::runs::write_dut(&cfg, &name)?;
            let text = format!(
                "* Generated by `radiohbt-extract netlist {} --name {name}`: do not edit; a test checks it.\n{text}",
                config.display()
            );
            radiohbt_extract::report::write_if_changed(&out, &text)
        }
        Cmd::Bench { config, pending } => {
            let ctx = RunCtx::from_env(Path::new("build"))?;
            if !ctx.signoff() {
                bail!("bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR are not set; it runs under signoff");
            }
            let cfg = Config::load(&config)?;
            let keys = radiohbt_extract::validate::pending_keys(&pending)?;
            // A run stopped at a failed invariant prints the figures measured up to there; the
            // rows of the steps not run then fail as not measured. A failed simulation or a
            // refused step is an error (exit status 1).
            let (figs, stopped) = match pipeline::run_config(&cfg, &ctx, &keys)? {
                pipeline::Run::Done(o) => {
                    radiohbt_extract::report::write_all(&o, &keys)?;
                    (pipeline::figures(&o), None)
                }
                pipeline::Run::Stopped { figures, reason } => (figures, Some(reason)),
            };
            for (n, v) in figs {
                if let Some(v) = v {
                    println!("{n} = {v:.9e}");
                }
            }
            if let Some(r) = stopped {
                eprintln!("radiohbt-extract: {r}");
            }
            Ok(())
        }
        Cmd::Ef { config, pending, build } => {
            let ctx = RunCtx::from_env(&build)?;
            let cfg = Config::load(&config)?;
            let keys = radiohbt_extract::validate::pending_keys(&pending)?;
            let o = match pipeline::run_config(&cfg, &ctx, &keys)? {
                pipeline::Run::Done(o) => o,
                pipeline::Run::Stopped { reason, .. } => bail!("ef: {reason}"),
            };
            pipeline::write_outputs(&cfg, &ctx, &o, &keys)?;
            match &o.ef {
                Ok(e) => {
                    for (n, v) in radiohbt_extract::ef::figures(e) {
                        println!("{n} = {v:.9e}");
                    }
                    Ok(())
                }
                Err(m) => bail!("ef: {m}"),
            }
        }
        Cmd::Vbic { config, pending, build } => {
            let ctx = RunCtx::from_env(&build)?;
            let cfg = Config::load(&config)?;
            let keys = radiohbt_extract::validate::pending_keys(&pending)?;
            let o = match pipeline::run_config(&cfg, &ctx, &keys)? {
                pipeline::Run::Done(o) => o,
                pipeline::Run::Stopped { reason, .. } => bail!("vbic: {reason}"),
            };
            let (v, _) = pipeline::write_outputs(&cfg, &ctx, &o, &keys)?;
            for (n, x) in radiohbt_extract::vbic::figures(&v)? {
                println!("{n} = {x:.9e}");
            }
            Ok(())
        }
        Cmd::Budget { config, build, pending } => {
            let exe = std::env::current_exe().context("the tool's own executable")?;
            let figs = radiohbt_extract::budget::measure(&radiohbt_extract::budget::Args {
                config: &config,
                build: &build,
                pending: &pending,
                exe: &exe,
            })?;
            for f in figs {
                println!("{}", f.line());
            }
            Ok(())
        }
        Cmd::Run { configs, jobs, corner, pending, build } => {
            if configs.is_empty() {
                bail!("no configuration given");
            }
            // Every configuration is read and refused before any run.
            let cfgs: Vec<Config> = configs.iter().map(|p| load(p, &corner)).collect::<Result<_>>()?;
            let keys = radiohbt_extract::validate::pending_keys(&pending)?;
            let ctx = RunCtx::from_env(&build)?;
            let n = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).max(1);
            let queue = Mutex::new(cfgs.iter().collect::<Vec<_>>());
            let failures = Mutex::new(Vec::new());
            std::thread::scope(|s| {
                for _ in 0..n.min(cfgs.len()) {
                    s.spawn(|| {
                        loop {
                            let next = queue.lock().unwrap().pop();
                            let Some(cfg) = next else { break };
                            if let Err(e) = run_one(cfg, &ctx, &keys).with_context(|| format!("configuration {}", cfg.name)) {
                                eprintln!("radiohbt-extract: error: {e:#}");
                                failures.lock().unwrap().push(cfg.name.clone());
                            }
                        }
                    });
                }
            });
            let f = failures.into_inner().unwrap();
            if !f.is_empty() {
                bail!("{} of {} configurations failed: {}", f.len(), cfgs.len(), f.join(", "));
            }
            Ok(())
        }
    }
}
