# Known-answer test of the extraction

Produced by `cargo test --test known_answer -- --nocapture` (source: `tests/known_answer.rs`; the
tables below are its printed output, rounded). No ngspice run is involved: the data come from the
section-3 network itself, so every element of the answer is known.

## Data

A synthetic element set, every value different, SG13G2-like but not the kit's values:

| element | value | element | value |
|---|---|---|---|
| Cpbe, Cpbc, Cpce | 7.5 fF, 2.5 fF, 5.5 fF | RBX, RE, RCX, RCI, RBP | 33, 27, 60, 45, 19 Ω |
| LB, LE, LC | 28 pH, 13 pH, 22 pH | Rbcx, Rbci | open |
| Cbeo, Cbco | 0.25 fF, 0.5 fF | Ccs | 1.0 fF cold; hot 1.0 fF falling 0.4% a current step |
| Cbe(V) | 2.0 fF (1+V/0.85)^-0.15 | Rsub, Csub | 450 Ω, 18 fF |
| Cbc(V) | 1.3 fF (1+V/0.6)^-0.14, Cbci/Cbcx = 0.375 | | |

- Cold points at reverse volts V = 0, 0.05, ..., 1.2 on both junctions (25 points, the spacing of
  `configs/npn13g2_nx1_typ.toml`): alpha0 = 0, re = 1e15 Ω, RBI = 80 Ω.
- Hot points at 10 currents, 2e-5 A to 2.5e-3 A, log spaced, VCB = 0.5 V (Cbcx, Cbci those at
  V = 0.5): re = n Vt/Ic (1 + Ic/IKF) with n = 1.02, Vt = k·300.15 K/q, IKF = 3 mA; gm = alpha0/re;
  Cbe = 2.6 fF + tauF/re with tauF = 0.25 ps; RBI = 80 Ω/(1 + Ic/1.5 mA); alpha0 = 0.998 with
  ib = ic (1 - alpha0)/alpha0; tauA = re·Cbe, tauD = 0; tj_rise = 0.
- Fit grid `log_grid(10e9, 300e9, 20)` (31 frequencies); three-port Y with the pads in; the open
  structure from `twoport::pad_y2`. `extract_all` gets the cold and hot points in falling order
  (it sorts them itself), area ratio 0.375, vcb 0.5, 27 °C.

The data are computed by a closed form of the section-3 network in the test (intrinsic T as a Z,
the extrinsic and substrate branches stamped and CP eliminated, series elements in Z, shunt
capacitances in Y). It equals the exact nodal model `network::y3` within 9.2e-14 (worst
|ΔY|/|Y| over 4 element sets, cold and hot, at 10 GHz, 95 GHz, 300 GHz and 1 THz; bound 2e-13).
The closed form is used because `network::y3` costs about 11 ms a call in a debug build, and
the data take about 1100 calls.

## Bias-independent elements

Bounds are about twice the error measured on this data; the last column names what sets the
error (figures under "Where the errors come from").

| element | synthetic | extracted | error | bound | approximation |
|---|---|---|---|---|---|
| Cpbe | 7.5 fF | 7.5 fF | -4e-14 % | 1e-12 % | exact relation on the open structure; rounding |
| Cpbc | 2.5 fF | 2.5 fF | +3e-14 % | 1e-12 % | as Cpbe |
| Cpce | 5.5 fF | 5.5 fF | +3e-14 % | 1e-12 % | as Cpbe |
| Cbeo | 0.25 fF | 0.24523 fF | -1.91 % | 4 % | second pad method: O(h²) difference bias at h = 0.05 V (-0.83 % on exact totals), plus the totals' 3e-6 intercept error through the second difference (-1.1 %) |
| Cbco | 0.5 fF | 0.49912 fF | -0.175 % | 0.35 % | second pad method (-0.44 % on exact totals) |
| m (B-E) | 0.15 | 0.14952 | -0.319 % | 0.7 % | second pad method, O(h²) |
| phi (B-E) | 0.85 V | 0.84914 V | -0.101 % | 0.2 % | second pad method, O(h²) |
| m (B-C) | 0.14 | 0.13982 | -0.125 % | 0.25 % | second pad method, O(h²) |
| phi (B-C) | 0.6 V | 0.59945 V | -0.092 % | 0.2 % | second pad method, O(h²) |
| Cbe, cold 0 V | 2.0 fF | 2.00478 fF | +0.239 % | 0.5 % | total less Cbeo: Cbeo's absolute error |
| Cbcx, cold 0 V | 0.94545 fF | 0.94609 fF | +0.067 % | 0.15 % | total less Cbco, split by the ratio |
| Cbci, cold 0 V | 0.35455 fF | 0.35478 fF | +0.067 % | 0.15 % | as Cbcx |
| Cbcx at VCB (hot) | 0.86853 fF | 0.86917 fF | +0.073 % | 0.15 % | as Cbcx |
| Cbci, cold at VCB | 0.32570 fF | 0.32594 fF | +0.073 % | 0.15 % | as Cbcx |
| LB | 28 pH | 27.966 pH | -0.120 % | 0.25 % | w·Im(Z) line, exact on the exact cold RC model; carries the cold RBI and Cbeo errors |
| LE | 13 pH | 12.944 pH | -0.432 % | 0.9 % | as LB |
| LC | 22 pH | 22.018 pH | +0.082 % | 0.17 % | as LB |
| RBX | 33 Ω | 33.010 Ω | +0.029 % | 0.06 % | cold saturations (0.01 %) through the shares ke, kx, ki, which carry the Cbeo, Cbco errors |
| RBI, cold | 80 Ω | 79.315 Ω | -0.857 % | 1.7 % | as RBX (ke +0.24 % from Cbeo dominates) |
| RCI | 45 Ω | 44.314 Ω | -1.53 % | 3 % | as RBX, divided by ki² = 0.039 (-0.55 % with exact shares) |
| RCX | 60 Ω | 59.883 Ω | -0.194 % | 0.4 % | port-3 line Re(Z33-Z23) over the upper third: the substrate branch's 1/w⁴ remainder (w·Rsub·Csub ≥ 4.9 there) |
| RBP | 19 Ω | 19.091 Ω | +0.479 % | 1 % | as RCX |
| RE | 27 Ω | 26.9955 Ω | -0.017 % | 0.035 % | intercept of RE + re against 1/gm; the peel carries the outer errors |
| n | 1.02 | 1.020056 | +0.005 % | 0.012 % | slope of RE + re against kTj/(q·Ic) |
| RE + n·Vt/IKF | 35.7941 Ω | 35.7901 Ω | -0.011 % | 0.025 % | intercept of the paper's kTj/(q·Ic) line: the knee adds n·Vt/IKF = 8.79 Ω to RE there; the 1/gm line keeps it out |

The RE iteration converged in 2 steps (27.0363, 26.9955, 26.9955 Ω). Both 1/Ic lines are
straight on this data (re = n·Vt/Ic + n·Vt/IKF is linear in 1/Ic), so both current windows hold
all 10 currents.

## Per bias

At the lowest and the top current, and the worst over the 10 currents:

| element | synthetic at 2e-5 A | extracted | error | synthetic at 2.5e-3 A | extracted | error | worst of 10 | bound | approximation |
|---|---|---|---|---|---|---|---|---|---|
| RBI | 78.947 Ω | 78.560 Ω | -0.49 % | 30.000 Ω | 29.843 Ω | -0.52 % | -0.52 % | 1 % | hot relations exact on the exact outer network; carries the outer errors (Cbco, Cbcx) |
| re | 1327.9 Ω | 1327.3 Ω | -0.043 % | 19.347 Ω | 19.342 Ω | -0.023 % | -0.043 % | 0.09 % | as RBI |
| Cbe | 2.7883 fF | 2.7931 fF | +0.17 % | 15.522 fF | 15.273 fF | -1.61 % | -1.61 % | 3.2 % | as RBI; grows with current as Cbe's reactance falls toward that of LB, LE and Cbco's share |
| Cbci | 0.32570 fF | 0.32604 fF | +0.11 % | 0.32570 fF | 0.32613 fF | +0.13 % | +0.16 % | 0.32 % | as RBI (Cbco, Cbcx) |
| alpha0 | 0.998 | 0.998 | 0 | 0.998 | 0.998 | +1e-14 % | 1e-14 % | 1e-12 % | ic/(ic+ib) of the operating point: exact |
| tauA | 3.7026 ps | 3.7098 ps | +0.20 % | 0.30030 ps | 0.30086 ps | +0.19 % | +0.20 % | 0.4 % | as RBI (Cbeo) |
| Ccs | 1.0 fF | 0.99998 fF | -0.0017 % | 0.964 fF | 0.96398 fF | -0.0022 % | -0.0022 % | 0.005 % | substrate relations exact on the exact elements; zcp carries the extracted elements' errors |
| Rsub | 450 Ω | 449.78 Ω | -0.050 % | 450 Ω | 449.78 Ω | -0.049 % | -0.050 % | 0.1 % | as Ccs |
| Csub | 18 fF | 17.9988 fF | -0.0067 % | 18 fF | 17.9988 fF | -0.0068 % | -0.0068 % | 0.014 % | as Ccs |

Rbcx comes out open and Rbci open (None) at every current, as in the data.

## Z rebuilt from the extracted elements

`network::y3` of each bias point's extracted elements, bn on the emitter (Z of the upper 2×2
block of Y3), against the synthetic Z, at the 30 log mid-points of the fit grid, 10 currents:

| entry | worst \|ΔZ\|/\|Z\| | bound |
|---|---|---|
| Z11 | 0.084 % | 0.17 % |
| Z12 | 0.072 % | 0.15 % |
| Z21 | 0.175 % | 0.35 % |
| Z22 | 0.052 % | 0.1 % |

## RE doubled in the data

The same set with RE = 54 Ω in the data (not in the extraction): the extracted RE goes from
26.995532 Ω to 53.995062 Ω, a move of 26.999531 Ω against 27 Ω (-0.0017 %; bound 2 %).

## Where the errors come from

Test `step_relations_are_exact_on_exact_inputs`: fed the exact outer network, the hot step returns
RBI, re, Cbe, Cbci, tauA and RE + re; fed the exact cold RC network, the inductance lines return
LB, LE, LC; fed the exact elements, the substrate step returns Ccs, Rsub, Csub; all within
2.5e-13 relative (bound 1e-11). So these steps add no error of their own, and every error in the
tables above enters through the cold step. Test `error_sources` prints each approximation with
every other input exact:

| source | figure |
|---|---|
| cold total capacitances, intercept of C against w² over w·R·C ≤ 0.1 | 2.8e-6 (C_BE), 2.3e-6 (C_BC) worst relative |
| second pad method on exact totals (h = 0.05 V) | Cbeo -0.83 %, m -0.15 %, phi -0.067 %; Cbco -0.44 %, m -0.25 %, phi -0.12 % |
| cold saturations against their low-frequency relations (exact shares) | Re Z11 -0.010 %, Re Z12 -0.0067 %, Re Z22 -0.0037 %, Re(Z22-Z23) -0.0010 % |
| port-3 line Re(Z33-Z23), upper third | -0.098 % |
| shares from the extracted Cbeo, Cbco | ke +0.24 %, kx +0.067 %, ki +0.067 %, ko -0.18 % |
| cold resistances from the data's saturations with exact shares and RE | RBX -0.025 %, RBI -0.0078 %, RCI -0.55 %, RCX +0.11 %, RBP -0.48 % |
| LE with one extracted value in the exact cold model | RBI: -0.32 %, Cbeo: -0.17 % |
| top current, one extracted outer value in the exact outer network | Cbe: LB -0.78 %, LE -0.73 %, Cbco -0.87 %, Cbeo +0.52 %, Cbcx +0.32 %; RBI: Cbco -0.56 %, Cbcx +0.20 % |

The chain: the second pad method sets Cbeo off by -1.9 %: -0.83 % its own O(h²) difference bias,
the other -1.1 % the cold totals' 3e-6 intercept error, which the second difference over
h = 0.05 V lifts that far. Cbeo moves ke by +0.24 %, and through ke the cold RBI (-0.86 %) and RCI (-1.5 %);
the cold model that carries them moves the inductances (LE -0.43 %); the outer network so found
moves the hot elements, most of all Cbe at the top current (-1.6 %), where its reactance is
smallest. The low-frequency cold relations themselves, with their (w·R·C)² terms over the window
w·R·C ≤ 0.1, contribute 0.01 % or less. Even so, Z rebuilt from these elements is within 0.18 % of
the data at every mid-point, far inside the 5 % gate of row z_unseen.

Run time, debug build: 6.0 s (default test threads), 5.7 s with `--test-threads=2`, 10.8 s with
one thread.
