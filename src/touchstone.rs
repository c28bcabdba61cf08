//! Touchstone 1.1 two-port files (`.s2p`), RI format, 50 ohm, frequencies in Hz (plan
//! section 5.4), for the simulated and rebuilt data.
//!
//! Written form: comment lines `! ...`, the option line `# Hz S RI R 50`, then one row per
//! frequency `f Re(S11) Im(S11) Re(S21) Im(S21) Re(S12) Im(S12) Re(S22) Im(S22)` (the
//! Touchstone order: S21 before S12), every number with 17 significant digits so that each f64
//! reads back exactly.
//!
//! The reader is strict: the option line must be exactly that one (case aside) and come before
//! the first data row, once; each data row holds 9 numbers; every number parses and is finite;
//! frequencies are at least 0 and rise. Text after `!` on any line is a comment. Errors name
//! the file and the line.

use crate::twoport::{C64, M2};
use std::fmt::Write as _;
use std::path::Path;

/// The one option line written and accepted.
pub const OPTION_LINE: &str = "# Hz S RI R 50";
/// Reference impedance of the option line (ohm).
pub const Z0: f64 = 50.0;

#[derive(Debug, thiserror::Error)]
pub enum TouchstoneError {
    #[error("{file}: cannot read: {source}")]
    Read { file: String, source: std::io::Error },
    #[error("{file}: cannot write: {source}")]
    Write { file: String, source: std::io::Error },
    #[error("{file}:{line}: {msg}")]
    Line { file: String, line: usize, msg: String },
    #[error("{file}: {msg}")]
    File { file: String, msg: String },
}

/// A two-port data set: S at each frequency (Hz), reference impedance `Z0`.
#[derive(Debug, Clone, PartialEq)]
pub struct S2p {
    /// Comment lines, without the leading `!` and one following space.
    pub comments: Vec<String>,
    pub freqs: Vec<f64>,
    pub s: Vec<M2>,
}

/// Text of an `.s2p` file. `file` names the target in errors. Refuses unequal lengths, a
/// comment holding a line break, a non-finite number, and a frequency below 0 or not rising.
pub fn format_s2p(
    file: &str,
    comments: &[&str],
    freqs: &[f64],
    s: &[M2],
) -> Result<String, TouchstoneError> {
    let bad = |msg: String| TouchstoneError::File { file: file.to_string(), msg };
    if freqs.len() != s.len() {
        return Err(bad(format!("{} frequencies but {} S matrices", freqs.len(), s.len())));
    }
    if freqs.is_empty() {
        return Err(bad("no data to write".to_string()));
    }
    let mut out = String::new();
    for (i, c) in comments.iter().enumerate() {
        if c.contains('\n') || c.contains('\r') {
            return Err(bad(format!("comment {} holds a line break", i + 1)));
        }
        writeln!(out, "! {c}").unwrap();
    }
    writeln!(out, "{OPTION_LINE}").unwrap();
    for (i, (&f, m)) in freqs.iter().zip(s).enumerate() {
        if !f.is_finite() || f < 0.0 {
            return Err(bad(format!("point {}: frequency {f} is not finite and >= 0", i + 1)));
        }
        if i > 0 && f <= freqs[i - 1] {
            return Err(bad(format!(
                "point {}: frequency {f:e} does not rise above {:e}",
                i + 1,
                freqs[i - 1]
            )));
        }
        write!(out, "{f:.16e}").unwrap();
        for (name, (r, c)) in [("S11", (0, 0)), ("S21", (1, 0)), ("S12", (0, 1)), ("S22", (1, 1))] {
            let v: C64 = m[(r, c)];
            if !(v.re.is_finite() && v.im.is_finite()) {
                return Err(bad(format!("point {}: {name} = {v} is not finite", i + 1)));
            }
            write!(out, " {:.16e} {:.16e}", v.re, v.im).unwrap();
        }
        out.push('\n');
    }
    Ok(out)
}

/// Write an `.s2p` file (see [`format_s2p`]).
pub fn write_s2p(
    path: &Path,
    comments: &[&str],
    freqs: &[f64],
    s: &[M2],
) -> Result<(), TouchstoneError> {
    let file = path.display().to_string();
    let text = format_s2p(&file, comments, freqs, s)?;
    std::fs::write(path, text).map_err(|source| TouchstoneError::Write { file, source })
}

/// Read an `.s2p` file written in this module's form (see the module text for what is refused).
pub fn read_s2p(path: &Path) -> Result<S2p, TouchstoneError> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|source| TouchstoneError::Read { file: file.clone(), source })?;
    parse_s2p(&file, &text)
}

/// Parse `.s2p` text; `file` names the source in errors.
pub fn parse_s2p(file: &str, text: &str) -> Result<S2p, TouchstoneError> {
    let at = |line: usize, msg: String| TouchstoneError::Line { file: file.to_string(), line, msg };
    let mut comments = Vec::new();
    let mut option_seen = false;
    let mut freqs: Vec<f64> = Vec::new();
    let mut s = Vec::new();
    for (idx, raw) in text.lines().enumerate() {
        let line = idx + 1;
        let (body, comment) = match raw.find('!') {
            Some(p) => (&raw[..p], Some(&raw[p + 1..])),
            None => (raw, None),
        };
        if let Some(c) = comment
            && body.trim().is_empty()
        {
            comments.push(c.strip_prefix(' ').unwrap_or(c).to_string());
        }
        let body = body.trim();
        if body.is_empty() {
            continue;
        }
        if body.starts_with('#') {
            if option_seen {
                return Err(at(line, "a second option line".to_string()));
            }
            if !freqs.is_empty() {
                return Err(at(line, "option line after data rows".to_string()));
            }
            let want: Vec<&str> = OPTION_LINE.split_whitespace().collect();
            let got: Vec<&str> = body.split_whitespace().collect();
            let same = got.len() == want.len()
                && got.iter().zip(&want).all(|(g, w)| g.eq_ignore_ascii_case(w));
            if !same {
                return Err(at(line, format!("option line `{body}` is not `{OPTION_LINE}`")));
            }
            option_seen = true;
            continue;
        }
        if !option_seen {
            return Err(at(line, format!("data row before the option line `{OPTION_LINE}`")));
        }
        let cols: Vec<&str> = body.split_whitespace().collect();
        if cols.len() != 9 {
            return Err(at(line, format!("{} columns, a two-port row holds 9", cols.len())));
        }
        let mut v = [0.0_f64; 9];
        for (k, tok) in cols.iter().enumerate() {
            let x: f64 = tok
                .parse()
                .map_err(|_| at(line, format!("column {}: `{tok}` is not a number", k + 1)))?;
            if !x.is_finite() {
                return Err(at(line, format!("column {}: `{tok}` is not finite", k + 1)));
            }
            v[k] = x;
        }
        let f = v[0];
        if f < 0.0 {
            return Err(at(line, format!("frequency {f:e} is below 0")));
        }
        if let Some(&prev) = freqs.last()
            && f <= prev
        {
            return Err(at(line, format!("frequency {f:e} does not rise above {prev:e}")));
        }
        let c = |k: usize| C64::new(v[k], v[k + 1]);
        // Row order S11 S21 S12 S22.
        s.push(M2::new(c(1), c(5), c(3), c(7)));
        freqs.push(f);
    }
    if !option_seen {
        return Err(TouchstoneError::File {
            file: file.to_string(),
            msg: format!("no option line `{OPTION_LINE}`"),
        });
    }
    if freqs.is_empty() {
        return Err(TouchstoneError::File { file: file.to_string(), msg: "no data rows".to_string() });
    }
    Ok(S2p { comments, freqs, s })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> (Vec<f64>, Vec<M2>) {
        let freqs: Vec<f64> = vec![1.0e10, 1.1220184543019634e10, 2.0e11, 3.0e11];
        let s = freqs
            .iter()
            .enumerate()
            .map(|(i, &f)| {
                let k = i as f64;
                M2::new(
                    C64::new(0.1 + 0.01 * k, -0.3 / 7.0 * (1.0 + k)),
                    C64::new(-0.02 * k - 1.0 / 3.0e5, f.ln() * 1e-3),
                    C64::new(2.5 - k / 9.0, 1.0 / f),
                    C64::new(std::f64::consts::PI * 0.1, -std::f64::consts::E * 0.01 * (k + 1.0)),
                )
            })
            .collect();
        (freqs, s)
    }

    fn err_text(text: &str) -> String {
        parse_s2p("x.s2p", text).unwrap_err().to_string()
    }

    const HEAD: &str = "! gen\n# Hz S RI R 50\n";
    const ROW1: &str = "1e9 1 2 3 4 5 6 7 8\n";

    #[test]
    fn round_trip_exact() {
        let (freqs, s) = sample();
        let dir = std::env::temp_dir().join(format!("radiohbt_ts_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("rt.s2p");
        write_s2p(&path, &["radiohbt-extract test", "bench"], &freqs, &s).unwrap();
        let back = read_s2p(&path).unwrap();
        std::fs::remove_dir_all(&dir).unwrap();
        assert_eq!(back.comments, vec!["radiohbt-extract test", "bench"]);
        assert_eq!(back.freqs.len(), freqs.len());
        for (a, b) in back.freqs.iter().zip(&freqs) {
            assert!(((a - b) / b).abs() <= 1e-15);
        }
        for (a, b) in back.s.iter().zip(&s) {
            for (x, y) in a.iter().zip(b.iter()) {
                assert!((x - y).norm() <= 1e-15 * y.norm(), "{x} vs {y}");
            }
        }
    }

    #[test]
    fn row_order_is_s21_before_s12() {
        let t = format!("{HEAD}{ROW1}");
        let d = parse_s2p("x.s2p", &t).unwrap();
        let m = d.s[0];
        assert_eq!(m[(0, 0)], C64::new(1.0, 2.0));
        assert_eq!(m[(1, 0)], C64::new(3.0, 4.0)); // S21
        assert_eq!(m[(0, 1)], C64::new(5.0, 6.0)); // S12
        assert_eq!(m[(1, 1)], C64::new(7.0, 8.0));
        let (freqs, s) = sample();
        let text = format_s2p("w.s2p", &[], &freqs[..1], &s[..1]).unwrap();
        let row: Vec<f64> =
            text.lines().nth(1).unwrap().split_whitespace().map(|t| t.parse().unwrap()).collect();
        assert_eq!(row[3], s[0][(1, 0)].re);
        assert_eq!(row[5], s[0][(0, 1)].re);
        // Option line case and trailing comments are Touchstone 1.1.
        let d2 = parse_s2p("x.s2p", "# hz s ri r 50\n1e9 1 2 3 4 5 6 7 8 ! tail\n").unwrap();
        assert_eq!(d2.s[0], m);
    }

    #[test]
    fn refusals_name_file_and_line() {
        let e = err_text(&format!("{HEAD}1e9 1 2 3 4 5 6 7\n"));
        assert!(e.starts_with("x.s2p:3:") && e.contains("8 columns"), "{e}");
        let e = err_text(&format!("{HEAD}1e9 1 2 3 4 5 6 7 8 9\n"));
        assert!(e.starts_with("x.s2p:3:") && e.contains("10 columns"), "{e}");
        let e = err_text(&format!("{HEAD}{ROW1}2e9 1 2 3 4x 5 6 7 8\n"));
        assert!(e.starts_with("x.s2p:4:") && e.contains("`4x` is not a number"), "{e}");
        let e = err_text(&format!("{HEAD}1e9 1 2 NaN 4 5 6 7 8\n"));
        assert!(e.starts_with("x.s2p:3:") && e.contains("not finite"), "{e}");
        let e = err_text(&format!("{HEAD}1e9 1 2 3 4 5 6 7 inf\n"));
        assert!(e.starts_with("x.s2p:3:") && e.contains("column 9"), "{e}");
        let e = err_text(&format!("{HEAD}{ROW1}1e9 1 2 3 4 5 6 7 8\n"));
        assert!(e.starts_with("x.s2p:4:") && e.contains("does not rise"), "{e}");
        let e = err_text(&format!("{HEAD}{ROW1}0.9e9 1 2 3 4 5 6 7 8\n"));
        assert!(e.starts_with("x.s2p:4:") && e.contains("does not rise"), "{e}");
        let e = err_text(&format!("{HEAD}-1 1 2 3 4 5 6 7 8\n"));
        assert!(e.contains("below 0"), "{e}");
        // Missing option line: data first, or no option line at all.
        let e = err_text(&format!("! gen\n{ROW1}"));
        assert!(e.starts_with("x.s2p:2:") && e.contains("before the option line"), "{e}");
        let e = err_text("! only a comment\n");
        assert!(e.starts_with("x.s2p:") && e.contains("no option line"), "{e}");
        // A different option line.
        for other in ["# GHz S RI R 50", "# Hz S MA R 50", "# Hz Y RI R 50", "# Hz S RI R 75", "# Hz S RI"] {
            let e = err_text(&format!("{other}\n{ROW1}"));
            assert!(e.starts_with("x.s2p:1:") && e.contains("is not `# Hz S RI R 50`"), "{other}: {e}");
        }
        let e = err_text(&format!("{HEAD}{HEAD}{ROW1}"));
        assert!(e.starts_with("x.s2p:4:") && e.contains("second option line"), "{e}");
        let e = err_text(HEAD);
        assert!(e.contains("no data rows"), "{e}");
        // Missing file.
        let p = std::env::temp_dir().join("radiohbt_no_such_dir_xyz/none.s2p");
        let e = read_s2p(&p).unwrap_err().to_string();
        assert!(e.contains("none.s2p") && e.contains("cannot read"), "{e}");
    }

    #[test]
    fn writer_refuses_bad_data() {
        let (freqs, mut s) = sample();
        assert!(format_s2p("w.s2p", &[], &freqs[..2], &s).is_err());
        assert!(format_s2p("w.s2p", &["two\nlines"], &freqs, &s).is_err());
        let back = [freqs[1], freqs[0]];
        let e = format_s2p("w.s2p", &[], &back, &s[..2]).unwrap_err().to_string();
        assert!(e.contains("w.s2p") && e.contains("does not rise"), "{e}");
        s[2][(0, 1)] = C64::new(0.0, f64::NAN);
        let e = format_s2p("w.s2p", &[], &freqs, &s).unwrap_err().to_string();
        assert!(e.contains("point 3") && e.contains("S12"), "{e}");
        assert!(format_s2p("w.s2p", &[], &[], &[]).is_err());
    }
}
