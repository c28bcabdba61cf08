* radiohbt-extract log case: an operating point that has no solution. KCL at node a reads
* v/1 + v^2 + 1 = 0, which has no real root, so ngspice's direct Newton iteration, dynamic gmin,
* true gmin and source stepping and its transient op all fail.
r1 a 0 1
b1 0 a i = v(a)*v(a) + 1
.control
set num_threads=1
op
print v(a)
.endc
.end
