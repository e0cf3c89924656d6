"""The amplifier model ccia_amp (Architecture of release 1, sections 2 and 8;
design review of release 1, R7).

The model is compiled by OpenVAF (build/osdi/ccia_amp.osdi when it is newer
than its source, else into the test's own folder) and run in ngspice, one
thread, on the decks in tests/cases/: DC gain against gm1 r1 gm2 r2 computed
from the parameters, output limits at VDD 1.08 and 1.32 V in both directions,
demodulator sign with ch high and low, input capacitance, bias resistance and
output common mode. Each check also runs on a broken model (no output limiter,
limits at the rails, demodulator inverted) and must reject it. A missing
openvaf or ngspice fails, never skips.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from spice_kit import amp_osdi, compile_model, tool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "benches" / "models" / "ccia_amp.va"

_PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+.\deE]+)", re.MULTILINE)
_FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def va_defaults(text):
    """{name: default} of the model's real parameters, as the source writes them."""
    return {name: float(value) for name, value in _PARAMETER.findall(text)}


DEFAULTS = va_defaults(MODEL.read_text())


def dc_gain(p):
    """By hand: first stage gm1 r1, second stage gm2 r2."""
    return p["gm1"] * p["r1"] * p["gm2"] * p["r2"]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return amp_osdi(tmp_path_factory.mktemp("osdi"))


def run_deck(text, folder, osdi_path, name="deck.sp"):
    """ngspice on the deck text, one thread, the model loaded by .spiceinit;
    {figure: value} of its `name = value` lines."""
    exe = tool("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi_path}'\n")
    proc = subprocess.run([exe, "-b", name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    errors = [l for l in (proc.stdout + proc.stderr).splitlines()
              if re.match(r"\s*error", l, re.IGNORECASE)]
    assert proc.returncode == 0 and not errors, (proc.returncode, errors[:5])
    return {m.group(1): float(m.group(2)) for m in _FIGURE.finditer(proc.stdout)}


def case(name, model_line=None, vdd=None):
    """A deck of tests/cases, with its .model line or VDD replaced if asked."""
    text = (CASES / name).read_text()
    if model_line is not None:
        assert text.count(".model ccia ccia_amp\n") == 1
        text = text.replace(".model ccia ccia_amp\n", model_line + "\n")
    if vdd is not None:
        assert text.count(".param vdd=1.08") == 1
        text = text.replace(".param vdd=1.08", f".param vdd={vdd}")
    return text


# --- the checks, each returning what is wrong (empty when right) -------------

# The limiter stops an overdriven output at most 2 mV short of its limit (the
# model's own figure) and lets it pass by none: 3 mV short and 0.5 mV past
# leave room for the knee and still catch limits at the rails, or none.
CLIP_SHORT_V = 3e-3
CLIP_PAST_V = 0.5e-3


def clip_problems(f, vdd, margin=0.15):
    high = vdd - margin
    low = margin
    problems = []
    for name in ("outp_pos_v", "outn_neg_v", "dc_max_v", "tran_max_v"):
        if not high - CLIP_SHORT_V <= f[name] <= high + CLIP_PAST_V:
            problems.append(f"{name} = {f[name]:.6f} V, not within {high:.3f} V "
                            f"-{CLIP_SHORT_V * 1e3:g}/+{CLIP_PAST_V * 1e3:g} mV")
    for name in ("outn_pos_v", "outp_neg_v", "dc_min_v", "tran_min_v"):
        if not low - CLIP_PAST_V <= f[name] <= low + CLIP_SHORT_V:
            problems.append(f"{name} = {f[name]:.6f} V, not within {low:.3f} V "
                            f"-{CLIP_PAST_V * 1e3:g}/+{CLIP_SHORT_V * 1e3:g} mV")
    return problems


# 20 nV in: A0 x 20 nV = 32 mV out, 16 mV each side, far inside the limits and
# the tanh of the first stage (1e-4 below linear at most)
DEMOD_VID = 20e-9
DEMOD_TOLERANCE = 1e-3


def demod_problems(f, a0):
    expected = {"vod_high_pos_v": a0 * DEMOD_VID, "vod_high_neg_v": -a0 * DEMOD_VID,
                "vod_low_pos_v": -a0 * DEMOD_VID, "vod_low_neg_v": a0 * DEMOD_VID}
    return [f"{name} = {f[name]:.6g} V, hand {value:.6g} V" for name, value in expected.items()
            if abs(f[name] / value - 1) > DEMOD_TOLERANCE]


# --- hand values -------------------------------------------------------------

def test_defaults_give_about_124_db():
    # 6.7 mS x 10 Mohm x 2 mS x 12 kohm = 1.608e6, 124.13 dB (paper: about 124 dB)
    a0 = dc_gain(DEFAULTS)
    assert a0 == pytest.approx(1.608e6, rel=1e-9)
    assert abs(20 * math.log10(a0) - 124) < 0.5
    assert DEFAULTS["cin"] == pytest.approx(1.3e-12)
    assert DEFAULTS["rb"] >= 250e6
    assert DEFAULTS["vmargin"] == pytest.approx(0.15)


def test_va_defaults_reads_the_source():
    assert va_defaults("    parameter real gm1 = 6.7e-3 from (0:inf);\n"
                       "    parameter real rb = 1e9 from [250e6:inf);\n") == {"gm1": 6.7e-3, "rb": 1e9}


# --- DC gain -------------------------------------------------------------------

# the defaults, r1 halved (-6 dB), gm2 and r2 doubled (+12 dB): each against
# gm1 r1 gm2 r2 of its own parameters, so a parameter the model ignores shows
GAIN_CASES = {
    "defaults": {},
    "r1_half": {"r1": 5e6},
    "gm2_r2_double": {"gm2": 4e-3, "r2": 24e3},
}


@pytest.mark.parametrize("label", sorted(GAIN_CASES))
def test_dc_gain_against_hand(osdi, tmp_path, label):
    params = dict(DEFAULTS, **GAIN_CASES[label])
    model_line = ".model ccia ccia_amp" + "".join(f" {k}={v:g}" for k, v in GAIN_CASES[label].items())
    f = run_deck(case("ccia_amp_open_loop.sp", model_line=model_line), tmp_path, osdi)
    a0 = dc_gain(params)
    print(f"{label}: a0_ac = {f['a0_ac']:.6g} ({20 * math.log10(f['a0_ac']):.3f} dB), "
          f"hand {a0:.6g} ({20 * math.log10(a0):.3f} dB)")
    # a 1 mHz point lies 5 decades below the dominant pole: |A| = A0 to 1e-10
    assert f["a0_ac"] == pytest.approx(a0, rel=1e-5)
    # the operating point at 10 nV reads the same gain, far inside the limits
    assert f["vod_op_v"] == pytest.approx(a0 * 10e-9, rel=1e-3)


def test_input_capacitance_bias_resistance_and_output_cm(osdi, tmp_path):
    f = run_deck(case("ccia_amp_open_loop.sp"), tmp_path, osdi)
    assert f["cin_f"] == pytest.approx(DEFAULTS["cin"], rel=1e-3)
    assert f["rb_ohm"] == pytest.approx(DEFAULTS["rb"], rel=1e-3)
    assert f["rb_ohm"] >= 250e6
    # CMFB loop gain gcm r1 gm2 r2 = 24000: 0.54 V / 24001 = 22 uV low
    assert abs(f["vocm_v"] - 1.08 / 2) < 0.1e-3


# --- output limits -------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_outputs_stop_short_of_the_rails(osdi, tmp_path, vdd):
    f = run_deck(case("ccia_amp_clip.sp", vdd=vdd), tmp_path, osdi)
    print({k: v for k, v in f.items()})
    assert clip_problems(f, vdd) == []


def test_clip_check_rejects_limits_at_the_rails(osdi, tmp_path):
    f = run_deck(case("ccia_amp_clip.sp", model_line=".model ccia ccia_amp vmargin=0"),
                 tmp_path, osdi)
    assert len(clip_problems(f, 1.08)) == 8


def test_clip_check_rejects_a_model_without_limiter(tmp_path):
    source = MODEL.read_text()
    broken = re.sub(r"^\s*I\(out[pn], vss\) <\+ `limiter\(.*\n", "", source, flags=re.MULTILINE)
    assert source.count("`limiter(V(out") == 2 and broken.count("`limiter(V(out") == 0
    osdi_broken = compile_model(broken, tmp_path / "osdi")
    f = run_deck(case("ccia_amp_clip.sp"), tmp_path / "run", osdi_broken)
    assert len(clip_problems(f, 1.08)) >= 4


# --- demodulator -----------------------------------------------------------------

def test_demodulator_sign_follows_ch(osdi, tmp_path):
    f = run_deck(case("ccia_amp_demod.sp"), tmp_path, osdi)
    print({k: v for k, v in f.items()})
    assert f["vod_high_pos_v"] > 0 and f["vod_low_pos_v"] < 0
    assert demod_problems(f, dc_gain(DEFAULTS)) == []


def test_demod_check_rejects_a_swapped_demodulator(tmp_path):
    source = MODEL.read_text()
    assert source.count("s = tanh(") == 1
    osdi_broken = compile_model(source.replace("s = tanh(", "s = -tanh("), tmp_path / "osdi")
    f = run_deck(case("ccia_amp_demod.sp"), tmp_path / "run", osdi_broken)
    assert len(demod_problems(f, dc_gain(DEFAULTS))) == 4
