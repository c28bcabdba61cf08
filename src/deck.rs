//! Fills the SPICE deck templates in `decks/` (plan section 5.1) and reads decks back.
//!
//! A template is SPICE text with named holes `{{name}}`. `render` refuses a hole that no
//! variable fills and a variable that no hole uses, so a template and the code that fills it
//! cannot drift apart silently. Numbers go in with 17 significant digits ([`num`]).
//!
//! `device_lines` reads the lines between `* begin device and wiring` and
//! `* end device and wiring` of a deck as element name -> parameter -> value, for the
//! deck-agreement row (plan 8.1); `instance_geometry` reads Nx, le and we back from the
//! device instance line of a deck that ran (the area ratio is computed from them).

use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

/// First and last line of the device and wiring block of bench, reference and twin decks.
pub const BEGIN_MARK: &str = "* begin device and wiring";
pub const END_MARK: &str = "* end device and wiring";

#[derive(Debug, thiserror::Error)]
pub enum DeckError {
    #[error("{file}: cannot read template: {source}")]
    Read { file: String, source: std::io::Error },
    #[error("{file}: line {line}: {msg}")]
    Garbled { file: String, line: usize, msg: String },
    #[error("{file}: line {line}: hole `{{{{{hole}}}}}` has no value")]
    Unfilled { file: String, line: usize, hole: String },
    #[error("{file}: variable `{var}` fills no hole of the template")]
    Unused { file: String, var: String },
    #[error("deck: {msg}")]
    Block { msg: String },
    #[error("deck line {line}: `{text}`: {msg}")]
    Line { line: usize, text: String, msg: String },
}

/// A number as it goes into a deck: 17 significant digits.
pub fn num(x: f64) -> String {
    format!("{x:.16e}")
}

/// The folder of the templates: `$RADIOHBT_DECKS` if set, else the crate's `decks/`.
pub fn decks_dir() -> PathBuf {
    match std::env::var_os("RADIOHBT_DECKS") {
        Some(d) if !d.is_empty() => PathBuf::from(d),
        _ => PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("decks"),
    }
}

/// Reads `decks/<template_name>` and fills its holes from `vars`.
pub fn render(template_name: &str, vars: &BTreeMap<String, String>) -> Result<String, DeckError> {
    let path = decks_dir().join(template_name);
    let file = path.display().to_string();
    let text = std::fs::read_to_string(&path).map_err(|source| DeckError::Read { file: file.clone(), source })?;
    render_text(&text, &file, vars)
}

fn is_hole_name(s: &str) -> bool {
    let mut c = s.chars();
    matches!(c.next(), Some(ch) if ch.is_ascii_alphabetic() || ch == '_')
        && c.all(|ch| ch.is_ascii_alphanumeric() || ch == '_')
}

/// Fills the holes of a template's text; `file` names it in errors.
pub fn render_text(text: &str, file: &str, vars: &BTreeMap<String, String>) -> Result<String, DeckError> {
    let mut out = String::with_capacity(text.len() + 1024);
    let mut used = BTreeSet::new();
    for (i, line) in text.split_inclusive('\n').enumerate() {
        let lineno = i + 1;
        let garbled = |msg: String| DeckError::Garbled { file: file.to_string(), line: lineno, msg };
        let mut rest = line;
        loop {
            let open = rest.find("{{");
            let close = rest.find("}}");
            match (open, close) {
                (None, None) => {
                    out.push_str(rest);
                    break;
                }
                (None, Some(_)) => return Err(garbled("`}}` with no `{{` before it".into())),
                (Some(o), c) => {
                    if let Some(c) = c {
                        if c < o {
                            return Err(garbled("`}}` with no `{{` before it".into()));
                        }
                    }
                    let after = &rest[o + 2..];
                    let end = after
                        .find("}}")
                        .ok_or_else(|| garbled("`{{` with no `}}` on the same line".into()))?;
                    let name = &after[..end];
                    if !is_hole_name(name) {
                        return Err(garbled(format!("`{{{{{name}}}}}` is not a hole name (letters, digits, _)")));
                    }
                    let value = vars.get(name).ok_or_else(|| DeckError::Unfilled {
                        file: file.to_string(),
                        line: lineno,
                        hole: name.to_string(),
                    })?;
                    if value.contains('\n') || value.contains('\r') {
                        return Err(garbled(format!("value of `{name}` holds a line break")));
                    }
                    out.push_str(&rest[..o]);
                    out.push_str(value);
                    used.insert(name.to_string());
                    rest = &after[end + 2..];
                }
            }
        }
    }
    if let Some(var) = vars.keys().find(|k| !used.contains(*k)) {
        return Err(DeckError::Unused { file: file.to_string(), var: var.clone() });
    }
    Ok(out)
}

/// A SPICE number: digits with an optional exponent, then an optional scale suffix
/// (f p n u m k meg g t, any case) and optional unit letters, as SPICE reads them.
pub fn parse_spice_number(s: &str) -> Option<f64> {
    let t = s.trim();
    let b = t.as_bytes();
    let mut i = 0;
    if i < b.len() && (b[i] == b'+' || b[i] == b'-') {
        i += 1;
    }
    let mant_start = i;
    while i < b.len() && b[i].is_ascii_digit() {
        i += 1;
    }
    if i < b.len() && b[i] == b'.' {
        i += 1;
        while i < b.len() && b[i].is_ascii_digit() {
            i += 1;
        }
    }
    if !t[mant_start..i].bytes().any(|c| c.is_ascii_digit()) {
        return None;
    }
    // exponent: e or E followed by an optional sign and at least one digit
    if i < b.len() && (b[i] == b'e' || b[i] == b'E') {
        let mut j = i + 1;
        if j < b.len() && (b[j] == b'+' || b[j] == b'-') {
            j += 1;
        }
        let d0 = j;
        while j < b.len() && b[j].is_ascii_digit() {
            j += 1;
        }
        if j > d0 {
            i = j;
        }
    }
    let value: f64 = t[..i].parse().ok()?;
    let tail = t[i..].to_ascii_lowercase();
    if !tail.chars().all(|c| c.is_ascii_alphabetic()) {
        return None;
    }
    let (scale, unit) = if let Some(u) = tail.strip_prefix("meg") {
        (1e6, u)
    } else if let Some(u) = tail.strip_prefix("mil") {
        (25.4e-6, u)
    } else {
        match tail.chars().next() {
            None => (1.0, ""),
            Some(c) => {
                let s = match c {
                    'f' => 1e-15,
                    'p' => 1e-12,
                    'n' => 1e-9,
                    'u' => 1e-6,
                    'm' => 1e-3,
                    'k' => 1e3,
                    'g' => 1e9,
                    't' => 1e12,
                    _ => 1.0,
                };
                if s == 1.0 { (1.0, tail.as_str()) } else { (s, &tail[1..]) }
            }
        }
    };
    // unit letters after the scale are ignored, as SPICE does
    debug_assert!(unit.chars().all(|c| c.is_ascii_alphabetic()));
    let v = value * scale;
    v.is_finite().then_some(v)
}

/// The device and wiring block of a deck: element or instance name (lower case) ->
/// parameter name (lower case) or "value" -> number. Node names are not compared.
pub fn device_lines(deck_text: &str) -> Result<BTreeMap<String, BTreeMap<String, f64>>, DeckError> {
    let lines: Vec<&str> = deck_text.lines().collect();
    let find = |mark: &str| -> Result<usize, DeckError> {
        let hits: Vec<usize> = (0..lines.len()).filter(|&i| lines[i].trim().eq_ignore_ascii_case(mark)).collect();
        match hits.as_slice() {
            [one] => Ok(*one),
            [] => Err(DeckError::Block { msg: format!("no line `{mark}`") }),
            _ => Err(DeckError::Block {
                msg: format!("`{mark}` appears {} times (lines {:?})", hits.len(), hits.iter().map(|h| h + 1).collect::<Vec<_>>()),
            }),
        }
    };
    let b = find(BEGIN_MARK)?;
    let e = find(END_MARK)?;
    if e <= b {
        return Err(DeckError::Block { msg: format!("`{END_MARK}` (line {}) is not after `{BEGIN_MARK}` (line {})", e + 1, b + 1) });
    }
    // Join continuation lines ('+') onto the card before them.
    let mut cards: Vec<(usize, String)> = Vec::new();
    for (k, raw) in lines.iter().enumerate().take(e).skip(b + 1) {
        let lineno = k + 1;
        let t = raw.trim();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        if let Some(cont) = t.strip_prefix('+') {
            match cards.last_mut() {
                Some((_, card)) => {
                    card.push(' ');
                    card.push_str(cont);
                }
                None => {
                    return Err(DeckError::Line { line: lineno, text: t.into(), msg: "continuation with no card before it".into() });
                }
            }
            continue;
        }
        cards.push((lineno, t.to_string()));
    }
    if cards.is_empty() {
        return Err(DeckError::Block { msg: "the device and wiring block holds no line".into() });
    }
    let mut out: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    for (lineno, card) in cards {
        let line_err = |msg: String| DeckError::Line { line: lineno, text: card.clone(), msg };
        // strip an end-of-line comment
        let body = card.split(['$', ';']).next().unwrap_or("").trim().to_string();
        // "k = v" -> "k=v"
        let mut norm = body.clone();
        while norm.contains(" =") || norm.contains("= ") {
            norm = norm.replace(" =", "=").replace("= ", "=");
        }
        let toks: Vec<&str> = norm.split_whitespace().collect();
        if toks.is_empty() {
            return Err(line_err("no element name before the comment".into()));
        }
        let name = toks[0].to_ascii_lowercase();
        let kind = name.chars().next().unwrap();
        let mut params = BTreeMap::new();
        let put = |params: &mut BTreeMap<String, f64>, k: String, v: f64| -> Result<(), DeckError> {
            if params.insert(k.clone(), v).is_some() {
                return Err(line_err(format!("parameter `{k}` given twice")));
            }
            Ok(())
        };
        let kv = |tok: &str| -> Result<(String, f64), DeckError> {
            let (k, v) = tok.split_once('=').unwrap();
            if k.is_empty() {
                return Err(line_err(format!("`{tok}`: no parameter name")));
            }
            let x = parse_spice_number(v).ok_or_else(|| line_err(format!("`{tok}`: `{v}` is not a number")))?;
            Ok((k.to_ascii_lowercase(), x))
        };
        match kind {
            'r' | 'l' | 'c' => {
                if toks.len() < 4 {
                    return Err(line_err("an R, L or C card needs two nodes and a value".into()));
                }
                if toks[1].contains('=') || toks[2].contains('=') || toks[3].contains('=') {
                    return Err(line_err("an R, L or C card needs two nodes and a value".into()));
                }
                let v = parse_spice_number(toks[3]).ok_or_else(|| line_err(format!("`{}` is not a number", toks[3])))?;
                put(&mut params, "value".into(), v)?;
                for tok in &toks[4..] {
                    if !tok.contains('=') {
                        return Err(line_err(format!("`{tok}`: expected name=value")));
                    }
                    let (k, x) = kv(tok)?;
                    put(&mut params, k, x)?;
                }
            }
            'x' => {
                let first_kv = toks.iter().position(|t| t.contains('=')).unwrap_or(toks.len());
                if first_kv < 3 {
                    return Err(line_err("an instance card needs nodes and a subcircuit name".into()));
                }
                for tok in &toks[first_kv..] {
                    if !tok.contains('=') {
                        return Err(line_err(format!("`{tok}`: expected name=value after the subcircuit name")));
                    }
                    let (k, x) = kv(tok)?;
                    put(&mut params, k, x)?;
                }
            }
            _ => return Err(line_err(format!("element kind `{kind}` is not read (R, L, C, X)"))),
        }
        if out.insert(name.clone(), params).is_some() {
            return Err(line_err(format!("element `{name}` appears twice in the block")));
        }
    }
    Ok(out)
}

/// Nx, le and we of the one subcircuit instance in the device and wiring block.
pub fn instance_geometry(deck_text: &str) -> Result<(u32, f64, f64), DeckError> {
    let block = device_lines(deck_text)?;
    let inst: Vec<(&String, &BTreeMap<String, f64>)> = block.iter().filter(|(n, _)| n.starts_with('x')).collect();
    let (name, p) = match inst.as_slice() {
        [one] => *one,
        [] => return Err(DeckError::Block { msg: "no device instance (X card) in the device and wiring block".into() }),
        _ => {
            return Err(DeckError::Block {
                msg: format!(
                    "{} instances in the device and wiring block ({}); one is expected",
                    inst.len(),
                    inst.iter().map(|(n, _)| n.as_str()).collect::<Vec<_>>().join(", ")
                ),
            });
        }
    };
    let get = |k: &str| {
        p.get(k).copied().ok_or_else(|| DeckError::Block { msg: format!("instance `{name}` has no parameter `{k}`") })
    };
    let nx = get("nx")?;
    if !(nx >= 1.0 && (nx - nx.round()).abs() <= 1e-9 && nx <= u32::MAX as f64) {
        return Err(DeckError::Block { msg: format!("instance `{name}`: nx = {nx} is not a whole number of emitters") });
    }
    let le = get("le")?;
    let we = get("we")?;
    if !(le > 0.0 && we > 0.0) {
        return Err(DeckError::Block { msg: format!("instance `{name}`: le = {le}, we = {we} must be above zero") });
    }
    Ok((nx.round() as u32, le, we))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn vars(kv: &[(&str, &str)]) -> BTreeMap<String, String> {
        kv.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect()
    }

    #[test]
    fn fills_holes() {
        let t = "R1 a b {{r}}\nC1 a 0 {{c}} $ {{r}}\n";
        let s = render_text(t, "t", &vars(&[("r", "1"), ("c", "2e-15")])).unwrap();
        assert_eq!(s, "R1 a b 1\nC1 a 0 2e-15 $ 1\n");
    }

    #[test]
    fn refuses_unfilled_and_unused() {
        let t = "R1 a b {{r}}\nC1 a 0 {{c}}\n";
        let e = render_text(t, "t.sp.tpl", &vars(&[("r", "1")])).unwrap_err().to_string();
        assert!(e.contains("t.sp.tpl: line 2") && e.contains("`{{c}}`"), "{e}");
        let e = render_text(t, "t.sp.tpl", &vars(&[("r", "1"), ("c", "1"), ("x", "1")])).unwrap_err().to_string();
        assert!(e.contains("`x` fills no hole"), "{e}");
    }

    #[test]
    fn refuses_garbled_holes() {
        for (t, want) in [
            ("R1 a b {{r\n", "no `}}`"),
            ("R1 a b r}}\n", "`}}` with no `{{`"),
            ("R1 a b {{r x}}\n", "not a hole name"),
            ("R1 a b {{}}\n", "not a hole name"),
        ] {
            let e = render_text(t, "g", &vars(&[("r", "1")])).unwrap_err().to_string();
            assert!(e.contains("g: line 1") && e.contains(want), "{t:?}: {e}");
        }
        // a value with a line break would add a card
        let e = render_text("R1 a b {{r}}\n", "g", &vars(&[("r", "1\nR2 a 0 1")])).unwrap_err().to_string();
        assert!(e.contains("line break"), "{e}");
    }

    #[test]
    fn numbers_keep_17_digits() {
        let x = 0.1 + 0.2;
        assert_eq!(num(x).parse::<f64>().unwrap(), x);
        assert_eq!(num(0.5), "5.0000000000000000e-1");
        assert_eq!(num(2e-5), "2.0000000000000002e-5");
    }

    #[test]
    fn spice_numbers() {
        let cases = [
            ("1", 1.0),
            ("2.5e-15", 2.5e-15),
            ("8f", 8e-15),
            ("3p", 3e-12),
            ("30pH", 30e-12),
            ("1.5n", 1.5e-9),
            ("2u", 2e-6),
            ("4m", 4e-3),
            ("4M", 4e-3),
            ("1meg", 1e6),
            ("1MEG", 1e6),
            ("2k", 2e3),
            ("1g", 1e9),
            ("1t", 1e12),
            ("4ohm", 4.0),
            ("-0.5", -0.5),
            ("1e3k", 1e6),
            (".5", 0.5),
        ];
        for (s, v) in cases {
            let got = parse_spice_number(s).unwrap_or_else(|| panic!("{s}"));
            assert!((got - v).abs() <= 1e-12 * v.abs(), "{s}: {got} != {v}");
        }
        for s in ["", "x", "1.2.3", "{r}", "'1*2'", "1e", "e3", "1-2", "1p5"] {
            // "1e" parses as 1 with unit letter e (SPICE reads it so); the others are refused
            if s == "1e" {
                assert_eq!(parse_spice_number(s), Some(1.0));
                continue;
            }
            assert_eq!(parse_spice_number(s), None, "{s}");
        }
    }

    const DECK: &str = "* t\nvb b 0 dc 0\n* begin device and wiring\nCpbe b 0 8e-15\nLB b b1 30p\nRwb b1 bd 4\nxq cd bd ed bn npn13G2 Nx=2 le=0.9u\n+ we = 7e-8\n* end device and wiring\n.end\n";

    #[test]
    fn reads_device_lines() {
        let d = device_lines(DECK).unwrap();
        assert_eq!(d.len(), 4);
        assert_eq!(d["cpbe"]["value"], 8e-15);
        assert_eq!(d["lb"]["value"], 30e-12);
        assert_eq!(d["xq"]["nx"], 2.0);
        assert_eq!(d["xq"]["we"], 7e-8);
        let (nx, le, we) = instance_geometry(DECK).unwrap();
        assert_eq!((nx, le, we), (2, 0.9e-6, 7e-8));
    }

    #[test]
    fn refuses_bad_blocks() {
        let cases = [
            (DECK.replace("* begin device and wiring\n", ""), "no line `* begin"),
            (DECK.replace("* end device and wiring\n", ""), "no line `* end"),
            (DECK.replace("Rwb b1 bd 4", "Rwb b1 bd {r}"), "line 6"),
            (DECK.replace("Rwb b1 bd 4", "Rwb b1 bd"), "two nodes and a value"),
            (DECK.replace("Rwb b1 bd 4", "Cpbe b1 bd 4"), "appears twice"),
            (DECK.replace("Rwb b1 bd 4", "qx c b e npn"), "kind `q`"),
            (DECK.replace("Nx=2", "Nx=2 Nx=3"), "given twice"),
            (format!("{DECK}* begin device and wiring\n"), "appears 2 times"),
        ];
        for (deck, want) in cases {
            let e = device_lines(&deck).unwrap_err().to_string();
            assert!(e.contains(want), "want {want}: {e}");
        }
        let e = instance_geometry(&DECK.replace("Nx=2", "Nx=2.5")).unwrap_err().to_string();
        assert!(e.contains("whole number"), "{e}");
        let e = instance_geometry(&DECK.replace(" le=0.9u", "")).unwrap_err().to_string();
        assert!(e.contains("no parameter `le`"), "{e}");
        let two = DECK.replace("* end device", "xq2 a b c d npn13G2 Nx=1 le=1u we=1u\n* end device");
        let e = instance_geometry(&two).unwrap_err().to_string();
        assert!(e.contains("2 instances"), "{e}");
    }
}
