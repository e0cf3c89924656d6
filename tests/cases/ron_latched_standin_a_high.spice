* Stand-in for hv_switch in the test of benches/ron_latched.sp: switch A (IN to
* OA) an ideal switch closed while PH1 is high, switch B (IN to OB) one closed
* while PH2 is high, each in series with a plain rppd resistor of known, unequal
* value, so that a switch read in the other phase or at the other terminal reads
* another value. VDD is left unused; the resistors' bodies sit at VSS.
* Hand value: 260 ohm x L/W + 2 heads of 35 ohm, W 1 um, with 1 ohm of closed switch:
* A 851 ohm (L 3 um), B 461 ohm (L 1.5 um).
.subckt hv_switch IN OA OB PH1 PH2 VDD VSS
SA IN MA PH1 VSS sw_phase
XRA MA OA VSS rppd w=1u l=3u
SB IN MB PH2 VSS sw_phase
XRB MB OB VSS rppd w=1u l=1.5u
* The inner nets that the deck starts by .ic, each tied to IN by 1 Gohm so that
* the .ic lines find them; no current of the bench's windows flows there.
RNGA GA IN 1G
RNGB GB IN 1G
RNRA RA IN 1G
RNRB RB IN 1G
RNWA WA IN 1G
RNWB WB IN 1G
RNDA DA IN 1G
RNDB DB IN 1G
RNPA PA IN 1G
RNPB PB IN 1G
RNXA XA IN 1G
RNXB XB IN 1G
RNKA KA IN 1G
RNKB KB IN 1G
RNNKA NKA IN 1G
RNNKB NKB IN 1G
RNNG NG IN 1G
.model sw_phase sw vt=0.54 vh=0.1 ron=1 roff=1e12
.ends hv_switch
