* Stand-in for input_chopper in the test of benches/chopper_start.sp: each of the
* four switches of CH_in an ideal switch, closed while its phase is high, in
* series with a plain rppd resistor of its own value, so that a switch read in
* the wrong phase or at the wrong far terminal reads another value; C_in as a
* plain 10 pF from XP to VGP and from XN to VGN. The cell on INP: A joins INP to
* XP (PH1), B INP to XN (PH2); the cell on INN: A joins INN to XN (PH1), B INN
* to XP (PH2), as in netlists/input_chopper.spice. VOP, VON, VOP_PF, VON_PF and
* VDD are left unused; the resistors' bodies sit at VSS.
* Hand value: 260 ohm x L/W + 2 heads of 35 ohm, W 1 um, with 1 ohm of closed
* switch: A of INP 461 ohm (L 1.5 um), B of INP 591 ohm (L 2 um), A of INN
* 851 ohm (L 3 um), B of INN 721 ohm (L 2.5 um).
.subckt input_chopper INP INN VGP VGN VOP VON PH1 PH2 VDD VSS VOP_PF VON_PF
SPA INP P_MA PH1 VSS sw_phase
XRPA P_MA XP VSS rppd w=1u l=1.5u
SPB INP P_MB PH2 VSS sw_phase
XRPB P_MB XN VSS rppd w=1u l=2u
SNA INN N_MA PH1 VSS sw_phase
XRNA N_MA XN VSS rppd w=1u l=3u
SNB INN N_MB PH2 VSS sw_phase
XRNB N_MB XP VSS rppd w=1u l=2.5u
CINP XP VGP 10p
CINN XN VGN 10p
* the inner nets that the deck starts by .ic, each tied to VSS by 1 Gohm
RP_GA P_GA VSS 1G
RP_GB P_GB VSS 1G
RP_RA P_RA VSS 1G
RP_RB P_RB VSS 1G
RP_WA P_WA VSS 1G
RP_WB P_WB VSS 1G
RN_GA N_GA VSS 1G
RN_GB N_GB VSS 1G
RN_RA N_RA VSS 1G
RN_RB N_RB VSS 1G
RN_WA N_WA VSS 1G
RN_WB N_WB VSS 1G
.model sw_phase sw vt=0.54 vh=0.1 ron=1 roff=1e12
.ends input_chopper
