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

## Not built yet

- The cell itself (item 10): code switches, the reference chopper of R12,
  its views, around the drawn array ("The array" above); then the `[[bench]]` entry, which is not in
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
