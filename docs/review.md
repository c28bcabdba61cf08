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
| D4 | Ic x 1000 could not fail a row | fault `ic_scaled_1000` (re_vs_gm reads n k Tj/(q Ic) at the measured Ic) | re_vs_gm 98,911% under the fault against 0.99% clean (fault run in a copy) |
| D5 | substrate branch topology, bias and node | three-port in every run; bn-open two-port for the paper's steps (`twoport::z2_bn_open`); the branch per bias from port 3 (`extract::substrate`) | Rsub 386-400 Ohm, Csub 21.3-21.5 fF, Ccs 1.105-1.119 fF over the fit currents (subcircuit: 400 Ohm, 21.5 fF) |
| D6 | the paper's transport form non-causal | m is a configuration input (0 for this card, td = 0 at sw_nqs = 0); the network takes a single-pole alpha with tauD = 0 | tauA 0.26 ps to 3.7 ps, all >= 0; the delay split and row tauc_causal are not built (pending) |
| D7 | grid inside the thermal tail | twin deck `decks/twin.sp.tpl`; `pipeline::tests::thermal_rule_names_the_lowest_passing_frequency` | 0.084% at 10 GHz; lowest passing 3.98 GHz; a start just past the bound is refused naming it |
| D8 | RE-iteration cap equal to the bound | cap 50 by count, no step count when not converged (`hot::iterate_re`); test `hot::tests::an_oscillating_re_iteration_stops_at_the_cap_without_a_step_count` | converged in 3 steps on the shipped configuration; the oscillating case stops at 50 with steps absent and last abs(dRE) 0.4 Ohm |
| D9 | bias search stalls | clamped secant on (VBE, ln Ic), cap 40, steps per point (`decks/bench.sp.tpl`); `tests/decks.rs` target 1e-30 A fails by name | 2 or 3 steps at every point, Ic within 6.1e-5 of target |
| D10 | alpha0 magnifies printing error | every value written with 17 significant digits (`deck::num`, the network template) | playback of the network template against the nodal model 5.5e-14 (tests/network_playback.rs); the written library's playback: see S1 below |
| D11 | le doubled could move nothing | area ratio from the geometry read back from the bench deck's instance line (`deck::instance_geometry`, `geometry::area_ratio`); row deck_agreement | fault `emitter_length_doubled`: deck_mismatches 1 (ratio 0.429 against 0.375) |
| D12 | tiny windows pass vacuously | `fit::MIN_POINTS = 5`; `fit::tests` (4 refused, 5 accepted); `hot::tests::window_of_four_fails` | refused by name |
| D13 | a worst over nothing printed 0 | `validate::tests::z_unseen_takes_the_worst_in_both_orders_and_skips_only_listed_points` (everything listed gives an absent figure) | absent, so the row fails as not measured |
| D14 | fit currents not checked at their own bias | `validate::check_all`: fit currents at the 29 mid-point frequencies, unseen currents at 59 | all 13 points in the report, end currents included |
| D15 | the run folder's .spiceinit is the one read | decks set num_threads=1; under sign-off no `.temp`, the header's stands; outside it `.temp` from the configuration (second review, case 3) | `tests/decks_signoff.rs`: configuration temp 27 against SIGNOFF_TEMP 85 refused before any run |
| D16 | the paper's network can't reach 5% | `tests/topology_floor.rs`, table in `docs/method.md` section 9 | over the ten fit currents, 10 GHz to 282 GHz, bn on the emitter: paper's network 16.4%, with Cbeo and Cbco 9.1%, with RCX/RCI split 3.30%, full network 3.30% (0.74% with the device resistances taken at the junction temperature); the extraction's own worst, 1.82%, lies below that floor because it fits what the instance does at temperature |

## Findings of this project

| id | finding | test or run | what it showed |
|---|---|---|---|
| P1 | The second pad method on five points a quarter-volt apart leaves Cbeo undetermined on this kit (m = 0.12): a planning prototype fitted the depletion law and found Cbeo negative. | the derivative-ratio rule (`cold::second_pad_method`, test `second_pad_method_recovers_a_power_law`) on 25 cold points 0.05 V apart | Cbeo 0.2057 fF, Cbco 0.5872 fF against the instance's 0.2071 fF and 0.5900 fF |
| P2 | The paper's w·Im(Z) lines read LB 8% low on this device: the cold RC network adds a negative inductance of a few pH. | lines on the data less the exact model's cold RC part (`cold::inductances`) | LB 30.50, LE 14.71, LC 25.16 pH against 30, 15, 25 pH placed |
| P3 | The resistance area rule (RBP Cbcx = RCI Cbci) makes the cold Re Z22 and Re(Z22-Z23) relations dependent, so RCX and RCI can't be split by it. | derivation in `docs/method.md` 3.3; RCX and RBP from port 3 instead | RCX 54.8 Ohm, RBP 23.2 Ohm against 55.0 and 22.0 Ohm |
| P4 | The hot 1/w^2 line of Re(Z22-Z21) does not give RCI on VBIC (its Re(zbc) does not fall as 1/w^2): a planning prototype read 148 Ohm to 190 Ohm. | RCI from the cold relations | RCI 90.2 Ohm; with every other element at the instance's values the rebuilt Z is closest for RCI near 80 Ohm. Issue 9 found the 40 Ohm above the card's rci are not quasi-saturation and give tauC = -Cbci dRCI (see D20) |
| P5 | alpha0 from the Fig. 7 intercept gave alpha0/(1-alpha0) 49 to 331 against gm/gpi 265 to 812. | alpha0 from the DC gain of the same run; rows alpha0_below_one and beta_vs_instance | worst ratio 1.43 |
| P6 | The swap of Z12 and Z21 in the two-port Y-to-Z conversion changes nothing: the peel is unchanged by a transposition, and the proof converts both sides alike. | fault `z12_z21_exchanged` placed in the bn-open conversion that feeds the paper's steps | see "Faults" below |
| P7 | Sign-off voids a bench run on any error line, so a fault that makes a later step refuse is no catch. | a chain that stops at a failed invariant prints what it measured (the de-embedding residual; RE against the cold Re(Z12) saturation) | see "Faults" below |

## Faults (sign-off plants each in a copy)

| fault | where | caught by | value under the fault |
|---|---|---|---|
| z12_z21_exchanged | `twoport::z2_bn_open` | re_below_cold: the first RE, 204.2 Ohm, lies above the cold Re(Z12) saturation, 83.3 Ohm; the chain stops and prints the margin | re_margin_ohm -120.9 |
| ic_scaled_1000 | `hot::re_lines`, the k Tj/(q Ic) abscissa | re_vs_gm | 98,911% |
| pad_admittance_added | `twoport::deembed_y3` | deembed_open (project row): the open structure through deembed_y3 | 200% of its admittance |
| emitter_length_doubled | `decks/bench.sp.tpl` (value filled in `runs.rs`) | deck_agreement | 1 |

Values from `signoff run signoff/radiohbt.toml` (build/signoff/radiohbt/faults/*/run/.../command.log).
Sign-off names the first failing row of a fault run: for the two faults that stop the chain it names
a row that the stop left unmeasured (w_im_z_linear, cold_saturation); the rows above fail on the
values shown, which the command logs hold.

## Repair: every wiring and emitter count runs to a verdict (issue 6)

Runs named here are `radiohbt-extract run` on the configuration named, on this machine, at the commit
that closes the issue; "scaled by Nx" means the shipped configuration with `nx` and every current
multiplied by Nx.

| id | finding | test or run | what it showed |
|---|---|---|---|
| R1 | A changed wiring resistance stopped the run: a singular-matrix warning inside gmin stepping voided the bench. Cause: at the cold points ngspice's direct Newton iteration, started from the junctions' critical voltages, fails at near-zero current, so every analysis of the 25 cold points (100 of the bench's 159) went through gmin stepping, where some wirings meet a singular matrix before a later method completes. | cold points flag the instance `off` (start from zero junction voltages; equations unchanged), `decks/bench.sp.tpl`; the log scan reads each operating point's stepping sequences in order (`ngspice::tests::a_recovered_gmin_sequence_is_kept_and_counted`, `a_failed_homotopy_fails`, `a_warning_with_no_completion_after_it_fails`, `stepping_rules_just_past_each`, on the real logs of `tests/cases/ngspice/`); each operating point judged on its own terms (`runs::tests::an_operating_point_is_judged_on_its_own_terms`, `terminal_currents_that_do_not_sum_to_zero_fail`, `a_cold_point_off_its_volts_fails_by_name`); kept warnings in report.md (`tests/decks.rs` `kept_warnings_travel_with_a_cache_hit`) | shipped bench log: 100 gmin sequences before, 0 after; figures unchanged to 9.6e-7 relative. Wirings rb/re/rc 5.0/1.5/2.5, 8.0/0.5/1.0, rc 2.2 alone, and rb 10, re 0.2, rc 6 with lb 60 pH: written, worst z_unseen 1.75 %, 1.76 %, 1.76 %, 4.69 %; terminal currents sum to at most 1.8e-15 A over 19 configurations; no warning kept in the shipped configuration's four runs |
| R2 | Nx >= 3 stopped at the pads step: the de-embedding figure read the device's own C-E admittance with bn open, which grows with the junction capacitances. | row `deembed_open` replaces `deembed_residual`: the open structure through `deembed_y3` with the pads found (`pads::tests::the_open_structure_deembeds_to_nothing_and_a_wrong_sign_reads_200_percent`, `..._takes_the_worst_frequency_in_both_orders_...`, `..._refuses_missing_or_garbled_input`); the old figure printed as `device_cce_pct` | shipped: 4.8e-14 % (bound 0.01 %), device_cce 0.0041 %; fault pad_admittance_added reads 200 %. Scaled by Nx with the shipped wiring: Nx 2 written (0 misses); Nx 3 written with 3 misses (5.03 % to 5.40 %); Nx 4 written with 11 of 13 points missing (5.70 % to 7.48 %); Nx 6 all 13 miss (6.66 % to 11.66 %); Nx 8 stops at the hot step (RE + re against kTj/(q Ic): 4 currents in the window); Nx 10 stops at the hot step (RE + re against 1/gm: 4 currents) |
| R3 | Budgets unmet and not on the list; the alter loop never measured against one process per point. | `radiohbt-extract budget CONFIG`; `src/network.rs`: one LU per nodal solve over the non-zero places, no inverse, the condition from a bound off the LU factors (exact below RCOND_MIN), the three ports solved side by side, one step of iterative refinement (bit-for-bit tests against the dense loops); the proof's rebuilt Z reused by the Touchstone files; wrdata numbers by std's f64 parse on the field nom isolates; the cache resolver reads dot lines only | shipped, 8 cores, load about 3, two runs: ngspice 0.688 s and 0.551 s (budget 3 s, met); rest 0.103 s and 0.101 s = 15.0 % and 18.3 % of ngspice (budget 5 %, not met: `budget:rest_share_pct` on the pending list; 20.7 % to 39 % before); cache hit 0.091 s and 0.082 s, median of 5 (budget 0.3 s, met; 0.30 s to 0.34 s before); peak memory 20 MB (met); alter loop against 35 processes of one point: ratio 3.9 and 5.3 (3.1 to 4.2 in earlier runs of the same day). A cache hit's instructions (callgrind) fell from 1,463 M to 329 M; what is left: nodal solves 35 %, cache hashing 24 % (valgrind's software SHA; about 1 % to 3 % in perf), wrdata reading 10 %, deck keys 10 %. Outputs of the shipped configuration byte for byte the same before and after (elements, Touchstone, misses, sign-off figures). CI (`bash .ci/run` on a clean clone, empty HOME, cargo's registry fetched anew): 5 min 20 s held to 2 cores with `taskset -c 0,1` on this machine (budget 30 min on 2 cores; a 2-core machine itself was not run), 3 min 1 s on 8 cores |
| R4 | The pad_admittance_added patch said a specification row must fail. | the patch's first lines name `deembed_open` | sign-off's fault run fails that row on its value |
| R5 | Project-written inputs sat in tests/fixtures. | `tests/cases/wrdata/`, `tests/cases/ngspice/`, `tests/cases/robust/` | `tests/fixtures/` holds only the PCell records |
| R6 | D8 had no case. | see D8 | |
| R7 | Synthetic draws: the substrate step refused networks it could extract, and elements jumped with the cold bias grid; a small B-E grading sent Cbeo 29 % off. | `radiohbt-extract synth` (`src/synth.rs`, docs/method.md section 10); one cold window for every cold point (`cold::tests::the_cold_window_is_the_same_for_every_cold_point`, `known_answer` `moving_the_cold_grid_makes_no_element_jump`); five-point differences in the second pad method (`second_pad_method_is_fourth_order_in_the_step`); the port-3 window by w Rsub Csub from a first estimate (`port3_window_moves_up_for_a_small_rsub_csub_and_holds_five_points_at_least`); Rbci from the intercept of Re(1/zbc) against w^2 | `synth --seed S --draws 6` for S = 1 to 6: 36 of 36 draws ok (element error within twice its prediction, rebuilt Z within 0.18 %); worst element RBP -10.6 % (seed 4), predicted by the port-3 line. `--seed 7 --draws 100`: 100 ok, worst RCI -14.5 %. Shipped: Cbeo 0.2072 fF and Cbco 0.5903 fF against the instance's 0.2071 fF and 0.5900 fF; z_unseen 1.77 % |
| R8 | Robustness cases: twelve wirings, VCB 0 V to 1 V and Nx 1 to 10 scaled by Nx. | `tests/robustness.rs` against the `case:` rows of `signoff/pending` | 5 written (worst 1.68 % to 4.69 %), 2 miss (robust_06 7 of 13, robust_12 4 of 13), 5 stop (robust_01 and robust_04 at the hot 1/gm window, robust_08 and robust_09 at the cold step, see the rows); 12 cases in 4 s to 6 s on 8 cores |
| P8 | The kit's PCell library writes its preprocessed modules to fixed names in the temporary folder, so two geometry draws at once failed. | each draw in a temporary folder of its own (`geometry::tests::draws_side_by_side_do_not_disturb_each_other`, which fails without it) | six draws side by side pass |
| P9 | VCB = 0 V could not be configured (a reverse cold point at VCB was required). | VCB = 0 V is the zero-bias cold point (`config::tests::cold_points_must_be_even_and_hold_the_hot_vcb`) | the shipped configuration at VCB 0 V: written, worst z_unseen 1.64 % |

## Listed misses and open points

- Topology floor: at 2.5 mA with bn open, network (c) reads 3.3026% against the full network's
  3.3031% (the same Z12 entry at 10 GHz, where RBP has no effect); the test bounds only the full
  network at 5%, so this is recorded, not asserted.
- The band from 300 GHz to 1 THz: a configuration with stop = 1e12 fails the hot step (RE + re
  against 1/gm: the local slope holds over 2 currents), because the emitter block's line against
  w^2 spans a band where Re(1/ze) no longer follows w^2; on the pending list.
- Budgets (plan 14): see R3 above; the one unmet stands on `signoff/pending`.
- `showmod`'s resistances are at tnom while the instance runs up to 40.7 K hot at 2.5 mA: the VBIC
  comparison (plan 8.2, not built) will need them at the junction temperature.

## Repair: tests and figures that can't fail (issue 7)

Test names are cargo test names; figures are printed by the tests named (`cargo test --release
--locked NAME -- --nocapture`) on this machine at the commit that closes the issue.

| id | finding | test or run | what it showed |
|---|---|---|---|
| T1 | VBIC's note "The temperature limiting function received NaN." was kept as a warning; ngspice prints it once a process. | the note voids the run wherever it stands, inside a completed stepping sequence too, and on a cache hit (`ngspice::tests::the_temperature_nan_note_voids_the_run`, `a_real_log_with_the_temperature_nan_note_fails`, `a_real_log_with_a_kept_warning_and_no_note_passes`, `a_run_whose_log_holds_the_note_fails_and_is_not_cached`; the shipped bench's log from before the cold points were flagged `off` kept in `tests/cases/ngspice/temperature_nan_bench.log.txt`) | the note comes from the first Newton pass of a cold point's operating point, started from the junctions' critical voltages while the pins sit at -VR: 423 of 575 cold points (23 configurations, each point alone) print it without `off`, none with it; every deck kind of the shipped configuration, the twelve robustness cases and Nx 1 to 10 (96 runs) prints no note. Against runs without `off`: elements move by at most 3.3e-7 relative, z_unseen by 1.9e-6 relative |
| T2 | The thermal share had no second figure, and its values sat 3 times below the plan's. | the twin deck adds DC operating points (free and held device, ±1 mV and ±2 mV, ±0.1 K) and starts its grid at 100 Hz; `tests/decks.rs` `twin_share_against_dc_operating_points`, `twin_share_of_the_device_without_its_wiring`; `runs::tests::second_figure_*`; docs/method.md section 7 | at 100 Hz the twin's share misses the DC points' by 18.98 % to 18.99 % on every entry against derived bounds of 0.040 % to 0.452 %: listed miss `miss:twin_share_vs_dc`. Each Y entry's AC thermal change is -0.5912 of the DC one, -(1-L)/(1+L) for L = 0.2569: ngspice's AC takes the electrothermal loop with the opposite sign of its DC solution; at the grid's start this changes the thermal term's sign and its size by 1e-6, so the rule's figure (0.084 % at 10 GHz) stands. Without the loop (held device against frozen twin) the two agree within 3.8e-5 against bounds of 3.6e-4 to 2.2e-3. The factor of 3: the plan's 26 %, 0.65 %, 0.26 % are the bare device's (25.73 %, 0.649 %, 0.260 % with pads and wiring taken out); the pads and wiring lower abs(Z21/Z11) at 1 GHz by 3.35 against 3.34 for the shares. ngspice takes cth = 1 pF (the card gives 0.429 pF): thermal pole 14.0 MHz |
| T3 | Tj never moved in the known answer. | `known_answer` `ideality_with_the_junction_heating_with_current` (Tj rise = 12 kK/W · Ic · VCE, 0.3 K to 42 K; re = n k Tj/(q Ic) at each point's Tj) | n off by -7.8e-6 % against its bound 3.8e-4 %, intercept -1.6e-4 % against 0.0013 %. Tj dropped from the abscissa: n -0.009 %, intercept +5.4 %; sign turned: -0.018 % and +10.7 %; the test fails on both (24 and 48 times its bound on n). The issue's premise, a 1 % to 2 % move of n, does not hold for a rise proportional to Ic: it adds a near-constant n k Rth VCE/q to re, which moves the intercept |
| T4 | The two current-gain figures had no tests. | `pipeline::gain_figures`; `pipeline::tests::gain_rows_take_the_worst_ratio_either_way_in_both_orders`, `gain_rows_over_no_fit_current_are_absent`, `a_gain_at_or_below_zero_or_not_finite_is_refused_by_bias`, `alpha0_at_or_above_one_gives_its_figure_and_no_ratio`; `report::tests::a_gain_row_at_or_above_alpha0_one_prints_no_gain` | ratios 1.5 and 1/2.1 give 2.1 in both orders; no fit current gives both figures absent; a gain at or below 0 or not finite stops the run naming the bias (before: a NaN alpha0 fell out of the max, a bad gain printed `inf`); alpha0 >= 1 gives alpha0_max that value and no ratio |
| T5 | The interpolation table had equal corners. | `validate::tests::every_table_column_interpolates_in_inverse_ic_with_rbci_open_at_one_current`, `an_element_outside_the_table_that_moves_with_bias_is_refused_by_name` | every column differs at every current, Rbci open at one; each field against its own interpolation in the first, middle and last interval. Swapping any of the 14 pairs of `to_row` entries in a copy fails the new test (the old one caught 4 of 14). An element outside the table that differs between fit currents is now refused by name |
| T6 | `check_all` had no unit test; a configured current with no reference point was left out of z_unseen. | `validate::tests::check_all_compares_fit_currents_off_the_grid_and_unseen_currents_everywhere`, `check_all_refuses_a_configured_current_without_one_reference_point`, `compare_takes_the_worst_of_unequal_errors_per_entry_in_both_orders` | fit currents judged at the off-grid points only (on-grid points carry a 33 % error that would show), unseen at every point; counts and names checked; a current with no reference point, or two, is refused naming it; the on-grid tolerance just inside (0.5e-9) and just past (2e-9) |
| T7 | Limits with no case just past them. | `cold::tests::the_cold_window_takes_w_r_c_just_at_the_ratio_and_refuses_it_just_past`, `the_cold_window_refuses_garbled_figures`; `substrate::tests::the_substrate_window_takes_a_share_just_at_dominance_and_refuses_one_just_under`, `the_substrate_window_refuses_garbled_input` (MIN_W_TAU at 1.001 and 0.999 of 4); `pads::tests::the_chain_goes_past_a_deembedding_residual_just_under_its_bound_and_stops_just_over_it`; `hot::tests::re_just_below_the_cold_re_z12_passes_and_at_or_just_above_it_stops`, `the_re_iteration_stops_on_a_first_re_just_past_the_cold_re_z12`, `the_re_iteration_converges_at_its_last_step_and_not_one_past`; `report::tests::the_re_iteration_line_names_the_cap_or_the_steps` | LOW_FREQ_RATIO 0.1: 0.0999 and 0.1 kept, 0.1001 refused; DOMINANCE 0.5: 0.5 kept, 0.4995 refused; de-embedding 0.0099 % goes on, 0.0101 % stops; RE = r12 - 1 mOhm passes, r12 and r12 + 1 mOhm stop with re_margin_ohm 0 and -0.001; convergence at steps 49 and 50 counted, at 51 no count. Each stop names its figure and limit; robust_08's stop now names the nearest frequency outside the cold window (15.8 GHz, w·R·C 0.1051) |
| T8 | "Y21 at the lowest frequency is about gm", asserting only Re Y21 > 0. | `tests/decks.rs` `bench_run` (`y21_against_gm`) | at 20 uA and 10 GHz Re Y21 7.309e-4 S against gm/(1 + gm RE) 7.328e-4 S (RE: the instance's re 28.52 Ohm plus 1.0 Ohm wiring): -0.261 % within the bound 0.518 % derived from the terms the formula leaves out; RE doubled moves the reference 2.1 % |
| T9 | Bounds set at about twice the error of one data set. | `known_answer` (every element and per-bias bound from `synth::trace`: each cold approximation's effect, their pair interactions, the RE iteration's stop distance and a rounding floor), `error_sources` (each full-run error against the sum of its sources), `cold::tests::second_pad_method_recovers_a_power_law` (against `synth::pad2_truncated`, the five-point stencils' h^4 and h^6 terms in closed form), `a_wrong_re_moves...`, `re_doubled...`; checks through `listed::hold` | all met; worst error/bound 0.999 (per-bias Cbe), 1.000 (Rsub); e.g. Cbeo 4 % → 0.02487 %, RBI per bias 1 % → 0.040 % to 0.115 %, Co, m, phi 3 % → 1.5e-4 %, 4.5e-5 %, 2.2e-5 %. The cold-step elements' bounds equal their errors by construction (they show only that no other source enters); the second pad method's own closed form is the test there. Also derived: `cold::tests::second_pad_method_is_fourth_order_in_the_step` (the errors at h = 0.1 V and 0.05 V against the h^4 and h^6 closed form; Co's error ratio 15.170 against 15.149; was a ratio between 10 and 22), `moving_the_cold_grid_makes_no_element_jump` (every grid's totals from the same window to the last bit; the totals' part of Cbeo and Cbco against the closed form's change, its next term, the rest's share and rounding, largest use 0.091 of the bound; was 10 %), `synth` `tail_repeats_extract_all` (bit for bit; was 1e-9), `closed_form_equals_the_nodal_model` (normwise, within both computations' a-priori rounding: bounds 2.2e-9 to 4.1e-8 against 2.2e-15 measured; was 2e-13, set at twice a measured 9e-14; the a-priori bound is 1e6 to 1e7 times looser than the data), the network's resistor, LU and condition tests and `cold` `resistances_invert_the_cold_relations` (rounding of their operation counts) |
| T10 | Doc figures that differed from the run. | docs/method.md (fixed under issue 6: 30 fit frequencies, 29 mid-points, the grid's end at 281.8 GHz); D15 above | D15 now names the refusal the test makes: configuration 27 °C against SIGNOFF_TEMP 85 |

## The subcircuit and its proof on an emitter follower (issue 8)

Figures from `radiohbt-extract run configs/npn13g2_nx1_typ.toml`, `radiohbt-extract ef --config
configs/npn13g2_nx1_typ.toml` and `signoff run signoff/radiohbt.toml` on this machine at the commit
that closes the issue; docs/method.md sections 6, 11 and 12.

| id | finding | test or run | what it showed |
|---|---|---|---|
| S1 (D10) | alpha0 near 1 magnifies printing error; the writer was not built. | `src/subckt.rs`: `<config>_<corner>.lib`, one section per written bias, 17 significant digits; `read_lib` parses it back strictly; row `playback` (signoff/radiohbt.toml, max 1 ppm): ngspice on the written file against `network::y3` fed the values read back; `tests/subckt.rs` (a value changed in the file, nodes of two elements exchanged, a missing section, header fields, the examples current, the README deck run) | playback worst 2.49e-8 ppm over ten sections, nine entries, 31 points. alpha0's 10th digit moves it 2.28e-3 ppm, its 7th 2.28 ppm (S = 22.8 at 10 GHz): the issue's 10th-digit case is a listed miss, `miss:playback_10th_digit` |
| S2 (second review) | The substrate port, which a cell ties to ground while the emitter moves, was gated by nothing. | z_unseen takes Z13, Z23, Z31, Z32, Z33 of the three-port beside the bn-grounded two-port's four (`validate::tests`, the report's unseen table and misses.txt name the entry) | shipped: no point misses; z_unseen 2.655 % (Z32 at 2.5 mA; 1.769 % on the four old entries); port-3 worst per bias 0.69 % (Z13, 20 uA) to 2.655 % (Z32, 2.5 mA); Z33 0.042 % to 0.335 %. Robustness: robust_02, 05, 07, 10 now miss (mostly Z31, rising to the top of the band; robust_10 also Z33), robust_06 and robust_12 miss at more points; rows on the pending list |
| S3 (D17) | The follower proof could sit outside the proven band, the line could hide the device, bn sat at another voltage. | `decks/ef.sp.tpl`, `src/ef.rs`, `radiohbt-extract ef`; rows `ef_delay`, `ef_bandwidth` (bench `ef`); fault `written_re_scaled` (`tests/faults/written_re_scaled.patch`); `tests/ef.rs`, `tests/measure.rs` | four cases (80 uA and 1.2 mA, two lines): delay errors 0.0006 ps to 0.0154 ps (bound 2 ps), bandwidth errors 0.126 % to 0.398 %; device share 38.5 % to 78.7 %; -3 dB 13.9 GHz to 114 GHz, inside 10 GHz to 281.8 GHz; halving 0.004 % to 0.149 % (bound 1 %); emitter within 2.7 uV of 0 V. Fault: ef_bandwidth 16.02 % (caught); ef_delay margin 1.813 ps (not caught by the delay row). Second figures: a 10-section RC ladder's delay 28.141774 ps against its closed form 28.141773 ps; one RC section's -3 dB 1.591438 GHz against 1/(2 pi R C) 1.591549 GHz |

## The paper's delays and fT, the VBIC comparison, and the report's plots (issue 9)

Figures from `radiohbt-extract run configs/npn13g2_nx1_typ.toml` (report.md, sections on delays,
VBIC and plots) and `signoff run signoff/radiohbt.toml` on this machine at the commit that closes
the stop; docs/method.md sections 13 and 14.

| id | finding | test or run | what it showed |
|---|---|---|---|
| D18 | Eq. (20) with Cbci + Cbcx alone reads tauec about 31 % low; re·Cbe against 1/Ic carries the high-injection knee. | `src/extract/delay.rs`: eq. (20) with Cbci + Cbcx + Cbco at the hot VCB; tauF from re·Cbe against re; eq. (20) proven on the exact network (`known_answer` delay tests: the first-order h21 and Re(Z21) against closed forms, 2e-16) | tauF 0.2143 ps (7 currents, 20 uA to 0.8 mA; the card's tf 0.208 ps, +3.0 %); tauec 6.4865 ps at 20 uA to 0.4171 ps at 2.5 mA against 1/(2 pi fT) 6.5407 to 0.4546 ps (difference 0.028 ps to 0.054 ps). Eq. (20) reads Re(Z21) against 1/w^2: against w^2 the junction conductance (16 nS to 330 nS) held it low up to about 1.5 GHz (0.15 ps against 1.96 ps at 80 uA). On exact inputs eq. (20) exceeds its emitter-block bound at the four lowest synthetic currents by up to 15 % (the transport's own (w tauA)^2 term was not in the bound): listed misses `miss:known_answer:delay_exact_tauec_*` |
| D19 | The delay lines need frequencies below the fit grid at low current. | the delay deck `decks/delay.sp.tpl` (`runs::run_delay`): per fit current 100 MHz to 1 THz, free and frozen twin, the sweep starting where that bias's thermal share over the nine entries passes 0.5 %; fT's window by slope within 0.5 dB/decade of -20, f >= 5 f_beta, abs(h21) >= 10 dB | f_start 100 MHz at 20 uA to 3.98 GHz at 2.5 mA (equal to the thermal twin's at 2.5 mA); roll-off slopes -19.935 to -19.798 dB/decade. Second figure: fT extrapolated 24.33 GHz against the unity crossing of abs(h21) with the pads off, 26.85 GHz (-9.4 %), at the lowest fit current; from about 0.5 mA up the base-collector feed-through holds abs(h21) near 1 past fT, so no crossing stands there |
| D20 | tauC >= 0 sits on the true value; a tiny tauC would write a line that stalls a transient; tau_d was not interpolated. | row `tauc_causal` (least tauC + 3 sigma, min 0); tauD a column of the 1/Ic table (`validate::tests`, every corner different, off the grid in both axes, last interval); tauD = 0 where abs(tauC) < 3 sigma or w_max tauD < 1 mrad | tauC -0.0119 ps at 20 uA to -0.0071 ps at 2.5 mA, sigma 5e-5 to 6e-5 ps: the row fails at -0.01168 ps and stands on the pending list as `radiohbt:spec:tauc_causal`. Cause: the peel's RCI, 91.3 Ohm from the cold step against the card's 51.6 Ohm, gives tauC = -Cbci dRCI (-12.7 fs predicted, -11.9 fs measured at 20 uA); not quasi-saturation (qco = gamm = 0 gives the same), not thermal (the frozen twin gives the same); on the exact network tauC is 0 within rounding. The 40 Ohm come from the network's layout: the bench places the wiring resistors at the device's pins, outside cbeo and cbco, where the section-3 network merges them into RBX, RE and RCX inside Cbeo and Cbco, and VBIC's rs has no element; with both placements the cold relations match the run's to 0.008 Ohm (section 13.8 of docs/method.md; `known_answer` `cold_relations_with_the_wiring_at_the_device_pins`). The fix is a change of the network, not built. tauD = 0 at every fit current. A tauD above 0 is written as the second-order Pade all-pass of exp(-s tauD) in both the nodal model and the template (R, C and controlled sources, no lossless line): playback at tauD 0.05 ps and 0.5 ps 2.4e-14 (tests/network_playback.rs); its phase error at 300 GHz 9.8e-4 rad at 0.5 ps; a 1 ns transient takes 120 time points with tauD 0.05 ps as with 0 (the lossless line took 1684 at 0.05 ps and 2175 at 0.1 fs, not D20's estimated 1e7). The rule sets no upper limit on tauD |
| V1 | The VBIC comparison was not built. | `radiohbt-extract vbic`, bench `vbic` with a stretch row without bound per figure (sign-off's goals bound only the run's figures, and a bench that no row reads is not run, so the issue's goals became stretch rows); `tests/vbic.rs` (showmod reader on committed samples and garbled input, the temperature law against ngspice at 67 °C) | the sums hold where the splits do not: RBX + RBI +1.1 % (RBX +23 %, RBI -5.8 %), Cbci + Cbcx -0.02 % (Cbci -9.3 %, Cbcx +4.0 %); RE less wiring -0.17 % at Tj; Cbe at 0 V -0.006 %; Cbeo +0.06 %, Cbco +0.04 %; tauF +3.0 % |
| V2 | The report had no plots or error histograms. | `src/plot.rs` (plotters, SVG only); `tests/plot.rs` (well-formed SVG, one named series per data set, histogram counts, empty or non-finite sets refused by name) | the shipped run writes the lines, rebuilt against reference Z per entry at three currents, and nine histograms of 467 points each (worst Z32 2.655 %) |

## Integrator documents (issue 16)

| id | finding | test or run | what it showed |
|---|---|---|---|
| I1 | Library and README omitted the sections' VCB and that Rxa's noise rules out `.noise`. | header, short report, README; `tests/subckt.rs` | VCB 0.5 V at the pins written from the configuration; no-noise sentence present |
