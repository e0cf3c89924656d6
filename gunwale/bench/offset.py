"""The residual offset of the input chopper in the closed loop, from the offset
bench's run (benches/offset.sp with benches/offset_stimulus.inc).

    python3 -m gunwale.bench.offset RUNLOG WAVEFILE

reads from the bench's run log its calibration lines (choppers held still, four
static levels k = 0..3: `cal_out_k_v`, the mean of V(VOP) - V(VON); `cal_vin_k_v`,
of V(INP) - V(INN) at the cell's pins; `cal_vc_k_v`, of the stand-in's amplitude;
`cal_t_k_s`, the middle of the level's average) and its settings (`t_pos_s`,
`t_neg_s`: the nominal starts of the chopped run's two windows; `periods`: whole
chop periods per window; `vdd_v`: the logic level, whose half is the threshold
of the phases and the gate), each once; and the chopped run's waveform (wrdata
with a name line: time, vod, gate, ph1g and ph2g as the cell sees them, vpin,
vref = the unloaded bridge's offset, vc = the stand-in's amplitude, idc = half
the difference of the currents into INP and INN). It prints

    gain            G = (out_1 - out_0) / (vin_1 - vin_0), the calibration's
    vos_uv          the worse (larger abs, signed) of vos_pos_uv and vos_neg_uv
    vos_pos_uv      out / G - (V_off - V_comp) in the window at +voff
    vos_neg_uv      the same at -voff
    vos_ungated_uv  the worse of the two with ungated means
    v_comp_pos_mv   V_comp = K vc, K = (out_0 - out_2) / G / (vc_2 - vc_0)
    v_comp_neg_mv   the same at -voff
    v_off_pos_mv    V_off, the unloaded bridge's offset as measured, at +voff
    v_off_neg_mv    the same at -voff
    i_dc_na         the worse of i_dc_pos_na and i_dc_neg_na
    i_dc_pos_na     the DC current from INP to INN through the cell at +voff
    i_dc_neg_na     the same at -voff

The calibration's outputs are taken less the straight line through levels 0 and
3 (both balanced: the loop without chopping holds no DC, and the bias resistors
move it slowly). Each window is `periods` whole chop periods from the first
rise of a phase at or after (its nominal start - WINDOW_EARLY_S) to the rise of
the same phase `periods` periods later, read from the waveform. out is the mean
of vod over the window outside the gate's high intervals (read from the gate's
own waveform: R15), as the gated modulator sees it; the ungated mean takes all
of it. idc is the mean over the settled half of each half period, from the
midpoint between a gate's fall and the next gate's rise to that rise (after C_in
has charged: its charge at each transition is no DC current); vref and vc are
plain means.

A log that lacks a line or prints one twice, a value that is not a finite
number, a waveform that is missing, garbled, not text, lacks a column, runs back
in time or does not cover a window, a phase or gate that leaves the rails by
more than RAIL_MARGIN of VDD, a window without whole periods or gate
pulses, a calibration without an input step or a stand-in step: each fails with
a message and exit status 1.

Standard library only: signoff runs it with the system's python3.
"""

import bisect
import math
import re
import sys

from .textfile import read_text
from .clocks import crossings

CAL_LEVELS = 4
SETTINGS = ("t_pos_s", "t_neg_s", "periods", "vdd_v") + tuple(
    f"cal_{name}_{k}_{unit}" for k in range(CAL_LEVELS)
    for name, unit in (("out", "v"), ("vin", "v"), ("vc", "v"), ("t", "s")))
WINDOWS = ("pos", "neg")
COLUMNS = ("time", "vod", "gate", "ph1g", "ph2g", "vpin", "vref", "vc", "idc")
# a window's first phase rise may come this much before its nominal start (the
# generator's first PH1 is at 343.75 ns after reset; its later variants may move
# the phases by a part of a 16 MHz cycle either way)
WINDOW_EARLY_S = 0.5e-6

_SETTING_LINE = re.compile(r"([a-z0-9_]+)\s*=\s*(\S+)")


class OffsetError(ValueError):
    """A run log, a waveform or a window that the offset cannot come from."""


def _number(value, where, error=OffsetError):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise error(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise error(f"{where}: {value!r} is not finite")
    return number


def read_settings(text, names, error):
    """{name: value} of a chopped bench's setting lines (`names`, which hold `periods`
    and `vdd_v`), each once and checked; `error` is the bench's exception class."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        m = _SETTING_LINE.fullmatch(line)
        if not m or m.group(1) not in names:
            if line.startswith(tuple(name + " " for name in names)) or \
               line.startswith(tuple(name + "=" for name in names)):
                raise error(f"line {number}: not a setting line: {line[:80]!r}")
            continue
        name = m.group(1)
        if name in found:
            raise error(f"line {number}: {name} printed twice")
        found[name] = _number(m.group(2), f"line {number}: {name}", error)
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{len(missing)} of {len(names)} settings missing: " + " ".join(missing))
    periods = found["periods"]
    if periods != int(periods) or periods < 1:
        raise error(f"periods = {periods:g}: a whole number of at least 1 is needed")
    found["periods"] = int(periods)
    if found["vdd_v"] <= 0:
        raise error(f"vdd_v = {found['vdd_v']:g} is not positive")
    return found


def parse_settings(text):
    """{name: value} of the bench's setting lines, each once and checked."""
    found = read_settings(text, SETTINGS, OffsetError)
    if found["t_neg_s"] <= found["t_pos_s"]:
        raise OffsetError("window neg does not start after window pos")
    times = [found[f"cal_t_{k}_s"] for k in range(CAL_LEVELS)]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise OffsetError("the calibration's levels do not follow each other in time")
    return found


def read_wave(text, wanted, error, where="waveform"):
    """{column: [values]} of a bench's wrdata file, every one of `wanted` present;
    `error` is the bench's exception class."""
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise error(f"{where} is empty")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
             for name in lines[0][1]]
    if names[0] != "time":
        raise error(f"{where}:{lines[0][0]}: not a name line starting with time: "
                    f"{' '.join(lines[0][1])[:80]!r}")
    if len(set(names)) != len(names):
        raise error(f"{where}: a column is named twice")
    missing = [name for name in wanted if name not in names]
    if missing:
        raise error(f"{where}: no column " + " ".join(missing))
    columns = [[] for _ in names]
    for n, fields in lines[1:]:
        if len(fields) != len(names):
            raise error(f"{where}:{n}: {len(fields)} values for {len(names)} names")
        for column, field in zip(columns, fields):
            column.append(_number(field, f"{where}:{n}", error))
    time = columns[0]
    if len(time) < 2:
        raise error(f"{where}: fewer than two time points")
    for n, (a, b) in enumerate(zip(time, time[1:]), 2):
        if b < a:
            raise error(f"{where}: time runs back after point {n}: {a!r} then {b!r}")
    return {name: column for name, column in zip(names, columns) if name in wanted}


def parse_wave(text, where="waveform"):
    """{column: [values]} of the bench's wrdata file, every column of COLUMNS present."""
    return read_wave(text, COLUMNS, OffsetError, where)


# --- the waveform's pieces -----------------------------------------------------

def high_intervals(time, values, threshold):
    """[(start, end)] of each stretch above threshold (cut at the waveform's ends)."""
    intervals = []
    start = time[0] if values[0] >= threshold else None
    for t, rising in crossings(time, values, threshold):
        if rising:
            start = t
        else:
            intervals.append((start, t))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


class Wave:
    """A column against time, integrated piecewise linearly."""

    def __init__(self, time, values):
        self.time = time
        self.values = values

    def _at(self, k, t):
        t0, t1 = self.time[k], self.time[k + 1]
        if t1 == t0:
            return self.values[k + 1]
        return self.values[k] + (self.values[k + 1] - self.values[k]) * (t - t0) / (t1 - t0)

    def integral(self, start, stop):
        time = self.time
        if stop < start:
            raise OffsetError(f"empty interval {start:g} to {stop:g}")
        if start < time[0] or stop > time[-1]:
            raise OffsetError(f"the waveform covers {time[0]:g} to {time[-1]:g} s, "
                              f"not {start:g} to {stop:g} s")
        total = 0.0
        k = max(bisect.bisect_right(time, start) - 1, 0)
        while k < len(time) - 1 and time[k] < stop:
            a, b = max(time[k], start), min(time[k + 1], stop)
            if b > a:
                total += (self._at(k, a) + self._at(k, b)) / 2 * (b - a)
            k += 1
        return total

    def mean(self, spans):
        """Mean over the union of disjoint (start, stop) spans."""
        length = sum(b - a for a, b in spans)
        if not length > 0:
            raise OffsetError("nothing left to average over")
        return sum(self.integral(a, b) for a, b in spans) / length


def subtract(span, holes):
    """The parts of span (start, stop) outside the (start, stop) holes."""
    start, stop = span
    parts = []
    for a, b in sorted(holes):
        if b <= start or a >= stop:
            continue
        if a > start:
            parts.append((start, a))
        start = max(start, b)
    if stop > start:
        parts.append((start, stop))
    return parts


def window_span(rises, nominal, periods):
    """(start, stop): whole chop periods from the first phase rise at or after
    nominal - WINDOW_EARLY_S, to the rise of the same phase `periods` later.
    rises: {phase: [times]}."""
    firsts = [(next((t for t in times if t >= nominal - WINDOW_EARLY_S), None), phase)
              for phase, times in rises.items()]
    firsts = [(t, phase) for t, phase in firsts if t is not None]
    if not firsts:
        raise OffsetError(f"no phase rises after {nominal:g} s")
    start, phase = min(firsts)
    times = rises[phase]
    k = times.index(start)
    if k + periods >= len(times):
        raise OffsetError(f"the window from {start:g} s needs {periods} whole periods; "
                          f"the waveform has {len(times) - 1 - k}")
    return start, times[k + periods]


# the generator's waveforms after the bench's delay lines stay within this share
# of VDD beyond either rail; they ring by up to a fifth of VDD after an edge that
# the solver stepped over coarsely, without crossing VDD / 2 again; past half of
# VDD a line has swung across the threshold and the crossings are not the
# generator's (a 2 ns line gave -3.3 and 4.5 V at 1.2 V)
RAIL_MARGIN = 0.5


def window_means(wave, settings):
    """{window: {name: mean}} of the two windows."""
    vdd = settings["vdd_v"]
    threshold = vdd / 2
    time = wave["time"]
    # from the first window's nominal start on (the reset before it has no bearing)
    first = bisect.bisect_left(time, settings["t_pos_s"] - WINDOW_EARLY_S)
    for name in ("gate", "ph1g", "ph2g"):
        values = wave[name][first:] or [0.0]
        lo, hi = min(values), max(values)
        if lo < -RAIL_MARGIN * vdd or hi > (1 + RAIL_MARGIN) * vdd:
            raise OffsetError(f"{name} runs from {lo:.4g} to {hi:.4g} V, beyond the rails of "
                              f"{vdd:g} V by more than half of it: an edge was stepped over")
    rises = {phase: [t for t, rising in crossings(time, wave[phase], threshold) if rising]
             for phase in ("ph1g", "ph2g")}
    gates = high_intervals(time, wave["gate"], threshold)
    columns = {name: Wave(time, wave[name]) for name in ("vod", "vref", "vc", "idc")}
    means = {}
    for w in WINDOWS:
        span = window_span(rises, settings[f"t_{w}_s"], settings["periods"])
        inside = [(a, b) for a, b in gates if b > span[0] and a < span[1]]
        if len(inside) < 2 * settings["periods"]:
            raise OffsetError(f"window {w}: {len(inside)} gate pulses in "
                              f"{settings['periods']} chop periods")
        gated = subtract(span, gates)
        # the settled half of each half period: from the midpoint between a gate's
        # fall and the next gate's rise, to that rise
        edges = sorted(inside)
        settled = []
        for (a0, b0), (a1, b1) in zip(edges, edges[1:]):
            if a1 > b0:
                settled.append(((b0 + a1) / 2, a1))
        if len(settled) < 2 * settings["periods"] - 1:
            raise OffsetError(f"window {w}: {len(settled)} settled half periods")
        means[w] = {
            "out": columns["vod"].mean(gated),
            "out_ungated": columns["vod"].mean([span]),
            "idc": columns["idc"].mean(settled),
            "vref": columns["vref"].mean([span]),
            "vc": columns["vc"].mean([span]),
        }
    return means


def worse(a, b):
    """The one of a and b farther from zero, signed; a on a tie."""
    return a if abs(a) >= abs(b) else b


def calibration(settings):
    """(G, K) of the static calibration, its outputs less the drift line of levels 0 and 3."""
    out = [settings[f"cal_out_{k}_v"] for k in range(CAL_LEVELS)]
    t = [settings[f"cal_t_{k}_s"] for k in range(CAL_LEVELS)]
    vin = [settings[f"cal_vin_{k}_v"] for k in range(CAL_LEVELS)]
    vc = [settings[f"cal_vc_{k}_v"] for k in range(CAL_LEVELS)]
    slope = (out[3] - out[0]) / (t[3] - t[0])
    level = [o - slope * (tk - t[0]) for o, tk in zip(out, t)]
    step = vin[1] - vin[0]
    if step == 0:
        raise OffsetError("calibration: no input step between levels 0 and 1: no gain")
    gain = (level[1] - level[0]) / step
    if gain == 0:
        raise OffsetError("calibration: levels 0 and 1 give the same output: no gain")
    comp = vc[2] - vc[0]
    if comp == 0:
        raise OffsetError("calibration: no stand-in step between levels 0 and 2: no V_comp")
    return gain, (level[0] - level[2]) / gain / comp


def offset_figures(settings, means):
    """The figures of the module's docstring, in that order."""
    gain, k = calibration(settings)

    def vos(side, out):
        a = means[side]
        v_comp = k * a["vc"]
        return a[out] / gain - (a["vref"] - v_comp), v_comp

    pos, comp_pos = vos("pos", "out")
    neg, comp_neg = vos("neg", "out")
    pos_u, _ = vos("pos", "out_ungated")
    neg_u, _ = vos("neg", "out_ungated")
    i_pos, i_neg = means["pos"]["idc"], means["neg"]["idc"]
    return {
        "gain": gain,
        "vos_uv": worse(pos, neg) * 1e6,
        "vos_pos_uv": pos * 1e6,
        "vos_neg_uv": neg * 1e6,
        "vos_ungated_uv": worse(pos_u, neg_u) * 1e6,
        "v_comp_pos_mv": comp_pos * 1e3,
        "v_comp_neg_mv": comp_neg * 1e3,
        "v_off_pos_mv": means["pos"]["vref"] * 1e3,
        "v_off_neg_mv": means["neg"]["vref"] * 1e3,
        "i_dc_na": worse(i_pos, i_neg) * 1e9,
        "i_dc_pos_na": i_pos * 1e9,
        "i_dc_neg_na": i_neg * 1e9,
    }


def main(argv):
    if len(argv) != 2:
        raise OffsetError("usage: python3 -m gunwale.bench.offset RUNLOG WAVEFILE")
    log, wavefile = argv
    settings = parse_settings(read_text(log, OffsetError))
    wave = parse_wave(read_text(wavefile, OffsetError, "a text waveform", strict=True), wavefile)
    for name, value in offset_figures(settings, window_means(wave, settings)).items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except OffsetError as e:
        sys.exit(f"gunwale.bench.offset: {e}")
