//! radiohbt-extract: the fully analytic T-equivalent extraction of *Stepping Toward Standard
//! Methods of Small-Signal Parameter Extraction for HBT's* (IEEE Trans. Electron Devices 47(6),
//! June 2000) applied to Z-parameters from the project's own ngspice runs of IHP SG13G2's
//! npn13G2 and the wiring placed around it.

pub mod budget;
pub mod cache;
pub mod config;
pub mod elements;
pub mod fit;
pub mod geometry;
pub mod network;
pub mod touchstone;
pub mod twoport;
pub mod extract;
pub mod validate;
pub mod pipeline;
pub mod plot;
pub mod report;
pub mod wrdata;
pub mod deck;
pub mod ngspice;
pub mod runs;
pub mod synth;
pub mod listed;
pub mod ef;
pub mod measure;
pub mod subckt;
pub mod vbic;
