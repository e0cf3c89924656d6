lib_hv_switch_pmos stress bench: input chopper at bridge CM 3.0 V
* Drives the input chopper of two lib_hv_switch_pmos cells, as a block would
* wire it, from clock start through three chop periods, and writes every node voltage
* to stress.raw (ASCII) in the run's folder. The post script reads it with the
* probe list generated from the cell's schematic and prints hv_vmax_v and
* lv_vmax_v: the largest abs VGS, VGD or VDS of any hv (lv) device over the
* whole transient; and hv_soa_margin_v and lv_soa_margin_v: the least margin of
* any terminal pair, bulk pairs included, to the kit's SOA cards. Architecture
* of release 1, sections 1 (rows hv_stress and lv_stress), 3.1 and 6; run at VDD
* 1.32 V, the ceiling of section 7 is 20 s. Stimulus and control:
* benches/stress_stimulus.inc.
*
* Conditions: INP = 3.0 V + 55 mV and INN = 3.0 V - 55 mV (100 mV bridge offset
* plus 10 mV signal, the largest difference), ideal. PH1 joins INP-XP and
* INN-XN, PH2 crosses them. C_in 10 pF from XP (XN) to the amplifier's virtual
* ground VGP (VGN), held at 0.6 V by an ideal source (bench only).
* The deck prints no `name = value` line of its own: the figures are the post
* script's.

Xsw_p inp xp xn ph1 ph2 vdd 0 lib_hv_switch_pmos
Xsw_n inn xn xp ph1 ph2 vdd 0 lib_hv_switch_pmos
.include stress_stimulus.inc

.end
