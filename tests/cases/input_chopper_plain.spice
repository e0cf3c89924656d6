* Plain stand-in for input_chopper in the offset bench's tests (tests/test_offset_bench.py):
* the cell's interface with ideal elements, so that the bench's arithmetic has hand values.
* CH_in: ideal switches of 1 ohm (PH1: INP-XP, INN-XN; PH2 crossed), so that the bridge's
* charge reaches C_in with the bridge's own time constant, 1.85 kohm x 10.19 pF, as the
* bench's compensation stand-in does (1 pF behind 18.85 kohm): the two cancel as they come.
* C_in 10.19 pF and C_fb 101.9 fF (the drawn array's ratio, 100), ideal; CH_fb: ideal
* switches of 10 kohm (1 ns on C_fb). Rleak, between INP and INN, is the cases' DC load
* (1 Tohm here: none).
* The nets that the bench's .ic lines name are tied to VSS by 1 Gohm, so that they exist;
* nothing else touches them.
* VOP_PF and VON_PF, CH_pf's inputs on the drawn cell, go nowhere here: this stand-in
* has no C_pf, so the offset bench's arithmetic keeps its hand values.
.subckt input_chopper INP INN VGP VGN VOP VON PH1 PH2 VDD VSS VOP_PF VON_PF
.param rleak=1e12
SIN1P INP XP PH1 VSS sw_plain_in
SIN1N INN XN PH1 VSS sw_plain_in
SIN2P INP XN PH2 VSS sw_plain_in
SIN2N INN XP PH2 VSS sw_plain_in
CINP XP VGP 10.19p
CINN XN VGN 10.19p
CFBP VGP FBP 101.9f
CFBN VGN FBN 101.9f
SFB1P VON FBP PH1 VSS sw_plain_fb
SFB1N VOP FBN PH1 VSS sw_plain_fb
SFB2P VOP FBP PH2 VSS sw_plain_fb
SFB2N VON FBN PH2 VSS sw_plain_fb
RLEAK INP INN {rleak}
.model sw_plain_in sw vt={vdd/2} vh=0 ron=1 roff=1e12
.model sw_plain_fb sw vt={vdd/2} vh=0 ron=10k roff=1e12
RP_PA P_PA VSS 1G
RP_PB P_PB VSS 1G
RP_DA P_DA VSS 1G
RP_DB P_DB VSS 1G
RP_XA P_XA VSS 1G
RP_XB P_XB VSS 1G
RP_RA P_RA VSS 1G
RP_RB P_RB VSS 1G
RP_WA P_WA VSS 1G
RP_WB P_WB VSS 1G
RP_HA P_HA VSS 1G
RP_HB P_HB VSS 1G
RP_DHA P_DHA VSS 1G
RP_DHB P_DHB VSS 1G
RP_GA P_GA VSS 1G
RP_GB P_GB VSS 1G
RN_PA N_PA VSS 1G
RN_PB N_PB VSS 1G
RN_DA N_DA VSS 1G
RN_DB N_DB VSS 1G
RN_XA N_XA VSS 1G
RN_XB N_XB VSS 1G
RN_RA N_RA VSS 1G
RN_RB N_RB VSS 1G
RN_WA N_WA VSS 1G
RN_WB N_WB VSS 1G
RN_HA N_HA VSS 1G
RN_HB N_HB VSS 1G
RN_DHA N_DHA VSS 1G
RN_DHB N_DHB VSS 1G
RN_GA N_GA VSS 1G
RN_GB N_GB VSS 1G
.ends input_chopper
