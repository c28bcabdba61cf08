* radiohbt-extract twin: at the top fit current, the plain npn13G2 (thermal node free) beside the kit's
* npn13G2_5t with {{c_freeze}} F from its thermal node to ground (same DC temperature, thermal node
* frozen in AC), each with the same wiring and pads, three-port (b, c, bn against e). A third copy,
* npn13G2_5t with its thermal node on a DC source (held), takes part in the DC operating points at
* the end only: the free device's low-frequency Z by central differences against the held one's.
*
* Models: the kit's corner library and the configured temperature, or under sign-off the header
* and the cell netlist that sign-off names (its header holds the .lib lines and .temp).
{{kit_on}}.lib cornerHBT.lib hbt_{{hbt}}
{{kit_on}}.temp {{temp}}
{{signoff_on}}.include "{{header}}"
{{signoff_on}}.include "{{netlist}}"

* Free: ports against the emitter terminal (node 0): 1 base, 2 collector, 3 the substrate pin bn.
* The emitter currents are LE's and LEf's branch currents (from the emitter terminal into the
* wiring).
vb b 0 dc 0 ac 0
vc c 0 dc 0 ac 0
vs bn 0 dc 0 ac 0

* begin device and wiring
Cpbe b 0 {{cpbe}}
Cpbc b c {{cpbc}}
Cpce c 0 {{cpce}}
LB b b1 {{wire_lb}}
Rwb b1 bd {{wire_rb}}
LC c c1 {{wire_lc}}
Rwc c1 cd {{wire_rc}}
LE 0 e1 {{wire_le}}
Rwe e1 ed {{wire_re}}
xq cd bd ed bn npn13G2 Nx={{nx}} le={{le}} we={{we}}
* end device and wiring

* Frozen: the same wiring and pads around npn13G2_5t, its thermal node on 1 F.
vbf bf 0 dc 0 ac 0
vcf cf 0 dc 0 ac 0
vsf bnf 0 dc 0 ac 0
Cpbef bf 0 {{cpbe}}
Cpbcf bf cf {{cpbc}}
Cpcef cf 0 {{cpce}}
LBf bf b1f {{wire_lb}}
Rwbf b1f bdf {{wire_rb}}
LCf cf c1f {{wire_lc}}
Rwcf c1f cdf {{wire_rc}}
LEf 0 e1f {{wire_le}}
Rwef e1f edf {{wire_re}}
xqf cdf bdf edf bnf tf npn13G2_5t Nx={{nx}} le={{le}} we={{we}}
Cthf tf 0 {{c_freeze}}

* Held: the same series wiring around npn13G2_5t, its thermal node on a DC source that is set to
* the free device's temperature rise after the bias search (DC only: no pads, no AC source).
vbh bh 0 dc 0
vch ch 0 dc 0
vsh bnh 0 dc 0
LBh bh b1h {{wire_lb}}
Rwbh b1h bdh {{wire_rb}}
LCh ch c1h {{wire_lc}}
Rwch c1h cdh {{wire_rc}}
LEh 0 e1h {{wire_le}}
Rweh e1h edh {{wire_re}}
xqh cdh bdh edh bnh th npn13G2_5t Nx={{nx}} le={{le}} we={{we}}
vth th 0 dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=15
* Newton tolerances far below ngspice's defaults (reltol 1e-3, vntol 1e-6 V, abstol 1e-12 A), so
* that the operating point under the AC sweeps and the central differences at the end are the
* same solution to well below the differences' own error (the default reltol left the junction
* 0.014 K, and Ic 9e-5 relative, from the tight solution at 2.5 mA).
option reltol={{reltol}} vntol={{vntol}} abstol={{abstol}}

* The top fit current; the three circuits get the same source values (the held one's thermal
* node stays at zero rise until the search ends).
let s_it = {{ic_top}}
let s_lt = ln(s_it)
let s_vcb = {{vcb}}
let s_rwb = {{wire_rb}}
let s_rwc = {{wire_rc}}
let s_nvt = {{nvt}}
let s_rfirst = {{re_first}}
let s_nhist = 0
let s_vb1 = 0
let s_lic1 = 0
let s_ib1 = 0
let s_vb2 = 0
let s_lic2 = 0
let s_vbn = 0
let s_vcn = 0
let s_ibest = 0
let s_slope = 0
let s_sec = 0
let s_dv = 0
let s_nst = 0
let s_conv = 0
let s_icn = 0
let s_ibn = 0
let r_target = 0
let r_steps = 0
let r_ic = 0
let r_icf = 0
let r_ib = 0
let r_is = 0
let r_ie = 0
let r_ibf = 0
let r_isf = 0
let r_ief = 0
let r_vcb = 0
let r_vcbf = 0
let r_tj = 0
let r_tjf = 0
let m_rth = 0
let m_cth = 0
compose s_fdvb values 0 {{fd_vb}}
compose s_fdvc values 0 {{fd_vc}}
compose s_fdt values 0 {{fd_dt}}
let s_fk = 0
let fd_vb = 0
let fd_vc = 0
let fd_dt = 0
let f_ib = 0
let f_ic = 0
let f_is = 0
let f_ie = 0
let f_tj = 0
let h_ib = 0
let h_ic = 0
let h_is = 0
let h_ie = 0
let h_vbd = 0
let h_vcd = 0
let h_ved = 0
let h_vbn = 0
let h_tj = 0

* secant steps on (VB, ln Ic) of the free circuit from 0.75 V, clamped to 30 mV a step, at
* most 40 steps, to 1e-4 relative in Ic; VC follows so that VCB at the device pins stays at
* its value.
while s_conv = 0 and s_nst < 40
  if s_nhist = 0
    let s_vbn = 0.75
    let s_ibest = 0
  else
    let s_slope = s_nvt + exp(s_lic1) * s_rfirst
    if s_nhist > 1
      if abs(s_lic1 - s_lic2) > 1e-5
        let s_sec = (s_vb1 - s_vb2) / (s_lic1 - s_lic2)
        if s_sec > 0
          let s_slope = s_sec
        end
      end
    end
    let s_dv = s_slope * (s_lt - s_lic1)
    if s_dv > 0.03
      let s_dv = 0.03
    end
    if s_dv < -0.03
      let s_dv = -0.03
    end
    let s_vbn = s_vb1 + s_dv
    let s_ibest = s_ib1 * s_it / exp(s_lic1)
  end
  let s_vcn = s_vbn + s_vcb + s_it * s_rwc - s_ibest * s_rwb
  alter vb dc = s_vbn
  alter vc dc = s_vcn
  alter vbf dc = s_vbn
  alter vcf dc = s_vcn
  alter vbh dc = s_vbn
  alter vch dc = s_vcn
  op
  let s_nst = s_nst + 1
  let s_icn = -i(vc)
  let s_ibn = -i(vb)
  if s_icn < 1e-18
    let s_icn = 1e-18
  end
  let s_vb2 = s_vb1
  let s_lic2 = s_lic1
  let s_vb1 = s_vbn
  let s_lic1 = ln(s_icn)
  let s_ib1 = s_ibn
  let s_nhist = s_nhist + 1
  if abs(s_icn / s_it - 1) <= 1e-4
    let s_conv = 1
  end
end
if s_conv = 0
  echo "RADIOHBT-BIAS-NOT-CONVERGED point twin target $&s_it A: ic $&s_icn A after $&s_nst steps"
end
let r_target = s_it
let r_steps = s_nst
let r_ic = -i(vc)
let r_icf = -i(vcf)
let r_ib = -i(vb)
let r_is = -i(vs)
let r_ie = le#branch
let r_ibf = -i(vbf)
let r_isf = -i(vsf)
let r_ief = lef#branch
let r_vcb = v(cd) - v(bd)
let r_vcbf = v(cdf) - v(bdf)
let r_tj = v(xq.t)
let r_tjf = v(tf)
let m_rth = @xq:npn13g2_nx_vbic[rth]
let m_cth = @xq:npn13g2_nx_vbic[cth]
print r_target r_steps r_ic r_icf r_ib r_is r_ie r_ibf r_isf r_ief r_vcb r_vcbf r_tj r_tjf m_rth m_cth > op_twin.txt
* three excitations, both circuits driven alike, from the twin's low frequency to the top of the
* fit grid
alter vb ac = 1
alter vbf ac = 1
ac dec {{per_decade}} {{fstart_twin}} {{fstop}}
wrdata twin_p1.dat i(vb) i(vc) i(vs) i(vbf) i(vcf) i(vsf)
alter vb ac = 0
alter vbf ac = 0
alter vc ac = 1
alter vcf ac = 1
ac dec {{per_decade}} {{fstart_twin}} {{fstop}}
wrdata twin_p2.dat i(vb) i(vc) i(vs) i(vbf) i(vcf) i(vsf)
alter vc ac = 0
alter vcf ac = 0
alter vs ac = 1
alter vsf ac = 1
ac dec {{per_decade}} {{fstart_twin}} {{fstop}}
wrdata twin_p3.dat i(vb) i(vc) i(vs) i(vbf) i(vcf) i(vsf)
alter vs ac = 0
alter vsf ac = 0
* DC operating points about the bias above, one record file each: point 0 the bias itself, then
* the steps of the lists (VB and VC of the free and the held circuit alike, the held circuit's
* temperature rise). The frozen circuit stays at the bias.
while s_fk < {{fd_points}}
  set fk = "$&s_fk"
  let fd_vb = s_fdvb[s_fk + 1]
  let fd_vc = s_fdvc[s_fk + 1]
  let fd_dt = s_fdt[s_fk + 1]
  alter vb dc = s_vbn + fd_vb
  alter vc dc = s_vcn + fd_vc
  alter vbh dc = s_vbn + fd_vb
  alter vch dc = s_vcn + fd_vc
  alter vth dc = r_tj + fd_dt
  op
  let f_ib = -i(vb)
  let f_ic = -i(vc)
  let f_is = -i(vs)
  let f_ie = le#branch
  let f_tj = v(xq.t)
  let h_ib = -i(vbh)
  let h_ic = -i(vch)
  let h_is = -i(vsh)
  let h_ie = leh#branch
  let h_vbd = v(bdh)
  let h_vcd = v(cdh)
  let h_ved = v(edh)
  let h_vbn = v(bnh)
  let h_tj = v(th)
  print fd_vb fd_vc fd_dt f_ib f_ic f_is f_ie f_tj h_ib h_ic h_is h_ie h_vbd h_vcd h_ved h_vbn h_tj > fd_{$fk}.txt
  destroy all
  let s_fk = s_fk + 1
end
.endc
.end
