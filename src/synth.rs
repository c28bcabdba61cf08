//! Synthetic data of the section-3 network (plan section 6; docs/method.md, sections 8 and 10).
//!
//! A [`Set`] holds a synthetic device: the bias-independent elements, the depletion laws of both
//! junctions, the transport and the substrate branch. [`Set::data`] turns it into what
//! `extract::extract_all` reads: three-port Y data (pads in) on the fit grid at the cold points
//! (both junctions at reverse volts 0, h, 2h, ...) and at the hot points (log-spaced currents at
//! one VCB), and the open structure. The data come from [`y3_closed`], the section-3 network in
//! closed form, which equals the exact nodal model `network::y3` to rounding (test
//! `closed_form_equals_the_nodal_model` in tests/known_answer.rs) at a small part of its cost.
//!
//! The known-answer test (tests/known_answer.rs) runs fixed sets, one of them with the junctions
//! heating with current ([`Set::rth`]); `radiohbt-extract synth` draws sets at random inside
//! stated ranges ([`RANGES`], [`draw`]) and scores the extraction on each ([`score`]). Both trace
//! an extraction to the approximations of its cold step ([`trace`], [`SOURCES`]); the second
//! pad method's part has a closed form ([`pad2_truncated`], [`pad2_rounding`]).

use crate::config::log_grid;
use crate::elements::Elements;
use crate::extract::{Extraction, ExtractError, Point, extract_all};
use crate::network::alpha;
use crate::twoport::{C64, M2, M3, pad_y2};
use std::ops::AddAssign;

#[derive(Debug, thiserror::Error)]
pub enum SynthError {
    #[error("synthetic data: {0}")]
    Data(String),
    #[error(transparent)]
    Extract(#[from] ExtractError),
}

/// A synthetic device and the bias plan of its data (SI units).
#[derive(Debug, Clone, PartialEq)]
pub struct Set {
    /// Pads (B-E, B-C, C-E), series inductances.
    pub cpbe: f64,
    pub cpbc: f64,
    pub cpce: f64,
    pub lb: f64,
    pub le: f64,
    pub lc: f64,
    /// Bias-independent terminal capacitances and series resistances.
    pub cbeo: f64,
    pub cbco: f64,
    pub rbx: f64,
    pub re: f64,
    pub rcx: f64,
    pub rci: f64,
    pub rbp: f64,
    /// Substrate branch: Rsub, Csub; Ccs at the cold points, and its fall per hot current step
    /// (a fraction: hot point k has Ccs (1 - k ccs_step)).
    pub rsub: f64,
    pub csub: f64,
    pub ccs_cold: f64,
    pub ccs_step: f64,
    /// Emitter junction depletion law Cbe(V) = cje0 (1 + V/phi_e)^-m_e at V reverse volts.
    pub cje0: f64,
    pub phi_e: f64,
    pub m_e: f64,
    /// Base-collector junction Cbc(V) = cjc0 (1 + V/phi_c)^-m_c, split Cbci/Cbcx = ratio.
    pub cjc0: f64,
    pub phi_c: f64,
    pub m_c: f64,
    pub ratio: f64,
    /// RBI at the cold points; at the hot points RBI = rbi_cold / (1 + Ic/irb).
    pub rbi_cold: f64,
    pub irb: f64,
    /// Junction resistance at the cold points (effectively open).
    pub rej_cold: f64,
    /// Hot points: re = ideality k Tj/(q Ic) (1 + Ic/ikf) at each point's junction temperature
    /// Tj; Cbe = cje_hot + tau_f/re; alpha0; tauA = re Cbe, tauD = 0.
    pub ideality: f64,
    pub ikf: f64,
    pub cje_hot: f64,
    pub tau_f: f64,
    pub alpha0: f64,
    /// Thermal resistance (K/W): hot point k runs at Tj = temp + rth Ic VCE (its `tj_rise`), and
    /// its re follows that Tj. 0 keeps every junction at the ambient temperature.
    pub rth: f64,
    /// Bias plan: cold reverse volts 0, cold_step, ..., (cold_n - 1) cold_step; hot currents
    /// ic_lo to ic_hi, n_hot of them, log spaced, at vcb; temperature; the fit grid
    /// log_grid(f_start, f_stop, per_decade).
    pub cold_step: f64,
    pub cold_n: usize,
    pub ic_lo: f64,
    pub ic_hi: f64,
    pub n_hot: usize,
    pub vcb: f64,
    pub temp_c: f64,
    pub f_start: f64,
    pub f_stop: f64,
    pub per_decade: u32,
}

/// k/q (V/K), the value src/extract/hot.rs uses.
pub const K_OVER_Q: f64 = crate::extract::hot::K_OVER_Q;

/// The data of one set: the fit grid, the open structure, the cold and hot points (rising
/// reverse volts and rising current) and the synthetic elements of each hot point.
#[derive(Debug, Clone)]
pub struct Data {
    pub freqs: Vec<f64>,
    pub open: Vec<M2>,
    pub cold: Vec<Point>,
    pub hot: Vec<Point>,
    pub hot_el: Vec<Elements>,
}

fn omega(f: f64) -> f64 {
    2.0 * std::f64::consts::PI * f
}

impl Set {
    pub fn vt(&self) -> f64 {
        K_OVER_Q * (self.temp_c + 273.15)
    }

    /// Cold reverse volts, 0 first.
    pub fn cold_volts(&self) -> Vec<f64> {
        (0..self.cold_n).map(|k| self.cold_step * k as f64).collect()
    }

    pub fn hot_currents(&self) -> Vec<f64> {
        let n = self.n_hot;
        (0..n).map(|k| self.ic_lo * (self.ic_hi / self.ic_lo).powf(k as f64 / (n - 1) as f64)).collect()
    }

    pub fn fit_grid(&self) -> Vec<f64> {
        log_grid(self.f_start, self.f_stop, self.per_decade)
    }

    pub fn cbe_dep(&self, v: f64) -> f64 {
        self.cje0 * (1.0 + v / self.phi_e).powf(-self.m_e)
    }

    pub fn cbc_dep(&self, v: f64) -> f64 {
        self.cjc0 * (1.0 + v / self.phi_c).powf(-self.m_c)
    }

    /// (Cbcx, Cbci) at reverse volts v.
    pub fn cbc_split(&self, v: f64) -> (f64, f64) {
        let cbcx = self.cbc_dep(v) / (1.0 + self.ratio);
        (cbcx, self.cbc_dep(v) - cbcx)
    }

    /// The bias-independent part, with the cold RBI, junction and Ccs.
    pub fn outer(&self) -> Elements {
        Elements {
            cpbe: self.cpbe,
            cpbc: self.cpbc,
            cpce: self.cpce,
            lb: self.lb,
            le: self.le,
            lc: self.lc,
            cbeo: self.cbeo,
            cbco: self.cbco,
            rbx: self.rbx,
            re: self.re,
            rcx: self.rcx,
            rci: self.rci,
            rbi: self.rbi_cold,
            cbcx: 0.0,
            rbcx: None,
            rbp: self.rbp,
            cbci: 0.0,
            rbci: None,
            rej: self.rej_cold,
            cbe: 0.0,
            alpha0: 0.0,
            tau_a: 0.0,
            tau_d: 0.0,
            ccs: self.ccs_cold,
            rsub: self.rsub,
            csub: self.csub,
        }
    }

    /// The elements at the cold point of reverse volts v (both junctions).
    pub fn cold_elements(&self, v: f64) -> Elements {
        let (cbcx, cbci) = self.cbc_split(v);
        Elements { cbe: self.cbe_dep(v), cbcx, cbci, ..self.outer() }
    }

    /// The operating point of the hot point at collector current ic: (VBE, VCE, Tj rise). VBE
    /// rises by n Vt per e-fold of current from 0.78 V at ic_lo (ambient Vt), VCE = VBE + VCB,
    /// and the junction runs rth Ic VCE above the ambient temperature.
    pub fn hot_op(&self, ic: f64) -> (f64, f64, f64) {
        let vbe = 0.78 + self.ideality * self.vt() * (ic / self.ic_lo).ln();
        let vce = vbe + self.vcb;
        (vbe, vce, self.rth * ic * vce)
    }

    /// The paper's junction re at collector current ic and its junction temperature, with the
    /// finite knee: n k Tj/(q Ic) (1 + Ic/IKF).
    pub fn rej_at(&self, ic: f64) -> f64 {
        let tj = self.temp_c + 273.15 + self.hot_op(ic).2;
        self.ideality * (K_OVER_Q * tj) / ic * (1.0 + ic / self.ikf)
    }

    /// The elements at hot point k (current ic).
    pub fn hot_elements(&self, k: usize, ic: f64) -> Elements {
        let (cbcx, cbci) = self.cbc_split(self.vcb);
        let rej = self.rej_at(ic);
        let cbe = self.cje_hot + self.tau_f / rej;
        Elements {
            rbi: self.rbi_cold / (1.0 + ic / self.irb),
            cbcx,
            cbci,
            rej,
            cbe,
            alpha0: self.alpha0,
            tau_a: rej * cbe,
            tau_d: 0.0,
            ccs: self.ccs_cold * (1.0 - self.ccs_step * k as f64),
            ..self.outer()
        }
    }

    /// The three-port Y of an element set on the given frequencies.
    pub fn y3_data(el: &Elements, freqs: &[f64]) -> Result<Vec<M3>, SynthError> {
        freqs.iter().map(|&f| y3_closed(el, f)).collect()
    }

    /// Cold points (rising reverse volts), hot points (rising current), the open structure.
    pub fn data(&self) -> Result<Data, SynthError> {
        self.data_with(None)
    }

    /// The hot point's three-port Y on `freqs`: the elements' own transport, or `tr`.
    fn hot_y3(el: &Elements, freqs: &[f64], tr: Option<&PaperTransport>) -> Result<Vec<M3>, SynthError> {
        match tr {
            None => Set::y3_data(el, freqs),
            Some(t) => freqs.iter().map(|&f| y3_closed_with(el, f, t.alpha(el, f))).collect(),
        }
    }

    /// The delay analysis's data (`extract::delay`): every hot point on `freqs` (pads in), with
    /// the elements' own transport or `tr`, the sweep's start as the thermal rule's start (the
    /// set has no thermal element), and the hot point's synthetic elements.
    pub fn delay_data(&self, freqs: &[f64], tr: Option<&PaperTransport>) -> Result<Vec<(crate::extract::delay::DelayPoint, Elements)>, SynthError> {
        if freqs.len() < 2 {
            return Err(SynthError::Data(format!("delay sweep of {} frequencies", freqs.len())));
        }
        let mut out = Vec::new();
        for (k, ic) in self.hot_currents().into_iter().enumerate() {
            let el = self.hot_elements(k, ic);
            out.push((
                crate::extract::delay::DelayPoint {
                    label: format!("ic={ic:.3e}"),
                    target: ic,
                    ic,
                    freqs: freqs.to_vec(),
                    y3: Set::hot_y3(&el, freqs, tr)?,
                    f_start: freqs[0],
                },
                el,
            ));
        }
        Ok(out)
    }

    /// `data` with the hot points' transport `tr` (None: the elements' own, single pole).
    pub fn data_with(&self, tr: Option<&PaperTransport>) -> Result<Data, SynthError> {
        if self.cold_n < 2 || self.n_hot < 2 {
            return Err(SynthError::Data(format!("{} cold and {} hot points: at least 2 of each", self.cold_n, self.n_hot)));
        }
        let freqs = self.fit_grid();
        let open = freqs.iter().map(|&f| pad_y2(self.cpbe, self.cpbc, self.cpce, omega(f))).collect();
        let mut cold = Vec::new();
        for v in self.cold_volts() {
            cold.push(Point {
                label: format!("cold V={v:.2}"),
                cold_reverse: Some(v),
                ic: 0.0,
                ib: 0.0,
                vbe: -v,
                vce: 0.0,
                tj_rise: 0.0,
                gm: 0.0,
                freqs: freqs.clone(),
                y3: Set::y3_data(&self.cold_elements(v), &freqs)?,
            });
        }
        let mut hot = Vec::new();
        let mut hot_el = Vec::new();
        for (k, ic) in self.hot_currents().into_iter().enumerate() {
            let el = self.hot_elements(k, ic);
            let (vbe, vce, tj_rise) = self.hot_op(ic);
            hot.push(Point {
                label: format!("ic={ic:.3e}"),
                cold_reverse: None,
                ic,
                ib: ic * (1.0 - self.alpha0) / self.alpha0,
                vbe,
                vce,
                tj_rise,
                // The T's transconductance: alpha0 / re.
                gm: self.alpha0 / el.rej,
                freqs: freqs.clone(),
                y3: Set::hot_y3(&el, &freqs, tr)?,
            });
            hot_el.push(el);
        }
        Ok(Data { freqs, open, cold, hot, hot_el })
    }

    /// extract_all on the data, the cold and hot points handed over in falling order
    /// (extract_all sorts them itself), with this set's pads, area ratio, VCB and temperature.
    pub fn extract(&self, d: &Data) -> Result<Extraction, ExtractError> {
        let cold: Vec<Point> = d.cold.iter().rev().cloned().collect();
        let hot: Vec<Point> = d.hot.iter().rev().cloned().collect();
        extract_all((&d.freqs, &d.open), [self.cpbe, self.cpbc, self.cpce], &cold, &hot, self.ratio, self.vcb, self.temp_c)
    }
}

/// The section-3 three-port Y (B, C, S against E, pads in) in closed form, by two-port and
/// three-port algebra from the inside out: the intrinsic T with RBI and RCI as a Z at (B1, C1);
/// the extrinsic branch (Cbcx to CP, RBP to C1) and the substrate branch (CP to S) stamped as
/// admittances and CP eliminated; RBX, RCX and the common RE added in Z; Cbeo, Cbco in Y; LB, LC
/// and the common LE in Z; the pads in Y. It is network::y3 without the nodal solve.
pub fn y3_closed(el: &Elements, f: f64) -> Result<M3, SynthError> {
    y3_closed_with(el, f, alpha(el, f))
}

/// The paper's transport, its appendix form (A8):
/// `alpha = alpha0 exp(-j m w tauB)/(1 + j w tauB) sin(w tauC)/(w tauC) exp(-j w tauC)`, with
/// tauB the base transit time, tauC the collector depletion-region delay and m the excess-phase
/// factor (sin(x)/x taken as 1 at x = 0).
pub fn paper_alpha(alpha0: f64, tau_b: f64, tau_c: f64, m: f64, f: f64) -> C64 {
    let w = omega(f);
    let x = w * tau_c;
    let sinc = if x == 0.0 { 1.0 } else { x.sin() / x };
    alpha0 * sinc * C64::from_polar(1.0, -w * (m * tau_b + tau_c)) / C64::new(1.0, w * tau_b)
}

/// A transport of the paper's form for synthetic data: tauB of every hot point re Cbe (the
/// single-pole time of the set's own transport) or the given value, tauC and m the given ones.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PaperTransport {
    pub tau_b: Option<f64>,
    pub tau_c: f64,
    pub m: f64,
}

impl PaperTransport {
    /// tauB at a hot point with elements `el`.
    pub fn tau_b_at(&self, el: &Elements) -> f64 {
        self.tau_b.unwrap_or(el.rej * el.cbe)
    }

    pub fn alpha(&self, el: &Elements, f: f64) -> C64 {
        paper_alpha(el.alpha0, self.tau_b_at(el), self.tau_c, self.m, f)
    }
}

/// `y3_closed` with the transport `a` at f in place of the elements' own alpha.
pub fn y3_closed_with(el: &Elements, f: f64, a: C64) -> Result<M3, SynthError> {
    let bad = |what: &str| SynthError::Data(format!("closed form at {f:e} Hz: {what} is singular"));
    let s = C64::new(0.0, omega(f));
    let one = C64::new(1.0, 0.0);
    let g = |r: Option<f64>| r.map_or(0.0, |r| 1.0 / r);
    let ze = el.rej / (one + s * el.rej * el.cbe);
    let zbc = one / (s * el.cbci + g(el.rbci));
    let z_core = M2::new(el.rbi + ze, ze, ze - a * zbc, el.rci + ze + (one - a) * zbc);
    let y_core = z_core.try_inverse().ok_or_else(|| bad("intrinsic T"))?;
    // Nodes B1, C1, S, CP against E1.
    let mut y4 = nalgebra::Matrix4::<C64>::zeros();
    y4.fixed_view_mut::<2, 2>(0, 0).copy_from(&y_core);
    let mut adm = |i: usize, j: usize, y: C64| {
        y4[(i, i)] += y;
        y4[(j, j)] += y;
        y4[(i, j)] -= y;
        y4[(j, i)] -= y;
    };
    if !(el.rbp > 0.0) {
        return Err(SynthError::Data(format!("closed form needs RBP above 0, got {}", el.rbp)));
    }
    adm(0, 3, s * el.cbcx + g(el.rbcx));
    adm(3, 1, C64::from(1.0 / el.rbp));
    let zsub = one / (s * el.ccs) + one / (C64::from(1.0 / el.rsub) + s * el.csub);
    adm(3, 2, one / zsub);
    let yc = y4[(3, 3)];
    let y3i = M3::from_fn(|i, j| y4[(i, j)] - y4[(i, 3)] * y4[(3, j)] / yc);
    let common = |d: [C64; 3], c: C64| M3::from_fn(|i, j| if i == j { d[i] + c } else { c });
    let zero = C64::from(0.0);
    let z = y3i.try_inverse().ok_or_else(|| bad("inner three-port"))?
        + common([C64::from(el.rbx), C64::from(el.rcx), zero], C64::from(el.re));
    let mut y = z.try_inverse().ok_or_else(|| bad("three-port Z"))?;
    let (yeo, yco) = (s * el.cbeo, s * el.cbco);
    y[(0, 0)] += yeo + yco;
    y[(0, 1)] -= yco;
    y[(1, 0)] -= yco;
    y[(1, 1)] += yco;
    let z = y.try_inverse().ok_or_else(|| bad("three-port Y"))? + common([s * el.lb, s * el.lc, zero], s * el.le);
    let mut y = z.try_inverse().ok_or_else(|| bad("three-port Z with the inductances"))?;
    let yp = pad_y2(el.cpbe, el.cpbc, el.cpce, omega(f));
    y.fixed_view_mut::<2, 2>(0, 0).add_assign(&yp);
    Ok(y)
}

// ---------------------------------------------------------------------------------------------
// Draws.

/// splitmix64 (Steele, Lea and Flood, 2014): a fixed, seeded generator of 64-bit words with no
/// dependency; its arithmetic is exact on every machine, so a seed gives the same words everywhere.
#[derive(Debug, Clone)]
pub struct SplitMix64(pub u64);

impl SplitMix64 {
    pub fn next_u64(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9E37_79B9_7F4A_7C15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        z ^ (z >> 31)
    }

    /// Uniform on [0, 1): the top 53 bits, times 2^-53 (exact).
    pub fn next_f64(&mut self) -> f64 {
        (self.next_u64() >> 11) as f64 * (1.0 / (1u64 << 53) as f64)
    }
}

/// One drawn quantity: its name, range [lo, hi) and unit, and where it sits in a `Set`.
pub struct Range {
    pub name: &'static str,
    pub lo: f64,
    pub hi: f64,
    pub unit: &'static str,
    pub get: fn(&Set) -> f64,
    pub put: fn(&mut Set, f64),
}

macro_rules! range {
    ($name:expr, $field:ident, $lo:expr, $hi:expr, $unit:expr) => {
        Range {
            name: $name,
            lo: $lo,
            hi: $hi,
            unit: $unit,
            get: {
                fn get(s: &Set) -> f64 {
                    s.$field
                }
                get
            },
            put: {
                fn put(s: &mut Set, v: f64) {
                    s.$field = v;
                }
                put
            },
        }
    };
}

/// The ranges of the drawn sets (docs/method.md, section 10), SG13G2-like: each brackets the
/// kit's npn13G2 at Nx = 1 with the project's wiring (docs/method.md, sections 3 to 5) and the
/// known-answer set. Every quantity is drawn on its own, uniformly in its range, in this order.
pub const RANGES: &[Range] = &[
    range!("Cpbe", cpbe, 3e-15, 12e-15, "F"),
    range!("Cpbc", cpbc, 1e-15, 5e-15, "F"),
    range!("Cpce", cpce, 2e-15, 10e-15, "F"),
    range!("LB", lb, 15e-12, 40e-12, "H"),
    range!("LE", le, 8e-12, 25e-12, "H"),
    range!("LC", lc, 12e-12, 35e-12, "H"),
    range!("Cbeo", cbeo, 0.15e-15, 0.35e-15, "F"),
    range!("Cbco", cbco, 0.35e-15, 0.75e-15, "F"),
    range!("RBX", rbx, 20.0, 45.0, "Ohm"),
    range!("RE", re, 18.0, 36.0, "Ohm"),
    range!("RCX", rcx, 40.0, 80.0, "Ohm"),
    range!("RCI", rci, 30.0, 90.0, "Ohm"),
    range!("RBP", rbp, 12.0, 30.0, "Ohm"),
    range!("Rsub", rsub, 300.0, 700.0, "Ohm"),
    range!("Csub", csub, 12e-15, 25e-15, "F"),
    range!("Ccs cold", ccs_cold, 0.7e-15, 1.4e-15, "F"),
    range!("Ccs fall a current step", ccs_step, 0.0, 0.006, "1"),
    range!("Cje0", cje0, 1.5e-15, 2.6e-15, "F"),
    range!("phi B-E", phi_e, 0.75, 1.0, "V"),
    range!("m B-E", m_e, 0.10, 0.20, "1"),
    range!("Cjc0", cjc0, 0.9e-15, 1.6e-15, "F"),
    range!("phi B-C", phi_c, 0.5, 0.75, "V"),
    range!("m B-C", m_c, 0.10, 0.20, "1"),
    range!("area ratio Cbci/Cbcx", ratio, 0.30, 0.45, "1"),
    range!("RBI cold", rbi_cold, 55.0, 110.0, "Ohm"),
    range!("RBI knee current", irb, 1e-3, 3e-3, "A"),
    range!("ideality n", ideality, 1.0, 1.05, "1"),
    range!("IKF", ikf, 1.5e-3, 4e-3, "A"),
    range!("Cbe depletion part (hot)", cje_hot, 2.0e-15, 3.5e-15, "F"),
    range!("tauF", tau_f, 0.15e-12, 0.35e-12, "s"),
    range!("alpha0", alpha0, 0.997, 0.999, "1"),
];

/// What the second pad method (`extract::cold::second_pad_method`) returns on an exact power law
/// C(V) = co + cj0 (1 + V/phi)^-m at reverse volts 0, h, ..., (n - 1) h, with the truncation of
/// its five-point differences in closed form to the order h^`order` (4 or 6; docs/method.md, 3.2).
///
/// With u = phi + V and the stencils' Taylor remainders D1 = C' - h^4 C^(5)/30 - h^6 C^(7)/252,
/// D2 = C'' - h^4 C^(6)/90 - h^6 C^(8)/1008, a power law has C^(k+1)/C' = (m+1)...(m+k) u^-k
/// and C^(k+2)/C'' = (m+2)...(m+k+1) u^-k, so the ratio -D1/D2 is (u/(m+1)) (1 + e(u)) with
/// e(u) = (1 - m)(m+2)(m+3)(m+4)/45 (h/u)^4 + (1 - m)(m+2)(m+3)(m+4)(m+5)(m+6)/336 (h/u)^6 + O(h^8).
/// The method's line through those ratios at the inner points gives m and phi; its second line,
/// C against (1 + V/phi)^-m at every point, gives Co. Both lines are taken here exactly.
pub fn pad2_truncated(co: f64, cj0: f64, phi: f64, m: f64, h: f64, n: usize, order: u32) -> Result<(f64, f64, f64), String> {
    if n < crate::extract::cold::MIN_COLD_POINTS || !(h > 0.0) || !(order == 4 || order == 6) {
        return Err(format!("pad2_truncated: n {n}, h {h}, order {order}"));
    }
    let k4 = (1.0 - m) * (m + 2.0) * (m + 3.0) * (m + 4.0) / 45.0;
    let k6 = (1.0 - m) * (m + 2.0) * (m + 3.0) * (m + 4.0) * (m + 5.0) * (m + 6.0) / 336.0;
    let v: Vec<f64> = (0..n).map(|k| h * k as f64).collect();
    let x: Vec<f64> = v[2..n - 2].to_vec();
    let r: Vec<f64> = x
        .iter()
        .map(|&vk| {
            let q = h / (phi + vk);
            let e = k4 * q.powi(4) + if order == 6 { k6 * q.powi(6) } else { 0.0 };
            (phi + vk) / (m + 1.0) * (1.0 + e)
        })
        .collect();
    let l1 = crate::fit::fit_line(&x, &r).map_err(|e| e.to_string())?;
    let (m1, phi1) = (1.0 / l1.slope - 1.0, l1.intercept / l1.slope);
    let u: Vec<f64> = v.iter().map(|&vk| (1.0 + vk / phi1).powf(-m1)).collect();
    let c: Vec<f64> = v.iter().map(|&vk| co + cj0 * (1.0 + vk / phi).powf(-m)).collect();
    let l2 = crate::fit::fit_line(&u, &c).map_err(|e| e.to_string())?;
    Ok((l2.intercept, m1, phi1))
}

/// Rounding bound (relative) of the second pad method on an exact power law, as in
/// `pad2_truncated`: the five-point second difference's weights sum to 64/12 in magnitude, so it
/// loses (16/3) C/(h^2 C'') of the unit roundoff, largest at the last inner point; the
/// derivative line carries that to m by (m + 1)/m and the depletion line to Co by Cj0/(Co m).
pub fn pad2_rounding(co: f64, cj0: f64, phi: f64, m: f64, h: f64, n: usize) -> f64 {
    let lose = (2..n.saturating_sub(2))
        .map(|k| {
            let v = h * k as f64;
            let c = co + cj0 * (1.0 + v / phi).powf(-m);
            let c2 = cj0 * m * (m + 1.0) / (phi * phi) * (1.0 + v / phi).powf(-m - 2.0);
            c / (h * h * c2)
        })
        .fold(0.0f64, f64::max);
    16.0 / 3.0 * lose * ((m + 1.0) / m + cj0 / (co * m)) * f64::EPSILON / 2.0
}

/// The part of a drawn set that is not drawn: the junction resistance at the cold points and the
/// bias plan of the known-answer set and configs/npn13g2_nx1_typ.toml (cold reverse volts 0 to
/// 1.2 in steps of 0.05; 10 currents 2e-5 A to 2.5e-3 A at VCB 0.5 V; 27 C; 10 GHz to 300 GHz
/// at 20 points a decade). The drawn quantities start at the middle of their ranges.
pub fn undrawn() -> Set {
    let mut s = Set {
        cpbe: 0.0,
        cpbc: 0.0,
        cpce: 0.0,
        lb: 0.0,
        le: 0.0,
        lc: 0.0,
        cbeo: 0.0,
        cbco: 0.0,
        rbx: 0.0,
        re: 0.0,
        rcx: 0.0,
        rci: 0.0,
        rbp: 0.0,
        rsub: 0.0,
        csub: 0.0,
        ccs_cold: 0.0,
        ccs_step: 0.0,
        cje0: 0.0,
        phi_e: 0.0,
        m_e: 0.0,
        cjc0: 0.0,
        phi_c: 0.0,
        m_c: 0.0,
        ratio: 0.0,
        rbi_cold: 0.0,
        irb: 0.0,
        rej_cold: 1e15,
        ideality: 0.0,
        ikf: 0.0,
        cje_hot: 0.0,
        tau_f: 0.0,
        alpha0: 0.0,
        rth: 0.0,
        cold_step: 0.05,
        cold_n: 25,
        ic_lo: 2e-5,
        ic_hi: 2.5e-3,
        n_hot: 10,
        vcb: 0.5,
        temp_c: 27.0,
        f_start: 10e9,
        f_stop: 300e9,
        per_decade: 20,
    };
    for r in RANGES {
        (r.put)(&mut s, 0.5 * (r.lo + r.hi));
    }
    s
}

/// `n` sets drawn from one splitmix64 stream seeded with `seed`: set after set, quantity after
/// quantity in the order of RANGES, each lo + (hi - lo) u with u uniform on [0, 1).
pub fn draw(seed: u64, n: usize) -> Vec<Set> {
    let mut rng = SplitMix64(seed);
    (0..n)
        .map(|_| {
            let mut s = undrawn();
            for r in RANGES {
                (r.put)(&mut s, r.lo + (r.hi - r.lo) * rng.next_f64());
            }
            s
        })
        .collect()
}

// ---------------------------------------------------------------------------------------------
// Score (docs/method.md, section 10): each element's error against the error the paper's
// approximations predict for the draw, and the rebuilt Z. A score, never a gate.

/// The approximation sources of docs/method.md, section 8 ("Where the errors come from"), each
/// evaluated on a draw's own data with every other input exact:
/// 1. the cold total capacitances, intercepts of C against w^2 over the low-frequency window;
/// 2. the second pad method's finite differences on the exact totals;
/// 3. the cold saturated real parts Re Z11, Re Z12, Re Z22, Re Z23 against their low-frequency
///    relations;
/// 4. the cold port-3 line Re(Z33 - Z23) against its relation.
pub const SOURCES: [&str; 4] = ["cold totals", "second pad method", "cold saturations", "port-3 line"];
/// A draw misses when an element's error is past this factor times its predicted error ...
pub const MISS_FACTOR: f64 = 2.0;
/// ... plus this floor in percent, the rounding of relations that are exact (pads, alpha0):
/// the step relations return exact inputs within 2.5e-13 relative (docs/method.md, section 8).
pub const FLOOR_PCT: f64 = 1e-8;
/// Or when the rebuilt Z is past this at a mid-point (percent; z_unseen's bound). Scored on the
/// bn-grounded two-port's four entries only: the three-port's port-3 entries, which z_unseen also
/// judges (validate::ENTRIES), are not scored here.
pub const Z_GATE_PCT: f64 = 5.0;

use crate::extract::cold::{self, Cold};
use crate::extract::{HotResult, Outer, hot, substrate};
use crate::extract::hot::{ReIteration, ReLines};

/// Names of the bias-independent elements scored, in print order.
pub const SCALARS: [&str; 25] = [
    "Cpbe", "Cpbc", "Cpce", "Cbeo", "Cbco", "m B-E", "phi B-E", "m B-C", "phi B-C", "Cbe cold 0 V", "Cbcx cold 0 V", "Cbci cold 0 V",
    "Cbcx at VCB", "Cbci cold at VCB", "LB", "LE", "LC", "RBX", "RBI cold", "RCI", "RCX", "RBP", "RE", "n", "RE + n Vt/IKF",
];
/// Names of the per-bias elements scored at every hot point.
pub const PER_BIAS: [&str; 9] = ["RBI", "re", "Cbe", "Cbci", "alpha0", "tauA", "Ccs", "Rsub", "Csub"];

/// Values in the order of SCALARS, and per hot point (rising current) in the order of PER_BIAS.
#[derive(Debug, Clone)]
struct Found {
    scalars: Vec<f64>,
    per_bias: Vec<Vec<f64>>,
}

fn found(pads: [f64; 3], c: &Cold, o: &Outer, rl: &ReLines, hot: &[HotResult]) -> Found {
    let scalars = vec![
        pads[0],
        pads[1],
        pads[2],
        c.cbeo,
        c.cbco,
        c.m_be,
        c.phi_be,
        c.m_bc,
        c.phi_bc,
        c.cbe0,
        c.cbcx0,
        c.cbci0,
        o.cbcx,
        c.cbci_hot,
        o.lb,
        o.le,
        o.lc,
        o.rbx,
        c.rbi0,
        o.rci,
        o.rcx,
        o.rbp,
        o.re,
        rl.ideality,
        rl.ic_line.intercept,
    ];
    let mut hs: Vec<&HotResult> = hot.iter().collect();
    hs.sort_by(|a, b| a.ic.partial_cmp(&b.ic).unwrap_or(std::cmp::Ordering::Equal));
    let per_bias = hs
        .iter()
        .map(|h| {
            let e = &h.elements;
            vec![e.rbi, e.rej, e.cbe, e.cbci, e.alpha0, e.tau_a, e.ccs, e.rsub, e.csub]
        })
        .collect();
    Found { scalars, per_bias }
}

fn truth(s: &Set, d: &Data) -> Found {
    let scalars = vec![
        s.cpbe,
        s.cpbc,
        s.cpce,
        s.cbeo,
        s.cbco,
        s.m_e,
        s.phi_e,
        s.m_c,
        s.phi_c,
        s.cbe_dep(0.0),
        s.cbc_split(0.0).0,
        s.cbc_split(0.0).1,
        s.cbc_split(s.vcb).0,
        s.cbc_split(s.vcb).1,
        s.lb,
        s.le,
        s.lc,
        s.rbx,
        s.rbi_cold,
        s.rci,
        s.rcx,
        s.rbp,
        s.re,
        s.ideality,
        s.re + s.ideality * s.vt() / s.ikf,
    ];
    let per_bias = d.hot_el.iter().map(|e| vec![e.rbi, e.rej, e.cbe, e.cbci, e.alpha0, e.tau_a, e.ccs, e.rsub, e.csub]).collect();
    Found { scalars, per_bias }
}

fn pct(got: f64, want: f64) -> f64 {
    100.0 * (got - want) / want
}

/// Errors in percent of `f` against `t`, scalars first, then per hot point in PER_BIAS order.
fn errors(f: &Found, t: &Found) -> Result<Vec<f64>, String> {
    if f.per_bias.len() != t.per_bias.len() {
        return Err(format!("{} hot results for {} hot points", f.per_bias.len(), t.per_bias.len()));
    }
    let mut e: Vec<f64> = f.scalars.iter().zip(&t.scalars).map(|(a, b)| pct(*a, *b)).collect();
    for (a, b) in f.per_bias.iter().zip(&t.per_bias) {
        e.extend(a.iter().zip(b).map(|(a, b)| pct(*a, *b)));
    }
    Ok(e)
}

/// The cold step's quantities as the exact network gives them: totals from the depletion laws,
/// Cbeo, Cbco, m and phi of the set, the saturated real parts from the low-frequency relations
/// with the exact shares (docs/method.md, section 3.1); shares, RCX, RBP and the split at VCB by
/// `cold::shares_and_port3`. `template` lends the reverse volts and the fits.
fn exact_cold(s: &Set, template: &Cold) -> Result<Cold, ExtractError> {
    let mut c = template.clone();
    c.cbe_tot = c.v.iter().map(|&v| s.cbeo + s.cbe_dep(v)).collect();
    c.cbc_tot = c.v.iter().map(|&v| s.cbco + s.cbc_dep(v)).collect();
    (c.cbeo, c.cbco, c.m_be, c.phi_be, c.m_bc, c.phi_bc) = (s.cbeo, s.cbco, s.m_e, s.phi_e, s.m_c, s.phi_c);
    (c.ratio, c.vcb) = (s.ratio, s.vcb);
    let (cbcx0, cbci0) = s.cbc_split(0.0);
    let cbct = s.cbco + s.cbc_dep(0.0);
    let (ke, kx, ki, ko) = (s.cbe_dep(0.0) / (s.cbe_dep(0.0) + s.cbeo), cbcx0 / cbct, cbci0 / cbct, s.cbco / cbct);
    let (rbx, rbi, re, rcx, rci, rbp) = (s.rbx, s.rbi_cold, s.re, s.rcx, s.rci, s.rbp);
    c.r11 = (rbx + rbi + re) * ke * ke;
    c.r12 = re * ke * ke + rbi * ke * (ke - ki) + rbx * ke * (ke - ki - kx);
    c.r22 = rcx * (kx + ki).powi(2) + rci * ki * ki + rbp * kx * kx + rbi * (ke - ki).powi(2) + rbx * (ke - ki - kx).powi(2) + re * ke * ke;
    c.r23 = c.r22 - (rcx * (kx + ki) + rbp * kx);
    c.r33m23 = rcx * ko + rbp * (ki + ko);
    cold::shares_and_port3(&mut c)?;
    Ok(c)
}

/// The cold step's quantities with the sources `ks` of SOURCES taken from the draw's extraction
/// `m` (the second pad method: that method on the exact totals), the rest exact. Each source
/// enters as its own change to the exact state, so that all four together give `m`'s state:
/// 0, the totals: the measured totals, and Cbeo, m, phi moved by the method on the measured
/// totals less the method on the exact totals; 1, the method's truncation: the method on the
/// exact totals less the exact values; 2, the saturations Re Z11, Re Z12, Re Z22, Re Z23;
/// 3, the port-3 intercept Re(Z33 - Z23).
fn cold_with(s: &Set, m: &Cold, ks: &[usize]) -> Result<Cold, ExtractError> {
    let mut c = exact_cold(s, m)?;
    let (ebe, ebc) = (c.cbe_tot.clone(), c.cbc_tot.clone());
    for &k in ks {
        match k {
            0 => {
                let (o1, m1, p1, _) = cold::second_pad_method("C_BE", &c.v, &m.cbe_tot)?;
                let (o0, m0, p0, _) = cold::second_pad_method("C_BE", &c.v, &ebe)?;
                (c.cbeo, c.m_be, c.phi_be) = (c.cbeo + (o1 - o0), c.m_be + (m1 - m0), c.phi_be + (p1 - p0));
                let (o1, m1, p1, _) = cold::second_pad_method("C_BC", &c.v, &m.cbc_tot)?;
                let (o0, m0, p0, _) = cold::second_pad_method("C_BC", &c.v, &ebc)?;
                (c.cbco, c.m_bc, c.phi_bc) = (c.cbco + (o1 - o0), c.m_bc + (m1 - m0), c.phi_bc + (p1 - p0));
                (c.cbe_tot, c.cbc_tot) = (m.cbe_tot.clone(), m.cbc_tot.clone());
            }
            1 => {
                let (o, mm, p, _) = cold::second_pad_method("C_BE", &c.v, &ebe)?;
                (c.cbeo, c.m_be, c.phi_be) = (c.cbeo + (o - s.cbeo), c.m_be + (mm - s.m_e), c.phi_be + (p - s.phi_e));
                let (o, mm, p, _) = cold::second_pad_method("C_BC", &c.v, &ebc)?;
                (c.cbco, c.m_bc, c.phi_bc) = (c.cbco + (o - s.cbco), c.m_bc + (mm - s.m_c), c.phi_bc + (p - s.phi_c));
            }
            2 => (c.r11, c.r12, c.r22, c.r23) = (m.r11, m.r12, m.r22, m.r23),
            _ => c.r33m23 = m.r33m23,
        }
    }
    cold::shares_and_port3(&mut c)?;
    Ok(c)
}

/// The points of `d` with the exact pads removed: the zero-bias cold point and the hot points.
fn deembedded(s: &Set, d: &Data) -> (Point, Vec<Point>) {
    let de = |p: &Point| {
        let mut q = p.clone();
        for (f, y) in q.freqs.iter().zip(q.y3.iter_mut()) {
            *y = crate::twoport::deembed_y3(y, &pad_y2(s.cpbe, s.cpbc, s.cpce, omega(*f)));
        }
        q
    };
    (de(&d.cold[0]), d.hot.iter().map(de).collect())
}

/// The steps of `extract::extract_all` after the cold step, in its order, from a given cold
/// state: first RE, the RE iteration, the 1/Ic lines, the peel and the substrate branch at every
/// hot point (test `tail_repeats_extract_all` holds the two equal on the draw's own cold state).
/// One run of the steps after the cold step: what it found, its RE iteration and the cold
/// state it ended with (resistances and inductances at the last RE).
struct Run {
    found: Found,
    it: ReIteration,
    cold: Cold,
}

fn tail(mut c: Cold, p0: &Point, hot: &[Point], pads: [f64; 3], temp_c: f64) -> Result<Run, ExtractError> {
    let refs: Vec<&Point> = hot.iter().collect();
    let re0 = hot::first_re(refs[refs.len() - 1])?;
    let (outer, it, _) = hot::re_iteration(&mut c, p0, &refs, re0)?;
    let rl = hot::re_lines(&refs, &outer, temp_c)?;
    let mut results = Vec::new();
    for p in &refs {
        let mut h = hot::hot_point(p, &outer, pads)?;
        let sb = substrate::extract(p, &h.elements, c.port3_f_lo)?;
        (h.elements.ccs, h.elements.rsub, h.elements.csub) = (sb.ccs, sb.rsub, sb.csub);
        results.push(h);
    }
    Ok(Run { found: found(pads, &c, &outer, &rl, &results), it, cold: c })
}

/// The steps that follow the RE iteration, at a given RE, from a cold state: the cold
/// resistances and inductances at `re` (as `hot::re_iteration` ends), the 1/Ic lines, the peel
/// and the substrate branch at every hot point. Returns what they find and the RE of the
/// iteration's next step (the 1/gm line's intercept), so that the iteration's map and every
/// element can be differentiated in RE.
fn at_re(c: &Cold, p0: &Point, hot: &[&Point], pads: [f64; 3], temp_c: f64, re: f64) -> Result<(Found, f64), ExtractError> {
    let mut c = c.clone();
    cold::resistances(&mut c, re)?;
    cold::inductances(&mut c, p0, re)?;
    let outer = hot::outer_of(&c, re);
    let rl = hot::re_lines(hot, &outer, temp_c)?;
    let mut results = Vec::new();
    for p in hot {
        let mut h = hot::hot_point(p, &outer, pads)?;
        let sb = substrate::extract(p, &h.elements, c.port3_f_lo)?;
        (h.elements.ccs, h.elements.rsub, h.elements.csub) = (sb.ccs, sb.rsub, sb.csub);
        results.push(h);
    }
    let next = rl.gm_line.intercept;
    Ok((found(pads, &c, &outer, &rl, &results), next))
}

/// Step in RE (Ohm) of the central differences of `stop_term`: a tenth of RE_TOL, so that the
/// differences straddle no more than the iteration's own last moves.
const D_RE: f64 = 1e-4;

/// How far a run's stop at RE_TOL can leave its elements from the iteration's fixed point. The
/// map RE -> next RE has slope q at the last RE (central difference); for |q| < 1 the last RE
/// lies within |q|/(1 - |q|) |last move| of the fixed point (contraction). Returns that distance
/// (Ohm) and q; Err when the map does not contract there.
fn stop_distance(c: &Cold, p0: &Point, hot: &[&Point], pads: [f64; 3], temp_c: f64, it: &ReIteration) -> Result<(f64, f64), String> {
    let re = *it.history.last().ok_or("empty RE history")?;
    let (_, up) = at_re(c, p0, hot, pads, temp_c, re + D_RE).map_err(|e| e.to_string())?;
    let (_, dn) = at_re(c, p0, hot, pads, temp_c, re - D_RE).map_err(|e| e.to_string())?;
    let q = (up - dn) / (2.0 * D_RE);
    Ok((stop_from(q, it.last_delta).map_err(|e| format!("at RE = {re} Ohm: {e}"))?, q))
}

/// Distance of a contraction's last iterate from its fixed point: |q|/(1 - |q|) |last move|,
/// q the map's slope. Err when |q| is not below 1 (or not a number).
fn stop_from(q: f64, last_delta: f64) -> Result<f64, String> {
    if !(q.abs() < 1.0) || !last_delta.is_finite() {
        return Err(format!("the RE map's slope is {q} (last move {last_delta} Ohm): no contraction"));
    }
    Ok(q.abs() / (1.0 - q.abs()) * last_delta.abs())
}

/// One element's score. A per-bias element is scored on its worst error over the hot points
/// (`at` names that point, where `synthetic` and `extracted` are taken) against its worst
/// predicted error over the same points.
#[derive(Debug, Clone)]
pub struct ElementScore {
    pub name: String,
    pub at: Option<String>,
    pub synthetic: f64,
    pub extracted: f64,
    pub err_pct: f64,
    /// The run with no source's error plus the four sources' effects (`Trace`; for a per-bias
    /// element at the hot point where that sum is largest); NaN when it could not be made.
    pub pred_pct: f64,
    pub sources_pct: [f64; 4],
}

impl ElementScore {
    /// Past MISS_FACTOR times the predicted error plus FLOOR_PCT, or not decided (NaN).
    pub fn misses(&self) -> bool {
        !(self.err_pct.abs() <= MISS_FACTOR * self.pred_pct.abs() + FLOOR_PCT)
    }

    /// The source with the largest error of its own.
    pub fn main_source(&self) -> &'static str {
        let mut k = 0;
        for i in 1..4 {
            if self.sources_pct[i].abs() > self.sources_pct[k].abs() {
                k = i;
            }
        }
        match self.sources_pct[k] {
            e if e == 0.0 => "none (exact)",
            e if e.is_finite() => SOURCES[k],
            _ => "not found",
        }
    }
}

#[derive(Debug, Clone)]
pub enum Outcome {
    /// A step refused the draw (or its data could not be made): the message.
    Stopped(String),
    Scored {
        elements: Vec<ElementScore>,
        /// Worst |Z rebuilt - Z| / |Z| in percent per entry (Z11, Z12, Z21, Z22), bn on the
        /// emitter, at the log mid-points of the fit grid, over every hot point.
        z_worst: [f64; 4],
        /// Why the prediction is missing, if it is.
        prediction_failed: Option<String>,
        /// The cold step's Rsub Csub estimate (s) and the start of its port-3 window (Hz).
        rsub_csub_est: f64,
        port3_f_lo: f64,
    },
}

#[derive(Debug, Clone)]
pub struct DrawScore {
    pub seed: u64,
    pub index: usize,
    pub set: Set,
    pub outcome: Outcome,
}

pub const Z_NAMES: [&str; 4] = ["Z11", "Z12", "Z21", "Z22"];

impl DrawScore {
    /// "ok", "miss" or "stop".
    pub fn verdict(&self) -> &'static str {
        match &self.outcome {
            Outcome::Stopped(_) => "stop",
            Outcome::Scored { elements, z_worst, prediction_failed, .. } => {
                if prediction_failed.is_some() || elements.iter().any(|e| e.misses()) || z_worst.iter().any(|z| !(*z <= Z_GATE_PCT)) {
                    "miss"
                } else {
                    "ok"
                }
            }
        }
    }

    /// The element with the largest |error|.
    pub fn worst_element(&self) -> Option<&ElementScore> {
        match &self.outcome {
            Outcome::Scored { elements, .. } => elements.iter().fold(None, |w: Option<&ElementScore>, e| match w {
                Some(w) if !(e.err_pct.abs() > w.err_pct.abs()) => Some(w),
                _ => Some(e),
            }),
            Outcome::Stopped(_) => None,
        }
    }

    /// The worst rebuilt-Z entry and its error (%).
    pub fn worst_z(&self) -> Option<(&'static str, f64)> {
        match &self.outcome {
            Outcome::Scored { z_worst, .. } => {
                let mut k = 0;
                for i in 1..4 {
                    if !(z_worst[i] <= z_worst[k]) {
                        k = i;
                    }
                }
                Some((Z_NAMES[k], z_worst[k]))
            }
            Outcome::Stopped(_) => None,
        }
    }
}

/// Worst |Z rebuilt - Z| / |Z| per entry, bn on the emitter, at the log mid-points of the grid.
fn rebuilt_z(d: &Data, x: &Extraction) -> Result<[f64; 4], String> {
    let mids: Vec<f64> = d.freqs.windows(2).map(|p| (p[0] * p[1]).sqrt()).collect();
    let mut worst = [0.0f64; 4];
    for (p, syn) in d.hot.iter().zip(&d.hot_el) {
        let h = x.hot.iter().find(|h| h.ic == p.ic).ok_or_else(|| format!("no hot result for {}", p.label))?;
        for &f in &mids {
            let ys = y3_closed(syn, f).map_err(|e| e.to_string())?;
            let zs = crate::twoport::y_to_z(&crate::twoport::y2_bn_grounded(&ys)).map_err(|e| e.to_string())?;
            let yr = crate::network::y3(&h.elements, f).map_err(|e| format!("{}: extracted elements refused: {e}", h.label))?;
            let zr = crate::twoport::y_to_z(&crate::twoport::y2_bn_grounded(&yr)).map_err(|e| e.to_string())?;
            for (i, (j, k)) in [(0, 0), (0, 1), (1, 0), (1, 1)].into_iter().enumerate() {
                let e = 100.0 * (zr[(j, k)] - zs[(j, k)]).norm() / zs[(j, k)].norm();
                // NaN stays NaN (and misses), never a silent 0.
                worst[i] = if e.is_nan() || worst[i].is_nan() { f64::NAN } else { worst[i].max(e) };
            }
        }
    }
    Ok(worst)
}

/// Runs the extraction on a set's exact data and scores it.
pub fn score(set: &Set, seed: u64, index: usize) -> DrawScore {
    let outcome = score_outcome(set);
    DrawScore { seed, index, set: set.clone(), outcome }
}

/// One extraction traced to its sources (docs/method.md, sections 8 and 10). The steps after the
/// cold step are run from cold states with none, one and two of the four sources of SOURCES in
/// (`cold_with`, `tail`): the run with none gives the steps' own error e0 (rounding and the RE
/// iteration's stop), each source k alone its effect d_k (its run less the run with none), each
/// pair i, j its interaction e_ij (the pair's run less both single runs plus the run with none).
/// The full run's error is e0 + sum d_k + sum e_ij + terms of third and higher order.
#[derive(Debug, Clone)]
pub struct Trace {
    /// Element name and, for a per-bias element, its hot point's label: SCALARS first, then per
    /// hot point (rising current) in the order of PER_BIAS. The vectors below follow this order.
    pub names: Vec<(&'static str, Option<String>)>,
    pub synthetic: Vec<f64>,
    pub extracted: Vec<f64>,
    /// Error of the full run, percent.
    pub err_pct: Vec<f64>,
    /// e0: the error of the run with no source in, percent.
    pub none_pct: Vec<f64>,
    /// d_k: each source's effect, percent (NaN where a run failed).
    pub sources_pct: Vec<[f64; 4]>,
    /// e_ij for the pairs (0,1), (0,2), (0,3), (1,2), (1,3), (2,3), percent.
    pub pairs_pct: Vec<[f64; 6]>,
    /// Why a run or a stop could not be traced, if one could not.
    pub prediction_failed: Option<String>,
    /// The RE iteration of the full run, then of the runs with none, each one and each pair of
    /// the sources (None where a run failed).
    pub re_runs: Vec<Option<ReIteration>>,
    /// Slope of the RE iteration's map at the last RE of each run, in the order of `re_runs`.
    pub re_map_slope: Vec<f64>,
    /// How far, in percent, the RE iteration's stop at RE_TOL can move each element in all the
    /// runs together: |d err/d RE| of the full run times the sum over the runs of
    /// |q|/(1 - |q|) |last move| (`stop_distance`). NaN when a run's map does not contract.
    pub stop_pct: Vec<f64>,
}

/// The pairs of sources, in the order of `Trace::pairs_pct`.
pub const PAIRS: [(usize, usize); 6] = [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)];

/// Traces the extraction `x` of a set's data `d` to its sources. Err when the extraction's
/// results do not match the data's hot points.
pub fn trace(set: &Set, d: &Data, x: &Extraction) -> Result<Trace, String> {
    let t = truth(set, d);
    let f = found([x.pads.cpbe, x.pads.cpbc, x.pads.cpce], &x.cold, &x.outer, &x.re_lines, &x.hot);
    let err = errors(&f, &t)?;
    let n = err.len();
    let (p0, hot) = deembedded(set, d);
    let refs: Vec<&Point> = hot.iter().collect();
    let pads = [set.cpbe, set.cpbc, set.cpce];
    let mut failed: Option<String> = None;
    let mut re_runs = vec![Some(x.re_iteration.clone())];
    let mut re_map_slope = Vec::new();
    let mut dist = 0.0;
    let mut stop = |r: Result<(f64, f64), String>, failed: &mut Option<String>| match r {
        Ok((dd, q)) => {
            dist += dd;
            re_map_slope.push(q);
        }
        Err(e) => {
            failed.get_or_insert(format!("RE iteration stop: {e}"));
            dist = f64::NAN;
            re_map_slope.push(f64::NAN);
        }
    };
    stop(stop_distance(&x.cold, &p0, &refs, pads, set.temp_c, &x.re_iteration), &mut failed);
    // Runs with none, each one and each pair of the sources in.
    let mut subsets: Vec<Vec<usize>> = vec![vec![]];
    subsets.extend((0..4).map(|k| vec![k]));
    subsets.extend(PAIRS.iter().map(|&(i, j)| vec![i, j]));
    let mut runs: Vec<Vec<f64>> = Vec::new();
    for ks in &subsets {
        let r = cold_with(set, &x.cold, ks)
            .and_then(|c| tail(c, &p0, &hot, pads, set.temp_c))
            .map_err(|e| e.to_string())
            .and_then(|run| errors(&run.found, &t).map(|e| (e, run)));
        match r {
            Ok((ek, run)) => {
                stop(stop_distance(&run.cold, &p0, &refs, pads, set.temp_c, &run.it), &mut failed);
                re_runs.push(Some(run.it));
                runs.push(ek);
            }
            Err(e) => {
                let what: Vec<&str> = ks.iter().map(|&k| SOURCES[k]).collect();
                failed.get_or_insert(format!("prediction, sources [{}]: {e}", what.join(", ")));
                re_runs.push(None);
                stop(Err("the run failed".into()), &mut None);
                runs.push(vec![f64::NAN; n]);
            }
        }
    }
    let none_pct = runs[0].clone();
    let sources_pct: Vec<[f64; 4]> = (0..n).map(|i| std::array::from_fn(|k| runs[1 + k][i] - runs[0][i])).collect();
    let pairs_pct: Vec<[f64; 6]> = (0..n)
        .map(|i| std::array::from_fn(|p| {
            let (a, b) = PAIRS[p];
            runs[5 + p][i] - runs[1 + a][i] - runs[1 + b][i] + runs[0][i]
        }))
        .collect();
    // Each element's slope in RE (percent per Ohm), central differences on the full run.
    let re_last = *x.re_iteration.history.last().ok_or("empty RE history")?;
    let sens = |dr: f64| at_re(&x.cold, &p0, &refs, pads, set.temp_c, re_last + dr).map_err(|e| e.to_string()).and_then(|(f, _)| errors(&f, &t));
    let stop_pct: Vec<f64> = match (sens(D_RE), sens(-D_RE)) {
        (Ok(up), Ok(dn)) => up.iter().zip(&dn).map(|(a, b)| ((a - b) / (2.0 * D_RE)).abs() * dist).collect(),
        (Err(e), _) | (_, Err(e)) => {
            failed.get_or_insert(format!("RE iteration stop: {e}"));
            vec![f64::NAN; n]
        }
    };
    let mut names: Vec<(&'static str, Option<String>)> = SCALARS.iter().map(|nm| (*nm, None)).collect();
    for p in &d.hot {
        names.extend(PER_BIAS.iter().map(|nm| (*nm, Some(p.label.clone()))));
    }
    let flat = |v: &Found| v.scalars.iter().chain(v.per_bias.iter().flatten()).copied().collect::<Vec<f64>>();
    Ok(Trace {
        names,
        synthetic: flat(&t),
        extracted: flat(&f),
        err_pct: err,
        none_pct,
        sources_pct,
        pairs_pct,
        prediction_failed: failed,
        re_runs,
        re_map_slope,
        stop_pct,
    })
}

fn score_outcome(set: &Set) -> Outcome {
    let d = match set.data() {
        Ok(d) => d,
        Err(e) => return Outcome::Stopped(e.to_string()),
    };
    let x = match set.extract(&d) {
        Ok(x) => x,
        Err(e) => return Outcome::Stopped(e.to_string()),
    };
    let (z_worst, z_fail) = match rebuilt_z(&d, &x) {
        Ok(z) => (z, None),
        Err(e) => ([f64::NAN; 4], Some(format!("rebuilt Z: {e}"))),
    };
    let tr = match trace(set, &d, &x) {
        Ok(tr) => tr,
        Err(e) => return Outcome::Stopped(e),
    };
    let (err, src) = (&tr.err_pct, &tr.sources_pct);
    let failed = z_fail.or(tr.prediction_failed.clone());
    let nsc = SCALARS.len();
    let mut elements: Vec<ElementScore> = (0..nsc)
        .map(|i| ElementScore {
            name: SCALARS[i].to_string(),
            at: None,
            synthetic: tr.synthetic[i],
            extracted: tr.extracted[i],
            err_pct: err[i],
            pred_pct: tr.none_pct[i] + src[i].iter().sum::<f64>(),
            sources_pct: src[i],
        })
        .collect();
    // A per-bias element: its worst error over the hot points against its worst predicted error
    // over the same points (where an element's error changes sign with current, the first-order
    // sum near the crossing says nothing; the worst over the currents does).
    let nb = PER_BIAS.len();
    for (j, name) in PER_BIAS.iter().enumerate() {
        let ks: Vec<usize> = (0..d.hot.len()).collect();
        let at = |k: usize| nsc + k * nb + j;
        let by = |v: &dyn Fn(usize) -> f64| ks.iter().copied().fold(0, |w, k| if !(v(k).abs() <= v(w).abs()) { k } else { w });
        let ke = by(&|k| err[at(k)]);
        let kp = by(&|k| tr.none_pct[at(k)] + src[at(k)].iter().sum::<f64>());
        elements.push(ElementScore {
            name: name.to_string(),
            at: Some(d.hot[ke].label.clone()),
            synthetic: tr.synthetic[at(ke)],
            extracted: tr.extracted[at(ke)],
            err_pct: err[at(ke)],
            pred_pct: tr.none_pct[at(kp)] + src[at(kp)].iter().sum::<f64>(),
            sources_pct: src[at(kp)],
        });
    }
    Outcome::Scored { elements, z_worst, prediction_failed: failed, rsub_csub_est: x.cold.rsub_csub_est, port3_f_lo: x.cold.port3_f_lo }
}

/// The printed score of one draw: the drawn values, a table of every element (a per-bias element
/// at its worst hot point), the rebuilt Z, the worst element and the verdict.
pub fn render(ds: &DrawScore) -> String {
    use std::fmt::Write;
    let mut o = String::new();
    let _ = writeln!(o, "draw {} of seed {}", ds.index + 1, ds.seed);
    let vals: Vec<String> = RANGES.iter().map(|r| format!("{} = {:.4e} {}", r.name, (r.get)(&ds.set), r.unit)).collect();
    for chunk in vals.chunks(6) {
        let _ = writeln!(o, "  drawn: {}", chunk.join("; "));
    }
    match &ds.outcome {
        Outcome::Stopped(msg) => {
            let _ = writeln!(o, "  verdict: stop: {msg}");
        }
        Outcome::Scored { elements, z_worst, prediction_failed, rsub_csub_est, port3_f_lo } => {
            let _ = writeln!(
                o,
                "  cold port 3: Rsub Csub estimated {rsub_csub_est:.4e} s (synthetic {:.4e} s, {:+.3e} %); window from {port3_f_lo:.4e} Hz",
                ds.set.rsub * ds.set.csub,
                pct(*rsub_csub_est, ds.set.rsub * ds.set.csub)
            );
            let _ = writeln!(o, "  | element | synthetic | extracted | error % | predicted % | error/predicted | largest source |");
            let _ = writeln!(o, "  |---|---|---|---|---|---|---|");
            let line = |o: &mut String, e: &ElementScore| {
                let _ = writeln!(
                    o,
                    "  | {}{} | {:.6e} | {:.6e} | {:+.4e} | {:+.4e} | {:.3} | {} |{}",
                    e.name,
                    e.at.as_ref().map_or(String::new(), |a| format!(" (worst at {a})")),
                    e.synthetic,
                    e.extracted,
                    e.err_pct,
                    e.pred_pct,
                    e.err_pct.abs() / e.pred_pct.abs(),
                    e.main_source(),
                    if e.misses() { " miss" } else { "" }
                );
            };
            for e in elements {
                line(&mut o, e);
            }
            let z: Vec<String> = Z_NAMES.iter().zip(z_worst).map(|(n, z)| format!("{n} {z:.4e}")).collect();
            let _ = writeln!(o, "  rebuilt Z, worst |dZ|/|Z| % at the mid-points: {}", z.join(", "));
            if let Some(w) = ds.worst_element() {
                let _ = writeln!(o, "  worst element error: {} {:+.4e} % (predicted {:+.4e} %)", w.name, w.err_pct, w.pred_pct);
            }
            let mut why: Vec<String> = elements
                .iter()
                .filter(|e| e.misses())
                .map(|e| format!("{} {:+.3e} % against predicted {:+.3e} %", e.name, e.err_pct, e.pred_pct))
                .collect();
            for (n, z) in Z_NAMES.iter().zip(z_worst) {
                if !(*z <= Z_GATE_PCT) {
                    why.push(format!("{n} {z:.3e} % past {Z_GATE_PCT} %"));
                }
            }
            if let Some(f) = prediction_failed {
                why.insert(0, f.clone());
            }
            match ds.verdict() {
                "ok" => {
                    let _ = writeln!(o, "  verdict: ok");
                }
                v => {
                    let _ = writeln!(o, "  verdict: {v}: {}", why.join("; "));
                }
            }
        }
    }
    o
}

/// The summary line over a seed's draws.
pub fn summary(seed: u64, scores: &[DrawScore]) -> String {
    let count = |v: &str| scores.iter().filter(|s| s.verdict() == v).count();
    let mut worst_e: Option<(f64, String, usize)> = None;
    let mut worst_z: Option<(f64, &str, usize)> = None;
    for s in scores {
        if let Some(e) = s.worst_element() {
            if worst_e.as_ref().is_none_or(|w| !(e.err_pct.abs() <= w.0.abs())) {
                worst_e = Some((e.err_pct, e.name.clone(), s.index + 1));
            }
        }
        if let Some((n, z)) = s.worst_z() {
            if worst_z.as_ref().is_none_or(|w| !(z <= w.0)) {
                worst_z = Some((z, n, s.index + 1));
            }
        }
    }
    let we = worst_e.map_or("none".to_string(), |(e, n, i)| format!("{e:+.4e} % ({n}, draw {i})"));
    let wz = worst_z.map_or("none".to_string(), |(z, n, i)| format!("{z:.4e} % ({n}, draw {i})"));
    format!(
        "summary: seed {seed}, {} draws: {} ok, {} miss, {} stop; worst element error {we}; worst rebuilt Z {wz}",
        scores.len(),
        count("ok"),
        count("miss"),
        count("stop")
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn splitmix64_gives_the_published_words_for_seed_1234567() {
        // The first five words for seed 1234567 as the Rosetta Code task
        // "Pseudo-random numbers/Splitmix64" gives them.
        let mut r = SplitMix64(1234567);
        let got: Vec<u64> = (0..5).map(|_| r.next_u64()).collect();
        assert_eq!(got, [6457827717110365317, 3203168211198807973, 9817491932198370423, 4593380528125082431, 16408922859458223821]);
    }

    #[test]
    fn a_seed_gives_the_same_draws_and_another_seed_others() {
        let bits = |s: &Set| RANGES.iter().map(|r| (r.get)(s).to_bits()).collect::<Vec<u64>>();
        let (a, b) = (draw(5, 3), draw(5, 3));
        for (x, y) in a.iter().zip(&b) {
            assert_eq!(bits(x), bits(y));
            assert_eq!(x, y);
        }
        // Every quantity differs from one draw to the next and from another seed's first draw.
        let c = draw(6, 1);
        for r in RANGES {
            assert_ne!((r.get)(&a[0]), (r.get)(&a[1]), "{}", r.name);
            assert_ne!((r.get)(&a[0]), (r.get)(&c[0]), "{}", r.name);
        }
        // The first draw of a seed is the first of a longer run with that seed.
        assert_eq!(draw(5, 1)[0], a[0]);
    }

    #[test]
    fn draws_stay_inside_their_ranges_and_reach_both_ends() {
        let mut names: Vec<&str> = RANGES.iter().map(|r| r.name).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), RANGES.len(), "a quantity is drawn twice");
        let sets = draw(11, 2000);
        for r in RANGES {
            assert!(r.lo < r.hi && r.lo > 0.0 || r.name.starts_with("Ccs fall"), "{}: [{}, {})", r.name, r.lo, r.hi);
            let v: Vec<f64> = sets.iter().map(|s| (r.get)(s)).collect();
            assert!(v.iter().all(|&x| x >= r.lo && x < r.hi), "{} leaves [{}, {})", r.name, r.lo, r.hi);
            // Each end's outer 2 %: 2000 uniform draws all miss it with probability
            // 0.98^2000 < 3e-18, so a range the draws do not fill is the generator's fault.
            let span = r.hi - r.lo;
            assert!(v.iter().any(|&x| x < r.lo + 0.02 * span) && v.iter().any(|&x| x > r.hi - 0.02 * span), "{} does not fill its range", r.name);
        }
        // What is not drawn is the bias plan of the known-answer set.
        let p = &sets[0];
        assert_eq!((p.cold_step, p.cold_n, p.n_hot, p.vcb, p.temp_c, p.rej_cold), (0.05, 25, 10, 0.5, 27.0, 1e15));
    }

    fn element(err: f64, pred: f64) -> ElementScore {
        ElementScore { name: "X".into(), at: None, synthetic: 1.0, extracted: 1.0, err_pct: err, pred_pct: pred, sources_pct: [pred, 0.0, 0.0, 0.0] }
    }

    fn scored(elements: Vec<ElementScore>, z: [f64; 4], index: usize) -> DrawScore {
        DrawScore {
            seed: 1,
            index,
            set: undrawn(),
            outcome: Outcome::Scored { elements, z_worst: z, prediction_failed: None, rsub_csub_est: 1e-11, port3_f_lo: 1e11 },
        }
    }

    #[test]
    fn an_element_misses_just_past_twice_its_prediction() {
        for sign in [1.0, -1.0] {
            assert!(!element(sign * 1.9999, 1.0).misses());
            assert!(!element(sign * 1.9999, -1.0).misses());
            assert!(element(sign * 2.0001, 1.0).misses());
            assert!(element(sign * 2.0001, -1.0).misses());
        }
        // The rounding floor of exact relations, and undecided values.
        assert!(!element(0.9e-8, 0.0).misses());
        assert!(element(1.1e-8, 0.0).misses());
        assert!(element(f64::NAN, 1.0).misses());
        assert!(element(0.1, f64::NAN).misses());
    }

    #[test]
    fn the_verdict_follows_the_z_gate_and_the_prediction() {
        let ok = || vec![element(1.0, 1.0)];
        assert_eq!(scored(ok(), [5.0, 0.1, 0.1, 0.1], 0).verdict(), "ok");
        assert_eq!(scored(ok(), [0.1, 0.1, 5.0001, 0.1], 0).verdict(), "miss");
        assert_eq!(scored(ok(), [0.1, f64::NAN, 0.1, 0.1], 0).verdict(), "miss");
        assert_eq!(scored(vec![element(1.0, 1.0), element(3.0, 1.0)], [0.1; 4], 0).verdict(), "miss");
        let mut d = scored(ok(), [0.1; 4], 0);
        if let Outcome::Scored { prediction_failed, .. } = &mut d.outcome {
            *prediction_failed = Some("prediction, source cold totals: refused".into());
        }
        assert_eq!(d.verdict(), "miss");
        assert!(render(&d).contains("verdict: miss: prediction, source cold totals: refused"));
        let s = DrawScore { seed: 1, index: 0, set: undrawn(), outcome: Outcome::Stopped("step cold: refused".into()) };
        assert_eq!(s.verdict(), "stop");
        assert!(render(&s).contains("verdict: stop: step cold: refused"));
    }

    #[test]
    fn the_worst_element_and_entry_are_found_in_either_order() {
        let (a, b) = (element(-3.0, -3.0), element(2.0, 2.0));
        for els in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            assert_eq!(scored(els, [0.1; 4], 0).worst_element().unwrap().err_pct, -3.0);
        }
        assert_eq!(scored(vec![a.clone()], [0.1, 0.3, 0.2, 0.0], 0).worst_z(), Some(("Z12", 0.3)));
        assert_eq!(scored(vec![a.clone()], [0.3, 0.1, 0.2, 0.4], 0).worst_z(), Some(("Z22", 0.4)));
        let one = scored(vec![element(1.0, 1.0)], [0.2, 0.1, 0.1, 0.1], 0);
        let two = scored(vec![element(-4.0, -4.0)], [0.1, 0.1, 0.7, 0.1], 1);
        for v in [vec![one.clone(), two.clone()], vec![two.clone(), one.clone()]] {
            let s = summary(1, &v);
            assert!(s.contains("worst element error -4.0000e0 % (X, draw 2)"), "{s}");
            assert!(s.contains("worst rebuilt Z 7.0000e-1 % (Z21, draw 2)"), "{s}");
        }
    }

    #[test]
    fn garbled_sets_stop_by_name() {
        let s = Set { cold_n: 1, ..draw(1, 1)[0].clone() };
        match score(&s, 1, 0).outcome {
            Outcome::Stopped(m) => assert!(m.contains("1 cold and 10 hot points"), "{m}"),
            o => panic!("scored: {o:?}"),
        }
        let s = Set { rbp: 0.0, ..draw(1, 1)[0].clone() };
        match score(&s, 1, 0).outcome {
            Outcome::Stopped(m) => assert!(m.contains("closed form needs RBP above 0"), "{m}"),
            o => panic!("scored: {o:?}"),
        }
    }

    /// The steps after the cold step, run from the draw's own cold state on the points
    /// de-embedded with the pads extract_all found, give what extract_all gave to the last bit:
    /// `tail` makes the same calls on the same inputs in the same order (first RE, the RE
    /// iteration, which sets the cold resistances and inductances afresh at every RE it tries
    /// from the fields `cold::prepare` set, the 1/Ic lines, the peel and the substrate branch
    /// at every hot point, rising current), and f64 arithmetic with no threads is
    /// deterministic, so there is no rounding between the two to bound. (`trace` runs `tail` on
    /// the exact pads instead; the pads' own error, within their rounding bound, enters there
    /// as part of the run with no source in.)
    #[test]
    fn tail_repeats_extract_all() {
        let s = draw(1, 1).remove(0);
        let d = s.data().unwrap();
        let x = s.extract(&d).unwrap();
        let pads = [x.pads.cpbe, x.pads.cpbc, x.pads.cpce];
        let de = |p: &Point| {
            let mut q = p.clone();
            for (f, y) in q.freqs.iter().zip(q.y3.iter_mut()) {
                *y = crate::twoport::deembed_y3(y, &pad_y2(pads[0], pads[1], pads[2], crate::extract::omega(*f)));
            }
            q
        };
        let (p0, hot): (Point, Vec<Point>) = (de(&d.cold[0]), d.hot.iter().map(de).collect());
        let f = tail(x.cold.clone(), &p0, &hot, pads, s.temp_c).unwrap().found;
        let g = found(pads, &x.cold, &x.outer, &x.re_lines, &x.hot);
        let all = |f: &Found| f.scalars.iter().chain(f.per_bias.iter().flatten()).map(|v| v.to_bits()).collect::<Vec<u64>>();
        assert_eq!(f.per_bias.len(), g.per_bias.len());
        assert_eq!(all(&f), all(&g));
    }

    #[test]
    fn a_stop_is_bounded_only_for_a_contraction() {
        assert_eq!(stop_from(0.5, 1e-4).unwrap(), 1e-4);
        assert_eq!(stop_from(-0.5, -1e-4).unwrap(), 1e-4);
        assert!(stop_from(0.999_999, 1e-4).unwrap() > 99.0);
        for q in [1.0, -1.0, 1.000_001, f64::NAN] {
            assert!(stop_from(q, 1e-4).is_err(), "{q}");
        }
        assert!(stop_from(0.1, f64::NAN).is_err());
    }

    /// All four sources in give the extraction's own cold state: the first-order terms of the
    /// trace add up to the full run.
    #[test]
    fn all_four_sources_give_the_extractions_cold_state() {
        let s = draw(2, 1).remove(0);
        let d = s.data().unwrap();
        let x = s.extract(&d).unwrap();
        let c = cold_with(&s, &x.cold, &[0, 1, 2, 3]).unwrap();
        let m = &x.cold;
        // Cbeo, m and phi enter as exact + (totals' part) + (truncation part): two sums of the
        // result's size and two differences of small parts, at most 3 roundings of the result.
        let parts = [(c.cbeo, m.cbeo), (c.cbco, m.cbco), (c.m_be, m.m_be), (c.phi_be, m.phi_be), (c.m_bc, m.m_bc), (c.phi_bc, m.phi_bc)];
        for (k, (a, b)) in parts.iter().enumerate() {
            assert!(((a - b) / b).abs() <= 3.0 * f64::EPSILON / 2.0, "{k}: {a} against {b}");
        }
        assert_eq!((c.r11, c.r12, c.r22, c.r23, c.r33m23), (m.r11, m.r12, m.r22, m.r23, m.r33m23));
        assert_eq!(c.cbe_tot, m.cbe_tot);
        // None in gives the exact state.
        let e = cold_with(&s, &x.cold, &[]).unwrap();
        assert_eq!((e.cbeo, e.m_be, e.phi_be), (s.cbeo, s.m_e, s.phi_e));
    }

    #[test]
    fn a_trace_refuses_results_that_do_not_match_the_data() {
        let s = draw(2, 1).remove(0);
        let d = s.data().unwrap();
        let mut x = s.extract(&d).unwrap();
        let t = trace(&s, &d, &x).unwrap();
        assert!(t.prediction_failed.is_none(), "{:?}", t.prediction_failed);
        assert_eq!(t.names.len(), SCALARS.len() + PER_BIAS.len() * d.hot.len());
        assert!(t.stop_pct.iter().all(|v| v.is_finite() && *v >= 0.0));
        x.hot.pop();
        let e = trace(&s, &d, &x).unwrap_err();
        assert!(e.contains("9 hot results for 10 hot points"), "{e}");
    }

    #[test]
    fn pad2_closed_form_refuses_what_it_cannot_take() {
        let law = (0.25e-15, 2.0e-15, 0.85, 0.15);
        let p = |h: f64, n: usize, o: u32| pad2_truncated(law.0, law.1, law.2, law.3, h, n, o);
        assert!(p(0.05, crate::extract::cold::MIN_COLD_POINTS - 1, 4).is_err());
        assert!(p(0.05, crate::extract::cold::MIN_COLD_POINTS, 4).is_ok());
        assert!(p(0.0, 25, 4).is_err());
        assert!(p(0.05, 25, 5).is_err());
    }

    /// The printed errors of one draw against extract_all run here on the same draw's data.
    #[test]
    fn printed_errors_match_a_direct_computation() {
        let s = draw(3, 1).remove(0);
        let text = render(&score(&s, 3, 0));
        let printed = |name: &str| -> f64 {
            let row = text
                .lines()
                .find(|l| l.starts_with(&format!("  | {name} |")) || l.starts_with(&format!("  | {name} (worst at")))
                .unwrap_or_else(|| panic!("no row {name} in\n{text}"));
            row.split('|').nth(4).unwrap().trim().parse().unwrap()
        };
        let d = s.data().unwrap();
        let x = s.extract(&d).unwrap();
        let pc = |a: f64, b: f64| 100.0 * (a - b) / b;
        let direct = [
            ("Cbeo", pc(x.cold.cbeo, s.cbeo)),
            ("Cbco", pc(x.cold.cbco, s.cbco)),
            ("LE", pc(x.outer.le, s.le)),
            ("RBX", pc(x.outer.rbx, s.rbx)),
            ("RCI", pc(x.outer.rci, s.rci)),
            ("RCX", pc(x.outer.rcx, s.rcx)),
            ("RBP", pc(x.outer.rbp, s.rbp)),
            ("RE", pc(x.outer.re, s.re)),
        ];
        // The table prints `{:+.4e}`: 5 significant digits, so a figure is within half a unit
        // of its last digit, 0.5 10^(floor(log10 |e|) - 4), of the value, and reading it back
        // adds one rounding.
        let half_unit = |e: f64| 0.5 * 10f64.powi(e.abs().log10().floor() as i32 - 4) + f64::EPSILON * e.abs();
        for (n, e) in direct {
            let p = printed(n);
            assert!((p - e).abs() <= half_unit(e), "{n}: printed {p}, direct {e}");
        }
        // Per-bias: the worst over the hot points, here Cbe.
        let worst = d
            .hot
            .iter()
            .zip(&d.hot_el)
            .map(|(p, syn)| pc(x.hot.iter().find(|h| h.ic == p.ic).unwrap().elements.cbe, syn.cbe))
            .fold(0.0f64, |w, e| if e.abs() > w.abs() { e } else { w });
        let p = printed("Cbe");
        assert!((p - worst).abs() <= half_unit(worst), "Cbe: printed {p}, direct {worst}");
    }
}
