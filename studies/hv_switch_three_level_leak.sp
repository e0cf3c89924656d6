hv_switch_three_level: open-switch leakage of a switch cell, the project's leak bench
* benches/leak.sp (then nmos_leak.sp) with its stimulus and measurement (benches/leak_stimulus.inc):
* far terminal +-0.22 V from IN while its switch is open, IN 0 and 3.0 V, ideal
* PH1/PH2 at {vdd}; prints leak_<a|b>_<p|n>_in<0|3>_na, the mean current through
* each open switch in the third chop period, nA, from the far terminal into the
* cell. Files written by hv_switch_three_level.sh as for the ron deck.
.include corner.inc
.include cell.spice
.include xdut.inc
.include start.inc
.include leak_stimulus.inc
.end
