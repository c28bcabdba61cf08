# The method

How radiohbt-extract turns ngspice runs of the kit's `npn13G2` and its wiring into the element values
of the network in the plan's section 3, step by step, in the order of *Stepping Toward Standard
Methods of Small-Signal Parameter Extraction for HBT's* (Sotoodeh et al., IEEE Trans. Electron
Devices 47(6), June 2000; "the paper"). The paper's text on this project's machines lost its
equations and Fig. 1, so each relation is derived here again from the network and cited by the
paper's section, figure and equation number. Every element comes from closed-form relations and
straight-line fits over windows chosen by stated rules; nothing is found by numerical optimisation.
The one loop is the paper's RE iteration.

Figures quoted below without another source are from `radiohbt-extract run
configs/npn13g2_nx1_typ.toml` on this machine (ngspice 45, IHP SG13G2 0.3.0, hbt_typ, 27 °C);
its `report.md` holds every fit.

## 1. Network, ports and names

Nodes B, C, E, S (terminals; S is the substrate pin `bn`), BD, CD, ED (behind the inductances),
B1, B2, E1, C1, C2, CP, S1. Elements: pads Cpbe, Cpbc, Cpce at the terminals; LB, LE, LC; Cbeo
(BD-ED) and Cbco (BD-CD); RBX (BD-B1), RE (ED-E1), RCX (CD-C1), RCI (C1-C2), RBI (B1-B2); Cbcx with
Rbcx (B1-CP), RBP (CP-C1); Cbci with Rbci (B2-C2); the emitter junction re with Cbe (B2-E1), whose
current is ie; the transport source alpha(w)·ie from C2 into B2; Ccs (CP-S1), Rsub with Csub (S1-S).
In code the paper's junction `re` is `rej`, to keep it apart from `RE`.

Every bench and reference run measures the three-port Y (ports base, collector, bn, each against
the emitter). The paper's steps use the two-port with bn open, exactly `Z = (Y3^-1)[1..2,1..2]`: the
substrate branch then carries no current. The proof uses the two-port with bn on the emitter,
`Y3[1..2,1..2]`, as the device sits in a circuit.

## 2. Pads (Section III, first method)

The open deck holds the placed pads alone, so `Cpbe = Im(Y11+Y12)/w`, `Cpbc = -Im(Y12)/w`,
`Cpce = Im(Y22+Y12)/w` hold at every frequency; the mean over the fit grid is taken. Row pad_open
compares them with the placed values (3.9e-14% in the run above). De-embedding subtracts the pad
admittance from the upper block of every three-port.

De-embedding invariant (the project's own, figure `deembed_residual_pct`, goal 0.01%): with bn open
the cold device has no element between collector and emitter (the substrate branch floats), so its
`Im(Y22+Y12)/w` after de-embedding is what is left of Cpce. It reads 0.0041% of Cpce in the run
above; with the pads added instead of subtracted it reads 200%. Past its bound every later step
would rest on a wrong de-embedding, so the chain stops there and prints what it measured.

## 3. Cold HBT (Section III, Figs. 2 and 3, eqs. (7), (8), (13))

### 3.1 The low-frequency cold relations

At a cold point both junctions sit at zero or reverse bias: no transport, and junction resistances
(1e12 Ohm and more) far beyond the capacitances' reactance. Below the network's RC corner
(w·R·C << 1) a port current divides between the capacitances by capacitance ratio alone, and each
series resistance carries a fixed, real share of it. With the resistances taken as shorts, the
capacitances reduce to C_BE = Cbeo + Cbe and C_BC = Cbco + Cbcx + Cbci (no C-E capacitance with bn
open). Let

    ke = Cbe/(Cbe+Cbeo),  kx = Cbcx/C_BC,  ki = Cbci/C_BC,  ko = Cbco/C_BC = 1 - kx - ki.

Port 1 driven, port 2 open: no current crosses the B-C capacitances (VC follows VB), and a share ke
of I1 flows through Cbe, and so through RBX, RBI and RE. Port 2 driven, port 1 open: I2 crosses the
B-C capacitances (shares kx, ki, ko) and returns through the B-E ones (shares ke, 1-ke); RCX carries
kx+ki, RCI ki, RBP kx, RBI ke-ki, RBX ke-ki-kx, RE ke. Port 3 driven (through Ccs into CP), ports 1
and 2 open: as port 2, except that the current enters at CP, so RBP carries ki+ko (from CP to C1)
and RCX ko. The real part of Z_jk is the sum over resistors of R times the product of the shares of
ports j and k, so

    Re Z11       = (RBX + RBI + RE) ke^2
    Re Z12       = RE ke^2 + RBI ke (ke - ki) + RBX ke (ke - ki - kx)
    Re Z22       = RCX (kx+ki)^2 + RCI ki^2 + RBP kx^2 + RBI (ke-ki)^2 + RBX (ke-ki-kx)^2 + RE ke^2
    Re(Z22-Z23)  = RCX (kx+ki) + RBP kx
    Re(Z33-Z23)  = RCX ko + RBP (ki+ko) + Re zsub

These are the paper's cold saturation values (eqs. (7), (8), (13): series resistances weighted by
capacitive division) for the section-3 network. Check against the instance's own values (planning
prototype at zero bias: showmod's resistances plus the wiring, show's capacitances): Re Z11
118.0 Ohm predicted against 118.8 measured, Re Z12 84.0 against 83.3, Re(Z22-Z23) 48.1 against 49.0.

Window: the fit-grid frequencies where `w·Re(Z11)·C_BE <= 0.1` (10 GHz to 28 GHz here, 10 points).
The real parts are fitted against 1/w^2 and the intercept taken, as the paper does where a real part
does not quite settle; row cold_saturation reads the worst residual in percent of the intercept
(0.0042%). The port-3 line Re(Z33-Z23) uses the upper third of the grid in log frequency (96 GHz to
300 GHz), where the substrate branch's real part Rsub/(1+(w Rsub Csub)^2) has fallen as 1/w^2; its
1/w^4 remainder moves that line's intercept by 0.27 Ohm for w Rsub Csub from 4 to 12.4 (0.11 Ohm
from 5), about 1% of the 28.9 Ohm intercept. The substrate step checks w Rsub Csub >= 4 at the
window's start (it found 5.0).

### 3.2 Cbeo and Cbco: the second pad method

The paper's second pad method separates the bias-independent capacitances from the junctions by
the total capacitances against reverse bias. C_BE(V) and C_BC(V) are taken at each cold point (both
junctions at -V) as the w -> 0 intercepts of Im(Y11+Y12)/w and -Im(Y12)/w against w^2 over the
same low-frequency window. With the depletion law C(V) = Co + Cj0 (1 + V/phi)^-m,

    -C'(V) / C''(V) = (phi + V) / (m + 1),

a straight line in V (slope 1/(m+1), intercept phi/(m+1)). First and second central differences
give that ratio at every inner cold point; the line gives m and phi; then C against (1+V/phi)^-m is
a straight line whose intercept is Co. The kit's junctions grade with m near 0.12, so their
capacitance moves only 8.5% from 0 V to 1 V reverse: a plain extrapolation of C(V), or a law fitted
at five points a quarter-volt apart, leaves Co undetermined (a planning prototype found Cbeo
negative that way). The released configuration therefore takes 25 cold points, 0 V to 1.2 V in
steps of 0.05 V (the configuration refuses uneven steps, fewer than 7 points, and no point at the
hot VCB). Result: Cbeo 0.2057 fF (m 0.1199, phi 0.920 V), Cbco 0.5872 fF (m 0.1196, phi 0.557 V); the
instance's own cbeo and cbco are 0.2071 fF and 0.5900 fF (-0.7%, -0.5%). The finite differences'
O(h^2) bias is what remains.

### 3.3 Resistances, the area ratio and port 3

With ke, kx, ki, ko known, the five relations hold six resistances. The paper closes its cold
system (three relations, four unknowns) with a first RE (a DC open-collector value) that the hot
step corrects, and the area ratio for Cbci/Cbcx. Here:

- Cbci/Cbcx is the area ratio from the geometry of the device as simulated (`docs/geometry.md`):
  0.375 from the PCell's BiWind outline at Nx = 1, le 0.9 um, we 0.07 um. The card's CJC/CJEP is
  0.430. Effect on the gate: the run with the bench deck's le doubled (fault emitter_length_doubled)
  took ratio 0.429 and gave z_unseen 2.30% against 1.82% at 0.375.
- RCX and RBP come from port 3: `Re(Z22-Z23)` and `Re(Z33-Z23)` (less its substrate share, see 3.1)
  are two equations in RCX and RBP with determinant ki. The other closure at hand, the paper's
  area rule for the resistances behind the junctions (RBP·Cbcx = RCI·Cbci, as the paper's eq.
  (14) does for the junction resistances), makes the Re Z22 and Re(Z22-Z23) relations dependent
  (Re Z22 - RBI(..) - RBX(..) - RE(..) becomes (kx+ki) times Re(Z22-Z23)), so it can't be used.
- For a given RE: RBX + RBI = Re Z11/ke^2 - RE; then `RBX = [ke(ke-ki)(RBX+RBI) - (Re Z12 - RE ke^2)]/(ke kx)`;
  RCI from Re Z22. A resistance that comes out at zero or below is refused by name.

Result: RBX 35.7 Ohm, RBI(cold) 77.3 Ohm, RCX 54.8 Ohm, RCI 90.2 Ohm, RBP 23.2 Ohm. Against the
instance plus wiring: rbx + 4 = 29.9, rbi 82.1, rcx + 3 = 55.0, rci 51.6, rbp 22.0 Ohm. RCI carries
VBIC's quasi-saturation, whose small-signal resistance is not the card's rci: in a planning
prototype with every other element at the instance's values, the rebuilt Z was closest to the
reference for RCI near 80 Ohm, not 51.6.

### 3.4 Inductances (Fig. 3)

Inductances sit in series at the ports: Z gains `jw [[LB+LE, LE], [LE, LC+LE]]` exactly. The paper
reads LB, LE, LC as slopes of w·Im(Z11-Z12), w·Im(Z12), w·Im(Z22-Z21) against w^2. On this device
the cold RC network adds second-order terms of the same form: an RC impedance term k/(s + sigma)
gives w·Im = -k w^2/(sigma^2 + w^2), a negative inductance k/sigma^2 of a few pH against 15 pH to
30 pH (LB read 27.6 pH for 30 pH placed, in a planning prototype). So the lines are taken on the
difference between the data and the exact nodal model of the cold RC network (inductances zero)
at the current element values: `w·Im(Z - Z_RC)` against w^2 over the whole fit grid. Row
w_im_z_linear reads their worst residual in percent of the fitted range (0.0094%). Result: LB 30.50
pH, LE 14.71 pH, LC 25.16 pH against 30, 15, 25 pH placed. The model term moves with RE and is
recomputed at every step of the RE iteration.

## 4. Hot HBT (Section III, Figs. 4 to 6, eqs. (9), (10))

### 4.1 The exact peel

With the bias-independent outer part known (LB, LE, LC, Cbeo, Cbco, RBX, RE, RCX, the extrinsic
branch Cbcx in series with RBP, and RCI), each hot point's bn-open two-port is peeled exactly: Z
less the series inductances; Y less the Cbeo and Cbco shunts; Z less RBX, RE, RCX; Y less the
extrinsic branch between B1 and C1. Cbcx at the hot points is the split of C_BC at the cold point
whose reverse volts equal the hot VCB (0.5 V), less Cbco (the paper: Cbcx bias independent, the
split by area at low current). What is left is Z = Z_T + diag(RBI, RCI), where the intrinsic T
(emitter block ze = re || Cbe, collector block zbc = Rbci || Cbci, source alpha·ie from C2 into B2)
has, exactly,

    Z_T = [[ze, ze], [ze - alpha zbc, ze + (1 - alpha) zbc]],

so `RBI = Re(Z11 - Z12)`, `ze = Z12`, `zbc = Z22 - Z21 - RCI`, `alpha = (Z12 - Z21)/zbc`: the paper's
eqs. (9) and (10) with the impedance blocks known. Over the fit grid: RBI the mean of Re(Z11-Z12);
re from the mean of Re(1/ze); Cbe the slope of Im(1/ze) against w; Cbci the slope of Im(1/zbc)
against w; Rbci from the mean of Re(1/zbc), open where that is not above zero (the paper: a large
value); the transport time from the slope of Im(1/alpha) against w (single pole, `1/alpha =
(1 + jw tauA)/alpha0`). The paper's Fig. 7 line, 1/|alpha|^2 against w^2, is kept in the report.

### 4.2 alpha0

alpha0 is the common-base DC current gain, the paper's own definition under eq. (A9), taken from
the same run's operating point: Ic/(Ic + Ib). The Fig. 7 intercept extrapolates it from 10 GHz up,
where 1 - alpha0 (about 0.0012 to 0.0021 here) is far below what the band resolves: taken that way,
alpha0/(1 - alpha0) came out 49 to 331 against the instance's gm/gpi of 265 to 812 (second review,
finding 4), while the DC value gives 470 to 854, within a factor of 1.43 (project goal
beta_ratio_worst <= 2, and alpha0_max below 1). With the DC alpha0 the worst unseen error went
from 1.76% (at 20 uA) to 1.82% (at 2.5 mA), and every current below 1.2 mA fell under 1%.

### 4.3 RE (Figs. 4 and 5) and the RE iteration

The paper takes RE as the intercept of RE + re against 1/Ic. On VBIC, re = n Vt/Ic (1 + Ic/IKF)
near the knee, so that line's intercept also holds n Vt/IKF, about 11 Ohm at IKF = 2.25 mA (second
review, finding 1): here its intercept is 38.6 Ohm. RE is therefore the intercept of RE + re
against 1/gm (the instance's gm at each bias, which the bench records), 29.30 Ohm; the instance's
re plus the wiring is 29.52 Ohm. RE + re at each point is RE plus the low-frequency limit of
1/Re(1/ze) (a line against w^2) from the peel. The paper's line against k·Tj/(q·Ic), Tj from the
subcircuit's thermal node, stays: its slope is the ideality n (1.021) and it is row re_line (worst
residual 0.89% of the values); re at the lowest fit current from it, n k Tj/(q Ic), against 1/gm
there is row re_vs_gm (0.98%). Re(Z11-Z12) against the same abscissa is in the report beside it:
it is the base branch and gives no RE.

Window rule (both lines): from the lowest fit current up, while each local slope stays within 2%
of the first (high injection out), at least 5 points. The 1/gm line took 7 currents (20 uA to
0.8 mA), the k Tj/(q Ic) line 6 (20 uA to 0.5 mA).

The iteration: cold resistances and inductances for the RE in force, then the hot line; until RE
moves by less than 1 mOhm, at most 50 steps by count. The first RE is Re(Z12) at the lowest fit
frequency and the top current, less 1/gm there (28.07 Ohm). Every RE the iteration takes must lie
below the cold Re(Z12) saturation (row re_below_cold's invariant: that saturation holds RE plus
shares of RBI and RBX); past it the chain stops and prints re_margin_ohm. Converged in 3 steps.

## 5. The substrate branch (beyond the paper)

With base and collector on the emitter, port 3 sees the branch in series with the rest of the
network seen from CP: `1/Y33 = zsub + zcp` exactly, zcp from the exact nodal model of the elements
already found at that bias. zsub = 1/(jw Ccs) + Rsub/(1 + jw Rsub Csub), so `1/Re(zsub) = 1/Rsub +
w^2 Rsub Csub^2` is a line against w^2 (window: Re(zsub) at least half of |Re(zcp)|, where an error
in zcp weighs little) and `1/Ccs = -w Im(zsub) - w^2 Rsub^2 Csub/(1 + (w Rsub Csub)^2)`. Result at
every fit current: Rsub 386 Ohm to 400 Ohm, Csub 21.3 fF to 21.5 fF, Ccs 1.105 fF to 1.119 fF; the
subcircuit's Rsub is 400 Ohm, Csub 21.5 fF, and show's cbcp about 1.1 fF.

## 6. Proof at unseen points (plan 8.1)

The reference deck runs every fit and unseen current over the fit grid and its log mid-points.
Z rebuilt by the exact nodal model (bn on the emitter, pads in) is compared entry by entry with the
reference deck's Z at the mid-points for the fit currents (29 frequencies each, the end currents
included) and at every frequency for the unseen currents (59 each). Elements at an unseen current
come from its two neighbouring fit currents by linear interpolation in 1/Ic of re and re·Cbe (both
linear in 1/Ic by the paper's Fig. 5), and of RBI, Cbci, 1/Rbci, alpha0, tauA, Ccs, Rsub, Csub.
Row z_unseen is the worst over every checked point not named on the committed pending list (second
review, finding 2), so a new miss fails the row until it is listed by name. Result: worst 1.82%
(Z22 at 2.5 mA); all 10 fit currents written.

## 7. The thermal rule (finding D7)

A twin deck runs the kit's `npn13G2_5t` with 1 F on its thermal node beside the plain npn13G2 at the
top fit current; the dynamic thermal share of each |Zij| is |Zij(free) - Zij(frozen)|/|Zij(frozen)|.
A configuration whose grid starts where the worst share exceeds 0.5% is refused, naming the lowest
frequency from which every share passes. Here: 0.084% at 10 GHz; the lowest passing frequency is
3.98 GHz. (The decks' helper measured 7.7% at 1 GHz and 0.20% at 6.3 GHz for Z11 at 2.5 mA, about a
third of the planning figures 26% and 0.65%; the difference is not explained yet.)

## 8. Known answer and topology floor

See `docs/known_answer.md` (the extraction on a synthetic element set built with the exact model)
and `docs/topology_floor.md` (the network fed with the instance's own operating-point values
against ngspice, finding D16).
