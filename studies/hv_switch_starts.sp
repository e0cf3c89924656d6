* hv_switch from a start state: the on-resistance of both switches in a later chop period
* Body of the deck that studies/hv_switch_starts.sh completes with a corner header, the
* cell's netlist and one .param line: lvl (IN, V), ga0 gb0 ra0 rb0 ha0 hb0 (each node's
* start relative to IN, V), ramp (V, a step of IN over 1 us from 6 us on, across the end
* of the second period's PH2 and the start of the third PH1; 0 for none) and per (the chop
* period measured, 3 unless the runner sets it).
* Conditions: as benches/ron_latched.sp: VDD {vdd}, PH1 and PH2 ideal 200 kHz pulses
* (200 ps edges) each through one sg13g2_buf_4 with 50 fF, 31.25 ns with neither phase
* high, t = 0 the middle of PH2; OA and OB on 10 pF (C_in) and 1 Gohm to IN; the drive's
* VSS-side nodes start as the latched state recorded (DA 0, DB 2.04, PA 1.08, PB 2.04,
* XA 0, XB 1.08, KA 0, KB 1.08, NKA 1.08, NKB 0, NG 0); each reset p-well at the lower
* of its gate and IN, at most 0.5 V above IN (its junction to the ring on IN).
* 5 uA from ground into each far terminal in its closed phase of period per; ron =
* (V(far) - V(IN)) / 5 uA over 0.45 us once settled. An open switch reads about 75 kohm
* (5 uA on 10 pF). Prints ron_a, ron_b (ohm).
.include sg13g2_stdcell.spice
Vdd vdd 0 {vdd}
Vph1raw ph1_raw 0 PULSE(0 {vdd} 1.265625u 200p 200p 2.46855u 5u)
Vph2raw ph2_raw 0 PULSE({vdd} 0 1.234375u 200p 200p 2.53105u 5u)
Xbuf_ph1 ph1 ph1_raw vdd 0 sg13g2_buf_4
Xbuf_ph2 ph2 ph2_raw vdd 0 sg13g2_buf_4
Cwire_ph1 ph1 0 50f
Cwire_ph2 ph2 0 50f
Vin in 0 PWL(0 {lvl} 6u {lvl} 7u {lvl+ramp})
Xdut in oa ob ph1 ph2 vdd 0 hv_switch
Cin_oa oa 0 10p
Cin_ob ob 0 10p
Rhold_oa oa in 1G
Rhold_ob ob in 1G
.ic v(xdut.ga)={lvl+ga0} v(xdut.gb)={lvl+gb0} v(xdut.ra)={lvl+ra0} v(xdut.rb)={lvl+rb0}
.ic v(xdut.ha)={lvl+ha0} v(xdut.hb)={lvl+hb0}
.ic v(xdut.wa)={lvl+min(ga0,0.5)} v(xdut.wb)={lvl+min(gb0,0.5)}
.ic v(xdut.da)=0 v(xdut.db)=2.04 v(xdut.pa)=1.08 v(xdut.pb)=2.04 v(xdut.xa)=0 v(xdut.xb)=1.08
.ic v(xdut.ka)=0 v(xdut.kb)=1.08 v(xdut.nka)=1.08 v(xdut.nkb)=0 v(xdut.ng)=0
.param per=3
.param ta={1.5u+5u*(per-1)} tb={ta+2.5u}
Ia oa 0 PULSE(0 -5u {ta} 50n 50n 1u 5u)
Ib ob 0 PULSE(0 -5u {tb} 50n 50n 1u 5u)
.csparam ta={ta}
.csparam tb={tb}
.csparam t_end={tb+1.5u}
.option method=gear
.control
tran 2n $&t_end 0 20n
let ta1 = ta + 0.55u
let ta2 = ta + 1u
let tb1 = tb + 0.55u
let tb2 = tb + 1u
meas tran va avg v(oa) from=$&ta1 to=$&ta2
meas tran via avg v(in) from=$&ta1 to=$&ta2
meas tran vb avg v(ob) from=$&tb1 to=$&tb2
meas tran vib avg v(in) from=$&tb1 to=$&tb2
let ron_a = (va - via) / 5u
let ron_b = (vb - vib) / 5u
echo "ron_a = $&ron_a"
echo "ron_b = $&ron_b"
.endc
.end
