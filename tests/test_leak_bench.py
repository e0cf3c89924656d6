"""The open-switch leakage benches and their post script (issue 10, item 1).

The decks (benches/leak.sp for hv_switch, the block's isolated nmos, and
benches/pmos_leak.sp for lib_hv_switch_pmos, both with benches/leak_stimulus.inc)
run in ngspice on
stand-ins whose open switches are resistors of known value (tests/cases/),
against a hand calculation, I = V / R; the worst-case picks are tried with
unequal values in both orders; logs that a figure cannot come from must fail.
A missing ngspice or kit fails, never skips.

Each stand-in conducts in both phases, but its far terminal sits at IN while
the switch is closed: a window that reached into the closed phase or into a
far terminal's step would read low by more than the 1 % allowed (19.5 ns of
the 1.95 us window).
"""

import re
from pathlib import Path

import pytest
from spice_kit import cached_runs, deck_body, figures_of, run_spice, spice_folder
from spice_kit import run_measure as _run_measure

from gunwale.bench import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "leak.sp"
PMOS_BENCH = ROOT / "benches" / "pmos_leak.sp"
STIMULUS = ROOT / "benches" / "leak_stimulus.inc"

DV_V = 0.22
# I = V / R within 1 %: catches a factor of two, a swapped sign or switch
TOLERANCE = 0.01

# Stand-in file: R (ohm) of switch A (IN to OA) and of switch B (IN to OB).
RESISTOR_STANDINS = {
    "leak_standin_22meg.spice": (22e6, 22e6),
    "leak_standin_a_high.spice": (22e6, 44e6),
    "leak_standin_b_high.spice": (44e6, 22e6),
}
# leak_standin_labels.spice, by hand (nA): I = dv x (1 + IN / 1 V) / R, R = R_p
# for dv > 0 and 2 R_p for dv < 0; R_p 22 Mohm on A, 33 Mohm on B.
LABELS_HAND_NA = {
    ("a", "p", "0"): 10.0, ("a", "n", "0"): -5.0, ("a", "p", "3"): 40.0, ("a", "n", "3"): -20.0,
    ("b", "p", "0"): 0.22 / 33e6 * 1e9, ("b", "n", "0"): -0.22 / 66e6 * 1e9,
    ("b", "p", "3"): 4 * 0.22 / 33e6 * 1e9, ("b", "n", "3"): -4 * 0.22 / 66e6 * 1e9,
}


def hand_na(r_a, r_b):
    """{key: nA} by hand for a resistor stand-in: +-0.22 V / R, either level."""
    values = {}
    for sw, sign, level in measure.LEAK_KEYS:
        r = r_a if sw == "a" else r_b
        values[(sw, sign, level)] = (DV_V if sign == "p" else -DV_V) / r * 1e9
    return values


def test_hand_values():
    assert hand_na(22e6, 44e6)[("a", "p", "0")] == pytest.approx(10.0, rel=1e-12)
    assert hand_na(22e6, 44e6)[("b", "n", "3")] == pytest.approx(-5.0, rel=1e-12)
    assert LABELS_HAND_NA[("b", "p", "3")] == pytest.approx(26.6667, rel=1e-5)
    # eight distinct magnitudes, so that a swapped label shows
    assert len({round(abs(v), 6) for v in LABELS_HAND_NA.values()}) == 8


def _standin_resistors(path):
    found = {}
    for line in path.read_text().splitlines():
        m = re.match(r"(R[AB])\s+IN\s+(O[AB])\s+([\d.]+)Meg\s*$", line)
        if m:
            found[m.group(1)] = (m.group(2), float(m.group(3)) * 1e6)
    return found


@pytest.mark.parametrize("name", sorted(RESISTOR_STANDINS))
def test_standin_files_match_the_hand_values(name):
    r_a, r_b = RESISTOR_STANDINS[name]
    assert _standin_resistors(CASES / name) == {"RA": ("OA", r_a), "RB": ("OB", r_b)}


def test_the_deck_sweeps_what_the_post_script_names():
    """dv +-0.22 V and IN 0 and 3.0 V in the stimulus, as measure.py labels them."""
    text = STIMULUS.read_text()
    assert re.findall(r"(?m)^\s*foreach\s+level\s+(.*?)\s*$", text) == ["0 3"]
    assert re.findall(r"(?m)^\s*foreach\s+dv\s+(.*?)\s*$", text) == ["0.22 -0.22"]
    assert measure.LEAK_DV_V == {"p": 0.22, "n": -0.22}
    assert measure.LEAK_LEVEL_V == {"0": 0.0, "3": 3.0}


@pytest.mark.parametrize("bench, cell", [(BENCH, "hv_switch"), (PMOS_BENCH, "lib_hv_switch_pmos")])
def test_each_deck_holds_its_cell_and_the_shared_stimulus(bench, cell):
    text = bench.read_text()
    assert re.findall(r"(?im)^\.include\s+(\S+)\s*$", text) == ["leak_stimulus.inc"]
    assert re.findall(r"(?im)^X\w+\s.*\s(\S+)\s*$", text) == [cell]


def run_bench(standin, folder, bench=BENCH, edit=None):
    """Run a leak deck on a stand-in as signoff would; (stdout, seconds).
    edit, if given, changes the deck's text (the stimulus included) first."""
    exe = spice_folder(folder, "the leak bench")
    body = deck_body(bench)
    stimulus = STIMULUS.read_text()
    if edit is not None:
        stimulus = edit(stimulus)
    (folder / "leak_stimulus.inc").write_text(stimulus)
    body = re.sub(r'(?m)^\.include "[^"]*leak_stimulus\.inc"$', ".include leak_stimulus.inc", body)
    deck = "\n".join([
        f"leak bench on {standin.name}",
        ".param vdd=1.08",
        ".temp 27",
        f".include {standin}",
        body,
    ])
    (folder / "leak.sp").write_text(deck)
    # one thread per run, as signoff's: ngspice's OpenMP default is two
    return run_spice(exe, folder, "leak.sp")


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    return cached_runs(tmp_path_factory, run_bench, CASES)


def run_measure(path):
    return _run_measure("leak", path)


def close(value, expected):
    return abs(value / expected - 1) <= TOLERANCE


def test_bench_prints_only_its_figures(bench_runs):
    stdout, _, _ = bench_runs("leak_standin_22meg.spice")
    names = [m.group(1) for m in re.finditer(r"^\s*(\w+)\s*=\s*[-+.\d]", stdout, re.MULTILINE)]
    assert sorted(names) == sorted(measure.leak_name(key) for key in measure.LEAK_KEYS)
    assert len(names) == 8


@pytest.mark.parametrize("name", sorted(RESISTOR_STANDINS))
def test_resistor_standin_reads_v_over_r(bench_runs, name, record_property):
    stdout, seconds, log = bench_runs(name)
    record_property("ngspice_seconds", round(seconds, 3))
    leak = measure.parse_leak(stdout)
    hand = hand_na(*RESISTOR_STANDINS[name])
    for key in measure.LEAK_KEYS:
        assert close(leak[key], hand[key]), (measure.leak_name(key), leak[key], hand[key])


def test_labels_standin_reads_each_figure_by_hand(bench_runs):
    """Eight distinct values: a swapped switch, sign or level shows."""
    stdout, _, log = bench_runs("leak_standin_labels.spice")
    leak = measure.parse_leak(stdout)
    for key, hand in LABELS_HAND_NA.items():
        assert close(leak[key], hand), (measure.leak_name(key), leak[key], hand)
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert close(figures["leak_max_na"], 40.0)
    assert close(figures["leak_p_max_na"], 40.0)
    assert close(figures["leak_n_max_na"], 20.0)
    assert "# worst: switch A, far terminal +0.22 V from IN, IN 3.0 V" in result.stdout
    assert "# worst n: switch A, far terminal -0.22 V from IN, IN 3.0 V" in result.stdout


@pytest.mark.parametrize("name, worse", [("leak_standin_a_high.spice", "A"),
                                         ("leak_standin_b_high.spice", "B")])
def test_unequal_standins_report_the_leakier(bench_runs, name, worse):
    _, _, log = bench_runs(name)
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert sorted(figures) == ["leak_max_na", "leak_n_max_na", "leak_p_max_na"]
    for value in figures.values():
        assert close(value, 10.0), figures
    assert f"# worst: switch {worse}, far terminal +0.22 V from IN, IN 0.0 V" in result.stdout
    assert f"# worst n: switch {worse}, far terminal -0.22 V from IN, IN 0.0 V" in result.stdout


def test_pmos_deck_reads_the_hand_values(tmp_path):
    """benches/pmos_leak.sp, the same stimulus, on the labels stand-in renamed."""
    text = (CASES / "leak_standin_labels.spice").read_text()
    assert text.count(".subckt hv_switch ") == 1
    standin = tmp_path / "pmos_leak_standin_labels.spice"
    standin.write_text(text.replace(".subckt hv_switch ", ".subckt lib_hv_switch_pmos "))
    stdout, _ = run_bench(standin, tmp_path / "run", PMOS_BENCH)
    leak = measure.parse_leak(stdout)
    for key, hand in LABELS_HAND_NA.items():
        assert close(leak[key], hand), (measure.leak_name(key), leak[key], hand)


def test_run_that_ends_before_the_window_fails(tmp_path):
    """A transient cut short of the windows prints no figure that the post script takes."""
    def shorten(text):
        assert text.count("tran 5n 15u 0 20n") == 1
        return text.replace("tran 5n 15u 0 20n", "tran 5n 14u 0 20n")
    stdout, _ = run_bench(CASES / "leak_standin_22meg.spice", tmp_path, edit=shorten)
    assert "run_ended_before_the_window" in stdout
    result = run_measure(tmp_path / "run.log")
    assert result.returncode != 0
    assert "gunwale.bench.measure:" in result.stderr and "leak_max_na" not in result.stdout


# the worst-of picks on synthetic figures, with unequal values in both orders
def _values(**given):
    values = {key: 1.0 if key[1] == "p" else -1.0 for key in measure.LEAK_KEYS}
    for name, value in given.items():
        sw, sign, level = name[0], name[1], name[2]
        values[(sw, sign, level)] = value
    return values


@pytest.mark.parametrize("first, second", [(("a", "p", "0"), ("b", "p", "3")),
                                           (("b", "p", "3"), ("a", "p", "0")),
                                           (("a", "n", "3"), ("b", "p", "0")),
                                           (("b", "p", "0"), ("a", "n", "3"))])
def test_leak_worst_picks_the_largest_abs_in_either_order(first, second):
    values = {key: 0.5 for key in measure.LEAK_KEYS}
    values[first] = -7.0
    values[second] = 3.0
    assert measure.leak_worst(values) == (first, -7.0)
    values[first], values[second] = 3.0, -7.0
    assert measure.leak_worst(values) == (second, -7.0)


@pytest.mark.parametrize("big", [10.0, -10.0])
def test_leak_worst_picks_by_magnitude_not_sign(big):
    values = {("a", "p", "0"): 5.0, ("b", "n", "3"): big}
    assert measure.leak_worst(values) == (("b", "n", "3"), big)
    values = {("a", "p", "0"): big, ("b", "n", "3"): 5.0}
    assert measure.leak_worst(values) == (("a", "p", "0"), big)


@pytest.mark.parametrize("bad", [{}, {("a", "p", "0"): float("nan")}, {("a", "p", "0"): float("inf")},
                                 {("a", "p", "0"): 0.0}, {("a", "p", "0"): "x"}])
def test_leak_worst_rejects(bad):
    with pytest.raises(ValueError):
        measure.leak_worst(bad)


def synthetic_log(values):
    """A run log as ngspice prints it, with some of its other lines."""
    lines = ["", "Circuit: * run at ff, 1.32 v, 125 c", "", "No. of Data Rows : 954"]
    for key in measure.LEAK_KEYS:
        lines.append(f"{measure.leak_name(key)} = {values[key]:g}")
        lines.append("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000")
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def _post(tmp_path, values):
    log = tmp_path / "run.log"
    log.write_text(synthetic_log(values), encoding="utf-8")
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    return figures_of(result.stdout), result.stdout


@pytest.mark.parametrize("p_worse", [True, False])
def test_each_sign_gets_its_own_worst(tmp_path, p_worse):
    """p: dv > 0, n: dv < 0; unequal in both orders, the worst of each sign on another switch
    and level."""
    p, n = (30.0, -12.0) if p_worse else (12.0, -30.0)
    figures, stdout = _post(tmp_path, _values(bp3=p, an0=n))
    assert figures == {"leak_max_na": 30.0, "leak_p_max_na": abs(p), "leak_n_max_na": abs(n)}
    assert "# worst p: switch B, far terminal +0.22 V from IN, IN 3.0 V: leak_b_p_in3_na" in stdout
    assert "# worst n: switch A, far terminal -0.22 V from IN, IN 0.0 V: leak_a_n_in0_na" in stdout
    worst = ("switch B, far terminal +0.22 V from IN, IN 3.0 V" if p_worse
             else "switch A, far terminal -0.22 V from IN, IN 0.0 V")
    assert f"# worst: {worst}" in stdout


@pytest.mark.parametrize("in3_worse", [True, False])
def test_the_worse_level_is_named(tmp_path, in3_worse):
    given = {"ap3": 9.0, "ap0": 4.0} if in3_worse else {"ap3": 4.0, "ap0": 9.0}
    figures, stdout = _post(tmp_path, _values(**given))
    assert figures["leak_max_na"] == 9.0
    level = "3.0" if in3_worse else "0.0"
    assert f"# worst: switch A, far terminal +0.22 V from IN, IN {level} V" in stdout


def test_a_negative_current_at_positive_dv_counts_by_magnitude(tmp_path):
    """A current that flows out of the far terminal is a leak too."""
    figures, stdout = _post(tmp_path, _values(bp0=-25.0))
    assert figures == {"leak_max_na": 25.0, "leak_p_max_na": 25.0, "leak_n_max_na": 1.0}
    assert "leak_b_p_in0_na = -25" in stdout


GOOD = synthetic_log(_values(ap3=2434.9, bn0=-4.5))


def test_good_synthetic_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(GOOD, encoding="utf-8")
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"leak_max_na": 2434.9, "leak_p_max_na": 2434.9,
                                         "leak_n_max_na": 4.5}


BAD_LOGS = {
    "garbled value": GOOD.replace("leak_a_p_in3_na = 2434.9", "leak_a_p_in3_na = 24#4.9"),
    "truncated line": GOOD.replace("leak_b_n_in0_na = -4.5", "leak_b_n_in0_na ="),
    "garbled bytes": GOOD[:120] + "\x00\x1b[2J\ufffd\ufffdleak_\x00" + GOOD[120:],
    "garbled bytes in a figure": GOOD.replace("leak_b_p_in0_na = 1", "leak_b_p_in0_na = 1\x00\x1b[2J"),
    "missing one figure": GOOD.replace("leak_b_p_in0_na = 1\n", ""),
    "missing every in3 figure": "\n".join(l for l in GOOD.splitlines() if "_in3_" not in l),
    "printed twice": GOOD + "leak_a_p_in0_na = 1\n",
    "printed twice, other value": GOOD + "leak_a_n_in3_na = -2\n",
    "nan": GOOD.replace("leak_a_n_in0_na = -1", "leak_a_n_in0_na = nan"),
    "infinite": GOOD.replace("leak_b_p_in3_na = 1", "leak_b_p_in3_na = inf"),
    "zero (meas past the run's end)": GOOD.replace("leak_a_p_in0_na = 1", "leak_a_p_in0_na = 0"),
    "window past the run's end": GOOD.replace("leak_a_p_in0_na = 1",
                                              "leak_a_p_in0_na = run_ended_before_the_window"),
    "unknown switch": GOOD + "leak_c_p_in0_na = 1\n",
    "unknown level": GOOD + "leak_a_p_in1_na = 1\n",
    "unknown sign": GOOD + "leak_a_x_in0_na = 1\n",
    "no unit": GOOD.replace("leak_a_p_in0_na = 1", "leak_a_p_in0 = 1"),
    "post script's own figure in the log": GOOD + "leak_max_na = 2434.9\n",
    "two values": GOOD.replace("leak_b_n_in3_na = -1", "leak_b_n_in3_na = -1 -2"),
    "no leak lines": "\nCircuit: * run at ff\nError: no such vector i(voa)\n",
    "empty": "",
    "blank lines only": "\n\n  \n",
}


@pytest.mark.parametrize("case", sorted(BAD_LOGS))
def test_bad_log_fails(tmp_path, case):
    assert BAD_LOGS[case] != GOOD
    log = tmp_path / "run.log"
    log.write_text(BAD_LOGS[case], encoding="utf-8")
    with pytest.raises(measure.MeasureError):
        measure.leak_figures(measure.read_log(log))
    result = run_measure(log)
    assert result.returncode != 0
    assert "gunwale.bench.measure:" in result.stderr
    assert "leak_max_na" not in result.stdout


def test_missing_log_fails(tmp_path):
    log = tmp_path / "absent" / "run.log"
    with pytest.raises(measure.MeasureError):
        measure.read_log(log)
    result = run_measure(log)
    assert result.returncode != 0
    assert "gunwale.bench.measure:" in result.stderr and "leak_max_na" not in result.stdout


def test_the_rows_of_both_cells():
    """Rows leak_max_na and leak_pmos_max_na: at most 13 nA, every corner at its own VDD."""
    import tomllib
    with open(ROOT / "signoff" / "bridge_input.toml", "rb") as f:
        config = tomllib.load(f)
    benches = {b["name"]: b for b in config["bench"]}
    assert benches["leak"]["cell"] == "hv_switch"
    assert benches["leak"]["deck"] == "benches/leak.sp"
    assert benches["pmos_leak"]["cell"] == "lib_hv_switch_pmos"
    assert benches["pmos_leak"]["deck"] == "benches/pmos_leak.sp"
    rows = {s["name"]: s for s in config["spec"] if s["figure"].split(".")[0] in benches
            and benches[s["figure"].split(".")[0]]["name"] in ("leak", "pmos_leak")}
    assert sorted(rows) == ["leak_max_na", "leak_pmos_max_na"]
    assert rows["leak_max_na"]["figure"] == "leak.leak_max_na"
    assert rows["leak_pmos_max_na"]["figure"] == "pmos_leak.leak_max_na"
    for row in rows.values():
        assert row["max"] == 13 and row["unit"] == "nA"
        assert not ({"at", "corners", "samples", "stretch", "min"} & set(row)), row
    assert "13 nA" in rows["leak_max_na"]["about"] and "3.7 kohm" in rows["leak_max_na"]["about"]
