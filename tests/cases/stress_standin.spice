* Stand-in for the stress measurement's test: two hv, two lv devices, one mim
* and one isolbox on five ports, each port held by an ideal source in the
* stand-in deck, so every terminal voltage is known by hand.
.subckt stress_standin P Q R S B VSS
* drain gate source bulk
XMH1 P Q R B sg13_hv_nmos w=1u l=0.45u ng=1
XMH2 Q S R B sg13_hv_pmos w=1u l=0.45u ng=1
XML1 R P VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XML2 S R VSS B sg13_lv_pmos w=1u l=0.13u ng=1
XC1 P S cap_cmim w=5u l=5u
* isosub NWell bn: the p-well on P, the NWell ring on S, the substrate on VSS
XI1 P S VSS isolbox l=5u w=5u
.ends stress_standin
