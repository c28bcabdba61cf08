//! One configuration: one device, one wiring, one corner, one sweep, one frequency grid
//! (plan section 4). Units are SI in the file. Every key is required; a value that is missing,
//! of another type, negative or zero where it can't be, or outside the kit's range is refused
//! with the key's name, before any run.

use serde::{Deserialize, Serialize};
use std::path::Path;

#[derive(Debug, thiserror::Error)]
pub enum ConfigError {
    #[error("{file}: cannot read: {source}")]
    Read { file: String, source: std::io::Error },
    #[error("{file}: {msg}")]
    Parse { file: String, msg: String },
    #[error("{file}: key `{key}`: {msg}")]
    Value { file: String, key: String, msg: String },
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Device {
    /// Kit subcircuit, npn13G2 in this release.
    pub model: String,
    /// Emitters, 1..10.
    pub nx: u32,
    /// Drawn emitter length and width (m).
    pub le: f64,
    pub we: f64,
    /// Transport excess-phase factor m of the paper's appendix form.
    pub m: f64,
}

/// Wiring placed by the project around the device.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Wiring {
    pub cpbe: f64,
    pub cpbc: f64,
    pub cpce: f64,
    pub rb: f64,
    pub lb: f64,
    pub re: f64,
    pub le: f64,
    pub rc: f64,
    pub lc: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    /// Constant VCB at the device terminals (V).
    pub vcb: f64,
    /// Fit currents (A), rising.
    pub ic: Vec<f64>,
    /// Currents never used by any fit (A).
    pub ic_unseen: Vec<f64>,
    /// One cold point with VBE = VBC = 0.
    pub cold: bool,
    /// Reverse volts on both junctions, for Cbeo and Cbco.
    pub cold_reverse: Vec<f64>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Frequency {
    pub start: f64,
    pub stop: f64,
    pub per_decade: u32,
    /// "midpoints": the log mid-points of the fit grid.
    pub unseen: String,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    /// hbt_typ, hbt_bcs, hbt_wcs sections of the kit's cornerHBT.lib.
    pub hbt: String,
    pub temp: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub device: Device,
    pub wiring: Wiring,
    pub bias: Bias,
    pub frequency: Frequency,
    pub corner: Corner,
    /// Name, from the file's stem (not a key of the file).
    #[serde(skip)]
    pub name: String,
}

/// The kit's valid range for npn13G2 (plan section 2): Ic below 3 mA per emitter.
pub const IC_MAX_PER_EMITTER: f64 = 3e-3;
/// The fit grid's lowest allowed density and the reverse-bias range of the cold points.
pub const VCE_MIN: f64 = 0.4;
pub const VCE_MAX: f64 = 2.0;
/// Devices this release knows.
pub const MODELS: &[&str] = &["npn13G2"];
pub const HBT_CORNERS: &[&str] = &["typ", "bcs", "wcs"];

impl Config {
    pub fn load(path: &Path) -> Result<Config, ConfigError> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|source| ConfigError::Read {
            file: file.clone(),
            source,
        })?;
        let mut cfg = Config::parse(&text, &file)?;
        cfg.name = path
            .file_stem()
            .map(|s| s.to_string_lossy().to_string())
            .unwrap_or_else(|| "config".into());
        Ok(cfg)
    }

    pub fn parse(text: &str, file: &str) -> Result<Config, ConfigError> {
        let cfg: Config = toml::from_str(text).map_err(|e| ConfigError::Parse {
            file: file.to_string(),
            msg: e.to_string().replace('\n', " "),
        })?;
        cfg.check(file)?;
        Ok(cfg)
    }

    fn check(&self, file: &str) -> Result<(), ConfigError> {
        let err = |key: &str, msg: String| ConfigError::Value {
            file: file.to_string(),
            key: key.to_string(),
            msg,
        };
        let pos = |key: &str, v: f64| -> Result<(), ConfigError> {
            if v.is_finite() && v > 0.0 {
                Ok(())
            } else {
                Err(err(key, format!("must be a finite value above zero, got {v}")))
            }
        };
        let d = &self.device;
        if !MODELS.contains(&d.model.as_str()) {
            return Err(err("device.model", format!("`{}` is not one of {:?}", d.model, MODELS)));
        }
        if !(1..=10).contains(&d.nx) {
            return Err(err("device.nx", format!("{} is outside 1..10", d.nx)));
        }
        pos("device.le", d.le)?;
        pos("device.we", d.we)?;
        if !(d.m.is_finite() && d.m >= 0.0) {
            return Err(err("device.m", format!("must be zero or above, got {}", d.m)));
        }
        let w = &self.wiring;
        for (k, v) in [
            ("wiring.cpbe", w.cpbe),
            ("wiring.cpbc", w.cpbc),
            ("wiring.cpce", w.cpce),
            ("wiring.rb", w.rb),
            ("wiring.lb", w.lb),
            ("wiring.re", w.re),
            ("wiring.le", w.le),
            ("wiring.rc", w.rc),
            ("wiring.lc", w.lc),
        ] {
            pos(k, v)?;
        }
        let b = &self.bias;
        // VCB at the terminals: VCE = VBE + VCB must stay within the kit's 0.4 V to 2.0 V
        // for VBE in its valid 0.65 V to 0.96 V.
        if !(b.vcb.is_finite() && b.vcb >= VCE_MIN - 0.65 && b.vcb + 0.96 <= VCE_MAX) {
            return Err(err(
                "bias.vcb",
                format!("{} V puts VCE outside {VCE_MIN} V to {VCE_MAX} V", b.vcb),
            ));
        }
        let imax = IC_MAX_PER_EMITTER * d.nx as f64;
        for (key, list) in [("bias.ic", &b.ic), ("bias.ic_unseen", &b.ic_unseen)] {
            if list.is_empty() {
                return Err(err(key, "is empty".into()));
            }
            for &i in list.iter() {
                pos(key, i)?;
                if i >= imax {
                    return Err(err(
                        key,
                        format!("{i} A is not below the kit's {imax} A ({IC_MAX_PER_EMITTER} A per emitter)"),
                    ));
                }
            }
            if list.windows(2).any(|p| p[1] <= p[0]) {
                return Err(err(key, "currents must rise".into()));
            }
        }
        if b.ic.len() < 5 {
            return Err(err("bias.ic", format!("{} fit currents; a window needs at least 5", b.ic.len())));
        }
        for &u in &b.ic_unseen {
            if b.ic.iter().any(|&i| (i - u).abs() <= 1e-12 * i) {
                return Err(err("bias.ic_unseen", format!("{u} A is also a fit current")));
            }
            if u <= b.ic[0] || u >= *b.ic.last().unwrap() {
                return Err(err(
                    "bias.ic_unseen",
                    format!("{u} A lies outside the fit currents, where no interpolation holds"),
                ));
            }
        }
        if !b.cold {
            return Err(err("bias.cold", "the cold point is required by the cold step".into()));
        }
        for &v in &b.cold_reverse {
            if !(v.is_finite() && v > 0.0 && v <= 1.5) {
                return Err(err("bias.cold_reverse", format!("{v} V is outside (0, 1.5] V")));
            }
        }
        // The second pad method (docs/method.md) takes first and second differences against
        // reverse bias: the cold points must be evenly spaced from 0 V, at least MIN_COLD_POINTS
        // with the zero-bias point, and one must lie at the hot points' VCB (for Cbcx and Cbci
        // there), or VCB is 0 V.
        let nrev = b.cold_reverse.len();
        let need = crate::extract::cold::MIN_COLD_POINTS;
        if nrev + 1 < need {
            return Err(err(
                "bias.cold_reverse",
                format!("{nrev} reverse points; the second pad method needs at least {} besides 0 V", need - 1),
            ));
        }
        let h = b.cold_reverse[0];
        for (k, &v) in b.cold_reverse.iter().enumerate() {
            if (v - h * (k + 1) as f64).abs() > 1e-9 {
                return Err(err("bias.cold_reverse", format!("{v} V breaks the even spacing of {h} V from 0 V")));
            }
        }
        // VCB = 0 V is the zero-bias cold point itself (`cold = true` is required above).
        if b.vcb.abs() > 1e-9 && !b.cold_reverse.iter().any(|v| (v - b.vcb).abs() <= 1e-9) {
            return Err(err("bias.cold_reverse", format!("no reverse point at the hot VCB {} V", b.vcb)));
        }
        let f = &self.frequency;
        pos("frequency.start", f.start)?;
        pos("frequency.stop", f.stop)?;
        if f.stop <= f.start {
            return Err(err("frequency.stop", format!("{} is not above start {}", f.stop, f.start)));
        }
        if !(1..=200).contains(&f.per_decade) {
            return Err(err("frequency.per_decade", format!("{} is outside 1..200", f.per_decade)));
        }
        if f.unseen != "midpoints" {
            return Err(err("frequency.unseen", format!("`{}`: only \"midpoints\" is known", f.unseen)));
        }
        if self.fit_freqs().len() < 5 {
            return Err(err("frequency.per_decade", "the fit grid holds fewer than 5 points".into()));
        }
        let c = &self.corner;
        if !HBT_CORNERS.contains(&c.hbt.as_str()) {
            return Err(err("corner.hbt", format!("`{}` is not one of {:?}", c.hbt, HBT_CORNERS)));
        }
        if !(c.temp.is_finite() && (-55.0..=150.0).contains(&c.temp)) {
            return Err(err("corner.temp", format!("{} is outside -55 to 150 degC", c.temp)));
        }
        Ok(())
    }

    /// The fit grid: `per_decade` points a decade from start, up to stop (within 1e-9).
    pub fn fit_freqs(&self) -> Vec<f64> {
        log_grid(self.frequency.start, self.frequency.stop, self.frequency.per_decade)
    }

    /// The unseen grid: the log mid-points of the fit grid.
    pub fn unseen_freqs(&self) -> Vec<f64> {
        let g = self.fit_freqs();
        g.windows(2).map(|p| (p[0] * p[1]).sqrt()).collect()
    }
}

pub fn log_grid(start: f64, stop: f64, per_decade: u32) -> Vec<f64> {
    let n = ((stop / start).log10() * per_decade as f64 + 1e-9).floor() as usize;
    (0..=n)
        .map(|k| start * 10f64.powf(k as f64 / per_decade as f64))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn shipped() -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("configs/npn13g2_nx1_typ.toml")).unwrap()
    }

    fn refused(text: &str, key: &str) {
        match Config::parse(text, "t.toml") {
            Ok(_) => panic!("accepted; expected a refusal naming {key}"),
            Err(e) => assert!(e.to_string().contains(key), "{e} does not name {key}"),
        }
    }

    #[test]
    fn the_shipped_configuration_reads() {
        let c = Config::parse(&shipped(), "t.toml").unwrap();
        assert_eq!(c.fit_freqs().len(), 30);
        assert_eq!(c.unseen_freqs().len(), 29);
        assert!((c.unseen_freqs()[0] - (1e10f64 * c.fit_freqs()[1]).sqrt()).abs() < 1.0);
    }

    #[test]
    fn each_bad_value_is_refused_with_its_key() {
        let s = shipped();
        refused(&s.replace("nx = 1 ", "nx = 11 "), "device.nx");
        refused(&s.replace("nx = 1 ", "nx = 0 "), "device.nx");
        refused(&s.replace("model = \"npn13G2\"", "model = \"nokit\""), "device.model");
        refused(&s.replace("le = 0.9e-6", "le = -0.9e-6"), "device.le");
        refused(&s.replace("rb = 4.0", "rb = 0.0"), "wiring.rb");
        refused(&s.replace("lb = 30e-12", "lb = \"30p\""), "lb");
        refused(&s.replace("cpce = 6e-15\n", ""), "cpce");
        refused(&s.replace("2.5e-3]", "3.0e-3]"), "bias.ic");
    }

    #[test]
    fn currents_and_grid_limits() {
        let s = shipped();
        // Just below the kit's 3 mA per emitter: accepted; at it: refused.
        assert!(Config::parse(&s.replace("2.5e-3]", "2.9999e-3]"), "t").is_ok());
        refused(&s.replace("2.5e-3]", "3e-3]"), "bias.ic");
        refused(&s.replace("ic_unseen = [5.7e-5,", "ic_unseen = [1e-5,"), "bias.ic_unseen");
        refused(&s.replace("ic_unseen = [5.7e-5,", "ic_unseen = [8e-5,"), "bias.ic_unseen");
        refused(&s.replace("stop = 300e9", "stop = 5e9"), "frequency.stop");
        refused(&s.replace("unseen = \"midpoints\"", "unseen = \"all\""), "frequency.unseen");
        refused(&s.replace("hbt = \"typ\"", "hbt = \"fast\""), "corner.hbt");
        refused(&s.replace("vcb = 0.5 ", "vcb = 1.5 "), "bias.vcb");
    }

    #[test]
    fn cold_points_must_be_even_and_hold_the_hot_vcb() {
        let s = shipped();
        refused(&s.replace("0.05, 0.1, 0.15,", "0.05, 0.1, 0.16,"), "bias.cold_reverse");
        refused(&s.replace("vcb = 0.5 ", "vcb = 0.52 "), "bias.cold_reverse");
        // VCB = 0 V is the zero-bias cold point: accepted; just off it, refused.
        Config::parse(&s.replace("vcb = 0.5 ", "vcb = 0.0 "), "t.toml").unwrap();
        refused(&s.replace("vcb = 0.5 ", "vcb = 0.025 "), "bias.cold_reverse");
        // The second pad method's five-point differences take 9 cold points with 0 V: 7 reverse
        // points are refused, 8 accepted.
        let short = s.replace(
            "cold_reverse = [0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6,\n                0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2]",
            "cold_reverse = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]",
        );
        refused(&short, "bias.cold_reverse");
        let eight = short.replace("[0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]", "[0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]");
        assert!(Config::parse(&eight, "t").is_ok());
    }

    #[test]
    fn unknown_keys_and_garbled_files_fail() {
        let s = shipped();
        refused(&s.replace("[corner]", "[corner]\nseed = 3"), "seed");
        refused("[device\nmodel = 1", "t.toml");
        assert!(Config::load(Path::new("/nonexistent/nokit.toml")).is_err());
    }
}
