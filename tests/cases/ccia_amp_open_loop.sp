ccia_amp open-loop gain, input admittance and output common mode
* The amplifier model alone, inputs driven around vcmi = 0.6 V, ch high.
* Prints:
*   vod_op_v   V(outp, outn) at the operating point for vid = 10 nV (A0 x vid,
*              inside the linear range)
*   vocm_v     (V(outp) + V(outn)) / 2 there, held at vdd / 2 by the CMFB
*   a0_ac      |V(outp, outn)| / |V(inp, inn)| at 1 mHz, far below the
*              dominant pole (about 400 Hz)
*   cin_f      input capacitance of inp, from the current into it at 1 kHz
*   rb_ohm     bias resistance of inp, from the same current
* The test may replace the .model line to set parameters.

.param vdd=1.08 vid=10n
.model ccia ccia_amp
Namp inp inn outp outn ch vdd 0 ccia
Vdd vdd 0 {vdd}
Vch ch 0 {vdd}
Vcm cm 0 0.6
* V(inp, inn) = vid at DC and 1 V in AC
Vp inp cm dc {vid / 2} ac 0.5
Vn cm inn dc {vid / 2} ac 0.5

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
op
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
echo "vod_op_v = $&vod"
echo "vocm_v = $&vocm"

ac lin 1 1m 1m
let a0 = mag(v(outp) - v(outn))
echo "a0_ac = $&a0"

* input admittance of inp: Vp carries 0.5 V AC into it
ac lin 1 1k 1k
let yin = i(vp) / 0.5
let cin = abs(imag(yin)) / (2 * pi * 1k)
let rb = 1 / abs(real(yin))
echo "cin_f = $&cin"
echo "rb_ohm = $&rb"
.endc

.end
