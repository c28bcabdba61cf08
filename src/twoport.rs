//! Network algebra (plan section 5.4): the three-port Y from the three excitations, the bn-open
//! and bn-grounded two-ports, Y <-> Z <-> S and h21, pad admittances and de-embedding.
//!
//! Ports: 1 base, 2 collector, 3 the substrate pin `bn`, each against the emitter. Indices in
//! code are 0-based (port 1 is row 0). S-parameters use one real reference impedance `z0` on
//! both ports: S = (Z - z0 I)(Z + z0 I)^-1 = (I - z0 Y)(I + z0 Y)^-1.

use nalgebra::{Matrix2, Matrix3};
use num_complex::Complex64;

pub type C64 = Complex64;
pub type M2 = Matrix2<C64>;
pub type M3 = Matrix3<C64>;

/// Determinant, relative to the largest entry raised to the matrix order, below which a
/// matrix is taken as singular.
pub const SINGULAR_REL_DET: f64 = 1e-300;

#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum TwoPortError {
    #[error("{what}: matrix is singular (|det| / max|entry|^n = {rel_det:e}, limit {limit:e})")]
    Singular { what: String, rel_det: f64, limit: f64 },
    #[error("{what}: matrix holds a non-finite entry at row {row}, column {col} ({value})")]
    NotFinite { what: String, row: usize, col: usize, value: C64 },
    #[error("{what}: reference impedance z0 = {z0} must be finite and above 0")]
    BadZ0 { what: String, z0: f64 },
}

fn check_finite<const N: usize>(
    what: &str,
    m: &nalgebra::SMatrix<C64, N, N>,
) -> Result<(), TwoPortError> {
    for r in 0..N {
        for c in 0..N {
            let v = m[(r, c)];
            if !(v.re.is_finite() && v.im.is_finite()) {
                return Err(TwoPortError::NotFinite { what: what.to_string(), row: r, col: c, value: v });
            }
        }
    }
    Ok(())
}

/// Inverse of a 2x2 or 3x3 complex matrix, refusing a singular or non-finite one.
fn inverse<const N: usize>(
    what: &str,
    m: &nalgebra::SMatrix<C64, N, N>,
) -> Result<nalgebra::SMatrix<C64, N, N>, TwoPortError>
where
    nalgebra::Const<N>: nalgebra::DimMin<nalgebra::Const<N>, Output = nalgebra::Const<N>>,
{
    check_finite(what, m)?;
    let scale = m.iter().map(|v| v.norm()).fold(0.0_f64, f64::max);
    let singular = |rel_det: f64| TwoPortError::Singular {
        what: what.to_string(),
        rel_det,
        limit: SINGULAR_REL_DET,
    };
    if scale == 0.0 {
        return Err(singular(0.0));
    }
    // Scale first so that the determinant of entries near 1e-15 (capacitances) or 1e15 does
    // not underflow or overflow.
    let ms = m.map(|v| v / scale);
    let rel_det = ms.determinant().norm();
    if !rel_det.is_finite() || rel_det < SINGULAR_REL_DET {
        return Err(singular(rel_det));
    }
    let inv_s = ms.try_inverse().ok_or_else(|| singular(rel_det))?;
    let inv = inv_s.map(|v| v / scale);
    check_finite(&format!("{what} (inverse)"), &inv)?;
    Ok(inv)
}

fn check_z0(what: &str, z0: f64) -> Result<(), TwoPortError> {
    if z0.is_finite() && z0 > 0.0 {
        Ok(())
    } else {
        Err(TwoPortError::BadZ0 { what: what.to_string(), z0 })
    }
}

/// Three-port Y from the three excitations: `cols[k][j]` is the AC current into port j's
/// terminal with port k driven by 1 V and the other ports shorted, so `Y[j][k] = cols[k][j]`.
pub fn y3_from_excitations(cols: [[C64; 3]; 3]) -> M3 {
    M3::from_fn(|j, k| cols[k][j])
}

/// The two-port with `bn` open: Z = (Y3^-1) restricted to ports 1 and 2.
pub fn z2_bn_open(y3: &M3) -> Result<M2, TwoPortError> {
    let z3 = inverse("three-port Y (bn open)", y3)?;
    Ok(z3.fixed_view::<2, 2>(0, 0).into_owned())
}

/// The two-port with `bn` on the emitter (AC ground): Y3 restricted to ports 1 and 2.
pub fn y2_bn_grounded(y3: &M3) -> M2 {
    y3.fixed_view::<2, 2>(0, 0).into_owned()
}

pub fn y_to_z(y: &M2) -> Result<M2, TwoPortError> {
    inverse("two-port Y to Z", y)
}

pub fn z_to_y(z: &M2) -> Result<M2, TwoPortError> {
    inverse("two-port Z to Y", z)
}

/// S = (Z - z0 I)(Z + z0 I)^-1.
pub fn z_to_s(z: &M2, z0: f64) -> Result<M2, TwoPortError> {
    check_z0("Z to S", z0)?;
    check_finite("Z to S", z)?;
    let i = M2::identity() * C64::new(z0, 0.0);
    Ok((z - i) * inverse("Z + z0 I (Z to S)", &(z + i))?)
}

/// Z = z0 (I + S)(I - S)^-1.
pub fn s_to_z(s: &M2, z0: f64) -> Result<M2, TwoPortError> {
    check_z0("S to Z", z0)?;
    check_finite("S to Z", s)?;
    let i = M2::identity();
    Ok((i + s) * inverse("I - S (S to Z)", &(i - s))? * C64::new(z0, 0.0))
}

/// S = (I - z0 Y)(I + z0 Y)^-1.
pub fn y_to_s(y: &M2, z0: f64) -> Result<M2, TwoPortError> {
    check_z0("Y to S", z0)?;
    check_finite("Y to S", y)?;
    let i = M2::identity();
    let zy = y * C64::new(z0, 0.0);
    Ok((i - zy) * inverse("I + z0 Y (Y to S)", &(i + zy))?)
}

/// Y = (1/z0)(I - S)(I + S)^-1.
pub fn s_to_y(s: &M2, z0: f64) -> Result<M2, TwoPortError> {
    check_z0("S to Y", z0)?;
    check_finite("S to Y", s)?;
    let i = M2::identity();
    Ok((i - s) * inverse("I + S (S to Y)", &(i + s))? / C64::new(z0, 0.0))
}

/// Short-circuit current gain h21 = Y21 / Y11.
pub fn h21_from_y(y: &M2) -> C64 {
    y[(1, 0)] / y[(0, 0)]
}

/// Admittance of the pads Cpbe (B-E), Cpbc (B-C), Cpce (C-E) at angular frequency `w`.
pub fn pad_y2(cpbe: f64, cpbc: f64, cpce: f64, w: f64) -> M2 {
    let jw = C64::new(0.0, w);
    M2::new(jw * (cpbe + cpbc), -jw * cpbc, -jw * cpbc, jw * (cpce + cpbc))
}

/// De-embedding by admittance subtraction: Ydut = Ymeas - Ypad.
pub fn deembed_y2(ymeas: &M2, ypad: &M2) -> M2 {
    ymeas - ypad
}

/// De-embedding of the three-port: the pads sit between B, C and E, so they are subtracted
/// from the upper 2x2 block; port 3 (bn) is untouched.
pub fn deembed_y3(y3: &M3, ypad: &M2) -> M3 {
    let mut out = *y3;
    for r in 0..2 {
        for c in 0..2 {
            out[(r, c)] -= ypad[(r, c)];
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn c(re: f64, im: f64) -> C64 {
        C64::new(re, im)
    }

    /// Worst entry-wise relative difference |a - b| / |b| (every entry of `b` non-zero).
    fn rel<const N: usize>(a: &nalgebra::SMatrix<C64, N, N>, b: &nalgebra::SMatrix<C64, N, N>) -> f64 {
        let mut worst = 0.0_f64;
        for r in 0..N {
            for k in 0..N {
                assert!(b[(r, k)].norm() > 0.0, "reference entry ({r},{k}) is zero");
                worst = worst.max((a[(r, k)] - b[(r, k)]).norm() / b[(r, k)].norm());
            }
        }
        worst
    }

    /// A non-reciprocal two-port, every entry different and complex (ohms).
    fn z_hand() -> M2 {
        M2::new(c(52.0, -31.0), c(17.0, 4.0), c(-230.0, -95.0), c(68.0, -140.0))
    }

    /// Y of `z_hand` by the 2x2 cofactor formula: Y = [[z22, -z12], [-z21, z11]] / det.
    fn y_hand() -> M2 {
        let z = z_hand();
        let (z11, z12, z21, z22) = (z[(0, 0)], z[(0, 1)], z[(1, 0)], z[(1, 1)]);
        let det = z11 * z22 - z12 * z21;
        M2::new(z22 / det, -z12 / det, -z21 / det, z11 / det)
    }

    /// S of `z_hand` by the textbook two-port formulas with D = (z11+z0)(z22+z0) - z12 z21.
    fn s_hand(z0: f64) -> M2 {
        let z = z_hand();
        let (z11, z12, z21, z22) = (z[(0, 0)], z[(0, 1)], z[(1, 0)], z[(1, 1)]);
        let d = (z11 + z0) * (z22 + z0) - z12 * z21;
        M2::new(
            ((z11 - z0) * (z22 + z0) - z12 * z21) / d,
            z12 * (2.0 * z0) / d,
            z21 * (2.0 * z0) / d,
            ((z11 + z0) * (z22 - z0) - z12 * z21) / d,
        )
    }

    #[test]
    fn nonreciprocal_round_trip_y_z_s() {
        let (z, y, s) = (z_hand(), y_hand(), s_hand(50.0));
        assert!(z[(0, 1)] != z[(1, 0)]);
        assert!(rel(&y_to_z(&y).unwrap(), &z) < 1e-12);
        assert!(rel(&z_to_y(&z).unwrap(), &y) < 1e-12);
        let s_from_z = z_to_s(&z, 50.0).unwrap();
        assert!(rel(&s_from_z, &s) < 1e-12, "S from Z: {}", rel(&s_from_z, &s));
        assert!(rel(&y_to_s(&y, 50.0).unwrap(), &s) < 1e-12);
        // Y -> Z -> S -> Z -> Y, back to the start.
        let z1 = y_to_z(&y).unwrap();
        let s1 = z_to_s(&z1, 50.0).unwrap();
        let z2 = s_to_z(&s1, 50.0).unwrap();
        assert!(rel(&z2, &z) < 1e-12);
        let y2 = z_to_y(&z2).unwrap();
        assert!(rel(&y2, &y) < 1e-12);
        assert!(rel(&s_to_y(&s, 50.0).unwrap(), &y) < 1e-12);
        // Another reference impedance gives another S, and still round-trips.
        let s75 = z_to_s(&z, 75.0).unwrap();
        assert!(rel(&s75, &s_hand(75.0)) < 1e-12);
        assert!(rel(&s75, &s) > 1e-3);
        assert!(rel(&s_to_z(&s75, 75.0).unwrap(), &z) < 1e-12);
    }

    #[test]
    fn h21_is_y21_over_y11() {
        let y = y_hand();
        let h = h21_from_y(&y);
        let hand = y[(1, 0)] / y[(0, 0)];
        assert_eq!(h, hand);
        // Y12 / Y11 would differ on this non-reciprocal two-port.
        assert!((h - y[(0, 1)] / y[(0, 0)]).norm() > 1e-3 * h.norm());
    }

    #[test]
    fn series_resistor_s_by_hand() {
        // R between port 1 and port 2: Y = (1/R)[[1, -1], [-1, 1]] (its Z does not exist).
        let (r, z0) = (37.0, 50.0);
        let g = c(1.0 / r, 0.0);
        let y = M2::new(g, -g, -g, g);
        let s = y_to_s(&y, z0).unwrap();
        let s11 = r / (r + 2.0 * z0);
        let s21 = 2.0 * z0 / (r + 2.0 * z0);
        let hand = M2::new(c(s11, 0.0), c(s21, 0.0), c(s21, 0.0), c(s11, 0.0));
        assert!(rel(&s, &hand) < 1e-12);
        assert!(rel(&s_to_y(&hand, z0).unwrap(), &y) < 1e-12);
        // The series resistor's Y is singular: no Z.
        assert!(matches!(y_to_z(&y), Err(TwoPortError::Singular { .. })));
    }

    #[test]
    fn shunt_resistor_s_by_hand() {
        // R from the through line to ground: Z = R[[1, 1], [1, 1]] (its Y does not exist).
        let (r, z0) = (81.0, 50.0);
        let zr = c(r, 0.0);
        let z = M2::new(zr, zr, zr, zr);
        let s = z_to_s(&z, z0).unwrap();
        let s11 = -z0 / (2.0 * r + z0);
        let s21 = 2.0 * r / (2.0 * r + z0);
        let hand = M2::new(c(s11, 0.0), c(s21, 0.0), c(s21, 0.0), c(s11, 0.0));
        assert!(rel(&s, &hand) < 1e-12);
        assert!(rel(&s_to_z(&hand, z0).unwrap(), &z) < 1e-12);
        assert!(matches!(z_to_y(&z), Err(TwoPortError::Singular { .. })));
    }

    #[test]
    fn singular_and_non_finite_refused() {
        let zero = M2::zeros();
        assert!(matches!(y_to_z(&zero), Err(TwoPortError::Singular { .. })));
        let y3 = M3::new(
            c(1.0, 0.0), c(2.0, 1.0), c(3.0, 0.0),
            c(2.0, 0.0), c(4.0, 2.0), c(6.0, 0.0),
            c(0.0, 1.0), c(5.0, 0.0), c(7.0, 0.0),
        );
        let e = z2_bn_open(&y3).unwrap_err();
        assert!(e.to_string().contains("singular"), "{e}");
        // Exactly singular at the femto scale is still singular (scaled before the determinant).
        let f = 1e-15;
        let tiny = M2::new(c(0.0, f), c(0.0, -f), c(0.0, -f), c(0.0, f));
        assert!(matches!(y_to_z(&tiny), Err(TwoPortError::Singular { .. })));
        // ... while a regular one at that scale inverts.
        let tiny_ok = M2::new(c(0.0, 2.0 * f), c(0.0, -f), c(0.0, -f), c(0.0, 3.0 * f));
        let z = y_to_z(&tiny_ok).unwrap();
        assert!(((tiny_ok * z) - M2::identity()).norm() < 1e-12);
        let mut nan = z_hand();
        nan[(1, 0)] = c(f64::NAN, 0.0);
        let e = z_to_y(&nan).unwrap_err();
        assert!(matches!(e, TwoPortError::NotFinite { row: 1, col: 0, .. }), "{e}");
        assert!(z_to_s(&z_hand(), 0.0).is_err());
        assert!(s_to_z(&s_hand(50.0), -50.0).is_err());
        assert!(y_to_s(&y_hand(), f64::INFINITY).is_err());
        // S with a unit eigenvalue (an ideal open at both ports): no Z.
        assert!(matches!(s_to_z(&M2::identity(), 50.0), Err(TwoPortError::Singular { .. })));
    }

    #[test]
    fn three_port_from_excitations_transposes() {
        let mut cols = [[c(0.0, 0.0); 3]; 3];
        for (k, col) in cols.iter_mut().enumerate() {
            for (j, v) in col.iter_mut().enumerate() {
                *v = c((10 * k + j) as f64 + 1.0, -((3 * j + k) as f64) - 0.5);
            }
        }
        let y = y3_from_excitations(cols);
        // Driving port 2 (k = 1), the current into port 1 (j = 0) is Y12.
        assert_eq!(y[(0, 1)], cols[1][0]);
        assert_eq!(y[(1, 0)], cols[0][1]);
        assert_eq!(y[(2, 0)], cols[0][2]);
        assert_eq!(y[(0, 2)], cols[2][0]);
        assert_eq!(y[(1, 1)], cols[1][1]);
    }

    #[test]
    fn bn_open_with_series_element_to_collector() {
        // Core two-port (non-reciprocal) between B, C and E; port 3 (bn) reaches the collector
        // through a series admittance ys and nothing else. With bn open no current flows in ys,
        // so the bn-open Z is the core's Z; with bn grounded ys loads the collector.
        let y = y_hand();
        let ys = c(2.0e-3, 7.5e-3);
        let y3 = M3::new(
            y[(0, 0)], y[(0, 1)], c(0.0, 0.0),
            y[(1, 0)], y[(1, 1)] + ys, -ys,
            c(0.0, 0.0), -ys, ys,
        );
        let z_open = z2_bn_open(&y3).unwrap();
        assert!(rel(&z_open, &z_hand()) < 1e-12, "{}", rel(&z_open, &z_hand()));
        let yg = y2_bn_grounded(&y3);
        let yg_hand = M2::new(y[(0, 0)], y[(0, 1)], y[(1, 0)], y[(1, 1)] + ys);
        assert_eq!(yg, yg_hand);
        // The two readings differ, as they must.
        assert!(rel(&y_to_z(&yg).unwrap(), &z_hand()) > 1e-3);
    }

    #[test]
    fn bn_open_on_a_resistive_star() {
        // Star: B-Rb-X, C-Rc-X, S-Rs-X, X-Re-E. With S open, Z = [[Rb+Re, Re], [Re, Rc+Re]].
        // Y3 by eliminating X: Y_ij = G_i (delta_ij * G - G_j) / G, G = Gb + Gc + Gs + Ge.
        let (rb, rc, rs, re) = (11.0, 23.0, 470.0, 3.0);
        let g = [1.0 / rb, 1.0 / rc, 1.0 / rs];
        let gsum = g.iter().sum::<f64>() + 1.0 / re;
        let y3 = M3::from_fn(|i, j| {
            let d = if i == j { gsum } else { 0.0 };
            c(g[i] * (d - g[j]) / gsum, 0.0)
        });
        let z = z2_bn_open(&y3).unwrap();
        let hand = M2::new(c(rb + re, 0.0), c(re, 0.0), c(re, 0.0), c(rc + re, 0.0));
        assert!(rel(&z, &hand) < 1e-12, "{}", rel(&z, &hand));
    }

    #[test]
    fn pads_and_deembedding() {
        let (cpbe, cpbc, cpce) = (8e-15, 3e-15, 5e-15);
        let w = 2.0 * std::f64::consts::PI * 10e9;
        let p = pad_y2(cpbe, cpbc, cpce, w);
        // Hand calculation: w = 6.283185307179586e10; w*11f, w*3f, w*8f.
        let hand = M2::new(
            c(0.0, 6.283185307179586e10 * 11e-15),
            c(0.0, -6.283185307179586e10 * 3e-15),
            c(0.0, -6.283185307179586e10 * 3e-15),
            c(0.0, 6.283185307179586e10 * 8e-15),
        );
        assert!(rel(&p, &hand) < 1e-12);
        // Ymeas built as Ydut + Ypad, entry by entry.
        let ydut = y_hand();
        let ymeas = M2::new(
            ydut[(0, 0)] + hand[(0, 0)],
            ydut[(0, 1)] + hand[(0, 1)],
            ydut[(1, 0)] + hand[(1, 0)],
            ydut[(1, 1)] + hand[(1, 1)],
        );
        assert!(rel(&deembed_y2(&ymeas, &p), &ydut) < 1e-12);
        // Three-port: pads leave row and column 3 alone.
        let y3dut = M3::from_fn(|i, j| c(1e-3 * (1 + 3 * i + j) as f64, -2e-4 * (2 + i + 4 * j) as f64));
        let mut y3meas = y3dut;
        for i in 0..2 {
            for j in 0..2 {
                y3meas[(i, j)] += hand[(i, j)];
            }
        }
        let got = deembed_y3(&y3meas, &p);
        assert!(rel(&got, &y3dut) < 1e-12);
        for k in 0..3 {
            assert_eq!(got[(2, k)], y3meas[(2, k)]);
            assert_eq!(got[(k, 2)], y3meas[(k, 2)]);
        }
    }
}
