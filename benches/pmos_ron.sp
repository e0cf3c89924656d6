lib_hv_switch_pmos on-resistance bench
* Measures the on-resistance of both switches of lib_hv_switch_pmos, the
* library's hv pmos cell, A (IN to OA, closed while PH1 is high) and B (IN to
* OB, closed while PH2 is high), at 31 bridge levels V(in) = 0, 0.1, ..., 3.0 V,
* clocked from ideal PH1/PH2 at {vdd}: 200 kHz, non-overlapping by 20 ns, 2 ns
* edges. 10 uA is drawn through the closed switch inside a window in its closed
* phase, after its gate has settled; ron = (V(in) - V(oa)) / 10 uA (V(ob) for
* B), averaged over the settled part of the window. Stimulus and measurement:
* benches/ron_stimulus.inc. Prints ron_a_NN and ron_b_NN (NN = level 00..30) and
* ron_levels; the post script turns them into ron_max_ohm, ron_at_cm0_ohm and
* ron_at_cm3_ohm. Architecture of release 1, sections 3.1 and 6; Design review
* of release 1, R2 (run ceiling 8 s) and R8 (the switch cell, not the block).
*
* Timing, with t0 = 10 us + 5 us x level (two settling periods at level 0 first):
*   t0 + 0.02 .. 2.50 us  PH1 high, A closed; 10 uA out of OA 1.0 .. 1.55 us
*                         (50 ns ramps), averaged 1.1 .. 1.5 us (mid-phase)
*   t0 + 2.52 .. 5.00 us  PH2 high, B closed; 10 uA out of OB 3.0 .. 3.55 us,
*                         averaged 3.1 .. 3.5 us
*   t0 + 3.75 us          the level steps, mid-phase-2
* A switch's gate floats while it is closed, so the level steps only while A is
* open and its gate held at IN. B is closed at the step and its gate is disturbed;
* it is reset in the next phase 1 and measured in the next phase 2, before the
* following step. Each period thus measures A and B at one level.

Xdut in oa ob ph1 ph2 vdd 0 lib_hv_switch_pmos
* 10 uA from IN into the far terminal: IN, on the pmos's well, stays its source.
.param itest=10u
.include ron_stimulus.inc

.end
