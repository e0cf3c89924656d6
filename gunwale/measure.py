"""Figures computed from a bench's run log, run as signoff's post script.

    python3 -m gunwale.measure ron RUNLOG

reads the ron bench's per-level lines (`ron_a_NN = v`, `ron_b_NN = v`,
NN = 00..30) and prints `ron_max_ohm`, `ron_at_cm0_ohm` (bridge level 0 V) and
`ron_at_cm3_ohm` (3.0 V), each the worse of switches A and B. A log that lacks
a level, holds a value that is not a finite positive number, or holds a `ron_`
line of another form fails with a message and exit status 1.

Standard library only: signoff runs it with the system's python3.
"""

import math
import re
import sys

RON_LEVELS = 31
RON_SWITCHES = ("a", "b")

_RON_LINE = re.compile(r"ron_([ab])_(\d\d)\s*=\s*(\S+)")
_LEVELS_LINE = re.compile(r"ron_levels\s*=\s*(\S+)")


class MeasureError(ValueError):
    """A run log or a value that a figure cannot be computed from."""


def _ohm(value, where):
    try:
        ohm = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(ohm) or ohm <= 0:
        raise MeasureError(f"{where}: {value!r} is not a finite positive resistance")
    return ohm


def parse_ron(text):
    """Return {'a': [ohm x 31], 'b': [ohm x 31]} from the ron bench's output."""
    found = {sw: {} for sw in RON_SWITCHES}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("ron_"):
            continue
        where = f"line {number}"
        m = _RON_LINE.fullmatch(line)
        if m:
            sw, level = m.group(1), int(m.group(2))
            if level >= RON_LEVELS:
                raise MeasureError(f"{where}: level {level} is past {RON_LEVELS - 1}: {line!r}")
            if level in found[sw]:
                raise MeasureError(f"{where}: ron_{sw}_{level:02d} printed twice")
            found[sw][level] = _ohm(m.group(3), where)
            continue
        m = _LEVELS_LINE.fullmatch(line)
        if m and m.group(1) == str(RON_LEVELS):
            continue
        raise MeasureError(f"{where}: not a ron figure line: {line!r}")
    missing = [f"ron_{sw}_{level:02d}" for sw in RON_SWITCHES
               for level in range(RON_LEVELS) if level not in found[sw]]
    if missing:
        raise MeasureError(f"{len(missing)} of {2 * RON_LEVELS} levels missing: "
                           + " ".join(missing[:8]) + (" ..." if len(missing) > 8 else ""))
    return {sw: [found[sw][level] for level in range(RON_LEVELS)] for sw in RON_SWITCHES}


def ron_max_ohm(values):
    """The greatest of the on-resistances given (ohm)."""
    values = [_ohm(v, "ron_max_ohm") for v in values]
    if not values:
        raise MeasureError("ron_max_ohm: no values")
    return max(values)


def ron_figures(text):
    """The ron bench's figures, in the order printed."""
    ron = parse_ron(text)
    return {
        "ron_max_ohm": ron_max_ohm(ron["a"] + ron["b"]),
        "ron_at_cm0_ohm": ron_max_ohm([ron["a"][0], ron["b"][0]]),
        "ron_at_cm3_ohm": ron_max_ohm([ron["a"][-1], ron["b"][-1]]),
    }


def read_log(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from None
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    return text


BENCHES = {"ron": ron_figures}


def main(argv):
    if len(argv) != 2 or argv[0] not in BENCHES:
        raise MeasureError("usage: python3 -m gunwale.measure {"
                           + ",".join(BENCHES) + "} RUNLOG")
    bench, path = argv
    for name, value in BENCHES[bench](read_log(path)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as e:
        sys.exit(f"gunwale.measure: {e}")
