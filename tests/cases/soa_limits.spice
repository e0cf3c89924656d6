* SOA limit cases of the stress measurement: one hv and one lv nmos, each on
* four ports of its own, and a mim, so that a synthetic raw file sets every
* terminal pair by hand (tests/test_stress_bench.py).
.subckt soa_limits HD HG HS HB LD LG LS LB
* drain gate source bulk
XMH HD HG HS HB sg13_hv_nmos w=1u l=0.45u ng=1
XML LD LG LS LB sg13_lv_nmos w=1u l=0.13u ng=1
XC HD HS cap_cmim w=5u l=5u
.ends soa_limits
