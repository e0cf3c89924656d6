hv_switch finger: DC conductance against VGS, 10 mV across
* One finger of the hv_switch's switch (sg13_hv_pmos 5u/0.4u as the extracted
* cell draws it), well on its source, drain 10 mV below; hv_switch_open_edge.sp
* loads it after its transient and sweeps Vfg. Same corner sections as that deck.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
Xfinger fd fg 0 0 sg13_hv_pmos w=5u l=0.4u ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0
Vfd fd 0 -10m
Vfg fg 0 0
.end
