"""The ron benches and their post script (Architecture of release 1, section 8).

The decks (benches/ron.sp for hv_switch, the block's isolated nmos, and
benches/pmos_ron.sp for lib_hv_switch_pmos, both with benches/ron_stimulus.inc)
run in ngspice on
stand-ins made of plain rppd resistors of known value (tests/cases/), against
a hand calculation; the worst-case picks are tried with unequal values in both
orders; logs that a figure cannot come from must fail. A missing ngspice or
kit fails, never skips.
"""

import re
from pathlib import Path

import pytest
from spice_kit import cached_runs, deck_body, figures_of, run_spice, spice_folder
from spice_kit import run_measure as _run_measure

from gunwale.bench import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# the library's pmos cell (current from IN into the far terminal) and the block's
# switch, the isolated nmos (current from the far terminal into IN)
BENCH = ROOT / "benches" / "pmos_ron.sp"
NMOS_BENCH = ROOT / "benches" / "ron.sp"

# Hand calculation of an rppd stand-in at the typical res corner, 27 C:
#   R = rsh x L / W + 2 x R_head
# rsh = 260 ohm per square: rsh_rppd of section res_typ in
#   $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib.
# R_head = rzspec / W, rzspec = 35e-6 ohm m, one head at each end: subcircuit
#   rppd in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib
#   (rz = rzspec / w, given to the r3_cmc model as rc).
# The kit also widens W by about 12 nm (weff in the subcircuit, xw in the
# model), left out here: the hand value reads about 1 % high at W = 1 um.
RSH_RPPD = 260.0
RZSPEC_RPPD = 35e-6
# 5 %: catches a factor of two, a wrong current or a swapped OA/OB.
TOLERANCE = 0.05


def rppd_ohm(w, l):
    return RSH_RPPD * l / w + 2 * RZSPEC_RPPD / w


# Stand-in file: (W, L) of switch A (IN to OA) and of switch B (IN to OB).
STANDINS = {
    "ron_standin_rppd.spice": ((1e-6, 2e-6), (1e-6, 2e-6)),
    "ron_standin_rppd_a_high.spice": ((1e-6, 3e-6), (1e-6, 1.5e-6)),
    "ron_standin_rppd_b_high.spice": ((1e-6, 1.5e-6), (1e-6, 3e-6)),
}
# By hand: 260 x 2 + 70 = 590 ohm; 260 x 3 + 70 = 850 ohm; 260 x 1.5 + 70 = 460 ohm.
HAND_OHM = {"ron_standin_rppd.spice": (590.0, 590.0),
            "ron_standin_rppd_a_high.spice": (850.0, 460.0),
            "ron_standin_rppd_b_high.spice": (460.0, 850.0)}


def close(value, expected):
    return abs(value / expected - 1) <= TOLERANCE


def test_hand_values_follow_the_formula():
    for name, (a, b) in STANDINS.items():
        assert HAND_OHM[name] == pytest.approx((rppd_ohm(*a), rppd_ohm(*b)), rel=1e-9)


def _standin_sizes(path):
    """(W, L) of XRA and XRB as the case file draws them."""
    sizes = {}
    for line in path.read_text().splitlines():
        m = re.match(r"(XR[AB])\s+\S+\s+\S+\s+\S+\s+rppd\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$", line)
        if m:
            sizes[m.group(1)] = (float(m.group(2)) * 1e-6, float(m.group(3)) * 1e-6)
    return sizes.get("XRA"), sizes.get("XRB")


@pytest.mark.parametrize("name", sorted(STANDINS))
def test_standin_files_match_the_hand_sizes(name):
    a, b = _standin_sizes(CASES / name)
    assert a == pytest.approx(STANDINS[name][0]) and b == pytest.approx(STANDINS[name][1])


def run_bench(standin, folder, bench=BENCH):
    """Run a ron deck on a stand-in as signoff would; (stdout, seconds)."""
    exe = spice_folder(folder, "the ron bench")
    standin = as_cell(standin, folder, deck_cell(bench))
    deck = "\n".join([
        f"ron bench on {standin.name}",
        ".lib cornerRES.lib res_typ",
        ".param vdd=1.08",
        ".temp 27",
        f".include {standin}",
        deck_body(bench),
    ])
    (folder / "ron.sp").write_text(deck)
    # one thread per run, as signoff's: ngspice's OpenMP default is two
    return run_spice(exe, folder, "ron.sp")


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    return cached_runs(tmp_path_factory, run_bench, CASES)


def run_measure(path):
    return _run_measure("ron", path)


def deck_cell(bench):
    """The cell that a ron deck instantiates."""
    cells = re.findall(r"(?im)^X\w+\s.*\s(\S+)\s*$", bench.read_text())
    assert len(cells) == 1, cells
    return cells[0]


def as_cell(standin, folder, cell):
    """The stand-in (written as .subckt hv_switch) under the name of the cell that
    the deck instantiates: the same resistors under another name."""
    text = standin.read_text()
    assert text.count(".subckt hv_switch ") == 1
    if cell == "hv_switch":
        return standin
    path = folder / f"{cell}_{standin.name}"
    path.write_text(text.replace(".subckt hv_switch ", f".subckt {cell} "))
    return path


@pytest.mark.parametrize("name", ["ron_standin_rppd_a_high.spice", "ron_standin_rppd_b_high.spice"])
def test_nmos_deck_reads_the_hand_values(tmp_path, name):
    """benches/ron.sp (the block's isolated nmos) drives its current the other way,
    from the far terminal into IN: each switch still reads its own resistor, positive."""
    folder = tmp_path / "run"
    stdout, _ = run_bench(CASES / name, folder, NMOS_BENCH)
    ron = measure.parse_ron(stdout)
    hand_a, hand_b = HAND_OHM[name]
    assert all(close(r, hand_a) for r in ron["a"]), ron["a"]
    assert all(close(r, hand_b) for r in ron["b"]), ron["b"]
    result = run_measure(folder / "run.log")
    assert result.returncode == 0, result.stderr
    assert close(figures_of(result.stdout)["ron_max_ohm"], 850.0)


@pytest.mark.parametrize("bench, sign", [(BENCH, 1), (NMOS_BENCH, -1)])
def test_current_direction_of_each_deck(bench, sign):
    """lib_hv_switch_pmos: 10 uA from IN into the far terminal; hv_switch (the
    isolated nmos): from the far terminal into IN. In both IN stays the switch's
    source."""
    text = bench.read_text()
    assert re.findall(r"(?im)^\.param\s+itest\s*=\s*(\S+)\s*$", text) == [f"{sign * 10}u"]
    assert re.findall(r"(?im)^\.include\s+(\S+)\s*$", text) == ["ron_stimulus.inc"]
    cell = "lib_hv_switch_pmos" if sign > 0 else "hv_switch"
    assert re.findall(r"(?im)^X\w+\s.*\s(\S+)\s*$", text) == [cell]


def test_bench_prints_only_its_figures(bench_runs):
    stdout, _, _ = bench_runs("ron_standin_rppd.spice")
    names = [m.group(1) for m in re.finditer(r"^\s*(\w+)\s*=\s*[-+.\d]", stdout, re.MULTILINE)]
    expected = [f"ron_{sw}_{n:02d}" for n in range(31) for sw in "ab"] + ["ron_levels"]
    assert names == expected


def test_equal_standin_reads_the_hand_value(bench_runs, record_property):
    name = "ron_standin_rppd.spice"
    stdout, seconds, log = bench_runs(name)
    record_property("ngspice_seconds", round(seconds, 3))
    print(f"ron bench on {name}: ngspice {seconds:.2f} s")
    ron = measure.parse_ron(stdout)
    hand_a, hand_b = HAND_OHM[name]
    for level in range(31):
        assert close(ron["a"][level], hand_a), (level, ron["a"][level], hand_a)
        assert close(ron["b"][level], hand_b), (level, ron["b"][level], hand_b)
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert sorted(figures) == ["ron_at_cm0_ohm", "ron_at_cm3_ohm", "ron_max_ohm"]
    for value in figures.values():
        assert close(value, 590.0), figures


@pytest.mark.parametrize("name", ["ron_standin_rppd_a_high.spice", "ron_standin_rppd_b_high.spice"])
def test_unequal_standins_report_the_greater(bench_runs, name):
    stdout, _, log = bench_runs(name)
    ron = measure.parse_ron(stdout)
    hand_a, hand_b = HAND_OHM[name]
    # each switch reads its own resistor: OA and OB are not swapped
    assert all(close(r, hand_a) for r in ron["a"]), ron["a"]
    assert all(close(r, hand_b) for r in ron["b"]), ron["b"]
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    worst = max(ron["a"] + ron["b"])
    for key in ("ron_max_ohm", "ron_at_cm0_ohm", "ron_at_cm3_ohm"):
        assert figures[key] == pytest.approx(worst, rel=1e-5)
        assert close(figures[key], 850.0)


@pytest.mark.parametrize("values", [[850.0, 460.0], [460.0, 850.0],
                                    [850.0] + [460.0] * 61, [460.0] * 61 + [850.0]])
def test_ron_max_ohm_picks_the_greatest(values):
    assert measure.ron_max_ohm(values) == 850.0


@pytest.mark.parametrize("bad", [[], [500.0, float("nan")], [float("inf")], [0.0], [-500.0], ["x"]])
def test_ron_max_ohm_rejects(bad):
    with pytest.raises(ValueError):
        measure.ron_max_ohm(bad)


def synthetic_log(ron_a, ron_b, levels_line=True):
    """A run log as ngspice prints it, with some of its other lines."""
    lines = ["", "Circuit: hv_switch on-resistance bench", "", "No. of Data Rows : 8712"]
    for n in range(31):
        lines += [f"ron_a_{n:02d} = {ron_a(n):g}", f"ron_b_{n:02d} = {ron_b(n):g}"]
    if levels_line:
        lines.append("ron_levels = 31")
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("a_worse_at_0", [True, False])
def test_worse_switch_at_each_end(tmp_path, a_worse_at_0):
    # the worse switch changes sides between level 00 and level 30
    falling = lambda n: 800.0 - 10 * n  # noqa: E731  800 at 00, 500 at 30
    rising = lambda n: 600.0 + 2 * n    # noqa: E731  600 at 00, 660 at 30
    ron_a, ron_b = (falling, rising) if a_worse_at_0 else (rising, falling)
    log = tmp_path / "run.log"
    log.write_text(synthetic_log(ron_a, ron_b), encoding="utf-8")
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"ron_max_ohm": 800.0, "ron_at_cm0_ohm": 800.0,
                                         "ron_at_cm3_ohm": 660.0}


GOOD = synthetic_log(lambda n: 500.0 + n, lambda n: 510.0 + n)


def test_good_synthetic_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(GOOD, encoding="utf-8")
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"ron_max_ohm": 540.0, "ron_at_cm0_ohm": 510.0,
                                         "ron_at_cm3_ohm": 540.0}


BAD_LOGS = {
    "garbled value": GOOD.replace("ron_a_07 = 507", "ron_a_07 = 5#7"),
    "truncated line": GOOD.replace("ron_b_12 = 522", "ron_b_12 ="),
    "garbled bytes": GOOD[:300] + "\x00\x1b[2J\ufffd\ufffdron_\x00" + GOOD[300:],
    "missing one level": GOOD.replace("ron_b_17 = 527\n", ""),
    "missing level 00": GOOD.replace("ron_a_00 = 500\n", ""),
    "missing level 30": GOOD.replace("ron_b_30 = 540\n", ""),
    "nan": GOOD.replace("ron_a_05 = 505", "ron_a_05 = nan"),
    "infinite": GOOD.replace("ron_b_05 = 515", "ron_b_05 = inf"),
    "zero (a failed meas)": GOOD.replace("ron_a_20 = 520", "ron_a_20 = 0"),
    "negative": GOOD.replace("ron_b_20 = 530", "ron_b_20 = -100000"),
    "one-digit level": GOOD.replace("ron_a_03 = 503", "ron_a_3 = 503"),
    "level past 30": GOOD + "ron_a_31 = 531\n",
    "unknown switch": GOOD + "ron_c_00 = 500\n",
    "printed twice": GOOD + "ron_a_10 = 510\n",
    "wrong level count": GOOD.replace("ron_levels = 31", "ron_levels = 30"),
    "no ron lines": "\nCircuit: hv_switch on-resistance bench\nError: no such vector v(oa)\n",
    "empty": "",
    "blank lines only": "\n\n  \n",
}


@pytest.mark.parametrize("case", sorted(BAD_LOGS))
def test_bad_log_fails(tmp_path, case):
    log = tmp_path / "run.log"
    log.write_text(BAD_LOGS[case], encoding="utf-8")
    with pytest.raises(measure.MeasureError):
        measure.ron_figures(measure.read_log(log))
    result = run_measure(log)
    assert result.returncode != 0
    assert "gunwale.bench.measure:" in result.stderr
    assert "ron_max_ohm" not in result.stdout


def test_missing_log_fails(tmp_path):
    log = tmp_path / "absent" / "run.log"
    with pytest.raises(measure.MeasureError):
        measure.read_log(log)
    result = run_measure(log)
    assert result.returncode != 0
    assert "gunwale.bench.measure:" in result.stderr and "ron_max_ohm" not in result.stdout
