ccia_amp demodulator sign
* The amplifier model alone at its operating point, vid = +20 nV and -20 nV DC
* differential (A0 x vid = 32 mV, inside the linear range), with ch at VDD
* (high) and at 0 V (low). Prints vod_<ch>_<sign>_v = V(outp, outn):
* high: the sign of vid; low: the other sign.

.param vdd=1.08
.model ccia ccia_amp
Namp inp inn outp outn ch vdd 0 ccia
Vdd vdd 0 {vdd}
Vch ch 0 {vdd}
Vcm cm 0 0.6
Vp inp cm dc 10n
Vn cm inn dc 10n

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
op
let v1 = v(outp) - v(outn)
echo "vod_high_pos_v = $&v1"
alter vp dc = -10n
alter vn dc = -10n
op
let v2 = v(outp) - v(outn)
echo "vod_high_neg_v = $&v2"
alter vch dc = 0
op
let v3 = v(outp) - v(outn)
echo "vod_low_neg_v = $&v3"
alter vp dc = 10n
alter vn dc = 10n
op
let v4 = v(outp) - v(outn)
echo "vod_low_pos_v = $&v4"
.endc

.end
