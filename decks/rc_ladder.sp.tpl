* radiohbt-extract rc_ladder: the second figures of the follower's measurements (src/measure.rs)
*
* (a) A 10-section RC ladder alone: ten sections of {{rsec}} Ohm in series and {{csec}} F to
*     ground, into a load of {{cload}} F, driven at node in by an ideal source that ramps from 0 V
*     at {{t0}} s to {{v_step}} V at {{t1}} s (the stated rise time t1 - t0). Transient with the
*     trapezoidal rule and every step at most {{tmax}} s; the record is every time point ngspice
*     computed (no interpolation).
* (b) One RC section alone: {{r1}} Ohm from node ain (1 V AC) to node aout, {{c1}} F from aout to
*     ground; AC from {{fstart}} Hz to {{fstop}} Hz at {{per_decade}} points a decade.
*
* No device and no kit models: the kit's .spiceinit stands beside the deck as for every run.

vin in 0 dc 0 pwl(0 0 {{t0}} 0 {{t1}} {{v_step}})
r1 in n1 {{rsec}}
c1 n1 0 {{csec}}
r2 n1 n2 {{rsec}}
c2 n2 0 {{csec}}
r3 n2 n3 {{rsec}}
c3 n3 0 {{csec}}
r4 n3 n4 {{rsec}}
c4 n4 0 {{csec}}
r5 n4 n5 {{rsec}}
c5 n5 0 {{csec}}
r6 n5 n6 {{rsec}}
c6 n6 0 {{csec}}
r7 n6 n7 {{rsec}}
c7 n7 0 {{csec}}
r8 n7 n8 {{rsec}}
c8 n8 0 {{csec}}
r9 n8 n9 {{rsec}}
c9 n9 0 {{csec}}
r10 n9 out {{rsec}}
c10 out 0 {{csec}}
cload out 0 {{cload}}

va ain 0 dc 0 ac 1
ra ain aout {{r1}}
ca aout 0 {{c1}}

.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=15
tran {{tmax}} {{tstop}} 0 {{tmax}}
wrdata ladder_tran.dat v(in) v(out)
ac dec {{per_decade}} {{fstart}} {{fstop}}
wrdata section_ac.dat v(aout) v(ain)
.endc
.end
