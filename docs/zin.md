# The input impedance bench (row 4)

Rows zin_boost (`zin.boost` >= 3) and zin_boost_5x (>= 5) of the specification:
the input impedance of the chopped input with the C_pf drive live over the same
with the drive held at its common mode. Architecture of release 1, sections 3.3, 6
and 7; design review of release 1, R6 (the held drive, C_p with C_pf in it), R7
(2 mV), P2 (the bridge offset at every corner). The bench holds `input_chopper`
with the interface that the C_pf path brings: `INP INN VGP VGN VOP VON PH1 PH2 VDD
VSS VOP_PF VON_PF`, VOP_PF and VON_PF the inputs of CH_pf.

## What it measures, and how

`benches/zin.sp` holds the cell and the start state of its switch cells (the same
`.ic` lines as the offset bench); `benches/zin_stimulus.inc` the rest, modelled on
the offset bench's: the clock generator through d_cosim with 2 ns edges, matched
2 ns delay lines, the tanh limiter on the phases, the chop state latch for the
amplifier's demodulator, a bridge of 4 x 3.7 kohm at V_bias 5 V, and the
compensation stand-in at the amplifier input (1 pF per side from a chopped ideal
source). Conditions: the corner's VDD and temperature, as signoff sets them.

**zin.** With the bridge offset at +100 mV (then -100 mV), compensated, a
differential signal of +1 mV and then -1 mV on top (2 mV, R7):

    zin = (V(INP, INN) at +1 mV - at -1 mV) / (mean I(INP) - I(INN) at +1 mV - at -1 mV)

each over a window of whole chop periods. This is the impedance from each input to
the common mode: a plain chopped capacitor C per side takes 2 C V_d per transition
from INP and gives as much to INN, so I(INP) - I(INN) = 4 f_chop C V_d and zin = 1 /
(4 f_chop C), 125 kohm at 200 kHz and 10 pF (the figure of section 3.3, which that
section calls differential; from INP to INN it is twice as much). With C_pf live,
C_pf returns G C_pf V_d to XP at each transition, and

    boost = zin live / zin held = (C_in + C_p) / (C_in + C_p - G C_pf),  G = C_in / C_fb,

C_p every other capacitance at XP, C_pf included (R6).

- The current's mean is over the whole window, ungated: the bridge sees all of it.
  It comes from ngspice's own integral of each pin's current (a current-controlled
  source into 1 nF, `qinp` and `qinn`). Summing the waveform's points instead
  misses a part of a charging spike's charge that depends on where the solver's
  steps fall, and at 100 mV of offset a window's charge is some 250 times the part
  that 2 mV moves, which multiplies that error as much. The window is moved a
  quarter of a half period earlier than
  the phase rises that bound it, so that both ends fall where the current has
  settled.
- The voltage's mean is over the settled half of each half period: the level that
  the cell samples. The whole window's mean would take off the charging spikes'
  drop in the bridge's own 1.85 kohm, 1.5 % of 125 kohm (3 % at twice the C).
- Windows: whole chop periods from a phase's rise, read from the generator's
  waveform as the offset bench reads them (R15). Eight of them, one period each:
  live at +100 mV with +1 and -1 mV, held at +100 mV with -1 and +1 mV, held at
  -100 mV with +1 and -1 mV, live at -100 mV with -1 and +1 mV. Before each, one
  thing steps inside a half period, then the run settles: 5 half periods after a
  step of the bridge offset (`hoff`), 1 after a step of the signal or the drive
  (`hsig`). The offset steps twice only: the switch cells take charge from the
  bridge for some periods after its level moves (below).
- The drive: live ties VOP_PF to VOP and VON_PF to VON (1 ohm), held ties both to
  VDD/2. Between the two, one tie opens before the other closes; both at once
  shorted VOP to VON and left a tail in the next windows.
- The stand-in compensates C_in as this run measures it (below), not the nominal
  10.19 pF: at the cap corners C_in is a tenth off, which leaves 10 mV of offset,
  1 V of output, past the amplifier's range at 1.08 V.

**C_p** (`cp_xp_pf`, `cp_xn_pf`, `cp_pf` the larger). A first transient, choppers
held still as in the offset bench's calibration (PH1 closes once and stays), the
drive held, the bridge balanced, steps by 10 mV through series sources and back:

- A_p: INP (at the bridge output), the cell's VGP (between the amplifier's input
  and the cell) and the cell's VON (between the amplifier's output and the cell,
  which PH1 joins to C_fb's far plate on VGP's side). Both plates of C_in and of
  C_fb move with INP, the amplifier sees almost nothing, and the charge into INP is
  every other capacitance at XP times the step. A_n: the same on INN, VGN, VOP.
- B: VGP, VON, VGN and VOP together: C_in's inner plate alone (common to both
  sides, so that the outputs stay). It gives C_in.

Per side, with x and g the steps of V(INP) and V(VGP) at the pins, q the charge,
(up - down) / 2, so that a DC current cancels, and i the step of the pin's settled
current, which a DC conductance carries while the step is up:

    q_A - i_A t = C_p x_A + C_in (x_A - g_A),   q_B - i_B t = C_p x_B + C_in (x_B - g_B)

solved for C_p and C_in. The terms in C_in matter: the amplifier's input common
mode floats, so VGP falls short of the step, by 0.6 % on the extracted cell, and
C_in, some 20 times C_p, would read that as 12 % of C_p.

**i_dc_na**: half the difference of the currents into INP and INN over the settled
half of each half period, the DC current from one bridge output to the other (P2),
as the offset bench prints it; the worse (larger abs, signed) of the eight windows.

`python3 -m gunwale.bench.zin RUNLOG WAVEFILE` prints `boost` (the smaller of
`boost_pos` and `boost_neg`), `zin_on_kohm` and `zin_off_kohm` at that sign, `cp_pf`,
`cp_xp_pf`, `cp_xn_pf`, `i_dc_na`, and comments naming the sign behind boost, the
four zin and the window behind i_dc. A log that lacks a line or prints one twice, a
value that is not finite, a missing, truncated or garbled waveform, a window
without whole periods, a held zin that is not positive: each fails with exit status
1.

## Figures on the plain stand-ins

`tests/cases/input_chopper_plain_cpf.spice`: the cell's interface with ideal
elements, C_in 10.19 pF, C_fb 101.9 fF, C_pf 84.6 fF, C_p 0.35 pF to VSS at XP and
XN, switches of 1 ohm (CH_in) and 10 kohm (CH_fb, CH_pf). Run: `PYTHONPATH=.
.venv/bin/python -m pytest -q tests/test_zin_bench.py -s`, commit 110cecf, one
ngspice thread, both transients at 1 ns steps (the plain cells hold the solver's
steps short at no edge, and the delay lines then ring past the rails).

Hand check, a plain chopped capacitor (the stand-in with cpf = 0 and cp = 0; the
same value for live and held and at both offsets):

| case | 1 / (4 f C) (kohm) | zin (kohm) | off by |
|---|---:|---:|---:|
| 200 kHz, C = 10.19 pF | 122.669 | 122.677 | +0.006 % |
| 100 kHz (oscillator at 8 MHz), 10.19 pF | 245.339 | 245.353 | +0.006 % |
| 200 kHz, C = 20.38 pF (C_fb doubled too) | 61.335 | 61.338 | +0.006 % |

Boost against the formula, G = C_in / C_fb = 100, C_p = cp + cpf:

| cpf | beta | formula | boost_pos | boost_neg |
|---:|---:|---:|---:|---:|
| 84.6 fF | 0.796 | 4.9083 | 4.9080 | 4.9080 |
| 42.3 fF | 0.400 | 1.6659 | 1.6659 | 1.6659 |

At 84.6 fF zin reads 577.468 kohm live and 117.658 kohm held, against 577.474 and
117.651 by hand. The test holds boost within 1 %: the bench's own error is 0.006 %
on each zin, the loop's finite gain takes 7.7e-5 off G, which boost multiplies by
beta / (1 - beta) = 3.9, and 1 % still catches C_pf or G off by 0.3 % (boost moves
1.2 %) or C_pf left out of C_p (3.2 %).

C_p: cp_xp_pf 0.43454 and cp_xn_pf 0.43456 pF against cp + C_pf = 0.4346 pF; with
0.5 pF on one side 0.58452 and 0.58454 pF, the larger picked in both orders; with 22
Mohm across the bridge outputs 0.43468 pF (the step's DC current taken off), i_dc
4.594 nA against 101 mV / 22.0037 Mohm = 4.590 nA, and zin 548.753 kohm live, the
chopped capacitors in parallel with 11 Mohm (hand 548.67). Without the load i_dc
reads 0.0037 nA.

## On the extracted cell, with an ideal C_pf

Before the C_pf path was drawn, `studies/zin_extracted_cpf.py` (output
`studies/zin_extracted_cpf.out`, commit 110cecf) gives the project's extraction of
input_chopper the new interface, adds C_pf of 84.6 fF per side and an ideal smooth
CH_pf, and runs the bench at tt: boost 4.939 (+100 mV) and 4.944 (-100 mV), zin
582.4 kohm live and 117.9 kohm held, cp_pf 0.5105 pF, i_dc -0.048 nA.

How the windows settle: after a step of the bridge level the switch cells take
charge from the bridge for some periods. The first half period after +50 mV at INP
differs from the settled one by 44 fC (2 % of its charge), the next ones by 1.7 and
1.4 fC, the period after by 0.18 and 0.10 fC; after the offset's step from +100 to
-100 mV (-100 mV at INP), by 87, 3.2, 2.8, 0.35, 0.20 fC. A step of the signal leaves 0.85 fC in its first half period, a
step of the drive nothing (0.003 fC). A window's charge moves by about 17 fC (live)
and 85 fC (held) between the signal's two levels, so hoff = 5 and hsig = 1 put the
windows within some 0.3 % of their settled state.

What cp_pf counts there: step A also charges what sits on INP itself (the switch
cells' isolboxes and reset wells are tied to IN), which the bridge does not charge
at a chop transition, since INP keeps its level. The held zin gives C_in + C_p as
the transitions see it, 1 / (4 f zin) = 10.601 pF, 0.405 pF beyond the 10.196 pF
of C_in; with that C_p and G = 100.005 (the offset bench's gain on this cell) the
formula gives 4.95 against the measured 4.939 and 4.944, and with cp_pf's 0.510 pF
it gives 4.77. So cp_pf, the bench's C_p as specified (a step at the pin),
overstates the C_p of the formula by about 0.1 pF on this cell; that the
difference is INP's own capacitance is inferred from these figures, not separated
by a run.

## On the drawn cell (rows zin_boost, zin_boost_5x)

C_pf drawn as a 7.5 um cap_cmim per side and CH_pf as CH_fb's transmission gates
(`docs/input_chopper.md`); the switch cells with their hold phases
(`docs/hv_switch.md`, "The three-level boot drive"). `signoff run
signoff/bridge_input.toml`, commit b1d1699:

| corner | boost (row) | boost_pos | boost_neg | zin_on_kohm | zin_off_kohm | cp_xp_pf | cp_xn_pf | i_dc_na |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 5.775 | 5.775 | 5.778 | 681.0 | 117.93 | 0.855 | 0.645 | -0.127 |
| ss_hot | 5.736 | 5.736 | 5.740 | 616.4 | 107.46 | 0.951 | 0.679 | 0.207 |
| ss_cold | 5.887 | 5.887 | 5.918 | 639.8 | 108.68 | 0.641 | 0.627 | -0.115 |
| ff_hot | **4.738** | 4.738 | 4.739 | 592.8 | 125.11 | 0.771 | 0.607 | -0.269 |
| ff_cold | 6.026 | 6.026 | 6.026 | 793.8 | 131.73 | 0.757 | 0.603 | -0.102 |
| sf_cold | 5.763 | 5.763 | 5.775 | 681.3 | 118.21 | 0.651 | 0.612 | -0.142 |
| fs_cold | 5.743 | 5.743 | 5.746 | 679.4 | 118.30 | 0.775 | 0.629 | -0.105 |

- Row zin_boost (>= 3) is met at every corner, worst 4.738 at ff_hot. The
  stretch row zin_boost_5x (>= 5) is missed at ff_hot alone and stands in
  `signoff/pending` with that figure; the earlier cell, without the hold phases,
  read 5.659 there. The +100 mV offset gives the lower boost at each corner.
- The boost is the held input capacitance over what the pin supplies once C_pf
  is driven, (C_in + C_p) / (C_in + C_p - G C_pf), so a small change of the
  charge the pin supplies per chop moves it much: at ff_hot the held zin gives
  C_in + C_p = 9.99 pF and the boost puts what the pin supplies live at 2.11 pF,
  against 1.84 pF at tt. What adds the 0.27 pF at ff_hot is not traced.
- C_p differs between XP and XN now by 0.01 to 0.27 pF (XP the larger): in the
  static first transient (PH1 held) each switch cell's hold phase HB is tied to
  its IN, so the step at the pin also charges HB's capacitor and its devices;
  that the difference comes from there is inferred, not separated by a run.
- Against the formula at tt: C_in + C_p from the held zin, 1 / (4 f zin_off) =
  10.600 pF; G = C_in / C_fb = 100.05 (the caps bench); C_pf 85.6 fF (the kit's 1.5
  fF/um2 x 56.25 um2 and 40 aF/um x 30 um) and 0.87 fF of extracted wiring to XP,
  86.5 fF. beta = 100.05 x 86.5 fF / 10.600 pF = 0.816, boost 5.45, against 5.775
  measured (beta 0.827). The 1.3 % in beta is not traced: it would take C_pf 1.1
  fF larger or G 1.3 % higher in the chopped loop than in the caps bench, and no
  run separated the two. It is inside the margin.
- i_dc: under 0.27 nA (ff_hot), about 1 uV across the bridge's 3.7 kohm.

## Run time

One run is two transients: C_p, 14.3 us, static; chopped, 100.4 us at 200 kHz.

| cell | CPU-s a run | run |
|---|---:|---|
| plain C_pf stand-in, 1 ns steps | 3.1 to 3.5 (6.8 at 100 kHz) | the tests, as above, commit 110cecf, `taskset -c 6` |
| extracted input_chopper with an ideal C_pf | 182 | `taskset -c 7 python3 studies/zin_extracted_cpf.py`, commit 110cecf |
| the same | 194, 215 | two earlier runs of the same deck (the second at commit 69f0b4c), core 7 |

On the extracted cell the chopped run takes 1.8 to 2.1 CPU-s per simulated us.

The plan's ceiling is 40 s a run, 280 CPU-s for the 7 corner runs; at 182 to 215
CPU-s a run the bench takes 1,300 to 1,500 CPU-s. Eight windows of one period
are 40 us of chopping, 70 to 85 CPU-s on this cell before any settling, so the
ceiling cannot hold with this cell's rate; the settling (`hoff`, `hsig`) is the
other 60 us. Resetting the ceiling is the plan's call, as for the offset bench (R14).

## Not done here

- The held case holds C_pf's drive only: CDAC2 is not in the cell. Once it is,
  "held" must hold both drives at their common mode (R6) and the compensated case
  (`boost_comp`, the second review's case 1) joins the bench; `signoff/pending`
  carries it as `brief:case:zin_compensated`.
- Run time: 2,201 CPU-s for the 7 corners on the drawn cell (314 a run, 1.8 to
  2.1 CPU-s per simulated us on the chopped part), against the plan's 280; with the
  offset bench's 2,939 the full run passes 4,500 CPU-s (`docs/budget.md`, R14).
- A variant of the study with four periods a window stopped at a closing edge
  (ngspice: timestep too small, at an isolbox diode), as some offset bench runs do;
  the committed deck ran through at every corner on the drawn cell.
