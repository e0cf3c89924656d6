hv_switch_three_level: on-resistance of a switch cell, the project's ron bench
* benches/ron.sp (then nmos_ron.sp) with its stimulus and measurement (benches/ron_stimulus.inc):
* 31 bridge levels 0 .. 3.0 V, ideal PH1/PH2 at {vdd} (200 kHz, 20 ns gaps,
* 2 ns edges), 10 uA from the far terminal into IN in a window of each closed
* phase; prints ron_a_NN, ron_b_NN (ohm). hv_switch_three_level.sh writes
* corner.inc (the corner's sections, .temp, .param vdd), cell.spice (the cell
* under test), xdut.inc (`Xdut in oa ob ph1 ph2 vdd 0 CELL`) and start.inc (on
* the three-level cells, .ic of the nodes that only capacitors and off devices
* hold: pump and driver nodes at VDD, gates and reset gates at IN; empty on
* the drawn cell).
.include corner.inc
.include cell.spice
.include xdut.inc
.include start.inc
* 10 uA from the far terminal into IN: IN stays the nmos's source, as in the ron bench of the nmos
.param itest=-10u
.include ron_stimulus.inc
.end
