* Ideal stand-ins of the three pair cells for the match benches' tests: each
* device a transconductance from its drain to S, controlled by its own VGS, so
* that diode-connected it sits at VGS = I / gm. Two sections, read with
* `.lib match_pair_ideal.spice SECTION`:
*   a_high: gm_A 40 uS, gm_B larger, so |VGS_A| > |VGS_B|
*   b_high: the same with A and B exchanged
* gm_B (a_high) differs from cell to cell, so that a deck that measures another
* cell shows: lib_pair_lvn_ic 40.4 uS, lib_pair_lvn_cc 40.8 uS, lib_pair_lvp_cc
* 40.2 uS. B is left unconnected inside: the bench ties it to the rail.
* Hand values at 20 uA (offset_mv = VGS_A - VGS_B, signed):
*   lvn_ic: 0.5 V - 0.4950495 V = +4.9505 mV (b_high -4.9505 mV)
*   lvn_cc: 0.5 V - 0.4901961 V = +9.8039 mV (b_high -9.8039 mV)
*   lvp_cc: VGS negative, -0.5 V + 0.4975124 V = -2.4876 mV (b_high +2.4876 mV)

.lib a_high
.subckt lib_pair_lvn_ic DA DB GA GB S B
GMA DA S GA S 40u
GMB DB S GB S 40.4u
.ends lib_pair_lvn_ic
.subckt lib_pair_lvn_cc DA DB GA GB S B
GMA DA S GA S 40u
GMB DB S GB S 40.8u
.ends lib_pair_lvn_cc
* pmos: the current flows from S into the drain, set by VSG
.subckt lib_pair_lvp_cc DA DB GA GB S B
GMA S DA S GA 40u
GMB S DB S GB 40.2u
.ends lib_pair_lvp_cc
.endl a_high

.lib b_high
.subckt lib_pair_lvn_ic DA DB GA GB S B
GMA DA S GA S 40.4u
GMB DB S GB S 40u
.ends lib_pair_lvn_ic
.subckt lib_pair_lvn_cc DA DB GA GB S B
GMA DA S GA S 40.8u
GMB DB S GB S 40u
.ends lib_pair_lvn_cc
.subckt lib_pair_lvp_cc DA DB GA GB S B
GMA S DA S GA 40.2u
GMB S DB S GB 40u
.ends lib_pair_lvp_cc
.endl b_high
