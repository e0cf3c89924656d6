* Stimulus and run of the input impedance bench (benches/zin.sp), read by its
* .include after the instance line `Xdut inp inn vgp vgn vop von ph1 ph2 vdd 0
* vop_pf von_pf CELL` and the cell's .ic lines; the bench's tests include it
* after stand-ins. Its post script, python3 -m gunwale.bench.zin, reads the
* lines echoed below and the waveform zin_wave.txt.
*
* Two transients (alterparam and reset keep the sample):
*  1 C_p, choppers held still (PH1 closes once and stays, the demodulator at +1),
*    the C_pf drive held at VDD/2, the bridge balanced: seven static levels
*    L0..L6, each averaged over tavg before its end m_k, with a ramp of vcp
*    (10 mV) after each, up and back down:
*      A_p  INP, VGP and VON by +vcp (L1), back (L2)
*      A_n  INN, VGN and VOP by +vcp (L3), back (L4)
*      B    VGP, VON, VGN and VOP by +vcp (L5), back (L6)
*    each a series source: at the bridge output (INP, INN), between the
*    amplifier's input and the cell's VGP (VGN), and between the amplifier's
*    output and the cell's VON (VOP), which PH1 joins to C_fb's far plate on
*    VGP's (VGN's) side. So in A_p both plates of C_in and of C_fb move together,
*    the amplifier sees almost nothing, and the charge into INP is every other
*    capacitance at XP (C_pf, whose far plate is held, included) times the step;
*    B moves C_in's inner plate alone (common to both sides, so the outputs stay)
*    and gives C_in. What holds VGP back in A_p (the amplifier's floating input
*    common mode with the cell's own capacitance from VGP to VSS) leaves C_in a
*    small step, which the solve below takes off. The charge of a step is the
*    pin's charge integral (qinp, qinn) from one level's end to the next, taken
*    as (up - down) / 2, so that a DC current (open switches at 125 C) cancels,
*    less what a DC conductance at the pin carries while the step is up (i cp_t,
*    i the step of the pin's current). With x the step of V(INP), g that of
*    V(VGP) at the cell's pins, per side:
*      q_A = C_p x_A + C_in (x_A - g_A),  q_B = C_p x_B + C_in (x_B - g_B)
*    solved for C_p and C_in (the post script prints C_p; the deck sizes the
*    stand-in from C_in);
*  2 the loop chopping: eight windows of `periods` whole chop periods, each
*    after a half period in which one thing steps (ramp of tramp, tlead after
*    the phase's rise) and hoff (bridge offset) or hsig (signal, drive) half
*    periods of settling; the bridge offset steps twice only, since the switch
*    cells settle slowly after a step of the bridge level:
*      k  drive  offset  signal           k  drive  offset  signal
*      0  live   +voff   +vsig            4  held   -voff   +vsig
*      1  live   +voff   -vsig            5  held   -voff   -vsig
*      2  held   +voff   -vsig            6  live   -voff   -vsig
*      3  held   +voff   +vsig            7  live   -voff   +vsig
*    The post script gives zin = delta V(INP, INN) / delta mean(I(INP) - I(INN))
*    between the +vsig and -vsig windows of one drive and offset, the current's
*    mean over the whole window, ungated (the bridge sees all of it), from the
*    pins' charge integrals qinp - qinn; the voltage's over the settled half of
*    each half period (the level that the cell samples; the whole window's mean
*    would take off the charging spikes' drop in the bridge's 1.85 kohm, 1.5 %
*    of 125 kohm); and boost = zin live / zin held.
* Times follow the generator's oscillator, fosc (16 MHz: 200 kHz chop).

.param vbias=5 rbr=3.7k vcm={vbias/2}
* bridge offset, the differential signal on top of it, the C_p step
.param voff=0.1 vsig=1m vcp=10m
* the compensation stand-in: 1 pF from a chopped ideal source per side; its
* source resistance gives its charge the time constant of the bridge's own (1.85
* kohm into the nominal C_in, 10.19 pF). vcs, its amplitude, is set by the control
* section from C_in as transient 1 measures it, so that the outputs stay in range
* at the cap corners too (C_in a tenth off leaves 10 mV, 1 V of output)
.param ccs=1p cin_nom=10.19p rcs={rbr/2*cin_nom/ccs} vcs={voff*cin_nom/ccs}
* the drive's tie (live: VOP_PF to VOP, VON_PF to VON; held: both to VDD/2)
.param gtie=1
* cal = 1: transient 1 (set by the control section)
.param cal=1
* the generator's oscillator; the chop period is 80 of its cycles, and its first
* PH1 rises 1.5 cycles after the first rising edge that follows the reset's
* release at 250.5 ns (250 ns is a whole number of cycles at 16 and 8 MHz)
.param fosc=16e6
.param tper={80/fosc} thalf={tper/2} tfirst={250n+1.5/fosc}
* transient 1: the first level ends tset after PH1 closes, the next every tcp; each
* ramp starts tgap after a level's end and lasts trcp
.param tset=2u tcp=2u tavg=0.4u tgap=0.1u trcp=0.2u
.param tc0={tfirst+tset}
.param a0={tc0+tgap} a1={a0+tcp} a2={a1+tcp} a3={a2+tcp} a4={a3+tcp} a5={a4+tcp}
* transient 2: window k starts at ts_k, a phase's rise; its step starts at tp_k,
* tlead into the step's half period, which is followed by hoff half periods of
* settling after a step of the bridge offset (windows 0 and 4) and hsig after a
* step of the signal or the drive. On the extracted cell (with an ideal C_pf) the
* switch cells take charge from the bridge for some periods after a step of its
* level: 2 % of a half period's charge in the first half period after +50 mV at
* INP, 0.08 % in the second, 1e-5 two periods on (docs/zin.md); a window holds 250
* times the part of its charge that 2 mV moves
.param periods=1 hoff=5 hsig=1 tlead={0.04*tper} tramp={0.06*tper}
.param toff={periods*tper+(1+hoff)*thalf} tsig={periods*tper+(1+hsig)*thalf}
.param ts0={tfirst+(1+hoff)*thalf} ts1={ts0+tsig} ts2={ts1+tsig} ts3={ts2+tsig}
.param ts4={ts3+toff} ts5={ts4+tsig} ts6={ts5+tsig} ts7={ts6+tsig}
.param tp0={tfirst+tlead} tp1={ts1-(1+hsig)*thalf+tlead} tp2={ts2-(1+hsig)*thalf+tlead}
.param tp3={ts3-(1+hsig)*thalf+tlead} tp4={ts4-(1+hoff)*thalf+tlead}
.param tp5={ts5-(1+hsig)*thalf+tlead} tp6={ts6-(1+hsig)*thalf+tlead}
.param tp7={ts7-(1+hsig)*thalf+tlead}
.param t_stop={cal*(tc0+6*tcp+100n)+(1-cal)*(ts7+periods*tper+100n)}
* each transient's own amplitudes: zero in the other
.param scp={cal*vcp} soff={(1-cal)*voff} ssig={(1-cal)*vsig} scs={(1-cal)*vcs}
.param slive={1-cal}

Vdd vdd 0 {vdd}

* --- the clock generator: fosc, reset over the first edges -----------------------
Aclk16 osc_ctl clk16_d osc_gen
Vosc_ctl osc_ctl 0 0
.model osc_gen d_osc(cntl_array=[-1 1] freq_array=[{fosc} {fosc}] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Vrst rst 0 PWL(0 1.2 250n 1.2 251n 0)
Arst [rst] [rst_d] to_digital_rst
.model to_digital_rst adc_bridge(in_low=0.6 in_high=0.6)
Aclockgen [clk16_d rst_d] [ph1_d ph2_d clk_s_d gate_d] clockgen
.model clockgen d_cosim simulation="$ROOT/build/clockgen/clockgen.so"
Agen [ph1_d ph2_d gate_d] [ph1o ph2o gateo] to_vdd
* 2 ns ramps, as a clock buffer driving the lines across the block gives them
* (benches/offset_stimulus.inc: with 1 ns ramps more runs of the extracted cell
* stop at a closing edge)
.model to_vdd dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
* The generator's outputs reach the cell and the post script 2 ns later, all
* alike, through matched ideal delay lines: a cell edge that starts at a digital
* event stops ngspice there
Tph1 ph1o 0 ph1g 0 Z0=50 TD=2n
Rph1 ph1g 0 50
Tph2 ph2o 0 ph2g 0 Z0=50 TD=2n
Rph2 ph2g 0 50
Tgate gateo 0 gate 0 Z0=50 TD=2n
Rgate gate 0 50

* the cell's phases; held still, PH1 closes with the generator's first and stays
Vhold ph1hold 0 PWL(0 0 {tfirst+2n} 0 {tfirst+3n} {vdd})
* each phase is the line's output through a smooth limiter, VDD (1 + tanh(8 (v /
* VDD - 1/2))) / 2, which holds it inside the rails where a line rings
Bph1 ph1 0 V = (1 - {cal}) * {vdd} * (1 + tanh(8 * (V(ph1g) / {vdd} - 0.5))) / 2
+ + {cal} * V(ph1hold)
Bph2 ph2 0 V = (1 - {cal}) * {vdd} * (1 + tanh(8 * (V(ph2g) / {vdd} - 0.5))) / 2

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

* --- the bridge: 4 x 3.7 kohm from V_bias; offset and signal from sources at the
* foot of each lower arm (+vx at INP's, -vx at INN's: V(INP) - V(INN) = vx), so
* that each arm stays 3.7 kohm ------------------------------------------------------
Vbias vbias 0 {vbias}
Vxoff fc 0 PWL(0 0 {tp0} 0 {tp0+tramp} {soff} {tp4} {soff} {tp4+tramp} {-soff})
Vxsig fp fc PWL(0 0 {tp0} 0 {tp0+tramp} {ssig} {tp1} {ssig} {tp1+tramp} {-ssig}
+ {tp3} {-ssig} {tp3+tramp} {ssig} {tp5} {ssig} {tp5+tramp} {-ssig}
+ {tp7} {-ssig} {tp7+tramp} {ssig})
Bxn fn 0 V = -V(fp)
Rbr1 vbias bp {rbr}
Rbr2 bp fp {rbr}
Rbr3 vbias bn {rbr}
Rbr4 bn fn {rbr}
* transient 1's steps at the bridge outputs, then the current sensors into the pins
Vcpin_p bpr bp PWL(0 0 {a0} 0 {a0+trcp} {scp} {a1} {scp} {a1+trcp} 0)
Vcpin_n bnr bn PWL(0 0 {a2} 0 {a2+trcp} {scp} {a3} {scp} {a3+trcp} 0)
Vsp bpr inp 0
Vsn bnr inn 0
* each pin's charge, ngspice's own integral of its current: a current-controlled
* source into cq. The waveform's points, read back and summed, miss a charging
* spike's charge by up to 1e-4 of it, and a window's charge at 100 mV of offset is
* some 250 times the part that 2 mV moves; this integral keeps the cell's own
* charge to the solver's accuracy. Read where the current has settled, it needs no
* interpolation across a spike
.param cq=1n
Fqinp 0 qinp Vsp 1
Cqinp qinp 0 {cq}
Rqinp qinp 0 1e18
Fqinn 0 qinn Vsn 1
Cqinn qinn 0 {cq}
Rqinn qinn 0 1e18
* from zero: the operating point would put them at the pins' DC current times 1e18
.ic v(qinp)=0 v(qinn)=0

* --- the amplifier and its ties to the cell: transient 1's steps between the
* amplifier's input (vga, vgna) and the cell's VGP (VGN), and between its output
* (vona, vopa) and the cell's VON (VOP) ------------------------------------------
Vcpvg_p vgp vga PWL(0 0 {a0} 0 {a0+trcp} {scp} {a1} {scp} {a1+trcp} 0
+ {a4} 0 {a4+trcp} {scp} {a5} {scp} {a5+trcp} 0)
Vcpvo_n von vona PWL(0 0 {a0} 0 {a0+trcp} {scp} {a1} {scp} {a1+trcp} 0
+ {a4} 0 {a4+trcp} {scp} {a5} {scp} {a5+trcp} 0)
Vcpvg_n vgn vgna PWL(0 0 {a2} 0 {a2+trcp} {scp} {a3} {scp} {a3+trcp} 0
+ {a4} 0 {a4+trcp} {scp} {a5} {scp} {a5+trcp} 0)
Vcpvo_p vop vopa PWL(0 0 {a2} 0 {a2+trcp} {scp} {a3} {scp} {a3+trcp} 0
+ {a4} 0 {a4+trcp} {scp} {a5} {scp} {a5+trcp} 0)
Namp vga vgna vopa vona chd vdd 0 ccia
.model ccia ccia_amp

* --- the compensation stand-in: amplitude vc(t), chopped by the state, low on VGP's
* side while PH1 joins INP to XP (a positive offset is then taken off) -------------
Vc vc 0 PWL(0 0 {tp0} 0 {tp0+tramp} {scs} {tp4} {scs} {tp4+tramp} {-scs})
Bcsp csp0 0 V = -V(vc) / 2 * (2 * V(chd) / {vdd} - 1)
Bcsn csn0 0 V = V(vc) / 2 * (2 * V(chd) / {vdd} - 1)
Rcsp csp0 csp {rcs}
Rcsn csn0 csn {rcs}
Ccsp csp vga {ccs}
Ccsn csn vgna {ccs}

* --- the C_pf drive: live, VOP_PF and VON_PF tied to VOP and VON (1 ohm); held,
* both tied to VDD/2. Before window 2 the live tie opens, then the held one
* closes (both at once would short VOP to VON through 4 ohm mid-step); before
* window 6 the reverse --------------------------------------------------------
Vlive live 0 PWL(0 {slive} {tp2} {slive} {tp2+tramp/2} 0 {tp6+tramp/2} 0 {tp6+tramp} {slive})
Vheld held 0 PWL(0 {1-slive} {tp2+tramp/2} {1-slive} {tp2+tramp} 1 {tp6} 1
+ {tp6+tramp/2} {1-slive})
Vpfcm pfcm 0 {vdd/2}
Bpf_livep vop vop_pf I = V(vop, vop_pf) * ({gtie} * V(live) + 1e-12)
Bpf_liven von von_pf I = V(von, von_pf) * ({gtie} * V(live) + 1e-12)
Bpf_heldp vop_pf pfcm I = V(vop_pf, pfcm) * ({gtie} * V(held) + 1e-12)
Bpf_heldn von_pf pfcm I = V(von_pf, pfcm) * ({gtie} * V(held) + 1e-12)

* as the offset bench (design review R4): reltol 1e-5, chgtol 1e-18; the C_p step
* of 10 mV on 0.4 pF is 4 fC
.options reltol=1e-5 abstol=1e-10 vntol=1e-5 chgtol=1e-18 method=gear

.csparam t_stop={t_stop}
.csparam tc0={tc0}
.csparam tcp={tcp}
.csparam tavg={tavg}
.csparam voff={voff}
.csparam ccs={ccs}
.csparam cq={cq}
.csparam cp_t={(tcp-2*tgap-trcp)/2}
.csparam periods={periods}
.csparam vdd_v={vdd}
.csparam ts0={ts0}
.csparam ts1={ts1}
.csparam ts2={ts2}
.csparam ts3={ts3}
.csparam ts4={ts4}
.csparam ts5={ts5}
.csparam ts6={ts6}
.csparam ts7={ts7}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* 1: C_p, choppers held still; steps left to the sources' breakpoints and the
* clock's events, at most 20 ns
tran 1n $&t_stop 0 20n
* the seven levels: means of the pins' voltages and currents over tavg before each
* level's end
let v_inp = vector(7)
let v_inn = vector(7)
let v_vgp = vector(7)
let v_vgn = vector(7)
let i_inp = vector(7)
let i_inn = vector(7)
let k = 0
while k < 7
  let tb = tc0 + k * tcp
  let ta = tb - tavg
  * meas's own result lines go to a file, so that only the lines below are figures
  meas tran lev avg v(inp) from=$&ta to=$&tb >> zin_meas.log
  let v_inp[k] = lev
  meas tran lev avg v(inn) from=$&ta to=$&tb >> zin_meas.log
  let v_inn[k] = lev
  meas tran lev avg v(vgp) from=$&ta to=$&tb >> zin_meas.log
  let v_vgp[k] = lev
  meas tran lev avg v(vgn) from=$&ta to=$&tb >> zin_meas.log
  let v_vgn[k] = lev
  meas tran qa find v(qinp) at=$&ta >> zin_meas.log
  meas tran qb find v(qinp) at=$&tb >> zin_meas.log
  let i_inp[k] = (qb - qa) * cq / tavg
  meas tran qa find v(qinn) at=$&ta >> zin_meas.log
  meas tran qb find v(qinn) at=$&tb >> zin_meas.log
  let i_inn[k] = (qb - qa) * cq / tavg
  let k = k + 1
end
* the six charges into each pin, from one level's end to the next
let q_inp = vector(6)
let q_inn = vector(6)
let k = 0
while k < 6
  let ta = tc0 + k * tcp
  let tb = ta + tcp
  meas tran qa find v(qinp) at=$&ta >> zin_meas.log
  meas tran qb find v(qinp) at=$&tb >> zin_meas.log
  let q_inp[k] = (qb - qa) * cq
  meas tran qa find v(qinn) at=$&ta >> zin_meas.log
  meas tran qb find v(qinn) at=$&tb >> zin_meas.log
  let q_inn[k] = (qb - qa) * cq
  let k = k + 1
end
* each step: its level (voltage x and g, current i) less the mean of the levels on
* either side; its charge (up - down) / 2. A DC conductance at the pin (an open
* switch, a load) adds i cp_t to that charge: the step sits (tcp - 2 tgap - trcp)
* longer in the up interval than in the down one
let cp_pa_x = v_inp[1] - (v_inp[0] + v_inp[2]) / 2
let cp_pa_g = v_vgp[1] - (v_vgp[0] + v_vgp[2]) / 2
let cp_pa_q = (q_inp[0] - q_inp[1]) / 2
let cp_pa_i = i_inp[1] - (i_inp[0] + i_inp[2]) / 2
let cp_na_x = v_inn[3] - (v_inn[2] + v_inn[4]) / 2
let cp_na_g = v_vgn[3] - (v_vgn[2] + v_vgn[4]) / 2
let cp_na_q = (q_inn[2] - q_inn[3]) / 2
let cp_na_i = i_inn[3] - (i_inn[2] + i_inn[4]) / 2
let cp_pb_x = v_inp[5] - (v_inp[4] + v_inp[6]) / 2
let cp_pb_g = v_vgp[5] - (v_vgp[4] + v_vgp[6]) / 2
let cp_pb_q = (q_inp[4] - q_inp[5]) / 2
let cp_pb_i = i_inp[5] - (i_inp[4] + i_inp[6]) / 2
let cp_nb_x = v_inn[5] - (v_inn[4] + v_inn[6]) / 2
let cp_nb_g = v_vgn[5] - (v_vgn[4] + v_vgn[6]) / 2
let cp_nb_q = (q_inn[4] - q_inn[5]) / 2
let cp_nb_i = i_inn[5] - (i_inn[4] + i_inn[6]) / 2
echo "cp_t_s = $&cp_t"
echo "cp_pa_x_v = $&cp_pa_x"
echo "cp_pa_g_v = $&cp_pa_g"
echo "cp_pa_q_c = $&cp_pa_q"
echo "cp_pa_i_a = $&cp_pa_i"
echo "cp_pb_x_v = $&cp_pb_x"
echo "cp_pb_g_v = $&cp_pb_g"
echo "cp_pb_q_c = $&cp_pb_q"
echo "cp_pb_i_a = $&cp_pb_i"
echo "cp_na_x_v = $&cp_na_x"
echo "cp_na_g_v = $&cp_na_g"
echo "cp_na_q_c = $&cp_na_q"
echo "cp_na_i_a = $&cp_na_i"
echo "cp_nb_x_v = $&cp_nb_x"
echo "cp_nb_g_v = $&cp_nb_g"
echo "cp_nb_q_c = $&cp_nb_q"
echo "cp_nb_i_a = $&cp_nb_i"
* C_in of each side from the two steps (the post script solves the same for C_p);
* the stand-in sized to voff on their mean
let qa_p = cp_pa_q - cp_pa_i * cp_t
let qb_p = cp_pb_q - cp_pb_i * cp_t
let qa_n = cp_na_q - cp_na_i * cp_t
let qb_n = cp_nb_q - cp_nb_i * cp_t
let det_p = cp_pa_x * (cp_pb_x - cp_pb_g) - cp_pb_x * (cp_pa_x - cp_pa_g)
let cin_p = (cp_pa_x * qb_p - cp_pb_x * qa_p) / det_p
let det_n = cp_na_x * (cp_nb_x - cp_nb_g) - cp_nb_x * (cp_na_x - cp_na_g)
let cin_n = (cp_na_x * qb_n - cp_nb_x * qa_n) / det_n
let vcs_run = voff * (cin_p + cin_n) / 2 / ccs
echo "vcs_v = $&vcs_run"
* 2: the loop chopping
alterparam cal=0
alterparam vcs=$&vcs_run
reset
echo "t_on_pos_p_s = $&ts0"
echo "t_on_pos_m_s = $&ts1"
echo "t_off_pos_m_s = $&ts2"
echo "t_off_pos_p_s = $&ts3"
echo "t_off_neg_p_s = $&ts4"
echo "t_off_neg_m_s = $&ts5"
echo "t_on_neg_m_s = $&ts6"
echo "t_on_neg_p_s = $&ts7"
echo "periods = $&periods"
echo "vdd_v = $&vdd_v"
tran 1n $&t_stop 0 20n
let vpin = v(inp) - v(inn)
let qin = (v(qinp) - v(qinn)) * cq
wrdata zin_wave.txt gate ph1g ph2g vpin qin
.endc
