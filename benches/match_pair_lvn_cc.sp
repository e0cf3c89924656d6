lib_pair_lvn_cc input offset bench
* Measures the input offset of lib_pair_lvn_cc, the common-centroid
* sg13_lv_nmos pair (8 fingers of 2 um / 0.5 um per device, W L = 8 um2):
*   offset_mv = VGS_A - VGS_B at equal drain current, in mV, signed,
* each device diode-connected (DA on GA, DB on GB) and fed 20 uA by an ideal
* source, S and B on VSS (0 V). No supply reaches the cell: the corner's VDD
* does not set the figure.
* 20 uA per device, 0.63 uA per square at W/L = 32: gm/ID 20.7 /V at tt, the
* weak-to-moderate inversion an input pair is biased in for gm per current.
* There the offset is the threshold mismatch; the current-factor term
* (ID / gm) x dbeta/beta adds 0.2 % to it in quadrature (docs/primitives.md,
* "Hand calculation").
* Rows (signoff/bridge_input.toml): match_pair_lvn_cc_sigma, the sigma of
* offset_mv over 40 mismatch samples at tt; match_pair_lvn_cc_offset, offset_mv
* without mismatch at every corner.

Xdut ga gb ga gb 0 0 lib_pair_lvn_cc

* 20 uA into each device's drain and gate
Ia 0 ga 20u
Ib 0 gb 20u

.include match_pair_offset.inc

.end
