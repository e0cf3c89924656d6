* Stand-in for hv_switch in the leak bench's test, switch B the leakier: ideal
* resistors, IN to OA 44 Mohm (switch A), IN to OB 22 Mohm (switch B).
* PH1, PH2, VDD and VSS are left unused; GA and GB, the gate nets that the
* bench's .ic names, are tied to IN, where the cell's reset pair parks them.
* Hand values: A 0.22 V / 44 Mohm = 5 nA, B 0.22 V / 22 Mohm = 10 nA, the sign of dv.
.subckt hv_switch IN OA OB PH1 PH2 VDD VSS
RA IN OA 44Meg
RB IN OB 22Meg
RGA GA IN 1Meg
RGB GB IN 1Meg
* The three-level drive's inner nets, which the nmos decks start by .ic, each
* tied to IN by 1 Gohm so that the .ic lines find them; no current of the
* bench's windows flows there.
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
