# Run budget

The run table of the architecture, section 7 (design review R2), with what is
measured so far. Budget: a full `signoff run` with its faults at most
4,500 CPU-s, about 40 minutes on two cores, so that `.ci/run` ends within 60
minutes.

## Per deck run

The rows below name cells and benches as the runs that made them named them:
until the block took the isolated nmos, `hv_switch` was the pmos cell (now
`lib_hv_switch_pmos`, benches `pmos_*`) and `lib_hv_switch_nmos` the isolated
nmos (now `hv_switch`, benches `ron`, `stress`, `leak`); the fault entry
`boot_cap_fifth_nmos` went with the renaming, since `boot_cap_fifth` now runs on
the nmos.

One run of each bench on the extracted `hv_switch` at its slowest corner, one
ngspice thread, pinned to one core (`taskset -c N signoff sim
signoff/bridge_input.toml BENCH --corner ss_cold --samples 0 --at vdd=V`,
commit dd58ba8). The figure includes signoff's extraction of the cell
(`signoff extract signoff/bridge_input.toml hv_switch`: 1.7 CPU-s, 2.0 s wall).

| bench | runs in a full run | ceiling per run | measured per run (CPU-s, with extraction) | deck and post alone (CPU-s) | CPU-s in a full run |
|---|---:|---:|---:|---:|---:|
| ron (rows ron, ron_vdd_1v0: 7 each; ron_mc: 40) | 54 | 8 s | not timed with extraction | 16.3 (tt) and 21.2 (ss_hot): the three-level cell with its hold phases, gear integration (two runs timed, the tree of commit b1d1699); **over the ceiling** | about 1,000 |
| stress (rows hv_stress, lv_stress share runs) | 7 | 20 s | 9.6 | 7.9 | about 55 |
| caps (the project's rows on input_caps: 2 corner rows share 7 runs, 2 sampled rows share 40) | 47 | none set | 0.6 (a separate run, `signoff sim signoff/bridge_input.toml caps`, commit b0b8b5d: 47 runs in 29 CPU-s) | 0.6 | about 30 |
| offset (rows offset_corners: 7; offset: 40 samples; the extracted input_chopper for both, R14) | 47 | 25 s | 62.5 a run on average (`signoff sim signoff/bridge_input.toml offset --samples 40 -j 7`, commit 12c41d6: 47 runs, two of them stopped part way, 2,939 user CPU-s); **over the ceiling** | about 60 | about 2,940: **over the 1,200 the plan gave the two rows** |
| zin (rows zin_boost, zin_boost_5x share the runs) | 7 | 40 s | 314 a run on average (`signoff sim signoff/bridge_input.toml zin -j 7`, the tree of commit a1a613c: 2,201 user CPU-s); **over the ceiling** | about 300 | about 2,200: **over the 280 of this table**; with the offset bench the full run passes 4,500 |
| cdac | 47 | 8 s | not built | | |
| divider (the project's rows divider_*: 2 corner rows share 7 runs, 2 sampled rows share 40) | 47 | none set | 47 runs in 13.4 s wall on two cores, signoff's own work and the extraction included (`signoff sim signoff/bridge_input.toml divider`, commit 89863bd) | | under 30 |
| ratio | 7 | 20 s | not built | | |
| nmos_ron (the project's rows nmos_ron, nmos_ron_vdd_1v0: 7 each; nmos_ron_mc: 40) | 54 | 8 s (row ron's) | 3.7 to 4.1 on the schematic (`signoff sim ... nmos_ron --schematic`, commit fafb876) | | about 220 |
| nmos_stress (rows nmos_hv_stress, nmos_lv_stress, nmos_hv_soa, nmos_lv_soa share runs) | 7 | 20 s (row hv_stress's) | 3.9 to 4.5 on the schematic (same commit) | | about 30 |
| leak (the project's row leak_max_na) | 7 | none set | 1.7 to 2.9, deck alone, on the extracted cell (one core, commit 7cdad73) | | about 20 |
| nmos_leak (the project's row leak_nmos_max_na) | 7 | none set | 1.3 to 2.2, deck alone, on the project's extraction (same commit) | | about 15 |
| match_pair_* and match_mirror_* (the project's rows match_* and mirror_*: 7 corner runs and 40 samples a bench, 5 benches; rows of a bench share runs) | 235 | none set | 0.28 CPU-s a run on the schematic stand-ins, signoff's own work included (`studies/match_signoff_sim.sh`: 235 runs in 65 CPU-s, commit 9cb0422); the cells were not drawn then (they are now, `docs/primitives.md`) | | about 65 on the stand-ins |
| faults: boot_cap_fifth on row ron | 7 | 8 s | 5.8 s wall a run, serial | | about 45 |
| faults: boot_cap_fifth_nmos on row nmos_ron (the project's entry) | 7 | 8 s | | | about 30 |

The ron run, 6.4 CPU-s of deck and post script, is under its 8 s ceiling;
with signoff's extraction it reaches 8.1 CPU-s on one core.

Since the block's `hv_switch` has the three-level boot drive (`docs/hv_switch.md`,
"The three-level boot drive"), its decks run longer. ngspice's CPU per run on the
extracted cell, deck alone, one thread, four runs at once on four cores
(`studies/hv_switch_three_level_drawn.out`, the command in its first line):

| bench | CPU-s per run, seven corners | ceiling |
|---|---:|---:|
| ron | 7.5 to 9.6 | 8 s: **over it at five corners** |
| leak | 4.2 to 4.7 | none set |
| stress | 6.8 to 9.2 | 20 s |

The ron deck over its 8 s ceiling (R2) stands as a listed miss in
`docs/review.md`; the whole run stays far inside its budget.

## Per check

`signoff run signoff/bridge_input.toml -v` under `taskset -c 0,1` (two
cores); seconds from `build/signoff/bridge_input/report.json`, which gives wall
time per check:

| check | commit dd58ba8 (hv_switch; ron, stress) | commit e1a81e9 (five cells; ron, stress, caps) | commit 42e6146 (six cells; ron, stress, caps, nmos_ron, nmos_stress) |
|---|---:|---:|---:|
| lock | 0.1 | 0.0 | 0.0 |
| drc | 28.2 | 29 | 19.9 |
| lvs | 1.0 | 10 | 11.5 |
| pex | 1.0 | 10 | 11.5 |
| lef | 0.1 | 1 | 0.3 |
| spec | 211.3 (61 runs) | 223 (108 runs) | 225.8 (169 runs) |
| rebuilt | 0.1 | 0.0 | 0.1 |
| faults | 48.2 (boot_cap_fifth) | 43 (boot_cap_fifth, guard_ring_deleted) | 46.3 (boot_cap_fifth, boot_cap_fifth_nmos, guard_ring_deleted) |
| whole run, wall | 261.2 s | 267.8 s | 273.6 s |
| whole run, CPU (user and sys) | 466.8 CPU-s | 501.0 CPU-s | 516.9 CPU-s |

## Whole run

| run | wall | CPU |
|---|---:|---:|
| `signoff run signoff/bridge_input.toml -v` on 8 cores, commit f333c63 (input_chopper and the offset bench: 47 closed-loop runs) | 553 s | 3,793 CPU-s |
| `signoff run signoff/bridge_input.toml -v` on 6 cores, commit 61f561d (input_chopper drawn, no offset bench yet) | 238 s | 1,072 CPU-s |
| `signoff run signoff/bridge_input.toml -v` on 8 cores, commit 5f97c38 (the three-level `hv_switch`) | 173 s | 939 CPU-s |
| `taskset -c 0,1 signoff run signoff/bridge_input.toml -v`, commit 42e6146 | 274 s | 517 CPU-s |
| `taskset -c 0,1 signoff run signoff/bridge_input.toml -v`, commit e1a81e9 | 268 s | 501 CPU-s |
| `taskset -c 0,1 signoff run signoff/bridge_input.toml -v`, commit dd58ba8 | 261 s | 467 CPU-s |
| `signoff run signoff/bridge_input.toml -v` on 8 cores, commit b0b8b5d | 91 s | 489 CPU-s |
| the same on 8 cores, commit ae138fa (ron only, no fault planted) | 57 s | 364 CPU-s |

With the three-level cell the run uses about a fifth of the 4,500 CPU-s budget
(939 CPU-s at commit 5f97c38). Before it, about a ninth; the isolated-nmos
cell's two benches added 61 runs and cost little, their decks on the smaller cell
running about half as long as the pmos cell's.

## The closed loop and the offset bench

The closed loop on plain capacitors (`benches/closed_loop.sp`, `docs/benches.md`)
takes 0.0029 CPU-s per simulated microsecond on one thread (0.35 CPU-s for two
60 us transients, commit e1a81e9) at reltol 1e-6.

The offset bench (`benches/offset.sp`, `docs/input_chopper.md`, R14), one
thread: the chopped run takes about 1.3 CPU-s per simulated microsecond on the
schematic stand-in and about 2.1 on the extracted input_chopper, nearly all of
it at the chop transitions (some 2,000 time points each at chgtol 1e-18); a run
(a 14.4 us static calibration and a 20.45 us chopped run) is 39 to 52 CPU-s on
the stand-in and 72 CPU-s on the extracted cell at tt. At that, the 47 runs of
rows offset and offset_corners take about 3,400 CPU-s against the 1,175 of the
run table above. Measured in the whole run (commit f333c63, 8 cores): 3,793
CPU-s for everything, of which the offset bench is about 2,800; the run is
inside 4,500 CPU-s now, but the zin, cdac and ratio benches still to come do not
fit beside the offset bench at this rate. Open (R14). With the generator's edges
at 2 ns (commit 12c41d6) the 47 runs took 2,939 user CPU-s in all (`signoff sim
signoff/bridge_input.toml offset --samples 40 -j 7`, 7 cores, 450 s wall), two of
them stopping part way. Not yet
measured: the zin, cdac and ratio benches, the block's DRC, LVS and extraction,
and the three spec faults on the CDAC and C_pf.
