* Stand-in for input_caps in the caps bench's test: plain capacitors of known
* value, in two sections, each read with `.lib caps_standin.spice SECTION`.
*   p_high: the P side holds the larger ratio and the larger C_p
*   n_high: the same values with P and N exchanged
* Besides C_in and C_fb, each holds the couplings that C_p must count (XP-VSS,
* XP-XN, XP-VGN, FBP-XP) and some that no figure may count (VGP-VSS,
* VGP-VGN, FBP-VSS).
* Hand values, p_high (n_high: P and N exchanged):
*   C_in P 10.2 pF, C_in N 9.9 pF; C_fb P 100 fF, C_fb N 102 fF
*   ratio_p = 10200 / 100 = 102, ratio_n = 9900 / 102 = 97.0588
*   C_p at XP = 90 + 30 + 4 + 0.5 = 124.5 fF (VSS, XN, VGN, FBP)
*   C_p at XN = 70 + 30 + 5 + 0.2 = 105.2 fF (VSS, XP, VGP, FBN)

.lib p_high
.subckt input_caps XP XN VGP VGN FBP FBN VSS
CINP XP VGP 10.2p
CINN XN VGN 9.9p
CFBP VGP FBP 100f
CFBN VGN FBN 102f
CXPS XP VSS 90f
CXNS XN VSS 70f
CXPN XP XN 30f
CXPG XP VGN 4f
CXNG XN VGP 5f
CFXP FBP XP 0.5f
CFXN FBN XN 0.2f
CGPS VGP VSS 110f
CGNS VGN VSS 105f
CGPN VGP VGN 35f
CFPS FBP VSS 3f
CFNS FBN VSS 3f
.ends input_caps
.endl p_high

.lib n_high
.subckt input_caps XP XN VGP VGN FBP FBN VSS
CINP XP VGP 9.9p
CINN XN VGN 10.2p
CFBP VGP FBP 102f
CFBN VGN FBN 100f
CXPS XP VSS 70f
CXNS XN VSS 90f
CXPN XP XN 30f
CXPG XP VGN 5f
CXNG XN VGP 4f
CFXP FBP XP 0.2f
CFXN FBN XN 0.5f
CGPS VGP VSS 105f
CGNS VGN VSS 110f
CGPN VGP VGN 35f
CFPS FBP VSS 3f
CFNS FBN VSS 3f
.ends input_caps
.endl n_high
