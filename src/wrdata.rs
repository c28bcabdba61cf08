//! Strict parser for ngspice `wrdata` output (plan section 5.3), written with `set wr_vecnames`,
//! `set wr_singlescale` and `numdgt=15`.
//!
//! Layout written by ngspice-45 (samples in `tests/cases/wrdata/`, made by `rc.sp` there):
//!
//! ```text
//!  frequency              i(v1)                  i(v1)                  v(2)                   v(2)
//!  1.000000000000000e+09 -3.145495721973444e-03 -3.915283687972370e-03  6.854504278026555e-01 -3.915283687972371e-01
//! ```
//!
//! Line 1 names the columns: the scale once, then each complex vector twice (real column, then
//! imaginary column, under the same name) or each real vector once. Every row starts with a space
//! and ends with a trailing space. For an `op` plot the scale is the plot's first vector (for
//! example `V(1)`) and there is one row. With `set appendwrite` every call writes its header again
//! (finding D1): such a file is refused at the second header.
//!
//! Refused, with the file and line: a missing file, no header, a header that does not fit the
//! requested layout or lacks a named vector, a vector named twice, a second header, a blank line,
//! a wrong column count, an unparsable number, NaN or infinity, a scale that does not rise from
//! row to row, no data rows.

use nom::bytes::complete::{take_till1, take_while};
use num_complex::Complex64;
use std::path::Path;

#[derive(Debug, thiserror::Error)]
pub enum WrError {
    #[error("{file}: cannot read: {source}")]
    Read { file: String, source: std::io::Error },
    #[error("{file}: line 1: no header of vector names ({msg}); wrdata needs `set wr_vecnames`")]
    NoHeader { file: String, msg: String },
    #[error("{file}: line 1: header does not fit the {layout} layout: {msg}")]
    HeaderLayout { file: String, layout: &'static str, msg: String },
    #[error("{file}: line 1: header lacks vector `{name}` (it names: {found})")]
    MissingVector { file: String, name: String, found: String },
    #[error("{file}: line 1: vector `{name}` is named twice in the header")]
    DuplicateVector { file: String, name: String },
    #[error("{file}: line {line}: a second header: the file holds a repeated block (finding D1)")]
    SecondHeader { file: String, line: usize },
    #[error("{file}: line {line}: blank line inside the table")]
    BlankLine { file: String, line: usize },
    #[error("{file}: line {line}: {found} columns, the header gives {expected}")]
    ColumnCount { file: String, line: usize, expected: usize, found: usize },
    #[error("{file}: line {line}: column {column}: unparsable number `{text}`")]
    BadNumber { file: String, line: usize, column: usize, text: String },
    #[error("{file}: line {line}: column {column}: not a finite number `{text}`")]
    NonFinite { file: String, line: usize, column: usize, text: String },
    #[error("{file}: line {line}: scale {value:e} does not rise above {prev:e} on the line before")]
    ScaleNotRising { file: String, line: usize, prev: f64, value: f64 },
    #[error("{file}: no data rows after the header")]
    NoRows { file: String },
}

/// One wrdata file. Real vectors are held with a zero imaginary part.
#[derive(Debug, Clone, PartialEq)]
pub struct WrTable {
    pub file: String,
    pub scale_name: String,
    pub scale: Vec<f64>,
    pub vectors: Vec<(String, Vec<Complex64>)>,
}

impl WrTable {
    /// The samples of vector `name` (compared case-insensitively); the scale is not a vector.
    pub fn get(&self, name: &str) -> Option<&[Complex64]> {
        self.vectors.iter().find(|(n, _)| n.eq_ignore_ascii_case(name)).map(|(_, v)| v.as_slice())
    }
}

/// A blank or tab: the only separators of a wrdata line.
fn blank(c: u8) -> bool {
    c == b' ' || c == b'\t'
}

/// The blank-separated fields of one line (leading and trailing blanks allowed), each a run of
/// bytes that are neither blank nor tab, into `out` (emptied first); false when the line holds
/// no field. nom takes the blanks and each field from the line's bytes; a field ends at an
/// ASCII byte, so it is a slice of the line's text.
fn fields<'a>(line: &'a str, out: &mut Vec<&'a str>) -> bool {
    out.clear();
    let mut rest = line.as_bytes();
    loop {
        let Ok((r, _)) = take_while::<_, _, ()>(blank)(rest) else { break };
        let Ok((r, field)) = take_till1::<_, _, ()>(blank)(r) else {
            rest = r;
            break;
        };
        let start = line.len() - r.len() - field.len();
        out.push(&line[start..start + field.len()]);
        rest = r;
    }
    debug_assert!(rest.is_empty());
    !out.is_empty()
}

enum Num {
    Finite(f64),
    NonFinite,
    Bad,
}

/// One field as a number: std's `f64` parse on the field that `fields` isolated. Its grammar
/// (optional sign; digits with an optional point and fraction, or a point and digits; an
/// optional exponent `e`, optional sign, digits; any case) is the one nom's `double`
/// recognises before it calls the same parse, and its words `nan`, `inf`, `infinity` (any case,
/// optional sign) are the ones C's printf writes: each is refused as not finite, as is an
/// overflow such as 1e999.
fn number(t: &str) -> Num {
    match t.parse::<f64>() {
        Ok(x) if x.is_finite() => Num::Finite(x),
        Ok(_) => Num::NonFinite,
        Err(_) => Num::Bad,
    }
}

/// Parse the text of one wrdata file. `expected` names vectors that must be in the header;
/// `complex` says whether every vector has a real and an imaginary column (AC data) or one column.
pub fn parse(text: &str, file: &str, expected: &[&str], complex: bool) -> Result<WrTable, WrError> {
    let f = || file.to_string();
    let body = text.strip_suffix('\n').unwrap_or(text);
    let mut lines = body.split('\n').map(|l| l.strip_suffix('\r').unwrap_or(l));

    // Header.
    let head = lines.next().unwrap_or("");
    let mut names = Vec::new();
    if !fields(head, &mut names) {
        return Err(WrError::NoHeader { file: f(), msg: "empty first line".into() });
    }
    if let Some(t) = names.iter().find(|t| !matches!(number(t), Num::Bad)) {
        return Err(WrError::NoHeader { file: f(), msg: format!("first line holds the number `{t}`") });
    }
    let layout = if complex { "complex (name written twice: real, imaginary)" } else { "real (one column a vector)" };
    let layout_err = |msg: String| WrError::HeaderLayout { file: f(), layout, msg };
    let scale_name = names[0].to_string();
    let cols = &names[1..];
    if cols.is_empty() {
        return Err(layout_err("only a scale, no vector".into()));
    }
    let mut vec_names: Vec<&str> = Vec::new();
    if complex {
        if cols.len() % 2 != 0 {
            return Err(layout_err(format!("{} columns after the scale, not pairs", cols.len())));
        }
        for (k, p) in cols.chunks(2).enumerate() {
            if p[0] != p[1] {
                return Err(layout_err(format!(
                    "columns {} `{}` and {} `{}` are not one vector's real and imaginary parts",
                    2 * k + 2,
                    p[0],
                    2 * k + 3,
                    p[1]
                )));
            }
            vec_names.push(p[0]);
        }
    } else {
        vec_names.extend_from_slice(cols);
    }
    for (i, a) in vec_names.iter().enumerate() {
        if vec_names[..i].iter().any(|b| b.eq_ignore_ascii_case(a)) {
            return Err(WrError::DuplicateVector { file: f(), name: a.to_string() });
        }
    }
    for want in expected {
        if !vec_names.iter().any(|n| n.eq_ignore_ascii_case(want)) {
            return Err(WrError::MissingVector { file: f(), name: want.to_string(), found: vec_names.join(" ") });
        }
    }

    // Rows.
    let ncol = names.len();
    let mut scale: Vec<f64> = Vec::new();
    let mut data: Vec<Vec<Complex64>> = vec![Vec::new(); vec_names.len()];
    let mut row = vec![0.0f64; ncol];
    let mut toks: Vec<&str> = Vec::with_capacity(ncol);
    for (k, l) in lines.enumerate() {
        let line = k + 2;
        if !fields(l, &mut toks) {
            return Err(WrError::BlankLine { file: f(), line });
        }
        if toks.len() == names.len() && toks.iter().zip(&names).all(|(a, b)| a.eq_ignore_ascii_case(b)) {
            return Err(WrError::SecondHeader { file: f(), line });
        }
        if toks.len() != ncol {
            return Err(WrError::ColumnCount { file: f(), line, expected: ncol, found: toks.len() });
        }
        for (c, t) in toks.iter().enumerate() {
            let column = c + 1;
            row[c] = match number(t) {
                Num::Finite(x) => x,
                Num::NonFinite => return Err(WrError::NonFinite { file: f(), line, column, text: t.to_string() }),
                Num::Bad => return Err(WrError::BadNumber { file: f(), line, column, text: t.to_string() }),
            };
        }
        // Both values are finite here, so `<=` is the whole "does not rise" test.
        if let Some(&prev) = scale.last().filter(|&&p| row[0] <= p) {
            return Err(WrError::ScaleNotRising { file: f(), line, prev, value: row[0] });
        }
        scale.push(row[0]);
        for (v, d) in data.iter_mut().enumerate() {
            d.push(if complex {
                Complex64::new(row[1 + 2 * v], row[2 + 2 * v])
            } else {
                Complex64::new(row[1 + v], 0.0)
            });
        }
    }
    if scale.is_empty() {
        return Err(WrError::NoRows { file: f() });
    }
    Ok(WrTable { file: f(), scale_name, scale, vectors: vec_names.iter().map(|s| s.to_string()).zip(data).collect() })
}

/// Read and parse one wrdata file; see [`parse`].
pub fn read(path: &Path, expected: &[&str], complex: bool) -> Result<WrTable, WrError> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|source| WrError::Read { file: file.clone(), source })?;
    parse(&text, &file, expected, complex)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn fixture(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/wrdata").join(name)
    }

    const AC: &str = " frequency v(2) v(2) i(v1) i(v1) \n 1e9 0.5 -0.25 1e-3 2e-3 \n 2e9 0.4 -0.3 1.5e-3 2.5e-3 \n";

    fn err(text: &str, expected: &[&str], complex: bool) -> String {
        parse(text, "t.dat", expected, complex).unwrap_err().to_string()
    }

    // RC network of rc.sp: v1 (1 V AC) - r1 100 ohm - node 2 - (r2 1 kohm || c1 1 pF) - ground.
    fn rc_v2(f: f64) -> Complex64 {
        let y = Complex64::new(1.0 / 1000.0, 2.0 * std::f64::consts::PI * f * 1e-12);
        let z = 1.0 / y;
        z / (100.0 + z)
    }

    fn close(a: Complex64, b: Complex64) -> bool {
        (a - b).norm() <= 1e-12 * b.norm().max(1e-3)
    }

    #[test]
    fn ac_sample_parses_to_rc_values() {
        let t = read(&fixture("rc_ac.dat"), &["v(2)", "I(V1)"], true).unwrap();
        assert_eq!(t.scale_name, "frequency");
        assert_eq!(t.scale.len(), 3);
        assert_eq!(t.scale[0], 1e9);
        assert!((t.scale[1] / 3.162277660168379e9 - 1.0).abs() < 1e-15);
        assert_eq!(t.vectors.len(), 2);
        let v2 = t.get("V(2)").unwrap();
        let i1 = t.get("i(v1)").unwrap();
        for (k, &f) in t.scale.iter().enumerate() {
            assert!(close(v2[k], rc_v2(f)), "v(2) at {f}: {} vs {}", v2[k], rc_v2(f));
            // i(v1) flows into the source's + node: -(1 - v2)/r1.
            let i = -(Complex64::new(1.0, 0.0) - rc_v2(f)) / 100.0;
            assert!(close(i1[k], i), "i(v1) at {f}: {} vs {}", i1[k], i);
        }
        assert_eq!(i1[0], Complex64::new(-3.145495721973444e-03, -3.91528368797237e-03)); // file: -3.915283687972370e-03
        assert!(t.get("v(3)").is_none());
    }

    #[test]
    fn op_sample_parses_to_dc_values() {
        let t = read(&fixture("rc_op.dat"), &["v(2)", "i(v1)"], false).unwrap();
        assert_eq!(t.scale_name, "V(1)");
        assert_eq!(t.scale, vec![1.0]);
        let v2 = t.get("v(2)").unwrap();
        assert_eq!(v2.len(), 1);
        assert!((v2[0].re - 1000.0 / 1100.0).abs() < 1e-14 && v2[0].im == 0.0);
        assert!((t.get("i(v1)").unwrap()[0].re + 1.0 / 1100.0).abs() < 1e-16);
    }

    #[test]
    fn appended_sample_is_refused_at_second_header() {
        let e = read(&fixture("rc_ac_twice.dat"), &["v(2)"], true).unwrap_err();
        assert!(matches!(e, WrError::SecondHeader { line: 4, .. }), "{e}");
        assert!(e.to_string().contains("rc_ac_twice.dat: line 4"), "{e}");
    }

    #[test]
    fn op_sample_read_as_complex_is_refused() {
        let e = read(&fixture("rc_op.dat"), &["v(2)"], true).unwrap_err();
        assert!(matches!(e, WrError::HeaderLayout { .. }), "{e}");
    }

    #[test]
    fn ac_sample_read_as_real_is_refused() {
        // The repeated names of the complex vectors show up as a duplicate.
        let e = read(&fixture("rc_ac.dat"), &["v(2)"], false).unwrap_err();
        assert!(matches!(e, WrError::DuplicateVector { .. }), "{e}");
    }

    #[test]
    fn inline_table_parses() {
        let t = parse(AC, "t.dat", &["v(2)", "i(v1)"], true).unwrap();
        assert_eq!(t.scale, vec![1e9, 2e9]);
        assert_eq!(t.get("v(2)").unwrap()[1], Complex64::new(0.4, -0.3));
        assert_eq!(t.get("I(V1)").unwrap()[0], Complex64::new(1e-3, 2e-3));
        // Without a final newline, too.
        assert_eq!(parse(AC.trim_end_matches('\n'), "t.dat", &[], true).unwrap(), t);
    }

    #[test]
    fn missing_file() {
        let p = fixture("no_such_file.dat");
        let e = read(&p, &[], true).unwrap_err();
        assert!(matches!(e, WrError::Read { .. }));
        assert!(e.to_string().contains("no_such_file.dat"), "{e}");
    }

    #[test]
    fn wrong_column_count_short_and_long() {
        let short = AC.replace(" 2e9 0.4 -0.3 1.5e-3 2.5e-3 ", " 2e9 0.4 -0.3 1.5e-3");
        assert_eq!(err(&short, &[], true), "t.dat: line 3: 4 columns, the header gives 5");
        let long = AC.replace(" 1e9 0.5 -0.25 1e-3 2e-3 ", " 1e9 0.5 -0.25 1e-3 2e-3 7");
        assert_eq!(err(&long, &[], true), "t.dat: line 2: 6 columns, the header gives 5");
    }

    #[test]
    fn unparsable_number() {
        let t = AC.replace("-0.3", "-0.3x");
        assert_eq!(err(&t, &[], true), "t.dat: line 3: column 3: unparsable number `-0.3x`");
        let t = AC.replace("1.5e-3", "1.5e-");
        assert!(err(&t, &[], true).contains("line 3: column 4: unparsable number `1.5e-`"));
    }

    #[test]
    fn nan_and_infinity() {
        for bad in ["nan", "-nan", "NaN", "inf", "-inf", "Infinity", "1e999"] {
            let t = AC.replace("-0.25", bad);
            let e = err(&t, &[], true);
            assert_eq!(e, format!("t.dat: line 2: column 3: not a finite number `{bad}`"));
        }
    }

    /// The classifier of fields that this parser used before std's parse: nom's `double`, after
    /// a nom test for the printf words `nan`, `inf`, `infinity` with an optional sign.
    fn nom_number(t: &str) -> Num {
        use nom::{
            branch::alt,
            bytes::complete::tag_no_case,
            character::complete::one_of,
            combinator::{all_consuming, opt, recognize},
            number::complete::double,
            sequence::pair,
        };
        let word = all_consuming(recognize(pair(
            opt(one_of::<_, _, nom::error::Error<&str>>("+-")),
            alt((tag_no_case("nan"), tag_no_case("infinity"), tag_no_case("inf"))),
        )))(t);
        if word.is_ok() {
            return Num::NonFinite;
        }
        match all_consuming(double::<&str, nom::error::Error<&str>>)(t) {
            Ok((_, x)) if x.is_finite() => Num::Finite(x),
            Ok(_) => Num::NonFinite,
            Err(_) => Num::Bad,
        }
    }

    /// The splitter of lines that this parser used before: nom's grammar of blanks and fields
    /// over the line's characters.
    fn nom_fields(line: &str) -> Option<Vec<&str>> {
        use nom::{
            bytes::complete::is_not,
            character::complete::{space0, space1},
            combinator::all_consuming,
            multi::separated_list1,
            sequence::delimited,
        };
        let r: nom::IResult<&str, Vec<&str>> =
            all_consuming(delimited(space0, separated_list1(space1, is_not(" \t")), space0))(line);
        r.ok().map(|(_, v)| v)
    }

    #[test]
    fn fields_as_the_nom_grammar_split_them() {
        let lines = [
            "", " ", "\t", " \t ", "a", " a", "a ", "\ta\t", " a b", "a  b", "a\t\tb", " \t1e9 \t-2.5e-3\t 7 ",
            " frequency v(2) v(2) ", "a\u{a0}b", "\u{e9}t\u{e9} x", "a\rb", "a\r", "\u{3000}", " x\u{2003}y ", "1,2 3;4",
        ];
        for l in lines {
            let mut got = Vec::new();
            let ok = fields(l, &mut got);
            match nom_fields(l) {
                Some(want) => assert!(ok && got == want, "`{}`: {got:?} against {want:?}", l.escape_debug()),
                None => assert!(!ok && got.is_empty(), "`{}`: {got:?}", l.escape_debug()),
            }
        }
    }

    #[test]
    fn number_fields_as_nom_double_took_them() {
        let fields = [
            // finite
            "0", "-0", "+0", "1", "-1", "+1", "1.", "-1.", ".5", "-.5", "+.5", "1.5", "1e5", "1E5", "1e+5", "1E-05",
            "1.e5", ".5e-3", "007", "0.000", "-3.145495721973444e-03", "6.854504278026555e-01", "1e-400",
            "1.7976931348623157e308", "4.9e-324", "123456789012345678901234567890",
            // not finite
            "nan", "NaN", "-nan", "+NAN", "inf", "-inf", "+Inf", "INF", "infinity", "-Infinity", "+INFINITY", "1e999",
            "-1e999", "1.8e308",
            // refused
            "", ".", "-", "+", "e5", "-e5", "1e", "1e+", "1e-", "1.5e", "1.5e+x", "--1", "+-1", "1..2", "1.2.3", "0x10",
            "1_0", "1,5", "1 ", " 1", "1\r", "five", "nanx", "na", "infinit", "infinityx", "-nan1", "1e5.0", "\u{661}",
            "1d5", "1.5f", "e", "E", "ee", "inf1", "+ 1",
        ];
        for t in fields {
            let (a, b) = (number(t), nom_number(t));
            let same = match (&a, &b) {
                (Num::Finite(x), Num::Finite(y)) => x.to_bits() == y.to_bits(),
                (Num::NonFinite, Num::NonFinite) | (Num::Bad, Num::Bad) => true,
                _ => false,
            };
            assert!(same, "field `{}`: std and nom differ", t.escape_debug());
        }
    }

    #[test]
    fn scale_must_rise() {
        let equal = AC.replace(" 2e9 ", " 1e9 ");
        assert!(err(&equal, &[], true).contains("line 3: scale 1e9 does not rise above 1e9"));
        let falling = AC.replace(" 2e9 ", " 0.5e9 ");
        assert!(err(&falling, &[], true).contains("line 3: scale 5e8 does not rise"));
        // Just past the limit: the smallest rise is accepted.
        let up = AC.replace(" 2e9 ", " 1.0000000000000002e9 ");
        assert!(parse(&up, "t.dat", &[], true).is_ok());
    }

    #[test]
    fn header_lacks_named_vector() {
        let e = err(AC, &["v(2)", "v(3)"], true);
        assert_eq!(e, "t.dat: line 1: header lacks vector `v(3)` (it names: v(2) i(v1))");
        // The scale is not a vector.
        assert!(err(AC, &["frequency"], true).contains("lacks vector `frequency`"));
    }

    #[test]
    fn second_header_is_refused() {
        let twice = format!("{AC}{AC}");
        let e = parse(&twice, "t.dat", &[], true).unwrap_err();
        assert!(matches!(e, WrError::SecondHeader { line: 4, .. }), "{e}");
        assert!(e.to_string().contains("finding D1"));
        // A line of words that is not the header is a bad number, not a header.
        let words = AC.replace(" 2e9 0.4 -0.3 1.5e-3 2.5e-3 ", " a b c d e ");
        assert_eq!(err(&words, &[], true), "t.dat: line 3: column 1: unparsable number `a`");
    }

    #[test]
    fn no_data_rows() {
        let head = " frequency v(2) v(2) \n";
        assert_eq!(err(head, &[], true), "t.dat: no data rows after the header");
        assert_eq!(err(head.trim_end(), &[], true), "t.dat: no data rows after the header");
    }

    #[test]
    fn empty_or_headless_file() {
        assert!(err("", &[], true).contains("line 1: no header"));
        let headless = " 1e9 0.5 -0.25 \n";
        assert!(
            err(headless, &[], true).contains("line 1: no header of vector names (first line holds the number `1e9`)")
        );
    }

    #[test]
    fn blank_line_is_refused() {
        let t = AC.replacen("\n", "\n\n", 1);
        assert_eq!(err(&t, &[], true), "t.dat: line 2: blank line inside the table");
        let t = format!("{AC}\n");
        assert_eq!(err(&t, &[], true), "t.dat: line 4: blank line inside the table");
    }

    #[test]
    fn complex_header_must_pair() {
        let odd = " frequency v(2) v(2) i(v1) \n 1e9 1 2 3 \n";
        assert!(err(odd, &[], true).contains("3 columns after the scale, not pairs"));
        let mixed = " frequency v(2) i(v1) \n 1e9 1 2 \n";
        assert!(err(mixed, &[], true).contains("columns 2 `v(2)` and 3 `i(v1)`"));
    }

    #[test]
    fn real_table_rules() {
        let op = " v(1) i(v1) v(2) \n 1 -9e-4 0.9 \n";
        let t = parse(op, "op.dat", &["V(2)"], false).unwrap();
        assert_eq!(t.get("i(v1)").unwrap(), &[Complex64::new(-9e-4, 0.0)]);
        // A real table with more rows follows the same rise rule (a repeated op row is refused).
        let rep = " v(1) i(v1) v(2) \n 1 -9e-4 0.9 \n 1 -9e-4 0.9 \n";
        assert!(err(rep, &[], false).contains("line 3: scale 1e0 does not rise"));
        let dup = " v(1) v(2) V(2) \n 1 2 3 \n";
        assert!(err(dup, &[], false).contains("vector `V(2)` is named twice"));
    }
}
