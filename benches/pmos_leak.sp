lib_hv_switch_pmos open-switch leakage bench
* Measures the current through each open switch of lib_hv_switch_pmos, the
* library's hv pmos cell, A (IN to OA, closed while PH1 is high) and B (IN to
* OB, closed while PH2 is high), with its far terminal held dv = +0.22 V and
* -0.22 V from IN while it is open (the other bridge output, 100 mV of bridge
* offset plus signal and margin), at bridge levels IN = 0 V and 3.0 V. The cell
* is clocked from ideal PH1/PH2 at {vdd} (200 kHz, 20 ns non-overlap, 2 ns
* edges): each open gate is where the cell's own boot capacitor and reset pair
* leave it. While a switch is closed its far terminal follows IN. Each figure is
* the mean current over the settled part of the open phase in the third chop
* period, in nA, positive from the far terminal into the cell. Stimulus and
* measurement: benches/leak_stimulus.inc. Prints leak_<a|b>_<p|n>_in<0|3>_na (p:
* dv = +0.22 V, n: -0.22 V; in0, in3: IN = 0 V, 3.0 V); the post script turns
* them into leak_max_na, leak_p_max_na and leak_n_max_na. Architecture of
* release 1, section 3.1 (the open switch under the bridge offset); Design
* review of release 1, P2.
*
* On this cell a far terminal above IN becomes the pmos's source: VGS = -dv
* with the gate parked at IN, and its junction to the well (on IN) forward.

Xdut in oa ob ph1 ph2 vdd 0 lib_hv_switch_pmos
.include leak_stimulus.inc

.end
