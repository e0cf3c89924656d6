# hv_switch: topology of the bridge-side switch

Names. The cells were renamed when the block took the isolated nmos (section
"The block's switch", at the end): the role `hv_switch` is now the isolated
nmos, the user's call `hv_switch(dev='sg13_hv_nmos', ...)`, and the pmos cell is
the library cell `lib_hv_switch_pmos`; its benches and rows carry the prefix
`pmos_` and the nmos's those without one. Before, `hv_switch` was the pmos cell
and `lib_hv_switch_nmos` the isolated nmos, with benches and rows `nmos_*`. Each
figure below names cells, benches and rows as the run that made it named them.

The topology study of the architecture, section 3.1: on-resistance of the
bridge-side switch against bridge level, 0 to 3.0 V in 0.5 V steps, at every
locked corner of the architecture, section 7, for three candidates, with the
boot ratio and the planted fault `boot_cap_fifth` (design review, finding R5).

Every figure below comes from one command, `bash studies/hv_switch_topology.sh`,
whose output is kept in `studies/hv_switch_topology.out` (ngspice-45, IHP SG13G2
0.3.0 models). Each row of a table is the corner it names. The figures are
on schematics, not on the drawn cell.

Conditions:
- Corners: tt 27 C; ss_hot ss 125 C and ss_cold ss -40 C with res and cap wcs;
  ff_hot ff 125 C and ff_cold ff -40 C with res and cap bcs; sf_cold and
  fs_cold at -40 C, res and cap typical. VDD 1.08 V at every corner (the
  supply of row ron) unless a table says otherwise.
- Ideal non-overlapping clocks PH1 and PH2, 0 to VDD, 200 kHz, 20 ns gap.
  The far terminal sits 10 mV below the bridge-side terminal IN; ron is 10 mV
  over the mean current in the last 0.4 us of the fourth PH1 phase.
- eta = gate step / drive step at the PH1 edge = C_boot / (C_boot + C_gate +
  C_par), and x = eta / (1 - eta) = C_boot / (C_gate + C_par). C_gate is the
  gate's charge change over that step divided by the step, not C_ox W L. The kit's cap_cmim model
  has no plate-to-substrate part, so C_par holds only the devices on the gate.

## (b) hv pmos in its own n-well, boot capacitor from lv inverters

Deck `studies/hv_switch_topology.sp`. Two sg13_hv_pmos 50 um / 0.4 um ng=10
share IN with their n-well tied to IN. C_boot is a cap_cmim 26 um x 26 um:
top plate on the gate, bottom plate (Metal5) on an lv inverter
(sg13_lv_nmos 2u/0.13u, sg13_lv_pmos 4u/0.13u, n-well at VDD) whose input is
PH1 (PH2). A cross-coupled pair of 1 um / 0.4 um hv pmos resets the open gate
to IN.

ron in ohm, VDD 1.08 V (`bash studies/hv_switch_topology.sh`, lines `b ... vdd=1.08 cboot=26u`):

| corner | 0 V | 0.5 V | 1.0 V | 1.5 V | 2.0 V | 2.5 V | 3.0 V | worst |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 412 | 412 | 412 | 412 | 412 | 412 | 412 | 412 |
| ss_hot | 492 | 492 | 492 | 492 | 492 | 492 | 492 | 492 |
| ss_cold | 523 | 523 | 523 | 523 | 523 | 523 | 523 | 523 |
| ff_hot | 354 | 354 | 354 | 354 | 354 | 354 | 354 | 354 |
| ff_cold | 330 | 330 | 330 | 330 | 330 | 330 | 330 | 330 |
| sf_cold | 363 | 363 | 363 | 363 | 363 | 363 | 363 | 363 |
| fs_cold | 465 | 465 | 465 | 465 | 465 | 465 | 465 | 465 |

The well rides on IN, so ron does not depend on the bridge level. At tt and
VDD 1.2 V it is 323 ohm at every level (same command, line `b tt ... vdd=1.2`).

Boot ratio, planted fault and the VDD 1.0 V stretch row (`bash
studies/hv_switch_topology.sh`; the same at every level; vgs_on is the gate
minus IN at the end of PH1):

| corner | eta | x | vgs_on (V) | ron, C_boot 11.6 um (ohm) | eta, x at 11.6 um | ron, VDD 1.0 V (ohm) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 0.940 | 15.6 | -1.014 | 753 | 0.776, 3.5 | 507 |
| ss_hot | 0.945 | 17.2 | -1.020 | 791 | 0.789, 3.7 | 588 |
| ss_cold | 0.951 | 19.3 | -1.026 | **1,101** | 0.811, 4.3 | 709 |
| ff_hot | 0.924 | 12.2 | -0.997 | 584 | 0.727, 2.7 | 407 |
| ff_cold | 0.931 | 13.5 | -1.005 | 661 | 0.753, 3.0 | 407 |
| sf_cold | 0.940 | 15.5 | -1.014 | 704 | 0.777, 3.5 | 455 |
| fs_cold | 0.944 | 16.9 | -1.019 | 992 | 0.791, 3.8 | 612 |

- Row ron (max 1000 ohm): worst 523 ohm, ss_cold.
- `boot_cap_fifth` (C_boot side 26 / sqrt(5) = 11.6 um): row ron fails at
  ss_cold alone, 1,101 ohm, 10 % over the limit; fs_cold reads 992 ohm. The
  fault is caught, by a narrow margin.
- Stretch row ron_vdd_1v0 (max 1000 ohm): worst 709 ohm, ss_cold.
- x is 12 to 19, above the 8.5 of finding R5. That bound was worked out for a
  gate pumped to 2 VDD. This gate is driven by one VDD, so a fifth of C_boot
  still fails at ss_cold. A drawn gate net adds C_par: x goes down, nominal
  ron goes up, and faulted ron goes up further.
- Gate held: in mid PH2 the open gate sits at IN in every run (`vg_open`
  under 0.1 uV), and the lowest gate level stays within 7 mV of vgs_on. At ff and
  VDD 1.32 V (the supply of row hv_stress), with C_boot 26 um and 11.6 um and
  bridge level 0 to 3.0 V, the gate goes down to at most 1.227 V below IN
  (ff_cold, 26 um). The 11.6 um gate reads 0.969 V below IN at ff_cold and
  0.942 V at ff_hot. ron is 212 and 257 ohm at 26 um, and 368 and 397 ohm at
  11.6 um (same command, lines `b ff_... vdd=1.32`). The 2.04 V sink that an
  earlier check found with clocks that had no gap does not show up with the
  20 ns gap and inverter drive.

## (a) hv nmos on the substrate, gate pumped about 2 VDD

Deck `studies/hv_switch_topology_nmos2x.sp`. Two sg13_hv_nmos 20 um / 0.45 um
ng=4 have their bodies on the substrate. The boot has two stages. The first is
a cross-coupled hv nmos charge pump (cap_cmim 26 um, nodes between VDD and
2 VDD) driving an hv inverter whose pmos well sits on the pumped node, so its
output D swings 0 to about 2 VDD. The second stage is C_boot, a cap_cmim
18 um, from D onto the gate. An hv nmos reset pair holds the open gate at IN.

ron in ohm, VDD 1.08 V (`bash studies/hv_switch_topology.sh`, lines `a ... vdd=1.08`):

| corner | 0 V | 0.5 V | 1.0 V | 1.5 V | 2.0 V | 2.5 V | 3.0 V | worst |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 108 | 116 | 124 | 132 | 141 | 150 | 160 | 160 |
| ss_hot | 164 | 178 | 192 | 207 | 222 | 238 | 255 | 255 |
| ss_cold | 86 | 93 | 100 | 108 | 116 | 125 | 134 | 134 |
| ff_hot | 144 | 155 | 165 | 175 | 185 | 196 | 208 | 208 |
| ff_cold | 77 | 82 | 86 | 92 | 97 | 103 | 109 | 109 |
| sf_cold | 84 | 90 | 97 | 104 | 111 | 119 | 128 | 128 |
| fs_cold | 78 | 84 | 89 | 94 | 100 | 106 | 113 | 113 |

- The pump delivers 1.90 to 1.94 VDD. Stage 2 has eta 0.912 to 0.948 and
  x 10 to 18, and VGS reaches 1.87 to 1.98 V over all corners and levels.
- At tt and 1.2 V, ron is 97 to 134 ohm. At ff and 1.32 V the largest gate
  to IN is 2.34 V (ff_cold), under the 3.3 V of row hv_stress. The gate
  itself then sits near 5.3 V above the substrate at bridge level 3.0 V.
- With x above 8.5, finding R5 expects a fifth of C_boot to leave row ron
  passing here; this was not simulated.

## (c) the kit's isolated nmos

What the kit in `$PDK_ROOT/ihp-sg13g2` holds (paths under `libs.tech/`):
- Layout: there is no isolated-MOS device. There is an `isolbox` PCell,
  `klayout/python/sg13g2_pycell_lib/ihp/isolbox_code.py` (nBuLay, an NWell
  ring, optional PWell:block, Recog:diode and an `isolbox` text), listed in
  `sg13g2_pycell_lib/__init__.py`. The transistor inside is a plain nmosHV.
- Model: `ngspice/models/diodes.lib`, `.subckt isolbox isosub NWell bn`, has
  only diodes: p-well to nBuLay, and nBuLay to substrate. Its header says
  "initial model", "NO statistics", "bipolar effect NOT taken into account",
  and that it is meant for reverse bias. The switch is an sg13_hv_nmos with its
  bulk on the isolated p-well, as in the kit's example
  `xschem/sg13g2_tests/iso_dc_hv_nmos.sch`.
- KLayout LVS knows it (from reading the deck; not run here):
  - `klayout/tech/lvs/rule_decks/general_derivations.lvs` derives `iso_pwell`
    (nBuLay inside NWell holes) and keeps it out of `pwell_sub`.
  - `mos_extraction.lvs` takes the bulk of sg13_hv_nmos from `pwell`, so the
    isolated p-well becomes the body net.
  - `diode_derivations.lvs`, `diode_extraction.lvs` and
    `custom_isolbox_extractor.lvs` extract an `isolbox` device (S = isolated
    p-well, I = nBuLay, Bn = substrate).
  - `custom_reader.lvs` reads the same device from the schematic.
- Magic knows it only in part:
  - `magic/ihp-sg13g2-cifin.tech` reads nBuLay (32/0) as `dnwell`.
  - The header of `magic/ihp-sg13g2.tech` names "nmosiHV ... Thick-oxide nFET
    in deep nwell pwell".
  - `magic/ihp-sg13g2-extract.tech` leaves pwell over dnwell out of the
    substrate and extracts it as sg13_hv_nmos, but it has no device line for
    `isolbox`.
  - `magic/ihp-sg13g2.tcl` lists isolbox in its header, while
    `ihp-sg13g2-misc.tcl` draws only a bare deep n-well region.
  - `netgen/ihp-sg13g2_setup.tcl` has no entry for it.
- A test extraction with Magic, run by the same command (its last two output
  lines), drew an isolbox PCell with an nmosHV PCell inside.
  - Flattened: the nmos body lands on its own p-well net, and no isolbox
    device is extracted.
  - With the two PCells left as separate cells: Magic merges the nmos body
    into the global substrate `sub!`.
  - signoff's LVS extracts with Magic (signoff help, decks). So the
    isolation diodes, and the nBuLay junction to the substrate at IN, would be
    missing from every extracted netlist.

The model exists, so the deck `studies/hv_switch_topology_isonmos.sp`
simulates it. Two sg13_hv_nmos 20 um / 0.45 um ng=4 and their 1 um reset pair
sit in one isolbox (30 um x 15 um) whose p-well and NWell are both tied to IN.
C_boot is an 18 um cap_cmim driven 0 to VDD by an lv buffer.

ron in ohm, VDD 1.08 V (`bash studies/hv_switch_topology.sh`, lines `c ... vdd=1.08`):

| corner | 0 V | 0.5 V | 1.0 V | 1.5 V | 2.0 V | 2.5 V | 3.0 V | worst |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 331 | 331 | 331 | 331 | 331 | 331 | 331 | 331 |
| ss_hot | 528 | 528 | 528 | 528 | 528 | 528 | 528 | 528 |
| ss_cold | 338 | 338 | 338 | 338 | 338 | 338 | 338 | 338 |
| ff_hot | 371 | 371 | 371 | 371 | 371 | 371 | 371 | 371 |
| ff_cold | 212 | 212 | 212 | 212 | 212 | 212 | 212 | 212 |
| sf_cold | 298 | 298 | 298 | 298 | 298 | 298 | 298 | 298 |
| fs_cold | 232 | 233 | 233 | 233 | 233 | 233 | 233 | 233 |

eta is 0.926 to 0.950 and x is 12.5 to 19.1. At tt and 1.2 V, ron is
255 ohm.

## Choice: (b)

(b) is chosen:
- It meets row ron at every corner, with a worst of 523 ohm at ss_cold, and
  ron is flat over the bridge level.
- It meets the stretch row at VDD 1.0 V, with a worst of 709 ohm.
- Its gate swings only eta VDD, at most 1.23 V, against 3.3 V for row
  hv_stress. It needs no charge pump.
- The planted fault fails row ron at ss_cold, so signoff can catch it.

(a) has the lowest ron (255 ohm worst) but costs more:
- two extra 26 um pump capacitors and pumped hv nodes per switch pair;
- a gate up to 5.3 V above the substrate (ff, 1.32 V), across the thick gate
  oxide to the channel's body: beyond the 3.3 V that row hv_stress allows any
  terminal pair of an hv device, though that row measures VGS, VGD and VDS only;
- a planted fault that, by finding R5, row ron would not catch.

(c) would work electrically (528 ohm worst at 20 um) but rests on an
initial, statistics-free isolbox model. signoff's Magic extraction drops the
isolbox, and it ties the body to the substrate unless the device and the
isolbox are in one flat cell.

Open: the far terminal can sit up to about 0.22 V above the well, and the
resulting junction leakage at 125 C is not simulated here (architecture,
section 3.1; rows 3 and 4).

The block's switch stays (b) until the open-switch leakage bench weighs both
drawn cells (architecture, section 3.1). `hv_switch` draws both: `dev='sg13_hv_pmos'`
with `ring='nwell'` (below) and, since the user's call asks for it,
`dev='sg13_hv_nmos'` with `ring='ptap'`, candidate (c) at the user's sizes
(section "The isolated hv nmos" below). Any other device, or a device with the
other's ring, raises ValueError.

## Drawn cell

`hv_switch(dev='sg13_hv_pmos', w='50u', l=None, boot_cap='cmim:26x26', ring='nwell')`,
drawn by `make tile` (`scripts/tile.py`, library name
`hv_switch_pmos_w50_l0p4_cmim26x26_nwell`, role name `hv_switch` in the block).
Ports `IN OA OB PH1 PH2 VDD VSS`, each labelled on metal in the top cell.

- Circuit (`netlists/hv_switch.spice`): candidate (b). Switches A and B,
  sg13_hv_pmos 50 um / 0.4 um ng=10, wells on IN; reset pair 1 um / 0.4 um;
  boot capacitors cap_cmim 26 um x 26 um, top plate (TopMetal1) on the gate so
  that the plate with the least parasitic loads the boot ratio; lv inverters
  sg13_lv_nmos 2u/0.13u and sg13_lv_pmos 4u/0.13u from PH1 and PH2.
- Floor plan, bottom to top: outer p-tap ring (VSS); the two inverters with
  their n-well tap and the VDD rail; the two boot capacitors side by side; the
  four hv pmos in one n-well inside an n-tap ring on IN. Half A is one subcell,
  placed twice, the second mirrored, so the two switches and their gate nets
  match; the cross-coupled gate wires run on Metal3 (GA) and Metal4 (GB), the
  one asymmetry. The SG13_dev pmosHV draws no gate contacts: the cell adds a
  poly bar with one contact per finger below each switch and a poly head with
  a contact above each reset gate, under ThickGateOx and pSD drawn over the
  whole hv region.
- Size 60.00 um x 54.23 um, 3,254 um2; extracted wiring 68.3 fF
  (`signoff run signoff/bridge_input.toml`, commit ae138fa).

Sign-off of the cell, same run: drc (the kit's KLayout deck, no violation),
lvs (Magic and Netgen, 10 devices and 7 ports match), pex, lef and rebuilt pass.

Row ron on the extracted cell (`benches/ron.sp`, bridge level 0 to 3.0 V in
0.1 V steps, 10 uA, worst of switches A and B; `signoff run
signoff/bridge_input.toml`, commit ae138fa):

| corner | ron_max_ohm, VDD 1.08 V (row ron) | ron_max_ohm, VDD 1.0 V (stretch ron_vdd_1v0) |
|---|---:|---:|
| tt | 397 | 488 |
| ss_hot | 479 | 572 |
| ss_cold | 503 | 683 |
| ff_hot | 343 | 394 |
| ff_cold | 316 | 388 |
| sf_cold | 349 | 436 |
| fs_cold | 446 | 586 |

- Row ron (max 1000 ohm): worst 503 ohm at ss_cold, about 2x margin. Passes.
- Row ron_mc (40 mismatch samples at tt, VDD 1.08 V): 395 to 402 ohm. Passes.
- Stretch row ron_vdd_1v0: worst 683 ohm at ss_cold. Met.
- ron at bridge level 0 and 3.0 V differ by under 0.2 % at every corner
  (`ron_at_cm0_ohm`, `ron_at_cm3_ohm` in the same runs).
- The extracted cell reads 503 ohm at ss_cold against 523 ohm in the study's
  schematic (candidate (b) above): the two decks measure differently (10 uA
  mid-phase here, 10 mV over the last 0.4 us of a phase there); they agree to
  4 %, which rules out a factor of two or a swapped phase.
- Run time: one ron deck run on the extracted cell, `signoff sim
  signoff/bridge_input.toml ron --corner ss_cold --samples 0 --at vdd=1.08`,
  7.8 s wall and 8.1 CPU-s including extraction, against the 8 s ceiling per
  run of the architecture, section 7; the whole `signoff run` took 57 s wall
  and 347 CPU-s on 8 cores (same commit).

### Stress (rows hv_stress and lv_stress)

Bench `benches/stress.sp`: two cells as the input chopper, INP and INN at 3.0 V
+- 55 mV (100 mV of bridge offset plus 10 mV of signal), 10 pF C_in to virtual
grounds held at 0.6 V, VDD 1.32 V, from clock start through three chop periods;
the post script takes the largest abs VGS, VGD and VDS of every device of the
probe list generated from the schematic (`benches/stress_probes.txt`, by
`python3 -m gunwale.bench.probes`). Each switch gate starts at its own IN (`.ic`): a
gate that no clock has driven floats on leakage, and the operating point would
leave it anywhere. Other starting states tried on the schematic at tt (a gate at
its on level, XP at 0.6 V) gave at most 2.46 V at the first edge, under 3.3 V.

`signoff run signoff/bridge_input.toml` under `taskset -c 0,1`, commit e1a81e9:

| corner | hv_vmax_v | lv_vmax_v |
|---|---:|---:|
| tt | 1.3425 | 1.3242 |
| ss_hot | 1.3505 | 1.3251 |
| ss_cold | 1.3586 | 1.3249 |
| ff_hot | 1.3192 | 1.3239 |
| ff_cold | 1.3304 | 1.3241 |
| sf_cold | 1.3436 | 1.3243 |
| fs_cold | 1.3479 | 1.3249 |

- Row hv_stress (max 3.3 V): worst 1.3586 V at ss_cold, the switch's gate to
  its far terminal (VGD of `xsw_n.xma`) at a PH1 edge: the gate 1.26 V below IN
  plus XN 0.11 V above INN. Passes.
- Stretch row lv_stress (max 1.32 V): missed by 4 to 5 mV at every corner,
  worst 1.3251 V at ss_hot: VGD of an inverter's nmos as PH1 falls, the
  inverter's output overshooting VDD at the bench's 2 ns ideal edges. Listed
  in `signoff/pending` with its figure. The study of the opening edge (`bash
  studies/hv_switch_open_edge.sh`, commit a8c8d76; tt, 1.08 V) traces most of the
  overshoot to coupling from the other half (DA to DB 0.79 fF and GA to GB
  1.42 fF of extracted wiring): without them the peak above VDD falls from
  about 4 mV to 1.3 mV. The inverter's own gate-drain capacitance, first named
  here as the cause, carries the rest.
- The boot capacitors see at most 1.80 V across their plates (`mim_vmax_v`).

### Planted fault boot_cap_fifth on the drawn cell

`tests/faults/boot_cap_fifth.patch` draws the block's switch with boot
capacitors of 11.63 um square, a fifth of the area, in the generator (the
argument check of `hv_switch`), so layout and netlist change together and LVS
matches; signoff re-simulates row ron on the extracted faulted cell. Row ron
under the fault (`signoff run signoff/bridge_input.toml --only faults`, working
tree of commit 608598d with the schematic of LVS taken from build/ and the
patch then in `scripts/tile.py`; the same seven figures again from the patch in
`hv_switch`, `bash .ci/run` on a clean clone of commit 67f6d40):

| corner | ron_max_ohm, clean | ron_max_ohm, boot_cap_fifth |
|---|---:|---:|
| tt | 397 | 647 |
| ss_hot | 479 | 704 |
| ss_cold | 503 | 921 |
| ff_hot | 343 | 510 |
| ff_cold | 316 | 553 |
| sf_cold | 349 | 594 |
| fs_cold | 446 | 823 |

Row ron still passes under the fault: worst 921 ohm at ss_cold against
1000 ohm. The fault is not caught, and stays in `signoff/pending` as a miss
with this figure; the design stays as it is (design review R5).

Why the study said otherwise: the schematic of the faulted cell reads
1,051 ohm at ss_cold (`signoff sim signoff/bridge_input.toml ron --corner
ss_cold --samples 0 --at vdd=1.08 --schematic` on the patched copy), the
extracted one 901 ohm in the same deck (level 1.0 V). The gate sits 0.882 V
below IN mid-phase on the schematic and 0.906 V on the extracted cell. The
kit's hv models add overlap and fringe capacitance (`lov`, `cfrw`) when
`pre_layout=1`, the default of a schematic, and drop them in the extracted
netlist, which sets `pre_layout=0` and carries Magic's wiring capacitance
instead; the gate load falls, the boot ratio at a fifth of C_boot rises from
about 0.82 to 0.84, and near threshold 24 mV of gate drive is 15 % of ron.
Two ten-finger forms of the same switch (ng=10 against ten ng=1 devices) give
the same DC ron to six digits (1,310 ohm at VGS -0.85 V, ss -40 C), so the
split into fingers is not the cause.

## The isolated hv nmos: `lib_hv_switch_nmos`

The user's call `hv_switch(dev='sg13_hv_nmos', w='20u', l=None,
boot_cap='cmim:12x12', ring='ptap')`, candidate (c) at the sizes of the study in
the shared studies (*hv_switch, dev='sg13_hv_nmos': candidates (c) and (a) at
the user's sizes*), drawn by `make tile` as the library cell
`lib_hv_switch_nmos` (library name `hv_switch_nmos_w20_l0p45_cmim12x12_ptap`).
Ports `IN OA OB PH1 PH2 VDD VSS`, as the pmos cell's, each labelled on metal.

- Circuit (`netlists/lib_hv_switch_nmos.spice`): switches A and B,
  sg13_hv_nmos 20 um / 0.45 um ng=4, bodies on IN; reset pair 1 um / 0.45 um,
  bodies on IN; boot capacitors cap_cmim 12 um x 12 um, top plate on the gate;
  each bottom plate driven 0 to VDD by an lv buffer (two inverters of
  sg13_lv_nmos 2u/0.13u and sg13_lv_pmos 4u/0.13u), so PH1 high pushes GA up
  by the boot step and closes A. The isolbox is listed as the kit's device
  (`XISO IN IN VSS isolbox l=21.22u w=13.56u`): its p-well and NWell ring on
  IN, the substrate on VSS. The p-well to nBuLay diode has 0 V across it;
  nBuLay to substrate is reverse biased by IN (0 to 3.0 V).
- Floor plan, bottom to top: the outer p-tap ring (VSS); the two buffers with
  their n-well taps and the VDD rail; the boot capacitors; the four hv nmos
  under ThickGateOx inside a p-tap ring on IN (the ring of the call), which
  ties the isolated p-well; 0.62 um outside it the p-well's edge, the kit's
  isolbox PCell (nBuLay under it all, an NWell ring 1.05 um wide with an
  n-tap and a contact ring, `cont_ring='O'`), its ring joined to IN by the IN
  strap on Metal2. As in the pmos cell, half A is drawn once and mirrored.
  The cell is flattened before it is written: Magic keeps the nmos bodies on
  the isolated p-well's net only when the devices and the isolbox are in one
  cell (section (c) above).
- Size 32.00 um x 43.26 um, 1,384 um2, against 3,254 um2 for the pmos cell
  (`signoff run signoff/bridge_input.toml`, commit e777830).

### Sign-off of the cell, and what signoff cannot judge

Same run: drc (the kit's KLayout deck, no violation), lef and rebuilt pass;
`make ringcheck` finds 5 devices (four hv nmos, each over nBuLay in its p-tap
ring inside a closed NWell ring with its n-tap; one MIM array of two) and no
finding.

- **LVS: a 'tool:' row.** A schematic that lists an isolbox makes signoff
  extract the cell with the kit's KLayout deck, and then its reader of the
  schematic refuses the line: "in the schematic, XISO uses isolbox, which is
  neither a defined subcircuit nor a device of the kit". The kit's deck, read
  as a second opinion (`run_lvs.py --run_mode=deep`, 6 s), extracts the
  isolbox too, but puts its nBuLay terminal on a net of its own: its rules
  join nBuLay to nothing but that terminal, not to the NWell ring over it, so
  it reports `D$19 IN $19 VSS isolbox` against the schematic's `IN IN VSS`.
  The item stays open in `signoff/pending` (now as `bridge_input:lvs:hv_switch`).
- **The own check beside it: `make isolvs`** (`gunwale.isoextract`, run by the
  tests too). Magic extracts the flat cell (`scripts/extract_isolbox.tcl`) and
  Netgen compares it with the schematic under the kit's setup, the isolbox
  included: it is found in the drawing as the kit's PCell draws it (a
  Recog.diode ring with the text `isolbox`), its l x w is the ring's outer
  box, and its nets are those Magic gives to its p-tap (isosub), its ring's
  n-tap (NWell) and the substrate (bn); Netgen takes it for a black box and
  compares its nets, the module compares its size within 1 %. Result: match.
  A schematic with the isolbox's NWell or substrate on another net, a switch
  gate on the other gate, a body off IN, the isolbox 1.3 % longer, a switch
  of 19 um, or no isolbox line, each fails (`tests/test_isoextract.py`).
- **pex: the project's own netlist.** Magic cannot extract the isolbox, so
  signoff asks for the project's netlist of the cell (`extracted` in
  `signoff/bridge_input.toml`): `make tile` writes Magic's devices and every
  wiring capacitance with the isolbox line added
  (`build/isoextract/lib_hv_switch_nmos.spice`). signoff's pex compares it
  with the schematic and finds it holds at least half of Magic's wiring:
  41.6 fF. It passes.
- Magic's devices carry the bodies on IN: each of the ten sg13_hv_nmos
  fingers and reset devices has its fourth node on IN.

### The project's rows on the extracted cell

`signoff run signoff/bridge_input.toml -v`, 8 cores, commit e777830
(figures from `build/signoff/bridge_input/spec/values.csv`), on the
project's own extraction. Benches `nmos_ron` and `nmos_stress` are the ron
and stress benches pointed at this cell (`benches/nmos_ron.sp`,
`benches/nmos_stress.sp`, the stimulus shared through `benches/*_stimulus.inc`);
the nmos ron bench drives its 10 uA from the far terminal into IN, so that IN
stays the source, as on the pmos. The SOA margins are the least, over every
device, pair and time point, of the kit's card (hv: VGS, VGD, VGB, VDS 3.0 V;
VDB, VSB 1.6 V; lv: 1.6 V) less the abs voltage.

| corner | nmos_ron (ohm, 1.08 V) | nmos_ron_vdd_1v0 (ohm) | nmos_hv_stress (V) | nmos_lv_stress (V) | nmos_hv_soa (V) | nmos_lv_soa (V) | ron under boot_cap_fifth (ohm) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 449 | 592 | 1.217 | 1.3280 | 0.468 | 0.272 | 4,375 |
| ss_hot | **700** | **914** | 1.238 | 1.3280 | 0.451 | 0.272 | 4,735 |
| ss_cold | 488 | 748 | **1.244** | 1.3285 | **0.440** | 0.272 | 56,139 |
| ff_hot | 481 | 578 | 1.183 | 1.3286 | 0.502 | 0.271 | 2,059 |
| ff_cold | 290 | 375 | 1.189 | 1.3300 | 0.487 | 0.270 | 2,822 |
| sf_cold | 430 | 630 | 1.227 | **1.3313** | 0.460 | **0.269** | 42,492 |
| fs_cold | 316 | 419 | 1.212 | 1.3279 | 0.471 | 0.272 | 3,182 |

- Row nmos_ron (max 1000 ohm): worst 700 ohm at ss_hot. Passes. The schematic
  reads 653 ohm there (the same bench with `--schematic`): the extracted gate
  wiring lowers the boot ratio.
- Row nmos_ron_mc (40 samples at tt): 442 to 460 ohm, mean 451, sigma 4.1.
  Passes.
- Stretch row nmos_ron_vdd_1v0: worst 914 ohm at ss_hot. Met, with less
  margin than the pmos cell's 683 ohm.
- Row nmos_hv_stress (max 3.3 V): worst 1.244 V. Rows nmos_hv_soa and
  nmos_lv_soa: margins 0.440 V and 0.269 V; the hv margin is set, as on the pmos
  cell, by VDB of a reset device, whose drain is the other switch's gate.
- Stretch row nmos_lv_stress: missed, 1.3279 to 1.3313 V against 1.32 V, the lv
  buffers overshooting VDD as the pmos cell's inverters do; carried in the
  pending row of stretch row lv_stress.
- The boot capacitors see up to 3.06 V across their plates on this cell
  (`mim_vmax_v`, tt), against 1.80 V on the pmos cell: the top plate rides at
  IN plus the boot step while the bottom plate swings 0 to VDD. No row bounds
  it; the kit's process specification (section 2.12, MIM Capacitor) gives a
  breakdown voltage BVMIM of at least 15 V (23 V typical), five times as much.
- Planted fault `boot_cap_fifth` (the same patch; the generator then draws this
  cell's boot capacitors 5.37 um square), judged on row nmos_ron by the
  project's fault entry `boot_cap_fifth_nmos`: caught at every corner, 2,059 to
  56,139 ohm against 1000 ohm (the study's schematic read 1,485 to 4,722 ohm).
  On this cell the fault that the pmos cell misses (921 ohm) is caught by a
  wide margin, as the architecture's section 3.1 expected from its boot ratio.
- Run cost: the nmos_ron deck 3.7 to 4.1 CPU-s a run and nmos_stress 3.9 to 4.5
  on the schematic (`signoff sim signoff/bridge_input.toml nmos_ron --schematic
  --samples 0 --at vdd=1.08`, and nmos_stress at 1.32 V, one run a corner, commit
  fafb876); 54 and 7 runs in a full run.

Before the block can take this switch the open-switch leakage bench has to
weigh it (architecture, section 3.1), and its floor plan must keep the
isolbox's keep-outs, which the library cell does not draw: 2.2 um to NWell of
another net and 3.2 um between the INP and INN nBuLays (the study's section 4).

## The open switch under the bridge offset

In the chopper the far terminal of each open switch sits at the other bridge
output, up to 0.22 V from its own IN (architecture, section 3.1; design review
P2). Both cells park the open gate at IN, so a far terminal beyond IN on the
conducting side (above IN for the pmos, below it for the nmos) becomes the
source at |VGS| = 0.22 V and the open switch conducts below threshold.

Bench `leak` (`benches/leak.sp` on `hv_switch`, `benches/nmos_leak.sp` on
`lib_hv_switch_nmos`, sharing `benches/leak_stimulus.inc`): the cell clocked as
in the ron bench, IN at 0 V and at 3.0 V, each far terminal held dv = +0.22 V
and -0.22 V from IN while its switch is open and at IN while it is closed (the
steps inside the non-overlap gaps); the mean current through each open switch
over the settled part of its open phase in the third period. The project's rows
`leak_max_na` and `leak_nmos_max_na` take the largest of the eight (max 13 nA:
50 uV of row 3 across a 3.7 kohm bridge arm). `signoff sim
signoff/bridge_input.toml leak --samples 0` and `nmos_leak`, extracted cells,
commit 7cdad73 (nA, from the far terminal into the cell; IN 0 V and 3.0 V agree
to 3 digits, switches A and B to 0.02 %):

| corner | hv_switch, dv +0.22 V | hv_switch, dv -0.22 V | lib_hv_switch_nmos, dv +0.22 V | lib_hv_switch_nmos, dv -0.22 V |
|---|---:|---:|---:|---:|
| tt | 11.74 | -0.0025 | 0.0003 | -1.084 |
| ss_hot | **261.95** | -0.478 | 0.050 | **-21.68** |
| ss_cold | 0.018 | 0.0001 | 0.0001 | -0.0013 |
| ff_hot | **2,434.9** | -4.55 | 0.82 | **-349.08** |
| ff_cold | 1.16 | 0.0000 | -0.0001 | -0.157 |
| sf_cold | 0.40 | -0.0001 | 0.0001 | -0.0043 |
| fs_cold | 0.051 | -0.0001 | 0.0001 | -0.047 |

- Both rows are missed at the hot corners: 2,434.9 nA (hv_switch) and
  349.08 nA (lib_hv_switch_nmos) at ff_hot. Both stand in `signoff/pending`
  with these figures.
- The pmos bench reads the shared probe of the review to four digits (262 nA
  at ss_hot, 2.43 uA at ff_hot, and 10.18 and 103.1 nA at dv 0.11 V against
  10.2 and 103), by another deck and window.
- The measurement reads 10.000 nA on a 22 Mohm stand-in at 0.22 V, in all eight
  figures (`tests/test_leak_bench.py`).

How far beyond IN the open gate must sit (`bash
studies/hv_switch_leak_margin.sh`, `studies/hv_switch_leak_margin.out`,
schematics, commit fa2e938): at dv 0.22 V with the gate held 0, 0.1, 0.2 and
0.3 V beyond IN, the pmos carries 2,435, 438.5, 77.9 and 14.9 nA at ff_hot and
needs 0.309 V to meet 13 nA (0.178 V at ss_hot); the nmos carries 349, 64.5,
10.6 and 0.37 nA and needs 0.189 V (0.031 V at ss_hot). A gate parked at the
far terminal itself still lets the pmos carry 4.5 nA at ff_hot.

What a repair needs. The gate of either cell moves between its open and its
closed level by the boot step alone, eta x VDD (0.88 x VDD for the nmos cell,
0.94 x VDD for the pmos cell), and the reset pair fixes the open level at IN.
Moving the open level beyond IN takes the same amount off the closed drive:
the sum of the two must fit in eta x VDD. `bash studies/hv_switch_gate_swing.sh`
(`studies/hv_switch_gate_swing.out`, one switch device, DC, every corner) gives
the closed drive each device needs: the nmos 20u/0.45u reads 822 ohm at
|VGS| 0.9 V and 1,345 ohm at 0.8 V at ss_hot; the pmos 50u/0.4u reads 936 ohm at
0.9 V and 2,044 ohm at 0.8 V at ss_cold. So the nmos needs about 0.19 V + 0.9 V
= 1.09 V of swing and the pmos 0.31 V + 0.95 V = 1.26 V, against 0.95 V and
1.02 V at VDD 1.08 V and 1.16 V and 1.24 V at VDD 1.32 V (where the leakage is
worst). Neither fits: sharing the swing between the two levels fails row ron or
the leak row at some corner, and neither a narrower nor a longer switch trades
better, since its off current and its on conductance scale together. A repair
at the cause therefore needs a gate swing beyond VDD: a boot driver above VDD
(a local pump, as candidate (a) had), or a reset reference pumped beyond IN
with its own well, or the well and gate both switched to the far terminal's
side. None is drawn yet; these are the open part of the leak rows.

### Repair attempts on the isolated nmos (schematic)

`taskset -c 4,5,6,7 bash studies/hv_switch_three_level.sh` (commit 827245e;
report `studies/hv_switch_three_level.md`, figures per corner in
`studies/hv_switch_three_level.out`) tries the three-level boot drive on
`lib_hv_switch_nmos`: a local charge pump to about 2 x VDD (1.976 V at ss_cold,
VDD 1.08 V), each boot capacitor's bottom plate at the pumped level while its
switch is closed, at 0 while it is open and at VDD in the gaps, and the gates
reset to IN only in the gaps. Schematics only; nothing of it is drawn.

| | cell as drawn | attempt 1 | attempt 2 |
|---|---:|---:|---:|
| ron, worst at VDD 1.08 V (ohm) | 653 | 728 | 271 |
| leak, worst (nA, ff_hot) | 349 | **19.2** | 0.29 |
| least hv SOA margin (V) | 0.419 | 0.178 | **-0.055** |
| largest junction forward bias at an open edge (V) | 0.11 | 0.73 | 0.84 |
| rough area (um2) | 1,384 | 3,500 | 3,550 |

- Attempt 1, the scheme as planned: the open gate's own reset device, whose
  gate sits at IN outside the gaps, pulls the open gate back from 0.45 V to
  0.150 V below IN by the end of the phase; 0.19 V is needed, and the row is
  missed at 19.2 nA.
- Attempt 2, each reset gate held at the lower of its own gate and IN: the leak
  row and row ron are met, but the closed level floats 1.04 to 1.44 V above IN
  and a reset device's VDB reaches 1.655 V at ss_hot, 55 mV past the kit's
  1.6 V card.
- Both put n+ regions on the open gate 0.73 to 0.84 V below the p-well on IN at
  each opening edge, a forward bias that no card bounds and that the kit's
  isolbox model (no bipolar effect) does not simulate.
- Attempt 3 (the same study, rerun at commit 36244b2, 378 runs; the figures
  with a finer step, which the floating p-wells need): each reset device in a
  floating p-well of its own and a 2 V reset pulse from a gap pump. Leak
  0.117 nA and ron 869 ohm, but the pulse puts the hold devices' drains 2.345 V
  above their p-well, 0.745 V past the VDB card, and from a bad start the cell
  stays stuck.
- Its variation 1 (no gap pump; the drivers take the phases and the boot
  plates' fall is delayed, so each reset gate starts from IN): every row and
  card holds at every corner (ron 841 ohm at ss_hot, 860 on the project's
  deck; leak 0.118 nA; hv SOA margin 0.248 V; hv_stress 2.577 V) and the cell
  recovers from three bad starts; but the open gate's n+ regions go 0.451 V
  below their p-well at the opening edge at ss_cold (0.355 V at ss_hot), past
  the 0.3 V that the study takes as the bound (a reset device carries 0.22 nA
  at 0.3 V and 1.2 uA at 0.6 V, 125 C; the isolbox model has no bipolar
  effect).
- Its variation 2 (the wells' hold devices gated by the other gate) holds that
  bound too (0.289 V), but reads 968 ohm at ss_hot with a fine step (about
  1,036 ohm once extracted, by the drawn cell's 7 %), 2.03 Mohm at fs_cold on
  the project's coarse deck (a false state), and its run from a bad start at
  ff_hot stops.
- So no attempt holds every bound. Variation 1 comes closest: it misses only
  the junction bound, and only where that junction's current is small (about
  0.002 nA at -40 C); it costs six isolboxes per cell (about 3,900 um2, 2.8
  times the drawn cell). It is the one drawn (next section).

## The three-level boot drive

The block's switch is now variation 1, drawn: `hv_switch(dev='sg13_hv_nmos',
w='20u', l=None, boot_cap='cmim:12x12', ring='ptap')` draws it by default
(`drive='three_level'`, `gunwale/cells/hv_switch_3l.py`); `drive='two_level'`
still draws the cell above, which is no longer signed off. The circuit is the
study's `hv_switch_3l_a3v1` with two changes, both for row ron once extracted:

- the pump capacitors CFA, CFB are 24 x 44 um (1.58 pF) where the study had
  24 x 24 um. On the first drawing (24 x 24 um) the extracted cell read
  1,069.6 ohm at ss_hot against 822 ohm for its own schematic, both on the
  project's ron deck; wiring of about 17 fF on each gate and 14 fF on each pump
  node took 60 mV from the closed drive (0.845 against 0.904 V above IN), and
  near threshold at ss_hot each mV costs about 4 ohm. A taller pump capacitor
  lifts the pumped level: 1,001, 952 and 927 ohm at 30, 40 and 48 um (the
  extracted netlist with only the capacitor's length changed, ss_hot);
- one isolbox for each pump device (XISOPA, XISOPB) where the study shared one
  between NFA and NFB, so that the two halves are mirror images.

Drawn parts (each a subcell, flattened into the cell): `reset_well` (MRA,
MHA1, MHA2, MWA1..3 in the isolbox of WA, its NWell ring on IN); `boot_driver`
(P2A in an n-well on PA, N2A in the isolbox of XA on a VDD ring, NFA in an
isolbox on VDD); `gap_logic` (the buffers with the slow fall of KA, XA's
inverter and NG = NOR(PH1, PH2, KA, KB), one lv row); the switches in the
isolbox on IN as before, with the hold-phase generators in a row over them;
CA, CB, CRA, CRB, CFA, CFB, and CHA, CHB in the side columns. Half B is half A
mirrored about the centre line; PA and PB cross on Metal4, and HA and HB run
along the top on Metal4. A p-tap bar on VSS over the pump capacitors keeps
every MIM group within 20 um of a ring. 62.6 x 102.38 um, 6,409 um2: 4.6 times
the two-level cell. The benches start the drive's inner nodes (pump nodes and
boot plates at VDD, XA and XB at 0, reset gates VDD above IN, reset p-wells,
hold phases and the clamps' middle nodes at IN) with `.ic` lines in
`benches/ron.sp`, `benches/leak.sp`, `benches/stress.sp` and the input_chopper
benches.

### Ports

| port | what |
|---|---|
| IN | the bridge-side terminal; the switches' p-well, and the NWell rings of the isolboxes on IN. The hv figures hold while IN falls over one chop period (5 us) or longer; a fall of the whole 3.0 V within one chop phase fails row hv_stress and the kit's hv card ("The hold phases" below) |
| OA, OB | the far terminals: OA joined to IN while PH1 is high, OB while PH2 is high |
| PH1, PH2 | chop phases, 0 / VDD (1.2 V logic). They must not overlap: the gap reset acts only while neither is high (NG, after KA's delayed fall), and a gap much shorter than 31.25 ns leaves the gates unreset at the next edge, so that the switches make before they break. The switch's rows are measured with 20 ns of non-overlap and 2 ns edges, the block's benches with the clock generator's 31.25 ns; ron's figures hold from 20 to 31.25 ns, and a longer gap (62.5 ns) raises ron and fails the stretch row ron_vdd_1v0 ("The hold phases" below) |
| VDD, VSS | lv supply; VSS on the outer p-tap ring and the isolboxes' substrate |

### The hold phases

In steady chopping each reset gate RA is held outside the gaps: at IN while
HA is high (MHA1), that is while KA is high, PH1 and the few ns by which KA's
fall follows PH1's; at GA while HB is high (MHA2), PH2 and the same delay. So
MRA stays off while the boot capacitor drives GA a step above or below IN; in
a gap NG lifts RA above IN (0.95 V at ss_hot, VDD 1.08 V: the study's levels
deck on the drawn cell below) and MRA brings GA back to IN. Two exceptions,
both with IN moving fast: a rise of IN (1.5 V in 1 us) leaves HA and HB
below it, and switch A reads over 1000 ohm at ss_cold and sf_cold until they
climb back, by the fourth period (the starts below); through a fall of IN within a phase the hold keeps MRA off, so GA
keeps CA's charge and ends far above IN (the hv figures' bullet below). The
hold devices take the hold phases HA and HB, not the switch gates:

- HA is KA coupled by CHA (cap_cmim 3 x 14 um) onto a cross-coupled pair of hv
  nmos on IN (MCA: HA to IN, gate HB; MCB its mirror), so that HA stands above
  IN while KA is high and at IN otherwise: 0.71 V above IN at sf_cold, VDD 1.08 V
  (the ron deck on the extracted cell, a run by hand with the nodes saved, tree
  of commit b1d1699) and 0.77 V at tt, VDD 1.2 V (the zin deck's chopped transient, a run by hand, tree of commit f4600cb).
  Each of the pair brings the other back to IN while it is high.
- Two diode-connected hv nmos in series (MDA1, MDA2) hold HA under two
  thresholds above IN. Without them a start with HA high and HB low holds
  itself: HA keeps MCB on, HB never rises, and HA stays high through the gaps.
- The six devices of a half are one nmosHV of three 0.5 um fingers (strips IN,
  DHA, HA, IN; gates DHA, HA, HB), in the switches' p-well on IN.

So a gate left above or below IN cannot hold the reset off. The study
`studies/hv_switch_starts.sh` (`studies/hv_switch_starts.out`) starts the
extracted cell from such states at every corner (below).

Sign-off of the cell (`signoff run signoff/bridge_input.toml`, commit b1d1699, 8
cores): drc (the kit's decks, no violation), pex (the project's netlist with
seven isolboxes), lef and rebuilt pass; LVS stays the 'tool:' row, and `make
isolvs` matches (61 devices with the seven isolboxes; a schematic with XMHA2's
gate and source swapped, with XMHA1 gated by GA, or with MCA's gate on HA
fails); `make ringcheck`: 18 devices, no finding. The rows on the extracted
cell, same run, against the two-level cell (commit e777830 for the rows and
7cdad73 for leak):

| row | limit | two-level cell | three-level cell |
|---|---:|---:|---:|
| ron, worst (ohm, VDD 1.08 V) | 1000 | 700 (ss_hot) | 589.3 (ss_hot), with a 20 ns non-overlap; 748.0 with 31.25 ns, 817.1 with 62.5 ns (the ron_latched deck) |
| ron_mc, 40 samples at tt (ohm) | 3 sigma inside 1000 | 442 to 460 | 515.6 to 556.3 |
| leak_max_na, worst (nA) | 13 | **349.08** (ff_hot) | 0.449 (ff_hot) |
| hv_stress (V) | 3.3 | 1.244 | 2.5925 (ss_cold), with the bridge falling over 5 us or longer; a 3.0 V fall within one chop phase fails it |
| hv SOA margin, least (V) | 0 | 0.440 | 0.207 (sf_cold), with the bridge falling over 5 us or longer; a 3.0 V fall within one chop phase exceeds the hv card |
| lv SOA margin, least (V) | 0 | 0.269 | 0.122 (ss_hot; MX2A's VDS), with 2 ns clock edges; with buffer-driven phases the lv card is exceeded |
| stretch ron_vdd_1v0 (ohm) | 1000 | 914 | 634.3 (ff_hot), with a 20 ns non-overlap; met too at the clock generator's 31.25 ns, 701.2 (ss_hot); **1,074.6** (ss_hot) with 62.5 ns, missed |
| stretch lv_stress (V) | 1.32 | **1.3313** | **1.4778** (ss_hot), with 2 ns clock edges; with buffer-driven phases the lv card is exceeded |
| nmos_ron_latched, from the latched start (ohm) | 1000 | | 748.0 (ss_hot) |
| boot_cap_fifth, ron under the fault (ohm) | caught above 1000 | 2,059 to 56,139 | 3,758.7 to 117,436 |
| area (um2) | | 1,384 | 6,409 |

Per corner, same run (ron at VDD 1.08 V and ron_vdd_1v0, both with the ron
bench's 20 ns non-overlap; leak the largest of the eight figures; hv_stress at
VDD 1.32 V with the bridge held at its level):

| corner | ron (ohm) | ron_vdd_1v0 (ohm) | leak (nA) | hv_stress (V) | lv_stress (V) | hv SOA margin (V) | lv SOA margin (V) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 535.8 | 565.3 | 0.144 | 2.5858 | 1.4383 | 0.223 | 0.162 |
| ss_hot | 589.3 | 532.6 | 0.265 | 2.5922 | 1.4778 | 0.229 | 0.122 |
| ss_cold | 409.3 | 405.3 | 0.0208 | 2.5925 | 1.4278 | 0.227 | 0.172 |
| ff_hot | 557.4 | 634.3 | 0.449 | 2.5762 | 1.4457 | 0.228 | 0.154 |
| ff_cold | 370.5 | 482.9 | 0.122 | 2.5767 | 1.4109 | 0.223 | 0.189 |
| sf_cold | 500.1 | 351.9 | 0.0278 | 2.5862 | 1.4203 | 0.207 | 0.180 |
| fs_cold | 392.0 | 511.2 | 0.0915 | 2.5849 | 1.4177 | 0.219 | 0.182 |

- Rows ron, ron_mc, leak_max_na, hv_stress and the SOA rows are met at every
  corner. The stretch row ron_vdd_1v0 is met with 20 to 31.25 ns of
  non-overlap: worst 634.3 ohm with 20 ns; at the clock generator's 31.25 ns
  with buffered phases (bench ron_latched at VDD 1.0 V, `signoff sim
  signoff/bridge_input.toml ron_latched --samples 0 --at vdd=1.0`, commit
  f0af6a0, and again on the tree of commit cf608ee with the same figures) the
  cell reads 345.3 (ss_cold) to 701.2 ohm (ss_hot). With a longer non-overlap
  the stretch row fails, **1,074.6 ohm** at ss_hot with 62.5 ns (the gap's
  bullet below), and stands in `signoff/pending` as missed with a non-overlap
  longer than 31.25 ns.
  Stretch row lv_stress is missed, 1.4778 V at ss_hot (XA dips below VSS at the
  drivers' edges), and stands in `signoff/pending` with its figure.
- The hv figures, hv_stress 2.5925 V and the hv SOA margin 0.207 V, are read
  with the bridge held at its level, and hold while the bridge common mode
  falls over one chop period (5 us) or longer: no closed phase then sees more
  than half of the fall. A fall of the whole 3.0 V within one chop phase, as
  when the bridge bias is switched off in 2 us or less while the phases run,
  leaves the closed gate about that much above IN: through the rest of the
  phase HA holds RA at IN, so MRA is off, MHA2 is off while HB sits at IN, and
  CA keeps GA's charge while IN falls. That fails row hv_stress (row 2, 3.3 V)
  and the kit's 3.0 V hv card, on MA and on MHA2 at the phase's falling edge.
  With IN falling from 3.05 V to 0 V in 1 us from 0.5 us into PH1 (the
  ron_latched deck at VDD 1.32 V with only the copy at 3.0 V changed so, runs
  by hand on the tree of commit cf608ee), GA - IN rises from 1.08 V to 3.52 V
  by PH1's fall at ss_hot, and MHA2's |VGS| (source GA, gate HB) reads 3.573 V
  at ss_hot, 3.477 V at tt and 3.365 V at ff_cold; the same fall over 5 us
  leaves it at 2.10 V (ss_hot). No bench bounds the rate: the stress bench
  holds the bridge at 3.0 V, and the start study steps IN only upward.
- The lv figures, lv_stress 1.4778 V and the lv SOA margin 0.122 V, hold with the
  stress bench's ideal 2 ns clock edges; with buffer-driven phases the lv card
  is exceeded. With PH1 and PH2 each through one sg13g2_buf_4 (200 ps raw edges,
  50 fF of wire), sharper edges, XA and XB dip further below VSS and MX2A's VDS
  reaches 1.6150 V at ff_cold, 1.6237 V at tt and 1.6287 V at ss_hot, past the
  kit's 1.6 V card by 15 to 29 mV (the stress deck with the phases so driven, a
  run by hand on the tree of commit b1d1699; the other corners not run).
- ron is read with the ron bench's 20 ns of non-overlap. With so short a gap the
  reset leaves each gate a little above IN when its phase rises, the more so for
  switch A (sf_cold, VDD 1.08 V: A 300 to 308 ohm, B 489 to 500 ohm over the
  levels), and the closed gate sits that much higher. The longer the gap, the
  more complete the reset and the higher ron reads, until about 62.5 ns. The
  ron_latched deck (buffered phases) with only the phases' gap changed, VDD
  1.08 V, reads 357.9 to 748.0 ohm at 31.25 ns (row nmos_ron_latched, worst
  ss_hot), 357.9 to 817.1 ohm at 62.5 ns and 357.9 to 817.3 ohm at 125 ns
  (worst ss_hot; ss_cold 481.0, 630.8 and 632.7 ohm; ff_cold, fs_cold and ff_hot
  move by under 0.4 ohm); at VDD 1.0 V, 345.3 to 701.2 ohm at 31.25 ns and
  391.3 to 1,074.6 ohm at 62.5 ns (runs by hand, every corner: the decks that
  `signoff sim signoff/bridge_input.toml ron_latched --samples 0 --at vdd=1.0`
  and `--at vdd=1.08` write, on the tree of commit cf608ee, with the two phase
  sources' delay and width changed; the unchanged deck run the same way reads
  701.2 ohm at ss_hot, as signoff does). Row ron holds with every gap tried; the
  stretch row ron_vdd_1v0 holds only up to 31.25 ns.
- The open gate sits 0.29 to 0.64 V below IN over its phase (the study's levels
  deck below, every corner); row leak_max_na keeps a factor of 29 at ff_hot.
- The ron bench integrates with gear: with the trapezoidal rule and 50 ns steps
  the drivers' nodes ring after a phase edge and one level at tt read 1.85 Mohm;
  5 ns steps and gear show no such excursion.
- What the benches do not bound: at the opening edge the open gate's n+
  regions go below their p-well (WA) for a few ns, because WA follows GA through
  MWA1 only once GA is a threshold below IN. The study took 0.3 V as the bound;
  the figures are below. The kit's isolbox model leaves out the parasitic npn
  (n+ region, WA, nBuLay on IN), so the figure is kept in view rather than met.

From other starts (`studies/hv_switch_starts.sh`, `studies/hv_switch_starts.out`,
commit 1a73639; the extracted cell, every corner, IN 0 and 3.0 V, VDD 1.08 V, the
clock generator's gap and buffered phases, 315 runs):

- 21 starts, 294 runs: the recorded latch; both gates 2 V above IN; one gate
  2.5 V above IN and the other 2.5 V below, both ways (the second with the reset
  gates 2 V high); both gates 2.5 V below IN; both reset gates 2.5 V above IN;
  the six nodes on IN (GA, GB, RA, RB, HA, HB) 2 V below it; the hold phases
  2.5 V apart, both ways; twelve random draws of the six within 2.5 V of IN.
  Both switches read under 1000 ohm in the third period in every run, worst
  760.6 ohm (ss_hot).
- IN stepped up 1.5 V in 1 us from the recorded latch: the step leaves HA and
  HB below IN, and the pair climbs back a little each phase. The third period
  reads switch A at 37,785 ohm (ss_cold) and 2,183 ohm (sf_cold), under 1000
  ohm at the other corners; from the fourth period every corner reads under
  1000 ohm (761.0 ohm worst, ss_hot).

The study's decks on the drawn cell, extracted (`make tile && CELLS=a3v1_drawn
CELLS_PUMP= taskset -c 4,5,6,7 bash studies/hv_switch_three_level.sh >
studies/hv_switch_three_level_drawn.out`, commit 1a73639, 61 runs):

- Junction forward bias, fine step, from the second period on: 0.526 V at
  ss_cold, 0.505 V at sf_cold, 0.465 V at fs_cold, 0.454 V at tt, 0.443 V at
  ff_cold, 0.427 V at ss_hot, 0.385 V at ff_hot; on GA's n+ regions in WA
  (MRA's drain, MHA2's source, MWA1's source) at the opening edge, and at
  ff_hot equally on HA's n+ regions in the p-well on IN (MDA1's and MCA's
  drains), where HA falls below IN as KA falls after the clamp has held it.
  By the study's junction deck a reset device's junctions carry about 0.01 nA
  at 0.52 V and -40 C and about 10 nA at 0.43 V and 125 C, for the few ns of
  the edge.
- ron with the fine step (reltol 1e-4, at most 5 ns): 566.4 ohm at ss_hot
  against 589.3 ohm on the project's deck; the coarser deck reads higher, so
  row ron is judged on the worse figure.
- Bad starts (both gates at IN + 1 V, the reset gates 2 V above IN, every node
  at 0 V with IN at 3.0 V; tt, ss_hot, ff_hot): the cell is back in every one
  by the twentieth period, the closed gate 0.85 to 1.02 V above IN.
- Gap levels at ss_hot, VDD 1.08 V: pump node 2.061 V while its phase is high,
  1.008 V in the gaps; reset gate 0.951 V above IN in the gap after PH1 and
  0.901 V after PH2; closed gate 1.016 to 1.018 V above IN, open gate 0.447
  to 0.555 V below it.

## The block's switch

The block takes the isolated hv nmos: the role `hv_switch` is drawn by
`hv_switch(dev='sg13_hv_nmos', w='20u', l=None, boot_cap='cmim:12x12',
ring='ptap')`, and the pmos stays a signed-off library cell,
`lib_hv_switch_pmos` (architecture, section 3.1: the larger worst-case margin on
rows 1 to 3 after extraction, with the fault and the sign-off state weighed).
Both on their extracted cells, every corner (`signoff run
signoff/bridge_input.toml -v`, commit e777830 for the rows, commit 7cdad73 for
leak; every figure read again, with the same value, after the renaming: the same
command on the working tree of commit 39f2674 with the renaming applied):

| | isolated nmos (now `hv_switch`) | pmos (now `lib_hv_switch_pmos`) |
|---|---:|---:|
| row ron, worst (ohm, VDD 1.08 V) | 700 (ss_hot) | 503 (ss_cold) |
| row ron_mc, 40 samples (ohm) | 442 to 460 | 395 to 402 |
| stretch ron_vdd_1v0, worst (ohm) | 914 | 683 |
| ron under boot_cap_fifth, least (ohm) | 2,059: caught | 921: not caught |
| row hv_stress, worst (V) | 1.244 | 1.359 |
| hv SOA margin, least (V) | 0.440 | 0.339 |
| lv SOA margin, least (V) | 0.269 | 0.275 |
| leak, worst (nA, ff_hot; max 13) | 349 | 2,435 |
| gate beyond IN a repair must reach (V, ff_hot) | 0.19 | 0.31 |
| area (um2) | 1,384 | 3,254 |
| sign-off | drc, pex (own netlist), lef, rebuilt pass; LVS a 'tool:' row with `make isolvs` beside it | all pass |

- Row 1: both pass; the pmos keeps more margin (50 % against 30 %), and the
  nmos meets the stretch row at VDD 1.0 V by 9 %.
- Row 2 and the SOA cards: both far inside; the nmos keeps more hv margin.
- Row 3: the open-switch leakage, the figure closest to breaking the
  residual offset, is seven times lower on the nmos, and its repair needs
  less gate travel (0.19 V against 0.31 V); neither is repaired yet.
- The planted fault: the nmos catches `boot_cap_fifth` at every corner; the
  pmos does not, and would keep it a listed miss.
- Area: the nmos takes 2.4 times less.
- Against it: the LVS item stays open as a 'tool:' row (signoff cannot read a
  schematic that lists the isolbox), so the block's own LVS will lean on `make
  isolvs` too; the kit's isolbox model is initial and has no statistics; the
  block's floor plan must keep the isolbox keep-outs (2.2 um to NWell of another
  net, 3.2 um between the INP and INN nBuLays).

So `boot_cap_fifth` now runs on the block's switch and is caught: under it row
ron reads 2,059 to 56,139 ohm (the same run), and its pending row
is dropped. The project's fault entry `boot_cap_fifth_nmos` is gone with it.

The choice after the repair. The block's `hv_switch` is now the isolated nmos
with the three-level boot drive and its hold phases ("The three-level boot
drive" above), the pmos cell is unchanged, both on their extracted cells
(`signoff run signoff/bridge_input.toml`, commit b1d1699; the pmos figures from
commit 5f97c38, the cell unchanged since):

| | isolated nmos, three-level (`hv_switch`) | pmos (`lib_hv_switch_pmos`) |
|---|---:|---:|
| row ron, worst (ohm, VDD 1.08 V) | 589.3 (ss_hot), with a 20 ns non-overlap; 817.1 with 62.5 ns | 503.4 (ss_cold) |
| row ron_mc, 40 samples (ohm) | 515.6 to 556.3 | up to 401.9 |
| stretch ron_vdd_1v0, worst (ohm) | 634.3, with a 20 ns non-overlap; 701.2 at the clock generator's 31.25 ns; **1,074.6**, missed, with 62.5 ns | 683.0 |
| ron under boot_cap_fifth, least (ohm) | 3,758.7: caught | 921: not caught |
| row hv_stress, worst (V) | 2.5925, with the bridge falling over 5 us or longer; a 3.0 V fall within one chop phase fails it | 1.3586 |
| hv SOA margin, least (V) | 0.207, as hv_stress; a 3.0 V fall within one chop phase exceeds the hv card | 0.339 |
| lv SOA margin, least (V) | 0.122, with 2 ns clock edges; with buffer-driven phases the lv card is exceeded | 0.275 |
| leak, worst (nA, ff_hot; max 13) | 0.449 | 2,434.9 |
| area (um2) | 6,409 | 3,254 |

The block keeps the nmos: it is the only cell that meets the leak row, which
guards row 3, and it catches the boot-capacitor fault. It costs twice the pmos
cell's area and SOA margins of 0.12 to 0.21 V where the pmos keeps 0.27 to 0.34
V; row ron keeps 41 % of its margin at ss_hot with the ron bench's 20 ns
non-overlap, and 18 % with 62.5 ns (817.1 ohm, "The three-level boot drive").
