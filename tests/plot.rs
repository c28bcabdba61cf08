//! The report's SVG plots (src/plot.rs, src/report.rs): each plot file is well-formed XML with
//! an svg root and holds one named series per data set; a histogram's counts add up to its
//! points; an empty data set is refused by name, never drawn as empty; a value that is not
//! finite fails by name. Then the shipped configuration's plots, written beside its report.

use radiohbt_extract::config::Config;
use radiohbt_extract::extract::{NamedFit, delay};
use radiohbt_extract::fit::fit_line;
use radiohbt_extract::pipeline::{self, Run};
use radiohbt_extract::plot::{self, H21Set, HIST_BINS, Kind, LineSet, PlotError, Trace};
use radiohbt_extract::runs::RunCtx;
use radiohbt_extract::twoport::C64;
use std::path::{Path, PathBuf};

// ---------------------------------------------------------------------------------------------
// A strict reader of well-formed XML, enough for SVG: elements, attributes in quotes, text,
// comments, a prolog; the five named entities and character references. Anything else fails.

#[derive(Debug, Clone, PartialEq)]
enum Node {
    El(El),
    Text(String),
}

#[derive(Debug, Clone, PartialEq)]
struct El {
    name: String,
    attrs: Vec<(String, String)>,
    children: Vec<Node>,
}

impl El {
    fn attr(&self, k: &str) -> Option<&str> {
        self.attrs.iter().find(|(n, _)| n == k).map(|(_, v)| v.as_str())
    }

    fn elements(&self) -> impl Iterator<Item = &El> {
        self.children.iter().filter_map(|n| if let Node::El(e) = n { Some(e) } else { None })
    }

    fn text(&self) -> String {
        self.children.iter().map(|n| if let Node::Text(t) = n { t.as_str() } else { "" }).collect()
    }

    /// Every element below this one (depth first), this one not included.
    fn descendants(&self) -> Vec<&El> {
        let mut out = Vec::new();
        for e in self.elements() {
            out.push(e);
            out.extend(e.descendants());
        }
        out
    }
}

struct Reader<'a> {
    s: &'a str,
    i: usize,
}

fn is_name_start(c: char) -> bool {
    c.is_ascii_alphabetic() || c == '_' || c == ':'
}

fn is_name_char(c: char) -> bool {
    is_name_start(c) || c.is_ascii_digit() || c == '-' || c == '.'
}

impl<'a> Reader<'a> {
    fn rest(&self) -> &'a str {
        &self.s[self.i..]
    }

    fn err<T>(&self, msg: &str) -> Result<T, String> {
        Err(format!("XML at byte {}: {msg}", self.i))
    }

    fn skip_ws(&mut self) {
        while let Some(c) = self.rest().chars().next() {
            if c.is_whitespace() {
                self.i += c.len_utf8();
            } else {
                break;
            }
        }
    }

    fn name(&mut self) -> Result<String, String> {
        let r = self.rest();
        let mut n = 0;
        for (k, c) in r.char_indices() {
            if (k == 0 && is_name_start(c)) || (k > 0 && is_name_char(c)) {
                n = k + c.len_utf8();
            } else {
                break;
            }
        }
        if n == 0 {
            return self.err("a name is expected");
        }
        self.i += n;
        Ok(r[..n].to_string())
    }

    /// Text or an attribute value with its entities decoded; a bare `&` or an unknown entity
    /// fails.
    fn decode(&self, raw: &str) -> Result<String, String> {
        let mut out = String::new();
        let mut r = raw;
        while let Some(k) = r.find('&') {
            out.push_str(&r[..k]);
            let end = r[k..].find(';').ok_or_else(|| format!("XML: `&` without `;` in `{raw}`"))? + k;
            let ent = &r[k + 1..end];
            let c = match ent {
                "amp" => '&',
                "lt" => '<',
                "gt" => '>',
                "quot" => '"',
                "apos" => '\'',
                _ if ent.starts_with("#x") => u32::from_str_radix(&ent[2..], 16).ok().and_then(char::from_u32).ok_or_else(|| format!("XML: bad reference &{ent};"))?,
                _ if ent.starts_with('#') => ent[1..].parse::<u32>().ok().and_then(char::from_u32).ok_or_else(|| format!("XML: bad reference &{ent};"))?,
                _ => return Err(format!("XML: unknown entity &{ent};")),
            };
            out.push(c);
            r = &r[end + 1..];
        }
        out.push_str(r);
        Ok(out)
    }

    fn element(&mut self) -> Result<El, String> {
        if !self.rest().starts_with('<') {
            return self.err("`<` expected");
        }
        self.i += 1;
        let name = self.name()?;
        let mut attrs: Vec<(String, String)> = Vec::new();
        loop {
            let before = self.i;
            self.skip_ws();
            let r = self.rest();
            if r.starts_with("/>") {
                self.i += 2;
                return Ok(El { name, attrs, children: vec![] });
            }
            if r.starts_with('>') {
                self.i += 1;
                break;
            }
            if self.i == before {
                return self.err("white space expected between attributes");
            }
            let k = self.name()?;
            if !self.rest().starts_with('=') {
                return self.err(&format!("`=` expected after attribute {k}"));
            }
            self.i += 1;
            let q = self.rest().chars().next().unwrap_or(' ');
            if q != '"' && q != '\'' {
                return self.err(&format!("attribute {k}: value not in quotes"));
            }
            self.i += 1;
            let end = self.rest().find(q).ok_or_else(|| format!("XML: attribute {k}: unclosed value"))?;
            let raw = &self.rest()[..end];
            if raw.contains('<') {
                return self.err(&format!("attribute {k}: `<` in the value"));
            }
            let v = self.decode(raw)?;
            self.i += end + 1;
            if attrs.iter().any(|(n, _)| *n == k) {
                return self.err(&format!("attribute {k} twice"));
            }
            attrs.push((k, v));
        }
        let mut children = Vec::new();
        loop {
            let r = self.rest();
            if r.is_empty() {
                return self.err(&format!("element {name} is not closed"));
            }
            if r.starts_with("</") {
                self.i += 2;
                let close = self.name()?;
                self.skip_ws();
                if close != name || !self.rest().starts_with('>') {
                    return self.err(&format!("</{close}> closes <{name}>"));
                }
                self.i += 1;
                return Ok(El { name, attrs, children });
            }
            if r.starts_with("<!--") {
                let end = r.find("-->").ok_or_else(|| "XML: unclosed comment".to_string())?;
                self.i += end + 3;
                continue;
            }
            if r.starts_with('<') {
                children.push(Node::El(self.element()?));
                continue;
            }
            let end = r.find('<').unwrap_or(r.len());
            let t = self.decode(&r[..end])?;
            self.i += end;
            children.push(Node::Text(t));
        }
    }
}

/// Parses a whole document: an optional prolog and comments, one root element, nothing after
/// it but white space and comments.
fn parse_xml(s: &str) -> Result<El, String> {
    let mut r = Reader { s, i: 0 };
    r.skip_ws();
    if r.rest().starts_with("<?xml") {
        let end = r.rest().find("?>").ok_or("XML: unclosed prolog")?;
        r.i += end + 2;
    }
    loop {
        r.skip_ws();
        if r.rest().starts_with("<!--") {
            let end = r.rest().find("-->").ok_or("XML: unclosed comment")?;
            r.i += end + 3;
        } else {
            break;
        }
    }
    let root = r.element()?;
    loop {
        r.skip_ws();
        if r.rest().starts_with("<!--") {
            let end = r.rest().find("-->").ok_or("XML: unclosed comment")?;
            r.i += end + 3;
        } else {
            break;
        }
    }
    if !r.rest().is_empty() {
        return r.err("content after the root element");
    }
    Ok(root)
}

/// A plot document: well-formed, an `svg` root in the SVG namespace with its size, one frame
/// group first; returns the names of its series groups in order, each with its `<title>` equal
/// to its name and something drawn in it.
fn series_of(svg: &str) -> Vec<String> {
    let root = parse_xml(svg).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(root.name, "svg");
    assert_eq!(root.attr("xmlns"), Some("http://www.w3.org/2000/svg"));
    assert!(root.attr("width").is_some() && root.attr("height").is_some() && root.attr("viewBox").is_some());
    let groups: Vec<&El> = root.elements().filter(|e| e.name == "g").collect();
    assert_eq!(groups.first().and_then(|g| g.attr("class")), Some("frame"), "the frame group comes first");
    let mut names = Vec::new();
    for g in groups.iter().filter(|g| g.attr("class") == Some("series")) {
        let name = g.attr("data-series").expect("a series group names its data set").to_string();
        let title = g.elements().find(|e| e.name == "title").map(|t| t.text());
        assert_eq!(title.as_deref(), Some(name.as_str()), "series {name}: its <title>");
        assert!(g.descendants().iter().any(|e| matches!(e.name.as_str(), "circle" | "polyline" | "rect")), "series {name}: nothing drawn");
        names.push(name);
    }
    // No series group nested anywhere else.
    let all = root.descendants().iter().filter(|e| e.attr("data-series").is_some()).count();
    assert_eq!(all, names.len());
    names
}

#[test]
fn the_xml_reader_refuses_garbled_documents() {
    assert!(parse_xml("<svg a=\"1\"><g b='x &amp; y'>t &lt; u</g><!-- c --></svg>\n").is_ok());
    for (bad, what) in [
        ("<svg><g></svg>", "closes"),
        ("<svg a=1></svg>", "not in quotes"),
        ("<svg>a & b</svg>", "without `;`"),
        ("<svg>&foo;</svg>", "unknown entity"),
        ("<svg></svg><svg></svg>", "after the root"),
        ("<svg></svg>text", "after the root"),
        ("<svg><g>", "not closed"),
        ("<svg a=\"1\" a=\"2\"/>", "twice"),
        ("<svg a=\"<\"/>", "`<` in the value"),
        ("<svg a=\"1\"b=\"2\"/>", "white space"),
        ("", "`<` expected"),
    ] {
        let e = parse_xml(bad).unwrap_err();
        assert!(e.contains(what), "{bad}: {e}");
    }
}

// ---------------------------------------------------------------------------------------------
// Synthetic data sets.

/// A line y = a x + b + a small ripple over x = 1..=n, its window the first `win` points.
fn fit(name: &str, a: f64, b: f64, n: usize, win: usize) -> NamedFit {
    let x: Vec<f64> = (1..=n).map(|k| k as f64 * 1e-23).collect();
    let y: Vec<f64> = x.iter().enumerate().map(|(k, x)| a * x + b + 1e-3 * ((k % 3) as f64 - 1.0)).collect();
    let l = fit_line(&x[..win], &y[..win]).unwrap();
    let mask: Vec<bool> = (0..n).map(|k| k < win).collect();
    NamedFit::new(name, "1/w^2 (s^2)", "Re(Z12) (Ohm)", "first points".into(), &l, "intercept").with_data("test", &x, &y, &mask).unwrap()
}

#[test]
fn a_line_plot_holds_one_named_series_per_data_set() {
    let (f1, f2) = (fit("cold Re(Z12)", 2e22, 31.5, 12, 8), fit("cold Re(Z12)", -1e22, 15.5, 9, 5));
    // A label with characters that XML escapes reads back as it was.
    let odd = "ic=2e-5 <a> & \"b\"";
    let svg = plot::line_svg("cold Re(Z12)", &[LineSet { label: "cold", fit: &f1 }, LineSet { label: odd, fit: &f2 }]).unwrap();
    assert_eq!(series_of(&svg), ["cold", odd]);
    // Each set draws its points (in and out of the window told apart) and its line.
    let root = parse_xml(&svg).unwrap();
    let g = root.elements().find(|e| e.attr("data-series") == Some("cold")).unwrap();
    let circles: Vec<&El> = g.descendants().into_iter().filter(|e| e.name == "circle").collect();
    // 12 points and the legend's marker.
    assert_eq!(circles.len(), 13);
    assert_eq!(circles.iter().filter(|c| c.attr("fill") == Some("none")).count(), 4, "4 points outside the window, hollow");
    assert!(g.descendants().iter().any(|e| e.name == "polyline"));
    // One data set alone: one series.
    assert_eq!(series_of(&plot::line_svg("one", &[LineSet { label: "cold", fit: &f1 }]).unwrap()), ["cold"]);
}

#[test]
fn an_empty_data_set_or_no_data_set_is_refused_by_name() {
    let full = fit("x", 1e22, 3.0, 6, 5);
    let mut empty = full.clone();
    empty.points.clear();
    for sets in [[LineSet { label: "ic=4e-5", fit: &empty }, LineSet { label: "ic=2e-5", fit: &full }], [LineSet { label: "ic=2e-5", fit: &full }, LineSet { label: "ic=4e-5", fit: &empty }]] {
        let e = plot::line_svg("Fig. 7", &sets).unwrap_err();
        assert_eq!(e, PlotError::Empty { plot: "Fig. 7".into(), set: "ic=4e-5".into() });
        assert!(e.to_string().contains("`ic=4e-5` is empty"), "{e}");
    }
    assert_eq!(plot::line_svg("Fig. 7", &[]).unwrap_err(), PlotError::NoSets { plot: "Fig. 7".into() });
    let e = plot::z_svg("Z11", &[Trace { label: "reference ic=2e-5", freqs: &[], z: &[], kind: Kind::Data, colour: 0 }]).unwrap_err();
    assert!(matches!(&e, PlotError::Empty { set, .. } if set == "reference ic=2e-5"), "{e}");
    assert!(matches!(plot::z_svg("Z11", &[]), Err(PlotError::NoSets { .. })));
    let e = plot::histogram("Z11", "unseen points", &[], 5.0).unwrap_err();
    assert_eq!(e, PlotError::Empty { plot: "Z11".into(), set: "unseen points".into() });
    assert!(plot::histogram_svg("Z11", "unseen points", &[], 5.0).is_err());
}

#[test]
fn a_nan_in_the_data_fails_by_name() {
    let good = fit("x", 1e22, 3.0, 6, 5);
    for (k, on_x) in [(0, true), (5, false), (3, true)] {
        let mut bad = good.clone();
        if on_x {
            bad.points[k].x = f64::NAN;
        } else {
            bad.points[k].y = f64::INFINITY;
        }
        let e = plot::line_svg("p", &[LineSet { label: "ok", fit: &good }, LineSet { label: "ic=8e-5", fit: &bad }]).unwrap_err();
        let what = format!("{}[{k}]", if on_x { "x" } else { "y" });
        assert!(matches!(&e, PlotError::NotFinite { set, what: w, .. } if set == "ic=8e-5" && *w == what), "{e}");
        assert!(e.to_string().contains(&format!("`ic=8e-5`: {what} = ")), "{e}");
    }
    let mut bad = good.clone();
    bad.slope = f64::NAN;
    assert!(matches!(plot::line_svg("p", &[LineSet { label: "s", fit: &bad }]), Err(PlotError::NotFinite { what, .. }) if what == "slope"));
    // Z: a NaN in a value, and a value that a log axis can't hold.
    let f = [1e10, 2e10, 3e10];
    let z = [C64::new(1.0, 2.0), C64::new(f64::NAN, 0.0), C64::new(1.0, 0.0)];
    let e = plot::z_svg("Z21", &[Trace { label: "rebuilt ic=3e-4", freqs: &f, z: &z, kind: Kind::Model, colour: 1 }]).unwrap_err();
    assert!(matches!(&e, PlotError::NotFinite { set, what, .. } if set == "rebuilt ic=3e-4" && what == "Re Z[1]"), "{e}");
    let z0 = [C64::new(1.0, 2.0), C64::new(0.0, 0.0), C64::new(1.0, 0.0)];
    let e = plot::z_svg("Z21", &[Trace { label: "r", freqs: &f, z: &z0, kind: Kind::Model, colour: 1 }]).unwrap_err();
    assert!(e.to_string().contains("|Z[1]| = 0 Ohm is not above 0"), "{e}");
    let e = plot::z_svg("Z21", &[Trace { label: "r", freqs: &f, z: &z0[..2], kind: Kind::Model, colour: 1 }]).unwrap_err();
    assert!(e.to_string().contains("3 frequencies against 2 values"), "{e}");
    // Histogram: a NaN, and an error below 0.
    let e = plot::histogram("Z33", "unseen points", &[0.1, f64::NAN], 5.0).unwrap_err();
    assert!(matches!(&e, PlotError::NotFinite { what, .. } if what == "value[1]"), "{e}");
    let e = plot::histogram("Z33", "unseen points", &[0.1, -0.2], 5.0).unwrap_err();
    assert!(e.to_string().contains("value[1] = -0.2 is below 0"), "{e}");
}

#[test]
fn a_window_count_other_than_the_fits_is_refused() {
    let f = fit("x", 1e22, 3.0, 8, 6);
    let mut g = f.clone();
    g.points[7].in_window = true;
    let e = plot::line_svg("p", &[LineSet { label: "ic=1e-3", fit: &g }]).unwrap_err();
    assert!(e.to_string().contains("7 points in the window against the fit's n = 6"), "{e}");
    // The builder refuses it first, and lengths that differ.
    let x = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0];
    let l = fit_line(&x[..5], &x[..5]).unwrap();
    let nf = || NamedFit::new("n", "x", "y", "w".into(), &l, "values");
    let e = nf().with_data("hot", &x, &x, &[true; 6]).unwrap_err().to_string();
    assert!(e.contains("fit n: plot data: 6 points marked in the window against the fit's 5"), "{e}");
    let e = nf().with_data("hot", &x, &x[..5], &[true, true, true, true, true, false]).unwrap_err().to_string();
    assert!(e.contains("6 abscissae, 5 ordinates, 6 window marks"), "{e}");
    assert_eq!(nf().with_data("hot", &x, &x, &[true, true, true, true, true, false]).unwrap().points.len(), 6);
}

#[test]
fn axis_labels_that_differ_between_sets_are_refused() {
    let f = fit("x", 1e22, 3.0, 6, 5);
    let mut g = f.clone();
    g.x_label = "w^2 (rad^2/s^2)".into();
    let e = plot::line_svg("p", &[LineSet { label: "a", fit: &f }, LineSet { label: "b", fit: &g }]).unwrap_err();
    assert!(matches!(&e, PlotError::Data { set, .. } if set == "b"), "{e}");
}

#[test]
fn a_histograms_counts_add_up_to_its_points() {
    // 467 errors spread from 0 to 2.7 %, and a few past the bound.
    let mut v: Vec<f64> = (0..467).map(|k| 2.7 * ((k * 37 % 467) as f64 / 466.0)).collect();
    let h = plot::histogram("Z22", "unseen points", &v, 5.0).unwrap();
    assert_eq!(h.counts.iter().sum::<usize>(), 467);
    assert_eq!((h.counts.len(), h.edges.len(), h.above), (HIST_BINS, HIST_BINS + 1, 0));
    assert_eq!(h.edges[HIST_BINS], 5.0);
    v.extend([5.0, 5.0 * (1.0 + 1e-12), 7.25]);
    let h = plot::histogram("Z22", "unseen points", &v, 5.0).unwrap();
    assert_eq!(h.counts.iter().sum::<usize>(), 470);
    // Just past the bound counts as above it; on the bound does not.
    assert_eq!(h.above, 2);
    assert_eq!(h.edges[HIST_BINS], 7.25);
    // The worst is the greatest whatever the order.
    let mut r = v.clone();
    r.reverse();
    assert_eq!(plot::histogram("Z22", "unseen points", &r, 5.0).unwrap().worst, 7.25);
    assert_eq!(h.worst, 7.25);
    // The SVG: one series, the counts in its note.
    let (svg, h2) = plot::histogram_svg("Z22 errors", "unseen points", &v, 5.0).unwrap();
    assert_eq!(h2, h);
    assert_eq!(series_of(&svg), ["unseen points"]);
    assert!(svg.contains("470 points, worst 7.2500 %, 2 above the bound"), "{svg}");
    // A bound not above 0 is refused.
    assert!(plot::histogram("Z22", "unseen points", &v, 0.0).is_err());
    assert!(plot::histogram("Z22", "unseen points", &v, f64::NAN).is_err());
}

#[test]
fn a_z_plot_holds_one_series_per_trace() {
    let f: Vec<f64> = (0..59).map(|k| 1e10 * 10f64.powf(k as f64 / 40.0)).collect();
    let zr: Vec<C64> = f.iter().map(|f| C64::new(30.0, -1e13 / f)).collect();
    let zn: Vec<C64> = zr.iter().map(|z| z * 1.01).collect();
    let t = [
        Trace { label: "reference ic=2e-5", freqs: &f, z: &zr, kind: Kind::Data, colour: 0 },
        Trace { label: "rebuilt ic=2e-5", freqs: &f, z: &zn, kind: Kind::Model, colour: 0 },
        Trace { label: "reference ic=2.5e-3", freqs: &f, z: &zn, kind: Kind::Data, colour: 1 },
    ];
    let svg = plot::z_svg("Z11: rebuilt against reference", &t).unwrap();
    assert_eq!(series_of(&svg), ["reference ic=2e-5", "rebuilt ic=2e-5", "reference ic=2.5e-3"]);
}

// ---------------------------------------------------------------------------------------------
// The delay lines and the |h21| plot.

/// The points of an SVG `points` attribute.
fn points_of(s: &str) -> Vec<(i64, i64)> {
    s.split_whitespace()
        .map(|p| {
            let (x, y) = p.split_once(',').unwrap();
            (x.parse().unwrap(), y.parse().unwrap())
        })
        .collect()
}

/// The pixel row of 0 dB: the frame's horizontal black polyline that is not the x axis (the
/// axis is the lowest; 0 dB lies above it, the y range being padded below 0).
fn zero_db_y(root: &El) -> i64 {
    let frame = root.elements().find(|e| e.attr("class") == Some("frame")).unwrap();
    let mut rows: Vec<i64> = frame
        .descendants()
        .into_iter()
        .filter(|e| e.name == "polyline" && e.attr("stroke") == Some("#000000"))
        .map(|e| points_of(e.attr("points").unwrap()))
        .filter(|p| p.len() == 2 && p[0].1 == p[1].1 && p[1].0 - p[0].0 > 300)
        .map(|p| p[0].1)
        .collect();
    rows.sort();
    assert_eq!(rows.len(), 2, "the x axis and the 0 dB line: {rows:?}");
    rows[0]
}

/// In the series `label` of an |h21| plot: the end of its thin line (the extrapolation) and the
/// centre of its cross (two crossing lines).
fn extrapolation_end(root: &El, label: &str) -> ((i64, i64), (i64, i64)) {
    let g = root.elements().find(|e| e.attr("data-series") == Some(label)).unwrap();
    let thin: Vec<Vec<(i64, i64)>> = g
        .descendants()
        .into_iter()
        .filter(|e| e.name == "polyline" && e.attr("stroke-width") == Some("1"))
        .map(|e| points_of(e.attr("points").unwrap()))
        .collect();
    assert_eq!(thin.len(), 1, "{label}: one extrapolation");
    let lines: Vec<&El> = g.descendants().into_iter().filter(|e| e.name == "line").collect();
    assert_eq!(lines.len(), 2, "{label}: the cross");
    let c = |e: &El, a: &str, b: &str| (e.attr(a).unwrap().parse::<i64>().unwrap() + e.attr(b).unwrap().parse::<i64>().unwrap()) / 2;
    (*thin[0].last().unwrap(), (c(lines[0], "x1", "x2"), c(lines[0], "y1", "y2")))
}

/// h21 of a single pole, beta0/(1 + j f/fbeta), on 20 points a decade from 0.1 GHz to 1 THz.
fn pole_h21(beta0: f64, fbeta: f64) -> Vec<(f64, C64)> {
    radiohbt_extract::config::log_grid(1e8, 1e12, 20).into_iter().map(|f| (f, beta0 / C64::new(1.0, f / fbeta))).collect()
}

#[test]
fn the_h21_plot_draws_each_extrapolation_to_0_db_at_its_ft() {
    let a = delay::ft("ic=2e-5", &pole_h21(420.0, 0.06e9)).unwrap();
    let b = delay::ft("ic=2.5e-3", &pole_h21(380.0, 0.6e9)).unwrap();
    // Every point from the sweep's start is in the data, the window's marked.
    for f in [&a, &b] {
        assert_eq!(f.line.points.len(), 81);
        assert!(f.line.n < 81 && f.line.points.iter().filter(|p| p.in_window).count() == f.line.n);
    }
    let sets = [H21Set { label: "ic=2e-5", fit: &a.line, ft: a.ft }, H21Set { label: "ic=2.5e-3", fit: &b.line, ft: b.ft }];
    let svg = plot::h21_svg(delay::FT_H21, &sets).unwrap();
    assert_eq!(series_of(&svg), ["ic=2e-5", "ic=2.5e-3"]);
    let root = parse_xml(&svg).unwrap();
    let zero = zero_db_y(&root);
    let mut ends = Vec::new();
    for s in &sets {
        let (end, cross) = extrapolation_end(&root, s.label);
        assert_eq!((end.1, end), (zero, cross), "{}", s.label);
        ends.push(end.0);
        // Points outside the window drawn hollow.
        let g = root.elements().find(|e| e.attr("data-series") == Some(s.label)).unwrap();
        let hollow = g.descendants().into_iter().filter(|e| e.name == "circle" && e.attr("fill") == Some("none")).count();
        assert_eq!(hollow, 81 - s.fit.n, "{}", s.label);
    }
    // The higher fT lies to the right, in both orders of the sets.
    assert!(ends[1] > ends[0], "{ends:?}");
    let rev = [sets[1], sets[0]];
    let root = parse_xml(&plot::h21_svg(delay::FT_H21, &rev).unwrap()).unwrap();
    assert!(extrapolation_end(&root, "ic=2.5e-3").0 .0 > extrapolation_end(&root, "ic=2e-5").0 .0);
}

#[test]
fn an_h21_plot_refuses_an_ft_off_its_line_and_empty_or_garbled_sets_by_name() {
    let a = delay::ft("ic=2e-5", &pole_h21(420.0, 0.06e9)).unwrap();
    let lft = plot::h21_log_ft(&a.line);
    // The bound (h21_svg's doc): n + 4 roundings of numbers up to the greatest |x + y/20|.
    let big = a.line.points.iter().filter(|p| p.in_window).map(|p| (p.x + p.y / 20.0).abs()).fold(0.0, f64::max);
    let tol = (a.line.n as f64 + 4.0) * f64::EPSILON / 2.0 * big;
    let at = |ft: f64| plot::h21_svg("h21", &[H21Set { label: "ic=2e-5", fit: &a.line, ft }]);
    assert!(at(a.ft).is_ok());
    // Half the bound off: drawn; twice the bound off, either side: refused by name.
    assert!(at(10f64.powf(lft + 0.5 * tol)).is_ok());
    for off in [2.0 * tol, -2.0 * tol] {
        let e = at(10f64.powf(lft + off)).unwrap_err();
        assert!(matches!(&e, PlotError::Data { set, msg, .. } if set == "ic=2e-5" && msg.contains("not where the -20 dB/decade line")), "{e}");
    }
    assert!(matches!(at(f64::NAN), Err(PlotError::NotFinite { what, .. }) if what == "fT"));
    assert!(at(0.0).unwrap_err().to_string().contains("fT = 0 Hz is not a frequency above 0"));
    assert_eq!(plot::h21_svg("h21", &[]).unwrap_err(), PlotError::NoSets { plot: "h21".into() });
    let mut empty = a.line.clone();
    empty.points.clear();
    for sets in [
        [H21Set { label: "ic=4e-5", fit: &empty, ft: a.ft }, H21Set { label: "ic=2e-5", fit: &a.line, ft: a.ft }],
        [H21Set { label: "ic=2e-5", fit: &a.line, ft: a.ft }, H21Set { label: "ic=4e-5", fit: &empty, ft: a.ft }],
    ] {
        assert_eq!(plot::h21_svg("h21", &sets).unwrap_err(), PlotError::Empty { plot: "h21".into(), set: "ic=4e-5".into() });
    }
    let mut nan = a.line.clone();
    nan.points[80].y = f64::NAN;
    let e = plot::h21_svg("h21", &[H21Set { label: "ic=8e-5", fit: &nan, ft: a.ft }]).unwrap_err();
    assert!(matches!(&e, PlotError::NotFinite { set, what, .. } if set == "ic=8e-5" && what == "y[80]"), "{e}");
}

#[test]
fn the_delay_lines_carry_every_point_with_the_window_marked() {
    // Fig. 7 on a single pole of tau 0.5 ps: the window w tau <= 0.3 ends near 95 GHz; every
    // frequency of the grid is in the data, those past it outside the window.
    let (a0, tau) = (0.998, 0.5e-12);
    let freqs = radiohbt_extract::config::log_grid(1e9, 1e12, 20);
    let alpha: Vec<(f64, C64)> = freqs.iter().map(|&f| (f, a0 / C64::new(1.0, 2.0 * std::f64::consts::PI * f * tau))).collect();
    let f7 = delay::fig7("ic=1e-4", &alpha, tau, 0.0, a0).unwrap();
    let inside = freqs.iter().filter(|f| 2.0 * std::f64::consts::PI * *f * tau <= delay::W_TAU_MAX).count();
    for f in [&f7.magnitude, &f7.phase] {
        assert_eq!((f.points.len(), f.n, f.points.iter().filter(|p| p.in_window).count()), (freqs.len(), inside, inside), "{}", f.name);
        assert!(f.points.iter().zip(&freqs).all(|(p, g)| p.in_window == (2.0 * std::f64::consts::PI * g * tau <= delay::W_TAU_MAX)));
    }
    assert_eq!((f7.magnitude.name.as_str(), f7.phase.name.as_str()), (delay::FIG7_MAGNITUDE, delay::FIG7_PHASE));
    // The same line at two fit currents: one plot, one series each.
    let f7b = delay::fig7("ic=2e-4", &alpha, tau, 0.0, a0).unwrap();
    let svg = plot::line_svg(delay::FIG7_MAGNITUDE, &[LineSet { label: "ic=1e-4", fit: &f7.magnitude }, LineSet { label: "ic=2e-4", fit: &f7b.magnitude }]).unwrap();
    assert_eq!(series_of(&svg), ["ic=1e-4", "ic=2e-4"]);
    // A line over the fit currents: every current in the data, the window's first marked.
    let ics = [2e-5, 4e-5, 8e-5, 1.6e-4, 3e-4, 5e-4, 8e-4];
    let re: Vec<f64> = ics.iter().map(|i| 0.0259 / i).collect();
    // A bend after the fifth current (slope 2.7 fF, then 4 fF): the window takes five.
    let y: Vec<f64> = re.iter().enumerate().map(|(k, r)| if k < 5 { 0.2e-12 + 2.7e-15 * r } else { 0.2e-12 + 2.7e-15 * re[4] + 4e-15 * (r - re[4]) }).collect();
    let l = delay::current_line(delay::TAU_F_LINE, "re Cbe (s)", &ics, &re, &y).unwrap();
    assert_eq!((l.line.points.len(), l.line.n), (7, 5));
    assert_eq!(l.line.points.iter().map(|p| p.in_window).collect::<Vec<_>>(), [true, true, true, true, true, false, false]);
}

// ---------------------------------------------------------------------------------------------
// The shipped configuration.

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The build folder of this test (run folders, cache, outputs).
fn build() -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("plot_build")
}

#[test]
fn the_shipped_configuration_writes_its_plots_beside_the_report() {
    let cfg = Config::load(&root().join("configs/npn13g2_nx1_typ.toml")).unwrap();
    let pending = radiohbt_extract::validate::pending_keys(&root().join("signoff/pending")).unwrap();
    let ctx = RunCtx { root: build(), header: None, netlist: None };
    let o = match pipeline::run_config(&cfg, &ctx, &pending).unwrap() {
        Run::Done(o) => o,
        Run::Stopped { reason, .. } => panic!("the shipped configuration stopped: {reason}"),
    };
    radiohbt_extract::report::write_all(&o, &pending).unwrap();
    let md = std::fs::read_to_string(o.out_dir.join("report.md")).unwrap();
    let p = radiohbt_extract::report::write_plots(&o, &o.out_dir).unwrap();
    // Every plot is linked from report.md, is a file beside it, and reads as a plot.
    let mut total = 0;
    for f in p.lines.iter().chain(&p.z).chain(p.histograms.iter().map(|h| &h.plot)) {
        assert!(md.contains(&format!("]({})", f.file)), "{} is not linked from report.md", f.file);
        let svg = std::fs::read_to_string(o.out_dir.join(&f.file)).unwrap();
        assert_eq!(svg.len(), f.bytes);
        assert!(!series_of(&svg).is_empty(), "{}", f.file);
        println!("{:>7} B  {}", f.bytes, f.file);
        total += f.bytes;
    }
    println!("{} plots, {total} B", p.lines.len() + p.z.len() + p.histograms.len());
    // The paper's lines: one series per data set, the same line at every fit current together;
    // then the six delay lines, each its own plot.
    let e = &o.extraction;
    let hot_fits = e.hot[0].fits.len();
    assert_eq!(p.lines.len(), e.cold.fits.len() + 3 + hot_fits + delay::LINE_NAMES.len());
    // No delay line shares a name (or a file) with another step's fit.
    let others: Vec<&str> = e.cold.fits.iter().chain(e.hot.iter().flat_map(|h| &h.fits)).map(|f| f.name.as_str()).collect();
    for n in delay::LINE_NAMES {
        assert!(!others.iter().any(|o| plot::slug(o) == plot::slug(n)), "{n} is another step's fit");
    }
    for f in &e.hot[0].fits {
        let file = format!("line_{}.svg", plot::slug(&f.name));
        let svg = std::fs::read_to_string(o.out_dir.join(&file)).unwrap();
        let want: Vec<&str> = e.hot.iter().map(|h| h.label.as_str()).collect();
        assert_eq!(series_of(&svg), want, "{file}");
    }
    // The delay plots: written and linked, one series per fit current where that part stands
    // (per bias) or one over the fit currents (the lines against re); every point of the delay
    // sweep from the thermal start, or every fit current, in each data set.
    let d = e.delays.as_ref().expect("the shipped configuration runs the delay analysis");
    let sweep = radiohbt_extract::runs::delay_freqs(&cfg);
    let read = |name: &str| {
        let file = format!("line_{}.svg", plot::slug(name));
        assert!(p.lines.iter().any(|f| f.file == file && f.title == name), "{file} not written");
        std::fs::read_to_string(o.out_dir.join(&file)).unwrap()
    };
    type Part<'a> = Box<dyn Fn(&'a delay::DelayBias) -> Option<&'a NamedFit> + 'a>;
    let parts: [(&str, Part); 4] = [
        (delay::FIG7_MAGNITUDE, Box::new(|b: &delay::DelayBias| b.fig7.as_ref().ok().map(|f| &f.magnitude))),
        (delay::FIG7_PHASE, Box::new(|b: &delay::DelayBias| b.fig7.as_ref().ok().map(|f| &f.phase))),
        (delay::TAUEC_RE_Z21, Box::new(|b: &delay::DelayBias| b.tauec.as_ref().ok().map(|t| &t.line))),
        (delay::FT_H21, Box::new(|b: &delay::DelayBias| b.ft.as_ref().ok().map(|f| &f.line))),
    ];
    for (name, part) in &parts {
        let want: Vec<&str> = d.per_bias.iter().filter(|b| part(b).is_some()).map(|b| b.label.as_str()).collect();
        assert!(!want.is_empty(), "{name}: no fit current has it");
        assert_eq!(series_of(&read(name)), want, "{name}");
        let mut outside = 0;
        for b in &d.per_bias {
            if let Some(f) = part(b) {
                let from_start = sweep.iter().filter(|g| **g >= b.f_start * (1.0 - 1e-12)).count();
                assert_eq!(f.points.len(), from_start, "{name} {}", b.label);
                assert_eq!(f.points.iter().filter(|q| q.in_window).count(), f.n, "{name} {}", b.label);
                outside += f.points.len() - f.n;
            }
        }
        println!("{name}: {} data sets, {outside} points outside the windows", want.len());
        assert!(outside > 0, "{name}: no point outside a window");
    }
    for (name, line) in [(delay::TAU_F_LINE, &d.tau_f), (delay::TAUEC_LINE, &d.tauec_line)] {
        let l = line.as_ref().unwrap_or_else(|e| panic!("{name}: {e}"));
        assert_eq!(series_of(&read(name)), ["fit currents"], "{name}");
        assert_eq!((l.line.points.len(), l.line.n), (cfg.bias.ic.len(), l.ics.len()), "{name}");
    }
    // |h21|: the -20 dB/decade extrapolation of each fit current drawn to 0 dB at its fT.
    let h21 = read(delay::FT_H21);
    let root = parse_xml(&h21).unwrap();
    let zero = zero_db_y(&root);
    for b in &d.per_bias {
        if let Ok(f) = &b.ft {
            let (end, cross) = extrapolation_end(&root, &b.label);
            assert_eq!(end.1, zero, "{}: the extrapolation ends off 0 dB", b.label);
            assert_eq!(end, cross, "{}: fT's cross is not at the extrapolation's end", b.label);
            assert!(f.ft > 0.0);
        }
    }
    // report.md lists the delay plots in their own part.
    let part = md.split("### The delay lines (Section IV)").nth(1).expect("the delay lines' part");
    for n in delay::LINE_NAMES {
        assert!(part.contains(&format!("line_{}.svg", plot::slug(n))), "{n}");
    }
    // Rebuilt against reference: the lowest, middle and top fit current, data and model each.
    assert_eq!(p.z_currents, ["ic=2e-5", "ic=3e-4", "ic=2.5e-3"]);
    assert_eq!(p.z.len(), 9);
    for f in &p.z {
        let svg = std::fs::read_to_string(o.out_dir.join(&f.file)).unwrap();
        let want: Vec<String> = p.z_currents.iter().flat_map(|c| [format!("reference {c}"), format!("rebuilt {c}")]).collect();
        assert_eq!(series_of(&svg), want, "{}", f.file);
    }
    // The histograms hold every unseen point: the fit currents' unseen frequencies and the
    // unseen currents' every frequency, as the checks count them; their worst is the check's.
    let points: usize = o.checks.iter().map(|c| c.points).sum();
    assert_eq!(points, cfg.bias.ic.len() * cfg.unseen_freqs().len() + cfg.bias.ic_unseen.len() * (cfg.fit_freqs().len() + cfg.unseen_freqs().len()));
    for (i, h) in p.histograms.iter().enumerate() {
        assert_eq!(h.points, points, "{}", h.entry);
        let worst = o.checks.iter().map(|c| c.worst_pct[i]).fold(0.0, f64::max);
        assert_eq!(h.worst, worst, "{}", h.entry);
    }
    // clear_outputs takes every plot with the rest of the outputs.
    radiohbt_extract::report::clear_outputs(&o.out_dir).unwrap();
    let left: Vec<String> = std::fs::read_dir(&o.out_dir)
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().to_string())
        .filter(|n| n.ends_with(".svg"))
        .collect();
    assert!(left.is_empty(), "{left:?}");
}
