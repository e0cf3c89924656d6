# Bench infrastructure

What the benches put around the block: the clocks, the amplifier and a closed
loop on plain capacitors that proves them before any chopper is drawn
(architecture, sections 2 and 6). None of it is in a signed-off cell.

## Clock generator

`benches/clockgen/clockgen.v`, one 0..79 counter on the 16 MHz clock, every
output a register. The new phase rises inside the gating pulse, so the
charging spike after each switch closes lies under the gate (design review of
release 1, R15; architecture, section 2):

| clk16 edge | time in the chop period | outputs |
|---|---:|---|
| rising, cycle 0 | 0 | PH2 falls, gate rises |
| falling, cycle 0 | 31.25 ns | PH1 rises |
| rising, cycle 1 | 62.5 ns | gate falls |
| rising, cycle 40 | 2.5 us | PH1 falls, gate rises |
| falling, cycle 40 | 2.53125 us | PH2 rises |
| rising, cycle 41 | 2.5625 us | gate falls |

So the gate stays one 16 MHz cycle per transition (2.5 % of each half period),
the chopper still breaks before it makes (31.25 ns with neither phase high,
at the start of the gate), and each phase is high 39.5 cycles of 40. The
sample clock `clk_s` (cycles 4..7 of every 8) falls with each gate rise and
rises 250 ns after it. The phases are registers on both clock edges, so the
31.25 ns is the clock's high time (the bench's d_osc has a duty of 0.5); in
reset the counter waits outside 0..79, so a bench may release `rst` anywhere
between two edges. Built by `make clockgen` (Verilator through ngspice's
vlnggen) into `build/clockgen/` for d_cosim; its ports are unchanged.

Its own waveform, from the root (commit 5f3f1e8):

    make clockgen
    (cd build/clockgen && ngspice -b ../../benches/clockgen/clockgen_tb.sp)
    python3 -m gunwale.bench.clocks build/clockgen/clockgen_tb.txt

| figure | measured | limit | by hand |
|---|---:|---:|---:|
| chop period | 5 us | 5 us +- 1 ns | 80 x 62.5 ns |
| gating pulse | 62.5 ns at every transition | 62.5 +- 1 ns | one 16 MHz cycle |
| gating duty | 2.5 % | 2.5 +- 0.04 % | 62.5 ns / 2.5 us |
| non-overlap gap | 31.25 ns; no overlap | 31.25 +- 1 ns | half a cycle |
| gate's rise to the phase's rise (`rise_in_gate_min_ns`) | 31.25 ns | 31.25 +- 1 ns | half a cycle |
| phase's rise to the gate's fall (`gate_after_rise_min_ns`) | 31.25 ns | 31.25 +- 1 ns | half a cycle |
| sample period | 500 ns, rising 250 ns after each gate rise | 500 / 250 +- 1 ns | 8 / 4 cycles |
| first phase after reset | PH1 | PH1 | |

The deck's own meas on the first chop period reads the same (gap_ns,
rise_in_gate_ns and gate_after_rise_ns 31.25). Both in-gate figures are
signed, so a phase that rises before the gate or after it reads below zero;
the former `gap_outside_gate_ns` is dropped, since the gap and
`rise_in_gate_min_ns`, each within 1 ns, put the old phase's fall within 2 ns
of the gate's rise. R15 puts the output clipped for up to 37.5 ns after a
switch closes; the gate covers 31.25 ns of that, so a clip that long would
outlast the gate by about 6 ns.

`tests/test_clockgen.py` rebuilds the generator and four mutants (a doubled
gate, swapped phases, the new phase rising a cycle late, after the gate, and
rising as the gate falls, the timing before R15) and fails each; it checks
each phase's rise against the gate on the waveform itself and recomputes the
duty and the gaps from the waveform's areas. `tests/test_clocks.py` holds the
measuring module `gunwale/bench/clocks.py` to each limit from both sides, on
synthetic waveforms and on single edges moved 0.9 ns (passes) and 1.1 ns
(fails), and picks each least and greatest in both orders.

## Amplifier model

`benches/models/ccia_amp.va` (OpenVAF, `make osdi`): first stage gm1 6.7 mS into
10 Mohm, the demodulator at the first stage's output (Fig. 7 of Jiang, Nihtianov and Makinwa, Section III-A; its
sign from the chop phase `ch`), a Miller second stage gm2 2 mS into 12 kohm with
10 pF and a 500 ohm nulling resistor; 1.3 pF at each input, 1 Gohm bias
resistors to 0.6 V, output common mode VDD/2, and outputs that stop 0.15 V
short of either rail through a smooth limiter (design review R7). Its own input
offset `vos` (default 0) adds to V(inp, inn) behind the input capacitance; the
offset bench sets 1 mV, so that chopping has something to remove
(`docs/input_chopper.md`).

From `PYTHONPATH=. .venv/bin/python -m pytest tests/test_ccia_amp.py` (commit e1a81e9):
DC gain 1.608e6, 124.1 dB, against gm1 r1 gm2 r2 = 1.608e6 by hand; outputs
clip at 0.1510 V and VDD - 0.1513 V at VDD 1.08 V and 1.32 V; a 20 nV input
gives +-32.16 mV out, its sign following `ch`. A model without the limiter,
limits at the rails, or an inverted demodulator fail the tests.

## Closed loop on plain capacitors

`benches/closed_loop.sp`: the model with C_in = 10 pF and C_fb = 100 fF per
side, ideal input and feedback choppers (C_fb returns to the chopped virtual
grounds through CH_fb, as in the block; the model already demodulates, so no
output chopper), 2 mV on a 2.5 V common mode, VDD 1.08 V, reltol 1e-6 and
chgtol 1e-18 (design review R4); then 100 uV injected in series with one
amplifier input. `gunwale/bench/loop.py` averages whole chop periods outside the
gating window.

Run in a folder holding the deck and a `.spiceinit` (`set num_threads=1`,
`osdi` of `build/osdi/ccia_amp.osdi`): `ngspice -b closed_loop.sp`, then
`python3 -m gunwale.bench.loop run.log closed_loop_chop.txt closed_loop_bypass.txt`
(commit e1a81e9):

| figure | measured | by hand |
|---|---:|---:|
| gain (gated average) | 99.9955 | C_in / (C_fb + (C_in + C_fb + C_p) / A0) = 99.9929 |
| gain (plain average) | 99.9929 | 99.9929 |
| injected 100 uV, chopped: residual over the gain | 0.0012 uV | 0 |
| the same with the output chopping bypassed | 101.0035 uV | 100 uV (C_in + C_fb) / C_in = 101 uV |
| CPU per simulated us, one thread | 0.0029 s (0.35 s for 120 us) | |

The gated gain reads 26 ppm high because settling after each edge runs past the
100 ns gate. `tests/test_closed_loop.py` holds these against the hand values
(gain to 0.1 %, chopped residual under 1 uV, bypassed offset to 0.1 %) and
reruns the point ten times tighter; the demodulator on PH2, a swapped input or
feedback chopper, and a doubled C_fb fail it.

## Start benches

Two benches hold hv_switch to row ron's 1000 ohm from starts that leave one
gate high and the other low, or that pump the gates at the first edge: the gap
reset must bring each gate back to IN from any level (`docs/hv_switch.md`, "The
three-level boot drive"). Both probe only the inner nodes GA GB RA RB WA WB DA
DB PA PB XA XB KA KB NKA NKB NG. In both, PH1 and PH2 are ideal 200 kHz pulses with 200 ps edges, each
through one kit `sg13g2_buf_4` on VDD with 50 fF of wire, with 31.25 ns with
neither phase high, as the clock generator leaves; 5 uA flows from ground into
each far terminal (IN stays the nmos's source) for 1 us from 0.23 us after its
phase rises, and ron is the drop over 0.45 us from 0.5 us after the current is
on, 50 time constants of 1 kohm on the 10 pF there. An open switch reads what
5 uA charges on 10 pF in that time, about 75 kohm: a lower bound, not its
resistance. The post script (`gunwale.bench.measure ron_latched`,
`chopper_start`) prints `ron_max_ohm`, the worst of four, and fails on a
missing, repeated, non-positive, non-finite or unreadable `ron_` figure.

signoff drops the decks' `.include sg13g2_stdcell.spice` and simulates its
own `sg13g2_buf_4`: Magic's extraction of the kit's layout on the extracted
netlists, the kit's schematic with `--schematic`. The include serves a run by
hand from a folder with the kit's `.spiceinit`, and the tests.

### ron_latched: hv_switch from the latched start (row nmos_ron_latched)

`benches/ron_latched.sp`: two copies of hv_switch, IN at 0 V and at 3.0 V, OA
and OB each on 10 pF (C_in) and 1 Gohm to IN; t = 0 is the middle of PH2 (raw
PH2 falls at 1.234375 us, raw PH1 rises at 1.265625 us). The start, a latch
recorded at VDD 1.08 V: GA 0.81, GB -0.01, RA 0, RB -0.01, WA 0, WB -0.53 V
from IN; DA 0, DB 2.04, PA 1.08, PB 2.04, XA 0, XB 1.08, KA 0, KB 1.08,
NKA 1.08, NKB 0, NG 0 V. Switch A is measured in PH1 and B in PH2 of the
third period (windows 12.05 to 12.5 us and 14.55 to 15.0 us). One run takes
25.4 CPU-s, one thread, both copies on the extracted cell at ss_cold (the deck of
the full run of commit b1d1699, run by hand pinned to one core; 18.8 CPU-s on the
cell before its hold phases).

`signoff sim signoff/bridge_input.toml ron_latched --samples 0`, the tree of
commit f4600cb, extracted cell, VDD 1.08 V (the row's); gate levels relative to
IN at mid-window, IN 0 V (IN 3.0 V reads within 0.01 V):

| corner | A, IN 0 V (ohm) | B, IN 0 V (ohm) | A, IN 3.0 V (ohm) | B, IN 3.0 V (ohm) | GA / GB in PH1 (V) | GA / GB in PH2 (V) | ron_max_ohm |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 541.6 | 542.1 | 541.6 | 542.1 | 0.88 / -0.51 | -0.51 / 0.88 | 542.1 |
| ss_hot | 745.4 | 748.0 | 745.4 | 748.0 | 0.92 / -0.49 | -0.49 / 0.92 | 748.0 |
| ss_cold | 468.2 | 481.0 | 461.7 | 480.7 | 0.96 / -0.59 | -0.59 / 0.95 | 481.0 |
| ff_hot | 554.1 | 554.3 | 554.1 | 554.3 | 0.85 / -0.34 | -0.34 / 0.85 | 554.3 |
| ff_cold | 357.4 | 357.9 | 357.4 | 357.9 | 0.86 / -0.50 | -0.50 / 0.86 | 357.9 |
| sf_cold | 542.1 | 545.4 | 541.8 | 545.4 | 0.89 / -0.57 | -0.57 / 0.89 | 545.4 |
| fs_cold | 388.0 | 388.7 | 388.0 | 388.7 | 0.88 / -0.53 | -0.53 / 0.88 | 388.7 |

The cell is back at every corner by the third period: each gate sits at its
closed level in its own phase and below IN in the other. Row nmos_ron_latched
is met, worst 748.0 ohm at ss_hot. The figures lie above row ron's (589.3 ohm
at ss_hot): this bench runs the clock generator's 31.25 ns of non-overlap and
buffered edges, the ron bench 20 ns and 2 ns edges, and the closed gate sits
lower after the longer gap.

### chopper_start: input_chopper from rest (row chopper_ron_start)

`benches/chopper_start.sp`: the extracted input_chopper with INP = INN = 0 V,
VGP, VGN, VOP and VON held at 0.6 V, VOP_PF and VON_PF on VOP and VON; both
phases low until PH1 first rises at 0.5 us; GA, GB, RA, RB, WA, WB of both
cells and XP, XN start at 0 V, every other node from the operating point;
rshunt 1e12, gear, steps of at most 2 ns. The cell on INP joins INP to XP (A,
PH1) and to XN (B, PH2), the cell on INN joins INN to XN (A, PH1) and to XP
(B, PH2); XP and XN carry C_in and no added load. The row measures the third
period (`meas_period = 3`); `--at meas_period=12` measures the last period of
a 60 us run. One run takes 38.0 CPU-s, one thread, extracted cell at ss_cold
(timed as ron_latched's); `meas_period=12` took 135 CPU-s on the cell before its
hold phases and was not timed again.

`signoff sim signoff/bridge_input.toml chopper_start --samples 0` (ss_cold, the
row's only corner), the tree of commit f4600cb: A of INP 432.1 ohm, B of INP
455.8 ohm, A of INN 432.0 ohm, B of INN 455.8 ohm; GA / GB 0.98 / -0.57 V over
IN in PH1 and -0.59 / 0.96 V in PH2 in both cells. Row chopper_ron_start is met,
455.8 ohm. The start from rest pumps each gate to about twice its closed level at
the first PH1, and the row holds the cell to ron from there.

`tests/test_ron_latched_bench.py` runs both decks on stand-ins of rppd
resistors behind ideal switches closed in their phase, each switch of its own
value, against the hand value to 5 % (a swapped terminal, phase, copy or
current fails), and the later period of `chopper_start` with its windows
moved; it holds the post script to its worst in each of the four places in
both orders, to a value just past zero, and to missing, repeated, garbled and
foreign lines. `tests/test_bench_posts.py` runs both post commands as signoff
does.
