* One RC section (r1 1 kOhm, c1 20 fF, time constant 20 ps) on a DC level of 1.2 V, driven by a
* 10 mV ramp from 5 ps to 10 ps; writes the measure samples beside it (see README.md).
vin in 0 dc 1.2 ac 1 pwl(0 1.2 5p 1.2 10p 1.21)
r1 in out 1k
c1 out 0 20f
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=15
tran 1p 100p 0 2p
wrdata step_tran.dat v(in) v(out)
ac dec 5 1e8 1e11
wrdata step_ac.dat v(out) v(in)
.endc
.end
