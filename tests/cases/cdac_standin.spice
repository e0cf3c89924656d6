* Stand-in of the offset CDAC cell `cdac` for the cdac bench's tests: ideal
* capacitors and ideal switches behind the interface that the drawn cell will
* have (docs/cdac.md):
*   .subckt cdac REF4 REF8 D0 D1 D2 D3 D4 D5 SGN PH1 PH2 OUT VDD VSS
* Every bit's bottom plate goes to its chopped reference line when its code bit
* is high and to VSS when low. The reference chopper drives each line to its
* reference while PH1 is high and to VSS while PH2 is high (SGN low); SGN high
* swaps the two phases, so the charge at each edge changes sign.
* D5..D3 are on the REF4 line, D2..D0 on the REF8 line (architecture 3.4).
* The deck that includes it sets these parameters (nominal values in brackets):
*   cdac_cu   the unit capacitance C_u                     [55f]
*   cdac_r    D0's capacitance in units, the redundant LSB [0.72]
*   cdac_n1 .. cdac_n5  D1..D5's capacitance in units      [1 2 2 4 8]
* Hand values at V_bias 5 V (REF4 1.25 V, REF8 0.625 V), C_u 55 fF, r 0.72, C_in 10.19 pF:
*   charge of a bit at a PH2-to-PH1 edge = units x C_u x its reference:
*   D5 550, D4 275, D3 137.5, D2 68.75, D1 34.375, D0 24.75 fC; +0 and -0 both 0 fC
*   LSB = C_u V_bias / 8 / C_in = 3.37341 mV; full scale (31 + r) LSB = 107.005 mV;
*   largest step r LSB = 2.42886 mV.
* Switches: 100 ohm on (with 1 ohm, 0.2 ps edges left ngspice 5e-5 off the charge),
* 1 Tohm off; the line floats between the phases.

.subckt cdac REF4 REF8 D0 D1 D2 D3 D4 D5 SGN PH1 PH2 OUT VDD VSS
.model cdac_sw sw vt=0.6 vh=0 ron=100 roff=1e12

* reference chopper: line high (to its reference) in PH1 with SGN low, in PH2 with SGN high
Bline_hi line_hi VSS V = (v(SGN,VSS) < 0.5 * v(VDD,VSS)) ? v(PH1,VSS) : v(PH2,VSS)
Bline_lo line_lo VSS V = (v(SGN,VSS) < 0.5 * v(VDD,VSS)) ? v(PH2,VSS) : v(PH1,VSS)
S4hi LINE4 REF4 line_hi VSS cdac_sw
S4lo LINE4 VSS line_lo VSS cdac_sw
S8hi LINE8 REF8 line_hi VSS cdac_sw
S8lo LINE8 VSS line_lo VSS cdac_sw

* code switches: bottom plate to its line when the bit is high, to VSS when low
Bn0 n0 VSS V = v(VDD,VSS) - v(D0,VSS)
Bn1 n1 VSS V = v(VDD,VSS) - v(D1,VSS)
Bn2 n2 VSS V = v(VDD,VSS) - v(D2,VSS)
Bn3 n3 VSS V = v(VDD,VSS) - v(D3,VSS)
Bn4 n4 VSS V = v(VDD,VSS) - v(D4,VSS)
Bn5 n5 VSS V = v(VDD,VSS) - v(D5,VSS)
S0on BP0 LINE8 D0 VSS cdac_sw
S0off BP0 VSS n0 VSS cdac_sw
S1on BP1 LINE8 D1 VSS cdac_sw
S1off BP1 VSS n1 VSS cdac_sw
S2on BP2 LINE8 D2 VSS cdac_sw
S2off BP2 VSS n2 VSS cdac_sw
S3on BP3 LINE4 D3 VSS cdac_sw
S3off BP3 VSS n3 VSS cdac_sw
S4on BP4 LINE4 D4 VSS cdac_sw
S4off BP4 VSS n4 VSS cdac_sw
S5on BP5 LINE4 D5 VSS cdac_sw
S5off BP5 VSS n5 VSS cdac_sw

* the array: every bit's top plate on the common plate OUT
C0 BP0 OUT {cdac_r * cdac_cu}
C1 BP1 OUT {cdac_n1 * cdac_cu}
C2 BP2 OUT {cdac_n2 * cdac_cu}
C3 BP3 OUT {cdac_n3 * cdac_cu}
C4 BP4 OUT {cdac_n4 * cdac_cu}
C5 BP5 OUT {cdac_n5 * cdac_cu}
.ends cdac
