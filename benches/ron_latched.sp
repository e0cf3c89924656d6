hv_switch on-resistance from the latched start (issue 24)
* Measures the on-resistance of both switches of hv_switch, A (IN to OA, closed
* while PH1 is high) and B (IN to OB, closed while PH2 is high), in the third
* chop period after a start in the latched state: GA high and GB low, so that
* A is closed in both phases and B open in both. The gap reset cannot undo that
* state while the hold devices that the gates themselves drive are on; a cell
* that recovers reads row ron's figures here, a latched one reads B open.
* Conditions: VDD {vdd} (row nmos_ron_latched runs it at 1.08 V), every corner;
* two copies, IN at 0 V and at 3.0 V (the bridge levels of row ron);
* PH1 and PH2 ideal 200 kHz pulses with 200 ps edges, each through one kit
* sg13g2_buf_4 on VDD with 50 fF of wire to ground, 31.25 ns with neither phase
* high (the clock generator's non-overlap); t = 0 is the middle of PH2.
* 5 uA from ground into the far terminal (IN stays the nmos's source, as in
* benches/ron.sp) in a window of the switch's closed phase of the third period
* (A: 11.5 to 12.6 us, PH1; B: 14.0 to 15.1 us, PH2); ron = (V(far) - V(IN))
* / 5 uA averaged over 0.45 us from 0.5 us after the current reaches 5 uA
* (12.05 to 12.5 us, 14.55 to 15.0 us), 50 time constants of a 1 kohm switch on
* the 10 pF (C_in) that loads each far terminal. An open switch reads what 5 uA
* charges on 10 pF there, about 75 kohm: a lower bound, not its resistance.
* Prints ron_a_in0, ron_b_in0, ron_a_in3, ron_b_in3 (ohm) and, for the record,
* each gate relative to IN mid-window (ga_in0_ph1_v: GA mid A's window, ...);
* the post script (gunwale.bench.measure ron_latched) prints ron_max_ohm.
* Inner nodes probed: only ga gb ra rb wa wb da db pa pb xa xb ka kb nka nkb ng.
* One run, both copies on the extracted cell, ss_cold, one thread: 25.4 CPU-s.

* The kit's standard cells, found through the kit's .spiceinit sourcepath.
.include sg13g2_stdcell.spice

Vdd vdd 0 {vdd}

* Raw phases, t = 0 the middle of PH2: PH2 falls at 1.234375 us, PH1 rises
* 31.25 ns later, each high 2.46875 us between the edges' midpoints (PW is that
* less one 200 ps edge), period 5 us.
Vph1raw ph1_raw 0 PULSE(0 {vdd} 1.265625u 200p 200p 2.46855u 5u)
Vph2raw ph2_raw 0 PULSE({vdd} 0 1.234375u 200p 200p 2.53105u 5u)
* one buffer per phase for both copies, as the block's clock line drives both
* switch cells of input_chopper
Xbuf_ph1 ph1 ph1_raw vdd 0 sg13g2_buf_4
Xbuf_ph2 ph2 ph2_raw vdd 0 sg13g2_buf_4
Cwire_ph1 ph1 0 50f
Cwire_ph2 ph2 0 50f

* Copy at IN = 0 V
Vin0 in0 0 0
Xdut0 in0 oa0 ob0 ph1 ph2 vdd 0 hv_switch
Cin_oa0 oa0 0 10p
Cin_ob0 ob0 0 10p
Rhold_oa0 oa0 in0 1G
Rhold_ob0 ob0 in0 1G

* Copy at IN = 3.0 V
.param vin3=3.0
Vin3 in3 0 {vin3}
Xdut3 in3 oa3 ob3 ph1 ph2 vdd 0 hv_switch
Cin_oa3 oa3 0 10p
Cin_ob3 ob3 0 10p
Rhold_oa3 oa3 in3 1G
Rhold_ob3 ob3 in3 1G

* The latched start, as recorded at VDD 1.08 V: GA high, GB low, the reset
* gates low, WB below IN (gate nodes relative to IN); the drivers and the lv
* logic as in the middle of PH2 (absolute).
.ic v(xdut0.ga)=0.81 v(xdut0.gb)=-0.01 v(xdut0.ra)=0 v(xdut0.rb)=-0.01 v(xdut0.wa)=0 v(xdut0.wb)=-0.53
.ic v(xdut3.ga)={vin3+0.81} v(xdut3.gb)={vin3-0.01} v(xdut3.ra)={vin3} v(xdut3.rb)={vin3-0.01}
.ic v(xdut3.wa)={vin3} v(xdut3.wb)={vin3-0.53}
.ic v(xdut0.da)=0 v(xdut0.db)=2.04 v(xdut0.pa)=1.08 v(xdut0.pb)=2.04 v(xdut0.xa)=0 v(xdut0.xb)=1.08
.ic v(xdut0.ka)=0 v(xdut0.kb)=1.08 v(xdut0.nka)=1.08 v(xdut0.nkb)=0 v(xdut0.ng)=0
.ic v(xdut3.da)=0 v(xdut3.db)=2.04 v(xdut3.pa)=1.08 v(xdut3.pb)=2.04 v(xdut3.xa)=0 v(xdut3.xb)=1.08
.ic v(xdut3.ka)=0 v(xdut3.kb)=1.08 v(xdut3.nka)=1.08 v(xdut3.nkb)=0 v(xdut3.ng)=0

* 5 uA from ground into each far terminal in its switch's window of the third
* period, none before: A from 11.5 us (0.23 us after PH1 rises), B from 14.0 us
* (0.23 us after PH2 rises), 50 ns edges, 1 us on.
Ia0 0 oa0 PWL(0 0 11.5u 0 11.55u 5u 12.55u 5u 12.6u 0)
Ib0 0 ob0 PWL(0 0 14.0u 0 14.05u 5u 15.05u 5u 15.1u 0)
Ia3 0 oa3 PWL(0 0 11.5u 0 11.55u 5u 12.55u 5u 12.6u 0)
Ib3 0 ob3 PWL(0 0 14.0u 0 14.05u 5u 15.05u 5u 15.1u 0)

.control
tran 2n 15.1u 0 2n
let itest = 5u
let vd_a_in0 = v(oa0) - v(in0)
let vd_b_in0 = v(ob0) - v(in0)
let vd_a_in3 = v(oa3) - v(in3)
let vd_b_in3 = v(ob3) - v(in3)
let vg_ga_in0 = v(xdut0.ga) - v(in0)
let vg_gb_in0 = v(xdut0.gb) - v(in0)
let vg_ga_in3 = v(xdut3.ga) - v(in3)
let vg_gb_in3 = v(xdut3.gb) - v(in3)
* a meas that fails leaves 0 here, so ron reads 0 ohm: the post script rejects it
let drop_a_in0 = 0
let drop_b_in0 = 0
let drop_a_in3 = 0
let drop_b_in3 = 0
* meas's own result lines go to a file, so that only the lines below are figures
meas tran drop_a_in0 avg vd_a_in0 from=12.05u to=12.5u >> ron_meas.log
meas tran drop_b_in0 avg vd_b_in0 from=14.55u to=15.0u >> ron_meas.log
meas tran drop_a_in3 avg vd_a_in3 from=12.05u to=12.5u >> ron_meas.log
meas tran drop_b_in3 avg vd_b_in3 from=14.55u to=15.0u >> ron_meas.log
meas tran ga_in0_ph1 find vg_ga_in0 at=12.275u >> ron_meas.log
meas tran gb_in0_ph1 find vg_gb_in0 at=12.275u >> ron_meas.log
meas tran ga_in0_ph2 find vg_ga_in0 at=14.775u >> ron_meas.log
meas tran gb_in0_ph2 find vg_gb_in0 at=14.775u >> ron_meas.log
meas tran ga_in3_ph1 find vg_ga_in3 at=12.275u >> ron_meas.log
meas tran gb_in3_ph1 find vg_gb_in3 at=12.275u >> ron_meas.log
meas tran ga_in3_ph2 find vg_ga_in3 at=14.775u >> ron_meas.log
meas tran gb_in3_ph2 find vg_gb_in3 at=14.775u >> ron_meas.log
let ron_a_in0 = drop_a_in0 / itest
let ron_b_in0 = drop_b_in0 / itest
let ron_a_in3 = drop_a_in3 / itest
let ron_b_in3 = drop_b_in3 / itest
echo "ron_a_in0 = $&ron_a_in0"
echo "ron_b_in0 = $&ron_b_in0"
echo "ron_a_in3 = $&ron_a_in3"
echo "ron_b_in3 = $&ron_b_in3"
echo "ga_in0_ph1_v = $&ga_in0_ph1"
echo "gb_in0_ph1_v = $&gb_in0_ph1"
echo "ga_in0_ph2_v = $&ga_in0_ph2"
echo "gb_in0_ph2_v = $&gb_in0_ph2"
echo "ga_in3_ph1_v = $&ga_in3_ph1"
echo "gb_in3_ph1_v = $&gb_in3_ph1"
echo "ga_in3_ph2_v = $&ga_in3_ph2"
echo "gb_in3_ph2_v = $&gb_in3_ph2"
.endc

.end
