# Review table

Each finding of the *Design review of release 1* (R1 to R16, P1 to P3) and of
the second review of the plan, with the test or run that covers it and its state. A failing
case stays in its test as a listed miss (`xfail` with its reason) and gets a line
here.

| id | finding, in short | covered by | state |
|---|---|---|---|
| R1 | sampled rows ran at tt only | the locked corner twins; `signoff run signoff/bridge_input.toml` runs row ron at all seven corners and ron_mc over 40 samples at tt | ron/ron_mc: run in CI; offset and cdac twins: with their benches |
| R2 | the run budget left out faults and understated deck times | `docs/budget.md`: per-run CPU of the ron and stress decks against their ceilings, per-check times and the full run under `taskset -c 0,1` from report.json, the boot_cap_fifth fault included | measured for the benches built (ron, stress, caps) and the closed loop's seconds per simulated microsecond; updated as each bench lands. Miss: on the three-level `hv_switch` with its hold phases the ron deck, integrated by gear, takes 16.3 (tt) and 21.2 (ss_hot) CPU-s a run on the extracted cell (two runs timed, the tree of commit b1d1699), twice its 8 s ceiling |
| R3 | work items overran three hours | each issue states its projected run time | in the plan; ron's measured run time in `docs/hv_switch.md` |
| R4 | offset and ratio decks at default tolerances | `benches/offset_stimulus.inc` sets reltol 1e-5, abstol 1e-10, vntol 1e-5, chgtol 1e-18 (gear); `tests/test_offset_bench.py::test_ten_times_tighter_agrees` reruns the schematic stand-in at tt with each ten times tighter and holds vos within 5 uV (commit 12c41d6, the generator's 2 ns edges: vos_pos_uv -249.61 and -249.73, vos_neg_uv +249.76 and +249.78; 38.6 and 68.2 CPU-s; at e1373af, before the R15 generator: -254.24 / +254.58 against -253.86 / +254.25) | offset: met, 0.12 uV apart on the stand-in (12c41d6) and 0.20 uV on the cell's own schematic with C_pf live (3e55a29, where the test moved to it); ratio: open, not built. The test was xfail from commit 5f3f1e8 to 12c41d6 (the stand-in's run stopped on a chop edge); with the generator's edges at 2 ns it runs and passes |
| R5 | the boot-capacitor fault bounds the boot ratio | `tests/faults/boot_cap_fifth.patch`, run by `signoff run`; `docs/hv_switch.md` records ron under the fault at every corner on the extracted cell and on the schematic | caught on the block's switch. On the pmos cell the extracted faulted cell reads at worst 921 ohm (ss_cold), under 1000 ohm, so row ron did not catch the fault there (the schematic reads 1,051 ohm). On the isolated nmos, whose boot ratio x is lower, the patch is caught: 2,059 to 56,139 ohm on the two-level cell, and 3,758.7 to 117,436 ohm on the three-level cell now drawn (`signoff run signoff/bridge_input.toml`, commit b1d1699). Since the block took the isolated nmos (`docs/hv_switch.md`, "The block's switch") the fault runs on it and is caught; the pmos's 921 ohm stays recorded for the library cell |
| R6 | the zin "off" case left CDAC2 working; C_p left out C_pf and CDAC2 | the zin bench (`benches/zin.sp`, `docs/zin.md`) holds C_pf's drive at VDD/2 through the cell's ports VOP_PF and VON_PF for the held case, and counts C_pf in C_p (cp_pf: a 10 mV step at the pin with the drive held); `tests/test_zin_bench.py` reads cp_pf on the plain C_pf stand-in as cp + C_pf within 0.02 % and the boost against the formula within 1 % at two C_pf | C_pf's part met: rows zin_boost and zin_boost_5x met on the drawn cell, 5.659 (ff_hot) to 5.778 (`signoff sim signoff/bridge_input.toml zin`, commit a1a613c). CDAC2's part open: CDAC2 is not drawn, so the held case holds C_pf's drive only |
| R7 | the zin stimulus drove the loop past its output range | `tests/test_ccia_amp.py`: the amplifier model's outputs stop 0.15 V short of either rail (0.1510 V and VDD - 0.1513 V at 1.08 V and 1.32 V), in both directions, and a model without the limit fails; the zin bench drives 2 mV (+1 and -1 mV) on a compensated +-100 mV offset, its stand-in sized from the C_in that the same run measures, so that the outputs stay in range at the cap corners (`docs/zin.md`) | met: the bench runs at every corner, its windows inside the range |
| R8 | the ron bench had no current path inside the block | rows ron and ron_mc hold the extracted `hv_switch` cell (the isolated nmos since the block took it) (`benches/ron.sp`, `cell = "hv_switch"`); the block-level cross-check comes with the drawn block | cell part: run in CI; cross-check: open |
| R9 | a one-sided offset limit let a signed figure pass | locked min -50 and max 50 on the signed figure; `tests/test_offset_bench.py`: +20 uV and -20 uV injected in series with the bridge move vos_pos_uv and vos_neg_uv by that much within 2 uV and give vos_uv their sign (plain stand-in); the worse of two unequal values in both orders | built; rows offset and offset_corners in `signoff/pending` until the cell is in the configuration |
| R10 | the ring checker failed on clean cells with no hv device or MIM | `tests/test_ringcheck.py` (a gap, a wrong kind, no ring, a ring just past and just inside 20 um, two devices with one ring missing in both orders, MIM arrays with and without a ring, empty and garbled GDS, a listed cell with no device, an absent cell); `make ringcheck` on the Makefile's list `RING_CELLS` of cells that hold hv devices or MIM arrays; fault `guard_ring_deleted` run by `signoff run` | built; the block's top cell joins the list once drawn |
| R11 | row 5b failed a perfect DAC; the planted unit could miss | `tests/test_cdac_bench.py` on the CDAC's ideal stand-in (`docs/cdac.md`): a perfect DAC, whose signed axis holds one zero for +0 and -0, reads monotonic 1; the same with one D4 unit doubled reads 0 (code 31 at 17.72 LSB against code 32's 16, the locked fault's case) | on the stand-in: met (commit 573b9bd). The drawn CDAC and the planted fault `cdac_unit_double`: open, the cell is not drawn |
| R12 | the REF4 reference chopper cannot be built from hv_switch cells | `studies/ref_chopper.sh` (`studies/ref_chopper.out`, commit 836c2ef, schematic, every corner): the REF4 side an sg13_hv_pmos 4/0.4 um with its well on REF4 and its gate from a level shifter on REF4 (REF4 to VSS), the VSS side an sg13_hv_nmos 2/0.45 um with a 0/VDD gate; open-switch leakage with 1.375 V and 1.125 V across, both signs where a device sees both, settling, injected charge and SOA margins; the measures on known resistors (1 kohm, 1 Gohm) in the driver | the pair: met on the schematic (leakage 0.45 and 0.16 nA at ff_hot, settling under 146 ns, least SOA margins 0.121 V hv and 0.259 V lv). Missed: the REF4 code switches with lv-level gates leak 4.83 nA at ss_hot (a level-shifted gate per REF4 bit brings it to 0.35 nA, not adopted: the architecture asks for lv-level gates); the REF8 lv switches leak up to 4.95 nA at ff_hot. Open: the drawn cell and the leakage bench on it (`docs/cdac.md`, "The reference chopper") |
| R13 | the offset bench would measure the CDAC's quantisation | V_comp measured in the same run and sample: a static calibration gives K (V_comp per volt of the stand-in) and G, and vos = out / G - (V_off - K vc) (`gunwale/bench/offset.py`); `tests/test_offset_bench.py::test_quantisation_residual_is_not_offset`: a stand-in 0.31 mV short reads V_comp 0.31 mV lower and vos within 1 uV of the exact one. A full-size compensation on a balanced bridge cannot be read through the loop (G x 100 mV clips the output): K is read at a 4 mV size and the stand-in is linear; the drawn CDAC will need its charge per code read another way (the cdac bench) | built on the stand-in; on the drawn CDAC: open (item 12) |
| R14 | the run budget overruns at the measured rate | `docs/input_chopper.md`, "Rate and budget": about 1.3 CPU-s per simulated us on the schematic stand-in, 2.1 on the extracted cell, 72 CPU-s a run at tt; no cell smaller than input_chopper holds the mismatch, so the 40 samples and the seven corners run on it; `docs/budget.md` reset | **miss**: 47 runs take 2,939 CPU-s against about 1,200 (`signoff sim signoff/bridge_input.toml offset --samples 40 -j 7`, commit 12c41d6); the zin bench's 7 runs take 2,201 against 280 (commit a1a613c) |
| R15 | the gating pulse covered only the dead time | the post script reads the gate and the phases from the generator's waveform as the cell sees them, behind the same delay lines, and takes whole periods between a phase's rises; no constant window; it fails a line that swings past half of VDD inside its windows | built with the generator in this tree; R15's generator drops in. The loop's 170 ns leaves most of an edge's response after a 62.5 ns gate (`docs/input_chopper.md`), an open block question |
| P1 | the user's call `hv_switch(dev='sg13_hv_nmos', w='20u', l=None, boot_cap='cmim:12x12', ring='ptap')` raised | the call draws the isolated hv nmos, library cell `lib_hv_switch_nmos` (`docs/hv_switch.md`, "The isolated hv nmos"); `tests/test_hv_switch_args.py` runs the exact call inside KLayout (every sg13_hv_nmos with its body on IN, the isolbox on IN, IN and VSS) and the argument errors (`ring='nwell'` with the nmos, `ring='ptap'` with the pmos, `nokit_nmos`, a length just under 0.45 um); `signoff run signoff/bridge_input.toml`: drc, pex (the project's own netlist), lef, rebuilt pass; `make ringcheck` checks the p-tap ring inside a closed NWell ring over nBuLay (`tests/test_ringcheck.py`); the project's rows on the extracted cell (`signoff run signoff/bridge_input.toml -v`, commit e777830): nmos_ron worst 700 ohm (ss_hot), nmos_ron_mc 442 to 460 ohm, nmos_hv_stress 1.244 V, nmos_hv_soa and nmos_lv_soa margins 0.440 and 0.269 V; the fault boot_cap_fifth judged on nmos_ron (`boot_cap_fifth_nmos`) is caught at every corner, 2,059 to 56,139 ohm | built; LVS open as a 'tool:' row of `signoff/pending` with `make isolvs` (Magic and Netgen, the isolbox included, `tests/test_isoextract.py`) beside it; the block's switch is now this cell, role `hv_switch` (`docs/hv_switch.md`, "The block's switch"), and fault boot_cap_fifth is caught on it |
| P3 | the netlists left the dummy capacitors out | `cap_array` and `input_caps` list every dummy unit (`XCD1 VSS VSS cap_cmim ...`: 16 in `lib_cap_array`, 50 in `input_caps`); `tests/test_mim_count.py` counts the MIM units of each built GDS by size against the cap_cmim lines of its netlist, with a dummy line missing, one too many, one of another size and a wrong `m` failing; signoff's LVS matches 54 and 18 devices (`signoff run ... --only drc,lvs,pex,lef,rebuilt`, branch of commit c7cead9); the caps bench reads the same figures before and after | done. Second opinion: the kit's KLayout deck (`run_lvs.py --run_mode=deep`) reads only M, C, R, Q, L and D elements, so it reads the project's `X...` form as empty subcircuit calls and fails every cell as committed, the three untouched ones too; rewritten to C and M elements in a scratch copy, all five cells match with the new netlists and `lib_cap_array` and `input_caps` fail with the old. So P3's "the other three cells match as committed" held only after such a rewrite |
| P2 | the open pmos switch leaks with the bridge offset across it | bench `leak` on both cells (`benches/leak.sp` on the block's `hv_switch`, `benches/pmos_leak.sp` on `lib_hv_switch_pmos`), the project's rows `leak_max_na` and `leak_pmos_max_na` (max 13 nA) at every corner, IN 0 and 3.0 V, the far terminal 0.22 V to both sides; `tests/test_leak_bench.py` (a 22 Mohm stand-in read as 10.000 nA, unequal values in both orders, garbled and missing logs); the margin study `studies/hv_switch_leak_margin.sh` and the swing study `studies/hv_switch_gate_swing.sh` (`docs/hv_switch.md`, "The open switch under the bridge offset") | met on the block's switch: the isolated nmos with the three-level boot drive, variation 1 of the third repair attempt, drawn (`docs/hv_switch.md`, "The three-level boot drive"): 0.449 nA at ff_hot on the extracted cell (`signoff run signoff/bridge_input.toml`, commit b1d1699), row dropped from `signoff/pending`. Before: 349.08 nA with the gate parked at IN. Three attempts on the schematic came first (`studies/hv_switch_three_level.sh`: 19.2 nA; 0.29 nA with a VDB card 55 mV past; 0.117 nA with a VDB card 0.745 V past). The cost: lv_stress 1.4778 V, SOA margins 0.207 V (hv) and 0.122 V (lv), 6,409 um2 against 1,384; row ron reads 589.3 ohm at ss_hot (700 before) and the stretch row ron_vdd_1v0 634.3 ohm, both with the ron bench's 20 ns non-overlap. Open: the open gate's n+ regions go below their p-well at the opening edge (the study's schematic: 0.451 V at -40 C; the drawn cell's figure in `docs/hv_switch.md`), which no bench bounds and the kit's isolbox model (no parasitic npn) does not simulate. The pmos library cell stays a miss, 2,434.9 nA at ff_hot, its row in `signoff/pending`. The stress bench holds the bridge offset (INP and INN 110 mV apart); the ron bench does not put it across the open switch |
| I24 | issue 24: hv_switch latched, a gate left high holding both gap resets off through the hold devices it gated | rows nmos_ron_latched, chopper_ron_start; `studies/hv_switch_starts.sh` | met: hold devices take hold phases HA, HB on IN |
| I28 | issue 28: no document bounded the bridge's fall rate or the phases' non-overlap | port tables and stress and ron text of hv_switch and input_chopper | documented; both are listed misses below |
| S1 | second review, case 1: row 4's compensated case can pass with CDAC2 dead or wired in reverse, since the current that 2 mV adds cancels CDAC2's constant charge | held for the plan by reasoning (not simulated: the CDACs are not built). Rule for the zin bench: the compensated boost is the signed ratio of total mean bridge currents, offset included, at +100 mV and -100 mV; CDAC2 takes the reference line opposite CDAC1's. The case is carried in the pending row `brief:case:zin_compensated` | not built yet; the uncompensated case of row 4 is met (R6) |

## Listed misses

- The offset bench's runs can stop (ngspice: Newton failing at a closing edge,
  timestep too small, first named at an isolbox diode): which runs stop changes
  with any detail of the deck or the cell (6, 11, 6 and 2 of 47 for four versions
  of the deck on the earlier cell; options tried in `docs/input_chopper.md`,
  "Figures so far"). In the full run of commit b1d1699 all 47 ran to their end.
  Why they stop (the generator's ramps end on no time point; not d_cosim, not the
  isolbox diodes) and a remedy tried, breakpoints where the ramps end, which made
  the R4 test's run of the cell's schematic stop: `docs/offset_stops.md`.
- Row leak_pmos_max_na (P2): 2,434.9 nA on the pmos library cell at ff_hot,
  against 13 nA; not repaired. A row of `signoff/pending`. (Row leak_max_na,
  on the block's switch, is met since the three-level drive is drawn.)
- Stretch row lv_stress: 1.4778 V at ss_hot on the block's switch with the
  three-level drive, with 2 ns clock edges; with buffer-driven phases the lv
  card is exceeded (XA dips below VSS at the drivers' edges: MX2A's VDS 1.6150 to
  1.6287 V at ff_cold, tt and ss_hot, `docs/hv_switch.md`); the two-level cell
  read 1.3313 V, the pmos cell 1.3251 V at ss_hot, against 1.32 V. A row of
  `signoff/pending`.
- Stretch row zin_boost_5x: 4.738 at ff_hot on the extracted input_chopper whose
  switch cells carry the hold phases (5.659 on the earlier cell), against 5; the
  other six corners read 5.736 to 6.026 and row zin_boost (>= 3) is met everywhere.
  The pin supplies 0.27 pF more with C_pf driven than at tt; not traced (the
  hold-phase clamps are not it: the schematic reads 4.21 with them and 4.31
  without, `signoff sim ... zin --corner ff_hot --schematic`). A row of
  `signoff/pending`.
- Bench chopper_start (row chopper_ron_start) runs the start from rest as issue
  24 recorded it: ss_cold only, INP = INN = 0 V. It is not run with the bridge's
  +-100 mV of offset across the block nor at 125 C; bench ron_latched runs every
  corner, 125 C included, but as the ron bench, with IN at 0 and 3.0 V and no
  offset across a switch.
- With PH1 and PH2 from a standard-cell buffer the lv card is exceeded (MX2A's
  VDS 1.6150 to 1.6287 V at ff_cold, tt and ss_hot, `docs/hv_switch.md`); the
  stress bench, with ideal 2 ns edges, does not see it, and no row bounds it.
- Stretch row ron_vdd_1v0 holds with 20 to 31.25 ns of non-overlap (634.3 and
  701.2 ohm at worst) and fails with a longer one: 1,074.6 ohm at ss_hot, VDD
  1.0 V, with 62.5 ns (the ron_latched deck with only the phases' gap changed,
  runs by hand on the tree of commit cf608ee; `docs/hv_switch.md`). Row ron
  holds, 817.1 ohm at ss_hot with 62.5 ns, 18 % of its margin against 41 % with
  20 ns. A row of `signoff/pending`.
- A fall of the bridge's whole 3.0 V within one chop phase (the bridge bias
  switched off in 2 us or less while the phases run) leaves the closed gate
  about that much above IN and fails row hv_stress and the kit's hv card
  (MHA2's |VGS| 3.573 V at ss_hot, `docs/hv_switch.md`); the figures hold for
  a fall over 5 us or longer. No bench varies the bridge's
  level while the chopper runs, and no row bounds the rate.
- The ron deck on the three-level cell runs 16.3 to 21.2 CPU-s with gear, over
  the 8 s ceiling of the run table (R2; `docs/budget.md`).
- After a step of IN of 1.5 V in 1 us the hold phases HA and HB are left below
  IN and climb back over two chop periods: in the third period switch A reads
  37,785 ohm at ss_cold and 2,183 ohm at sf_cold, under 1000 ohm at every corner
  from the fourth (761.0 ohm worst, `studies/hv_switch_starts.out`). No row
  bounds the recovery time.
- The opening edge of the three-level drive forward-biases the open gate's n+
  regions against their p-well for a few ns (P2's line above); no bench bounds
  it.
- Fault `boot_cap_fifth` on the pmos cell (R5): not caught by row ron there,
  921 ohm at worst (`signoff run signoff/bridge_input.toml`, commit dd58ba8);
  no longer a miss of the block, whose switch is now the isolated nmos, where
  it is caught.

- Row 3 (offset, offset_corners): the extracted input_chopper reads 278.0 uV
  (ff_cold) to 949.4 uV (ff_hot) over the corners and 320.3 to 390.2 uV over the
  40 samples at tt, against +-50 uV (`signoff run signoff/bridge_input.toml`,
  commit b1d1699). Most of it is the time at which the compensation stand-in's
  charge reaches the virtual ground against the bridge's through the switch: 68
  to 76 uV per ns at 100 mV (`studies/offset_timing.out`, on the earlier cell),
  since the loop settles with 170 ns and the gate is 62.5 ns. On the earlier
  cell attempt A1, the stand-in's time constant matched to the bridge path at
  tt, read +1.7 uV at tt and 581.6 uV at ss_hot; with the time constant matched
  at each corner, 1.1 to 4.3 uV at five corners and 35.6 and 63.3 uV at ss_cold
  and ss_hot; the chopper's own (even) residual is 0.3 to 1.9 uV. A block and
  architecture question (the CDAC's timing, the loop's speed, the gate), open.
- R14: the offset bench takes about 62.5 CPU-s a run on the extracted cell,
  2,939 CPU-s for its 47 runs against about 1,200.
- R14: the zin bench takes 314 CPU-s a run on the extracted cell with C_pf, 2,201
  CPU-s for its 7 runs against 280 (`docs/zin.md`); with the offset bench the full
  run passes 4,500 CPU-s.
- Fault `cpf_open` is planted but signoff cannot judge it: its check is lvs, which
  fails on input_chopper without the fault too (the isolbox, the 'tool:' row); `make
  isolvs` fails on the faulted copy and matches the clean one. A 'tool:' row.

## Found while building, not from a review

- C_in differs between the documents: the architecture (section 3.4) and design
  review R13 work the LSB from C_in = 10 pF (C_u >= 50.5 fF for row 5a, LSB 3.44
  mV); the drawn array's C_in is 10.19 pF at tt (`docs/input_caps.md`), which needs
  C_u >= 51.40 fF and gives an LSB of 3.373 mV at C_u = 55 fF (`docs/cdac.md`). The
  planned 55 fF still leaves 7 % on row 5a.

- The offset bench's `i_dc_na` (P2) is not only DC: on the extracted cell without
  C_pf it read 0.005 to 0.150 nA (commit 12c41d6), with C_pf live 0.001 to 0.005 nA
  (commit 6c7eef1). The settled half of each half period still holds part of the
  bridge's charging tail, which C_pf shortens; the figure holds that tail as well
  as the DC current. No case covers it.

- The fault draw's survivor `brief:draw:inverter_pmos_long` (the boot drivers'
  lv pmos at 0.26 um instead of 0.13 um, in both views) is no defect for the
  specification: the study `bash studies/hv_switch_open_edge.sh`
  (`studies/hv_switch_open_edge.out`, commit a8c8d76, the extracted
  `hv_switch` as the input chopper at every corner) finds the opening switch
  stopping (its finger's conductance under 1 % of the on-value) 0.26 to 0.52 ns
  after its phase falls on the clean cell and 0.44 to 0.73 ns with the long
  pmos, against 22 ns between the phases' 50 % points; break before make holds
  by at least 21.43 ns (ff_hot) with the fault and 21.79 ns without, 32.88 ns
  and more with the clock generator's 31.25 ns gap. It moves the missed
  stretch row lv_stress by 2.1 to 2.8 mV (1.3251 to 1.3272 V at ss_hot) and
  row ron by 0.4 ohm. The row is dropped from `signoff/pending`; no bench
  sees the fault, and none needs to.
- The same study finds most of the lv overshoot behind stretch row lv_stress
  coming from the other half: with the two extracted coupling capacitances
  between the halves (DA to DB 0.79 fF, GA to GB 1.42 fF) taken out, the peak
  above VDD falls from about 4 mV to 1.3 mV (tt, 1.08 V, the study's deck), and
  what is left comes at the inverter's own input edge.
- The ring checker and the isolated nmos (`gunwale/ringcheck.py`): a
  substrate hv nmos in a p-tap ring with an NWell guard ring around it and no
  nBuLay now fails as `nBuLay missing under the isolated p-well` (the issue's
  rule; no cell draws it); NWell over a channel without nBuLay is still taken
  for an nmos that needs a p-tap ring; NWell over a channel over nBuLay (the
  kit's SVaricap layers) fails as `unknown device`, an ending the
  architecture's section 5.3 does not name. The isolbox's default
  `cont_ring='nil'` and `'U'` fail the n-tap ring; the library draws `'O'`.
- The own extraction of an isolbox cell (`gunwale.isoextract`) reads each
  isolbox terminal at one point: the first p-tap with Metal1 inside the ring
  and the first n-tap with Metal1 on it. A p-well tapped to two nets would be
  read by one of them; the library draws one closed p-tap ring and one contact
  ring, so it does not arise today. No case covers it.
- The kit's KLayout LVS deck joins an isolbox's nBuLay terminal to nothing but
  the nBuLay layer, not to the NWell ring over it, so it reports the isolated
  nmos cell's isolbox as `IN $19 VSS` against the schematic's `IN IN VSS`
  (`run_lvs.py --run_mode=deep` on `lib_hv_switch_nmos`); `docs/hv_switch.md`.

- C_p of input_caps differed between the sides: 124.6 fF at XP, 113.9 fF at XN
  (`signoff run signoff/bridge_input.toml`, commit b0b8b5d, every corner). Traced:
  the A B B A columns gave A (XP) both end columns and the full-width bus, 10.8 fF
  more to VSS. The columns now alternate A B B A and B A A B, B the mirror image
  of A: 132.38 fF on both sides at every corner (`docs/input_caps.md`); XP to XN
  coupling rises from 31.9 to 43.8 fF. `tests/test_cap_array.py` holds the mirror.
- The study's schematic and the extracted switch disagree on the faulted boot
  ratio (1,051 against 921 ohm at ss_cold): the kit's hv models add overlap and
  fringe capacitance only when `pre_layout=1`. Signoff judges the extracted
  netlist; `docs/hv_switch.md` records both.

No project test fails.
- Pairs and mirrors (`gunwale/primitives/pair.py`, `gunwale/fingers.py`): a
  common-centroid 1:1 of 2 fingers per device is drawn in one row (A B B A)
  and A's fingers take both row-end dummies, so the finger check
  (`python3 -m gunwale.fingers`) fails such a cell on the dummy-neighbour rule
  (its synthetic case `pair_cc2` in `tests/test_fingers.py`); the library's hv
  mirror was redrawn with 4 fingers of 2 um per device in two rows, and passes.
  A call of 2 fingers per device still gives the one-row cell.
- The ring checker judges only cells with an hv device or a MIM array; the four
  lv pair and mirror cells are not in `make ringcheck` (it would refuse them as
  "nothing to hold a ring"), so their rings are not checked by it.
- The pmos pair and mirror cells carry their n-tap ring (the bulk B) and no
  substrate tie of their own; Magic reports the substrate under them as
  untied. The cell that places them must tie it.
- The pairs' sigma rows (`match_pair_*_sigma`, 40 samples at tt) do not tell a
  pair drawn with half its fingers from the right one: on the schematic's 40
  samples the 4-finger lv nmos pair reads 2.410 mV, within 25 % of the
  8-finger hand figure and 0.4 % past the row's 2.4 mV; 400 samples or the
  ratio on the same seeds (1.475) do tell them apart (`docs/primitives.md`,
  "Simulation against the hand figure"). No planted fault tests it.
- The reference divider (`lib_rdivider`, `docs/rdivider.md`): the ring checker
  found no device in a cell of rppd units alone and would refuse it; it now
  finds poly resistor strings (PolyRes bodies within 5 um) and asks for a
  closed p-tap ring, with its own cases. The string is placed in its order, so
  a linear gradient across it moves the taps (about -175 ppm at TAP2 for
  10 ppm/um) where no row can see it: the extraction has no gradients. The
  wires of TOP and BOT carry the string's current, so the cell is extracted
  with `parasitics = "rc"`; they set TAP2's +14 ppm at tt.
