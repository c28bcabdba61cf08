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
//! The known-answer test (tests/known_answer.rs) runs one fixed set; `radiohbt-extract synth`
//! draws sets at random inside stated ranges ([`RANGES`], [`draw`]) and scores the extraction on
//! each ([`score`]).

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
    /// Hot points: re = ideality Vt/Ic (1 + Ic/ikf); Cbe = cje_hot + tau_f/re; alpha0;
    /// tauA = re Cbe, tauD = 0.
    pub ideality: f64,
    pub ikf: f64,
    pub cje_hot: f64,
    pub tau_f: f64,
    pub alpha0: f64,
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

    /// The paper's junction re at collector current ic, with the finite knee.
    pub fn rej_at(&self, ic: f64) -> f64 {
        self.ideality * self.vt() / ic * (1.0 + ic / self.ikf)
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
            let vbe = 0.78 + self.ideality * self.vt() * (ic / self.ic_lo).ln();
            hot.push(Point {
                label: format!("ic={ic:.3e}"),
                cold_reverse: None,
                ic,
                ib: ic * (1.0 - self.alpha0) / self.alpha0,
                vbe,
                vce: vbe + self.vcb,
                tj_rise: 0.0,
                // The T's transconductance: alpha0 / re.
                gm: self.alpha0 / el.rej,
                freqs: freqs.clone(),
                y3: Set::y3_data(&el, &freqs)?,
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
    let bad = |what: &str| SynthError::Data(format!("closed form at {f:e} Hz: {what} is singular"));
    let s = C64::new(0.0, omega(f));
    let one = C64::new(1.0, 0.0);
    let g = |r: Option<f64>| r.map_or(0.0, |r| 1.0 / r);
    let ze = el.rej / (one + s * el.rej * el.cbe);
    let zbc = one / (s * el.cbci + g(el.rbci));
    let a = alpha(el, f);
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
