# input_chopper

The chopped input of bridge_input (architecture, sections 2, 3.1 and 3.2): CH_in,
C_in with C_fb, and CH_fb in one flat cell, role `input_chopper` in
`scripts/tile.py`, drawn by `gunwale/cells/input_chopper.py`.

| port | what | where |
|---|---|---|
| INP, INN | bridge outputs, the switches' IN | TopMetal1, top and bottom edge |
| VGP, VGN | amplifier inputs (C_in's bottom plates), shielded | Metal4, left and right edge |
| VOP, VON | amplifier outputs into CH_fb | Metal4, left edge |
| PH1, PH2 | chop phases, 1.2 V logic | Metal4, left edge |
| VDD, VSS | lv supply; VSS on the outer p-tap ring | Metal4, Metal1, left edge |

Inner nets named on metal for probes: XP, XN, FBP, FBN, PH1B, PH2B, and each
switch's inner nets with a prefix, `P_` for Xsw_p and `N_` for Xsw_n (`P_GA`,
`P_PA`, `N_RA`, ...). The flat SPICE (`netlists/input_chopper.spice`) uses the same
names, so a deck that holds the cell as `xdut` starts the three-level drives with
`.ic v(xdut.p_pa)=...` and so on.

## Circuit

- CH_in: two `hv_switch(dev='sg13_hv_nmos', w='20u', l=None,
  boot_cap='cmim:12x12', ring='ptap')`, the block's switch (`docs/hv_switch.md`,
  "The three-level boot drive"). Xsw_p: IN = INP, OA = XP, OB = XN; Xsw_n: IN = INN,
  OA = XN, OB = XP. PH1 joins INP to XP and INN to XN; PH2 crosses them.
- `input_caps(n=64, side='10.2u', fb_side='8.13u', rows=8)`: C_in 2 x 64 units,
  C_fb 2 x 100 fF, 50 dummies (`docs/input_caps.md`).
- CH_fb: PH1 joins VON to FBP and VOP to FBN, PH2 crosses them. Each side is one
  sg13_lv_nmos pair (A gate PH1, B gate PH2) and one sg13_lv_pmos pair (A gate PH1B,
  B gate PH2B), FBx their common S, drawn by `pair()`: 2 fingers each of
  0.5 um (nmos) and 1 um (pmos) by 0.13 um, interdigitated `D A B A B D`. Two lv
  inverters (nmos 1 um, pmos 2 um, 0.13 um) make PH1B and PH2B.

Why a transmission gate, and why this small (`studies/ch_fb_ron.sh`, one closed
side at VDD 1.08 V, output level 0.15 to 0.93 V, `studies/ch_fb_ron.out`):

| corner | ron worst (kohm) | at (V) | ron at 0.6 V (kohm) | nmos alone at 0.6 V (kohm) | ron x 100 fF (ns) | gate charge (fC) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 10.7 | 0.50 | 7.3 | 129 | 1.07 | 3.79 |
| ss_hot | 12.1 | 0.50 | 8.6 | 126 | 1.21 | 3.66 |
| ss_cold | 125.0 | 0.55 | 33.6 | 5,217 | 12.5 | 3.65 |
| ff_hot | 3.2 | 0.50 | 2.9 | 15.6 | 0.32 | 3.99 |
| ff_cold | 7.1 | 0.50 | 5.1 | 73.0 | 0.71 | 3.96 |
| sf_cold | 22.4 | 0.50 | 7.4 | 1,467 | 2.24 | 3.84 |
| fs_cold | 24.1 | 0.55 | 16.0 | 174 | 2.41 | 3.76 |

- The outputs and virtual grounds sit near VDD/2 (the model's vcmi 0.6 V); there an
  nmos alone reads up to 5.2 Mohm. The gate's worst, 125 kohm at ss_cold, settles
  FBx (C_fb 100 fF and 16.6 fF of its own wiring) with about 15 ns, four times within
  the 62.5 ns gating pulse.
- What a wider gate would add is charge on FBx at every edge; the gate charge of a
  closed side, 3.6 to 4.0 fC, bounds it.
- Interdigitated, so that the PH1 and PH2 devices of a pair, which alternate on one
  FBx, inject alike in both phases; the pmos twice as wide, since it carries most of
  the current near 0.6 V.

## Floor plan

499.36 x 184.53 um (outer ring 499.16 x 184.33 um, 92,147 um2 by signoff's
area figure). In the array's frame:

- input_caps in the middle (265.4 x 152.9 um).
- Xsw_p on its left, turned a quarter so that its switches face the array, half A
  (PH1) on top; Xsw_n is Xsw_p turned half a turn about the array's centre. The
  halves of hv_switch are mirror images of each other, so Xsw_n is also Xsw_p's
  mirror image about the array's vertical axis with A and B exchanged: the four
  switches and their boot capacitors match, and each A switch sits beside the bus
  of its own output (XP top-left, XN bottom-right).
- Checked on the built GDS: Xsw_p's box mirrored about the array's vertical axis
  and Xsw_n's box hold the same Activ, GatPoly, pSD, ThickGateOx, NWell, nBuLay, MIM,
  Metal5, TopMetal1 and Via4 (no difference); they differ only in wiring, 0.8 um2 of
  Metal1, 4.2 of Metal2, 19.9 of Metal3 and 26.4 of Metal4 (hv_switch's own GA/GB
  and PA/PB crossings, which take Metal3 one way and Metal4 the other, its logic
  row's centre, the IN exit on the A side, the clock stubs).
- Between each switch and the array: OA and OB on Metal3 into two stacks, and
  TopMetal2 risers to the XP bus (top) and the XN bus (foot), the same length on
  both; IN on TopMetal1 to the top edge (INP) or the foot (INN); VGP (VGN) leaves
  left (right) on a shielded route, as in the array.
- Above the array, under FBP's exit, CH_fb's FBP half: nmos pair, pmos pair (S, DA
  and DB tracks joined straight through; FBP's Metal4 onto S between them), the
  PH1 inverter; the four gate buses between it and the array, VDD outside it. Below
  the array the FBN half, the FBP half mirrored about the horizontal axis and moved
  to FBN's exit, with the PH2 inverter.
- Left of Xsw_p a channel of Metal2 lines from the top buses to the bottom ones
  (PH1, PH2, PH1B, PH2B, VON, VOP, VDD, nested; VON and VOP change places once), from
  which the ports leave on Metal4; right of Xsw_n the lines of PH1, PH2 and VDD.
- An outer p-tap ring on VSS; the switches' and the array's rings joined to it.
- The nBuLay of the two switches lie 289.6 um apart, and no lv NWell lies within
  20 um of either; each switch keeps its own isolbox spacing, as signed off.

Extracted wiring (`build/isoextract/input_chopper.spice`, against input_caps alone):
XP 246.4 fF (+24.5), XN 238.8 fF (+26.7), VGP 295.1 fF (+41.6, the route to the
edge), VGN 287.9 fF (+40.2), FBP and FBN 16.6 fF each.

## Sign-off

`signoff run signoff/bridge_input.toml --only drc,lvs,pex,lef,rebuilt -v`:

- drc: no violation.
- lvs: open, the 'tool:' row `bridge_input:lvs:input_chopper` in `signoff/pending`:
  signoff refuses a schematic that lists the isolbox, as for hv_switch. Beside it
  `make isolvs` (Magic and Netgen, the fourteen isolboxes' nets and sizes included)
  matches. The schematic lists each isolbox of the turned switches with l and w
  exchanged, as drawn; the kit's model takes only their product and sum.
- pex: passes on the project's netlist, 1,929 fF of wiring.
- lef, rebuilt: pass.
- `make ringcheck`: 33 devices (16 in each switch, the array), no finding.

Times on two cores: `make tile` 8.1 s for the whole block with both isoextracts;
the isoextract of this cell 4.7 s.
