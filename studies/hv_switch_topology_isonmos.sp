* hv_switch topology study, candidate (c): hv nmos in the kit's isolbox
* Two sg13_hv_nmos switches (20 um / 0.45 um) share the bridge-side terminal
* IN inside one isolbox (nBuLay under a p-well ringed by NWell); the isolated
* p-well and the NWell ring are both tied to IN, so the switch has no body
* effect and the ring's junction to the substrate is reverse biased by IN.
* Each gate is pushed up from IN through a cap_cmim boot capacitor (top plate
* on the gate) whose bottom plate an lv buffer drives 0..VDD from PHn; a
* cross-coupled pair of small hv nmos in the same p-well resets the gate of
* the open switch to IN. PH1 and PH2 are ideal non-overlapping clocks, 0..VDD,
* 200 kHz, 20 ns gap (bench only); switch 1 closes in PH1. The far terminals
* sit 10 mV below IN.
* Measures, for each bridge level vcm (0..3.0 V):
*   ron     10 mV / mean current of switch 1 over the last 0.4 us of the last PH1
*   eta     gate step at the PH1 edge / VDD; x = eta/(1-eta)
*   vgs_on  gate minus IN at the end of the closed phase
*   vg_open gate minus IN in mid PH2, switch 1 open
* hv_switch_topology.sh sets the corner sections, .temp, vdd and cb.
.param vdd=1.08 vcm=0 wsw=20u lsw=0.45u ngsw=4 wrst=1u lrst=0.45u cb=18u
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include diodes.lib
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

* lv buffers: KBn = PHn on the bottom plate of C_boot
XI1A ph1 xn1 vdd inv_lv
XI1B xn1 kb1 vdd inv_lv
XI2A ph2 xn2 vdd inv_lv
XI2B xn2 kb2 vdd inv_lv
XCB1 g1 kb1 cap_cmim w={cb} l={cb}
XCB2 g2 kb2 cap_cmim w={cb} l={cb}
* isolbox: isolated p-well, NWell ring, substrate
XISO in in 0 isolbox l=30u w=15u
* switches and reset pair, bodies on the isolated p-well (IN)
XSW1 oa g1 in in sg13_hv_nmos w={wsw} l={lsw} ng={ngsw}
XSW2 ob g2 in in sg13_hv_nmos w={wsw} l={lsw} ng={ngsw}
XRS1 g1 g2 in in sg13_hv_nmos w={wrst} l={lrst}
XRS2 g2 g1 in in sg13_hv_nmos w={wrst} l={lrst}
.ic v(g1)={vcm} v(g2)={vcm}

.control
set noaskquit
foreach v 0 0.5 1.0 1.5 2.0 2.5 3.0
  alterparam vcm=$v
  reset
  tran 5n 17.5u 0 20n
  meas tran i_on    avg i(VOA) from=17.04u to=17.44u
  meas tran vg_pre  find v(g1) at=14.995u
  meas tran vg_post find v(g1) at=15.3u
  meas tran vg_end  find v(g1) at=17.44u
  meas tran vg_mid2 find v(g1) at=13.75u
  let vdd_now = v(vdd)[0]
  let ron = 0.01/abs(i_on)
  let eta = (vg_post - vg_pre)/vdd_now
  let x = eta/(1 - eta)
  let vgs_on = vg_end - $v
  let vg_open = vg_mid2 - $v
  echo "cm=$v ron=$&ron eta=$&eta x=$&x vgs_on=$&vgs_on vg_open=$&vg_open"
end
.endc
.end
