* radiohbt-extract cell: npn13G2 and its placed wiring as one four-pin cell, pins in npn13G2's
* order (c b e s, s the substrate pin bn); pads at the cell's pins. Written from a configuration;
* it loads no models (the including deck does).
.subckt {{name}} c b e s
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
.ends {{name}}
