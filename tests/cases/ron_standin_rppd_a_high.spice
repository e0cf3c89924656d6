* Stand-in for hv_switch in the ron bench's test, switch A the higher:
* plain rppd resistors, IN to OA 3 squares, IN to OB 1.5 squares.
* PH1, PH2 and VDD are left unused; the bodies sit at VSS.
* Hand values: A 260 x 3 + 2 x 35 = 850 ohm, B 260 x 1.5 + 2 x 35 = 460 ohm.
.subckt hv_switch IN OA OB PH1 PH2 VDD VSS
XRA IN OA VSS rppd w=1u l=3u
XRB IN OB VSS rppd w=1u l=1.5u
* The three-level drive's inner nets, which the nmos decks start by .ic, each
* tied to IN by 1 Gohm so that the .ic lines find them; no current of the
* bench's windows flows there.
RNGA GA IN 1G
RNGB GB IN 1G
RNPA PA IN 1G
RNPB PB IN 1G
RNDA DA IN 1G
RNDB DB IN 1G
RNXA XA IN 1G
RNXB XB IN 1G
RNRA RA IN 1G
RNRB RB IN 1G
RNWA WA IN 1G
RNWB WB IN 1G
RNHA HA IN 1G
RNHB HB IN 1G
RNDHA DHA IN 1G
RNDHB DHB IN 1G
.ends hv_switch
