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

De-embedding invariant (the project's own row `deembed_open`, figure `deembed_open_residual_pct`,
bound 0.01%): the open structure's two-port Y, put through the same function that de-embeds every
bench point (`twoport::deembed_y3`, with the pad values just found), must leave nothing: the figure
is the worst |Y_open - Y_pad| / |Y_open| (Frobenius norms) over the grid. It does not depend on the
device behind the pads, so it is zero for a right de-embedding at any emitter count, and it reads
200% with the pads added instead of subtracted. Past its bound every later step would rest on a
wrong de-embedding, so the chain stops there and prints what it measured.

The figure it replaces read the de-embedded cold device's collector-emitter capacitance with bn
open, `Im(Y22+Y12)/w`, against Cpce, on the reasoning that the device has no C-E element there. It
has one: seen with bn open, the star of Cbe, Cbc and the base resistance has a delta with a C-E
branch, Yb·Yc/(Ya+Yb+Yc), which grows with the junction capacitances, so the figure grew with Nx
(0.0576 %, 0.1066 %, 0.4445 % of Cpce at Nx = 3, 4, 8 with the shipped wiring) and stopped
configurations whose de-embedding was right. It is still printed, with no bound, as
`device_cce_pct`.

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
118.0 Ohm predicted against 118.8 measured, Re Z12 84.0 against 83.3, Re(Z22-Z23) 48.1 against 49.0. The differences
are the placed wiring's: the bench puts it at the device's pins, outside cbeo and cbco, where this
network merges it into RBX, RE and RCX (section 13.8; with the wiring at the pins and VBIC's rs the
relations match the run's to 0.008 Ohm).

Window: the fit-grid frequencies where `w·Re(Z11)·(C_BE + C_BC) <= 0.1` holds at every cold point
(each point's capacitance from Im(Y11)/w at its lowest frequency): the intersection of the points'
own windows, which is the zero-bias point's, the one with the largest capacitances. Every cold
point takes the same frequencies (10 GHz to 28 GHz here, 10 points). Each point used to take its
own window; its point count then stepped from one cold bias to the next, and the totals' small
intercept error (about 3e-6 relative) stepped with it, which the second differences of 3.2 divide
by h² (issue 6, item 7; figures in 3.2). The rule is `cold::low_freq_window` (bound
`cold::LOW_FREQ_RATIO` = 0.1, tests at 0.0999, at 0.1 and at 0.1001 with the largest w·R·C at either
point); fewer than 5 frequencies stop the chain with the count, the nearest frequency outside, its
w·R·C and the cold point that sets it.
The real parts are fitted against 1/w^2 and the intercept taken, as the paper does where a real part
does not quite settle; row cold_saturation reads the worst residual in percent of the intercept
(0.0042%).

Port 3. The line Re(Z33-Z23) against 1/w^2 needs the substrate branch's real part
Rsub/(1+(w Rsub Csub)^2) to have fallen as 1/w^2; its 1/w^4 remainder moves the line's intercept by
0.27 Ohm for w Rsub Csub from 4 to 12.4 (0.11 Ohm from 5), about 1% of the 28.9 Ohm intercept. The
window is chosen by that rule, with Rsub·Csub estimated first from the same data
(`cold::port3_line`): with r the intercept of the line over the current window,
`1/(Re(Z33-Z23) - r) = (1 + w^2 (Rsub Csub)^2)/Rsub` is a line against w^2 over the frequencies where
the branch's part is at least r (there an error in r weighs little), and Rsub·Csub =
sqrt(slope/intercept). The window is the upper third of the grid in log frequency and, of it, the
frequencies where w·Rsub·Csub >= 4.4: the substrate step's bound 4 (section 5) with a 10% margin
for the estimate against the hot points' own values. The estimate starts on the upper third and is
made once more on the window it gives (two passes by count); fewer than 5 frequencies are refused by
name. Here the estimate is 8.588 ps; the hot points give 8.589 ps at 20 µA down to 8.240 ps at
2.5 mA (Rsub falls from 400 Ohm to 386 Ohm), the 4% spread the margin covers. The window is the whole
upper third, 100 GHz to 282 GHz, 10 points, and the substrate step finds w Rsub Csub = 5.18 at its
start. Before, the window was always the upper third and the substrate step refused a network
whose w·Rsub·Csub fell below 4 there (Rsub·Csub below 6.4 ps on this grid; 18 of 100 synthetic
draws, section 10).

The window does not go below the upper third. There the rest of the network's share departs from its
low-frequency value as w² (the cold network's (w R C)² terms) and pulls the line's intercept down,
while the branch's 1/w⁴ remainder pushes it up. On the known-answer set of section 8 (Rsub·Csub
8.1 ps), from 100 GHz (the upper third): the rest's share alone -0.61%, the remainder +0.51%, the
line -0.098%; from 79 GHz (w Rsub Csub = 4.0): -0.51% and +0.97%, the line +0.46%; from 10 GHz: the
rest's share alone -0.17%. A window taken down to w Rsub Csub = 4.4 on that set moved Csub past its
known-answer bound (+0.0145% against 0.014%); the remainder taken out with the estimates leaves the
rest's -0.55% alone (RBP -2.8%). The two terms go together; the line stays the largest source of
error left (section 10).

### 3.2 Cbeo and Cbco: the second pad method

The paper's second pad method separates the bias-independent capacitances from the junctions by
the total capacitances against reverse bias. C_BE(V) and C_BC(V) are taken at each cold point (both
junctions at -V) as the w -> 0 intercepts of Im(Y11+Y12)/w and -Im(Y12)/w against w^2 over the
same low-frequency window. With the depletion law C(V) = Co + Cj0 (1 + V/phi)^-m,

    -C'(V) / C''(V) = (phi + V) / (m + 1),

a straight line in V (slope 1/(m+1), intercept phi/(m+1)). Five-point central differences give that
ratio at every cold point with two neighbours on each side; the line gives m and phi; then C against
(1+V/phi)^-m is a straight line whose intercept is Co. The kit's junctions grade with m near 0.12, so their
capacitance moves only 8.5% from 0 V to 1 V reverse: a plain extrapolation of C(V), or a law fitted
at five points a quarter-volt apart, leaves Co undetermined (a planning prototype found Cbeo
negative that way). The released configuration therefore takes 25 cold points, 0 V to 1.2 V in
steps of 0.05 V (the configuration refuses uneven steps, fewer than 7 points, and no point at the
hot VCB; the cold step refuses fewer than 9, which five-point differences and a 5-point line need).
Result: Cbeo 0.2072 fF (m 0.1200, phi 0.920 V), Cbco 0.5903 fF (m 0.1200, phi 0.558 V); the
instance's own cbeo and cbco are 0.2071 fF and 0.5900 fF (+0.04%, +0.04%). With three-point
differences and a window per cold point the same run gave 0.2057 fF and 0.5872 fF (-0.7%, -0.5%).

Why a small grading coefficient sends Co off (issue 6, item 7: B-E grading 0.105 on the
known-answer set gave Cbeo +29%, RBP +27%). Over the sweep u = (1+V/phi)^-m is close to 1 - m L,
L = ln(1+V/phi). A grading off by dm makes the line run against u' = u (1+V/phi)^-dm, close to
1 - (m+dm) L, so its slope is Cj0 m/(m+dm) and its intercept Co + Cj0 dm/(m+dm):

    dCo/Co = (Cj0/Co) dm/m.

The ratio line's slope s = 1/(m+1) gives dm = -(m+1)^2 ds, and an error dC(V) of the totals enters
the ratio mostly through the second difference, ds/s about -dC''/C'' with
C'' = m (m+1) Cj0 (1+V/phi)^-m / (phi+V)^2. So dCo/Co grows as (phi+V)^2 dC''/(Co m^2): as 1/m^2 in
the grading, and as the second difference of the totals' error. A window whose point count steps
between two neighbouring cold points puts a step D into the totals' error, and D/h^2 into its second
difference (h = 0.05 V: 400 D). That was the cause: on the known-answer set with the B-E grading at
0.105, the old rule gave Cbeo +28.8% at h = 0.05 V, and +10%, +22%, -1.7%, -1.1%, -0.9%, -0.7% and
+57% at h = 0.1, 0.0625, 0.0556, 0.0455, 0.0417, 0.0357 and 0.025 V, as the step fell beside a cold
point or not (the cold step of commit 5d40bb2 on the same data, every grid holding 0.5 V and running
to 1.2 V or just below). With one window for every cold point the totals' error is smooth in V, and
the same grids give Cbeo +0.014% to +0.063% for h from 0.025 V to 0.0625 V (+0.33% at 0.1 V, the
five-point truncation); test `moving_the_cold_grid_makes_no_element_jump` (section 8) holds every
grid's totals to one window to the last bit, and the move of the part the totals carry over five of
these grids within the closed form of its depletion-law share plus the rest's share on both grids.

The method's own truncation grows as the grading falls too. Three-point differences bias the ratio
by h^2 (m+2)(m-1)/(12 (phi+V)^2) relative (-5.3e-4 at 0 V for m 0.15, phi 0.85 V, h 0.05 V), which the
line carries into Co by the (Cj0/Co)/m above: on exact totals Cbeo -0.83% at m 0.15 and -1.32% at
m 0.105, Cbco -0.44%. Five-point differences are fourth order (test
`second_pad_method_is_fourth_order_in_the_step`, which holds Co, m and phi at h = 0.1 V and 0.05 V
to the closed form of section 8, "Where the errors come from"): on exact totals Cbeo +0.014% at m 0.15 and
+0.021% at m 0.105, Cbco +0.012%. The paper's method is unchanged: the same ratio line and the same
depletion line, with derivatives of higher order.

### 3.3 Resistances, the area ratio and port 3

With ke, kx, ki, ko known, the five relations hold six resistances. The paper closes its cold
system (three relations, four unknowns) with a first RE (a DC open-collector value) that the hot
step corrects, and the area ratio for Cbci/Cbcx. Here:

- Cbci/Cbcx is the area ratio from the geometry of the device as simulated (`docs/geometry.md`):
  0.375 from the PCell's BiWind outline at Nx = 1, le 0.9 um, we 0.07 um. The card's CJC/CJEP is
  0.430. Effect on the gate: the run with the bench deck's le doubled (fault emitter_length_doubled)
  took ratio 0.429 and gave z_unseen 2.30% against 1.82% at 0.375 (runs at commit 1689b81, before
  the cold window and second pad method of section 3 changed).
- RCX and RBP come from port 3: `Re(Z22-Z23)` and `Re(Z33-Z23)` (less its substrate share, see 3.1)
  are two equations in RCX and RBP with determinant ki. The other closure at hand, the paper's
  area rule for the resistances behind the junctions (RBP·Cbcx = RCI·Cbci, as the paper's eq.
  (14) does for the junction resistances), makes the Re Z22 and Re(Z22-Z23) relations dependent
  (Re Z22 - RBI(..) - RBX(..) - RE(..) becomes (kx+ki) times Re(Z22-Z23)), so it can't be used.
- For a given RE: RBX + RBI = Re Z11/ke^2 - RE; then `RBX = [ke(ke-ki)(RBX+RBI) - (Re Z12 - RE ke^2)]/(ke kx)`;
  RCI from Re Z22. A resistance that comes out at zero or below is refused by name.

Result: RBX 35.9 Ohm, RBI(cold) 77.3 Ohm, RCX 55.4 Ohm, RCI 91.3 Ohm, RBP 22.5 Ohm. Against the
instance plus wiring: rbx + 4 = 29.9, rbi 82.1, rcx + 3 = 55.0, rci 51.6, rbp 22.0 Ohm. RCI reads
about 40 Ohm above the card's rci. This is not VBIC's quasi-saturation: the same card with qco = gamm
= 0 gives the same cold RCI and the same tauC (section 13), and at zero bias gamm = 2.25e-14 leaves
the epi term at 1 to 1e-14 (VBIC's Irci has the small-signal value 1/rci at Vrci = 0, xrci = 0).
Nor is it the closure: on the section-3 network at the instance's own values the cold step returns
RCI 50.95 Ohm (-1.26 %, within its known-answer bound of 1.37 %; test
`cold_closure_on_the_instance_values`). It is the topology (section 13.8): the bench places the
wiring resistances between the inductances and the device's pins, and VBIC's cbeo and cbco sit
between those pins, so rb, re and rc lie outside Cbeo and Cbco, where the section-3 network puts
them inside; and VBIC's RS (1 Ohm) lies in series with the substrate junction. With both put in,
the cold relations of the instance's values match the run's to 0.008 Ohm (port 3 to 0.06 Ohm), and
the closure turns them into RCI 91.0 Ohm against the run's 91.3. The hot peel carries that RCI, and
the delay lines return tauC = -Cbci dRCI from it (section 13), which fails row tauc_causal.

### 3.4 Inductances (Fig. 3)

Inductances sit in series at the ports: Z gains `jw [[LB+LE, LE], [LE, LC+LE]]` exactly. The paper
reads LB, LE, LC as slopes of w·Im(Z11-Z12), w·Im(Z12), w·Im(Z22-Z21) against w^2. On this device
the cold RC network adds second-order terms of the same form: an RC impedance term k/(s + sigma)
gives w·Im = -k w^2/(sigma^2 + w^2), a negative inductance k/sigma^2 of a few pH against 15 pH to
30 pH (LB read 27.6 pH for 30 pH placed, in a planning prototype). So the lines are taken on the
difference between the data and the exact nodal model of the cold RC network (inductances zero)
at the current element values: `w·Im(Z - Z_RC)` against w^2 over the whole fit grid. Row
w_im_z_linear reads their worst residual in percent of the fitted range (0.0103%). Result: LB 30.53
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
against w; Rbci from the intercept of Re(1/zbc) against w^2 (an error dR of the RCI taken off adds
dR w^2 Cbci^2 there, which the slope takes), open (the paper: a large value) unless that intercept
stands clear of three of its standard errors and of the worst residual of the Im(1/zbc) line, what
the outer errors leave in the same admittance (on the known-answer set an error of +0.025% in Cbeo
alone leaves a flat 1.3e-10 S); the transport time from the slope of Im(1/alpha) against w (single
pole, `1/alpha = (1 + jw tauA)/alpha0`). The paper's Fig. 7 line, 1/|alpha|^2 against w^2, is kept
in the report. On the shipped configuration the mean of Re(1/zbc) (0.7 µS to 3.7 µS, mostly the w^2
term dR w^2 Cbci^2 that the peel's RCI error leaves, section 13) gave Rbci 0.28 MOhm to 1.4 MOhm; the intercept is 0.04 µS to 0.33
µS, below the Im(1/zbc) line's residual (0.04 µS to 0.75 µS) at nine fit currents and within three
standard errors of itself at the tenth (20 µA): Rbci open at every fit current.

### 4.2 alpha0

alpha0 is the common-base DC current gain, the paper's own definition under eq. (A9), taken from
the same run's operating point: Ic/(Ic + Ib). The Fig. 7 intercept extrapolates it from 10 GHz up,
where 1 - alpha0 (about 0.0012 to 0.0021 here) is far below what the band resolves: taken that way,
alpha0/(1 - alpha0) came out 49 to 331 against the instance's gm/gpi of 265 to 812 (second review,
finding 4), while the DC value gives 470 to 854, within a factor of 1.43 (project goal
beta_ratio_worst <= 2, and alpha0_max below 1). With the DC alpha0 the worst unseen error went
from 1.76% (at 20 uA) to 1.82% (at 2.5 mA), and every current below 1.2 mA fell under 1% (runs at
commit 1689b81).

### 4.3 RE (Figs. 4 and 5) and the RE iteration

The paper takes RE as the intercept of RE + re against 1/Ic. On VBIC, re = n Vt/Ic (1 + Ic/IKF)
near the knee, so that line's intercept also holds n Vt/IKF, about 11 Ohm at IKF = 2.25 mA (second
review, finding 1): here its intercept is 38.6 Ohm. RE is therefore the intercept of RE + re
against 1/gm (the instance's gm at each bias, which the bench records), 29.31 Ohm; the instance's
re plus the wiring is 29.52 Ohm. RE + re at each point is RE plus the low-frequency limit of
1/Re(1/ze) (a line against w^2) from the peel. The paper's line against k·Tj/(q·Ic), Tj from the
subcircuit's thermal node, stays: its slope is the ideality n (1.021) and it is row re_line (worst
residual 0.90% of the values); re at the lowest fit current from it, n k Tj/(q Ic), against 1/gm
there is row re_vs_gm (0.99%). Re(Z11-Z12) against the same abscissa is in the report beside it:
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

The cold port-3 line (3.1) took its window where w Rsub Csub >= 4.4 by the cold estimate of
Rsub·Csub. This step checks the line's condition with its own values at every hot point: w Rsub Csub
at least 4 (`substrate::MIN_W_TAU`) at the window's start, or the chain stops there by name. Here
the least is 5.18 (2.5 mA, at 100 GHz). The window rule, Re(zsub) at least `DOMINANCE` = 0.5 of
|Re(zcp)|, is `substrate::window`; fewer than 5 frequencies stop the chain with the count, the rule
and the largest share left outside (tests just at and just under 0.5, and at 0.999 and 1.001 of
MIN_W_TAU).

## 6. Proof at unseen points (plan 8.1)

The reference deck runs every fit and unseen current over the fit grid and its log mid-points.
Z rebuilt by the exact nodal model (pads in) is compared entry by entry with the reference deck's
Z at the mid-points for the fit currents (29 frequencies each, the end currents included) and at
every frequency for the unseen currents (59 each). Elements at an unseen current come from its two
neighbouring fit currents by linear interpolation in 1/Ic of re and re·Cbe (both linear in 1/Ic by
the paper's Fig. 5), and of RBI, Cbci, 1/Rbci, alpha0, tauA, Ccs, Rsub, Csub. Row z_unseen is the
worst over every checked point not named on the committed pending list (second review, finding
2), so a new miss fails the row until it is listed by name.

The check refuses, naming the current, a configured fit or unseen current with no reference point
or with two (it is never left out of z_unseen), and a fit reference with no off-grid frequency.
An element that is not a column of the 1/Ic table (the outer elements, tauD) is taken from the
fit currents only when it is the same at all of them; one that differs is refused by name
(`validate::tests`). The two gain figures come from `pipeline::gain_figures`: a gain that is not
finite or is at or below 0 (alpha0, or the instance's gm/gpi) stops the run naming the bias; an
alpha0 at or above 1 is printed as `alpha0_max` (row alpha0_below_one fails) and leaves
`beta_ratio_worst` absent, so beta_vs_instance fails as not measured.

### 6.1 The nine entries

A cell ties the written network's `s` to ground and moves `e`, so the gate takes two sets of
entries, each `|Zrebuilt - Zref|/|Zref|`, worst over the point's frequencies per entry
(`validate::ENTRIES`):

- Z11, Z12, Z21, Z22 of the two-port with bn on the emitter, `(Y3[1..2, 1..2])⁻¹`, as before;
- Z13, Z23, Z31, Z32, Z33 of the three-port Z, `Y3⁻¹` with b, c and s against e (every port open
  but the driven one).

What the port-3 entries see. With port 3 open no current flows in the substrate branch, so the
pin s sits at the potential of node CP: Z31 and Z32 are V(CP)/Ib and V(CP)/Ic with the other ports
open. Driving port 3 with a current puts the branch in series with the source, so Z13 and Z23 do
not depend on Ccs, Rsub or Csub either. Those four gate node CP, that is RBP, Cbcx and how the
collector resistance divides around C1 (RCX, RBP, RCI); Z33 = Ccs in series with Rsub ∥ Csub, plus
the network's driving-point impedance at CP, is the one entry that gates the branch itself.

A point is written only if all nine are within the bound; misses.txt and the report's table name
each point's worst entry. A three-port Y that is singular (|det| of Y scaled by its largest entry
below `twoport::SINGULAR_REL_DET`), holds an entry that is not finite, or inverts to one that is not
(the closed form divides by |det|², which underflows below |det| ≈ 1.5e-154), is refused naming the
point and frequency or the rebuilt side
(`validate::tests::a_singular_three_port_y_is_refused_by_name`).

The tests build a reference whose nine entries are each off by a chosen factor: since the
bn-grounded Z is the Schur complement `Z_A - z_b z_c/Z33` of the three-port Z, a three-port Z with
port-3 entries times (1 + d) and upper block `Zg(1 + d) + z_b' z_c'/Z33'` has both sets as asked.
Their tolerance is the rounding bound of that construction and of the check's inversions, to first
order in U: a sum of products of k entries off by e, each term through s additions, is off by at
most (k e + 3(k-1)U + 2sU) times the permanent of the moduli, so each entry of nalgebra's
closed-form inverse is off by at most ρ(minor)(2e + 5U) + ρ(A)(3e + 12U) + 7U, ρ = perm|M|/|det M|
(`validate::tests::inv_bound`); on the test network this gives 2e-13 relative, 5e-11 percent.

### 6.2 Figures

`target/release/radiohbt-extract run configs/npn13g2_nx1_typ.toml --build build/port3` (commit
bd1b9fa): 13 points checked, none missed; z_unseen 2.655 % (Z32 at 2.5 mA), against 1.769 % (Z22
at 2.5 mA) on the four two-port entries alone.

| bias | two-port worst | port-3 worst | entry |
|---|---|---|---|
| ic=2e-5 | 0.315 % | 0.690 % | Z13 |
| ic=4e-5 | 0.349 % | 0.692 % | Z13 |
| unseen ic=5.7e-5 | 0.441 % | 0.759 % | Z13 |
| ic=8e-5 | 0.385 % | 0.710 % | Z13 |
| ic=1.6e-4 | 0.449 % | 0.759 % | Z13 |
| ic=3e-4 | 0.573 % | 0.834 % | Z13 |
| ic=5e-4 | 0.645 % | 0.905 % | Z13 |
| unseen ic=6.2e-4 | 0.852 % | 0.906 % | Z13 |
| ic=8e-4 | 0.706 % | 0.972 % | Z13 |
| ic=1.2e-3 | 0.781 % | 1.024 % | Z13 |
| ic=1.8e-3 | 1.100 % | 1.556 % | Z32 |
| unseen ic=2.1e-3 | 1.380 % | 2.022 % | Z32 |
| ic=2.5e-3 | 1.769 % | 2.655 % | Z32 |

Z33, the branch's entry, stays within 0.042 % to 0.335 %. Z13 rises with frequency to its worst at
the top of each point's grid (266 GHz at the fit currents, 282 GHz at the unseen ones). Z32 at the
top currents is worst at the lowest mid-point (2.66 % at 10.6 GHz at 2.5 mA) and falls to 0.74 % at
266 GHz: with the base open, V(CP)/Ic at low frequency follows the current gain, and of single
elements scaled alone (the scan of 6.3), 1 - alpha0 and RCI move it most.

### 6.3 The robustness cases

With the five entries in the gate (`cargo test --release --locked --test robustness`, 12 cases,
rows `case:` of `signoff/pending`), four cases that were written now miss, and two that missed
miss at more points; the stops are as before. The error against frequency, the scans of one
element at a time (scaled by 10^(k/40), k = -40 to 40, the rest as extracted, against the same
reference data) and the twin's three-port shares below come from a one-off scan with the
library's functions on the same runs, not kept in the repository:

- robust_02 (Nx 3), robust_05 (Nx 6), robust_07 (Nx 2), robust_10 (Nx 9), written before with
  two-port worsts 2.71 %, 3.73 %, 1.68 %, 4.69 %, now miss 11, 12, 12 and 9 of 13 points, mostly on
  Z31 (5.1 % to 10.2 %; robust_05 from 7.2 mA on Z32, 6.3 % to 8.7 %), worst at the top of the band
  (Z31 grows with frequency to 200 GHz to 280 GHz). Z31 does not depend on the substrate branch
  (6.1); of single elements scaled alone, RCI, RCX and RBX lower it most (robust_02 at 1.71e-4 A:
  RCI × 0.1 gives 2.0 %), so the error is in the collector resistance's division around C1 and CP.
  robust_10 also misses on Z33 at its three top currents (16.2 mA to 22.5 mA; 5.4 % to 6.8 % at 10.6
  GHz, falling below 0.5 % above 40 GHz); the twin's thermal share of Z33 (at the top fit current)
  is below 0.001 %, and no single element of the branch brings the 22.5 mA point under 6 % (Csub ×
  0.94: 6.18 %).
- robust_06 (Nx 9) misses 12 of 13 points (7 before), robust_12 (Nx 5) 9 of 13 (4 before); the new
  misses are on Z32 (robust_06 from 1.44 mA, robust_12 from 0.8 mA): flat at low frequency (3 % to
  9 %, rising with current) with a peak near a zero of Z32 at 190 GHz to 210 GHz (robust_12 111 %
  at 10.5 mA), where RCX scaled up by 6 % to 19 % helps most.
- robust_03 (Nx 2) and robust_11 (Nx 1) stay written: worst 3.402 % (Z21) and 2.625 % (Z32).

The method holds RCX and RCI fixed over bias (from the cold step, section 3.3) while VBIC's
quasi-saturation makes the epi resistance depend on bias; the bn-grounded two-port of those four
cases stays within 5 % with it, the port-3 entries, which read node CP, do not. What would fix it:
RCI (or the RCX/RCI split) per bias as a column of the 1/Ic table, taken from port 3 at each hot
point as the substrate branch is. For robust_10's Z33 no single element of the branch fits, so its
topology at those currents is in question (a conductance across Ccs is one candidate, not tried).
Neither is built; the misses stand on the pending list.

## 7. The thermal rule (finding D7)

A twin deck runs the kit's `npn13G2_5t` with 1 F on its thermal node beside the plain npn13G2 at the
top fit current; the dynamic thermal share of each |Zij| is |Zij(free) - Zij(frozen)|/|Zij(frozen)|,
bn on the emitter, and of the three-port's port-3 entries Z13, Z23, Z31, Z32, Z33 (the nine
entries z_unseen judges, section 6). A configuration whose grid starts where the worst share exceeds 0.5% is refused,
naming the lowest frequency from which every share passes. Here: 0.084% at 10 GHz (Z11); the lowest
passing frequency is 3.98 GHz. The twin's grid runs from start/1e8 (100 Hz here) to the top of the
fit grid; the deck solves its operating points with reltol 1e-9, vntol 1e-12 V, abstol 1e-15 A.

Figures in this section are printed by `cargo test --release --locked --test decks twin --
--nocapture` (tests `twin_run_thermal_share_falls_with_frequency`,
`twin_share_against_dc_operating_points`, `twin_share_of_the_device_without_its_wiring`), at 2.5 mA,
Nx = 1, typ, 27 °C.

### 7.1 The thermal pole as ngspice takes it

`showmod` gives rth = 11352 K/W and cth = 1.000 pJ/K. The card's expression gives cth = 0.429 pJ/K
at Nx = 1, but ngspice's VBIC setup raises any cth below 1 pF to 1 pF when rth is given, so the pole
is f_th = 1/(2 pi rth cth) = 14.0 MHz (time constant 11.4 ns), not the plan's 33 MHz and 4.9 ns. The
electrothermal loop gain at fixed port voltages, L = rth dP/dT from the held device's DC points at
±0.1 K, is 0.257. It moves the pole of Y to f_th (1 - L) = 10.4 MHz and that of Z to f_th (1 - L)
|det Ydc / det Yheld| = 120 MHz; det Ydc / det Yheld = -11.5, so with current-driven ports the loop
is unstable at DC (a right-half-plane pole): Z11 from the DC points is -20.3 kOhm against 658 Ohm
with the temperature held.

### 7.2 Second figure: the DC operating points

The same deck ends with DC operating points about the bias: the free device's VB and VC stepped by
±h and ±2h (h = 1 mV), and a third copy, `npn13G2_5t` with its thermal node on a DC source at the
free device's temperature rise (held), stepped alike. Central differences give the free device's Y
at DC, Ydc, and the held device's, Yheld. At 100 Hz, 8.4e-7 of the Z pole's frequency and 9.6e-6 of
the Y pole's, the thermal node follows the bias fully, so the twin's share there and the share of
Zdc against the same frozen Z must agree within the bound derived in `runs::thermal_second`: the
central differences' error, O(h²) in closed form for the steepest junction current (2.49e-4 of each
Y entry, checked on the data against the term that steps h and 2h measure) plus ngspice's Newton
stop, carried through the inverse, and the free network's change from DC to 100 Hz (the thermal
pole's distance f_low/f_z, the electrical part by the frozen Z's imaginary part). Each entry's bound
lies below half its share, so it catches a factor of 2.

| 100 Hz | Z11 | Z12 | Z21 | Z22 |
|---|---|---|---|---|
| twin share (AC) | 2576.1% | 149.16% | 90.51% | 92.15% |
| share from the DC points | 3179.8% | 184.12% | 111.71% | 113.74% |
| \|AC - DC\| / DC | 18.99% | 18.99% | 18.98% | 18.98% |
| its bound | 0.336% | 0.452% | 0.040% | 0.051% |
| held DC Z against frozen AC Z | 2.8e-5 | 4.5e-6 | 3.8e-5 | 3.3e-5 |
| its bound | 2.2e-3 | 3.6e-4 | 4.4e-4 | 8.9e-4 |

Without the loop the two simulations agree: the held device's DC Z meets the frozen twin's AC Z
within its bound on every entry. The free device's DC change of Y, Ydc - Yheld, is the rank-one form
u v^T / (g (1 - L)) of one thermal node (u = dI/dT, v = dP/dV of the held device, g = 1/rth) within
6.0e-5. The twin's shares miss the DC ones by 19% on every entry, far past the bound; the case stays
in as `miss:twin_share_vs_dc` on `signoff/pending`.

The cause is ngspice's AC analysis, not the comparison: on every Y entry the twin's thermal change
Re(Yac - Yfrozen) is -0.5912 of the DC one, which is -(1 - L)/(1 + L) for L = 0.2569 to four digits.
ngspice 45's AC takes the electrothermal loop with the opposite sign of its DC solution, -u v^T / (g
(1 + L) + j w cth) where the DC points give +u v^T / (g (1 - L)). (The same ratio, with each
configuration's own L from 0.058 to 0.370, held within 1e-4 on eleven of the twelve robustness
configurations of tests/cases/robust/, in a run of `runs::run_twin` and `runs::twin_second_figure`
on each; on robust_03 the comparison stops at its premise, the free device's Y12 bending more within
the 1 mV step than the steepest junction's, 3.98e-4 against 2.49e-4. The plan's emitter-follower
probe, section 2, saw the same as a thermal term of the right size and the wrong sign.) For the rule
this changes the sign of the thermal part and not its size: at the start, f/f_th = 713, w cth dwarfs
g (1 ± L), and the magnitudes of the two forms differ by 2 L (f_th/f)² = 1e-6 of the thermal term.
The share, a magnitude, stands; a thermal branch valid to DC (D7's later goal) would have to be
checked against the DC points, not the AC twin.

### 7.3 The factor of 3 against the planning figures

The plan's figures for the frozen twin at 2.5 mA are 26% at 1 GHz, 0.65% at 6.3 GHz and 0.26% at 10
GHz. This configuration's twin gives, for Z11: 7.70%, 0.200%, 0.084%. Neither the entry (Z11's share
is the largest at each of these frequencies), nor bn (open instead of on the emitter: 8.41%, 0.218%,
0.090%), nor the current (both 2.5 mA) makes up the factor. The placed wiring does: the same twin
with pads and series wiring taken out gives 25.73%, 0.649% and 0.260%, the planning figures to their
last digit, so those were taken on the bare device.

Why the wiring moves the share so much: Z11 is taken with the collector port open, so a base current
i1 swings the collector by Z21 i1 and the device takes Ic Z21 i1 more power; above the pole the
junction heats by that over j w cth and its VBE moves by dVBE/dT at fixed currents: share(Z11) ≈
|dVBE/dT| Ic |Z21/Z11| / (w cth). The pads' 9 fF on the collector node (Cpce with Cpbc) take |Z21|
at 1 GHz from 87.4 kOhm to 32.8 kOhm, and the series wiring and pads raise |Z11| from 99.8 Ohm to
125.3 Ohm: |Z21/Z11| falls from 875.5 to 261.6, a factor of 3.35, against 3.34 for the shares at 1
GHz. (At 6.3 GHz and 10 GHz the shares' ratio is 3.24 and 3.10 against 3.36 for |Z21/Z11|: the
one-line form holds best at 1 GHz.) rth drops out here: above the pole the junction's thermal
impedance is 1/(w cth), so the share on the fit grid scales with 1/cth (the 1 pF that ngspice takes,
7.1) and not with rth; rth, through L, sets the low-frequency share of 7.2.



## 8. Known-answer test of the extraction

Produced by `cargo test --release --locked --test known_answer -- --nocapture --test-threads=1`
(source: `tests/known_answer.rs`; the tables below are its printed output, rounded). No ngspice
run is involved: the data come from the section-3 network itself, so every element of the answer
is known.

### Data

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
- Fit grid `log_grid(10e9, 300e9, 20)` (30 frequencies, 10 GHz to 281.8 GHz); three-port Y with the pads in; the open
  structure from `twoport::pad_y2`. `extract_all` gets the cold and hot points in falling order
  (it sorts them itself), area ratio 0.375, vcb 0.5, 27 °C.

The data are computed by the library's generator `radiohbt_extract::synth` (`Set::data`), the one
`radiohbt-extract synth` draws with (section 10): a closed form of the section-3 network
(`synth::y3_closed`: intrinsic T as a Z, the extrinsic and substrate branches stamped and CP
eliminated, series elements in Z, shunt capacitances in Y). The test holds the fixed set and the
checks. It equals the exact nodal model `network::y3` within 2.2e-15 normwise (worst
‖ΔY‖₂/‖Y‖₂ over 4 element sets, cold and hot, at 10 GHz, 95 GHz, 300 GHz and 1 THz), against
bounds of 2.2e-9 to 4.1e-8 derived from the two computations' rounding: the nodal solve's
(elimination's backward error γ₃ₙ·|L||U| with its 26 unknowns and the growth of its factors, times
1/rcond, the solve's own condition figure, up to 3070; `network::y3_solve_figures`), which sets
them, and the closed form's five inversions (3·n·κ·2^-53 each, κ of each matrix inverted; up to
4.2e-12).
The closed form is used because `network::y3` costs about 11 ms a call in a debug build, and
the data take about 1100 calls.

### Bounds

Every bound of this section is derived from the approximation that sets the error, never from the
error measured on this data (they were, up to commit 42652d7: about twice the errors measured
before the fixes of issue 6, item 7). The steps after the cold step return exact inputs to
rounding (test `step_relations_are_exact_on_exact_inputs`), so each error enters through the cold
step's four approximations (`synth::SOURCES`): the cold totals (intercepts of C against w² over
w·R·C ≤ 0.1), the second pad method's five-point differences, the cold saturations (Re Z11,
Re Z12, Re Z22, Re Z23 against 1/w²) and the port-3 line Re(Z33-Z23). `synth::trace` runs the
steps after the cold step from cold states with none, one and two of the sources in, the rest
exact: the run with none gives the steps' own error e0, each source k its effect d_k (its run less
the run with none), each pair its interaction e_ij. The full run's error is e0 + Σ d_k + Σ e_ij +
terms of third and higher order. The bound of an element is

    Σ |d_k|  +  2 Σ |e_ij| + stop + floor  +  stop + floor

- Σ |d_k|: every source at its full size, whatever their signs.
- 2 Σ |e_ij|: the interactions, and as much again for the third and higher orders, which fall
  faster than the second (the largest relative error among the cold step's quantities, RBP's and
  RCI's 0.6 %, sets how fast).
- stop: each run stops its RE iteration when RE moves by less than RE_TOL; its last RE lies within
  |q|/(1-|q|)·|last move| of its fixed point, q the slope of the iteration's map RE → next RE there
  (a central difference, 1.57e-3 here), and the element moves by its slope in RE times that
  (`synth::trace`, stop_pct, summed over all 12 runs).
- floor: rounding, 90·κ·2^-53 relative, for the 10 solves of size n ≤ 3 from the elements to a
  figure (each a backward error of about 3·n·2^-53, Higham ch. 9, times the condition number);
  κ = 370 is the largest condition number of the data's three-port Y, so the floor is 3.7e-12
  relative.
- stop + floor again: e0 is not taken from its run but bounded, since the steps are exact.

Exact relations have their own rounding bounds: the pads (n + 5·(C + 2·Cpbc)/C)·2^-53 for a mean
over n = 30 frequencies of Im(Y)/w with Cpbc cancelling, alpha0 3·2^-53. For the cold-step
elements (Cbeo to Cbci at VCB) the sum is exact by construction (the second pad method on the
data is its truncation part plus its totals' part, and the junction capacitances follow
linearly), so their rows check that nothing else enters; the truncation part is held to its closed
form under "Where the errors come from", the totals' part is the exact network's w²-intercept error
(2.8e-6 relative at worst) carried through the method. A bound that the data exceed stays in as a
listed miss (`listed::hold`, a row `miss:known_answer:NAME` on `signoff/pending`); none does.

Command for every figure of this section: `cargo test --release --locked --test known_answer --
--nocapture --test-threads=1` (tables printed by the tests named below), on the commit that
changed this section.

### Bias-independent elements

Test `known_answer_every_element`. The last column names the source that dominates (figures under
"Where the errors come from").

| element | synthetic | extracted | error | bound | what sets it |
|---|---|---|---|---|---|
| Cpbe | 7.5 fF | 7.5 fF | -4.2e-14 % | 4.3e-13 % | exact relation on the open structure; rounding |
| Cpbc | 2.5 fF | 2.5 fF | +3.2e-14 % | 3.9e-13 % | as Cpbe |
| Cpce | 5.5 fF | 5.5 fF | +2.9e-14 % | 4.4e-13 % | as Cpbe |
| Cbeo | 0.25 fF | 0.250062 fF | +0.02487 % | 0.02487 % | second pad method: truncation +0.0139 %, totals' part +0.0109 % |
| Cbco | 0.5 fF | 0.500084 fF | +0.01686 % | 0.01686 % | truncation +0.0118 %, totals' part +0.0051 % |
| m (B-E) | 0.15 | 0.150007 | +0.00470 % | 0.00470 % | second pad method |
| phi (B-E) | 0.85 V | 0.850000 V | +2.3e-5 % | 0.00135 % | second pad method (its two parts cancel) |
| m (B-C) | 0.14 | 0.140013 | +0.00907 % | 0.00907 % | second pad method |
| phi (B-C) | 0.6 V | 0.600012 V | +0.00201 % | 0.00201 % | second pad method |
| Cbe, cold 0 V | 2.0 fF | 1.99994 fF | -0.00279 % | 0.00279 % | total less Cbeo: Cbeo's absolute error |
| Cbcx, cold 0 V | 0.94545 fF | 0.94539 fF | -0.00659 % | 0.00659 % | total less Cbco, split by the ratio |
| Cbci, cold 0 V | 0.35455 fF | 0.35452 fF | -0.00659 % | 0.00659 % | as Cbcx |
| Cbcx at VCB (hot) | 0.86853 fF | 0.86847 fF | -0.00724 % | 0.00724 % | as Cbcx |
| Cbci, cold at VCB | 0.32570 fF | 0.32568 fF | -0.00724 % | 0.00724 % | as Cbcx |
| LB | 28 pH | 28.0002 pH | +0.00054 % | 0.0057 % | w·Im(Z) line, exact on the exact cold RC model; saturations and second pad method, opposite signs |
| LE | 13 pH | 12.9998 pH | -0.00157 % | 0.0057 % | as LB |
| LC | 22 pH | 22.0001 pH | +0.00026 % | 0.0015 % | as LB |
| RBX | 33 Ω | 32.9957 Ω | -0.0129 % | 0.0376 % | cold saturations (-0.025 %) through the shares |
| RBI, cold | 80 Ω | 79.9984 Ω | -0.0020 % | 0.0130 % | as RBX |
| RCI | 45 Ω | 44.7816 Ω | -0.485 % | 0.607 % | port-3 line (-0.546 %) through RCX and RBP, divided by ki² |
| RCX | 60 Ω | 60.0834 Ω | +0.139 % | 0.143 % | port-3 line (+0.112 %) through the 2×2 solve (determinant ki) |
| RBP | 19 Ω | 18.8910 Ω | -0.574 % | 0.582 % | port-3 line (-0.485 %) |
| RE | 27 Ω | 26.99996 Ω | -0.00016 % | 0.0014 % | intercept of RE + re against 1/gm; exact on the exact outer network |
| n | 1.02 | 1.0200000 | -7.9e-6 % | 3.8e-4 % | slope of RE + re against kTj/(q·Ic) |
| RE + n·Vt/IKF | 35.7941 Ω | 35.7940 Ω | -0.00012 % | 0.00096 % | intercept of the paper's kTj/(q·Ic) line: the knee adds n·Vt/IKF = 8.79 Ω to RE there; the 1/gm line keeps it out |

The RE iteration converged in 2 steps (27.0363, 26.9999, 26.99996 Ω). Both 1/Ic lines are
straight on this data (re = n·Vt/Ic + n·Vt/IKF is linear in 1/Ic), so both current windows hold
all 10 currents.

### Per bias

At the lowest and the top current; each bound is that element's at that current.

| element | error at 2e-5 A | bound | error at 2.5e-3 A | bound | largest error/bound of 10 | what sets it |
|---|---|---|---|---|---|---|
| RBI | +0.0402 % | 0.0404 % | +0.0874 % | 0.115 % | 0.996 (2e-5 A) | hot relations exact on the exact outer network; cold saturations |
| re | +0.0122 % | 0.0135 % | +0.0055 % | 0.0114 % | 0.906 (2e-5 A) | as RBI |
| Cbe | -0.0038 % | 0.0038 % | +0.0699 % | 0.130 % | 0.999 (2e-5 A) | as RBI; grows with current as Cbe's reactance falls toward LB, LE and Cbco's share |
| Cbci | -0.0061 % | 0.0079 % | -0.0065 % | 0.0086 % | 0.772 (58 µA) | second pad method (Cbco) |
| alpha0 | 0 | 3.3e-14 % | +1.1e-14 % | 3.3e-14 % | 0.334 | ic/(ic+ib) of the operating point: exact; rounding |
| tauA | -0.0028 % | 0.0036 % | -0.0086 % | 0.0096 % | 0.898 (2.5 mA) | second pad method (Cbco, Cbeo) |
| Ccs | -0.00051 % | 0.00055 % | -0.00016 % | 0.00037 % | 0.923 (2e-5 A) | substrate relations exact on the exact elements; zcp carries the port-3 line |
| Rsub | -0.0519 % | 0.0519 % | -0.0526 % | 0.0530 % | 1.000 (2e-5 A) | as Ccs |
| Csub | -0.0065 % | 0.0065 % | -0.0064 % | 0.0067 % | 0.998 (58 µA) | as Ccs |

Rbcx comes out open and Rbci open (None) at every current, as in the data (4.1: the intercept of
Re(1/zbc) stays below the Im(1/zbc) line's residual).

### Z rebuilt from the extracted elements

Test `rebuilt_z_at_the_mid_points`: `network::y3` of each bias point's extracted elements, bn on
the emitter (Z of the upper 2×2 block of Y3), against the synthetic Z, at the 29 log mid-points of
the fit grid, 10 currents. Bound at each point, frequency and entry: T + T² + floor, T the sum over
the 23 elements of |Z with that element moved by its bound (tables above) - Z| / |Z| (first order,
in magnitude), T² the products of two such changes (second order).

| entry | worst \|ΔZ\|/\|Z\| | largest error/bound | bound there | largest bound |
|---|---|---|---|---|
| Z11 | 0.0052 % | 0.572 | 0.0077 % | 0.044 % |
| Z12 | 0.0051 % | 0.510 | 0.0088 % | 0.038 % |
| Z21 | 0.0153 % | 0.550 | 0.0171 % | 0.101 % |
| Z22 | 0.0052 % | 0.476 | 0.0064 % | 0.037 % |

### RE doubled in the data

Test `re_doubled_in_the_data_moves_the_extracted_re`: the same set with RE = 54 Ω in the data (not
in the extraction): the extracted RE goes from 26.999956 Ω to 53.999980 Ω, a move of 27.000024 Ω
against 27 Ω (error 2.4e-5 Ω). Bound: the two runs' RE errors, each within its own bound (the
doubled set traced on its own data): 0.0014 % of 27 Ω plus its bound of 54 Ω, 7.0e-4 Ω.

### Junction heating

Test `ideality_with_the_junction_heating_with_current`: the set with the junctions hot, Tj =
300.15 K + Rth·Ic·VCE at each hot point (Rth = 12 kK/W, of the order of npn13G2 at Nx = 1, not its
value; 0.31 K at 20 µA to 42.2 K at 2.5 mA), re = n·k·Tj/(q·Ic) at that Tj and no knee (IKF open),
so that the paper's k·Tj/(q·Ic) line is straight with slope n and intercept RE. Extracted: n
1.01999992 (-7.8e-6 %, bound 3.8e-4 %), intercept 26.999956 Ω (-1.6e-4 %, bound 0.0013 %), the
bounds from this set traced on its own data. With the rise proportional to Ic, re is n·k·T/(q·Ic)
plus the near-constant n·k·Rth·VCE/q (about 1.4 Ω), so the same ordinates against k·T/(q·Ic) with
the rise dropped, or with its sign turned, move n by -0.0090 % and -0.018 % (24 and 48 times its
bound) and the intercept by +5.4 % and +10.7 %; the test asserts both. The same faults put into a
copy of `hot::re_lines` fail the test on n.

### The cold grid moved

Test `moving_the_cold_grid_makes_no_element_jump` runs this set, and this set with the B-E grading
at 0.105, with the cold step h = 0.5/k V for k = 8 to 12 (20 to 29 points to 1.2 V or just below).
Error in % (B-E grading 0.105):

| h (V) | points | Cbeo | Cbeo, totals' part | Cbco | RBX | RCI | RCX | RBP | LE |
|---|---|---|---|---|---|---|---|---|---|
| 0.0625 | 20 | +0.063 | +0.0126 | +0.032 | -0.0038 | -0.430 | +0.165 | -0.656 | +0.0042 |
| 0.0556 | 22 | +0.045 | +0.0124 | +0.022 | -0.0107 | -0.465 | +0.148 | -0.602 | +0.0022 |
| 0.0500 | 25 | +0.033 | +0.0125 | +0.015 | -0.0154 | -0.489 | +0.136 | -0.565 | +0.0010 |
| 0.0455 | 27 | +0.027 | +0.0124 | +0.012 | -0.0178 | -0.501 | +0.130 | -0.546 | +0.0003 |
| 0.0417 | 29 | +0.023 | +0.0123 | +0.009 | -0.0193 | -0.509 | +0.126 | -0.533 | -0.0002 |

Every element moves smoothly with h (the five-point truncation, as h⁴), and the totals' part of
Cbeo and Cbco (the method on the data less the method on the exact totals of the same grid) stays
within 2 % of itself. The test holds every grid's totals to the h = 0.05 V grid's window to the
last bit (a window per cold point breaks that), and the part's move from h = 0.05 V to a bound
from its sources: the totals' error splits into a change of the depletion law (fitted on the
h = 0.05 V grid by the law's first-order changes in Co, Cj0, phi and m, the same on every grid)
and a rest. On a power law every grid returns the law's parameters but for the truncation, so the
law's share moves only as the closed form `synth::pad2_truncated` does (Cbeo's share +1.06023e-2 %
to +1.06029e-2 % over the five grids at grading 0.15, the closed form within its next term and
rounding); the rest, which no law holds, is what each grid's two lines sample differently (3 % of
the part for Cbeo at grading 0.15, 11 % at 0.105) and moves the part by at most its share on
both grids. The bound is the closed form's change, its next term and rounding, the rest's share
on both grids and their interaction (below 1.2e-7 %); the moves reach 0.091 of it (Cbeo at
h = 0.0417 V, grading 0.15). With a window per cold point that part was
-1.08 %, -1.21 %, -1.34 %, -1.20 %, -1.31 % for the known-answer grading (h = 0.05, 0.0625, 0.0556,
0.0455, 0.0417 V) and +30 %, +25 %, +0.012 %, +0.012 %, +0.012 % with the grading at 0.105 (3.2).

### Where the errors come from

Test `step_relations_are_exact_on_exact_inputs`: fed the exact outer network, the hot step returns
RBI, re, Cbe, Cbci, tauA and RE + re; fed the exact cold RC network, the inductance lines return
LB, LE, LC; fed the exact elements, the substrate step returns Ccs, Rsub, Csub; all within
2.5e-13 relative (bound: the rounding floor, 3.7e-12). So these steps add no error of their own,
and every error in the tables above enters through the cold step. Test `error_sources` prints each
approximation with every other input exact:

| source | figure |
|---|---|
| cold total capacitances, intercept of C against w² over w·R·C ≤ 0.1 | 2.8e-6 (C_BE), 1.6e-6 (C_BC) worst relative |
| second pad method on exact totals (h = 0.05 V) | Cbeo +0.0139 %, m +0.0023 %, phi +0.0007 %; Cbco +0.0118 %, m +0.0061 %, phi +0.0020 % |
| cold saturations against their low-frequency relations (exact shares) | Re Z11 -0.010 %, Re Z12 -0.0067 %, Re Z22 -0.0037 %, Re(Z22-Z23) -0.0010 % |
| port-3 line Re(Z33-Z23), upper third | -0.098 % |
| shares from the extracted Cbeo, Cbco | ke -0.0031 %, kx -0.0065 %, ki -0.0065 %, ko +0.017 % |
| cold resistances from the data's saturations with exact shares and RE | RBX -0.025 %, RBI -0.0078 %, RCI -0.55 %, RCX +0.11 %, RBP -0.48 % |
| LE with one extracted value in the exact cold model | RBI: -0.0008 %, Cbeo: +0.0021 % |
| top current, one extracted outer value in the exact outer network | Cbe: LB +0.0035 %, LE -0.0026 %, Cbco +0.084 %, Cbeo -0.0068 %, Cbcx -0.032 %; RBI: Cbco +0.054 %, Cbcx -0.019 % |

The second pad method's part has a closed form (`synth::pad2_truncated`). With u = phi + V, the
five-point differences are D1 = C' - h⁴C⁽⁵⁾/30 - h⁶C⁽⁷⁾/252 and D2 = C'' - h⁴C⁽⁶⁾/90 - h⁶C⁽⁸⁾/1008;
a power law has C⁽ᵏ⁺¹⁾/C' = (m+1)···(m+k)·u⁻ᵏ and C⁽ᵏ⁺²⁾/C'' = (m+2)···(m+k+1)·u⁻ᵏ, so the ratio
-D1/D2 is u/(m+1)·(1 + k4·(h/u)⁴ + k6·(h/u)⁶ + ...), k4 = (1-m)(m+2)(m+3)(m+4)/45,
k6 = (1-m)(m+2)(m+3)(m+4)(m+5)(m+6)/336; both lines of the method are then taken exactly. The h⁶
term is k6/k4·(h/u)² of the h⁴ term, at most 1.7 % here, and the terms beyond fall at that rate,
so the departure of the method from the closed form to h⁶ is bounded by the h⁶ term's own effect
plus the rounding of the second difference ((16/3)·C/(h²C'') of 2^-53, carried to m by (m+1)/m and
to Co by Cj0/(Co·m), `synth::pad2_rounding`):

| second pad method, exact totals | error | closed form to h⁴ | to h⁶ | bound on the departure |
|---|---|---|---|---|
| Co (B-E) | +0.0139293 % | +0.0137675 % | +0.0139276 % | 1.6e-4 % |
| m (B-E) | +0.0023088 % | +0.0022825 % | +0.0023085 % | 2.6e-5 % |
| phi (B-E) | +6.8446e-4 % | +6.7732e-4 % | +6.8439e-4 % | 7.1e-6 % |
| Co (B-C) | +0.0118106 % | +0.0115784 % | +0.0118065 % | 2.3e-4 % |
| m (B-C) | +0.0060868 % | +0.0059693 % | +0.0060847 % | 1.2e-4 % |
| phi (B-C) | +0.0019910 % | +0.0019555 % | +0.0019904 % | 3.5e-5 % |

(The same closed form holds `second_pad_method_recovers_a_power_law` in `src/extract/cold.rs`:
Co 0.3 fF, Cj0 1.7 fF, phi 0.7 V, m 0.3, 21 points; errors +0.0085640 %, +0.0026396 %,
+0.0013907 % against +0.0085616 %, +0.0026389 %, +0.0013904 % to h⁶, departures within 1.5e-4 %,
4.5e-5 %, 2.2e-5 %, where it held 3 % before.) The port-3 line's -0.098 % has no such closed form
here: the substrate branch's own remainder past its 1/w² asymptote, -Rsub/((wτ)²(1 + (wτ)²)),
moves the intercept by +0.51 %, and the rest of the network seen from port 3, not constant in the
upper third, by -0.61 %.

Each element's full-run error against the sum of its sources (`synth::trace`, table printed by
`error_sources`): the departure err - (e0 + Σ d_k) is the pairs' interaction Σ e_ij to within 6e-7
% at every element (the third and higher orders), and stays within 2 Σ |e_ij| + stop + floor at
every element, at most 0.50 of it (Csub at 0.29 mA, where the pairs' terms share one sign). e0,
the steps' own error, stays within stop + floor everywhere (largest, RCI: 7.3e-7 %). The largest
departures sit in the substrate step (Rsub -4.6e-4 %, Csub +9.6e-5 % from 0.17 mA up): there the
full run's substrate window (Re(zsub) ≥ `DOMINANCE`·|Re(zcp)|) holds 17 frequencies, to 63.1 GHz,
where the exact elements' holds 16, to 56.2 GHz; a window that moves is not smooth in the sources,
and the pairs' terms carry it here.

The chain: the second pad method sets Cbeo and Cbco within 0.025 %, so the shares are right to
0.02 % and the cold resistances carry mostly their own sources: the cold saturations (RBX, RBI)
and the port-3 line (RCX, RBP and, through Re Z22 divided by ki², RCI). The outer network so found
moves the hot elements by less than 0.09 %, and Z rebuilt from these elements is within 0.016 % of
the data at every mid-point.

Run time, release build: 1.5 s with one thread (the traces of three sets, 12 runs each of the steps
after the cold step).

## 9. The topology floor (finding D16)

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

## 10. Synthetic draws as a score

`radiohbt-extract synth --seed S --draws N` (source `src/synth.rs`) draws N section-3 networks,
builds their exact data with the generator of section 8, runs `extract::extract_all` on each and
prints, per draw: the drawn values; a table of every element with its error, the error the paper's
approximations predict for that draw, their ratio and the largest source; the rebuilt Z's worst
error per entry at the 29 log mid-points (bn on the emitter, every hot point); the worst element;
and a verdict. A summary line closes the run. It is a score, never a gate: no test asserts it.
Draws run side by side, one a thread (`-j N`, all cores when not given), and print in draw order;
the output does not depend on N.

### The draws

A splitmix64 stream (Steele, Lea and Flood; `synth::SplitMix64`, checked against the published
words for seed 1234567) seeded with S gives, set after set and in the order of the table, each
quantity as lo + (hi - lo)·u with u the top 53 bits of a word times 2^-53: integer arithmetic and
one rounded multiply-add, so a seed gives the same draws on every machine. `--seed 1 --draws 6` and
`--seed S --draws 1` for S = 1 to 6 are different draws (the first draw of seed 1 is shared). Every
quantity is drawn on its own, uniformly in its range (`synth::RANGES`); each range brackets the
kit's npn13G2 at Nx = 1 with the project's wiring (sections 3 to 5) and the set of section 8:

| quantity | range | quantity | range |
|---|---|---|---|
| Cpbe | 3 fF to 12 fF | Cje0 (Cbe at 0 V) | 1.5 fF to 2.6 fF |
| Cpbc | 1 fF to 5 fF | phi B-E | 0.75 V to 1.0 V |
| Cpce | 2 fF to 10 fF | m B-E | 0.10 to 0.20 |
| LB | 15 pH to 40 pH | Cjc0 (Cbcx + Cbci at 0 V) | 0.9 fF to 1.6 fF |
| LE | 8 pH to 25 pH | phi B-C | 0.5 V to 0.75 V |
| LC | 12 pH to 35 pH | m B-C | 0.10 to 0.20 |
| Cbeo | 0.15 fF to 0.35 fF | area ratio Cbci/Cbcx | 0.30 to 0.45 |
| Cbco | 0.35 fF to 0.75 fF | RBI at the cold points | 55 Ω to 110 Ω |
| RBX | 20 Ω to 45 Ω | RBI knee current (RBI/(1 + Ic/Irb) hot) | 1 mA to 3 mA |
| RE | 18 Ω to 36 Ω | ideality n | 1.00 to 1.05 |
| RCX | 40 Ω to 80 Ω | IKF | 1.5 mA to 4 mA |
| RCI | 30 Ω to 90 Ω | Cbe depletion part, hot | 2.0 fF to 3.5 fF |
| RBP | 12 Ω to 30 Ω | tauF | 0.15 ps to 0.35 ps |
| Rsub | 300 Ω to 700 Ω | alpha0 | 0.997 to 0.999 |
| Csub | 12 fF to 25 fF | Ccs at the cold points | 0.7 fF to 1.4 fF |
| | | Ccs fall a current step | 0 to 0.6 % |

Not drawn: the thermal resistance (0: every junction at the ambient temperature), the bias plan of
section 8 (cold points 0 V to 1.2 V in steps of 0.05 V; 10 currents
2e-5 A to 2.5e-3 A at VCB 0.5 V; 27 °C; 10 GHz to 281.8 GHz at 20 points a decade), the cold junction
resistance 1e15 Ω, tauD = 0, Rbcx and Rbci open. The hot laws are those of section 8: re = n Vt/Ic
(1 + Ic/IKF), Cbe = (hot depletion part) + tauF/re, tauA = re·Cbe, alpha0 from ic and ib.

### The prediction

Each approximation source of section 8 ("Where the errors come from") is evaluated on the draw's
own data with every other input exact, and carried to the elements by the steps after the cold step
(`synth::tail`: first RE, the RE iteration, the 1/Ic lines, the peel and the substrate branch at
every hot point, in the order of `extract_all`; test `tail_repeats_extract_all` holds it to
extract_all to the last bit on a draw's own cold state and the points de-embedded with the pads
extract_all found). The cold state each run starts from is exact
(totals from the depletion laws, Cbeo, Cbco, m and phi of the draw, the saturated real parts from
the relations of 3.1 with the exact shares), with the parts of some sources put in, each as its
own change to that state (`synth::cold_with`), so that all four together give the draw's own cold
state:

1. cold totals: the draw's extracted totals, and Cbeo, m, phi (both junctions) moved by the second
   pad method on those totals less the method on the exact totals;
2. second pad method: the method on the exact totals less the exact values;
3. cold saturations: the draw's extracted Re Z11, Re Z12, Re Z22, Re Z23;
4. port-3 line: the draw's extracted Re(Z33-Z23) intercept.

Shares, RCX, RBP and the split at VCB follow from each state by `cold::shares_and_port3`, as in the
extraction. `synth::trace` runs the state with no source in (its error e0: the steps' own, the RE
iteration's stop and rounding), each source alone (its effect d_k, the run less the run with none)
and each pair (the interaction e_ij), and bounds the RE iteration's stop in every run (section 8,
"Bounds"). An element's predicted error is e0 + Σ d_k (first order); section 8 holds the known
answer to that sum within 2 Σ |e_ij| + stop + floor. A per-bias element is scored on its worst
error over the hot points against its worst predicted error over the same points: where its error
changes sign with current, the first-order sum near the crossing says nothing (seen: tauA
+8.3e-4 % against -4.5e-5 % predicted, where the worst over the currents was +0.123 % against
+0.123 %).

Verdicts: "miss" when an element's |error| is past 2 |predicted| + 1e-8 % (the rounding of exact
relations: pads, alpha0), or the rebuilt Z is past 5 % (the z_unseen gate) at a mid-point, or the
prediction could not be made; "stop" when a step refuses the draw (the message is printed); "ok"
otherwise. A NaN is never a pass. The factor 2 is the score's, not a test bound: no test asserts a
draw. Tests (`src/synth.rs`): the generator's words and determinism, the ranges (2000 draws inside
their ranges and reaching both ends), the miss rule just past twice the prediction in both signs,
the Z gate just past 5 %, the worst element and entry in either order, garbled sets stopping by
name, and one draw's printed errors against extract_all run directly on the same draw.

### Scores

`--seed S --draws 1` for S = 1 to 6, before the fixes of 3.1, 3.2 and 4.1 (commit 5d40bb2) and after
(commit 7efc2a7; the same code at c2ac1f8):

| seed | verdict before | worst element before | worst Z before | verdict after | worst element after | worst Z after |
|---|---|---|---|---|---|---|
| 1 | ok | RCI -2.34 % | Z21 0.089 % | ok | RBP -1.32 % | Z21 0.024 % |
| 2 | ok | RCI -4.58 % | Z21 0.101 % | ok | RCI -3.30 % | Z21 0.055 % |
| 3 | ok | RCI -5.36 % | Z21 0.069 % | ok | RBP -5.42 % | Z21 0.114 % |
| 4 | ok | RBP -5.09 % | Z21 0.180 % | ok | RBP -3.63 % | Z21 0.090 % |
| 5 | ok | RCI -3.47 % | Z21 0.061 % | ok | RCI -2.94 % | Z21 0.069 % |
| 6 | ok | RBP +1.93 % | Z21 0.106 % | ok | RCI +0.165 % | Z21 0.0065 % |

`--seed 1 --draws 6`: before, 3 ok and 3 stop (draw 4 at the pads step, the de-embedded cold device
keeping 0.0125 % of Cpce against the bound 0.01 %; draws 5 and 6 at the substrate step, w Rsub Csub
2.43 and 3.41 at the start of the upper third); worst element RCI -8.94 % (draw 2), worst Z 0.24 %
(Z21, draw 3). After, 5 ok and 1 stop (draw 4, the same pads stop); worst element RCI -7.68 %
(draw 2), worst Z 0.108 % (Z21, draw 2). `--seed 7 --draws 100`: before, 73 ok, 27 stop (18 at the
substrate step, 9 at the pads step), worst element Cbeo +28.2 % (m B-E 0.122, the window step of
3.1), worst Z 2.64 %; after, 91 ok, 9 stop (the 9 at the pads step), worst element RCI -14.5 %
(draw 97, Rsub·Csub 4.6 ps: the port-3 window from 158 GHz), worst Z 0.21 %.

Every draw's errors are what the four sources predict: the worst element's error over its prediction
lies within 0.991 to 1.007 before and 0.99993 to 1.00007 after, over the 100 draws of seed 7.
After the fixes the largest source of the worst element is the port-3 line in 89 of the 91 draws that
ran (before: port-3 line 35, second pad method 20, cold totals 18 of 73); it reaches RBP and RCI
through the 2×2 solve with determinant ki and Re Z22 divided by ki² (3.1, 3.3).

At commit 68e02bc, with the prediction e0 + Σ d_k above (`radiohbt-extract synth --seed 7 --draws
100 -j 4`, 9.8 s on 4 threads; `--seed S --draws 1` for S = 1 to 6 and `--seed 1 --draws 6`): no
draw stops at the pads step any more. Seeds 1 to 6 give the "after" column above unchanged; seed 1,
6 draws: 6 ok, worst element RCI -7.68 % (draw 2), worst Z 0.108 % (Z21, draw 2); seed 7, 100
draws: 100 ok, worst element RCI -14.49 % (draw 97), worst Z 0.230 % (Z21, draw 18, one of the
draws that stopped at the pads step before). The worst element's error over its prediction lies
within 0.99998 to 1.00022, and its largest source is the port-3 line in 98 of the 100 draws, the
cold saturations in 2.

## 11. The written library and its playback (plan 8.3, finding D10)

`src/subckt.rs` writes `<config>_<corner>.lib` into the run's out folder: one `.lib` section per
fit current that passed z_unseen, named from its current (`ic20u`, `ic1m2`, `ic2m5`), each one
subcircuit `c b e s` of the section-3 network from decks/network.sp.tpl with every value at 17
significant digits. The transport is alpha(w) ie = alpha0 P(j w tauD) ie/(1 + j w tauA), as the
nodal model has it (`network::alpha`): Fie copies ie (sensed by Vie) into 1 Ohm || tauA farads, and Gt
takes alpha0 times that voltage out of c2 into b2. Where tauD is above zero it passes first through P,
the second-order Pade all-pass of exp(-s tauD), P(s) = (1 - s tauD/2 + s^2 tauD^2/12)/(1 + s tauD/2 +
s^2 tauD^2/12), written as linear R, C and controlled sources (Gdi to Rdt: a band-pass node of 6 S,
tauD farads and a gyrator inductance of tauD/12 henry gives B = (s tauD/2)/(1 + s tauD/2 +
s^2 tauD^2/12), and P = 1 - 2B); so the nodal model and ngspice hold the same rational alpha, and no
element sets a transient's step of its own (finding D20): on a 1 ns transient of a section with
tauD = 0.05 ps, 120 time points, as many as with tauD = 0 (tests/network_playback.rs), where the
former lossless line (Td, TD = tauD) took 1684, and 2175 at TD = 0.1 fs (ngspice-45, the same deck;
the review's estimate of 1e7 steps for the latter did not show). |P| = 1; its phase is -w tauD + (w tauD)^5/720 +
O((w tauD)^7): at 300 GHz, the shipped configuration's top, 9.8e-4 rad at tauD = 0.5 ps (w tauD =
0.94 rad; the first-order all-pass's 0.062 rad would alone pass the 5 % gate) and 1.0e-8 rad at
0.05 ps. The delay rule (section 7 of the plan, src/extract/delay.rs) matches the first two Taylor
terms of alpha, which P holds as exp(-s tauD) does, and sets no upper limit on tauD: with m = 0,
tauD = T - sqrt(K) is at most T/2 (at tauC = 3 tauB), and P's phase error at 300 GHz passes
4.3e-3 rad (a twelfth of the gate) above tauD = 0.68 ps and 0.026 rad at 1 ps. Every section of the
shipped configuration has tauD = 0 (tauC is negative at every fit current). The header names the command, configuration, corner, temperature, the VCB at
npn13G2's own pins at which every section holds (the configuration's `[bias] vcb`), kit and
ngspice, what the network is for and is not (no DC model, no noise model), and each section's
worst unseen-point error.

Playback (row `playback`): ngspice runs each section, loaded from the written file, in the
three-port bench of the template (b, c, s against e) on the reference grid, and its Z is compared
with `network::y3` fed the values that `subckt::read_lib` reads back from the file, at the 29 log
mid-points and both ends of the fit grid. Worst over the nine entries, the 31 points and the ten
sections: 2.49e-8 ppm (ic20u; bound 1 ppm), from `radiohbt-extract run
configs/npn13g2_nx1_typ.toml` (report.md, section "Library and playback") and sign-off's extract
bench.

How much a printed digit moves it (`tests/subckt.rs`
`one_digit_of_alpha0_in_the_file_against_the_values_read_back`): the entries' sensitivity to
alpha0, S = (dZ/Z)/(dalpha0/alpha0), reaches 22.8 at 2.5 mA (Z32 at 10 GHz; every other element
below 1), so one unit in alpha0's 10th significant digit (1.0e-10 relative) moves playback by
2.28e-3 ppm and one unit in its 7th digit by 2.28 ppm. The issue's case "a 10th-digit change moves
the figure past 1 ppm" does not hold on this device; it stands as `miss:playback_10th_digit` on the
pending list. It takes the 8th digit (4.4e-8 relative) to pass 1 ppm; six printed digits (a
rounding of up to 5e-7 relative) would move it by up to some 11 ppm at 10 GHz by this S (D10's
150 ppm is at 1 GHz, where S is larger; not run here).

## 12. The emitter follower with an RC line (plan 8.4, finding D17)

`decks/ef.sp.tpl`, run by `src/ef.rs` (`radiohbt-extract ef --config CONFIG`, and inside every
`run`): the configuration's npn13G2 with its placed wiring, the collector on a supply, the emitter
on an ideal current source from -1.5 V, the base driven from a 50 Ohm source; the supplies and base
level set from the bench's operating point at the same fit current, so that the emitter sits at
0 V, the device at its fit current with VCB 0.5 V at its pins, and bn (s on ground) at the bench's
collector-substrate voltage. The emitter drives a 10-section RC line into a load. Five circuits
alike in every other line: (a) the full VBIC netlist, (b) its frozen-thermal twin (npn13G2_5t,
thermal node on 1 F), (c) the written section from the written file, (d) a unity VCVS from the base
node (the ideal follower), (h) circuit (a) with the step halved.

Figures: the 50 % delay of a 1 mV step rising in 2 ps (`measure::delay_50`; the transient's step
set by ngspice's truncation-error test, trtol 1 and chgtol 1e-20 C, capped at 5 ps: the delays lie
within 5.1e-5 ps of a run at a fixed 0.01 ps step, and within 2.4e-4 ps of the former fixed 0.05 ps
step; settled values at
200 ps: the slowest electrical tail, about 13 ps, has fallen below 1e-6 of the step, and 200 ps is
1.8 % of the thermal time constant 11.4 ns that ngspice takes, section 7.1); the -3 dB frequency of
V(out)/V(in) (`measure::bandwidth_3db`) against the gain at 1 GHz, 70 times above the thermal pole,
where the follower's own thermal share |H(a) - H(b)|/|H(b)| is measured (0.0024 % to 0.015 %, bound
0.5 %), because ngspice 45's AC takes the thermal loop with the wrong sign below the pole (7.2).
Refused, naming the case: an operating point off target, the halved step moving the delay by more
than 1 % (a large-signal part of at most 2 % of the delay, under half the row's 5 %), a -3 dB
frequency outside the proven band (10 GHz to 281.8 GHz), a device share of the delay,
1 - d(d)/d(a), below 30 %.

Cases: fit currents 80 uA and 1.2 mA; lines short (100 Ohm, 5 fF, load 5 fF) and long (300 Ohm,
10 fF, load 5 fF). From `radiohbt-extract ef --config configs/npn13g2_nx1_typ.toml` (delays in ps,
-3 dB in GHz; error of (c) against (a)):

| case | delay (a) / (c) / (b) / (d) | error (bound 2 ps) | -3 dB (a) / (c) / (b) | error | device share | halving |
|---|---|---|---|---|---|---|
| 80 uA, short | 3.3219 / 3.3274 / 3.3219 / 0.7066 | 0.0055 | 19.840 / 19.874 / 19.839 | 0.171 % | 78.7 % | 0.131 % |
| 80 uA, long | 6.9521 / 6.9675 / 6.9520 / 2.3828 | 0.0154 | 13.865 / 13.885 / 13.864 | 0.148 % | 65.7 % | 0.149 % |
| 1.2 mA, short | 2.0896 / 2.0901 / 2.0898 / 0.7066 | 0.0006 | 114.09 / 114.54 / 114.08 | 0.398 % | 66.2 % | 0.004 % |
| 1.2 mA, long | 3.8752 / 3.8732 / 3.8756 / 2.3828 | 0.0019 | 46.733 / 46.792 / 46.732 | 0.126 % | 38.5 % | 0.008 % |

Rows: `ef.delay_margin_ps` 1.985 (least, 80 uA long), `ef.bw_err_pct` 0.398 (worst, 1.2 mA short).
Every delay lies under 40 ps, so the delay bound is its 2 ps floor in every case, and the delay row
is loose: the planted fault `written_re_scaled` (RE x 1.5 in the written file only) leaves
`delay_margin_ps` at 1.813 and is caught by `ef_bandwidth` at 16.02 % (1.2 mA, short line; sign-off's
fault run). The long line sets most of the delay (d(d)/d(a) 61 %) only at 1.2 mA; at 80 uA the
device's output resistance, near 1/gm = 325 Ohm, carries 66 % of it. An estimate from the output
resistances, not run: a line that set most of the delay at 80 uA needs R above about twice the
device's 350 Ohm, and the same line would leave the device well under 30 % at 1.2 mA (output
resistance near 50 Ohm), so the two lines are sized for the high current.

## 13. Delays, Section IV (plan steps 5 and 6, findings D18 to D20)

Code: `src/extract/delay.rs`. Every figure below comes from `radiohbt-extract run
configs/npn13g2_nx1_typ.toml` (report.md, section "Delays") or from the test named beside it.

### 13.1 The two Fig. 7 lines

With the appendix form (A8), `alpha = alpha0 exp(-j m w tauB)/(1 + j w tauB) sin(w tauC)/(w tauC)
exp(-j w tauC)`: `1/|alpha|^2 = (1/alpha0^2)(1 + K w^2) + O(w^4)`, `K = tauB^2 + tauC^2/3` (eq. (15),
1/sinc^2 x = 1 + x^2/3 + ...), and `Im(alpha)/Re(alpha) = -w T + O(w^3)`, `T = (1 + m) tauB + tauC`
(eqs. (16), (17)). The magnitude line's intercept gives alpha0 and slope/intercept gives K; the
phase line's slope gives -T. With p = 1 + m, c = 3 + p^2 the two give `c tauB^2 - 2pT tauB + T^2 -
3K = 0`: `tauB = (pT + sqrt(D))/c`, `tauC = (3T - p sqrt(D))/c`, `D = 3(cK - T^2)` (D <= 0 fails by
name). Window w tauA <= 0.3 (tauA the hot step's): the dropped terms are at most 0.4 (w tau)^2 of
the kept ones on the magnitude line and (w T)^2/3 on the phase line, 3.6 % and 3 % at the top.
On a single pole (tauC = 0, m = 0) K = T^2 and the split returns tauB = T, tauC = 0 exactly; to
first order in small errors dT and dK, `tauC = dT - dK/(2 tau)`, the phase's extra delay less the
magnitude's.

### 13.2 tauC's sigma

sigma from the lines' own standard errors: var(K) by first-order propagation of slope and
intercept with their covariance (s^2 = SSR/(n - 2)), var(T) the phase slope's; the lines are
fitted apart, so `sigma^2 = (dtauC/dK)^2 var K + (dtauC/dT)^2 var T`, `dtauC/dK = -3p/(2r)`,
`dtauC/dT = (3 + 3pT/r)/c`, r = sqrt(D). Row tauc_causal: least over the fit currents of tauC +
3 sigma, at 0 or above.

### 13.3 Eq. (20), the tauF line and fT's window

Eq. (20): with the collector open, Z21 = ... - alpha/(G + j w C_BC); to first order
Re(Z21) = R21 - alpha0 G/(w C_BC)^2, so Re(Z21) against 1/w^2 gives R21 at the intercept and
tauec = R21 C_BC with C_BC = Cbci + Cbcx + Cbco at the hot VCB (D18). Window w re Cbe <= 0.1 (D19):
the emitter block's next term is (w re Cbe)^2, at most 1 % at the top. On the exact network
(`eq20_on_the_exact_network`) T of h21 and R21 match their closed forms, and T - R21 C_BC is the
closed form's (the collector resistances' share that the paper leaves out). tauF: re Cbe against
re over the fit currents (intercept tauF, slope the emitter depletion term; not against 1/Ic,
whose high-injection knee enters the intercept, D18), window by the local slope changing by at
most 2 % a step. fT: |h21| in dB against log10 f where the local slope is within 0.5 dB/decade of
-20, f >= 5 fbeta and |h21| >= 10 dB; fT where the -20 dB/decade line through the window meets
0 dB; for a single pole the window keeps (f/fbeta)^2 >= 39, so 1/(2 pi fT) is within 1.26 % of T.

### 13.4 tauC on the shipped configuration

tauC runs from -0.01185 ps at 20 uA to -0.00713 ps at 2.5 mA with sigma 5e-5 ps to 6e-5 ps;
row tauc_causal's figure is -0.01168 ps (radiohbt:spec:tauc_causal stays on signoff/pending).
The card's transport is single-pole (td = 0), so the true tauC is 0.

### 13.5 The exact network

`delay_step_on_exact_inputs` (cargo test --release --locked --test known_answer delay_step --
--nocapture): on the known-answer set with the true outer network, tauC is within 6e-27 s of 0 at
every current (rounding). With the outer network that `extract_all` finds on the same exact data,
tauC is -0.034 fs to -0.027 fs (sigma 1e-4 fs), within the bound the measured alpha error gives:
the method returns 0 on the section-3 network; the -12 fs on ngspice data are 350 times that.

### 13.6 Which outer error moves tauC

`tauc_against_outer_errors` (same command, filter tauc_against) peels the known-answer set's
exact data with the true outer network but for one element, moved by what the shipped extraction
stands off the instance (section 3.3) and by +10 %. tauC in fs at 20 uA and 2.5 mA:

| element | move as on ngspice | tauC | tauC | +10 % move | tauC | tauC |
|---|---|---|---|---|---|---|
| Cbcx | +0.033 fF | +1.57 | +1.52 | +0.087 fF | +4.14 | +3.97 |
| RBX | +6.0 Ohm | -0.08 | -1.00 | +3.3 Ohm | -0.04 | -0.55 |
| RCI | +39.7 Ohm | -13.70 | -13.81 | +4.5 Ohm | -1.55 | -1.55 |
| RBP | +0.55 Ohm | -0.005 | -0.07 | +1.9 Ohm | -0.02 | -0.23 |
| RCX | +0.4 Ohm | -0.51 | -0.58 | +6.0 Ohm | -7.70 | -8.75 |
| RE | -0.2 Ohm | 0.00 | 0.00 | +2.7 Ohm | 0.00 | 0.00 |

Only RCI's error reaches the size seen on ngspice, and with its shape (flat over current). Why:
after the peel Zi22 - Zi21 = RCI + zbc; a peel RCI off by dR leaves zbc - dR in alpha's
denominator, alpha/(1 - j w Cbci dR) with Rbci open: a phase lead of Cbci dR and no first-order
change of |alpha|, which 13.1 turns into tauC = -Cbci dR. On the known-answer set the measured
tauC is 5 % to 7 % beyond -Cbci dR (-13.70 fs against -12.93 fs at 20 uA), past the derived
second-order bound: listed as miss:known_answer:tauc_rci_error_* on signoff/pending (the
derivation misses a first-order term; not resolved).

### 13.7 The card's differences, one at a time (ngspice)

Each run loads the kit's sg13g2_hbt_mod.lib with one line changed by sed, through a sign-off
header (the hbt_typ `.param` lines, the changed card, `.temp 27`), into the whole pipeline:

    SIGNOFF_HEADER=$d/header.sp SIGNOFF_NETLIST=signoff/npn13g2_nx1_typ.cell.sp \
    SIGNOFF_DIR=$d/run SIGNOFF_TEMP=27 SIGNOFF_HBT=typ PDK=ihp-sg13g2 \
      target/release/radiohbt-extract bench --config configs/npn13g2_nx1_typ.toml

| card change | difference it removes | tauc_margin_ps |
|---|---|---|
| none | (the kit's card through the header) | -0.011685 |
| vef = 0, ver = 0 | Early effect (transport controlled by Vbci) | -0.011570 |
| avc1 = 0 | avalanche current (Ibc controlled by Vbei) | -0.011684 |
| qco = 0, gamm = 0 | quasi-saturation (Kull epi charge and RCI's Vbci terms) | -0.011685 |
| xtf = 0, qtf = 0 | tf's bias dependence (Qbe controlled by Vbci) | -0.011685 |
| rth = 0 | self-heating | -0.011421 |
| cjc, cjep split to the geometry's 0.375 (total kept) | the Cbci/Cbcx split | -0.018757 |
| cbeo = cbco = 0 | Cbeo, Cbco | run refused (second pad method) |
| cjcp = 0 | substrate branch | run refused |

No dynamic difference of VBIC from the section-3 network moves tauC by more than 3 %; RBI in
VBIC is lumped (RBI/qb), so its distributed nature is not in the data. Moving the card's split to
the geometry's ratio leaves the extracted Cbcx as it was and moves the cold resistances (RCI 91.3
to 99.2 Ohm, RBX 35.9 to 32.7 Ohm), and tauC follows RCI (-0.0188 ps). The cold step's RCI is 91.3
Ohm against the instance's rci 51.6 Ohm (section 3.3); at zero bias VBIC's RCI is linear (GAMM
2.25e-14 leaves Kbci = 1 to 1e-14), so the 40 Ohm are not quasi-saturation but what the cold
closure puts into RCI. With the peel's RCI set to the card's 51.6 Ohm in the delay analysis alone
(a local run, not committed), tauC is +0.0016 ps at 20 uA to +0.0067 ps at 2.5 mA, sigma 1e-5 ps
to 3e-5 ps (the lines' residuals fall fivefold: alpha is closer to a single pole); 60 Ohm gives
a margin of -0.0012 ps, 45 Ohm +0.0039 ps. The positive rest rising with current is consistent
with a small-signal RCI that grows with Ic (Tj and the Kull term), -Cbci dR giving about +5 Ohm
at 20 uA and +19 Ohm at 2.5 mA over 51.6.

Cause: the cold step's RCI, carried unchanged into the hot peel, stands some 40 Ohm above the
collector resistance that the intrinsic T sees; tauC = -Cbci dRCI (-12.7 fs predicted at 20 uA,
-11.9 fs measured). The earlier finding that tauC follows Cbcx is this: Cbcx moves the cold
resistances and RCI with them.

A fix tried and not kept: RCI per bias from Re(Zi22 - Zi21) against 1/w^2 over the Fig. 7 window
(the rule the paper uses for RBI on Re(Z11 - Z12)) gave 194 Ohm at 20 uA to 144 Ohm at 2.5 mA and
tauC -0.047 ps to -0.026 ps: Re(zbc) on ngspice data is not the 1/w^2 term of an open Rbci, so the
intercept is not RCI. No principled rule for RCI at the hot points was found within this part.

### 13.8 Where the cold step's 40 Ohm come from

`cold_closure_on_the_instance_values` and `cold_relations_with_the_wiring_at_the_device_pins`
(cargo test --release --locked --test known_answer cold_ -- --nocapture). The instance's values
(showmod: rbx 25.8637, rbi 82.1069, re 28.52, rcx 52, rci 51.6, rbp 22, rs 1 Ohm; cje 2.17872 fF,
cbeo 0.207053 fF, cjc 0.3825 fF, cjep 0.89 fF, cbco 0.59 fF) and the placed wiring (rb 4, re 1,
rc 3 Ohm) put into the cold relations of 3.1. In the section-3 network the wiring is merged into RBX,
RE and RCX, inside Cbeo and Cbco. The bench deck places Rwb, Rwe, Rwc between LB, LE, LC and the
device's pins, and VBIC's cbeo (B-E) and cbco (B-C) sit between those pins, so the wiring lies
outside them: it carries share 1 of a port current (rb and re for port 1; rc and re for port 2;
re for port 3) where the section-3 relations weight it by ke^2, (kx+ki)^2 and the like. VBIC's RS
(S to SI) lies in series with its cjcp, which the section-3 branch (Ccs, Rsub || Csub) does not
hold, so the cold port-3 line's intercept takes it. Each relation in Ohm:

| relation | section-3 network | wiring at the pins, RS | run (ngspice) |
|---|---|---|---|
| Re Z11 | 117.9973 | 118.8275 | 118.8195 |
| Re Z12 | 83.9658 | 83.2917 | 83.2878 |
| Re Z22 | 100.2107 | 101.7647 | 101.7620 |
| Re Z23 | 52.1207 | 52.7245 | 52.7221 |
| Re(Z33-Z23) | 28.9101 | 28.9597 | 28.9015 |

The four relations of the band depart from the section-3 prediction by -0.68 Ohm to +1.55 Ohm,
and the two placements account for them to 0.008 Ohm; Re(Z33-Z23) departs by less than the port-3
line's own bias (3.1). RCI is the last unknown of
the closure and is divided by ki^2 = 0.035, so Re Z22's +1.55 Ohm and what RBX, RBI, RCX and RBP
take from the other relations reach RCI some 30 times larger. The closure on each set of relations
(RE 29.52 Ohm but the last two rows):

| relations | Cbci/Cbcx | RBX | RBI | RCX | RBP | RCI |
|---|---|---|---|---|---|---|
| section-3 | 0.4298 (card) | 29.864 | 82.107 | 55.000 | 22.000 | 51.600 |
| section-3 | 0.375 (geometry) | 33.009 | 78.961 | 52.752 | 24.248 | 43.647 |
| wiring at the pins | 0.375 | 35.951 | 77.015 | 57.853 | 19.147 | 81.243 |
| RS | 0.375 | 33.009 | 78.961 | 50.086 | 27.914 | 53.425 |
| wiring at the pins, RS | 0.375 | 35.951 | 77.015 | 55.186 | 22.814 | 91.021 |
| the same, run's totals and RE 29.308 | 0.375 | 35.886 | 77.309 | 55.239 | 22.761 | 91.897 |
| run | 0.375 | 35.880 | 77.305 | 55.394 | 22.548 | 91.328 |

The wiring's place gives +37.6 Ohm of RCI, RS +9.8 Ohm, both +47.4 Ohm; the geometry's split -8.0
Ohm. No dynamic difference of VBIC enters: the departures are of the w -> 0 relations themselves.

No fix within the cold and hot steps: the wiring's place and RS are elements the section-3 network
does not have, and the cold relations hold five figures for six resistances with RE from the hot
step, so neither the wiring outside Cbeo and Cbco nor RS can be found from them as well. What would
remove the cause is a network change (plan section 3): Cbeo and Cbco inside a series part of RB, RE
and RC that a short structure gives, as the open structure gives the pads, and RS in the substrate
branch; the cold relations, the peel, the nodal model, the generator and the written subcircuit
would all take it. Row tauc_causal stays pending.

### 13.9 Second figures

fT: the delay deck's extrapolated fT against the frequency where |h21| of the bench run (a
second deck and run, on the fit grid 10 GHz to 282 GHz, pads found de-embedded, bn on the
emitter) falls through 1, at the lowest fit current, 20 uA, where fT lies inside that grid. The
bound (`delay::ft_crossing_bound_pct`) multiplies a single pole's f1 = fT sqrt(1 - 1/beta0^2),
what the measured slope leaves when carried from the window's centroid to 0 dB in place of
-20 dB/decade, and the crossing's log-log interpolation on the grid. On the shipped
configuration (`ft_second_figure_against_the_bench_runs_unity_crossing`, tests/decks.rs): fT
24.333 GHz against 26.849 GHz, -9.373 % against the bound 1.055 %, listed as
miss:ft_vs_crossing_pct. The bench run's |h21| does not fall as a single pole's: it flattens,
0.496 at 282 GHz, and such a floor h alone puts the crossing at fT/sqrt(1 - h^2), -13.2 %.

tauF: the re Cbe line's intercept against the intercept through two points, the window's first
and last fit currents (20 uA and 0.8 mA). The bound (`delay::tau_f_two_point_bound_pct`): the
difference is the intercept's least-squares weights on the residuals from the chord, each at
most the spread of the local slopes times its distance from the nearer end, and the window rule
(2 % a step) holds that spread to |S| (1/0.98^(n-2) - 1). From two rows of the written
elements.csv by its own arithmetic, re1 re2 (Cbe1 - Cbe2)/(re2 - re1) (`tau_f_from_two_rows_of_elements_csv`):
0.20595 ps against the line's 0.21431 ps, +4.061 % against the bound 17.80 %. A factor of 2 in
either figure (+100 % or -50 %) lies past its bound; both tests show it.

## 14. The extracted elements against the instance's card (plan 8.2; findings, no bounds)

`radiohbt-extract vbic --config CONFIG` (src/vbic.rs, decks/vbic.sp.tpl; also a section of every
`run`'s report.md, and stretch rows without bounds under sign-off's bench `vbic`: sign-off's
goals bound only the run's figures, and a bench that no row reads is not run): each extracted element,
less the placed wiring where the element holds it, against the value ngspice reports for the
instance, `showmod` for the card (checked against the bench's 15-digit records of the same
parameters) and `show` for bias-point values. Resistances are also taken at the junction temperature
by VBIC's own law as ngspice 45 applies it (`vbictemp.c`; the kit's `xrb` and `xrc` are aliases of
xrbx and xrcx, so RBI has no temperature law here; CBEO, CBCO and TF have none). From the shipped
configuration (RE and tauF at the mean junction rise of their lines' currents, 4.13 K):

| element / card | extracted | less wiring | card at tnom | difference | card at Tj | difference at Tj |
|---|---|---|---|---|---|---|
| RE / re | 29.308 Ohm | 28.308 Ohm | 28.52 Ohm | -0.743 % | 28.357 Ohm | -0.171 % |
| RBX / rbx (cold) | 35.880 Ohm | 31.880 Ohm | 25.864 Ohm | +23.263 % | same | |
| RBI / rbi (cold; qb = 1) | 77.305 Ohm | 77.305 Ohm | 82.107 Ohm | -5.849 % | same | |
| RBX + RBI | 113.185 Ohm | 109.185 Ohm | 107.971 Ohm | +1.125 % | same | |
| RCX / rcx | 55.394 Ohm | 52.394 Ohm | 52 Ohm | +0.757 % | same | |
| Cbe (cold, 0 V) / cje | 2.17859 fF | | 2.17872 fF | -0.006 % | | |
| Cbeo / cbeo | 0.20718 fF | | 0.20705 fF | +0.062 % | | |
| Cbci / cjc | 0.34697 fF | | 0.3825 fF | -9.288 % | | |
| Cbcx / cjep | 0.92527 fF | | 0.89 fF | +3.963 % | | |
| Cbci + Cbcx / cjc + cjep | 1.27224 fF | | 1.2725 fF | -0.020 % | | |
| Cbco / cbco | 0.59026 fF | | 0.59 fF | +0.044 % | | |
| tauF / tf | 0.21431 ps | | 0.208 ps | +3.033 % | no law | |

The sums hold where the splits do not: RBX + RBI within 1.1 % while RBX reads 23 % high and RBI 6 %
low (the wiring's place: the bench puts the placed resistors at the device's pins, outside cbeo and
cbco, where the section-3 network merges them into RBX, RE and RCX; the closure on the relations with
the wiring at the pins gives RBX 35.95 Ohm and RBI 77.02 Ohm against the run's 35.88 and 77.31,
section 13.8), Cbci + Cbcx within 0.02 % while each is 4 % to 9 % off
(the split follows the drawn area ratio, Cbci/Cbcx = 0.375, not the card's cjc/cjep = 0.43). Per fit
current (20 uA to 2.5 mA, junction rise 0.28 K to 40.7 K): hot RBI against the instance's 1/gx -9.7 %
to -12.1 %; Cbe against show's cbe -0.19 % at 20 uA to +21.2 % at 2.5 mA (the diffusion charge's
partition that the T network does not hold); RE less wiring against the card at each Tj -0.70 % to
+4.71 %.
