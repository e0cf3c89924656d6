* Ideal stand-ins of the two mirror cells for the match benches' tests: the
* reference a resistor R_ref from REF to S, so that V(REF, S) = I_REF R_ref;
* the output a transconductance k V(REF, S) from OUT to S (the pmos: from S
* into OUT) with R_o beside it. With OUT held at V(REF):
*   I_OUT = k I_REF R_ref + I_REF R_ref / R_o,  r_out = R_o
* Two sections, read with `.lib match_mirror_ideal.spice SECTION`, one with
* each sign of the ratio error. B is left unconnected inside.
* Hand values:
*   high, lvn_1to4: R_ref 50 k (0.5 V at 10 uA), k = 4 x 1.02 / 50 k = 81.6 uS,
*     R_o 1 Meg: I_OUT = 40.8 + 0.5 = 41.3 uA, ratio_err_pct = +3.25, rout_kohm = 1000
*   high, hvp_1to1: R_ref 100 k (0.5 V at 5 uA), k = 1.03 / 100 k = 10.3 uS,
*     R_o 2 Meg: I_OUT = 5.15 + 0.25 = 5.4 uA, ratio_err_pct = +8, rout_kohm = 2000
*   low, lvn_1to4: k = 4 x 0.95 / 50 k = 76 uS, R_o 500 k: I_OUT = 38 + 1 = 39 uA,
*     ratio_err_pct = -2.5, rout_kohm = 500
*   low, hvp_1to1: k = 0.96 / 100 k = 9.6 uS, R_o 5 Meg: I_OUT = 4.8 + 0.1 = 4.9 uA,
*     ratio_err_pct = -2, rout_kohm = 5000

.lib high
.subckt lib_mirror_lvn_1to4 REF OUT S B
RREF REF S 50k
GOUT OUT S REF S 81.6u
RO OUT S 1Meg
.ends lib_mirror_lvn_1to4
.subckt lib_mirror_hvp_1to1 REF OUT S B
RREF S REF 100k
GOUT S OUT S REF 10.3u
RO S OUT 2Meg
.ends lib_mirror_hvp_1to1
.endl high

.lib low
.subckt lib_mirror_lvn_1to4 REF OUT S B
RREF REF S 50k
GOUT OUT S REF S 76u
RO OUT S 500k
.ends lib_mirror_lvn_1to4
.subckt lib_mirror_hvp_1to1 REF OUT S B
RREF S REF 100k
GOUT S OUT S REF 9.6u
RO S OUT 5Meg
.ends lib_mirror_hvp_1to1
.endl low
