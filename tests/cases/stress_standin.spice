* Stand-in for the stress measurement's test: two hv, two lv devices and one
* mim on four ports, each port held by an ideal source in the stand-in deck, so
* every terminal voltage is known by hand.
.subckt stress_standin P Q R S VSS
* drain gate source bulk
XMH1 P Q R VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMH2 Q S R Q sg13_hv_pmos w=1u l=0.45u ng=1
XML1 R P VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XML2 S R VSS Q sg13_lv_pmos w=1u l=0.13u ng=1
XC1 P S cap_cmim w=5u l=5u
.ends stress_standin
