* The pair stand-ins of match_pair_standin.spice with half their fingers, 4
* per device in place of 8: the same names and ports, half the gate area, so
* the offset's sigma must read sqrt(2) larger (docs/primitives.md, "Hand
* calculation").

.subckt lib_pair_lvn_ic DA DB GA GB S B
* device A: 4 fingers, drain DA, gate GA
XMA1 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA2 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA3 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA4 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
* device B: 4 fingers, drain DB, gate GB
XMB1 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB2 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB3 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB4 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
.ends lib_pair_lvn_ic

.subckt lib_pair_lvn_cc DA DB GA GB S B
* device A: 4 fingers, drain DA, gate GA
XMA1 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA2 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA3 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA4 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
* device B: 4 fingers, drain DB, gate GB
XMB1 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB2 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB3 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB4 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
.ends lib_pair_lvn_cc

.subckt lib_pair_lvp_cc DA DB GA GB S B
* device A: 4 fingers, drain DA, gate GA
XMA1 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
XMA2 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
XMA3 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
XMA4 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
* device B: 4 fingers, drain DB, gate GB
XMB1 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
XMB2 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
XMB3 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
XMB4 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
.ends lib_pair_lvp_cc
