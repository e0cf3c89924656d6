ccia_amp output limits
* The amplifier model alone, overdriven both ways at VDD = {vdd}: operating
* points at vid = +10 mV and -10 mV (each 1e4 times the input that reaches the
* limits); a DC sweep of vid from -20 to +20 mV; and a transient, 2 mV sine at
* 10 kHz with ch chopping at 200 kHz, through both limits many times.
* Prints, in volts:
*   outp_pos_v, outn_pos_v    outputs at vid = +10 mV
*   outp_neg_v, outn_neg_v    outputs at vid = -10 mV
*   dc_max_v, dc_min_v        highest and lowest output over the sweep
*   tran_max_v, tran_min_v    the same over the transient
* Expected: every figure within a few mV of vdd - 0.15 V or 0.15 V, none past.

.param vdd=1.08
.model ccia ccia_amp
Namp inp inn outp outn ch vdd 0 ccia
Vdd vdd 0 {vdd}
* ch high at the operating points; chopping from 1 us in the transient
Vch ch 0 PULSE({vdd} 0 1u 2n 2n 2.498u 5u)
Vcm cm 0 0.6
Vid vid 0 dc 10m SIN(0 2m 10k)
Bp inp cm V = V(vid) / 2
Bn inn cm V = -V(vid) / 2

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
op
let p = v(outp)
let n = v(outn)
echo "outp_pos_v = $&p"
echo "outn_pos_v = $&n"
alter vid dc = -10m
op
let p = v(outp)
let n = v(outn)
echo "outp_neg_v = $&p"
echo "outn_neg_v = $&n"

dc vid -20m 20m 10u
let hi = max(vecmax(v(outp)), vecmax(v(outn)))
let lo = min(vecmin(v(outp)), vecmin(v(outn)))
echo "dc_max_v = $&hi"
echo "dc_min_v = $&lo"

alter vid dc = 0
tran 10n 200u
let hi = max(vecmax(v(outp)), vecmax(v(outn)))
let lo = min(vecmin(v(outp)), vecmin(v(outn)))
echo "tran_max_v = $&hi"
echo "tran_min_v = $&lo"
.endc

.end
