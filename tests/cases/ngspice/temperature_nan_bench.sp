* radiohbt-extract bench: npn13G2 with its placed wiring, three-port (b, c, bn against e), cold points then fit currents
*
* Models: the kit's corner library and the configured temperature, or under sign-off the header
* and the cell netlist that sign-off names (its header holds the .lib lines and .temp).
.lib cornerHBT.lib hbt_typ
.temp 2.7000000000000000e1
* .include "none"
* .include "none"

* Ports against the emitter terminal (node 0): 1 base, 2 collector, 3 the substrate pin bn.
* Each ideal source sets the DC bias and carries the AC excitation.
vb b 0 dc 0 ac 0
vc c 0 dc 0 ac 0
vs bn 0 dc 0 ac 0

* begin device and wiring
Cpbe b 0 8.0000000000000006e-15
Cpbc b c 2.9999999999999998e-15
Cpce c 0 5.9999999999999997e-15
LB b b1 3.0000000000000000e-11
Rwb b1 bd 4.0000000000000000e0
LC c c1 2.5000000000000001e-11
Rwc c1 cd 3.0000000000000000e0
LE 0 e1 1.5000000000000000e-11
Rwe e1 ed 1.0000000000000000e0
xq cd bd ed bn npn13G2 Nx=1 le=8.9999999999999996e-7 we=7.0000000000000005e-8
* end device and wiring

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=15

* Cold points: reverse volts on both junctions, VBE = VBC = -VR, bn at 0 (the first, 0, is the
* zero-bias point). Then the fit currents, rising.
compose s_coldvr values 0.0000000000000000e0 5.0000000000000003e-2 1.0000000000000001e-1 1.4999999999999999e-1 2.0000000000000001e-1 2.5000000000000000e-1 2.9999999999999999e-1 3.4999999999999998e-1 4.0000000000000002e-1 4.5000000000000001e-1 5.0000000000000000e-1 5.5000000000000004e-1 5.9999999999999998e-1 6.5000000000000002e-1 6.9999999999999996e-1 7.5000000000000000e-1 8.0000000000000004e-1 8.4999999999999998e-1 9.0000000000000002e-1 9.4999999999999996e-1 1.0000000000000000e0 1.0500000000000000e0 1.1000000000000001e0 1.1499999999999999e0 1.2000000000000000e0
compose s_ictgt values 2.0000000000000002e-5 4.0000000000000003e-5 8.0000000000000007e-5 1.6000000000000001e-4 2.9999999999999997e-4 5.0000000000000001e-4 8.0000000000000004e-4 1.1999999999999999e-3 1.8000000000000000e-3 2.5000000000000001e-3
let s_ncold = length(s_coldvr)
let s_npts = s_ncold + length(s_ictgt)
* VCB held at the device pins; wiring resistances; first slope n*Vt + Ic*(wiring RE + 30 Ohm)
let s_vcb = 5.0000000000000000e-1
let s_rwb = 4.0000000000000000e0
let s_rwc = 3.0000000000000000e0
let s_nvt = 2.5864925786328753e-2
let s_rfirst = 3.1000000000000000e1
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
    * cold point: never a starting point of the bias search
    let s_vr = s_coldvr[s_kp]
    alter vb dc = -s_vr
    alter vc dc = 0
    op
    let r_target = 0
    let r_vr = s_vr
    let r_steps = 0
  else
    * hot point: secant steps on (VB, ln Ic) from the last two hot operating points,
    * clamped to 30 mV a step, at most 40 steps, to 1e-4 relative in Ic; VC follows so
    * that VCB at the device pins stays at its value.
    let s_it = s_ictgt[s_kp - s_ncold]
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
  print r_target r_vr r_steps r_ic r_ib r_vbe r_vce r_vcb r_tj r_gm > op_{$kk}.txt
  print i_cbe i_cbc i_cbep i_cbcp i_gm i_gpi i_gmu i_gx i_go >> op_{$kk}.txt
  print m_re m_rbx m_rbi m_rcx m_rci m_rbp m_cje m_cjc m_cjep m_cjcp m_cbeo m_cbco m_tf >> op_{$kk}.txt
  show q.xq.qnpn13g2 > show_{$kk}.txt
  showmod q.xq.qnpn13g2 >> show_{$kk}.txt
  * three excitations over the fit grid, one file each
  alter vb ac = 1
  alter vc ac = 0
  alter vs ac = 0
  ac dec 20 1.0000000000000000e10 2.8183829312672717e11
  wrdata bias_{$kk}_p1.dat i(vb) i(vc) i(vs)
  alter vb ac = 0
  alter vc ac = 1
  ac dec 20 1.0000000000000000e10 2.8183829312672717e11
  wrdata bias_{$kk}_p2.dat i(vb) i(vc) i(vs)
  alter vc ac = 0
  alter vs ac = 1
  ac dec 20 1.0000000000000000e10 2.8183829312672717e11
  wrdata bias_{$kk}_p3.dat i(vb) i(vc) i(vs)
  alter vs ac = 0
  destroy all
  let s_kp = s_kp + 1
end
.endc
.end
