* Stand-in for the hv_switch cell in studies/hv_switch_open_edge.sp (tests/test_open_edge_study.py).
* Each gate follows its phase through an ideal delay line (td_a, td_b): IN - 1.1 V
* while the phase is high, IN while it is low, with the phase's 2 ns ramps; DA and
* DB are ideal inverters of the delayed phases. The switches are 1 Mohm resistors.
.param td_a=0.7n td_b=1.3n
.subckt hv_switch IN OA OB PH1 PH2 VDD VSS
Tla PH1 VSS pa VSS Z0=50 TD={td_a}
Rla pa VSS 50
Tlb PH2 VSS pb VSS Z0=50 TD={td_b}
Rlb pb VSS 50
Bga ga VSS V = V(IN) - 1.1 * V(pa) / V(VDD)
Bgb gb VSS V = V(IN) - 1.1 * V(pb) / V(VDD)
Bda da VSS V = V(VDD) - V(pa)
Bdb db VSS V = V(VDD) - V(pb)
Ra OA IN 1meg
Rb OB IN 1meg
.ends
