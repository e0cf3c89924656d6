input_chopper input impedance bench: zin with the C_pf drive live and held, bridge offset +-100 mV compensated
* Measures the input impedance of input_chopper (row 4: rows zin_boost and
* zin_boost_5x) in the closed loop with the amplifier model: zin with the C_pf
* drive live (VOP_PF and VON_PF tied to VOP and VON, as the block ties them) and
* held at VDD/2 (design review R6: "without" means the drive held at its common
* mode), their ratio the boost, and C_p, every capacitance at XP (XN) but C_in.
* Conditions: the corner's VDD and temperature; a bridge of 4 x 3.7 kohm at
* V_bias 5 V with its offset at +100 mV and at -100 mV, compensated at the
* amplifier input by an ideal stand-in (a chopped ideal source through 1 pF onto
* each virtual ground, sized from C_in as this run measures it); a differential
* signal of +1 mV and -1 mV on top (2 mV, R7); the chop phases and the gating
* pulse from the clock generator (benches/clockgen/clockgen.v, through d_cosim).
* zin = delta V(INP, INN) / delta mean(I(INP) - I(INN)) between the +1 mV and
* -1 mV windows: the impedance from each input to the common mode, so that a
* plain chopped capacitor C per side reads 1 / (4 f_chop C), 125 kohm at 200 kHz
* and 10 pF. The stimulus is shared with the bench's tests: benches/zin_stimulus.inc.
* Architecture of release 1, sections 3.3, 6 and 7; design review of release 1,
* R6 (held drive, C_p with C_pf), R7 (2 mV), P2 (bridge offset at every corner).

Xdut inp inn vgp vgn vop von ph1 ph2 vdd 0 vop_pf von_pf input_chopper

* Start state of the three-level drives of both switch cells (docs/hv_switch.md,
* "The three-level boot drive"; benches/ron.sp): pump nodes and boot plates at
* VDD, XA and XB at 0 V, each reset gate VDD above its IN, each reset p-well, each
* switch gate, the hold phases HA, HB and their clamps' middle nodes at its IN; the
* chopped input nodes at the bridge level.
.ic v(xdut.p_pa)={vdd} v(xdut.p_pb)={vdd} v(xdut.p_da)={vdd} v(xdut.p_db)={vdd}
.ic v(xdut.n_pa)={vdd} v(xdut.n_pb)={vdd} v(xdut.n_da)={vdd} v(xdut.n_db)={vdd}
.ic v(xdut.p_xa)=0 v(xdut.p_xb)=0 v(xdut.n_xa)=0 v(xdut.n_xb)=0
.ic v(xdut.p_ra)={vcm+vdd} v(xdut.p_rb)={vcm+vdd} v(xdut.n_ra)={vcm+vdd} v(xdut.n_rb)={vcm+vdd}
.ic v(xdut.p_wa)={vcm} v(xdut.p_wb)={vcm} v(xdut.n_wa)={vcm} v(xdut.n_wb)={vcm}
.ic v(xdut.p_ga)={vcm} v(xdut.p_gb)={vcm} v(xdut.n_ga)={vcm} v(xdut.n_gb)={vcm}
.ic v(xdut.p_ha)={vcm} v(xdut.p_hb)={vcm} v(xdut.n_ha)={vcm} v(xdut.n_hb)={vcm}
.ic v(xdut.p_dha)={vcm} v(xdut.p_dhb)={vcm} v(xdut.n_dha)={vcm} v(xdut.n_dhb)={vcm}
.ic v(xdut.xp)={vcm} v(xdut.xn)={vcm}

.include zin_stimulus.inc

.end
