"""The input impedance bench (benches/zin.sp, benches/zin_stimulus.inc) and its post
script gunwale.bench.zin (Architecture of release 1, sections 3.3, 6 and 8; design
review of release 1, R6, R7, P2).

On plain stand-ins (ideal switches and capacitors, a few CPU seconds a run), each
figure against its hand value:
  - the hand check: a plain chopped capacitor C per side (the C_pf stand-in with
    cpf = 0 and cp = 0) reads zin = 1 / (4 f_chop C) within 2 % with the drive live
    and held, at both bridge offsets: at 200 kHz and 10.19 pF, at 100 kHz (the
    generator's oscillator at 8 MHz), and with C doubled; so a factor of two in f
    or in C shows;
  - the boost formula: on tests/cases/input_chopper_plain_cpf.spice the measured
    boost against (C_in + C_p) / (C_in + C_p - G C_pf), G = C_in / C_fb, C_p =
    cp + cpf, within 1 % at cpf = 84.6 fF (beta 0.80) and at 42.3 fF (beta 0.40);
  - cp_pf reads cp + cpf within 2 %, and picks the larger side when cp differs
    between XP and XN, in both orders;
  - i_dc_na reads the bridge's offset and signal over (R_leak + 3.7 kohm) with a DC
    load across the bridge, and C_p stays: a DC conductance is no capacitance.
Then the post script alone: the worse of two unequal boosts in both orders, the
larger C_p and the larger DC current in both orders, and a missing, truncated or
garbled log or waveform, which fail with exit status 1.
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

from gunwale.bench import zin

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "zin.sp"
STIMULUS = ROOT / "benches" / "zin_stimulus.inc"
CASES = ROOT / "tests" / "cases"
PLAIN_CPF = CASES / "input_chopper_plain_cpf.spice"
CLOCKGEN = ROOT / "build" / "clockgen" / "clockgen.so"

FIGURES = ["boost", "boost_pos", "boost_neg", "zin_on_kohm", "zin_off_kohm", "cp_pf",
           "cp_xp_pf", "cp_xn_pf", "i_dc_na"]

# the plain stand-in's elements
C_IN = 10.19e-12
C_FB = 101.9e-15
C_PF = 84.6e-15
C_P = 0.35e-12
G = C_IN / C_FB
F_CHOP = 200e3
R_DIFF = 3.7e3           # the bridge's output resistance, INP to INN
V_OFF = 0.1
CELL_PARAMS = ".param cin=10.19p cfb=101.9f cpf=84.6f cp=0.35p rleak=1e12"

HEADER = """zin bench test at tt, 1.2 V, 27 C (as signoff's header)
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

TRAN = "tran 1n $&t_stop 0 20n"


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return amp_osdi(tmp_path_factory.mktemp("osdi"))


def run_bench(folder, cell, osdi_path, changes=(), cell_changes=(), max_step="1n"):
    """The deck as signoff runs it, on `cell`, with (old, new) text changes to the
    stimulus and to the cell, both transients at max_step (1 ns: the plain stand-ins
    have no dynamics of their own to hold the solver's steps short at the generator's
    edges, where the delay lines then ring past the rails); then the post script.
    (figures, CPU s, post script's stdout)."""
    if not CLOCKGEN.is_file():
        pytest.fail(f"{CLOCKGEN} is missing: run make clockgen")
    exe = spice_folder(folder, "the zin bench")
    with open(folder / ".spiceinit", "a") as f:
        f.write(f"osdi '{osdi_path}'\n")
    stimulus = STIMULUS.read_text().replace("$ROOT", str(ROOT))
    for old, new in changes:
        assert stimulus.count(old) == 1, old
        stimulus = stimulus.replace(old, new)
    if max_step is not None:
        assert stimulus.count(TRAN) == 2
        stimulus = stimulus.replace(TRAN, TRAN.replace(" 20n", f" {max_step}"))
    (folder / "zin_stimulus.inc").write_text(stimulus)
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
    post = subprocess.run([sys.executable, "-m", "gunwale.bench.zin", str(folder / "run.log"),
                           str(folder / "zin_wave.txt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert post.returncode == 0, post.stderr
    figures = figures_of(post.stdout)
    assert list(figures) == FIGURES, post.stdout
    return figures, cpu, post.stdout


def all_zin(folder):
    """{(drive, sign): zin in ohm} of a run's four pairs of windows, from its files."""
    settings = zin.parse_settings((folder / "run.log").read_text())
    means = zin.window_means(zin.parse_wave((folder / "zin_wave.txt").read_text()), settings)
    return {(d, s): zin.zin_ohm(means, d, s) for d in zin.DRIVES for s in zin.SIGNS}


def cell_params(cin=10.19e-12, cfb=101.9e-15, cpf=84.6e-15, cp=0.35e-12, rleak=1e12):
    return [(CELL_PARAMS, f".param cin={cin!r} cfb={cfb!r} cpf={cpf!r} cp={cp!r} "
                          f"rleak={rleak!r}")]


@pytest.fixture(scope="module")
def plain(tmp_path_factory, osdi):
    """A getter: name -> (figures, CPU s, folder) of one run on the C_pf stand-in, run once."""
    runs = {}

    def get(name, changes=(), cell_changes=()):
        if name not in runs:
            folder = tmp_path_factory.mktemp(name)
            figures, cpu, _ = run_bench(folder, PLAIN_CPF, osdi, changes, cell_changes)
            print(f"{name}: {cpu:.2f} CPU-s")
            runs[name] = (figures, cpu, folder)
        return runs[name]
    return get


# --- the hand check: a plain chopped capacitor -----------------------------------

def hand_zin(f_chop, c):
    return 1 / (4 * f_chop * c)


HAND_CASES = {
    # name: (stimulus changes, cell's C_in and C_fb, chop frequency)
    "c_200k": ((), (C_IN, C_FB), F_CHOP),
    # the generator's oscillator at 8 MHz: 100 kHz chop, every time of the deck twice
    "c_100k": (((".param fosc=16e6", ".param fosc=8e6"),), (C_IN, C_FB), F_CHOP / 2),
    # C_in and C_fb doubled (G stays 100); the stand-in's time constant follows C_in
    "2c_200k": (((" cin_nom=10.19p ", " cin_nom=20.38p "),), (2 * C_IN, 2 * C_FB), F_CHOP),
}


def hand_run(plain, name):
    changes, (cin, cfb), f_chop = HAND_CASES[name]
    figures, cpu, folder = plain(name, changes, cell_params(cin=cin, cfb=cfb, cpf=0.0, cp=0.0))
    return figures, folder, hand_zin(f_chop, cin)


@pytest.mark.parametrize("name", sorted(HAND_CASES))
def test_plain_capacitor_reads_one_over_4fc(plain, name):
    figures, folder, hand = hand_run(plain, name)
    values = all_zin(folder)
    print(name, f"hand {hand / 1e3:.4f} kohm;",
          ", ".join(f"{d} {s} {v / 1e3:.4f}" for (d, s), v in values.items()))
    # with cpf = 0 the drive moves nothing: live and held, both offsets, read 1 / (4 f C)
    for key, value in values.items():
        assert value == pytest.approx(hand, rel=0.02), key
    assert figures["zin_off_kohm"] == pytest.approx(hand / 1e3, rel=0.02)
    assert figures["zin_on_kohm"] == pytest.approx(hand / 1e3, rel=0.02)
    assert figures["boost"] == pytest.approx(1.0, rel=0.02)


def test_hand_figures_are_the_plans():
    # 125 kohm at 200 kHz and 10 pF (architecture, section 3.3)
    assert hand_zin(200e3, 10e-12) == pytest.approx(125e3)
    assert hand_zin(F_CHOP, C_IN) == pytest.approx(122.669e3, rel=1e-5)


def test_a_factor_of_two_in_f_or_c_shows(plain):
    base = all_zin(hand_run(plain, "c_200k")[1])
    slow = all_zin(hand_run(plain, "c_100k")[1])
    large = all_zin(hand_run(plain, "2c_200k")[1])
    for key in base:
        assert slow[key] / base[key] == pytest.approx(2.0, rel=0.02), key
        assert base[key] / large[key] == pytest.approx(2.0, rel=0.02), key


# --- the boost formula on known capacitances --------------------------------------

def hand_boost(cpf, cin=C_IN, cfb=C_FB, cp=C_P):
    total = cin + cp + cpf           # C_in + C_p, C_pf among C_p (design review R6)
    return total / (total - cin / cfb * cpf)


@pytest.mark.parametrize("cpf", [84.6e-15, 42.3e-15])
def test_boost_follows_the_formula(plain, cpf):
    """Within 1 %. The formula is exact for settled charges, and the stand-in
    settles within a half period; what is left is the bench's own error, 0.006 %
    on each zin in the hand check (two zin to a boost), and G's, C_in / C_fb less
    the loop's finite gain (7.7e-5), an error in G C_pf that boost multiplies by
    beta / (1 - beta) = 3.9 at cpf = 84.6 fF: 0.05 % in all. 1 % is twenty times
    that and still catches C_pf or G off by 0.3 % (boost 1.2 %), or C_pf left
    out of C_p (R6: 5.07 against 4.91, 3.2 %), at cpf = 84.6 fF."""
    figures, _, folder = plain(f"cpf_{cpf * 1e15:.1f}f", (), cell_params(cpf=cpf))
    hand = hand_boost(cpf)
    total = C_IN + C_P + cpf
    print(f"cpf {cpf * 1e15:.1f} fF: hand boost {hand:.4f}, "
          f"pos {figures['boost_pos']:.4f}, neg {figures['boost_neg']:.4f}")
    assert figures["boost_pos"] == pytest.approx(hand, rel=0.01)
    assert figures["boost_neg"] == pytest.approx(hand, rel=0.01)
    assert figures["boost"] == min(figures["boost_pos"], figures["boost_neg"])
    values = all_zin(folder)
    for sign in zin.SIGNS:
        assert values[("off", sign)] == pytest.approx(hand_zin(F_CHOP, total), rel=0.01)
        assert values[("on", sign)] == pytest.approx(
            hand_zin(F_CHOP, total - G * cpf), rel=0.01)


def test_hand_boost_is_the_plans():
    # beta = G C_pf / (C_in + C_p) about 0.8, boost about 4.9 on the stand-in
    assert G * C_PF / (C_IN + C_P + C_PF) == pytest.approx(0.796, abs=1e-3)
    assert hand_boost(C_PF) == pytest.approx(4.908, abs=1e-3)


# --- C_p and the DC current ---------------------------------------------------------

def test_cp_reads_every_capacitance_at_xp_but_c_in(plain):
    figures, _, _ = plain("base")
    hand_pf = (C_P + C_PF) * 1e12           # cp and C_pf, whose far plate is held
    assert figures["cp_xp_pf"] == pytest.approx(hand_pf, rel=0.02)
    assert figures["cp_xn_pf"] == pytest.approx(hand_pf, rel=0.02)
    assert figures["cp_pf"] == max(figures["cp_xp_pf"], figures["cp_xn_pf"])


@pytest.mark.parametrize("larger", ["xp", "xn"])
def test_cp_pf_is_the_larger_side(plain, larger):
    """cp 0.5 pF on one side, 0.35 pF on the other, in both orders."""
    line = "CPXN XN VSS {cp}" if larger == "xn" else "CPXP XP VSS {cp}"
    figures, _, _ = plain(f"cp_{larger}", (), [(line, line.replace("{cp}", "0.5p"))])
    big, small = (0.5e-12 + C_PF) * 1e12, (C_P + C_PF) * 1e12
    other = "xp" if larger == "xn" else "xn"
    print(f"cp 0.5 pF at {larger}: {figures}")
    assert figures[f"cp_{larger}_pf"] == pytest.approx(big, rel=0.02)
    assert figures[f"cp_{other}_pf"] == pytest.approx(small, rel=0.02)
    assert figures["cp_pf"] == figures[f"cp_{larger}_pf"]


def test_dc_load_reads_as_current(plain):
    """22 Mohm across the bridge outputs: i_dc = 101 mV / (22 Mohm + 3.7 kohm) in the
    worse windows (offset and signal of one sign), zin with 11 Mohm in parallel, and
    C_p unmoved (the step's DC current is taken off its charge); without it, i_dc
    under 0.01 nA."""
    base, _, _ = plain("base")
    assert abs(base["i_dc_na"]) < 0.01
    figures, _, _ = plain("leak", (), cell_params(rleak=22e6))
    i_na = (V_OFF + 1e-3) / (22e6 + R_DIFF) * 1e9
    print(f"22 Mohm: hand i_dc {i_na:.4f} nA; {figures}")
    assert abs(figures["i_dc_na"]) == pytest.approx(i_na, rel=0.01)
    assert figures["cp_xp_pf"] == pytest.approx((C_P + C_PF) * 1e12, rel=0.02)
    assert figures["cp_xn_pf"] == pytest.approx((C_P + C_PF) * 1e12, rel=0.02)
    # a DC load is part of the input impedance: R_leak / 2 from each input to the
    # common mode, in parallel with the chopped capacitors'
    total = C_IN + C_P + C_PF
    for name, c in (("zin_on_kohm", total - G * C_PF), ("zin_off_kohm", total)):
        hand = 1 / (4 * F_CHOP * c + 2 / 22e6)
        assert figures[name] == pytest.approx(hand / 1e3, rel=0.01), name


def test_cpu_seconds_per_run(plain):
    _, cpu, _ = plain("base")
    print(f"base run on the plain stand-in: {cpu:.2f} CPU-s")
    assert cpu < 60


# --- the post script on its own ------------------------------------------------------

def synthetic_means(zin_ohm):
    """Window means that give zin_ohm[(drive, sign)] with 2 mV between the signal
    windows; idc grows with the window's index, so the last window's is the worse."""
    means = {}
    for k, w in enumerate(zin.WINDOWS):
        drive, sign, signal = w.split("_")
        offset = 0.1 if sign == "pos" else -0.1
        vsig = 1e-3 if signal == "p" else -1e-3
        # the offset's own current, the same in both windows of a pair
        base = offset / 125e3
        means[w] = {"vpin": offset + vsig, "iin": base + vsig / zin_ohm[(drive, sign)],
                    "idc": 1e-12 * (k + 1)}
    return means


SETTINGS = {f"t_{w}_s": 2.84e-6 + 7.5e-6 * k for k, w in enumerate(zin.WINDOWS)}
SETTINGS.update({"periods": 1, "vdd_v": 1.2, "cp_t_s": 8e-7})
for _side in "pn":
    SETTINGS.update({f"cp_{_side}a_x_v": 0.01, f"cp_{_side}a_g_v": 0.01,
                     f"cp_{_side}a_q_c": 4.346e-15, f"cp_{_side}a_i_a": 0.0,
                     f"cp_{_side}b_x_v": 0.0, f"cp_{_side}b_g_v": 0.0019,
                     f"cp_{_side}b_q_c": -0.0019 * 10.19e-12, f"cp_{_side}b_i_a": 0.0})


@pytest.mark.parametrize("worse", ["pos", "neg"])
def test_boost_is_the_worse_sign(worse):
    better = "neg" if worse == "pos" else "pos"
    values = {("on", worse): 300e3, ("off", worse): 100e3,
              ("on", better): 600e3, ("off", better): 120e3}
    figures, comments = zin.zin_figures(SETTINGS, synthetic_means(values))
    assert figures[f"boost_{worse}"] == pytest.approx(3.0)
    assert figures[f"boost_{better}"] == pytest.approx(5.0)
    assert figures["boost"] == pytest.approx(3.0)
    assert figures["zin_on_kohm"] == pytest.approx(300)
    assert figures["zin_off_kohm"] == pytest.approx(100)
    assert any(("+100 mV" if worse == "pos" else "-100 mV") in line for line in comments)
    assert list(figures) == FIGURES


def test_c_parasitic_solves_both_steps():
    s = dict(SETTINGS)
    cp, cin = zin.c_parasitic(s, "p")
    assert cp == pytest.approx(0.4346e-12)
    assert cin == pytest.approx(10.19e-12)
    # the inner plate 40 uV short in step a: C_in's 0.41 fC is taken off
    s.update({"cp_pa_g_v": 0.01 - 40e-6, "cp_pa_q_c": 4.346e-15 + 10.19e-12 * 40e-6})
    assert zin.c_parasitic(s, "p")[0] == pytest.approx(0.4346e-12)
    # 0.45 nA more while step a is up, for 0.8 us more in the up interval: no capacitance
    s.update({"cp_pa_i_a": 0.45e-9, "cp_pa_q_c": s["cp_pa_q_c"] + 0.45e-9 * 8e-7})
    assert zin.c_parasitic(s, "p")[0] == pytest.approx(0.4346e-12)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_cp_pf_is_the_larger_in_both_orders(larger):
    s = dict(SETTINGS, **{f"cp_{larger}a_q_c": 5.0e-15})
    values = {(d, sg): 100e3 for d in zin.DRIVES for sg in zin.SIGNS}
    figures, _ = zin.zin_figures(s, synthetic_means(values))
    assert figures["cp_pf"] == pytest.approx(0.5)
    assert figures[f"cp_x{larger}_pf"] == pytest.approx(0.5)
    assert figures["cp_x" + ("n" if larger == "p" else "p") + "_pf"] == pytest.approx(0.4346)


@pytest.mark.parametrize("first", [True, False])
def test_i_dc_is_the_worse_window_in_both_orders(first):
    values = {(d, sg): 100e3 for d in zin.DRIVES for sg in zin.SIGNS}
    means = synthetic_means(values)
    w = zin.WINDOWS[0] if first else zin.WINDOWS[-1]
    means[w]["idc"] = -50e-12
    figures, comments = zin.zin_figures(SETTINGS, means)
    assert figures["i_dc_na"] == pytest.approx(-0.05)
    assert any(w in line for line in comments)


def test_zin_figures_reject_what_cannot_be_a_zin():
    values = {(d, sg): 100e3 for d in zin.DRIVES for sg in zin.SIGNS}
    means = synthetic_means(values)
    means["off_neg_m"]["iin"] = means["off_neg_p"]["iin"]
    with pytest.raises(zin.ZinError, match="same mean current"):
        zin.zin_figures(SETTINGS, means)
    means = synthetic_means({**values, ("off", "pos"): -100e3})
    with pytest.raises(zin.ZinError, match="passive"):
        zin.zin_figures(SETTINGS, means)
    s = dict(SETTINGS, cp_nb_x_v=0.01, cp_nb_g_v=0.01)
    with pytest.raises(zin.ZinError, match="do not determine"):
        zin.zin_figures(s, synthetic_means(values))


def log_text(s=SETTINGS):
    return "Circuit: zin\n" + "".join(f"{name} = {value!r}\n" for name, value in s.items())


def test_parse_settings_reads_the_log():
    assert zin.parse_settings(log_text()) == SETTINGS


BAD_LOGS = {
    "missing window": log_text().replace("t_off_pos_p_s", "t_off_pos_q_s"),
    "missing cp line": "".join(l + "\n" for l in log_text().splitlines()
                               if not l.startswith("cp_nb_q_c")),
    "printed twice": log_text() + "periods = 1\n",
    "garbled value": log_text().replace("vdd_v = 1.2", "vdd_v = 1.2#"),
    "empty value": log_text().replace("vdd_v = 1.2", "vdd_v = "),
    "nan": log_text().replace("cp_pa_x_v = 0.01", "cp_pa_x_v = nan"),
    "inf": log_text().replace("cp_pa_x_v = 0.01", "cp_pa_x_v = inf"),
    "no periods": log_text().replace("periods = 1", "periods = 0"),
    "half a period": log_text().replace("periods = 1", "periods = 1.5"),
    "truncated": log_text()[:len(log_text()) // 2],
    "empty": "",
}


@pytest.mark.parametrize("name", sorted(BAD_LOGS))
def test_parse_settings_rejects(name):
    with pytest.raises(zin.ZinError):
        zin.parse_settings(BAD_LOGS[name])


def run_post(*args):
    return subprocess.run([sys.executable, "-m", "gunwale.bench.zin", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_post_script_on_a_run_reads_every_figure(plain):
    _, _, folder = plain("base")
    result = run_post(folder / "run.log", folder / "zin_wave.txt")
    assert result.returncode == 0, result.stderr
    print("base run on the C_pf stand-in:\n" + result.stdout)
    assert list(figures_of(result.stdout)) == FIGURES
    assert re.search(r"^# worst boost: bridge offset [+-]100 mV$", result.stdout, re.MULTILINE)


def bad_files(folder):
    """(name, log text, wave bytes) of broken copies of a good run's files."""
    log = (folder / "run.log").read_text()
    wave = (folder / "zin_wave.txt").read_bytes()
    lines = wave.split(b"\n")
    head = lines[0]
    second = lines[1].split()
    garbled = lines[:]
    garbled[len(lines) // 2] = garbled[len(lines) // 2].replace(b"e", b"#", 1)
    glitch = lines[:]
    # the gate at 4.5 V in the middle of the run: past the rails by more than half VDD
    row = glitch[len(lines) // 2].split()
    row[1] = b"4.5"
    glitch[len(lines) // 2] = b" ".join(row)
    return {
        "log missing a line": (log.replace("t_on_neg_p_s", "t_on_neg_q_s"), wave),
        "log with a line twice": (log + "vdd_v = 1.2\n", wave),
        "log truncated": (log[:log.index("t_on_pos_p_s")], wave),
        "log garbled": (log.replace("periods = 1", "periods = one"), wave),
        "log not finite": (re.sub(r"cp_pa_q_c = \S+", "cp_pa_q_c = nan", log), wave),
        "wave empty": (log, b""),
        "wave truncated": (log, b"\n".join(lines[:len(lines) * 3 // 4])),
        "wave cut mid-line": (log, wave[:len(wave) // 2]),
        "wave garbled": (log, b"\n".join(garbled)),
        "wave not text": (log, b"\x00\xff" + wave[2:]),
        "wave without qin": (log, wave.replace(b" qin", b" qxx", 1)),
        "wave without a name line": (log, b"\n".join(lines[1:])),
        "wave with a glitch": (log, b"\n".join(glitch)),
        "window without whole periods": (log.replace("periods = 1", "periods = 3"), wave),
    }


def test_post_script_fails_on_broken_files(plain, tmp_path):
    _, _, folder = plain("base")
    for name, (log, wave) in bad_files(folder).items():
        (tmp_path / "run.log").write_text(log)
        (tmp_path / "zin_wave.txt").write_bytes(wave)
        result = run_post(tmp_path / "run.log", tmp_path / "zin_wave.txt")
        assert result.returncode == 1, (name, result.stdout, result.stderr)
        assert "= " not in result.stdout and result.stderr.startswith("gunwale.bench.zin:"), name


def test_post_script_fails_on_missing_files(plain, tmp_path):
    _, _, folder = plain("base")
    for args in ([tmp_path / "missing.log", folder / "zin_wave.txt"],
                 [folder / "run.log", tmp_path / "missing.txt"], [folder / "run.log"], []):
        result = run_post(*args)
        assert result.returncode == 1, args
        assert "= " not in result.stdout, args
