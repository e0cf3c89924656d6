* Measurement of the pair offset benches benches/match_pair_lvn_ic.sp,
* benches/match_pair_lvn_cc.sp and benches/match_pair_lvp_cc.sp, read by each
* deck's .include after its instance line `Xdut ga gb ga gb RAIL RAIL CELL`
* (each device diode-connected: drain on its own gate) and its two equal ideal
* currents. Both sources sit on the same rail, so
*   VGS_A - VGS_B = V(GA) - V(GB)
* for either polarity: signed, A less B, in mV.
* Tight tolerances: at reltol 1e-3 the gate voltages may stop short by a
* fraction of a mV, the size of the offset.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
op
let offset_mv = 1000 * (v(ga) - v(gb))
echo "offset_mv = $&offset_mv"
.endc
