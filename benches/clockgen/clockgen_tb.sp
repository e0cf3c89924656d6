clockgen bench: chop phases, gate and sample clock from 16 MHz
* Runs the clock generator (clockgen.v, compiled by Verilator into clockgen.so,
* loaded by d_cosim) from an ideal 16 MHz clock: reset over the first four
* rising clock edges, then more than two chop periods (12 us in all). dac
* bridges turn CLK16, PH1, PH2, CLK_S and GATE into 0/1.2 V nodes with 1 ns
* ramps, alike on both edges, so every time is read at 0.6 V.
* The clock is a digital oscillator (d_osc), not a PULSE source through an adc
* bridge: the bridge sees a ramp only at the solver's time points, which here
* put a 0.5 ns jitter on the edges (a 10 ps ramp was stepped over); the
* oscillator's edges are events at exact times, and its duty of 0.5 sets the
* half cycle (31.25 ns) between the old phase's fall and the new one's rise.
* Writes clk16, rst, ph1, ph2, clk_s and gate to clockgen_tb.txt (wrdata, one
* time column, names in the first line) in the folder it runs in; the post
* script (python3 -m gunwale.bench.clocks clockgen_tb.txt) computes the figures and
* their limits from all of it. The deck prints single readings of its own,
* from ngspice's meas on the first chop period after reset, as a cross-check:
* chop_period_us, half_period_us, gap_ns, gate_high_ns, rise_in_gate_ns,
* gate_after_rise_ns, gate_duty_pct and sample_period_ns.
* Architecture of release 1, sections 2 and 8; design review of release 1,
* R15 (the new phase rises inside the gate); gating after An Energy-Efficient
* 3.7-nV/sqrt(Hz) Bridge Readout IC With a Stable Bridge Offset Compensation
* Scheme (JSSC 2019), Section III-C: 62.5 ns of each 2.5 us half period, 2.5 %.
*
* The library: `make clockgen` builds build/clockgen/clockgen.so. As written
* here, simulation="./clockgen.so" loads it from the folder ngspice runs in
* (build/clockgen/, where the build leaves it, with a .spiceinit that sets
* num_threads=1 beside the run). d_cosim resolves a relative path against the
* working folder, not the deck's, so a run from anywhere else writes the
* library's absolute path into this line first (the test does). Keep the
* line's two double quotes its only ones: with more, ngspice lower-cases it.

* 16 MHz: a constant control voltage on a flat frequency table
Aclk16 osc_ctl clk16_d osc_16mhz
Vosc_ctl osc_ctl 0 0
.model osc_16mhz d_osc(cntl_array=[-1 1] freq_array=[16e6 16e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* reset over the first four rising edges, released midway between the falling
* edge at 250 ns and the rising edge at 281.25 ns: both edges now act
Vrst rst 0 PWL(0 1.2 265n 1.2 266n 0)
Arst [rst] [rst_d] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6)

Aclockgen [clk16_d rst_d] [ph1_d ph2_d clk_s_d gate_d] clockgen
.model clockgen d_cosim simulation="./clockgen.so"

Aout [clk16_d ph1_d ph2_d clk_s_d gate_d] [clk16 ph1 ph2 clk_s gate] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
* Every ramp corner is a breakpoint, but at steps of up to 5 ns the solver
* stepped over one (36 ps on one clk16 edge); at 1 ns none moves.
tran 1n 12u 0 1n
wrdata clockgen_tb.txt v(clk16) v(rst) v(ph1) v(ph2) v(clk_s) v(gate)
* First chop period after reset: clk16 rises at 31.25 ns + k x 62.5 ns and
* falls at k x 62.5 ns, rst crosses 0.6 V at 265.5 ns, the rising edge at 281.25 ns
* gives cycle 0 (gate) and the falling edge at 312.5 ns PH1 (each output
* 1.5 ns later: d_cosim's 1 ns delay, half a ramp); PH2 rises 2.5 us after
* PH1, 31.25 ns after PH1 falls and the gate rises. The first whole gate pulse
* after reset is the one around PH2's rise (from 1 us on). Until the first
* clk16 edge every output reads 0.
meas tran chop_period_s trig v(ph1) val=0.6 rise=1 targ v(ph1) val=0.6 rise=2
meas tran half_period_s trig v(ph1) val=0.6 rise=1 targ v(ph2) val=0.6 rise=1
meas tran gap_s trig v(ph1) val=0.6 fall=1 targ v(ph2) val=0.6 rise=1
meas tran gate_high_s trig v(gate) val=0.6 rise=1 td=1u targ v(gate) val=0.6 fall=1 td=1u
meas tran rise_in_gate_s trig v(gate) val=0.6 rise=1 td=1u targ v(ph2) val=0.6 rise=1
meas tran gate_after_rise_s trig v(ph2) val=0.6 rise=1 targ v(gate) val=0.6 fall=1 td=1u
meas tran sample_period_s trig v(clk_s) val=0.6 rise=1 targ v(clk_s) val=0.6 rise=2
let chop_period_us = chop_period_s * 1e6
let half_period_us = half_period_s * 1e6
let gap_ns = gap_s * 1e9
let gate_high_ns = gate_high_s * 1e9
let rise_in_gate_ns = rise_in_gate_s * 1e9
let gate_after_rise_ns = gate_after_rise_s * 1e9
let gate_duty_pct = 100 * gate_high_s / half_period_s
let sample_period_ns = sample_period_s * 1e9
echo chop_period_us = $&chop_period_us
echo half_period_us = $&half_period_us
echo gap_ns = $&gap_ns
echo gate_high_ns = $&gate_high_ns
echo rise_in_gate_ns = $&rise_in_gate_ns
echo gate_after_rise_ns = $&gate_after_rise_ns
echo gate_duty_pct = $&gate_duty_pct
echo sample_period_ns = $&sample_period_ns
.endc

.end
