* Stand-in for hv_switch in the ron bench's test: two equal plain rppd
* resistors of known value, IN to OA (switch A) and IN to OB (switch B).
* PH1, PH2 and VDD are left unused; the bodies sit at VSS.
* Hand value: 260 ohm x 2 squares + 2 heads of 35 ohm = 590 ohm each.
.subckt hv_switch IN OA OB PH1 PH2 VDD VSS
XRA IN OA VSS rppd w=1u l=2u
XRB IN OB VSS rppd w=1u l=2u
.ends hv_switch
