offset_stops_gen: the offset bench's clock generator alone, for its events
* The generator of benches/offset_stimulus.inc (16 MHz d_osc, reset over the
* first four edges, benches/clockgen/clockgen.v through d_cosim, the 2 ns
* dac_bridge), with nothing analog behind it, run over the chopped transient's
* 20.45 us. eprint writes the events of PH1, PH2 and the gate (offset_events.txt),
* which studies/offset_stops.sh replays through a d_source in place of d_cosim.
* CLOCKGEN_SO is replaced by the study with the built model's path.
.param vdd=1.2
Aclk16 osc_ctl clk16_d osc_16mhz
Vosc_ctl osc_ctl 0 0
.model osc_16mhz d_osc(cntl_array=[-1 1] freq_array=[16e6 16e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Vrst rst 0 PWL(0 1.2 250n 1.2 251n 0)
Arst [rst] [rst_d] to_digital_rst
.model to_digital_rst adc_bridge(in_low=0.6 in_high=0.6)
Aclockgen [clk16_d rst_d] [ph1_d ph2_d clk_s_d gate_d] clockgen
.model clockgen d_cosim simulation="CLOCKGEN_SO"
Agen [ph1_d ph2_d gate_d] [ph1o ph2o gateo] to_vdd
.model to_vdd dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
Rph1 ph1o 0 1k
Rph2 ph2o 0 1k
Rgate gateo 0 1k
.control
tran 1n 20.5u 0 20n
eprint ph1_d ph2_d gate_d > offset_events.txt
.endc
.end
