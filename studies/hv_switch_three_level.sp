* hv_switch_three_level: the isolated hv nmos switch pair with a three-level boot
* drive (issue 10, item 2), schematic study; run by hv_switch_three_level.sh.
* Ports as hv_switch (the isolated nmos): IN OA OB PH1 PH2 VDD VSS. Kit devices only.
*
* Switches MA, MB (20u/0.45u ng=4) and boot capacitors CA, CB (cap_cmim 12u) as
* netlists/hv_switch.spice draws them. What is new:
* - pump: CFA (CFB) is boosted by KA (KB), the lv-buffered PH1 (PH2); the
*   cross-coupled hv nmos NFA, NFB restore the other node to VDD. PA sits at
*   about 2 VDD while PH1 is high and near VDD otherwise: it is the VPP of the
*   driver, taken at the pump node (no holding capacitor, see the report).
* - three-level driver on DA: P2A from PA, N2A to XA, both gated by KB.
*   DA = PA (about 2 VDD) in PH1, PA (about VDD) in the gaps, XA = 0 in PH2.
*   N2A's body is XA in its own isolbox (VDD while DA is at 2 VDD), P2A's
*   n-well is PA: no junction on DA sees much more than VDD.
* - reset only in the gaps: MRA, MRB (gate R, body IN) tie GA, GB to IN while
*   R is high; R is booted by CR from NG = NOR(PH1, PH2, KA, KB), high once
*   both buffered phases are low and low as soon as either raw phase rises.

* Attempt 1, as the issue's plan has it: R held at IN outside the gaps by MHA
* (gate GA) and MHB (gate GB).
.subckt hv_switch_3l_a1 IN OA OB PH1 PH2 VDD VSS
* switches: drain gate source bulk; bodies on the isolated p-well, tied to IN
XMA OA GA IN IN sg13_hv_nmos w=20u l=0.45u ng=4
XMB OB GB IN IN sg13_hv_nmos w=20u l=0.45u ng=4
XCA GA DA cap_cmim w=12u l=12u
XCB GB DB cap_cmim w=12u l=12u
* gap reset of the gates, and R held at IN while either switch is closed
XMRA GA R IN IN sg13_hv_nmos w=1u l=0.45u ng=1
XMRB GB R IN IN sg13_hv_nmos w=1u l=0.45u ng=1
XMHA R GA IN IN sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHB R GB IN IN sg13_hv_nmos w=0.5u l=0.45u ng=1
XCR R NG cap_cmim w=6u l=6u
* gap signal: NOR of PH1, PH2 and their buffered copies KA, KB
XMG1 NG PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG2 NG PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG3 NG KA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG4 NG KB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG5 G1 PH1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG6 G2 PH2 G1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG7 G3 KA G2 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG8 NG KB G3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
* lv buffers: KA follows PH1, KB follows PH2; XA (XB), N2A's (N2B's) source and
* body, follows PH1 (PH2) too but falls slowly (weak nmos), so that it stays at
* VDD until DA has come down from 2 VDD: DA - XA stays near VDD
XMK1A NKA PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK2A NKA PH1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMK3A KA NKA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK4A KA NKA VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMX1A XA NKA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMX2A XA NKA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMK1B NKB PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK2B NKB PH2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMK3B KB NKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK4B KB NKB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMX1B XB NKB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMX2B XB NKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* pump: flying capacitors and the cross-coupled restore pair (body on VDD)
XCFA PA KA cap_cmim w=24u l=24u
XCFB PB KB cap_cmim w=24u l=24u
XNFA PA PB VDD VDD sg13_hv_nmos w=1u l=0.45u ng=1
XNFB PB PA VDD VDD sg13_hv_nmos w=1u l=0.45u ng=1
* three-level drivers
XP2A DA KB PA PA sg13_hv_pmos w=8u l=0.4u ng=1
XN2A DA KB XA XA sg13_hv_nmos w=2u l=0.45u ng=1
XP2B DB KA PB PB sg13_hv_pmos w=8u l=0.4u ng=1
XN2B DB KA XB XB sg13_hv_nmos w=2u l=0.45u ng=1
* isolation: the switches' p-well on IN (as the cell); the pump pair's p-well on
* VDD; each driver nmos in a p-well on its own source; NWell rings on VDD. The
* three new isolboxes' sizes are guesses, not drawn: they set diode areas only
XISO IN IN VSS isolbox l=21.22u w=13.56u
XISOP VDD VDD VSS isolbox l=8u w=6u
XISOA XA VDD VSS isolbox l=6u w=5u
XISOB XB VDD VSS isolbox l=6u w=5u
.ends

* Attempt 2, one change: R split into RA and RB, each tied, outside the gaps, to
* the lower of its gate and IN (attempt 1 left the open gate's reset device on:
* its gate R sat at IN, its source, the open gate, about 0.8 V below).
.subckt hv_switch_3l_a2 IN OA OB PH1 PH2 VDD VSS
* switches: drain gate source bulk; bodies on the isolated p-well, tied to IN
XMA OA GA IN IN sg13_hv_nmos w=20u l=0.45u ng=4
XMB OB GB IN IN sg13_hv_nmos w=20u l=0.45u ng=4
XCA GA DA cap_cmim w=12u l=12u
XCB GB DB cap_cmim w=12u l=12u
* gap reset of the gates; RA held at IN while A is closed (MHA1) and at GA
* while A is open (MHA2), so that MRA stays off from both of its terminals
XMRA GA RA IN IN sg13_hv_nmos w=1u l=0.45u ng=1
XMRB GB RB IN IN sg13_hv_nmos w=1u l=0.45u ng=1
XMHA1 RA GA IN IN sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHA2 RA GB GA IN sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHB1 RB GB IN IN sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHB2 RB GA GB IN sg13_hv_nmos w=0.5u l=0.45u ng=1
XCRA RA NG cap_cmim w=6u l=6u
XCRB RB NG cap_cmim w=6u l=6u
* gap signal: NOR of PH1, PH2 and their buffered copies KA, KB
XMG1 NG PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG2 NG PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG3 NG KA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG4 NG KB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG5 G1 PH1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG6 G2 PH2 G1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG7 G3 KA G2 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG8 NG KB G3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
* lv buffers: KA follows PH1, KB follows PH2; XA (XB), N2A's (N2B's) source and
* body, follows PH1 (PH2) too but falls slowly (weak nmos), so that it stays at
* VDD until DA has come down from 2 VDD: DA - XA stays near VDD
XMK1A NKA PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK2A NKA PH1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMK3A KA NKA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK4A KA NKA VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMX1A XA NKA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMX2A XA NKA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMK1B NKB PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK2B NKB PH2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMK3B KB NKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK4B KB NKB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMX1B XB NKB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMX2B XB NKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* pump: flying capacitors and the cross-coupled restore pair (body on VDD)
XCFA PA KA cap_cmim w=24u l=24u
XCFB PB KB cap_cmim w=24u l=24u
XNFA PA PB VDD VDD sg13_hv_nmos w=1u l=0.45u ng=1
XNFB PB PA VDD VDD sg13_hv_nmos w=1u l=0.45u ng=1
* three-level drivers
XP2A DA KB PA PA sg13_hv_pmos w=8u l=0.4u ng=1
XN2A DA KB XA XA sg13_hv_nmos w=2u l=0.45u ng=1
XP2B DB KA PB PB sg13_hv_pmos w=8u l=0.4u ng=1
XN2B DB KA XB XB sg13_hv_nmos w=2u l=0.45u ng=1
* isolation: the switches' p-well on IN (as the cell); the pump pair's p-well on
* VDD; each driver nmos in a p-well on its own source; NWell rings on VDD. The
* three new isolboxes' sizes are guesses, not drawn: they set diode areas only
XISO IN IN VSS isolbox l=21.22u w=13.56u
XISOP VDD VDD VSS isolbox l=8u w=6u
XISOA XA VDD VSS isolbox l=6u w=5u
XISOB XB VDD VSS isolbox l=6u w=5u
.ends
