hv_switch on-resistance bench
* Measures the on-resistance of both switches of hv_switch, the block's switch
* (the isolated hv nmos), A (IN to OA, closed while PH1 is high) and B (IN to
* OB, closed while PH2 is high), as benches/pmos_ron.sp does for the library's
* pmos cell and with its stimulus and measurement (benches/ron_stimulus.inc): 31 bridge levels
* V(in) = 0, 0.1, ..., 3.0 V, ideal PH1/PH2 at {vdd}, 200 kHz, non-overlapping
* by 20 ns, 2 ns edges; 10 uA through the closed switch in a window of its
* closed phase; ron = (V(oa) - V(in)) / 10 uA (V(ob) for B), averaged over the
* settled part of the window.
* Prints ron_a_NN and ron_b_NN (NN = level 00..30) and ron_levels; the post
* script turns them into ron_max_ohm, ron_at_cm0_ohm and ron_at_cm3_ohm.
* Architecture of release 1, sections 3.1 and 6; Design review of release 1,
* R2 (run ceiling 8 s) and R8 (the switch cell, not the block).
*
* The current flows from the far terminal into IN, the reverse of the pmos
* bench, so that IN stays the source here too. The nmos's gate rides on IN and
* its body (the isolated p-well) is tied to IN: with the current the other way
* the far terminal would sit 4 mV below IN and become the source, adding that
* drop to VGS and biasing the source junction forward by as much. That reads
* ron low, 409.1 against 415.6 ohm (1.6 %) on the schematic at tt, VDD 1.08 V;
* with IN as the source the figure is that of the gate drive that the cell
* gives, the worse of the two directions, as on the pmos.

Xdut in oa ob ph1 ph2 vdd 0 hv_switch
* Start state of the three-level drive's inner nodes, which only capacitors and
* open devices hold (docs/hv_switch.md, "The three-level boot drive"): pump nodes
* and boot plates at VDD, XA and XB at 0 V, each reset gate VDD above IN (the gap
* state), each reset p-well at IN, and the hold phases HA, HB with their clamps'
* middle nodes at IN (the gap state).
.ic v(xdut.ga)=0 v(xdut.gb)=0 v(xdut.pa)={vdd} v(xdut.pb)={vdd} v(xdut.da)={vdd} v(xdut.db)={vdd}
.ic v(xdut.xa)=0 v(xdut.xb)=0 v(xdut.ra)={vdd} v(xdut.rb)={vdd} v(xdut.wa)=0 v(xdut.wb)=0
.ic v(xdut.ha)=0 v(xdut.hb)=0 v(xdut.dha)=0 v(xdut.dhb)=0

* 10 uA from the far terminal into IN: IN stays the nmos's source.
.param itest=-10u
.include ron_stimulus.inc

.end
