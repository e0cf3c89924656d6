* Stand-in for hv_switch in the leak bench's test: each "open switch" an ideal
* resistor of 22 Mohm, IN to OA (switch A) and IN to OB (switch B).
* PH1, PH2, VDD and VSS are left unused; GA and GB, the gate nets that the
* bench's .ic names, are tied to IN, where the cell's reset pair parks them.
* Hand values: 0.22 V / 22 Mohm = 10 nA through each, the sign of dv.
.subckt hv_switch IN OA OB PH1 PH2 VDD VSS
RA IN OA 22Meg
RB IN OB 22Meg
RGA GA IN 1Meg
RGB GB IN 1Meg
.ends hv_switch
