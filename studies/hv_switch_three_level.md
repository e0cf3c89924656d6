# Three-level boot drive for the isolated nmos switch (issue 10, item 2)

A schematic study of the repair that issue 10 proposes for the open-switch
leakage of `lib_hv_switch_nmos`. Plan: architecture, section 3.1; the problem:
`docs/hv_switch.md`, section "The open switch under the bridge offset".
The open gate is parked at IN. With the far terminal 0.22 V below IN, the open
20u/0.45u nmos carries 349 nA at ff_hot against 13 nA. To meet the 13 nA the
gate must sit 0.19 V below IN.

All figures come from one command, run from the project root:

    taskset -c 4,5,6,7 bash studies/hv_switch_three_level.sh > studies/hv_switch_three_level.out

The run took 110 ngspice runs and 338 CPU-s on 4 cores, at commit 827245e
(a first run of the same decks took 1 min 53 s wall time). One ron deck takes
4.1 to 6.9 CPU-s on the three-level cells, against 1.5 to 2.9 on the drawn
schematic. All circuits are schematics; nothing here is drawn or extracted.

## Result

| | drawn cell | attempt 1 (the plan) | attempt 2 (one change) |
|---|---:|---:|---:|
| ron worst, VDD 1.08 V (max 1000 ohm) | 653 (ss_hot) | 728 (ss_hot) | 271 (ss_hot) |
| leak worst (max 13 nA) | **349** (ff_hot) | **19.2** (ff_hot) | 0.29 (ff_hot) |
| hv SOA margin, least (V) | 0.419 | 0.178 | **-0.055** (ss_hot) |
| lv SOA margin, least (V) | 0.267 | 0.165 | 0.172 |
| hv_stress (max 3.3 V) | 1.265 | 2.585 | 2.587 |
| lv_stress, stretch row (max 1.32 V) | 1.333 | 1.435 | 1.428 |
| largest MOS junction forward bias (V) | 0.11 | 0.73 | 0.84 |
| devices (hv / lv / mim / isolbox) | 4 / 8 / 2 / 1 | 12 / 20 / 5 / 4 | 14 / 20 / 6 / 4 |
| area, rough (um2) | 1,384 (drawn) | about 3,500 | about 3,550 |

Neither attempt holds every row:

- **Attempt 1, the plan as written, misses the leak row.** It measures
  19.2 nA at ff_hot, 1.5 times the 13 nA limit. That is 18 times less than the
  drawn cell, but still a miss. The cause: the open gate does not stay
  eta x VDD below IN. Its own reset device pulls it back up. That device's
  gate, R, sits at IN outside the gaps, and its source is the open gate, so it
  sees VGS of about +0.9 V. The gate is 0.45 V below IN 20 ns after opening,
  and only 0.150 V below IN at the end of the open phase (ff_hot, 1.32 V),
  against the 0.19 V needed. So the leak row is missed by 0.04 V of gate level.
- **Attempt 2 holds the leak row (0.29 nA) and ron, but breaks an SOA card.**
  The change splits R into RA and RB, each held at the lower of its own gate and
  IN. Each gate is now properly reset only in the gap after its closed phase. In
  the other gap its reset gate starts from the open-gate level and reaches only
  0.14 to 0.89 V above IN. So the closed level floats, at 1.04 to 1.44 V above
  IN. At ss_hot, VDD 1.32 V, MRA's drain reaches 1.655 V over IN. That is past
  the 1.6 V VDB card by 55 mV (and MHA2's VSB by as much).
- **Both attempts forward-bias junctions at every open edge, which no card
  bounds.** The open gate goes below IN, and every n+ region on it sits in the
  p-well on IN (the reset device's drain, and in attempt 2 a hold device's). So
  those junctions are forward biased by up to 0.73 V (attempt 1, ss_cold) and
  0.84 V (attempt 2). The isolbox model states "bipolar effect NOT taken into
  account", so the vertical n+ / p-well / nBuLay device is not simulated.

The pump works. At ss_cold, VDD 1.08 V, the pump node reads 1.976 V
(1.83 x VDD) on attempt 1 and 2.071 V on attempt 2. The closed gate sits
0.865 to 0.933 V above IN on attempt 1 (the drawn cell: 0.917 to 0.967 V).

## The circuit (`studies/hv_switch_three_level.sp`)

The ports are those of the cell, `IN OA OB PH1 PH2 VDD VSS`, and every device
is a kit device. MA, MB (sg13_hv_nmos 20u/0.45u ng=4), CA, CB (cap_cmim 12u)
and the main isolbox line `XISO IN IN VSS isolbox l=21.22u w=13.56u` are as in
`netlists/lib_hv_switch_nmos.spice`.

- **Pump.** CFA and CFB are cap_cmim 24 um, boosted by KA and KB, which are
  lv-buffered PH1 and PH2. The cross-coupled hv nmos NFA and NFB (1u/0.45u)
  restore the other node to VDD. PA sits at 1.75 to 1.83 x VDD while PH1 is
  high (attempt 1, every corner) and near VDD otherwise.
- **Driver for DA** (DB likewise, with the phases swapped):
  - P2A, an hv pmos 8u/0.4u from PA, and N2A, an hv nmos 2u/0.45u to XA. Both
    are gated by KB.
  - DA is at PA (near 2 VDD) in PH1 and at PA (near VDD) in the gaps. It is
    at XA = 0 in PH2.
  - XA follows PH1 but falls slowly (an lv nmos 0.15u/1u). It stays at VDD
    until DA is down from 2 VDD.
- **Reset.** MRA and MRB (1u/0.45u, body on IN, gate R) tie GA and GB to IN in
  the gaps. R is booted by CR (cap_cmim 6 um) from NG = NOR(PH1, PH2, KA, KB),
  an lv NOR4. NG rises only after both buffered phases are low, and falls as
  soon as either raw phase rises.
  - Attempt 1 holds R at IN outside the gaps through MHA and MHB (0.5u/0.45u),
    gated by GA and GB.
  - Attempt 2 holds RA at IN while GA is high (MHA1) and at GA while GB is high
    (MHA2); RB likewise. It has two CR.

Departures from the plan, and why:

- **No holding capacitor.** The driver takes VPP at the pump node PA itself,
  which is near 2 VDD in PH1 only and near VDD otherwise. That is the rail
  that P2A needs.
  - A DC VPP rail would need a switch from it to DA's rail. That switch needs a
    gate signal in the VDD..VPP domain for each phase. It also needs pump
    clocks without the gap, because with a gap both output devices conduct
    backwards.
  - The charge per edge is the same either way: the storage capacitor must be
    large against DA's load. With 16 and 20 um pump capacitors, ron at ss_hot
    reads 876 and 790 ohm, against 728 ohm at 24 um. At ss_cold it reads 696,
    586 and 534 ohm (lines `a1_c16`, `a1_c20`).
- **Every device on DA has a body that tracks.** DA swings 0 to 2.6 V, so a
  junction on it with a body on a rail would see up to 2.6 V against the 1.6 V
  VDB card.
  - P2A's n-well is its source PA.
  - N2A sits in its own isolbox, with its p-well on its source XA (NWell ring
    on VDD).
  - The pump pair sits in an isolbox on VDD, because its drains reach 2 VDD.
  - That makes four isolboxes instead of one.
- **Start conditions.** The decks add `.ic` lines for the nodes that only
  capacitors and off devices hold (the script's comment lists them): pump and
  driver nodes at VDD, XA and XB at 0, reset gates at IN + VDD. The first try
  without them did not converge at the operating point.
  - An lv nmos pulling an isolbox p-well to ground alone (two devices) already
    gives ngspice's first Newton pass a false operating point: the p-well at
    -0.96 V with 1.3 mA in the nmos. Gmin stepping finds 22 nV.

## Figures per corner

ron is the project's ron bench at VDD 1.08 V, worst of switches A and B over
31 bridge levels. leak is the project's leak bench at each corner's VDD: n has
the far terminal 0.22 V below IN, p has it 0.22 V above IN, at IN 0 and 3.0 V.
Stress is the project's stress bench at VDD 1.32 V, CM 3.0 V +- 55 mV. The SOA
margin is the least, over every pair of every device, of card less |V|. The
junction column is the largest forward bias of any MOS drain or source junction
from 5 us on.

Drawn cell (`lib_hv_switch_nmos`, schematic):

| corner | ron (ohm) | leak n (nA) | leak p (nA) | hv vmax (V) | hv SOA margin | lv vmax (V) | lv SOA margin |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 416 | 1.08 | 0.0004 | 1.239 | 0.446 | 1.329 | 0.272 |
| ss_hot | 653 | 21.7 | 0.050 | 1.259 | 0.430 | 1.329 | 0.272 |
| ss_cold | 439 | 0.0013 | 0.0000 | 1.265 | 0.419 | 1.333 | 0.267 |
| ff_hot | 455 | **349** | 0.82 | 1.205 | 0.482 | 1.325 | 0.275 |
| ff_cold | 269 | 0.157 | 0.0000 | 1.211 | 0.473 | 1.327 | 0.273 |
| sf_cold | 388 | 0.0043 | 0.0000 | 1.247 | 0.437 | 1.331 | 0.270 |
| fs_cold | 292 | 0.047 | 0.0000 | 1.234 | 0.450 | 1.330 | 0.270 |

These match the project's schematic figures (`docs/hv_switch.md`: 653 ohm at
ss_hot; 349.08 and 21.68 nA).

Attempt 1 (`hv_switch_3l_a1`):

| corner | ron (ohm) | leak n (nA) | leak p (nA) | hv vmax (V) | hv SOA margin | lv vmax (V) | lv SOA margin | junction fwd (V) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 492 | 0.145 | -0.138 | 2.577 | 0.198 | 1.425 | 0.175 | 0.669 |
| ss_hot | 728 | 0.362 | -0.180 | 2.582 | 0.201 | 1.424 | 0.176 | 0.646 |
| ss_cold | 534 | 0.110 | -0.105 | 2.585 | 0.182 | 1.410 | 0.190 | 0.730 |
| ff_hot | 519 | **19.2** | -0.144 | 2.563 | 0.209 | 1.435 | 0.165 | 0.596 |
| ff_cold | 325 | 0.116 | -0.111 | 2.565 | 0.192 | 1.428 | 0.172 | 0.649 |
| sf_cold | 476 | 0.112 | -0.107 | 2.577 | 0.178 | 1.414 | 0.186 | 0.709 |
| fs_cold | 342 | 0.115 | -0.110 | 2.576 | 0.206 | 1.422 | 0.178 | 0.672 |

Attempt 2 (`hv_switch_3l_a2`):

| corner | ron (ohm) | leak n (nA) | leak p (nA) | hv vmax (V) | hv SOA margin | lv vmax (V) | lv SOA margin | junction fwd (V) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 225 | 0.126 | -0.121 | 2.573 | 0.037 | 1.418 | 0.182 | 0.781 |
| ss_hot | 271 | 0.282 | -0.163 | 2.583 | **-0.055** | 1.421 | 0.179 | 0.648 |
| ss_cold | 240 | 0.050 | -0.048 | 2.587 | 0.067 | 1.405 | 0.195 | 0.839 |
| ff_hot | 233 | 0.291 | -0.171 | 2.561 | 0.215 | 1.428 | 0.172 | 0.650 |
| ff_cold | 180 | 0.146 | -0.138 | 2.563 | 0.167 | 1.417 | 0.183 | 0.822 |
| sf_cold | 228 | 0.047 | -0.045 | 2.576 | 0.108 | 1.407 | 0.193 | 0.832 |
| fs_cold | 187 | 0.049 | -0.047 | 2.573 | 0.120 | 1.413 | 0.187 | 0.831 |

On both attempts the p column is negative: about 0.1 nA flows out of the cell
at the far terminal while it sits above IN. This is capacitive, not a DC path.
In one probe outside the script (attempt 1, tt, VDD 1.2 V, IN 0 V,
dv +0.22 V), the switch's channel carries 0.2 fA and its drain junction 2.7 fA
over the bench's window, while the bench reads -0.138 nA. OA connects to
nothing else, so the rest is displacement current: most likely the open gate's
upward drift coupling through the gate-drain capacitance. That was not
separated further.

Levels (levels deck, third chop period, V relative to IN). closed is the lower
of the two gates mid-phase. open+20ns and open end are the higher of the two
open gates 20 ns after opening and 50 ns before closing. VPP is the pump node
mid-PH1, in absolute V. R gap 1 is the highest level of R (RA) in the gap after
its own switch's closed phase, and R gap 2 in the gap after its open phase.

| cell | corner | VDD | closed | open +20 ns | open end | VPP | R gap 1 | R gap 2 |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| drawn | ss_hot | 1.08 | 0.959 | 0.000 | 0.000 | | | |
| drawn | ff_hot | 1.32 | 1.108 | 0.000 | 0.000 | | | |
| a1 | tt | 1.08 | 0.908 | -0.526 | -0.321 | 1.943 | 1.007 | 1.007 |
| a1 | ss_hot | 1.08 | 0.925 | -0.540 | -0.260 | 1.938 | 1.014 | 1.013 |
| a1 | ss_cold | 1.08 | 0.933 | -0.606 | -0.443 | 1.976 | 1.018 | 1.017 |
| a1 | ff_hot | 1.08 | 0.865 | -0.433 | -0.150 | 1.896 | 0.991 | 0.987 |
| a1 | ff_hot | 1.32 | 1.050 | -0.452 | -0.150 | 2.306 | 1.244 | 1.229 |
| a1 | ff_cold | 1.32 | 1.060 | -0.484 | -0.331 | 2.345 | 1.262 | 1.245 |
| a1 | sf_cold | 1.08 | 0.915 | -0.573 | -0.414 | 1.963 | 1.010 | 1.010 |
| a1 | fs_cold | 1.08 | 0.906 | -0.517 | -0.360 | 1.951 | 1.004 | 1.004 |
| a2 | tt | 1.08 | 1.193 | -0.689 | -0.610 | 2.058 | 1.017 | 0.283 |
| a2 | ss_hot | 1.08 | 1.392 | -0.597 | -0.399 | 2.060 | 1.030 | 0.582 |
| a2 | ss_cold | 1.08 | 1.162 | -0.713 | -0.690 | 2.071 | 1.047 | 0.268 |
| a2 | ff_hot | 1.32 | 1.042 | -0.603 | -0.393 | 2.353 | 1.284 | 0.894 |
| a2 | ff_cold | 1.32 | 1.435 | -0.813 | -0.702 | 2.493 | 1.270 | 0.401 |

The .out file holds all corners, both bridge levels, and the mean current
drawn from IN over a period. That current is at most 1.01 nA in any run (a2,
ff_hot, VDD 1.08 V); on the drawn cell it is at most 0.43 nA.

The pulse:
- On attempt 1, R rises 0.99 to 1.26 V above IN in both gaps and stays within
  1 mV of IN outside them.
- On attempt 2, RA follows the open gate outside the gaps, but its second gap
  falls short, as above.

Started with both gates 1 V above IN and R at IN, at tt, ss_hot and ff_hot
(`lockup` lines), both attempts read in the twentieth period the same levels as
in normal running.
- An ad hoc run of attempt 1 at tt, outside the script, shows the recovery: it
  is still off in the fifth period (closed 1.53 V, R gap 0.91 V) and recovered
  by the seventh.
- Outside this check, an earlier version of the deck (without the start
  conditions) gave DA -0.37 V at the first edge, from the false operating
  point. Both gates then stayed above IN for the three periods it ran.
- No power-up ramp was simulated.

SOA per device (the .out's `stress per device` lines, worst of seven corners).
The least margins on attempt 1 are all hv VDB pairs except the lv row:

| device | worst pair | margin (V) | corner |
|---|---|---:|---|
| N2A, N2B | VDB | 0.178 | sf_cold |
| P2A, P2B | VDB | 0.239 | fs_cold |
| MHA, MHB | VDB | 0.278 | tt |
| NFA | VDB | 0.334 | ss_cold |
| MRA, MRB | VDB | 0.468 | ss_cold |
| lv XA, XB and KA, KB inverters | VGD, VDB | 0.165 | ff_hot |

The largest VGS is P2A's, 2.585 V against 3.0 V. The largest voltage across a
MIM is 3.18 V (CR), against a BVMIM of at least 15 V (process specification,
section 2.12).

## Device count and area

The drawn cell is 32.00 x 43.26 um = 1,384 um2 (`docs/hv_switch.md`, section
"The isolated hv nmos"). Attempt 1 adds, as a rough guess (nothing is drawn):

| part | estimate (um2) |
|---|---:|
| pump capacitors CFA, CFB, 24 um square, and CR | 1,190 + MIM spacing, about 1,250 |
| three more isolboxes (pump pair, N2A, N2B) with 2.2 um keep-out to other NWell | about 325 |
| two hv pmos 8u/0.4u, each in its own n-well | about 100 |
| 12 more lv devices, 2 hold devices | about 110 |
| routing, 20 % | about 360 |
| **added** | **about 2,150** |

That puts attempt 1 at about 3,500 um2: 2.5 times the drawn cell, and about the
size of the pmos cell (3,254 um2). Attempt 2 adds one CR and two hold devices.
16 um pump capacitors would save about 700 um2 at 876 ohm ss_hot ron. The
isolbox sizes in the netlist are guesses; they set the diode areas only.

## What the idea needs next (not tried)

Attempt 2 was the one change allowed. What is left:

- **The reset device must not sit in the p-well on IN.** Any n+ region on a gate
  that swings below IN is forward biased there, and a fixed body cannot serve
  both phases. The body must track the lower of the gate and IN. One way is a
  back-to-back pair in a floating p-well of its own, per switch.
- **The reset gate needs about 2 V of swing**, from the open-gate level to about
  1 V above IN, in both gaps. One way is to drive CR from a pumped node rather
  than from a 0..VDD gap signal.

## Weaknesses

- **Schematics only.**
  - No layout, extraction, DRC, LVS or ring check. The area is a guess.
  - The three added isolboxes are sized by guess.
  - The drawn cell's extracted ron is 7 % worse than its schematic at ss_hot
    (700 against 653 ohm), and these cells would lose at least as much.
- **Rows not run:** ron_mc, the VDD 1.0 V stretch row, the boot_cap_fifth
  fault, and rows 3 and 4.
  - The gate now swings 1.4 to 2 V instead of 0.95 V, so the charge coupled into
    OA at each edge is larger. Not measured.
- **Start conditions.**
  - The three-level decks add `.ic` lines that the project's benches do not
    have, including gates at IN in the ron deck.
  - The lock-up check starts from one state only: gates 1 V above IN, R at IN.
  - No supply ramp was simulated.
- **The junction figure is my own calculation** (`hv_switch_three_level_soa.py`).
  No card bounds it, and the model omits the isolbox's parasitic bipolar.
- **The pulse timing depends on the bench's ideal 2 ns clock edges.** The
  project's clock generator (Verilog through d_cosim) was not used.
- **The pump capacitor was swept only at 16, 20 and 24 um, at the two ss
  corners.** Other driver sizes (P2A 8u, N2A 2u, the XA inverter 0.15u/1u) were
  set by hand after a first try, where N2A's VDB reached 1.91 V when XA fell
  with KA.
- **The lv stretch row lv_stress is worse:** 1.435 V against 1.333 V on the
  drawn cell, set by the undershoot of KA and XA.
- **The negative p-leak figures were traced to capacitance in one probe only**
  (tt, attempt 1), outside the run script.
