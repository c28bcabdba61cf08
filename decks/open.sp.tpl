* radiohbt-extract open: the placed pads alone (device and series wiring removed), two-port (b, c against e)
*
* Models: the kit's corner library and the configured temperature, or under sign-off the header
* and the cell netlist that sign-off names (its header holds the .lib lines and .temp).
{{kit_on}}.lib cornerHBT.lib hbt_{{hbt}}
{{kit_on}}.temp {{temp}}
{{signoff_on}}.include "{{header}}"
{{signoff_on}}.include "{{netlist}}"

* Ports against the emitter terminal (node 0): 1 base, 2 collector.
vb b 0 dc 0 ac 0
vc c 0 dc 0 ac 0

Cpbe b 0 {{cpbe}}
Cpbc b c {{cpbc}}
Cpce c 0 {{cpce}}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=15
alter vb ac = 1
alter vc ac = 0
ac dec {{per_decade}} {{fstart}} {{fstop}}
wrdata open_p1.dat i(vb) i(vc)
alter vb ac = 0
alter vc ac = 1
ac dec {{per_decade}} {{fstart}} {{fstop}}
wrdata open_p2.dat i(vb) i(vc)
.endc
.end
