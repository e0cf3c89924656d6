# input_chopper

The chopped input of bridge_input (architecture, sections 2, 3.1, 3.2 and 3.3):
CH_in, C_in with C_fb and C_pf, CH_fb and CH_pf in one flat cell, role
`input_chopper` in `scripts/tile.py`, drawn by `gunwale/cells/input_chopper.py`.

| port | what | where |
|---|---|---|
| INP, INN | bridge outputs, the switches' IN. The switch's hv figures (row hv_stress 2.5925 V, hv SOA margin 0.207 V; *hv_switch: topology of the bridge-side switch*, "The three-level boot drive") hold while the bridge common mode falls over one chop period (5 us) or longer. A fall of the whole 3.0 V within one chop phase, as when the bridge bias is switched off in 2 us or less while the phases run, leaves the closed gate about that much above IN and fails row hv_stress and the kit's hv card | TopMetal1, top and bottom edge |
| VGP, VGN | amplifier inputs (C_in's bottom plates), shielded | Metal4, left and right edge |
| VOP, VON | amplifier outputs into CH_fb | Metal4, left edge |
| PH1, PH2 | chop phases, 1.2 V logic. They must not overlap: the switches' gap reset acts only while neither is high (NG, after KA's delayed fall), and a gap much shorter than 31.25 ns leaves the gates unreset at the next edge, so that the switches make before they break. The switch's rows are measured with 20 ns of non-overlap and 2 ns edges, the block's benches with the clock generator's 31.25 ns; the switch's ron figures hold from 20 to 31.25 ns, and a longer gap (62.5 ns) raises ron and fails the stretch row ron_vdd_1v0 | Metal4, left edge |
| VDD, VSS | lv supply; VSS on the outer p-tap ring | Metal4, Metal1, left edge |
| VOP_PF, VON_PF | CH_pf's inputs: the block joins them to VOP and VON; a bench holds them at VDD/2 for the input impedance without C_pf's drive (design review R6) | Metal4, right edge |

Inner nets named on metal for probes: XP, XN, FBP, FBN, PFP, PFN, PH1B, PH2B, and each
switch's inner nets with a prefix, `P_` for Xsw_p and `N_` for Xsw_n (`P_GA`,
`P_PA`, `N_RA`, ...). The flat SPICE (`netlists/input_chopper.spice`) uses the same
names, so a deck that holds the cell as `xdut` starts the three-level drives with
`.ic v(xdut.p_pa)=...` and so on.

## Circuit

- CH_in: two `hv_switch(dev='sg13_hv_nmos', w='20u', l=None,
  boot_cap='cmim:12x12', ring='ptap')`, the block's switch (`docs/hv_switch.md`,
  "The three-level boot drive"). Xsw_p: IN = INP, OA = XP, OB = XN; Xsw_n: IN = INN,
  OA = XN, OB = XP. PH1 joins INP to XP and INN to XN; PH2 crosses them.
- `input_caps(n=64, side='10.2u', fb_side='8.13u', rows=8, pf_side='7.5u')`: C_in
  2 x 64 units, C_fb 2 x 100 fF, C_pf 2 x 85.6 fF (a 7.5 um unit of the same
  cap_cmim construction: 1.5 fF/um2 x 56.25 um2 and 40 aF/um of edge), 48 dummies
  (`docs/input_caps.md`). Each C_pf takes a dummy place, the P one in the top row
  under an A column's TopMetal2 riser (XP), joined to it by TopVia2 as the core
  units are, the N one in the bottom row under a B column's riser (XN); its bottom
  plate leaves on Metal4 to PFP (PFN), as C_fb's does to FBP (FBN).
- CH_fb: PH1 joins VON to FBP and VOP to FBN, PH2 crosses them. Each side is one
  sg13_lv_nmos pair (A gate PH1, B gate PH2) and one sg13_lv_pmos pair (A gate PH1B,
  B gate PH2B), FBx their common S, drawn by `pair()`: 2 fingers each of
  0.5 um (nmos) and 1 um (pmos) by 0.13 um, interdigitated `D A B A B D`. Two lv
  inverters (nmos 1 um, pmos 2 um, 0.13 um) make PH1B and PH2B.
- CH_pf: PH1 joins VOP_PF to PFP and VON_PF to PFN, PH2 crosses them, so that PFP
  follows XP's sign: at each transition C_pf swings by the output's G V_in the way
  XP does and returns G C_pf V_in of the (C_in + C_p) V_in that XP needs
  (architecture, section 3.3: boost = (C_in + C_p) / (C_in + C_p - G C_pf)). Each
  side is the same pair of transmission gates as CH_fb's, on the same four gate
  buses.
- Why C_pf = 0.85 C_fb: the positive feedback's loop gain at each transition is
  beta = G C_pf / (C_in + C_p) = (C_pf / C_fb) C_in / (C_in + C_p), and the boost is
  1 / (1 - beta): its margin to instability, 1 - beta, is the inverse of the boost.
  C_pf / C_fb rests on a ratio of units of one construction (the kit's 1 %
  / sqrt(area) per unit, 0.1 %), and C_p (switch junctions, wiring, C_pf's own
  plate) moves with the corners by a few percent of itself, a few tenths of a
  percent of C_in + C_p; so beta is known to about 1 %, and 0.85 leaves a margin of
  about 0.2 at the C_p the zin bench measures (below), a boost near 5.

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

503.36 x 184.53 um (92,885 um2 by signoff's area figure, `signoff run
signoff/bridge_input.toml --only drc,lvs,pex,lef,rebuilt`, commit f4600cb). In the
array's frame:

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
- In the same row, right of each inverter and over C_pf's exit, CH_pf's half: an
  nmos pair and a pmos pair as CH_fb's, PFP's (PFN's) Metal4 onto S between them,
  the gates on the same four buses; its DA and DB tracks run right on Metal2, over
  the right channel's VDD line on Metal3, to two lines of their own. C_pf's N unit
  sits one column left of the mirror image of the P unit's, as C_fb's does, so that
  the FBN half and the PFN half are the FBP half and the PFP half moved alike.
- Left of Xsw_p a channel of Metal2 lines from the top buses to the bottom ones
  (PH1, PH2, PH1B, PH2B, VON, VOP, VDD, nested; VON and VOP change places once), from
  which the ports leave on Metal4; right of Xsw_n the lines of PH1, PH2 and VDD,
  and VOP_PF and VON_PF (the left channel's VON and VOP lines turned half a turn,
  changing places once), from which VOP_PF and VON_PF leave on Metal4 to the right
  edge.
- An outer p-tap ring on VSS; the switches' and the array's rings joined to it.
- The nBuLay of the two switches lie 289.6 um apart, and no lv NWell lies within
  20 um of either; each switch keeps its own isolbox spacing, as signed off.

Extracted wiring (`build/isoextract/input_chopper.spice`, before C_pf, against
input_caps alone): XP 246.4 fF (+24.5), XN 238.8 fF (+26.7), VGP 295.1 fF (+41.6,
the route to the edge), VGN 287.9 fF (+40.2), FBP and FBN 16.6 fF each. With the
array's columns now mirror images and C_pf drawn (`make tile`, commit 3e55a29), the
wiring capacitors that touch each net sum to 154.2 fF at XP and at XN, 147.7 fF
at VGP and at VGN and 15.9 fF at PFP and at PFN (a different sum from the figures
before: each capacitor between two of these nets counts at both).

## Sign-off

`signoff run signoff/bridge_input.toml --only drc,lvs,pex,lef,rebuilt -v`:

- drc: no violation.
- lvs: open, the 'tool:' row `bridge_input:lvs:input_chopper` in `signoff/pending`:
  signoff refuses a schematic that lists the isolbox, as for hv_switch. Beside it
  `make isolvs` (Magic and Netgen, the fourteen isolboxes' nets and sizes included)
  matches. The schematic lists each isolbox of the turned switches with l and w
  exchanged, as drawn; the kit's model takes only their product and sum.
- pex: passes on the project's netlist, 2,156 fF of wiring (1,929 before C_pf).
- lef, rebuilt: pass.
- `make ringcheck`: 33 devices (16 in each switch, the array), no finding.
- With C_pf and CH_pf (the same command, and `make isolvs`, `make ringcheck`):
  drc, pex, lef and rebuilt pass; `make isolvs` matches with C_pf and CH_pf;
  fault `cpf_open` (`tests/faults/cpf_open.patch`, each C_pf's TopVia2 left out of
  the drawing only) makes `make isolvs` fail (Netgen: the top cell fails pin
  matching, each C_pf's top plate on a net of its own in the extraction).

Times on two cores: `make tile` 8.1 s for the whole block with both isoextracts;
the isoextract of this cell 4.7 s.

## The input impedance (row 4)

Bench `zin` (`docs/zin.md`) on the extracted cell, every corner (`signoff sim
signoff/bridge_input.toml zin -j 7`, the tree of commit a1a613c): boost 5.659
(ff_hot) to 5.778 (ss_hot), rows zin_boost (>= 3) and zin_boost_5x (>= 5) met;
C_p 0.49 to 0.52 pF, the same at XP and XN to 0.1 %; the positive feedback's
margin 1 - beta = 1 / boost, 0.173 to 0.177. The compensated case (CDAC2) waits
for the CDACs.

## The residual offset bench (rows offset, offset_corners)

Row 3 of the specification: the chopper's residual offset, input-referred,
signed, inside +-50 uV at every corner (offset_corners) and as abs(mean) +
3 sigma over 40 mismatch samples at tt (offset). Architecture of release 1,
sections 6 and 7; design review of release 1, R4, R9, R13, R14, R15, P2.

### The bench

`benches/offset.sp` holds the cell and the start state of its two three-level
drives (`.ic`, as `benches/ron.sp`); `benches/offset_stimulus.inc` holds the rest:

- the clock generator (`benches/clockgen/clockgen.v`) through d_cosim, its
  outputs ramping over 2 ns (a clock buffer's edges) and reaching the cell and
  the post script through matched 2 ns ideal delay lines (a cell edge that starts
  on a digital event stops ngspice there: timestep too small at the first PH1),
  each phase through a smooth tanh limiter that keeps it within the rails;
- a bridge of 4 x 3.7 kohm from V_bias 5 V, its offset set by a source at the
  foot of each lower arm (each arm stays 3.7 kohm), and the same bridge unloaded
  beside it for V_off as measured; sensors of the current into INP and INN;
- the compensation stand-in: per side 1 pF from a chopped ideal source, behind
  18.85 kohm, so that its charge has the bridge's own time constant (1.85 kohm
  into the nominal 10.19 pF); it turns with the chop state (set when PH1 closes,
  reset when PH2 closes), as does the amplifier's demodulator;
- the amplifier model with its own input offset, 1 mV (`vos`, a new parameter of
  `benches/models/ccia_amp.va`, default 0).

One sample is two transients (alterparam and reset keep its mismatch):

1. Calibration, choppers held still (PH1 closes once and stays), the model's
   offset at 0: four static levels averaged over 1 us after 2 us each: balanced;
   bridge at 4 mV (G = out / vin at the cell's pins); balanced with the
   stand-in at 40.76 mV (K, V_comp per volt of stand-in); balanced (the drift,
   removed as a straight line). The deck then sizes the stand-in to
   (voff - vq) / K: it compensates exactly whatever C_in the corner or the
   sample has (a tenth either way at the cap corners).
2. The loop chopping: bridge and stand-in ramp together inside the first PH1 to
   +100 mV; the next half period lets the switch that was open during the ramp
   close once at the new level (the first closing after a step of the bridge
   level reads 46 uV off for that half period, stand-in at tt); one whole chop
   period is window pos; the same to -100 mV, window neg. 20.45 us.

`python3 -m gunwale.bench.offset RUNLOG WAVEFILE` prints, from whole chop
periods outside the gate as read from the generator's waveform (R15):
vos = out / G - (V_off - V_comp), V_comp = K vc (R13), for each sign
(`vos_pos_uv`, `vos_neg_uv`), the worse of the two signed (`vos_uv`), the same
ungated (`vos_ungated_uv`), `gain`, `v_comp_*_mv`, `v_off_*_mv`, and `i_dc_na`
(the worse of `i_dc_pos_na`, `i_dc_neg_na`): half the difference of the mean
currents into INP and INN over the settled half of each half period, the DC
current from one bridge output to the other (P2). The deck's tolerances (R4):
reltol 1e-5, abstol 1e-10, vntol 1e-5, chgtol 1e-18, gear; ten times tighter on the schematic stand-in at tt moves vos by 0.12 uV at most (`tests/test_offset_bench.py::test_ten_times_tighter_agrees`, commit 12c41d6: -249.61 / +249.76 against -249.73 / +249.78 uV); on the cell's own schematic with C_pf live, 0.20 uV at most (the same test, commit 3e55a29: -252.007 / +251.890 against -252.035 / +252.091 uV). The plain stand-in's cases run at 1 ns steps: with no dynamics of its own it lets the solver step over the generator's edges, where the delay lines ring past the rails.

Its `[[bench]]` entry waits in `signoff/bridge_input.toml`: signoff stops with an
ERROR on a bench whose cell it does not know, and input_chopper enters that file
with its layout (branch wt-chop).

### Rate and budget (R14)

One thread, deck and post script, `taskset -c 4` or `5`:

| cell | transient | CPU-s a run | CPU-s per simulated us |
|---|---|---:|---:|
| schematic stand-in (`tests/cases/input_chopper_standin.spice`, removed at commit 3e55a29: the R4 test now runs on the cell's own schematic), tt | calibration 14.4 us + chopped 20.45 us | 39 to 52 | about 1.3 for the chopped run; the calibration, static, about 0.2 |
| extracted input_chopper (branch wt-chop at 0bafcad, `build/isoextract/input_chopper.spice`), tt | the same | 72 (deck alone); 56 user CPU-s for the whole `signoff sim` at commit 01c3999 | about 2.1 for the chopped run |
| plain stand-in (`tests/cases/input_chopper_plain.spice`) | the same | 0.25 | |

Almost all of the cost is at the chop transitions: on the stand-in 93 % of the
time points lie within 62.5 ns of an edge, some 2,000 a transition at chgtol
1e-18; the tolerance that set the rate was abstol (1e-14 took 4.7 times as long
as 1e-12, and 1e-10 a further 1.6 times less). The 50 dummy units cost nothing
(the stand-in without them ran as long).

Where the 40 samples run: the cost is the two switch cells (124 MOS devices
between them and CH_fb) and their transitions; the arrays are two m = 64 lines
in the schematic and 128 cap_cmim lines in the extraction, and cost nothing
measurable. No cell smaller than input_chopper holds the mismatch that sets
the residual (both switch cells, CH_fb's gates and the two C_in against C_fb),
so the samples run on the full cell, as the corners do. At the extracted
cell's 72 CPU-s, rows offset and offset_corners take 47 x 72 = 3,384 CPU-s
against about 1,200: **over the budget by about 2,200 CPU-s**, and the full run
past its 4,500 (each sample costs what a corner does: 48 to 56 user CPU-s for `signoff sim` at tt, ff_hot and ss_hot). Not resolved here; `docs/budget.md` carries the figure.

### Figures so far

| run | cell, corner | vos_pos_uv | vos_neg_uv | vos_uv | i_dc_na | gain |
|---|---|---:|---:|---:|---:|---:|
| `signoff sim CONFIG offset --corner tt --samples 0`, commit 01c3999, where CONFIG was a scratch copy of `signoff/bridge_input.toml` (not committed) adding `[[cell]] input_chopper` with the layout, schematic and extraction of branch wt-chop at 0bafcad and the `[[bench]]` entry above | extracted, tt | -339.70 | +342.57 | +342.57 | -0.085 | 100.005 |
| ngspice on the deck of 01c3999 with its delay lines unclamped (`tests/test_offset_bench.py`'s header, a scratch folder) | extracted, tt | -339.11 | +343.15 | +343.15 | -0.085 | 100.005 |
| the same | schematic stand-in, tt | -254.42 | +254.31 | -254.42 | -0.069 | 100.465 |
| the same, trapezoidal, abstol 1e-12, vntol 1e-6 | schematic stand-in, tt | -254.11 | +254.40 | +254.40 | -0.069 | 100.465 |
| `signoff sim CONFIG offset --corner ff_hot --samples 0`, commit 01c3999, the same scratch configuration as for tt | extracted, ff_hot | -152.25 | +159.49 | +159.49 | -0.058 | 99.926 |
| the same, `--corner ss_hot` | extracted, ss_hot | -918.51 | +921.37 | +921.37 | -0.211 | 100.070 |

Every corner and the 40 samples, the bench as signoff runs it
(`signoff sim signoff/bridge_input.toml offset --samples 40 -j 7`, commit 12c41d6,
the generator's edges at 2 ns; 450 s wall, 2,939 user CPU-s):

| corner | vos_pos_uv | vos_neg_uv | vos_uv (row offset_corners) | i_dc_na | gain |
|---|---:|---:|---:|---:|---:|
| tt | -329.77 | +331.61 | +331.61 | -0.046 | 100.005 |
| ss_hot | -875.28 | +876.34 | +876.34 | -0.150 | 100.070 |
| ss_cold | -829.11 | +830.02 | +830.02 | +0.122 | 100.069 |
| ff_hot | -140.15 | +143.78 | +143.78 | -0.023 | 99.926 |
| ff_cold | -25.89 | +27.74 | +27.74 | -0.005 | 99.926 |
| sf_cold | -548.53 | +550.71 | +550.71 | -0.078 | 100.005 |
| fs_cold | -350.68 | +352.43 | +352.43 | -0.049 | 100.005 |

Row offset, 40 samples at tt: 38 runs read vos_pos_uv from -334.1 to -324.8 uV
and vos_neg_uv from +327.0 to +336.2 uV (the worse sign flips between samples,
since the two offsets are equal and opposite to a few uV: mismatch moves the
residual by a few uV only); samples 5 and 17 stop part way, ngspice's `timestep
too small` on a closing edge (7.8151 us), so signoff gives the row no value. Both
rows are missed and stand in `signoff/pending` with these figures. The stops:

- Which runs stopped was not repeatable at first: the extracted netlist listed
  Magic's wiring capacitors in a different order at each build (Magic writes
  them from a hash table of its own memory addresses), so ngspice's matrix, and
  which marginal run stopped, changed from build to build. `gunwale.isoextract`
  now writes them sorted (commit b0918cf); two builds give one file.
- With one netlist, a run stops or runs depending on details of the deck: with
  1 ns edges and min/max clamps 6 of 47 runs stopped (tt, ff_hot, fs_cold and
  three samples); with a tanh limiter 11 (all seven corners ran); with the
  limiter and vntol 1e-6, 6; with the limiter and the generator's edges at 2 ns,
  2 (samples 5 and 17). Each stop is Newton failing at a closing edge, mid-ramp,
  with the step cut to 2.5e-20 s; ngspice names the first isolbox diode it checks
  (the boot driver's p-well P_XB on the extracted cell, xp_isowa on the
  schematic), which need not be the cause. trtol 1, itl4 100, rshunt 1e14,
  trapezoidal integration and abstol 1e-12 each moved some stops and removed
  none for good (four failing samples rerun with each). Open; a listed miss in
  `docs/review.md`.

The figures follow the switch's
on-resistance (ff_hot lowest, ss_hot highest), as the timing of the bridge's
charge does; the open switch's DC current stays under 0.22 nA at 125 C (P2),
under 1 uV through the bridge.

Row 3 is not met: the figure is set by when the stand-in's charge reaches the
virtual ground against when the bridge's does through the switch. The
closed loop settles with a time constant of 170 ns (`ccia_amp.va`), so the
62.5 ns gate removes little of the output's response to a charge that the two
paths deliver at different times, and what is left is odd in the bridge
offset. Hand figure: 2 V_off dt / (T / 2) = 80 uV per ns of timing difference
at 100 mV. Measured on the schematic stand-in at tt, the stand-in's source
resistance scaled:

| stand-in time constant, x 18.85 ns | vos_pos_uv | vos_neg_uv |
|---:|---:|---:|
| 1.0 (the bench) | -254.4 | +254.3 |
| 1.2 | +42.4 | -41.9 |
| 1.5 | +478.8 | -478.5 |

1,490 uV per unit, 79 uV per ns: the hand figure. The zero lies near 1.17, a
time constant of (1.85 kohm + about 320 ohm) x C_in: the switch's on-resistance
(ron at tt) delays the bridge's charge. Ron spans 316 to 944 ohm over the
corners, 3 to 9.6 ns on C_in, so no one stand-in is right at all corners; the
drawn CDAC1 (reference taps of some kohm into about 1.7 pF) will not match the
bridge's time constant either. R15's generator puts the closing inside the
gate, but with the loop's 170 ns most of the response (about 83 %) still comes
after it. This is a block question for the architecture (a longer gate, a
faster loop, or CDAC timing matched to the bridge) and is open; the bench
measures it as it is. An earlier scheme that measured G and V_comp in the
chopped loop (windows at 4 mV and at a 4 mV compensation) cancelled this odd
part, but its G moved by 3e-4 with the windows' placement, 30 uV at 100 mV; it
was dropped.

With C_pf drawn and live (the offset bench ties VOP_PF and VON_PF to VOP and VON,
as the block does), the signoff run of `.ci/run` on a clean clone at commit
6c7eef1 reads: ss_hot +874.60, ss_cold +838.67, ff_hot +147.62, ff_cold +31.88,
sf_cold +559.43, fs_cold +360.77 uV; tt stops (timestep too small at 12.8152 us);
38 samples -340.6 to -329.4 (vos_pos) and +332.6 to +341.5 uV (vos_neg), samples 15
and 24 stop. So C_pf moves row 3 by under 3 % at every corner. i_dc_na reads 0.001
to 0.005 nA there, against 0.005 to 0.150 nA without C_pf: the settled half of each
half period still held part of the bridge's charging tail, which C_pf shortens, so
the figures without C_pf hold that tail as well as the DC current between the
bridge outputs.

### Attempts at row 3

`python3 studies/offset_timing.py 8` (`studies/offset_timing.out`, commit
ea78d5b, the bench of commit 12c41d6 as signoff writes it for each corner) reruns
each corner with the stand-in's source resistance scaled by s (time constant s x
18.85 ns). The odd part (vos_pos - vos_neg) / 2 is nearly linear in s, 1,290 to
1,434 uV per unit of s, 68 to 76 uV per ns (hand figure 80), and crosses zero at
s0:

| corner | s0 | series resistance beyond the bridge, (s0 - 1) x 1.85 kohm (ohm) |
|---|---:|---:|
| tt | 1.234 | 432 |
| ss_hot | 1.679 | 1,256 |
| ss_cold | 1.607 | 1,123 |
| ff_hot | 1.101 | 187 |
| ff_cold | 1.019 | 36 |
| sf_cold | 1.383 | 709 |
| fs_cold | 1.247 | 458 |

The order follows the switch's on-resistance (row ron: ss_hot highest, ff lowest),
but the spread, 36 to 1,256 ohm, is wider than ron's own (316 to 944 ohm over the
corners in row ron at VDD 1.08 V): the bridge's charge also waits on C_p at XP and
XN and on the loop, so no one time constant stands in for it.

- **Attempt A1: the compensation's timing matched to the bridge path at tt** (s =
  1.234, what a CDAC1 drawn with the bridge's time constant and the switch's at
  tt would give). tt reads +1.67 uV; the other corners miss: ss_hot +581.6,
  ss_cold +515.8, ff_cold +300.0, ff_hot +188.6, sf_cold +217.9, fs_cold +21.0 uV.
  Best figure over the corners: 581.6 uV (ss_hot), against 876.3 with the bench's
  stand-in.
- **The bound: each corner at its own s0** (a compensation whose time constant
  were trimmed at each corner). tt +1.67, ff_hot +2.02, ff_cold +1.11, sf_cold
  +4.29, fs_cold +1.37 uV, inside the row; ss_cold +35.6 and ss_hot +63.3 uV, the
  odd part not quite linear in s there. The even part, the chopper's own residual
  with the bridge offset across it, is 0.3 to 1.9 uV at every corner.
- The generator of R15 (commit 5f3f1e8) already puts each closing inside the
  gate; the figures above are with it. The loop's 170 ns leaves most of an edge's
  response after the 62.5 ns gate.

So the chopper itself leaves about 2 uV; row 3 is set by the timing of the
compensation's charge against the bridge's, 70 to 76 uV per ns at 100 mV, which
must match within about 0.6 ns at every corner to pass. A single-time-constant
compensation cannot follow the bridge path from corner to corner (A1), and even
one trimmed at each corner misses at ss_hot. What could: a loop that settles
inside the gate (a time constant near 20 ns, against the amplifier model's 170
ns), a gate that covers the response, or a compensation charge that passes the
same kind of switch into the same kind of node as the bridge's. None is inside
input_chopper; the choice belongs to the CDACs' design and to the architecture,
and stays open. An earlier scheme that measured G and V_comp in
the chopped loop (windows at 4 mV and at a 4 mV compensation) cancelled the odd
part, but its G moved by 3e-4 with the windows' placement, 30 uV at 100 mV; it
was dropped.
