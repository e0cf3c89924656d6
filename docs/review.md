# Review table

Each finding of the *Design review of release 1* (R1 to R11) and of the second
review of the plan, with the test or run that covers it and its state. A failing
case stays in its test as a listed miss (`xfail` with its reason) and gets a line
here.

| id | finding, in short | covered by | state |
|---|---|---|---|
| R1 | sampled rows ran at tt only | the locked corner twins; `signoff run signoff/bridge_input.toml` runs row ron at all seven corners and ron_mc over 40 samples at tt | ron/ron_mc: run in CI; offset and cdac twins: with their benches |
| R2 | the run budget left out faults and understated deck times | `docs/budget.md`: per-run CPU of the ron and stress decks against their ceilings, per-check times and the full run under `taskset -c 0,1` from report.json, the boot_cap_fifth fault included | measured for the benches built (ron, stress, caps) and the closed loop's seconds per simulated microsecond; updated as each bench lands |
| R3 | work items overran three hours | each issue states its projected run time | in the plan; ron's measured run time in `docs/hv_switch.md` |
| R4 | offset and ratio decks at default tolerances | a test that reruns one point ten times tighter | open: the offset and ratio benches are not built |
| R5 | the boot-capacitor fault bounds the boot ratio | `tests/faults/boot_cap_fifth.patch`, run by `signoff run`; `docs/hv_switch.md` records ron under the fault at every corner on the extracted cell and on the schematic | miss: the extracted faulted cell reads at worst 921 ohm (ss_cold), under 1000 ohm, so row ron does not catch the fault; the schematic reads 1,051 ohm. Listed in `signoff/pending` with its figure; the design stays |
| R6 | the zin "off" case left CDAC2 working; C_p left out C_pf and CDAC2 | the zin bench's stand-in test and its printed C_p | open: not built |
| R7 | the zin stimulus drove the loop past its output range | `tests/test_ccia_amp.py`: the amplifier model's outputs stop 0.15 V short of either rail (0.1510 V and VDD - 0.1513 V at 1.08 V and 1.32 V), in both directions, and a model without the limit fails; the zin bench drives 2 mV when it is built | model and its clipping test built; zin bench open |
| R8 | the ron bench had no current path inside the block | rows ron and ron_mc hold the extracted `hv_switch` cell (`benches/ron.sp`, `cell = "hv_switch"`); the block-level cross-check comes with the drawn block | cell part: run in CI; cross-check: open |
| R9 | a one-sided offset limit let a signed figure pass | locked min -50 and max 50 on the signed figure; bench tests with a negative and a positive known offset | limits locked; tests open with the offset bench |
| R10 | the ring checker failed on clean cells with no hv device or MIM | `tests/test_ringcheck.py` (a gap, a wrong kind, no ring, a ring just past and just inside 20 um, two devices with one ring missing in both orders, MIM arrays with and without a ring, empty and garbled GDS, a listed cell with no device, an absent cell); `make ringcheck` on the Makefile's list `RING_CELLS` of cells that hold hv devices or MIM arrays; fault `guard_ring_deleted` run by `signoff run` | built; the block's top cell joins the list once drawn |
| R11 | row 5b failed a perfect DAC; the planted unit could miss | a monotonic test on a stand-in holding both zeros; the fault catch | open: the CDACs are not built |
| S1 | second review, case 1: row 4's compensated case can pass with CDAC2 dead or wired in reverse, since the current that 2 mV adds cancels CDAC2's constant charge | held for the plan by reasoning (not simulated: the CDACs and the zin bench are not built). Rule for the zin bench: the compensated boost is the signed ratio of total mean bridge currents, offset included, at +100 mV and -100 mV; CDAC2 takes the reference line opposite CDAC1's. The case is carried in the pending row `bridge_input:spec:zin_boost` | not built yet |

## Listed misses

- Fault `boot_cap_fifth` (R5): not caught by row ron; worst faulted ron 921 ohm
  at ss_cold against 1000 ohm (`signoff run signoff/bridge_input.toml`, commit
  dd58ba8). A row of `signoff/pending`.
- Stretch row lv_stress: 1.3251 V at ss_hot against 1.32 V, the inverter
  outputs overshooting VDD by about 5 mV at the clock edges (same run). A row
  of `signoff/pending`.

## Found while building, not from a review

- C_p of input_caps differs between the sides: 124.6 fF at XP, 113.9 fF at XN
  (`signoff run signoff/bridge_input.toml`, commit b0b8b5d, every corner). The
  cause is not traced; `docs/input_caps.md` carries it until row 4 measures the
  drawn C_pf path.
- The study's schematic and the extracted switch disagree on the faulted boot
  ratio (1,051 against 921 ohm at ss_cold): the kit's hv models add overlap and
  fringe capacitance only when `pre_layout=1`. Signoff judges the extracted
  netlist; `docs/hv_switch.md` records both.

No project test fails.
