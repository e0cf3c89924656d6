"""The open-switch leakage margin study (studies/hv_switch_leak_margin.sh): its two
decks on stand-ins with hand values, and its summary's crossings and log checks.

- hv_switch_leak_dv.sp on resistor stand-ins (tests/cases/leak_standin_*.spice):
  every point reads dv / R, and 13 nA is reached at 13 nA x 22 Mohm = 0.286 V on
  a 22 Mohm switch, never within 0.30 V on a 44 Mohm one.
- hv_switch_leak_gate.sp on a behavioural device, I = V(OA, IN) / 22 Mohm x
  exp(-|gate beyond IN| / 0.1 V) on the side the deck must hold the gate:
  10 nA at vg = 0, under 1.3 nA from vg = 0.1 V x ln(10 / 1.3) = 0.2040 V; a gate
  held on the wrong side would raise the current instead.
A missing ngspice fails, never skips.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from spice_kit import spice_folder

ROOT = Path(__file__).resolve().parent.parent
STUDIES = ROOT / "studies"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(STUDIES))
import hv_switch_leak_margin as study  # noqa: E402

SUMMARY = STUDIES / "hv_switch_leak_margin.py"


def run_deck(folder, deck, files):
    exe = spice_folder(folder, "the leak margin study")
    (folder / "run.sp").write_text((STUDIES / deck).read_text())
    for name, text in files.items():
        (folder / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=300)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    errors = [l for l in log.splitlines() if re.match(r"\s*error", l, re.IGNORECASE)]
    assert proc.returncode == 0 and not errors, (proc.returncode, errors[:5])
    return log


def summary(*args):
    return subprocess.run([sys.executable, str(SUMMARY), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


CORNER = ".param vdd=1.08\n.temp 27\n"


@pytest.fixture(scope="module")
def dv_runs(tmp_path_factory):
    runs = {}
    for name in ("leak_standin_22meg.spice", "leak_standin_a_high.spice"):
        folder = tmp_path_factory.mktemp(name.replace(".spice", ""))
        log = run_deck(folder, "hv_switch_leak_dv.sp",
                       {"corner.inc": CORNER, "cell.spice": (CASES / name).read_text(),
                        "xdut.inc": "Xdut in oa ob ph1 ph2 vdd 0 hv_switch\n"})
        runs[name] = (log, folder / "run.log")
    return runs


@pytest.mark.parametrize("name, r_a, r_b", [("leak_standin_22meg.spice", 22e6, 22e6),
                                            ("leak_standin_a_high.spice", 22e6, 44e6)])
def test_dv_deck_reads_v_over_r(dv_runs, name, r_a, r_b):
    sweep = study.parse_log(dv_runs[name][0], "dv")
    for dv, (ia, ib) in sweep.items():
        assert ia == pytest.approx(dv / r_a * 1e9, rel=0.01), dv
        assert ib == pytest.approx(dv / r_b * 1e9, rel=0.01), dv


def test_dv_summary_finds_the_crossing_of_each_switch(dv_runs):
    result = summary(13, f"dv:standin:tt={dv_runs['leak_standin_a_high.spice'][1]}")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    a, b = lines
    assert a.startswith("standin tt switch A: I(dv +0.22 V) = 10 nA, I(dv -0.22 V) = -10 nA")
    m = re.findall(r"reaches 13 nA at ([-+]\d\.\d{4}) V", a)
    # linear I(dv) interpolated in log between 0.28 and 0.29 V: within 0.5 mV of 0.286 V
    assert [abs(float(x)) for x in m] == [pytest.approx(0.286, abs=5e-4)] * 2
    assert float(m[0]) > 0 > float(m[1])
    assert b.startswith("standin tt switch B: I(dv +0.22 V) = 5 nA")
    assert "dv +: under 13 nA up to +0.30 V" in b and "dv -: under 13 nA up to -0.30 V" in b


# the behavioural device of the gate deck, for each side
GATE_DEVICE = {
    1: "BMA OA IN I = V(OA,IN) / 22e6 * exp(-V(GA,IN) / 0.1)\n",
    -1: "BMA OA IN I = V(OA,IN) / 22e6 * exp(V(GA,IN) / 0.1)\n",
}


@pytest.mark.parametrize("gside", [1, -1])
def test_gate_deck_holds_the_gate_on_the_conducting_side(tmp_path, gside):
    log = run_deck(tmp_path, "hv_switch_leak_gate.sp",
                   {"corner.inc": CORNER, "gside.inc": f".param gside={gside}\n",
                    "device.inc": GATE_DEVICE[gside]})
    sweep = study.parse_log(log, "gate")
    for vg, i_na in sweep.items():
        assert i_na == pytest.approx(gside * 10.0 * math.exp(-vg / 0.1), rel=0.01), vg
    result = summary(13, f"gate:standin:tt={tmp_path / 'run.log'}")
    assert result.returncode == 0, result.stderr
    assert f"vg 0.1 V: {gside * 3.679:.4g} nA" in result.stdout
    assert "under 13 nA already at vg 0" in result.stdout
    m = re.search(r"under 1.3 nA from vg (\d\.\d{4}) V", result.stdout)
    assert m and float(m.group(1)) == pytest.approx(0.1 * math.log(10 / 1.3), abs=1e-3)


@pytest.mark.parametrize("scale", [0.05, 0.08])
def test_crossing_of_an_exponential_is_exact(scale):
    rising = [(x, math.exp(x / scale)) for x in (0.01 * k for k in range(1, 31))]
    x, up = study.crossing(rising, 13)
    assert up and x == pytest.approx(scale * math.log(13), rel=1e-9)
    falling = [(x, -100 * math.exp(-x / scale)) for x in (0.05 * k for k in range(0, 11))]
    x, up = study.crossing(falling, 13)
    assert not up and x == pytest.approx(scale * math.log(100 / 13), rel=1e-9)


def test_crossing_none_and_bad_input():
    assert study.crossing([(0.01, 1.0), (0.02, 2.0)], 13) is None
    with pytest.raises(study.StudyError):
        study.crossing([], 13)
    with pytest.raises(study.StudyError):
        study.crossing([(0.01, 1.0)], 0)


def good_dv_log():
    return "\n".join(["Circuit: open-switch leakage"]
                     + [f"sweep {dv:g} {dv / 22e6 * 1e9:g} {dv / 44e6 * 1e9:g}"
                        for dv in study.DV_STEPS]) + "\n"


BAD_DV_LOGS = {
    "missing point": good_dv_log().replace("sweep 0.22 10 5\n", ""),
    "printed twice": good_dv_log() + "sweep 0.22 10 5\n",
    "garbled value": good_dv_log().replace("sweep 0.22 10 5", "sweep 0.22 1#0 5"),
    "nan": good_dv_log().replace("sweep 0.22 10 5", "sweep 0.22 nan 5"),
    "one value": good_dv_log().replace("sweep 0.22 10 5", "sweep 0.22 10"),
    "off the sweep": good_dv_log() + "sweep 0.225 10 5\n",
    "error line": good_dv_log() + "Error: no such vector i(voa)\n",
    "empty": "",
}


def test_good_dv_log_parses():
    sweep = study.parse_log(good_dv_log(), "dv")
    assert len(sweep) == 60 and sweep[0.22] == (10.0, 5.0)


@pytest.mark.parametrize("case", sorted(BAD_DV_LOGS))
def test_bad_dv_log_fails(tmp_path, case):
    assert BAD_DV_LOGS[case] != good_dv_log()
    with pytest.raises(study.StudyError):
        study.parse_log(BAD_DV_LOGS[case], "dv")
    log = tmp_path / "run.log"
    log.write_text(BAD_DV_LOGS[case])
    result = summary(13, f"dv:x:tt={log}")
    assert result.returncode != 0 and "hv_switch_leak_margin:" in result.stderr
    assert "reaches" not in result.stdout


def test_missing_log_and_bad_case_fail(tmp_path):
    result = summary(13, f"dv:x:tt={tmp_path / 'absent.log'}")
    assert result.returncode != 0 and "cannot read" in result.stderr
    log = tmp_path / "run.log"
    log.write_text(good_dv_log())
    for args in ([13, f"dc:x:tt={log}"], [13, f"dv:x={log}"], [0, f"dv:x:tt={log}"], [13]):
        assert summary(*args).returncode != 0, args


def test_dv_deck_has_the_bench_clocks_sources_and_windows():
    """The study's method is the bench's: the same sources and windows."""
    bench = (ROOT / "benches" / "leak_stimulus.inc").read_text()
    deck = (STUDIES / "hv_switch_leak_dv.sp").read_text()

    def lines(text, pattern):
        return re.findall(pattern, text, re.MULTILINE)
    for pattern in (r"^V(?:ph1|ph2|dd) .*$", r"^Vo[ab] o[ab] in PULSE\(0 \S+ (\S+ 10n 10n 2.49u 5u)\)$",
                    r"^\s*alter @vo[ab]\[pulse\] = \[ 0 \S+ (.*) \]$", r"^\s*(tran .*)$"):
        assert lines(deck, pattern) == lines(bench, pattern) and lines(deck, pattern), pattern
    windows = re.findall(r"let t([ab][12]) = (\S+)", bench)
    assert dict(windows) == {"a1": "13.00u", "a2": "14.95u", "b1": "10.50u", "b2": "12.45u"}
    assert "avg ia from=13.00u to=14.95u" in deck and "avg ib from=10.50u to=12.45u" in deck
