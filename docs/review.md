# Review table

One row for each finding of the plan's design review (D1 to D16, `design-review.md` beside the
plan) and one for each finding of this project's own, with the test or run that shows the fix and
what it showed. "Run" means `radiohbt-extract run configs/npn13g2_nx1_typ.toml` on this machine
(its `report.md`); test names are cargo test names.

| id | finding | test or run | what it showed |
|---|---|---|---|
| D1 | wrdata repeats its header | `wrdata::tests` (the committed `tests/cases/wrdata/rc_ac_twice.dat`, written with appendwrite, refused at its second header); the decks write `bias_{kk}_p{1,2,3}.dat`; `tests/decks.rs` checks the exact file set (a missing, short or extra file fails the run) | refused by line; the bench run's 105 files parse |
| D2 | shared or reused run folders | `ngspice::new_run_dir` (key, process id and a process-wide counter, created with create_dir); `tests/decks.rs` runs two identical decks side by side; `cache::tests` (four puts of one key from four threads; a changed, missing or extra file in an entry deletes it) | distinct folders; entries written by rename with a manifest |
| D3 | the 1/Ic line through the knee and the heat | abscissa k Tj/(q Ic) with Tj from v(xq.t); window rule `hot::tests::window_stops_at_the_first_bend_past_two_percent`; RE taken against 1/gm (second review, case 1) | the k Tj/(q Ic) line's intercept is 38.6 Ohm, the 1/gm line's 29.30 Ohm, the instance's re plus wiring 29.52 Ohm; re_line 0.89%, re_below_cold margin 54 Ohm |
| D4 | Ic x 1000 could not fail a row | fault `ic_scaled_1000` (re_vs_gm reads n k Tj/(q Ic) at the measured Ic) | re_vs_gm 98,919% under the fault against 0.98% clean (fault run in a copy) |
| D5 | substrate branch topology, bias and node | three-port in every run; bn-open two-port for the paper's steps (`twoport::z2_bn_open`); the branch per bias from port 3 (`extract::substrate`) | Rsub 386-400 Ohm, Csub 21.3-21.5 fF, Ccs 1.105-1.119 fF over the fit currents (subcircuit: 400 Ohm, 21.5 fF) |
| D6 | the paper's transport form non-causal | m is a configuration input (0 for this card, td = 0 at sw_nqs = 0); the network takes a single-pole alpha with tauD = 0 | tauA 0.26 ps to 3.7 ps, all >= 0; the delay split and row tauc_causal are not built (pending) |
| D7 | grid inside the thermal tail | twin deck `decks/twin.sp.tpl`; `pipeline::tests::thermal_rule_names_the_lowest_passing_frequency` | 0.084% at 10 GHz; lowest passing 3.98 GHz; a start just past the bound is refused naming it |
| D8 | RE-iteration cap equal to the bound | cap 50 by count, no step count when not converged (`hot::re_iteration`) | converged in 3 steps; the case of a loop that does not converge has no test of its own yet (listed below) |
| D9 | bias search stalls | clamped secant on (VBE, ln Ic), cap 40, steps per point (`decks/bench.sp.tpl`); `tests/decks.rs` target 1e-30 A fails by name | 2 or 3 steps at every point, Ic within 6.1e-5 of target |
| D10 | alpha0 magnifies printing error | every value written with 17 significant digits (`deck::num`, the network template) | playback of the network template against the nodal model 5.5e-14 (tests/network_playback.rs); the subcircuit writer itself is not built (pending) |
| D11 | le doubled could move nothing | area ratio from the geometry read back from the bench deck's instance line (`deck::instance_geometry`, `geometry::area_ratio`); row deck_agreement | fault `emitter_length_doubled`: deck_mismatches 1 (ratio 0.429 against 0.375) |
| D12 | tiny windows pass vacuously | `fit::MIN_POINTS = 5`; `fit::tests` (4 refused, 5 accepted); `hot::tests::window_of_four_fails` | refused by name |
| D13 | a worst over nothing printed 0 | `validate::tests::z_unseen_takes_the_worst_in_both_orders_and_skips_only_listed_points` (everything listed gives an absent figure) | absent, so the row fails as not measured |
| D14 | fit currents not checked at their own bias | `validate::check_all`: fit currents at the 29 mid-point frequencies, unseen currents at 59 | all 13 points in the report, end currents included |
| D15 | the run folder's .spiceinit is the one read | decks set num_threads=1; under sign-off no `.temp`, the header's stands; outside it `.temp` from the configuration (second review, case 3) | `tests/decks_signoff.rs`: temp 85 against SIGNOFF_TEMP 27 refused before any run |
| D16 | the paper's network can't reach 5% | `tests/topology_floor.rs`, table in `docs/method.md` section 9 | over the ten fit currents, 10 GHz to 282 GHz, bn on the emitter: paper's network 16.4%, with Cbeo and Cbco 9.1%, with RCX/RCI split 3.30%, full network 3.30% (0.74% with the device resistances taken at the junction temperature); the extraction's own worst, 1.82%, lies below that floor because it fits what the instance does at temperature |

## Findings of this project

| id | finding | test or run | what it showed |
|---|---|---|---|
| P1 | The second pad method on five points a quarter-volt apart leaves Cbeo undetermined on this kit (m = 0.12): a planning prototype fitted the depletion law and found Cbeo negative. | the derivative-ratio rule (`cold::second_pad_method`, test `second_pad_method_recovers_a_power_law`) on 25 cold points 0.05 V apart | Cbeo 0.2057 fF, Cbco 0.5872 fF against the instance's 0.2071 fF and 0.5900 fF |
| P2 | The paper's w·Im(Z) lines read LB 8% low on this device: the cold RC network adds a negative inductance of a few pH. | lines on the data less the exact model's cold RC part (`cold::inductances`) | LB 30.50, LE 14.71, LC 25.16 pH against 30, 15, 25 pH placed |
| P3 | The resistance area rule (RBP Cbcx = RCI Cbci) makes the cold Re Z22 and Re(Z22-Z23) relations dependent, so RCX and RCI can't be split by it. | derivation in `docs/method.md` 3.3; RCX and RBP from port 3 instead | RCX 54.8 Ohm, RBP 23.2 Ohm against 55.0 and 22.0 Ohm |
| P4 | The hot 1/w^2 line of Re(Z22-Z21) does not give RCI on VBIC (its Re(zbc) does not fall as 1/w^2): a planning prototype read 148 Ohm to 190 Ohm. | RCI from the cold relations | RCI 90.2 Ohm; with every other element at the instance's values the rebuilt Z is closest for RCI near 80 Ohm (quasi-saturation) |
| P5 | alpha0 from the Fig. 7 intercept gave alpha0/(1-alpha0) 49 to 331 against gm/gpi 265 to 812. | alpha0 from the DC gain of the same run; rows alpha0_below_one and beta_vs_instance | worst ratio 1.43 |
| P6 | The swap of Z12 and Z21 in the two-port Y-to-Z conversion changes nothing: the peel is unchanged by a transposition, and the proof converts both sides alike. | fault `z12_z21_exchanged` placed in the bn-open conversion that feeds the paper's steps | see "Faults" below |
| P7 | Sign-off voids a bench run on any error line, so a fault that makes a later step refuse is no catch. | a chain that stops at a failed invariant prints what it measured (the de-embedding residual; RE against the cold Re(Z12) saturation) | see "Faults" below |

## Faults (sign-off plants each in a copy)

| fault | where | caught by | value under the fault |
|---|---|---|---|
| z12_z21_exchanged | `twoport::z2_bn_open` | re_below_cold: the first RE, 204.2 Ohm, lies above the cold Re(Z12) saturation, 83.3 Ohm; the chain stops and prints the margin | re_margin_ohm -120.9 |
| ic_scaled_1000 | `hot::re_lines`, the k Tj/(q Ic) abscissa | re_vs_gm | 98,919% |
| pad_admittance_added | `twoport::deembed_y3` | deembed_residual (project row) | 200% of Cpce |
| emitter_length_doubled | `decks/bench.sp.tpl` (value filled in `runs.rs`) | deck_agreement | 1 |

Values from `signoff run signoff/radiohbt.toml` (build/signoff/radiohbt/faults/*/run/.../command.log).
Sign-off names the first failing row of a fault run: for the two faults that stop the chain it names
a row that the stop left unmeasured (w_im_z_linear, cold_saturation); the rows above fail on the
values shown, which the command logs hold.

## Listed misses and open points

- D8 has no synthetic case of a loop that oscillates: the cap's behaviour (no step count, last
  |dRE| printed) is in the code and unexercised by a test.
- Topology floor: at 2.5 mA with bn open, network (c) reads 3.3026% against the full network's
  3.3031% (the same Z12 entry at 10 GHz, where RBP has no effect); the test bounds only the full
  network at 5%, so this is recorded, not asserted.
- The band from 300 GHz to 1 THz: a configuration with stop = 1e12 fails the hot step (RE + re
  against 1/gm: the local slope holds over 2 currents), because the emitter block's line against
  w^2 spans a band where Re(1/ze) no longer follows w^2; on the pending list.
- Budgets (plan 14), measured once with the release build while another build ran: one
  configuration from an empty cache 4.5 s, of which ngspice 3.4 s (budget 3 s) and the rest 1.1 s
  (budget 5% of ngspice); a cache hit 0.30 s to 0.45 s (budget 0.3 s); memory 14 MB (budget
  200 MB). Not met: ngspice time and the rest's share; not yet profiled.
- `showmod`'s resistances are at tnom while the instance runs up to 40.7 K hot at 2.5 mA: the VBIC
  comparison (plan 8.2, not built) will need them at the junction temperature.
