//! The VBIC comparison (plan section 8.2; findings, no bounds): the extracted elements, less the
//! placed wiring where an element holds it, against the values ngspice gives for the instance.
//!
//! - Card parameters from `showmod` of the configuration's instance (`decks/vbic.sp.tpl`, the
//!   instance alone at zero bias at the configuration's corner), read strictly by
//!   [`parse_showmod`] and checked against the bench's own full-precision records of the same
//!   parameters ([`check_bench_records`]).
//! - Each card value at the temperature of the point the element was extracted at, by VBIC's own
//!   temperature law as ngspice 45 evaluates it ([`card_at`]).
//! - Bias-point values from the bench's `show` records at each fit current: 1/gx against the
//!   hot RBI, cbe against Cbe, cbc against Cbci, cbep against Cbcx.
//!
//! Which extracted element stands against which card parameter, and why, is stated per row
//! ([`CardRow::why`]). TF stands against tauF from the delay analysis; where that gives none the
//! row is absent, with its reason.

use crate::config::{Config, Wiring};
use crate::extract::Extraction;
use crate::runs::{self, DeckRun, OpPoint, RunCtx};
use anyhow::{Context, Result, anyhow, bail};
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::Path;

/// The deck template and its kind (run folder and cache).
pub const TEMPLATE: &str = "vbic.sp.tpl";
pub const KIND: &str = "vbic";
/// What the deck writes: showmod's text, and the instance's temperature, area and multiplier as
/// records.
pub const SHOWMOD_FILE: &str = "showmod.txt";
pub const OP_FILE: &str = "vbic_op.txt";
/// The model of the instance `q.xq.qnpn13g2`, as showmod names it.
pub const MODEL: &str = "xq:npn13g2_nx_vbic";
/// showmod's first line for a VBIC model.
pub const SHOWMOD_HEADER: &str = "VBIC models (Vertical Bipolar Inter-Company Model)";
/// The variables of the bench deck that this deck takes (models, corner and the instance).
const DECK_VARS: [&str; 9] = ["hbt", "temp", "kit_on", "signoff_on", "header", "netlist", "nx", "le", "we"];

/// The card parameters the comparison and the temperature law read; a card without one of them
/// is refused by name.
pub const REQUIRED: [&str; 22] = [
    "tnom", "dtemp", "re", "rbx", "rbi", "rcx", "cje", "pe", "me", "cbeo", "cjc", "cjep", "pc", "mc", "cbco", "tf", "xre",
    "xrbx", "xrbi", "xrcx", "eaie", "eaic",
];

/// showmod prints a value with 6 significant digits (C's %g): the printed mantissa m (1 <= m <
/// 10) is within half a unit of its 5th decimal, 0.5e-5, so within 0.5e-5/m <= 5e-6 of the value,
/// relative. The bench's records print 15 digits (5e-15 relative). A showmod value and the
/// bench's record of the same parameter agree within the sum.
pub const SHOWMOD_RTOL: f64 = 5e-6 + 5e-15;

/// ngspice's constants in VBIC's temperature mapping (vbictemp.c and vbicload.c write them as
/// literals): Boltzmann's constant (J/K), the electron charge (C), 0 deg C (K).
pub const K_BOLTZMANN: f64 = 1.380662e-23;
pub const Q_ELECTRON: f64 = 1.602189e-19;
pub const C_TO_K: f64 = 273.15;

/// A model card as showmod gives it: the model's name and its parameters by name.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Card {
    pub model: String,
    pub values: BTreeMap<String, f64>,
}

impl Card {
    /// A parameter, or an error naming it.
    pub fn get(&self, name: &str) -> Result<f64> {
        self.values.get(name).copied().ok_or_else(|| anyhow!("showmod of {}: no parameter `{name}`", self.model))
    }

    /// Refuses a card that lacks any of `names`, naming the first missing.
    pub fn require(&self, names: &[&str]) -> Result<()> {
        for n in names {
            self.get(n)?;
        }
        Ok(())
    }
}

/// Reads showmod's text for one VBIC model, strictly: blank lines anywhere; first the header
/// line, then `model NAME` with NAME equal to `model` (case aside), then `type npn`, then one
/// `name value` pair a line, each name once, each value a finite number. Anything else (a line
/// of one word or three, a value that is not a number, a second model, no parameter at all) is
/// refused with the file and line.
pub fn parse_showmod(text: &str, file: &str, model: &str) -> Result<Card> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    let at = |i: usize| format!("{file}: line {}", i + 1);
    let (i, head) = lines.next().ok_or_else(|| anyhow!("{file}: empty; no showmod output"))?;
    if head.trim() != SHOWMOD_HEADER {
        bail!("{}: `{}` is not showmod's VBIC header `{SHOWMOD_HEADER}`", at(i), head.trim());
    }
    let (i, l) = lines.next().ok_or_else(|| anyhow!("{file}: the header is not followed by a model line"))?;
    let w: Vec<&str> = l.split_whitespace().collect();
    if w.len() != 2 || w[0] != "model" {
        bail!("{}: `{}` is not `model NAME`", at(i), l.trim());
    }
    if !w[1].eq_ignore_ascii_case(model) {
        bail!("{}: model `{}`, not the instance's model `{model}`", at(i), w[1]);
    }
    let mut values = BTreeMap::new();
    let mut kind = None;
    for (i, l) in lines {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() != 2 {
            bail!("{}: `{}` is not `name value`", at(i), l.trim());
        }
        let (name, v) = (w[0], w[1]);
        if !name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') || !name.starts_with(|c: char| c.is_ascii_lowercase()) {
            bail!("{}: `{name}` is not a parameter name", at(i));
        }
        if name == "type" {
            if kind.is_some() {
                bail!("{}: `type` given twice", at(i));
            }
            if v != "npn" {
                bail!("{}: type `{v}`, not npn", at(i));
            }
            kind = Some(v.to_string());
            continue;
        }
        let x: f64 = v.parse().map_err(|_| anyhow!("{}: `{name}` = `{v}` is not a number", at(i)))?;
        if !x.is_finite() {
            bail!("{}: `{name}` = {v} is not finite", at(i));
        }
        if values.insert(name.to_string(), x).is_some() {
            bail!("{}: `{name}` given twice", at(i));
        }
    }
    if kind.is_none() {
        bail!("{file}: no `type` line");
    }
    if values.is_empty() {
        bail!("{file}: no parameters");
    }
    Ok(Card { model: w[1].to_string(), values })
}

/// The card read from a run folder of the deck (`showmod.txt`), with the instance's
/// temperature (deg C, `vbic_op.txt`); the card must hold every [`REQUIRED`] parameter, and the
/// instance must take it unscaled (area and multiplier 1: VBIC scales its currents and
/// capacitances by area times m and divides its resistances by it, and the comparison reads the
/// card as the instance's own values).
pub fn read_dir(dir: &Path) -> Result<(Card, f64)> {
    let p = dir.join(SHOWMOD_FILE);
    let text = std::fs::read_to_string(&p).with_context(|| format!("{}: cannot read", p.display()))?;
    let card = parse_showmod(&text, &p.display().to_string(), MODEL)?;
    card.require(&REQUIRED)?;
    let op = dir.join(OP_FILE);
    let r = runs::read_records(&op)?;
    let get = |k: &str| r.get(k).copied().ok_or_else(|| anyhow!("{}: no record `{k}`", op.display()));
    let (t, area, m) = (get("v_temp")?, get("v_area")?, get("v_m")?);
    if r.len() != 3 {
        bail!("{}: {} records, not the three v_temp, v_area, v_m", op.display(), r.len());
    }
    if area != 1.0 || m != 1.0 {
        bail!("{}: the instance scales its card by area {area} and multiplier {m}; the comparison takes the card unscaled", op.display());
    }
    Ok((card, t))
}

/// The deck's text for a configuration (its models and corner, or sign-off's header and cell
/// netlist, and the instance line), from the bench deck's variables.
pub fn render(cfg: &Config, ctx: &RunCtx) -> Result<String> {
    let all = runs::deck_vars(runs::DeckKind::Bench, cfg, ctx)?;
    let mut vars = BTreeMap::new();
    for k in DECK_VARS {
        let v = all.get(k).ok_or_else(|| anyhow!("the bench deck's variables hold no `{k}`"))?;
        vars.insert(k.to_string(), v.clone());
    }
    Ok(crate::deck::render(TEMPLATE, &vars)?)
}

/// The card of the configuration's instance and the instance's temperature, from one run of the
/// deck (through the cache).
#[derive(Debug, Clone)]
pub struct Showmod {
    pub run: DeckRun,
    pub card: Card,
    /// The instance's temperature as ngspice took it (deg C).
    pub t_inst_c: f64,
}

pub fn run_showmod(cfg: &Config, ctx: &RunCtx) -> Result<Showmod> {
    runs::check_signoff_corner(cfg, ctx, |n| std::env::var(n).ok().filter(|v| !v.is_empty()))?;
    let text = render(cfg, ctx)?;
    let expected = [crate::ngspice::Expected::record(SHOWMOD_FILE), crate::ngspice::Expected::record(OP_FILE)];
    let o = crate::ngspice::run_deck(&ctx.root, ctx.header.as_deref(), KIND, &text, &expected)
        .with_context(|| format!("configuration {}: {KIND} deck", cfg.name))?;
    let (card, t_inst_c) = read_dir(&o.dir).with_context(|| format!("configuration {}: {KIND} deck", cfg.name))?;
    if (t_inst_c - cfg.corner.temp).abs() > 1e-9 {
        bail!("configuration {}: the instance ran at {t_inst_c} deg C, not the corner's {} deg C", cfg.name, cfg.corner.temp);
    }
    let run = DeckRun { kind: KIND.into(), deck_text: text, dir: o.dir, cached: o.cached, ngspice_seconds: o.ngspice_seconds, log: o.log };
    Ok(Showmod { run, card, t_inst_c })
}

/// showmod's values against the bench's records of the same parameters (`@xq:...[name]`,
/// printed with 15 digits, runs::SHOW_MODEL) at one of its points: both must describe one
/// instance at one corner. Each must agree within SHOWMOD_RTOL; a parameter missing on either
/// side is refused by name.
pub fn check_bench_records(card: &Card, show: &BTreeMap<String, f64>) -> Result<()> {
    for name in runs::SHOW_MODEL {
        let a = card.get(name)?;
        let b = *show.get(name).ok_or_else(|| anyhow!("the bench's records hold no `{name}`"))?;
        if !((a - b).abs() <= SHOWMOD_RTOL * b.abs()) {
            bail!("`{name}`: showmod gives {a:e}, the bench's record {b:e}: beyond showmod's 6 digits ({SHOWMOD_RTOL:e} relative); not the bench's instance or corner");
        }
    }
    Ok(())
}

// --- VBIC's temperature law --------------------------------------------------------------
//
// As ngspice 45 evaluates it (imr/ngspice, src/spicelib/devices/vbic/): vbictemp.c (commit
// db9711daf4dd3080ec91191d3841ace4a7f49ec6), function vbic_4T_et_cf_t, maps the card from tnom
// to the instance's temperature T1 = temp + dtemp (the model's dtemp, p[105]); vbicload.c
// (commit 0b61e6b38e83de3d8ac643492cec39152e076a9f), function vbic_4T_et_cf_fj, maps those
// values on from T1 to T1 + V(dt), the thermal node's voltage (the junction's rise), on every
// load. Both take rT = T/T0, Vtv = k T/q with the constants above, and:
// - a resistance: R(T) = R(T0) rT^X, with X = xre for RE, xrbx for RBX, xrbi for RBI, xrcx for
//   RCX (p[66], p[92], p[67], p[91]); vbic.c (same commit as vbicload.c) reads the card's `xrb`
//   and `xrc` as aliases of xrbx and xrcx, so xrbi and xrci stay at their default 0, as showmod
//   reports them;
// - a built-in potential P with activation energy EA (pe with eaie, pc with eaic):
//   psiio = 2 (Vtv/rT) ln(exp(P rT/(2 Vtv)) - exp(-P rT/(2 Vtv))),
//   psiin = psiio rT - 3 Vtv ln(rT) - EA (rT - 1),
//   P(T) = psiin + 2 Vtv ln((1 + sqrt(1 + 4 exp(-psiin/Vtv)))/2);
// - a depletion capacitance: C(T) = C(T0) (P(T0)/P(T))^M (cje with pe and me, cjc and cjep with
//   pc and mc);
// - cbeo, cbco and tf are copied unchanged (no law).

/// deg C to K.
pub fn kelvin(c: f64) -> f64 {
    c + C_TO_K
}

/// VBIC's resistance law: R(t) from R(t0), exponent `x`, temperatures in K.
pub fn resistance_at(r: f64, x: f64, t0_k: f64, t_k: f64) -> f64 {
    r * (t_k / t0_k).powf(x)
}

/// VBIC's built-in potential law: P(t) from P(t0) with activation energy `ea` (eV), K.
pub fn potential_at(p: f64, ea: f64, t0_k: f64, t_k: f64) -> f64 {
    let rt = t_k / t0_k;
    let vtv = K_BOLTZMANN * t_k / Q_ELECTRON;
    let a = 0.5 * p * rt / vtv;
    let psiio = 2.0 * (vtv / rt) * (a.exp() - (-a).exp()).ln();
    let psiin = psiio * rt - 3.0 * vtv * rt.ln() - ea * (rt - 1.0);
    psiin + 2.0 * vtv * (0.5 * (1.0 + (1.0 + 4.0 * (-psiin / vtv).exp()).sqrt())).ln()
}

/// VBIC's depletion capacitance law: (C, P) at t0 to (C, P) at t, grading `m`.
pub fn depletion_at(c: f64, p: f64, m: f64, ea: f64, t0_k: f64, t_k: f64) -> (f64, f64) {
    let pt = potential_at(p, ea, t0_k, t_k);
    (c * (p / pt).powf(m), pt)
}

/// The temperatures the law maps between: the card's tnom and the instance's temperature T1
/// (its temperature as ngspice took it plus the model's dtemp), both in K.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct Temps {
    pub tnom_k: f64,
    pub t1_k: f64,
}

impl Temps {
    pub fn of(card: &Card, t_inst_c: f64) -> Result<Temps> {
        let t = Temps { tnom_k: kelvin(card.get("tnom")?), t1_k: kelvin(t_inst_c) + card.get("dtemp")? };
        if !(t.tnom_k > 0.0 && t.t1_k > 0.0) {
            bail!("showmod of {}: tnom {} K or the instance's {} K is not above 0 K", card.model, t.tnom_k, t.t1_k);
        }
        Ok(t)
    }
}

/// A card parameter at the junction temperature T1 + `rise` (K): tnom to T1, then T1 to
/// T1 + rise, as ngspice maps it. Parameters without a law (cbeo, cbco, tf) come back as given;
/// one that this comparison does not read is refused by name.
pub fn card_at(card: &Card, t: Temps, param: &str, rise: f64) -> Result<f64> {
    if !rise.is_finite() || !(t.t1_k + rise > 0.0) {
        bail!("`{param}` at a rise of {rise} K: no temperature");
    }
    let t2 = t.t1_k + rise;
    let res = |x: &str| -> Result<f64> {
        let (r, x) = (card.get(param)?, card.get(x)?);
        Ok(resistance_at(resistance_at(r, x, t.tnom_k, t.t1_k), x, t.t1_k, t2))
    };
    let dep = |p: &str, m: &str, ea: &str| -> Result<f64> {
        let (c, p, m, ea) = (card.get(param)?, card.get(p)?, card.get(m)?, card.get(ea)?);
        let (c1, p1) = depletion_at(c, p, m, ea, t.tnom_k, t.t1_k);
        Ok(depletion_at(c1, p1, m, ea, t.t1_k, t2).0)
    };
    let v = match param {
        "re" => res("xre")?,
        "rbx" => res("xrbx")?,
        "rbi" => res("xrbi")?,
        "rcx" => res("xrcx")?,
        "cje" => dep("pe", "me", "eaie")?,
        "cjc" | "cjep" => dep("pc", "mc", "eaic")?,
        "cbeo" | "cbco" | "tf" => card.get(param)?,
        _ => bail!("`{param}`: no temperature law here"),
    };
    if !v.is_finite() {
        bail!("`{param}` at {t2} K is {v}: not finite");
    }
    Ok(v)
}

// --- The comparison ------------------------------------------------------------------------

/// One extracted element (or sum of elements) against the card parameter (or sum) it stands for.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct CardRow {
    /// Stem of the figures `<key>_diff_pct` and `<key>_tj_diff_pct`.
    pub key: &'static str,
    pub element: &'static str,
    pub param: &'static str,
    /// Where the extracted value comes from.
    pub at: String,
    pub extracted: f64,
    /// The placed wiring that the element holds (0 where it holds none).
    pub wiring: f64,
    /// The card's value at tnom, as showmod gives it.
    pub card: f64,
    /// The junction's rise above the instance's temperature at the point(s) of `at` (K).
    pub tj_rise: f64,
    /// The card's value at that junction temperature, by VBIC's law.
    pub card_tj: f64,
    pub why: &'static str,
}

impl CardRow {
    /// The device's part: extracted less the wiring.
    pub fn device(&self) -> f64 {
        self.extracted - self.wiring
    }
    /// 100 (device - card)/card.
    pub fn diff_pct(&self) -> f64 {
        100.0 * (self.device() - self.card) / self.card
    }
    /// 100 (device - card at Tj)/(card at Tj).
    pub fn diff_tj_pct(&self) -> f64 {
        100.0 * (self.device() - self.card_tj) / self.card_tj
    }
}

/// tauF from the delay analysis, for the TF row: its value (s), where it comes from, and the
/// junction rise that stands for that point (TF has no temperature law in ngspice, so the card
/// at Tj is the card).
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct TauF {
    pub value: f64,
    pub at: String,
    pub tj_rise: f64,
}

/// tauF from the extraction's delay analysis, the intercept of re Cbe against re, with the mean
/// junction rise of the line's fit currents (matched to the bench's points by their measured
/// Ic, which the line carries); or why there is none (the analysis did not run, or gave no
/// line). A line current with no bench point is an error.
pub fn tau_f_of(x: &Extraction, hot: &[OpPoint]) -> Result<std::result::Result<TauF, String>> {
    let Some(d) = &x.delays else {
        return Ok(Err("the delay analysis did not run, so TF stands against nothing".into()));
    };
    let l = match &d.tau_f {
        Ok(l) => l,
        Err(e) => return Ok(Err(format!("the delay analysis gives no tauF ({e}), so TF stands against nothing"))),
    };
    if l.ics.is_empty() {
        bail!("tauF's line holds no fit current");
    }
    let rises: Vec<f64> = l
        .ics
        .iter()
        .map(|ic| hot.iter().find(|o| o.ic == *ic).map(|o| o.tj_rise).ok_or_else(|| anyhow!("tauF's line: no bench operating point at {ic:e} A")))
        .collect::<Result<_>>()?;
    let mean = rises.iter().sum::<f64>() / rises.len() as f64;
    let at = format!(
        "re Cbe against re (delay analysis), {} fit currents {:.4e} A to {:.4e} A (junction rise {:.3} K to {:.3} K, mean {:.3} K)",
        l.ics.len(),
        l.ics[0],
        l.ics[l.ics.len() - 1],
        rises.iter().cloned().fold(f64::INFINITY, f64::min),
        rises.iter().cloned().fold(f64::NEG_INFINITY, f64::max),
        mean
    );
    Ok(Ok(TauF { value: l.intercept, at, tj_rise: mean }))
}

/// One fit current: the card's resistances at its junction temperature, and the extracted
/// bias-point elements against the instance's `show` values there.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct BiasRow {
    pub name: String,
    pub ic: f64,
    pub tj_rise: f64,
    /// Card re, rbx, rcx, rbi at this junction temperature.
    pub re_tj: f64,
    pub rbx_tj: f64,
    pub rcx_tj: f64,
    pub rbi_tj: f64,
    /// The hot RBI and 1/gx of the instance (gx = dIrbi/dVrbi, that is qb/RBI(Tj)).
    pub rbi: f64,
    pub rbi_gx: f64,
    /// Cbe against cbe (dQbe/dVbei), Cbci against cbc (dQbc/dVbci), Cbcx against cbep
    /// (dQbep/dVbep).
    pub cbe: f64,
    pub cbe_show: f64,
    pub cbci: f64,
    pub cbc_show: f64,
    pub cbcx: f64,
    pub cbep_show: f64,
}

/// 100 (a - b)/b.
pub fn pct(a: f64, b: f64) -> f64 {
    100.0 * (a - b) / b
}

impl BiasRow {
    /// (figure stem, difference in percent) of the four show comparisons.
    pub fn show_diffs(&self) -> [(&'static str, f64); 4] {
        [
            ("rbi_gx", pct(self.rbi, self.rbi_gx)),
            ("cbe_show", pct(self.cbe, self.cbe_show)),
            ("cbci_show", pct(self.cbci, self.cbc_show)),
            ("cbcx_show", pct(self.cbcx, self.cbep_show)),
        ]
    }
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Comparison {
    pub model: String,
    pub tnom_c: f64,
    /// The instance's temperature (deg C) and the model's dtemp (K).
    pub t_inst_c: f64,
    pub dtemp_k: f64,
    pub rows: Vec<CardRow>,
    /// The TF row, or why it is absent.
    pub tf: std::result::Result<CardRow, String>,
    pub bias: Vec<BiasRow>,
}

const WHY_RE: &str = "RE (ED to E1) holds the placed emitter strap and VBIC's RE, the ohmic resistance from the instance's emitter terminal to its inner emitter node. RE is the intercept of RE + re against 1/gm over the line's currents, so the card is taken at the mean junction rise of those currents.";
const WHY_RBX: &str = "RBX (BD to B1) holds the placed base route and VBIC's RBX, ohmic from the base terminal to the extrinsic base node BX. The cold step gives it from the zero-bias real parts, where the instance carries no current and sits at its own temperature.";
const WHY_RBI: &str = "RBI (B1 to B2) against VBIC's RBI, from BX to the intrinsic base BI, which the instance divides by the normalised base charge qb. At zero bias qb = 1, so the cold step's RBI is the one that stands against the card; the hot RBI stands against 1/gx = RBI(Tj)/qb per fit current below.";
const WHY_RBX_RBI: &str = "The cold step's Re Z11 gives the sum, (RBX + RBI + RE) ke^2; the split between RBX and RBI comes from Re Z12 through the current shares (the area ratio among them). So the sum less the placed base route stands against RBX + RBI of the card whatever the split.";
const WHY_RCX: &str = "RCX (CD to C1) holds the placed collector route and VBIC's RCX, ohmic from the collector terminal to CX. The cold step gives it from port 3's real parts at zero bias.";
const WHY_CJE: &str = "Cbe at the cold zero-bias point (its depletion line's slope: the part of the base-emitter capacitance that follows the junction law) against VBIC's CJE, the zero-bias depletion capacitance of the intrinsic emitter junction (BI to EI). With WBE = 1 no part of it sits on the extrinsic base. The cold total holds more than CJE: the bias-independent part Cbeo (the second pad method's intercept) is taken out here and stands against CBEO; the card lumps area and perimeter of the emitter junction in one CJE (scaled as (Nx/4)^0.975), so no perimeter part is left to compare.";
const WHY_CBEO: &str = "Cbeo (the second pad method's bias-independent base-emitter part, BD to ED) against VBIC's CBEO, a fixed capacitance between the instance's base and emitter terminals.";
const WHY_CJE_CBEO: &str = "The whole cold base-emitter capacitance at zero bias, which is what the cold data measure, against CJE + CBEO, VBIC's whole base-emitter capacitance at zero bias: it does not depend on how the depletion line splits the two.";
const WHY_CJC: &str = "Cbci at the cold zero-bias point against VBIC's CJC, the zero-bias depletion capacitance of the intrinsic base-collector junction (BI to CI). The cold step splits the base-collector depletion capacitance by the area ratio Cbci/Cbcx of the drawn device, the card as CJC/CJEP; each part carries the difference of the two ratios, and the sum stands against CJC + CJEP.";
const WHY_CJEP: &str = "Cbcx at the cold zero-bias point against VBIC's CJEP: in VBIC the extrinsic base-collector junction is the parasitic transistor's emitter junction, BX to BP, with RBP from BP to CX; this network's Cbcx in series with RBP, B1 to C1.";
const WHY_CJC_CJEP: &str = "The whole base-collector depletion capacitance at zero bias, Cbci + Cbcx, against CJC + CJEP: it does not depend on the split.";
const WHY_CBCO: &str = "Cbco (the second pad method's bias-independent base-collector part, BD to CD) against VBIC's CBCO, a fixed capacitance between the instance's base and collector terminals.";
const WHY_TF: &str = "tauF, the intercept of re Cbe against re (the delay analysis), against VBIC's TF, the forward transit time at low injection; ngspice gives TF no temperature law (the kit's card scales it with the circuit temperature when the card is read, not with the junction's).";

/// The comparison on one configuration's extraction. `wiring` is the configuration's placed
/// wiring; `cold0` the bench's zero-bias cold point; `hot` the bench's fit-current points (each
/// matched to the extraction's by label); `card` and `t_inst_c` from the deck; `tau_f` the TF
/// row's tauF or why it is absent. Every value is checked finite and every card value nonzero,
/// by name.
pub fn compare(
    x: &Extraction,
    wiring: &Wiring,
    cold0: &OpPoint,
    hot: &[OpPoint],
    card: &Card,
    t_inst_c: f64,
    tau_f: std::result::Result<&TauF, String>,
) -> Result<Comparison> {
    card.require(&REQUIRED)?;
    if cold0.cold_reverse != Some(0.0) {
        bail!("{}: not the zero-bias cold point", cold0.label);
    }
    let t = Temps::of(card, t_inst_c)?;
    if x.hot.is_empty() {
        bail!("no fit current in the extraction");
    }
    if hot.len() != x.hot.len() {
        bail!("{} bench fit points against {} extracted", hot.len(), x.hot.len());
    }
    let op_of = |label: &str| -> Result<&OpPoint> {
        hot.iter().find(|o| o.label == label).ok_or_else(|| anyhow!("{label}: no bench operating point of that label"))
    };
    // RE's line: the first n fit currents by rising Ic (hot::re_lines' window).
    let n = x.re_lines.gm_line.n;
    let mut by_ic: Vec<&crate::extract::HotResult> = x.hot.iter().collect();
    by_ic.sort_by(|a, b| a.ic.total_cmp(&b.ic));
    if n == 0 || n > by_ic.len() {
        bail!("RE's line holds {n} points of {} fit currents", by_ic.len());
    }
    let win: Vec<&OpPoint> = by_ic[..n].iter().map(|h| op_of(&h.label)).collect::<Result<_>>()?;
    let re_rise = win.iter().map(|o| o.tj_rise).sum::<f64>() / n as f64;
    let re_at = format!(
        "RE + re against 1/gm, {n} fit currents {:.4e} A to {:.4e} A (junction rise {:.3} K to {:.3} K, mean {:.3} K)",
        by_ic[0].ic,
        by_ic[n - 1].ic,
        win.iter().map(|o| o.tj_rise).fold(f64::INFINITY, f64::min),
        win.iter().map(|o| o.tj_rise).fold(f64::NEG_INFINITY, f64::max),
        re_rise
    );
    let cold_rise = cold0.tj_rise;
    let cold_at = format!("cold point VR = 0 V (junction rise {cold_rise:.3e} K)");
    let c = &x.cold;
    let row = |key, element, param: &'static str, at: &str, extracted: f64, wiring: f64, rise: f64, why| -> Result<CardRow> {
        let names: Vec<&str> = param.split(" + ").collect();
        let mut card_v = 0.0;
        let mut card_tj = 0.0;
        for p in &names {
            card_v += card.get(p)?;
            card_tj += card_at(card, t, p, rise)?;
        }
        let r = CardRow { key, element, param, at: at.to_string(), extracted, wiring, card: card_v, tj_rise: rise, card_tj, why };
        check_row(&r)?;
        Ok(r)
    };
    let rows = vec![
        row("re", "RE", "re", &re_at, x.outer.re, wiring.re, re_rise, WHY_RE)?,
        row("rbx", "RBX", "rbx", &cold_at, x.outer.rbx, wiring.rb, cold_rise, WHY_RBX)?,
        row("rbi", "RBI (cold)", "rbi", &cold_at, c.rbi0, 0.0, cold_rise, WHY_RBI)?,
        row("rbx_rbi", "RBX + RBI (cold)", "rbx + rbi", &cold_at, x.outer.rbx + c.rbi0, wiring.rb, cold_rise, WHY_RBX_RBI)?,
        row("rcx", "RCX", "rcx", &cold_at, x.outer.rcx, wiring.rc, cold_rise, WHY_RCX)?,
        row("cje", "Cbe (cold)", "cje", &cold_at, c.cbe0, 0.0, cold_rise, WHY_CJE)?,
        row("cbeo", "Cbeo", "cbeo", &cold_at, c.cbeo, 0.0, cold_rise, WHY_CBEO)?,
        row("cje_cbeo", "Cbe + Cbeo (cold)", "cje + cbeo", &cold_at, c.cbe0 + c.cbeo, 0.0, cold_rise, WHY_CJE_CBEO)?,
        row("cjc", "Cbci (cold)", "cjc", &cold_at, c.cbci0, 0.0, cold_rise, WHY_CJC)?,
        row("cjep", "Cbcx (cold)", "cjep", &cold_at, c.cbcx0, 0.0, cold_rise, WHY_CJEP)?,
        row("cjc_cjep", "Cbci + Cbcx (cold)", "cjc + cjep", &cold_at, c.cbci0 + c.cbcx0, 0.0, cold_rise, WHY_CJC_CJEP)?,
        row("cbco", "Cbco", "cbco", &cold_at, c.cbco, 0.0, cold_rise, WHY_CBCO)?,
    ];
    let tf = match tau_f {
        Ok(tf) => Ok(row("tf", "tauF", "tf", &tf.at, tf.value, 0.0, tf.tj_rise, WHY_TF)?),
        Err(why) => Err(why),
    };
    let mut bias = Vec::with_capacity(x.hot.len());
    for h in &by_ic {
        let o = op_of(&h.label)?;
        let show = |k: &str| -> Result<f64> {
            o.show.get(k).copied().ok_or_else(|| anyhow!("{}: the bench's records hold no `{k}`", o.label))
        };
        let gx = show("gx")?;
        if !(gx > 0.0 && gx.is_finite()) {
            bail!("{}: gx = {gx} S: no base resistance 1/gx", o.label);
        }
        let name = match o.ic_target {
            Some(i) => format!("ic={i:e}"),
            None => bail!("{}: a fit point without a target current", o.label),
        };
        let el = &h.elements;
        let b = BiasRow {
            name,
            ic: o.ic,
            tj_rise: o.tj_rise,
            re_tj: card_at(card, t, "re", o.tj_rise)?,
            rbx_tj: card_at(card, t, "rbx", o.tj_rise)?,
            rcx_tj: card_at(card, t, "rcx", o.tj_rise)?,
            rbi_tj: card_at(card, t, "rbi", o.tj_rise)?,
            rbi: el.rbi,
            rbi_gx: 1.0 / gx,
            cbe: el.cbe,
            cbe_show: show("cbe")?,
            cbci: el.cbci,
            cbc_show: show("cbc")?,
            cbcx: el.cbcx,
            cbep_show: show("cbep")?,
        };
        for (k, d) in b.show_diffs() {
            if !d.is_finite() {
                bail!("{}: {k} difference {d}: not finite", b.name);
            }
        }
        bias.push(b);
    }
    Ok(Comparison { model: card.model.clone(), tnom_c: card.get("tnom")?, t_inst_c, dtemp_k: card.get("dtemp")?, rows, tf, bias })
}

/// A row whose card value is 0, or any of whose values or differences is not finite, is refused
/// by name.
fn check_row(r: &CardRow) -> Result<()> {
    for (what, v) in [("extracted", r.extracted), ("wiring", r.wiring), ("card", r.card), ("card at Tj", r.card_tj), ("rise", r.tj_rise)] {
        if !v.is_finite() {
            bail!("{} against {}: {what} = {v} is not finite", r.element, r.param);
        }
    }
    if r.card == 0.0 || r.card_tj == 0.0 {
        bail!("{} against {}: the card's value is 0; no relative difference", r.element, r.param);
    }
    Ok(())
}

/// The signed value of greatest magnitude with its name (the first on a tie); None over an
/// empty set; a NaN is refused by name.
pub fn largest_magnitude<'a>(items: impl IntoIterator<Item = (&'a str, f64)>) -> Result<Option<(&'a str, f64)>> {
    let mut best: Option<(&'a str, f64)> = None;
    for (name, v) in items {
        if v.is_nan() {
            bail!("{name}: the difference is NaN");
        }
        match best {
            Some((_, b)) if !(v.abs() > b.abs()) => {}
            _ => best = Some((name, v)),
        }
    }
    Ok(best)
}

/// The figures, `name = value`: per card row `<key>_diff_pct` (against the card at tnom) and
/// `<key>_tj_diff_pct` (at the junction temperature), the TF row's where it stands, and per show
/// comparison `<stem>_worst_diff_pct`, the signed difference of greatest magnitude over the fit
/// currents. A value that is not finite is refused by name.
pub fn figures(c: &Comparison) -> Result<Vec<(String, f64)>> {
    let mut v = Vec::new();
    for r in c.rows.iter().chain(c.tf.as_ref().ok()) {
        v.push((format!("{}_diff_pct", r.key), r.diff_pct()));
        v.push((format!("{}_tj_diff_pct", r.key), r.diff_tj_pct()));
    }
    for (k, (stem, _)) in c.bias.first().map(|b| b.show_diffs()).unwrap_or_default().iter().enumerate() {
        let items: Vec<(&str, f64)> = c.bias.iter().map(|b| (b.name.as_str(), b.show_diffs()[k].1)).collect();
        if let Some((_, d)) = largest_magnitude(items)? {
            v.push((format!("{stem}_worst_diff_pct"), d));
        }
    }
    if let Some((n, x)) = v.iter().find(|(_, x)| !x.is_finite()) {
        bail!("figure {n} = {x}: not finite");
    }
    Ok(v)
}

/// The bench's zero-bias cold point and its fit-current points, from the bench run (through the
/// cache: the same deck text, key and expected files as `runs::run_bench`). Only the points'
/// operating-point records are read, not their AC files: point kk of the bench deck is the cold
/// point at 0 V, then each reverse cold point, then each fit current in the configuration's
/// order (`runs::bench_points`, whose labels these are), and `runs::read_op` checks each record
/// as the bench's own reading does.
pub fn bench_points(cfg: &Config, ctx: &RunCtx) -> Result<(OpPoint, Vec<OpPoint>)> {
    runs::check_signoff_corner(cfg, ctx, |k| std::env::var(k).ok().filter(|v| !v.is_empty()))?;
    let kind = runs::DeckKind::Bench;
    let first_hot = 1 + cfg.bias.cold_reverse.len();
    let points = first_hot + cfg.bias.ic.len();
    let text = runs::render_deck(kind, cfg, ctx)?;
    let rows = cfg.fit_freqs().len();
    let expected: Vec<crate::ngspice::Expected> = (0..points).flat_map(|kk| runs::expected_point_files(kk, rows)).collect();
    let run = crate::ngspice::run_deck(&ctx.root, ctx.header.as_deref(), kind.name(), &text, &expected)
        .with_context(|| format!("configuration {}: {} deck", cfg.name, kind.name()))?;
    let ctxt = || format!("configuration {}: bench deck", cfg.name);
    let cold0 = runs::read_op(&run.dir, 0, cfg, "cold VR=0 V", Some(0.0), None).with_context(ctxt)?;
    let hot = cfg
        .bias
        .ic
        .iter()
        .enumerate()
        .map(|(k, &ic)| runs::read_op(&run.dir, first_hot + k, cfg, &format!("fit Ic={ic:e} A"), None, Some(ic)).with_context(ctxt))
        .collect::<Result<Vec<_>>>()?;
    Ok((cold0, hot))
}

/// The whole comparison for a configuration whose extraction ran: the deck's card, the bench's
/// operating points (through the cache) checked against it, then [`compare`].
pub fn run(cfg: &Config, ctx: &RunCtx, x: &Extraction) -> Result<Comparison> {
    let sm = run_showmod(cfg, ctx)?;
    run_with(cfg, ctx, x, &sm)
}

/// `run` on a showmod run already made (the budget counts its ngspice time).
pub fn run_with(cfg: &Config, ctx: &RunCtx, x: &Extraction, sm: &Showmod) -> Result<Comparison> {
    let (cold0, hot) = bench_points(cfg, ctx)?;
    check_bench_records(&sm.card, &cold0.show).with_context(|| format!("configuration {}: showmod against the bench at {}", cfg.name, cold0.label))?;
    let tau_f = tau_f_of(x, &hot).with_context(|| format!("configuration {}: VBIC comparison", cfg.name))?;
    compare(x, &cfg.wiring, &cold0, &hot, &sm.card, sm.t_inst_c, tau_f.as_ref().map_err(|e| e.clone()))
        .with_context(|| format!("configuration {}: VBIC comparison", cfg.name))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn largest_magnitude_takes_the_signed_value_furthest_from_zero_in_both_orders() {
        for set in [vec![("a", 2.5), ("b", -3.5)], vec![("b", -3.5), ("a", 2.5)]] {
            assert_eq!(largest_magnitude(set).unwrap(), Some(("b", -3.5)));
        }
        for set in [vec![("a", -2.5), ("b", 3.5)], vec![("b", 3.5), ("a", -2.5)]] {
            assert_eq!(largest_magnitude(set).unwrap(), Some(("b", 3.5)));
        }
        // A tie keeps the first.
        assert_eq!(largest_magnitude([("a", -1.0), ("b", 1.0)]).unwrap(), Some(("a", -1.0)));
        assert_eq!(largest_magnitude(Vec::<(&str, f64)>::new()).unwrap(), None);
        let e = largest_magnitude([("a", 1.0), ("ic=2e-5", f64::NAN)]).unwrap_err().to_string();
        assert!(e.starts_with("ic=2e-5: "), "{e}");
    }

    #[test]
    fn the_potential_law_is_the_identity_at_its_own_temperature() {
        // rT = 1: psiio = 2 Vtv ln(2 sinh(P/(2 Vtv))), psiin = psiio, and
        // (1 + sqrt(1 + 4 exp(-psiin/Vtv)))/2 = x/(x - 1/x) with x = exp(P/(2 Vtv)), so
        // P(T0) = 2 Vtv ln(x) = P exactly; in doubles, a few roundings of values near P
        // (ten operations, each within 2^-53 relative, on terms no larger than 2 P): 1e-14.
        for (p, ea) in [(0.92, 1.056), (0.558, 1.12), (0.46, 1.12)] {
            let got = potential_at(p, ea, 300.15, 300.15);
            assert!((got - p).abs() <= 1e-14, "{p}: {got}");
        }
    }

    #[test]
    fn the_resistance_law_composes_as_ngspice_maps_it_twice() {
        // (T1/T0)^X (T2/T1)^X = (T2/T0)^X: the two steps (tnom to the instance, the instance to
        // the junction) equal one; three powf and products, each within 2^-53: 1e-15 relative.
        let (r, x) = (28.52, -0.42);
        let two = resistance_at(resistance_at(r, x, 300.15, 310.15), x, 310.15, 350.15);
        let one = resistance_at(r, x, 300.15, 350.15);
        assert!((two / one - 1.0).abs() <= 1e-15, "{two} {one}");
    }
}
