* radiohbt-extract log case: npn13G2 Nx=4 with the pads and wiring of robust_09 at VBE = VBC = -0.25 V, instance not off
* The pads and wiring lines are those of the bench deck of tests/cases/robust/robust_09.toml; its cold point
* VR = 0.25 V with the instance not flagged off: ngspice's direct Newton iteration stops on a singular matrix and
* dynamic gmin stepping completes; the log holds no temperature-limiting note (robust_09's one such cold point of 25).
.lib cornerHBT.lib hbt_typ
.temp 27
vb b 0 dc -0.25
vc c 0 dc 0
vs bn 0 dc 0
* begin device and wiring
Cpbe b 0 5.4000000000000002e-15
Cpbc b c 4.2100000000000002e-15
Cpce c 0 3.4599999999999998e-15
LB b b1 2.0999999999999999e-11
Rwb b1 bd 2.3000000000000001e-1
LC c c1 5.4199999999999998e-11
Rwc c1 cd 8.8000000000000007e0
LE 0 e1 4.1499999999999999e-11
Rwe e1 ed 2.0000000000000001e-1
xq cd bd ed bn npn13G2 Nx=4 le=8.9999999999999996e-7 we=7.0000000000000005e-8
* end device and wiring
.control
set num_threads=1
option numdgt=15
op
print -i(vc) > ic.txt
.endc
.end
