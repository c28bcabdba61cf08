//! Least-squares lines with their residuals (plan section 7), the worst and least of named
//! figures (a figure over nothing is absent, never 0), and interpolation of element values in
//! 1/Ic between neighbouring fit currents (plan section 8.1).

/// The fewest points a fit window may hold (plan section 7).
pub const MIN_POINTS: usize = 5;

#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum FitError {
    #[error("window holds {got} points, a line fit needs at least {min}")]
    TooFewPoints { got: usize, min: usize },
    #[error("{what}: {a} against {b} values, lengths differ")]
    LengthMismatch { what: String, a: usize, b: usize },
    #[error("{what}[{index}] = {value} is not finite")]
    NotFinite { what: String, index: usize, value: f64 },
    #[error("all {n} x values equal {value}: the slope is undefined")]
    AllXEqual { n: usize, value: f64 },
    #[error("figure `{name}` is NaN")]
    NanFigure { name: String },
    #[error("current table: {msg}")]
    Table { msg: String },
    #[error("Ic = {ic:e} A lies outside the tabulated currents [{first:e}, {last:e}] A; no extrapolation")]
    OutOfRange { ic: f64, first: f64, last: f64 },
}

/// An ordinary least-squares line `y = slope * x + intercept` with the data it was fitted on.
#[derive(Debug, Clone, PartialEq)]
pub struct LineFit {
    pub slope: f64,
    pub intercept: f64,
    pub n: usize,
    pub x: Vec<f64>,
    pub y: Vec<f64>,
    /// y - (slope * x + intercept), one per point.
    pub residuals: Vec<f64>,
    pub worst_abs_residual: f64,
    /// Standard error of the slope, sqrt(SSR / (n - 2) / Sxx).
    pub slope_std_err: f64,
}

fn check_finite(what: &str, v: &[f64]) -> Result<(), FitError> {
    match v.iter().position(|x| !x.is_finite()) {
        Some(index) => Err(FitError::NotFinite { what: what.to_string(), index, value: v[index] }),
        None => Ok(()),
    }
}

/// Ordinary least-squares line through (x, y). Refuses fewer than [`MIN_POINTS`] points,
/// unequal lengths, a non-finite value, and a window whose x values are all equal.
pub fn fit_line(x: &[f64], y: &[f64]) -> Result<LineFit, FitError> {
    if x.len() != y.len() {
        return Err(FitError::LengthMismatch { what: "line fit x, y".to_string(), a: x.len(), b: y.len() });
    }
    let n = x.len();
    if n < MIN_POINTS {
        return Err(FitError::TooFewPoints { got: n, min: MIN_POINTS });
    }
    check_finite("x", x)?;
    check_finite("y", y)?;
    if x.iter().all(|&v| v == x[0]) {
        return Err(FitError::AllXEqual { n, value: x[0] });
    }
    let nf = n as f64;
    let xm = x.iter().sum::<f64>() / nf;
    let ym = y.iter().sum::<f64>() / nf;
    let (mut sxx, mut sxy) = (0.0, 0.0);
    for (&xi, &yi) in x.iter().zip(y) {
        sxx += (xi - xm) * (xi - xm);
        sxy += (xi - xm) * (yi - ym);
    }
    if sxx.is_nan() || sxx <= 0.0 || sxx.is_infinite() {
        return Err(FitError::AllXEqual { n, value: xm });
    }
    let slope = sxy / sxx;
    let intercept = ym - slope * xm;
    let residuals: Vec<f64> = x.iter().zip(y).map(|(&xi, &yi)| yi - (slope * xi + intercept)).collect();
    let worst_abs_residual = residuals.iter().fold(0.0_f64, |a, r| a.max(r.abs()));
    let ssr: f64 = residuals.iter().map(|r| r * r).sum();
    let slope_std_err = (ssr / (nf - 2.0) / sxx).sqrt();
    Ok(LineFit {
        slope,
        intercept,
        n,
        x: x.to_vec(),
        y: y.to_vec(),
        residuals,
        worst_abs_residual,
        slope_std_err,
    })
}

impl LineFit {
    /// The fitted value at `x`.
    pub fn at(&self, x: f64) -> f64 {
        self.slope * x + self.intercept
    }

    /// Worst |residual| as a percentage of |intercept|; None when the intercept is 0.
    pub fn worst_residual_pct_of_intercept(&self) -> Option<f64> {
        if self.intercept == 0.0 {
            None
        } else {
            Some(100.0 * self.worst_abs_residual / self.intercept.abs())
        }
    }

    /// Worst |residual| as a percentage of the range (max - min) of the fitted values over the
    /// window; None when that range is 0.
    pub fn worst_residual_pct_of_range(&self) -> Option<f64> {
        let fitted = self.x.iter().map(|&x| self.at(x));
        let (lo, hi) = fitted.fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), v| (lo.min(v), hi.max(v)));
        let range = hi - lo;
        if range > 0.0 { Some(100.0 * self.worst_abs_residual / range) } else { None }
    }

    /// Worst of |residual_i| / |y_i| as a percentage; None when some y_i is 0 (the figure is
    /// undefined there).
    pub fn worst_residual_pct_of_values(&self) -> Option<f64> {
        let mut worst = 0.0_f64;
        for (r, y) in self.residuals.iter().zip(&self.y) {
            if *y == 0.0 {
                return None;
            }
            worst = worst.max(100.0 * r.abs() / y.abs());
        }
        Some(worst)
    }
}

fn pick<'a>(
    items: impl IntoIterator<Item = (&'a str, f64)>,
    better: impl Fn(f64, f64) -> bool,
) -> Result<Option<(&'a str, f64)>, FitError> {
    let mut best: Option<(&'a str, f64)> = None;
    for (name, v) in items {
        if v.is_nan() {
            return Err(FitError::NanFigure { name: name.to_string() });
        }
        match best {
            Some((_, b)) if !better(v, b) => {}
            _ => best = Some((name, v)),
        }
    }
    Ok(best)
}

/// The greatest value with its name (the first on a tie); None over an empty set; a NaN is
/// refused by name.
pub fn worst<'a>(items: impl IntoIterator<Item = (&'a str, f64)>) -> Result<Option<(&'a str, f64)>, FitError> {
    pick(items, |v, b| v > b)
}

/// The least value with its name (the first on a tie); None over an empty set; a NaN is
/// refused by name.
pub fn least<'a>(items: impl IntoIterator<Item = (&'a str, f64)>) -> Result<Option<(&'a str, f64)>, FitError> {
    pick(items, |v, b| v < b)
}

/// Checks the current table and finds where `ic` falls: `Ok(Exact(i))` on a tabulated current,
/// `Ok(Between(i, t))` with `t` the 1/Ic fraction from `ics[i]` to `ics[i + 1]`.
enum Place {
    Exact(usize),
    Between(usize, f64),
}

fn place(ics: &[f64], ic: f64) -> Result<Place, FitError> {
    let table = |msg: String| FitError::Table { msg };
    if ics.is_empty() {
        return Err(table("no tabulated currents".to_string()));
    }
    for (i, &v) in ics.iter().enumerate() {
        if !(v.is_finite() && v > 0.0) {
            return Err(table(format!("Ic[{i}] = {v} is not a finite current above 0")));
        }
        if i > 0 && v <= ics[i - 1] {
            return Err(table(format!("Ic[{i}] = {v:e} does not rise above Ic[{}] = {:e}", i - 1, ics[i - 1])));
        }
    }
    if !ic.is_finite() {
        return Err(table(format!("requested Ic = {ic} is not finite")));
    }
    let (first, last) = (ics[0], ics[ics.len() - 1]);
    if !(ic >= first && ic <= last) {
        return Err(FitError::OutOfRange { ic, first, last });
    }
    if let Some(i) = ics.iter().position(|&v| v == ic) {
        return Ok(Place::Exact(i));
    }
    let i = ics.windows(2).position(|w| w[0] < ic && ic < w[1]).expect("ic inside the table");
    let (a, b) = (1.0 / ics[i], 1.0 / ics[i + 1]);
    Ok(Place::Between(i, (1.0 / ic - a) / (b - a)))
}

/// Linear interpolation in 1/Ic between the two neighbouring tabulated currents. `ics` rise and
/// are above 0; an `ic` outside [first, last] is refused; a tabulated current returns its value.
pub fn interp_inv_ic(ics: &[f64], values: &[f64], ic: f64) -> Result<f64, FitError> {
    if ics.len() != values.len() {
        return Err(FitError::LengthMismatch { what: "currents, values".to_string(), a: ics.len(), b: values.len() });
    }
    check_finite("values", values)?;
    Ok(match place(ics, ic)? {
        Place::Exact(i) => values[i],
        Place::Between(i, t) => values[i] + (values[i + 1] - values[i]) * t,
    })
}

/// [`interp_inv_ic`] on a table: one row per current, one column per element.
pub fn interp_inv_ic_vec(ics: &[f64], rows: &[Vec<f64>], ic: f64) -> Result<Vec<f64>, FitError> {
    if ics.len() != rows.len() {
        return Err(FitError::LengthMismatch { what: "currents, table rows".to_string(), a: ics.len(), b: rows.len() });
    }
    if let Some(first) = rows.first() {
        for (i, r) in rows.iter().enumerate() {
            if r.len() != first.len() {
                return Err(FitError::LengthMismatch {
                    what: format!("table row 0 columns, row {i} columns"),
                    a: first.len(),
                    b: r.len(),
                });
            }
            check_finite(&format!("table row {i}"), r)?;
        }
    }
    Ok(match place(ics, ic)? {
        Place::Exact(i) => rows[i].clone(),
        Place::Between(i, t) => rows[i].iter().zip(&rows[i + 1]).map(|(a, b)| a + (b - a) * t).collect(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tol: f64) -> bool {
        (a - b).abs() <= tol * b.abs()
    }

    #[test]
    fn window_of_four_refused_five_accepted() {
        let x = [1.0, 2.0, 3.0, 4.0, 5.0];
        let y = [2.0, 4.1, 5.9, 8.2, 9.9];
        let e = fit_line(&x[..4], &y[..4]).unwrap_err();
        assert_eq!(e, FitError::TooFewPoints { got: 4, min: 5 });
        assert!(e.to_string().contains("4 points"), "{e}");
        let f = fit_line(&x, &y).unwrap();
        assert_eq!(f.n, 5);
        assert_eq!(f.residuals.len(), 5);
    }

    #[test]
    fn known_line_recovered() {
        // re-like line: y = RE + n*x, x = kT/(q Ic) spread over a decade and a half.
        let (slope, intercept) = (1.0375, 2.87);
        let x: Vec<f64> = [20.0e-3, 9.5, 3.1, 1.3, 0.52, 0.17]
            .iter()
            .map(|&ic_ma| 0.025852 / (ic_ma * 1e-3))
            .collect();
        let y: Vec<f64> = x.iter().map(|&v| slope * v + intercept).collect();
        let f = fit_line(&x, &y).unwrap();
        assert!(close(f.slope, slope, 1e-12), "{}", f.slope);
        assert!(close(f.intercept, intercept, 1e-12), "{}", f.intercept);
        assert!(f.worst_abs_residual <= 1e-12 * intercept);
        assert!(f.slope_std_err <= 1e-12 * slope);
        // Negative slope too.
        let y2: Vec<f64> = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0].iter().map(|v| -3.5 * v + 40.25).collect();
        let f2 = fit_line(&[1.0, 2.0, 3.0, 4.0, 5.0, 6.0], &y2).unwrap();
        assert!(close(f2.slope, -3.5, 1e-12) && close(f2.intercept, 40.25, 1e-12));
    }

    #[test]
    fn garbled_inputs_refused() {
        let x = [1.0, 2.0, 3.0, 4.0, 5.0];
        let e = fit_line(&x, &[1.0, 2.0, 3.0, 4.0]).unwrap_err();
        assert!(matches!(e, FitError::LengthMismatch { a: 5, b: 4, .. }), "{e}");
        let e = fit_line(&x, &[1.0, 2.0, f64::NAN, 4.0, 5.0]).unwrap_err();
        assert_eq!(e.to_string(), "y[2] = NaN is not finite");
        let e = fit_line(&[1.0, 2.0, 3.0, f64::INFINITY, 5.0], &x).unwrap_err();
        assert!(e.to_string().starts_with("x[3]"), "{e}");
        let e = fit_line(&[0.3; 5], &x).unwrap_err();
        assert!(matches!(e, FitError::AllXEqual { n: 5, .. }), "{e}");
    }

    // Residual pattern orthogonal to 1 and x for x = 0..4: the OLS line of a*x + b + d*e is
    // a*x + b exactly and its residuals are d*e, worst 2d.
    const X: [f64; 5] = [0.0, 1.0, 2.0, 3.0, 4.0];
    const E: [f64; 5] = [1.0, -2.0, 0.0, 2.0, -1.0];

    fn built(a: f64, b: f64, d: f64) -> LineFit {
        let y: Vec<f64> = X.iter().zip(E).map(|(x, e)| a * x + b + d * e).collect();
        fit_line(&X, &y).unwrap()
    }

    #[test]
    fn residual_just_past_and_below_one_percent() {
        // Intercept 10, fitted range 2.5 * 4 = 10: worst% = 100 * 2d / 10 = 20 d.
        for (d, want, above) in [(0.0505, 1.01, true), (0.0495, 0.99, false)] {
            let f = built(2.5, 10.0, d);
            let pi = f.worst_residual_pct_of_intercept().unwrap();
            let pr = f.worst_residual_pct_of_range().unwrap();
            assert!(close(pi, want, 1e-9) && close(pr, want, 1e-9), "{pi} {pr}");
            assert_eq!(pi > 1.0, above);
            assert_eq!(pr > 1.0, above);
            assert!(close(f.slope, 2.5, 1e-12) && close(f.intercept, 10.0, 1e-12));
        }
        // Of values: y = x + 100 + d e; worst is at x = 1: 2d / (101 - 2d). Solve for p%.
        for (p, above) in [(1.01, true), (0.99, false)] {
            let d = p * 101.0 / (200.0 + 2.0 * p);
            let f = built(1.0, 100.0, d);
            let pv = f.worst_residual_pct_of_values().unwrap();
            assert!(close(pv, p, 1e-9), "{pv}");
            assert_eq!(pv > 1.0, above);
        }
    }

    #[test]
    fn residual_figures_absent_when_undefined() {
        // Intercept 0.
        let f = built(2.0, 0.0, 0.01);
        assert_eq!(f.worst_residual_pct_of_intercept(), None);
        // A y value of 0 (at x = 2, e = 0, a*2 + b = 0).
        let f = built(1.0, -2.0, 0.01);
        assert_eq!(f.worst_residual_pct_of_values(), None);
        // Flat fitted line: range 0.
        let f = built(0.0, 5.0, 0.01);
        assert_eq!(f.slope, 0.0);
        assert_eq!(f.worst_residual_pct_of_range(), None);
        assert!(f.worst_residual_pct_of_intercept().is_some());
    }

    #[test]
    fn worst_and_least_both_orders() {
        let a = [("Z11", 1.5), ("Z12", 4.25), ("Z21", -0.5)];
        let b = [("Z21", -0.5), ("Z12", 4.25), ("Z11", 1.5)];
        for items in [a, b] {
            assert_eq!(worst(items).unwrap(), Some(("Z12", 4.25)));
            assert_eq!(least(items).unwrap(), Some(("Z21", -0.5)));
        }
        assert_eq!(worst([("p", 2.0), ("q", 3.0)]).unwrap(), Some(("q", 3.0)));
        assert_eq!(worst([("q", 3.0), ("p", 2.0)]).unwrap(), Some(("q", 3.0)));
        assert_eq!(least([("p", 2.0), ("q", 3.0)]).unwrap(), Some(("p", 2.0)));
        assert_eq!(least([("q", 3.0), ("p", 2.0)]).unwrap(), Some(("p", 2.0)));
        assert_eq!(worst(std::iter::empty()).unwrap(), None);
        assert_eq!(least(Vec::<(&str, f64)>::new()).unwrap(), None);
        let e = worst([("Z11", 1.0), ("Z22", f64::NAN)]).unwrap_err();
        assert_eq!(e.to_string(), "figure `Z22` is NaN");
        assert!(least([("Z22", f64::NAN), ("Z11", 1.0)]).is_err());
    }

    const ICS: [f64; 3] = [1e-4, 2e-4, 4e-4];

    #[test]
    fn interp_in_inverse_current_first_and_last_interval() {
        let v = [7.0, 3.0, 1.5];
        // Last interval, at 3e-4: v1 + (v2 - v1)(1/3e-4 - 1/2e-4)/(1/4e-4 - 1/2e-4) = 3 - 1.5 * 2/3.
        let hand_last = 3.0 + (1.5 - 3.0) * (1.0 / 3e-4 - 1.0 / 2e-4) / (1.0 / 4e-4 - 1.0 / 2e-4);
        assert!(close(hand_last, 2.0, 1e-12));
        assert!(close(interp_inv_ic(&ICS, &v, 3e-4).unwrap(), hand_last, 1e-12));
        // First interval, at 1.5e-4: 1/Ic = 6666.67, fraction (6666.67-10000)/(5000-10000) = 2/3.
        let hand_first = 7.0 + (3.0 - 7.0) * (2.0 / 3.0);
        assert!(close(interp_inv_ic(&ICS, &v, 1.5e-4).unwrap(), hand_first, 1e-12));
        // Linear in Ic would give 5.0 at 1.5e-4: the two differ.
        assert!((hand_first - 5.0).abs() > 0.1);
        // Grid currents return their values exactly, the ends included.
        for (ic, val) in ICS.iter().zip(v) {
            assert_eq!(interp_inv_ic(&ICS, &v, *ic).unwrap(), val);
        }
    }

    #[test]
    fn interp_table_columns_differ() {
        let rows = vec![vec![7.0, -2.0, 30.0], vec![3.0, 5.0, 31.0], vec![1.5, 11.0, 26.0]];
        // Last interval at 3e-4: fraction 2/3 (as above).
        let got = interp_inv_ic_vec(&ICS, &rows, 3e-4).unwrap();
        let hand = [3.0 - 1.5 * 2.0 / 3.0, 5.0 + 6.0 * 2.0 / 3.0, 31.0 - 5.0 * 2.0 / 3.0];
        for (g, h) in got.iter().zip(hand) {
            assert!(close(*g, h, 1e-12), "{g} vs {h}");
        }
        // First interval at 1.25e-4: 1/Ic = 8000, fraction (8000-10000)/(5000-10000) = 0.4.
        let got = interp_inv_ic_vec(&ICS, &rows, 1.25e-4).unwrap();
        let hand = [7.0 - 4.0 * 0.4, -2.0 + 7.0 * 0.4, 30.0 + 0.4];
        for (g, h) in got.iter().zip(hand) {
            assert!(close(*g, h, 1e-12), "{g} vs {h}");
        }
        assert_eq!(interp_inv_ic_vec(&ICS, &rows, 4e-4).unwrap(), rows[2]);
        let ragged = vec![vec![1.0, 2.0], vec![1.0], vec![1.0, 2.0]];
        assert!(matches!(interp_inv_ic_vec(&ICS, &ragged, 3e-4), Err(FitError::LengthMismatch { .. })));
        let nan = vec![vec![1.0], vec![f64::NAN], vec![1.0]];
        assert!(interp_inv_ic_vec(&ICS, &nan, 3e-4).unwrap_err().to_string().contains("table row 1"));
        assert!(interp_inv_ic_vec(&ICS, &rows[..2], 3e-4).is_err());
    }

    #[test]
    fn interp_outside_or_garbled_refused() {
        let v = [7.0, 3.0, 1.5];
        for ic in [0.99e-4, 4.01e-4, 1e-4 * (1.0 - 1e-15), 4e-4 * (1.0 + 1e-15)] {
            let e = interp_inv_ic(&ICS, &v, ic).unwrap_err();
            assert!(matches!(e, FitError::OutOfRange { .. }), "{ic}: {e}");
            assert!(e.to_string().contains("no extrapolation"));
        }
        assert!(interp_inv_ic(&ICS, &v, f64::NAN).is_err());
        assert!(interp_inv_ic(&[2e-4, 1e-4, 4e-4], &v, 3e-4).unwrap_err().to_string().contains("does not rise"));
        assert!(interp_inv_ic(&[1e-4, 1e-4, 4e-4], &v, 3e-4).is_err());
        assert!(interp_inv_ic(&[0.0, 2e-4, 4e-4], &v, 3e-4).unwrap_err().to_string().contains("Ic[0]"));
        assert!(interp_inv_ic(&ICS, &v[..2], 3e-4).is_err());
        assert!(interp_inv_ic(&[], &[], 3e-4).is_err());
        assert!(interp_inv_ic(&ICS, &[1.0, f64::INFINITY, 2.0], 3e-4).is_err());
    }
}
