//! Listed misses of the project's own test bounds.
//!
//! A bound that a test derives (from the approximation that sets it) and that the data then
//! exceed is not widened: the case stays in, and its miss stands on `signoff/pending` as a row
//! `miss:NAME  FIGURE`. `hold` is how a test checks such a bound: within the bound and not
//! listed passes; past it and listed passes (printing the miss); past it and not listed fails;
//! within it and still listed fails (the row is stale). A figure that is not finite, a bound that
//! is not finite and positive, and a row listed twice fail.

use anyhow::{Result, anyhow, bail};
use std::path::Path;

/// The key prefix of a listed miss on the pending list.
pub const PREFIX: &str = "miss:";

/// The pending list of this crate (signoff/pending).
pub fn pending_path() -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")
}

/// The `miss:` rows of a pending list's text: (name after the prefix, rest of the line).
pub fn miss_rows(text: &str) -> Result<Vec<(String, String)>> {
    let mut out: Vec<(String, String)> = Vec::new();
    for (i, l) in text.lines().enumerate() {
        let l = l.trim();
        if l.is_empty() || l.starts_with('#') {
            continue;
        }
        let (key, rest) = l.split_once(char::is_whitespace).unwrap_or((l, ""));
        let Some(name) = key.strip_prefix(PREFIX) else { continue };
        if name.is_empty() || rest.trim().is_empty() {
            bail!("line {}: `{l}`: a miss row is `miss:NAME  FIGURE`", i + 1);
        }
        if out.iter().any(|(n, _)| n == name) {
            bail!("line {}: miss:{name} listed more than once", i + 1);
        }
        out.push((name.to_string(), rest.trim().to_string()));
    }
    Ok(out)
}

/// Whether `value <= bound` holds, judged against the pending list's text: Ok(true) met and not
/// listed, Ok(false) missed and listed; Err for a miss not listed, a listed name that is met,
/// and a figure or bound that can't be judged.
pub fn judge(pending: &str, name: &str, value: f64, bound: f64) -> Result<bool> {
    if !value.is_finite() {
        bail!("{name}: figure {value} is not finite");
    }
    if !(bound.is_finite() && bound > 0.0) {
        bail!("{name}: bound {bound} is not finite and positive");
    }
    let rows = miss_rows(pending)?;
    let listed = rows.iter().find(|(n, _)| n == name);
    match (value <= bound, listed) {
        (true, None) => Ok(true),
        (false, Some(_)) => Ok(false),
        (false, None) => Err(anyhow!("{name}: {value:.6e} exceeds its bound {bound:.6e} and is not listed as {PREFIX}{name} on signoff/pending")),
        (true, Some((_, fig))) => Err(anyhow!("{name}: {value:.6e} is within its bound {bound:.6e}, but signoff/pending lists it ({fig}): the row is stale")),
    }
}

/// `judge` against signoff/pending; panics on Err (for tests). Prints a listed miss.
pub fn hold(name: &str, value: f64, bound: f64) {
    let p = pending_path();
    let text = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    match judge(&text, name, value, bound) {
        Ok(true) => {}
        Ok(false) => println!("listed miss {PREFIX}{name}: {value:.6e} against its bound {bound:.6e}"),
        Err(e) => panic!("{e}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIST: &str = "# c\nunbuilt:part:x  why\nmiss:a  3.1 % against 2 %\ncase:robust_01  stopped after step hot: x\n";

    #[test]
    fn met_and_missed_against_listed_and_unlisted() {
        assert!(judge(LIST, "b", 1.0, 2.0).unwrap());
        assert!(!judge(LIST, "a", 3.1, 2.0).unwrap());
        let e = judge(LIST, "b", 2.0000001, 2.0).unwrap_err().to_string();
        assert!(e.contains("not listed as miss:b"), "{e}");
        let e = judge(LIST, "a", 2.0, 2.0).unwrap_err().to_string();
        assert!(e.contains("stale"), "{e}");
    }

    #[test]
    fn figures_and_rows_that_cant_be_judged_fail() {
        assert!(judge(LIST, "b", f64::NAN, 2.0).is_err());
        assert!(judge(LIST, "b", 1.0, 0.0).is_err());
        assert!(judge(LIST, "b", 1.0, f64::INFINITY).is_err());
        assert!(judge("miss:a\n", "a", 1.0, 2.0).is_err());
        assert!(judge("miss:a  x\nmiss:a  y\n", "b", 1.0, 2.0).is_err());
    }
}
