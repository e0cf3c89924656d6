ref_chopper study: leakage of each open switch with its line on the other level
* DC operating point; each device held as the open switch sits in the cell, the
* higher terminal on REF4 (REF8), the lower on VSS, gates at their off levels:
*   p    XP open, line at VSS: source, well and gate on REF4, drain on the line
*   n    XN open, line at REF4: gate, source and body on VSS
*   tg   a deselected REF4 bit's code transmission gate: line at REF4, plate at
*        VSS; hv nmos gate at VSS, hv pmos gate at VDD (lv level), well on REF4;
*        tg_vddmin the same with its pmos gate at 1.08 V, the lowest VDD
*   tg_ls  the same gate with its pmos gate parked on REF4 (a static level
*        shifter per REF4 bit in place of the lv-level gate)
*   cz   a selected REF4 bit's VSS code switch, plate at REF4, gate at VSS
*   p8   the REF8 chopper's lv transmission gate open, line at VSS
*   n8   the REF8 line's lv nmos open, line at REF8
*   tg8  a deselected REF8 bit's lv code gate, line at REF8, plate at VSS
*   cz8  a selected REF8 bit's lv VSS code switch, plate at REF8
*   standin  1 Gohm across REF4: reads REF4 / 1 Gohm (1.375 nA at 1.375 V)
* Each figure is the current from the higher terminal into the lower one, in
* nA, at V_bias 5.5 V (REF4 1.375 V, REF8 0.6875 V; suffix _hi) and 4.5 V
* (1.125 V, 0.5625 V; suffix _lo). No device here sees the other sign: every
* open switch's terminals sit on a reference and VSS, the reference side higher.
* ref_chopper.sh sets the corner sections, .temp and vdd.
.param vdd=1.2 vbias=5.5 vddmin=1.08
.param ref4={vbias/4} ref8={vbias/8}
.include ref_chopper_sizes.inc
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.options gmin=1e-15 abstol=1e-15

Vdd vdd 0 {vdd}
Vdm vdm 0 {vddmin}
Vr4 r4 0 {ref4}
Vr8 r8 0 {ref8}

* each lower terminal on VSS through its own 0 V sensor, each higher one on
* the reference through its own (current into the cell: -i(sensor))
Vlp lp 0 0
XP lp r4 r4 r4 sg13_hv_pmos w={w_p} l={l_p}
Vln ln r4 0
XN ln 0 0 0 sg13_hv_nmos w={w_n} l={l_n}
Vltg ltg 0 0
XTn r4 0 ltg 0 sg13_hv_nmos w={w_tgn} l={l_tgn}
XTp r4 vdd ltg r4 sg13_hv_pmos w={w_tgp} l={l_tgp}
Vltm ltm 0 0
XTmn r4 0 ltm 0 sg13_hv_nmos w={w_tgn} l={l_tgn}
XTmp r4 vdm ltm r4 sg13_hv_pmos w={w_tgp} l={l_tgp}
Vlts lts 0 0
XTsn r4 0 lts 0 sg13_hv_nmos w={w_tgn} l={l_tgn}
XTsp r4 r4 lts r4 sg13_hv_pmos w={w_tgp} l={l_tgp}
Vlcz lcz r4 0
XZ lcz 0 0 0 sg13_hv_nmos w={w_cz} l={l_cz}
Vlp8 lp8 0 0
XP8n lp8 0 r8 0 sg13_lv_nmos w={w_p8n} l={l_p8n}
XP8p lp8 vdd r8 vdd sg13_lv_pmos w={w_p8p} l={l_p8p}
Vln8 ln8 r8 0
XN8 ln8 0 0 0 sg13_lv_nmos w={w_n8} l={l_n8}
Vlt8 lt8 0 0
XT8n r8 0 lt8 0 sg13_lv_nmos w={w_t8n} l={l_t8n}
XT8p r8 vdd lt8 vdd sg13_lv_pmos w={w_t8p} l={l_t8p}
Vlz8 lz8 r8 0
XZ8 lz8 0 0 0 sg13_lv_nmos w={w_cz8} l={l_cz8}
Vls ls 0 0
Rs r4 ls 1G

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
  let leak_p = i(vlp) * 1e9
  let leak_n = -i(vln) * 1e9
  let leak_tg = i(vltg) * 1e9
  let leak_tg_vddmin = i(vltm) * 1e9
  let leak_tg_ls = i(vlts) * 1e9
  let leak_cz = -i(vlcz) * 1e9
  let leak_p8 = i(vlp8) * 1e9
  let leak_n8 = -i(vln8) * 1e9
  let leak_tg8 = i(vlt8) * 1e9
  let leak_cz8 = -i(vlz8) * 1e9
  let leak_standin = i(vls) * 1e9
  let ref4_v = v(r4)
  echo "ref4_{$sfx}_v = $&ref4_v"
  echo "leak_p_{$sfx}_na = $&leak_p"
  echo "leak_n_{$sfx}_na = $&leak_n"
  echo "leak_tg_{$sfx}_na = $&leak_tg"
  echo "leak_tg_vddmin_{$sfx}_na = $&leak_tg_vddmin"
  echo "leak_tg_ls_{$sfx}_na = $&leak_tg_ls"
  echo "leak_cz_{$sfx}_na = $&leak_cz"
  echo "leak_p8_{$sfx}_na = $&leak_p8"
  echo "leak_n8_{$sfx}_na = $&leak_n8"
  echo "leak_tg8_{$sfx}_na = $&leak_tg8"
  echo "leak_cz8_{$sfx}_na = $&leak_cz8"
  echo "leak_standin_1g_{$sfx}_na = $&leak_standin"
  destroy all
end
.endc
.end
