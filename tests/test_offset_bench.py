"""The residual offset bench (benches/offset.sp, benches/offset_stimulus.inc) and its
post script gunwale.bench.offset (Architecture of release 1, sections 6 and 8;
design review of release 1, R4, R9, R13, R14, R15).

On the plain stand-in (tests/cases/input_chopper_plain.spice: ideal switches and
capacitors, a fraction of a second a run), each figure against its hand value:
  - an injected input offset of +20 uV and -20 uV (a source in series with the
    bridge's INP) moves vos_pos_uv and vos_neg_uv by that much within 2 uV, and
    vos_uv takes its sign (R9);
  - a compensation short by 0.31 mV (the quantisation residual of code 29, R13)
    reads V_comp 0.31 mV lower and vos within 1 uV of the exact compensation's;
  - the amplifier's own 1 mV with the choppers held still reads back as
    1 mV x (C_in + C_fb + C_p) / C_in within 2 %, C_p its 1.3 pF and the stand-in's 1 pF;
  - 22 Mohm across the bridge outputs: i_dc_na = V_off / (22 Mohm + 3.7 kohm) and
    vos moved by -3.7 kohm x i_dc, each sign;
  - the case with the model's offset removed by chopping reads under 15 uV.
On the cell's own schematic (netlists/input_chopper.spice, the kit's devices, C_pf
and CH_pf included), one run at tt and its rerun ten times tighter agree within
5 uV (R4). Then the post script alone: the worse of two unequal values in both
orders, and a missing or garbled log or waveform, which fail.
A missing ngspice, openvaf, PDK_ROOT or clock library fails, never skips.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import pytest
from spice_kit import amp_osdi, figures_of, spice_folder

from gunwale.bench import offset

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"
STIMULUS = ROOT / "benches" / "offset_stimulus.inc"
CASES = ROOT / "tests" / "cases"
PLAIN = CASES / "input_chopper_plain.spice"
SCHEMATIC = ROOT / "netlists" / "input_chopper.spice"
CLOCKGEN = ROOT / "build" / "clockgen" / "clockgen.so"
OPTIONS = ".options reltol=1e-5 abstol=1e-10 vntol=1e-5 chgtol=1e-18 method=gear"
TIGHT = ".options reltol=1e-6 abstol=1e-11 vntol=1e-6 chgtol=1e-19 method=gear"

FIGURES = ["gain", "vos_uv", "vos_pos_uv", "vos_neg_uv", "vos_ungated_uv", "v_comp_pos_mv",
           "v_comp_neg_mv", "v_off_pos_mv", "v_off_neg_mv", "i_dc_na", "i_dc_pos_na",
           "i_dc_neg_na"]

# the plain stand-in's elements and the bench's
C_IN = 10.19e-12
C_FB = 101.9e-15
C_AMP = 1.3e-12          # the model's cin
C_CS = 1e-12             # the bench's stand-in capacitor on each virtual ground
AMP_VOS = 1e-3
R_DIFF = 3.7e3           # the bridge's output resistance, INP to INN
V_OFF = 0.1

HEADER = """offset bench test at tt, 1.2 V, 27 C (as signoff's header)
.lib {kit}/cornerMOSlv.lib mos_tt
.lib {kit}/cornerMOShv.lib mos_tt
.lib {kit}/cornerRES.lib res_typ
.lib {kit}/cornerCAP.lib cap_typ
.lib {kit}/cornerHBT.lib hbt_typ
.lib {kit}/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=1.2
.include {cell}
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return amp_osdi(tmp_path_factory.mktemp("osdi"))


TRAN = "tran 1n $&t_stop 0 20n"


def run_bench(folder, cell, osdi_path, changes=(), cell_changes=(), max_step=None):
    """The deck as signoff runs it, on `cell`, with (old, new) text changes to the
    stimulus and to the cell, and both transients at max_step if given; then the
    post script. ({figure}, CPU s, run log)."""
    if not CLOCKGEN.is_file():
        pytest.fail(f"{CLOCKGEN} is missing: run make clockgen")
    exe = spice_folder(folder, "the offset bench")
    with open(folder / ".spiceinit", "a") as f:
        f.write(f"osdi '{osdi_path}'\n")
    stimulus = STIMULUS.read_text().replace("$ROOT", str(ROOT))
    for old, new in changes:
        assert stimulus.count(old) == 1, old
        stimulus = stimulus.replace(old, new)
    if max_step is not None:
        assert stimulus.count(TRAN) == 2
        stimulus = stimulus.replace(TRAN, TRAN.replace(" 20n", f" {max_step}"))
    (folder / "offset_stimulus.inc").write_text(stimulus)
    text = Path(cell).read_text()
    for old, new in cell_changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (folder / "cell.spice").write_text(text)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    body = DECK.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(HEADER.format(kit=kit, cell="cell.spice") + body)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run([exe, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"),
                          timeout=1800)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    errors = [l for l in (proc.stdout + proc.stderr).splitlines()
              if re.search(r"error|too small|aborted", l, re.IGNORECASE)]
    assert proc.returncode == 0 and not errors, (proc.returncode, errors[:5])
    post = subprocess.run([sys.executable, "-m", "gunwale.bench.offset", str(folder / "run.log"),
                           str(folder / "offset_wave.txt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert post.returncode == 0, post.stderr
    figures = figures_of(post.stdout)
    assert list(figures) == FIGURES, post.stdout
    return figures, cpu, proc.stdout


# --- the plain stand-in: hand values ---------------------------------------------

@pytest.fixture(scope="module")
def plain(tmp_path_factory, osdi):
    runs = {}

    def get(name, changes=(), cell_changes=()):
        if name not in runs:
            # 1 ns steps: the plain stand-in has no dynamics of its own to hold the
            # solver's steps short at the edges, where the delay lines then ring
            runs[name] = run_bench(tmp_path_factory.mktemp(name), PLAIN, osdi, changes,
                                   cell_changes, max_step="1n")[0]
        return runs[name]
    return get


def test_plain_reads_near_zero(plain):
    f = plain("base")
    # the model's 1 mV is chopped away; what is left is the loop's own (9 uV at most
    # on this stand-in, odd in the bridge offset)
    assert abs(f["vos_pos_uv"]) < 15 and abs(f["vos_neg_uv"]) < 15
    assert f["gain"] == pytest.approx(C_IN / C_FB, rel=1e-3)
    assert f["v_off_pos_mv"] == pytest.approx(100, abs=1e-6)
    assert f["v_off_neg_mv"] == pytest.approx(-100, abs=1e-6)
    # the stand-in sized by the calibration: V_comp is V_off to 1e-5
    assert f["v_comp_pos_mv"] == pytest.approx(100, abs=1e-3)
    assert f["v_comp_neg_mv"] == pytest.approx(-100, abs=1e-3)
    assert abs(f["i_dc_na"]) < 0.1


@pytest.mark.parametrize("vinj_uv", [20, -20])
def test_injected_offset_reads_back(plain, vinj_uv):
    base = plain("base")
    f = plain(f"vinj{vinj_uv}", [(".param voff=0.1 vt=4m vinj=0 vq=0",
                                  f".param voff=0.1 vt=4m vinj={vinj_uv}u vq=0")])
    assert f["vos_pos_uv"] - base["vos_pos_uv"] == pytest.approx(vinj_uv, abs=2)
    assert f["vos_neg_uv"] - base["vos_neg_uv"] == pytest.approx(vinj_uv, abs=2)
    assert (f["vos_uv"] > 0) == (vinj_uv > 0)


def test_quantisation_residual_is_not_offset(plain):
    base = plain("base")
    f = plain("vq", [(".param voff=0.1 vt=4m vinj=0 vq=0", ".param voff=0.1 vt=4m vinj=0 vq=0.31m")])
    assert f["v_comp_pos_mv"] == pytest.approx(100 - 0.31, abs=1e-3)
    assert f["v_comp_neg_mv"] == pytest.approx(-(100 - 0.31), abs=1e-3)
    assert f["vos_pos_uv"] == pytest.approx(base["vos_pos_uv"], abs=1)
    assert f["vos_neg_uv"] == pytest.approx(base["vos_neg_uv"], abs=1)


def test_model_offset_with_choppers_held(plain):
    f = plain("still", [(".param cal=1 chop=1 ", ".param cal=1 chop=0 ")])
    hand_uv = AMP_VOS * (C_IN + C_FB + C_AMP + C_CS) / C_IN * 1e6
    assert hand_uv == pytest.approx(1235.7, abs=0.1)
    assert f["vos_pos_uv"] == pytest.approx(hand_uv, rel=0.02)
    assert f["vos_neg_uv"] == pytest.approx(hand_uv, rel=0.02)


def test_dc_load_reads_as_current_and_offset(plain):
    base = plain("base")
    f = plain("leak", cell_changes=[(".param rleak=1e12", ".param rleak=22Meg")])
    i_na = V_OFF / (22e6 + R_DIFF) * 1e9
    assert i_na == pytest.approx(4.5447, abs=1e-4)
    assert f["i_dc_pos_na"] == pytest.approx(i_na, rel=0.01)
    assert f["i_dc_neg_na"] == pytest.approx(-i_na, rel=0.01)
    assert f["vos_pos_uv"] - base["vos_pos_uv"] == pytest.approx(-R_DIFF * i_na * 1e-3, abs=1)
    assert f["vos_neg_uv"] - base["vos_neg_uv"] == pytest.approx(R_DIFF * i_na * 1e-3, abs=1)


# --- the cell's schematic: R4 ----------------------------------------------------

def test_ten_times_tighter_agrees(tmp_path, osdi):
    """R4: one point of the deck (the cell's schematic at tt) rerun with every
    tolerance ten times tighter agrees within 5 uV, a tenth of the limit."""
    assert STIMULUS.read_text().count(OPTIONS) == 1
    f, cpu, _ = run_bench(tmp_path / "deck", SCHEMATIC, osdi)
    t, cpu_t, _ = run_bench(tmp_path / "tight", SCHEMATIC, osdi, [(OPTIONS, TIGHT)])
    print(f"deck {f}\ntight {t}\nCPU {cpu:.1f} s and {cpu_t:.1f} s")
    for name in ("vos_pos_uv", "vos_neg_uv"):
        assert abs(f[name] - t[name]) < 5, name
    # the ungated figure is the worse of two offsets that are nearly equal and opposite
    # (the residual is odd in the bridge offset), so its sign may flip between the runs
    assert abs(abs(f["vos_ungated_uv"]) - abs(t["vos_ungated_uv"])) < 5
    assert t["gain"] == pytest.approx(f["gain"], rel=1e-4)


# --- the post script on its own --------------------------------------------------

@pytest.mark.parametrize("a, b, want", [(3.0, -5.0, -5.0), (-5.0, 3.0, -5.0), (4.0, -4.0, 4.0),
                                        (-2.0, 1.0, -2.0), (1.0, -2.0, -2.0)])
def test_worse_picks_the_larger_abs_in_both_orders(a, b, want):
    assert offset.worse(a, b) == want


SETTINGS = {"t_pos_s": 5.34e-6, "t_neg_s": 1.534e-5, "periods": 1, "vdd_v": 1.2,
            "cal_out_0_v": 0.0, "cal_out_1_v": 0.4, "cal_out_2_v": -0.4, "cal_out_3_v": 0.0,
            "cal_vin_0_v": 0.0, "cal_vin_1_v": 0.004, "cal_vin_2_v": 0.0, "cal_vin_3_v": 0.0,
            "cal_vc_0_v": 0.0, "cal_vc_1_v": 0.0, "cal_vc_2_v": 0.04, "cal_vc_3_v": 0.0,
            "cal_t_0_s": 2.8e-6, "cal_t_1_s": 6.3e-6, "cal_t_2_s": 9.8e-6, "cal_t_3_s": 1.33e-5}


def means(out_pos, out_neg, idc_pos=0.0, idc_neg=0.0):
    """Two windows at +-100 mV with the stand-in at +-1 V (K = 0.1: V_comp = V_off)."""
    return {"pos": {"out": out_pos, "out_ungated": out_pos, "vref": 0.1, "vc": 1.0, "idc": idc_pos},
            "neg": {"out": out_neg, "out_ungated": out_neg, "vref": -0.1, "vc": -1.0, "idc": idc_neg}}


@pytest.mark.parametrize("pos_uv, neg_uv", [(10.0, -30.0), (-30.0, 10.0), (30.0, -10.0)])
def test_figures_pick_the_worse_window(pos_uv, neg_uv):
    f = offset.offset_figures(SETTINGS, means(100 * pos_uv * 1e-6, 100 * neg_uv * 1e-6,
                                              2e-9, -5e-9))
    assert f["gain"] == pytest.approx(100)
    assert f["vos_pos_uv"] == pytest.approx(pos_uv)
    assert f["vos_neg_uv"] == pytest.approx(neg_uv)
    assert f["vos_uv"] == pytest.approx(pos_uv if abs(pos_uv) > abs(neg_uv) else neg_uv)
    assert f["v_comp_pos_mv"] == pytest.approx(100)
    assert f["i_dc_na"] == pytest.approx(-5)


def test_calibration_removes_the_drift():
    s = dict(SETTINGS)
    # a drift of 1 mV per 10.5 us on top of every level
    for k in range(4):
        s[f"cal_out_{k}_v"] += 1e-3 * (s[f"cal_t_{k}_s"] - s["cal_t_0_s"]) / 10.5e-6
    gain, k = offset.calibration(s)
    assert gain == pytest.approx(100, rel=1e-9)
    assert k == pytest.approx(0.1, rel=1e-9)


def log_text(s=SETTINGS):
    return "Circuit: offset\n" + "".join(f"{name} = {value:.9g}\n" for name, value in s.items())


def test_parse_settings_reads_the_log():
    assert offset.parse_settings(log_text()) == SETTINGS


BAD_LOGS = {
    "missing window": log_text().replace("t_neg_s = 1.534e-05\n", ""),
    "missing level": log_text().replace("cal_vc_2_v = 0.04\n", ""),
    "printed twice": log_text() + "periods = 1\n",
    "garbled value": log_text().replace("cal_out_1_v = 0.4", "cal_out_1_v = 0.4#"),
    "empty value": log_text().replace("vdd_v = 1.2", "vdd_v = "),
    "nan": log_text().replace("cal_out_1_v = 0.4", "cal_out_1_v = nan"),
    "no periods": log_text().replace("periods = 1", "periods = 0"),
    "half a period": log_text().replace("periods = 1", "periods = 1.5"),
    "windows swapped": log_text().replace("t_neg_s = 1.534e-05", "t_neg_s = 1e-06"),
    "empty": "",
}


@pytest.mark.parametrize("name", sorted(BAD_LOGS))
def test_parse_settings_rejects(name):
    with pytest.raises(offset.OffsetError):
        offset.parse_settings(BAD_LOGS[name])


def test_calibration_rejects_no_steps():
    for key in ("cal_vin_1_v", "cal_vc_2_v"):
        s = dict(SETTINGS, **{key: 0.0})
        with pytest.raises(offset.OffsetError):
            offset.calibration(s)


def wave_text(rows):
    names = " ".join(offset.COLUMNS)
    return f" {names}\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows)


def square_wave(periods=5, vdd=1.2, start=0.34e-6, glitch=None):
    """Rows of a generator-like waveform: 5 us periods, a 62.5 ns gate before each phase."""
    rows, half = [], 2.5e-6
    t = 0.0
    rows.append([t, 0.0, vdd, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    for k in range(2 * periods):
        edge = start + k * half
        p1 = vdd if k % 2 == 0 else 0.0
        for tt, g, a, b in ((edge - 62.5e-9, 0.0, vdd - p1, p1), (edge - 62.4e-9, vdd, 0.0, 0.0),
                            (edge, vdd, 0.0, 0.0), (edge + 0.1e-9, 0.0, p1, vdd - p1)):
            rows.append([tt, 0.01, g, a, b, 0.1, 0.1, 1.0, 1e-9])
    rows.append([start + 2 * periods * half, 0.01, 0.0, vdd, 0.0, 0.1, 0.1, 1.0, 1e-9])
    if glitch is not None:
        rows[len(rows) // 2][2] = glitch
    return rows


def test_window_means_reads_a_generator_like_wave():
    wave = offset.parse_wave(wave_text(square_wave()))
    m = offset.window_means(wave, dict(SETTINGS, t_pos_s=5.34e-6, t_neg_s=15.34e-6))
    assert m["pos"]["out"] == pytest.approx(0.01)
    assert m["neg"]["idc"] == pytest.approx(1e-9)


def test_window_means_rejects_a_glitch():
    wave = offset.parse_wave(wave_text(square_wave(glitch=4.5)))
    with pytest.raises(offset.OffsetError, match="stepped over"):
        offset.window_means(wave, dict(SETTINGS, t_pos_s=5.34e-6, t_neg_s=15.34e-6))


def test_window_means_rejects_a_short_wave():
    wave = offset.parse_wave(wave_text(square_wave(periods=3)))
    with pytest.raises(offset.OffsetError):
        offset.window_means(wave, dict(SETTINGS, t_pos_s=5.34e-6, t_neg_s=15.34e-6))


GOOD = wave_text(square_wave())
BAD_WAVES = {
    "empty": "",
    "no name line": GOOD.split("\n", 1)[1],
    "a column missing": GOOD.replace(" idc\n", "\n", 1),
    "garbled value": GOOD.replace("1.000000000e-02", "1.0000#0000e-02", 1),
    "nan": GOOD.replace("1.000000000e-02", "nan", 1),
    "short row": GOOD.replace(" 1.000000000e-09\n", "\n", 1),
    "time runs back": wave_text([[1e-6] + [0.0] * 8, [0.0] * 9]),
}


@pytest.mark.parametrize("name", sorted(BAD_WAVES))
def test_parse_wave_rejects(name):
    with pytest.raises(offset.OffsetError):
        offset.parse_wave(BAD_WAVES[name])


def test_main_fails_on_missing_and_garbled_files(tmp_path):
    (tmp_path / "run.log").write_text(log_text())
    (tmp_path / "bad.txt").write_bytes(b"\x00\xff garbage")
    for args in (["missing.log", "missing.txt"], [str(tmp_path / "run.log"), "missing.txt"],
                 [str(tmp_path / "run.log"), str(tmp_path / "bad.txt")], []):
        result = subprocess.run([sys.executable, "-m", "gunwale.bench.offset", *args], cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode != 0 and "= " not in result.stdout, args
