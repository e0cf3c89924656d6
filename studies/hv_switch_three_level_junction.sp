hv_switch_three_level: forward current of the reset device's drain junction
* The judge of the junction column: sg13_hv_nmos 1u/0.45u (MRA) with drain,
* gate and source on one node, 0.1 to 0.7 V below its p-well (no channel
* current, both n+ regions forward biased), at the corner of corner.inc;
* prints jfwd_<mV>_na, the current out of its n+ regions, nA.
* hv_switch_three_level.sh writes corner.inc.
.include corner.inc
Vw w 0 0
Vd d 0 0
XMR d d d w sg13_hv_nmos w=1u l=0.45u ng=1
.control
foreach mv 100 200 300 400 500 600 700
  let vf = $mv / 1000
  alter vw dc = $&vf
  op
  let ina = i(vd) * 1e9
  echo "jfwd_{$mv}_na = $&ina"
  destroy all
end
.endc
.end
