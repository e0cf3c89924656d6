# gunwale-cells

A Python library of layout primitives for IHP SG13G2 (`gunwale`), proved by one
block, `bridge_input`: the beyond-the-rails input of a capacitively coupled
chopper instrumentation amplifier for Wheatstone-bridge readout, after Jiang,
Nihtianov and Makinwa, *An Energy-Efficient 3.7-nV/sqrt(Hz) Bridge Readout IC
With a Stable Bridge Offset Compensation Scheme* (IEEE JSSC, 2019).

The calls as the library's users write them (architecture, section 4):

```python
from gunwale import hv_switch, cap_array, guard_ring, rdivider, pair, mirror
sw  = hv_switch(dev='sg13_hv_nmos', w='20u', l=None, boot_cap='cmim:12x12', ring='ptap')
dp  = pair(dev='sg13_lv_nmos', w='2u', l='0.5u', nf=8, pattern='common_centroid', dummies=1)
cm  = mirror(dev='sg13_lv_nmos', w='2u', l='1u', ratio='1:4', pattern='interdigitated', dummies=1)
cin = cap_array(unit='cap_cmim', n=64, pattern='common_centroid', dummies=1)
div = rdivider(dev='rppd', taps=[0.25, 0.125], total='36k')
sw.layout, sw.spice, sw.ports, sw.name
```

- `hv_switch(dev='sg13_hv_nmos', ..., ring='ptap')` draws the isolated hv nmos
  (the kit's isolbox, its p-well and NWell ring on IN) with the three-level boot
  drive, which holds the open gate below IN under the bridge offset: the block's
  switch, role `hv_switch`. `drive='two_level'` draws it without that drive (the
  cell before the repair; it leaks under the offset). `hv_switch(dev='sg13_hv_pmos', w='50u', l=None,
  boot_cap='cmim:26x26', ring='nwell')` draws the hv pmos in its own n-well: the
  library cell `lib_hv_switch_pmos`. Each device takes its own ring; the other
  ring raises ValueError. `docs/hv_switch.md` has both and the choice.
- `cap_array` draws the common-centroid pair, and with `pattern='binary'` the
  offset CDAC's array: `cap_array(unit='cap_cmim', n=[8, 4, 2, 2, 1],
  pattern='binary', dummies=1, side='6u', redundant=0.72)`, one bit plate port
  per bit and a common bottom plate OUT, the library cell `lib_cap_array_cdac`
  (`docs/cdac.md`, "The array").
- `pair(dev, w, l, nf, pattern='interdigitated')` and `mirror(dev, w, l,
  ratio='1:4')` draw matched devices of unit fingers (w and l each finger's),
  interdigitated or common-centroid, with dummies on the bulk, in the ring of
  their bulk (`gunwale/primitives/pair.py` has the patterns and bounds); five
  library cells, `lib_pair_lvn_ic`, `lib_pair_lvn_cc`, `lib_pair_lvp_cc`,
  `lib_mirror_lvn_1to4` and `lib_mirror_hvp_1to1`, are signed off.
- `rdivider(dev='rppd', taps=[0.25, 0.125], total='36k')` draws a string of
  identical rppd units (eight of 4.5 kohm here, 4 um x 69.17 um), as few as give
  every tap a whole number of units, with a dummy at each end, in a p-tap ring;
  ports TOP, TAP1 .. TAPn in the order of `taps` (here TAP1 = 0.25, REF4, and
  TAP2 = 0.125, REF8), BOT, VSS: the library cell `lib_rdivider`, signed off
  with its bench (rows `divider_*`). `docs/rdivider.md` has the unit, the
  layout and the figures.

Cells are drawn with KLayout and the kit's SG13_dev PCells, so a call that draws
runs inside `klayout -zz -r` (see `scripts/tile.py`); argument checks run anywhere.

## Commands

    make signoff     # builds the tile, runs `signoff run signoff/bridge_input.toml`
    make test        # the tests, the pending list, then the full signoff run

Both work from a fresh clone. `make tile`, `make drc`, `make lvs`, `make pex`,
`make ringcheck` (every hv device, MIM array and rppd string in a closed ring of its kind),
`make isolvs` (Magic and Netgen on the cells that hold the kit's isolbox, which
signoff's LVS cannot read; `make tile` also writes their own extraction),
`make osdi` (the amplifier model, `benches/models/ccia_amp.va`, through OpenVAF),
`make clockgen` (the benches' clock generator, `benches/clockgen/clockgen.v`,
through Verilator for ngspice's d_cosim) and `make mc RUNS=40 VDD=1.08` are the
steps while working. `python3 -m gunwale.fingers build/gds/CELL.gds CELL PATTERN [1:M]`
prints the rows of gate fingers of a pair or mirror (A, B, D for a dummy) and
`pattern: ok`, or its findings and exit status 1.

## What it needs

- `signoff`, the machine's sign-off command: the project's sign-off. Only a run
  whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every
  open item is a row of `signoff/pending`, the list of what is not met yet.
- KLayout 0.30 with IHP SG13G2 in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with d_cosim,
  OpenVAF, Verilator, Magic and Netgen (behind `signoff`, and run by `make tile`
  and `make isolvs` for the isolbox cells), Python 3.11 (`make`
  builds `.venv` from `pyproject.toml`).

## Layout of the repository

    gunwale/            the library: units, Cell, pdk (layers, PCells), primitives/, cells/, views,
                        ringcheck (ring checker),
                        isoextract (own extraction and LVS of cells that hold the kit's isolbox),
                        fingers (the finger pattern of a pair or mirror, read back from its GDS)
    gunwale/bench/      the benches' post scripts, apart from the layout calls: measure (bench
                        figures), probes (stress probe lists), clocks (the clock generator's
                        waveform), loop (the closed loop's gated means)
    scripts/tile.py     builds every cell of a block into build/ (GDS, SPICE, LEF)
    scripts/extract_isolbox.tcl   the Magic extraction that gunwale.isoextract runs
    netlists/ lef/      generated views, committed, held equal to the built ones by signoff
    benches/            ngspice decks, one per bench; *.inc, the stimulus that two decks share
    studies/            design studies behind the choices in docs/
    signoff/            the configuration, the locked specification and the pending list
    docs/               hv_switch.md (the switch study and cell), input_caps.md (C_in and C_fb),
                        primitives.md (the pairs' and mirrors' benches and hand calculation),
                        input_chopper.md (CH_in, C_in, CH_fb, C_pf, CH_pf in one cell; the offset bench),
                        rdivider.md (the reference divider: unit, layout, the divider bench),
                        cdac.md (the offset CDAC's interface and bench, on its stand-in; its drawn array; the reference chopper's study),
                        benches.md (the closed loop, the model, the clock generator),
                        budget.md (run times), review.md (the review table)
    tests/              pytest; cases/ (inputs the project writes), fixtures/, faults/
