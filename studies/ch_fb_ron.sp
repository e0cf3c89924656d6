CH_fb transmission gate study: on-resistance of one closed side of input_chopper's CH_fb
* DC, one closed side as drawn (gunwale/cells/input_chopper.py): the A devices of an
* sg13_lv_nmos pair (2 fingers of 0.5u/0.13u, gate PH1 at VDD) and of an sg13_lv_pmos
* pair (2 fingers of 1u/0.13u, gate PH1B at 0), bodies on VSS and VDD, between VON and
* FBP. VDD 1.08 V; the output level swept over 0.15 V to VDD - 0.15 V (the amplifier
* model's range, design review R7), 10 mV across the gate. ron = 10 mV / current.
* Prints ron_tg_max_ohm (worst over the levels), ron_tg_cm_ohm (at 0.6 V, the
* model's vcmi), ron_n_cm_ohm (the nmos alone at 0.6 V), tau_ns (ron_tg_max x
* C_fb 100 fF) and qch_fc (the closed side's gate charge, PH1 to PH1B swing,
* an upper bound on what it can inject at an edge).
* ch_fb_ron.sh sets the corner's section and temperature.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.08 lvl=0.6
VDD vdd 0 {vdd}
VG1 ph1 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
VG1B ph1b 0 dc 0 pwl(0 0 1 0)
VS von 0 {lvl}
VD fbp 0 {lvl+0.01}
XNA1 von ph1 fbp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XNA2 von ph1 fbp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA1 von ph1b fbp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPA2 von ph1b fbp vdd sg13_lv_pmos w=1u l=0.13u ng=1
.control
let worst = 0
let at = 0
let lv = 0.15
while lv < 0.93 + 1e-6
  alterparam lvl = $&lv
  reset
  op
  let r = 0.01/abs(i(vd))
  if r > worst
    let worst = r
    let at = lv
  end
  let lv = lv + 0.05
end
echo "ron_tg_max_ohm = $&worst"
echo "ron_tg_max_at_v = $&at"
alterparam lvl = 0.6
reset
op
let rcm = 0.01/abs(i(vd))
echo "ron_tg_cm_ohm = $&rcm"
* the nmos alone: the pmos gates at VDD (off)
alter vg1b dc = 1.08
op
let rn = 0.01/abs(i(vd))
echo "ron_n_cm_ohm = $&rn"
let tau = worst * 100e-15 * 1e9
echo "tau_ns = $&tau"
* gate charge of the closed side, open to closed at 0.6 V: the charge its clock
* sources deliver over a 1 ns edge
alter @vg1[pwl] = [ 0 0 1n 0 2n 1.08 ]
alter @vg1b[pwl] = [ 0 1.08 1n 1.08 2n 0 ]
tran 10p 3n
meas tran qn integ i(vg1) from=0.5n to=3n
meas tran qp integ i(vg1b) from=0.5n to=3n
let qt = (abs(qn) + abs(qp)) * 1e15
echo "qch_fc = $&qt"
.endc
.end
