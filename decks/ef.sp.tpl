* radiohbt-extract ef: an emitter follower driving an RC line (plan section 8.4, issue 8), at one
* fit current of the configuration and one line. Five circuits, alike in every other line:
*   a  full:    npn13G2 with its placed wiring (the cell that `radiohbt-extract netlist` writes);
*   b  twin:    the same around the kit's npn13G2_5t, its thermal node on {{c_freeze}} F (the
*               DC temperature of a, the thermal node frozen in the transient and in AC);
*   c  network: the written section {{section}} in place of device and wiring, s on ground as
*               bn is; a linear network with no DC model, so only changes are read from it;
*   d  ideal:   a unity VCVS from the base node in place of device and wiring (the line's own
*               share of the delay);
*   h  half:    a again, driven by a step of half the amplitude (the linearity check).
* Each: the collector on VCC, the base driven from VIN through RS, the emitter biased by an
* ideal current source IE from the negative supply VEE, the emitter driving an N-section RC
* ladder (ef_line) into CL. Zero-volt sources (VIB, VIC, VIS, VIE) sense the pin currents of
* a, b and h. The supplies, the base bias and IE are those of the bench deck's operating point
* at this fit current, so that the emitter sits at 0 V DC and bn (s on ground) at the bench's
* collector-substrate voltage.
*
* Models: the kit's corner library and the configured temperature, or under sign-off the header
* and the cell netlist that sign-off names (its header holds the .lib lines and .temp); then
* the written library's section.
{{kit_on}}.lib cornerHBT.lib hbt_{{hbt}}
{{kit_on}}.temp {{temp}}
{{signoff_on}}.include "{{header}}"
{{signoff_on}}.include "{{netlist}}"
.lib "{{lib}}" {{section}}

* a and h: npn13G2 and its placed wiring, as the cell netlist writes them (pins c b e s)
.subckt ef_full c b e s
* begin device and wiring
Cpbe b e {{cpbe}}
Cpbc b c {{cpbc}}
Cpce c e {{cpce}}
LB b b1 {{wire_lb}}
Rwb b1 bd {{wire_rb}}
LC c c1 {{wire_lc}}
Rwc c1 cd {{wire_rc}}
LE e e1 {{wire_le}}
Rwe e1 ed {{wire_re}}
xq cd bd ed s npn13G2 Nx={{nx}} le={{le}} we={{we}}
* end device and wiring
.ends ef_full

* b: the same wiring around npn13G2_5t, its thermal node t on {{c_freeze}} F
.subckt ef_twin c b e s
Cpbe b e {{cpbe}}
Cpbc b c {{cpbc}}
Cpce c e {{cpce}}
LB b b1 {{wire_lb}}
Rwb b1 bd {{wire_rb}}
LC c c1 {{wire_lc}}
Rwc c1 cd {{wire_rc}}
LE e e1 {{wire_le}}
Rwe e1 ed {{wire_re}}
xq cd bd ed s t npn13G2_5t Nx={{nx}} le={{le}} we={{we}}
Cth t 0 {{c_freeze}}
.ends ef_twin

* The RC line: 10 equal sections of R/10 in series and C/10 to ground, input a, output z
.subckt ef_line a z
R1 a n1 {{r_sec}}
C1 n1 0 {{c_sec}}
R2 n1 n2 {{r_sec}}
C2 n2 0 {{c_sec}}
R3 n2 n3 {{r_sec}}
C3 n3 0 {{c_sec}}
R4 n3 n4 {{r_sec}}
C4 n4 0 {{c_sec}}
R5 n4 n5 {{r_sec}}
C5 n5 0 {{c_sec}}
R6 n5 n6 {{r_sec}}
C6 n6 0 {{c_sec}}
R7 n6 n7 {{r_sec}}
C7 n7 0 {{c_sec}}
R8 n7 n8 {{r_sec}}
C8 n8 0 {{c_sec}}
R9 n8 n9 {{r_sec}}
C9 n9 0 {{c_sec}}
R10 n9 z {{r_sec}}
C10 z 0 {{c_sec}}
.ends ef_line

* Supplies and inputs: a step of {{step}} V (h: {{step_half}} V) from the base bias, starting
* at {{t_step}} s, rising linearly in {{t_rise}} s; VIN also carries the AC excitation.
VCC vcc 0 dc {{vcc}}
VEE vee 0 dc {{vee}}
VIN in 0 dc {{vb_src}} ac 1 pwl(0 {{vb_src}} {{t_step}} {{vb_src}} {{t_top}} {{vb_top}})
VINH inh 0 dc {{vb_src}} pwl(0 {{vb_src}} {{t_step}} {{vb_src}} {{t_top}} {{vb_top_half}})

* a: full
VIC_a vcc c_a dc 0
RSa in bs_a {{rs}}
VIB_a bs_a b_a dc 0
xa c_a b_a ep_a s_a ef_full
VIS_a s_a 0 dc 0
VIE_a ep_a e_a dc 0
IEa e_a vee dc {{ie}}
xla e_a o_a ef_line
CLa o_a 0 {{cl}}

* b: twin
VIC_b vcc c_b dc 0
RSb in bs_b {{rs}}
VIB_b bs_b b_b dc 0
xb c_b b_b ep_b s_b ef_twin
VIS_b s_b 0 dc 0
VIE_b ep_b e_b dc 0
IEb e_b vee dc {{ie}}
xlb e_b o_b ef_line
CLb o_b 0 {{cl}}

* c: the written network
VIC_c vcc c_c dc 0
RSc in bs_c {{rs}}
VIB_c bs_c b_c dc 0
xc c_c b_c ep_c s_c {{section}}
VIS_c s_c 0 dc 0
VIE_c ep_c e_c dc 0
IEc e_c vee dc {{ie}}
xlc e_c o_c ef_line
CLc o_c 0 {{cl}}

* d: ideal follower
RSd in b_d {{rs}}
Ed e_d 0 b_d 0 1
xld e_d o_d ef_line
CLd o_d 0 {{cl}}

* h: full, half step
VIC_h vcc c_h dc 0
RSh inh bs_h {{rs}}
VIB_h bs_h b_h dc 0
xh c_h b_h ep_h s_h ef_full
VIS_h s_h 0 dc 0
VIE_h ep_h e_h dc 0
IEh e_h vee dc {{ie}}
xlh e_h o_h ef_line
CLh o_h 0 {{cl}}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=15
* Tolerances that resolve a step of millivolts on DC levels of volts (ngspice's defaults are
* reltol 1e-3, vntol 1e-6 V, abstol 1e-12 A).
option reltol={{reltol}} vntol={{vntol}} abstol={{abstol}}
* The time step follows the truncation-error test: each charge's error estimate held to the
* tolerance itself (trtol 1, ngspice's default 7), with a charge floor below every charge that
* the step moves (chgtol, ngspice's default 1e-14 C); tmax caps the step on the settled tail.
option trtol={{trtol}} chgtol={{chgtol}}
op
* Operating points of a, b and h: the currents into the cell's pins (A), the device's pin
* voltages (V), the emitter's DC level (V) and the junction temperature rise (K).
let a_ib = i(vib_a)
let a_ic = i(vic_a)
let a_is = -i(vis_a)
let a_ie = -i(vie_a)
let a_vbe = v(xa.bd) - v(xa.ed)
let a_vce = v(xa.cd) - v(xa.ed)
let a_vcb = v(xa.cd) - v(xa.bd)
let a_ve = v(e_a)
let a_tj = v(xa.xq.t)
let b_ib = i(vib_b)
let b_ic = i(vic_b)
let b_is = -i(vis_b)
let b_ie = -i(vie_b)
let b_vbe = v(xb.bd) - v(xb.ed)
let b_vce = v(xb.cd) - v(xb.ed)
let b_vcb = v(xb.cd) - v(xb.bd)
let b_ve = v(e_b)
let b_tj = v(xb.t)
let h_ib = i(vib_h)
let h_ic = i(vic_h)
let h_is = -i(vis_h)
let h_ie = -i(vie_h)
let h_vbe = v(xh.bd) - v(xh.ed)
let h_vce = v(xh.cd) - v(xh.ed)
let h_vcb = v(xh.cd) - v(xh.bd)
let h_ve = v(e_h)
let h_tj = v(xh.xq.t)
print a_ib a_ic a_is a_ie a_vbe a_vce a_vcb a_ve a_tj > op_ef.txt
print b_ib b_ic b_is b_ie b_vbe b_vce b_vcb b_ve b_tj >> op_ef.txt
print h_ib h_ic h_is h_ie h_vbe h_vce h_vcb h_ve h_tj >> op_ef.txt
tran {{tmax}} {{tstop}} 0 {{tmax}}
wrdata ef_tran.dat v(in) v(inh) v(o_a) v(o_b) v(o_c) v(o_d) v(o_h)
ac dec {{per_decade}} {{fstart}} {{fstop}}
wrdata ef_ac.dat v(in) v(o_a) v(o_b) v(o_c) v(o_d)
.endc
.end
