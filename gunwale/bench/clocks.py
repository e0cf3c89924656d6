"""Figures of the clock generator, computed from its bench's waveform.

    python3 -m gunwale.bench.clocks WAVEFILE

reads what benches/clockgen/clockgen_tb.sp writes with wrdata (`set
wr_singlescale` and `set wr_vecnames`: a first line of names, `time` first,
then one row of numbers per time point) and prints the figures below as
`name = value` lines, then a `# fail:` line for each figure outside its limit.
Exit status 1 on a failed figure, and on a file that is missing, empty or
garbled, lacks a vector, never leaves reset, or holds fewer than two whole
chop periods after reset.

Every time is read where a node crosses THRESHOLD_V (half the bench's 1.2 V),
by linear interpolation between time points, and only after rst falls:

  gate_duty_pct             gate's high time over whole chop periods from the
                            first phase's first rise, per half period: 2.5 %
  gate_high_min_ns, _max_ns each whole gate pulse that starts within half a
                            half period of a transition there: 62.5 ns
  gate_count_error          those gate pulses less the transitions: 0
  gap_min_ns, _max_ns       one phase's fall to the other's rise: 31.25 ns
  rise_in_gate_min_ns       the gate's rise to the new phase's rise, least
                            over the transitions: 31.25 ns
  gate_after_rise_min_ns    the new phase's rise to the gate's fall, least
                            over the transitions: 31.25 ns
  overlap_ns                time with both phases high: 0
  chop_period_min_us, _max_us    rise to rise of each phase: 5 us
  half_period_min_us, _max_us    one phase's rise to the other's: 2.5 us
  sample_period_min_ns, _max_ns  clk_s rise to rise: 500 ns
  sample_lag_min_ns, _max_ns     a transition (the old phase's fall) to the
                                 next clk_s rise: 250 ns
  first_phase               the phase that rises first after reset: 1
  order_errors              phase rises that follow one of the same phase: 0

A transition is a phase's rise that follows the other phase's; its gate
pulse is the whole one whose rise lies nearest the phase's rise. The new
phase must rise inside that pulse with time to spare on both sides (design
review of release 1, R15: the charging spike after a switch closes lies
under the gate): rise_in_gate and gate_after_rise are signed, so a phase
rising before the gate or after it reads below zero and fails. The part of
a gap with the gate low (gap_outside_gate_ns while gate and gap were the same
cycle) is no longer a figure: gap and rise_in_gate, each held to 31.25 ns
+- 1 ns, put the old phase's fall within 2 ns of the gate's rise.

Gating after An Energy-Efficient 3.7-nV/sqrt(Hz) Bridge Readout IC With a
Stable Bridge Offset Compensation Scheme (JSSC 2019), Section III-C; timing
as chosen in benches/clockgen/clockgen.v. Standard library only.
"""

import math
import sys

from .textfile import read_text

CLK16_S = 62.5e-9                      # one cycle of the 16 MHz clock
CHOP_CYCLES = 80                       # 5 us, 200 kHz
SAMPLE_CYCLES = 8                      # 500 ns, 2 MHz
GATE_CYCLES = 1                        # one gating pulse per transition
GAP_CYCLES = 0.5                       # old phase falls on a rising edge of
                                       # clk16, the new one rises on the next
                                       # (falling) edge, inside the gate
SAMPLE_LAG_CYCLES = 4                  # clk_s rises midway in its period
CHOP_PERIOD_S = CHOP_CYCLES * CLK16_S
HALF_PERIOD_S = CHOP_PERIOD_S / 2
SAMPLE_PERIOD_S = SAMPLE_CYCLES * CLK16_S
GATE_S = GATE_CYCLES * CLK16_S                                # 62.5 ns
GAP_S = GAP_CYCLES * CLK16_S                                  # 31.25 ns
GATE_DUTY_PCT = 100 * GATE_S / HALF_PERIOD_S                  # 2.5 %

THRESHOLD_V = 0.6
# Every edge in the bench is an event at an exact time (d_osc clock, dac
# bridges with equal ramps read at their midpoint): its times come out exact
# to the picosecond. 1 ns, a 62nd of a cycle, passes that and fails a cycle
# too many or too few by a factor of 60.
TIME_TOL_S = 1e-9
MIN_CHOP_PERIODS = 2

_NS = 1e9
_US = 1e6


def _around(nominal, tolerance):
    return (nominal - tolerance, nominal + tolerance)


_GATE_NS = _around(GATE_S * _NS, TIME_TOL_S * _NS)
# the gap, and the gate's two parts on either side of the new phase's rise
_HALF_GATE_NS = _around(GAP_S * _NS, TIME_TOL_S * _NS)
_CHOP_US = _around(CHOP_PERIOD_S * _US, TIME_TOL_S * _US)
_HALF_US = _around(HALF_PERIOD_S * _US, TIME_TOL_S * _US)
_SAMPLE_NS = _around(SAMPLE_PERIOD_S * _NS, TIME_TOL_S * _NS)
_LAG_NS = _around(SAMPLE_LAG_CYCLES * CLK16_S * _NS, TIME_TOL_S * _NS)

# figure: (least, greatest), both allowed, in the figure's unit
LIMITS = {
    # a 1 ns error in one pulse per half period
    "gate_duty_pct": _around(GATE_DUTY_PCT, 100 * TIME_TOL_S / HALF_PERIOD_S),
    "gate_high_min_ns": _GATE_NS,
    "gate_high_max_ns": _GATE_NS,
    "gate_count_error": (0, 0),
    "gap_min_ns": _HALF_GATE_NS,
    "gap_max_ns": _HALF_GATE_NS,
    # each above zero: the phase rises inside the gate, 30 ns or more from
    # either end
    "rise_in_gate_min_ns": _HALF_GATE_NS,
    "gate_after_rise_min_ns": _HALF_GATE_NS,
    "overlap_ns": (0.0, 0.0),
    "chop_period_min_us": _CHOP_US,
    "chop_period_max_us": _CHOP_US,
    "half_period_min_us": _HALF_US,
    "half_period_max_us": _HALF_US,
    "sample_period_min_ns": _SAMPLE_NS,
    "sample_period_max_ns": _SAMPLE_NS,
    "sample_lag_min_ns": _LAG_NS,
    "sample_lag_max_ns": _LAG_NS,
    "first_phase": (1, 1),
    "order_errors": (0, 0),
}


class ClockError(ValueError):
    """A waveform that the clock figures cannot be computed from."""


# --- the waveform file -------------------------------------------------------

def parse_waveform(text, where="waveform"):
    """{name: [values]} from wrdata text: a name line starting `time`, rows of numbers."""
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ClockError(f"{where}: empty")
    names = lines[0][1]
    if names[0] != "time" or any(_is_number(name) for name in names):
        raise ClockError(f"{where}:{lines[0][0]}: not a name line starting with time: "
                         f"{' '.join(names)[:80]!r}")
    if len(set(names)) != len(names):
        raise ClockError(f"{where}: a vector is named twice")
    columns = [[] for _ in names]
    for n, fields in lines[1:]:
        if len(fields) != len(names):
            raise ClockError(f"{where}:{n}: {len(fields)} values for {len(names)} names")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise ClockError(f"{where}:{n}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise ClockError(f"{where}:{n}: {field!r} is not finite")
            column.append(value)
    time = columns[0]
    if len(time) < 2:
        raise ClockError(f"{where}: fewer than two time points")
    for n, (a, b) in enumerate(zip(time, time[1:]), 2):
        if b < a:
            raise ClockError(f"{where}: time runs back after row {n}: {a!r} then {b!r}")
    return dict(zip(names, columns))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waveform(path):
    return parse_waveform(read_text(path, ClockError, 'a text waveform', strict=True), str(path))

def vector(wave, name):
    """The vector `name`, also when written as v(name)."""
    for key in (name, f"v({name})"):
        if key in wave:
            return wave[key]
    raise ClockError(f"the waveform has no vector {name}")


# --- edges and high times ----------------------------------------------------

def crossings(time, values, threshold=THRESHOLD_V):
    """[(t, rising)] where values cross threshold, interpolated linearly."""
    found = []
    high = values[0] >= threshold
    for i in range(1, len(time)):
        now = values[i] >= threshold
        if now == high:
            continue
        t0, t1, v0, v1 = time[i - 1], time[i], values[i - 1], values[i]
        found.append((t0 if t1 == t0 else t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), now))
        high = now
    return found


def high_intervals(time, values, threshold=THRESHOLD_V):
    """[(start, end, whole)]: each stretch above threshold; whole when it both
    rose and fell inside the waveform (otherwise cut at its first or last point)."""
    intervals = []
    start, rose = (time[0], False) if values[0] >= threshold else (None, False)
    for t, rising in crossings(time, values, threshold):
        if rising:
            start, rose = t, True
        else:
            intervals.append((start, t, rose))
            start = None
    if start is not None:
        intervals.append((start, time[-1], False))
    return intervals


def high_time(intervals, lo, hi):
    """Time inside [lo, hi] covered by the intervals."""
    return sum(max(0.0, min(end, hi) - max(start, lo)) for start, end, _ in intervals)


def periods(times):
    return [b - a for a, b in zip(times, times[1:])]


def spread(values, what):
    """(least, greatest) of the values; none fails."""
    values = list(values)
    if not values:
        raise ClockError(f"no {what} to measure")
    return min(values), max(values)


# --- the figures -------------------------------------------------------------

def clockgen_figures(wave):
    """The figures of the module's docstring, in that order."""
    time = vector(wave, "time")
    rst = vector(wave, "rst")
    if rst[0] < THRESHOLD_V:
        raise ClockError("rst is low at the start: the run must start in reset")
    if rst[-1] >= THRESHOLD_V:
        raise ClockError("rst is never released")
    released = [t for t, rising in crossings(time, rst) if not rising][-1]

    def after_reset(name):
        values = vector(wave, name)
        edges = [(t, r) for t, r in crossings(time, values) if t >= released]
        intervals = [(max(s, released), e, whole) for s, e, whole in high_intervals(time, values)
                     if e > released]
        return [t for t, r in edges if r], [t for t, r in edges if not r], intervals

    ph = {1: after_reset("ph1"), 2: after_reset("ph2")}
    clk_s_rises, _, _ = after_reset("clk_s")
    _, _, gate = after_reset("gate")

    rises = sorted((t, n) for n in ph for t in ph[n][0])
    if not rises:
        raise ClockError("no phase rises after reset")
    first = rises[0][1]
    order_errors = sum(1 for a, b in zip(rises, rises[1:]) if a[1] == b[1])
    first_rises = ph[first][0]
    if len(first_rises) < MIN_CHOP_PERIODS + 1:
        raise ClockError(f"fewer than {MIN_CHOP_PERIODS} whole chop periods after reset "
                         f"(phase {first} rises {len(first_rises)} times)")
    t0, t1 = first_rises[0], first_rises[-1]

    overlap = sum(high_time(ph[2][2], s, e) for s, e, _ in ph[1][2])

    # each transition: one phase's last fall before the other's rise
    gaps = []
    for (ta, na), (tb, nb) in zip(rises, rises[1:]):
        if na == nb or ta < t0 or tb > t1 + TIME_TOL_S:
            continue
        falls = [t for t in ph[na][1] if t > ta]
        if falls:
            gaps.append((falls[0], tb))
    transition_rises = [rise for _, rise in gaps]

    whole_gates = [(s, e) for s, e, whole in gate if whole]
    # the gate pulses of the transitions: those starting within half a half
    # period of a transition's rise (a pulse after reset or mid-phase is
    # counted once, by the window it falls in)
    gate_pulses = [(s, e) for s, e in whole_gates
                   if any(abs(s - rise) < HALF_PERIOD_S / 2 for rise in transition_rises)]
    rise_in_gate, gate_after_rise = [], []
    for rise in transition_rises:
        if whole_gates:
            s, e = min(whole_gates, key=lambda pulse: abs(pulse[0] - rise))
            rise_in_gate.append(rise - s)
            gate_after_rise.append(e - rise)
    lags = []
    for fall, _ in gaps:
        later = [t for t in clk_s_rises if t >= fall - TIME_TOL_S]
        if later:
            lags.append(later[0] - fall)

    gate_lo, gate_hi = spread((e - s for s, e in gate_pulses), "whole gate pulse")
    gap_lo, gap_hi = spread((rise - fall for fall, rise in gaps), "phase transition")
    in_gate_lo, _ = spread(rise_in_gate, "phase rise in a gate pulse")
    after_rise_lo, _ = spread(gate_after_rise, "phase rise in a gate pulse")
    chop_lo, chop_hi = spread(periods(ph[1][0]) + periods(ph[2][0]), "chop period")
    half_lo, half_hi = spread(periods([t for t, _ in rises]), "half period")
    sample_lo, sample_hi = spread(periods(clk_s_rises), "sample period")
    lag_lo, lag_hi = spread(lags, "sample edge after a transition")
    return {
        "gate_duty_pct": 100 * high_time(gate, t0, t1) / (t1 - t0),
        "gate_high_min_ns": gate_lo * _NS,
        "gate_high_max_ns": gate_hi * _NS,
        "gate_count_error": len(gate_pulses) - len(gaps),
        "gap_min_ns": gap_lo * _NS,
        "gap_max_ns": gap_hi * _NS,
        "rise_in_gate_min_ns": in_gate_lo * _NS,
        "gate_after_rise_min_ns": after_rise_lo * _NS,
        "overlap_ns": overlap * _NS,
        "chop_period_min_us": chop_lo * _US,
        "chop_period_max_us": chop_hi * _US,
        "half_period_min_us": half_lo * _US,
        "half_period_max_us": half_hi * _US,
        "sample_period_min_ns": sample_lo * _NS,
        "sample_period_max_ns": sample_hi * _NS,
        "sample_lag_min_ns": lag_lo * _NS,
        "sample_lag_max_ns": lag_hi * _NS,
        "first_phase": first,
        "order_errors": order_errors,
    }


def check(figures):
    """One message per figure outside its limit (or missing); none means pass."""
    failures = []
    for name, (lo, hi) in LIMITS.items():
        if name not in figures:
            failures.append(f"{name} is missing")
        elif not lo <= figures[name] <= hi:
            failures.append(f"{name} = {figures[name]:.9g} is outside {lo:.9g} .. {hi:.9g}")
    return failures


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m gunwale.bench.clocks WAVEFILE", file=sys.stderr)
        return 2
    try:
        figures = clockgen_figures(read_waveform(argv[0]))
    except ClockError as e:
        print(f"clocks: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.9g}")
    failures = check(figures)
    for failure in failures:
        print(f"# fail: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
