"""Summary of the open-switch leakage margin study (studies/hv_switch_leak_margin.sh).

    python3 studies/hv_switch_leak_margin.py LIMIT_NA CASE=LOG ...

Each CASE is `dv:CELL:CORNER` (a log of hv_switch_leak_dv.sp) or
`gate:CELL:CORNER` (a log of hv_switch_leak_gate.sp). For the dv sweep it prints
the current at dv = +-0.22 V and the dv at which each switch's mean current
first reaches LIMIT_NA on each side of IN; for the gate sweep, the current at
vg = 0, 0.1, 0.2 and 0.3 V and the vg at which it first falls below LIMIT_NA
and below a tenth of it. Crossings are interpolated linearly in log|I| between
the two points that straddle the limit. A log that lacks a point, prints one
twice, holds a value that is not a finite number, a `sweep` or `gate` line of
another form, or an error line fails (exit 1).

Standard library only.
"""

import math
import re
import sys

DV_STEPS = [round(0.01 * k, 2) for k in range(-30, 31) if k != 0]
VG_STEPS = [round(0.05 * k, 2) for k in range(0, 11)]
REPORT_DV = 0.22
REPORT_VG = (0.0, 0.1, 0.2, 0.3)


class StudyError(ValueError):
    """A log that a figure cannot come from."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: {text!r} is not finite")
    return value


def parse_log(text, kind):
    """dv: {dv: (ia_na, ib_na)}; gate: {vg: i_na}; every point of the sweep, once."""
    steps, width = (DV_STEPS, 2) if kind == "dv" else (VG_STEPS, 1)
    word = "sweep" if kind == "dv" else "gate"
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"line {number}"
        if re.match(r"error\b", line, re.IGNORECASE):
            raise StudyError(f"{where}: {line!r}")
        if not line.startswith(word):
            continue
        fields = line.split()
        if fields[0] != word or len(fields) != 2 + width:
            raise StudyError(f"{where}: not a {word} line: {line!r}")
        x = round(_number(fields[1], where), 6)
        if x not in steps:
            raise StudyError(f"{where}: {x} is not a point of the sweep")
        if x in found:
            raise StudyError(f"{where}: point {x} printed twice")
        values = tuple(_number(f, where) for f in fields[2:])
        found[x] = values if width == 2 else values[0]
    missing = [x for x in steps if x not in found]
    if missing:
        raise StudyError(f"{len(missing)} of {len(steps)} points missing: {missing[:6]}")
    return found


def crossing(points, limit):
    """(x, rising): the first x along `points` ([(x, value)], in sweep order) at
    which |value| crosses `limit`, away from the side of the first point,
    interpolated in log|value|; rising if |value| grows through the limit.
    None if it never crosses."""
    if not points:
        raise StudyError("no points")
    if limit <= 0:
        raise StudyError("the limit must be positive")

    def mag(v):
        return max(abs(v), 1e-30)
    above = mag(points[0][1]) >= limit
    for (x1, v1), (x2, v2) in zip(points, points[1:]):
        if (mag(v2) >= limit) != above:
            l1, l2 = math.log(mag(v1)), math.log(mag(v2))
            return x1 + (x2 - x1) * (math.log(limit) - l1) / (l2 - l1), not above
    return None


def dv_lines(cell, corner, sweep, limit):
    lines = []
    for sw, col in (("A", 0), ("B", 1)):
        at = {s: sweep[s * REPORT_DV][col] for s in (1, -1)}
        parts = [f"{cell} {corner} switch {sw}: I(dv +0.22 V) = {at[1]:.4g} nA, "
                 f"I(dv -0.22 V) = {at[-1]:.4g} nA"]
        for s, side in ((1, "+"), (-1, "-")):
            path = [(s * x, sweep[s * x][col]) for x in sorted(abs(d) for d in DV_STEPS if d * s > 0)]
            first = abs(path[0][1])
            cross = crossing(path, limit)
            if first >= limit:
                parts.append(f"dv {side}: over {limit:g} nA already at {side}0.01 V")
            elif cross is None:
                parts.append(f"dv {side}: under {limit:g} nA up to {side}0.30 V")
            else:
                parts.append(f"dv {side}: reaches {limit:g} nA at {cross[0]:+.4f} V")
        lines.append("; ".join(parts))
    return lines


def gate_lines(cell, corner, sweep, limit):
    parts = [f"{cell} {corner} gate held beyond IN, dv 0.22 V: "
             + ", ".join(f"vg {vg:.1f} V: {sweep[vg]:.4g} nA" for vg in REPORT_VG)]
    path = [(vg, sweep[vg]) for vg in VG_STEPS]
    for bound in (limit, limit / 10):
        cross = crossing(path, bound)
        if abs(path[0][1]) < bound:
            parts.append(f"under {bound:g} nA already at vg 0")
        elif cross is None:
            parts.append(f"still over {bound:g} nA at vg {VG_STEPS[-1]:.2f} V")
        else:
            parts.append(f"under {bound:g} nA from vg {cross[0]:.4f} V")
    return ["; ".join(parts)]


def main(argv):
    if len(argv) < 2:
        raise StudyError("usage: hv_switch_leak_margin.py LIMIT_NA dv|gate:CELL:CORNER=LOG ...")
    limit = _number(argv[0], "LIMIT_NA")
    if limit <= 0:
        raise StudyError("LIMIT_NA must be positive")
    out = []
    for case in argv[1:]:
        label, _, path = case.partition("=")
        kind, cell, corner = (label.split(":") + ["", ""])[:3]
        if kind not in ("dv", "gate") or not cell or not corner or not path:
            raise StudyError(f"not a case: {case!r}")
        try:
            with open(path, encoding="utf-8", errors="replace") as f:
                text = f.read()
        except OSError as e:
            raise StudyError(f"cannot read {path}: {e.strerror}") from None
        try:
            sweep = parse_log(text, kind)
        except StudyError as e:
            raise StudyError(f"{path}: {e}") from None
        out += (dv_lines if kind == "dv" else gate_lines)(cell, corner, sweep, limit)
    print("\n".join(out))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except StudyError as e:
        sys.exit(f"hv_switch_leak_margin: {e}")
