//! The area ratio Cbci/Cbcx from the geometry of the device as simulated (plan section 4, design
//! review D11; the paper's Section III: at low current Cbci/Cbcx equals the ratio of the junction
//! areas).
//!
//! Intrinsic base-collector area: the emitter window, `Nx·le·we`, checked against the EmWind
//! (33/0) area of the kit's npn13G2 PCell drawn at the same parameters. Base-collector junction:
//! the collector window BiWind, the drawn EmWind enlarged by the PCell's own `bipwinx` (across the
//! emitter) and `bipwiny` (along it); the argument for this outline and the ratios of the other
//! candidates are in `docs/geometry.md`. Extrinsic area = junction - intrinsic, and
//! `ratio = A_intrinsic / A_extrinsic`.
//!
//! The areas come from `scripts/pcell_npn13g2.py` run under `$PYTHON_EXE` (a Python with the
//! `klayout` module), one JSON per parameter set, cached by a file name made of the parameters.
//! Nothing is defaulted: a missing interpreter, a failed run, a garbled record or a missing layer
//! is an error that names it.

use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicU64, Ordering};

/// Key (in the record's `derived` table) of the outline taken as the base-collector junction.
pub const BC_JUNCTION_LAYER: &str = "BiWind";
/// Layer/datatype of the emitter window.
pub const EMITTER_LAYER: &str = "33/0";
/// Emitters the kit's PCell accepts.
pub const NX_MAX: u32 = 10;
/// Largest emitter dimension accepted (m); a larger one is taken for a unit error.
pub const LENGTH_MAX_M: f64 = 100e-6;

#[derive(Debug, Clone, PartialEq, serde::Serialize)]
pub struct Geometry {
    pub nx: u32,
    /// Drawn emitter length and width (m).
    pub le: f64,
    pub we: f64,
    /// Intrinsic base-collector area, the emitter window Nx·le·we (m²).
    pub emitter_window_m2: f64,
    /// Base-collector junction area, intrinsic and extrinsic (m²).
    pub bc_junction_m2: f64,
    /// The record key of the junction outline (`BiWind`, or a layer/datatype such as `51/0`).
    pub layer: String,
    /// Cbci/Cbcx = emitter_window / (bc_junction - emitter_window).
    pub ratio: f64,
}

#[derive(Debug, thiserror::Error)]
pub enum GeometryError {
    #[error("geometry parameter `{key}` = {value}: {msg}")]
    Param {
        key: &'static str,
        value: String,
        msg: String,
    },
    #[error("{file}: cannot read: {source}")]
    Read {
        file: String,
        source: std::io::Error,
    },
    #[error("{file}: not a PCell area record: {msg}")]
    Parse { file: String, msg: String },
    #[error("{file}: layer `{layer}` missing from the drawn npn13G2")]
    MissingLayer { file: String, layer: String },
    #[error("{file}: {msg}")]
    Value { file: String, msg: String },
    #[error(
        "PYTHON_EXE is not set: the npn13G2 PCell is drawn by {script} under $PYTHON_EXE \
         (a Python with the klayout module), and no cached record {name} exists"
    )]
    NoPython { script: String, name: String },
    #[error("cannot start the PCell script with interpreter `{python}`: {source}")]
    Spawn {
        python: String,
        source: std::io::Error,
    },
    #[error("`{python} {script}` failed ({status}): {stderr}")]
    Run {
        python: String,
        script: String,
        status: String,
        stderr: String,
    },
    #[error("{path}: cannot write the PCell cache: {source}")]
    Cache {
        path: String,
        source: std::io::Error,
    },
}

/// The folder of committed records that serves as a seed cache: `area_ratio` looks in its
/// `cache_dir` first and then here, in the crate's `tests/fixtures/pcell/` (records made by
/// `scripts/pcell_npn13g2.py`, so that the product and the tests run where KLayout is absent).
pub fn seed_dir() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/pcell")
}

/// The PCell script, in the crate's `scripts/`.
pub fn script_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts/pcell_npn13g2.py")
}

/// A length in metres as whole nanometres, refused unless finite, positive, at most
/// `LENGTH_MAX_M` and on the 1 nm grid.
fn length_nm(key: &'static str, v: f64) -> Result<i64, GeometryError> {
    let err = |msg: &str| GeometryError::Param {
        key,
        value: format!("{v:e}"),
        msg: msg.into(),
    };
    if !v.is_finite() || v <= 0.0 {
        return Err(err("must be a positive length in metres"));
    }
    if v > LENGTH_MAX_M {
        return Err(err(
            "above 100 µm: the value is in metres (0.9e-6, not 0.9)",
        ));
    }
    let nm = v * 1e9;
    let r = nm.round();
    if (nm - r).abs() > 1e-6 {
        return Err(err("not a whole number of nanometres (the layout grid)"));
    }
    Ok(r as i64)
}

fn check_nx(nx: u32) -> Result<(), GeometryError> {
    if !(1..=NX_MAX).contains(&nx) {
        return Err(GeometryError::Param {
            key: "nx",
            value: nx.to_string(),
            msg: format!("the npn13G2 PCell accepts 1..{NX_MAX}"),
        });
    }
    Ok(())
}

/// Whole nanometres as the PCell's parameter string: 900 -> "0.9u", 1000 -> "1u".
fn um_string(nm: i64) -> String {
    let int = nm / 1000;
    let frac = nm % 1000;
    if frac == 0 {
        format!("{int}u")
    } else {
        let f = format!("{frac:03}");
        format!("{int}.{}u", f.trim_end_matches('0'))
    }
}

/// The PCell's parameter string back to whole nanometres ("0.9u" -> 900).
fn parse_um(text: &str) -> Option<i64> {
    let body = text.strip_suffix('u')?;
    let (int, frac) = match body.split_once('.') {
        Some((i, f)) => (i, f),
        None => (body, ""),
    };
    if int.is_empty() || !int.bytes().all(|b| b.is_ascii_digit()) {
        return None;
    }
    if !frac.bytes().all(|b| b.is_ascii_digit()) || (body.contains('.') && frac.is_empty()) {
        return None;
    }
    let (nm_digits, rest) = if frac.len() > 3 {
        frac.split_at(3)
    } else {
        (frac, "")
    };
    if rest.bytes().any(|b| b != b'0') {
        return None;
    }
    let i: i64 = int.parse().ok()?;
    let f: i64 = format!("{nm_digits:0<3}").parse().ok()?;
    i.checked_mul(1000)?.checked_add(f)
}

/// The cache file name for a parameter set, e.g. `npn13G2_nx1_le0.9u_we0.07u.json`.
pub fn cache_file_name(nx: u32, le: f64, we: f64) -> Result<String, GeometryError> {
    check_nx(nx)?;
    let le_nm = length_nm("le", le)?;
    let we_nm = length_nm("we", we)?;
    Ok(format!(
        "npn13G2_nx{nx}_le{}_we{}.json",
        um_string(le_nm),
        um_string(we_nm)
    ))
}

/// Cbci/Cbcx for the device at (nx, le, we), le and we in metres. Reads the record from
/// `cache_dir`, else from the seed folder (`seed_dir()`), else draws the PCell with
/// `$PYTHON_EXE scripts/pcell_npn13g2.py` and writes the record into `cache_dir` atomically.
pub fn area_ratio(nx: u32, le: f64, we: f64, cache_dir: &Path) -> Result<Geometry, GeometryError> {
    let python = std::env::var_os("PYTHON_EXE").filter(|p| !p.is_empty());
    let seed = seed_dir();
    area_ratio_with(
        nx,
        le,
        we,
        cache_dir,
        Some(&seed),
        python.as_deref().map(Path::new),
    )
}

/// `area_ratio` with the seed folder and the interpreter given (None: no seed folder; no
/// interpreter, so a record that is not cached is an error).
pub fn area_ratio_with(
    nx: u32,
    le: f64,
    we: f64,
    cache_dir: &Path,
    seed: Option<&Path>,
    python: Option<&Path>,
) -> Result<Geometry, GeometryError> {
    let name = cache_file_name(nx, le, we)?;
    let (le_nm, we_nm) = (length_nm("le", le)?, length_nm("we", we)?);
    for dir in std::iter::once(cache_dir).chain(seed) {
        let path = dir.join(&name);
        if path.is_file() {
            let g = from_json(&path)?;
            check_params(&g, nx, le_nm, we_nm, &path)?;
            return Ok(g);
        }
    }
    let script = script_path();
    let Some(python) = python else {
        return Err(GeometryError::NoPython {
            script: script.display().to_string(),
            name,
        });
    };
    std::fs::create_dir_all(cache_dir).map_err(|source| GeometryError::Cache {
        path: cache_dir.display().to_string(),
        source,
    })?;
    static SEQ: AtomicU64 = AtomicU64::new(0);
    let tmp = cache_dir.join(format!(
        ".{name}.tmp{}.{}",
        std::process::id(),
        SEQ.fetch_add(1, Ordering::Relaxed)
    ));
    // The kit's PCell library writes its preprocessed modules to fixed names in the temporary
    // folder (`<module>_pre.py`) and deletes them after import, so two draws at once in one
    // temporary folder remove each other's files (seen: FileNotFoundError at import when
    // configurations of several Nx ran side by side). Each draw gets a folder of its own.
    let scratch = cache_dir.join(format!(
        ".{name}.tmpdir{}.{}",
        std::process::id(),
        SEQ.fetch_add(1, Ordering::Relaxed)
    ));
    std::fs::create_dir(&scratch).map_err(|source| GeometryError::Cache {
        path: scratch.display().to_string(),
        source,
    })?;
    let result = run_script(python, &script, nx, le_nm, we_nm, &tmp, &scratch).and_then(|()| {
        let g = from_json(&tmp)?;
        check_params(&g, nx, le_nm, we_nm, &tmp)?;
        Ok(g)
    });
    match result {
        Ok(g) => {
            let _ = std::fs::remove_dir_all(&scratch);
            let path = cache_dir.join(&name);
            std::fs::rename(&tmp, &path).map_err(|source| GeometryError::Cache {
                path: path.display().to_string(),
                source,
            })?;
            Ok(g)
        }
        Err(e) => {
            let _ = std::fs::remove_file(&tmp);
            let _ = std::fs::remove_dir_all(&scratch);
            Err(e)
        }
    }
}

fn run_script(
    python: &Path,
    script: &Path,
    nx: u32,
    le_nm: i64,
    we_nm: i64,
    out: &Path,
    tmpdir: &Path,
) -> Result<(), GeometryError> {
    let output = Command::new(python)
        .env("TMPDIR", tmpdir)
        .arg(script)
        .args([
            "--nx",
            &nx.to_string(),
            "--le",
            &um_string(le_nm),
            "--we",
            &um_string(we_nm),
        ])
        .arg("--out")
        .arg(out)
        .output()
        .map_err(|source| GeometryError::Spawn {
            python: python.display().to_string(),
            source,
        })?;
    if !output.status.success() {
        let stderr = String::from_utf8_lossy(&output.stderr);
        let lines: Vec<&str> = stderr.lines().collect();
        let tail = lines[lines.len().saturating_sub(20)..].join("\n");
        return Err(GeometryError::Run {
            python: python.display().to_string(),
            script: script.display().to_string(),
            status: output.status.to_string(),
            stderr: if tail.is_empty() {
                "no message on stderr".into()
            } else {
                tail
            },
        });
    }
    if !out.is_file() {
        return Err(GeometryError::Run {
            python: python.display().to_string(),
            script: script.display().to_string(),
            status: output.status.to_string(),
            stderr: format!("exited 0 but wrote no {}", out.display()),
        });
    }
    Ok(())
}

fn check_params(
    g: &Geometry,
    nx: u32,
    le_nm: i64,
    we_nm: i64,
    path: &Path,
) -> Result<(), GeometryError> {
    let got = (g.nx, length_nm("le", g.le)?, length_nm("we", g.we)?);
    if got != (nx, le_nm, we_nm) {
        return Err(GeometryError::Value {
            file: path.display().to_string(),
            msg: format!(
                "record drawn at Nx={} le={} we={}, asked Nx={nx} le={} we={}",
                got.0,
                um_string(got.1),
                um_string(got.2),
                um_string(le_nm),
                um_string(we_nm)
            ),
        });
    }
    Ok(())
}

#[derive(Deserialize)]
struct Record {
    cell: String,
    library: String,
    params: Params,
    layers: BTreeMap<String, Area>,
    derived: BTreeMap<String, Area>,
}

#[derive(Deserialize)]
struct Params {
    #[serde(rename = "Nx")]
    nx: u32,
    le: String,
    we: String,
}

#[derive(Deserialize)]
struct Area {
    area_um2: f64,
}

/// The geometry from one record written by `scripts/pcell_npn13g2.py`, with the junction
/// outline `BC_JUNCTION_LAYER`.
pub fn from_json(path: &Path) -> Result<Geometry, GeometryError> {
    from_json_layer(path, BC_JUNCTION_LAYER)
}

/// The geometry from one record, with the junction outline `layer`: a key of the record's
/// `derived` table (`BiWind`, `Activ.mask&nSD.block`) or a drawn layer/datatype (`51/0`, `1/20`).
pub fn from_json_layer(path: &Path, layer: &str) -> Result<Geometry, GeometryError> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|source| GeometryError::Read {
        file: file.clone(),
        source,
    })?;
    let rec: Record = serde_json::from_str(&text).map_err(|e| GeometryError::Parse {
        file: file.clone(),
        msg: e.to_string(),
    })?;
    let value = |msg: String| GeometryError::Value {
        file: file.clone(),
        msg,
    };
    if rec.cell != "npn13G2" || rec.library != "SG13_dev" {
        return Err(value(format!(
            "cell {}/{}, expected SG13_dev/npn13G2",
            rec.library, rec.cell
        )));
    }
    let p = &rec.params;
    if !(1..=NX_MAX).contains(&p.nx) {
        return Err(value(format!("params.Nx = {}: outside 1..{NX_MAX}", p.nx)));
    }
    let le_nm = parse_um(&p.le).ok_or_else(|| {
        value(format!(
            "params.le = {:?}: not a length such as \"0.9u\"",
            p.le
        ))
    })?;
    let we_nm = parse_um(&p.we).ok_or_else(|| {
        value(format!(
            "params.we = {:?}: not a length such as \"0.07u\"",
            p.we
        ))
    })?;
    if le_nm <= 0 || we_nm <= 0 {
        return Err(value(format!(
            "params.le = {:?}, params.we = {:?}: must be positive",
            p.le, p.we
        )));
    }
    let area_nm2 = |key: &str| -> Result<f64, GeometryError> {
        let a = rec
            .layers
            .get(key)
            .or_else(|| rec.derived.get(key))
            .ok_or_else(|| GeometryError::MissingLayer {
                file: file.clone(),
                layer: key.into(),
            })?;
        if !a.area_um2.is_finite() || a.area_um2 < 0.0 {
            return Err(value(format!(
                "layer `{key}`: area {} µm² is not a non-negative number",
                a.area_um2
            )));
        }
        Ok(a.area_um2 * 1e6)
    };
    let a_int = (p.nx as i64 * le_nm * we_nm) as f64;
    let a_em = area_nm2(EMITTER_LAYER)?;
    if (a_em - a_int).abs() > 0.5 {
        return Err(value(format!(
            "EmWind ({EMITTER_LAYER}) drawn {} µm², but Nx·le·we = {} µm²: the PCell did not follow the parameters",
            a_em / 1e6,
            a_int / 1e6
        )));
    }
    let a_junc = area_nm2(layer)?;
    if a_junc - a_int < 0.5 {
        return Err(value(format!(
            "layer `{layer}`: junction {} µm² leaves no extrinsic area beyond the emitter window {} µm²",
            a_junc / 1e6,
            a_int / 1e6
        )));
    }
    Ok(Geometry {
        nx: p.nx,
        le: le_nm as f64 / 1e9,
        we: we_nm as f64 / 1e9,
        emitter_window_m2: a_int / 1e18,
        bc_junction_m2: a_junc / 1e18,
        layer: layer.to_string(),
        ratio: a_int / (a_junc - a_int),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fixture(le: &str) -> PathBuf {
        seed_dir().join(format!("npn13G2_nx1_le{le}_we0.07u.json"))
    }

    /// A fresh, empty folder for one test.
    fn scratch(name: &str) -> PathBuf {
        let d =
            std::env::temp_dir().join(format!("radiohbt-geometry-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    /// The 0.9u fixture with one edit, written into `dir`.
    fn edited(dir: &Path, edit: impl FnOnce(&mut serde_json::Value)) -> PathBuf {
        let mut v: serde_json::Value =
            serde_json::from_str(&std::fs::read_to_string(fixture("0.9u")).unwrap()).unwrap();
        edit(&mut v);
        let p = dir.join("edited.json");
        std::fs::write(&p, serde_json::to_string_pretty(&v).unwrap()).unwrap();
        p
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs()
    }

    #[test]
    fn fixture_gives_ratio_from_rectangles() {
        let g = from_json(&fixture("0.9u")).unwrap();
        // Emitter window 0.07 x 0.9 um; BiWind encloses it by 0.07 um across, 0.1 um along.
        let a_int = 0.07 * 0.9;
        let a_junc = (0.07 + 2.0 * 0.07) * (0.9 + 2.0 * 0.1);
        assert!(close(g.emitter_window_m2, a_int * 1e-12), "{g:?}");
        assert!(close(g.bc_junction_m2, a_junc * 1e-12), "{g:?}");
        assert!(close(g.ratio, a_int / (a_junc - a_int)), "{g:?}"); // 0.375
        assert_eq!(
            (g.nx, g.le, g.we, g.layer.as_str()),
            (1, 0.9e-6, 0.07e-6, "BiWind")
        );
    }

    #[test]
    fn other_outlines_from_drawn_areas() {
        let f = fixture("0.9u");
        // HeatTrans: EmWind + 0.05 um on each side.
        let g = from_json_layer(&f, "51/0").unwrap();
        assert!(close(g.ratio, 0.063 / (0.17 - 0.063)), "{g:?}");
        let g = from_json_layer(&f, "1/20").unwrap();
        assert!(close(g.ratio, 0.063 / (3.1028 - 0.063)), "{g:?}");
        let g = from_json_layer(&f, "Activ.mask&nSD.block").unwrap();
        assert!(close(g.ratio, 0.063 / (1.8315 - 0.063)), "{g:?}");
    }

    #[test]
    fn le_doubled_gives_another_ratio() {
        let cache = scratch("le2");
        let a = area_ratio_with(1, 0.9e-6, 0.07e-6, &cache, Some(&seed_dir()), None).unwrap();
        let b = area_ratio_with(1, 1.8e-6, 0.07e-6, &cache, Some(&seed_dir()), None).unwrap();
        let a_int = 0.07 * 1.8;
        let a_junc = (0.07 + 0.14) * (1.8 + 0.2);
        assert!(close(b.ratio, a_int / (a_junc - a_int)), "{b:?}"); // 0.4286
        assert!((b.ratio - a.ratio).abs() > 0.05, "{a:?} {b:?}");
        std::fs::remove_dir_all(&cache).unwrap();
    }

    #[test]
    fn garbled_json_fails_naming_file_and_line() {
        let d = scratch("garbled");
        let p = d.join("npn13G2_nx1_le0.9u_we0.07u.json");
        std::fs::write(&p, "{\n \"cell\": \"npn13G2\",\n \"layers\": {\"33/0\": \n").unwrap();
        let e = from_json(&p).unwrap_err().to_string();
        assert!(
            e.contains(&p.display().to_string()) && e.contains("line 4"),
            "{e}"
        );
        // The same file in the cache is an error, never a silent re-run or a default.
        let e = area_ratio_with(1, 0.9e-6, 0.07e-6, &d, Some(&seed_dir()), None).unwrap_err();
        assert!(matches!(e, GeometryError::Parse { .. }), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn missing_layer_fails_naming_it() {
        let d = scratch("missing");
        for (table, key) in [("derived", "BiWind"), ("layers", "33/0")] {
            let p = edited(&d, |v| {
                v[table].as_object_mut().unwrap().remove(key).unwrap();
            });
            match from_json(&p) {
                Err(GeometryError::MissingLayer { file, layer }) => {
                    assert_eq!((file, layer.as_str()), (p.display().to_string(), key))
                }
                other => panic!("{key}: {other:?}"),
            }
        }
        let p = edited(&d, |v| {
            v["params"].as_object_mut().unwrap().remove("we").unwrap();
        });
        let e = from_json(&p).unwrap_err().to_string();
        assert!(e.contains("missing field `we`"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn junction_no_larger_than_emitter_fails() {
        let d = scratch("junction");
        let p = edited(&d, |v| v["derived"]["BiWind"]["area_um2"] = 0.063.into());
        let e = from_json(&p).unwrap_err().to_string();
        assert!(
            e.contains("BiWind") && e.contains("no extrinsic area"),
            "{e}"
        );
        let p = edited(&d, |v| v["derived"]["BiWind"]["area_um2"] = 0.062.into());
        assert!(from_json(&p).is_err());
        // Just past the limit: 1 nm² of extrinsic area.
        let p = edited(&d, |v| v["derived"]["BiWind"]["area_um2"] = 0.063001.into());
        assert!((from_json(&p).unwrap().ratio - 63000.0).abs() < 1e-3);
        let p = edited(&d, |v| v["derived"]["BiWind"]["area_um2"] = (-0.2).into());
        assert!(
            from_json(&p)
                .unwrap_err()
                .to_string()
                .contains("non-negative")
        );
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn emitter_not_following_parameters_fails() {
        let d = scratch("emwind");
        for a in [0.0635, 0.0625] {
            let p = edited(&d, |v| v["layers"]["33/0"]["area_um2"] = a.into());
            let e = from_json(&p).unwrap_err().to_string();
            assert!(e.contains("EmWind") && e.contains("Nx·le·we"), "{e}");
        }
        let p = edited(&d, |v| v["params"]["le"] = "0.9".into());
        assert!(from_json(&p).unwrap_err().to_string().contains("params.le"));
        let p = edited(&d, |v| v["cell"] = "npn13G2L".into());
        assert!(from_json(&p).unwrap_err().to_string().contains("npn13G2L"));
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn cached_record_of_other_parameters_fails() {
        let d = scratch("mismatch");
        std::fs::copy(fixture("0.9u"), d.join("npn13G2_nx1_le1.8u_we0.07u.json")).unwrap();
        let e = area_ratio_with(1, 1.8e-6, 0.07e-6, &d, None, None)
            .unwrap_err()
            .to_string();
        assert!(
            e.contains("le=0.9u") && e.contains("asked Nx=1 le=1.8u"),
            "{e}"
        );
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn no_interpreter_fails_naming_it() {
        let d = scratch("nopython");
        let e = area_ratio_with(1, 0.9e-6, 0.07e-6, &d, None, None)
            .unwrap_err()
            .to_string();
        assert!(
            e.contains("PYTHON_EXE") && e.contains("npn13G2_nx1_le0.9u_we0.07u.json"),
            "{e}"
        );
        let bad = Path::new("/nonexistent/nokit/python3");
        let e = area_ratio_with(1, 0.9e-6, 0.07e-6, &d, None, Some(bad)).unwrap_err();
        assert!(matches!(e, GeometryError::Spawn { .. }), "{e}");
        assert!(e.to_string().contains("/nonexistent/nokit/python3"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn failed_run_fails_and_caches_nothing() {
        let d = scratch("failedrun");
        let e = area_ratio_with(1, 0.9e-6, 0.07e-6, &d, None, Some(Path::new("/bin/false")))
            .unwrap_err();
        assert!(matches!(e, GeometryError::Run { .. }), "{e}");
        assert!(e.to_string().contains("/bin/false"), "{e}");
        assert_eq!(std::fs::read_dir(&d).unwrap().count(), 0);
        // An interpreter that exits 0 but writes nothing.
        let e = area_ratio_with(1, 0.9e-6, 0.07e-6, &d, None, Some(Path::new("/bin/true")))
            .unwrap_err();
        assert!(e.to_string().contains("wrote no"), "{e}");
        assert_eq!(std::fs::read_dir(&d).unwrap().count(), 0);
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn parameter_limits() {
        assert_eq!(
            cache_file_name(1, 0.9e-6, 0.07e-6).unwrap(),
            "npn13G2_nx1_le0.9u_we0.07u.json"
        );
        assert_eq!(
            cache_file_name(10, 1e-6, 0.12e-6).unwrap(),
            "npn13G2_nx10_le1u_we0.12u.json"
        );
        assert_eq!(
            cache_file_name(1, 100e-6, 1.8e-6).unwrap(),
            "npn13G2_nx1_le100u_we1.8u.json"
        );
        for nx in [0, 11] {
            let e = cache_file_name(nx, 0.9e-6, 0.07e-6)
                .unwrap_err()
                .to_string();
            assert!(e.contains("`nx`"), "{e}");
        }
        for le in [
            0.0,
            -0.9e-6,
            f64::NAN,
            f64::INFINITY,
            100.001e-6,
            0.9,
            0.9005e-6,
        ] {
            let e = cache_file_name(1, le, 0.07e-6).unwrap_err().to_string();
            assert!(e.contains("`le`"), "{le}: {e}");
        }
        let e = cache_file_name(1, 0.9e-6, 0.0705e-6)
            .unwrap_err()
            .to_string();
        assert!(e.contains("`we`"), "{e}");
    }

    #[test]
    fn um_strings_round_trip() {
        for (nm, s) in [
            (900, "0.9u"),
            (70, "0.07u"),
            (1000, "1u"),
            (1, "0.001u"),
            (12345, "12.345u"),
        ] {
            assert_eq!(um_string(nm), s);
            assert_eq!(parse_um(s), Some(nm));
        }
        assert_eq!(parse_um("0.9000u"), Some(900));
        for bad in [
            "0.9", "u", ".9u", "0.u", "0.9001u", "-0.9u", "0.9e0u", "0,9u",
        ] {
            assert_eq!(parse_um(bad), None, "{bad}");
        }
    }

    /// Draws the PCell under $PYTHON_EXE (fails, never skips, where it is missing) and checks
    /// that the script reproduces the committed fixture, caches its record, and that the ratio
    /// does not depend on Nx (BiWind is drawn per emitter).
    #[test]
    fn script_reproduces_fixture() {
        let python = std::env::var_os("PYTHON_EXE")
            .filter(|p| !p.is_empty())
            .expect("PYTHON_EXE is not set: this test draws the npn13G2 PCell with KLayout");
        let d = scratch("script");
        let g = area_ratio_with(1, 0.9e-6, 0.07e-6, &d, None, Some(Path::new(&python))).unwrap();
        assert_eq!(g, from_json(&fixture("0.9u")).unwrap());
        let cached = d.join("npn13G2_nx1_le0.9u_we0.07u.json");
        assert!(cached.is_file());
        // The second call reads the cache: no interpreter is given.
        assert_eq!(
            area_ratio_with(1, 0.9e-6, 0.07e-6, &d, None, None).unwrap(),
            g
        );
        let g2 = area_ratio_with(2, 0.9e-6, 0.07e-6, &d, None, Some(Path::new(&python))).unwrap();
        assert!(
            close(g2.emitter_window_m2, 2.0 * g.emitter_window_m2),
            "{g2:?}"
        );
        assert!(close(g2.ratio, g.ratio), "{g2:?}");
        let names: Vec<_> = std::fs::read_dir(&d)
            .unwrap()
            .map(|e| e.unwrap().file_name())
            .collect();
        assert_eq!(names.len(), 2, "{names:?}"); // no temporary file left
        std::fs::remove_dir_all(&d).unwrap();
    }
    /// Six draws at once into one cache folder, each a different Nx: every one must succeed (the
    /// kit's PCell library writes fixed temporary names; each draw has a folder of its own) and
    /// no temporary file or folder is left.
    #[test]
    fn draws_side_by_side_do_not_disturb_each_other() {
        let python = std::env::var_os("PYTHON_EXE")
            .filter(|p| !p.is_empty())
            .expect("PYTHON_EXE is not set: this test draws the npn13G2 PCell with KLayout");
        let d = scratch("side-by-side");
        let nxs = [3u32, 4, 5, 6, 7, 9];
        let results: Vec<Result<Geometry, String>> = std::thread::scope(|s| {
            let hs: Vec<_> = nxs
                .iter()
                .map(|&nx| {
                    let (d, py) = (&d, &python);
                    s.spawn(move || area_ratio_with(nx, 0.9e-6, 0.07e-6, d, None, Some(Path::new(py))).map_err(|e| e.to_string()))
                })
                .collect();
            hs.into_iter().map(|h| h.join().unwrap()).collect()
        });
        for (nx, r) in nxs.iter().zip(&results) {
            let g = r.as_ref().unwrap_or_else(|e| panic!("Nx {nx}: {e}"));
            assert_eq!(g.nx, *nx);
        }
        let names: Vec<_> = std::fs::read_dir(&d).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(names.len(), nxs.len(), "{names:?}");
        std::fs::remove_dir_all(&d).unwrap();
    }
}
