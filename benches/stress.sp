hv_switch stress bench: input chopper at bridge CM 3.0 V
* On the block's switch (the isolated hv nmos): drives the input chopper of
* two hv_switch cells, as the block wires them, from clock start
* through three chop periods, with the stimulus and control of
* benches/stress_stimulus.inc, and writes every node voltage to stress.raw
* (ASCII) in the run's folder. The post script reads it with the probe list
* generated from the cell's schematic (benches/stress_probes.txt) and
* prints hv_vmax_v and lv_vmax_v (largest abs VGS, VGD or VDS), hv_soa_margin_v
* and lv_soa_margin_v (least margin of any pair, bulk pairs included, to the
* kit's SOA cards) and iso_fwd_max_v (largest forward bias of either junction
* of the isolbox). Architecture of release 1, sections 3.1 and 6; run at
* VDD 1.32 V.
*
* Conditions: INP = 3.0 V + 55 mV and INN = 3.0 V - 55 mV (100 mV bridge offset
* plus 10 mV signal, the largest difference), ideal. PH1 joins INP-XP and
* INN-XN, PH2 crosses them. C_in 10 pF from XP (XN) to virtual grounds held at
* 0.6 V by ideal sources (bench only). The deck prints no `name = value` line
* of its own: the figures are the post script's.

Xsw_p inp xp xn ph1 ph2 vdd 0 hv_switch
Xsw_n inn xn xp ph1 ph2 vdd 0 hv_switch
* Start state of the three-level drive's inner nodes, which only capacitors and
* open devices hold (docs/hv_switch.md, "The three-level boot drive"): pump nodes
* and boot plates at VDD, XA and XB at 0 V, each reset gate VDD above IN (the gap
* state), each reset p-well at IN, and the hold phases HA, HB with their clamps'
* middle nodes at IN (the gap state).
.ic v(xsw_p.pa)={vdd} v(xsw_p.pb)={vdd} v(xsw_p.da)={vdd} v(xsw_p.db)={vdd} v(xsw_p.xa)=0 v(xsw_p.xb)=0
.ic v(xsw_p.ra)={vinp+vdd} v(xsw_p.rb)={vinp+vdd} v(xsw_p.wa)={vinp} v(xsw_p.wb)={vinp}
.ic v(xsw_n.pa)={vdd} v(xsw_n.pb)={vdd} v(xsw_n.da)={vdd} v(xsw_n.db)={vdd} v(xsw_n.xa)=0 v(xsw_n.xb)=0
.ic v(xsw_n.ra)={vinn+vdd} v(xsw_n.rb)={vinn+vdd} v(xsw_n.wa)={vinn} v(xsw_n.wb)={vinn}
.ic v(xsw_p.ha)={vinp} v(xsw_p.hb)={vinp} v(xsw_p.dha)={vinp} v(xsw_p.dhb)={vinp}
.ic v(xsw_n.ha)={vinn} v(xsw_n.hb)={vinn} v(xsw_n.dha)={vinn} v(xsw_n.dhb)={vinn}
.include stress_stimulus.inc

.end
