"""The match benches: the pairs' offset, the mirrors' ratio error and r_out
(docs/primitives.md; Architecture of release 1, section 4).

The decks (benches/match_*.sp with benches/match_pair_offset.inc and
benches/match_mirror_stimulus.inc) print the figures that the rows judge,
offset_mv, ratio_err_pct and rout_kohm; there is no post script. They run in
ngspice on ideal stand-ins whose answers are hand values, with each sign of
the figure (tests/cases/match_pair_ideal.spice, match_mirror_ideal.spice); on
the schematic stand-ins of the kit's devices (tests/cases/match_*_standin*.spice),
where the symmetric cells read zero without mismatch and 40 mismatch samples,
drawn as signoff draws them, agree with the Pelgrom hand figure within 25 %, a
pair of half the fingers reading sqrt(2) more; and with the mirror's sweep cut
short, where no figure may be printed. A missing ngspice or kit fails, never
skips.
"""

import math
import os
import re
import statistics
import tomllib
from pathlib import Path

import pytest
from spice_kit import deck_body, figures_of, run_spice, spice_folder

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
MIRROR_STIMULUS = BENCHES / "match_mirror_stimulus.inc"

# bench: (cell, the figures its deck prints)
DECKS = {
    "match_pair_lvn_ic": ("lib_pair_lvn_ic", ["offset_mv"]),
    "match_pair_lvn_cc": ("lib_pair_lvn_cc", ["offset_mv"]),
    "match_pair_lvp_cc": ("lib_pair_lvp_cc", ["offset_mv"]),
    "match_mirror_lvn_1to4": ("lib_mirror_lvn_1to4", ["ratio_err_pct", "rout_kohm"]),
    "match_mirror_hvp_1to1": ("lib_mirror_hvp_1to1", ["ratio_err_pct", "rout_kohm"]),
}

# --- hand values of the ideal stand-ins (their files say how) ----------------

# pairs: 20 uA into gm; VGS = 20 uA / gm; nmos offset = VGS_A - VGS_B, pmos the negative
def _pair_mv(gm_a, gm_b, pmos=False):
    sign = -1 if pmos else 1
    return sign * 1e3 * (20e-6 / gm_a - 20e-6 / gm_b)


IDEAL_PAIR = {
    ("match_pair_lvn_ic", "a_high"): _pair_mv(40e-6, 40.4e-6),
    ("match_pair_lvn_cc", "a_high"): _pair_mv(40e-6, 40.8e-6),
    ("match_pair_lvp_cc", "a_high"): _pair_mv(40e-6, 40.2e-6, pmos=True),
    ("match_pair_lvn_ic", "b_high"): _pair_mv(40.4e-6, 40e-6),
    ("match_pair_lvn_cc", "b_high"): _pair_mv(40.8e-6, 40e-6),
    ("match_pair_lvp_cc", "b_high"): _pair_mv(40.2e-6, 40e-6, pmos=True),
}


# mirrors: I_OUT = k V_ref + V_ref / R_o at OUT = V(REF), V_ref = I_REF R_ref; r_out = R_o
def _mirror(ratio, i_ref, r_ref, k, r_o):
    v_ref = i_ref * r_ref
    i_out = k * v_ref + v_ref / r_o
    return {"ratio_err_pct": 100 * (i_out / (ratio * i_ref) - 1), "rout_kohm": r_o / 1e3}


IDEAL_MIRROR = {
    ("match_mirror_lvn_1to4", "high"): _mirror(4, 10e-6, 50e3, 81.6e-6, 1e6),
    ("match_mirror_hvp_1to1", "high"): _mirror(1, 5e-6, 100e3, 10.3e-6, 2e6),
    ("match_mirror_lvn_1to4", "low"): _mirror(4, 10e-6, 50e3, 76e-6, 500e3),
    ("match_mirror_hvp_1to1", "low"): _mirror(1, 5e-6, 100e3, 9.6e-6, 5e6),
}
# 1 % (the hand check's bound): ideal elements read to the six digits that echo prints
IDEAL_TOLERANCE = 0.01

# --- the hand calculation (docs/primitives.md, "Hand calculation") -----------

MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
# I / gm of one finger at its bench current, tt, 27 C: the kit's model, dVGS per ln(I)
# (studies/match_mismatch.out, "One finger at its bench current")
I_OVER_GM_V = {"pair_lvn": 48.24e-3, "pair_lvp": 58.23e-3, "mirror_lvn": 94.91e-3,
               "mirror_hvp": 113.15e-3}
# device, finger W and L (um), fingers of A and B (REF and OUT)
CELLS = {"pair_lvn": ("sg13_lv_nmos", 2.0, 0.5, 8, 8), "pair_lvp": ("sg13_lv_pmos", 4.0, 0.5, 8, 8),
         "mirror_lvn": ("sg13_lv_nmos", 2.0, 1.0, 1, 4), "mirror_hvp": ("sg13_hv_pmos", 2.0, 1.0, 4, 4)}
# the figures docs/primitives.md and the rows' reasons quote
HAND = {"pair_lvn": 1.954, "pair_lvp": 0.781, "mirror_lvn": 3.27, "mirror_hvp": 2.00}
# the simulation against the hand figure: 40 samples estimate a sigma to +-11 %
AGREE = 0.25


def card(device):
    """{delvto, factuo} of the device's mismatch card."""
    lib = "sg13g2_moshv_mismatch.lib" if "_hv_" in device else "sg13g2_moslv_mismatch.lib"
    path = MODELS / lib
    if not path.is_file():
        pytest.fail(f"the kit's mismatch card {path} is missing (PDK_ROOT)")
    name = "sg13g2_" + device[len("sg13_"):]
    found = dict(re.findall(rf"(?m)^\.param\s+{name}_(delvto|factuo)_mm\s*=\s*(\S+)", path.read_text()))
    return {key: float(value) for key, value in found.items()}


def hand_sigma(kind, fingers=None):
    """sigma of the pair offset (mV) or of the mirror ratio error (%): per finger
    A_VT / sqrt(W L) and (I / gm) A_beta / sqrt(W L) in quadrature, averaged over
    each side's fingers, the two sides in quadrature; the mirror's in gm / I."""
    device, w, l, na, nb = CELLS[kind]
    if fingers:
        na, nb = fingers
    c = card(device)
    area = w * l
    finger = math.hypot(c["delvto"] / math.sqrt(area), I_OVER_GM_V[kind] * c["factuo"] / math.sqrt(area))
    both = finger * math.sqrt(1 / na + 1 / nb)
    return 1e3 * both if kind.startswith("pair") else 100 * both / I_OVER_GM_V[kind]


def test_hand_values_follow_the_cards():
    assert card("sg13_lv_nmos") == {"delvto": 0.0039, "factuo": 0.005}
    assert card("sg13_lv_pmos") == {"delvto": 0.0022, "factuo": 0.0033}
    assert card("sg13_hv_pmos") == {"delvto": 0.0045, "factuo": 0.004}
    # Pelgrom alone for the lvn pair: 3.9 mV um x sqrt(2) / sqrt(16 um x 0.5 um)
    assert 3.9 * math.sqrt(2) / math.sqrt(16 * 0.5) == pytest.approx(1.950, abs=5e-4)
    for kind, value in HAND.items():
        assert hand_sigma(kind) == pytest.approx(value, abs=6e-4 if kind.startswith("pair") else 6e-3), kind
    # half the fingers, half the area: sqrt(2) more
    assert hand_sigma("pair_lvn", (4, 4)) / hand_sigma("pair_lvn") == pytest.approx(math.sqrt(2), rel=1e-12)


# --- the configuration --------------------------------------------------------

def config():
    with open(ROOT / "signoff" / "bridge_input.toml", "rb") as f:
        return tomllib.load(f)


def match_rows():
    return {s["name"]: s for s in config()["spec"]
            if s["figure"].split(".")[0] in DECKS}


def test_each_bench_names_its_deck_and_cell():
    benches = {b["name"]: b for b in config()["bench"] if b["name"] in DECKS}
    assert sorted(benches) == sorted(DECKS)
    for name, (cell, _) in DECKS.items():
        assert benches[name] == {"name": name, "deck": f"benches/{name}.sp", "cell": cell}
        text = (BENCHES / f"{name}.sp").read_text()
        assert re.findall(r"(?im)^X\w+\s.*\s(\S+)\s*$", text) == [cell]
        include = "match_pair_offset.inc" if "pair" in name else "match_mirror_stimulus.inc"
        assert re.findall(r"(?im)^\.include\s+(\S+)\s*$", text) == [include]


ROW_LIMITS = {
    # name: (figure, min, max, samples, statistic)
    "match_pair_lvn_ic_sigma": ("match_pair_lvn_ic.offset_mv", None, 2.4, 40, "sigma"),
    "match_pair_lvn_ic_offset": ("match_pair_lvn_ic.offset_mv", -0.2, 0.2, None, None),
    "match_pair_lvn_cc_sigma": ("match_pair_lvn_cc.offset_mv", None, 2.4, 40, "sigma"),
    "match_pair_lvn_cc_offset": ("match_pair_lvn_cc.offset_mv", -0.2, 0.2, None, None),
    "match_pair_lvp_cc_sigma": ("match_pair_lvp_cc.offset_mv", None, 0.97, 40, "sigma"),
    "match_pair_lvp_cc_offset": ("match_pair_lvp_cc.offset_mv", -0.08, 0.08, None, None),
    "mirror_lvn_1to4_err": ("match_mirror_lvn_1to4.ratio_err_pct", -1, 1, None, None),
    "mirror_lvn_1to4_err_mc": ("match_mirror_lvn_1to4.ratio_err_pct", -12, 12, 40, "3sigma"),
    "mirror_lvn_1to4_rout": ("match_mirror_lvn_1to4.rout_kohm", 45, None, None, None),
    "mirror_hvp_1to1_err": ("match_mirror_hvp_1to1.ratio_err_pct", -1, 1, None, None),
    "mirror_hvp_1to1_err_mc": ("match_mirror_hvp_1to1.ratio_err_pct", -7.4, 7.4, 40, "3sigma"),
    "mirror_hvp_1to1_rout": ("match_mirror_hvp_1to1.rout_kohm", 9300, None, None, None),
}


def test_the_rows():
    rows = match_rows()
    assert sorted(rows) == sorted(ROW_LIMITS)
    for name, (figure, low, high, samples, statistic) in ROW_LIMITS.items():
        row = rows[name]
        assert name.startswith(("match_", "mirror_"))
        assert (row["figure"], row.get("min"), row.get("max"), row.get("samples"), row.get("statistic")) \
            == (figure, low, high, samples, statistic), name
        assert row["about"] and len(row["reason"].split()) >= 3, name
        assert not ({"at", "corners", "stretch"} & set(row)), name


def _down(value, digits=2):
    """value rounded down to two significant digits"""
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / scale) * scale


def test_limits_are_the_hand_figures_with_margin():
    rows = match_rows()
    for name, kind in (("match_pair_lvn_ic_sigma", "pair_lvn"), ("match_pair_lvn_cc_sigma", "pair_lvn"),
                       ("match_pair_lvp_cc_sigma", "pair_lvp")):
        assert rows[name]["max"] == pytest.approx(_down(1.25 * hand_sigma(kind))), name
    for name, kind in (("mirror_lvn_1to4_err_mc", "mirror_lvn"), ("mirror_hvp_1to1_err_mc", "mirror_hvp")):
        assert rows[name]["max"] == pytest.approx(_down(1.25 * 3 * hand_sigma(kind))), name
        assert rows[name]["min"] == -rows[name]["max"]
    # a tenth of the hand sigma, rounded, for the offset without mismatch
    assert rows["match_pair_lvn_ic_offset"]["max"] == round(hand_sigma("pair_lvn") / 10, 1)
    assert rows["match_pair_lvp_cc_offset"]["max"] == round(hand_sigma("pair_lvp") / 10, 2)


def test_pending_rows_cover_the_cells_not_drawn():
    """A cell outside library.cells has its rows pending; a drawn one has none."""
    pending = (ROOT / "signoff" / "pending").read_text()
    drawn = set(config()["library"]["cells"])
    for cell, prefix in (("lib_pair_lvn_ic", "match_pair_lvn_ic_"), ("lib_pair_lvn_cc", "match_pair_lvn_cc_"),
                         ("lib_pair_lvp_cc", "match_pair_lvp_cc_"), ("lib_mirror_lvn_1to4", "mirror_lvn_1to4_"),
                         ("lib_mirror_hvp_1to1", "mirror_hvp_1to1_")):
        assert (f"bridge_input:spec:{prefix}* " in pending) != (cell in drawn), cell


# --- the stand-ins ------------------------------------------------------------

def _subckts(path):
    text = path.read_text()
    return {m.group(1): (m.group(2).split(), m.group(3))
            for m in re.finditer(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1$", text)}


@pytest.mark.parametrize("name, fingers", [("match_pair_standin.spice", 8), ("match_pair_standin_nf4.spice", 4)])
def test_pair_standins_are_the_cells_devices(name, fingers):
    cells = _subckts(CASES / name)
    assert sorted(cells) == ["lib_pair_lvn_cc", "lib_pair_lvn_ic", "lib_pair_lvp_cc"]
    for cell, (ports, body) in cells.items():
        assert ports == ["DA", "DB", "GA", "GB", "S", "B"]
        device, w = ("sg13_lv_pmos", "4u") if "lvp" in cell else ("sg13_lv_nmos", "2u")
        lines = re.findall(r"(?m)^X\S+ (.*)$", body)
        expected = [f"D{s} G{s} S B {device} w={w} l=0.5u ng=1" for s in "AB" for _ in range(fingers)]
        assert lines == expected, cell


def test_mirror_standins_are_the_cells_devices():
    cells = _subckts(CASES / "match_mirror_standin.spice")
    assert sorted(cells) == ["lib_mirror_hvp_1to1", "lib_mirror_lvn_1to4"]
    for cell, (ports, body) in cells.items():
        assert ports == ["REF", "OUT", "S", "B"]
    lvn = re.findall(r"(?m)^X\S+ (.*)$", cells["lib_mirror_lvn_1to4"][1])
    assert lvn == ["REF REF S B sg13_lv_nmos w=2u l=1u ng=1"] + ["OUT REF S B sg13_lv_nmos w=2u l=1u ng=1"] * 4
    hvp = re.findall(r"(?m)^X\S+ (.*)$", cells["lib_mirror_hvp_1to1"][1])
    assert hvp == ["REF REF S B sg13_hv_pmos w=2u l=1u ng=1"] * 4 + ["OUT REF S B sg13_hv_pmos w=2u l=1u ng=1"] * 4
    # the drawn cell's netlist, less its dummies (every terminal on B)
    drawn = re.findall(r"(?m)^X\S+ (.*)$", (ROOT / "netlists" / "lib_mirror_hvp_1to1.spice").read_text())
    assert [line for line in drawn if not line.startswith("B B B B ")] == hvp


# --- running the decks --------------------------------------------------------

def run_bench(bench, header, folder, edit=None):
    """Run benches/BENCH.sp after the header lines, as signoff would; returns stdout.
    edit, if given, changes the mirror stimulus first."""
    exe = spice_folder(folder, "the match bench")
    body = deck_body(BENCHES / f"{bench}.sp")
    if edit is not None:
        (folder / "stimulus.inc").write_text(edit(MIRROR_STIMULUS.read_text()))
        body = body.replace(f'"{MIRROR_STIMULUS.resolve()}"', "stimulus.inc")
    (folder / "run.sp").write_text("\n".join([f"{bench} in a test"] + header + [body]))
    stdout, _ = run_spice(exe, folder, "run.sp", bench)
    return stdout


def printed(stdout):
    return [m.group(1) for m in re.finditer(r"^\s*(\w+)\s*=\s*[-+.\d]", stdout, re.MULTILINE)]


def kit_header(seed=None, temp=27, vdd=1.2, standin=None):
    """The MOS models and conditions as signoff's header writes them; a seed draws one
    mismatch sample."""
    end = "_mismatch" if seed else ""
    return [f".lib cornerMOSlv.lib mos_tt{end}", f".lib cornerMOShv.lib mos_tt{end}",
            f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}", f".include {standin}"]


@pytest.mark.parametrize("bench, section", sorted(IDEAL_PAIR))
def test_pair_deck_reads_the_ideal_standin(tmp_path, bench, section):
    stdout = run_bench(bench, [f".lib {CASES / 'match_pair_ideal.spice'} {section}",
                               ".param vdd=1.2", ".temp 27"], tmp_path)
    assert printed(stdout) == ["offset_mv"]
    value = figures_of(stdout)["offset_mv"]
    hand = IDEAL_PAIR[(bench, section)]
    assert abs(value / hand - 1) <= IDEAL_TOLERANCE, (value, hand)


def test_ideal_pair_hand_values():
    # each sign and each cell apart, so that a swapped side or cell shows
    assert IDEAL_PAIR[("match_pair_lvn_ic", "a_high")] == pytest.approx(4.9505, abs=1e-4)
    assert IDEAL_PAIR[("match_pair_lvn_cc", "a_high")] == pytest.approx(9.8039, abs=1e-4)
    assert IDEAL_PAIR[("match_pair_lvp_cc", "a_high")] == pytest.approx(-2.4876, abs=1e-4)
    for (bench, section), value in IDEAL_PAIR.items():
        other = "b_high" if section == "a_high" else "a_high"
        assert IDEAL_PAIR[(bench, other)] == pytest.approx(-value, rel=1e-12)
    assert len({round(abs(v), 6) for v in IDEAL_PAIR.values()}) == 3


@pytest.mark.parametrize("bench, section", sorted(IDEAL_MIRROR))
def test_mirror_deck_reads_the_ideal_standin(tmp_path, bench, section):
    stdout = run_bench(bench, [f".lib {CASES / 'match_mirror_ideal.spice'} {section}",
                               ".param vdd=1.2", ".temp 27"], tmp_path)
    assert printed(stdout) == ["ratio_err_pct", "rout_kohm"]
    figures = figures_of(stdout)
    for name, hand in IDEAL_MIRROR[(bench, section)].items():
        assert abs(figures[name] / hand - 1) <= IDEAL_TOLERANCE, (name, figures[name], hand)


def test_ideal_mirror_hand_values():
    assert IDEAL_MIRROR[("match_mirror_lvn_1to4", "high")] == pytest.approx(
        {"ratio_err_pct": 3.25, "rout_kohm": 1000}, rel=1e-12)
    assert IDEAL_MIRROR[("match_mirror_hvp_1to1", "high")] == pytest.approx(
        {"ratio_err_pct": 8.0, "rout_kohm": 2000}, rel=1e-12)
    assert IDEAL_MIRROR[("match_mirror_lvn_1to4", "low")] == pytest.approx(
        {"ratio_err_pct": -2.5, "rout_kohm": 500}, rel=1e-12)
    assert IDEAL_MIRROR[("match_mirror_hvp_1to1", "low")] == pytest.approx(
        {"ratio_err_pct": -2.0, "rout_kohm": 5000}, rel=1e-12)


def test_mirror_sweep_cut_short_prints_no_figure(tmp_path):
    """Two points in place of three: the deck prints neither figure, so the run gives
    signoff no value, never a wrong one."""
    def cut(text):
        assert text.count("dc vdv -0.1 0.1 0.1") == 1
        return text.replace("dc vdv -0.1 0.1 0.1", "dc vdv -0.1 0.1 0.2")
    stdout = run_bench("match_mirror_lvn_1to4", [f".lib {CASES / 'match_mirror_ideal.spice'} high",
                                                 ".param vdd=1.2", ".temp 27"], tmp_path, edit=cut)
    assert "mirror_sweep_failed" in stdout
    assert printed(stdout) == []


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_symmetric_standin_reads_zero_without_mismatch(tmp_path, bench):
    """The schematic stand-ins are symmetric: no offset and no ratio error, by hand."""
    standin = CASES / ("match_mirror_standin.spice" if "mirror" in bench else "match_pair_standin.spice")
    stdout = run_bench(bench, kit_header(standin=standin), tmp_path)
    figures = figures_of(stdout)
    assert printed(stdout) == DECKS[bench][1]
    if "pair" in bench:
        assert abs(figures["offset_mv"]) < 1e-6
    else:
        # the gate current of the lv mirror's five gates, 11 pA of 10 uA, is all that reads
        assert abs(figures["ratio_err_pct"]) < 1e-3
        assert figures["rout_kohm"] > 0


# --- mismatch: 40 samples on the schematic stand-ins against the hand figure ---

SAMPLES = 40


def sample_sigma(tmp_path, bench, standin, figure):
    values = []
    for seed in range(1, SAMPLES + 1):
        stdout = run_bench(bench, kit_header(seed, standin=standin), tmp_path / f"s{seed}")
        values.append(figures_of(stdout)[figure])
    assert len(set(values)) == SAMPLES, "the samples repeat: mismatch does not act"
    return statistics.stdev(values)


@pytest.fixture(scope="module")
def lvn_pair_sigmas(tmp_path_factory):
    folder = tmp_path_factory.mktemp("match_mc")
    return {fingers: sample_sigma(folder / f"nf{fingers}", "match_pair_lvn_ic",
                                  CASES / ("match_pair_standin.spice" if fingers == 8
                                           else "match_pair_standin_nf4.spice"), "offset_mv")
            for fingers in (8, 4)}


def test_pair_sigma_agrees_with_the_hand_figure(lvn_pair_sigmas):
    sim = lvn_pair_sigmas[8]
    assert abs(sim / hand_sigma("pair_lvn") - 1) <= AGREE, (sim, hand_sigma("pair_lvn"))


def test_half_the_fingers_read_sqrt2_more(lvn_pair_sigmas):
    """The check that the 25 % window is for: half the area, sqrt(2) the sigma."""
    sim = lvn_pair_sigmas[4]
    assert abs(sim / hand_sigma("pair_lvn", (4, 4)) - 1) <= AGREE, sim
    # the same seeds on both stand-ins: their ratio is steadier than either sigma
    assert lvn_pair_sigmas[4] / lvn_pair_sigmas[8] == pytest.approx(math.sqrt(2), rel=0.1)


@pytest.mark.parametrize("bench, kind, standin, figure", [
    ("match_pair_lvp_cc", "pair_lvp", "match_pair_standin.spice", "offset_mv"),
    ("match_mirror_lvn_1to4", "mirror_lvn", "match_mirror_standin.spice", "ratio_err_pct"),
    ("match_mirror_hvp_1to1", "mirror_hvp", "match_mirror_standin.spice", "ratio_err_pct"),
])
def test_other_cells_agree_with_the_hand_figure(tmp_path, bench, kind, standin, figure):
    sim = sample_sigma(tmp_path, bench, CASES / standin, figure)
    assert abs(sim / hand_sigma(kind) - 1) <= AGREE, (sim, hand_sigma(kind))
