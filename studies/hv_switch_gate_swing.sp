hv_switch gate swing study: on-resistance of one switch device against its gate drive
* DC, one device of each cell's switch as drawn: sg13_hv_pmos 50u/0.4u ng=10
* (lib_hv_switch_pmos) and sg13_hv_nmos 20u/0.45u ng=4 (hv_switch), each with its
* source and body at 3.0 V and its drain 10 mV away, the gate |VGS| = 0.6 to 1.2 V
* from the source. ron = 10 mV / drain current. With the leakage study
* (hv_switch_leak_margin.sh: how far beyond IN the open gate must be parked) it
* gives the gate swing, closed level to open level, that a switch needs.
* Prints ron_p_NNN and ron_n_NNN (ohm; NNN = |VGS| in mV).
* hv_switch_gate_swing.sh sets the corner's sections and temperature.
.lib cornerMOShv.lib mos_tt
.temp 27
.param vg=0.6
VSP sp 0 3.0
VDP dp 0 2.99
VGP gp 0 {3.0-vg}
XP dp gp sp sp sg13_hv_pmos w=50u l=0.4u ng=10
VSN sn 0 3.0
VDN dn 0 3.01
VGN gn 0 {3.0+vg}
XN dn gn sn sn sg13_hv_nmos w=20u l=0.45u ng=4
.control
let mv = 600
foreach g 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam vg=$g
  reset
  op
  let rp = 0.01/abs(i(vdp))
  let rn = 0.01/abs(i(vdn))
  echo "ron_p_$&mv = $&rp"
  echo "ron_n_$&mv = $&rn"
  let mv = mv + 100
end
.endc
.end
