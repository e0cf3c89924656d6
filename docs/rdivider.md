# rdivider: the CDAC's reference divider

The user's third call (architecture, sections 3.4 and 4), drawn by
`gunwale/primitives/resistor_string.py` and signed off as the library cell
`lib_rdivider` (role in `scripts/tile.py`, `[[cell]]` in
`signoff/bridge_input.toml`, views `netlists/lib_rdivider.spice` and
`lef/lib_rdivider.lef` written by `make tile`).

```python
from gunwale import rdivider
div = rdivider(dev='rppd', taps=[0.25, 0.125], total='36k')
div.layout, div.spice, div.ports, div.name     # name: rdivider_rppd_36k_n8_t2_1
```

## The call

| argument | accepts | raises ValueError naming it |
|---|---|---|
| `dev` | `'rppd'` | any other name (`'nokit_rppd'`, `'rhigh'`, a MOS) |
| `taps` | a list of fractions of the total, each in (0, 1), each once, order kept | 0 or 1 or past them; a tap, or the taps together, needing more than 32 identical units (1/33, 0.3333, [1/31, 0.5]); empty, repeated, a string, a bool |
| `total` | an SI value ('36k') that N units of 4 um width and 10 to 200 um length give: 5.33k to 103.8k for eight units | past either bound, a garbled value |
| `layout` | a KLayout layout to draw into, or None | |

The string holds N identical units, N the least number that gives every tap a
whole number of units from the bottom: eight for [0.25, 0.125], with TAP1 (the
first tap given, 0.25) two units above BOT and TAP2 (0.125) one.

Ports: `TOP`, `TAP1` .. `TAPn` in the order of `taps`, `BOT`, `VSS`. For the
block: **TAP1 is REF4 (V_bias / 4), TAP2 is REF8 (V_bias / 8)**; TOP takes VBIAS,
BOT goes to VSS. TOP, TAP1 and BOT are labelled on Metal2 at the bottom edge,
TAP2 on Metal2 at the top edge, VSS on the ring's Metal1 at the lower left.

## The unit

Every unit is the kit's rppd PCell (SG13_dev `rppd`), straight (b = 0), 4 um
wide, 69.17 um long for 4.5 kohm at tt:

    R = rsh x L / (W + 12 nm) + 2 x rzspec / W
      = 260 x 69.17 / 4.012 + 2 x 35e-6 / 4e-6 = 4482.6 + 17.5 = 4500.1 ohm

- rsh = 260 ohm/sq: `rsh_rppd` of section `res_typ` in the kit's
  `libs.tech/ngspice/models/cornerRES.lib` (234 at `res_bcs`, 286 at `res_wcs`);
  the PCell's own `rppdG2_rspec` in `libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json`
  is the same 260.
- heads: `rz = rzspec / w`, rzspec = 35e-6 ohm m, at each end, in the
  subcircuit `rppd` of `libs.tech/ngspice/models/resistors_mod.lib` (the
  `rppd_rzspec` of the PCell's tech file is the same); its temperature
  coefficient `tc1rc` is -950 ppm/K against the body's `tc1` +170 ppm/K.
- width: the subcircuit widens w by 6 nm (`weff`) and the model by another 6 nm
  (`xw`). The divider deck on the committed schematic at `res_typ`, 27 C, reads
  36.0011 kohm against 8 x 4500.1 = 36.0008 kohm by the formula (test
  `test_bench_on_the_schematic_reads_sheet_times_squares_plus_heads`, which
  holds it within 0.1 %).
- `tests/test_rdivider.py::test_unit_figures_are_the_kits` reads each figure
  back from the kit's files.

Why 4 um:

- matching: the kit's mismatch cards (`res_typ_mismatch`) give a unit's
  relative sigma of about 1.7 % um / sqrt(W L): `python3 studies/rppd_mismatch.py
  studies/rppd_mismatch.out` (100 instances a size, seed 1) reads 0.446 % at
  1 x 17 um, 0.213 % at 2 x 34 um, 0.104 % at 4 x 68 um and 0.088 % at the unit
  (1.84, 1.76, 1.72 and 1.47 % um; 100 instances estimate a sigma to about
  +-7 %). A tap k units above BOT of N has a ratio sigma of
  sigma_u sqrt(1/k - 1/N): 0.935 sigma_u at TAP2, 0.612 sigma_u at TAP1. With
  the unit's 0.088 % that is 823 ppm and 539 ppm, 3 sigma 2,470 and 1,620 ppm,
  inside the 3,600 ppm the CDAC gives the divider (below) with room for the
  estimate of 40 samples; at 2 um (0.213 %) TAP2's 3 sigma would be about
  6,000 ppm.
- current: at 5.5 V the string takes 153 uA (0.84 mW, 105 uW a unit), 38 uA
  per um of width. The kit's `rppdG2_ikspec` is 0.30m; read as A per um of
  width, the unit carries an eighth of it. The minimum width 0.5 um
  (`rppd_minW`) would carry 306 uA/um, too near it.
- length 10 to 200 um: at least 2.5 squares keeps the heads under 6 % of a
  unit; 200 um is one straight strip.

## The layout

Left to right: a dummy unit, units 1 to 8, a dummy unit, bodies 1 um apart
(pitch 5 um; SalBlock space 0.6 um against Sal.b's 0.42). Adjacent units join
end to end on Metal1 straps 4 um tall, the contact pads included, unit k to
k + 1 at the top for odd k and at the bottom for even k, so the string folds up
and down; BOT leaves unit 1's bottom pad and TOP unit 8's, each on Metal2 3.8 um
wide over an array of 64 Via1, because their wires carry the string's current
in series with it. Each tap leaves the middle of its strap on a 1 um Metal2
wire, which carries no current. Both ends of each dummy (and its bulk) are on
VSS: Metal1 from both pads to the ring beside it. The whole sits in a closed
p-tap ring (0.6 um, VSS), 1.5 um from the units' SalBlock.

Drawn size 53.80 x 81.83 um (LEF SIZE, FOREIGN 0 0), 4,402.5 um2 by signoff's
area figure.

The SPICE lists every unit, dummies included:

    XR1 BOT TAP2 VSS rppd w=4u l=69.17u m=1 b=0
    XR2 TAP2 TAP1 VSS rppd w=4u l=69.17u m=1 b=0
    XR3 TAP1 N3 VSS rppd ...  XR8 N7 TOP VSS rppd ...
    XRD1 VSS VSS VSS rppd w=4u l=69.17u m=1 b=0     (and XRD2)

w and l are what the kit's netgen setup compares for rppd (within 1 %,
series units merged by adding l); b and m follow the kit's xschem symbol.

Not covered: the string is placed in its order, so a linear gradient g (per um)
across it moves TAP2 by about -3.5 g x 5 um and TAP1 by -3 g x 5 um (10 ppm/um
would be -175 and -150 ppm). The extraction has no gradients, so no row sees
it. Placing units 1 and 2 at the middle slots (common centroid for TAP1,
one pitch off for TAP2) would cut it, at the cost of straps that cross.

## Sign-off

`signoff run signoff/bridge_input.toml --only drc,lvs,pex,lef,rebuilt -v`,
commit 89863bd, after `make tile` (two cores):

| check | lib_rdivider |
|---|---|
| drc | no violation |
| lvs | 10 devices and 5 ports match; port order as the configuration's |
| pex | 320.7 fF and 71 resistors of wiring (`parasitics = "rc"`: TOP's and BOT's wires are in series with the string; the kit's rppd then takes `postsim=1`) |
| lef | 5 pins; 53.8 by 81.83 um; no metal outside a PIN or OBS |
| rebuilt | netlists/lib_rdivider.spice and lef/lib_rdivider.lef equal the built ones |

The other cells' results are as before: lvs of hv_switch and input_chopper
fail as their 'tool:' rows of `signoff/pending` say.

Ring checker: `gunwale/ringcheck.py` now finds poly resistor strings (PolyRes
bodies within 5 um, an `rppd string` where pSD covers each body and nSD none)
and asks for a closed p-tap ring within the latch-up distance, as for a MIM
array (cases in `tests/cases/ring_cases.py`: ringed, bare, a gap, an n-tap
ring, 20.01 um away, rhigh-like, grouping, two strings in both orders).
`make ringcheck` (lib_rdivider in RING_CELLS), commit 89863bd:
`ringcheck: 1 devices, 0 findings`. In a scratch copy with the ring's
`guard_ring` call removed: `lib_rdivider: rppd string of 10 at (2.4, 6.33;
51.4, 75.5) um: no closed p-tap ring: missing ring`, exit status 1.

## The divider bench and its rows

`benches/divider.sp` on the extracted cell: DC at V_bias 4.5, 5.0 and 5.5 V,
TOP at V_bias, BOT and VSS at ground, each tap loaded by 1 Gohm (the reference
chopper is open at DC; the two loads pull TAP1 by 8.4 ppm and TAP2 by 10.7 ppm,
by hand). It prints each tap's ratio
V(TAP)/V(TOP), its error against the nominal in ppm, and the total
resistance, each segment's voltage over its own current. The post script
(`python3 -m gunwale.bench.measure divider`) prints `tap1_err_ppm` and
`tap2_err_ppm`, the error of largest magnitude over the three V_bias, signed,
and `rtotal_kohm` at 5.0 V.

### Limits, from what the CDAC needs

- `divider_tap1_err`, `divider_tap2_err` (every corner, no mismatch): +-100 ppm.
  Row 6 allows 0.1 % of drift of compensation / V_bias over -40 to 125 C and
  V_bias 4.5 to 5.5 V; a tap error inside +-100 ppm at every corner and V_bias
  spreads by at most 200 ppm, a fifth of it, leaving 0.08 % to the switches'
  charge and leakage and the MIM's voltage coefficient (section 3.4). The
  corner's VDD does not reach the cell.
- `divider_tap1_err_mc`, `divider_tap2_err_mc` (40 samples at tt, mean +- 3
  sigma): +-3,600 ppm. Mismatch is fixed on a die, so it is no drift; it moves
  the CDAC's binary carry. At code 7 to 8 (and 15 to 16, 23 to 24) D3's 4 LSB on
  REF4 replaces D2 + D1 + D0's 3.72 LSB on REF8: a step of 0.28 LSB, the margin
  that keeps row 5b monotonic. The tap errors move it by 4 e1 - 3.72 e2 LSB;
  with both at the limit in opposite directions, 7.72 x 3,600 ppm = 0.028 LSB,
  a tenth of the margin, the rest for the capacitor array. Row 5c is far off:
  3,600 ppm of the 109 mV full scale is 0.39 mV, 0.12 LSB of 3.4 mV, against a
  largest step of 2.45 mV and the limit of 8 mV.

### Figures

`signoff sim signoff/bridge_input.toml divider`, commit 89863bd, on the
extracted lib_rdivider (47 runs, 13.4 s on two cores). Error in ppm at V_bias
4.5 / 5.0 / 5.5 V; total at 5.0 V:

| corner | TAP1 (0.25) | TAP2 (0.125) | total (kohm) |
|---|---|---|---:|
| tt | -2.82 / -3.41 / -4.00 | 14.09 / 13.41 / 12.72 | 36.006 |
| ss_hot | -5.04 / -5.63 / -6.22 | 9.42 / 8.74 / 8.05 | 40.390 |
| ss_cold | -4.47 / -5.06 / -5.65 | 10.60 / 9.91 / 9.22 | 39.222 |
| ff_hot | -1.16 / -1.75 / -2.34 | 17.72 / 17.03 / 16.34 | 33.071 |
| ff_cold | -0.58 / -1.17 / -1.76 | 19.01 / 18.32 / 17.63 | 32.118 |
| sf_cold | -2.63 / -3.22 / -3.81 | 14.49 / 13.80 / 13.11 | 35.670 |
| fs_cold | -2.63 / -3.22 / -3.81 | 14.49 / 13.80 / 13.11 | 35.670 |

| row | limit | figure | verdict |
|---|---|---|---|
| divider_tap1_err | +-100 ppm | -6.22 ppm (ss_hot, 5.5 V); -6.22 to -1.76 over the corners | met |
| divider_tap2_err | +-100 ppm | 19.00 ppm (ff_cold, 4.5 V); 9.42 to 19.00 | met |
| divider_tap1_err_mc | +-3,600 ppm | mean 36 ppm, sigma 537 ppm: -1,575 to 1,647 ppm | met |
| divider_tap2_err_mc | +-3,600 ppm | mean 316 ppm, sigma 763 ppm: -1,973 to 2,605 ppm | met |

Over the 40 samples the total reads 36.005 to 36.057 kohm (sigma 14 ohm).
The sampled sigmas are 100 % (TAP1) and 93 % (TAP2) of the hand figures above. TAP2's mean of
316 ppm is 2.6 standard errors of 40 samples from the corner run's 14 ppm;
with identical units a shared shift cancels, so it is read as the draw of
these seeds, not checked further.

What sets the corner figures: the wiring and the loads. In the extraction
(same run) TOP's and BOT's wires read 1.61 ohm each, against 2.87 ohm for each
inner strap (1.43 ohm a unit's end), so unit 1 carries about 0.2 ohm more than
the others; the deck on the committed schematic (no wiring; `res_typ`, 27 C,
as the test below runs it, commit 89863bd) reads -14.35 and -17.59 ppm at 5.0 V,
of which the loads are -8.4 and -10.7 ppm, against -3.41 and +13.41 ppm on the
extracted cell. The units' bulk (rppd's depletion terms) takes -0.6 ppm per
0.5 V of V_bias. Process moves the total by -11 % to +12 % and the ratios by
under 10 ppm.

### Hand check and tests

`tests/test_rdivider.py`:
- every ValueError, a case just past each limit (taps 0, 1, 1/33, [1/31, 0.5];
  total 1 ppm past 5.33k and 103.8k) and `nokit_rppd`;
- the call inside KLayout: name `rdivider_rppd_36k_n8_t2_1`, ports
  `TOP TAP1 TAP2 BOT VSS`, size, the ports' edges, and the PCell's pads that
  the straps are drawn to;
- the netlist walked from BOT: eight units, TAP2 after one, TAP1 after two,
  two dummies with every terminal on VSS;
- the bench on plain resistors (`tests/cases/divider_standin_*.spice`) against
  the two-node solution by hand, to 0.05 ppm: equal units (0 ppm unloaded,
  -8.44 and -10.69 ppm with the loads), unit 1 2,000 ppm high (+749.8 and
  +1,749.6 ppm unloaded, +741.4 and +1,738.8 loaded), taps swapped (-500,000 and +1,000,000 ppm), units of
  9 kohm (72 kohm);
- the bench on the committed schematic with the kit's rppd at tt: 36.0011 kohm
  against 8 x 4500.1 = 36.0008 kohm by hand, held within 0.1 %;
- the post script: the worst over V_bias with unequal values in five orders,
  ties, and 17 missing, garbled or inconsistent logs and a missing file, each
  of which must fail.
