# Measure cases

Samples for the readers and measurements of `src/measure.rs` (tests in `tests/measure.rs`).
Generated: `rc_step.sp` (one RC section, 1 kOhm and 20 fF, on a DC level of 1.2 V, a 10 mV ramp
from 5 ps to 10 ps) is run by `sh make_samples.sh` in this folder (ngspice-45, `PDK=ihp-sg13g2`,
the kit's `.spiceinit` beside the deck), which writes the two records and derives the others:

- `step_tran.dat`: the transient record, `time v(in) v(out)`, every time point ngspice computed
  (steps at most 2 ps) up to 100 ps.
- `step_ac.dat`: the AC record, `frequency v(out) v(out) v(in) v(in)`, 100 MHz to 100 GHz at 5
  points a decade.
- `step_tran_garbled.dat`: `step_tran.dat` with line 21's second column `1.210000000000000x+00`.
- `step_tran_short.dat`: `step_tran.dat` cut inside line 31, after its first two columns.
- `step_tran_early.dat`: `step_tran.dat`'s lines 1 to 14, whole rows up to 12 ps only.
- `step_ac_garbled.dat`: `step_ac.dat` with line 5's blanks before its third column taken out
  (two numbers run together).
- `step_ac_short.dat`: `step_ac.dat` cut inside line 5, after its scale.
