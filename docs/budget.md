# Run budget

The run table of the architecture, section 7 (design review R2), with what is
measured so far. Budget: a full `signoff run` with its faults at most
4,500 CPU-s, about 40 minutes on two cores, so that `.ci/run` ends within 60
minutes.

## Per deck run

One run of each bench on the extracted `hv_switch` at its slowest corner, one
ngspice thread, pinned to one core (`taskset -c N signoff sim
signoff/bridge_input.toml BENCH --corner ss_cold --samples 0 --at vdd=V`,
commit dd58ba8). The figure includes signoff's extraction of the cell
(`signoff extract signoff/bridge_input.toml hv_switch`: 1.7 CPU-s, 2.0 s wall).

| bench | runs in a full run | ceiling per run | measured per run (CPU-s, with extraction) | deck and post alone (CPU-s) | CPU-s in a full run |
|---|---:|---:|---:|---:|---:|
| ron (rows ron, ron_vdd_1v0: 7 each; ron_mc: 40) | 54 | 8 s | 8.1 | 6.4 | about 350 |
| stress (rows hv_stress, lv_stress share runs) | 7 | 20 s | 9.6 | 7.9 | about 55 |
| offset | 47 | 25 s | not built | | |
| zin | 7 | 40 s | not built | | |
| cdac | 47 | 8 s | not built | | |
| ratio | 7 | 20 s | not built | | |
| faults: boot_cap_fifth on row ron | 7 | 8 s | 5.8 s wall a run, serial | | about 45 |

The ron run, 6.4 CPU-s of deck and post script, is under its 8 s ceiling;
with signoff's extraction it reaches 8.1 CPU-s on one core.

## Per check

`signoff run signoff/bridge_input.toml -v` under `taskset -c 0,1` (two
cores), commit dd58ba8; seconds from `build/signoff/bridge_input/report.json`,
which gives wall time per check:

| check | wall s on two cores |
|---|---:|
| lock | 0.1 |
| drc (hv_switch) | 28.2 |
| lvs | 1.0 |
| pex | 1.0 |
| lef | 0.1 |
| spec (ron 54 runs, stress 7 runs) | 211.3 |
| rebuilt | 0.1 |
| faults (boot_cap_fifth: make tile in a copy, row ron at 7 corners) | 48.2 |
| whole run | 261.2 s wall, 447.6 s user, 19.2 s sys |

## Whole run

| run | wall | CPU |
|---|---:|---:|
| `taskset -c 0,1 signoff run signoff/bridge_input.toml -v`, commit dd58ba8 | 261 s | 467 CPU-s (user and sys) |
| the same on 8 cores, commit ae138fa (ron only, no fault planted) | 57 s | 364 CPU-s |

So far the run uses about a tenth of the 4,500 CPU-s budget. Not yet
measured: the offset, zin, cdac and ratio benches, the block's DRC, LVS and
extraction, and the three spec faults on the CDAC and C_pf; each comes with
its issue, and this table is updated then.
