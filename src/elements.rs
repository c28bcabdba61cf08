//! The section-3 network's element values, one set per bias point.
//!
//! Names follow the plan's section 3 (and, where it has them, the reference paper's Fig. 1).
//! Units are SI. `RE` (emitter series resistance) is `re`; the paper's junction resistance `re`
//! (the differential resistance of the emitter junction) is `rej`, to keep the two apart in code.
//! An `Option` that is `None` is an element that is open (an unresolved junction resistance,
//! which the paper says to take as a large value): the network and the writer leave it out.

use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Elements {
    /// Pad capacitances placed by the project (B-E, B-C, C-E).
    pub cpbe: f64,
    pub cpbc: f64,
    pub cpce: f64,
    /// Series inductances (wiring): B to BD, E to ED, C to CD.
    pub lb: f64,
    pub le: f64,
    pub lc: f64,
    /// The device's own bias-independent terminal capacitances: BD-ED and BD-CD.
    pub cbeo: f64,
    pub cbco: f64,
    /// RBX: BD to B1 (wiring and device merged).
    pub rbx: f64,
    /// RE: ED to E1 (wiring and device merged).
    pub re: f64,
    /// RCX: CD to C1 (wiring and device merged).
    pub rcx: f64,
    /// RCI: C1 to C2.
    pub rci: f64,
    /// RBI: B1 to B2.
    pub rbi: f64,
    /// Extrinsic base-collector junction, B1 to CP: Cbcx parallel Rbcx.
    pub cbcx: f64,
    pub rbcx: Option<f64>,
    /// RBP: CP to C1.
    pub rbp: f64,
    /// Intrinsic base-collector junction, B2 to C2: Cbci parallel Rbci.
    pub cbci: f64,
    pub rbci: Option<f64>,
    /// Emitter junction, B2 to E1: the paper's re (here `rej`) parallel Cbe.
    pub rej: f64,
    pub cbe: f64,
    /// Transport alpha0 * P(j w tau_d) / (1 + j w tau_a): current from C2 into B2, times ie; P the
    /// second-order Pade all-pass of exp(-j w tau_d) (`network::delay_allpass`, finding D20).
    pub alpha0: f64,
    pub tau_a: f64,
    pub tau_d: f64,
    /// Collector-substrate branch: Ccs from CP to S1, then Rsub parallel Csub from S1 to S.
    pub ccs: f64,
    pub rsub: f64,
    pub csub: f64,
}

impl Elements {
    /// An SG13G2-like set with every value different (Rbcx and Rbci present, tauD above zero):
    /// the tests' and examples' common sample. A test that needs another value changes it with
    /// struct update syntax, `Elements { tau_d: 0.0, ..Elements::sample() }`.
    pub fn sample() -> Elements {
        Elements {
            cpbe: 8e-15,
            cpbc: 3e-15,
            cpce: 6e-15,
            lb: 30e-12,
            le: 15e-12,
            lc: 25e-12,
            cbeo: 0.2e-15,
            cbco: 0.6e-15,
            rbx: 30.0,
            re: 31.0,
            rcx: 55.0,
            rci: 50.0,
            rbi: 60.0,
            cbcx: 0.83e-15,
            rbcx: Some(7e6),
            rbp: 22.0,
            cbci: 0.36e-15,
            rbci: Some(5e6),
            rej: 40.0,
            cbe: 6e-15,
            alpha0: 0.9986,
            tau_a: 0.45e-12,
            tau_d: 0.07e-12,
            ccs: 1.1e-15,
            rsub: 400.0,
            csub: 21.5e-15,
        }
    }

    /// (name as written in reports and decks, value, unit) for every element, in a fixed order.
    pub fn named(&self) -> Vec<(&'static str, Option<f64>, &'static str)> {
        vec![
            ("Cpbe", Some(self.cpbe), "F"),
            ("Cpbc", Some(self.cpbc), "F"),
            ("Cpce", Some(self.cpce), "F"),
            ("LB", Some(self.lb), "H"),
            ("LE", Some(self.le), "H"),
            ("LC", Some(self.lc), "H"),
            ("Cbeo", Some(self.cbeo), "F"),
            ("Cbco", Some(self.cbco), "F"),
            ("RBX", Some(self.rbx), "Ohm"),
            ("RE", Some(self.re), "Ohm"),
            ("RCX", Some(self.rcx), "Ohm"),
            ("RCI", Some(self.rci), "Ohm"),
            ("RBI", Some(self.rbi), "Ohm"),
            ("Cbcx", Some(self.cbcx), "F"),
            ("Rbcx", self.rbcx, "Ohm"),
            ("RBP", Some(self.rbp), "Ohm"),
            ("Cbci", Some(self.cbci), "F"),
            ("Rbci", self.rbci, "Ohm"),
            ("re", Some(self.rej), "Ohm"),
            ("Cbe", Some(self.cbe), "F"),
            ("alpha0", Some(self.alpha0), "1"),
            ("tauA", Some(self.tau_a), "s"),
            ("tauD", Some(self.tau_d), "s"),
            ("Ccs", Some(self.ccs), "F"),
            ("Rsub", Some(self.rsub), "Ohm"),
            ("Csub", Some(self.csub), "F"),
        ]
    }
}
