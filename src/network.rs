//! The exact model (plan section 6): the section-3 network solved by complex nodal analysis (MNA)
//! at each frequency, with no approximation, to the three-port Y with ports B, C and S against E.
//! Also the filler of `decks/network.sp.tpl`, the same network as a four-pin SPICE subcircuit
//! (pins `c b e s`, npn13G2's order) with an AC bench around it (plan section 8.3).
//!
//! Network (nodes: terminals B C E S; inner BD CD ED B1 B2 E1 C1 C2 CP S1):
//! Cpbe B-E, Cpbc B-C, Cpce C-E; LB B-BD, LE E-ED, LC C-CD; Cbeo BD-ED, Cbco BD-CD; RBX BD-B1;
//! RE ED-E1; RCX CD-C1; RCI C1-C2; RBI B1-B2; Cbcx || Rbcx B1-CP; RBP CP-C1; Cbci || Rbci B2-C2;
//! re || Cbe B2-E1 carrying ie (B2 to E1); alpha(w)*ie taken out of C2 and delivered into B2, with
//! alpha(w) = alpha0*P(j w tauD)/(1 + j w tauA), P the second-order Pade all-pass of
//! exp(-s tauD) (`delay_allpass`), which the template realises with R, C and controlled sources;
//! Ccs CP-S1; Rsub || Csub S1-S.
//!
//! MNA form: shunt elements (capacitors, junction pairs, the substrate pair) are stamped as
//! admittances; the series elements (LB, LE, LC, RBX, RE, RCX, RCI, RBI, RBP) and the emitter
//! junction are branches with their current as an unknown, `V(a) - V(b) - z*i = 0`, so a zero
//! inductance or a zero series resistance is an exact short, and ie is an unknown of the system.
//! The system is solved after row and column equilibration by one LU factorisation with partial
//! pivoting and one step of iterative refinement; a system whose reciprocal condition number (1-norm, equilibrated) is below
//! `RCOND_MIN` is refused as singular (the figure is bounded from below from the LU factors and
//! taken exactly only when that bound does not clear `RCOND_MIN`).

use crate::elements::Elements;
use nalgebra::{DMatrix, Matrix3};
use num_complex::Complex64;
use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

/// Reciprocal condition number (1-norm, after equilibration) below which the nodal system is
/// refused as singular.
pub const RCOND_MIN: f64 = 1e-13;

/// The template of the subcircuit and its bench, relative to the crate root.
pub const TEMPLATE: &str = "decks/network.sp.tpl";

/// The bench's output files, one per excitation (port B, C, S driven with 1 V AC in turn); each
/// holds the frequency and the currents `i(vb) i(vc) i(vs)` of the three port sources.
pub const BENCH_FILES: [&str; 3] = ["p1.dat", "p2.dat", "p3.dat"];
/// The vectors each bench file holds, in order.
pub const BENCH_VECTORS: [&str; 3] = ["i(vb)", "i(vc)", "i(vs)"];

/// Marker lines that bound the subcircuit inside the template.
const SUBCKT_BEGIN: &str = "*@subckt begin";
const SUBCKT_END: &str = "*@subckt end";

#[derive(Debug, thiserror::Error)]
pub enum NetworkError {
    #[error("element {name}: {msg} (value {value:e})")]
    Value {
        name: &'static str,
        value: f64,
        msg: &'static str,
    },
    #[error("frequency {f:e} Hz: {msg}")]
    Frequency { f: f64, msg: &'static str },
    #[error(
        "singular nodal system at {f:e} Hz: reciprocal condition {rcond:e} below {RCOND_MIN:e}"
    )]
    Singular { f: f64, rcond: f64 },
    #[error("{file}: cannot read: {source}")]
    Read {
        file: String,
        source: std::io::Error,
    },
    #[error("{file}:{line}: {msg}")]
    Template {
        file: String,
        line: usize,
        msg: String,
    },
    #[error("{file}: {msg}")]
    TemplateFile { file: String, msg: String },
    #[error("subcircuit name `{0}`: must be a letter followed by letters, digits or '_'")]
    Name(String),
    #[error("bench: {0}")]
    Bench(String),
}

/// alpha(w) = alpha0 * P(j w tauD) / (1 + j w tauA), at frequency f (Hz), with P the delay's
/// all-pass (`delay_allpass`), the form decks/network.sp.tpl writes (finding D20).
pub fn alpha(el: &Elements, f: f64) -> Complex64 {
    let w = 2.0 * std::f64::consts::PI * f;
    el.alpha0 * delay_allpass(el.tau_d, w) / Complex64::new(1.0, w * el.tau_a)
}

/// The delay tau at angular frequency w as the network carries it: the second-order Pade
/// all-pass of exp(-s tau), P(s) = (1 - s tau/2 + s^2 tau^2/12)/(1 + s tau/2 + s^2 tau^2/12),
/// at s = j w. With x = w tau, P = N/conj(N), N = (1 - x^2/12) - j x/2: |P| = 1 at every
/// frequency, and its phase is -2 atan2(x/2, 1 - x^2/12) = -x + x^5/720 + O(x^7), so it differs
/// from exp(-j x) by a phase alone, x^5/720 to leading order (first order's,
/// (1 - s tau/2)/(1 + s tau/2), differs by x^3/12). tau = 0 gives exactly 1.
///
/// Why second order (finding D20): at the configuration's top frequency, 300 GHz (w_max =
/// 1.885e12 rad/s), and tauD = 0.5 ps (w_max tauD = 0.942 rad) the first order's phase error is
/// 0.0617 rad, a change of alpha by 6.2 % that alone passes the 5 % gate; the second order's is
/// 9.8e-4 rad (0.098 %, a fiftieth of the gate), and 4.3e-3 rad (1/12 of the gate) at
/// w_max tauD = 1.28 rad (tauD = 0.68 ps). Both forms match exp(-s tau) in the first two
/// Taylor terms that the delay rule fits (src/extract/delay.rs: |P| = 1 and the phase slope
/// -tau), so the rule's tauD stands for either.
pub fn delay_allpass(tau: f64, w: f64) -> Complex64 {
    let x = w * tau;
    let n = Complex64::new(1.0 - x * x / 12.0, -x / 2.0);
    n / n.conj()
}

/// Refuses an element set the network cannot take, naming the element: a value that is not
/// finite; a negative capacitance, inductance, series resistance, tauA or tauD; a junction or
/// substrate resistance (re, Rbcx, Rbci, Rsub) that is not above zero (None is open, allowed).
pub fn check(el: &Elements) -> Result<(), NetworkError> {
    for (name, v, _) in el.named() {
        if let Some(v) = v.filter(|v| !v.is_finite()) {
            return Err(NetworkError::Value {
                name,
                value: v,
                msg: "not a finite number",
            });
        }
    }
    let non_negative = [
        ("Cpbe", el.cpbe),
        ("Cpbc", el.cpbc),
        ("Cpce", el.cpce),
        ("LB", el.lb),
        ("LE", el.le),
        ("LC", el.lc),
        ("Cbeo", el.cbeo),
        ("Cbco", el.cbco),
        ("RBX", el.rbx),
        ("RE", el.re),
        ("RCX", el.rcx),
        ("RCI", el.rci),
        ("RBI", el.rbi),
        ("Cbcx", el.cbcx),
        ("RBP", el.rbp),
        ("Cbci", el.cbci),
        ("Cbe", el.cbe),
        ("tauA", el.tau_a),
        ("tauD", el.tau_d),
        ("Ccs", el.ccs),
        ("Csub", el.csub),
    ];
    for (name, v) in non_negative {
        if v < 0.0 {
            return Err(NetworkError::Value {
                name,
                value: v,
                msg: "negative",
            });
        }
    }
    let positive = [
        ("re", Some(el.rej)),
        ("Rsub", Some(el.rsub)),
        ("Rbcx", el.rbcx),
        ("Rbci", el.rbci),
    ];
    for (name, v) in positive {
        if let Some(v) = v.filter(|&v| v <= 0.0) {
            return Err(NetworkError::Value {
                name,
                value: v,
                msg: "must be above zero",
            });
        }
    }
    Ok(())
}

fn check_frequency(f: f64) -> Result<(), NetworkError> {
    if !f.is_finite() {
        return Err(NetworkError::Frequency {
            f,
            msg: "not a finite number",
        });
    }
    if f < 0.0 {
        return Err(NetworkError::Frequency { f, msg: "negative" });
    }
    Ok(())
}

// ---------------------------------------------------------------------------------------------
// MNA

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Node {
    E,
    B,
    C,
    S,
    Bd,
    Cd,
    Ed,
    B1,
    B2,
    E1,
    C1,
    C2,
    Cp,
    S1,
}

#[derive(Debug, Clone, Copy)]
enum Idx {
    Node(usize),
    Branch(usize),
}

/// A growing MNA system: node voltages (E is the reference and has none) and branch currents.
#[derive(Default)]
struct Mna {
    nodes: Vec<Node>,
    n_branch: usize,
    entries: Vec<(Idx, Idx, Complex64)>,
}

impl Mna {
    fn node(&mut self, n: Node) -> Option<usize> {
        if n == Node::E {
            return None;
        }
        match self.nodes.iter().position(|&m| m == n) {
            Some(i) => Some(i),
            None => {
                self.nodes.push(n);
                Some(self.nodes.len() - 1)
            }
        }
    }

    fn branch(&mut self) -> usize {
        self.n_branch += 1;
        self.n_branch - 1
    }

    fn put(&mut self, r: Idx, c: Idx, v: Complex64) {
        self.entries.push((r, c, v));
    }

    /// Admittance y between a and b.
    fn adm(&mut self, a: Node, b: Node, y: Complex64) {
        let (a, b) = (self.node(a), self.node(b));
        if let Some(a) = a {
            self.put(Idx::Node(a), Idx::Node(a), y);
        }
        if let Some(b) = b {
            self.put(Idx::Node(b), Idx::Node(b), y);
        }
        if let (Some(a), Some(b)) = (a, b) {
            self.put(Idx::Node(a), Idx::Node(b), -y);
            self.put(Idx::Node(b), Idx::Node(a), -y);
        }
    }

    /// Impedance branch a -> b: unknown current i from a to b, equation V(a) - V(b) - z i = 0.
    fn series(&mut self, a: Node, b: Node, z: Complex64) -> usize {
        let (a, b) = (self.node(a), self.node(b));
        let k = self.branch();
        let one = Complex64::new(1.0, 0.0);
        if let Some(a) = a {
            self.put(Idx::Node(a), Idx::Branch(k), one);
            self.put(Idx::Branch(k), Idx::Node(a), one);
        }
        if let Some(b) = b {
            self.put(Idx::Node(b), Idx::Branch(k), -one);
            self.put(Idx::Branch(k), Idx::Node(b), -one);
        }
        self.put(Idx::Branch(k), Idx::Branch(k), -z);
        k
    }

    /// Ideal voltage source from the reference to node a: unknown current i delivered into a;
    /// the right-hand side of its branch row is the source voltage.
    fn source(&mut self, a: Node) -> usize {
        let a = self
            .node(a)
            .expect("a source sits on a node other than the reference");
        let k = self.branch();
        let one = Complex64::new(1.0, 0.0);
        self.put(Idx::Node(a), Idx::Branch(k), -one);
        self.put(Idx::Branch(k), Idx::Node(a), one);
        k
    }

    /// Current g * i(branch k) taken out of node `from` and delivered into node `to`.
    fn cccs(&mut self, from: Node, to: Node, k: usize, g: Complex64) {
        if let Some(a) = self.node(from) {
            self.put(Idx::Node(a), Idx::Branch(k), g);
        }
        if let Some(b) = self.node(to) {
            self.put(Idx::Node(b), Idx::Branch(k), -g);
        }
    }

    fn index(&self, i: Idx) -> usize {
        match i {
            Idx::Node(n) => n,
            Idx::Branch(k) => self.nodes.len() + k,
        }
    }

    fn size(&self) -> usize {
        self.nodes.len() + self.n_branch
    }

    /// The system matrix, row-major (`a[r * n + c]`).
    #[cfg(test)]
    fn matrix(&self) -> Vec<Complex64> {
        self.matrix_nz().0
    }

    /// The system matrix, row-major (`a[r * n + c]`), and its non-zero places as (row, column)
    /// in rising `r * n + c`.
    fn matrix_nz(&self) -> (Vec<Complex64>, Vec<(usize, usize)>) {
        let n = self.size();
        let mut a = vec![Complex64::new(0.0, 0.0); n * n];
        // The places stamped, as bits of r * n + c: read back in rising order.
        let mut stamped = vec![0u64; (n * n).div_ceil(64)];
        for &(r, c, v) in &self.entries {
            let k = self.index(r) * n + self.index(c);
            a[k] += v;
            stamped[k / 64] |= 1 << (k % 64);
        }
        // A place whose stamps cancel to zero is not a non-zero entry.
        let zero = Complex64::new(0.0, 0.0);
        let mut nz = Vec::with_capacity(self.entries.len());
        for (w, bits) in stamped.iter().enumerate() {
            let mut b = *bits;
            while b != 0 {
                let k = 64 * w + b.trailing_zeros() as usize;
                b &= b - 1;
                if a[k] != zero {
                    nz.push((k / n, k % n));
                }
            }
        }
        (a, nz)
    }

    /// Solves A x = b for each right-hand side (a list of (unknown, value) per column), after
    /// row and column equilibration; refuses a singular or ill-conditioned system.
    ///
    /// One LU factorisation with partial pivoting serves every right-hand side, each solution
    /// refined by one step (residual from the equilibrated system's entries). The reciprocal
    /// condition number (1-norm, equilibrated) `1 / (||A||_1 ||A^-1||_1)` is bounded from below
    /// from the factors, and taken exactly only when that bound does not clear `RCOND_MIN`
    /// (`condition_checked`).
    ///
    /// Every loop runs over the non-zero places only (the stamps fill some 70 of the n^2), in
    /// rising row-major order, so that each sum is formed in the same order as over the dense
    /// matrix.
    fn solve(
        &self,
        f: f64,
        rhs: &[Vec<(Idx, Complex64)>],
    ) -> Result<DMatrix<Complex64>, NetworkError> {
        self.solve_kept(f, rhs).map(|s| s.x)
    }

    /// `solve`, keeping the factors, the condition figure, the equilibrated system's 1-norm and
    /// the column scales (`y3_solve_figures`).
    fn solve_kept(
        &self,
        f: f64,
        rhs: &[Vec<(Idx, Complex64)>],
    ) -> Result<Solved, NetworkError> {
        let n = self.size();
        let (mut a, nz) = self.matrix_nz();
        let singular = |rcond: f64| NetworkError::Singular { f, rcond };
        // Row scaling, then column scaling, by the largest modulus, over the non-zero entries.
        let mut big = vec![0.0f64; n];
        for &(r, c) in &nz {
            big[r] = big[r].max(a[r * n + c].norm_sqr());
        }
        let mut rs = vec![1.0; n];
        for (r, m) in rs.iter_mut().zip(&big) {
            if *m == 0.0 {
                return Err(singular(0.0));
            }
            *r = 1.0 / m.sqrt();
        }
        big.iter_mut().for_each(|m| *m = 0.0);
        for &(r, c) in &nz {
            let v = &mut a[r * n + c];
            *v *= rs[r];
            big[c] = big[c].max(v.norm_sqr());
        }
        let mut cs = vec![1.0; n];
        for (c, m) in cs.iter_mut().zip(&big) {
            if *m == 0.0 {
                return Err(singular(0.0));
            }
            *c = 1.0 / m.sqrt();
        }
        let mut cols = vec![0.0f64; n];
        for &(r, c) in &nz {
            let v = &mut a[r * n + c];
            *v *= cs[c];
            cols[c] += modulus(v);
        }
        let norm1 = cols.iter().cloned().fold(0.0, f64::max);
        // The equilibrated system's non-zero entries, for the residual of the refinement step.
        let sparse: Vec<(usize, usize, Complex64)> = nz.iter().map(|&(r, c)| (r, c, a[r * n + c])).collect();
        let lu = Lu::with_places(a, n, &nz).ok_or(singular(0.0))?;
        let (lu, rcond) = condition_checked(lu, norm1).map_err(singular)?;
        // The three ports' columns side by side; any other count column by column.
        let x = if rhs.len() == 3 {
            self.refined::<3>(&lu, rhs, &rs, &cs, &sparse)
        } else {
            let mut x = DMatrix::from_element(n, rhs.len(), Complex64::new(0.0, 0.0));
            for c in 0..rhs.len() {
                x.set_column(c, &self.refined::<1>(&lu, &rhs[c..=c], &rs, &cs, &sparse).column(0));
            }
            x
        };
        if x.iter().any(|v| !v.re.is_finite() || !v.im.is_finite()) {
            return Err(singular(rcond));
        }
        Ok(Solved { x, lu, rcond, norm1, cs })
    }
}

/// A nodal solve with what it was made from: the solution (unscaled), the factors of the
/// equilibrated system, the reciprocal condition figure it passed on, that system's 1-norm and
/// the column scales (unknown i of the equilibrated system is x_i / cs_i).
struct Solved {
    x: DMatrix<Complex64>,
    lu: Lu,
    rcond: f64,
    norm1: f64,
    cs: Vec<f64>,
}

impl Mna {
    /// The M right-hand sides solved side by side by the factors of the equilibrated system
    /// (row scales `rs`, column scales `cs`, non-zero entries `sparse`), each refined by one
    /// step, each by the same operations as alone.
    fn refined<const M: usize>(
        &self,
        lu: &Lu,
        rhs: &[Vec<(Idx, Complex64)>],
        rs: &[f64],
        cs: &[f64],
        sparse: &[(usize, usize, Complex64)],
    ) -> DMatrix<Complex64> {
        let n = self.size();
        let zero = Complex64::new(0.0, 0.0);
        let mut b = vec![[zero; M]; n];
        for (col, entries) in rhs.iter().enumerate() {
            for &(i, v) in entries {
                let i = self.index(i);
                b[i][col] += v * rs[i];
            }
        }
        let mut y = b.clone();
        lu.solve_cols(&mut y);
        // One step of iterative refinement in working precision: r = b - A y, y += A^-1 r.
        // Partial pivoting alone left entries of Y up to 1.7e-12 off in relative terms
        // against the closed form (tests/known_answer.rs), where the former full-pivoting
        // solve came within 9.2e-14; with this step they come within 9.2e-14 again.
        let mut r = b;
        for &(i, j, v) in sparse {
            let yj = y[j];
            for c in 0..M {
                r[i][c] -= v * yj[c];
            }
        }
        lu.solve_cols(&mut r);
        DMatrix::from_fn(n, M, |i, c| (y[i][c] + r[i][c]) * cs[i])
    }
}

/// The modulus of a complex number, without hypot's guard against overflow (the equilibrated
/// systems hold moduli near 1).
fn modulus(z: &Complex64) -> f64 {
    z.norm_sqr().sqrt()
}

/// Factors an equilibrated matrix (row-major, n x n; `norm1` its 1-norm) and returns the factors with a
/// reciprocal condition number (1-norm) that is at least `RCOND_MIN`, or Err(the figure) when the
/// true one is below `RCOND_MIN`, not a number, or a pivot column is zero (figure 0).
///
/// The figure is first bounded from below by `1 / (||A||_1 * inv_norm1_bound)`; when that bound
/// clears `RCOND_MIN` the system passes on it. Otherwise `||A^-1||_1` is taken exactly (every
/// column of the inverse from the factors) and the figure is the exact one. Either way the
/// decision is the exact figure's, and no inverse is formed for a system that is well inside.
#[cfg(test)]
fn factor_checked(a: Vec<Complex64>, n: usize, norm1: f64) -> Result<(Lu, f64), f64> {
    condition_checked(Lu::new(a, n).ok_or(0.0)?, norm1)
}

/// `factor_checked` on factors made.
fn condition_checked(lu: Lu, norm1: f64) -> Result<(Lu, f64), f64> {
    let lower = 1.0 / (norm1 * lu.inv_norm1_bound());
    if lower >= RCOND_MIN {
        return Ok((lu, lower));
    }
    let rcond = 1.0 / (norm1 * lu.inv_norm1_exact());
    if rcond.is_nan() || rcond < RCOND_MIN {
        return Err(if rcond.is_finite() { rcond } else { 0.0 });
    }
    Ok((lu, rcond))
}

/// LU factors of a complex n x n matrix with partial pivoting (row interchanges),
/// `P A = L U`: L unit lower triangular and U upper triangular; `piv[k]` is the row (by
/// position) interchanged with row k at step k.
struct Lu {
    n: usize,
    piv: Vec<usize>,
    /// U's diagonal.
    diag: Vec<Complex64>,
    /// The non-zero entries of U above the diagonal, row by row (the pivot rows' entries as
    /// the elimination took them), for the back substitution.
    u: Sparse,
    /// The non-zero entries of L below the diagonal, row by row in rising column, for the
    /// forward substitution.
    l: Sparse,
}

/// Rows of a sparse matrix (compressed rows): row i's entries (column, value) are
/// `ent[ptr[i]..ptr[i + 1]]`, in rising column.
struct Sparse {
    ptr: Vec<usize>,
    ent: Vec<(usize, Complex64)>,
}

impl Sparse {
    fn with_rows(n: usize) -> Sparse {
        let mut ptr = Vec::with_capacity(n + 1);
        ptr.push(0);
        Sparse { ptr, ent: Vec::with_capacity(6 * n) }
    }

    /// Closes the row being filled.
    fn end_row(&mut self) {
        self.ptr.push(self.ent.len());
    }

    fn row(&self, i: usize) -> &[(usize, Complex64)] {
        &self.ent[self.ptr[i]..self.ptr[i + 1]]
    }

    /// Sum of row i's entries times x, from +0 in rising column.
    #[inline]
    fn dot(&self, i: usize, x: &[Complex64]) -> Complex64 {
        self.row(i).iter().fold(Complex64::new(0.0, 0.0), |s, &(j, v)| s + v * x[j])
    }
}

impl Lu {
    /// Factors `a` (row-major, n x n); None when a pivot column holds only zeros (or a pivot is
    /// not finite).
    #[cfg(test)]
    fn new(a: Vec<Complex64>, n: usize) -> Option<Lu> {
        let zero = Complex64::new(0.0, 0.0);
        let places: Vec<(usize, usize)> = (0..n * n).filter(|&k| a[k] != zero).map(|k| (k / n, k % n)).collect();
        Lu::with_places(a, n, &places)
    }

    /// Factors `a` (row-major, n x n) whose non-zero entries all stand at `places` (row,
    /// column); None when a pivot column holds only zeros (or a pivot is not finite).
    ///
    /// The elimination is that of the dense matrix with its rows interchanged in place: at
    /// step k the pivot is the first row, by position from row k down, of the greatest
    /// |a_ik|^2, and each row below that holds a non-zero in column k is updated by the pivot
    /// row's non-zero entries. The rows stay where they are stored and their positions are
    /// kept in a permutation; each column keeps the rows that hold (or held) a non-zero entry
    /// in it, fill-in included, so that a step visits those rows only. Every entry takes the
    /// same operations in the same order as in the dense elimination.
    fn with_places(mut a: Vec<Complex64>, n: usize, places: &[(usize, usize)]) -> Option<Lu> {
        let zero = Complex64::new(0.0, 0.0);
        // perm[position] = stored row; pos[stored row] = position.
        let mut perm: Vec<usize> = (0..n).collect();
        let mut pos: Vec<usize> = (0..n).collect();
        let mut piv = vec![0; n];
        let mut diag = Vec::with_capacity(n);
        // Column lists: the stored rows of column j are rows[j * n..j * n + count[j]];
        // listed[r * n + j] says whether row r is among them.
        let mut rows = vec![0u32; n * n];
        let mut count = vec![0usize; n];
        let mut listed = vec![false; n * n];
        for &(r, c) in places {
            if !listed[r * n + c] {
                listed[r * n + c] = true;
                rows[c * n + count[c]] = r as u32;
                count[c] += 1;
            }
        }
        let mut pivot_row: Vec<(usize, Complex64)> = Vec::with_capacity(n);
        let mut below: Vec<usize> = Vec::with_capacity(n);
        // (stored row, column, multiplier) in the order made: L by column.
        let mut mult: Vec<(usize, usize, Complex64)> = Vec::with_capacity(6 * n);
        let mut u = Sparse::with_rows(n);
        for k in 0..n {
            // The pivot: the row at position k first, then the rows below that hold a
            // non-zero in column k; a greater |a_ik|^2 wins, and of equal ones the first by
            // position (the row at position k keeps its place on a tie).
            let r0 = perm[k];
            let mut p = k;
            let mut best = a[r0 * n + k].norm_sqr();
            below.clear();
            for &r in &rows[k * n..k * n + count[k]] {
                let r = r as usize;
                let at = pos[r];
                if at <= k {
                    continue;
                }
                let v = a[r * n + k];
                if v == zero {
                    continue;
                }
                below.push(r);
                let m = v.norm_sqr();
                if m > best || (m == best && p != k && at < p) {
                    best = m;
                    p = at;
                }
            }
            if !(best > 0.0 && best.is_finite()) {
                return None;
            }
            piv[k] = p;
            let rk = perm[p];
            if p != k {
                // The interchange: the former row at position k takes position p and is
                // updated when its entry in column k is not zero.
                perm.swap(k, p);
                pos[rk] = k;
                pos[r0] = p;
                below.retain(|&r| r != rk);
                if a[r0 * n + k] != zero {
                    below.push(r0);
                }
            }
            let d = a[rk * n + k];
            diag.push(d);
            pivot_row.clear();
            pivot_row.extend(
                a[rk * n + k + 1..(rk + 1) * n].iter().enumerate().filter(|(_, v)| **v != zero).map(|(j, v)| (k + 1 + j, *v)),
            );
            u.ent.extend_from_slice(&pivot_row);
            u.end_row();
            for &r in &below {
                let l = a[r * n + k] / d;
                a[r * n + k] = l;
                mult.push((r, k, l));
                for &(j, u) in &pivot_row {
                    if !listed[r * n + j] {
                        listed[r * n + j] = true;
                        rows[j * n + count[j]] = r as u32;
                        count[j] += 1;
                    }
                    a[r * n + j] -= l * u;
                }
            }
        }
        // L's rows by final position, each in rising column (the multipliers were made
        // column by column).
        let mut len = vec![0usize; n + 1];
        for &(r, _, _) in &mult {
            len[pos[r] + 1] += 1;
        }
        for i in 0..n {
            len[i + 1] += len[i];
        }
        let mut l = Sparse { ptr: len.clone(), ent: vec![(0, zero); mult.len()] };
        for &(r, c, v) in &mult {
            let i = pos[r];
            l.ent[len[i]] = (c, v);
            len[i] += 1;
        }
        Some(Lu { n, piv, diag, u, l })
    }

    /// Overwrites b with the solution of A x = b.
    fn solve(&self, b: &mut [Complex64]) {
        let n = self.n;
        for k in 0..n {
            b.swap(k, self.piv[k]);
        }
        // A zero entry of L adds an exact zero to a sum that starts at +0, so leaving it out
        // leaves every sum as it was.
        for i in 1..n {
            b[i] -= self.l.dot(i, b);
        }
        for i in (0..n).rev() {
            b[i] = (b[i] - self.u.dot(i, b)) / self.diag[i];
        }
    }

    /// `solve` on M right-hand sides side by side (row i of them all at `b[i]`). Each takes
    /// the same operations, in the same order, as alone.
    fn solve_cols<const M: usize>(&self, b: &mut [[Complex64; M]]) {
        let n = self.n;
        let zero = Complex64::new(0.0, 0.0);
        for k in 0..n {
            b.swap(k, self.piv[k]);
        }
        for i in 1..n {
            let mut s = [zero; M];
            for &(j, v) in self.l.row(i) {
                let x = b[j];
                for c in 0..M {
                    s[c] = s[c] + v * x[c];
                }
            }
            for c in 0..M {
                b[i][c] -= s[c];
            }
        }
        for i in (0..n).rev() {
            let mut s = [zero; M];
            for &(j, v) in self.u.row(i) {
                let x = b[j];
                for c in 0..M {
                    s[c] = s[c] + v * x[c];
                }
            }
            for c in 0..M {
                b[i][c] = (b[i][c] - s[c]) / self.diag[i];
            }
        }
    }

    /// An upper bound of `||A^-1||_1 <= ||U^-1||_1 ||L^-1||_1` (A^-1 = U^-1 L^-1 P). For a
    /// triangular T, |T^-1| <= M(T)^-1 entrywise, M(T) the comparison matrix (|t_ii| on the
    /// diagonal, -|t_ij| off it; Higham, *Accuracy and Stability of Numerical Algorithms*,
    /// section 8.2), and M(T)^-1 >= 0, so `||T^-1||_1 <= max_i (M(T)^-T e)_i`: one real
    /// triangular solve for U and one for L.
    fn inv_norm1_bound(&self) -> f64 {
        let n = self.n;
        // M(U)^T y = e, forward: y_j = (1 + sum_{i<j} |u_ij| y_i) / |u_jj|, the sums gathered
        // row by row of U (its non-zero entries).
        let mut y = vec![0.0f64; n];
        let mut acc = vec![0.0f64; n];
        for j in 0..n {
            y[j] = (1.0 + acc[j]) / modulus(&self.diag[j]);
            for (i, v) in self.u.row(j) {
                acc[*i] += modulus(v) * y[j];
            }
        }
        // M(L)^T z = e, backward (unit diagonal): z_j = 1 + sum_{i>j} |l_ij| z_i, row by row of L.
        let mut z = vec![0.0f64; n];
        acc.iter_mut().for_each(|x| *x = 0.0);
        for j in (0..n).rev() {
            z[j] = 1.0 + acc[j];
            for (i, v) in self.l.row(j) {
                acc[*i] += modulus(v) * z[j];
            }
        }
        let u = y.iter().cloned().fold(0.0, f64::max);
        let l = z.iter().cloned().fold(0.0, f64::max);
        u * l
    }

    /// `||L||_1` (unit diagonal included) and `||U||_1`: their product bounds `|| |L| |U| ||_1`.
    fn norm1_l_u(&self) -> (f64, f64) {
        let n = self.n;
        let mut l = vec![1.0f64; n];
        let mut u: Vec<f64> = self.diag.iter().map(modulus).collect();
        for i in 0..n {
            for (j, v) in self.l.row(i) {
                l[*j] += modulus(v);
            }
            for (j, v) in self.u.row(i) {
                u[*j] += modulus(v);
            }
        }
        (l.iter().cloned().fold(0.0, f64::max), u.iter().cloned().fold(0.0, f64::max))
    }

    /// `||A^-1||_1` from every column of the inverse.
    fn inv_norm1_exact(&self) -> f64 {
        let n = self.n;
        let mut worst = 0.0f64;
        for j in 0..n {
            let mut e = vec![Complex64::new(0.0, 0.0); n];
            e[j] = Complex64::new(1.0, 0.0);
            self.solve(&mut e);
            worst = worst.max(e.iter().map(modulus).sum::<f64>());
        }
        worst
    }
}

/// Stamps the section-3 network at frequency f; the substrate branch (Ccs, Rsub || Csub) only
/// when `substrate`.
fn stamp(el: &Elements, f: f64, substrate: bool) -> Mna {
    use Node::*;
    let w = 2.0 * std::f64::consts::PI * f;
    let jw = |x: f64| Complex64::new(0.0, w * x);
    let r = |x: f64| Complex64::new(x, 0.0);
    let g = |x: Option<f64>| x.map_or(0.0, |x| 1.0 / x);
    let mut m = Mna { nodes: Vec::with_capacity(16), n_branch: 0, entries: Vec::with_capacity(96) };
    // Pads at the terminals.
    m.adm(B, E, jw(el.cpbe));
    m.adm(B, C, jw(el.cpbc));
    m.adm(C, E, jw(el.cpce));
    // Series inductances.
    m.series(B, Bd, jw(el.lb));
    m.series(E, Ed, jw(el.le));
    m.series(C, Cd, jw(el.lc));
    // The device's terminal capacitances.
    m.adm(Bd, Ed, jw(el.cbeo));
    m.adm(Bd, Cd, jw(el.cbco));
    // Series resistances.
    m.series(Bd, B1, r(el.rbx));
    m.series(Ed, E1, r(el.re));
    m.series(Cd, C1, r(el.rcx));
    m.series(C1, C2, r(el.rci));
    m.series(B1, B2, r(el.rbi));
    m.series(Cp, C1, r(el.rbp));
    // Base-collector junctions.
    m.adm(B1, Cp, jw(el.cbcx) + g(el.rbcx));
    m.adm(B2, C2, jw(el.cbci) + g(el.rbci));
    // Emitter junction as a branch: its current is ie, B2 to E1.
    let ze = el.rej / Complex64::new(1.0, w * el.rej * el.cbe);
    let ie = m.series(B2, E1, ze);
    // Transport: alpha(w) ie out of C2, into B2.
    m.cccs(C2, B2, ie, alpha(el, f));
    if substrate {
        m.adm(Cp, S1, jw(el.ccs));
        m.adm(S1, S, Complex64::new(1.0 / el.rsub, w * el.csub));
    }
    m
}

fn y3_with(el: &Elements, f: f64, substrate: bool) -> Result<Matrix3<Complex64>, NetworkError> {
    check(el)?;
    check_frequency(f)?;
    let mut m = stamp(el, f, substrate);
    let src = [m.source(Node::B), m.source(Node::C), m.source(Node::S)];
    let one = Complex64::new(1.0, 0.0);
    let rhs: Vec<Vec<(Idx, Complex64)>> =
        src.iter().map(|&k| vec![(Idx::Branch(k), one)]).collect();
    let x = m.solve(f, &rhs)?;
    let mut y = Matrix3::from_element(Complex64::new(0.0, 0.0));
    for j in 0..3 {
        for k in 0..3 {
            y[(j, k)] = x[(m.index(Idx::Branch(src[j])), k)];
        }
    }
    Ok(y)
}

/// The three-port admittance at frequency f (Hz): ports B, C, S against E. Column k is port k
/// driven with 1 V and the other two at E; Y[(j, k)] is the current into terminal j.
pub fn y3(el: &Elements, f: f64) -> Result<Matrix3<Complex64>, NetworkError> {
    y3_with(el, f, true)
}

/// What the nodal solve behind `y3` gives for a bound on its own rounding.
#[derive(Debug, Clone)]
pub struct SolveFigures {
    /// Unknowns of the nodal system.
    pub n: usize,
    /// The reciprocal condition figure (1-norm, equilibrated) the solve passed on: a lower bound
    /// of the true one from the LU factors, or the true one (`condition_checked`), so 1/rcond
    /// bounds the equilibrated system's condition number from above.
    pub rcond: f64,
    /// `||L||_1 ||U||_1 / ||A||_1` of the equilibrated system A and its factors: at least
    /// `|| |L| |U| ||_1 / ||A||_1`, the growth in elimination's backward error bound
    /// `|dA| <= gamma_3n |L| |U|` (Higham, *Accuracy and Stability of Numerical Algorithms*,
    /// Thm 9.4).
    pub growth: f64,
    /// Per entry (j, k) of Y: `cs_j ||y_k||_1`, y_k the equilibrated solution of port k's drive
    /// and cs_j the column scale of its component that is Y[(j, k)] (Y[(j, k)] = cs_j y_jk). A
    /// relative error d of y_k in the 1-norm moves Y[(j, k)] by at most d times this.
    pub scale: Matrix3<f64>,
}

/// `y3` at frequency f with the figures of its nodal solve (`SolveFigures`).
pub fn y3_solve_figures(el: &Elements, f: f64) -> Result<(Matrix3<Complex64>, SolveFigures), NetworkError> {
    check(el)?;
    check_frequency(f)?;
    let mut m = stamp(el, f, true);
    let src = [m.source(Node::B), m.source(Node::C), m.source(Node::S)];
    let one = Complex64::new(1.0, 0.0);
    let rhs: Vec<Vec<(Idx, Complex64)>> = src.iter().map(|&k| vec![(Idx::Branch(k), one)]).collect();
    let s = m.solve_kept(f, &rhs)?;
    let n = m.size();
    let col_norm = |k: usize| (0..n).map(|i| modulus(&s.x[(i, k)]) / s.cs[i]).sum::<f64>();
    let mut y = Matrix3::from_element(Complex64::new(0.0, 0.0));
    let mut scale = Matrix3::from_element(0.0);
    for k in 0..3 {
        let norm = col_norm(k);
        for j in 0..3 {
            let i = m.index(Idx::Branch(src[j]));
            y[(j, k)] = s.x[(i, k)];
            scale[(j, k)] = s.cs[i] * norm;
        }
    }
    let (l, u) = s.lu.norm1_l_u();
    Ok((y, SolveFigures { n, rcond: s.rcond, growth: l * u / s.norm1, scale }))
}

/// `y3` at each frequency, in order; the first refused frequency is the error.
pub fn y3_sweep(el: &Elements, freqs: &[f64]) -> Result<Vec<Matrix3<Complex64>>, NetworkError> {
    freqs.iter().map(|&f| y3(el, f)).collect()
}

/// `y3` with the substrate branch (Ccs, Rsub || Csub) left out: the S pin connects to nothing,
/// so row 3 and column 3 are zero and the upper 2x2 block is the two-port with `bn` open.
pub fn y3_without_substrate(el: &Elements, f: f64) -> Result<Matrix3<Complex64>, NetworkError> {
    y3_with(el, f, false)
}

/// The impedance seen at node CP to the reference with B, C and E all at the reference and the
/// substrate branch removed. Port 3 of `y3` is then `1/Y33 = z_sub + z_cp` with
/// `z_sub = 1/(j w Ccs) + Rsub || Csub`.
pub fn z_cp(el: &Elements, f: f64) -> Result<Complex64, NetworkError> {
    check(el)?;
    check_frequency(f)?;
    let mut m = stamp(el, f, false);
    m.source(Node::B);
    m.source(Node::C);
    let cp = m.node(Node::Cp).expect("CP is an inner node");
    // 1 A delivered into CP: the right-hand side of CP's current balance.
    let x = m.solve(f, &[vec![(Idx::Node(cp), Complex64::new(1.0, 0.0))]])?;
    Ok(x[(m.index(Idx::Node(cp)), 0)])
}

// ---------------------------------------------------------------------------------------------
// Template filler

/// Path of the template in the crate's decks/ folder.
pub fn template_path() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(TEMPLATE)
}

#[derive(Debug, Clone)]
enum Hole {
    /// An element value; None: the element is absent (an open resistor, tauD = 0).
    Value(Option<f64>),
    Text(String),
}

fn element_holes(el: &Elements) -> BTreeMap<String, Hole> {
    let mut h = BTreeMap::new();
    for (name, v, _) in el.named() {
        // tauD = 0 writes no delay element: its lines are guarded, its value absent.
        let v = if name == "tauD" {
            v.filter(|&t| t > 0.0)
        } else {
            v
        };
        h.insert(name.to_string(), Hole::Value(v));
    }
    h
}

fn check_name(name: &str) -> Result<(), NetworkError> {
    let mut ch = name.chars();
    let ok = ch.next().is_some_and(|c| c.is_ascii_alphabetic())
        && ch.all(|c| c.is_ascii_alphanumeric() || c == '_');
    if ok {
        Ok(())
    } else {
        Err(NetworkError::Name(name.to_string()))
    }
}

/// Splits a line into its holes: (name, byte start, byte end) of each `{{name}}`; a guard
/// keeps its `?` or `!` in the name.
pub(crate) fn holes_of(
    line: &str,
    file: &str,
    lineno: usize,
) -> Result<Vec<(String, usize, usize)>, NetworkError> {
    let err = |msg: String| NetworkError::Template {
        file: file.to_string(),
        line: lineno,
        msg,
    };
    let mut out = Vec::new();
    let mut pos = 0;
    while let Some(s) = line[pos..].find("{{") {
        let start = pos + s;
        let Some(e) = line[start + 2..].find("}}") else {
            return Err(err("`{{` without a closing `}}`".into()));
        };
        let inner = &line[start + 2..start + 2 + e];
        let end = start + 2 + e + 2;
        let bare = inner.strip_prefix(['?', '!']).unwrap_or(inner);
        if bare.is_empty() || !bare.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(err(format!("malformed hole `{{{{{inner}}}}}`")));
        }
        out.push((inner.to_string(), start, end));
        pos = end;
    }
    let mut rest = line.to_string();
    for (_, s, e) in out.iter().rev() {
        rest.replace_range(*s..*e, "");
    }
    if rest.contains("}}") {
        return Err(err("`}}` without an opening `{{`".into()));
    }
    Ok(out)
}

/// Fills the lines `lines` (numbered from `first_line`) of `file`: a line that starts with the
/// guard `{{?X}}` is kept only when X is present, `{{!X}}` only when X is absent; every other
/// hole is replaced by its value (numbers as `{:.16e}`, 17 significant digits). Refused: a hole
/// or guard with no value, a guard that is not at the start of the line or names no element
/// value, an absent value's hole on a line that is kept, and a name in `required` with no hole.
fn fill_lines(
    lines: &[&str],
    first_line: usize,
    file: &str,
    values: &BTreeMap<String, Hole>,
    required: &BTreeSet<String>,
) -> Result<String, NetworkError> {
    let mut out = String::new();
    let mut seen = BTreeSet::new();
    for (i, line) in lines.iter().enumerate() {
        let lineno = first_line + i;
        let err = |msg: String| NetworkError::Template {
            file: file.to_string(),
            line: lineno,
            msg,
        };
        let holes = holes_of(line, file, lineno)?;
        let mut keep = true;
        let mut body_from = 0;
        for (k, (inner, start, end)) in holes.iter().enumerate() {
            let guard = inner.starts_with(['?', '!']);
            let bare = &inner[guard as usize..];
            let Some(v) = values.get(bare) else {
                return Err(err(format!("unknown hole `{bare}`")));
            };
            if guard {
                if k != 0 || *start != 0 {
                    return Err(err(format!("guard `{inner}` not at the start of the line")));
                }
                let Hole::Value(v) = v else {
                    return Err(err(format!("guard `{inner}` names no element value")));
                };
                keep = v.is_some() == inner.starts_with('?');
                body_from = *end;
            } else {
                seen.insert(bare.to_string());
            }
        }
        if !keep {
            continue;
        }
        let mut text = String::new();
        let mut pos = body_from;
        for (inner, start, end) in holes.iter().filter(|(n, _, _)| !n.starts_with(['?', '!'])) {
            text.push_str(&line[pos..*start]);
            match &values[inner.as_str()] {
                Hole::Value(Some(v)) => text.push_str(&format!("{v:.16e}")),
                Hole::Value(None) => {
                    return Err(err(format!(
                        "`{inner}` is absent but its hole stands on a line kept without a `{{{{?{inner}}}}}` guard"
                    )));
                }
                Hole::Text(t) => text.push_str(t),
            }
            pos = *end;
        }
        text.push_str(&line[pos..]);
        out.push_str(&text);
        out.push('\n');
    }
    if let Some(missing) = required.iter().find(|n| !seen.contains(*n)) {
        return Err(NetworkError::TemplateFile {
            file: file.to_string(),
            msg: format!("no hole for `{missing}`"),
        });
    }
    Ok(out)
}

/// The line range (0-based, exclusive of the markers) of the subcircuit inside the template.
fn subckt_range(lines: &[&str], file: &str) -> Result<(usize, usize), NetworkError> {
    let find = |marker: &str| -> Result<usize, NetworkError> {
        let at: Vec<usize> = lines
            .iter()
            .enumerate()
            .filter(|(_, l)| l.trim_end() == marker)
            .map(|(i, _)| i)
            .collect();
        match at.as_slice() {
            [i] => Ok(*i),
            [] => Err(NetworkError::TemplateFile {
                file: file.into(),
                msg: format!("no `{marker}` line"),
            }),
            _ => Err(NetworkError::TemplateFile {
                file: file.into(),
                msg: format!("`{marker}` stands {} times", at.len()),
            }),
        }
    };
    let (b, e) = (find(SUBCKT_BEGIN)?, find(SUBCKT_END)?);
    if e < b {
        return Err(NetworkError::TemplateFile {
            file: file.into(),
            msg: format!(
                "`{SUBCKT_END}` (line {}) before `{SUBCKT_BEGIN}` (line {})",
                e + 1,
                b + 1
            ),
        });
    }
    Ok((b + 1, e))
}

fn read_template() -> Result<(String, String), NetworkError> {
    let path = template_path();
    let file = path.display().to_string();
    let text = std::fs::read_to_string(&path).map_err(|source| NetworkError::Read {
        file: file.clone(),
        source,
    })?;
    Ok((text, file))
}

fn required_elements(el: &Elements) -> BTreeSet<String> {
    el.named()
        .into_iter()
        .map(|(n, _, _)| n.to_string())
        .chain(["NAME".to_string()])
        .collect()
}

/// Fills the subcircuit part of a template text (`file` names it in errors).
pub fn fill_subckt(
    template: &str,
    file: &str,
    el: &Elements,
    name: &str,
) -> Result<String, NetworkError> {
    check(el)?;
    check_name(name)?;
    let lines: Vec<&str> = template.lines().collect();
    let (b, e) = subckt_range(&lines, file)?;
    let mut values = element_holes(el);
    values.insert("NAME".into(), Hole::Text(name.into()));
    fill_lines(&lines[b..e], b + 1, file, &values, &required_elements(el))
}

/// Fills the whole template text: the subcircuit and the AC bench around it, `ac dec
/// per_decade fstart fstop`, three excitations, one wrdata file each (`BENCH_FILES`).
pub fn fill_bench(
    template: &str,
    file: &str,
    el: &Elements,
    name: &str,
    fstart: f64,
    fstop: f64,
    per_decade: u32,
) -> Result<String, NetworkError> {
    check(el)?;
    check_name(name)?;
    if !(fstart.is_finite() && fstart > 0.0) {
        return Err(NetworkError::Bench(format!(
            "start frequency {fstart:e} must be above zero"
        )));
    }
    if !(fstop.is_finite() && fstop > fstart) {
        return Err(NetworkError::Bench(format!(
            "stop frequency {fstop:e} must be above the start {fstart:e}"
        )));
    }
    if per_decade == 0 {
        return Err(NetworkError::Bench(
            "points per decade must be at least 1".into(),
        ));
    }
    let lines: Vec<&str> = template.lines().collect();
    subckt_range(&lines, file)?;
    let mut values = element_holes(el);
    values.insert("NAME".into(), Hole::Text(name.into()));
    values.insert("FSTART".into(), Hole::Text(format!("{fstart:.16e}")));
    values.insert("FSTOP".into(), Hole::Text(format!("{fstop:.16e}")));
    values.insert("NPD".into(), Hole::Text(per_decade.to_string()));
    let mut required = required_elements(el);
    required.extend(["FSTART", "FSTOP", "NPD"].map(String::from));
    fill_lines(&lines, 1, file, &values, &required)
}

/// The bench part of a template text with the subcircuit block (its marker lines included)
/// replaced by `.lib "<lib>" <section>`: the written section that `lib` holds, driven as
/// `fill_bench` drives the subcircuit (`NAME` is the section, which names its subcircuit). The
/// library's path must be absolute (ngspice runs in a run folder of its own) and hold no double
/// quote.
pub fn fill_bench_lib(
    template: &str,
    file: &str,
    lib: &std::path::Path,
    section: &str,
    fstart: f64,
    fstop: f64,
    per_decade: u32,
) -> Result<String, NetworkError> {
    check_name(section)?;
    let lib_s = lib.display().to_string();
    if !lib.is_absolute() || lib_s.contains('"') {
        return Err(NetworkError::Bench(format!(
            "library path `{lib_s}` must be absolute and hold no double quote"
        )));
    }
    // The bench's own checks of the grid, on any element set: only the text around the
    // subcircuit is kept.
    let lines: Vec<&str> = template.lines().collect();
    let (b, e) = subckt_range(&lines, file)?;
    if !(fstart.is_finite() && fstart > 0.0) {
        return Err(NetworkError::Bench(format!(
            "start frequency {fstart:e} must be above zero"
        )));
    }
    if !(fstop.is_finite() && fstop > fstart) {
        return Err(NetworkError::Bench(format!(
            "stop frequency {fstop:e} must be above the start {fstart:e}"
        )));
    }
    if per_decade == 0 {
        return Err(NetworkError::Bench(
            "points per decade must be at least 1".into(),
        ));
    }
    let mut values = BTreeMap::new();
    values.insert("NAME".to_string(), Hole::Text(section.into()));
    values.insert("FSTART".into(), Hole::Text(format!("{fstart:.16e}")));
    values.insert("FSTOP".into(), Hole::Text(format!("{fstop:.16e}")));
    values.insert("NPD".into(), Hole::Text(per_decade.to_string()));
    let required: BTreeSet<String> = ["NAME", "FSTART", "FSTOP", "NPD"].map(String::from).into();
    // Lines before the begin marker (b - 1), the call, and lines after the end marker (e).
    let head = fill_lines(&lines[..b - 1], 1, file, &values, &BTreeSet::new())?;
    let call = format!(".lib \"{lib_s}\" {section}\n");
    let tail = fill_lines(&lines[e + 1..], e + 2, file, &values, &required)?;
    Ok(format!("{head}{call}{tail}"))
}

/// The subcircuit block of `decks/network.sp.tpl` (between its marker lines), as (line number
/// from 1, text), and the template's path for messages: what the library reader matches a
/// written section against.
pub fn subckt_template() -> Result<(String, Vec<(usize, String)>), NetworkError> {
    let (text, file) = read_template()?;
    let lines: Vec<&str> = text.lines().collect();
    let (b, e) = subckt_range(&lines, &file)?;
    Ok((file, (b..e).map(|i| (i + 1, lines[i].to_string())).collect()))
}

/// The bench of `decks/network.sp.tpl` around the written section `section` of the library
/// file `lib` (`fill_bench_lib`).
pub fn bench_lib_text(
    lib: &std::path::Path,
    section: &str,
    fstart: f64,
    fstop: f64,
    per_decade: u32,
) -> Result<String, NetworkError> {
    let (text, file) = read_template()?;
    fill_bench_lib(&text, &file, lib, section, fstart, fstop, per_decade)
}

/// The four-pin subcircuit `name` (pins `c b e s`) of `decks/network.sp.tpl`, filled with `el`.
pub fn subckt_text(el: &Elements, name: &str) -> Result<String, NetworkError> {
    let (text, file) = read_template()?;
    fill_subckt(&text, &file, el, name)
}

/// The whole deck of `decks/network.sp.tpl`: the subcircuit and its AC bench.
pub fn bench_text(
    el: &Elements,
    name: &str,
    fstart: f64,
    fstop: f64,
    per_decade: u32,
) -> Result<String, NetworkError> {
    let (text, file) = read_template()?;
    fill_bench(&text, &file, el, name, fstart, fstop, per_decade)
}

#[cfg(test)]
mod tests {
    use super::*;
    use nalgebra::Matrix2;

    fn c(re: f64, im: f64) -> Complex64 {
        Complex64::new(re, im)
    }

    /// SG13G2-like, every value different.
    fn synthetic() -> Elements {
        Elements::sample()
    }

    /// Every capacitance and inductance zero, alpha0 zero.
    fn resistive() -> Elements {
        Elements {
            cpbe: 0.0,
            cpbc: 0.0,
            cpce: 0.0,
            lb: 0.0,
            le: 0.0,
            lc: 0.0,
            cbeo: 0.0,
            cbco: 0.0,
            rbx: 30.0,
            re: 30.0,
            rcx: 55.0,
            rci: 50.0,
            rbi: 60.0,
            cbcx: 0.0,
            rbcx: Some(78.0),
            rbp: 22.0,
            cbci: 0.0,
            rbci: Some(190.0),
            rej: 40.0,
            cbe: 0.0,
            alpha0: 0.0,
            tau_a: 0.0,
            tau_d: 0.0,
            ccs: 0.0,
            rsub: 400.0,
            csub: 0.0,
        }
    }

    fn rel(a: Complex64, b: Complex64) -> f64 {
        (a - b).norm() / b.norm()
    }

    fn upper(y: &Matrix3<Complex64>) -> Matrix2<Complex64> {
        Matrix2::new(y[(0, 0)], y[(0, 1)], y[(1, 0)], y[(1, 1)])
    }

    fn freqs() -> Vec<f64> {
        (0..=40)
            .map(|i| 1e10 * 10f64.powf(i as f64 / 20.0))
            .collect()
    }

    #[test]
    fn resistor_network_by_hand() {
        // Caps, L and alpha0 zero. The base-collector bridge is the triangle B1-B2 (RBI = 60),
        // B2-C1 (Rbci + RCI = 240), C1-B1 (Rbcx + RBP = 100), sum 400; as a star: 60*100/400 = 15
        // at B1, 60*240/400 = 36 at B2, 100*240/400 = 60 at C1. With ze = re + RE = 70:
        // Z11 = 30 + 15 + 36 + 70 = 151, Z12 = Z21 = 36 + 70 = 106, Z22 = 55 + 60 + 36 + 70 = 221,
        // det = 151*221 - 106^2 = 22135. S sees Rsub into S1, which has no other path: row 3 is 0.
        // Each entry within the solve's rounding (`solve_rounding`) and the one rounding of the
        // quotient here; row and column 3 within the solve's rounding of 0.
        let (y, fig) = y3_solve_figures(&resistive(), 1e9).unwrap();
        let r = solve_rounding(&fig);
        let d: f64 = 22135.0;
        let want = [[221.0 / d, -106.0 / d], [-106.0 / d, 151.0 / d]];
        let eps = f64::EPSILON / 2.0;
        for j in 0..2 {
            for k in 0..2 {
                let bound = r * fig.scale[(j, k)] + eps * want[j][k].abs();
                assert!((y[(j, k)] - c(want[j][k], 0.0)).norm() <= bound, "Y{}{} = {} against {}, bound {bound:e}", j + 1, k + 1, y[(j, k)], want[j][k]);
            }
        }
        for k in 0..3 {
            assert!(y[(2, k)].norm() <= r * fig.scale[(2, k)] && y[(k, 2)].norm() <= r * fig.scale[(k, 2)], "{y}");
        }
    }

    /// The nodal solve's rounding, relative, of each drive's equilibrated solution in the
    /// 1-norm (tests/known_answer.rs, `closed_form_equals_the_nodal_model`): elimination's
    /// backward error gamma_3n |L||U| (Higham, Thm 9.4), 3 of it for complex products, at most
    /// eps_b = 3 gamma_3n growth of ||A||_1; forward kappa eps_b / (1 - kappa eps_b), kappa =
    /// 1/rcond, which the refinement step does not raise (Higham, Thm 12.1). Entry (j, k) of Y
    /// is then within this times scale[(j, k)].
    fn solve_rounding(fig: &SolveFigures) -> f64 {
        let u = f64::EPSILON / 2.0;
        let k3n = 3.0 * fig.n as f64;
        let eps_b = 3.0 * k3n * u / (1.0 - k3n * u) * fig.growth;
        let kappa = 1.0 / fig.rcond;
        kappa * eps_b / (1.0 - kappa * eps_b)
    }

    #[test]
    fn pure_t_intrinsic() {
        // Everything extrinsic zero or open: Z = [[RBI + ze, ze], [ze - alpha zbc, RCI + ze +
        // (1 - alpha) zbc]], ze = re || Cbe, zbc = Rbci || Cbci.
        let mut el = resistive();
        (el.rbx, el.re, el.rcx, el.rbp) = (0.0, 0.0, 0.0, 13.0);
        el.rbcx = None;
        el.cbcx = 0.0;
        (el.rbi, el.rci, el.rej, el.cbe) = (60.0, 50.0, 40.0, 6e-15);
        (el.rbci, el.cbci) = (Some(5e6), 0.36e-15);
        (el.alpha0, el.tau_a, el.tau_d) = (0.9986, 0.45e-12, 0.1e-12);
        for f in [1e9, 1e10, 1e11, 1e12] {
            let w = 2.0 * std::f64::consts::PI * f;
            let ze = 1.0 / c(1.0 / el.rej, w * el.cbe);
            let zbc = 1.0 / c(1.0 / el.rbci.unwrap(), w * el.cbci);
            // The delay's all-pass written out: (1 - s tauD/2 + s^2 tauD^2/12)/(1 + s tauD/2 +
            // s^2 tauD^2/12) at s = j w.
            let s = c(0.0, w * el.tau_d);
            let p = (1.0 - s / 2.0 + s * s / 12.0) / (1.0 + s / 2.0 + s * s / 12.0);
            let a = el.alpha0 * p / c(1.0, w * el.tau_a);
            let want = Matrix2::new(el.rbi + ze, ze, ze - a * zbc, el.rci + ze + (1.0 - a) * zbc);
            let z = upper(&y3(&el, f).unwrap()).try_inverse().unwrap();
            for j in 0..2 {
                for k in 0..2 {
                    assert!(
                        rel(z[(j, k)], want[(j, k)]) < 1e-10,
                        "f {f:e} Z{}{}",
                        j + 1,
                        k + 1
                    );
                }
            }
        }
    }

    #[test]
    fn the_delay_all_pass_has_unit_magnitude_and_its_stated_phase_at_w_max() {
        // w_max: the shipped configuration's top frequency, 300 GHz.
        let w_max = 2.0 * std::f64::consts::PI * 300e9;
        // |P| = |N|/|conj N| = 1 exactly; num_complex divides as (N conj(conj N))/|N|^2, each
        // part of the numerator and the denominator within 2 roundings of their products and
        // sum, the quotient within one more: |P| within 3 u per part, 2 parts, so within
        // 6 u = 3 eps of 1.
        let eps = f64::EPSILON;
        for tau in [0.0, 0.05e-12, 0.5e-12, 5e-12] {
            for k in 0..=40 {
                let w = w_max * 10f64.powf(-(k as f64) / 10.0) * 10.0;
                let p = delay_allpass(tau, w);
                assert!((p.norm() - 1.0).abs() <= 3.0 * eps, "|P| at tau {tau:e}, w {w:e}: {}", p.norm());
            }
        }
        assert_eq!(delay_allpass(0.0, w_max), c(1.0, 0.0));
        // Its phase against exp(-j x), x = w_max tauD: e(x) = x + arg P = x - 2 atan2(x/2,
        // 1 - x^2/12) = x^5/720 - x^7/12096 + x^11/2737152 + ... (the series of 2 atan); for
        // x <= 1 the terms fall and the x^7 term brackets the rest, so x^5/720 - x^7/12096 <=
        // e <= x^5/720. The first-order all-pass (1 - s tau/2)/(1 + s tau/2): e1(x) = x -
        // 2 atan(x/2) = x^3/12 - x^5/80 + x^7/448 - ..., within x^3/12 - x^5/80 <= e1 <= x^3/12.
        let mut stated = Vec::new();
        for tau in [0.05e-12, 0.5e-12] {
            let x = w_max * tau;
            assert!(x <= 1.0);
            let e = (delay_allpass(tau, w_max) * Complex64::from_polar(1.0, x)).arg();
            let (lo, hi) = (x.powi(5) / 720.0 - x.powi(7) / 12096.0, x.powi(5) / 720.0);
            assert!(e >= lo && e <= hi, "x {x}: phase error {e:e} outside [{lo:e}, {hi:e}]");
            let first = c(1.0, -x / 2.0) / c(1.0, x / 2.0);
            let e1 = (first * Complex64::from_polar(1.0, x)).arg();
            let (lo1, hi1) = (x.powi(3) / 12.0 - x.powi(5) / 80.0, x.powi(3) / 12.0);
            assert!(e1 >= lo1 && e1 <= hi1, "x {x}: first order {e1:e} outside [{lo1:e}, {hi1:e}]");
            stated.push((tau, e, e1));
        }
        // As `delay_allpass` states them: at tauD = 0.5 ps, 9.8e-4 rad (second order) against
        // 0.0617 rad (first order), which alone passes the 5 % gate; at 0.05 ps, 1.0e-8 rad.
        let (_, e5, e51) = stated[1];
        assert!((e5 - 9.8e-4).abs() <= 0.05e-4 && (e51 - 0.0617).abs() <= 0.00005 && e51 > 0.05, "{e5:e} {e51:e}");
        assert!((stated[0].1 - 1.0e-8).abs() <= 0.05e-8, "{:e}", stated[0].1);
    }

    #[test]
    fn reciprocal_without_transport() {
        let mut el = synthetic();
        el.alpha0 = 0.0;
        for f in freqs() {
            let y = y3(&el, f).unwrap();
            for (j, k) in [(0, 1), (0, 2), (1, 2)] {
                assert!(
                    rel(y[(j, k)], y[(k, j)]) < 1e-11,
                    "f {f:e}: Y{}{} != Y{}{}",
                    j + 1,
                    k + 1,
                    k + 1,
                    j + 1
                );
            }
        }
        // With transport the network is not reciprocal: Y21 differs from Y12 by far.
        let y = y3(&synthetic(), 1e10).unwrap();
        assert!(rel(y[(1, 0)], y[(0, 1)]) > 1.0);
    }

    #[test]
    fn passive_without_transport() {
        // A network of R, L and C only: the Hermitian part of Y is positive semidefinite, and the
        // port input conductances are above zero.
        let mut el = synthetic();
        el.alpha0 = 0.0;
        for f in freqs() {
            let y = y3(&el, f).unwrap();
            let h = (y + y.adjoint()) * c(0.5, 0.0);
            let eig = h.symmetric_eigenvalues();
            let scale = y.iter().map(|v| v.norm()).fold(0.0, f64::max);
            assert!(eig.min() > -1e-12 * scale, "f {f:e}: eigenvalues {eig}");
            for j in 0..3 {
                assert!(
                    y[(j, j)].re > 0.0,
                    "f {f:e}: Re Y{0}{0} = {1:e}",
                    j + 1,
                    y[(j, j)].re
                );
            }
        }
    }

    #[test]
    fn input_conductances_positive_with_transport() {
        let el = synthetic();
        for f in freqs() {
            let y = y3(&el, f).unwrap();
            for j in 0..3 {
                assert!(
                    y[(j, j)].re > 0.0,
                    "f {f:e}: Re Y{0}{0} = {1:e}",
                    j + 1,
                    y[(j, j)].re
                );
            }
        }
    }

    #[test]
    fn zero_inductance_is_a_short() {
        let mut el = synthetic();
        (el.lb, el.le, el.lc) = (0.0, 0.0, 0.0);
        let mut tiny = el.clone();
        (tiny.lb, tiny.le, tiny.lc) = (1e-27, 2e-27, 3e-27);
        for f in [1e10, 1e12] {
            let (y0, y1) = (y3(&el, f).unwrap(), y3(&tiny, f).unwrap());
            for (a, b) in y0.iter().zip(y1.iter()) {
                assert!(rel(*a, *b) < 1e-9);
            }
        }
        // Zero series resistances too (RBP = 0 when it is not extracted).
        el.rbp = 0.0;
        el.re = 0.0;
        assert!(y3(&el, 1e11).is_ok());
    }

    #[test]
    fn substrate_port_is_z_sub_plus_z_cp() {
        let el = synthetic();
        for f in [1e10, 1e11, 1e12] {
            let w = 2.0 * std::f64::consts::PI * f;
            let z_sub = 1.0 / c(0.0, w * el.ccs) + 1.0 / c(1.0 / el.rsub, w * el.csub);
            let y = y3(&el, f).unwrap();
            let zcp = z_cp(&el, f).unwrap();
            assert!(rel(1.0 / y[(2, 2)], z_sub + zcp) < 1e-11, "f {f:e}");
            assert!(zcp.re > 0.0);
        }
    }

    #[test]
    fn without_substrate_is_bn_open() {
        // Leaving the branch out equals port 3 open: the Schur complement of Y3 on port 3.
        let el = synthetic();
        for f in [1e10, 3e11] {
            let y = y3(&el, f).unwrap();
            let yo = y3_without_substrate(&el, f).unwrap();
            for j in 0..2 {
                for k in 0..2 {
                    let open = y[(j, k)] - y[(j, 2)] * y[(2, k)] / y[(2, 2)];
                    assert!(rel(yo[(j, k)], open) < 1e-11, "f {f:e} Y{}{}", j + 1, k + 1);
                }
            }
            for k in 0..3 {
                assert_eq!(yo[(2, k)], c(0.0, 0.0));
                assert_eq!(yo[(k, 2)], c(0.0, 0.0));
            }
        }
    }

    #[test]
    fn open_junction_resistors_differ_from_large_ones() {
        let mut open = synthetic();
        (open.rbcx, open.rbci) = (None, None);
        let mut large = synthetic();
        (large.rbcx, large.rbci) = (Some(1e15), Some(1e15));
        let (yo, yl) = (y3(&open, 1e10).unwrap(), y3(&large, 1e10).unwrap());
        for (a, b) in yo.iter().zip(yl.iter()) {
            assert!(rel(*a, *b) < 1e-7);
        }
        assert_ne!(yo, y3(&synthetic(), 1e10).unwrap());
    }

    #[test]
    fn sweep_in_order() {
        let el = synthetic();
        let fs = [1e12, 1e10, 3e11];
        let ys = y3_sweep(&el, &fs).unwrap();
        for (f, y) in fs.iter().zip(&ys) {
            assert_eq!(*y, y3(&el, *f).unwrap());
        }
        let e = y3_sweep(&el, &[1e10, -1.0]).unwrap_err();
        assert!(e.to_string().contains("-1e0"), "{e}");
    }

    #[test]
    fn singular_system_is_an_error() {
        // At DC with the junction capacitances open, Rbcx and Rbci open and all ports at E, a
        // current ie circulates with no drive when (RE + re) + (RBX + RBI)(1 - alpha0) = 0:
        // alpha0 = 1 + 70/90 is singular; alpha0 just below is solved.
        let mut el = resistive();
        (el.rbcx, el.rbci) = (None, None);
        el.alpha0 = 1.0 + 70.0 / 90.0;
        let e = y3(&el, 0.0).unwrap_err();
        assert!(matches!(e, NetworkError::Singular { .. }), "{e}");
        el.alpha0 = 1.0 + 69.0 / 90.0;
        let y = y3(&el, 0.0).unwrap();
        assert!(y.iter().all(|v| v.re.is_finite() && v.im.is_finite()));
        el.alpha0 = 1.0 + 71.0 / 90.0;
        assert!(y3(&el, 0.0).is_ok());
    }

    /// The 1-norm of a dense matrix (row-major, n x n): the largest column sum of moduli.
    fn norm1_dense(a: &[Complex64], n: usize) -> f64 {
        (0..n).map(|j| (0..n).map(|i| modulus(&a[i * n + j])).sum::<f64>()).fold(0.0, f64::max)
    }

    /// A 6 x 6 complex matrix with a zero in the first pivot place (so the LU must swap rows).
    fn dense6() -> Vec<Complex64> {
        let n = 6;
        let mut a = vec![c(0.0, 0.0); n * n];
        for i in 0..n {
            for j in 0..n {
                let re = ((i * 7 + j * 3) % 5) as f64 - 2.0 + if i == j { 0.3 } else { 0.0 };
                let im = ((i + 2 * j) % 4) as f64 * 0.25;
                a[i * n + j] = c(re, im);
            }
        }
        a[0] = c(0.0, 0.0);
        a
    }

    fn matvec(a: &[Complex64], n: usize, x: &[Complex64]) -> Vec<Complex64> {
        (0..n).map(|i| (0..n).map(|j| a[i * n + j] * x[j]).sum()).collect()
    }

    /// The dense elimination and substitutions this module used before the sparse loops:
    /// every row below the pivot and every place of the pivot row visited, zeros included.
    fn dense_factor_and_solve(mut a: Vec<Complex64>, n: usize, b: &mut [Complex64]) -> Option<(Vec<Complex64>, Vec<usize>)> {
        let zero = c(0.0, 0.0);
        let mut piv = vec![0; n];
        for k in 0..n {
            let mut p = k;
            let mut best = a[k * n + k].norm_sqr();
            for i in k + 1..n {
                let v = a[i * n + k].norm_sqr();
                if v > best {
                    best = v;
                    p = i;
                }
            }
            if !(best > 0.0 && best.is_finite()) {
                return None;
            }
            piv[k] = p;
            for j in 0..n {
                a.swap(k * n + j, p * n + j);
            }
            let d = a[k * n + k];
            for i in k + 1..n {
                if a[i * n + k] == zero {
                    continue;
                }
                let l = a[i * n + k] / d;
                a[i * n + k] = l;
                for j in k + 1..n {
                    if a[k * n + j] != zero {
                        let u = a[k * n + j];
                        a[i * n + j] -= l * u;
                    }
                }
            }
        }
        for k in 0..n {
            b.swap(k, piv[k]);
        }
        for i in 1..n {
            let s = (0..i).fold(c(0.0, 0.0), |s, j| s + a[i * n + j] * b[j]);
            b[i] -= s;
        }
        for i in (0..n).rev() {
            let s = (i + 1..n).filter(|&j| a[i * n + j] != zero).fold(c(0.0, 0.0), |s, j| s + a[i * n + j] * b[j]);
            b[i] = (b[i] - s) / a[i * n + i];
        }
        Some((a, piv))
    }

    #[test]
    fn right_hand_sides_side_by_side_solve_as_alone() {
        for (f, sub) in [(1e9, true), (2e11, true), (5e10, false)] {
            let mut m = stamp(&synthetic(), f, sub);
            let src = [m.source(Node::B), m.source(Node::C), m.source(Node::S)];
            let one = Complex64::new(1.0, 0.0);
            let rhs: Vec<Vec<(Idx, Complex64)>> = src.iter().map(|&k| vec![(Idx::Branch(k), one)]).collect();
            let three = m.solve(f, &rhs).unwrap();
            let two = m.solve(f, &rhs[1..]).unwrap();
            for c in 0..3 {
                let alone = m.solve(f, &rhs[c..=c]).unwrap();
                assert_eq!(three.column(c), alone.column(0), "{f} Hz: column {c} of three");
                if c > 0 {
                    assert_eq!(two.column(c - 1), alone.column(0), "{f} Hz: column {c} of two");
                }
            }
        }
    }

    #[test]
    fn sparse_loops_give_the_dense_elimination_bit_for_bit() {
        // The test matrix (a zero first pivot), and the nodal systems of the synthetic network
        // with and without the substrate branch, with and without its junction resistors, from
        // 1 GHz to 1 THz.
        let mut cases = vec![(dense6(), 6)];
        let mut open = synthetic();
        (open.rbcx, open.rbci) = (None, None);
        for el in [synthetic(), open] {
            for f in [1e9, 3e10, 1e11, 1e12] {
                for sub in [true, false] {
                    let mut m = stamp(&el, f, sub);
                    m.source(Node::B);
                    m.source(Node::C);
                    if sub {
                        m.source(Node::S);
                    }
                    let n = m.size();
                    let (a, nz) = m.matrix_nz();
                    assert!(nz.iter().all(|&(r, k)| a[r * n + k] != c(0.0, 0.0)));
                    assert_eq!(nz.len(), a.iter().filter(|v| **v != c(0.0, 0.0)).count());
                    cases.push((a, n));
                }
            }
        }
        for (k, (a, n)) in cases.into_iter().enumerate() {
            let b: Vec<Complex64> = (0..n).map(|j| c(1.0 + j as f64, 0.5 - j as f64 * 0.25)).collect();
            let mut want = b.clone();
            let (dense, piv) = dense_factor_and_solve(a.clone(), n, &mut want).unwrap();
            let lu = Lu::new(a, n).unwrap();
            assert_eq!(lu.piv, piv, "case {k}: pivots");
            let same = |x: &Complex64, y: &Complex64| x.re.to_bits() == y.re.to_bits() && x.im.to_bits() == y.im.to_bits();
            assert!((0..n).all(|i| same(&lu.diag[i], &dense[i * n + i])), "case {k}: diagonal of U");
            let mut got = b.clone();
            lu.solve(&mut got);
            assert!(got.iter().zip(&want).all(|(x, y)| same(x, y)), "case {k}: solution");
            // The sparse rows hold every non-zero place of U above and L below the diagonal.
            let zero = c(0.0, 0.0);
            for i in 0..n {
                let upper: Vec<(usize, Complex64)> = (i + 1..n).filter(|&j| dense[i * n + j] != zero).map(|j| (j, dense[i * n + j])).collect();
                let lower: Vec<(usize, Complex64)> = (0..i).filter(|&j| dense[i * n + j] != zero).map(|j| (j, dense[i * n + j])).collect();
                let eq = |a: &[(usize, Complex64)], b: &[(usize, Complex64)]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| x.0 == y.0 && same(&x.1, &y.1));
                assert!(eq(lu.u.row(i), &upper), "case {k}: row {i} of U");
                assert!(eq(lu.l.row(i), &lower), "case {k}: row {i} of L");
            }
        }
    }

    #[test]
    fn lu_solves() {
        let (a, n) = (dense6(), 6);
        let lu = Lu::new(a.clone(), n).unwrap();
        assert!(lu.piv[0] != 0, "the zero first pivot was not swapped");
        let want: Vec<Complex64> = (0..n).map(|j| c(j as f64 + 1.0, -(j as f64) * 0.5)).collect();
        let mut b = matvec(&a, n, &want);
        lu.solve(&mut b);
        // Within the solve's rounding (`solve_rounding`, here without equilibration) and that
        // of b = A x, which is a backward error of gamma_n |A| |x| (3 of it for complex).
        let u = f64::EPSILON / 2.0;
        let g = |k: f64| k * u / (1.0 - k * u);
        let norm_a = norm1_dense(&a, n);
        let (l1, u1) = lu.norm1_l_u();
        let kappa = norm_a * lu.inv_norm1_exact();
        let eps_b = 3.0 * g(3.0 * n as f64) * l1 * u1 / norm_a + 3.0 * g(n as f64);
        let bound = kappa * eps_b / (1.0 - kappa * eps_b) * want.iter().map(|w| w.norm()).sum::<f64>();
        let err: f64 = b.iter().zip(&want).map(|(x, w)| (x - w).norm()).sum();
        assert!(err <= bound, "{err:e} against {bound:e}");
        // A zero column has no pivot.
        let mut z = a.clone();
        for i in 0..n {
            z[i * n + 2] = c(0.0, 0.0);
        }
        assert!(Lu::new(z, n).is_none());
    }

    #[test]
    fn norms_of_the_factors() {
        // [[1, 2], [3, 4]]: the pivot is 3, L = [[1, 0], [1/3, 1]], U = [[3, 4], [0, 2/3]];
        // ||L||_1 = 4/3, ||U||_1 = 14/3, each within the roundings that make it: 1/3, 2 - 4/3,
        // the modulus (a square and a root) and the column sum, 5 at most.
        let lu = Lu::new(vec![c(1.0, 0.0), c(2.0, 0.0), c(3.0, 0.0), c(4.0, 0.0)], 2).unwrap();
        let (l, u) = lu.norm1_l_u();
        let eps = f64::EPSILON / 2.0;
        assert!((l - 4.0 / 3.0).abs() <= 5.0 * eps * 4.0 / 3.0, "{l}");
        assert!((u - 14.0 / 3.0).abs() <= 5.0 * eps * 14.0 / 3.0, "{u}");
    }

    #[test]
    fn solve_figures_come_with_the_y_of_y3() {
        let el = synthetic();
        for f in [1e10, 1e11, 1e12] {
            let (y, fig) = y3_solve_figures(&el, f).unwrap();
            assert_eq!(y, y3(&el, f).unwrap(), "f {f:e}");
            assert_eq!(fig.n, 26);
            assert!(fig.rcond >= RCOND_MIN && fig.rcond <= 1.0, "{}", fig.rcond);
            // ||L|| ||U|| >= ||L U|| = ||P A||: the growth is not below 1 but for the factors'
            // rounding, |L U - P A| <= gamma_3n |L||U| (Higham, Thm 9.4), 3 of it for complex.
            let g = 3.0 * 78.0 * f64::EPSILON / 2.0;
            assert!(fig.growth >= 1.0 - g * fig.growth, "{}", fig.growth);
            // A column's 1-norm holds each of its components: every scale is at least its
            // entry, but for the roundings between them: the modulus's square and root and
            // the division by cs on the way in, the product with cs on the way out, and the
            // entry's own modulus; 6 at most (the sum only adds terms that are not negative).
            let eps = f64::EPSILON / 2.0;
            for (s, v) in fig.scale.iter().zip(y.iter()) {
                assert!(s.is_finite() && *s >= v.norm() * (1.0 - 6.0 * eps), "{s:e} against {:e}", v.norm());
            }
        }
        // Refused as y3 refuses.
        assert_eq!(y3_solve_figures(&el, -1.0).unwrap_err().to_string(), y3(&el, -1.0).unwrap_err().to_string());
        let bad = Elements { rbx: f64::NAN, ..el };
        assert_eq!(y3_solve_figures(&bad, 1e10).unwrap_err().to_string(), y3(&bad, 1e10).unwrap_err().to_string());
    }

    #[test]
    fn inverse_norm_bound_is_not_below_the_norm() {
        // The test matrix, and the row-equilibrated nodal systems of the synthetic network at
        // three frequencies (with and without the substrate branch).
        let mut cases = vec![(dense6(), 6)];
        for (f, sub) in [(1e9, true), (1e11, true), (3e11, false)] {
            let m = stamp(&synthetic(), f, sub);
            let n = m.size();
            let mut a = m.matrix();
            for i in 0..n {
                let r = a[i * n..(i + 1) * n].iter().map(|v| v.norm()).fold(0.0, f64::max);
                a[i * n..(i + 1) * n].iter_mut().for_each(|v| *v /= r);
            }
            cases.push((a, n));
        }
        for (k, (a, n)) in cases.into_iter().enumerate() {
            let lu = Lu::new(a, n).unwrap();
            let (bound, exact) = (lu.inv_norm1_bound(), lu.inv_norm1_exact());
            assert!(bound >= exact * (1.0 - 1e-12), "case {k}: bound {bound:e} below the norm {exact:e}");
        }
    }

    #[test]
    fn condition_bound_just_either_side() {
        // [[1, 1], [1, 1 + d]]: ||A||_1 = 2 + d, ||A^-1||_1 = (2 + d)/d, rcond = d/(2 + d)^2.
        // The factors' bound is ||U^-1||_1 ||L^-1||_1 <= (2/d) 2, half the figure or less.
        let m = |d: f64| vec![c(1.0, 0.0), c(1.0, 0.0), c(1.0, 0.0), c(1.0 + d, 0.0)];
        let rcond = |d: f64| {
            let d = (1.0 + d) - 1.0; // as stored
            d / ((2.0 + d) * (2.0 + d))
        };
        let d_for = |r: f64| 4.0 * r;
        // Just above the bound: solved, on the exact figure (the factors' bound is below it).
        let d = d_for(RCOND_MIN * 1.02);
        // The figures against their closed forms: d as stored is exact, the pivot 1 + d - 1 = d
        // too (Sterbenz), and no step cancels (1 + 1/d and 2 + d add terms of one sign), so each
        // side is within its count of roundings: the inverse's columns (complex divisions, the
        // moduli's squares and roots, their sums), ||A||_1 and the quotient, fewer than 40 here;
        // the closed form's 3.
        let within = |a: f64, b: f64| (a / b - 1.0).abs() <= 43.0 * f64::EPSILON / 2.0;
        let (_, r) = factor_checked(m(d), 2, norm1_dense(&m(d), 2)).unwrap();
        assert!(within(r, rcond(d)), "{r:e} against {:e}", rcond(d));
        // Just below: refused, with its exact figure.
        let d = d_for(RCOND_MIN * 0.98);
        let r = factor_checked(m(d), 2, norm1_dense(&m(d), 2)).err().unwrap();
        assert!(r < RCOND_MIN && within(r, rcond(d)), "{r:e}");
        // Well inside: passed on the factors' bound, a figure at or below the true one. The
        // bound: M(U)^-T e gives 1 and 2/d, M(L)^-T e gives 2 and 1, so ||A^-1||_1 <= 4/d and the
        // figure is d/(4 (2 + d)), (2 + d)/4 of the true one.
        let d = d_for(1e-6);
        let (_, r) = factor_checked(m(d), 2, norm1_dense(&m(d), 2)).unwrap();
        let ds = (1.0 + d) - 1.0;
        assert!(r <= rcond(d) && within(r, ds / (4.0 * (2.0 + ds))), "{r:e} against {:e}", ds / (4.0 * (2.0 + ds)));
        // d lost in 1 + d: an exact zero pivot, figure 0.
        assert_eq!(factor_checked(m(1e-20), 2, norm1_dense(&m(1e-20), 2)).err(), Some(0.0));
        // A not-a-number entry is refused.
        let mut bad = m(0.5);
        bad[3] = c(f64::NAN, 0.0);
        let nb = norm1_dense(&bad, 2);
        assert!(factor_checked(bad, 2, nb).is_err());
    }

    #[test]
    fn refused_values_name_the_element() {
        type Case = (fn(&mut Elements), &'static str);
        let cases: Vec<Case> = vec![
            (|e| e.rbx = -1e-30, "RBX"),
            (|e| e.cbe = f64::NAN, "Cbe"),
            (|e| e.lc = -1e-15, "LC"),
            (|e| e.rej = 0.0, "re"),
            (|e| e.rbci = Some(0.0), "Rbci"),
            (|e| e.rbcx = Some(-5.0), "Rbcx"),
            (|e| e.rsub = f64::INFINITY, "Rsub"),
            (|e| e.tau_d = -1e-15, "tauD"),
            (|e| e.alpha0 = f64::NAN, "alpha0"),
        ];
        for (set, name) in cases {
            let mut el = synthetic();
            set(&mut el);
            let e = y3(&el, 1e10).unwrap_err();
            assert!(
                e.to_string().starts_with(&format!("element {name}:")),
                "{name}: {e}"
            );
            assert!(subckt_text(&el, "x").is_err());
        }
        // Just inside: zero series resistance and tiny positive junction resistance.
        let mut el = synthetic();
        (el.rbx, el.rej) = (0.0, 1e-30);
        assert!(check(&el).is_ok());
        for f in [f64::NAN, -1e-3, f64::INFINITY] {
            assert!(matches!(
                y3(&synthetic(), f),
                Err(NetworkError::Frequency { .. })
            ));
        }
        assert!(y3(&synthetic(), 0.0).is_ok());
    }

    fn value_lines(text: &str) -> BTreeMap<String, String> {
        text.lines()
            .filter(|l| !l.starts_with('*') && !l.starts_with('.') && !l.trim().is_empty())
            .map(|l| {
                let f: Vec<&str> = l.split_whitespace().collect();
                (f[0].to_string(), l.to_string())
            })
            .collect()
    }

    #[test]
    fn subckt_writes_every_value_exactly() {
        let el = synthetic();
        let text = subckt_text(&el, "hbt_a").unwrap();
        assert!(text.starts_with(".subckt hbt_a c b e s\n"), "{text}");
        assert!(text.trim_end().ends_with(".ends hbt_a"));
        assert!(!text.contains("{{") && !text.contains("}}"));
        // Every value reads back bit for bit from its 17 significant digits.
        let lines = value_lines(&text);
        let last = |inst: &str| -> f64 {
            let l = lines
                .get(inst)
                .unwrap_or_else(|| panic!("no line {inst} in\n{text}"));
            l.split_whitespace().last().unwrap().parse().unwrap()
        };
        // Element name (as in Elements::named) -> instance that carries it.
        let instance = BTreeMap::from([
            ("Cpbe", "Cpbe"),
            ("Cpbc", "Cpbc"),
            ("Cpce", "Cpce"),
            ("LB", "LB"),
            ("LE", "LE"),
            ("LC", "LC"),
            ("Cbeo", "Cbeo"),
            ("Cbco", "Cbco"),
            ("RBX", "RBX"),
            ("RE", "RE"),
            ("RCX", "RCX"),
            ("RCI", "RCI"),
            ("RBI", "RBI"),
            ("Cbcx", "Cbcx"),
            ("Rbcx", "Rbcx"),
            ("RBP", "RBP"),
            ("Cbci", "Cbci"),
            ("Rbci", "Rbci"),
            ("re", "Rrej"),
            ("Cbe", "Cbe"),
            ("alpha0", "Gt"),
            ("tauA", "Cxa"),
            ("Ccs", "Ccs"),
            ("Rsub", "Rsub"),
            ("Csub", "Csub"),
        ]);
        for (name, v, _) in el.named() {
            let v = v.unwrap();
            if name == "tauD" {
                // On both capacitors of the all-pass.
                for inst in ["Cdp", "Cdl"] {
                    assert_eq!(last(inst).to_bits(), v.to_bits(), "tauD on {inst}");
                }
                continue;
            }
            let inst = instance
                .get(name)
                .unwrap_or_else(|| panic!("no instance for {name}"));
            assert_eq!(last(inst).to_bits(), v.to_bits(), "{name} on {inst}");
        }
    }

    /// The all-pass's elements, written only where tauD is above zero.
    const DELAY_LINES: [&str; 9] = ["Gdi", "Gdr", "Cdp", "Gdl", "Gdg", "Cdl", "Gda", "Gdb", "Rdt"];

    #[test]
    fn open_resistors_and_zero_delay_write_no_line() {
        let mut el = synthetic();
        (el.rbcx, el.rbci, el.tau_d) = (None, None, 0.0);
        let text = subckt_text(&el, "hbt_b").unwrap();
        let lines = value_lines(&text);
        for inst in ["Rbcx", "Rbci"].into_iter().chain(DELAY_LINES) {
            assert!(!lines.contains_key(inst), "{inst} written:\n{text}");
        }
        assert!(lines["Gt"].contains(" xa e "), "{}", lines["Gt"]);
        // Both in the other order: resistors present, delay above zero.
        let text = subckt_text(&synthetic(), "hbt_c").unwrap();
        let lines = value_lines(&text);
        for inst in ["Rbcx", "Rbci"].into_iter().chain(DELAY_LINES) {
            assert!(lines.contains_key(inst), "{inst} missing:\n{text}");
        }
        assert!(lines["Gt"].contains(" xt e "), "{}", lines["Gt"]);
    }

    #[test]
    fn lib_bench_loads_the_section_in_place_of_the_block() {
        let lib = std::path::Path::new("/abs/dir/x_typ.lib");
        let text = bench_lib_text(lib, "ic1m2", 1e10, 1e12, 20).unwrap();
        assert!(text.contains("\n.lib \"/abs/dir/x_typ.lib\" ic1m2\n"), "{text}");
        assert!(text.contains("\nX1 c b 0 s ic1m2\n"), "{text}");
        assert!(text.contains("ac dec 20 1.0000000000000000e10 1.0000000000000000e12"), "{text}");
        // Nothing of the block: no subcircuit, no element, no marker, no hole.
        for gone in [".subckt", ".ends", "Cpbe", "Gt ", SUBCKT_BEGIN, SUBCKT_END, "{{", "}}"] {
            assert!(!text.contains(gone), "`{gone}` in\n{text}");
        }
        // The rest of the template stands as bench_text writes it.
        let full = bench_text(&synthetic(), "ic1m2", 1e10, 1e12, 20).unwrap();
        let after = |t: &str| t[t.find("* bench:").unwrap()..].to_string();
        assert_eq!(after(&text), after(&full));
        // Refused: a relative path, a quote in the path, a bad section name, a bad grid.
        assert!(bench_lib_text(std::path::Path::new("x.lib"), "ic1m2", 1e10, 1e12, 20).is_err());
        assert!(bench_lib_text(std::path::Path::new("/a\"b/x.lib"), "ic1m2", 1e10, 1e12, 20).is_err());
        assert!(matches!(bench_lib_text(lib, "1m2", 1e10, 1e12, 20), Err(NetworkError::Name(_))));
        assert!(bench_lib_text(lib, "ic1m2", 1e12, 1e12, 20).is_err());
        assert!(bench_lib_text(lib, "ic1m2", 0.0, 1e12, 20).is_err());
        assert!(bench_lib_text(lib, "ic1m2", 1e10, 1e12, 0).is_err());
    }

    #[test]
    fn the_subcircuit_block_is_the_one_subckt_text_fills() {
        let (file, lines) = subckt_template().unwrap();
        assert!(file.ends_with(TEMPLATE));
        assert!(lines.first().unwrap().1.starts_with(".subckt {{NAME}} c b e s"), "{lines:?}");
        assert!(lines.last().unwrap().1.starts_with(".ends {{NAME}}"), "{lines:?}");
        let text = std::fs::read_to_string(template_path()).unwrap();
        let all: Vec<&str> = text.lines().collect();
        for (n, l) in &lines {
            assert_eq!(all[n - 1], l, "line {n}");
        }
    }

    #[test]
    fn bench_fills_every_hole() {
        let text = bench_text(&synthetic(), "hbt_d", 1e10, 1e12, 20).unwrap();
        assert!(!text.contains("{{"));
        assert!(
            text.contains("ac dec 20 1.0000000000000000e10 1.0000000000000000e12"),
            "{text}"
        );
        for f in BENCH_FILES {
            assert!(text.contains(&format!("wrdata {f}")), "{f}");
        }
        assert!(bench_text(&synthetic(), "hbt_d", 1e12, 1e12, 20).is_err());
        assert!(bench_text(&synthetic(), "hbt_d", 0.0, 1e12, 20).is_err());
        assert!(bench_text(&synthetic(), "hbt_d", 1e10, 1e12, 0).is_err());
    }

    #[test]
    fn refused_templates_name_file_and_line() {
        let el = synthetic();
        let good = std::fs::read_to_string(template_path()).unwrap();
        let check_err = |t: &str, want: &str| {
            let e = fill_subckt(t, "t.tpl", &el, "x").unwrap_err().to_string();
            assert!(
                e.starts_with("t.tpl") && e.contains(want),
                "want `{want}`, got `{e}`"
            );
        };
        // Unknown hole.
        check_err(&good.replace("{{RBX}}", "{{RBQ}}"), "unknown hole `RBQ`");
        // A hole of an element that the template no longer holds.
        check_err(&good.replace("{{Csub}}", "1e-15"), "no hole for `Csub`");
        // Unclosed and stray braces.
        check_err(&good.replace("{{RBX}}", "{{RBX"), "without a closing");
        check_err(&good.replace("{{RBX}}", "RBX}}"), "without an opening");
        // An open resistor's hole on an unguarded line.
        let mut open = el.clone();
        open.rbci = None;
        let t = good.replace("{{?Rbci}}", "");
        let e = fill_subckt(&t, "t.tpl", &open, "x")
            .unwrap_err()
            .to_string();
        assert!(e.contains("`Rbci` is absent"), "{e}");
        // Markers.
        check_err(&good.replace(SUBCKT_END, "* end"), "no `*@subckt end` line");
        check_err(&format!("{good}\n{SUBCKT_BEGIN}\n"), "stands 2 times");
        // The line number is the template's own.
        let bad = good.replace("{{RBI}}", "{{RBJ}}");
        let n = bad.lines().position(|l| l.contains("{{RBJ}}")).unwrap() + 1;
        check_err(&bad, &format!("t.tpl:{n}: unknown hole `RBJ`"));
        // Bad subcircuit names.
        for name in ["", "1x", "a b", "x.y"] {
            assert!(
                matches!(subckt_text(&el, name), Err(NetworkError::Name(_))),
                "{name:?}"
            );
        }
    }
}
