Closed loop of the chopped CCIA on plain capacitors
* Measures the closed-loop gain and an injected input offset of the capacitively
* coupled chopper loop: the amplifier model ccia_amp (benches/models/ccia_amp.va),
* plain capacitors C_in = 10 pF and C_fb = 100 fF per side, ideal switches as the
* input chopper CH_in and the feedback chopper CH_fb, ideal non-overlapping
* 200 kHz phases PH1/PH2 at VDD 1.08 V, and a bridge stand-in: an ideal
* differential source of 2 mV on a 2.5 V common mode.
* Architecture of release 1, sections 2, 3.2, 6 and 8; design review of release
* 1, R4 (tolerances) and R7 (2 mV keeps the outputs inside their range at 1.08 V).
*
* Demodulator placement: the model demodulates at its first-stage output, as
* Fig. 7 of "An Energy-Efficient 3.7-nV/sqrt(Hz) Bridge Readout IC With a Stable
* Bridge Offset Compensation Scheme" (Section III-A) places it, so its outputs
* are baseband and C_fb returns to the chopped virtual grounds through CH_fb,
* as in the block. An output chopper after the model would demodulate twice.
*   CH_in  PH1: INP -> XP, INN -> XN;  PH2: crossed
*   CH_fb  PH1: VON -> FBP, VOP -> FBN;  PH2: crossed
*   ch     follows PH1 (it turns while both choppers are open)
*
* Timing (one chop period T = 5 us; edges at k x 2.5 us: the old phase falls
* during the 2 ns before the edge, the new one rises 20 ns after it):
*   0           operating point with the input and the offset at zero
*   1.0..1.1 us the bridge stand-in steps to 2 mV (inside PH1: the loop follows
*               the step into its steady state, with no ripple left)
*   10..30 us   gain window, four whole periods
*   31..31.1 us the injected offset steps to vos = 100 uV, a source in series
*               with the amplifier's inp (the model's 1.3 pF and bias resistor
*               sit behind it and move with it)
*   40..60 us   offset window, four whole periods
* Two runs: chopped (chop_out = 1), then with the output chopping bypassed
* (chop_out = 0: ch held high, CH_fb held in its PH1 position), which leaves an
* unchopped capacitive amplifier.
*
* By hand (A0 = 1.608e6, C_p = 1.3 pF at each amplifier input):
*   gain     C_in / (C_fb + (C_in + C_fb + C_p) / A0) = 100 / (1 + 7.09e-5)
*            = 99.9929; C_p enters only through the finite gain
*   chopped  the offset leaves an output ripple of +-vos (C_in + C_fb) / C_fb
*            that turns at each edge: mean 0
*   bypass   output vos (C_in + C_fb) / (C_fb + (C_in + C_fb + C_p) / A0);
*            over the gain, vos (C_in + C_fb) / C_in = 101 uV (C_p moves with
*            the source and adds nothing)
*
* Prints the ungated figures, means of V(vop, von) over whole periods:
*   vin_v, vos_in_uv       the input and the injected offset, as measured
*   gain_ungated           mean over the gain window / vin
*   vos_ungated_uv         (offset window - gain window) / gain, input-referred, signed
*   vos_bypass_ungated_uv  the same in the bypassed run, over the chopped run's gain
* and writes V(vop, von) of each run (closed_loop_chop.txt, closed_loop_bypass.txt,
* wrdata: time and volts); the post script, python3 -m gunwale.bench.loop, takes the
* same means outside a window around each edge and prints gain, vos_uv and
* vos_bypass_uv. It reads the timing from the lines echoed below.
* Run it beside a .spiceinit holding `set num_threads=1` and `osdi` with the
* path of ccia_amp.osdi (built by openvaf into build/osdi/).

.param vdd=1.08 vin=2m vos=100u chop_out=1
.param cin=10p cfb=100f
* the chop period; the control section's t_period is the same
.param tchop=5u

Vdd vdd 0 {vdd}

* PH1 high from 22 ns to 2.498 us, PH2 from 2.522 to 4.998 us: 20 ns non-overlap
Vph1 ph1 0 PULSE(0 {vdd} 20n 2n 2n 2.476u {tchop})
Vph2 ph2 0 PULSE(0 {vdd} 2.52u 2n 2n 2.476u {tchop})

* bypass: CH_fb held in its PH1 position and the demodulator at +1
Bfb1 fb1 0 V = {chop_out} > 0.5 ? V(ph1) : {vdd}
Bfb2 fb2 0 V = {chop_out} > 0.5 ? V(ph2) : 0
Bch chd 0 V = {chop_out} > 0.5 ? V(ph1) : {vdd}

* bridge stand-in: INP = 2.5 V + vin / 2, INN = 2.5 V - vin / 2
Vbcm bcm 0 2.5
Vbp inp bcm PWL(0 0 1u 0 1.1u {vin / 2})
Vbn bcm inn PWL(0 0 1u 0 1.1u {vin / 2})

* ideal switches, 1 Tohm off. On, CH_in 100 ohm and CH_fb 10 kohm: both
* branches have the same RC, 1 ns on 10 pF and on 100 fF, so at an edge the
* charges of C_in and C_fb reach the virtual ground together (with 10 ohm in
* both, C_fb's charge arrives first and the virtual ground jumps by 10 mV)
.model sw_in sw vt={vdd / 2} vh=0 ron=100 roff=1e12
.model sw_fb sw vt={vdd / 2} vh=0 ron=10k roff=1e12

* input chopper CH_in
Sin1p inp xp ph1 0 sw_in
Sin1n inn xn ph1 0 sw_in
Sin2p inp xn ph2 0 sw_in
Sin2n inn xp ph2 0 sw_in

Cinp xp vgp {cin}
Cinn xn vgn {cin}
Cfbp vgp fbp {cfb}
Cfbn vgn fbn {cfb}

* feedback chopper CH_fb
Sfb1p von fbp fb1 0 sw_fb
Sfb1n vop fbn fb1 0 sw_fb
Sfb2p vop fbp fb2 0 sw_fb
Sfb2n von fbn fb2 0 sw_fb

* injected offset, in series with the amplifier's inp
Vos ainp vgp PWL(0 0 31u 0 31.1u {vos})

.model ccia ccia_amp
Namp ainp vgn vop von chd vdd 0 ccia

* R4: the offset sought is 20 ppm of the 2.5 V bridge level and below; reltol
* 1e-6 of the 0.54 V outputs is 0.5 uV of output, 5 nV input-referred, and
* chgtol 1e-18 C is what C_fb holds at 10 uV of output
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18

.control
* timing of the windows (see the head); the gate is the window excluded around
* each edge by the post script: 10 ns before it (the old phase falls), 100 ns
* after it (20 ns non-overlap, 2 ns rise, a 62.5 ns gating pulse and margin)
let t_period = 5u
let t_gain = 10u
let t_offset = 40u
let periods = 4
let gate_before = 10n
let gate_after = 100n
let t_stop = t_offset + periods * t_period
let tg2 = t_gain + periods * t_period
let to2 = t_stop
echo "t_period_s = $&t_period"
echo "t_gain_s = $&t_gain"
echo "t_offset_s = $&t_offset"
echo "periods = $&periods"
echo "gate_before_s = $&gate_before"
echo "gate_after_s = $&gate_after"

* waveforms as `time vod` columns under a header line
set wr_vecnames
set wr_singlescale

* steps left to the sources' breakpoints, at most 20 ns apart
tran 1n $&t_stop 0 20n
let vod = v(vop) - v(von)
meas tran m_gain avg vod from=$&t_gain to=$&tg2 > closed_loop_meas.log
meas tran m_offset avg vod from=$&t_offset to=$&to2 >> closed_loop_meas.log
* the input as the bridge stand-in gives it, not as written above
let vbridge = v(inp) - v(inn)
meas tran vin avg vbridge from=$&t_gain to=$&tg2 >> closed_loop_meas.log
echo "vin_v = $&vin"
wrdata closed_loop_chop.txt vod
let vos_src = v(ainp) - v(vgp)
meas tran vos_in avg vos_src from=$&t_offset to=$&to2 >> closed_loop_meas.log
let vos_in_uv = vos_in * 1e6
echo "vos_in_uv = $&vos_in_uv"
let gain = m_gain / vin
let vos_uv = (m_offset - m_gain) / gain * 1e6
echo "gain_ungated = $&gain"
echo "vos_ungated_uv = $&vos_uv"
* kept for the bypassed run, whose gain cannot be measured
set gain_chop = $&gain

alterparam chop_out=0
reset
tran 1n $&t_stop 0 20n
let vod = v(vop) - v(von)
meas tran m_gain_b avg vod from=$&t_gain to=$&tg2 >> closed_loop_meas.log
meas tran m_offset_b avg vod from=$&t_offset to=$&to2 >> closed_loop_meas.log
wrdata closed_loop_bypass.txt vod
let vos_b_uv = (m_offset_b - m_gain_b) / $gain_chop * 1e6
echo "vos_bypass_ungated_uv = $&vos_b_uv"
.endc

.end
