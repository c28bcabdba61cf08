* radiohbt-extract vbic: the configuration's npn13G2 instance alone, its model card as ngspice takes it (showmod)
*
* Models: the kit's corner library and the configured temperature, or under sign-off the header
* and the cell netlist that sign-off names (its header holds the .lib lines and .temp).
{{kit_on}}.lib cornerHBT.lib hbt_{{hbt}}
{{kit_on}}.temp {{temp}}
{{signoff_on}}.include "{{header}}"
{{signoff_on}}.include "{{netlist}}"

* The instance as the bench places it (Nx, le, we), every terminal at 0 V: no current, no
* dissipation, so the instance sits at its own temperature.
vb b 0 dc 0
vc c 0 dc 0
vs bn 0 dc 0
xq c b 0 bn npn13G2 Nx={{nx}} le={{le}} we={{we}}

.control
set num_threads=1
option numdgt=15
* The instance flagged off, as at the bench's cold points: its op starts from zero junction
* voltages.
alter @q.xq.qnpn13g2[off] = 1
op
* The instance's temperature (deg C) and its scale (area and multiplier), then the card.
let v_temp = @q.xq.qnpn13g2[temp]
let v_area = @q.xq.qnpn13g2[area]
let v_m = @q.xq.qnpn13g2[m]
print v_temp v_area v_m > vbic_op.txt
showmod q.xq.qnpn13g2 > showmod.txt
.endc
.end
