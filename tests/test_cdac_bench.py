"""The cdac bench and its post script (issue 14, items 4 and 7; architecture of
release 1, sections 3.4, 6 and 8; design review R11).

The deck runs in ngspice on an ideal stand-in of the CDAC cell
(tests/cases/cdac_standin.spice: ideal capacitors of C_u units, ideal
switches) behind the divider as plain resistors (tests/cases/
divider_standin_*.spice) or as the committed lib_rdivider schematic with the
kit's rppd at tt. Every figure is held against the hand formula
LSB = C_u V_bias / 8 / C_in, each bit's weight in LSB and the taps; a missing or
garbled log must fail. A missing ngspice or kit fails, never skips.
"""

import math
import re
import resource
import tomllib
from pathlib import Path

import pytest
from spice_kit import deck_body, figures_of, run_measure, run_spice, spice_folder

from gunwale.bench import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "cdac.sp"
STANDIN = CASES / "cdac_standin.spice"
DIV_EQUAL = CASES / "divider_standin_equal.spice"
DIV_SWAPPED = CASES / "divider_standin_taps_swapped.spice"
DIV_DRAWN = ROOT / "netlists" / "lib_rdivider.spice"
LIMITS = ROOT / "signoff" / "bridge_input.limits.toml"

VBIAS = 5.0
C_IN = 10.19e-12
# D0 .. D5: units of C_u (D0 is r) and the tap each uses, as a fraction of V_bias
NOMINAL_UNITS = {"r": 0.72, "n1": 1, "n2": 2, "n3": 2, "n4": 4, "n5": 8}
TAPS = (1 / 8, 1 / 8, 1 / 8, 1 / 4, 1 / 4, 1 / 4)
SWAPPED_TAPS = (1 / 4, 1 / 4, 1 / 4, 1 / 8, 1 / 8, 1 / 8)

DECK_FIGURES = (["c_in_pf", "vbias_v", "ref4_v", "ref8_v"]
                + [measure.cdac_name(run, sign) for sign in measure.CDAC_SIGNS
                   for run in measure.CDAC_RUNS])
POST_FIGURES = ["range_mv", "monotonic", "step_max_mv", "superposition_err_pct"]

# The stand-in is ideal and the charges are printed to six digits: 1e-4 holds the
# rounding and catches a factor of two, a tap swapped between REF4 and REF8 (a
# step of 2 r LSB, D5 at half) or a unit missing from any bit (1.1 % of full scale).
TOL = 1e-4
# the drawn divider's schematic at tt moves its taps by tens of ppm (docs/rdivider.md)
TOL_DRAWN = 3e-4


def limit(row, bound):
    with open(LIMITS, "rb") as f:
        rows = [r for r in tomllib.load(f)["spec"] if r["name"] == row]
    assert len(rows) == 1, row
    return rows[0][bound]


def lsb_mv(cu):
    """LSB = C_u V_bias / 8 / C_in, in mV."""
    return cu * VBIAS / 8 / C_IN * 1e3


def hand_charges(cu, units=NOMINAL_UNITS, taps=TAPS):
    """{(run, sign): fC} of an ideal CDAC: bit K = its units x C_u x its tap."""
    caps = [units["r"]] + [units[f"n{k}"] for k in range(1, 6)]
    bits = [c * cu * tap * VBIAS * 1e15 for c, tap in zip(caps, taps)]
    q = {}
    for sign, s in (("p", 1), ("n", -1)):
        q[("zero", sign)] = 0.0
        for k, b in enumerate(bits):
            q[(f"d{k}", sign)] = s * b
        q[("full", sign)] = s * sum(bits)
    return q


def hand_figures(charges):
    """The post script's four figures by the composition written out once more."""
    mv = {}
    for code in range(64):
        for sign in "pn":
            q = sum(charges[(f"d{k}", sign)] for k in range(6) if code >> k & 1)
            mv[code if sign == "p" else -code] = q / (C_IN * 1e12)
    axis = [mv[c] for c in range(-63, 64)]
    steps = [b - a for a, b in zip(axis, axis[1:])]
    return {"range_mv": min(axis[-1] - axis[63], axis[63] - axis[0]),
            "monotonic": 1 if min(steps) > 0 else 0, "step_max_mv": max(steps)}


def log_text(charges, c_in_pf=10.19, extra=""):
    """A run log as the deck prints it, with some of ngspice's other lines."""
    lines = ["", "Circuit: cdac bench", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             f"c_in_pf = {c_in_pf:g}", "vbias_v = 5", "ref4_v = 1.25", "ref8_v = 0.625"]
    for sign in measure.CDAC_SIGNS:
        for run in measure.CDAC_RUNS:
            lines += ["No. of Data Rows : 1032", "qa                  =  1.2e-33",
                      f"{measure.cdac_name(run, sign)} = {charges[(run, sign)]:.6g}"]
    return "\n".join(lines) + "\n" + extra


# ------------------------------------------------------------------ the runs

def run_bench(folder, cu, units=NOMINAL_UNITS, divider=DIV_EQUAL, lib=None):
    """The cdac deck on the stand-in behind a divider netlist, as signoff runs it at tt."""
    exe = spice_folder(folder, "the cdac bench")
    params = " ".join([f"vdd=1.2 cdac_cu={cu:.6g}"] +
                      [f"cdac_{name}={value:g}" for name, value in units.items()])
    header = [f"cdac bench on the stand-in, C_u {cu * 1e15:.4g} fF", f".param {params}"]
    if lib:
        header += [lib, ".temp 27"]
    header += [f".include {divider}", f".include {STANDIN}"]
    (Path(folder) / "cdac.sp").write_text("\n".join(header) + "\n" + deck_body(BENCH))
    stdout, seconds = run_spice(exe, folder, "cdac.sp", "the cdac bench")
    return stdout, seconds, Path(folder) / "run.log"


CASE_RUNS = {
    "nominal": dict(cu=55e-15),
    "d4_unit_doubled": dict(cu=55e-15, units=dict(NOMINAL_UNITS, n4=5)),
    "range_under": dict(cu=51.3e-15),
    "range_over": dict(cu=51.5e-15),
    "step_under": dict(cu=180.9e-15),
    "step_over": dict(cu=181.4e-15),
    "taps_swapped": dict(cu=55e-15, divider=DIV_SWAPPED),
    "drawn_divider": dict(cu=55e-15, divider=DIV_DRAWN, lib=".lib cornerRES.lib res_typ"),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    done = {}

    def get(case):
        if case not in done:
            folder = tmp_path_factory.mktemp(f"cdac_{case}")
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            stdout, seconds, log = run_bench(folder, **CASE_RUNS[case])
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = sum(getattr(after, f) - getattr(before, f) for f in ("ru_utime", "ru_stime"))
            post = run_measure("cdac", log)
            assert post.returncode == 0, post.stderr
            # what docs/cdac.md quotes: `pytest -q -s tests/test_cdac_bench.py`
            print(f"\n== cdac bench, case {case}: ngspice {cpu:.2f} CPU-s, {seconds:.2f} s\n"
                  + post.stdout.strip())
            done[case] = (stdout, seconds, log, figures_of(post.stdout), post.stdout)
        return done[case]
    return get


def test_hand_values_of_the_stand_in():
    # the figures its header states: LSB 3.37341 mV, full scale 107.005 mV, step 2.42886 mV
    assert lsb_mv(55e-15) == pytest.approx(3.37341, rel=1e-5)
    hand = hand_figures(hand_charges(55e-15))
    assert hand["range_mv"] == pytest.approx(31.72 * lsb_mv(55e-15), rel=1e-12)
    assert hand["range_mv"] == pytest.approx(107.005, rel=1e-5)
    assert hand["step_max_mv"] == pytest.approx(0.72 * lsb_mv(55e-15), rel=1e-12)
    assert hand["monotonic"] == 1


def test_bench_prints_only_its_figures(runs):
    stdout = runs("nominal")[0]
    names = [m.group(1) for m in re.finditer(r"^\s*(\w+)\s*=\s*[-+.\d]", stdout, re.MULTILINE)
             if not m.group(1) in ("qa", "qb")]
    assert names == DECK_FIGURES


def test_each_bit_and_polarity_against_the_hand_charge(runs, record_property):
    stdout, seconds, _, _, _ = runs("nominal")
    record_property("ngspice_seconds", round(seconds, 3))
    print(f"cdac bench on the stand-in: ngspice {seconds:.2f} s wall for 16 transients")
    scalars, charges = measure.parse_cdac(stdout)
    assert scalars == {"c_in_pf": 10.19, "vbias_v": 5.0, "ref4_v": 1.25, "ref8_v": 0.625}
    hand = hand_charges(55e-15)
    for key, q in hand.items():
        if key[0] == "zero":
            # +0 and -0: both present, both nothing but the off switches' 1 Tohm
            assert abs(charges[key]) < 1e-5, key
        else:
            assert charges[key] == pytest.approx(q, rel=TOL), (key, charges[key], q)


def test_perfect_dac_with_both_zeros_reads_monotonic(runs):
    # R11: the stand-in gives +0 and -0 (both ~0 fC); the axis holds them as one point
    stdout, _, _, figures, post = runs("nominal")
    _, charges = measure.parse_cdac(stdout)
    axis = measure.cdac_transfer(charges, 10.19)
    assert [code for code, _ in axis] == list(range(-63, 64))
    assert figures["monotonic"] == 1
    # the axis with both zeros as two codes would hold a step of nothing
    both = [mv for _, mv in axis[:63]] + [charges[("zero", "n")] / 10.19] + [mv for _, mv in axis[63:]]
    assert min(b - a for a, b in zip(both, both[1:])) < 1e-5
    # the smallest step is 1 - r = 0.28 LSB (which of the equal ones, the printed rounding picks)
    m = re.search(r"^# worst step: \S+ to \S+, (\S+) mV$", post, re.MULTILINE)
    assert m and float(m.group(1)) == pytest.approx(0.28 * lsb_mv(55e-15), rel=1e-3), post


def test_nominal_figures_against_the_hand_formula(runs):
    _, _, _, figures, _ = runs("nominal")
    lsb = lsb_mv(55e-15)
    assert figures["range_mv"] == pytest.approx(31.72 * lsb, rel=TOL)
    assert figures["step_max_mv"] == pytest.approx(0.72 * lsb, rel=TOL)
    assert figures["superposition_err_pct"] < 0.01
    assert list(figures) == POST_FIGURES


def test_d4_unit_doubled_reads_not_monotonic(runs):
    # the locked fault's case: code 31 reaches 17.72 LSB against D5's 16 at code 32
    stdout, _, _, figures, post = runs("d4_unit_doubled")
    assert figures["monotonic"] == 0
    _, charges = measure.parse_cdac(stdout)
    mv = dict(measure.cdac_transfer(charges, 10.19))
    lsb = lsb_mv(55e-15)
    assert mv[31] == pytest.approx(17.72 * lsb, rel=TOL)
    assert mv[32] == pytest.approx(16 * lsb, rel=TOL)
    assert mv[-31] == pytest.approx(-17.72 * lsb, rel=TOL)
    # both polarities break by -1.72 LSB; the first in axis order is named
    assert re.search(r"^# worst step: -32 to -31, -5\.80", post, re.MULTILINE), post


@pytest.mark.parametrize("case,cu,passes", [("range_under", 51.3e-15, False),
                                            ("range_over", 51.5e-15, True)])
def test_range_just_past_the_limit(runs, case, cu, passes):
    _, _, _, figures, _ = runs(case)
    hand = 31.72 * lsb_mv(cu)          # 99.80 and 100.19 mV
    assert figures["range_mv"] == pytest.approx(hand, rel=TOL)
    assert (figures["range_mv"] >= limit("cdac_range", "min")) is passes
    assert abs(hand - limit("cdac_range", "min")) < 0.25


@pytest.mark.parametrize("case,cu,passes", [("step_under", 180.9e-15, True),
                                            ("step_over", 181.4e-15, False)])
def test_step_just_past_the_limit(runs, case, cu, passes):
    _, _, _, figures, _ = runs(case)
    hand = 0.72 * lsb_mv(cu)           # 7.989 and 8.011 mV
    assert figures["step_max_mv"] == pytest.approx(hand, rel=TOL)
    assert (figures["step_max_mv"] <= limit("cdac_step", "max")) is passes
    assert abs(hand - limit("cdac_step", "max")) < 0.015


def test_taps_swapped_is_caught_by_the_hand_formula(runs):
    # REF4 and REF8 exchanged: D0 weighs 2 r LSB, so the step is 1.44 LSB, not 0.72
    stdout, _, _, figures, _ = runs("taps_swapped")
    scalars, charges = measure.parse_cdac(stdout)
    assert scalars["ref4_v"] == pytest.approx(0.625, rel=1e-9)
    swapped = hand_figures(hand_charges(55e-15, taps=SWAPPED_TAPS))
    assert figures["step_max_mv"] == pytest.approx(swapped["step_max_mv"], rel=TOL)
    assert figures["range_mv"] == pytest.approx(swapped["range_mv"], rel=TOL)
    assert figures["monotonic"] == swapped["monotonic"] == 0
    assert abs(figures["step_max_mv"] / (0.72 * lsb_mv(55e-15)) - 1) > 100 * TOL


def test_on_the_drawn_divider_schematic(runs):
    # the committed lib_rdivider with the kit's rppd at tt: the taps within tens of ppm
    stdout, _, _, figures, _ = runs("drawn_divider")
    scalars, _ = measure.parse_cdac(stdout)
    assert scalars["ref4_v"] == pytest.approx(1.25, rel=TOL_DRAWN)
    assert scalars["ref8_v"] == pytest.approx(0.625, rel=TOL_DRAWN)
    lsb = lsb_mv(55e-15)
    assert figures["range_mv"] == pytest.approx(31.72 * lsb, rel=TOL_DRAWN)
    assert figures["step_max_mv"] == pytest.approx(0.72 * lsb, rel=TOL_DRAWN)
    assert figures["monotonic"] == 1


# --------------------------------------------------- the post script on written logs

def scaled(cu_p, r_p, cu_n, r_n):
    """Charges whose polarities differ in C_u and r."""
    p = hand_charges(cu_p, dict(NOMINAL_UNITS, r=r_p))
    n = hand_charges(cu_n, dict(NOMINAL_UNITS, r=r_n))
    return {k: (p if k[1] == "p" else n)[k] for k in p}


# (range smaller at, step larger at): each of the four, by C_u and r per polarity
WORST_OF = {
    ("p", "p"): (55e-15, 0.80, 56e-15, 0.72),   # p: 31.80 x 55 < 31.72 x 56; 0.80 x 55 > 0.72 x 56
    ("p", "n"): (55e-15, 0.72, 56e-15, 0.72),
    ("n", "p"): (56e-15, 0.72, 55e-15, 0.72),
    ("n", "n"): (56e-15, 0.72, 55e-15, 0.80),
}


@pytest.mark.parametrize("range_at,step_at", sorted(WORST_OF))
def test_worst_of_in_both_orders(range_at, step_at):
    cu_p, r_p, cu_n, r_n = WORST_OF[(range_at, step_at)]
    figures, notes = measure.cdac_figures(log_text(scaled(cu_p, r_p, cu_n, r_n)))
    full = {"p": (31 + r_p) * lsb_mv(cu_p), "n": (31 + r_n) * lsb_mv(cu_n)}
    step = {"p": max(r_p, 1 - r_p) * lsb_mv(cu_p), "n": max(r_n, 1 - r_n) * lsb_mv(cu_n)}
    assert full[range_at] < full["pn".replace(range_at, "")]
    assert step[step_at] > step["pn".replace(step_at, "")]
    assert figures["range_mv"] == pytest.approx(full[range_at], rel=1e-5)
    assert figures["step_max_mv"] == pytest.approx(step[step_at], rel=1e-5)
    assert figures["monotonic"] == 1
    assert ("the smaller: +63" if range_at == "p" else "the smaller: -63") in notes[0]
    # the largest step: an r step of its polarity (the printed charges' rounding picks which)
    m = re.fullmatch(r"# largest step: (\S+) to (\S+), (\S+) mV", notes[2])
    assert m, notes[2]
    codes = (int(m.group(1)), int(m.group(2)))
    assert codes[1] == codes[0] + 1
    assert (min(codes) >= 0) if step_at == "p" else (max(codes) <= 0), notes[2]


def test_superposition_error_is_the_larger_polarity():
    q = hand_charges(55e-15)
    full_p, full_n = q[("full", "p")], q[("full", "n")]
    for worse, (dp, dn) in (("low", (1.002, 0.999)), ("high", (0.9995, 1.003))):
        charges = dict(q)
        charges[("full", "p")] = full_p * dp
        charges[("full", "n")] = full_n * dn
        figures, notes = measure.cdac_figures(log_text(charges))
        expected = max(abs(1 / dp - 1), abs(1 / dn - 1)) * 100
        # the printed charges carry six digits: 1092.56 for 1092.556 fC
        assert figures["superposition_err_pct"] == pytest.approx(expected, rel=5e-3)
        assert f"superposition worst at SGN {worse}" in notes[3]


GOOD = log_text(hand_charges(55e-15))

BAD_LOGS = {
    "empty": "",
    "blank lines only": "\n \n\n",
    "no cdac lines": "\nCircuit: cdac bench\nError: no such vector v(qint)\n",
    "bit missing": GOOD.replace("q_d3_p_fc = 137.5\n", ""),
    "zero missing": GOOD.replace("q_zero_n_fc = 0\n", ""),
    "full missing": GOOD.replace("q_full_p_fc = 1090.38\n", ""),
    "c_in missing": GOOD.replace("c_in_pf = 10.19\n", ""),
    "bit printed twice": GOOD + "q_d4_n_fc = -275\n",
    "c_in printed twice": GOOD + "c_in_pf = 10.19\n",
    "unknown bit": GOOD + "q_d6_p_fc = 1100\n",
    "garbled value": GOOD.replace("q_d2_p_fc = 68.75", "q_d2_p_fc = 68.7#5"),
    "truncated line": GOOD.replace("q_d1_n_fc = -34.375", "q_d1_n_fc ="),
    "garbled bytes": GOOD.replace("q_d5_p_fc = 550", "q_d5_p_fc = 5\x00\x1b[2J\ufffd50"),
    "garbled name": GOOD.replace("q_d0_n_fc = -24.75", "q_d0_\ufffd_fc = -24.75"),
    "nan": GOOD.replace("q_d4_p_fc = 275", "q_d4_p_fc = nan"),
    "infinite": GOOD.replace("q_full_n_fc = -1090.38", "q_full_n_fc = -inf"),
    "c_in zero": GOOD.replace("c_in_pf = 10.19", "c_in_pf = 0"),
    "c_in negative": GOOD.replace("c_in_pf = 10.19", "c_in_pf = -10.19"),
    "tap negative": GOOD.replace("ref8_v = 0.625", "ref8_v = -0.625"),
    "full scale moved nothing": GOOD.replace("q_full_p_fc = 1090.38", "q_full_p_fc = 0"),
}


def test_good_log_passes(tmp_path):
    for key in ("q_d3_p_fc = 137.5\n", "q_zero_n_fc = 0\n", "q_full_p_fc = 1090.38\n",
                "q_d4_n_fc = -275\n", "q_d1_n_fc = -34.375", "q_d0_n_fc = -24.75"):
        assert key in GOOD, key     # each bad log below changes a line that is there
    log = tmp_path / "run.log"
    log.write_text(GOOD, encoding="utf-8")
    result = run_measure("cdac", log)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == POST_FIGURES
    assert figures["monotonic"] == 1
    assert figures["range_mv"] == pytest.approx(107.005, rel=1e-5)


@pytest.mark.parametrize("case", sorted(BAD_LOGS))
def test_bad_log_fails(tmp_path, case):
    assert BAD_LOGS[case] != GOOD
    log = tmp_path / "run.log"
    log.write_text(BAD_LOGS[case], encoding="utf-8")
    with pytest.raises(measure.MeasureError):
        measure.cdac_figures(measure.read_log(log))
    result = run_measure("cdac", log)
    assert result.returncode == 1
    assert "gunwale.bench.measure:" in result.stderr
    assert "range_mv" not in result.stdout and "monotonic" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = run_measure("cdac", tmp_path / "absent" / "run.log")
    assert result.returncode == 1
    assert "gunwale.bench.measure:" in result.stderr and "range_mv" not in result.stdout


def test_not_finite_charge_is_refused_by_the_composition():
    q = hand_charges(55e-15)
    q[("d2", "n")] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.cdac_transfer(q, 10.19)
    with pytest.raises(measure.MeasureError):
        measure.cdac_transfer(hand_charges(55e-15), 0)
