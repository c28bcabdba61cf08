* radiohbt-extract bench: npn13G2 with its placed wiring, three-port (b, c, bn against e), cold points then fit currents
*
* Models: the kit's corner library and the configured temperature, or under sign-off the header
* and the cell netlist that sign-off names (its header holds the .lib lines and .temp).
{{kit_on}}.lib cornerHBT.lib hbt_{{hbt}}
{{kit_on}}.temp {{temp}}
{{signoff_on}}.include "{{header}}"
{{signoff_on}}.include "{{netlist}}"

* Ports against the emitter terminal (node 0): 1 base, 2 collector, 3 the substrate pin bn.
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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=15

* Cold points: reverse volts on both junctions, VBE = VBC = -VR, bn at 0 (the first, 0, is the
* zero-bias point). Then the fit currents, rising. Each list opens with a 0 that is not a point,
* so that a list of no points is still a vector; the counts say how many points follow it. A
* deck of one point (one cold point alone, or one fit current alone) comes from the same text.
compose s_coldvr values 0 {{cold_vr}}
compose s_ictgt values 0 {{ic_targets}}
let s_ncold = {{ncold}}
let s_nic = {{nic}}
let s_nlist = length(s_coldvr) - 1
if s_nlist <> s_ncold
  echo "Error: the cold list holds $&s_nlist points, its count says $&s_ncold"
end
let s_nlist = length(s_ictgt) - 1
if s_nlist <> s_nic
  echo "Error: the current list holds $&s_nlist points, its count says $&s_nic"
end
let s_npts = s_ncold + s_nic
* VCB held at the device pins; wiring resistances; first slope n*Vt + Ic*(wiring RE + 30 Ohm)
let s_vcb = {{vcb}}
let s_rwb = {{wire_rb}}
let s_rwc = {{wire_rc}}
let s_nvt = {{nvt}}
let s_rfirst = {{re_first}}
* Bias search state (all in the const plot, so that destroy all keeps it): the last two hot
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
let s_vr = 0
let s_kp = 0
* Records of a point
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

while s_kp < s_npts
  set kk = "$&s_kp"
  if s_kp < s_ncold
    * cold point: never a starting point of the bias search. The instance is flagged off, so
    * that ngspice starts its op (and the op inside each ac) from zero junction voltages rather
    * than from the junctions' critical voltage: from there the direct Newton iteration fails
    * at these near-zero currents and every analysis went through gmin stepping. In 423 of 575
    * cold points run one a process (the shipped configuration, the robustness cases, Nx 1 to
    * 10) that iteration also reached a NaN, which VBIC's temperature limiter reports in the
    * log; that note voids a run (src/ngspice.rs). The flag changes the start only, not the
    * equations or the solution: the cold points' Y moved by at most 1.8e-6 of a row's largest.
    let s_vr = s_coldvr[s_kp + 1]
    alter vb dc = -s_vr
    alter vc dc = 0
    alter @q.xq.qnpn13g2[off] = 1
    op
    let r_target = 0
    let r_vr = s_vr
    let r_steps = 0
  else
    * hot point: secant steps on (VB, ln Ic) from the last two hot operating points,
    * clamped to 30 mV a step, at most 40 steps, to 1e-4 relative in Ic; VC follows so
    * that VCB at the device pins stays at its value.
    alter @q.xq.qnpn13g2[off] = 0
    let s_it = s_ictgt[s_kp - s_ncold + 1]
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
  end
  * operating point records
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
  show q.xq.qnpn13g2 > show_{$kk}.txt
  showmod q.xq.qnpn13g2 >> show_{$kk}.txt
  * three excitations over the fit grid, one file each
  alter vb ac = 1
  alter vc ac = 0
  alter vs ac = 0
  ac dec {{per_decade}} {{fstart}} {{fstop}}
  wrdata bias_{$kk}_p1.dat i(vb) i(vc) i(vs)
  alter vb ac = 0
  alter vc ac = 1
  ac dec {{per_decade}} {{fstart}} {{fstop}}
  wrdata bias_{$kk}_p2.dat i(vb) i(vc) i(vs)
  alter vc ac = 0
  alter vs ac = 1
  ac dec {{per_decade}} {{fstart}} {{fstop}}
  wrdata bias_{$kk}_p3.dat i(vb) i(vc) i(vs)
  alter vs ac = 0
  destroy all
  let s_kp = s_kp + 1
end
.endc
.end
