* Stimulus and run of the residual offset bench (benches/offset.sp), read by its
* .include after the instance line `Xdut inp inn vgp vgn vop von ph1 ph2 vdd 0
* CELL` and the cell's .ic lines; the bench's tests include it after stand-ins.
* Its post script, python3 -m gunwale.bench.offset, reads the lines echoed
* below and the waveform offset_wave.txt.
*
* Two transients of one sample (alterparam and reset keep its mismatch):
*  1 calibration, choppers held still (PH1 closes once and stays, the
*    demodulator at +1, the amplifier's own offset at 0): four static levels,
*    each averaged over 1 us after 2 us of settling,
*      0  balanced bridge                      the zero
*      1  bridge offset vt (4 mV)              G = out / vin at the cell's pins
*      2  balanced, stand-in amplitude vce     K = V_comp per volt of amplitude
*      3  balanced                             the drift (the loop holds no DC)
*    from which the deck sizes the stand-in to voff / K, so that it compensates
*    the bridge offset exactly (architecture, section 6) whatever C_in the
*    corner and the sample give (a tenth at the cap corners);
*  2 the loop chopping, the amplifier's offset at 1 mV: the bridge and the
*    stand-in ramp together inside a PH1 to +voff, then after a half period
*    (the switch open during the ramp closes once at the new level: the first
*    closing after a step of the bridge level differs, 46 uV input-referred in
*    that half period for a 100 mV step on the stand-in at tt) `periods` whole
*    chop periods are the window pos; the same again to -voff, window neg.
* The post script gives vos = out / G - (V_off - V_comp), out the window's mean
* outside the gating pulse, V_off the unloaded bridge's offset, V_comp = K vc
* (R13); with the stand-in sized, V_off - V_comp is zero but for the shortfall
* vq, so G needs no more than three digits.

.param vbias=5 rbr=3.7k vcm={vbias/2}
* bridge offset, gain test step, injected test offset (in series with INP),
* compensation shortfall (input-referred: the stand-in compensates voff - vq)
.param voff=0.1 vt=4m vinj=0 vq=0
* the stand-in: 1 pF from a chopped ideal source per side; its source
* resistance gives its charge the time constant of the bridge's own (1.85 kohm
* into the nominal C_in of the drawn array, 10.19 pF), so that the two charges
* cancel at the virtual ground as they come. vcs, its amplitude in the chopped
* run, is set by the control section from the calibration; vce, the
* calibration's, is vt's size for the nominal C_in
.param ccs=1p cin_nom=10.19p rcs={rbr/2*cin_nom/ccs}
.param vce={vt*cin_nom/ccs} vcs={voff*cin_nom/ccs}
* the amplifier's own input offset in the chopped run
.param amp_vos=1m
* cal = 1: the calibration (set by the control section); chop = 0 holds the
* choppers still in the chopped run too (the tests' model-offset case)
.param cal=1 chop=1 still={cal+(1-cal)*(1-chop)}
* timing: the generator's first PH1 after reset, the chop period, whole periods
* per window, the ramps; the calibration's levels every tcal, averaged over tavg
.param tfirst=343.75n tper=5u periods=1 tramp=0.5u tlead=0.3u
.param tcal=3.5u tavg=1u tset=2u
.param tc0={tfirst+tset} tc1={tc0+tcal} tc2={tc1+tcal} tc3={tc2+tcal}
.param t_pos={tfirst+tper} t_neg={t_pos+(periods+1)*tper}
.param tr_pos={tfirst+1u} tr_neg={t_neg-tper+tlead}
.param t_stop={cal*(tc3+tavg+100n)+(1-cal)*(t_neg+periods*tper+100n)}

Vdd vdd 0 {vdd}

* --- the clock generator: 16 MHz, reset over the first four edges ---------------
Aclk16 osc_ctl clk16_d osc_16mhz
Vosc_ctl osc_ctl 0 0
.model osc_16mhz d_osc(cntl_array=[-1 1] freq_array=[16e6 16e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Vrst rst 0 PWL(0 1.2 250n 1.2 251n 0)
Arst [rst] [rst_d] to_digital_rst
.model to_digital_rst adc_bridge(in_low=0.6 in_high=0.6)
Aclockgen [clk16_d rst_d] [ph1_d ph2_d clk_s_d gate_d] clockgen
.model clockgen d_cosim simulation="$ROOT/build/clockgen/clockgen.so"
Agen [ph1_d ph2_d gate_d] [ph1o ph2o gateo] to_vdd
* 2 ns ramps, as a clock buffer driving the lines across the block gives them:
* ngspice stops some runs at a closing edge (Newton failing, timestep too small,
* first named at an isolbox diode), 6 to 11 of the 47 runs of the extracted cell
* with 1 ns ramps and 2 with these (commit 12c41d6); which runs stop changes with
* any change to the deck (docs/input_chopper.md)
.model to_vdd dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
* The generator's outputs reach the cell and the post script 2 ns later, all
* alike, through matched ideal delay lines: a cell edge that starts at a digital
* event stops ngspice there (timestep too small at the first PH1, the cell's
* inner nodes), one 2 ns after it runs. Where the solver steps coarsely over an
* edge, a line rings (it swung to -3.3 and 2.4 V during the reset, before the
* cell's first edge); the cell's phases are limited to the rails below, and the
* post script fails a swing past half of VDD inside its windows.
Tph1 ph1o 0 ph1g 0 Z0=50 TD=2n
Rph1 ph1g 0 50
Tph2 ph2o 0 ph2g 0 Z0=50 TD=2n
Rph2 ph2g 0 50
Tgate gateo 0 gate 0 Z0=50 TD=2n
Rgate gate 0 50

* the cell's phases; held still, PH1 closes with the generator's first and stays
Vhold ph1hold 0 PWL(0 0 {tfirst+2n} 0 {tfirst+3n} {vdd})
* Each phase is the line's output through a smooth limiter, VDD (1 + tanh(8 (v /
* VDD - 1/2))) / 2: 0.4 mV from either rail at rest, 10 to 90 % in 0.55 ns of the
* generator's 2 ns ramp. It holds the phases inside the rails where a line rings
* (by up to a fifth of VDD after an edge where the solver stepped coarsely over
* the generator's ramp), and unlike min/max clamps its slope has no step
Bph1 ph1 0 V = (1 - {still}) * {vdd} * (1 + tanh(8 * (V(ph1g) / {vdd} - 0.5))) / 2
+ + {still} * V(ph1hold)
Bph2 ph2 0 V = (1 - {still}) * {vdd} * (1 + tanh(8 * (V(ph2g) / {vdd} - 0.5))) / 2

* chop state: set as PH1 closes, reset as PH2 closes, held through the gap. It
* turns the amplifier's demodulator and the stand-in with the input chopper.
Aph [ph1 ph2] [ph1_l ph2_l] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
Aone [one] [one_d] to_digital
Vone one 0 {vdd}
Azero [zero] [zero_d] to_digital
Vzero zero 0 0
Astate ph1_l ph2_l one_d zero_d zero_d state_d nstate_d state_latch
.model state_latch d_srlatch
Astatev [state_d] [chd] to_vdd

* --- the bridge: 4 x 3.7 kohm from V_bias; its offset vx(t) from a source at the
* foot of each lower arm (+vx at INP's, -vx at INN's: V(INP) - V(INN) = vx), so
* that each arm stays 3.7 kohm whatever the offset ---------------------------------
Vbias vbias 0 {vbias}
Vxcal fc 0 PWL(0 0 {tc1-tset-tramp} 0 {tc1-tset} {cal*vt} {tc2-tset-tramp} {cal*vt} {tc2-tset} 0)
Vxrun fp fc PWL(0 0 {tr_pos} 0 {tr_pos+tramp} {(1-cal)*voff} {tr_neg} {(1-cal)*voff}
+ {tr_neg+tramp} {-(1-cal)*voff})
Bxn fn 0 V = -V(fp)
Rbr1 vbias bp {rbr}
Rbr2 bp fp {rbr}
Rbr3 vbias bn {rbr}
Rbr4 bn fn {rbr}
* the injected test offset, then the current sensors into the cell's pins
Vinj bp bpi {-vinj}
Vsp bpi inp 0
Vsn bn inn 0
* the same bridge unloaded, for V_off as measured
Rrf1 vbias rp {rbr}
Rrf2 rp fp {rbr}
Rrf3 vbias rn {rbr}
Rrf4 rn fn {rbr}

* --- the compensation stand-in: amplitude vc(t), chopped by the state, low on VGP's
* side while PH1 joins INP to XP (a positive offset is then taken off) -------------
Vccal vcc 0 PWL(0 0 {tc2-tset-tramp} 0 {tc2-tset} {cal*vce} {tc3-tset-tramp} {cal*vce} {tc3-tset} 0)
Vcrun vc vcc PWL(0 0 {tr_pos} 0 {tr_pos+tramp} {(1-cal)*vcs} {tr_neg} {(1-cal)*vcs}
+ {tr_neg+tramp} {-(1-cal)*vcs})
Bcsp csp0 0 V = -V(vc) / 2 * (2 * V(chd) / {vdd} - 1)
Bcsn csn0 0 V = V(vc) / 2 * (2 * V(chd) / {vdd} - 1)
Rcsp csp0 csp {rcs}
Rcsn csn0 csn {rcs}
Ccsp csp vgp {ccs}
Ccsn csn vgn {ccs}

* --- the amplifier, with an input offset of its own ----------------------------
.model ccia ccia_amp vos={(1-cal)*amp_vos}
Namp vgp vgn vop von chd vdd 0 ccia

* R4: 50 uV is 20 ppm of the 2.5 V bridge level; reltol 1e-5 of the 0.54 V
* outputs is 5.4 uV of output, 54 nV input-referred; chgtol 1e-18 C is what C_fb
* holds at 10 uV of output
.options reltol=1e-5 abstol=1e-10 vntol=1e-5 chgtol=1e-18 method=gear

.csparam t_pos={t_pos}
.csparam t_neg={t_neg}
.csparam periods={periods}
.csparam vdd_v={vdd}
.csparam tc0={tc0}
.csparam tavg={tavg}
.csparam tcal={tcal}
.csparam voff={voff}
.csparam vq={vq}
.csparam t_stop={t_stop}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* 1: the calibration, choppers held still; steps left to the sources'
* breakpoints and the clock's events, at most 20 ns
tran 1n $&t_stop 0 20n
let vod = v(vop) - v(von)
let vpin = v(inp) - v(inn)
* meas's own result lines go to a file, so that only the lines below are figures
let ta = tc0 + 0 * tcal
let tb = ta + tavg
let cal_t_0 = (ta + tb) / 2
meas tran cal_out_0 avg vod from=$&ta to=$&tb >> offset_meas.log
meas tran cal_vin_0 avg vpin from=$&ta to=$&tb >> offset_meas.log
meas tran cal_vc_0 avg v(vc) from=$&ta to=$&tb >> offset_meas.log
echo "cal_out_0_v = $&cal_out_0"
echo "cal_vin_0_v = $&cal_vin_0"
echo "cal_vc_0_v = $&cal_vc_0"
echo "cal_t_0_s = $&cal_t_0"
let ta = tc0 + 1 * tcal
let tb = ta + tavg
let cal_t_1 = (ta + tb) / 2
meas tran cal_out_1 avg vod from=$&ta to=$&tb >> offset_meas.log
meas tran cal_vin_1 avg vpin from=$&ta to=$&tb >> offset_meas.log
meas tran cal_vc_1 avg v(vc) from=$&ta to=$&tb >> offset_meas.log
echo "cal_out_1_v = $&cal_out_1"
echo "cal_vin_1_v = $&cal_vin_1"
echo "cal_vc_1_v = $&cal_vc_1"
echo "cal_t_1_s = $&cal_t_1"
let ta = tc0 + 2 * tcal
let tb = ta + tavg
let cal_t_2 = (ta + tb) / 2
meas tran cal_out_2 avg vod from=$&ta to=$&tb >> offset_meas.log
meas tran cal_vin_2 avg vpin from=$&ta to=$&tb >> offset_meas.log
meas tran cal_vc_2 avg v(vc) from=$&ta to=$&tb >> offset_meas.log
echo "cal_out_2_v = $&cal_out_2"
echo "cal_vin_2_v = $&cal_vin_2"
echo "cal_vc_2_v = $&cal_vc_2"
echo "cal_t_2_s = $&cal_t_2"
let ta = tc0 + 3 * tcal
let tb = ta + tavg
let cal_t_3 = (ta + tb) / 2
meas tran cal_out_3 avg vod from=$&ta to=$&tb >> offset_meas.log
meas tran cal_vin_3 avg vpin from=$&ta to=$&tb >> offset_meas.log
meas tran cal_vc_3 avg v(vc) from=$&ta to=$&tb >> offset_meas.log
echo "cal_out_3_v = $&cal_out_3"
echo "cal_vin_3_v = $&cal_vin_3"
echo "cal_vc_3_v = $&cal_vc_3"
echo "cal_t_3_s = $&cal_t_3"
* the stand-in sized to voff - vq by the calibration (the post script computes
* G and K again from the lines above; this only sizes the stand-in)
let slope = (cal_out_3 - cal_out_0) / (cal_t_3 - cal_t_0)
let o1 = cal_out_1 - slope * (cal_t_1 - cal_t_0)
let o2 = cal_out_2 - slope * (cal_t_2 - cal_t_0)
let g_cal = (o1 - cal_out_0) / (cal_vin_1 - cal_vin_0)
let k_cal = (cal_out_0 - o2) / g_cal / (cal_vc_2 - cal_vc_0)
let vcs_run = (voff - vq) / k_cal
echo "vcs_v = $&vcs_run"
* 2: the loop chopping
alterparam cal=0
alterparam vcs=$&vcs_run
reset
echo "t_pos_s = $&t_pos"
echo "t_neg_s = $&t_neg"
echo "periods = $&periods"
echo "vdd_v = $&vdd_v"
tran 1n $&t_stop 0 20n
let vod = v(vop) - v(von)
let vpin = v(inp) - v(inn)
let vref = v(rp) - v(rn)
let idc = (i(vsp) - i(vsn)) / 2
wrdata offset_wave.txt vod gate ph1g ph2g vpin vref vc idc
.endc
