* decks/network.sp.tpl: the section-3 network of radiohbt-extract as a four-pin subcircuit
* (pins c b e s, npn13G2's order) and an AC bench that drives ports B, C and S against E in turn
* with ideal 1 V sources (plan sections 3 and 8.3). Filled by radiohbt_extract::network
* (subckt_text, bench_text): names in double braces are holes; element values are written with 17
* significant digits. For playback (bench_lib_text) the block between the two marker lines is
* replaced by a `.lib FILE SECTION` line that loads one written section of a library, and NAME is
* that section; the library reader (radiohbt_extract::subckt::read_lib) matches each written
* section against the block, line by line. A line led by a question-mark guard is written only when its element is
* present (Rbcx, Rbci: a resistor; tauD: above zero), one led by an exclamation-mark guard only
* when it is absent. tauD stands on two lines (Cdp, Cdl); the reader takes it only where both
* hold the same value.
*@subckt begin
.subckt {{NAME}} c b e s
* pads at the terminals
Cpbe b e {{Cpbe}}
Cpbc b c {{Cpbc}}
Cpce c e {{Cpce}}
* series inductances
LB b bd {{LB}}
LE e ed {{LE}}
LC c cd {{LC}}
* the device's bias-independent terminal capacitances
Cbeo bd ed {{Cbeo}}
Cbco bd cd {{Cbco}}
* series resistances
RBX bd b1 {{RBX}}
RE ed e1 {{RE}}
RCX cd c1 {{RCX}}
RCI c1 c2 {{RCI}}
RBI b1 b2 {{RBI}}
RBP cp c1 {{RBP}}
* extrinsic base-collector junction
Cbcx b1 cp {{Cbcx}}
{{?Rbcx}}Rbcx b1 cp {{Rbcx}}
* intrinsic base-collector junction
Cbci b2 c2 {{Cbci}}
{{?Rbci}}Rbci b2 c2 {{Rbci}}
* emitter junction re || Cbe; Vie senses ie, the current from b2 to e1
Vie b2 bj 0
Rrej bj e1 {{re}}
Cbe bj e1 {{Cbe}}
* transport: V(xa) = ie/(1 + j w tauA) (1 Ohm || tauA farads); when tauD is above zero, V(xt) =
* P(j w tauD) V(xa) with P the second-order Pade all-pass of exp(-s tauD),
* P(s) = (1 - s tauD/2 + s^2 tauD^2/12)/(1 + s tauD/2 + s^2 tauD^2/12) = 1 - 2 B(s), B(s) = (s tauD/2)/(1 +
* s tauD/2 + s^2 tauD^2/12): Gdi drives 6 V(xa) into xp, which holds 6 S (Gdr) || tauD farads (Cdp) ||
* tauD/12 henry (Gdl, Gdg and Cdl, a gyrator of 12 S and 1 S on tauD farads), so V(xp) = B V(xa); Gda,
* Gdb and Rdt form V(xt) = V(xa) - 2 V(xp). Linear R, C and controlled sources only, the same
* rational form as network::alpha; no element sets a transient's step of its own. Gt takes alpha0
* times V(xt) (V(xa) when tauD = 0) out of c2 and delivers it into b2
Fie e xa Vie 1
Rxa xa e 1
Cxa xa e {{tauA}}
{{?tauD}}Gdi e xp xa e 6
{{?tauD}}Gdr xp e xp e 6
{{?tauD}}Cdp xp e {{tauD}}
{{?tauD}}Gdl xp e xl e 12
{{?tauD}}Gdg e xl xp e 1
{{?tauD}}Cdl xl e {{tauD}}
{{?tauD}}Gda e xt xa e 1
{{?tauD}}Gdb xt e xp e 2
{{?tauD}}Rdt xt e 1
{{?tauD}}Gt c2 b2 xt e {{alpha0}}
{{!tauD}}Gt c2 b2 xa e {{alpha0}}
* collector-substrate branch
Ccs cp s1 {{Ccs}}
Rsub s1 s {{Rsub}}
Csub s1 s {{Csub}}
.ends {{NAME}}
*@subckt end
* bench: the pins on ideal sources, e on ground; one ac run and one wrdata file per driven port
Vb b 0 dc 0 ac 1
Vc c 0 dc 0 ac 0
Vs s 0 dc 0 ac 0
X1 c b 0 s {{NAME}}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=15
ac dec {{NPD}} {{FSTART}} {{FSTOP}}
wrdata p1.dat i(vb) i(vc) i(vs)
alter @vb[acmag]=0
alter @vc[acmag]=1
ac dec {{NPD}} {{FSTART}} {{FSTOP}}
wrdata p2.dat i(vb) i(vc) i(vs)
alter @vc[acmag]=0
alter @vs[acmag]=1
ac dec {{NPD}} {{FSTART}} {{FSTOP}}
wrdata p3.dat i(vb) i(vc) i(vs)
.endc
.end
