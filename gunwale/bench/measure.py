"""Figures computed from what a bench wrote, run as signoff's post script.

    python3 -m gunwale.bench.measure ron RUNLOG

reads the ron bench's per-level lines (`ron_a_NN = v`, `ron_b_NN = v`,
NN = 00..30) and prints `ron_max_ohm`, `ron_at_cm0_ohm` (bridge level 0 V) and
`ron_at_cm3_ohm` (3.0 V), each the worse of switches A and B. A log that lacks
a level, holds a value that is not a finite positive number, or holds a `ron_`
line of another form fails with a message and exit status 1.

    python3 -m gunwale.bench.measure ron_latched RUNLOG
    python3 -m gunwale.bench.measure chopper_start RUNLOG

read the four on-resistances (ohm) of a bench that starts the switches from a
given state and measures each closed switch once: ron_latched (hv_switch from
the latched start) prints `ron_a_in0`, `ron_b_in0`, `ron_a_in3` and `ron_b_in3`
(switch A or B, IN at 0 V or 3.0 V); chopper_start (input_chopper from rest)
prints `ron_a_p`, `ron_b_p`, `ron_a_n` and `ron_b_n` (switch A or B of the cell
on INP or INN). Each prints `ron_max_ohm`, the greatest of its four, and, as a
`# worst:` comment line, the switch behind it (the first of the four in that
order keeps a tie). A log that lacks one of the four or prints one twice,
holds a value that is not a finite positive number, holds a line of another
form that starts with `ron_`, or holds a control byte or a byte that is not
UTF-8 anywhere fails with a message and exit status 1.

    python3 -m gunwale.bench.measure stress RAWFILE PROBES

reads the stress bench's ASCII raw file and its probe list (gunwale.bench.probes).
It first regenerates the probe list from the schematic netlist and the deck
that its first line names (paths from the working folder: the project's root,
where signoff starts post scripts), and fails unless both hold the same
devices with the same node pairs. It then prints, over every point of the
transient:
  `hv_vmax_v`, `lv_vmax_v`: the largest abs VGS, VGD or VDS of any hv (lv) device;
  `mim_vmax_v`: the largest abs voltage across any mim;
  `hv_soa_margin_v`, `lv_soa_margin_v`: the least, over every hv (lv) device and
    each of its six pairs (VGS, VGD, VDS, VGB, VDB, VSB), of the pair's limit on
    the kit's SOA card less its abs voltage; negative where a pair is past it;
  `iso_fwd_max_v`, where the probe list holds an isolbox: the largest forward
    bias (p side less n side) of either of its junctions, negative while both
    stay reversed;
and, as `# worst hv:`, `# worst lv:`, `# worst hv soa:`, `# worst lv soa:` and
`# worst iso:` comment lines, the device, pair and time behind each. A missing
or garbled raw file, a probe that names a node the raw file lacks, an empty
probe list, a probe list without hv, lv or mim devices or a value that is not
finite fails with a message and exit status 1.

    python3 -m gunwale.bench.measure caps RUNLOG

reads the caps bench's lines (`cin_p_pf`, `cin_n_pf`, `cfb_p_ff`, `cfb_n_ff`,
`ratio_p`, `ratio_n`, `cp_xp_ff`, `cp_xn_ff`, `cfreq_dev_ppm`, each once) and
prints `ratio_min` and `ratio_max`, the smaller and the larger of the two
C_in / C_fb ratios, and `cp_max_ff`, the larger C_p of XP and XN; and, as a
`# sides:` comment line, the side behind each. A log that lacks a figure or
prints one twice, holds a value that is not a finite positive number (the
frequency change may be zero), a ratio that its own C_in and C_fb do not give,
or a line of another form that starts with one of the figures' names fails
with a message and exit status 1; so does a capacitance that moves by more
than CAPS_FREQ_DEV_PPM between 20 kHz and 2 MHz, where the cell is then no
pure capacitance and the figures are not its.

    python3 -m gunwale.bench.measure leak RUNLOG

reads the leak bench's eight lines `leak_<a|b>_<p|n>_in<0|3>_na = v`: the mean
current through open switch A or B, in nA, positive from its far terminal into
the cell, with the far terminal +0.22 V (p) or -0.22 V (n) from IN, at IN 0 V or
3.0 V. It prints `leak_max_na`, the largest abs value of the eight, and
`leak_p_max_na` and `leak_n_max_na`, the largest abs value of the four at each
sign of dv; and, as `# worst:`, `# worst p:` and `# worst n:` comment lines, the
switch, sign and level behind each. A log that lacks a figure or prints one
twice, holds a value that is not a finite number or is exactly zero (what meas
reads over a window past the run's end), holds a line of another form that
starts with `leak_`, or holds a control byte or a byte that is not UTF-8
anywhere fails with a message and exit status 1.

    python3 -m gunwale.bench.measure divider RUNLOG

reads the divider bench's lines: `tapN_nominal` for each tap N = 1, 2, ..., and at
each V_bias (suffix 4v5, 5v0, 5v5) `tapN_ratio_V`, `tapN_err_ppm_V` and
`rtotal_kohm_V`. It prints `tapN_err_ppm`, for each tap the error of largest
magnitude over the three V_bias, signed (the first in V_bias order keeps a tie),
and `rtotal_kohm`, the total resistance at 5.0 V; and, as `# worst tapN:` comment
lines, the V_bias behind each. A log that lacks a figure or prints one twice, whose
taps are not numbered 1 .. n, holds a nominal or ratio outside (0, 1), a total that
is not a finite positive number, an error that its own ratio and nominal do not give
(within DIVIDER_ERR_TOLERANCE_PPM), a line of another form that starts with `tap` or
`rtotal_`, or a control byte or a byte that is not UTF-8 anywhere fails with a
message and exit status 1.

    python3 -m gunwale.bench.measure cdac RUNLOG

reads the cdac bench's lines: `c_in_pf` (the input capacitance that refers the
charge to the input), `vbias_v`, `ref4_v`, `ref8_v`, and for each polarity S
(p: SGN low, n: SGN high) the charges in fC at one chop edge of code 0
(`q_zero_S_fc`), of each bit alone (`q_d0_S_fc` .. `q_d5_S_fc`) and of all bits
on (`q_full_S_fc`). It composes the signed axis of 127 codes, -63 .. +63 with one
zero (the mean of +0 and -0), each code's compensation = (q_zero + the sum of
its bits' q_dK - q_zero) / C_in in mV, and prints `range_mv`, the smaller of the
two polarities' full scale (+63 less the zero, the zero less -63),
`monotonic`, 1 if every one of the 126 steps along the axis is positive, else
0, `step_max_mv`, the largest step, and `superposition_err_pct`, the larger
over the two polarities of abs(composed full scale - q_full) over abs(q_full -
q_zero), in %; and, as `# range:`, `# worst step:`, `# largest step:` and
`# zero:` comment lines, the codes behind each. A log that lacks a figure or
prints one twice, holds a value that is not a finite number, a C_in or a
voltage that is not positive, a full-scale run with no charge, a line of
another form that starts with `q_` or with a figure's name, or a control byte
or a byte that is not UTF-8 anywhere fails with a message and exit status 1.

Standard library only: signoff runs it with the system's python3.
"""

import math
import re
import sys

from . import probes
from .textfile import read_text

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


# the four on-resistances that each start bench prints, in the order that keeps a tie
RON_SETS = {
    "ron_latched": ("ron_a_in0", "ron_b_in0", "ron_a_in3", "ron_b_in3"),
    "chopper_start": ("ron_a_p", "ron_b_p", "ron_a_n", "ron_b_n"),
}
RON_SET_ABOUT = {
    "ron_a_in0": "switch A, IN 0 V", "ron_b_in0": "switch B, IN 0 V",
    "ron_a_in3": "switch A, IN 3.0 V", "ron_b_in3": "switch B, IN 3.0 V",
    "ron_a_p": "switch A of the cell on INP (INP to XP, PH1)",
    "ron_b_p": "switch B of the cell on INP (INP to XN, PH2)",
    "ron_a_n": "switch A of the cell on INN (INN to XN, PH1)",
    "ron_b_n": "switch B of the cell on INN (INN to XP, PH2)",
}
# no ngspice log holds these: a NUL or other control byte, or a byte that is not UTF-8
_GARBLED = re.compile(r"[\x00-\x08\x0b\x0c\x0e-\x1f\x7f\ufffd]")


def refuse_garbled(text):
    """MeasureError for a log that holds a byte no ngspice log holds, naming its line."""
    m = _GARBLED.search(text)
    if m:
        line = text.count("\n", 0, m.start()) + 1
        raise MeasureError(f"line {line}: byte {m.group()!r} is no part of a run log: the log is garbled")


_RON_SET_LINE = re.compile(r"(ron_\w+?)\s*=\s*(\S+)")


def parse_ron_set(text, names):
    """{name: ohm} of the bench's lines `NAME = value`, one for each of names, each checked."""
    refuse_garbled(text)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("ron_"):
            continue
        where = f"line {number}"
        m = _RON_SET_LINE.fullmatch(line)
        if not m or m.group(1) not in names:
            raise MeasureError(f"{where}: not one of the figure lines {' '.join(names)}: {line!r}")
        name = m.group(1)
        if name in found:
            raise MeasureError(f"{where}: {name} printed twice")
        found[name] = _ohm(m.group(2), f"{where}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{len(missing)} of {len(names)} figures missing: " + " ".join(missing))
    return found


def ron_set_worst(values, names):
    """(name, ohm) of the greatest of {name: ohm}; the first in names order keeps a tie."""
    if not values:
        raise MeasureError("ron_max_ohm: no values")
    keys = [name for name in names if name in values] + [name for name in values if name not in names]
    for key in keys:
        _ohm(values[key], key)
    worst = keys[0]
    for key in keys[1:]:
        if values[key] > values[worst]:
            worst = key
    return worst, values[worst]


def ron_set_figures(text, bench):
    """(figures, comment lines) of the post script of a start bench (a key of RON_SETS)."""
    names = RON_SETS[bench]
    values = parse_ron_set(text, names)
    worst, ohm = ron_set_worst(values, names)
    return {"ron_max_ohm": ohm}, [f"# worst: {RON_SET_ABOUT[worst]}: {worst} = {ohm:.6g}"]


CAPS_FIGURES = ("cin_p_pf", "cin_n_pf", "cfb_p_ff", "cfb_n_ff", "ratio_p", "ratio_n",
                "cp_xp_ff", "cp_xn_ff", "cfreq_dev_ppm")
# 100 ppm: a thousandth of the 1 % that the ratio rows allow; the extracted
# cell, capacitors and 55 mohm plate resistances, moves by about 1e-8 ppm.
CAPS_FREQ_DEV_PPM = 100.0
# the ratio is printed to six digits, as are C_in and C_fb: 1e-4 leaves room
# for the rounding of all three and catches a ratio of other figures
CAPS_RATIO_TOLERANCE = 1e-4

_CAPS_LINE = re.compile(r"([a-z_]+)\s*=\s*(\S+)")
_CAPS_PREFIXES = ("cin_", "cfb_", "ratio_", "cp_", "cfreq_")


def _positive(value, where, zero_ok=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number) or number < 0 or (number == 0 and not zero_ok):
        raise MeasureError(f"{where}: {value!r} is not a finite positive number")
    return number


def parse_caps(text):
    """{figure: value} of the caps bench's nine lines, each checked."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith(_CAPS_PREFIXES):
            continue
        where = f"line {number}"
        m = _CAPS_LINE.fullmatch(line)
        if not m or m.group(1) not in CAPS_FIGURES:
            raise MeasureError(f"{where}: not a caps figure line: {line!r}")
        name = m.group(1)
        if name in found:
            raise MeasureError(f"{where}: {name} printed twice")
        found[name] = _positive(m.group(2), f"{where}: {name}", zero_ok=name == "cfreq_dev_ppm")
    missing = [name for name in CAPS_FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{len(missing)} of {len(CAPS_FIGURES)} caps figures missing: "
                           + " ".join(missing))
    if found["cfreq_dev_ppm"] > CAPS_FREQ_DEV_PPM:
        raise MeasureError(f"the capacitances move by {found['cfreq_dev_ppm']:g} ppm between "
                           f"20 kHz and 2 MHz, over {CAPS_FREQ_DEV_PPM:g} ppm: not a pure capacitance")
    for side in ("p", "n"):
        # C_in in pF over C_fb in fF is the ratio over 1000
        expected = 1000 * found[f"cin_{side}_pf"] / found[f"cfb_{side}_ff"]
        if abs(found[f"ratio_{side}"] / expected - 1) > CAPS_RATIO_TOLERANCE:
            raise MeasureError(f"ratio_{side} = {found[f'ratio_{side}']:g} is not "
                               f"cin_{side}_pf / cfb_{side}_ff = {expected:g}")
    return found


def caps_figures(text):
    """(figures in the order printed, comment lines) of the caps bench's post script."""
    caps = parse_caps(text)
    low, high = sorted(("p", "n"), key=lambda side: caps[f"ratio_{side}"])
    cp_side = max(("xp", "xn"), key=lambda net: caps[f"cp_{net}_ff"])
    figures = {
        "ratio_min": caps[f"ratio_{low}"],
        "ratio_max": caps[f"ratio_{high}"],
        "cp_max_ff": caps[f"cp_{cp_side}_ff"],
    }
    notes = [f"# sides: ratio_min {low.upper()}, ratio_max {high.upper()}, "
             f"cp_max_ff {cp_side.upper()}"]
    return figures, notes


LEAK_SWITCHES = ("a", "b")
# the far terminal's offset from IN (V) and the bridge level (V) behind each name part
LEAK_DV_V = {"p": 0.22, "n": -0.22}
LEAK_LEVEL_V = {"0": 0.0, "3": 3.0}
LEAK_KEYS = tuple((sw, sign, level) for level in LEAK_LEVEL_V for sign in LEAK_DV_V
                  for sw in LEAK_SWITCHES)

_LEAK_LINE = re.compile(r"leak_([ab])_([pn])_in([03])_na\s*=\s*(\S+)")


def leak_name(key):
    sw, sign, level = key
    return f"leak_{sw}_{sign}_in{level}_na"


def _leak_na(value, where):
    try:
        na = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(na):
        raise MeasureError(f"{where}: {value!r} is not a finite current")
    if na == 0:
        # meas reads exactly 0 over a window that lies past the run's end
        raise MeasureError(f"{where}: exactly 0, what meas reads over no time point")
    return na




def parse_leak(text):
    """{(switch, sign, level): nA} of the leak bench's eight lines, each checked."""
    refuse_garbled(text)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("leak_"):
            continue
        where = f"line {number}"
        m = _LEAK_LINE.fullmatch(line)
        if not m:
            raise MeasureError(f"{where}: not a leak figure line: {line!r}")
        key = m.group(1, 2, 3)
        if key in found:
            raise MeasureError(f"{where}: {leak_name(key)} printed twice")
        found[key] = _leak_na(m.group(4), f"{where}: {leak_name(key)}")
    missing = [leak_name(key) for key in LEAK_KEYS if key not in found]
    if missing:
        raise MeasureError(f"{len(missing)} of {len(LEAK_KEYS)} leak figures missing: "
                           + " ".join(missing))
    return found


def leak_worst(values):
    """(key, nA) of the largest abs value of {key: nA}; the first in LEAK_KEYS order keeps a tie."""
    if not values:
        raise MeasureError("leak: no values")
    for key, na in values.items():
        _leak_na(na, leak_name(key))
    keys = [key for key in LEAK_KEYS if key in values] + [key for key in values if key not in LEAK_KEYS]
    worst = keys[0]
    for key in keys[1:]:
        if abs(values[key]) > abs(values[worst]):
            worst = key
    return worst, values[worst]


def _leak_note(label, key, na):
    sw, sign, level = key
    return (f"# {label}: switch {sw.upper()}, far terminal {LEAK_DV_V[sign]:+.2f} V from IN, "
            f"IN {LEAK_LEVEL_V[level]:.1f} V: {leak_name(key)} = {na:.6g}")


def leak_figures(text):
    """(figures in the order printed, comment lines) of the leak bench's post script."""
    leak = parse_leak(text)
    figures, notes = {}, []
    for figure, label, sign in (("leak_max_na", "worst", None), ("leak_p_max_na", "worst p", "p"),
                                ("leak_n_max_na", "worst n", "n")):
        key, na = leak_worst({k: v for k, v in leak.items() if sign in (None, k[1])})
        figures[figure] = abs(na)
        notes.append(_leak_note(label, key, na))
    return figures, notes


DIVIDER_VBIAS = {"4v5": 4.5, "5v0": 5.0, "5v5": 5.5}
# the ratio is printed to six digits: at 0.125 the last digit is 8 ppm of it, so
# 10 ppm leaves room for the rounding and catches a ratio of another tap or run
DIVIDER_ERR_TOLERANCE_PPM = 10.0

_DIV_LINE = re.compile(r"(?:tap(\d+)_(nominal|ratio|err_ppm)|(rtotal_kohm))(?:_(4v5|5v0|5v5))?\s*=\s*(\S+)")


def _finite(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{where}: {value!r} is not a finite number")
    return number


def parse_divider(text):
    """({tap: nominal}, {(tap, what, vbias): value}, {vbias: kohm}) of the divider bench's
    lines, each checked; tap numbers from 1, what 'ratio' or 'err_ppm'."""
    refuse_garbled(text)
    nominal, values, total = {}, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not (line.startswith("rtotal_") or re.match(r"tap\d", line)):
            continue
        where = f"line {number}"
        m = _DIV_LINE.fullmatch(line)
        if not m or (m.group(2) == "nominal") == (m.group(4) is not None):
            raise MeasureError(f"{where}: not a divider figure line: {line!r}")
        tap, what, rtotal, vb, value = m.groups()
        name = line.split("=")[0].strip()
        if rtotal:
            if vb in total:
                raise MeasureError(f"{where}: {name} printed twice")
            total[vb] = _positive(value, f"{where}: {name}")
            continue
        tap = int(tap)
        number_ = _finite(value, f"{where}: {name}")
        if what == "nominal":
            if tap in nominal:
                raise MeasureError(f"{where}: {name} printed twice")
            if not 0 < number_ < 1:
                raise MeasureError(f"{where}: {name} = {value} lies outside (0, 1)")
            nominal[tap] = number_
            continue
        key = (tap, what, vb)
        if key in values:
            raise MeasureError(f"{where}: {name} printed twice")
        if what == "ratio" and not 0 < number_ < 1:
            raise MeasureError(f"{where}: {name} = {value} lies outside (0, 1)")
        values[key] = number_
    if not nominal:
        raise MeasureError("no tapN_nominal line: not a divider bench's log")
    taps = sorted(nominal)
    if taps != list(range(1, len(taps) + 1)):
        raise MeasureError(f"taps numbered {taps}: expected 1 .. {len(taps)}")
    missing = [f"tap{t}_{what}_{vb}" for t in taps for what in ("ratio", "err_ppm")
               for vb in DIVIDER_VBIAS if (t, what, vb) not in values]
    missing += [f"rtotal_kohm_{vb}" for vb in DIVIDER_VBIAS if vb not in total]
    extra = sorted({k[0] for k in values} - set(taps))
    if extra:
        raise MeasureError(f"tap{extra[0]} has figures but no tap{extra[0]}_nominal")
    if missing:
        raise MeasureError(f"{len(missing)} divider figures missing: " + " ".join(missing[:8])
                           + (" ..." if len(missing) > 8 else ""))
    for t in taps:
        for vb in DIVIDER_VBIAS:
            expected = (values[(t, "ratio", vb)] / nominal[t] - 1) * 1e6
            if abs(values[(t, "err_ppm", vb)] - expected) > DIVIDER_ERR_TOLERANCE_PPM:
                raise MeasureError(f"tap{t}_err_ppm_{vb} = {values[(t, 'err_ppm', vb)]:g} is not "
                                   f"tap{t}_ratio_{vb} against tap{t}_nominal = {expected:g} ppm")
    return nominal, values, total


def divider_worst(errors):
    """(V_bias key, ppm) of the error of largest magnitude of {V_bias key: ppm}; the first
    in DIVIDER_VBIAS order keeps a tie."""
    if not errors:
        raise MeasureError("divider: no values")
    keys = [k for k in DIVIDER_VBIAS if k in errors] + [k for k in errors if k not in DIVIDER_VBIAS]
    worst = keys[0]
    for key in keys[1:]:
        if abs(_finite(errors[key], key)) > abs(errors[worst]):
            worst = key
    return worst, errors[worst]


def divider_figures(text):
    """(figures in the order printed, comment lines) of the divider bench's post script."""
    nominal, values, total = parse_divider(text)
    figures, notes = {}, []
    for t in sorted(nominal):
        vb, ppm = divider_worst({v: values[(t, "err_ppm", v)] for v in DIVIDER_VBIAS})
        figures[f"tap{t}_err_ppm"] = ppm
        notes.append(f"# worst tap{t}: nominal {nominal[t]:g}, V_bias {DIVIDER_VBIAS[vb]:.1f} V, "
                     f"ratio {values[(t, 'ratio', vb)]:.6g}")
    figures["rtotal_kohm"] = total["5v0"]
    return figures, notes


CDAC_BITS = 6
CDAC_SIGNS = ("p", "n")
CDAC_RUNS = ("zero",) + tuple(f"d{k}" for k in range(CDAC_BITS)) + ("full",)
CDAC_CODES = 2 ** CDAC_BITS - 1
CDAC_SCALARS = ("c_in_pf", "vbias_v", "ref4_v", "ref8_v")

_CDAC_Q_LINE = re.compile(r"q_(zero|full|d[0-5])_([pn])_fc\s*=\s*(\S+)")
_CDAC_SCALAR_LINE = re.compile(r"(c_in_pf|vbias_v|ref4_v|ref8_v)\s*=\s*(\S+)")


def cdac_name(run, sign):
    return f"q_{run}_{sign}_fc"


def parse_cdac(text):
    """({scalar: value}, {(run, sign): fC}) of the cdac bench's lines, each checked."""
    refuse_garbled(text)
    scalars, charges = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"line {number}"
        if line.startswith("q_"):
            m = _CDAC_Q_LINE.fullmatch(line)
            if not m:
                raise MeasureError(f"{where}: not a cdac charge line: {line!r}")
            key = (m.group(1), m.group(2))
            if key in charges:
                raise MeasureError(f"{where}: {cdac_name(*key)} printed twice")
            charges[key] = _finite(m.group(3), f"{where}: {cdac_name(*key)}")
            continue
        if line.startswith(CDAC_SCALARS):
            m = _CDAC_SCALAR_LINE.fullmatch(line)
            if not m:
                raise MeasureError(f"{where}: not a cdac figure line: {line!r}")
            name = m.group(1)
            if name in scalars:
                raise MeasureError(f"{where}: {name} printed twice")
            scalars[name] = _positive(m.group(2), f"{where}: {name}")
    missing = [name for name in CDAC_SCALARS if name not in scalars]
    missing += [cdac_name(run, sign) for sign in CDAC_SIGNS for run in CDAC_RUNS
                if (run, sign) not in charges]
    if missing:
        raise MeasureError(f"{len(missing)} cdac figures missing: " + " ".join(missing[:8])
                           + (" ..." if len(missing) > 8 else ""))
    for sign in CDAC_SIGNS:
        if charges[("full", sign)] == charges[("zero", sign)]:
            raise MeasureError(f"{cdac_name('full', sign)} equals {cdac_name('zero', sign)}: "
                               "the full-scale run moved no charge")
    return scalars, charges


def cdac_code_charge(charges, sign, code):
    """fC of one polarity's code 0 .. 63 composed from the bit charges."""
    if not 0 <= code <= CDAC_CODES:
        raise MeasureError(f"code {code} is outside 0 .. {CDAC_CODES}")
    zero = charges[("zero", sign)]
    return zero + sum(charges[(f"d{k}", sign)] - zero for k in range(CDAC_BITS) if code >> k & 1)


def cdac_transfer(charges, c_in_pf):
    """[(signed code, mV)] for -63 .. +63: SGN high's codes below the one zero, SGN low's
    above; the zero is the mean of +0 and -0. fC over pF is mV."""
    c_in_pf = _positive(c_in_pf, "c_in_pf")
    for key, q in charges.items():
        _finite(q, cdac_name(*key))
    axis = [(-code, cdac_code_charge(charges, "n", code) / c_in_pf)
            for code in range(CDAC_CODES, 0, -1)]
    axis.append((0, (charges[("zero", "p")] + charges[("zero", "n")]) / 2 / c_in_pf))
    axis += [(code, cdac_code_charge(charges, "p", code) / c_in_pf)
             for code in range(1, CDAC_CODES + 1)]
    return axis


def _signed(code):
    return f"{code:+d}" if code else "0"


def cdac_figures(text):
    """(figures in the order printed, comment lines) of the cdac bench's post script."""
    scalars, charges = parse_cdac(text)
    axis = cdac_transfer(charges, scalars["c_in_pf"])
    values = [mv for _, mv in axis]
    zero = values[CDAC_CODES]
    range_p, range_n = values[-1] - zero, zero - values[0]
    steps = [(axis[i][0], axis[i + 1][0], values[i + 1] - values[i]) for i in range(len(axis) - 1)]
    # the first in axis order keeps a tie
    worst = steps[0]
    largest = steps[0]
    for step in steps[1:]:
        if step[2] < worst[2]:
            worst = step
        if step[2] > largest[2]:
            largest = step
    errors = {}
    for sign in CDAC_SIGNS:
        composed = cdac_code_charge(charges, sign, CDAC_CODES)
        full, base = charges[("full", sign)], charges[("zero", sign)]
        errors[sign] = abs(composed - full) / abs(full - base) * 100
    err_sign = max(CDAC_SIGNS, key=lambda s: errors[s])
    figures = {
        "range_mv": min(range_p, range_n),
        "monotonic": 1 if worst[2] > 0 else 0,
        "step_max_mv": largest[2],
        "superposition_err_pct": errors[err_sign],
    }
    smaller = "+63 (SGN low)" if range_p <= range_n else "-63 (SGN high)"
    notes = [
        f"# range: +63 reads {range_p:.6g} mV, -63 reads {-range_n:.6g} mV from the zero; "
        f"the smaller: {smaller}",
        f"# worst step: {_signed(worst[0])} to {_signed(worst[1])}, {worst[2]:.6g} mV",
        f"# largest step: {_signed(largest[0])} to {_signed(largest[1])}, {largest[2]:.6g} mV",
        f"# zero: +0 reads {charges[('zero', 'p')] / scalars['c_in_pf']:.6g} mV, -0 "
        f"{charges[('zero', 'n')] / scalars['c_in_pf']:.6g} mV; superposition worst at SGN "
        f"{'low' if err_sign == 'p' else 'high'}; C_in {scalars['c_in_pf']:.6g} pF, V_bias "
        f"{scalars['vbias_v']:.6g} V, REF4 {scalars['ref4_v']:.6g} V, REF8 {scalars['ref8_v']:.6g} V",
    ]
    return figures, notes


def read_log(path):
    text = read_text(path, MeasureError)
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
    text = read_text(path, MeasureError, 'an ASCII raw file', strict=True)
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
                                   netlist_path, deck_path, probes.project_include)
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
            f"python3 -m gunwale.bench.probes {netlist_path} {deck_path})")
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


# The kit's SOA cards, V: VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX
# of every MOS model card in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/
# sg13g2_moshv_parm.lib (hv) and sg13g2_moslv_parm.lib (lv).
SOA_LIMITS_V = {
    "hv": {"vgs": 3.0, "vgd": 3.0, "vds": 3.0, "vgb": 3.0, "vdb": 1.6, "vsb": 1.6},
    "lv": {"vgs": 1.6, "vgd": 1.6, "vds": 1.6, "vgb": 1.6, "vdb": 1.6, "vsb": 1.6},
}
# the pairs that hv_vmax_v, lv_vmax_v and mim_vmax_v bound
VMAX_PAIRS = {"hv": ("vgs", "vgd", "vds"), "lv": ("vgs", "vgd", "vds"), "mim": ("vplates",)}
REQUIRED_KINDS = ("hv", "lv", "mim")


def stress_scan(raw, entries):
    """(vmax, soa, iso) over the whole transient, each pair's voltage computed once,
    the first probe keeping a tie:
      vmax {kind: (abs volts, instance, pair, node, node, signed volts, time)}, the
        largest abs VGS, VGD or VDS (mim: plate voltage) of each kind;
      soa {kind: (margin volts, instance, pair, node, node, signed volts, time)} for
        hv and lv, the least of a pair's SOA limit less its abs voltage over every
        pair of every device of that kind;
      iso (volts, instance, pair, node, node, time), the largest forward bias (p side
        less n side, as the probe list orders each junction) of any isolbox junction;
        None without an isolbox."""
    if not entries:
        raise MeasureError("the probe list holds no probe")
    time = raw.columns["time"]
    vmax, soa, iso = {}, {}, None
    for kind, instance, pairs in entries:
        for pair, a, b in pairs:
            values = _difference(raw, a, b, f"{kind} {instance} {pair}")
            if kind == "iso":
                k = max(range(len(values)), key=lambda i: values[i])
                if iso is None or values[k] > iso[0]:
                    iso = (values[k], instance, pair, a, b, time[k])
                continue
            k = max(range(len(values)), key=lambda i: abs(values[i]))
            peak = (abs(values[k]), instance, pair, a, b, values[k], time[k])
            if pair in VMAX_PAIRS.get(kind, ()) and (kind not in vmax or peak[0] > vmax[kind][0]):
                vmax[kind] = peak
            if kind in SOA_LIMITS_V:
                limit = SOA_LIMITS_V[kind].get(pair)
                if limit is None:
                    raise MeasureError(f"{kind} {instance}: no SOA limit for pair {pair}")
                if kind not in soa or limit - peak[0] < soa[kind][0]:
                    soa[kind] = (limit - peak[0],) + peak[1:]
    return vmax, soa, iso


def stress_worst(raw, entries):
    """The vmax part of stress_scan."""
    return stress_scan(raw, entries)[0]


def stress_figures(raw, entries):
    """(figures in the order printed, comment lines) of the stress bench."""
    worst, soa, iso = stress_scan(raw, entries)
    missing = [kind for kind in REQUIRED_KINDS if kind not in worst]
    if missing:
        raise MeasureError(f"the probe list holds no {' and no '.join(missing)} device")
    figures = {f"{kind}_vmax_v": worst[kind][0] for kind in REQUIRED_KINDS}
    figures.update({f"{kind}_soa_margin_v": soa[kind][0] for kind in ("hv", "lv")})
    notes = []
    for kind in ("hv", "lv"):
        volts, instance, pair, a, b, signed, t = worst[kind]
        notes.append(f"# worst {kind}: {instance} {pair}, {a} - {b} reads {signed:.4f} V "
                     f"at {t * 1e6:.4f} us")
    for kind in ("hv", "lv"):
        margin, instance, pair, a, b, signed, t = soa[kind]
        notes.append(f"# worst {kind} soa: {instance} {pair}, {a} - {b} reads {signed:.4f} V "
                     f"at {t * 1e6:.4f} us, margin {margin:.4f} V to its "
                     f"{SOA_LIMITS_V[kind][pair]} V card")
    if iso is not None:
        figures["iso_fwd_max_v"] = iso[0]
        volts, instance, pair, a, b, t = iso
        notes.append(f"# worst iso: {instance} {pair}, {a} - {b} reads {volts:.4f} V "
                     f"at {t * 1e6:.4f} us")
    return figures, notes


def stress_main(raw_path, probe_path):
    netlist_path, deck_path, entries = read_probes(probe_path)
    check_probes(entries, netlist_path, deck_path)
    return stress_figures(read_raw(raw_path), entries)


def ron_main(log_path):
    return ron_figures(read_log(log_path)), []


def ron_latched_main(log_path):
    return ron_set_figures(read_log(log_path), "ron_latched")


def chopper_start_main(log_path):
    return ron_set_figures(read_log(log_path), "chopper_start")


def caps_main(log_path):
    return caps_figures(read_log(log_path))


def leak_main(log_path):
    return leak_figures(read_log(log_path))


def divider_main(log_path):
    return divider_figures(read_log(log_path))


def cdac_main(log_path):
    return cdac_figures(read_log(log_path))


BENCHES = {"ron": (ron_main, "RUNLOG"), "ron_latched": (ron_latched_main, "RUNLOG"),
           "chopper_start": (chopper_start_main, "RUNLOG"), "stress": (stress_main, "RAWFILE PROBES"),
           "caps": (caps_main, "RUNLOG"), "leak": (leak_main, "RUNLOG"),
           "divider": (divider_main, "RUNLOG"), "cdac": (cdac_main, "RUNLOG")}


def usage():
    return "usage: " + "; ".join(f"python3 -m gunwale.bench.measure {bench} {args}"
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
        sys.exit(f"gunwale.bench.measure: {e}")
