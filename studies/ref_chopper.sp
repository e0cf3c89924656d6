ref_chopper study: one REF4 line and one REF8 line of the CDAC, chopped
* What it measures: settling of each line and of its slowest bit plate after
* each chop edge, the charge the array takes at each edge and in each non-
* overlap gap (the opening switch's injection), the gate drivers' break-before-
* make, and (raw file, post script ref_chopper_soa.py) each device's largest
* VGS VGD VDS VGB VDB VSB over the transient.
* Conditions: divider of eight ideal units of {runit} from VBIAS (REF4 two units,
* REF8 one unit above VSS); PHA (line on its reference) and PHB (line on VSS)
* ideal, 0..VDD, 200 kHz, 31 ns non-overlap, 1 ns edges (SGN low); every bit
* selected (REF4 line: D5 D4 D3, 8 4 2 C_u; REF8 line: D2 D1 D0, 2 1 0.72 C_u)
* plus one deselected unit on each line; ideal capacitors of C_u 55 fF onto
* OUT, held at 0 V by a 0 V source (the ideal virtual ground).
* REF4 chopper: XP sg13_hv_pmos, source and well on REF4, gate GA from a
* cross-coupled hv level shifter on REF4 (GA at VSS on, at REF4 off); XN
* sg13_hv_nmos on VSS, gate GN from lv inverters (0/VDD). Code switches on the
* REF4 bits: hv transmission gates (pmos well on REF4) with 0/VDD gates, hv
* nmos to VSS. REF8: lv transmission gate and lv nmos; lv code switches.
* ref_chopper.sh sets the corner sections, .temp, vdd, vbias and runit.
.param vdd=1.2 vbias=5.0 runit=4.5k cu=55f
.include ref_chopper_sizes.inc
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.options method=gear

Vdd vdd 0 {vdd}
Vb vb 0 {vbias}
* divider: REF8 one unit, REF4 two units above VSS
R1 r8 0 {runit}
R2 r4 r8 {runit}
R3 n3 r4 {runit}
R4 n4 n3 {runit}
R5 n5 n4 {runit}
R6 n6 n5 {runit}
R7 n7 n6 {runit}
R8 vb n7 {runit}

* phases: PHB high 0.5005..2.9695 us, PHA high 3.0005..5.4695 us (50 % points)
Vpha pha 0 PULSE(0 {vdd} 3.0u 1n 1n 2.468u 5u)
Vphb phb 0 PULSE(0 {vdd} 0.5u 1n 1n 2.468u 5u)

* lv logic: PHA's complement, and GN (PHB through two inverters)
XI1n phab pha 0 0 sg13_lv_nmos w={w_invn} l={l_inv}
XI1p phab pha vdd vdd sg13_lv_pmos w={w_invp} l={l_inv}
XI2n phbb phb 0 0 sg13_lv_nmos w={w_invn} l={l_inv}
XI2p phbb phb vdd vdd sg13_lv_pmos w={w_invp} l={l_inv}
XI3n gn phbb 0 0 sg13_lv_nmos w={w_invn} l={l_inv}
XI3p gn phbb vdd vdd sg13_lv_pmos w={w_invp} l={l_inv}

* level shifter onto REF4: GA low while PHA is high
XLN1 ga pha 0 0 sg13_hv_nmos w={w_lsn} l={l_lsn}
XLN2 gab phab 0 0 sg13_hv_nmos w={w_lsn} l={l_lsn}
XLP1 ga gab r4 r4 sg13_hv_pmos w={w_lsp} l={l_lsp}
XLP2 gab ga r4 r4 sg13_hv_pmos w={w_lsp} l={l_lsp}
* GAB carries a gate load (XND), on VSS (not on REF4, which it would
* kick as P opens), so that XLN2's channel charge at PHA's rise does not kick
* GAB far below VSS (without it: -0.57 V, VDB of XLP2 past the 1.6 V card)
XND 0 gab 0 0 sg13_hv_nmos w={w_nd} l={l_nd}

* REF4 line chopper
XP l4 ga r4 r4 sg13_hv_pmos w={w_p} l={l_p}
XN l4 gn 0 0 sg13_hv_nmos w={w_n} l={l_n}

* REF4 bits, selected: hv transmission gate to the line, hv nmos to VSS (off)
XT5n l4 vdd p5 0 sg13_hv_nmos w={w_tgn} l={l_tgn}
XT5p l4 0 p5 r4 sg13_hv_pmos w={w_tgp} l={l_tgp}
XZ5 p5 0 0 0 sg13_hv_nmos w={w_cz} l={l_cz}
XT4n l4 vdd p4 0 sg13_hv_nmos w={w_tgn} l={l_tgn}
XT4p l4 0 p4 r4 sg13_hv_pmos w={w_tgp} l={l_tgp}
XZ4 p4 0 0 0 sg13_hv_nmos w={w_cz} l={l_cz}
XT3n l4 vdd p3 0 sg13_hv_nmos w={w_tgn} l={l_tgn}
XT3p l4 0 p3 r4 sg13_hv_pmos w={w_tgp} l={l_tgp}
XZ3 p3 0 0 0 sg13_hv_nmos w={w_cz} l={l_cz}
* one deselected REF4 unit: gate open (nmos 0, pmos VDD), plate on VSS
XTxn l4 0 px4 0 sg13_hv_nmos w={w_tgn} l={l_tgn}
XTxp l4 vdd px4 r4 sg13_hv_pmos w={w_tgp} l={l_tgp}
XZx px4 vdd 0 0 sg13_hv_nmos w={w_cz} l={l_cz}
C5 p5 out {8*cu}
C4 p4 out {4*cu}
C3 p3 out {2*cu}
Cx4 px4 0 {cu}
Vout out 0 0
* charge sensor: i(Vout) copied into 1 pF (the integral is read as a voltage;
* 1 Tohm gives the DC solution a path)
Fq4 0 qs4 Vout 1
Cq4 qs4 0 1p
Rq4 qs4 0 1T

* REF8 line chopper: lv transmission gate to REF8 (on with PHA), lv nmos to VSS
XP8n l8 pha r8 0 sg13_lv_nmos w={w_p8n} l={l_p8n}
XP8p l8 phab r8 vdd sg13_lv_pmos w={w_p8p} l={l_p8p}
XN8 l8 gn 0 0 sg13_lv_nmos w={w_n8} l={l_n8}
* REF8 bits, selected, and one deselected unit
XT2n l8 vdd q2 0 sg13_lv_nmos w={w_t8n} l={l_t8n}
XT2p l8 0 q2 vdd sg13_lv_pmos w={w_t8p} l={l_t8p}
XZ2 q2 0 0 0 sg13_lv_nmos w={w_cz8} l={l_cz8}
XT1n l8 vdd q1 0 sg13_lv_nmos w={w_t8n} l={l_t8n}
XT1p l8 0 q1 vdd sg13_lv_pmos w={w_t8p} l={l_t8p}
XZ1 q1 0 0 0 sg13_lv_nmos w={w_cz8} l={l_cz8}
XT0n l8 vdd q0 0 sg13_lv_nmos w={w_t8n} l={l_t8n}
XT0p l8 0 q0 vdd sg13_lv_pmos w={w_t8p} l={l_t8p}
XZ0 q0 0 0 0 sg13_lv_nmos w={w_cz8} l={l_cz8}
XTyn l8 0 px8 0 sg13_lv_nmos w={w_t8n} l={l_t8n}
XTyp l8 vdd px8 vdd sg13_lv_pmos w={w_t8p} l={l_t8p}
XZy px8 vdd 0 0 sg13_lv_nmos w={w_cz8} l={l_cz8}
C2 q2 out8 {2*cu}
C1 q1 out8 {cu}
C0 q0 out8 {0.72*cu}
Cx8 px8 0 {cu}
Vout8 out8 0 0
Fq8 0 qs8 Vout8 1
Cq8 qs8 0 1p
Rq8 qs8 0 1T

.control
set noaskquit
tran 0.5n 18u 0 2n
* third period: N opens 12.9695, P closes 13.0005, P opens 15.4695, N closes 15.5005 us
meas tran vr4 find v(r4) at=15.45u
meas tran vr8 find v(r8) at=15.45u
let c4 = 14 * 55e-15
let c8 = 3.72 * 55e-15
* charge out of OUT into the virtual ground over each whole phase and over each
* gap, read on the sensors
meas tran q4r_a find v(qs4) at=12.95u
meas tran q4r_b find v(qs4) at=15.45u
let q4r = (q4r_b - q4r_a) * 1e-12
meas tran q4f_a find v(qs4) at=15.45u
meas tran q4f_b find v(qs4) at=17.95u
let q4f = (q4f_b - q4f_a) * 1e-12
meas tran q4r_gap_a find v(qs4) at=12.95u
meas tran q4r_gap_b find v(qs4) at=13.0u
let q4r_gap = (q4r_gap_b - q4r_gap_a) * 1e-12
meas tran q4f_gap_a find v(qs4) at=15.45u
meas tran q4f_gap_b find v(qs4) at=15.5u
let q4f_gap = (q4f_gap_b - q4f_gap_a) * 1e-12
meas tran q8r_a find v(qs8) at=12.95u
meas tran q8r_b find v(qs8) at=15.45u
let q8r = (q8r_b - q8r_a) * 1e-12
meas tran q8f_a find v(qs8) at=15.45u
meas tran q8f_b find v(qs8) at=17.95u
let q8f = (q8f_b - q8f_a) * 1e-12
meas tran q8r_gap_a find v(qs8) at=12.95u
meas tran q8r_gap_b find v(qs8) at=13.0u
let q8r_gap = (q8r_gap_b - q8r_gap_a) * 1e-12
meas tran q8f_gap_a find v(qs8) at=15.45u
meas tran q8f_gap_b find v(qs8) at=15.5u
let q8f_gap = (q8f_gap_b - q8f_gap_a) * 1e-12
let q4r_fc = q4r * 1e15
let q4f_fc = q4f * 1e15
let q4r_err_fc = (q4r - c4 * vr4) * 1e15
let q4f_err_fc = (q4f + c4 * vr4) * 1e15
let q4r_inj_fc = q4r_gap * 1e15
let q4f_inj_fc = q4f_gap * 1e15
let q8r_fc = q8r * 1e15
let q8f_fc = q8f * 1e15
let q8r_err_fc = (q8r - c8 * vr8) * 1e15
let q8f_err_fc = (q8f + c8 * vr8) * 1e15
let q8r_inj_fc = q8r_gap * 1e15
let q8f_inj_fc = q8f_gap * 1e15
* settling to 0.1 % of the reference: last time the error crosses the band
let tol4 = 1e-3 * vr4
let tol8 = 1e-3 * vr8
let e4r = abs(v(p5) - vr4)
let e4f = abs(v(p5))
let el4r = abs(v(l4) - vr4)
let el4f = abs(v(l4))
let e8r = abs(v(q2) - vr8)
let e8f = abs(v(q2))
meas tran t4r when e4r=$&tol4 cross=last from=13.0005u to=15.45u
meas tran t4f when e4f=$&tol4 cross=last from=15.5005u to=17.95u
meas tran tl4r when el4r=$&tol4 cross=last from=13.0005u to=15.45u
meas tran tl4f when el4f=$&tol4 cross=last from=15.5005u to=17.95u
meas tran t8r when e8r=$&tol8 cross=last from=13.0005u to=15.45u
meas tran t8f when e8f=$&tol8 cross=last from=15.5005u to=17.95u
let settle4_rise_ns = (t4r - 13.0005e-6) * 1e9
let settle4_fall_ns = (t4f - 15.5005e-6) * 1e9
let settle4_line_rise_ns = (tl4r - 13.0005e-6) * 1e9
let settle4_line_fall_ns = (tl4f - 15.5005e-6) * 1e9
let settle8_rise_ns = (t8r - 13.0005e-6) * 1e9
let settle8_fall_ns = (t8f - 15.5005e-6) * 1e9
* break-before-make: a switch counts as off with |VGS| under 0.3 V
let thr = vr4 - 0.3
meas tran tpoff when v(ga)=$&thr rise=1 from=15.46u to=15.6u
meas tran tnon when v(gn)=0.3 rise=1 from=15.46u to=15.6u
meas tran tnoff when v(gn)=0.3 fall=1 from=12.96u to=13.1u
meas tran tpon when v(ga)=$&thr fall=1 from=12.96u to=13.1u
let p_off_delay_ns = (tpoff - 15.4695e-6) * 1e9
let p_on_delay_ns = (tpon - 13.0005e-6) * 1e9
let bbm_p_off_to_n_on_ns = (tnon - tpoff) * 1e9
let bbm_n_off_to_p_on_ns = (tpon - tnoff) * 1e9
* the gate levels of XP: GA while on (mid PHA) and while off (mid PHB)
meas tran ga_on_v find v(ga) at=14.2u
meas tran ga_off_v find v(ga) at=11.7u
meas tran gn_on_v find v(gn) at=11.7u
echo "ref4_v = $&vr4"
echo "ref8_v = $&vr8"
echo "ga_on_v = $&ga_on_v"
echo "ga_off_v = $&ga_off_v"
echo "gn_on_v = $&gn_on_v"
echo "settle4_rise_ns = $&settle4_rise_ns"
echo "settle4_fall_ns = $&settle4_fall_ns"
echo "settle4_line_rise_ns = $&settle4_line_rise_ns"
echo "settle4_line_fall_ns = $&settle4_line_fall_ns"
echo "settle8_rise_ns = $&settle8_rise_ns"
echo "settle8_fall_ns = $&settle8_fall_ns"
echo "q4_rise_fc = $&q4r_fc"
echo "q4_fall_fc = $&q4f_fc"
echo "q4_rise_err_fc = $&q4r_err_fc"
echo "q4_fall_err_fc = $&q4f_err_fc"
echo "q4_inj_n_open_fc = $&q4r_inj_fc"
echo "q4_inj_p_open_fc = $&q4f_inj_fc"
echo "q8_rise_fc = $&q8r_fc"
echo "q8_fall_fc = $&q8f_fc"
echo "q8_rise_err_fc = $&q8r_err_fc"
echo "q8_fall_err_fc = $&q8f_err_fc"
echo "q8_inj_n_open_fc = $&q8r_inj_fc"
echo "q8_inj_p_open_fc = $&q8f_inj_fc"
echo "p_off_delay_ns = $&p_off_delay_ns"
echo "p_on_delay_ns = $&p_on_delay_ns"
echo "bbm_p_off_to_n_on_ns = $&bbm_p_off_to_n_on_ns"
echo "bbm_n_off_to_p_on_ns = $&bbm_n_off_to_p_on_ns"
set filetype=ascii
write ref_chopper_tran.raw v(vdd) v(vb) v(r4) v(r8) v(pha) v(phb) v(phab) v(phbb) v(gn) v(ga) v(gab) v(l4) v(p5) v(p4) v(p3) v(px4) v(out) v(l8) v(q2) v(q1) v(q0) v(px8) v(out8)
.endc
.end
