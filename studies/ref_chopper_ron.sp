ref_chopper study: on-resistance of each closed switch at its line level
* DC, each device biased as the closed switch sits in the cell: the drain
* 10 mV off its line level, ron = 10 mV over the drain current.
*   p    REF4-side chopper, sg13_hv_pmos, well at REF4, gate at VSS (on)
*   n    VSS-side chopper, sg13_hv_nmos on VSS, gate at VDD
*   tg   REF4 code switch, hv nmos (gate VDD) and hv pmos (gate VSS, well at
*        REF4), at line level REF4 (tg_ref) and VSS (tg_vss)
*   cz   a REF4 bit's VSS code switch, sg13_hv_nmos, gate at VDD, at VSS
*   p8   REF8-side chopper, lv transmission gate (lv pmos well at VDD) at REF8
*   n8   REF8 line's VSS chopper, sg13_lv_nmos, gate at VDD
*   tg8  REF8 code switch, lv transmission gate, at REF8 and at VSS
*   cz8  a REF8 bit's VSS code switch, sg13_lv_nmos, gate at VDD
*   rk   stand-in: a 1 kohm resistor, must read 1000 ohm
* Each figure at V_bias 5.5 V (REF4 1.375 V, REF8 0.6875 V; suffix _hi) and
* 4.5 V (1.125 V, 0.5625 V; suffix _lo). ref_chopper.sh sets the corner
* sections, .temp and vdd.
.param vdd=1.2 vbias=5.5 dv=0.01
.param ref4={vbias/4} ref8={vbias/8}
.include ref_chopper_sizes.inc
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.options gmin=1e-15 abstol=1e-15

Vdd vdd 0 {vdd}
Vr4 r4 0 {ref4}
Vr8 r8 0 {ref8}
Vr4d r4d 0 {ref4-dv}
Vr8d r8d 0 {ref8-dv}
Vlo lo 0 {dv}

* each drain through its own 0 V sensor
Vsp sp r4d 0
XP sp 0 r4 r4 sg13_hv_pmos w={w_p} l={l_p}
Vsn sn lo 0
XN sn vdd 0 0 sg13_hv_nmos w={w_n} l={l_n}
Vstr str r4d 0
XTGrn str vdd r4 0 sg13_hv_nmos w={w_tgn} l={l_tgn}
XTGrp str 0 r4 r4 sg13_hv_pmos w={w_tgp} l={l_tgp}
Vstz stz lo 0
XTGzn stz vdd 0 0 sg13_hv_nmos w={w_tgn} l={l_tgn}
XTGzp stz 0 0 r4 sg13_hv_pmos w={w_tgp} l={l_tgp}
Vscz scz lo 0
XCZ scz vdd 0 0 sg13_hv_nmos w={w_cz} l={l_cz}
Vsp8 sp8 r8d 0
XP8n sp8 vdd r8 0 sg13_lv_nmos w={w_p8n} l={l_p8n}
XP8p sp8 0 r8 vdd sg13_lv_pmos w={w_p8p} l={l_p8p}
Vsn8 sn8 lo 0
XN8 sn8 vdd 0 0 sg13_lv_nmos w={w_n8} l={l_n8}
Vst8r st8r r8d 0
XT8rn st8r vdd r8 0 sg13_lv_nmos w={w_t8n} l={l_t8n}
XT8rp st8r 0 r8 vdd sg13_lv_pmos w={w_t8p} l={l_t8p}
Vst8z st8z lo 0
XT8zn st8z vdd 0 0 sg13_lv_nmos w={w_t8n} l={l_t8n}
XT8zp st8z 0 0 vdd sg13_lv_pmos w={w_t8p} l={l_t8p}
Vscz8 scz8 lo 0
XCZ8 scz8 vdd 0 0 sg13_lv_nmos w={w_cz8} l={l_cz8}
Vsk sk lo 0
Rk sk 0 1k

.control
set noaskquit
foreach vb 5.5 4.5
  alterparam vbias = $vb
  reset
  set sfx = hi
  if $vb < 5
    set sfx = lo
  end
  op
  let dv = 0.01
  let ron_p_ohm = dv/abs(i(vsp))
  echo "ron_p_{$sfx}_ohm = $&ron_p_ohm"
  let ron_n_ohm = dv/abs(i(vsn))
  echo "ron_n_{$sfx}_ohm = $&ron_n_ohm"
  let ron_tg_ref_ohm = dv/abs(i(vstr))
  echo "ron_tg_ref_{$sfx}_ohm = $&ron_tg_ref_ohm"
  let ron_tg_vss_ohm = dv/abs(i(vstz))
  echo "ron_tg_vss_{$sfx}_ohm = $&ron_tg_vss_ohm"
  let ron_cz_ohm = dv/abs(i(vscz))
  echo "ron_cz_{$sfx}_ohm = $&ron_cz_ohm"
  let ron_p8_ohm = dv/abs(i(vsp8))
  echo "ron_p8_{$sfx}_ohm = $&ron_p8_ohm"
  let ron_n8_ohm = dv/abs(i(vsn8))
  echo "ron_n8_{$sfx}_ohm = $&ron_n8_ohm"
  let ron_tg8_ref_ohm = dv/abs(i(vst8r))
  echo "ron_tg8_ref_{$sfx}_ohm = $&ron_tg8_ref_ohm"
  let ron_tg8_vss_ohm = dv/abs(i(vst8z))
  echo "ron_tg8_vss_{$sfx}_ohm = $&ron_tg8_vss_ohm"
  let ron_cz8_ohm = dv/abs(i(vscz8))
  echo "ron_cz8_{$sfx}_ohm = $&ron_cz8_ohm"
  let ron_standin_1k_ohm = dv/abs(i(vsk))
  echo "ron_standin_1k_{$sfx}_ohm = $&ron_standin_1k_ohm"
  let ref4_v = v(r4)
  echo "ref4_{$sfx}_v = $&ref4_v"
  destroy all
end
.endc
.end
