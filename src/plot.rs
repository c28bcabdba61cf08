//! SVG plots of the report (plan section 10), drawn with plotters' SVG backend: the paper's
//! lines with their data, fit and window ([`line_svg`], over any set of [`NamedFit`]s); Z
//! against frequency in magnitude and phase ([`z_svg`]); |h21| against frequency with fT by
//! extrapolation ([`h21_svg`]); an error histogram with its bound marked ([`histogram_svg`]).
//!
//! Every data set is one group `<g class="series" data-series="NAME">` holding a `<title>` of
//! its name, its points, its line and its legend entry; axes, captions and the marks of no data
//! set (a bound) stand in one group `<g class="frame">` before them. Each group is drawn by
//! plotters on the same chart layout and the groups are put into one document in order.
//!
//! A plot draws no empty data set: one is refused by name. A value that is not finite fails by
//! name, with its data set and index; nothing is dropped or clipped silently.

use crate::extract::NamedFit;
use crate::twoport::C64;
use plotters::coord::Shift;
use plotters::coord::types::RangedCoordf64;
use plotters::prelude::*;
use std::fmt::Write as _;

#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum PlotError {
    #[error("plot `{plot}`: no data sets; a plot of nothing is refused")]
    NoSets { plot: String },
    #[error("plot `{plot}`: data set `{set}` is empty; an empty set is refused, never drawn")]
    Empty { plot: String, set: String },
    #[error("plot `{plot}`: data set `{set}`: {what} = {value} is not finite")]
    NotFinite { plot: String, set: String, what: String, value: f64 },
    #[error("plot `{plot}`: data set `{set}`: {msg}")]
    Data { plot: String, set: String, msg: String },
    #[error("plot `{plot}`: drawing: {msg}")]
    Draw { plot: String, msg: String },
}

/// Size of a line plot and of a histogram (px), and of a Z plot with its two panels.
pub const LINE_SIZE: (u32, u32) = (860, 520);
pub const Z_SIZE: (u32, u32) = (860, 720);
/// Width of the legend column at the right of every plot (px).
const LEGEND_W: u32 = 250;
/// Bins of an error histogram: this many of equal width from 0 to the greater of the bound and
/// the largest error, so that the bound always lies on the axis.
pub const HIST_BINS: usize = 50;

/// Colours of the data sets, in order (repeated past ten).
const COLOURS: [RGBColor; 10] = [
    RGBColor(31, 119, 180),
    RGBColor(255, 127, 14),
    RGBColor(44, 160, 44),
    RGBColor(214, 39, 40),
    RGBColor(148, 103, 189),
    RGBColor(140, 86, 75),
    RGBColor(227, 119, 194),
    RGBColor(127, 127, 127),
    RGBColor(188, 189, 34),
    RGBColor(23, 190, 207),
];

fn colour(i: usize) -> RGBColor {
    COLOURS[i % COLOURS.len()]
}

type Area<'a> = DrawingArea<SVGBackend<'a>, Shift>;

/// What one rendering pass draws: the frame, or data set `i`.
#[derive(Clone, Copy, PartialEq)]
enum Layer {
    Frame,
    Set(usize),
}

fn esc(s: &str) -> String {
    s.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;").replace('"', "&quot;").replace('\'', "&apos;")
}

/// The opening tag and the body of one plotters SVG document.
fn split_svg<'s>(plot: &str, s: &'s str) -> Result<(&'s str, &'s str), PlotError> {
    let bad = || PlotError::Draw { plot: plot.into(), msg: "the SVG backend wrote no <svg> document".into() };
    if !s.starts_with("<svg ") {
        return Err(bad());
    }
    let head_end = s.find(">\n").ok_or_else(bad)? + 2;
    let tail = s.rfind("</svg>").ok_or_else(bad)?;
    if tail < head_end {
        return Err(bad());
    }
    Ok((&s[..head_end], &s[head_end..tail]))
}

/// The backend's elements without the attributes that restate SVG's defaults: `opacity="1"`
/// (the default opacity) and a stroke width beside `stroke="none"` (no stroke to size). What is
/// drawn is the same; a plot of some 600 points is a third smaller.
fn lean(body: &str) -> String {
    body.replace(" opacity=\"1\"", "").replace(" stroke=\"none\" stroke-width=\"1\"", " stroke=\"none\"")
}

/// Renders the frame and each named data set by `draw` on the same layout, and puts them into
/// one SVG document, one group each.
fn compose(plot: &str, size: (u32, u32), names: &[String], draw: impl Fn(&Area, Layer) -> Result<(), String>) -> Result<String, PlotError> {
    let draw_err = |msg: String| PlotError::Draw { plot: plot.into(), msg };
    let render = |layer: Layer| -> Result<String, PlotError> {
        let mut buf = String::new();
        {
            let root = SVGBackend::with_string(&mut buf, size).into_drawing_area();
            draw(&root, layer).map_err(draw_err)?;
            root.present().map_err(|e| draw_err(e.to_string()))?;
        }
        Ok(buf)
    };
    let frame = render(Layer::Frame)?;
    let (head, body) = split_svg(plot, &frame)?;
    let body = &lean(body);
    let mut out = String::with_capacity(frame.len() * (names.len() + 1));
    out.push_str(head);
    let _ = write!(out, "<title>{}</title>\n<g class=\"frame\">\n{body}</g>\n", esc(plot));
    for (i, name) in names.iter().enumerate() {
        let s = render(Layer::Set(i))?;
        let (_, body) = split_svg(plot, &s)?;
        let body = lean(body);
        let _ = write!(out, "<g class=\"series\" data-series=\"{}\">\n<title>{}</title>\n{body}</g>\n", esc(name), esc(name));
    }
    out.push_str("</svg>\n");
    Ok(out)
}

fn finite(plot: &str, set: &str, what: impl FnOnce() -> String, v: f64) -> Result<(), PlotError> {
    if v.is_finite() {
        Ok(())
    } else {
        Err(PlotError::NotFinite { plot: plot.into(), set: set.into(), what: what(), value: v })
    }
}

/// A range holding every value, widened by 4 % of its span each side (a span of 0 by 5 % of
/// the value, or by 1 at 0).
fn padded(lo: f64, hi: f64) -> (f64, f64) {
    let span = hi - lo;
    let pad = if span > 0.0 {
        0.04 * span
    } else if lo != 0.0 {
        0.05 * lo.abs()
    } else {
        1.0
    };
    (lo - pad, hi + pad)
}

fn sci(v: &f64) -> String {
    if *v == 0.0 { "0".into() } else { format!("{v:.3e}") }
}

/// An axis label's number: up to four significant digits in plain notation from 1e-3 to 1e4,
/// scientific outside.
fn num(v: &f64) -> String {
    let a = v.abs();
    if *v == 0.0 {
        "0".into()
    } else if (1e-3..1e4).contains(&a) {
        let digits = (3 - a.log10().floor() as i32).max(0) as usize;
        let t = format!("{v:.digits$}");
        if t.contains('.') { t.trim_end_matches('0').trim_end_matches('.').to_string() } else { t }
    } else {
        sci(v)
    }
}

/// A log axis's number where it is 1, 2 or 5 times a power of ten; blank elsewhere (the ticks
/// stay, the labels do not crowd).
fn decade_125(v: &f64) -> String {
    if !(*v > 0.0) {
        return String::new();
    }
    let m = v / 10f64.powf(v.log10().floor());
    if [1.0, 2.0, 5.0, 10.0].iter().any(|k| (m - k).abs() <= 1e-6 * k) { num(v) } else { String::new() }
}

/// The engineering exponent (a multiple of 3) of a magnitude: 0 for 0 and from 1e-3 up to 1e4
/// (plain numbers read well there), else 3 floor(log10(m) / 3).
pub fn eng_exp(m: f64) -> i32 {
    if !(m > 0.0 && m.is_finite()) || (1e-3..1e4).contains(&m) {
        return 0;
    }
    3 * (m.log10() / 3.0).floor() as i32
}

/// An axis description with its scale: `label` as it is for e = 0, else `label, x 1e<e>` (the
/// numbers on the axis times 10^e are the values).
fn scaled_label(label: &str, e: i32) -> String {
    if e == 0 { label.to_string() } else { format!("{label}, ×1e{e}") }
}

fn font(size: u32) -> TextStyle<'static> {
    ("sans-serif", size).into_font().color(&BLACK)
}

/// The legend entry of line data set `i` in the right column: its marker, its line, its label.
fn legend(root: &Area, i: usize, label: &str) -> Result<(), String> {
    let (w, _) = root.dim_in_pixel();
    let x = (w - LEGEND_W) as i32 + 14;
    let y = 64 + 18 * i as i32;
    let c = colour(i);
    root.draw(&PathElement::new(vec![(x - 8, y), (x + 8, y)], c.stroke_width(2))).map_err(|e| e.to_string())?;
    root.draw(&Circle::new((x, y), 3, c.filled())).map_err(|e| e.to_string())?;
    root.draw(&Text::new(label.to_string(), (x + 14, y - 6), font(12))).map_err(|e| e.to_string())?;
    Ok(())
}

/// A data set of a line plot against the plot's first: not empty, the same axis labels, its
/// fit figures and every point finite, as many points in the window as the fit's n.
fn check_fit(title: &str, label: &str, f: &NamedFit, first: &NamedFit) -> Result<(), PlotError> {
    let data = |msg: String| PlotError::Data { plot: title.into(), set: label.into(), msg };
    if f.points.is_empty() {
        return Err(PlotError::Empty { plot: title.into(), set: label.into() });
    }
    if f.x_label != first.x_label || f.y_label != first.y_label {
        return Err(data(format!("axes `{}` against `{}` differ from the first set's `{}` against `{}`", f.y_label, f.x_label, first.y_label, first.x_label)));
    }
    finite(title, label, || "slope".into(), f.slope)?;
    finite(title, label, || "intercept".into(), f.intercept)?;
    for (k, p) in f.points.iter().enumerate() {
        finite(title, label, || format!("x[{k}]"), p.x)?;
        finite(title, label, || format!("y[{k}]"), p.y)?;
    }
    let inside = f.points.iter().filter(|p| p.in_window).count();
    if inside != f.n {
        return Err(data(format!("{inside} points in the window against the fit's n = {}", f.n)));
    }
    Ok(())
}

/// One data set of a line plot: its label (a bias point, "cold", ...) and its fit.
#[derive(Debug, Clone, Copy)]
pub struct LineSet<'a> {
    pub label: &'a str,
    pub fit: &'a NamedFit,
}

/// The plot of one of the paper's lines over one or more data sets (the same fit at several
/// bias points, as the paper's figures show them): every data point, filled where the window
/// took it and hollow outside; the fitted line drawn from x = 0, where its intercept is read,
/// to the farthest point. The data sets share their axis labels. Refused: no data set, an
/// empty one, a value or a fit figure that is not finite, a count in the window other than the
/// fit's n, axis labels that differ between the sets.
pub fn line_svg(title: &str, sets: &[LineSet]) -> Result<String, PlotError> {
    let first = sets.first().ok_or_else(|| PlotError::NoSets { plot: title.into() })?;
    let (mut x0, mut x1) = (0.0f64, 0.0f64);
    let (mut y0, mut y1) = (f64::INFINITY, f64::NEG_INFINITY);
    for s in sets {
        check_fit(title, s.label, s.fit, first.fit)?;
        for p in &s.fit.points {
            x0 = x0.min(p.x);
            x1 = x1.max(p.x);
        }
    }
    // The y range holds every point and each line at both ends of the x range.
    for s in sets {
        for p in &s.fit.points {
            y0 = y0.min(p.y);
            y1 = y1.max(p.y);
        }
        for x in [x0, x1] {
            let y = s.fit.slope * x + s.fit.intercept;
            finite(title, s.label, || format!("the line at x = {x:e}"), y)?;
            y0 = y0.min(y);
            y1 = y1.max(y);
        }
    }
    // Axes in engineering units (values shown divided by 10^e, e a multiple of 3), so that the
    // axis labels of values near 1e-24 s^2 or 1e-15 F read as numbers near 1.
    let (ex, ey) = (eng_exp(x0.abs().max(x1.abs())), eng_exp(y0.abs().max(y1.abs())));
    let (sx, sy) = (10f64.powi(ex), 10f64.powi(ey));
    let (x0, x1, y0, y1) = (x0 / sx, x1 / sx, y0 / sy, y1 / sy);
    let (xr, yr) = (padded(x0, x1), padded(y0, y1));
    let names: Vec<String> = sets.iter().map(|s| s.label.to_string()).collect();
    let (xl, yl) = (scaled_label(&first.fit.x_label, ex), scaled_label(&first.fit.y_label, ey));
    compose(title, LINE_SIZE, &names, |root, layer| {
        let mut ch = chart_on(root, xr, yr)?;
        match layer {
            Layer::Frame => {
                root.fill(&WHITE).map_err(|e| e.to_string())?;
                root.draw(&Text::new(title.to_string(), (12, 10), font(16))).map_err(|e| e.to_string())?;
                root.draw(&Text::new("filled: in the window; hollow: outside it; line: the fit, drawn to x = 0".to_string(), (12, 32), font(12)))
                    .map_err(|e| e.to_string())?;
                mesh(&mut ch, &xl, &yl)
            }
            Layer::Set(i) => {
                let s = &sets[i];
                let c = colour(i);
                let line = |x: f64| (s.fit.slope * x * sx + s.fit.intercept) / sy;
                ch.draw_series(std::iter::once(PathElement::new(vec![(x0, line(x0)), (x1, line(x1))], c.stroke_width(1))))
                    .map_err(|e| e.to_string())?;
                ch.draw_series(s.fit.points.iter().map(|p| {
                    let st = if p.in_window { c.filled() } else { c.stroke_width(1) };
                    Circle::new((p.x / sx, p.y / sy), 3, st)
                }))
                .map_err(|e| e.to_string())?;
                let label = format!("{} ({} of {} in the window)", s.label, s.fit.n, s.fit.points.len());
                legend(root, i, &label)
            }
        }
    })
}

/// One data set of the |h21| plot: its label, the fit of |h21| in dB against log10(f/Hz) over
/// the fT window with every point of its sweep (delay::ft), and fT (Hz), where the -20 dB/decade
/// line through the window's points reaches 0 dB.
#[derive(Debug, Clone, Copy)]
pub struct H21Set<'a> {
    pub label: &'a str,
    pub fit: &'a NamedFit,
    pub ft: f64,
}

/// log10(fT) of the -20 dB/decade line through the window's points of an |h21| fit (x = log10 f,
/// y in dB): mean(x + y/20), the 0 dB point of y = -20 (x - log10 fT) in least squares.
pub fn h21_log_ft(fit: &NamedFit) -> f64 {
    let inside: Vec<f64> = fit.points.iter().filter(|p| p.in_window).map(|p| p.x + p.y / 20.0).collect();
    inside.iter().sum::<f64>() / inside.len() as f64
}

/// |h21| in dB against f (GHz, log axis) with fT by extrapolation, one data set per bias: every
/// point, filled where the window took it and hollow outside; the fit over the window (thick, its
/// slope the measured roll-off); the -20 dB/decade line through the window's points (thin) from
/// the window's lowest frequency down to 0 dB, where fT is marked by a cross. Refused as
/// [`line_svg`] refuses, and: an fT that is not a frequency above 0, or one that is not where the
/// -20 dB/decade line through the window's points reaches 0 dB ([`h21_log_ft`]) within the
/// rounding of that mean and of fT's round trip through Hz: the mean of n terms x + y/20 summed
/// in any order is off by at most (n - 1) EPS times the greatest |x + y/20| (EPS = 2^-53, each
/// partial sum at most n times it, then divided by n), its division and the division by 20 one
/// EPS each, and 10^lft then log10 one ulp and two ulps of a number of that size: n + 4 EPS
/// times the greatest |x + y/20| in all.
pub fn h21_svg(title: &str, sets: &[H21Set]) -> Result<String, PlotError> {
    let first = sets.first().ok_or_else(|| PlotError::NoSets { plot: title.into() })?;
    let (mut x0, mut x1) = (f64::INFINITY, f64::NEG_INFINITY);
    let (mut y0, mut y1) = (0.0f64, 0.0f64);
    let mut lines = Vec::with_capacity(sets.len());
    for s in sets {
        check_fit(title, s.label, s.fit, first.fit)?;
        let data = |msg: String| PlotError::Data { plot: title.into(), set: s.label.into(), msg };
        finite(title, s.label, || "fT".into(), s.ft)?;
        if !(s.ft > 0.0) {
            return Err(data(format!("fT = {} Hz is not a frequency above 0", s.ft)));
        }
        let lft = h21_log_ft(s.fit);
        let n = s.fit.n as f64;
        let big = s.fit.points.iter().filter(|p| p.in_window).map(|p| (p.x + p.y / 20.0).abs()).fold(0.0f64, f64::max);
        let tol = (n + 4.0) * (f64::EPSILON / 2.0) * big;
        if !((s.ft.log10() - lft).abs() <= tol) {
            return Err(data(format!(
                "fT = {:.6e} Hz is not where the -20 dB/decade line through the window reaches 0 dB ({:.6e} Hz, log10 off by {:.3e} against {tol:.3e})",
                s.ft,
                10f64.powf(lft),
                s.ft.log10() - lft
            )));
        }
        let win: Vec<f64> = s.fit.points.iter().filter(|p| p.in_window).map(|p| p.x).collect();
        let (w0, w1) = (win.iter().cloned().fold(f64::INFINITY, f64::min), win.iter().cloned().fold(f64::NEG_INFINITY, f64::max));
        for p in &s.fit.points {
            x0 = x0.min(p.x);
            x1 = x1.max(p.x);
            y0 = y0.min(p.y);
            y1 = y1.max(p.y);
        }
        // The extrapolation from the window's lowest frequency to fT; the fit over the window.
        let ex = [(w0, -20.0 * (w0 - lft)), (lft, 0.0)];
        let fit = [(w0, s.fit.slope * w0 + s.fit.intercept), (w1, s.fit.slope * w1 + s.fit.intercept)];
        for (x, y) in ex.iter().chain(&fit) {
            finite(title, s.label, || format!("the lines at log10 f = {x}"), *y)?;
            x0 = x0.min(*x);
            x1 = x1.max(*x);
            y0 = y0.min(*y);
            y1 = y1.max(*y);
        }
        lines.push((ex, fit));
    }
    // Frequency in GHz on a log axis.
    let ghz = |x: f64| 10f64.powf(x) / 1e9;
    let fr = (ghz(x0) / 1.08, ghz(x1) * 1.08);
    let yr = padded(y0, y1);
    let names: Vec<String> = sets.iter().map(|s| s.label.to_string()).collect();
    let y_label = first.fit.y_label.clone();
    compose(title, LINE_SIZE, &names, |root, layer| {
        let mut ch = ChartBuilder::on(root)
            .margin_top(50)
            .margin_left(10)
            .margin_bottom(10)
            .margin_right(LEGEND_W)
            .x_label_area_size(46)
            .y_label_area_size(92)
            .build_cartesian_2d((fr.0..fr.1).log_scale(), yr.0..yr.1)
            .map_err(|e| e.to_string())?;
        match layer {
            Layer::Frame => {
                root.fill(&WHITE).map_err(|e| e.to_string())?;
                root.draw(&Text::new(title.to_string(), (12, 10), font(16))).map_err(|e| e.to_string())?;
                root.draw(&Text::new(
                    "filled: in the window; hollow: outside it; thick: the fit over the window; thin: -20 dB/decade to 0 dB, fT at the cross".to_string(),
                    (12, 32),
                    font(12),
                ))
                .map_err(|e| e.to_string())?;
                let grid = RGBColor(225, 225, 225);
                ch.configure_mesh()
                    .light_line_style(TRANSPARENT)
                    .bold_line_style(grid)
                    .x_desc("f (GHz)")
                    .y_desc(y_label.as_str())
                    .x_label_formatter(&decade_125)
                    .y_label_formatter(&num)
                    .label_style(font(11))
                    .axis_desc_style(font(13))
                    .draw()
                    .map_err(|e| e.to_string())?;
                ch.draw_series(std::iter::once(PathElement::new(vec![(fr.0, 0.0), (fr.1, 0.0)], BLACK.stroke_width(1)))).map_err(|e| e.to_string())?;
                Ok(())
            }
            Layer::Set(i) => {
                let s = &sets[i];
                let c = colour(i);
                let (ex, fit) = &lines[i];
                let px = |p: &(f64, f64)| (ghz(p.0), p.1);
                ch.draw_series(std::iter::once(PathElement::new(ex.iter().map(px).collect::<Vec<_>>(), c.stroke_width(1)))).map_err(|e| e.to_string())?;
                ch.draw_series(std::iter::once(PathElement::new(fit.iter().map(px).collect::<Vec<_>>(), c.stroke_width(3)))).map_err(|e| e.to_string())?;
                ch.draw_series(s.fit.points.iter().map(|p| {
                    let st = if p.in_window { c.filled() } else { c.stroke_width(1) };
                    Circle::new((ghz(p.x), p.y), 3, st)
                }))
                .map_err(|e| e.to_string())?;
                ch.draw_series(std::iter::once(Cross::new((ghz(ex[1].0), 0.0), 5, c.stroke_width(2)))).map_err(|e| e.to_string())?;
                let label = format!("{} (fT {:.1} GHz; {} of {})", s.label, s.ft / 1e9, s.fit.n, s.fit.points.len());
                legend(root, i, &label)
            }
        }
    })
}

fn chart_on<'a, 'b>(
    root: &'a Area<'b>,
    xr: (f64, f64),
    yr: (f64, f64),
) -> Result<ChartContext<'a, SVGBackend<'b>, Cartesian2d<RangedCoordf64, RangedCoordf64>>, String> {
    ChartBuilder::on(root)
        .margin_top(50)
        .margin_left(10)
        .margin_bottom(10)
        .margin_right(LEGEND_W)
        .x_label_area_size(46)
        .y_label_area_size(92)
        .build_cartesian_2d(xr.0..xr.1, yr.0..yr.1)
        .map_err(|e| e.to_string())
}

fn mesh(ch: &mut ChartContext<SVGBackend, Cartesian2d<RangedCoordf64, RangedCoordf64>>, xl: &str, yl: &str) -> Result<(), String> {
    ch.configure_mesh()
        .light_line_style(TRANSPARENT)
        .bold_line_style(RGBColor(225, 225, 225))
        .x_desc(xl)
        .y_desc(yl)
        .x_labels(7)
        .y_labels(7)
        .x_label_formatter(&num)
        .y_label_formatter(&num)
        .label_style(font(11))
        .axis_desc_style(font(13))
        .draw()
        .map_err(|e| e.to_string())
}

/// How a Z trace is drawn: data as markers (the reference deck's), a model as a line (the
/// rebuilt network's).
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Kind {
    Data,
    Model,
}

/// One trace of a Z plot; `colour` picks the colour, so that the data and the model of one
/// bias point share it.
#[derive(Debug, Clone, Copy)]
pub struct Trace<'a> {
    pub label: &'a str,
    pub freqs: &'a [f64],
    pub z: &'a [C64],
    pub kind: Kind,
    pub colour: usize,
}

/// Phase in degrees, unwrapped along the trace (a step past 180 degrees between neighbours
/// taken as the branch cut).
fn phase_deg(z: &[C64]) -> Vec<f64> {
    let mut out: Vec<f64> = Vec::with_capacity(z.len());
    for v in z {
        let mut p = v.arg().to_degrees();
        if let Some(&prev) = out.last() {
            while p - prev > 180.0 {
                p -= 360.0;
            }
            while prev - p > 180.0 {
                p += 360.0;
            }
        }
        out.push(p);
    }
    out
}

/// |Z| (Ohm, log axis) and its phase (degrees) against frequency (log axis), two panels, one
/// data set per trace. Refused: no trace, an empty one, lengths that differ, a value that is
/// not finite, a frequency or |Z| not above 0 (the log axes).
pub fn z_svg(title: &str, traces: &[Trace]) -> Result<String, PlotError> {
    if traces.is_empty() {
        return Err(PlotError::NoSets { plot: title.into() });
    }
    let (mut f0, mut f1) = (f64::INFINITY, f64::NEG_INFINITY);
    let (mut m0, mut m1) = (f64::INFINITY, f64::NEG_INFINITY);
    let (mut p0, mut p1) = (f64::INFINITY, f64::NEG_INFINITY);
    let mut phases = Vec::new();
    for t in traces {
        let data = |msg: String| PlotError::Data { plot: title.into(), set: t.label.into(), msg };
        if t.freqs.is_empty() || t.z.is_empty() {
            return Err(PlotError::Empty { plot: title.into(), set: t.label.into() });
        }
        if t.freqs.len() != t.z.len() {
            return Err(data(format!("{} frequencies against {} values", t.freqs.len(), t.z.len())));
        }
        for (k, (f, z)) in t.freqs.iter().zip(t.z).enumerate() {
            finite(title, t.label, || format!("f[{k}]"), *f)?;
            finite(title, t.label, || format!("Re Z[{k}]"), z.re)?;
            finite(title, t.label, || format!("Im Z[{k}]"), z.im)?;
            if !(*f > 0.0) {
                return Err(data(format!("f[{k}] = {f} Hz is not above 0 (log axis)")));
            }
            let m = z.norm();
            if !(m > 0.0 && m.is_finite()) {
                return Err(data(format!("|Z[{k}]| = {m} Ohm is not above 0 (log axis)")));
            }
            f0 = f0.min(*f);
            f1 = f1.max(*f);
            m0 = m0.min(m);
            m1 = m1.max(m);
        }
        let ph = phase_deg(t.z);
        for p in &ph {
            p0 = p0.min(*p);
            p1 = p1.max(*p);
        }
        phases.push(ph);
    }
    // Frequency in GHz on the axis.
    let fr = (f0 / 1.08 / 1e9, f1 * 1.08 / 1e9);
    let mr = (m0 / 1.15, m1 * 1.15);
    let pr = padded(p0, p1);
    let names: Vec<String> = traces.iter().map(|t| t.label.to_string()).collect();
    compose(title, Z_SIZE, &names, |root, layer| {
        let (top, bottom) = root.split_vertically(Z_SIZE.1 / 2 + 20);
        let mut cm = ChartBuilder::on(&top)
            .margin_top(50)
            .margin_left(10)
            .margin_bottom(4)
            .margin_right(LEGEND_W)
            .x_label_area_size(40)
            .y_label_area_size(92)
            .build_cartesian_2d((fr.0..fr.1).log_scale(), (mr.0..mr.1).log_scale())
            .map_err(|e| e.to_string())?;
        let mut cp = ChartBuilder::on(&bottom)
            .margin_top(10)
            .margin_left(10)
            .margin_bottom(10)
            .margin_right(LEGEND_W)
            .x_label_area_size(46)
            .y_label_area_size(92)
            .build_cartesian_2d((fr.0..fr.1).log_scale(), pr.0..pr.1)
            .map_err(|e| e.to_string())?;
        match layer {
            Layer::Frame => {
                root.fill(&WHITE).map_err(|e| e.to_string())?;
                root.draw(&Text::new(title.to_string(), (12, 10), font(16))).map_err(|e| e.to_string())?;
                root.draw(&Text::new("markers: reference deck (ngspice); lines: rebuilt from the extracted elements".to_string(), (12, 32), font(12)))
                    .map_err(|e| e.to_string())?;
                let grid = RGBColor(225, 225, 225);
                cm.configure_mesh()
                    .light_line_style(TRANSPARENT)
                    .bold_line_style(grid)
                    .x_desc("f (GHz)")
                    .y_desc("|Z| (Ohm)")
                    .x_label_formatter(&decade_125)
                    .y_label_formatter(&|v| if mr.1 / mr.0 > 4.0 { decade_125(v) } else { num(v) })
                    .label_style(font(11))
                    .axis_desc_style(font(13))
                    .draw()
                    .map_err(|e| e.to_string())?;
                cp.configure_mesh()
                    .light_line_style(TRANSPARENT)
                    .bold_line_style(grid)
                    .x_desc("f (GHz)")
                    .y_desc("phase of Z (degrees)")
                    .x_label_formatter(&decade_125)
                    .y_label_formatter(&|v| format!("{v:.1}"))
                    .label_style(font(11))
                    .axis_desc_style(font(13))
                    .draw()
                    .map_err(|e| e.to_string())
            }
            Layer::Set(i) => {
                let t = &traces[i];
                let c = colour(t.colour);
                let mag: Vec<(f64, f64)> = t.freqs.iter().zip(t.z).map(|(f, z)| (f / 1e9, z.norm())).collect();
                let ph: Vec<(f64, f64)> = t.freqs.iter().map(|f| f / 1e9).zip(phases[i].iter().copied()).collect();
                match t.kind {
                    Kind::Model => {
                        cm.draw_series(std::iter::once(PathElement::new(mag, c.stroke_width(1)))).map_err(|e| e.to_string())?;
                        cp.draw_series(std::iter::once(PathElement::new(ph, c.stroke_width(1)))).map_err(|e| e.to_string())?;
                    }
                    Kind::Data => {
                        cm.draw_series(mag.into_iter().map(|p| Circle::new(p, 2, c.stroke_width(1)))).map_err(|e| e.to_string())?;
                        cp.draw_series(ph.into_iter().map(|p| Circle::new(p, 2, c.stroke_width(1)))).map_err(|e| e.to_string())?;
                    }
                }
                let (w, _) = root.dim_in_pixel();
                let x = (w - LEGEND_W) as i32 + 14;
                let y = 64 + 18 * i as i32;
                match t.kind {
                    Kind::Model => root.draw(&PathElement::new(vec![(x - 8, y), (x + 8, y)], c.stroke_width(2))).map_err(|e| e.to_string())?,
                    Kind::Data => root.draw(&Circle::new((x, y), 3, c.stroke_width(1))).map_err(|e| e.to_string())?,
                }
                root.draw(&Text::new(t.label.to_string(), (x + 14, y - 6), font(12))).map_err(|e| e.to_string())
            }
        }
    })
}

/// Counts of an error histogram: `counts[i]` values in [edges[i], edges[i + 1]), the last bin
/// closed at its top.
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub edges: Vec<f64>,
    pub counts: Vec<usize>,
    /// Values above the bound.
    pub above: usize,
    pub worst: f64,
}

/// The histogram of errors (percent, 0 or more) in HIST_BINS bins of equal width from 0 to the
/// greater of `bound` and the largest error. Refused by name: an empty set, a value that is
/// not finite, a value below 0 (an error is a magnitude), a bound not above 0.
pub fn histogram(plot: &str, set: &str, values: &[f64], bound: f64) -> Result<Histogram, PlotError> {
    if values.is_empty() {
        return Err(PlotError::Empty { plot: plot.into(), set: set.into() });
    }
    finite(plot, set, || "bound".into(), bound)?;
    if !(bound > 0.0) {
        return Err(PlotError::Data { plot: plot.into(), set: set.into(), msg: format!("bound {bound} is not above 0") });
    }
    let mut worst = 0.0f64;
    for (k, v) in values.iter().enumerate() {
        finite(plot, set, || format!("value[{k}]"), *v)?;
        if *v < 0.0 {
            return Err(PlotError::Data { plot: plot.into(), set: set.into(), msg: format!("value[{k}] = {v} is below 0; an error is a magnitude") });
        }
        worst = worst.max(*v);
    }
    let top = bound.max(worst);
    let width = top / HIST_BINS as f64;
    // The last edge is the top itself (width * HIST_BINS may round off it).
    let edges: Vec<f64> = (0..=HIST_BINS).map(|i| if i == HIST_BINS { top } else { width * i as f64 }).collect();
    let mut counts = vec![0usize; HIST_BINS];
    for v in values {
        let i = ((v / width).floor() as usize).min(HIST_BINS - 1);
        counts[i] += 1;
    }
    let above = values.iter().filter(|v| **v > bound).count();
    Ok(Histogram { edges, counts, above, worst })
}

/// The histogram of `values` (percent) as a bar chart, the bound marked by a vertical line in
/// the frame. Returns the SVG and the counts; refused as [`histogram`] refuses.
pub fn histogram_svg(title: &str, set: &str, values: &[f64], bound: f64) -> Result<(String, Histogram), PlotError> {
    let h = histogram(title, set, values, bound)?;
    let top = h.edges[HIST_BINS];
    let cmax = *h.counts.iter().max().unwrap_or(&1) as f64;
    let (xr, yr) = ((0.0, top * 1.02), (0.0, cmax * 1.08));
    let names = vec![set.to_string()];
    let svg = compose(title, LINE_SIZE, &names, |root, layer| {
        let mut ch = chart_on(root, xr, yr)?;
        match layer {
            Layer::Frame => {
                root.fill(&WHITE).map_err(|e| e.to_string())?;
                root.draw(&Text::new(title.to_string(), (12, 10), font(16))).map_err(|e| e.to_string())?;
                let note = format!(
                    "{} points, worst {:.4} %, {} above the bound; {HIST_BINS} bins of {:.4} %",
                    values.len(),
                    h.worst,
                    h.above,
                    top / HIST_BINS as f64
                );
                root.draw(&Text::new(note, (12, 32), font(12))).map_err(|e| e.to_string())?;
                mesh(&mut ch, "|Zrebuilt - Zref|/|Zref| (%)", "points")?;
                let red = RGBColor(200, 0, 0);
                ch.draw_series(std::iter::once(PathElement::new(vec![(bound, 0.0), (bound, yr.1)], red.stroke_width(2)))).map_err(|e| e.to_string())?;
                let (w, _) = root.dim_in_pixel();
                let x = (w - LEGEND_W) as i32 + 14;
                root.draw(&PathElement::new(vec![(x - 8, 82), (x + 8, 82)], red.stroke_width(2))).map_err(|e| e.to_string())?;
                root.draw(&Text::new(format!("bound {bound} %"), (x + 14, 76), font(12))).map_err(|e| e.to_string())
            }
            Layer::Set(_) => {
                let c = colour(0);
                ch.draw_series(
                    h.counts
                        .iter()
                        .enumerate()
                        .filter(|(_, n)| **n > 0)
                        .map(|(i, n)| Rectangle::new([(h.edges[i], 0.0), (h.edges[i + 1], *n as f64)], c.mix(0.8).filled())),
                )
                .map_err(|e| e.to_string())?;
                let (w, _) = root.dim_in_pixel();
                let x = (w - LEGEND_W) as i32 + 14;
                root.draw(&Rectangle::new([(x - 4, 60), (x + 4, 68)], c.mix(0.8).filled())).map_err(|e| e.to_string())?;
                root.draw(&Text::new(set.to_string(), (x + 14, 58), font(12))).map_err(|e| e.to_string())
            }
        }
    })?;
    Ok((svg, h))
}

/// A file name from a plot's name: lower case, every run of other characters than letters and
/// digits one `_`, none at either end.
pub fn slug(name: &str) -> String {
    let mut s = String::new();
    for c in name.chars() {
        if c.is_ascii_alphanumeric() {
            s.push(c.to_ascii_lowercase());
        } else if !s.ends_with('_') {
            s.push('_');
        }
    }
    s.trim_matches('_').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slugs_are_file_names() {
        assert_eq!(slug("cold Re(Z11-Z12)"), "cold_re_z11_z12");
        assert_eq!(slug("1/|alpha|^2 against w^2 (Fig. 7)"), "1_alpha_2_against_w_2_fig_7");
    }

    #[test]
    fn lean_drops_only_attributes_that_restate_defaults() {
        let body = "<circle cx=\"1\" cy=\"2\" r=\"3\" opacity=\"1\" fill=\"#1F77B4\" stroke=\"none\" stroke-width=\"1\"/>\n<circle cx=\"1\" cy=\"2\" r=\"3\" opacity=\"0.8\" fill=\"none\" stroke=\"#1F77B4\" stroke-width=\"1\"/>\n";
        assert_eq!(
            lean(body),
            "<circle cx=\"1\" cy=\"2\" r=\"3\" fill=\"#1F77B4\" stroke=\"none\"/>\n<circle cx=\"1\" cy=\"2\" r=\"3\" opacity=\"0.8\" fill=\"none\" stroke=\"#1F77B4\" stroke-width=\"1\"/>\n"
        );
    }

    #[test]
    fn engineering_exponents_and_axis_numbers() {
        assert_eq!(eng_exp(2.6e-22), -24);
        assert_eq!(eng_exp(1.3e-15), -15);
        assert_eq!(eng_exp(35.5), 0);
        assert_eq!(eng_exp(9.99e-4), -6);
        assert_eq!(eng_exp(1e-3), 0);
        assert_eq!(eng_exp(1e4), 3);
        assert_eq!(eng_exp(0.0), 0);
        assert_eq!((num(&35.5), num(&0.125), num(&2.0), num(&0.0), num(&-1.25e5)), ("35.5".into(), "0.125".into(), "2".into(), "0".into(), "-1.250e5".into()));
    }

    #[test]
    fn phase_is_unwrapped_across_the_branch_cut() {
        let z: Vec<C64> = [179.0f64, -179.0, -175.0].iter().map(|d| C64::from_polar(1.0, d.to_radians())).collect();
        let p = phase_deg(&z);
        assert!((p[1] - 181.0).abs() < 1e-9 && (p[2] - 185.0).abs() < 1e-9, "{p:?}");
    }

    #[test]
    fn a_bin_edge_goes_up_and_the_top_value_stays_in_the_last_bin() {
        // Bound 5, top 5: bins of 0.1; 0.1 exactly sits on an edge and goes to bin 1 (floor),
        // 5.0 is the top and stays in the last bin.
        let h = histogram("t", "s", &[0.0, 0.1, 5.0, 0.05], 5.0).unwrap();
        assert_eq!((h.counts[0], h.counts[1], h.counts[HIST_BINS - 1]), (2, 1, 1));
        assert_eq!(h.above, 0);
        // A value past the bound widens the axis to it and counts as above.
        let h = histogram("t", "s", &[0.0, 7.5], 5.0).unwrap();
        assert_eq!((h.edges[HIST_BINS], h.above, h.counts[HIST_BINS - 1]), (7.5, 1, 1));
    }
}
