* Stimulus and control of the stress benches benches/stress.sp and
* benches/pmos_stress.sp, read by each deck's .include after its two instance
* lines `Xsw_p inp xp xn ph1 ph2 vdd 0 CELL` and `Xsw_n inn xn xp ph1 ph2 vdd 0 CELL`
* (CELL with ports IN OA OB PH1 PH2 VDD VSS and switch gates GA and GB).

Vdd vdd 0 {vdd}
.param vinp=3.055 vinn=2.945
Vinp inp 0 {vinp}
Vinn inn 0 {vinn}

Cinp xp vgp 10p
Cinn xn vgn 10p
Vgp vgp 0 0.6
Vgn vgn 0 0.6

* Chop phases, 200 kHz, from clock start at t = 0: PH1 rises at 20 ns, PH2 at
* 2.52 us; each is back at 0 V 20 ns before the other rises. 2 ns edges.
Vph1 ph1 0 PULSE(0 {vdd} 20n 2n 2n 2.476u 5u)
Vph2 ph2 0 PULSE(0 {vdd} 2.52u 2n 2n 2.476u 5u)

* Clock start: each switch gate begins at its idle level, its own IN. A gate
* that no clock has driven floats on leakage alone, so the operating point
* leaves it wherever the solver's tolerances do: at reltol 1e-4 one gate sat
* 0.44 V below IN and the first edge took its VGS to 1.65 V.
.ic v(xsw_p.ga)={vinp} v(xsw_p.gb)={vinp} v(xsw_n.ga)={vinn} v(xsw_n.gb)={vinn}

* The trapezoidal rule's default truncation-error factor (7) lets the 2 ns
* edges overshoot, 34 mV on hv_vmax_v at 5 ns steps; at 1 the figures agree
* within 0.2 mV with a run at 50 ps steps (schematic, tt).
.option trtol=1

.control
set filetype=ascii
* Three chop periods and the next PH1 edge (15.02 us) with its settling.
* At most 5 ns between the sources' breakpoints: 1 ns reads 1.1 mV higher on
* hv_vmax_v and 0.5 mV on lv_vmax_v (extracted cell, tt) for four times the run.
tran 5n 15.2u 0 5n
write stress.raw
.endc

