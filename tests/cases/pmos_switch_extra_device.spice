* lib_hv_switch_pmos with one device more than the cell's schematic (a third switch, XMC):
* the committed stress probe list must no longer match it.
.subckt lib_hv_switch_pmos IN OA OB PH1 PH2 VDD VSS
* switches: drain gate source bulk; wells on IN
XMA OA GA IN IN sg13_hv_pmos w=50u l=0.4u ng=10
XMB OB GB IN IN sg13_hv_pmos w=50u l=0.4u ng=10
XMC OB GA IN IN sg13_hv_pmos w=50u l=0.4u ng=10
* reset pair: each gate tied to IN while the other switch is closed
XMRA GA GB IN IN sg13_hv_pmos w=1u l=0.4u ng=1
XMRB GB GA IN IN sg13_hv_pmos w=1u l=0.4u ng=1
* boot capacitors: top plate (TopMetal1) on the gate, bottom plate on the driver
XCA GA DA cap_cmim w=26u l=26u
XCB GB DB cap_cmim w=26u l=26u
* lv inverters: PH1 high pulls DA low and closes switch A
XMNA DA PH1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPA DA PH1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMNB DB PH2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPB DB PH2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends
