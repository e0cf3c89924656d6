* hv_switch topology study, candidate (a): hv nmos on the substrate, gate pumped 2 VDD
* Two sg13_hv_nmos switches (20 um / 0.45 um, body on the substrate) share the
* bridge-side terminal IN. Two-stage boot: stage 1 is a cross-coupled nmos
* charge pump whose nodes PA, PB swing VDD..2 VDD, and an hv inverter on PA
* (pmos well at PA) that drives D1 from 0 to about 2 VDD; stage 2 pushes the
* gate up from IN through a cap_cmim boot capacitor (top plate on the gate,
* bottom plate on D1), and a cross-coupled pair of small hv nmos resets the
* gate of the open switch to IN. PH1 and PH2 are ideal non-overlapping
* clocks, 0..VDD, 200 kHz, 20 ns gap (bench only); switch 1 closes in PH1.
* The far terminals sit 10 mV below IN.
* Measures, for each bridge level vcm (0..3.0 V):
*   ron     10 mV / mean current of switch 1 over the last 0.4 us of the last PH1
*   pump    D1 step at the PH1 edge / VDD (stage 1)
*   eta     gate step / D1 step (stage 2, C_boot/(C_boot+C_gate+C_par)); x = eta/(1-eta)
*   vgs_on  gate minus IN at the end of the closed phase
*   vg_open gate minus IN in mid PH2, switch 1 open
*   vg_max  largest gate minus IN after the first period (stress, row 2)
* hv_switch_topology.sh sets the corner sections, .temp, vdd and cb.
.param vdd=1.08 vcm=0 wsw=20u lsw=0.45u ngsw=4 wrst=1u lrst=0.45u cb=18u cp=26u
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.options method=gear

.subckt inv_lv a y vdd
XMN y a 0   0   sg13_lv_nmos w=2u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends inv_lv

VVDD vdd 0 {vdd}
VIN  in 0 {vcm}
VOA  oa 0 {vcm-0.01}
VOB  ob 0 {vcm-0.01}
VPH1 ph1 0 PULSE(0 {vdd} 0    2n 2n 2.478u 5u)
VPH2 ph2 0 PULSE(0 {vdd} 2.5u 2n 2n 2.478u 5u)

* lv clock buffers: XN = not PHn (hv inverter input), PK = PHn (pump cap drive)
XI1A ph1 xn1 vdd inv_lv
XI1B xn1 pk1 vdd inv_lv
XI2A ph2 xn2 vdd inv_lv
XI2B xn2 pk2 vdd inv_lv
* stage 1: cross-coupled charge pump, PA and PB swing VDD..2 VDD
XCP1 pa pk1 cap_cmim w={cp} l={cp}
XCP2 pb pk2 cap_cmim w={cp} l={cp}
XMPA vdd pb pa 0 sg13_hv_nmos w=2u l=0.45u
XMPB vdd pa pb 0 sg13_hv_nmos w=2u l=0.45u
* stage 1 output: hv inverter on PA (PB), D1 (D2) = 0 or about 2 VDD
XPD1 d1 xn1 pa pa sg13_hv_pmos w=2u l=0.4u
XND1 d1 xn1 0  0  sg13_hv_nmos w=1u l=0.45u
XPD2 d2 xn2 pb pb sg13_hv_pmos w=2u l=0.4u
XND2 d2 xn2 0  0  sg13_hv_nmos w=1u l=0.45u
* stage 2: boot capacitors, top plate on the switch gate
XCB1 g1 d1 cap_cmim w={cb} l={cb}
XCB2 g2 d2 cap_cmim w={cb} l={cb}
* switches and reset pair, bodies on the substrate
XSW1 oa g1 in 0 sg13_hv_nmos w={wsw} l={lsw} ng={ngsw}
XSW2 ob g2 in 0 sg13_hv_nmos w={wsw} l={lsw} ng={ngsw}
XRS1 g1 g2 in 0 sg13_hv_nmos w={wrst} l={lrst}
XRS2 g2 g1 in 0 sg13_hv_nmos w={wrst} l={lrst}
.ic v(g1)={vcm} v(g2)={vcm} v(pa)={vdd} v(pb)={vdd}

.control
set noaskquit
foreach v 0 0.5 1.0 1.5 2.0 2.5 3.0
  alterparam vcm=$v
  reset
  tran 5n 17.5u 0 20n
  meas tran i_on    avg i(VOA) from=17.04u to=17.44u
  meas tran vg_pre  find v(g1) at=14.995u
  meas tran vg_post find v(g1) at=15.3u
  meas tran vd_pre  find v(d1) at=14.995u
  meas tran vd_post find v(d1) at=15.3u
  meas tran vg_end  find v(g1) at=17.44u
  meas tran vg_mid2 find v(g1) at=13.75u
  meas tran vg_hi   max v(g1) from=5u to=17.5u
  let vdd_now = v(vdd)[0]
  let ron = 0.01/abs(i_on)
  let pump = (vd_post - vd_pre)/vdd_now
  let eta = (vg_post - vg_pre)/(vd_post - vd_pre)
  let x = eta/(1 - eta)
  let vgs_on = vg_end - $v
  let vg_open = vg_mid2 - $v
  let vg_max = vg_hi - $v
  echo "cm=$v ron=$&ron pump=$&pump eta=$&eta x=$&x vgs_on=$&vgs_on vg_open=$&vg_open vg_max=$&vg_max"
end
.endc
.end
