//! radiohbt-extract: the fully analytic T-equivalent extraction of *Stepping Toward Standard
//! Methods of Small-Signal Parameter Extraction for HBT's* (IEEE Trans. Electron Devices 47(6),
//! June 2000) applied to Z-parameters from the project's own ngspice runs of IHP SG13G2's
//! npn13G2 and the wiring placed around it.

pub mod config;
pub mod elements;
