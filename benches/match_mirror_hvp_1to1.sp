lib_mirror_hvp_1to1 ratio and output resistance bench
* Measures lib_mirror_hvp_1to1, the common-centroid sg13_hv_pmos mirror of
* 2 um / 1 um fingers, reference 4 : output 4 in two rows, at I_REF = 5 uA out of REF (the
* reference's drain and both gates), OUT held at V(REF) and stepped 0.1 V to
* either side (benches/match_mirror_stimulus.inc):
*   ratio_err_pct = 100 x (I_OUT / (1 x 5 uA) - 1), signed
*   rout_kohm     = dV / dI at OUT, V(REF) - 0.1 V to V(REF) + 0.1 V
* S and B (the n-well) on the rail at the corner's VDD; the figures rest on
* VSG and VSD alone, which the rail does not set.
* 5 uA, 1.25 uA a finger, 0.63 uA per square (W/L = 2): gm/ID 8.84 /V at tt;
* the ratio error's sigma is gm/ID times the VSG mismatch (docs/primitives.md,
* "Hand calculation").
* Rows: mirror_hvp_1to1_err (every corner), mirror_hvp_1to1_err_mc (40
* mismatch samples at tt), mirror_hvp_1to1_rout (every corner).

Xdut ref out vdd vdd lib_mirror_hvp_1to1
Vdd vdd 0 {vdd}

.param ratio=1 iref=5u pol=-1
* I_REF out of REF
Iref ref 0 {iref}

.include match_mirror_stimulus.inc

.end
