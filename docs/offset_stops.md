# The offset bench's stops

Some runs of the residual offset bench (`benches/offset.sp`,
`benches/offset_stimulus.inc`, the extracted input_chopper) end with ngspice's
`doAnalyses: TRAN: Timestep too small; time = ..., timestep = 2.5e-20: trouble
with xdut.xiso0.xdpwdnw:dinner_mod-instance ...`, so that row offset has no
value (`docs/review.md`, "Listed misses"). The study is `studies/offset_stops.sh`
(helpers `studies/offset_stops.py`, `studies/offset_stops_gen.sp`); its output is
`studies/offset_stops.out`.

Runs named below:

- **S1**: the clean-clone run of `signoff sim signoff/bridge_input.toml offset
  --samples 40` at commit 6c7eef1 (its decks are those of commit 92bcb99: the
  bench and the extracted cell did not change in between), 3 stops in 47 runs.
- **S0**: the same at commit 50f8fa9, 2 stops in 47 runs.
- **B**: `taskset -c 6,7 bash studies/offset_stops.sh` on S1's decks (a
  selection of variant and run pairs, each line of `studies/offset_stops.out`
  names its own), commit a753eee.
- **H**: the same deck edits as B's, run by hand with ngspice on S1's decks in a
  scratch folder (commit 92bcb99): the controls that B does not hold, and
  sample 17 at ten times tighter tolerances with and without the remedy.
- **F**: `signoff sim signoff/bridge_input.toml offset --samples 40 -j 2`
  (`taskset -c 6,7`) on branch wt-stop with the remedy below: the bench of
  commit cdc07a9 (the run began from the working tree just before that commit,
  whose deck lines are the same).
- `studies/offset_stops.py logs FOLDER` reads the stops and warnings of a
  signoff run's folder; on S0's it gives the figures quoted for S0.

## Why runs stop

**Where.** S1 stops at tt and samples 15 and 24, at 12.8152, 12.8152 and
10.3151 us of the chopped run, 2.6 to 2.7 ns after the 16 MHz edge at which PH2
(PH1 for sample 24) rises; S0 stopped samples 5 and 17 the same way. The
generator's output changes 1 ns after the edge, the dac_bridge ramps it over
2 ns, the line delays it 2 ns: a stop lies 0.3 to 0.4 ns before the
generator's ramp ends and the cell's edge starts. Nothing at the cell moves yet.

**The ramp's end is on no time point.** In S1's 47 waves (the chopped run),
all 1,186 ramps of the generator start on a time point (its event) and 47 end
on one, the first gate fall, whose end meets a corner of the hold source
`Vhold` (B, part A). The dac_bridge's ramp reaches the rail between two time
points, and the line hands that corner to the cell 2 ns later, where the cell's
edge starts; the lines set no breakpoint there either (ngspice's lossless line
sets one only where the slope changes by more than rel = 1 times itself plus
abs = 1, never where a ramp leaves a flat level). ngspice finds the corner by
rejecting steps: within 3.6 ns of the generator's events its smallest steps
are 2e-15 s, at the closing edges, in the three runs that stop (B, base) and in
those that run (S1's waves of ss_hot and samples 1, 2, 3 and 9: 1.8e-15 to
5.2e-15 s, read by hand). In tt the last accepted point lies 0.34 ns before
the corner; from it ngspice cuts the step to delmin, 2e-19 s, and once more by
8, and stops, naming the first device whose check failed. How it gets from the
unaligned corner to that collapse was not traced (ngspice-45 prints no step
history). Which run fails depends on its step history, which is why it
moves with any change to the deck.

**Not d_cosim (hypothesis 1).** d_cosim warns "XSPICE time is behind vtime"
when ngspice rejects a step across a 16 MHz edge after the co-simulation had
passed it; it cannot roll back. In S1, 187 of the 366 closing edges that the
chopped runs reached carry the warning, and all three stops lie 2.6 to 2.7 ns
after one (B, part A): 0.13 by chance for S1's three. In S0, 194 of 370, and
both stops after one: 0.27 by chance, 0.04 for the five together.
With the generator's own events replayed through a d_source, which XSPICE rolls
back, and the same dac_bridge, the three decks run (B, replay) and the controls
ss_hot and samples 1 to 3 move by 0.13 to 0.39 uV (H), but the steps stay at
2e-15 s (B) and the ramps' ends mostly off the time points (9 or 10 of 26).
With the replay and breakpoints on the lines, sample 1, which ran in S1, stops
in both transients (7.78625 us of the calibration, 7.78225 us of the chopped
run), with no d_cosim in the deck at all (B, replay_tra; H). The warning marks
a rejected step at the edge, not the cause; no coupling of d_cosim was changed.

**Not the isolbox diodes (hypothesis 2).** With a scratch copy of the kit's
diodes.lib whose isolbox diodes have no rs, and so no inner node, tt stops at
the same point after the same 10,021 time points (B, rs0): these diodes carry
a few 1e-18 A or less and change nothing in the trajectory; ngspice names
xiso0's presumably because the kit's diodes come before the OSDI MOS models in
its checks.
Sparse 1.3 in place of KLU gives the same stop after the same 10,021 points
(B, sparse).

**The corner (hypothesis 3).** The same events as PWL sources with the same
2 ns ramps, whose corners are breakpoints, run tt with no step below 2.6e-13 s
and 26 of 26 ramp ends on a time point (B, pwl). Breakpoints on the lines
alone (rel = 0.1, abs = 1e5) put the ramps' ends on time points too (the line's
breakpoint for a ramp's start falls 2 ns later, on its end; 26 of 26 in tt, H),
and tt and samples 15 and 24 run (H), but sample 1, which ran in S1, stops at
2.78425 us, on such a corner, where the cell's PH1 fall starts, after 20 ns
steps up to the event (B, tra_bkpt; H). A corner on a time point is therefore
not enough by itself. Of the options named at the start, trtol, itl4, rshunt,
trapezoidal integration, abstol and vntol had each moved stops and removed none
for good (`docs/input_chopper.md`); delmin, xmu and maxord were not tried.

## A remedy tried, not adopted

Not in the committed bench. With it, `tests/test_offset_bench.py::test_ten_times_tighter_agrees`
(R4) fails: its run of the cell's own schematic stops at 0.34675 us of the
calibration (ngspice: timestep too small, trouble with node `vsn#branch`), at
the first PH1 closing, where the breakpoints fall beside the hold source's corner
(`PYTHONPATH=. .venv/bin/python -m pytest -q tests/test_offset_bench.py`, the tree
of commit b4419e2; the plain stand-in's six tests pass). So the bench stays as at
commit 92bcb99, with its stops, and the remedy's record below stays for the next
attempt.

The remedy: a breakpoint 3 ns and 5 ns after every 16 MHz edge (`Vbkpt`, a
PULSE of period 62.5 ns into 1 Mohm, joined to nothing else, in
`benches/offset_stimulus.inc` of commit cdc07a9): the generator's ramps end there
at the lines' inputs and the cell's edges start and end there at their outputs.
The generator still runs through d_cosim; the tolerances, the cell and the lines
are unchanged.

In F, 47 of the 47 runs ran to the end and none stopped; the three that stopped in S1 ran: tt (vos_pos_uv -336.64, vos_neg_uv +337.74), tt_sample_15 (vos_pos_uv -334.63, vos_neg_uv +335.46), tt_sample_24 (vos_pos_uv -335.56, vos_neg_uv +339.49). Row
offset has a value for the first time: 1078.7 uV (abs(mean) + 3 sigma of
vos_uv, the worse of the two signs, which flips between samples: sigma 331 uV);
offset_corners reads 875.36 uV at ss_hot. Both rows stay missed. Against S1, run by run (44 runs that ran in both):

| | range | mean |
|---|---:|---:|
| vos_pos_uv, F minus S1 | -0.86 to +0.07 | -0.30 |
| vos_neg_uv, F minus S1 | -0.07 to +0.76 | +0.28 |

Both offsets grow in size, by 0.3 uV on average; 11 figures, sf_cold's vos_pos_uv (-0.76), sf_cold's vos_neg_uv (+0.67), ss_cold's vos_pos_uv (-0.76), ss_cold's vos_neg_uv (+0.75), ss_hot's vos_pos_uv (-0.86), ss_hot's vos_neg_uv (+0.76), tt_sample_17's vos_pos_uv (-0.59), tt_sample_31's vos_pos_uv (-0.52), tt_sample_31's vos_neg_uv (+0.56), tt_sample_35's vos_pos_uv (-0.57), tt_sample_6's vos_pos_uv (-0.51), exceed
the 0.5 uV that the remedy was to stay within. Tolerances do not settle which
is nearer the exact figure: sample 17 at ten times tighter tolerances (reltol
1e-6, abstol 1e-11, vntol 1e-6, chgtol 1e-19; H) reads -338.09 / +338.36 uV
without the remedy (S1: -337.98 / +338.30) and -338.52 / +338.75 uV with it
(F: -338.57 / +338.78); each moves by 0.11 uV at most, and the two stay
0.43 / 0.39 uV apart. The d_source replay moved samples 1 to 3 and ss_hot by up
to 0.39 uV the other way (H). Where ngspice puts its time
points at the edges thus moves the figure by about half a microvolt, more than
the 0.12 to 0.20 uV of R4's check. The chopped run holds 21,582 to 23,652 time points
against 15,925 to 18,099 in S1, about a third more; CPU time was not compared (the
machine ran other jobs on the same cores).

The smallest step within 3.6 ns of the generator's events is 1.7e-14 to 1.5e-13 s in 44 of the 47 runs of F that ran, and 3.4e-15 s in tt_sample_25 (at 10.3135 us), 3.7e-15 s in tt_sample_14 (at 5.3135 us), 3.9e-15 s in ss_hot (at 10.3135 us): the creep is gone but for those edges. Not done: the tests of `tests/test_offset_bench.py` with the remedy; delmin,
xmu and maxord.
