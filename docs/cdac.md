# cdac: the offset CDAC's bench, proved on a stand-in

Rows 5a to 5c (`cdac_range`, `cdac_monotonic`, `cdac_step` and their `_mc`
twins; architecture, sections 1, 3.4 and 6). The CDAC cell is not drawn yet:
the bench `benches/cdac.sp` and its post script (`python3 -m
gunwale.bench.measure cdac RUNLOG`) are written against the interface below and
proved on an ideal stand-in, `tests/cases/cdac_standin.spice`. Its capacitor
array is drawn and signed off as a library cell, `lib_cap_array_cdac` ("The
array" below).

## The interface of the cell

```
.subckt cdac REF4 REF8 D0 D1 D2 D3 D4 D5 SGN PH1 PH2 OUT VDD VSS
```

| port | what |
|---|---|
| `REF4`, `REF8` | the divider's taps: lib_rdivider's TAP1 (V_bias / 4) and TAP2 (V_bias / 8) |
| `D0` .. `D5` | the code, static, 0 / VDD logic; D5..D3 on REF4 (8, 4, 2 C_u), D2..D0 on REF8 (2, 1, r C_u) |
| `SGN` | the polarity, 0 / VDD logic |
| `PH1`, `PH2` | the non-overlapping chop phases, 0 / VDD: the reference chopper is inside the cell |
| `OUT` | the common plate of the array, onto the virtual ground |
| `VDD`, `VSS` | the logic supply of the switch drivers; ground, and the reference lines' low side |

Behaviour, as the stand-in has it: a bit whose code is high has its bottom
plate on its chopped reference line, a low bit on VSS. With SGN low each line
sits on its reference while PH1 is high and on VSS while PH2 is high; SGN high
exchanges the two. So at a PH2-to-PH1 edge a selected bit with SGN low pushes
+C_bit x V_ref out of OUT into the virtual ground, and with SGN high the same
charge of the other sign. Code 0 selects no bit in either polarity, so +0 and -0
are the same point (R11).

In the block (not built): one instance on each virtual ground, the VGN one with
PH1 and PH2 exchanged, so that the pair acts differentially; CDAC2 on the C_pf
side is the same cell. Whether the drawn cell is one side or both is open; a
two-sided cell would need a second OUT and a new instance line in the bench.

## The array

```python
cap_array(unit='cap_cmim', n=[8, 4, 2, 2, 1], pattern='binary', dummies=1, side='6u', redundant=0.72)
```

drawn by `make tile` as the library cell `lib_cap_array_cdac` (library name
`cap_array_bin_8_4_2_2_1_s6_r0p72`; `gunwale/primitives/cap_array.py`,
`draw_binary`). `n` gives the unit counts of D5..D1, most significant first;
`redundant` the ratio r of D0, a unit of its own smaller side.

```
.subckt lib_cap_array_cdac B5 B4 B3 B2 B1 B0 OUT VSS
```

| port | what |
|---|---|
| `B5` .. `B1` | the top plates (TopMetal1) of D5..D1, each on a TopMetal1 bus of its own |
| `B0` | the top plate of D0, the redundant unit |
| `OUT` | the common bottom plate (Metal5) of every bit, on Metal4 at the left edge |
| `VSS` | the dummies, their Metal5 frame and the p-tap ring |

B for "bit plate" keeps the plates apart from the cell's code ports D0..D5.

**Plates.** OUT is the bottom plate. The bottom plate's parasitic (the Metal5
plate and strips to the substrate, 30.3 fF extracted, OUT to VSS) then sits on
the virtual ground, where the amplifier holds the node still, so it moves no
charge and only adds to the 1.3 pF of the amplifier input and the 10 pF of C_in.
The driven plates are the top plates, the least parasitic (2 to 17 fF each to
VSS, extracted): the reference chopper charges those from REF4 / REF8 at every
chop edge, and that charge goes to VSS, not into OUT. This is input_caps'
choice turned the same way: the side that is driven gets the top plate, the
virtual ground the bottom plate.

**Placement** (`cap_array.binary(n, 1)`, `weighted`): one row of 17 units,

```
D2 D3 D4 D4 D5 D5 D5 D5 D1 D5 D5 D5 D5 D4 D4 D3 D2
```

D1's one unit takes the centre column and every even count is spread in pairs
mirrored about it, so D5, D4, D3, D2 and D1 are exactly common-centroid: in x
by the pairs, in y because there is one row. D0 is not: it sits in the middle
of the bottom dummy row, under the centre column, on the array's centre in x
(to 2.5 nm: its corner is put on the kit's 5 nm grid) and one row pitch,
10.6 um, below it in y. Its weight is r LSB, and the redundancy it carries is
the (1 - r) LSB by which a carry may fall short. One row because a single unit
is exact only on a centre cell, which needs an odd number of rows and of
columns, and because one bit per column takes one TopMetal2 riser: two risers
over a 6 um unit (2 um wide, 2 um apart, TopVia2 enclosed by 0.5 um in
TopMetal1) do not fit.

**Drawing.** Each column has a Metal5 strip under its unit, Via4 onto the
Metal4 bus of OUT in the gap below the row; D0's Metal5 plate joins the centre
column's strip. Each unit has a TopVia2 at its centre under a TopMetal2 riser,
which runs past the dummy row and the frame to its bit's TopMetal1 bus (TopVia2
at the crossing): the buses of D5, D3 and D1 above the array, those of D4, D2
and D0 below (D0's riser can only go down, D1's over it only up), three a side
so that the p-tap ring stays within the 20 um of LU.a and LU.b. A ring of 39
dummy units (the 40 places of the ring less D0's), each tied top to bottom and
joined by a Metal5 frame to the p-tap ring, as the common-centroid pair's.
Drawn size 178.8 um x 62.0 um (11,086 um2), ring included.

**Sizes, by hand** (the kit's cap_cmim: 1.5 fF/um2 of area and 40 aF/um of
edge, `capacitors_mod.lib`, cap_typ): C = 1.5 s^2 + 0.16 s fF for a side s in um.
C_u = 55 fF gives s = 6.002 um; on the 5 nm grid 6.0 um, C_u = 54 + 0.96 =
54.96 fF, above the 51.40 fF that row 5a needs with the drawn C_in of 10.19 pF
(7 % over). D0's side is the one whose area and edge give r C_u, not r times
the area: 0.72 x 54.96 = 39.571 fF gives s = (-0.16 + sqrt(0.0256 + 6 x
39.571)) / 3 = 5.0832 um, on the grid 5.085 um: 38.786 + 0.814 = 39.599 fF,
r = 0.7205 (`cap_array.side_for`). The call refuses an r that gives a side under
3 um (a TopVia2 on the PCell's inset plate), an even count with D0 (no centre
column over it), more than 63 units or six bit plates, and a unit side outside
the library's 5 to 30 um.

**Hand against extracted.** `bash studies/cdac_array_caps.sh` (after `signoff
run signoff/bridge_input.toml --only drc,lvs,pex,lef,rebuilt -v`, commit
e460ab5, tt, 27 C, AC at 200 kHz; `studies/cdac_array_caps.out`): each bit plate
driven alone with every other port at AC ground, the capacitance is the
current into OUT held at 0 V over the drive, on the committed schematic and on
signoff's pex netlist (the MIM devices and 124.1 fF of wiring).

| bit | units | hand (fF) | schematic (fF) | extracted (fF) | extracted / hand | extracted / D1's |
|---|---:|---:|---:|---:|---:|---:|
| D5 | 8 | 439.680 | 439.680 | 443.641 | 1.0090 | 7.992 |
| D4 | 4 | 219.840 | 219.840 | 222.090 | 1.0102 | 4.001 |
| D3 | 2 | 109.920 | 109.920 | 110.914 | 1.0090 | 1.998 |
| D2 | 2 | 109.920 | 109.920 | 110.979 | 1.0096 | 1.999 |
| D1 | 1 | 54.960 | 54.960 | 55.510 | 1.0100 | 1 |
| D0 | r = 0.7205 | 39.599 | 39.599 | 40.249 | 1.0164 | 0.7251 |

The extraction adds 0.50 to 0.65 fF of wiring per unit from each bit plate to
OUT: 0.9 to 1.0 % of each bit and 1.6 % of D0, whose extracted ratio to D1 is
0.7251. Per unit it is highest for D0 (0.65 fF; its riser and Metal5 bridge
pass OUT's strip) and for D4 and D2 (0.56 and 0.53 fF; their risers cross OUT's
Metal4 bus below the row), 0.50 fF for D5, D3 and D1; the pex netlist gives the
totals, not where they lie. Extracted, C_u reads
55.46 fF (D5 / 8), still above 51.40 fF. Coupling between bit plates (up to
7.8 fF, D4 to D2, whose buses lie side by side below the row) joins two
driven nodes and does not reach OUT.

Sign-off of the cell, same run: drc, lvs (45 devices and 8 ports match), pex,
lef and rebuilt pass; `make ringcheck` finds the array in its closed p-tap
ring. Tests: `tests/test_cap_array.py` (the placement's counts and centroids,
the arguments just past each limit, the netlist's lines, the built cell's units
about the centre), `tests/test_mim_count.py` and `tests/test_views.py` take the
cell.

## What the bench measures

`benches/cdac.sp` holds the drawn divider and the cell:

```
Xdiv vbias ref4 ref8 0 0 lib_rdivider
Xcdac ref4 ref8 d0 d1 d2 d3 d4 d5 sgn ph1 ph2 out vdd 0 cdac
```

V_bias is 5.0 V on the divider's TOP, so the taps are the drawn ones and a
planted divider fault reaches the CDAC's figures. The code and the phases are at
{vdd}. A 0 V source holds OUT (the ideal virtual ground); a unity current-
controlled current source copies its current into 1 pF, so the charge is 1 pF
times that node's change between 0.4 us (PH2 settled) and 1.0 us (PH1 settled,
568 ns after its edge). One chop edge per transient: PH2
falls at 0.4 us, PH1 rises 31 ns later, 1 ns edges (the clock generator's non-
overlap). 1 Tohm across the 1 pF gives the DC solution a path and droops the
charge by 0.6 ppm over the read.

Sixteen transients of 1 us: for SGN low (p) and high (n), code 0, each bit
alone and all bits on. The deck prints `c_in_pf` (10.19, the input capacitance
that refers the charge to the input, stated in the deck), `vbias_v`, `ref4_v`,
`ref8_v`, and each charge in fC: `q_zero_S_fc`, `q_d0_S_fc` .. `q_d5_S_fc`,
`q_full_S_fc`.

The post script composes the signed axis: -63 .. -1 from SGN high, one zero
(the mean of +0 and -0), +1 .. +63 from SGN low; each code's compensation is
(q_zero + the sum over its bits of q_dK - q_zero) / C_in (fC / pF = mV). It
prints:

- `range_mv`: the smaller of the two polarities' full scale, +63 less the zero
  and the zero less -63 (row 5a, >= 100 mV);
- `monotonic`: 1 if each of the 126 steps along the axis is positive, else 0
  (row 5b);
- `step_max_mv`: the largest step (row 5c, <= 8 mV);
- `superposition_err_pct`: the larger over the two polarities of
  abs(composed full scale - q_full) / abs(q_full - q_zero), in %; no row yet;
- `# range:`, `# worst step:`, `# largest step:`, `# zero:` comment lines: the
  codes behind each figure, the two zeros, the taps.

A missing, empty or garbled log, a figure missing or printed twice, a line
starting with `q_` or a figure's name in another form, a value that is not
finite, a C_in or tap voltage that is not positive, or a full-scale run that
moved no charge: exit status 1.

## Figures on the stand-in

The stand-in: ideal capacitors of `cdac_cu` x units (D0: `cdac_r` x C_u),
switches of 100 ohm on and 1 Tohm off (with 1 ohm the 0.2 ps edges left
ngspice 5e-5 off the charge). By hand at C_u 55 fF, r 0.72, C_in 10.19 pF, V_bias
5 V: LSB = C_u V_bias / 8 / C_in = 3.37341 mV, full scale 31.72 LSB = 107.005 mV,
the largest step r LSB = 2.42886 mV, the smallest (1 - r) LSB = 0.94455 mV; bit
charges 550, 275, 137.5, 68.75, 34.375, 24.75 fC.

`PYTHONPATH=. .venv/bin/python -m pytest -q -s tests/test_cdac_bench.py`,
commit 573b9bd, tt, 27 C, VDD 1.2 V (divider: eight plain 4.5 kohm resistors,
`tests/cases/divider_standin_*.spice`, or the committed lib_rdivider schematic
with the kit's rppd at `res_typ`):

| case | C_u (fF) | range_mv | monotonic | step_max_mv | superposition_err_pct | by hand |
|---|---:|---:|---:|---:|---:|---|
| nominal | 55 | 107.004 | 1 | 2.42885 | 0.00046 | 107.005, 1, 2.42886 |
| one D4 unit doubled (5 C_u) | 55 | 113.751 | 0 | 7.69136 | 0.00043 | code 31 17.72 LSB, code 32 16 LSB: -5.8023 mV at -32 to -31 and +31 to +32 |
| range just under | 51.3 | 99.8059 | 1 | 2.26546 | 0.00025 | 99.8059 |
| range just over | 51.5 | 100.195 | 1 | 2.27429 | 0.00024 | 100.195 |
| step just under | 180.9 | 351.947 | 1 | 7.98871 | 0.00006 | 7.98871 |
| step just over | 181.4 | 352.920 | 1 | 8.01079 | 0.00014 | 8.01079 |
| REF4 and REF8 swapped | 55 | 72.3258 | 0 | 4.8577 | 0.00000 | D0 at 2 r LSB: 4.8577 |
| drawn divider schematic | 55 | 107.004 | 1 | 2.42883 | 0.00028 | taps 1.24999 and 0.624996 V |

The superposition error of a few 1e-4 % is the rounding of the six digits
that ngspice's `echo` prints; a drawn cell's charge injection and switch
nonlinearity will show above it.

CPU-s per run (ngspice, one thread, `resource` on the child): 0.25 to 0.28 s on
the stand-in with plain resistors, 0.84 s with the divider's schematic and the
kit's rppd; the budget's ceiling for a cdac run is 8 s (architecture 7).
The drawn cell's rate is not known yet.

## Tests

`tests/test_cdac_bench.py` (40 cases, all pass at commit 573b9bd):

- each bit and polarity against units x C_u x its tap, within 1e-4; +0 and -0
  both present and both about 0;
- a perfect DAC with both zeros reads monotonic 1; the axis has 127 codes, and
  the same axis with both zeros as two codes would hold a step of nothing (R11);
- one D4 unit doubled reads monotonic 0, code 31 at 17.72 LSB and code 32 at
  16 LSB (the locked fault's case);
- range just under and over 100 mV, step just under and over 8 mV, by C_u,
  against the locked limits read from `signoff/bridge_input.limits.toml`;
- the step and range against LSB = C_u V_bias / 8 / C_in within 1e-4 (a factor
  of two, a unit missing from a bit or a tap swap is far outside); the
  swapped-tap divider reads its own hand figures, and 100 times the tolerance
  off the formula;
- on the committed lib_rdivider schematic at tt, within 3e-4;
- the worst-of picks in all four orders (the smaller range at either polarity,
  the largest step at either), and the superposition error at either;
- 20 bad logs (missing figures, printed twice, unknown bit, garbled value,
  bytes or name, nan, inf, C_in zero or negative, tap negative, a full-scale
  run with no charge) and a missing log: each exits 1.

## The reference chopper

The switches of the cell's chopped reference lines and its static code
switches (architecture 3.4, design review R12), chosen on schematics by one
study: `taskset -c 7 bash studies/ref_chopper.sh > studies/ref_chopper.out`,
commit 836c2ef (decks `studies/ref_chopper.sp`, `_ron.sp`, `_leak.sp`, sizes
`studies/ref_chopper_sizes.inc`, SOA post script `studies/ref_chopper_soa.py`;
ngspice-45, one thread a run, 28 runs). Every figure below is from that run
unless it says "by hand" or "trial". The seven locked corners with their
VDD and temperature; REF4 1.375 V and 1.125 V (V_bias 5.5 and 4.5 V).

### The choice

Levels at hand: VSS, VDD 1.08 to 1.32 V and REF4 1.125 to 1.375 V, so REF4 can
sit 0.295 V above VDD or 0.195 V below it. An hv pmos from REF4 onto the line
must have its gate at REF4 when open: an lv inverter's VDD would leave it at
VGS = -0.295 V, and the code gates below show what that leaks (61 nA at ff
125 C). Its gate is therefore driven from a rail at REF4: a cross-coupled hv
level shifter on REF4 (no static current), whose low level is VSS. That gives
VGS = -REF4 = -1.125 to -1.375 V when closed. A boot capacitor from VDD would
give about -eta VDD = -1.0 to -1.24 V (by hand, eta 0.94 as in
`docs/hv_switch.md`), with the gate pushed below VSS at some supplies. The pmos
reads 2.1 to 5.0 kohm, so no other pair was needed.

| switch | device | gate |
|---|---|---|
| XP, REF4 onto the line | sg13_hv_pmos 4 / 0.4 um, well on REF4 | GA: VSS closed, REF4 open, from the level shifter |
| level shifter | sg13_hv_pmos 0.5 / 0.4 um cross-coupled pair on REF4, sg13_hv_nmos 1 / 0.45 um pull-downs from PHA and its lv complement; XND, an sg13_hv_nmos 1 / 0.45 um gate on the other node (GAB) to VSS | 0 / VDD logic in |
| XN, line to VSS | sg13_hv_nmos 2 / 0.45 um on VSS | GN: 0 / VDD from lv inverters |
| REF4 code gate (D5..D3), line to plate | sg13_hv_nmos 1 / 0.45 um, sg13_hv_pmos 2 / 0.4 um with its well on REF4 | 0 / VDD (lv level); see the leakage |
| REF4 bit's VSS code switch | sg13_hv_nmos 1 / 0.45 um | 0 / VDD |
| REF8 line onto REF8 | lv transmission gate: sg13_lv_nmos 1 / 0.13 um, sg13_lv_pmos 2 / 0.13 um, well on VDD | PHA, its complement |
| REF8 line to VSS | sg13_lv_nmos 1 / 0.13 um | GN |
| REF8 code gate (D2..D0), VSS code switch | lv gate 0.5 / 0.13 and 1 / 0.13 um; sg13_lv_nmos 0.5 / 0.13 um | 0 / VDD |

XND is there for the SOA. Without it, VDB of the shifter's pmos reached
1.6153 V at sf_cold, 5.5 V (margin -0.0153 V; the same script at commit
68c3e51, its output as committed in 836c2ef): at PHA's rise the pull-down's
channel charge kicks GAB below VSS (to -0.57 V in a trial at sf_cold) while
REF4 dips. Trials at sf_cold, 5.5 V: a 4 um gate load with its channel on
REF4 left GAB's swing coupled into REF4 as XP opened (-12.0 fC in the gap);
on VSS, 4 um and 2 um gave -7.7 and -6.6 fC, and 1 um (kept) gives a margin of
0.125 V and -5.1 fC in the committed run.

The lv devices were kept at 0.13 um: at 0.5 um the kit's lv cards leak more,
not less (trial at ff_hot, REF8 gate at 2 / 4 um: 70.6 nA at 0.5 um against
11.1 nA at 0.13 um).

### Conditions

- `ref_chopper_ron.sp`, DC: each closed switch with its drain 10 mV off its
  line level, gate at its closed level; ron = 10 mV over the current. A 1 kohm
  stand-in in the same deck reads 1000 ohm at every corner and V_bias.
- `ref_chopper_leak.sp`, DC: each open switch between its reference and VSS,
  the line on the other level, gates at their open levels; the current from
  the higher terminal into the lower. A 1 Gohm stand-in across REF4 reads
  1.375 and 1.125 nA at every corner (the script fails beyond 1e-4). No switch
  sees the other sign: every open switch has a reference on one side and VSS
  on the other, the reference the higher (the line and the plates sit only
  on the two levels), so each row is one sign. The code gate is also read
  with its pmos gate at 1.08 V, the lowest VDD, at every corner.
- `ref_chopper.sp`, transient, 3.6 periods of 200 kHz: divider of eight ideal
  units (the extracted lib_rdivider's total at the corner's res section over
  eight; REF4 Thevenin 6.75 kohm at typ, REF8 3.94 kohm), ideal PHA and PHB
  (0 / VDD, 31 ns non-overlap, 1 ns edges, SGN low), every bit selected and one
  deselected unit on each line, ideal capacitors of C_u 55 fF onto an ideal
  virtual ground (REF4 line 14 C_u = 770 fF, REF8 line 3.72 C_u = 205 fF). The
  charge into the virtual ground is read on a unity-gain copy into 1 pF.
  Settling: the last time the D5 plate (D2 on REF8), behind its code gate, is
  more than 0.1 % of the reference away from its final level, after the
  closing phase's edge. Injection: the charge over the 31 ns gap, when only
  the opening switch has moved. Break-before-make: from the opening gate
  passing |VGS| 0.3 V to the closing one passing it. SOA: every device's six
  pairs over the whole transient against the kit's cards (hv 3.0 V for VGS,
  VGD, VDS, VGB; 1.6 V for VDB, VSB; lv 1.6 V), and how far any lv device's
  terminal rises above VDD.

### Figures

On-resistance (ohm), REF4 1.375 / 1.125 V where they differ (REF8 0.6875 /
0.5625 V):

| corner | XP at REF4 | XN at VSS | code gate at REF4 | code gate at VSS | VSS code switch | REF8 gate at REF8 | XN8 | REF8 code gate at REF8 | at VSS |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 2,741 / 3,981 | 2,202 | 5,271 / 7,642 | 4,634 | 4,634 | 4,141 / 4,782 | 705 | 8,409 / 10,605 | 1,489 |
| ss_hot | 3,574 / 4,975 | 4,673 | 6,931 / 9,638 | 9,768 | 9,768 | 5,024 / 10,802 | 1,080 | 10,048 / 23,262 | 2,329 |
| ss_cold | 2,965 / 4,780 | 2,454 | 5,691 / 9,168 | 5,271 | 5,271 | 8,265 / 101,762 | 863 | 17,048 / 236,918 | 1,879 |
| ff_hot | 2,669 / 3,571 | 2,348 | 5,150 / 6,875 | 4,872 | 4,872 | 1,675 / 1,584 | 759 | 3,437 / 3,342 | 1,579 |
| ff_cold | 2,110 / 3,096 | 1,179 | 4,024 / 5,889 | 2,479 | 2,479 | 2,267 / 1,989 | 553 | 4,704 / 4,304 | 1,143 |
| sf_cold | 2,294 / 3,430 | 2,199 | 4,382 / 6,536 | 4,702 | 4,702 | 3,664 / 12,966 | 824 | 7,350 / 27,228 | 1,778 |
| fs_cold | 2,720 / 4,258 | 1,813 | 5,213 / 8,148 | 3,849 | 3,849 | 5,974 / 21,643 | 758 | 12,192 / 48,250 | 1,603 |

Open-switch leakage (nA), REF4 1.375 / 1.125 V (REF8 0.6875 / 0.5625 V):

| corner | XP (line at VSS) | XN (line at REF4) | code gate off, gate VDD | same at VDD 1.08 V | code gate off, pmos gate on REF4 | VSS code switch | REF8 gate | XN8 | REF8 code gate | REF8 VSS code switch |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 2.4e-04 / 2.3e-04 | 1.0e-04 / 8.8e-05 | 0.011 / 6.4e-05 | 0.230 / 4.3e-04 | 1.8e-04 / 1.7e-04 | 4.9e-05 / 4.3e-05 | 0.019 / 0.017 | 0.017 / 0.015 | 8.1e-03 / 7.3e-03 | 7.1e-03 / 6.3e-03 |
| ss_hot | 0.055 / 0.052 | 9.3e-03 / 8.5e-03 | 4.83 / 0.058 | 4.83 / 0.058 | 0.034 / 0.032 | 4.8e-03 / 4.4e-03 | 0.335 / 0.319 | 0.131 / 0.115 | 0.152 / 0.146 | 0.052 / 0.046 |
| ss_cold | 1.4e-06 / 1.2e-06 | 1.5e-06 / 1.2e-06 | 2.6e-04 / 2.3e-06 | 2.6e-04 / 2.3e-06 | 2.8e-06 / 2.3e-06 | 1.4e-06 / 1.2e-06 | 2.3e-04 / 2.3e-04 | 2.1e-05 / 1.3e-05 | 1.1e-04 / 1.1e-04 | 1.0e-05 / 6.2e-06 |
| ff_hot | 0.451 / 0.436 | 0.159 / 0.146 | 0.789 / 0.095 | 61.2 / 0.644 | 0.348 / 0.331 | 0.088 / 0.081 | 4.95 / 4.41 | 4.63 / 4.09 | 2.36 / 2.12 | 2.20 / 1.96 |
| ff_cold | 4.4e-06 / 3.3e-06 | 4.1e-06 / 3.4e-06 | 1.2e-05 / 3.4e-06 | 0.026 / 8.6e-06 | 5.6e-06 / 4.5e-06 | 2.6e-06 / 2.1e-06 | 8.0e-03 / 7.6e-03 | 3.5e-03 / 2.9e-03 | 3.8e-03 / 3.7e-03 | 1.6e-03 / 1.4e-03 |
| sf_cold | 2.1e-06 / 1.8e-06 | 1.5e-06 / 1.3e-06 | 8.0e-03 / 4.1e-06 | 8.0e-03 / 4.1e-06 | 3.2e-06 / 2.7e-06 | 1.4e-06 / 1.2e-06 | 1.5e-03 / 1.5e-03 | 7.3e-05 / 5.2e-05 | 7.6e-04 / 7.5e-04 | 3.2e-05 / 2.2e-05 |
| fs_cold | 1.5e-06 / 1.2e-06 | 2.2e-06 / 1.9e-06 | 8.0e-04 / 2.7e-06 | 8.0e-04 / 2.7e-06 | 3.1e-06 / 2.6e-06 | 1.7e-06 / 1.4e-06 | 1.4e-03 / 1.3e-03 | 1.1e-03 / 9.1e-04 | 6.3e-04 / 5.7e-04 | 4.9e-04 / 4.0e-04 |

Transient, V_bias 5.5 / 4.5 V (settling in ns; charges in fC; the settled
charge error is the largest of both edges and V_bias against 14 C_u x REF4;
break-before-make the least of both edges and V_bias; SOA margins the least
over all hv or all lv devices):

| corner | settle REF4 rise (ns) | fall (ns) | settle REF8 rise | fall | q4 err rise / fall (fC) | inj N open / P open, REF4 (fC) | inj REF8 (fC) | bbm (ns) | hv SOA margin (V) | lv SOA margin (V) | lv node over VDD (V) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 82.7 / 106.0 | 33.5 / 31.3 | 79.5 / 100.2 | 2.8 / 2.8 | 0.0016 | -1.51, -3.32 / -1.51, -1.65 | -0.75, 0.50 | 29.6 | 0.127 / 0.353 | 0.384 / 0.384 | 0.0095 |
| ss_hot | 100.0 / 126.1 | 80.2 / 75.3 | 95.1 / 121.2 | 4.6 / 4.6 | 0.0155 | -1.23, -4.98 / -1.23, -2.09 | -0.62, 0.45 | 28.8 | 0.153 / 0.405 | 0.505 / 0.505 | 0.0103 |
| ss_cold | 99.3 / 145.8 | 49.7 / 45.9 | 98.2 / 290.8 | 4.0 / 3.9 | 0.0022 | -1.27, -4.44 / -1.27, -1.58 | -0.77, 0.45 | 28.9 | 0.151 / 0.403 | 0.499 / 0.499 | 0.0136 |
| ff_hot | 72.8 / 85.7 | 30.2 / 28.8 | 68.8 / 79.4 | 2.0 / 1.9 | 0.0055 | -1.95, -3.18 / -1.95, -1.67 | -0.64, 0.14 | 29.8 | 0.193 / 0.433 | 0.259 / 0.259 | 0.0070 |
| ff_cold | 68.7 / 86.1 | 16.6 / 15.6 | 66.0 / 81.0 | 2.1 / 2.2 | 0.0025 | -1.84, -2.12 / -1.84, -1.13 | -0.85, 0.51 | 29.9 | 0.121 / 0.345 | 0.262 / 0.262 | 0.0116 |
| sf_cold | 78.3 / 102.4 | 40.9 / 37.9 | 76.0 / 103.4 | 3.7 / 3.7 | 0.0022 | -1.29, -5.10 / -1.29, -2.02 | -0.69, 0.50 | 29.6 | 0.125 / 0.375 | 0.502 / 0.502 | 0.0104 |
| fs_cold | 86.6 / 121.2 | 31.4 / 28.9 | 84.6 / 129.0 | 3.2 / 3.2 | 0.0025 | -1.50, -3.55 / -1.34, -1.08 | -0.83, 0.46 | 29.1 | 0.122 / 0.370 | 0.505 / 0.505 | 0.0108 |

The full edge moves 1,058.75 fC at REF4 1.375 V (770 fF x 1.375 V by hand).
The least hv margin is VDB of the level shifter's pmos at 13 of the 14 runs
(XP's own at ff_hot, 0.193 V); XP's and XN's own least margins are 0.193 to
0.216 V and 0.224 to 0.225 V (V_bias 5.5 V). The lv terminal above VDD
(under 14 mV) is the edge overshoot of the inverter driving GN; no lv device
is on a node that carries REF4.

### Against what was asked

- Settling: 145.8 ns worst (ss_cold, REF4 1.125 V, rising edge), against a
  quarter phase of 625 ns; REF8 290.8 ns at ss_cold, 0.5625 V, where its lv
  gate reads 102 kohm. Met. The code gates add 2.5 to 9.8 kohm in series with
  their bit. The rising edge is the slower one because the line charges through
  the divider's tap (6.75 kohm) as well as through XP.
- Settled charge: within 0.016 fC of 14 C_u x REF4 at every corner, so the
  injection at the edges leaves nothing once the line has settled.
- Injection in the gap: -1.2 to -2.0 fC from XN opening, -1.1 to -5.1 fC from XP
  opening (worst sf_cold, 5.5 V), against C_u x REF8 of 34 fC: 15 % at worst.
  Most of XP's share is its gate charge drawn from REF4 while it is still
  closed. It reaches the virtual ground only for the gap.
- Leakage of the chopper: XP 0.45 nA, XN 0.16 nA worst (ff_hot). Met.
- Leakage of the REF4 code gate with lv-level gates: **4.83 nA at ss_hot**
  (VDD 1.08 V, REF4 1.375 V) and 0.79 nA at ff_hot (VDD 1.32 V). At VDD 1.08 V
  with ff at 125 C it is **61.2 nA**, the pmos gate 0.295 V under its source.
  That is not a locked corner, but the supply range allows it. It loads the
  REF4 tap while the line is on REF4: by hand 61.2 nA x 6.75 kohm = 0.41 mV,
  300 ppm of REF4 for each deselected REF4 bit, code-dependent, and near zero
  at 27 C (0.23 nA), so it is drift. The same gate with its pmos gate parked on
  REF4 (a static level shifter per REF4 bit, three in all) reads 0.35 nA worst.
  The study proposes that. Architecture 3.4 says lv-level gates, so the choice
  is left open here.
- Leakage of the lv REF8 switches at ff_hot: 4.95 nA (REF8 gate open), 4.63 nA
  (XN8), 2.36 nA (code gate), 2.20 nA (VSS code switch); 0.34 nA or less
  at ss_hot. While the line is on REF8 its open XN8 and each bit's open
  switch (the code gate of a deselected bit, the VSS switch of a selected one)
  load the tap: by hand (4.63 + 3 x 2.36) nA x 3.94 kohm = 46 uV, 67 ppm of
  REF8. These are over a few nA at 125 C. They are kept because hv devices with
  0 / VDD gates cannot pass REF8: an hv nmos has VGS 0.39 to 0.76 V at REF8,
  and the hv pmos on VSS has VGS -0.56 to -0.69 V. Neither was simulated here.
- SOA: least hv margin 0.121 V (ff_cold, 5.5 V), least lv 0.259 V. Met.

### Open

- Schematic only: no layout, no extraction. The capacitors, divider units and
  clocks are ideal, and there are no bottom-plate or routing parasitics. SGN's
  logic is not modelled (PHA and PHB drive the line directly). No mismatch or
  side-to-side injection.
- XP's n-well sits on REF4. Its well-to-substrate diode and capacitance are not
  in the kit's MOS card, so their leakage at 125 C and their load on REF4 are
  not in these figures.
- REF4 has no decoupling in the study. The P gate's charge and the line's
  charge come through the tap, which is what sets the rising-edge settling
  and XP's share of the gap charge.
- The REF4 code gate's pmos gate level (above) is to be decided.

## Not built yet

- The cell itself (item 10): code switches and the reference chopper of R12
  (devices chosen on schematics in "The reference chopper" above), its views,
  around the drawn array ("The array" above); then the `[[bench]]` entry, which is not in
  `signoff/bridge_input.toml` because signoff fails a bench whose cell it does
  not know:

  ```
  [[bench]]
  name = "cdac"
  deck = "benches/cdac.sp"
  cell = "cdac"
  post = "python3 -m gunwale.bench.measure cdac $SIGNOFF_DIR/run.log"
  ```

  The deck has not been run by `signoff sim`; every figure above is from the
  tests' own ngspice runs, set up as signoff's (the kit's .spiceinit, one
  thread).
- The faults `cdac_unit_double` and `divider_tap_short` (the bench holds the
  drawn divider, so a shorted tap reaches `range_mv`).
- The step test on the drawn unit (`brief:test:cdac_step` in
  `signoff/pending`): the hand formula is held here on the stand-in's C_u and
  the divider's taps; on the drawn cell it takes C_u from the drawn MIM.
- The pairing of the two sides and CDAC2 (above).

One figure for the plan: with C_in = 10.19 pF, row 5a needs C_u >= 100 mV x
10.19 pF / (31.72 x 0.625 V) = 51.40 fF at r = 0.72; architecture 3.4's
50.5 fF holds for C_in = 10 pF. The 55 fF it takes leaves 7 %.
