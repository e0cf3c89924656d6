lib_pair_lvp_cc input offset bench
* Measures the input offset of lib_pair_lvp_cc, the common-centroid
* sg13_lv_pmos pair (8 fingers of 4 um / 0.5 um per device, W L = 16 um2):
*   offset_mv = VGS_A - VGS_B at equal drain current, in mV, signed,
* each device diode-connected (DA on GA, DB on GB) and drawing 20 uA through an
* ideal sink, S and B (the n-well) on the rail at the corner's VDD. The figure
* rests on VSG alone, which the rail does not set.
* 20 uA per device, 0.31 uA per square at W/L = 64: gm/ID 17.2 /V at tt, the
* current of the lv nmos pairs' benches, so that the two kinds compare at one
* current; the current-factor term adds 0.4 % to the threshold term in
* quadrature (docs/primitives.md, "Hand calculation").
* Rows (signoff/bridge_input.toml): match_pair_lvp_cc_sigma, the sigma of
* offset_mv over 40 mismatch samples at tt; match_pair_lvp_cc_offset, offset_mv
* without mismatch at every corner.

Xdut ga gb ga gb vdd vdd lib_pair_lvp_cc
Vdd vdd 0 {vdd}

* 20 uA out of each device's drain and gate
Ia ga 0 20u
Ib gb 0 20u

.include match_pair_offset.inc

.end
