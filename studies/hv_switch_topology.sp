* hv_switch topology study, candidate (b): capacitively driven hv pmos pair
* One half of the input chopper: two sg13_hv_pmos switches share the
* bridge-side terminal IN, their n-wells are tied to IN, and each gate is
* pushed down from IN through a cap_cmim boot capacitor whose bottom plate
* (second terminal, Metal5) is driven by an lv CMOS inverter; a cross-coupled
* pair of small hv pmos resets the gate of the open switch to IN.
* PH1 and PH2 are ideal non-overlapping clocks, 0..VDD, 200 kHz, 20 ns gap
* (bench only); switch 1 closes in PH1. The far terminals sit 10 mV below IN.
* Measures, for each bridge level vcm (0..3.0 V):
*   ron     10 mV / mean current of switch 1 over the last 0.4 us of the last PH1
*   eta     gate step at the PH1 edge / VDD (boot ratio, C_boot/(C_boot+C_gate+C_par))
*   x       eta / (1 - eta) = C_boot / (C_gate + C_par)
*   vgs_on  gate minus IN at the end of the closed phase (after any droop)
*   vg_open gate minus IN in mid PH2, switch 1 open (held by the reset pair)
*   vg_min, vg_max  extremes of gate minus IN after the first period (stress)
* hv_switch_topology.sh sets the corner sections, .temp, vdd and cb.
.param vdd=1.08 vcm=0 wsw=50u lsw=0.4u ngsw=10 wrst=1u lrst=0.4u cb=26u
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.options method=gear

VVDD vdd 0 {vdd}
VIN  in 0 {vcm}
VOA  oa 0 {vcm-0.01}
VOB  ob 0 {vcm-0.01}
* 50 % points: PH1 high 1 ns..2.481 us, PH2 high 2.501..4.981 us
VPH1 ph1 0 PULSE(0 {vdd} 0    2n 2n 2.478u 5u)
VPH2 ph2 0 PULSE(0 {vdd} 2.5u 2n 2n 2.478u 5u)

* lv drivers: input PHn, output on the bottom plate of C_boot
XMN1 kb1 ph1 0   0   sg13_lv_nmos w=2u l=0.13u
XMP1 kb1 ph1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMN2 kb2 ph2 0   0   sg13_lv_nmos w=2u l=0.13u
XMP2 kb2 ph2 vdd vdd sg13_lv_pmos w=4u l=0.13u
* boot capacitors: top plate (first terminal) on the switch gate
XCB1 g1 kb1 cap_cmim w={cb} l={cb}
XCB2 g2 kb2 cap_cmim w={cb} l={cb}
* switches, wells at IN
XSW1 oa g1 in in sg13_hv_pmos w={wsw} l={lsw} ng={ngsw}
XSW2 ob g2 in in sg13_hv_pmos w={wsw} l={lsw} ng={ngsw}
* reset pair
XRS1 g1 g2 in in sg13_hv_pmos w={wrst} l={lrst}
XRS2 g2 g1 in in sg13_hv_pmos w={wrst} l={lrst}
* the gates start at IN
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
  meas tran vg_lo   min v(g1) from=5u to=17.5u
  meas tran vg_hi   max v(g1) from=5u to=17.5u
  let vdd_now = v(vdd)[0]
  let ron = 0.01/abs(i_on)
  let eta = (vg_pre - vg_post)/vdd_now
  let x = eta/(1 - eta)
  let vgs_on = vg_end - $v
  let vg_open = vg_mid2 - $v
  let vg_min = vg_lo - $v
  let vg_max = vg_hi - $v
  echo "cm=$v ron=$&ron eta=$&eta x=$&x vgs_on=$&vgs_on vg_open=$&vg_open vg_min=$&vg_min vg_max=$&vg_max"
end
.endc
.end
