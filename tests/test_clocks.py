"""gunwale.bench.clocks, the clock generator's measurement (Architecture of release 1,
section 8; design review of release 1, R15), on synthetic waveforms of known timing.

A model of the generator (as chosen in benches/clockgen/clockgen.v: the old
phase falls on a rising edge of clk16, the new one rises on the next falling
edge, inside a gate one cycle long) writes wrdata text with 1 ns ramps; the
good one must pass every limit with the hand values, each fault must fail the
figures it moves: a doubled or a missing gate pulse, swapped phases, an
overlap, a phase rising after the gate, at its fall (the timing before R15)
or before it, a gate a cycle late, a long chop period, a wrong sample clock.
Every limit is tried just inside and just past; where a figure picks a least
or greatest, unequal values are tried in both orders; an empty, garbled or
incomplete file fails.
"""

import subprocess
import sys
from pathlib import Path

import pytest

from gunwale.bench import clocks

ROOT = Path(__file__).resolve().parent.parent
CLK = 62.5e-9
RAMP = 1e-9
# outputs follow a clock edge by d_cosim's 1 ns, as in the bench
DELAY = 1e-9
RESET_CYCLES = 4
NAMES = ("ph1", "ph2", "clk_s", "gate")

# Hand values of the good model: one cycle of each 40 gated, the new phase
# rising half a cycle into the gate (a gap of half a cycle, half a cycle of
# gate left after the rise), 2.5 us half periods, clk_s rising 4 cycles after
# each transition's start.
HAND = {
    "gate_duty_pct": 100 * 62.5e-9 / 2.5e-6,
    "gate_high_min_ns": 62.5, "gate_high_max_ns": 62.5, "gate_count_error": 0,
    "gap_min_ns": 31.25, "gap_max_ns": 31.25,
    "rise_in_gate_min_ns": 31.25, "gate_after_rise_min_ns": 31.25, "overlap_ns": 0.0,
    "chop_period_min_us": 5.0, "chop_period_max_us": 5.0,
    "half_period_min_us": 2.5, "half_period_max_us": 2.5,
    "sample_period_min_ns": 500.0, "sample_period_max_ns": 500.0,
    "sample_lag_min_ns": 250.0, "sample_lag_max_ns": 250.0,
    "first_phase": 1, "order_errors": 0,
}


def test_hand_values():
    assert HAND["gate_duty_pct"] == pytest.approx(2.5)
    assert clocks.GATE_DUTY_PCT == pytest.approx(2.5)
    assert clocks.GATE_S == pytest.approx(62.5e-9)
    assert clocks.GAP_S == pytest.approx(31.25e-9)
    assert clocks.CHOP_PERIOD_S == pytest.approx(5e-6)
    assert clocks.SAMPLE_PERIOD_S == pytest.approx(500e-9)
    assert set(HAND) == set(clocks.LIMITS)


def decode(step, chop=80):
    """(ph1, ph2, clk_s, gate) after half-cycle `step`, as clockgen.v: step 2c
    is the rising edge of clk16 that starts cycle c, step 2c + 1 the falling
    edge inside it."""
    cycle, falling = divmod(step, 2)
    c = cycle % chop
    half = chop // 2
    ph1 = 0 < c < half or (c == 0 and falling)
    ph2 = c > half or (c == half and falling)
    return (int(ph1), int(ph2), int(c % 8 >= 4), int(c in (0, half)))


def waveform_text(levels=decode, cycles=200, edge_shift=None):
    """wrdata text: reset for RESET_CYCLES cycles, then `levels(step)` after
    each half-cycle step.

    edge_shift(name, step, rising) may return seconds added to one edge."""
    t_start = RESET_CYCLES * CLK          # first rising edge after reset
    events = {name: [] for name in NAMES}
    state = (0, 0, 0, 1)                  # in reset: phases low, gate high
    for step in range(2 * cycles):
        new = levels(step)
        for k, name in enumerate(NAMES):
            if new[k] != state[k]:
                t = t_start + step * CLK / 2 + DELAY
                if edge_shift:
                    t += edge_shift(name, step, new[k] == 1)
                events[name].append((t, new[k]))
        state = new
    t_end = t_start + cycles * CLK
    initial = {"ph1": 0, "ph2": 0, "clk_s": 0, "gate": 1, "rst": 1}
    # released a quarter cycle before the first rising edge, between two edges
    events["rst"] = [(t_start - CLK / 4, 0)]
    corners = {0.0, t_end}
    for name in events:
        for t, _ in events[name]:
            corners.update((t, t + RAMP))
    times = sorted(c for c in corners if c <= t_end)

    def value(name, t):
        v = initial[name]
        for te, level in events[name]:
            if t >= te + RAMP:
                v = level
            elif t > te:
                return 1.2 * (v + (level - v) * (t - te) / RAMP)
            else:
                break
        return 1.2 * v

    order = ("rst",) + NAMES
    lines = ["time " + " ".join(f"v({n})" for n in order)]
    for t in times:
        lines.append(" ".join(f"{x:.15e}" for x in [t] + [value(n, t) for n in order]))
    return "\n".join(lines) + "\n"


def figures_of(text):
    return clocks.clockgen_figures(clocks.parse_waveform(text))


def failed_names(figures):
    return {message.split()[0] for message in clocks.check(figures)}


@pytest.fixture(scope="module")
def good():
    return figures_of(waveform_text())


def test_good_model_reads_the_hand_values(good):
    assert good == pytest.approx(HAND, abs=1e-9)
    assert clocks.check(good) == []


def test_good_model_rises_inside_each_gate_by_its_own_edges():
    # the model's own event list, not the measurement: every phase rise after
    # the first lies 31.25 ns after a gate rise and 31.25 ns before its fall
    steps = range(2 * 200)
    levels = [decode(s) for s in steps]
    gate_rise = gate_fall = None
    checked = 0
    for s in steps[1:]:
        before, now = levels[s - 1], levels[s]
        if now[3] and not before[3]:
            gate_rise = s
        if before[3] and not now[3]:
            gate_fall = s
        for k in (0, 1):
            if now[k] and not before[k] and s > 1:
                assert s - gate_rise == 1            # half a cycle into the gate
                assert levels[s + 1][3] == 0 and s + 1 - gate_rise == 2
                checked += 1
    # PH2 at 40.5 and 120.5 cycles, PH1 at 80.5 and 160.5
    assert gate_fall is not None and checked == 4


# --- faults of the generator ------------------------------------------------

def _cycle(step):
    return (step // 2) % 80, step % 2


def doubled_gate(step):
    ph1, ph2, clk_s, gate = decode(step)
    c, _ = _cycle(step)
    # the gate two cycles long: 125 ns of 2.5 us, 5 %; the phases as they were
    return (ph1, ph2, clk_s, int(c in (0, 1, 40, 41)))


def missing_gate(step):
    ph1, ph2, clk_s, gate = decode(step)
    return (ph1, ph2, clk_s, 0 if step // 2 == 120 else gate)


def swapped(step):
    ph1, ph2, clk_s, gate = decode(step)
    return (ph2, ph1, clk_s, gate)


def overlapping(step):
    ph1, ph2, clk_s, gate = decode(step)
    c, _ = _cycle(step)
    # PH1 falls a cycle late, half a cycle after PH2 rose
    return (int(ph1 or c == 40), ph2, clk_s, gate)


def _rise_late_by(half_cycles):
    """The new phase rising `half_cycles` after its falling edge in cycle 0 or 40."""
    def levels(step):
        ph1, ph2, clk_s, gate = decode(step)
        c, falling = _cycle(step)
        at = 2 * c + falling
        late = (lambda first: first <= at < first + half_cycles)
        return (int(ph1 and not late(1)), int(ph2 and not late(81)), clk_s, gate)
    return levels


rises_after_gate = _rise_late_by(2)       # on the falling edge of cycle 1
rises_at_gate_fall = _rise_late_by(1)     # on the rising edge of cycle 1: before R15


def gate_late(step):
    ph1, ph2, clk_s, gate = decode(step)
    c, _ = _cycle(step)
    return (ph1, ph2, clk_s, int(c in (1, 41)))


def extra_gate(step):
    ph1, ph2, clk_s, gate = decode(step)
    c, _ = _cycle(step)
    return (ph1, ph2, clk_s, int(gate or c == 20))


def chop_82(step):
    # two cycles long (5.125 us); the sample clock left as it was
    return decode(step, chop=82)[:2] + decode(step)[2:3] + decode(step, chop=82)[3:]


def sample_7(step):
    ph1, ph2, _, gate = decode(step)
    return (ph1, ph2, int((step // 2) % 7 >= 4), gate)


def sample_at_transition(step):
    ph1, ph2, _, gate = decode(step)
    return (ph1, ph2, int((step // 2) % 8 < 4), gate)


@pytest.mark.parametrize("levels, must_fail, read", [
    (doubled_gate, {"gate_duty_pct", "gate_high_max_ns", "gate_after_rise_min_ns"},
     {"gate_duty_pct": 5.0, "gate_high_max_ns": 125.0, "gate_after_rise_min_ns": 93.75}),
    # one of four pulses missing: 3 x 62.5 ns over 10 us; that transition's
    # nearest pulse is the next one, 39.5 cycles after its rise
    (missing_gate, {"gate_duty_pct", "gate_count_error", "rise_in_gate_min_ns"},
     {"gate_duty_pct": 1.875, "gate_count_error": -1, "rise_in_gate_min_ns": -39.5 * 62.5}),
    (swapped, {"first_phase"}, {"first_phase": 2}),
    # PH1 into PH2 from 40.5 to 41 and 120.5 to 121 cycles: 2 x 31.25 ns
    (overlapping, {"overlap_ns", "gap_min_ns"}, {"overlap_ns": 62.5, "gap_min_ns": -31.25}),
    # the phase rises 31.25 ns after the gate falls
    (rises_after_gate, {"gate_after_rise_min_ns", "rise_in_gate_min_ns", "gap_min_ns",
                        "gap_max_ns"},
     {"gate_after_rise_min_ns": -31.25, "rise_in_gate_min_ns": 93.75, "gap_max_ns": 93.75}),
    # the phase rises as the gate falls: the spike outside the gate (R15)
    (rises_at_gate_fall, {"gate_after_rise_min_ns", "rise_in_gate_min_ns", "gap_max_ns"},
     {"gate_after_rise_min_ns": 0.0, "rise_in_gate_min_ns": 62.5, "gap_max_ns": 62.5}),
    # the gate rises half a cycle after the phase
    (gate_late, {"rise_in_gate_min_ns", "gate_after_rise_min_ns"},
     {"rise_in_gate_min_ns": -31.25, "gate_after_rise_min_ns": 93.75}),
    # mid-PH1 of both whole periods
    (extra_gate, {"gate_count_error", "gate_duty_pct"}, {"gate_count_error": 2}),
    (chop_82, {"chop_period_min_us", "chop_period_max_us", "half_period_min_us",
               "half_period_max_us", "gate_duty_pct"},
     {"chop_period_max_us": 82 * 62.5e-3}),
    (sample_7, {"sample_period_min_ns", "sample_period_max_ns"}, {}),
    (sample_at_transition, {"sample_lag_min_ns", "sample_lag_max_ns"},
     {"sample_lag_max_ns": 0.0}),
])
def test_each_fault_fails(levels, must_fail, read):
    figures = figures_of(waveform_text(levels))
    assert must_fail <= failed_names(figures), clocks.check(figures)
    for name, value in read.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


# --- just inside and just past each limit -------------------------------------

def _nominal():
    return {name: (lo + hi) / 2 for name, (lo, hi) in clocks.LIMITS.items()}


def _steps(name):
    """(inside, past) offsets from a limit: a hundredth of its tolerance, or 1
    for a count."""
    lo, hi = clocks.LIMITS[name]
    if isinstance(lo, int) and isinstance(hi, int):
        return 0, 1
    step = (hi - lo) / 2 / 100 if hi > lo else 1e-3
    return step, step


@pytest.mark.parametrize("name", list(clocks.LIMITS))
@pytest.mark.parametrize("side", ["low", "high"])
def test_just_inside_passes_and_just_past_fails(name, side):
    lo, hi = clocks.LIMITS[name]
    inside, past = _steps(name)
    figures = _nominal()
    if side == "low":
        figures[name] = lo + inside if hi > lo else lo
        assert clocks.check(figures) == []
        figures[name] = lo - past
    else:
        figures[name] = hi - inside if hi > lo else hi
        assert clocks.check(figures) == []
        figures[name] = hi + past
    assert failed_names(figures) == {name}


def test_a_missing_figure_fails():
    figures = _nominal()
    del figures["gap_max_ns"]
    assert clocks.check(figures) == ["gap_max_ns is missing"]


def test_limits_are_the_timing_of_clockgen():
    lim = clocks.LIMITS
    assert lim["gate_duty_pct"] == pytest.approx((2.46, 2.54))
    assert lim["gate_high_max_ns"] == pytest.approx((61.5, 63.5))
    assert lim["gap_min_ns"] == pytest.approx((30.25, 32.25))
    assert lim["rise_in_gate_min_ns"] == pytest.approx((30.25, 32.25))
    assert lim["gate_after_rise_min_ns"] == pytest.approx((30.25, 32.25))
    assert "gap_outside_gate_ns" not in lim
    assert lim["chop_period_max_us"] == pytest.approx((4.999, 5.001))
    assert lim["sample_period_min_ns"] == pytest.approx((499.0, 501.0))
    assert lim["sample_lag_min_ns"] == pytest.approx((249.0, 251.0))
    # the phase inside the gate means both parts above zero
    assert lim["rise_in_gate_min_ns"][0] > 0 and lim["gate_after_rise_min_ns"][0] > 0
    # a doubled pulse (5 %) and one missing of four (1.875 %) are far outside
    assert not lim["gate_duty_pct"][0] <= 5.0 <= lim["gate_duty_pct"][1]
    assert not lim["gate_duty_pct"][0] <= 1.875 <= lim["gate_duty_pct"][1]


def test_edges_just_inside_and_just_past_through_the_waveform():
    # one gate pulse longer by 0.9 ns passes, by 1.1 ns fails (its fall moved)
    def longer(by):
        return lambda name, step, rising: by if (name == "gate" and not rising
                                                  and step == 162) else 0.0
    inside = figures_of(waveform_text(edge_shift=longer(0.9e-9)))
    past = figures_of(waveform_text(edge_shift=longer(1.1e-9)))
    assert inside["gate_high_max_ns"] == pytest.approx(63.4)
    assert clocks.check(inside) == []
    assert past["gate_high_max_ns"] == pytest.approx(63.6)
    assert failed_names(past) == {"gate_high_max_ns"}


def _phase_rise_moved(by, step=241):
    """PH2's rise at `step` (the falling edge in cycle 120) moved by `by` seconds."""
    return lambda name, s, rising: by if (name == "ph2" and rising and s == step) else 0.0


@pytest.mark.parametrize("sign", [+1, -1])
def test_phase_rise_just_inside_and_just_past_through_the_waveform(sign):
    inside = figures_of(waveform_text(edge_shift=_phase_rise_moved(sign * 0.9e-9)))
    past = figures_of(waveform_text(edge_shift=_phase_rise_moved(sign * 1.1e-9)))
    assert clocks.check(inside) == []
    if sign > 0:
        # later: less gate after the rise, a longer gap
        assert inside["gate_after_rise_min_ns"] == pytest.approx(30.35)
        assert past["gate_after_rise_min_ns"] == pytest.approx(30.15)
        assert past["rise_in_gate_min_ns"] == pytest.approx(31.25)
        # and, as any edge 1.1 ns out, the half periods around it and PH2's
        # chop period
        assert failed_names(past) == {"gate_after_rise_min_ns", "gap_max_ns",
                                      "half_period_min_us", "half_period_max_us",
                                      "chop_period_max_us"}
    else:
        # earlier: less gate before the rise, a shorter gap
        assert inside["rise_in_gate_min_ns"] == pytest.approx(30.35)
        assert past["rise_in_gate_min_ns"] == pytest.approx(30.15)
        assert past["gate_after_rise_min_ns"] == pytest.approx(31.25)
        assert failed_names(past) == {"rise_in_gate_min_ns", "gap_min_ns",
                                      "half_period_min_us", "half_period_max_us",
                                      "chop_period_min_us"}


# --- worst picks, unequal values in both orders -------------------------------

def _wider_gap_at(first_transition):
    """At cycle `first_transition` (40 or 80) the gate two cycles long and the
    new phase rising a cycle late, still half a cycle before the gate falls."""
    def levels(step):
        ph1, ph2, clk_s, gate = decode(step)
        c, falling = divmod(step, 2)
        if (c == first_transition and falling) or (c == first_transition + 1 and not falling):
            return (0, 0, clk_s, 1)
        if c == first_transition + 1:
            return (ph1, ph2, clk_s, 1)
        return (ph1, ph2, clk_s, gate)
    return levels


@pytest.mark.parametrize("wide", [40, 80])
def test_gap_and_gate_picks_in_both_orders(wide):
    figures = figures_of(waveform_text(_wider_gap_at(wide)))
    assert figures["gap_min_ns"] == pytest.approx(31.25)
    assert figures["gap_max_ns"] == pytest.approx(93.75)
    assert figures["gate_high_min_ns"] == pytest.approx(62.5)
    assert figures["gate_high_max_ns"] == pytest.approx(125.0)
    assert figures["rise_in_gate_min_ns"] == pytest.approx(31.25)
    assert figures["gate_after_rise_min_ns"] == pytest.approx(31.25)
    assert {"gap_max_ns", "gate_high_max_ns"} <= failed_names(figures)


@pytest.mark.parametrize("first_step, second_step", [(81, 241), (241, 81)])
def test_rise_in_gate_picks_in_both_orders(first_step, second_step):
    # two PH2 rises moved by unequal amounts, the larger one first or second
    def shift(name, step, rising):
        if name == "ph2" and rising:
            return {first_step: -3e-9, second_step: -1e-9}.get(step, 0.0)
        return 0.0
    early = figures_of(waveform_text(edge_shift=shift))
    assert early["rise_in_gate_min_ns"] == pytest.approx(28.25)
    assert early["gate_after_rise_min_ns"] == pytest.approx(31.25)
    later = figures_of(waveform_text(edge_shift=lambda n, s, r: -shift(n, s, r)))
    assert later["gate_after_rise_min_ns"] == pytest.approx(28.25)
    assert later["rise_in_gate_min_ns"] == pytest.approx(31.25)
    assert "rise_in_gate_min_ns" in failed_names(early)
    assert "gate_after_rise_min_ns" in failed_names(later)


@pytest.mark.parametrize("moved", ["first_early", "last_late"])
def test_chop_period_picks_in_both_orders(moved):
    # one PH1 rise half a cycle out: periods 5.03125 then 5.0 us, or 5.0 then
    # 5.03125 (half a cycle: the first rise stays after reset's release)
    def shift(name, step, rising):
        if name != "ph1" or not rising:
            return 0.0
        if moved == "first_early" and step == 1:
            return -CLK / 2
        if moved == "last_late" and step == 321:
            return CLK / 2
        return 0.0
    figures = figures_of(waveform_text(edge_shift=shift))
    assert figures["chop_period_min_us"] == pytest.approx(5.0)
    assert figures["chop_period_max_us"] == pytest.approx(5.03125)
    assert "chop_period_max_us" in failed_names(figures)
    assert "chop_period_min_us" not in failed_names(figures)


# --- the duty and the gap recomputed from the waveform ------------------------

def area(time, values, lo, hi):
    """Integral of values / 1.2 V over [lo, hi], trapezoids between time
    points: exact for the ramps, which are straight between their corners.
    With equal ramps on both edges, a node's area is its time above 0.6 V."""
    total = 0.0
    for a, b, va, vb in zip(time, time[1:], values, values[1:]):
        x, y = max(a, lo), min(b, hi)
        if y > x:
            vx = va + (vb - va) * (x - a) / (b - a)
            vy = va + (vb - va) * (y - a) / (b - a)
            total += (y - x) * (vx + vy) / 2 / 1.2
    return total


def test_duty_and_gap_recomputed_from_the_waveform(good):
    wave = clocks.parse_waveform(_good_text())
    time, gate, ph1, ph2 = (wave[k] for k in ("time", "v(gate)", "v(ph1)", "v(ph2)"))
    # two chop periods from the first PH1 rise (half a cycle after the first
    # rising edge, plus the delay and half a ramp)
    t0 = RESET_CYCLES * CLK + CLK / 2 + DELAY + RAMP / 2
    t1 = t0 + 2 * 80 * CLK
    duty = 100 * area(time, gate, t0, t1) / (t1 - t0)
    assert duty == pytest.approx(2.5, abs=1e-9)
    assert good["gate_duty_pct"] == pytest.approx(duty, abs=1e-9)
    # each transition: the time with neither phase high is the window less
    # both phases' areas in it (a window from 10 ns before the old phase
    # falls to 10 ns after the new one rises)
    gaps = []
    for cycle in (40, 80, 120, 160):
        start = RESET_CYCLES * CLK + cycle * CLK
        lo, hi = start - 10e-9, start + CLK / 2 + 10e-9 + 2 * RAMP
        gaps.append((hi - lo - area(time, ph1, lo, hi) - area(time, ph2, lo, hi)) * 1e9)
    assert gaps == pytest.approx([31.25] * 4, abs=1e-9)
    assert good["gap_min_ns"] == pytest.approx(min(gaps), abs=1e-9)
    assert good["gap_max_ns"] == pytest.approx(max(gaps), abs=1e-9)


def test_recomputed_duty_and_gap_see_a_fault():
    # the timing before R15: gap one cycle, the duty unchanged
    wave = clocks.parse_waveform(waveform_text(rises_at_gate_fall))
    time, ph1, ph2 = wave["time"], wave["v(ph1)"], wave["v(ph2)"]
    start = RESET_CYCLES * CLK + 40 * CLK
    lo, hi = start - 10e-9, start + CLK + 10e-9 + 2 * RAMP
    gap_ns = (hi - lo - area(time, ph1, lo, hi) - area(time, ph2, lo, hi)) * 1e9
    assert gap_ns == pytest.approx(62.5, abs=1e-9)
    assert figures_of(waveform_text(rises_at_gate_fall))["gap_max_ns"] == pytest.approx(gap_ns)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_spread_in_any_order(values):
    assert clocks.spread(values, "x") == (1.0, 3.0)


def test_spread_of_nothing_fails():
    with pytest.raises(clocks.ClockError, match="no x"):
        clocks.spread([], "x")


# --- edges ---------------------------------------------------------------------

def test_crossings_interpolate_both_ways():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.2, 1.2, 0.0]
    assert clocks.crossings(time, values) == [
        (pytest.approx(0.5), True), (pytest.approx(2.5), False)]
    assert clocks.high_intervals(time, values) == [(pytest.approx(0.5), pytest.approx(2.5), True)]


def test_high_intervals_cut_at_the_ends_are_not_whole():
    time = [0.0, 1.0, 2.0, 3.0]
    assert clocks.high_intervals(time, [1.2, 0.0, 0.0, 1.2]) == [
        (0.0, pytest.approx(0.5), False), (pytest.approx(2.5), 3.0, False)]


def test_high_time_clips():
    intervals = [(1.0, 2.0, True), (3.0, 5.0, True)]
    assert clocks.high_time(intervals, 1.5, 4.0) == pytest.approx(1.5)


# --- files that figures cannot come from --------------------------------------

GOOD_TEXT = None


def _good_text():
    global GOOD_TEXT
    if GOOD_TEXT is None:
        GOOD_TEXT = waveform_text(cycles=200)
    return GOOD_TEXT


def _drop_column(text, name):
    rows = [line.split() for line in text.splitlines()]
    k = rows[0].index(name)
    return "\n".join(" ".join(r[:k] + r[k + 1:]) for r in rows) + "\n"


def _bad_texts():
    good = _good_text()
    lines = good.splitlines()
    yield "empty", "", "empty"
    yield "blank lines", "\n \n", "empty"
    yield "header only", lines[0] + "\n", "fewer than two time points"
    yield "no header", "\n".join(lines[1:]), "not a name line"
    yield "not time first", lines[0].replace("time", "t", 1) + "\n" + "\n".join(lines[1:]), \
        "not a name line"
    yield "a word for a number", "\n".join(lines[:5] + [lines[5].replace(lines[5].split()[2], "abc")]
                                           + lines[6:]), "'abc' is not a number"
    yield "nan", "\n".join(lines[:5] + [lines[5].replace(lines[5].split()[2], "nan")]
                           + lines[6:]), "not finite"
    yield "short row", "\n".join(lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]), \
        "5 values for 6 names"
    # a file cut short inside its last row
    yield "cut mid-row", "\n".join(lines[:100]) + "\n" + lines[100][:40], "2 values for 6 names"
    yield "time runs back", "\n".join(lines[:5] + [lines[7], lines[6]] + lines[8:]), "time runs back"
    yield "no gate", _drop_column(good, "v(gate)"), "no vector gate"
    yield "no rst", _drop_column(good, "v(rst)"), "no vector rst"
    yield "twice named", good.replace("v(clk_s)", "v(ph1)", 1), "named twice"


@pytest.mark.parametrize("case, text, message", list(_bad_texts()), ids=[c[0] for c in _bad_texts()])
def test_bad_waveform_fails(tmp_path, case, text, message):
    path = tmp_path / "clockgen_tb.txt"
    path.write_text(text)
    with pytest.raises(clocks.ClockError, match=message.replace("(", r"\(").replace(")", r"\)")):
        clocks.clockgen_figures(clocks.read_waveform(path))


def test_binary_and_missing_files_fail(tmp_path):
    binary = tmp_path / "garbled.txt"
    binary.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(clocks.ClockError, match="not a text waveform"):
        clocks.read_waveform(binary)
    with pytest.raises(clocks.ClockError, match="No such file"):
        clocks.read_waveform(tmp_path / "absent.txt")


def test_runs_that_cannot_be_measured_fail():
    with pytest.raises(clocks.ClockError, match="fewer than 2 whole chop periods"):
        figures_of(waveform_text(cycles=120))
    with pytest.raises(clocks.ClockError, match="no phase rises"):
        figures_of(waveform_text(lambda step: (0, 0, decode(step)[2], 1)))
    text = _good_text()
    rows = [line.split() for line in text.splitlines()]
    k = rows[0].index("v(rst)")
    for value in ("1.2", "0"):
        stuck = [rows[0]] + [r[:k] + [value] + r[k + 1:] for r in rows[1:]]
        with pytest.raises(clocks.ClockError, match="rst"):
            figures_of("\n".join(" ".join(r) for r in stuck))


# --- the command line -----------------------------------------------------------

def run_clocks(*args):
    return subprocess.run([sys.executable, "-m", "gunwale.bench.clocks", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_cli_prints_figures_and_passes(tmp_path):
    path = tmp_path / "clockgen_tb.txt"
    path.write_text(_good_text())
    result = run_clocks(path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == list(clocks.LIMITS)
    assert float(printed["gate_duty_pct"]) == pytest.approx(2.5)
    assert printed["first_phase"] == "1"


def test_cli_fails_on_a_fault_and_on_a_bad_file(tmp_path):
    path = tmp_path / "clockgen_tb.txt"
    path.write_text(waveform_text(swapped))
    result = run_clocks(path)
    assert result.returncode == 1
    assert "# fail: first_phase = 2" in result.stdout
    path.write_text("")
    result = run_clocks(path)
    assert result.returncode == 1
    assert "empty" in result.stderr
    assert run_clocks().returncode == 2
