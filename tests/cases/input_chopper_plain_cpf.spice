* Plain stand-in for input_chopper with the C_pf path, in the zin bench's tests
* (tests/test_zin_bench.py): the cell's interface with ideal elements, so that every
* figure of the bench has a hand value.
* CH_in: ideal switches of 1 ohm (PH1: INP-XP, INN-XN; PH2 crossed).
* C_in and C_fb: cin and cfb (the drawn array's 10.19 pF and 101.9 fF, ratio 100), ideal;
* CH_fb: ideal switches of 10 kohm (1 ns on C_fb).
* C_pf: cpf per side, XP to PFP and XN to PFN (84.6 fF, 0.83 C_fb); CH_pf: ideal switches
* of 10 kohm as CH_fb's, PH1 joins VOP_PF to PFP and VON_PF to PFN, PH2 crosses them, so
* that PFP follows XP's sign.
* C_p: cp from XP and from XN to VSS (0.35 pF), the other capacitance at XP and XN.
* By hand, with G = cin / cfb = 100 and C_p = cp + cpf = 434.6 fF at each of XP and XN:
*   boost = (cin + C_p) / (cin + C_p - G cpf) = 10.6246 / 2.1646 = 4.908
* Rleak, between INP and INN, is a DC load (1 Tohm here: none).
* The nets that the bench's .ic lines name are tied to VSS by 1 Gohm, so that they exist;
* nothing else touches them.
.subckt input_chopper INP INN VGP VGN VOP VON PH1 PH2 VDD VSS VOP_PF VON_PF
.param cin=10.19p cfb=101.9f cpf=84.6f cp=0.35p rleak=1e12
SIN1P INP XP PH1 VSS sw_plain_in
SIN1N INN XN PH1 VSS sw_plain_in
SIN2P INP XN PH2 VSS sw_plain_in
SIN2N INN XP PH2 VSS sw_plain_in
CINP XP VGP {cin}
CINN XN VGN {cin}
CFBP VGP FBP {cfb}
CFBN VGN FBN {cfb}
SFB1P VON FBP PH1 VSS sw_plain_fb
SFB1N VOP FBN PH1 VSS sw_plain_fb
SFB2P VOP FBP PH2 VSS sw_plain_fb
SFB2N VON FBN PH2 VSS sw_plain_fb
CPFP XP PFP {cpf}
CPFN XN PFN {cpf}
SPF1P VOP_PF PFP PH1 VSS sw_plain_fb
SPF1N VON_PF PFN PH1 VSS sw_plain_fb
SPF2P VON_PF PFP PH2 VSS sw_plain_fb
SPF2N VOP_PF PFN PH2 VSS sw_plain_fb
CPXP XP VSS {cp}
CPXN XN VSS {cp}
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
