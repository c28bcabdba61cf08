## The topology floor (finding D16)

The exact nodal model (`network::y3`, plan section 6) fed element values taken from the
instance's own operating point, against ngspice's three-port of the same device and wiring at the
same bias: the best each network can do. Data: the bench deck of `configs/npn13g2_nx1_typ.toml`
(npn13G2, Nx = 1, typ, 27 °C, VCB 0.5 V at the device pins, the configuration's wiring), all ten fit
currents, fit grid 10 GHz to 281.8 GHz at 20 points per decade (30 points; the log grid's last
point below the configured 300 GHz stop).

Element values (per bias, from `show` and `showmod`): RBX = rbx + wiring rb, RE = re + wiring re,
RCX = rcx + wiring rc, LB/LE/LC and the pads from the wiring; RBI = 1/gx; RCI = rci; RBP = rbp;
Cbeo = cbeo; Cbco = cbco; Cbcx = cbep; Cbci = cbc; Rbci = 1/gmu (open if gmu <= 0); Rbcx open;
re = 1/(gm + gpi); Cbe = cbe; alpha0 = gm/(gm + gpi); tauA = re·Cbe; tauD = 0; Ccs = cbcp;
Rsub = 300 + 100·Nx, Csub = 23 fF − 1.5 fF·Nx (the kit's npn13G2 subcircuit). `go` is not mapped.

Networks: (a) the paper's: Cbeo = Cbco = 0, RCI merged into RCX (RCI = 1 µΩ), RBP = 1 µΩ,
substrate branch kept; (b) (a) plus Cbeo, Cbco; (c) (b) with RCX and RCI split; (d) (c) plus RBP,
the full section-3 network. Row (d') is (d) with the device parts of RE, RBX, RCX and RCI taken at
the junction temperature Tj = 27 °C + v(xq.t) with the card's exponents (xre −0.42, xrb 0.90,
xrc 0.245, tnom 27 °C; RBP kept, the card gives no xrbp): `showmod` prints these at tnom, while the
self-heated instance runs 1.2 K hot at 80 µA, 7.6 K at 0.5 mA, 12.4 K at 0.8 mA, 18.9 K at 1.2 mA and
40.7 K at 2.5 mA.

Figure: worst |ΔZ|/|Z| per entry over the fit grid, in %; in brackets the frequency of the worst,
GHz. Made by `cargo test --test topology_floor -- --nocapture` (which prints every fit current;
three are shown here). The test asserts (d) within 5% on every entry at every fit current with
`bn` on the emitter; it passes.

`bn` on the emitter (Z = (Y3[1..2, 1..2])⁻¹):

| network | Ic (A) | Z11 | Z12 | Z21 | Z22 | worst |
|---|---|---|---|---|---|---|
| (a) paper | 8e-5 | 7.29 (282) | 11.37 (282) | 11.61 (10) | 7.52 (282) | 11.61 |
| (a) paper | 5e-4 | 8.52 (10) | 9.28 (282) | 13.80 (10) | 11.87 (10) | 13.80 |
| (a) paper | 2.5e-3 | 10.69 (10) | 7.49 (178) | 13.82 (10) | 16.35 (10) | 16.35 |
| (b) (a) + Cbeo, Cbco | 8e-5 | 0.21 (282) | 1.59 (282) | 4.04 (282) | 2.76 (282) | 4.04 |
| (b) (a) + Cbeo, Cbco | 5e-4 | 0.42 (282) | 1.12 (282) | 8.20 (282) | 2.99 (282) | 8.20 |
| (b) (a) + Cbeo, Cbco | 2.5e-3 | 1.92 (18) | 3.30 (10) | 8.80 (282) | 6.16 (10) | 8.80 |
| (c) (b) + RCX/RCI split | 8e-5 | 0.55 (282) | 1.20 (282) | 1.32 (282) | 1.66 (282) | 1.66 |
| (c) (b) + RCX/RCI split | 5e-4 | 0.63 (282) | 1.03 (282) | 1.49 (282) | 1.72 (282) | 1.72 |
| (c) (b) + RCX/RCI split | 2.5e-3 | 1.93 (28) | 3.30 (10) | 3.21 (282) | 1.84 (282) | 3.30 |
| (d) (c) + RBP, full | 8e-5 | 0.53 (282) | 0.61 (282) | 0.66 (282) | 0.24 (282) | 0.66 |
| (d) (c) + RBP, full | 5e-4 | 0.64 (282) | 0.53 (282) | 0.97 (282) | 0.34 (282) | 0.97 |
| (d) (c) + RBP, full | 2.5e-3 | 1.95 (178) | 3.30 (10) | 3.17 (282) | 1.62 (10) | 3.30 |
| (d') (d), resistances at Tj | 8e-5 | 0.52 (282) | 0.60 (282) | 0.64 (282) | 0.23 (282) | 0.64 |
| (d') (d), resistances at Tj | 5e-4 | 0.48 (282) | 0.53 (282) | 0.69 (282) | 0.31 (282) | 0.69 |
| (d') (d), resistances at Tj | 2.5e-3 | 0.48 (282) | 0.48 (282) | 0.74 (282) | 0.38 (282) | 0.74 |

`bn` open (Z = (Y3⁻¹)[1..2, 1..2]):

| network | Ic (A) | Z11 | Z12 | Z21 | Z22 | worst |
|---|---|---|---|---|---|---|
| (a) paper | 8e-5 | 6.97 (282) | 9.52 (282) | 11.84 (10) | 7.71 (10) | 11.84 |
| (a) paper | 5e-4 | 7.99 (10) | 8.75 (282) | 13.79 (10) | 11.89 (10) | 13.79 |
| (a) paper | 2.5e-3 | 10.07 (11) | 8.89 (178) | 13.82 (10) | 16.36 (10) | 16.36 |
| (b) (a) + Cbeo, Cbco | 8e-5 | 0.46 (224) | 0.88 (282) | 1.86 (282) | 0.62 (282) | 1.86 |
| (b) (a) + Cbeo, Cbco | 5e-4 | 1.54 (224) | 1.21 (200) | 3.59 (282) | 2.66 (10) | 3.59 |
| (b) (a) + Cbeo, Cbco | 2.5e-3 | 2.97 (200) | 3.30 (10) | 4.54 (126) | 6.13 (10) | 6.13 |
| (c) (b) + RCX/RCI split | 8e-5 | 0.70 (282) | 0.90 (282) | 0.94 (282) | 0.34 (282) | 0.94 |
| (c) (b) + RCX/RCI split | 5e-4 | 0.80 (282) | 0.70 (282) | 1.12 (282) | 0.43 (282) | 1.12 |
| (c) (b) + RCX/RCI split | 2.5e-3 | 2.09 (224) | 3.30 (10) | 3.14 (282) | 1.63 (10) | 3.30 |
| (d) (c) + RBP, full | 8e-5 | 0.55 (282) | 0.50 (282) | 0.59 (282) | 0.14 (282) | 0.59 |
| (d) (c) + RBP, full | 5e-4 | 0.67 (282) | 0.44 (282) | 0.93 (282) | 0.23 (282) | 0.93 |
| (d) (c) + RBP, full | 2.5e-3 | 2.00 (224) | 3.30 (10) | 3.06 (282) | 1.63 (10) | 3.30 |
| (d') (d), resistances at Tj | 8e-5 | 0.53 (282) | 0.50 (282) | 0.57 (282) | 0.14 (282) | 0.57 |
| (d') (d), resistances at Tj | 5e-4 | 0.50 (282) | 0.44 (282) | 0.66 (282) | 0.22 (282) | 0.66 |
| (d') (d), resistances at Tj | 2.5e-3 | 0.51 (282) | 0.47 (158) | 0.73 (282) | 0.28 (282) | 0.73 |

Worst over all ten fit currents (20 µA to 2.5 mA), in %, beside the planning figures of D16
(npn13G2, Nx = 1, typ, 0.94 mA, VCB 0.4 V, `bn` on the emitter unless said, 10 GHz to 1 THz unless
said; the planning run's wiring and files are not in the repository):

| network | bn on the emitter | bn open | D16 (planning) |
|---|---|---|---|
| (a) paper | 16.35 | 16.36 | 49 |
| (b) (a) + Cbeo, Cbco | 9.13 | 6.13 | 21 |
| (c) (b) + RCX/RCI split | 3.30 | 3.30 | 10.5; 3.3 to 300 GHz; bn open 2.5 |
| (d) (c) + RBP, full | 3.30 | 3.30 | 1.0 |
| (d') (d), resistances at Tj | 0.74 | 0.73 | — |

Differences from the planning figures. The order is the same: at every fit current the worst
error falls with each element that D16 added (one tie, below), and the full network stays within
the 5% bound at every fit current. The figures for (a) and (b) are lower here because the band
stops at 282 GHz, not 1 THz. At the neighbours of D16's 0.94 mA (0.8 mA and 1.2 mA), (c) gives
1.75% and 1.92% with `bn` on the emitter against the planning's 3.3% to 300 GHz, and 1.34% and
1.70% with `bn` open against its 2.5%. The full network (d) gives 1.24% and 1.65% there, above the
planning's 1.0% to 1 THz, and 3.30% at 2.5 mA. Its rise with current comes from two entries: Z12
at 10 GHz, the same in (b), (c) and (d) (0.70%, 1.25%, 2.17%, 3.30% at 0.8, 1.2, 1.8, 2.5 mA), and
Z21 at 282 GHz (1.24% to 3.17% over the same currents). With the device's RE, RBX, RCX and RCI taken
at Tj (row d') both stay below 0.75% at every fit current and both `bn` connections, so the excess
is the tnom values of `showmod` on a self-heated device, not the topology. At 2.5 mA with `bn` open,
(c) comes out 0.0005 points below (d) (3.3026% against 3.3031%), both set by Z12 at 10 GHz, where
RBP does not act; on the other three entries at that point (d) is lower or equal.
