* Stand-in for hv_switch in the ron bench's test, switch A the higher:
* plain rppd resistors, IN to OA 3 squares, IN to OB 1.5 squares.
* PH1, PH2 and VDD are left unused; the bodies sit at VSS.
* Hand values: A 260 x 3 + 2 x 35 = 850 ohm, B 260 x 1.5 + 2 x 35 = 460 ohm.
.subckt hv_switch IN OA OB PH1 PH2 VDD VSS
XRA IN OA VSS rppd w=1u l=3u
XRB IN OB VSS rppd w=1u l=1.5u
.ends hv_switch
