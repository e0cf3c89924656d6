hv_switch_three_level: stress of a switch cell pair as the input chopper, bridge CM 3.0 V
* benches/stress.sp (then nmos_stress.sp) with its stimulus and control (benches/stress_stimulus.inc):
* INP = 3.055 V, INN = 2.945 V, 10 pF to virtual grounds at 0.6 V, ideal PH1/PH2
* at {vdd} (run at 1.32 V) from clock start through three chop periods; writes
* every node voltage to stress.raw. hv_switch_three_level_soa.py takes from it,
* with the probe list of python3 -m gunwale.bench.probes, the largest abs VGS, VGD,
* VDS, VGB, VDB, VSB of every device and the forward bias of every junction.
* xdut.inc holds `Xsw_p inp xp xn ph1 ph2 vdd 0 CELL` and
* `Xsw_n inn xn xp ph1 ph2 vdd 0 CELL`.
.include corner.inc
.include cell.spice
.include xdut.inc
.include start.inc
.include stress_stimulus.inc
.end
