* Stand-in for hv_switch in the leak bench's test, switch A the leakier: ideal
* resistors, IN to OA 22 Mohm (switch A), IN to OB 44 Mohm (switch B).
* PH1, PH2, VDD and VSS are left unused; GA and GB, the gate nets that the
* bench's .ic names, are tied to IN, where the cell's reset pair parks them.
* Hand values: A 0.22 V / 22 Mohm = 10 nA, B 0.22 V / 44 Mohm = 5 nA, the sign of dv.
.subckt hv_switch IN OA OB PH1 PH2 VDD VSS
RA IN OA 22Meg
RB IN OB 44Meg
RGA GA IN 1Meg
RGB GB IN 1Meg
.ends hv_switch
