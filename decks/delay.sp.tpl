* radiohbt-extract delay: the delay analysis's own AC sweep (issue 9, finding D19). At every fit
* current, rising, the plain npn13G2 (thermal node free) beside the kit's npn13G2_5t with
* {{c_freeze}} F from its thermal node to ground (the same DC temperature, the thermal node frozen in
* AC), each with the placed wiring and pads, three-port (b, c, bn against e), from well below the
* fit grid to past fT, so that each bias's thermal share and its f_start can be read off.
*
* Models: the kit's corner library and the configured temperature, or under sign-off the header
* and the cell netlist that sign-off names (its header holds the .lib lines and .temp).
{{kit_on}}.lib cornerHBT.lib hbt_{{hbt}}
{{kit_on}}.temp {{temp}}
{{signoff_on}}.include "{{header}}"
{{signoff_on}}.include "{{netlist}}"

* Free: ports against the emitter terminal (node 0): 1 base, 2 collector, 3 the substrate pin bn.
* Each ideal source sets the DC bias and carries the AC excitation. The emitter current is LE's
* branch current (le#branch, from the emitter terminal into the wiring), so that the operating
* point's terminal currents can be summed.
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

* Frozen: the same wiring and pads around npn13G2_5t, its thermal node on the capacitance above;
* its sources take the free circuit's values throughout.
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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=15
* Newton tolerances far below ngspice's defaults (reltol 1e-3, vntol 1e-6 V, abstol 1e-12 A), as
* in the twin deck, so that the free and the frozen circuit stand at one solution to well below
* the reader's check of equal Ic and junction temperature.
option reltol={{reltol}} vntol={{vntol}} abstol={{abstol}}

* The fit currents, rising.
compose s_ictgt values {{ic_targets}}
let s_npts = length(s_ictgt)
let s_nic = {{nic}}
if s_npts <> s_nic
  echo "Error: the current list holds $&s_npts points, its count says $&s_nic"
end
* VCB held at the device pins; wiring resistances; first slope n*Vt + Ic*(wiring RE + 30 Ohm)
let s_vcb = {{vcb}}
let s_rwb = {{wire_rb}}
let s_rwc = {{wire_rc}}
let s_nvt = {{nvt}}
let s_rfirst = {{re_first}}
* Bias search state (all in the const plot, so that destroy all keeps it): the last two
* operating points as (VB applied, ln Ic), and IB at the last.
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
let s_it = 0
let s_lt = 0
let s_nst = 0
let s_conv = 0
let s_icn = 0
let s_ibn = 0
let s_kp = 0
* Records of a point: the free circuit's as the bench writes them, then the frozen circuit's
let r_target = 0
let r_vr = 0
let r_steps = 0
let r_ic = 0
let r_ib = 0
let r_is = 0
let r_ie = 0
let r_vbe = 0
let r_vce = 0
let r_vcb = 0
let r_tj = 0
let r_gm = 0
let i_cbe = 0
let i_cbc = 0
let i_cbep = 0
let i_cbcp = 0
let i_gm = 0
let i_gpi = 0
let i_gmu = 0
let i_gx = 0
let i_go = 0
let m_re = 0
let m_rbx = 0
let m_rbi = 0
let m_rcx = 0
let m_rci = 0
let m_rbp = 0
let m_cje = 0
let m_cjc = 0
let m_cjep = 0
let m_cjcp = 0
let m_cbeo = 0
let m_cbco = 0
let m_tf = 0
let r_icf = 0
let r_ibf = 0
let r_isf = 0
let r_ief = 0
let r_vcbf = 0
let r_tjf = 0

while s_kp < s_npts
  set kk = "$&s_kp"
  * secant steps on (VB, ln Ic) of the free circuit from the last two operating points, clamped
  * to 30 mV a step, at most 40 steps, to 1e-4 relative in Ic; VC follows so that VCB at the
  * device pins stays at its value. The frozen circuit gets the same source values.
  let s_it = s_ictgt[s_kp]
  let s_lt = ln(s_it)
  let s_nst = 0
  let s_conv = 0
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
    echo "RADIOHBT-BIAS-NOT-CONVERGED point $kk target $&s_it A: ic $&s_icn A after $&s_nst steps"
  end
  let r_target = s_it
  let r_vr = 0
  let r_steps = s_nst
  * operating point records of the free circuit
  let r_ic = -i(vc)
  let r_ib = -i(vb)
  let r_is = -i(vs)
  let r_ie = le#branch
  let r_vbe = v(bd) - v(ed)
  let r_vce = v(cd) - v(ed)
  let r_vcb = v(cd) - v(bd)
  let r_tj = v(xq.t)
  let r_gm = @q.xq.qnpn13g2[gm]
  let i_cbe = @q.xq.qnpn13g2[cbe]
  let i_cbc = @q.xq.qnpn13g2[cbc]
  let i_cbep = @q.xq.qnpn13g2[cbep]
  let i_cbcp = @q.xq.qnpn13g2[cbcp]
  let i_gm = @q.xq.qnpn13g2[gm]
  let i_gpi = @q.xq.qnpn13g2[gpi]
  let i_gmu = @q.xq.qnpn13g2[gmu]
  let i_gx = @q.xq.qnpn13g2[gx]
  let i_go = @q.xq.qnpn13g2[go]
  let m_re = @xq:npn13g2_nx_vbic[re]
  let m_rbx = @xq:npn13g2_nx_vbic[rbx]
  let m_rbi = @xq:npn13g2_nx_vbic[rbi]
  let m_rcx = @xq:npn13g2_nx_vbic[rcx]
  let m_rci = @xq:npn13g2_nx_vbic[rci]
  let m_rbp = @xq:npn13g2_nx_vbic[rbp]
  let m_cje = @xq:npn13g2_nx_vbic[cje]
  let m_cjc = @xq:npn13g2_nx_vbic[cjc]
  let m_cjep = @xq:npn13g2_nx_vbic[cjep]
  let m_cjcp = @xq:npn13g2_nx_vbic[cjcp]
  let m_cbeo = @xq:npn13g2_nx_vbic[cbeo]
  let m_cbco = @xq:npn13g2_nx_vbic[cbco]
  let m_tf = @xq:npn13g2_nx_vbic[tf]
  print r_target r_vr r_steps r_ic r_ib r_is r_ie r_vbe r_vce r_vcb r_tj r_gm > op_{$kk}.txt
  print i_cbe i_cbc i_cbep i_cbcp i_gm i_gpi i_gmu i_gx i_go >> op_{$kk}.txt
  print m_re m_rbx m_rbi m_rcx m_rci m_rbp m_cje m_cjc m_cjep m_cjcp m_cbeo m_cbco m_tf >> op_{$kk}.txt
  * and of the frozen circuit
  let r_icf = -i(vcf)
  let r_ibf = -i(vbf)
  let r_isf = -i(vsf)
  let r_ief = lef#branch
  let r_vcbf = v(cdf) - v(bdf)
  let r_tjf = v(tf)
  print r_icf r_ibf r_isf r_ief r_vcbf r_tjf > frozen_{$kk}.txt
  * three excitations, both circuits driven alike, over the delay grid, one file each
  alter vb ac = 1
  alter vbf ac = 1
  ac dec {{per_decade}} {{fstart}} {{fstop}}
  wrdata delay_{$kk}_p1.dat i(vb) i(vc) i(vs) i(vbf) i(vcf) i(vsf)
  alter vb ac = 0
  alter vbf ac = 0
  alter vc ac = 1
  alter vcf ac = 1
  ac dec {{per_decade}} {{fstart}} {{fstop}}
  wrdata delay_{$kk}_p2.dat i(vb) i(vc) i(vs) i(vbf) i(vcf) i(vsf)
  alter vc ac = 0
  alter vcf ac = 0
  alter vs ac = 1
  alter vsf ac = 1
  ac dec {{per_decade}} {{fstart}} {{fstop}}
  wrdata delay_{$kk}_p3.dat i(vb) i(vc) i(vs) i(vbf) i(vcf) i(vsf)
  alter vs ac = 0
  alter vsf ac = 0
  destroy all
  let s_kp = s_kp + 1
end
.endc
.end
