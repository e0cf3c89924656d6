"""Figures computed from what a bench wrote, run as signoff's post script.

    python3 -m gunwale.measure ron RUNLOG

reads the ron bench's per-level lines (`ron_a_NN = v`, `ron_b_NN = v`,
NN = 00..30) and prints `ron_max_ohm`, `ron_at_cm0_ohm` (bridge level 0 V) and
`ron_at_cm3_ohm` (3.0 V), each the worse of switches A and B. A log that lacks
a level, holds a value that is not a finite positive number, or holds a `ron_`
line of another form fails with a message and exit status 1.

    python3 -m gunwale.measure stress RAWFILE PROBES

reads the stress bench's ASCII raw file and its probe list (gunwale.probes).
It first regenerates the probe list from the schematic netlist and the deck
that its first line names (paths from the working folder: the project's root,
where signoff starts post scripts), and fails unless both hold the same
devices with the same node pairs. It then prints `hv_vmax_v`, `lv_vmax_v` and
`mim_vmax_v`: the largest abs VGS, VGD or VDS of any hv (lv) device, and the
largest abs voltage across any mim, over every point of the transient; and,
as `# worst hv:` and `# worst lv:` comment lines, the device and pair behind
the first two. A missing or garbled raw file, a probe that names a node the
raw file lacks, an empty probe list or a value that is not finite fails with
a message and exit status 1.

Standard library only: signoff runs it with the system's python3.
"""

import math
import re
import sys

from gunwale import probes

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


class RawFile:
    """The vectors of an ngspice ASCII raw file of one real plot."""

    def __init__(self, names, columns, plotname):
        self.names = names
        self.columns = columns
        self.plotname = plotname

    def vector(self, name):
        if name == probes.GROUND:
            return None
        column = self.columns.get(name.lower())
        if column is None:
            raise MeasureError(f"the raw file has no vector {name}")
        return column


_RAW_KEY = re.compile(r"([A-Za-z. ]+):\s*(.*)")


def parse_raw(text, where="raw file"):
    """RawFile from the text of an ngspice ASCII raw file (`set filetype=ascii`)."""
    lines = text.split("\n")
    head = {}
    names = []
    at = 0
    while at < len(lines):
        line = lines[at].rstrip("\r")
        at += 1
        if not line.strip():
            continue
        m = _RAW_KEY.match(line)
        if not m:
            raise MeasureError(f"{where}:{at}: not a raw file header line: {line[:80]!r}")
        key = m.group(1).strip().lower()
        if key == "binary":
            raise MeasureError(f"{where} is binary, not ASCII (set filetype=ascii)")
        if key == "values":
            break
        if key == "variables":
            try:
                count = int(head["no. variables"])
            except (KeyError, ValueError):
                raise MeasureError(f"{where}: Variables before a valid No. Variables") from None
            for _ in range(count):
                if at >= len(lines):
                    raise MeasureError(f"{where}: the variable list ends early")
                fields = lines[at].split()
                at += 1
                if len(fields) < 3 or fields[0] != str(len(names)):
                    raise MeasureError(f"{where}:{at}: not variable {len(names)}: "
                                       f"{lines[at - 1][:80]!r}")
                names.append(fields[1].lower())
            continue
        head[key] = m.group(2).strip()
    else:
        raise MeasureError(f"{where} has no Values section")
    flags = head.get("flags", "").split()
    if "real" not in flags or "complex" in flags:
        raise MeasureError(f"{where}: flags {head.get('flags')!r}, not a real plot")
    try:
        count = int(head["no. variables"])
        points = int(head["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{where}: No. Variables or No. Points missing or garbled") from None
    if count < 2 or len(names) != count:
        raise MeasureError(f"{where}: {len(names)} variables listed, {count} announced")
    if points < 2:
        raise MeasureError(f"{where}: {points} points, a transient needs two at least")
    if names[0] != "time":
        raise MeasureError(f"{where}: the first vector is {names[0]}, not time")
    if len(set(names)) != count:
        raise MeasureError(f"{where}: a vector name is listed twice")
    tokens = " ".join(lines[at:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{where}: {len(tokens)} values for {points} points of "
                           f"{count} vectors ({points * (count + 1)} expected)")
    try:
        numbers = list(map(float, tokens))
    except ValueError:
        bad = next(v for v in tokens if not _is_float(v))
        raise MeasureError(f"{where}: {bad[:40]!r} among the values is not a number") from None
    if tokens[0::count + 1] != [str(i) for i in range(points)]:
        raise MeasureError(f"{where}: point indices are not 0 to {points - 1} in order")
    columns = {name: numbers[column + 1::count + 1] for column, name in enumerate(names)}
    time = columns["time"]
    if not all(math.isfinite(t) for t in time) or any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{where}: time is not finite and rising")
    return RawFile(names, columns, head.get("plotname", ""))


def _is_float(value):
    try:
        float(value)
    except ValueError:
        return False
    return True


def read_raw(path):
    try:
        with open(path, encoding="ascii") as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not an ASCII raw file") from None
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    return parse_raw(text, str(path))


def read_probes(path):
    """(netlist path, deck path, entries) of a probe list."""
    try:
        return probes.parse_probes(probes.read_text(path), str(path))
    except probes.ProbeError as e:
        raise MeasureError(str(e)) from None


def check_probes(entries, netlist_path, deck_path):
    """Fails unless the entries are those generated from the netlist and the deck."""
    try:
        expected = probes.generate(probes.read_text(netlist_path), probes.read_text(deck_path),
                                   netlist_path, deck_path)
    except probes.ProbeError as e:
        raise MeasureError(f"the probe list's sources: {e}") from None
    have = {e[1]: e for e in entries}
    want = {e[1]: e for e in expected}
    if len(have) != len(entries):
        raise MeasureError("the probe list names a device twice")
    missing = [name for name in want if name not in have]
    extra = [name for name in have if name not in want]
    if missing or extra or len(entries) != len(expected):
        raise MeasureError(
            f"the probe list holds {len(entries)} devices, {netlist_path} with {deck_path} "
            f"gives {len(expected)}; missing: {' '.join(missing) or 'none'}; "
            f"not in the netlist: {' '.join(extra) or 'none'} (regenerate it with "
            f"python3 -m gunwale.probes {netlist_path} {deck_path})")
    differ = [name for name in want if have[name] != want[name]]
    if differ:
        raise MeasureError(f"the probe list differs from {netlist_path} with {deck_path} "
                           f"at {' '.join(differ)} (regenerate it)")


def _difference(raw, a, b, where):
    va, vb = raw.vector(a), raw.vector(b)
    if va is None and vb is None:
        return [0.0] * len(raw.columns["time"])
    if vb is None:
        values = list(va)
    elif va is None:
        values = [-y for y in vb]
    else:
        values = [x - y for x, y in zip(va, vb)]
    for x in values:
        if not math.isfinite(x):
            raise MeasureError(f"{where}: {a} - {b} is not finite ({x})")
    return values


def stress_worst(raw, entries):
    """{kind: (abs volts, instance, pair, node, node, signed volts, time)} over the
    whole transient, the first probe keeping a tie."""
    if not entries:
        raise MeasureError("the probe list holds no probe")
    time = raw.columns["time"]
    worst = {}
    for kind, instance, pairs in entries:
        for pair, a, b in pairs:
            values = _difference(raw, a, b, f"{kind} {instance} {pair}")
            k = max(range(len(values)), key=lambda i: abs(values[i]))
            if kind not in worst or abs(values[k]) > worst[kind][0]:
                worst[kind] = (abs(values[k]), instance, pair, a, b, values[k], time[k])
    return worst


def stress_figures(raw, entries):
    """(figures in the order printed, comment lines) of the stress bench."""
    worst = stress_worst(raw, entries)
    missing = [kind for kind in probes.KINDS if kind not in worst]
    if missing:
        raise MeasureError(f"the probe list holds no {' and no '.join(missing)} device")
    figures = {f"{kind}_vmax_v": worst[kind][0] for kind in probes.KINDS}
    notes = []
    for kind in ("hv", "lv"):
        volts, instance, pair, a, b, signed, t = worst[kind]
        notes.append(f"# worst {kind}: {instance} {pair}, {a} - {b} reads {signed:.4f} V "
                     f"at {t * 1e6:.4f} us")
    return figures, notes


def stress_main(raw_path, probe_path):
    netlist_path, deck_path, entries = read_probes(probe_path)
    check_probes(entries, netlist_path, deck_path)
    return stress_figures(read_raw(raw_path), entries)


def ron_main(log_path):
    return ron_figures(read_log(log_path)), []


BENCHES = {"ron": (ron_main, "RUNLOG"), "stress": (stress_main, "RAWFILE PROBES")}


def usage():
    return "usage: " + "; ".join(f"python3 -m gunwale.measure {bench} {args}"
                                 for bench, (_, args) in BENCHES.items())


def main(argv):
    if not argv or argv[0] not in BENCHES:
        raise MeasureError(usage())
    run, args = BENCHES[argv[0]]
    if len(argv) - 1 != len(args.split()):
        raise MeasureError(usage())
    figures, notes = run(*argv[1:])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as e:
        sys.exit(f"gunwale.measure: {e}")
