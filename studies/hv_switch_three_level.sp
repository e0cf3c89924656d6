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

* Attempt 3, the two changes that attempt 2's report names, on attempt 2:
* - each reset device and every other device with an n+ region on a gate sits in
*   a p-well of its own, WA (WB), in its own isolbox (NWell ring on IN), held at
*   the lower of GA and IN by MWA1 (to GA, gate IN) and MWA2 (to IN, gate GA),
*   and tied to IN by MWA3 while RA is high: no n+ region on GA is ever above
*   its p-well, and none sees more than GA - IN across it;
* - a reset pulse of about 2 VDD: RA and RB are booted by NR, which a gap pump
*   lifts from 0 to PG, about 2 VDD, in each gap. PG is restored to VDD by NGA
*   (NGB) while PA (PB) is pumped, boosted by NG through CFG in the gaps; NR is
*   an inverter on NGN from PG, its nmos N2R in a p-well on NG (own isolbox) so
*   that no junction on NR sees more than VDD.
.subckt hv_switch_3l_a3 IN OA OB PH1 PH2 VDD VSS
* switches: drain gate source bulk; bodies on the isolated p-well, tied to IN
XMA OA GA IN IN sg13_hv_nmos w=20u l=0.45u ng=4
XMB OB GB IN IN sg13_hv_nmos w=20u l=0.45u ng=4
XCA GA DA cap_cmim w=12u l=12u
XCB GB DB cap_cmim w=12u l=12u
* gap reset and the hold of RA (RB), as attempt 2, but in the p-well WA (WB)
XMRA GA RA IN WA sg13_hv_nmos w=1u l=0.45u ng=1
XMHA1 RA GA IN WA sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHA2 RA GB GA WA sg13_hv_nmos w=0.5u l=0.45u ng=1
XMRB GB RB IN WB sg13_hv_nmos w=1u l=0.45u ng=1
XMHB1 RB GB IN WB sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHB2 RB GA GB WB sg13_hv_nmos w=0.5u l=0.45u ng=1
* the p-well WA follows the lower of GA and IN (WB likewise)
XMWA1 WA IN GA WA sg13_hv_nmos w=1u l=0.45u ng=1
XMWA2 WA GA IN WA sg13_hv_nmos w=1u l=0.45u ng=1
XMWA3 WA RA IN WA sg13_hv_nmos w=0.5u l=0.45u ng=1
XMWB1 WB IN GB WB sg13_hv_nmos w=1u l=0.45u ng=1
XMWB2 WB GB IN WB sg13_hv_nmos w=1u l=0.45u ng=1
XMWB3 WB RB IN WB sg13_hv_nmos w=0.5u l=0.45u ng=1
XCRA RA NR cap_cmim w=6u l=6u
XCRB RB NR cap_cmim w=6u l=6u
* gap pump: PG at VDD while either pump node is high, about 2 VDD in the gaps
XCFG PG NG cap_cmim w=12u l=12u
XNGA PG PA VDD VDD sg13_hv_nmos w=1u l=0.45u ng=1
XNGB PG PB VDD VDD sg13_hv_nmos w=1u l=0.45u ng=1
* NR: PG in the gaps, NG (0) outside them
XMI1 NGN NG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMI2 NGN NG VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP2R NR NGN PG PG sg13_hv_pmos w=4u l=0.4u ng=1
XN2R NR NGN NG NG sg13_hv_nmos w=2u l=0.45u ng=1
* gap signal: NOR of PH1, PH2 and their buffered copies KA, KB
XMG1 NG PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG2 NG PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG3 NG KA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG4 NG KB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG5 G1 PH1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG6 G2 PH2 G1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG7 G3 KA G2 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG8 NG KB G3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
* lv buffers, as attempts 1 and 2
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
* isolation: as attempt 2 (the gap pump's NGA, NGB share the pump pair's
* isolbox on VDD), and three more: WA and WB, each with its NWell ring on IN,
* and N2R's p-well on NG (ring on VDD). Sizes of the new ones are guesses
XISO IN IN VSS isolbox l=21.22u w=13.56u
XISOP VDD VDD VSS isolbox l=8u w=8u
XISOA XA VDD VSS isolbox l=6u w=5u
XISOB XB VDD VSS isolbox l=6u w=5u
XISOWA WA IN VSS isolbox l=8u w=6u
XISOWB WB IN VSS isolbox l=8u w=6u
XISOR NG VDD VSS isolbox l=6u w=5u
.ends

* Attempt 3, variation 1: attempt 3's p-wells; its gap pump removed (its pulse
* put RA 2.35 V over WA, past the 1.6 V VDB card of MHA1 and MHA2); instead
* each reset gate is brought to IN before every gap's pulse, so that attempt
* 2's pulse of VDD from NG suffices in both gaps:
* - the drivers P2A, N2A (P2B, N2B) take the raw phase PH2 (PH1), the pumps
*   the buffered KA (KB), whose fall the weak pmos of NKA (NKB) delays by some
*   ns: at each gap's start the open gate rises to IN while the other gate is
*   still high, and its hold MHA2 (MHB2) carries RA (RB) up with it;
* - MWA1 and MWA3 (MWB1, MWB3) are 2 um wide, so that WA follows GA down at
*   the opening edge and up to IN at the pulse.
.subckt hv_switch_3l_a3v1 IN OA OB PH1 PH2 VDD VSS
* switches: drain gate source bulk; bodies on the isolated p-well, tied to IN
XMA OA GA IN IN sg13_hv_nmos w=20u l=0.45u ng=4
XMB OB GB IN IN sg13_hv_nmos w=20u l=0.45u ng=4
XCA GA DA cap_cmim w=12u l=12u
XCB GB DB cap_cmim w=12u l=12u
* gap reset and the hold of RA (RB), in the p-well WA (WB)
XMRA GA RA IN WA sg13_hv_nmos w=1u l=0.45u ng=1
XMHA1 RA GA IN WA sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHA2 RA GB GA WA sg13_hv_nmos w=0.5u l=0.45u ng=1
XMRB GB RB IN WB sg13_hv_nmos w=1u l=0.45u ng=1
XMHB1 RB GB IN WB sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHB2 RB GA GB WB sg13_hv_nmos w=0.5u l=0.45u ng=1
* the p-well WA follows the lower of GA and IN (WB likewise)
XMWA1 WA IN GA WA sg13_hv_nmos w=2u l=0.45u ng=1
XMWA2 WA GA IN WA sg13_hv_nmos w=1u l=0.45u ng=1
XMWA3 WA RA IN WA sg13_hv_nmos w=2u l=0.45u ng=1
XMWB1 WB IN GB WB sg13_hv_nmos w=2u l=0.45u ng=1
XMWB2 WB GB IN WB sg13_hv_nmos w=1u l=0.45u ng=1
XMWB3 WB RB IN WB sg13_hv_nmos w=2u l=0.45u ng=1
XCRA RA NG cap_cmim w=6u l=6u
XCRB RB NG cap_cmim w=6u l=6u
* gap signal: NOR of PH1, PH2 and the delayed buffered copies KA, KB
XMG1 NG PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG2 NG PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG3 NG KA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG4 NG KB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG5 G1 PH1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG6 G2 PH2 G1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG7 G3 KA G2 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG8 NG KB G3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
* lv buffers: NKA rises slowly (weak pmos), so KA falls some ns after PH1
XMK1A NKA PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK2A NKA PH1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMK3A KA NKA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK4A KA NKA VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMX1A XA NKA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMX2A XA NKA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMK1B NKB PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK2B NKB PH2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMK3B KB NKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK4B KB NKB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMX1B XB NKB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMX2B XB NKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* pump: flying capacitors and the cross-coupled restore pair (body on VDD)
XCFA PA KA cap_cmim w=24u l=24u
XCFB PB KB cap_cmim w=24u l=24u
XNFA PA PB VDD VDD sg13_hv_nmos w=1u l=0.45u ng=1
XNFB PB PA VDD VDD sg13_hv_nmos w=1u l=0.45u ng=1
* three-level drivers, gated by the raw phases
XP2A DA PH2 PA PA sg13_hv_pmos w=8u l=0.4u ng=1
XN2A DA PH2 XA XA sg13_hv_nmos w=2u l=0.45u ng=1
XP2B DB PH1 PB PB sg13_hv_pmos w=8u l=0.4u ng=1
XN2B DB PH1 XB XB sg13_hv_nmos w=2u l=0.45u ng=1
* isolation: as attempt 2, and WA, WB with their NWell rings on IN
XISO IN IN VSS isolbox l=21.22u w=13.56u
XISOP VDD VDD VSS isolbox l=8u w=6u
XISOA XA VDD VSS isolbox l=6u w=5u
XISOB XB VDD VSS isolbox l=6u w=5u
XISOWA WA IN VSS isolbox l=8u w=6u
XISOWB WB IN VSS isolbox l=8u w=6u
.ends

* Attempt 3, variation 2: variation 1 with MWA1 (MWB1) gated by GB (GA) in
* place of IN. In variation 1, gated by IN, it turned on only once GA was a
* threshold below IN, and WA lagged GA at A's opening edge: GA's n+ regions
* were 0.445 V below WA (ss_cold).
.subckt hv_switch_3l_a3v2 IN OA OB PH1 PH2 VDD VSS
* switches: drain gate source bulk; bodies on the isolated p-well, tied to IN
XMA OA GA IN IN sg13_hv_nmos w=20u l=0.45u ng=4
XMB OB GB IN IN sg13_hv_nmos w=20u l=0.45u ng=4
XCA GA DA cap_cmim w=12u l=12u
XCB GB DB cap_cmim w=12u l=12u
* gap reset and the hold of RA (RB), in the p-well WA (WB)
XMRA GA RA IN WA sg13_hv_nmos w=1u l=0.45u ng=1
XMHA1 RA GA IN WA sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHA2 RA GB GA WA sg13_hv_nmos w=0.5u l=0.45u ng=1
XMRB GB RB IN WB sg13_hv_nmos w=1u l=0.45u ng=1
XMHB1 RB GB IN WB sg13_hv_nmos w=0.5u l=0.45u ng=1
XMHB2 RB GA GB WB sg13_hv_nmos w=0.5u l=0.45u ng=1
* the p-well WA follows the lower of GA and IN (WB likewise): MWA1 is gated by
* the other switch's gate, high while A is open, so it is fully on at A's
* opening edge, not only once GA is a threshold below IN
XMWA1 WA GB GA WA sg13_hv_nmos w=2u l=0.45u ng=1
XMWA2 WA GA IN WA sg13_hv_nmos w=1u l=0.45u ng=1
XMWA3 WA RA IN WA sg13_hv_nmos w=2u l=0.45u ng=1
XMWB1 WB GA GB WB sg13_hv_nmos w=2u l=0.45u ng=1
XMWB2 WB GB IN WB sg13_hv_nmos w=1u l=0.45u ng=1
XMWB3 WB RB IN WB sg13_hv_nmos w=2u l=0.45u ng=1
XCRA RA NG cap_cmim w=6u l=6u
XCRB RB NG cap_cmim w=6u l=6u
* gap signal: NOR of PH1, PH2 and the delayed buffered copies KA, KB
XMG1 NG PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG2 NG PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG3 NG KA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG4 NG KB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMG5 G1 PH1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG6 G2 PH2 G1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG7 G3 KA G2 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMG8 NG KB G3 VDD sg13_lv_pmos w=4u l=0.13u ng=1
* lv buffers: NKA rises slowly (weak pmos), so KA falls some ns after PH1
XMK1A NKA PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK2A NKA PH1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMK3A KA NKA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK4A KA NKA VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMX1A XA NKA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMX2A XA NKA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMK1B NKB PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK2B NKB PH2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMK3B KB NKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMK4B KB NKB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMX1B XB NKB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMX2B XB NKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* pump: flying capacitors and the cross-coupled restore pair (body on VDD)
XCFA PA KA cap_cmim w=24u l=24u
XCFB PB KB cap_cmim w=24u l=24u
XNFA PA PB VDD VDD sg13_hv_nmos w=1u l=0.45u ng=1
XNFB PB PA VDD VDD sg13_hv_nmos w=1u l=0.45u ng=1
* three-level drivers, gated by the raw phases
XP2A DA PH2 PA PA sg13_hv_pmos w=8u l=0.4u ng=1
XN2A DA PH2 XA XA sg13_hv_nmos w=2u l=0.45u ng=1
XP2B DB PH1 PB PB sg13_hv_pmos w=8u l=0.4u ng=1
XN2B DB PH1 XB XB sg13_hv_nmos w=2u l=0.45u ng=1
* isolation: as attempt 2, and WA, WB with their NWell rings on IN
XISO IN IN VSS isolbox l=21.22u w=13.56u
XISOP VDD VDD VSS isolbox l=8u w=6u
XISOA XA VDD VSS isolbox l=6u w=5u
XISOB XB VDD VSS isolbox l=6u w=5u
XISOWA WA IN VSS isolbox l=8u w=6u
XISOWB WB IN VSS isolbox l=8u w=6u
.ends
