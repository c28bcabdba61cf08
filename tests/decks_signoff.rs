//! The decks under sign-off: the header and the cell netlist in place of the kit's `.lib` and
//! `.temp` lines, runs inside `$SIGNOFF_DIR`, and a configuration whose corner differs from
//! `$SIGNOFF_TEMP` or `$SIGNOFF_HBT` refused before any run. This binary holds one test, so
//! that it alone sets the process environment (no other thread reads it meanwhile).

use radiohbt_extract::config::Config;
use radiohbt_extract::runs::{self, DeckKind, RunCtx};
use std::path::Path;

fn set(k: &str, v: &str) {
    // SAFETY: the only test of this binary; no other thread reads the environment.
    unsafe { std::env::set_var(k, v) }
}

fn unset(k: &str) {
    // SAFETY: as in `set`.
    unsafe { std::env::remove_var(k) }
}

fn run_folders(root: &Path) -> usize {
    std::fs::read_dir(root.join("runs")).map(|d| d.count()).unwrap_or(0)
}

#[test]
fn signoff_mode() {
    let cfg = Config::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/npn13g2_nx1_typ.toml")).unwrap();
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("decks-signoff-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();
    let models = Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit"))
        .join("ihp-sg13g2/libs.tech/ngspice/models");
    let header = root.join("header.spice");
    std::fs::write(&header, format!("* typ\n.lib {}/cornerHBT.lib hbt_typ\n.temp 27\n", models.display())).unwrap();
    let netlist = root.join("cells.spice");
    std::fs::write(&netlist, runs::write_dut(&cfg, "npn13g2_nx1_typ_cell").unwrap()).unwrap();
    let dir = root.join("signoff-dir");

    // a partial environment is refused
    for k in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_HBT"] {
        unset(k);
    }
    set("SIGNOFF_HEADER", header.to_str().unwrap());
    let e = RunCtx::from_env(Path::new("build")).unwrap_err().to_string();
    assert!(e.contains("SIGNOFF_HEADER set, SIGNOFF_NETLIST unset, SIGNOFF_DIR unset"), "{e}");
    set("SIGNOFF_NETLIST", netlist.to_str().unwrap());
    set("SIGNOFF_DIR", dir.to_str().unwrap());
    let ctx = RunCtx::from_env(Path::new("build")).unwrap();
    assert_eq!(ctx.root, dir);
    assert_eq!(ctx.header.as_deref(), Some(header.as_path()));

    // the deck includes header and netlist and writes no .temp and no .lib of its own
    let text = runs::render_deck(DeckKind::Bench, &cfg, &ctx).unwrap();
    assert!(text.contains(&format!(".include \"{}\"", header.display())));
    assert!(text.contains(&format!(".include \"{}\"", netlist.display())));
    assert!(!text.lines().any(|l| {
        let l = l.trim_start().to_ascii_lowercase();
        l.starts_with(".temp") || l.starts_with(".lib")
    }));

    // refused before any run: temperature, then corner
    set("SIGNOFF_HBT", "typ");
    set("SIGNOFF_TEMP", "85");
    let e = format!("{:#}", runs::run_bench(&cfg, &ctx).unwrap_err());
    assert!(e.contains("corner.temp = 27 differs from SIGNOFF_TEMP = 85; refused before any run"), "{e}");
    assert_eq!(run_folders(&dir), 0);
    set("SIGNOFF_TEMP", "27");
    set("SIGNOFF_HBT", "wcs");
    for e in [
        runs::run_open(&cfg, &ctx).err(),
        runs::run_reference(&cfg, &ctx).err(),
        runs::run_twin(&cfg, &ctx).err(),
        runs::run_delay(&cfg, &ctx).err(),
    ] {
        let e = format!("{:#}", e.expect("refused"));
        assert!(e.contains("corner.hbt = `typ` differs from SIGNOFF_HBT = `wcs`"), "{e}");
    }
    assert_eq!(run_folders(&dir), 0);

    // matching corner: the open deck runs inside SIGNOFF_DIR with the header's models
    set("SIGNOFF_HBT", "typ");
    let (run, freqs, _) = runs::run_open(&cfg, &ctx).unwrap();
    assert!(run.dir.starts_with(&dir) && !run.cached);
    assert_eq!(freqs.len(), cfg.fit_freqs().len());
    assert_eq!(run_folders(&dir), 1);
    let log = std::fs::read_to_string(run.dir.join("ngspice.log")).unwrap();
    assert!(log.contains("TEMP = 27.000000"), "{log}");
    let (bench, sweeps) = runs::run_bench(&cfg, &ctx).unwrap();
    assert!(bench.dir.starts_with(&dir));
    let top = sweeps.last().unwrap();
    assert!((top.op.ic / cfg.bias.ic.last().unwrap() - 1.0).abs() <= 1e-4);
    assert_eq!(run_folders(&dir), 2);
    std::fs::remove_dir_all(&root).unwrap();
}
