* Schematic stand-ins of the library's matched pairs, for the match benches'
* tests and hand calculation until the drawn cells exist: the cells' names,
* ports and device lines (each finger its own device line, ng=1); the
* interdigitated and common-centroid cells differ only in their layout, so
* their schematics are the same. B is the bulk ring (nmos) or the n-well (pmos).

.subckt lib_pair_lvn_ic DA DB GA GB S B
* device A: 8 fingers, drain DA, gate GA
XMA1 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA2 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA3 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA4 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA5 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA6 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA7 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA8 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
* device B: 8 fingers, drain DB, gate GB
XMB1 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB2 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB3 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB4 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB5 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB6 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB7 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB8 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
.ends lib_pair_lvn_ic

.subckt lib_pair_lvn_cc DA DB GA GB S B
* device A: 8 fingers, drain DA, gate GA
XMA1 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA2 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA3 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA4 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA5 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA6 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA7 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
XMA8 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1
* device B: 8 fingers, drain DB, gate GB
XMB1 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB2 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB3 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB4 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB5 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB6 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB7 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
XMB8 DB GB S B sg13_lv_nmos w=2u l=0.5u ng=1
.ends lib_pair_lvn_cc

.subckt lib_pair_lvp_cc DA DB GA GB S B
* device A: 8 fingers, drain DA, gate GA
XMA1 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
XMA2 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
XMA3 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
XMA4 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
XMA5 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
XMA6 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
XMA7 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
XMA8 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=1
* device B: 8 fingers, drain DB, gate GB
XMB1 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
XMB2 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
XMB3 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
XMB4 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
XMB5 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
XMB6 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
XMB7 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
XMB8 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=1
.ends lib_pair_lvp_cc
