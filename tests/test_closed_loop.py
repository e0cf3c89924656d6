"""The closed loop on plain capacitors and its post script (Architecture of
release 1, sections 6 and 8; design review of release 1, R4).

benches/closed_loop.sp runs in ngspice, one thread, with the amplifier model
ccia_amp compiled by OpenVAF (build/osdi/ccia_amp.osdi when it is newer than
its source, else into the test's own folder); gunwale.bench.loop takes the gated
means. The gain is checked against C_in / C_fb with the model's input
capacitance and finite gain, the injected offset against its hand value with
the chopping on (removed) and bypassed (kept); the same checks must reject the
bench with a chopper phase swapped, C_fb doubled or the output chopping
bypassed. One run is repeated ten times tighter (R4). Then gunwale.bench.loop on
its own: a case just past each of its limits, and garbled or missing input.
A missing openvaf or ngspice fails, never skips.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import pytest
from spice_kit import amp_osdi, tool

from gunwale.bench import loop

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "closed_loop.sp"
MODEL = ROOT / "benches" / "models" / "ccia_amp.va"

_PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+.\deE]+)", re.MULTILINE)
_FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# The bench as its .param lines draw it (test_bench_draws_the_hand_values)
C_IN = 10e-12
C_FB = 100e-15
VIN = 2e-3
VOS = 100e-6
# The model's defaults
MODEL_PARAMS = {name: float(value) for name, value in _PARAMETER.findall(MODEL.read_text())}
A0 = MODEL_PARAMS["gm1"] * MODEL_PARAMS["r1"] * MODEL_PARAMS["gm2"] * MODEL_PARAMS["r2"]
C_P = MODEL_PARAMS["cin"]

# By hand. Gain: C_in / (C_fb + (C_in + C_fb + C_p) / A0) = 100 / (1 + 114 / 1.608e6)
#   = 99.99291; C_p counts only through the finite gain.
HAND_GAIN = C_IN / (C_FB + (C_IN + C_FB + C_P) / A0)
# Offset, chopped: the output ripples by +-vos (C_in + C_fb) / C_fb and turns
#   at each edge, mean 0. Bypassed: the output keeps
#   vos (C_in + C_fb) / (C_fb + (C_in + C_fb + C_p) / A0), over the gain
#   vos (C_in + C_fb) / C_in = 101 uV; the model's C_p sits behind the source
#   and moves with it (with C_p in front of it, 114 uV).
HAND_VOS_BYPASS_UV = VOS * (C_IN + C_FB) / C_IN * 1e6

# Gated, the gain reads about 26 ppm high (the settling after each edge runs
# past the 100 ns gate), ungated within 1 ppm: 1e-3 catches a factor of two, a
# sign, and a C_fb off by 0.1 %.
GAIN_TOLERANCE = 1e-3
# 1 % of the injected offset; the bench reads about 0.001 uV
VOS_CHOPPED_MAX_UV = 1.0
# 1e-3 of 101 uV, against 114 uV with C_p on the wrong side of the source
VOS_BYPASS_TOLERANCE = 1e-3
# R4: ten times tighter must agree within a tenth of the 50 uV offset limit;
# the gain within a tenth of its own tolerance
TIGHT_VOS_UV = 5.0
TIGHT_GAIN = GAIN_TOLERANCE / 10

RUN_US = 2 * 60.0  # two transients of 60 us each


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return amp_osdi(tmp_path_factory.mktemp("osdi"))


def figures_of(text):
    return {m.group(1): float(m.group(2)) for m in _FIGURE.finditer(text)}


def run_bench(text, folder, osdi_path):
    """The deck and its post script in folder: ({deck figure}, {post figure}, CPU s)."""
    exe = tool("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "closed_loop.sp").write_text(text)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi_path}'\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run([exe, "-b", "closed_loop.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "run.log").write_text(proc.stdout)
    errors = [l for l in (proc.stdout + proc.stderr).splitlines()
              if re.match(r"\s*error", l, re.IGNORECASE)]
    assert proc.returncode == 0 and not errors, (proc.returncode, errors[:5])
    post = subprocess.run([sys.executable, "-m", "gunwale.bench.loop", str(folder / "run.log"),
                           str(folder / "closed_loop_chop.txt"),
                           str(folder / "closed_loop_bypass.txt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert post.returncode == 0, post.stderr
    return figures_of(proc.stdout), figures_of(post.stdout), cpu


def problems(deck, post):
    """What is wrong with a closed-loop run against the hand values."""
    found = []
    for name, gain in (("gain", post["gain"]), ("gain_ungated", deck["gain_ungated"])):
        if abs(gain / HAND_GAIN - 1) > GAIN_TOLERANCE:
            found.append(f"{name} = {gain:.7g}, hand {HAND_GAIN:.7g}")
    for name, vos in (("vos_uv", post["vos_uv"]), ("vos_ungated_uv", deck["vos_ungated_uv"])):
        if abs(vos) > VOS_CHOPPED_MAX_UV:
            found.append(f"{name} = {vos:.6g} uV, not removed")
    for name, vos in (("vos_bypass_uv", post["vos_bypass_uv"]),
                      ("vos_bypass_ungated_uv", deck["vos_bypass_ungated_uv"])):
        if abs(vos / HAND_VOS_BYPASS_UV - 1) > VOS_BYPASS_TOLERANCE:
            found.append(f"{name} = {vos:.6g} uV, hand {HAND_VOS_BYPASS_UV:.6g} uV")
    return found


@pytest.fixture(scope="module")
def bench_run(osdi, tmp_path_factory):
    return run_bench(BENCH.read_text(), tmp_path_factory.mktemp("closed_loop"), osdi)


def test_hand_values():
    assert A0 == pytest.approx(1.608e6, rel=1e-9)
    assert HAND_GAIN == pytest.approx(99.99291, abs=1e-5)
    assert HAND_VOS_BYPASS_UV == pytest.approx(101.0, rel=1e-12)


def test_bench_draws_the_hand_values():
    text = BENCH.read_text()
    assert re.search(r"^\.param cin=10p cfb=100f$", text, re.MULTILINE)
    assert re.search(r"^\.param vdd=1\.08 vin=2m vos=100u chop_out=1$", text, re.MULTILINE)
    # tight tolerances of its own (R4)
    options = re.search(r"^\.options (.*)$", text, re.MULTILINE).group(1)
    values = dict(item.split("=") for item in options.split())
    assert float(values["reltol"]) <= 1e-5 and float(values["chgtol"]) <= 1e-18


def test_closed_loop_against_hand(bench_run, record_property):
    deck, post, cpu = bench_run
    print(f"deck: {deck}\npost: {post}\nhand: gain {HAND_GAIN:.7g}, vos_bypass_uv "
          f"{HAND_VOS_BYPASS_UV:.6g}\nCPU {cpu:.3f} s for {RUN_US:g} us simulated: "
          f"{cpu / RUN_US:.5f} s/us")
    record_property("cpu_s_per_us", round(cpu / RUN_US, 6))
    assert deck["vin_v"] == pytest.approx(VIN, rel=1e-6)
    assert deck["vos_in_uv"] == pytest.approx(VOS * 1e6, rel=1e-6)
    assert problems(deck, post) == []


def test_gated_and_ungated_agree(bench_run):
    deck, post, _ = bench_run
    assert post["gain"] == pytest.approx(deck["gain_ungated"], rel=GAIN_TOLERANCE)
    assert abs(post["vos_uv"] - deck["vos_ungated_uv"]) < VOS_CHOPPED_MAX_UV
    assert post["vos_bypass_uv"] == pytest.approx(deck["vos_bypass_ungated_uv"],
                                                  rel=VOS_BYPASS_TOLERANCE)


def test_ten_times_tighter_agrees(bench_run, osdi, tmp_path):
    deck, post, _ = bench_run
    text = BENCH.read_text()
    line = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18"
    assert text.count(line) == 1
    tight = text.replace(line, ".options reltol=1e-7 abstol=1e-16 vntol=1e-10 chgtol=1e-19")
    deck_t, post_t, _ = run_bench(tight, tmp_path, osdi)
    assert post_t["gain"] == pytest.approx(post["gain"], rel=TIGHT_GAIN)
    assert abs(post_t["vos_uv"] - post["vos_uv"]) < TIGHT_VOS_UV
    assert abs(post_t["vos_bypass_uv"] - post["vos_bypass_uv"]) < TIGHT_VOS_UV


def _swap_phases(text, prefix, a, b, model):
    """The switches named prefix* on control a move to b and back."""
    pattern = re.compile(rf"^({prefix}\S+ \S+ \S+) ({a}|{b}) 0 {model}$", re.MULTILINE)
    swapped = pattern.sub(lambda m: f"{m.group(1)} {b if m.group(2) == a else a} 0 {model}", text)
    assert swapped != text and len(pattern.findall(text)) == 4
    return swapped


def _replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


MUTATIONS = {
    "demodulator_on_ph2": lambda t: _replace_once(
        t, "Bch chd 0 V = {chop_out} > 0.5 ? V(ph1)", "Bch chd 0 V = {chop_out} > 0.5 ? V(ph2)"),
    "input_chopper_swapped": lambda t: _swap_phases(t, "Sin", "ph1", "ph2", "sw_in"),
    "feedback_chopper_swapped": lambda t: _swap_phases(t, "Sfb", "fb1", "fb2", "sw_fb"),
    "cfb_doubled": lambda t: _replace_once(t, ".param cin=10p cfb=100f", ".param cin=10p cfb=200f"),
    "output_chopping_bypassed": lambda t: _replace_once(t, "chop_out=1", "chop_out=0"),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_checks_reject_a_broken_loop(osdi, tmp_path, name):
    deck, post, _ = run_bench(MUTATIONS[name](BENCH.read_text()), tmp_path, osdi)
    print(name, post)
    assert problems(deck, post) != []


# --- gunwale.bench.loop on its own ----------------------------------------------------

T = 5e-6
BEFORE = 10e-9
AFTER = 100e-9


def square(start, periods, levels, spike=1.0, t0=None, t1=None):
    """A waveform with level levels[k % 2] in half period k from start, a
    triangular spike of height `spike` inside each gate after an edge, and
    vertical steps at the edges; from t0 to t1 (default: the whole window)."""
    half = T / 2
    times, values = [], []
    for k in range(2 * periods):
        edge = start + k * half
        level = levels[k % 2]
        times += [edge, edge + AFTER / 2, edge + AFTER, edge + half - BEFORE, edge + half]
        values += [level, level + spike, level, level, level]
    if t0 is not None or t1 is not None:
        lo = times[0] if t0 is None else t0
        hi = times[-1] if t1 is None else t1
        kept_t, kept_v = [], []
        for k, t in enumerate(times):
            if lo <= t <= hi:
                kept_t.append(t)
                kept_v.append(values[k])
        if kept_t[0] > lo:
            kept_t.insert(0, lo)
            kept_v.insert(0, kept_v[0])
        if kept_t[-1] < hi:
            kept_t.append(hi)
            kept_v.append(kept_v[-1])
        times, values = kept_t, kept_v
    return times, values


def test_chop_mean_leaves_the_gates_out():
    times, values = square(0.0, 2, (0.3, 0.1), spike=5.0)
    # gated: the mean of the two levels, the spikes left out
    assert loop.chop_mean(times, values, 0.0, T, 2, BEFORE, AFTER) == pytest.approx(0.2, rel=1e-12)
    # ungated: each spike adds 5 V x 50 ns over a 2.5 us half period
    ungated = loop.chop_mean(times, values, 0.0, T, 2, 0.0, 0.0)
    assert ungated == pytest.approx(0.2 + 5.0 * AFTER / 2 / (T / 2), rel=1e-12)


@pytest.mark.parametrize("levels", [(0.3, 0.1), (0.1, 0.3)])
def test_chop_mean_weighs_both_halves_alike(levels):
    times, values = square(1e-6, 3, levels)
    assert loop.chop_mean(times, values, 1e-6, T, 3, BEFORE, AFTER) == pytest.approx(0.2, rel=1e-12)


def test_chop_mean_needs_the_window_covered():
    end = 2 * T - BEFORE
    # exactly to the last kept point: fine; a picosecond short: fails
    times, values = square(0.0, 2, (0.3, 0.1), t1=end)
    assert loop.chop_mean(times, values, 0.0, T, 2, BEFORE, AFTER) == pytest.approx(0.2)
    times, values = square(0.0, 2, (0.3, 0.1), t1=end - 1e-12)
    with pytest.raises(loop.LoopError, match="covers"):
        loop.chop_mean(times, values, 0.0, T, 2, BEFORE, AFTER)
    # from the first kept point: fine; a picosecond later: fails
    times, values = square(0.0, 2, (0.3, 0.1), t0=AFTER)
    assert loop.chop_mean(times, values, 0.0, T, 2, BEFORE, AFTER) == pytest.approx(0.2)
    times, values = square(0.0, 2, (0.3, 0.1), t0=AFTER + 1e-12)
    with pytest.raises(loop.LoopError, match="covers"):
        loop.chop_mean(times, values, 0.0, T, 2, BEFORE, AFTER)


def test_chop_mean_gate_limits():
    times, values = square(0.0, 1, (0.3, 0.1))
    half = T / 2
    # a gate that leaves a picosecond of each half period: fine; none: fails
    loop.chop_mean(times, values, 0.0, T, 1, half / 2, half / 2 - 1e-12)
    with pytest.raises(loop.LoopError, match="leaves nothing"):
        loop.chop_mean(times, values, 0.0, T, 1, half / 2, half / 2)
    loop.chop_mean(times, values, 0.0, T, 1, 0.0, 0.0)
    with pytest.raises(loop.LoopError, match="negative"):
        loop.chop_mean(times, values, 0.0, T, 1, -1e-12, AFTER)
    with pytest.raises(loop.LoopError, match="negative"):
        loop.chop_mean(times, values, 0.0, T, 1, BEFORE, -1e-12)


@pytest.mark.parametrize("periods, period", [(0, T), (1.5, T), (1, 0.0), (1, -T)])
def test_chop_mean_rejects_periods(periods, period):
    times, values = square(0.0, 2, (0.3, 0.1))
    with pytest.raises(loop.LoopError):
        loop.chop_mean(times, values, 0.0, period, periods, BEFORE, AFTER)


def wave_text(times, values):
    return " time            vod            \n" + "".join(
        f" {t:.8e}  {v:.8e} \n" for t, v in zip(times, values))


GOOD_WAVE = wave_text([0.0, 1e-6, 1e-6, 2e-6], [0.1, 0.2, 0.3, 0.4])


def test_parse_wave_reads_wrdata():
    # equal times (a step) are allowed
    assert loop.parse_wave(GOOD_WAVE) == ([0.0, 1e-6, 1e-6, 2e-6], [0.1, 0.2, 0.3, 0.4])


BAD_WAVES = {
    "empty": "",
    "blank": "\n\n",
    "no header": GOOD_WAVE.split("\n", 1)[1],
    "other vector": GOOD_WAVE.replace("vod", "v(vop)"),
    "garbled value": GOOD_WAVE.replace("2.00000000e-01", "2.0000#000e-01"),
    "nan": GOOD_WAVE.replace("2.00000000e-01", "nan"),
    "infinite": GOOD_WAVE.replace("2.00000000e-01", "inf"),
    "three fields": GOOD_WAVE.replace("2.00000000e-01", "2.00000000e-01 7"),
    "one field": GOOD_WAVE.replace("  2.00000000e-01", ""),
    "time runs back": wave_text([0.0, 2e-6, 1e-6], [0.1, 0.2, 0.3]),
    "one point": wave_text([0.0], [0.1]),
    "garbled bytes": GOOD_WAVE[:40] + "\x00\x1b[2J\ufffd" + GOOD_WAVE[40:],
}


@pytest.mark.parametrize("name", sorted(BAD_WAVES))
def test_parse_wave_rejects(name):
    with pytest.raises(loop.LoopError):
        loop.parse_wave(BAD_WAVES[name])


GOOD_LOG = """
Circuit: closed loop of the chopped ccia on plain capacitors
t_period_s = 5E-06
t_gain_s = 1E-05
t_offset_s = 4E-05
periods = 4
gate_before_s = 1E-08
gate_after_s = 1E-07
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vin_v = 0.002
vos_in_uv = 100
gain_ungated = 99.9929
"""


def test_parse_settings_reads_the_log():
    assert loop.parse_settings(GOOD_LOG) == {
        "t_period_s": 5e-6, "t_gain_s": 1e-5, "t_offset_s": 4e-5, "periods": 4,
        "gate_before_s": 1e-8, "gate_after_s": 1e-7, "vin_v": 0.002}


BAD_LOGS = {
    "missing period": GOOD_LOG.replace("t_period_s = 5E-06\n", ""),
    "missing vin": GOOD_LOG.replace("vin_v = 0.002\n", ""),
    "missing gate": GOOD_LOG.replace("gate_after_s = 1E-07\n", ""),
    "printed twice": GOOD_LOG + "t_gain_s = 1E-05\n",
    "garbled value": GOOD_LOG.replace("t_offset_s = 4E-05", "t_offset_s = 4E-0#"),
    "empty value": GOOD_LOG.replace("vin_v = 0.002", "vin_v = "),
    "nan": GOOD_LOG.replace("vin_v = 0.002", "vin_v = nan"),
    "no periods": GOOD_LOG.replace("periods = 4", "periods = 0"),
    "half a period": GOOD_LOG.replace("periods = 4", "periods = 2.5"),
    "no period length": GOOD_LOG.replace("t_period_s = 5E-06", "t_period_s = 0"),
    "no input": GOOD_LOG.replace("vin_v = 0.002", "vin_v = 0"),
    "empty": "",
}


@pytest.mark.parametrize("name", sorted(BAD_LOGS))
def test_parse_settings_rejects(name):
    with pytest.raises(loop.LoopError):
        loop.parse_settings(BAD_LOGS[name])


def synthetic_run(folder, gain, vos_v, bypass_vos_v):
    """A run log and two waveforms of a loop with the given gain and offsets."""
    settings = loop.parse_settings(GOOD_LOG)
    n = settings["periods"]

    def wave(offset_out, ripple):
        # gain window at 10 us, offset window at 40 us, each n periods long
        t_a, v_a = square(10e-6, n, (gain * VIN + ripple, gain * VIN - ripple))
        t_b, v_b = square(40e-6, n, (gain * VIN + offset_out + ripple,
                                     gain * VIN + offset_out - ripple))
        return wave_text(t_a + t_b, v_a + v_b)

    (folder / "run.log").write_text(GOOD_LOG)
    (folder / "chop.txt").write_text(wave(gain * vos_v, 0.01))
    (folder / "bypass.txt").write_text(wave(gain * bypass_vos_v, 0.2))
    return [str(folder / name) for name in ("run.log", "chop.txt", "bypass.txt")]


def run_loop(args):
    return subprocess.run([sys.executable, "-m", "gunwale.bench.loop", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("gain, vos_v, bypass_vos_v", [(100.0, 0.0, 101e-6),
                                                        (-100.0, 3e-6, -101e-6)])
def test_loop_main_prints_the_figures(tmp_path, gain, vos_v, bypass_vos_v):
    result = run_loop(synthetic_run(tmp_path, gain, vos_v, bypass_vos_v))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["gain", "vos_uv", "vos_bypass_uv"]
    assert figures["gain"] == pytest.approx(gain, rel=1e-6)
    assert figures["vos_uv"] == pytest.approx(vos_v * 1e6, abs=1e-6)
    assert figures["vos_bypass_uv"] == pytest.approx(bypass_vos_v * 1e6, rel=1e-6)


@pytest.mark.parametrize("broken", ["missing log", "missing waveform", "empty waveform",
                                    "short waveform", "too few arguments"])
def test_loop_main_fails_on_missing_input(tmp_path, broken):
    args = synthetic_run(tmp_path, 100.0, 0.0, 101e-6)
    if broken == "missing log":
        os.remove(args[0])
    elif broken == "missing waveform":
        os.remove(args[2])
    elif broken == "empty waveform":
        Path(args[1]).write_text("")
    elif broken == "short waveform":
        # the offset window's last period cut away
        lines = Path(args[1]).read_text().splitlines(keepends=True)
        Path(args[1]).write_text("".join(lines[:-5]))
    else:
        args = args[:2]
    result = run_loop(args)
    assert result.returncode == 1
    assert result.stderr.startswith("gunwale.bench.loop: ")
    assert "gain =" not in result.stdout
