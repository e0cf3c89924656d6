lib_mirror_lvn_1to4 ratio and output resistance bench
* Measures lib_mirror_lvn_1to4, the sg13_lv_nmos mirror of 2 um / 1 um unit
* fingers, reference 1 : output 4, at I_REF = 10 uA into REF (the reference's
* drain and both gates), OUT held at V(REF) and stepped 0.1 V to either side
* (benches/match_mirror_stimulus.inc):
*   ratio_err_pct = 100 x (I_OUT / (4 x 10 uA) - 1), signed
*   rout_kohm     = dV / dI at OUT, V(REF) - 0.1 V to V(REF) + 0.1 V
* S and B (the bulk ring) on VSS (0 V). No supply reaches the cell: the
* corner's process and temperature do, its VDD does not.
* 10 uA, 40 uA out: 5 uA per square in each finger (W/L = 2), gm/ID 10.5 /V at
* tt, moderate inversion; the ratio error's sigma is gm/ID times the VGS
* mismatch (docs/primitives.md, "Hand calculation").
* Rows: mirror_lvn_1to4_err (every corner), mirror_lvn_1to4_err_mc (40
* mismatch samples at tt), mirror_lvn_1to4_rout (every corner).

Xdut ref out 0 0 lib_mirror_lvn_1to4

.param ratio=4 iref=10u pol=1
* I_REF into REF
Iref 0 ref {iref}

.include match_mirror_stimulus.inc

.end
