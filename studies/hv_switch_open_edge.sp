hv_switch opening edge against the chop phases' non-overlap (break before make)
* Two extracted hv_switch cells as the input chopper of the stress bench
* (benches/stress.sp): INP and INN at 3.0 V +- 55 mV, ideal; C_in 10 pF from
* XP (XN) to virtual grounds held at 0.6 V. PH1 joins INP-XP (cell p, switch A)
* and INN-XN (cell n, switch A); PH2 crosses them (switches B).
* Clocks: 200 kHz, edges tr, `gap` from the end of one phase's fall to the
* start of the other's rise (the benches: 2 ns edges, 20 ns gap).
*
* "Stops conducting": the switch's channel conductance at 10 mV across it is
* below 1 % (and 0.1 %) of its on-value, read quasi-statically from its VGS:
* a DC sweep of one finger of the switch (sg13_hv_pmos 5u/0.4u, the extracted
* cell's finger, well on its source; hv_switch_open_edge_finger.sp) gives the VGS at which the conductance is
* 1 % (0.1 %) of the conductance at the VGS that the closed switch holds in
* mid-phase (vgs_on, from the transient). A switch conducts while its VGS lies
* below that level.
*
* Measured on the second chop period, both transitions, both cells:
*   PH1 -> PH2 (PH1 falls at t1 = 7.5 us - tr/2 (50 %), PH2 rises at t2):
*     open_a_ns   t1 to switch A's VGS rising through the 1 % level
*     close_b_ns  t2 to switch B's VGS falling through it
*     bbm_ab_ns   B starts minus A stops: positive is break before make
*   PH2 -> PH1 (at 10 us) likewise: open_b_ns, close_a_ns, bbm_ba_ns.
*   da_max_v    the largest V(DA) or V(DB) of cell p over the second period
*               (the inverter output's overshoot, which lv_stress reads as VGD)
* hv_switch_open_edge.sh sets the corner sections, .temp, vdd, gap, the largest
* step TMAX and the cell file (cell.spice), and copies the finger deck as finger.sp.
.param vdd=1.08 gap=20n tr=2n tchop=5u
.param thigh={tchop/2 - gap - 2*tr}
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.include cell.spice

Xsw_p inp xp xn ph1 ph2 vdd 0 hv_switch
Xsw_n inn xn xp ph1 ph2 vdd 0 hv_switch

Vdd vdd 0 {vdd}
Vinp inp 0 3.055
Vinn inn 0 2.945
Cinp xp vgp 10p
Cinn xn vgn 10p
Vgp vgp 0 0.6
Vgn vgn 0 0.6

* PH1 rises at gap, PH2 at tchop/2 + gap; each back at 0 V gap before the other rises
Vph1 ph1 0 PULSE(0 {vdd} {gap} {tr} {tr} {thigh} {tchop})
Vph2 ph2 0 PULSE(0 {vdd} {tchop/2 + gap} {tr} {tr} {thigh} {tchop})
.ic v(xsw_p.ga)=3.055 v(xsw_p.gb)=3.055 v(xsw_n.ga)=2.945 v(xsw_n.gb)=2.945

.option trtol=1

.control
set noaskquit
tran 0.1n 10.3u 0 TMAX
set tplot = $curplot
let vgs_pa = v(xsw_p.ga) - v(inp)
let vgs_pb = v(xsw_p.gb) - v(inp)
let vgs_na = v(xsw_n.ga) - v(inn)
let vgs_nb = v(xsw_n.gb) - v(inn)
meas tran vgs_on_a find vgs_pa at=6.25u
meas tran vgs_on_b find vgs_pb at=8.75u
meas tran da_max max v(xsw_p.da) from=5u to=10.3u
meas tran db_max max v(xsw_p.db) from=5u to=10.3u
let vhalf = v(vdd)[0] / 2
meas tran t_ph1_fall when v(ph1)=$&vhalf fall=2
meas tran t_ph2_rise when v(ph2)=$&vhalf rise=2
meas tran t_ph2_fall when v(ph2)=$&vhalf fall=2
meas tran t_ph1_rise when v(ph1)=$&vhalf rise=3
let vgs_on = (vgs_on_a + vgs_on_b) / 2
set vgs_on_s = "$&vgs_on"
* the finger's own circuit (hv_switch_open_edge_finger.sp, same corner), loaded in place of this one
source finger.sp
dc vfg -1.6 0 0.5m
let g = abs(i(vfd)) / 0.01
meas dc g_on find g at=$vgs_on_s
let g1 = g_on / 100
let g01 = g_on / 1000
meas dc v1pct find v(fg) when g=$&g1
meas dc v01pct find v(fg) when g=$&g01
set v1 = "$&v1pct"
set v01 = "$&v01pct"
setplot $tplot
* PH1 -> PH2: A opens, B closes; PH2 -> PH1: B opens, A closes (cell p, then cell n)
meas tran off_pa when vgs_pa=$v1 rise=1 from=7.4u to=7.8u
meas tran on_pb when vgs_pb=$v1 fall=1 from=7.4u to=7.8u
meas tran off_pb when vgs_pb=$v1 rise=1 from=9.9u to=10.3u
meas tran on_pa when vgs_pa=$v1 fall=1 from=9.9u to=10.3u
meas tran off_na when vgs_na=$v1 rise=1 from=7.4u to=7.8u
meas tran on_nb when vgs_nb=$v1 fall=1 from=7.4u to=7.8u
meas tran off_nb when vgs_nb=$v1 rise=1 from=9.9u to=10.3u
meas tran on_na when vgs_na=$v1 fall=1 from=9.9u to=10.3u
meas tran off01_pa when vgs_pa=$v01 rise=1 from=7.4u to=7.8u
meas tran on01_pb when vgs_pb=$v01 fall=1 from=7.4u to=7.8u
let open_a_ns = (off_pa - t_ph1_fall) * 1e9
let close_b_ns = (on_pb - t_ph2_rise) * 1e9
let bbm_ab_ns = (on_pb - off_pa) * 1e9
let open_b_ns = (off_pb - t_ph2_fall) * 1e9
let close_a_ns = (on_pa - t_ph1_rise) * 1e9
let bbm_ba_ns = (on_pa - off_pb) * 1e9
let n_bbm_ab_ns = (on_nb - off_na) * 1e9
let n_bbm_ba_ns = (on_na - off_nb) * 1e9
let bbm01_ab_ns = (on01_pb - off01_pa) * 1e9
let gap50_ns = (t_ph2_rise - t_ph1_fall) * 1e9
let bbm_min_ns = min(bbm_ab_ns, bbm_ba_ns)
let bbm_min_ns = min(bbm_min_ns, n_bbm_ab_ns)
let bbm_min_ns = min(bbm_min_ns, n_bbm_ba_ns)
let da_max_v = max(da_max, db_max)
echo "vgs_on_v = $&vgs_on"
echo "vgs_1pct_v = $v1"
echo "vgs_01pct_v = $v01"
echo "gap50_ns = $&gap50_ns"
echo "open_a_ns = $&open_a_ns"
echo "close_b_ns = $&close_b_ns"
echo "bbm_ab_ns = $&bbm_ab_ns"
echo "open_b_ns = $&open_b_ns"
echo "close_a_ns = $&close_a_ns"
echo "bbm_ba_ns = $&bbm_ba_ns"
echo "n_bbm_ab_ns = $&n_bbm_ab_ns"
echo "n_bbm_ba_ns = $&n_bbm_ba_ns"
echo "bbm_min_ns = $&bbm_min_ns"
echo "bbm01_ab_ns = $&bbm01_ab_ns"
echo "da_max_v = $&da_max_v"
.endc
.end
