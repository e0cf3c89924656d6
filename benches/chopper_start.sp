input_chopper switches' on-resistance after the clocks start from rest (issue 24)
* Measures the on-resistance of the four switches of CH_in in the extracted
* input_chopper in the third chop period after the clocks start from rest: a
* start in which a cell of hv_switch has been seen to latch (one gate stuck
* high, the other low), its switch B then open in both phases. Connections
* (netlists/input_chopper.spice): the cell on INP joins INP to XP (A, PH1) and
* to XN (B, PH2); the cell on INN joins INN to XN (A, PH1) and to XP (B, PH2).
* Conditions: VDD {vdd} (row chopper_ron_start runs at ss_cold, 1.08 V);
* INP = INN = 0 V; VGP, VGN, VOP and VON held at 0.6 V, VOP_PF and VON_PF on
* VOP and VON (C_pf live, as the block joins them); PH1 and PH2 ideal pulses
* with 200 ps edges, both low until PH1 first rises at 0.5 us, then 200 kHz
* with 31.25 ns with neither phase high, each through one kit sg13g2_buf_4 on
* VDD with 50 fF of wire to ground; GA, GB, RA, RB, WA, WB of both cells and
* XP, XN start at 0 V (.ic), every other node from the operating point;
* rshunt 1e12, gear, steps of at most 2 ns.
* 5 uA from ground into XP and into XN (IN stays each nmos's source) in a
* window of each phase of the third period (PH1 rises at 10.5 us: PH1 window
* 10.73 to 11.83 us, PH2 window 13.23 to 14.33 us); ron = (V(far) - V(IN)) /
* 5 uA averaged over 0.45 us from 0.5 us after the current reaches 5 uA
* (11.28 to 11.73 us, 13.78 to 14.23 us), 50 time constants of a 1 kohm switch
* on C_in (10 pF at XP and at XN). An open switch reads what 5 uA charges on
* C_in there, about 75 kohm: a lower bound, not its resistance.
* Prints ron_a_p, ron_b_p, ron_a_n, ron_b_n (ohm) and, for the record, each
* gate relative to its IN mid-window (ga_p_ph1_v: the cell on INP's GA in the
* PH1 window, ...); the post script (gunwale.bench.measure chopper_start)
* prints ron_max_ohm.
* Inner nodes probed: only xp, xn and the cells' ga gb ra rb wa wb (p_*, n_*).
* One run on the extracted cell, ss_cold, one thread: 38.0 CPU-s (135 CPU-s with
* meas_period=12, the last period of a 60 us run, on the cell before its hold phases).

* The kit's standard cells, found through the kit's .spiceinit sourcepath.
.include sg13g2_stdcell.spice

.option rshunt=1e12 method=gear

Vdd vdd 0 {vdd}
Vinp inp 0 0
Vinn inn 0 0
Vvgp vgp 0 0.6
Vvgn vgn 0 0.6
Vvop vop 0 0.6
Vvon von 0 0.6

* Raw phases from rest: PH1 rises at 0.5 us, PH2 31.25 ns after PH1 falls; each
* high 2.46875 us between the edges' midpoints (PW is that less one 200 ps
* edge), period 5 us.
Vph1raw ph1_raw 0 PULSE(0 {vdd} 0.5u 200p 200p 2.46855u 5u)
Vph2raw ph2_raw 0 PULSE(0 {vdd} 3.0u 200p 200p 2.46855u 5u)
Xbuf_ph1 ph1 ph1_raw vdd 0 sg13g2_buf_4
Xbuf_ph2 ph2 ph2_raw vdd 0 sg13g2_buf_4
Cwire_ph1 ph1 0 50f
Cwire_ph2 ph2 0 50f

* CH_pf's inputs on the amplifier's outputs, as the block joins them: C_pf live
Xdut inp inn vgp vgn vop von ph1 ph2 vdd 0 vop von input_chopper

* Start: both cells' switch gates, reset gates and reset p-wells at 0 V (their
* IN), and the chopped nodes at the bridge level.
.ic v(xdut.p_ga)=0 v(xdut.p_gb)=0 v(xdut.p_ra)=0 v(xdut.p_rb)=0 v(xdut.p_wa)=0 v(xdut.p_wb)=0
.ic v(xdut.n_ga)=0 v(xdut.n_gb)=0 v(xdut.n_ra)=0 v(xdut.n_rb)=0 v(xdut.n_wa)=0 v(xdut.n_wb)=0
.ic v(xdut.xp)=0 v(xdut.xn)=0

* The chop period measured, counted from PH1's first rise: 3 for the row; 12
* measures the last period of a 60 us run, the run of issue 24
* (signoff sim ... chopper_start --at meas_period=12). t_ph1 is PH1's rise in it.
.param meas_period=3
.param t_ph1={0.5u+(meas_period-1)*5u}
.csparam t_ph1={t_ph1}

* 5 uA from ground into XP and XN in each phase's window of the measured period,
* none before: from 0.23 us after the phase rises, 50 ns edges, 1 us on.
Ixp 0 xdut.xp PWL(0 0 {t_ph1+0.23u} 0 {t_ph1+0.28u} 5u {t_ph1+1.28u} 5u {t_ph1+1.33u} 0
+ {t_ph1+2.73u} 0 {t_ph1+2.78u} 5u {t_ph1+3.78u} 5u {t_ph1+3.83u} 0)
Ixn 0 xdut.xn PWL(0 0 {t_ph1+0.23u} 0 {t_ph1+0.28u} 5u {t_ph1+1.28u} 5u {t_ph1+1.33u} 0
+ {t_ph1+2.73u} 0 {t_ph1+2.78u} 5u {t_ph1+3.78u} 5u {t_ph1+3.83u} 0)

.control
* the windows: from 0.5 us after the current reaches 5 uA, 0.45 us long; the
* gate levels mid-window; the run ends as the PH2 window's current is off
let ta1 = t_ph1 + 0.78u
let ta2 = t_ph1 + 1.23u
let tam = t_ph1 + 1.005u
let tb1 = t_ph1 + 3.28u
let tb2 = t_ph1 + 3.73u
let tbm = t_ph1 + 3.505u
let tstop = t_ph1 + 3.83u
tran 2n $&tstop 0 2n
let itest = 5u
* PH1: XP through the INP cell's A, XN through the INN cell's A;
* PH2: XN through the INP cell's B, XP through the INN cell's B
let vd_xp_inp = v(xdut.xp) - v(inp)
let vd_xn_inn = v(xdut.xn) - v(inn)
let vd_xn_inp = v(xdut.xn) - v(inp)
let vd_xp_inn = v(xdut.xp) - v(inn)
let vg_ga_p = v(xdut.p_ga) - v(inp)
let vg_gb_p = v(xdut.p_gb) - v(inp)
let vg_ga_n = v(xdut.n_ga) - v(inn)
let vg_gb_n = v(xdut.n_gb) - v(inn)
* a meas that fails leaves 0 here, so ron reads 0 ohm: the post script rejects it
let drop_a_p = 0
let drop_a_n = 0
let drop_b_p = 0
let drop_b_n = 0
* meas's own result lines go to a file, so that only the lines below are figures
meas tran drop_a_p avg vd_xp_inp from=$&ta1 to=$&ta2 >> ron_meas.log
meas tran drop_a_n avg vd_xn_inn from=$&ta1 to=$&ta2 >> ron_meas.log
meas tran drop_b_p avg vd_xn_inp from=$&tb1 to=$&tb2 >> ron_meas.log
meas tran drop_b_n avg vd_xp_inn from=$&tb1 to=$&tb2 >> ron_meas.log
meas tran ga_p_ph1 find vg_ga_p at=$&tam >> ron_meas.log
meas tran gb_p_ph1 find vg_gb_p at=$&tam >> ron_meas.log
meas tran ga_n_ph1 find vg_ga_n at=$&tam >> ron_meas.log
meas tran gb_n_ph1 find vg_gb_n at=$&tam >> ron_meas.log
meas tran ga_p_ph2 find vg_ga_p at=$&tbm >> ron_meas.log
meas tran gb_p_ph2 find vg_gb_p at=$&tbm >> ron_meas.log
meas tran ga_n_ph2 find vg_ga_n at=$&tbm >> ron_meas.log
meas tran gb_n_ph2 find vg_gb_n at=$&tbm >> ron_meas.log
let ron_a_p = drop_a_p / itest
let ron_b_p = drop_b_p / itest
let ron_a_n = drop_a_n / itest
let ron_b_n = drop_b_n / itest
echo "ron_a_p = $&ron_a_p"
echo "ron_b_p = $&ron_b_p"
echo "ron_a_n = $&ron_a_n"
echo "ron_b_n = $&ron_b_n"
echo "ga_p_ph1_v = $&ga_p_ph1"
echo "gb_p_ph1_v = $&gb_p_ph1"
echo "ga_n_ph1_v = $&ga_n_ph1"
echo "gb_n_ph1_v = $&gb_n_ph1"
echo "ga_p_ph2_v = $&ga_p_ph2"
echo "gb_p_ph2_v = $&gb_p_ph2"
echo "ga_n_ph2_v = $&ga_n_ph2"
echo "gb_n_ph2_v = $&gb_n_ph2"
.endc

.end
