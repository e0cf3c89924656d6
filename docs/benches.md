# Bench infrastructure

What the benches put around the block: the clocks, the amplifier and a closed
loop on plain capacitors that proves them before any chopper is drawn
(architecture, sections 2 and 6). None of it is in a signed-off cell.

## Clock generator

`benches/clockgen/clockgen.v`, one 0..79 counter on the 16 MHz clock, every
output registered: cycle 0 gate only, PH1 high in cycles 1..39, cycle 40 gate
only, PH2 high in 41..79. So `gate` is high exactly while neither phase is, one
16 MHz cycle at each chop transition (break before make), and the sample clock
`clk_s` (cycles 4..7 of every 8) falls at each transition. Built by `make
clockgen` (Verilator through ngspice's vlnggen) into `build/clockgen/` for d_cosim.

Its own waveform (`make clockgen; cd build/clockgen; ngspice -b
../../benches/clockgen/clockgen_tb.sp; python3 -m gunwale.bench.clocks
build/clockgen/clockgen_tb.txt` from the root, commit e1a81e9):

| figure | measured | by hand |
|---|---:|---:|
| chop period | 5 us | 80 x 62.5 ns |
| gating pulse | 62.5 ns at every transition | one 16 MHz cycle |
| gating duty | 2.5 % | 62.5 ns / 2.5 us |
| non-overlap gap | 62.5 ns, inside the pulse; no overlap | one cycle |
| sample period | 500 ns, rising 250 ns after each transition | 8 cycles |
| first phase after reset | PH1 | |

`tests/test_clockgen.py` rebuilds the generator and two one-line mutants (a
doubled gate, swapped phases) and fails both; `tests/test_clocks.py` holds the
measuring module `gunwale/bench/clocks.py` to each limit from both sides.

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
