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
