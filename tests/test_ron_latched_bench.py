"""The start benches of issue 24 and their post script.

benches/ron_latched.sp (hv_switch from the latched start) and
benches/chopper_start.sp (input_chopper after the clocks start from rest) run in
ngspice on stand-ins of plain rppd resistors of known, unequal value
each behind an ideal switch closed in its phase (tests/cases/), against the
hand calculation of tests/test_ron_bench.py: each switch must read its own
resistor, so that a swapped far terminal, phase or copy fails. The post script's worst is tried with each of the four figures the
greatest, in both orders; logs that a figure cannot come from must fail. Both
decks may probe only the inner nodes that hv_switch has today, so that they
hold for the repaired cell. A missing ngspice or kit fails, never skips.
"""

import math
import re
import tomllib
from pathlib import Path

import pytest
from spice_kit import deck_body, figures_of, run_spice, spice_folder
from spice_kit import run_measure as _run_measure

from gunwale.bench import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "bridge_input.toml"
LATCHED_BENCH = ROOT / "benches" / "ron_latched.sp"
START_BENCH = ROOT / "benches" / "chopper_start.sp"

LATCHED_NAMES = ("ron_a_in0", "ron_b_in0", "ron_a_in3", "ron_b_in3")
START_NAMES = ("ron_a_p", "ron_b_p", "ron_a_n", "ron_b_n")
MODES = {"ron_latched": LATCHED_NAMES, "chopper_start": START_NAMES}

# hv_switch's inner nodes that exist today; a repair may add others, which the
# benches must not probe
HV_SWITCH_NODES = {"ga", "gb", "ra", "rb", "wa", "wb", "da", "db", "pa", "pb", "xa", "xb",
                   "ka", "kb", "nka", "nkb", "ng"}

# By hand, as in tests/test_ron_bench.py: an rppd stand-in at the typical res corner,
# R = rsh x L / W + 2 x rzspec / W (rsh 260 ohm per square, section res_typ of the
# kit's cornerRES.lib; rzspec 35e-6 ohm m, subcircuit rppd of resistors_mod.lib);
# the kit's 12 nm of extra width is left out (about 1 % at W 1 um). Each stand-in's
# switch is an ideal one, closed in its phase, that adds 1 ohm.
RSH_RPPD = 260.0
RZSPEC_RPPD = 35e-6
# 5 %: catches a factor of two, a wrong current or a swapped switch
TOLERANCE = 0.05


def rppd_ohm(w, l):
    return RSH_RPPD * l / w + 2 * RZSPEC_RPPD / w


def close(value, expected):
    return abs(value / expected - 1) <= TOLERANCE


LATCHED_STANDINS = {
    "ron_latched_standin_a_high.spice": (rppd_ohm(1e-6, 3e-6) + 1, rppd_ohm(1e-6, 1.5e-6) + 1),
    "ron_latched_standin_b_high.spice": (rppd_ohm(1e-6, 1.5e-6) + 1, rppd_ohm(1e-6, 3e-6) + 1),
}
START_STANDIN = "chopper_start_standin.spice"
START_HAND = {"ron_a_p": rppd_ohm(1e-6, 1.5e-6) + 1, "ron_b_p": rppd_ohm(1e-6, 2e-6) + 1,
              "ron_a_n": rppd_ohm(1e-6, 3e-6) + 1, "ron_b_n": rppd_ohm(1e-6, 2.5e-6) + 1}


def test_hand_values():
    assert LATCHED_STANDINS["ron_latched_standin_a_high.spice"] == pytest.approx((851.0, 461.0))
    assert START_HAND == pytest.approx({"ron_a_p": 461.0, "ron_b_p": 591.0,
                                        "ron_a_n": 851.0, "ron_b_n": 721.0})


# --- the decks as written ---------------------------------------------------------

def probed_nodes(deck):
    """{instance: set of inner nodes} that a deck names as INSTANCE.node."""
    found = {}
    for instance, node in re.findall(r"(?i)\b(xdut\w*)\.(\w+)", deck.read_text()):
        found.setdefault(instance.lower(), set()).add(node.lower())
    return found


def test_latched_deck_probes_only_todays_nodes():
    found = probed_nodes(LATCHED_BENCH)
    assert set(found) == {"xdut0", "xdut3"}
    for instance, nodes in found.items():
        assert nodes <= HV_SWITCH_NODES, (instance, nodes - HV_SWITCH_NODES)
        # the whole latched start, in both copies
        assert nodes == HV_SWITCH_NODES, (instance, HV_SWITCH_NODES - nodes)


def test_start_deck_probes_only_todays_nodes():
    nodes = probed_nodes(START_BENCH)["xdut"]
    cells = {n for n in nodes if n not in ("xp", "xn")}
    allowed = {f"{side}_{n}" for side in "pn" for n in HV_SWITCH_NODES}
    assert cells <= allowed, cells - allowed
    assert {"xp", "xn"} <= nodes


def ic_values(deck):
    """{node: expression} of the deck's .ic lines."""
    values = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".ic"):
            for node, value in re.findall(r"v\(([\w.]+)\)\s*=\s*(\S+)", line):
                assert node.lower() not in values, f"{node} set twice"
                values[node.lower()] = value
    return values


def test_latched_start_is_the_recorded_state():
    ic = ic_values(LATCHED_BENCH)
    relative = {"ga": 0.81, "gb": -0.01, "ra": 0, "rb": -0.01, "wa": 0, "wb": -0.53}
    absolute = {"da": 0, "db": 2.04, "pa": 1.08, "pb": 2.04, "xa": 0, "xb": 1.08,
                "ka": 0, "kb": 1.08, "nka": 1.08, "nkb": 0, "ng": 0}
    for node, value in relative.items():
        assert float(ic[f"xdut0.{node}"]) == value
        expected = "{vin3}" if value == 0 else f"{{vin3{value:+g}}}"
        assert ic[f"xdut3.{node}"] == expected, node
    for node, value in absolute.items():
        assert float(ic[f"xdut0.{node}"]) == value and float(ic[f"xdut3.{node}"]) == value
    assert re.search(r"(?m)^\.param vin3=3\.0$", LATCHED_BENCH.read_text())


def test_start_deck_starts_gates_and_far_nodes_at_zero():
    ic = ic_values(START_BENCH)
    want = {f"xdut.{side}_{n}" for side in "pn" for n in ("ga", "gb", "ra", "rb", "wa", "wb")}
    assert set(ic) == want | {"xdut.xp", "xdut.xn"}
    assert all(float(v) == 0 for v in ic.values())


def phase_edges(deck):
    """{source: (v1, v2, delay, rise, fall, width, period)} of the raw phase pulses, in us."""
    out = {}
    for name, args in re.findall(r"(?im)^(Vph[12]raw)\s+\S+\s+0\s+PULSE\(([^)]*)\)", deck.read_text()):
        words = args.split()
        scale = {"u": 1.0, "p": 1e-6, "n": 1e-3}
        times = [float(w[:-1]) * scale[w[-1]] for w in words[2:]]
        out[name.lower()] = (words[0], words[1], *times)
    return out


@pytest.mark.parametrize("deck, first_ph2_fall, ph1_rise", [
    (LATCHED_BENCH, 1.234375, 1.265625), (START_BENCH, None, 0.5)])
def test_phases_leave_the_generators_gap(deck, first_ph2_fall, ph1_rise):
    """31.25 ns with neither raw phase high, between the edges' midpoints, each
    phase high 2.46875 us, period 5 us."""
    edges = phase_edges(deck)
    v1, v2, delay, rise, fall, width, period = edges["vph1raw"]
    assert (v1, v2) == ("0", "{vdd}") and period == 5.0
    assert rise == pytest.approx(0.0002) and fall == pytest.approx(0.0002)
    assert delay == pytest.approx(ph1_rise)
    ph1_high = (delay + rise / 2, delay + rise + width + fall / 2)
    assert ph1_high[1] - ph1_high[0] == pytest.approx(2.46875)
    v1, v2, delay, rise, fall, width, period = edges["vph2raw"]
    assert period == 5.0
    assert rise == pytest.approx(0.0002) and fall == pytest.approx(0.0002)
    if first_ph2_fall is None:
        # from rest: PH2 low until its first rise
        assert (v1, v2) == ("0", "{vdd}")
        ph2_high = (delay + rise / 2, delay + rise + width + fall / 2)
    else:
        # t = 0 in PH2: it starts high, falls, and is low for PW plus one edge
        assert (v1, v2) == ("{vdd}", "0") and delay == pytest.approx(first_ph2_fall)
        ph2_high = (delay + rise + width + fall / 2, delay + 5.0 + rise / 2)
    assert ph2_high[1] - ph2_high[0] == pytest.approx(2.46875)
    assert ph2_high[0] - ph1_high[1] == pytest.approx(0.03125)
    assert ph1_high[0] + 5.0 - ph2_high[1] == pytest.approx(0.03125)


@pytest.mark.parametrize("deck", [LATCHED_BENCH, START_BENCH])
def test_phases_through_the_kits_buffer(deck):
    text = deck.read_text()
    assert re.findall(r"(?im)^\.include\s+(\S+)\s*$", text) == ["sg13g2_stdcell.spice"]
    for phase in ("ph1", "ph2"):
        assert re.search(rf"(?im)^Xbuf_{phase}\s+{phase}\s+{phase}_raw\s+vdd\s+0\s+sg13g2_buf_4\s*$", text)
        assert re.search(rf"(?im)^Cwire_{phase}\s+{phase}\s+0\s+50f\s*$", text)


# --- the decks on stand-ins ----------------------------------------------------------

def run_deck(bench, standin, folder, params=()):
    """Run a start deck on a stand-in as signoff would, typical corners, with
    signoff's .param lines of a row's `at` after the deck's; (stdout, seconds)."""
    exe = spice_folder(folder, f"bench {bench.name}")
    body = re.sub(r"(?m)^\.end\s*\Z", "", deck_body(bench).rstrip() + "\n")
    deck = "\n".join([
        f"{bench.stem} on {standin.name}",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".param vdd=1.08",
        ".temp 27",
        f".include {standin}",
        body,
        *(f".param {name}={value}" for name, value in params),
        ".end",
    ])
    (folder / "deck.sp").write_text(deck)
    stdout, seconds = run_spice(exe, folder, "deck.sp", f"bench {bench.name}")
    # every .ic found its node in the stand-in, and no measure failed
    assert "IC on non-existent node" not in stdout and "failed" not in stdout.lower(), stdout[-2000:]
    return stdout, seconds


@pytest.mark.parametrize("name", sorted(LATCHED_STANDINS))
def test_latched_deck_reads_each_switch(tmp_path, name, record_property):
    stdout, seconds = run_deck(LATCHED_BENCH, CASES / name, tmp_path / "run")
    record_property("ngspice_seconds", round(seconds, 3))
    values = measure.parse_ron_set(stdout, LATCHED_NAMES)
    hand_a, hand_b = LATCHED_STANDINS[name]
    for level in ("in0", "in3"):
        assert close(values[f"ron_a_{level}"], hand_a), values
        assert close(values[f"ron_b_{level}"], hand_b), values
    figures = figures_of(stdout)
    # the gates of the stand-in sit on IN: 0 V relative to it, in both copies
    gates = {k: v for k, v in figures.items() if re.fullmatch(r"g[ab]_in[03]_ph[12]_v", k)}
    assert len(gates) == 8 and all(abs(v) < 1e-3 for v in gates.values()), gates
    result = run_measure("ron_latched", tmp_path / "run" / "run.log")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["ron_max_ohm"] == pytest.approx(max(values.values()), rel=1e-5)
    assert close(figures_of(result.stdout)["ron_max_ohm"], 851.0)


def test_start_deck_measures_the_third_period():
    assert re.findall(r"(?m)^\.param meas_period=(\S+)$", START_BENCH.read_text()) == ["3"]


@pytest.mark.parametrize("period", [None, 4])
def test_start_deck_reads_each_switch(tmp_path, period):
    """The row's run (the third period), and a later period as signoff's
    --at meas_period=N sets it: windows and current move together."""
    params = [] if period is None else [("meas_period", period)]
    stdout, _ = run_deck(START_BENCH, CASES / START_STANDIN, tmp_path / "run", params)
    t_ph1 = 0.5e-6 + ((period or 3) - 1) * 5e-6
    windows = re.findall(r"(?m)^(drop_\w+)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)",
                         (tmp_path / "run" / "ron_meas.log").read_text())
    assert len(windows) == 4, windows
    for name, start, end in windows:
        offset = 0.78e-6 if "_a_" in name else 3.28e-6
        assert float(start) == pytest.approx(t_ph1 + offset, abs=1e-9), (name, start)
        assert float(end) == pytest.approx(t_ph1 + offset + 0.45e-6, abs=3e-9), (name, end)
    values = measure.parse_ron_set(stdout, START_NAMES)
    for name, hand in START_HAND.items():
        assert close(values[name], hand), (name, values[name], hand)
    result = run_measure("chopper_start", tmp_path / "run" / "run.log")
    assert result.returncode == 0, result.stderr
    assert close(figures_of(result.stdout)["ron_max_ohm"], START_HAND["ron_a_n"])
    assert "# worst: switch A of the cell on INN" in result.stdout


# --- the post script ------------------------------------------------------------------

def run_measure(mode, path):
    return _run_measure(mode, path)


def synthetic_log(names, values):
    lines = ["", "Circuit: start bench", "", "No. of Data Rows : 7612"]
    lines += [f"{name} = {value}" for name, value in zip(names, values)]
    lines += ["ga_in0_ph1_v = 2.44", "gb_in0_ph1_v = -1.2",
              "Note: Simulation executed from .control section "]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("mode", sorted(MODES))
@pytest.mark.parametrize("worst_at", range(4))
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_four_in_each_place(tmp_path, mode, worst_at, reverse):
    """Each of the four the greatest once, the others unequal, in both orders."""
    names = MODES[mode]
    values = [400.0, 500.0, 600.0, 700.0]
    values[worst_at] = 74930.0
    order = list(range(4))[::-1] if reverse else list(range(4))
    log = tmp_path / "run.log"
    log.write_text(synthetic_log([names[i] for i in order], [values[i] for i in order]))
    result = run_measure(mode, log)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"ron_max_ohm": 74930.0}
    assert f"{names[worst_at]} = 74930" in result.stdout


@pytest.mark.parametrize("mode", sorted(MODES))
def test_a_tie_keeps_the_first(mode):
    names = MODES[mode]
    worst, ohm = measure.ron_set_worst({names[3]: 800.0, names[1]: 800.0, names[0]: 10.0,
                                        names[2]: 20.0}, names)
    assert (worst, ohm) == (names[1], 800.0)


@pytest.mark.parametrize("mode", sorted(MODES))
@pytest.mark.parametrize("value, ok", [(999.9, True), (1000.1, True), (1e-3, True),
                                       (0.0, False), (-1e-3, False)])
def test_limits_of_a_value(tmp_path, mode, value, ok):
    """A figure just under and just over the rows' 1000 ohm is printed as such, for
    signoff to judge; a value just past zero is refused, one just inside is not."""
    names = MODES[mode]
    log = tmp_path / "run.log"
    log.write_text(synthetic_log(names, [value, 1e-4, 1e-4, 1e-4]))
    result = run_measure(mode, log)
    if ok:
        assert result.returncode == 0, result.stderr
        printed = figures_of(result.stdout)["ron_max_ohm"]
        assert printed == pytest.approx(value, rel=1e-6)
        assert (printed > 1000) == (value > 1000)
    else:
        assert result.returncode != 0 and "ron_max_ohm" not in result.stdout


def good(mode):
    return synthetic_log(MODES[mode], [410.0, 420.0, 430.0, 440.0])


def bad_logs(mode):
    names = MODES[mode]
    other = MODES["chopper_start" if mode == "ron_latched" else "ron_latched"]
    text = good(mode)
    first = f"{names[0]} = 410.0"
    return {
        "missing first": text.replace(first + "\n", ""),
        "missing last": text.replace(f"{names[3]} = 440.0\n", ""),
        "duplicate": text + f"{names[2]} = 430.0\n",
        "duplicate, other value": text + f"{names[2]} = 431.0\n",
        "nan": text.replace(first, f"{names[0]} = nan"),
        "infinite": text.replace(first, f"{names[0]} = inf"),
        "negative infinite": text.replace(first, f"{names[0]} = -inf"),
        "zero (a failed meas)": text.replace(first, f"{names[0]} = 0"),
        "negative": text.replace(first, f"{names[0]} = -410"),
        "garbled value": text.replace(first, f"{names[0]} = 4#0"),
        "unexpanded variable": text.replace(first, f"{names[0]} = $&{names[0]}"),
        "truncated line": text.replace(first, f"{names[0]} ="),
        "unknown ron_ line": text + "ron_c_in0 = 400\n",
        "the other bench's line": text + f"{other[0]} = 400\n",
        "row ron's line": text + "ron_a_00 = 400\n",
        "garbled bytes": text[:40] + "\x00\x1b[2J\ufffd" + text[40:],
        "no figures": "\nCircuit: start bench\nError: no such vector v(oa0)\n",
        "empty": "",
        "blank lines only": "\n\n  \n",
    }


CASES_BAD = [(mode, case) for mode in sorted(MODES) for case in sorted(bad_logs(mode))]


@pytest.mark.parametrize("mode, case", CASES_BAD)
def test_bad_log_fails(tmp_path, mode, case):
    log = tmp_path / "run.log"
    text = bad_logs(mode)[case]
    assert text != good(mode)
    log.write_text(text, encoding="utf-8")
    with pytest.raises(measure.MeasureError):
        measure.ron_set_figures(measure.read_log(log), mode)
    result = run_measure(mode, log)
    assert result.returncode != 0
    assert "gunwale.bench.measure:" in result.stderr and "ron_max_ohm" not in result.stdout


@pytest.mark.parametrize("mode", sorted(MODES))
def test_good_log_passes(tmp_path, mode):
    log = tmp_path / "run.log"
    log.write_text(good(mode))
    result = run_measure(mode, log)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"ron_max_ohm": 440.0}


@pytest.mark.parametrize("mode", sorted(MODES))
def test_missing_log_fails(tmp_path, mode):
    log = tmp_path / "absent" / "run.log"
    result = run_measure(mode, log)
    assert result.returncode != 0
    assert str(log) in result.stderr and "ron_max_ohm" not in result.stdout


@pytest.mark.parametrize("bad", [{}, {"ron_a_in0": float("nan")}, {"ron_a_in0": math.inf},
                                 {"ron_a_in0": 0.0}, {"ron_a_in0": -1.0}])
def test_worst_rejects(bad):
    with pytest.raises(measure.MeasureError):
        measure.ron_set_worst(bad, LATCHED_NAMES)


# --- the rows ---------------------------------------------------------------------------

def config():
    with open(CONFIG, "rb") as f:
        return tomllib.load(f)


@pytest.mark.parametrize("bench, deck, cell, row", [
    ("ron_latched", "benches/ron_latched.sp", "hv_switch", "nmos_ron_latched"),
    ("chopper_start", "benches/chopper_start.sp", "input_chopper", "chopper_ron_start")])
def test_bench_and_row(bench, deck, cell, row):
    conf = config()
    [entry] = [b for b in conf["bench"] if b["name"] == bench]
    assert entry["deck"] == deck and entry["cell"] == cell
    assert entry["post"] == f"python3 -m gunwale.bench.measure {bench} $SIGNOFF_DIR/run.log"
    [spec] = [s for s in conf["spec"] if s["name"] == row]
    assert spec["figure"] == f"{bench}.ron_max_ohm" and spec["max"] == 1000 and "min" not in spec
    assert spec["at"] == {"vdd": 1.08} and spec["unit"] == "ohm"
    if bench == "chopper_start":
        assert spec["corners"] == ["ss_cold"] and spec["reason"]
    else:
        assert "corners" not in spec
