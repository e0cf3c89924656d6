lib_rdivider bench: tap ratios and total resistance of the reference divider
* Measures, on lib_rdivider (rdivider(dev='rppd', taps=[0.25, 0.125], total='36k')),
* the DC operating point at V_bias 4.5, 5.0 and 5.5 V with TOP at V_bias and BOT
* and VSS at ground, at the corner's temperature and resistor corner; mismatch where
* signoff gives a sample. Each tap is loaded as the CDAC's reference chopper loads
* it, essentially open at DC: 1 Gohm to VSS stands for its open switches' leakage
* (0.69 nA at REF8, 4 ppm of the tap).
* Prints, at each V_bias (suffix 4v5, 5v0, 5v5): tapN_ratio_V = V(TAPN) / V(TOP),
* tapN_err_ppm_V = (ratio / nominal - 1) x 1e6 against the nominal tap (tapN_nominal),
* and rtotal_kohm_V, the string's total resistance (each segment's voltage over its current).
* The post script (python3 -m gunwale.bench.measure divider) adds tapN_err_ppm, the
* error of largest magnitude over the three V_bias, signed, and rtotal_kohm at 5.0 V.
* TAP1 is 0.25 (REF4), TAP2 0.125 (REF8). Architecture of release 1, sections 3.4, 6.

.options reltol=1e-7 abstol=1e-15 vntol=1e-10

Xdiv top tap1 tap2 0 0 lib_rdivider

Vtop top 0 dc 5.0
Rload1 tap1 0 1g
Rload2 tap2 0 1g

.control
* the nominal taps, as the call gives them; the post script checks each error against them
echo "tap1_nominal = 0.25"
echo "tap2_nominal = 0.125"
* rt: each segment's voltage over its own current (the loads' currents leave at the taps),
* summed: the string's resistance, whatever the loads
alter vtop dc = 4.5
op
let r1 = v(tap1) / v(top)
let r2 = v(tap2) / v(top)
let e1 = (r1 / 0.25 - 1) * 1e6
let e2 = (r2 / 0.125 - 1) * 1e6
let it = -i(vtop)
let rt = ((v(top) - v(tap1)) / it + (v(tap1) - v(tap2)) / (it - v(tap1) / 1e9) + v(tap2) / (it - v(tap1) / 1e9 - v(tap2) / 1e9)) / 1000
echo "tap1_ratio_4v5 = $&r1"
echo "tap2_ratio_4v5 = $&r2"
echo "tap1_err_ppm_4v5 = $&e1"
echo "tap2_err_ppm_4v5 = $&e2"
echo "rtotal_kohm_4v5 = $&rt"

alter vtop dc = 5.0
op
let r1 = v(tap1) / v(top)
let r2 = v(tap2) / v(top)
let e1 = (r1 / 0.25 - 1) * 1e6
let e2 = (r2 / 0.125 - 1) * 1e6
let it = -i(vtop)
let rt = ((v(top) - v(tap1)) / it + (v(tap1) - v(tap2)) / (it - v(tap1) / 1e9) + v(tap2) / (it - v(tap1) / 1e9 - v(tap2) / 1e9)) / 1000
echo "tap1_ratio_5v0 = $&r1"
echo "tap2_ratio_5v0 = $&r2"
echo "tap1_err_ppm_5v0 = $&e1"
echo "tap2_err_ppm_5v0 = $&e2"
echo "rtotal_kohm_5v0 = $&rt"

alter vtop dc = 5.5
op
let r1 = v(tap1) / v(top)
let r2 = v(tap2) / v(top)
let e1 = (r1 / 0.25 - 1) * 1e6
let e2 = (r2 / 0.125 - 1) * 1e6
let it = -i(vtop)
let rt = ((v(top) - v(tap1)) / it + (v(tap1) - v(tap2)) / (it - v(tap1) / 1e9) + v(tap2) / (it - v(tap1) / 1e9 - v(tap2) / 1e9)) / 1000
echo "tap1_ratio_5v5 = $&r1"
echo "tap2_ratio_5v5 = $&r2"
echo "tap1_err_ppm_5v5 = $&e1"
echo "tap2_err_ppm_5v5 = $&e2"
echo "rtotal_kohm_5v5 = $&rt"
.endc

.end
