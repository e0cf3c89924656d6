* Schematic stand-ins of the library's current mirrors, for the mirror
* benches' tests and hand calculation until the drawn cells exist: the cells'
* names, ports and device lines (each finger its own device line, ng=1).
* REF is the reference's drain and both gates; B the bulk ring (nmos) or the
* n-well (pmos).

.subckt lib_mirror_lvn_1to4 REF OUT S B
* reference: 1 unit finger
XMR1 REF REF S B sg13_lv_nmos w=2u l=1u ng=1
* output: 4 unit fingers
XMO1 OUT REF S B sg13_lv_nmos w=2u l=1u ng=1
XMO2 OUT REF S B sg13_lv_nmos w=2u l=1u ng=1
XMO3 OUT REF S B sg13_lv_nmos w=2u l=1u ng=1
XMO4 OUT REF S B sg13_lv_nmos w=2u l=1u ng=1
.ends lib_mirror_lvn_1to4

.subckt lib_mirror_hvp_1to1 REF OUT S B
* as drawn (netlists/lib_mirror_hvp_1to1.spice), less its 4 dummies, which
* have every terminal on B and carry no current
* reference: 4 unit fingers
XMR1 REF REF S B sg13_hv_pmos w=2u l=1u ng=1
XMR2 REF REF S B sg13_hv_pmos w=2u l=1u ng=1
XMR3 REF REF S B sg13_hv_pmos w=2u l=1u ng=1
XMR4 REF REF S B sg13_hv_pmos w=2u l=1u ng=1
* output: 4 unit fingers
XMO1 OUT REF S B sg13_hv_pmos w=2u l=1u ng=1
XMO2 OUT REF S B sg13_hv_pmos w=2u l=1u ng=1
XMO3 OUT REF S B sg13_hv_pmos w=2u l=1u ng=1
XMO4 OUT REF S B sg13_hv_pmos w=2u l=1u ng=1
.ends lib_mirror_hvp_1to1
