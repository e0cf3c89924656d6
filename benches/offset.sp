input_chopper residual offset bench: closed loop, bridge offset +-100 mV compensated
* Measures the input-referred residual offset of input_chopper (row 3: rows
* offset and offset_corners) in the closed loop with the amplifier model, which
* carries an input offset of its own (vos = 1 mV, benches/models/ccia_amp.va) for
* the choppers to remove. Conditions: the corner's VDD and temperature; a bridge
* of 4 x 3.7 kohm at V_bias 5 V with its offset at +100 mV and at -100 mV,
* compensated at the amplifier input by an ideal stand-in (a chopped ideal
* source through 1 pF onto VGP and VGN, as CDAC1 will inject) until the CDAC is
* drawn; the chop phases and the gating pulse from the clock generator
* (benches/clockgen/clockgen.v, through d_cosim). The stimulus is shared with
* the bench's tests: benches/offset_stimulus.inc.
* Architecture of release 1, sections 2, 6 and 7; design review of release 1,
* R4 (tolerances), R9 (signed), R13 (V_comp and G measured in the run), R14
* (run time), R15 (the gate read from the generator), P2 (bridge offset at 125 C).

* CH_pf's inputs on the amplifier's outputs, as the block joins them: C_pf live
Xdut inp inn vgp vgn vop von ph1 ph2 vdd 0 vop von input_chopper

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

.include offset_stimulus.inc

.end
