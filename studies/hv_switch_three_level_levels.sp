hv_switch_three_level: gate, pump and reset levels of a switch cell, and its draw on IN
* Ideal PH1/PH2 at {vdd} as in the ron and leak benches (200 kHz, 20 ns gaps,
* 2 ns edges), IN held at 0 V, then 3.0 V, both far terminals tied to IN. In one
* chop period, from t0 (start.inc: 10 us, the third; A closed t0+0.02 .. 2.50 us,
* B closed t0+2.52 .. 5.00 us), prints, in V relative to IN unless named otherwise:
*   ga_closed_v, gb_closed_v: each gate mid-way through its closed phase;
*   ga_open_start_v, ga_open_end_v (gb_...): each gate 20 ns after it opened
*     and 50 ns before it closes again (the leak bench's window ends there);
* and on the three-level cells (tl 1 or 2):
*   vpp_v, vpp_min_v: pump node PA mid-way through PH1, and its least value in
*     PH1 (absolute, V); pa_gap_v, da_gap_v: PA and DA in the gap after PH1;
*   r_gap_v, r_gap2_v: the reset gate's highest level in the gap after PH1 and
*     in the gap after PH2 (RA on attempt 2);
*   r_rest_max_v: its highest level outside the gaps, from 30 ns after a gap
*     to 20 ns before the next;
*   ka_fall_delay_ns: KA's fall after PH1's at the end of PH1 (half VDD);
*   ng_high_ns: how long NG, the reset pulse, is above half VDD in that gap;
* and iin_na: the mean current that the cell draws from IN over the period (nA).
* hv_switch_three_level.sh writes corner.inc, cell.spice, xdut.inc,
* cellkind.inc (.param tl: 0 the drawn cell, 1 and 2 the attempts) and
* start.inc (.ic of the gates, at IN, or as the three bad starts of the
* script's lockup, lockup_r and lockup_lo set them, and of the three-level
* cells' pump, driver, reset-gate and reset p-well nodes).
.include corner.inc
.include cell.spice
.include xdut.inc
.include start.inc
.include cellkind.inc
Vdd vdd 0 {vdd}
Vph1 ph1 0 PULSE(0 {vdd} 20n 2n 2n 2.476u 5u)
Vph2 ph2 0 PULSE(0 {vdd} 2.52u 2n 2n 2.476u 5u)
.param level=0
Vin in 0 DC {level}
Voa oa in DC 0
Vob ob in DC 0
.option reltol=1e-4
.csparam tl={tl}
.csparam t0p={t0}
.csparam vddp={vdd}

.control
* the measured period starts at t0 (start.inc sets it), times below relative to it
let t0 = t0p
let tstop = t0 + 5.2u
let t_a_cl = t0 + 1.30u
let t_b_cl = t0 + 3.80u
let t_a_op1 = t0 + 2.54u
let t_a_op2 = t0 + 4.95u
let t_b_op1 = t0 + 0.04u
let t_b_op2 = t0 + 2.45u
let t_end = t0 + 5.0u
let t_ph1a = t0 + 0.10u
let t_gap = t0 + 2.515u
let t_g1a = t0 + 2.49u
let t_g1b = t0 + 2.53u
let t_g2a = t0 + 4.99u
let t_g2b = t0 + 5.03u
let t_ra = t0 + 2.55u
let t_rb = t0 + 4.98u
let vhalf = vddp / 2
foreach level 0 3
  alterparam level = $level
  reset
* at most 5 ns a step, at reltol 1e-4 (the .option line above): at 20 ns, on
* attempt 3's floating p-wells, one step after an edge at times put a gate, its
* reset gate and its p-well 6 V below IN, a state that a 1 ns run does not show
  tran 5n $&tstop 0 5n
  let ga = v(xdut.ga) - v(in)
  let gb = v(xdut.gb) - v(in)
  let iin = -i(vin)
  meas tran ga_closed find ga at=$&t_a_cl >> levels_meas.log
  meas tran gb_closed find gb at=$&t_b_cl >> levels_meas.log
  meas tran ga_open_start find ga at=$&t_a_op1 >> levels_meas.log
  meas tran ga_open_end find ga at=$&t_a_op2 >> levels_meas.log
  meas tran gb_open_start find gb at=$&t_b_op1 >> levels_meas.log
  meas tran gb_open_end find gb at=$&t_b_op2 >> levels_meas.log
  meas tran iin_mean avg iin from=$&t0 to=$&t_end >> levels_meas.log
  let iin_na = iin_mean * 1e9
  echo "in{$level}_ga_closed_v = $&ga_closed"
  echo "in{$level}_gb_closed_v = $&gb_closed"
  echo "in{$level}_ga_open_start_v = $&ga_open_start"
  echo "in{$level}_ga_open_end_v = $&ga_open_end"
  echo "in{$level}_gb_open_start_v = $&gb_open_start"
  echo "in{$level}_gb_open_end_v = $&gb_open_end"
  echo "in{$level}_iin_na = $&iin_na"
  if tl > 0
    if tl = 1
      let rr = v(xdut.r) - v(in)
    else
      let rr = v(xdut.ra) - v(in)
    end
    meas tran vpp find v(xdut.pa) at=$&t_a_cl >> levels_meas.log
    meas tran vpp_min min v(xdut.pa) from=$&t_ph1a to=$&t_b_op2 >> levels_meas.log
    meas tran pa_gap find v(xdut.pa) at=$&t_gap >> levels_meas.log
    meas tran da_gap find v(xdut.da) at=$&t_gap >> levels_meas.log
    meas tran r_gap max rr from=$&t_g1a to=$&t_g1b >> levels_meas.log
    meas tran r_gap2 max rr from=$&t_g2a to=$&t_g2b >> levels_meas.log
    meas tran r_rest_max max rr from=$&t_ra to=$&t_rb >> levels_meas.log
    echo "in{$level}_vpp_v = $&vpp"
    echo "in{$level}_vpp_min_v = $&vpp_min"
    echo "in{$level}_pa_gap_v = $&pa_gap"
    echo "in{$level}_da_gap_v = $&da_gap"
    echo "in{$level}_r_gap_v = $&r_gap"
    echo "in{$level}_r_gap2_v = $&r_gap2"
    echo "in{$level}_r_rest_max_v = $&r_rest_max"
* the buffered phase's fall after the raw phase's (the pump's release), and
* how long NG, the reset pulse, stays above VDD/2 in the gap after PH1
    meas tran ka_fall_delay trig v(ph1) val=$&vhalf fall=1 td=$&t_ph1a targ v(xdut.ka) val=$&vhalf fall=1 td=$&t_ph1a >> levels_meas.log
    meas tran ng_up trig v(xdut.ng) val=$&vhalf rise=1 td=$&t_g1a targ v(xdut.ng) val=$&vhalf fall=1 td=$&t_g1a >> levels_meas.log
    let ka_ns = ka_fall_delay * 1e9
    let ng_ns = ng_up * 1e9
    echo "in{$level}_ka_fall_delay_ns = $&ka_ns"
    echo "in{$level}_ng_high_ns = $&ng_ns"
  end
  destroy all
end
.endc
.end
