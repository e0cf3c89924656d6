"""The caps bench and its post script (Architecture of release 1, section 8).

The deck runs in ngspice on a stand-in of input_caps made of plain capacitors
of known value (tests/cases/caps_standin.spice), P and N unequal in both
orders, against a hand calculation; and on the extracted input_caps at the
typical corner, against a hand calculation from the drawn MIM area and from
the extracted netlist. Logs that a figure cannot come from must fail. A
missing ngspice, kit or signoff fails, never skips.
"""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest
from spice_kit import figures_of, spice_folder
from spice_kit import run_measure as _run_measure

from gunwale.bench import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "caps.sp"
STANDIN = CASES / "caps_standin.spice"
CONFIG = "signoff/bridge_input.toml"
EXTRACTED = ROOT / "build" / "extracted" / "input_caps.spice"

DECK_FIGURES = list(measure.CAPS_FIGURES)
POST_FIGURES = ["ratio_min", "ratio_max", "cp_max_ff"]

# Stand-in: (net, net) -> F, as caps_standin.spice draws each section.
_P_HIGH = {
    ("XP", "VGP"): 10.2e-12, ("XN", "VGN"): 9.9e-12,
    ("VGP", "FBP"): 100e-15, ("VGN", "FBN"): 102e-15,
    ("XP", "VSS"): 90e-15, ("XN", "VSS"): 70e-15, ("XP", "XN"): 30e-15,
    ("XP", "VGN"): 4e-15, ("XN", "VGP"): 5e-15,
    ("FBP", "XP"): 0.5e-15, ("FBN", "XN"): 0.2e-15,
    ("VGP", "VSS"): 110e-15, ("VGN", "VSS"): 105e-15, ("VGP", "VGN"): 35e-15,
    ("FBP", "VSS"): 3e-15, ("FBN", "VSS"): 3e-15,
}
_SWAP = {"XP": "XN", "XN": "XP", "VGP": "VGN", "VGN": "VGP", "FBP": "FBN", "FBN": "FBP",
         "VSS": "VSS"}
STANDINS = {"p_high": _P_HIGH,
            "n_high": {(_SWAP[a], _SWAP[b]): c for (a, b), c in _P_HIGH.items()}}

# By hand, p_high: C_in 10.2 and 9.9 pF, C_fb 100 and 102 fF; ratios 102 and
# 9900 / 102 = 97.0588; C_p at XP 90 + 30 + 4 + 0.5 = 124.5 fF, at XN
# 70 + 30 + 5 + 0.2 = 105.2 fF. n_high: the same with P and N exchanged.
HAND = {
    "p_high": {"cin_p_pf": 10.2, "cin_n_pf": 9.9, "cfb_p_ff": 100.0, "cfb_n_ff": 102.0,
               "ratio_p": 102.0, "ratio_n": 9900 / 102, "cp_xp_ff": 124.5, "cp_xn_ff": 105.2},
    "n_high": {"cin_p_pf": 9.9, "cin_n_pf": 10.2, "cfb_p_ff": 102.0, "cfb_n_ff": 100.0,
               "ratio_p": 9900 / 102, "ratio_n": 102.0, "cp_xp_ff": 105.2, "cp_xn_ff": 124.5},
}
HAND_POST = {"p_high": ({"ratio_min": 9900 / 102, "ratio_max": 102.0, "cp_max_ff": 124.5},
                        "# sides: ratio_min N, ratio_max P, cp_max_ff XP"),
             "n_high": ({"ratio_min": 9900 / 102, "ratio_max": 102.0, "cp_max_ff": 124.5},
                        "# sides: ratio_min P, ratio_max N, cp_max_ff XN")}
# Ideal capacitors read exactly, to the deck's six printed digits: 1e-4 catches
# a C_p that drops one coupling (0.2 fF of 105 fF is 0.2 %) or counts one too many.
STANDIN_TOLERANCE = 1e-4

# Hand calculation of the kit's cap_cmim at the typical corner, 27 C:
#   C = CJ x W x L + CJSW x 2 (W + L), W and L in um
# CJ = 1.5 fF/um2: cap_carea of section cap_typ in
#   $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib.
# CJSW = 40 aF/um, the perimeter term: model cmim_core in
#   $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib (TC1 and
#   TC2 are nil at TNOM = 27 C; the 55 mohm in series does not count in AC).
CJ_F_PER_UM2 = 1.5e-15
CJSW_F_PER_UM = 40e-18
C_IN_UNITS = 64
C_IN_SIDE_UM = 10.2
C_FB_SIDE_UM = 8.13
# From the drawn area: C_in = 64 x (1.5 x 104.04 + 0.04 x 40.8) fF
#   = 64 x (156.06 + 1.632) fF = 10.0923 pF (9.9878 pF of it area);
# C_fb = 1.5 x 66.0969 + 0.04 x 32.52 = 99.145 + 1.301 = 100.446 fF.
HAND_CIN_F = 10.0923e-12
HAND_CFB_F = 100.446e-15
# The extraction adds its wiring between the same nets (about 1 % on C_in and
# 1.4 % on C_fb), which the drawn-area figure lacks: 3 % holds that and still
# catches a factor of two, a missing side or a C_in short of two of its units.
DRAWN_TOLERANCE = 0.03
# Against the hand figure from the extracted netlist itself (each MIM by the
# formula, plus the extracted C between the same nets), 5e-4: catches one
# missing unit (1.6 %) and a perimeter short of one side (0.26 %).
NETLIST_TOLERANCE = 5e-4


def cmim_f(w_um, l_um):
    return CJ_F_PER_UM2 * w_um * l_um + CJSW_F_PER_UM * 2 * (w_um + l_um)


def test_hand_values_follow_the_formula():
    assert HAND_CIN_F == pytest.approx(C_IN_UNITS * cmim_f(C_IN_SIDE_UM, C_IN_SIDE_UM), rel=1e-5)
    assert HAND_CFB_F == pytest.approx(cmim_f(C_FB_SIDE_UM, C_FB_SIDE_UM), rel=1e-5)
    # the architecture's 9.99 pF is the area term alone
    assert C_IN_UNITS * CJ_F_PER_UM2 * C_IN_SIDE_UM ** 2 == pytest.approx(9.9878e-12, rel=1e-5)
    for section, caps in STANDINS.items():
        assert figures_from_matrix(caps) == pytest.approx(HAND[section], rel=1e-12)


def figures_from_matrix(caps):
    """The deck's eight 200 kHz figures by hand, from {(net, net): F}."""
    def between(a, b):
        return caps.get((a, b), 0.0) + caps.get((b, a), 0.0)

    def at(net, but):
        return sum(c for pair, c in caps.items() if net in pair and but not in pair
                   and pair[0] != pair[1])
    cin_p, cin_n = between("XP", "VGP"), between("XN", "VGN")
    cfb_p, cfb_n = between("FBP", "VGP"), between("FBN", "VGN")
    return {"cin_p_pf": cin_p * 1e12, "cin_n_pf": cin_n * 1e12,
            "cfb_p_ff": cfb_p * 1e15, "cfb_n_ff": cfb_n * 1e15,
            "ratio_p": cin_p / cfb_p, "ratio_n": cin_n / cfb_n,
            "cp_xp_ff": at("XP", "VGP") * 1e15, "cp_xn_ff": at("XN", "VGN") * 1e15}


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def si(text):
    m = re.fullmatch(r"([-+.\deE]+?)([fpnu]?)", text.strip().lower())
    assert m, f"not a value: {text!r}"
    return float(m.group(1)) * _SI[m.group(2)]


def standin_section(section):
    """{(net, net): F} of one section of the stand-in file."""
    caps, inside = {}, False
    for line in STANDIN.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
        elif words[:2] == [".endl", section]:
            inside = False
        elif inside and words and words[0][0].upper() == "C":
            assert len(words) == 4, line
            assert (words[1], words[2]) not in caps, line
            caps[(words[1], words[2])] = si(words[3])
    return caps


@pytest.mark.parametrize("section", sorted(STANDINS))
def test_standin_file_matches_the_hand_values(section):
    # an ideal capacitor has no top plate: pairs compare in either order
    drawn = {tuple(sorted(pair)): c for pair, c in standin_section(section).items()}
    hand = {tuple(sorted(pair)): c for pair, c in STANDINS[section].items()}
    assert drawn.keys() == hand.keys()
    for pair, c in hand.items():
        assert drawn[pair] == pytest.approx(c, rel=1e-12), pair


def run_bench(header, folder, title):
    """Run benches/caps.sp after `header` lines, as signoff would; (stdout, seconds)."""
    exe = spice_folder(folder, "the caps bench")
    body = BENCH.read_text().split("\n", 1)[1]
    (folder / "caps.sp").write_text("\n".join([title] + header + [body]))
    # One thread per run: ngspice's OpenMP default is two, whatever OMP_NUM_THREADS says.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.perf_counter()
    proc = subprocess.run([exe, "-b", "caps.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=120)
    seconds = time.perf_counter() - start
    (folder / "run.log").write_text(proc.stdout)
    errors = [l for l in (proc.stdout + proc.stderr).splitlines()
              if re.match(r"\s*error", l, re.IGNORECASE)]
    assert proc.returncode == 0 and not errors, (proc.returncode, errors[:5])
    return proc.stdout, seconds


def run_measure(path):
    return _run_measure("caps", path)


@pytest.fixture(scope="module")
def standin_runs(tmp_path_factory):
    runs = {}

    def get(section):
        if section not in runs:
            folder = tmp_path_factory.mktemp(f"caps_{section}")
            stdout, seconds = run_bench([f".lib {STANDIN} {section}"], folder,
                                        f"caps bench on the stand-in, {section}")
            runs[section] = (stdout, seconds, folder / "run.log")
        return runs[section]
    return get


def test_bench_prints_only_its_figures(standin_runs):
    stdout, _, _ = standin_runs("p_high")
    names = [m.group(1) for m in re.finditer(r"^\s*(\w+)\s*=\s*[-+.\d]", stdout, re.MULTILINE)]
    assert names == DECK_FIGURES


@pytest.mark.parametrize("section", sorted(STANDINS))
def test_standin_reads_the_hand_values(standin_runs, section):
    stdout, _, _ = standin_runs(section)
    figures = measure.parse_caps(stdout)
    for name, hand in HAND[section].items():
        assert figures[name] == pytest.approx(hand, rel=STANDIN_TOLERANCE), (name, figures[name])
    assert figures["cfreq_dev_ppm"] < 1.0


@pytest.mark.parametrize("section", sorted(STANDINS))
def test_post_script_picks_each_side(standin_runs, section):
    # p_high and n_high give the same picks from opposite sides
    _, _, log = standin_runs(section)
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    hand, sides = HAND_POST[section]
    assert list(figures) == POST_FIGURES
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, rel=STANDIN_TOLERANCE), name
    assert sides in result.stdout.splitlines()


# --- the extracted cell ----------------------------------------------------

def extract():
    """build/extracted/input_caps.spice from signoff's extraction, read once."""
    exe = shutil.which("signoff")
    if exe is None:
        pytest.fail("signoff is not on PATH: the extracted netlist cannot be made")
    proc = subprocess.run([exe, "extract", CONFIG, "input_caps"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, (proc.stdout + proc.stderr)[-2000:]
    if not EXTRACTED.is_file():
        pytest.fail(f"signoff extract wrote no {EXTRACTED.relative_to(ROOT)}")
    return EXTRACTED.read_text()


def parse_extracted(text):
    """([(plus, minus, w_um, l_um, m)] of the cap_cmim units, {(net, net): F} of the C)."""
    mims, caps, inside = [], {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert words[1:] == ["input_caps", "XP", "XN", "VGP", "VGN", "FBP", "FBN", "VSS"], line
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) >= 4 and words[3] == "cap_cmim":
            params = dict(w.split("=", 1) for w in words[4:])
            assert set(params) <= {"w", "l", "m"}, line
            mims.append((words[1], words[2], si(params["w"]) * 1e6, si(params["l"]) * 1e6,
                         int(params.get("m", "1"))))
        elif inside and words[0][0] in "Cc" and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            caps[pair] = caps.get(pair, 0.0) + si(words[3])
        elif inside:
            pytest.fail(f"the extracted netlist holds an element this test cannot count: {line!r}")
    return mims, caps


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """(netlist text, figures of the deck at tt, seconds of the ngspice run)."""
    folder = tmp_path_factory.mktemp("caps_extracted")
    text = extract()
    # a copy: others' extractions may rewrite build/extracted/ meanwhile
    (folder / "input_caps.spice").write_text(text)
    stdout, seconds = run_bench([".lib cornerCAP.lib cap_typ", ".param vdd=1.2", ".temp 27",
                                 f".include {folder / 'input_caps.spice'}"],
                                folder, "caps bench on the extracted input_caps, tt")
    return text, measure.parse_caps(stdout), seconds, folder / "run.log"


def test_extracted_holds_the_drawn_units(extracted):
    mims, _ = parse_extracted(extracted[0])
    count = {}
    for plus, minus, w, l, m in mims:
        key = (plus, minus, round(w, 4), round(l, 4))
        count[key] = count.get(key, 0) + m
    # top plate first: C_in's on XP / XN, C_fb's on the virtual ground
    assert count.pop(("XP", "VGP", C_IN_SIDE_UM, C_IN_SIDE_UM)) == C_IN_UNITS
    assert count.pop(("XN", "VGN", C_IN_SIDE_UM, C_IN_SIDE_UM)) == C_IN_UNITS
    assert count.pop(("VGP", "FBP", C_FB_SIDE_UM, C_FB_SIDE_UM)) == 1
    assert count.pop(("VGN", "FBN", C_FB_SIDE_UM, C_FB_SIDE_UM)) == 1
    # whatever is left is a dummy, both plates on VSS
    assert all(plus == minus == "VSS" for plus, minus, _, _ in count), count


def test_extracted_c_in_against_the_drawn_area(extracted, record_property):
    _, figures, seconds, _ = extracted
    record_property("ngspice_seconds", round(seconds, 3))
    print(f"caps bench on the extracted input_caps: ngspice {seconds:.2f} s; "
          f"C_in {figures['cin_p_pf']:.5g} / {figures['cin_n_pf']:.5g} pF against "
          f"{HAND_CIN_F * 1e12:.5g} pF by hand; C_fb {figures['cfb_p_ff']:.5g} / "
          f"{figures['cfb_n_ff']:.5g} fF against {HAND_CFB_F * 1e15:.5g} fF")
    for side in ("p", "n"):
        assert abs(figures[f"cin_{side}_pf"] * 1e-12 / HAND_CIN_F - 1) <= DRAWN_TOLERANCE, figures
        assert abs(figures[f"cfb_{side}_ff"] * 1e-15 / HAND_CFB_F - 1) <= DRAWN_TOLERANCE, figures


def test_extracted_figures_against_the_netlist(extracted):
    text, figures, _, _ = extracted
    mims, caps = parse_extracted(text)
    matrix = dict(caps)
    for plus, minus, w, l, m in mims:
        if plus != minus:
            pair = tuple(sorted((plus, minus)))
            matrix[pair] = matrix.get(pair, 0.0) + m * cmim_f(w, l)
    hand = figures_from_matrix(matrix)
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, rel=NETLIST_TOLERANCE), (name, figures[name], value)


def test_extracted_is_purely_capacitive(extracted):
    _, figures, _, _ = extracted
    # 20 kHz and 2 MHz read what 200 kHz reads
    assert figures["cfreq_dev_ppm"] < 1.0


def test_post_script_on_the_extracted_run(extracted):
    _, figures, _, log = extracted
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    post = figures_of(result.stdout)
    assert post["ratio_min"] == min(figures["ratio_p"], figures["ratio_n"])
    assert post["ratio_max"] == max(figures["ratio_p"], figures["ratio_n"])
    assert post["cp_max_ff"] == max(figures["cp_xp_ff"], figures["cp_xn_ff"])


# --- the post script on written logs ----------------------------------------

def synthetic_log(values):
    """A run log as ngspice prints it, with some of its other lines."""
    lines = ["", "Circuit: input_caps characterisation bench", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 3"]
    lines += [f"{name} = {values[name]:g}" for name in DECK_FIGURES if name in values]
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


GOOD_VALUES = {"cin_p_pf": 10.19, "cin_n_pf": 10.2, "cfb_p_ff": 102.5, "cfb_n_ff": 102.0,
               "ratio_p": 99.4146, "ratio_n": 100.0, "cp_xp_ff": 124.6, "cp_xn_ff": 114.0,
               "cfreq_dev_ppm": 1.2e-08}
GOOD = synthetic_log(GOOD_VALUES)


def test_good_synthetic_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(GOOD, encoding="utf-8")
    result = run_measure(log)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"ratio_min": 99.4146, "ratio_max": 100.0,
                                         "cp_max_ff": 124.6}


@pytest.mark.parametrize("p_lower", [True, False])
@pytest.mark.parametrize("xp_higher", [True, False])
def test_picks_in_both_orders(p_lower, xp_higher):
    values = dict(GOOD_VALUES, cfreq_dev_ppm=0)
    low, high = (98.0, 101.5)
    for side, ratio in zip("pn", (low, high) if p_lower else (high, low)):
        values[f"cin_{side}_pf"] = ratio * values[f"cfb_{side}_ff"] / 1000
        values[f"ratio_{side}"] = ratio
    values["cp_xp_ff"], values["cp_xn_ff"] = (130.0, 110.0) if xp_higher else (110.0, 130.0)
    figures, notes = measure.caps_figures(synthetic_log(values))
    assert figures == {"ratio_min": 98.0, "ratio_max": 101.5, "cp_max_ff": 130.0}
    assert notes == [f"# sides: ratio_min {'P' if p_lower else 'N'}, "
                     f"ratio_max {'N' if p_lower else 'P'}, cp_max_ff {'XP' if xp_higher else 'XN'}"]


BAD_LOGS = {
    "garbled value": GOOD.replace("cin_p_pf = 10.19", "cin_p_pf = 10.1#9"),
    "truncated line": GOOD.replace("cfb_n_ff = 102", "cfb_n_ff ="),
    "garbled bytes": GOOD.replace("cp_xp_ff = 124.6", "cp_xp_ff = 12\x00\x1b[2J\ufffd4.6"),
    "garbled line": GOOD.replace("ratio_n = 100", "ratio_\x00\ufffd\ufffd = 100"),
    "missing cin_n_pf": GOOD.replace("cin_n_pf = 10.2\n", ""),
    "missing ratio_p": GOOD.replace("ratio_p = 99.4146\n", ""),
    "missing cp_xn_ff": GOOD.replace("cp_xn_ff = 114\n", ""),
    "missing cfreq_dev_ppm": GOOD.replace("cfreq_dev_ppm = 1.2e-08\n", ""),
    "printed twice": GOOD + "cp_xp_ff = 124.6\n",
    "unknown figure": GOOD + "cin_q_pf = 10\n",
    "nan": GOOD.replace("cfb_p_ff = 102.5", "cfb_p_ff = nan"),
    "infinite": GOOD.replace("ratio_n = 100", "ratio_n = inf"),
    "zero": GOOD.replace("cp_xn_ff = 114", "cp_xn_ff = 0"),
    "negative": GOOD.replace("cin_p_pf = 10.19", "cin_p_pf = -10.19"),
    "ratio not its C_in / C_fb": GOOD.replace("ratio_n = 100", "ratio_n = 100.1"),
    "moves with frequency": GOOD.replace("cfreq_dev_ppm = 1.2e-08", "cfreq_dev_ppm = 250"),
    "no caps lines": "\nCircuit: input_caps characterisation bench\nError: no such vector i(vxp)\n",
    "empty": "",
    "blank lines only": "\n\n  \n",
}


@pytest.mark.parametrize("case", sorted(BAD_LOGS))
def test_bad_log_fails(tmp_path, case):
    assert BAD_LOGS[case] != GOOD
    log = tmp_path / "run.log"
    log.write_text(BAD_LOGS[case], encoding="utf-8")
    with pytest.raises(measure.MeasureError):
        measure.caps_figures(measure.read_log(log))
    result = run_measure(log)
    assert result.returncode != 0
    assert "gunwale.bench.measure:" in result.stderr
    assert "ratio_min" not in result.stdout


def test_missing_log_fails(tmp_path):
    log = tmp_path / "absent" / "run.log"
    with pytest.raises(measure.MeasureError):
        measure.read_log(log)
    result = run_measure(log)
    assert result.returncode != 0
    assert "gunwale.bench.measure:" in result.stderr and "ratio_min" not in result.stdout
