# radiohbt-extract

Small-signal models of IHP SG13G2's `npn13G2` HBT and the wiring placed around it, for the
integrators of bipolar CML and emitter-follower output cells. The tool applies the fully analytic
T-equivalent extraction of *Stepping Toward Standard Methods of Small-Signal Parameter Extraction for
HBT's* (Sotoodeh et al., IEEE Transactions on Electron Devices 47(6), June 2000) to Z-parameters
from its own ngspice runs of the kit's VBIC model, with no numerical optimisation, and proves the
network at bias points and frequencies that no fit used.

## The two commands

    bash scripts/main.sh     # set up (packages, build) and run the main job: configs/npn13g2_nx1_typ.toml
    bash scripts/test.sh     # the tests: cargo test, then signoff run signoff/radiohbt.toml

`scripts/main.sh` writes `build/out/npn13g2_nx1_typ/typ/`: `elements.csv` and `elements.json` (one
row per bias point that passed the unseen-point check), `report.md` (every fit with its window,
slope, intercept and residual; the 1/Ic plots; the proof per bias point), a Touchstone pair per
written bias point (`bench_*.s2p`, the reference deck; `rebuilt_*.s2p`, the extracted network) and
`misses.txt` (each bias point that missed, with its measured worst error, the Z entry that gives
it, the bound and its pending-list key). It also writes the library `npn13g2_nx1_typ_typ.lib` with its short report
`npn13g2_nx1_typ_typ.md` (below), and `report.md` holds the library's playback and the emitter
follower's table (docs/method.md sections 11 and 12), the delays of the paper's Section IV per fit
current, the VBIC comparison, and SVG plots of every line, of rebuilt against reference Z and of the
unseen-point errors per entry, linked from it.

## For integrators: the written library

A run writes `build/out/<config>/<corner>/<config>_<corner>.lib`, for the shipped configuration
`build/out/npn13g2_nx1_typ/typ/npn13g2_nx1_typ_typ.lib`: one library section per bias point that
passed the unseen-point check, named after its fit current (`ic20u` for 20 uA, `ic1m2` for 1.2 mA,
`ic2m5` for 2.5 mA; a bias point that missed has no section). Each section holds one subcircuit of
the same name, pins `c b e s` in npn13G2's order (`s` is the device's substrate pin `bn`): the whole
extracted network of npn13G2 with its placed wiring, linear R, L, C and controlled sources with 17
significant digits. Its header says what generated it, from which configuration, corner,
temperature, VCB, kit and ngspice, and each section's worst error against the kit's VBIC netlist at
unseen frequencies; `<config>_<corner>.md` beside it gives each section's figures, and `report.md`
the playback of each section (ngspice on the written file against the exact nodal model, row
`playback`). A committed sample is `examples/npn13g2_nx1_typ_typ.lib` with its short report
(`bash scripts/examples.sh` regenerates both). A section holds at its fit current with the
configuration's VCB at npn13G2's own pins (0.5 V for the shipped configuration; the header and the
short report name it); at VCB = 0 V, where a CML pair commonly runs, the shipped sections miss the
5 % bound.

Include one section with `.lib /path/npn13g2_nx1_typ_typ.lib ic1m2` and instance it where the
device and its wiring stand, for instance as an emitter follower into 50 Ohm (collector on AC ground):

```spice
* emitter follower: npn13G2 and its wiring at Ic = 1.2 mA, small signal only
.lib /path/npn13g2_nx1_typ_typ.lib ic1m2
x1 0 b e 0 ic1m2
vin b 0 dc 0 ac 1
rl e 0 50
.ac dec 20 10g 300g
.end
```

What the network is not: it is no DC model. It is linear and carries no bias, so it sets no
operating point, its DC pin voltages and currents are not the device's, and it knows nothing of
large signals or of other currents than its section's. It is for small-signal AC and small-step
transient analysis about that bias point, proven from the configuration's first to its last
frequency (10 GHz to 281.8 GHz for the shipped configuration); in a transient, only changes about
the operating point that the rest of the circuit sets are meaningful. Nor is it a noise model: in a
`.noise` analysis the transport's 1 Ohm helper resistor Rxa adds thermal noise that the device does
not have, and the output noise reads far above the device's.

## Sign-off

The project needs `signoff`, the machine's tested sign-off command (`signoff help`). Its last line
is the verdict, and only `SIGNOFF PASS` is signed off; `scripts/test.sh` also accepts `SIGNOFF OPEN`
while every open item stands on `signoff/pending` with its reason, and never with an accuracy row
on that list. The specification's locked part is `signoff/radiohbt.limits.toml` (a copy of the
lock); `signoff/radiohbt.toml` adds the cell netlist, the benches (`radiohbt-extract bench`, `ef` and
`vbic`), the project's own rows (the de-embedding, gain, playback, follower and tauc_causal rows
until the lock holds them; the VBIC figures as stretch rows with no bound) and the fault `written_re_scaled`. `signoff/pending` lists what is not met or not built yet.

## Needs

On the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`, with its ngspice
`.spiceinit`), `$PYTHON_EXE` with the `klayout` module (the npn13G2 PCell's geometry), Rust (rustup
under `/root/.rustup`) and `signoff`. `scripts/setup.sh` installs the Debian package it uses
(`patch`), checks the rest by name and builds with `cargo build --release --locked`.
Every ngspice run gets `PDK=ihp-sg13g2`, the kit's `.spiceinit` beside its deck, one thread, and a
fresh run folder; results are cached by content under `build/cache/`.

## Commands

    radiohbt-extract run configs/*.toml -j 8 [--corner typ]    # all steps; cache used
    radiohbt-extract check configs/*.toml                      # refuse a bad configuration, run nothing
    radiohbt-extract netlist CONFIG --name CELL -o FILE        # the cell netlist (device and wiring)
    radiohbt-extract bench --config CONFIG                     # sign-off's bench: prints name = value
    radiohbt-extract ef --config CONFIG                        # the emitter follower with an RC line: full VBIC against the written section
    radiohbt-extract vbic --config CONFIG                      # extracted elements less the wiring against the instance's card (showmod, show)
    radiohbt-extract budget CONFIG [--build DIR]               # plan 14's budgets measured on one configuration
    radiohbt-extract synth --seed S --draws N [-j N]           # synthetic networks drawn and extracted: a score, never a gate

A run that stops at a step (a refused configuration, a failed ngspice run, an extraction step or an
invariant that the later steps rest on) says the step and why, and exits non-zero; a bias point whose
model misses the 5 % unseen-point bound is left out of the written elements and stands in
`misses.txt` by name with its error.

## Test inputs

`tests/cases/` holds what the project writes itself: the twelve robustness configurations
(`tests/cases/robust/`, drawn by `python3 scripts/robust_cases.py`, seed in the script; each must
reach a verdict that agrees with its `case:` row of `signoff/pending`), small ngspice decks with
their logs (`tests/cases/ngspice/`) and the wrdata samples (`tests/cases/wrdata/`).
`tests/fixtures/` holds records made from the kit's npn13G2 PCell.

## Documents

`docs/method.md` derives every relation the extraction uses from the network of the plan's section 3
and gives the measured size of each approximation; `docs/review.md` holds the design review's
findings D1 to D16 and this project's own, each with the test or run that shows it;
`doc/design_review.rst` the cases of the second review of the plan.
