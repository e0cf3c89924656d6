"""The input impedance of the input chopper with its C_pf drive live and held, from
the zin bench's run (benches/zin.sp with benches/zin_stimulus.inc).

    python3 -m gunwale.bench.zin RUNLOG WAVEFILE

reads from the bench's run log its C_p lines (for side s = p, n and step r = a,
b: `cp_sr_x_v`, the step of V(INP) (V(INN)) at the cell's pin; `cp_sr_g_v`, the
step of V(VGP) (V(VGN)) there; `cp_sr_q_c`, the charge into the pin over the
step, (up - down) / 2; `cp_sr_i_a`, the step of the pin's settled current; step
a moves both plates of C_in and of C_fb with the pin, step b C_in's inner plate
alone; `cp_t_s`, how much longer the step sits in the up interval than in the
down one, halved) and its settings (`t_W_s`: the nominal start of window W, for
each of the eight windows of WINDOWS, named drive_sign_signal: drive on (the C_pf
drive live) or off (held at VDD/2), bridge offset pos (+100 mV) or neg, signal p
(+1 mV) or m (-1 mV); `periods`: whole chop periods per window; `vdd_v`: the
logic level, whose half is the threshold of the phases and the gate), each once;
and the chopped run's waveform (wrdata with a name line: time, gate, ph1g and ph2g
as the cell sees them, vpin = V(INP) - V(INN), qin = the charge into INP less the
charge into INN since the run's start, ngspice's own integral of I(INP) - I(INN)).
It prints

    boost          the worse (smaller) of boost_pos and boost_neg
    boost_pos      zin live / zin held, bridge offset +100 mV
    boost_neg      the same at -100 mV
    zin_on_kohm    zin with the drive live, at the sign behind boost
    zin_off_kohm   zin with the drive held, at that sign
    cp_pf          the larger of cp_xp_pf and cp_xn_pf
    cp_xp_pf       every capacitance at XP but C_in (C_pf included)
    cp_xn_pf       the same at XN
    i_dc_na        the DC current from INP to INN through the cell, the worse
                   (larger abs, signed) over the eight windows

and `# ...` comment lines naming the sign behind boost and the window behind
i_dc_na. zin = (vpin_p - vpin_m) / (iin_p - iin_m), iin the mean of I(INP) -
I(INN), between the +1 mV and -1 mV windows of one drive and sign: the impedance
from each input to the common mode, so that a plain chopped capacitor C per side
reads 1 / (4 f_chop C) (125 kohm at 200 kHz and 10 pF); iin's mean is over the
whole window, ungated (the bridge sees all of it), qin's change over the window
divided by its length; vpin's over the settled half of each half period, the
level that the cell samples (the whole window's mean would take off the charging
spikes' drop in the bridge's own resistance). C_p solves, per side, q_a - i_a
cp_t = C_p x_a + C_in (x_a - g_a) and q_b - i_b cp_t = C_p x_b + C_in (x_b - g_b):
a DC conductance at the pin is no capacitance.

Each window is `periods` whole chop periods, read from the waveform as
gunwale.bench.offset reads them: from the first rise of a phase at or after (its
nominal start - WINDOW_EARLY_S) to the rise of the same phase `periods` periods
later; then moved a quarter of a half period earlier, so that both ends fall where
the current has settled and no charging spike is cut. The settled half of a half
period runs from the midpoint between a gate's fall and the next gate's rise to
that rise; vpin's mean and idc, qin's change / 2 over the time, are taken over the
settled halves between the window's phase rises.

A log that lacks a line or prints one twice, a value that is not a finite
number, a waveform that is missing, garbled, not text, lacks a column, runs back
in time or does not cover a window, a phase or gate that leaves the rails by
more than RAIL_MARGIN of VDD, a window without whole periods or gate pulses,
windows that overlap, two windows of one drive and sign with the same mean
current, a held drive whose zin is not positive (a held input is passive), C_p
steps that do not determine C_p: each fails with a message and exit status 1.

Standard library only: signoff runs it with the system's python3.
"""

import bisect
import math
import sys

from .textfile import read_text
from .clocks import crossings
from . import offset

DRIVES = ("on", "off")
SIGNS = ("pos", "neg")
SIGNALS = ("p", "m")
# in the deck's order
WINDOWS = ("on_pos_p", "on_pos_m", "off_pos_m", "off_pos_p",
           "off_neg_p", "off_neg_m", "on_neg_m", "on_neg_p")
CP_LINES = ("cp_t_s",) + tuple(f"cp_{side}{step}_{name}" for side in "pn" for step in "ab"
                              for name in ("x_v", "g_v", "q_c", "i_a"))
SETTINGS = tuple(f"t_{w}_s" for w in WINDOWS) + ("periods", "vdd_v") + CP_LINES
COLUMNS = ("time", "gate", "ph1g", "ph2g", "vpin", "qin")
SIGN_MV = {"pos": "+100 mV", "neg": "-100 mV"}

class ZinError(ValueError):
    """A run log, a waveform or a window that zin cannot come from."""


def parse_settings(text):
    """{name: value} of the bench's setting lines, each once and checked."""
    return offset.read_settings(text, SETTINGS, ZinError)


def parse_wave(text, where="waveform"):
    """{column: [values]} of the bench's wrdata file, every column of COLUMNS present."""
    return offset.read_wave(text, COLUMNS, ZinError, where)


# --- the windows -------------------------------------------------------------------

def value_at(time, values, t):
    """values at time t, interpolated linearly; t inside the waveform."""
    if t < time[0] or t > time[-1]:
        raise ZinError(f"the waveform covers {time[0]:g} to {time[-1]:g} s, not {t:g} s")
    k = min(max(bisect.bisect_right(time, t) - 1, 0), len(time) - 2)
    t0, t1 = time[k], time[k + 1]
    if t1 == t0:
        return values[k + 1]
    return values[k] + (values[k + 1] - values[k]) * (t - t0) / (t1 - t0)


def window_means(wave, settings):
    """{window: {"iin": mean current over the whole window, "vpin": mean voltage over
    its settled halves, "idc": mean current over its settled halves / 2}} of the eight
    windows."""
    try:
        return _window_means(wave, settings)
    except offset.OffsetError as e:
        raise ZinError(str(e)) from None


def _window_means(wave, settings):
    vdd = settings["vdd_v"]
    threshold = vdd / 2
    periods = settings["periods"]
    time, qin = wave["time"], wave["qin"]
    first = min(settings[f"t_{w}_s"] for w in WINDOWS) - offset.WINDOW_EARLY_S
    start = bisect.bisect_left(time, first)
    for name in ("gate", "ph1g", "ph2g"):
        values = wave[name][start:] or [0.0]
        lo, hi = min(values), max(values)
        if lo < -offset.RAIL_MARGIN * vdd or hi > (1 + offset.RAIL_MARGIN) * vdd:
            raise ZinError(f"{name} runs from {lo:.4g} to {hi:.4g} V, beyond the rails of "
                           f"{vdd:g} V by more than half of it: an edge was stepped over")
    rises = {phase: [t for t, rising in crossings(time, wave[phase], threshold) if rising]
             for phase in ("ph1g", "ph2g")}
    gates = offset.high_intervals(time, wave["gate"], threshold)
    vpin = offset.Wave(time, wave["vpin"])

    def charge(a, b):
        return value_at(time, qin, b) - value_at(time, qin, a)

    spans = {}
    means = {}
    for w in WINDOWS:
        r0, r1 = offset.window_span(rises, settings[f"t_{w}_s"], periods)
        inside = sorted((a, b) for a, b in gates if b > r0 and a < r1)
        if len(inside) < 2 * periods:
            raise ZinError(f"window {w}: {len(inside)} gate pulses in {periods} chop periods")
        settled = [((b0 + a1) / 2, a1) for (a0, b0), (a1, b1) in zip(inside, inside[1:])
                   if a1 > b0]
        if len(settled) < 2 * periods - 1:
            raise ZinError(f"window {w}: {len(settled)} settled half periods")
        # the whole periods from a quarter of a half period before each rise: both ends
        # where the current has settled, so that no spike is cut
        shift = (r1 - r0) / (2 * periods) / 4
        span = (r0 - shift, r1 - shift)
        spans[w] = span
        settled_time = sum(b - a for a, b in settled)
        means[w] = {"iin": charge(*span) / (span[1] - span[0]),
                    "vpin": vpin.mean(settled),
                    "idc": sum(charge(a, b) for a, b in settled) / settled_time / 2}
    ordered = sorted(spans.items(), key=lambda item: item[1])
    for (w0, (a0, b0)), (w1, (a1, b1)) in zip(ordered, ordered[1:]):
        if a1 < b0:
            raise ZinError(f"windows {w0} and {w1} overlap ({a0:g} to {b0:g} s and "
                           f"{a1:g} to {b1:g} s)")
    return means


# --- the figures -------------------------------------------------------------------

def zin_ohm(means, drive, sign):
    """delta vpin / delta iin between the +1 mV and -1 mV windows of drive and sign."""
    p, m = means[f"{drive}_{sign}_p"], means[f"{drive}_{sign}_m"]
    di = p["iin"] - m["iin"]
    if di == 0:
        raise ZinError(f"windows {drive}_{sign}_p and _m draw the same mean current: no zin")
    return (p["vpin"] - m["vpin"]) / di


def c_parasitic(settings, side):
    """(C_p, C_in) of one side, in farad, from its steps a and b."""
    t = settings["cp_t_s"]
    x_a, g_a, q_a, i_a = (settings[f"cp_{side}a_{n}"] for n in ("x_v", "g_v", "q_c", "i_a"))
    x_b, g_b, q_b, i_b = (settings[f"cp_{side}b_{n}"] for n in ("x_v", "g_v", "q_c", "i_a"))
    q_a, q_b = q_a - i_a * t, q_b - i_b * t
    det = x_a * (x_b - g_b) - x_b * (x_a - g_a)
    if det == 0:
        raise ZinError(f"C_p steps of side {side}: steps a and b do not determine C_p and C_in")
    return (q_a * (x_b - g_b) - q_b * (x_a - g_a)) / det, (x_a * q_b - x_b * q_a) / det


def worse_boost(boost_pos, boost_neg):
    """The sign of the smaller boost; pos on a tie."""
    return "pos" if boost_pos <= boost_neg else "neg"


def zin_figures(settings, means):
    """({figure: value} of the module's docstring, in that order; [comment lines])."""
    zin = {(d, s): zin_ohm(means, d, s) for d in DRIVES for s in SIGNS}
    for s in SIGNS:
        if not zin[("off", s)] > 0:
            raise ZinError(f"zin with the drive held reads {zin[('off', s)]:.6g} ohm at "
                           f"{SIGN_MV[s]}: a held input is passive, the run is not what "
                           "the bench assumes")
    boost = {s: zin[("on", s)] / zin[("off", s)] for s in SIGNS}
    sign = worse_boost(boost["pos"], boost["neg"])
    cp_p, _ = c_parasitic(settings, "p")
    cp_n, _ = c_parasitic(settings, "n")
    idc = {w: means[w]["idc"] for w in WINDOWS}
    w_idc = WINDOWS[0]
    for w in WINDOWS[1:]:
        if abs(idc[w]) > abs(idc[w_idc]):
            w_idc = w
    figures = {
        "boost": boost[sign],
        "boost_pos": boost["pos"],
        "boost_neg": boost["neg"],
        "zin_on_kohm": zin[("on", sign)] * 1e-3,
        "zin_off_kohm": zin[("off", sign)] * 1e-3,
        "cp_pf": max(cp_p, cp_n) * 1e12,
        "cp_xp_pf": cp_p * 1e12,
        "cp_xn_pf": cp_n * 1e12,
        "i_dc_na": idc[w_idc] * 1e9,
    }
    comments = [
        f"# worst boost: bridge offset {SIGN_MV[sign]}",
        "# zin_kohm: " + ", ".join(f"{d} {s} {zin[(d, s)] * 1e-3:.6g}"
                                   for d in DRIVES for s in SIGNS),
        f"# worst i_dc: window {w_idc}",
    ]
    return figures, comments


def main(argv):
    if len(argv) != 2:
        raise ZinError("usage: python3 -m gunwale.bench.zin RUNLOG WAVEFILE")
    log, wavefile = argv
    settings = parse_settings(read_text(log, ZinError))
    wave = parse_wave(read_text(wavefile, ZinError, "a text waveform", strict=True), wavefile)
    figures, comments = zin_figures(settings, window_means(wave, settings))
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    for line in comments:
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ZinError as e:
        sys.exit(f"gunwale.bench.zin: {e}")
