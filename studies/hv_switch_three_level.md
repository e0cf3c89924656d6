# Three-level boot drive for the isolated nmos switch (issue 10, item 2)

The runs below named the isolated-nmos cell `lib_hv_switch_nmos`; it is now
the block's `hv_switch` (`docs/hv_switch.md`, "Names"), the same circuit, and the
run script reads it under its present name.

A schematic study of the repair that issue 10 proposes for the open-switch
leakage of `lib_hv_switch_nmos`. Plan: architecture, section 3.1; the problem:
`docs/hv_switch.md`, section "The open switch under the bridge offset".
The open gate is parked at IN. With the far terminal 0.22 V below IN, the open
20u/0.45u nmos carries 349 nA at ff_hot against 13 nA. To meet the 13 nA the
gate must sit 0.19 V below IN.

Three attempts are recorded: attempt 1 (the plan), attempt 2 (one change),
and attempt 3 (the two changes that attempt 2's report named) with two
variations of it. All figures come from one command, run from the project root:

    taskset -c 4,5,6,7 bash studies/hv_switch_three_level.sh > studies/hv_switch_three_level.out

The run took 378 ngspice runs and 3,579 CPU-s (ngspice's user and system
time) on 4 cores, 16 min 30 s wall time, at commit 36244b2. All circuits are
schematics; nothing here is drawn or extracted.

## Result

Worst over the seven corners, with its corner. "Fine" is the same deck at
reltol 1e-4 and at most 5 ns a step (section "Numerics"); for attempt 3 the
fine figure is the one that counts.

| | drawn cell | attempt 1 | attempt 2 | attempt 3 (`a3`) | variation 1 (`a3v1`) | variation 2 (`a3v2`) |
|---|---:|---:|---:|---:|---:|---:|
| ron, project deck, VDD 1.08 V (max 1000 ohm) | 653 (ss_hot) | 728 (ss_hot) | 271 (ss_hot) | 977 (ss_hot); ss_cold stopped | 860 (ss_hot) | **2.03 Mohm** (fs_cold, false state) |
| ron, fine | 653 (ss_hot) | 721 (ss_hot) | 270 (ss_hot) | 869 (ss_hot) | 841 (ss_hot) | 968 (ss_hot) |
| leak (max 13 nA) | **349** (ff_hot) | **19.2** (ff_hot) | 0.29 (ff_hot) | 0.117 (ff_hot) | 0.118 (ff_hot) | 0.118 (ff_hot) |
| hv SOA margin, least, fine (V) | 0.416 (ss_cold) | 0.165 (sf_cold) | **-0.050** (ss_hot) | **-0.745** (ss_cold) | 0.248 (ss_cold) | 0.248 (ss_cold) |
| lv SOA margin, least (V) | 0.267 (ss_cold) | 0.165 (ff_hot) | 0.172 (ff_hot) | 0.106 (ss_cold) | 0.211 (ff_cold) | 0.214 (ff_cold) |
| hv_stress (max 3.3 V) | 1.265 | 2.585 | 2.587 | 2.575 (ss_cold) | 2.577 (ss_cold) | 2.576 (ss_cold) |
| lv_stress, stretch row (max 1.32 V) | 1.333 | 1.435 | 1.428 | 1.494 (ss_cold) | 1.389 (ff_cold) | 1.386 (ff_cold) |
| largest MOS junction forward bias, fine (V; taken: at most 0.3) | 0.11 | **0.73** (ss_cold) | **0.84** (ss_cold) | **0.616** (ss_cold) | **0.451** (ss_cold) | 0.289 (ss_hot) |
| bad starts (three, tt, ss_hot, ff_hot) | back | back | back | **stuck** (tt; ff_hot) | back | back; **ff_hot run stops** |
| devices (hv / lv / mim / isolbox) | 4 / 8 / 2 / 1 | 12 / 20 / 5 / 4 | 14 / 20 / 6 / 4 | 24 / 22 / 7 / 7 | 20 / 20 / 6 / 6 | 20 / 20 / 6 / 6 |
| area, rough (um2) | 1,384 (drawn) | about 3,500 | about 3,550 | about 4,250 | about 3,900 | about 3,900 |

Whether every row and card holds:

- **Attempt 3 as named (`a3`) does not.** It meets leak (0.117 nA) and ron
  (869 ohm fine), and the closed level no longer floats (0.82 to 0.99 V above
  IN). But its 2 V pulse breaks the VDB card by 0.745 V: the drains of MHA1
  and MHA2 sit on RA, which reaches 2.345 V above its p-well WA (ss_cold,
  VDD 1.32 V). Its gap pump's own devices P2R and N2R pass the same card by
  54 and 68 mV. Its junction figure is 0.616 V. From the start with the reset
  gates 2 V above IN it stays stuck at tt, both gates at IN.
- **Variation 1 (`a3v1`) holds every row and every card, and recovers from all
  three bad starts.** Worst figures: ron 841 ohm fine (860 on the project's
  deck), ss_hot; leak 0.118 nA, ff_hot; hv SOA margin 0.248 V (N2A's VDB),
  ss_cold; lv SOA margin 0.211 V, ff_cold; hv_stress 2.577 V, ss_cold. It
  misses only the junction bound I took (0.3 V): the gate's n+ regions go
  0.451 V below their p-well at the opening edge at ss_cold (0.355 V at
  ss_hot).
- **Variation 2 (`a3v2`) holds every row, every card and the 0.3 V junction
  bound in the fine runs.** Worst figures: ron 968 ohm, ss_hot (3.2 % below the
  limit); leak 0.118 nA, ff_hot; hv SOA margin 0.248 V (N2A's VDB), ss_cold;
  lv SOA margin 0.214 V, ff_cold; hv_stress 2.576 V, ss_cold; junction 0.289 V,
  ss_hot. Three things stand against it:
  - the project's own ron deck, at its 50 ns step, reads 2.03 Mohm at fs_cold,
    switch A stuck open from bridge level 1.1 V on. The fine run reads
    443 ohm there. As the project's bench stands, this cell fails row ron.
  - from the start with both gates 1 V above IN, the run at ff_hot stops at
    2.50 us ("timestep too small" at GB) in all four settings tried. At tt and
    ss_hot it recovers. So one bad start is not shown.
  - it buys the junction bound with ron: 968 ohm at ss_hot against 841 on
    variation 1, because the follower that tracks the other gate loads this
    one.
- **So no attempt meets every row on the project's benches as they stand.**
  Variation 2 is the nearest: it meets every row and card on the finer runs,
  with one bad start not simulated at ff_hot.

What the two changes that attempt 2's report named did:
- The p-wells of their own remove the forward bias that made the closed level
  float. Attempt 2's open gate sat clamped 0.6 to 0.8 V below IN by its
  forward-biased n+ regions and charged up during the open phase (-0.597 to
  -0.399 V at ss_hot); its closed level rode up with it. On attempt 3 the open
  gate holds (-0.637 to -0.664 V at ss_hot) and the closed level is 0.89 V.
- The 2 V pulse cannot hold the VDB card (see "Attempt 3 as named"). What the
  reset needs is a reset gate that starts at IN before each pulse. Variation 1
  gets that from the order of the edges, and attempt 2's pulse of VDD suffices
  in both gaps (0.94 to 1.22 V above IN).

"Every row" above means ron, leak, hv_stress and the kit's SOA cards. The lv stretch row lv_stress (max 1.32 V) is missed by every
three-level cell, as by the drawn cell (1.333 V): 1.386 V on variation 2.

## Attempts 1 and 2: the circuit (`studies/hv_switch_three_level.sp`)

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


## Attempt 3 and its two variations (`hv_switch_3l_a3`, `_a3v1`, `_a3v2`)

All three keep the switches MA, MB (20u/0.45u ng=4), the boot capacitors CA,
CB (12 um) and attempt 2's pump, drivers, NOR and hold devices, as drawn there.

**Attempt 3 as named (`a3`)** makes the two changes of attempt 2's report:

- **A p-well of its own for each gate's reset.** MRA, MHA1 and MHA2 (the B
  side likewise) leave the switches' p-well on IN for a p-well WA in an
  isolbox of its own, its NWell ring on IN. Three devices in WA keep WA at the
  lower of GA and IN:
  - MWA1 (1u/0.45u) ties WA to GA, gated by IN;
  - MWA2 (1u/0.45u) ties WA to IN, gated by GA;
  - MWA3 (0.5u/0.45u) ties WA to IN while RA is high, so that WA is at IN
    during the reset.
  - Every n+ region on GA now sits in WA, and none sees more than GA - IN.
- **A reset pulse of about 2 VDD from a gap pump.**
  - CFG (cap_cmim 12 um) is booted by NG. Its top PG is restored to VDD by
    NGA (gate PA) and NGB (gate PB) while either pump node is high. The pair
    shares the pump pair's isolbox on VDD.
  - NR is an inverter from PG on NGN (NG inverted by two lv devices). Its pmos
    P2R has its n-well on PG. Its nmos N2R sits in a p-well on NG, a seventh
    isolbox (ring on VDD), so that NR's junctions never see 2 VDD.
  - CRA and CRB hang on NR. RA reaches 1.85 to 2.26 V above IN in the gap after
    A's closed phase and 1.23 to 1.51 V in the gap after its open phase
    (levels deck).

What broke, and by how much:

- **VDB of the hold devices, by 0.745 V (ss_cold, fine).** Before the gap after
  A's closed phase, RA sits at IN, held by MHA1, and WA sits at IN too. The
  pulse lifts RA 2.345 V above WA. The drains of MHA1 and MHA2 are n+ regions
  on RA in WA; their VDB card is 1.6 V.
  - This is not a matter of which well: whatever holds RA has an n+ region
    on it, and a pulse of 2 V on a node held at IN puts 2 V across that
    junction. The pulse is the same in both gaps; only before the gap after the
    open phase does RA start low (at the open level), where 2 V is needed.
- **VDB of the gap pump's driver, by 54 mV (P2R) and 68 mV (N2R)**, ss_cold, at
  NR's edges. Sizing might fix these; not tried.
- **Junction: 0.616 V (ss_cold).** At the end of the gap after A's open phase,
  NR falls and RA returns to where it started, the open level. WA has moved
  to IN during the pulse (MWA3), so RA's n+ regions sit 0.6 V below WA until
  MHA1 pulls RA up. GA's own n+ regions reach 0.49 V at the opening edge,
  because WA lags GA.
- **A stuck state.** From the start with the reset gates 2 V above IN (lockup_r,
  tt), both gates stay at IN through the twentieth period, RA 0.86 V above IN
  outside the gaps. The same run at 1 ns steps (outside the script) reads the
  same. The hold devices are gated by the switch gates, so with both gates at
  IN nothing discharges RA. From all nodes at 0 V with IN at 3.0 V (lockup_lo),
  ff_hot, switch B has not recovered by the twentieth period (its closed level
  1.04 V below IN).
- **ron.** The project's ron deck stopped at ss_cold ("timestep too small" in
  XISOA's diode at 70 us) and read 977 ohm at ss_hot, with jumps between levels;
  the fine run reads 869 ohm at ss_hot and 660 at ss_cold.

**Variation 1 (`a3v1`):** the gap pump removed, and each reset gate brought to
IN before every pulse, so that attempt 2's pulse of VDD suffices in both gaps:

- CRA and CRB hang on NG again (attempt 2's drive).
- The drivers P2A and N2A (P2B, N2B) take the raw phase PH2 (PH1) on their
  gates; the pumps still take the buffered KA (KB). KA's fall is delayed by a
  weak pmos in its first inverter (0.15u/2u in place of 2u/0.13u). At the start
  of the gap after A's open phase, DA rises and GA returns to IN while GB is
  still high, so MHA2 (gate GB) carries RA up with GA. At the start of the
  other gap, RA sits at IN already.
  - KA falls 4.9 to 12.1 ns after PH1 (levels deck; 0.3 to 0.8 ns on
    attempts 1 to 3). The reset pulse (NG above VDD/2) shrinks from 21.6 ns to
    10.0 ns at ss_hot, and to 12.5 to 17.2 ns elsewhere.
- MWA1 and MWA3 are 2 um wide.
- RA then reaches 0.95 to 1.16 V above IN in the gap after the closed phase and
  0.98 to 1.22 V in the other.
- What it leaves: at A's opening edge GA falls about 1.5 V in a few ns. MWA1,
  gated by IN, conducts only once GA is about a threshold below IN, so WA lags
  GA and GA's n+ regions (MRA's drain, MHA2's and MWA1's sources) sit 0.451 V
  below WA at ss_cold. At 125 C it is 0.355 V (ss_hot) and 0.284 V (ff_hot).

**Variation 2 (`a3v2`):** variation 1 with MWA1 gated by GB and MWB1 by GA (in
place of IN). GB is high while A is open, so MWA1 is fully on when GA falls.

- The junction figure drops to 0.289 V (ss_hot).
- The cost is in ron. MWB1's gate (2u/0.45u) now hangs on GA, and the closed
  level at ss_hot drops from 0.903 to 0.874 V above IN. ron rises from 841 to
  968 ohm (fine). Near threshold at ss_hot, ron moves about 5 ohm per mV of
  gate drive.
- With both gates high, as in the lockup start, MWB1 ties WB to GB while GB is
  above IN. That forward biases WB's junctions to IN and the isolbox's
  p-well-to-ring diode, outside the range that the isolbox model is made for.
  This is the likely reason the ff_hot lockup run stops (not shown).

## Numerics: the floating p-wells and ngspice's step

On attempt 3's floating p-wells, ngspice at the decks' own steps found false
states. Each was found by a second run of the same case:

- The levels deck at its former 20 ns step (`a3v1`, ff_hot, all nodes at 0 V,
  IN 3.0 V): one step at the edge at 5.02 us took GA from 2.4 V to 8.4 V below
  IN while DA rose by 1 V. At 0.2 ns steps (the first 6 us) GA follows DA up;
  at 1 ns, 2 ns and 5 ns steps the cell is back in three periods. The same
  20 ns deck had `a3v1` stuck at tt from the lockup_r start; at 1 ns it
  recovers in one period.
- The project's ron deck (`benches/ron_stimulus.inc`, 50 ns step) reads
  2.03 Mohm on `a3v2` at fs_cold, switch A stuck open from level 11 on. With
  at most 5 ns a step it reads 449 ohm (default tolerance) and 443 ohm
  (reltol 1e-4).
- At ss_hot, `a3v2` with at most 5 ns a step and default tolerance read
  1.58 Mohm from level 11 on. Three other settings agree with each other
  (ad hoc, outside the script): reltol 1e-4 at 5 ns reads 968 ohm at worst,
  method gear at 5 ns 970, and a 1 ns step 967.

So the script now:
- runs ron, leak and stress a second time as `ron_fine`, `leak_fine` and
  `stress_fine`, at reltol 1e-4 and at most 5 ns a step. It edits copies of the
  project's stimuli in its own run folder; `benches/` is unchanged.
- runs the levels deck (its own) at reltol 1e-4 and at most 5 ns for every
  cell (formerly 20 ns). The levels of attempts 1 and 2 moved by at most
  0.018 V (attempt 2's closed level at ff_cold, VDD 1.32 V: 1.435 then, 1.417
  now).

On the drawn cell and attempts 1 and 2, the fine runs read close to the
project's decks: ron within 1 ohm on the drawn cell, 1 to 10 ohm lower on
attempt 1, up to 19 ohm higher on attempt 2 (252 against 233 ohm at ff_hot);
leak within 1 % and the SOA margins within 0.02 V. On attempt 3 they part:
`a3`'s ron at ff_cold reads 695 ohm on the project's deck and 401 fine.

A cell with floating p-wells would need its ron bench run at a finer step
than the project's 50 ns before signoff's figure could be trusted.

## What is taken as an acceptable forward bias

I take at most 0.3 V of forward bias on any MOS junction, at any corner and
any instant after the first chop period. The junction deck
(`studies/hv_switch_three_level_junction.sp`) puts both n+ regions of a reset
device (1u/0.45u) that far below its p-well. Their current:

| forward bias (V) | 125 C (ss_hot, ff_hot) (nA) | 27 C (tt) (nA) | -40 C (ss_cold) (nA) |
|---:|---:|---:|---:|
| 0.2 | 0.012 | 6.4e-6 | 1.5e-6 |
| 0.3 | 0.22 | 6.6e-5 | 2.3e-5 |
| 0.4 | 4.0 | 0.0012 | 3.8e-4 |
| 0.5 | 73 | 0.038 | 0.0076 |
| 0.6 | 1,215 | 1.7 | 0.17 |

Why 0.3 V:
- At 0.3 V and 125 C the junction carries 0.22 nA. Even a parasitic npn (the
  n+ region, the reset p-well, the nBuLay on IN) with a gain of 100 would then
  draw about 22 nA from IN, for the few ns the edge lasts.
- The kit's isolbox model leaves that bipolar out ("bipolar effect NOT taken
  into account") and "is designed for reverse direction of the diodes". So I
  keep the bound where the junction current is negligible at the hottest
  corner, whatever the gain.
- The drawn cell's 0.11 V is the bridge offset on the switch's own drain, which
  the cell sees by design.

The bound ignores temperature. Variation 1's 0.451 V is at ss_cold, where the
junction carries about 0.002 nA; at 125 C it reaches 0.355 V, about 1 nA. A
bound on junction current at each corner's own temperature (say 1 nA) would put
variation 1 on the line at ss_hot; I kept the voltage bound.

## Figures per corner

ron is the project's ron bench at VDD 1.08 V, worst of switches A and B over
31 bridge levels; "fine" is the same at reltol 1e-4 and at most 5 ns a step.
leak is the project's leak bench at each corner's VDD: n has the far terminal
0.22 V below IN, p has it 0.22 V above IN, the larger of IN 0 and 3.0 V (the
fine leak runs agree within 1 % wherever the figure is above 0.01 nA). Stress is
the project's stress bench at VDD 1.32 V, CM 3.0 V +- 55 mV. The SOA margin is
the least, over every pair of every device, of card less |V|. The junction
column is the largest forward bias of any MOS drain or source junction from
5 us on.

Drawn cell (`lib_hv_switch_nmos`, schematic):

| corner | ron (ohm) | ron, fine | leak n (nA) | leak p (nA) | hv vmax (V) | hv SOA margin | fine | lv vmax (V) | lv SOA margin | junction fwd (V) | fine |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 416 | 416 | -1.084 | 0.0004 | 1.239 | 0.446 | 0.446 | 1.329 | 0.272 | 0.111 | 0.111 |
| ss_hot | 653 | 653 | -21.7 | 0.050 | 1.259 | 0.430 | 0.428 | 1.329 | 0.272 | 0.111 | 0.111 |
| ss_cold | 439 | 438 | -0.0013 | 0.0000 | 1.265 | 0.419 | 0.416 | 1.333 | 0.267 | 0.111 | 0.111 |
| ff_hot | 455 | 455 | -349 | 0.816 | 1.205 | 0.482 | 0.482 | 1.325 | 0.275 | 0.112 | 0.112 |
| ff_cold | 269 | 268 | -0.157 | 0.0000 | 1.211 | 0.473 | 0.472 | 1.327 | 0.273 | 0.112 | 0.112 |
| sf_cold | 388 | 388 | -0.0043 | 0.0000 | 1.247 | 0.437 | 0.436 | 1.331 | 0.270 | 0.111 | 0.111 |
| fs_cold | 292 | 292 | -0.047 | 0.0000 | 1.234 | 0.450 | 0.448 | 1.330 | 0.270 | 0.112 | 0.112 |

Attempt 1 (`hv_switch_3l_a1`):

| corner | ron (ohm) | ron, fine | leak n (nA) | leak p (nA) | hv vmax (V) | hv SOA margin | fine | lv vmax (V) | lv SOA margin | junction fwd (V) | fine |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 492 | 482 | -0.145 | -0.138 | 2.577 | 0.198 | 0.184 | 1.425 | 0.175 | 0.669 | 0.668 |
| ss_hot | 728 | 721 | -0.362 | -0.180 | 2.582 | 0.201 | 0.193 | 1.424 | 0.176 | 0.646 | 0.645 |
| ss_cold | 534 | 531 | -0.110 | -0.105 | 2.585 | 0.182 | 0.175 | 1.410 | 0.190 | 0.730 | 0.730 |
| ff_hot | 519 | 512 | -19.2 | -0.144 | 2.563 | 0.209 | 0.203 | 1.435 | 0.165 | 0.596 | 0.595 |
| ff_cold | 325 | 317 | -0.116 | -0.111 | 2.565 | 0.192 | 0.184 | 1.428 | 0.172 | 0.649 | 0.648 |
| sf_cold | 476 | 472 | -0.112 | -0.107 | 2.577 | 0.178 | 0.165 | 1.414 | 0.186 | 0.709 | 0.709 |
| fs_cold | 342 | 340 | -0.115 | -0.110 | 2.576 | 0.206 | 0.186 | 1.422 | 0.178 | 0.672 | 0.671 |

Attempt 2 (`hv_switch_3l_a2`):

| corner | ron (ohm) | ron, fine | leak n (nA) | leak p (nA) | hv vmax (V) | hv SOA margin | fine | lv vmax (V) | lv SOA margin | junction fwd (V) | fine |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 225 | 230 | -0.126 | -0.121 | 2.573 | 0.037 | 0.037 | 1.418 | 0.182 | 0.781 | 0.781 |
| ss_hot | 271 | 270 | -0.282 | -0.163 | 2.583 | -0.055 | -0.050 | 1.421 | 0.179 | 0.648 | 0.647 |
| ss_cold | 240 | 241 | -0.050 | -0.048 | 2.587 | 0.067 | 0.067 | 1.405 | 0.195 | 0.839 | 0.839 |
| ff_hot | 233 | 252 | -0.291 | -0.171 | 2.561 | 0.215 | 0.205 | 1.428 | 0.172 | 0.650 | 0.649 |
| ff_cold | 180 | 187 | -0.146 | -0.138 | 2.563 | 0.167 | 0.167 | 1.417 | 0.183 | 0.822 | 0.822 |
| sf_cold | 228 | 233 | -0.047 | -0.045 | 2.576 | 0.108 | 0.108 | 1.407 | 0.193 | 0.832 | 0.832 |
| fs_cold | 187 | 191 | -0.048 | -0.047 | 2.573 | 0.120 | 0.120 | 1.413 | 0.187 | 0.831 | 0.831 |

Attempt 3 as named (`hv_switch_3l_a3`):

| corner | ron (ohm) | ron, fine | leak n (nA) | leak p (nA) | hv vmax (V) | hv SOA margin | fine | lv vmax (V) | lv SOA margin | junction fwd (V) | fine |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 638 | 582 | -0.0005 | -0.0004 | 2.564 | -0.706 | -0.706 | 1.427 | 0.173 | 0.597 | 0.592 |
| ss_hot | 977 | 869 | -0.113 | 0.0001 | 2.574 | -0.739 | -0.739 | 1.427 | 0.173 | 0.583 | 0.584 |
| ss_cold | stopped | 660 | -0.0003 | -0.0003 | 2.575 | -0.745 | -0.745 | 1.494 | 0.106 | 0.613 | 0.616 |
| ff_hot | 704 | 610 | -0.117 | -0.0044 | 2.548 | -0.656 | -0.656 | 1.438 | 0.162 | 0.577 | 0.576 |
| ff_cold | 695 | 401 | 0.0008 | 0.0007 | 2.548 | -0.665 | -0.664 | 1.423 | 0.177 | 0.605 | 0.603 |
| sf_cold | 599 | 611 | -0.0003 | -0.0002 | 2.565 | -0.710 | -0.710 | 1.445 | 0.155 | 0.615 | 0.609 |
| fs_cold | 489 | 418 | -0.0002 | -0.026 | 2.561 | -0.707 | -0.707 | 1.462 | 0.138 | 0.614 | 0.612 |

Variation 1 (`hv_switch_3l_a3v1`):

| corner | ron (ohm) | ron, fine | leak n (nA) | leak p (nA) | hv vmax (V) | hv SOA margin | fine | lv vmax (V) | lv SOA margin | junction fwd (V) | fine |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 546 | 540 | -0.0008 | -0.0006 | 2.566 | 0.254 | 0.253 | 1.383 | 0.216 | 0.380 | 0.382 |
| ss_hot | 860 | 841 | -0.113 | -0.0003 | 2.574 | 0.257 | 0.254 | 1.382 | 0.218 | 0.352 | 0.355 |
| ss_cold | 623 | 619 | -0.0002 | 0.0002 | 2.577 | 0.251 | 0.248 | 1.370 | 0.230 | 0.445 | 0.451 |
| ff_hot | 602 | 583 | -0.118 | -0.0063 | 2.553 | 0.262 | 0.261 | 1.381 | 0.219 | 0.283 | 0.284 |
| ff_cold | 359 | 362 | -0.0012 | -0.0010 | 2.554 | 0.256 | 0.255 | 1.389 | 0.211 | 0.370 | 0.372 |
| sf_cold | 552 | 547 | -0.0004 | -0.0004 | 2.567 | 0.255 | 0.254 | 1.371 | 0.230 | 0.426 | 0.431 |
| fs_cold | 390 | 384 | -0.0007 | -0.0006 | 2.565 | 0.251 | 0.249 | 1.363 | 0.237 | 0.392 | 0.395 |

Variation 2 (`hv_switch_3l_a3v2`):

| corner | ron (ohm) | ron, fine | leak n (nA) | leak p (nA) | hv vmax (V) | hv SOA margin | fine | lv vmax (V) | lv SOA margin | junction fwd (V) | fine |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 628 | 617 | -0.0006 | -0.0006 | 2.565 | 0.255 | 0.253 | 1.383 | 0.217 | 0.247 | 0.248 |
| ss_hot | 976 | 968 | -0.113 | -0.0001 | 2.574 | 0.257 | 0.254 | 1.384 | 0.216 | 0.288 | 0.289 |
| ss_cold | 751 | 749 | 0.0003 | -0.0001 | 2.576 | 0.251 | 0.248 | 1.371 | 0.229 | 0.212 | 0.213 |
| ff_hot | 652 | 640 | -0.118 | -0.0054 | 2.551 | 0.263 | 0.261 | 1.386 | 0.214 | 0.247 | 0.248 |
| ff_cold | 439 | 416 | -0.0003 | -0.0002 | 2.552 | 0.257 | 0.256 | 1.386 | 0.214 | 0.210 | 0.211 |
| sf_cold | 668 | 657 | -0.0005 | 0.0002 | 2.567 | 0.255 | 0.254 | 1.374 | 0.226 | 0.244 | 0.244 |
| fs_cold | 2.03e+06 | 443 | 0.0002 | 0.0004 | 2.564 | 0.252 | 0.249 | 1.364 | 0.236 | 0.191 | 0.192 |


On every three-level cell the p column is negative or near zero: about 0.1 nA
flows out of the cell at the far terminal while it sits above IN on attempts 1
and 2. This is capacitive, not a DC path. In one probe outside the script
(attempt 1, tt, VDD 1.2 V, IN 0 V, dv +0.22 V), the switch's channel carries
0.2 fA and its drain junction 2.7 fA over the bench's window, while the bench
reads -0.138 nA. OA connects to nothing else, so the rest is displacement
current: most likely the open gate's upward drift coupling through the
gate-drain capacitance. On attempt 3 and its variations the open gate holds
still, and the p column is under 0.03 nA.

Levels (levels deck, third chop period, V relative to IN; reltol 1e-4, at most
5 ns a step, so attempts 1 and 2 read up to 0.018 V off the former table).
closed is the lower of the two gates mid-phase. open +20 ns and open end are
the higher of the two open gates 20 ns after opening and 50 ns before closing.
VPP is the pump node mid-PH1, in absolute V. R gap 1 is the highest level of R
(RA) in the gap after its own switch's closed phase, and R gap 2 in the gap
after its open phase. KA delay is KA's fall after PH1's, and reset pulse how
long NG stays above VDD/2 in the gap after PH1 (both at VDD/2).

| cell | corner | VDD | closed | open +20 ns | open end | VPP | R gap 1 | R gap 2 | KA delay (ns) | reset pulse (ns) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| drawn | ss_hot | 1.08 | 0.959 | 0.000 | -0.000 |  |  |  |  |  |
| drawn | ff_hot | 1.32 | 1.108 | 0.000 | -0.000 |  |  |  |  |  |
| a1 | tt | 1.08 | 0.907 | -0.526 | -0.321 | 1.943 | 1.007 | 1.007 | 0.6 | 21.7 |
| a1 | ss_hot | 1.08 | 0.928 | -0.541 | -0.260 | 1.939 | 1.014 | 1.014 | 0.6 | 21.6 |
| a1 | ss_cold | 1.08 | 0.933 | -0.606 | -0.443 | 1.977 | 1.019 | 1.017 | 0.7 | 21.6 |
| a1 | ff_hot | 1.08 | 0.870 | -0.431 | -0.150 | 1.896 | 0.990 | 0.987 | 0.4 | 21.8 |
| a1 | ff_hot | 1.32 | 1.047 | -0.453 | -0.150 | 2.307 | 1.200 | 1.198 | 0.3 | 21.9 |
| a1 | ff_cold | 1.32 | 1.056 | -0.486 | -0.331 | 2.345 | 1.211 | 1.209 | 0.3 | 21.9 |
| a1 | sf_cold | 1.08 | 0.915 | -0.572 | -0.414 | 1.963 | 1.011 | 1.011 | 0.6 | 21.8 |
| a1 | fs_cold | 1.08 | 0.905 | -0.517 | -0.360 | 1.951 | 1.005 | 1.005 | 0.6 | 21.6 |
| a2 | tt | 1.08 | 1.186 | -0.686 | -0.610 | 2.056 | 1.034 | 0.330 | 0.6 | 21.7 |
| a2 | ss_hot | 1.08 | 1.395 | -0.597 | -0.399 | 2.060 | 1.035 | 0.577 | 0.6 | 21.6 |
| a2 | ss_cold | 1.08 | 1.158 | -0.713 | -0.690 | 2.071 | 1.041 | 0.262 | 0.8 | 21.5 |
| a2 | ff_hot | 1.32 | 1.055 | -0.604 | -0.393 | 2.358 | 1.241 | 0.829 | 0.3 | 21.9 |
| a2 | ff_cold | 1.32 | 1.417 | -0.813 | -0.702 | 2.490 | 1.246 | 0.396 | 0.3 | 21.9 |
| a2 | sf_cold | 1.08 | 1.130 | -0.703 | -0.683 | 2.059 | 1.035 | 0.252 | 0.6 | 21.8 |
| a2 | fs_cold | 1.08 | 1.122 | -0.702 | -0.681 | 2.058 | 1.033 | 0.235 | 0.6 | 21.5 |
| a3 | tt | 1.08 | 0.869 | -0.654 | -0.658 | 2.002 | 1.894 | 1.261 | 0.6 | 21.7 |
| a3 | ss_hot | 1.08 | 0.890 | -0.637 | -0.664 | 2.011 | 1.920 | 1.280 | 0.6 | 21.6 |
| a3 | ss_cold | 1.08 | 0.903 | -0.685 | -0.677 | 2.017 | 1.928 | 1.276 | 0.7 | 21.6 |
| a3 | ff_hot | 1.32 | 0.984 | -0.768 | -0.768 | 2.416 | 2.255 | 1.511 | 0.3 | 21.8 |
| a3 | ff_cold | 1.32 | 0.987 | -0.787 | -0.787 | 2.421 | 2.263 | 1.495 | 0.3 | 21.9 |
| a3 | fs_cold | 1.08 | 0.865 | -0.661 | -0.661 | 2.003 | 1.895 | 1.256 | 0.6 | 21.6 |
| a3v1 | tt | 1.08 | 0.883 | -0.681 | -0.683 | 2.056 | 0.975 | 1.012 | 8.4 | 13.7 |
| a3v1 | ss_hot | 1.08 | 0.903 | -0.646 | -0.688 | 2.058 | 0.985 | 1.015 | 12.0 | 10.0 |
| a3v1 | ss_cold | 1.08 | 0.913 | -0.698 | -0.700 | 2.061 | 0.991 | 0.985 | 8.1 | 13.9 |
| a3v1 | ff_hot | 1.32 | 1.002 | -0.809 | -0.809 | 2.506 | 1.146 | 1.209 | 7.8 | 14.2 |
| a3v1 | ff_cold | 1.32 | 1.010 | -0.832 | -0.832 | 2.514 | 1.163 | 1.222 | 4.9 | 17.2 |
| a3v1 | fs_cold | 1.08 | 0.881 | -0.693 | -0.693 | 2.063 | 0.974 | 1.014 | 7.2 | 14.8 |
| a3v2 | tt | 1.08 | 0.856 | -0.665 | -0.667 | 2.056 | 0.975 | 0.968 | 8.5 | 13.7 |
| a3v2 | ss_hot | 1.08 | 0.874 | -0.627 | -0.672 | 2.057 | 0.986 | 0.973 | 12.1 | 10.0 |
| a3v2 | ss_cold | 1.08 | 0.887 | -0.682 | -0.684 | 2.060 | 0.991 | 0.977 | 8.1 | 13.8 |
| a3v2 | ff_hot | 1.32 | 0.968 | -0.787 | -0.787 | 2.505 | 1.147 | 1.138 | 7.8 | 14.2 |
| a3v2 | ff_cold | 1.32 | 0.976 | -0.811 | -0.811 | 2.513 | 1.163 | 1.153 | 4.9 | 17.2 |
| a3v2 | fs_cold | 1.08 | 0.854 | -0.676 | -0.676 | 2.062 | 0.974 | 0.968 | 7.2 | 14.8 |

The .out file holds all corners and both bridge levels. The mean current that
a cell draws from IN over a period is at most 0.45 nA on the drawn cell, 0.54
on attempt 1, 0.88 on attempt 2, 1.31 on attempt 3 as named and 1.14 and 1.20
on variations 1 and 2 (ss_hot or ff_hot, IN 3.0 V).

The pulse:
- On attempt 1, R rises 0.99 to 1.21 V above IN in both gaps and stays within
  1 mV of IN outside them.
- On attempt 2, RA follows the open gate outside the gaps, but its second gap
  falls short (0.23 to 0.83 V).
- On attempt 3 as named, RA reaches 1.85 to 2.26 V in the first gap and 1.23 to
  1.51 V in the second; on variations 1 and 2, 0.94 to 1.22 V in both.

## Bad starts

The levels deck from three bad starts, at tt, ss_hot and ff_hot, VDD 1.08 V,
read in the twentieth chop period against the normal levels of the same case
(closed, open +20 ns, open end, at IN 0 and 3.0 V):
- `lockup`: both gates 1 V above IN, the reset gates at IN;
- `lockup_r`: the gates at IN, the reset gates 2 V above IN (the state a false
  operating point once left attempt 3 in; each hold device is gated by a switch
  gate, so this state may hold itself);
- `lockup_lo`: every node that IN's level sets (gates, reset gates, reset
  p-wells) at 0 V, that is 3.0 V below IN at IN 3.0 V, as if IN had come up
  before the cell's nodes.

| cell | lockup | lockup_r | lockup_lo |
|---|---|---|---|
| drawn | back | (no reset gate) | back |
| attempt 1 | back | back | back |
| attempt 2 | back | back | back |
| attempt 3 as named | back | **stuck at tt**: both gates at IN, RA 0.86 V above IN outside the gaps | **not back at ff_hot, IN 3.0 V**: GB's closed level 1.04 V below IN |
| variation 1 | back | back | back |
| variation 2 | back at tt, ss_hot; **ff_hot: the run stops at 2.50 us** | back | back |

"back" means within 4 mV of the normal levels at every corner. Attempt 3's
stuck lockup_r case reads the same at 1 ns steps (outside the script). An
earlier ad hoc run showed attempt 1 still off in the fifth period from the
lockup start, and back by the seventh. No power-up ramp was simulated.

## SOA per device

The .out's `stress per device` and `stress_fine per device` lines hold the
worst of the seven corners for each device. Attempt 1, least margins:

| device | worst pair | margin (V) | corner |
|---|---|---:|---|
| N2A, N2B | VDB | 0.178 | sf_cold |
| P2A, P2B | VDB | 0.239 | fs_cold |
| MHA, MHB | VDB | 0.278 | tt |
| NFA | VDB | 0.334 | ss_cold |
| MRA, MRB | VDB | 0.468 | ss_cold |
| lv XA, XB and KA, KB inverters | VGD, VDB | 0.165 | ff_hot |

Attempt 3 as named (fine): MHA1, MHA2, MHB1, MHB2 VDB -0.745 V (ss_cold; RA
2.345 V over WA); N2R VDB -0.068 V and P2R VDB -0.054 V (ss_cold); lv: the NGN
inverter's pmos, VDB 0.092 V (ss_cold).

Variation 2 (fine), least margins:

| device | worst pair | margin (V) | corner |
|---|---|---:|---|
| N2A, N2B | VDB | 0.248, 0.274 | ss_cold, sf_cold |
| P2A, P2B | VDB | 0.254 | ss_cold, fs_cold |
| MHA1, MHA2, MHB1, MHB2 (RA in the gap, 1.32 V over WA) | VDB | 0.278 | tt |
| NFA, NFB | VDB | 0.346, 0.388 | ss_cold |
| MRA, MWA1 (GA over WA while A is closed, 1.09 V) | VDB, VSB | 0.510 | ss_cold |
| lv NOR (XMG6 to XMG8), KA, KB inverters | VDS, VGS, VGB, VDB | 0.213 | ff_cold, ff_hot |

The largest VGS is P2A's, 2.576 V against 3.0 V. The largest voltage across a
MIM is 3.22 V (CRA), against a BVMIM of at least 15 V (process specification,
section 2.12).

## Device count, area, and what drawing it would take

The drawn cell is 32.00 x 43.26 um = 1,384 um2 (`docs/hv_switch.md`, section
"The isolated hv nmos"). Counts are per cell, from the netlists; areas are
rough guesses, since nothing is drawn.

| | hv nmos / pmos | lv | mim (total um2 of plate) | isolbox | area, rough (um2) |
|---|---:|---:|---:|---:|---:|
| attempt 2 | 12 / 2 | 20 | 6 (1,512) | 4 | about 3,550 |
| attempt 3 as named | 21 / 3 | 22 | 7 (1,656) | 7 | about 4,250 |
| variation 1 or 2 | 18 / 2 | 20 | 6 (1,512) | 6 | about 3,900 |

Variation 2 over attempt 2, as a guess:

| part | estimate (um2) |
|---|---:|
| two reset isolboxes WA, WB: each six small hv nmos (MRA, MHA1, MHA2, MWA1 to MWA3; 7 um of gate in all) and a p-tap inside 9 x 5 um of p-well, 0.62 um to an NWell ring 1.05 um wide: about 12.4 x 8.4 um outer | about 210 |
| their keep-outs, half of each spacing counted to them (1.5 um to the main isolbox, same net; 2.2 to 3.2 um to anything on VDD) | about 100 |
| MRA, MHA1, MHA2 and MRB, MHB1, MHB2 no longer in the main isolbox | about -40 |
| routing of IN, GA, GB, RA, RB into two more boxes, 20 % | about 55 |
| **added** | **about 325** |

That puts variations 1 and 2 at about 3,900 um2: 2.8 times the drawn cell and
1.2 times the pmos cell (3,254 um2). Attempt 3 as named adds the gap pump's CFG
(12 um plate and spacing, about 180), N2R's isolbox with its keep-outs (about
80), P2R's n-well (about 30) and the rest (about 30): about 4,250 um2.

What drawing variation 2 would take, per cell (the chopper needs two, INP and
INN):

- **Six isolboxes**, each the kit's PCell (nBuLay, NWell ring with n-tap, the
  p-well inside with its p-tap):
  1. the switches MA, MB: p-well and ring on IN (as drawn now);
  2. WA: MRA, MHA1, MHA2, MWA1, MWA2, MWA3; p-well on WA, ring on IN;
  3. WB likewise, on WB;
  4. the pump pair NFA, NFB: p-well and ring on VDD;
  5. N2A: p-well on XA, ring on VDD;
  6. N2B: p-well on XB, ring on VDD.
- Two hv pmos, P2A and P2B, each in an n-well on its own pump node (PA, PB).
- **Keep-outs** (the kit's rules, `main_rules.md`): 3.2 um of PWell between
  nBuLays of different nets (NBL.c): between boxes 1 to 3 (IN) and 4 to 6
  (VDD, XA, XB), and between the INP and INN cells' boxes; 2.2 um between an
  nBuLay and an NWell of another net (NBL.d): the lv pmos wells on VDD and P2A's,
  P2B's wells near boxes 1 to 3; 1.8 um between NWells of different nets (NW.b1)
  for P2A, P2B; 1.5 um between nBuLays of the same net (NBL.b), for boxes 1 to
  3 (all rings on IN) if they are drawn apart. Whether boxes 1 to 3 could share
  one nBuLay with NWell strips between their p-wells, and still be read as
  isolboxes, is not known.
- **Checks:** the project's own isolbox check (`make isolvs`,
  `gunwale.isoextract`) compares one isolbox; it would have to take six, on five
  p-well nets. The kit's LVS deck's 'tool:' row (its nBuLay terminal on a net of
  its own) stays as for the drawn cell.

## What is left (not tried)

- **Keep variation 1's ron and variation 2's edge.** MWA1 and MWB1 at 1 um,
  or the follower gated by the other gate in series with one gated by IN, might
  keep the junction under 0.3 V without loading GA as much. Not tried: attempt 3
  was allowed two variations.
- **A follower that cannot tie a p-well above IN.** In variation 2 it can when
  both gates start high.
- **A lock breaker for attempt 3 as named** (RA held above IN with both gates at
  IN); variations 1 and 2 recover from that start in the runs, but nothing in
  them forbids it either.
- **A reset window that does not depend on a slow pmos.** The delay of KA
  takes up to 12 ns of the 20 ns gap at ss_hot.
- The gap pump's driver (P2R, N2R) was not resized after its VDB overshoot.

## Weaknesses

- **Schematics only.**
  - No layout, extraction, DRC, LVS or ring check. The areas are guesses.
  - The added isolboxes (three on attempts 1 and 2, five on variations 1 and 2,
    six on attempt 3 as named) are sized by guess; they set diode areas only.
  - The drawn cell's extracted ron is 7 % worse than its schematic at ss_hot
    (700 against 653 ohm). 7 % on variation 2's 968 ohm would be about
    1,036 ohm, past the row.
- **Numerics.** Attempt 3's floating p-wells make ngspice find false states at
  the decks' steps (section "Numerics"). The fine settings rest on three
  settings agreeing on one case (a3v2, ss_hot: reltol 1e-4 at 5 ns, gear at
  5 ns, a 1 ns step) and two on another (a3v2, fs_cold). A false state that
  all of them share would not be seen.
- **Variation 2's bad start at ff_hot is not simulated.** The run stops at
  2.50 us in four settings. Why is inferred (the follower ties WB above IN), not
  shown.
- **The junction bound is my choice** (0.3 V, any corner). The model has no
  parasitic bipolar, and its isolbox diodes are not made for forward bias.
- **The lock-up checks start from three states only,** at three corners and VDD
  1.08 V. No supply ramp was simulated.
- **Rows not run:** ron_mc, the VDD 1.0 V stretch row, the boot_cap_fifth
  fault, and rows 3 and 4.
  - The gate swings 1.4 to 1.8 V instead of 0.95 V, so the charge coupled into
    OA at each edge is larger. Not measured.
- **Variations 1 and 2 drive hv gates from the raw phases.** P2A (8u/0.4u) and
  N2A (2u/0.45u) now load PH2 (P2B, N2B load PH1). The load on the cell's clock
  inputs was not measured, and the project's clock generator (Verilog through
  d_cosim) was not used: the pulse timing rests on the bench's ideal 2 ns
  edges.
- **The reset window is short on variations 1 and 2:** 10.0 ns at ss_hot. The
  closed level still comes back the same at each of the ron bench's 31 bridge
  levels, but the window has little time in hand.
- **Start conditions.** The decks add `.ic` lines that the project's benches do
  not have, including gates at IN in the ron deck, the reset p-wells at IN and,
  on attempt 3 as named, PG and NG at VDD (without NG's start the operating
  point put NG at -0.79 V and left RA 4.9 V above IN).
- **The lv stretch row lv_stress** is 1.386 V on variation 2 against 1.333 V on
  the drawn cell (max 1.32 V).
- **The negative p-leak figures were traced to capacitance in one probe only**
  (tt, attempt 1), outside the run script.
- **The pump capacitor was swept only on attempt 1**, at 16, 20 and 24 um, at
  the two ss corners.
