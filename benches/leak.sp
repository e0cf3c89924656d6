hv_switch open-switch leakage bench
* Measures the current through each open switch of hv_switch, the block's
* switch (the isolated hv nmos), A (IN to OA, closed while PH1 is high) and B (IN
* to OB, closed while PH2 is high), as benches/pmos_leak.sp does for the
* library's pmos cell and with
* its stimulus and measurement (benches/leak_stimulus.inc): far terminal held
* dv = +0.22 V and -0.22 V from IN while its switch is open, IN = 0 V and
* 3.0 V, ideal PH1/PH2 at {vdd} (200 kHz, 20 ns non-overlap, 2 ns edges), each
* figure the mean current over the settled part of the open phase in the third
* chop period, in nA, positive from the far terminal into the cell.
* Prints leak_<a|b>_<p|n>_in<0|3>_na; the post script turns them into
* leak_max_na, leak_p_max_na and leak_n_max_na.
* Architecture of release 1, section 3.1; Design review of release 1, P2.
*
* On this cell a far terminal below IN becomes the nmos's source: VGS = dv
* with the gate parked at IN, and its junction to the p-well (on IN) forward.

Xdut in oa ob ph1 ph2 vdd 0 hv_switch
* Start state of the three-level drive's inner nodes, which only capacitors and
* open devices hold (docs/hv_switch.md, "The three-level boot drive"): pump nodes
* and boot plates at VDD, XA and XB at 0 V, each reset gate VDD above IN (the gap
* state), each reset p-well at IN, and the hold phases HA, HB with their clamps'
* middle nodes at IN (the gap state).
.ic v(xdut.pa)={vdd} v(xdut.pb)={vdd} v(xdut.da)={vdd} v(xdut.db)={vdd} v(xdut.xa)=0 v(xdut.xb)=0
.ic v(xdut.ra)={level+vdd} v(xdut.rb)={level+vdd} v(xdut.wa)={level} v(xdut.wb)={level}
.ic v(xdut.ha)={level} v(xdut.hb)={level} v(xdut.dha)={level} v(xdut.dhb)={level}

.include leak_stimulus.inc

.end
