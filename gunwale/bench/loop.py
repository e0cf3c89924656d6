"""Means of a chopped loop's output over whole chop periods, outside a window
around each chop edge, as the gated modulator after the CCIA sees it.

    python3 -m gunwale.bench.loop RUNLOG CHOPDATA BYPASSDATA

reads the closed-loop bench's run log (benches/closed_loop.sp: its timing
lines `t_period_s`, `t_gain_s`, `t_offset_s`, `periods`, `gate_before_s`,
`gate_after_s` and the measured input `vin_v`, each once) and the two
waveforms it wrote with wrdata (a header `time vod`, then time and V(vop, von)
per line), of the chopped run and of the run with its output chopping
bypassed. It prints

    gain           mean over the gain window / vin
    vos_uv         (offset window - gain window) / gain, input-referred, signed
    vos_bypass_uv  the same on the bypassed run, over the chopped run's gain

Each window is `periods` whole chop periods from its start; its edges sit at
every half period from the start, and from each edge `gate_before_s` before it
to `gate_after_s` after it is left out. A log that lacks a timing line or
prints one twice, a value that is not a finite number, a gate that leaves
nothing of a half period, a waveform that is garbled, runs back in time or
does not cover a window: each fails with a message and exit status 1.

Standard library only: signoff runs it with the system's python3.
"""

import math
import re
import sys
from .textfile import read_text

SETTINGS = ("t_period_s", "t_gain_s", "t_offset_s", "periods", "gate_before_s",
            "gate_after_s", "vin_v")

_SETTING_LINE = re.compile(r"([a-z_]+)\s*=\s*(\S+)")


class LoopError(ValueError):
    """A run log, a waveform or a window that a figure cannot come from."""


def _number(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise LoopError(f"{where}: {value!r} is not finite")
    return number


def parse_settings(text):
    """{name: value} of the bench's timing lines and vin_v, each once and checked."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        m = _SETTING_LINE.fullmatch(line)
        if not m or m.group(1) not in SETTINGS:
            if line.startswith(SETTINGS):
                raise LoopError(f"line {number}: not a setting line: {line!r}")
            continue
        name = m.group(1)
        if name in found:
            raise LoopError(f"line {number}: {name} printed twice")
        found[name] = _number(m.group(2), f"line {number}: {name}")
    missing = [name for name in SETTINGS if name not in found]
    if missing:
        raise LoopError(f"{len(missing)} of {len(SETTINGS)} settings missing: " + " ".join(missing))
    periods = found["periods"]
    if periods != int(periods) or periods < 1:
        raise LoopError(f"periods = {periods:g}: a whole number of at least 1 is needed")
    found["periods"] = int(periods)
    if found["t_period_s"] <= 0:
        raise LoopError(f"t_period_s = {found['t_period_s']:g} is not positive")
    if found["vin_v"] == 0:
        raise LoopError("vin_v = 0: no gain can be measured")
    return found


def parse_wave(text, where="waveform"):
    """(times, values) of a wrdata file with the header `time vod`."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise LoopError(f"{where} is empty")
    if lines[0].split() != ["time", "vod"]:
        raise LoopError(f"{where}: header {lines[0].strip()[:60]!r}, not 'time vod'")
    times, values = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 2:
            raise LoopError(f"{where}:{number}: {len(fields)} fields, not 2: {line.strip()[:60]!r}")
        t = _number(fields[0], f"{where}:{number}: time")
        v = _number(fields[1], f"{where}:{number}: vod")
        if times and t < times[-1]:
            raise LoopError(f"{where}:{number}: time runs back, {t:g} after {times[-1]:g}")
        times.append(t)
        values.append(v)
    if len(times) < 2:
        raise LoopError(f"{where}: {len(times)} points, a waveform needs two at least")
    return times, values


def _value_at(times, values, t, k):
    """Linear interpolation at t, with times[k] <= t <= times[k + 1]."""
    t0, t1 = times[k], times[k + 1]
    if t1 == t0:
        return values[k + 1]
    return values[k] + (values[k + 1] - values[k]) * (t - t0) / (t1 - t0)


def integral(times, values, start, stop):
    """Integral of the piecewise-linear waveform from start to stop (stop > start)."""
    if not stop > start:
        raise LoopError(f"empty interval {start:g} to {stop:g}")
    if start < times[0] or stop > times[-1]:
        raise LoopError(f"the waveform covers {times[0]:g} to {times[-1]:g} s, "
                        f"not {start:g} to {stop:g} s")
    total = 0.0
    for k in range(len(times) - 1):
        a, b = max(times[k], start), min(times[k + 1], stop)
        if b <= a:
            if times[k] >= stop:
                break
            continue
        total += (_value_at(times, values, a, k) + _value_at(times, values, b, k)) / 2 * (b - a)
    return total


def chop_mean(times, values, start, period, periods, before, after):
    """Mean over `periods` whole chop periods from `start`, leaving out from
    `before` ahead of each half-period edge to `after` past it."""
    if period <= 0 or not isinstance(periods, int) or periods < 1:
        raise LoopError(f"{periods!r} periods of {period:g} s: need a whole number of "
                        f"at least 1 and a positive period")
    if before < 0 or after < 0:
        raise LoopError(f"gate {before:g} s before and {after:g} s after an edge: negative")
    half = period / 2
    if before + after >= half:
        raise LoopError(f"gate {before:g} + {after:g} s leaves nothing of a {half:g} s half period")
    total = length = 0.0
    for k in range(2 * periods):
        a = start + k * half + after
        b = start + (k + 1) * half - before
        total += integral(times, values, a, b)
        length += b - a
    return total / length


def closed_loop_figures(settings, chop, bypass):
    """gain, vos_uv and vos_bypass_uv from the settings and the two (times, values)."""
    s = settings

    def mean(wave, start):
        return chop_mean(*wave, start, s["t_period_s"], s["periods"],
                         s["gate_before_s"], s["gate_after_s"])

    gain = mean(chop, s["t_gain_s"]) / s["vin_v"]
    if gain == 0:
        raise LoopError("the gain window's mean is 0: no gain to refer the offset to")
    return {
        "gain": gain,
        "vos_uv": (mean(chop, s["t_offset_s"]) - mean(chop, s["t_gain_s"])) / gain * 1e6,
        "vos_bypass_uv": (mean(bypass, s["t_offset_s"]) - mean(bypass, s["t_gain_s"]))
                         / gain * 1e6,
    }


def _read(path):
    return read_text(path, LoopError)

def main(argv):
    if len(argv) != 3:
        raise LoopError("usage: python3 -m gunwale.bench.loop RUNLOG CHOPDATA BYPASSDATA")
    log, chop, bypass = argv
    figures = closed_loop_figures(parse_settings(_read(log)), parse_wave(_read(chop), chop),
                                  parse_wave(_read(bypass), bypass))
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LoopError as e:
        sys.exit(f"gunwale.bench.loop: {e}")
