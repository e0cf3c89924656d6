"""The stress benches, their probe lists and their measurement (Architecture of
release 1, sections 6 and 8).

The probe lists of benches stress (hv_switch, the block's isolated nmos) and
pmos_stress (lib_hv_switch_pmos) must hold every device of the cell's schematic, once per
instance, with the bulk pairs and the isolbox's junctions, and each committed
list must equal the generator's output; a netlist with one device more, or a
list of the old format without bulk pairs, must fail the measurement's check.
The measurement runs on an ngspice stand-in of known sources (tests/cases/)
against a hand calculation, SOA margins and isolbox bias included; the SOA
limits must be the kit's cards, and each pair just past its card must read a
negative margin, just inside a positive one; the worst-of picks are tried with
unequal values in both orders; a garbled or missing raw file, an absent node, a
non-finite value and an empty probe list must fail. A missing ngspice or kit
fails, never skips.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from spice_kit import deck_body, spice_folder

from gunwale.bench import measure, probes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# the library's pmos cell
NETLIST = "netlists/lib_hv_switch_pmos.spice"
DECK = "benches/pmos_stress.sp"
PROBES = "benches/pmos_stress_probes.txt"
EXTRA = "tests/cases/pmos_switch_extra_device.spice"
STANDIN = "tests/cases/stress_standin.spice"
STANDIN_DECK = "tests/cases/stress_standin.sp"
STANDIN_PROBES = "tests/cases/stress_standin_probes.txt"
# the block's switch, the isolated nmos
NMOS_DECK = "benches/stress.sp"
NMOS_PROBES = "benches/stress_probes.txt"
# the schematic that the committed nmos probe list names in its first line
NMOS_NETLIST = probes.HEADER.fullmatch(
    (ROOT / NMOS_PROBES).read_text().splitlines()[0]).group(1)
SOA_NETLIST = "tests/cases/soa_limits.spice"
SOA_DECK = "tests/cases/soa_limits.sp"
SOA_PROBES = "tests/cases/soa_limits_probes.txt"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# Hand values of the stand-in (tests/cases/stress_standin.sp): P = 0.9 + 0.8 sin,
# Q = 2.4, R = 0.3, S = 1.1, B = 1.5 V; P spans 0.1 to 1.7 V.
#   hv:  XMH1 VGD = Q - P reaches 2.4 - (0.9 - 0.8) = 2.3 V
#        (next: Q - R = 2.1 V, XMH1's VGS and XMH2's VDS)
#   lv:  XML1 VGS = P reaches 0.9 + 0.8 = 1.7 V (next: XML1 VGD, P - R = 1.4 V)
#   mim: P - S reaches 0.9 - 0.8 - 1.1 = -1.0 V
#   hv soa: XMH1 VDB = P - B reaches 0.1 - 1.5 = -1.4 V, 1.6 - 1.4 = 0.2 V
#        (next: VSB of XMH1 and XMH2, R - B = -1.2 V, 0.4 V)
#   lv soa: XML1 VGS = 1.7 V, 1.6 - 1.7 = -0.1 V (next: XML2 VSB = -B, 0.1 V)
#   iso: XI1 p-well over NWell, P - S reaches 1.7 - 1.1 = 0.6 V (the substrate
#        junction, 0 - S = -1.1 V, stays reversed)
HAND_V = {"hv_vmax_v": 2.4 - (0.9 - 0.8), "lv_vmax_v": 0.9 + 0.8, "mim_vmax_v": 1.1 - (0.9 - 0.8),
          "hv_soa_margin_v": 1.6 - (1.5 - (0.9 - 0.8)), "lv_soa_margin_v": 1.6 - (0.9 + 0.8),
          "iso_fwd_max_v": 0.9 + 0.8 - 1.1}
# 1 mV: the 10 ns steps read a 100 kHz peak low by 4 uV; a swapped pair reads
# 2.1 V or 1.4 V, a factor of two 1.15 V or 0.85 V; a wrong card (3.0 V for
# VDB) moves a margin by 1.4 V.
TOLERANCE_V = 1e-3


def test_hand_values():
    assert HAND_V == pytest.approx({"hv_vmax_v": 2.3, "lv_vmax_v": 1.7, "mim_vmax_v": 1.0,
                                    "hv_soa_margin_v": 0.2, "lv_soa_margin_v": -0.1,
                                    "iso_fwd_max_v": 0.6})


def run_module(module, *args):
    """A gunwale module as signoff's post script runs it, from the project's root."""
    return subprocess.run([sys.executable, "-m", f"gunwale.bench.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures_of(stdout):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


# --- the probe list --------------------------------------------------------

def _schematic_devices(path):
    """{kind: count} of the X lines of a netlist, read here without gunwale.bench.probes."""
    counts = {"hv": 0, "lv": 0, "mim": 0, "iso": 0}
    for line in (ROOT / path).read_text().splitlines():
        m = re.match(r"X\w+\s.*\s(sg13_hv_\w+|sg13_lv_\w+|cap_cmim|isolbox)\s", line, re.IGNORECASE)
        if m:
            model = m.group(1).lower()
            counts[{"cap_cmim": "mim", "isolbox": "iso"}.get(model, model[5:7])] += 1
    return counts


# (netlist, deck, probe list, cell, devices per instance by kind, device names)
CELLS = {
    # 8 MOS (4 hv, 4 lv) and 2 MIM per instance
    "lib_hv_switch_pmos": (NETLIST, DECK, PROBES, {"hv": 4, "lv": 4, "mim": 2, "iso": 0},
                           ("xma", "xmb", "xmra", "xmrb", "xca", "xcb", "xmna", "xmpa", "xmnb", "xmpb")),
    # the three-level drive with its hold phases: 46 MOS (26 hv, 20 lv), 8 MIM and 7
    # isolboxes per instance
    "hv_switch": (NMOS_NETLIST, NMOS_DECK, NMOS_PROBES, {"hv": 26, "lv": 20, "mim": 8, "iso": 7},
                  (
                  "xma", "xmb", "xca", "xcb", "xmra", "xmha1", "xmha2", "xmwa1",
                  "xmwa2", "xmwa3", "xisowa", "xmrb", "xmhb1", "xmhb2", "xmwb1",
                  "xmwb2", "xmwb3", "xisowb", "xcra", "xcrb", "xcfa", "xcfb", "xp2a",
                  "xn2a", "xnfa", "xisoxa", "xisopa", "xp2b", "xn2b", "xnfb", "xisoxb",
                  "xisopb", "xmk1a", "xmk2a", "xmk3a", "xmk4a", "xmx1a", "xmx2a",
                  "xmk1b", "xmk2b", "xmk3b", "xmk4b", "xmx1b", "xmx2b", "xmg1", "xmg2",
                  "xmg3", "xmg4", "xmg5", "xmg6", "xmg7", "xmg8", "xiso",
                  "xcha", "xchb", "xmda1", "xmda2", "xmca", "xmdb1", "xmdb2", "xmcb")),
}


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_probe_list_holds_every_device(cell):
    netlist, deck, committed, counts, devices = CELLS[cell]
    per_cell = _schematic_devices(netlist)
    assert per_cell == counts
    instances = re.findall(rf"^X\w+\s.*\s{cell}\s*$", (ROOT / deck).read_text(),
                           re.MULTILINE | re.IGNORECASE)
    assert len(instances) == 2
    _, _, entries = probes.parse_probes((ROOT / committed).read_text())
    kinds = [e[0] for e in entries]
    assert len(entries) == 2 * len(devices) == 2 * sum(counts.values())
    assert {k: kinds.count(k) for k in per_cell} == {k: 2 * n for k, n in per_cell.items()}
    names = [e[1] for e in entries]
    assert len(set(names)) == len(names)
    for instance in ("xsw_p", "xsw_n"):
        for device in devices:
            assert f"{instance}.{device}" in names


def test_probe_pairs_follow_the_schematic():
    # XMA OA GA IN IN: switch A of Xsw_p joins INP and XP, of Xsw_n INN and XN,
    # its well on IN; XMNB DB PH2 VSS VSS: its source and bulk are ground
    _, _, entries = probes.parse_probes((ROOT / PROBES).read_text())
    by_name = {e[1]: e for e in entries}
    assert by_name["xsw_p.xma"] == ("hv", "xsw_p.xma", (
        ("vgs", "v(xsw_p.ga)", "v(inp)"), ("vgd", "v(xsw_p.ga)", "v(xp)"), ("vds", "v(xp)", "v(inp)"),
        ("vgb", "v(xsw_p.ga)", "v(inp)"), ("vdb", "v(xp)", "v(inp)"), ("vsb", "v(inp)", "v(inp)")))
    assert by_name["xsw_n.xmb"] == ("hv", "xsw_n.xmb", (
        ("vgs", "v(xsw_n.gb)", "v(inn)"), ("vgd", "v(xsw_n.gb)", "v(xp)"), ("vds", "v(xp)", "v(inn)"),
        ("vgb", "v(xsw_n.gb)", "v(inn)"), ("vdb", "v(xp)", "v(inn)"), ("vsb", "v(inn)", "v(inn)")))
    assert by_name["xsw_p.xmnb"] == ("lv", "xsw_p.xmnb", (
        ("vgs", "v(ph2)", "0"), ("vgd", "v(ph2)", "v(xsw_p.db)"), ("vds", "v(xsw_p.db)", "0"),
        ("vgb", "v(ph2)", "0"), ("vdb", "v(xsw_p.db)", "0"), ("vsb", "0", "0")))
    # XMPA DA PH1 VDD VDD: its bulk is VDD
    assert by_name["xsw_n.xmpa"][2][3:] == (
        ("vgb", "v(ph1)", "v(vdd)"), ("vdb", "v(xsw_n.da)", "v(vdd)"), ("vsb", "v(vdd)", "v(vdd)"))
    assert by_name["xsw_n.xca"] == ("mim", "xsw_n.xca", (("vplates", "v(xsw_n.ga)", "v(xsw_n.da)"),))


def test_nmos_probe_pairs_follow_the_schematic():
    # XISO IN IN VSS isolbox: the p-well and the NWell ring on IN, the substrate on VSS;
    # XISOWA WA IN VSS isolbox: the reset well WA under its NWell ring on IN;
    # XN2A DA PH2 XA XA: the driver's nmos in its own p-well XA
    _, _, entries = probes.parse_probes((ROOT / NMOS_PROBES).read_text())
    by_name = {e[1]: e for e in entries}
    assert by_name["xsw_n.xiso"] == ("iso", "xsw_n.xiso", (
        ("vpw_nbl", "v(inn)", "v(inn)"), ("vsub_nbl", "0", "v(inn)")))
    assert by_name["xsw_n.xisowa"] == ("iso", "xsw_n.xisowa", (
        ("vpw_nbl", "v(xsw_n.wa)", "v(inn)"), ("vsub_nbl", "0", "v(inn)")))
    assert by_name["xsw_p.xmb"] == ("hv", "xsw_p.xmb", (
        ("vgs", "v(xsw_p.gb)", "v(inp)"), ("vgd", "v(xsw_p.gb)", "v(xn)"), ("vds", "v(xn)", "v(inp)"),
        ("vgb", "v(xsw_p.gb)", "v(inp)"), ("vdb", "v(xn)", "v(inp)"), ("vsb", "v(inp)", "v(inp)")))
    assert by_name["xsw_p.xn2a"] == ("hv", "xsw_p.xn2a", (
        ("vgs", "v(ph2)", "v(xsw_p.xa)"), ("vgd", "v(ph2)", "v(xsw_p.da)"),
        ("vds", "v(xsw_p.da)", "v(xsw_p.xa)"), ("vgb", "v(ph2)", "v(xsw_p.xa)"),
        ("vdb", "v(xsw_p.da)", "v(xsw_p.xa)"), ("vsb", "v(xsw_p.xa)", "v(xsw_p.xa)")))


COMMITTED = [(NETLIST, DECK, PROBES), (NMOS_NETLIST, NMOS_DECK, NMOS_PROBES),
             (STANDIN, STANDIN_DECK, STANDIN_PROBES), (SOA_NETLIST, SOA_DECK, SOA_PROBES)]


@pytest.mark.parametrize("netlist, deck, committed", COMMITTED)
def test_committed_probe_list_is_the_generators_output(netlist, deck, committed):
    result = run_module("probes", netlist, deck)
    assert result.returncode == 0, result.stderr
    assert result.stdout == (ROOT / committed).read_text()
    assert result.stdout.splitlines()[0] == (
        f"# generated by python3 -m gunwale.bench.probes from {netlist} and {deck}; do not edit")


@pytest.mark.parametrize("netlist, deck, committed", COMMITTED[:2])
def test_committed_probe_list_passes_the_check(monkeypatch, netlist, deck, committed):
    listed_netlist, listed_deck, entries = measure.read_probes(ROOT / committed)
    assert (listed_netlist, listed_deck) == (netlist, deck)
    monkeypatch.chdir(ROOT)
    measure.check_probes(entries, netlist, deck)


def test_nmos_probe_list_names_the_schematic():
    # generated from the committed schematic of the block's switch
    assert NMOS_NETLIST == "netlists/hv_switch.spice"


def _old_format(text):
    """A probe list as the generator wrote it before the bulk pairs: VGS, VGD and
    VDS only, and no isolbox."""
    lines = [l for l in text.splitlines(keepends=True) if not l.startswith("iso ")]
    return "".join(re.sub(r" vgb=\S+ vdb=\S+ vsb=\S+", "", l) for l in lines)


@pytest.mark.parametrize("committed", [PROBES, NMOS_PROBES])
def test_old_format_probe_list_fails(tmp_path, committed):
    text = (ROOT / committed).read_text()
    old = _old_format(text)
    assert old != text and "vgb=" not in old and "vds=" in old
    listed = tmp_path / "stress_probes.txt"
    listed.write_text(old)
    with pytest.raises(measure.MeasureError, match="not vgs vgd vds vgb vdb vsb"):
        measure.read_probes(listed)
    raw = tmp_path / "stress.raw"
    nodes = _nodes_of(committed)
    raw.write_text(synthetic_raw([0.0, 1e-6], {n: [0.0, 0.0] for n in nodes}))
    result = run_module("measure", "stress", raw, listed)
    assert result.returncode == 1, result.stdout
    assert "gunwale.bench.measure:" in result.stderr and "hv_vmax_v" not in result.stdout
    assert "not vgs vgd vds vgb vdb vsb" in result.stderr


def test_probe_list_without_the_isolbox_fails_the_check(tmp_path, monkeypatch):
    # the bulk pairs in place, the isolbox's lines dropped
    text = "".join(l for l in (ROOT / NMOS_PROBES).read_text().splitlines(keepends=True)
                   if not l.startswith("iso "))
    listed = tmp_path / "stress_probes.txt"
    listed.write_text(text)
    netlist, deck, entries = measure.read_probes(listed)
    monkeypatch.chdir(ROOT)
    with pytest.raises(measure.MeasureError, match="xsw_p.xiso"):
        measure.check_probes(entries, netlist, deck)


def _with_header(text, netlist, deck):
    lines = text.splitlines(keepends=True)
    return probes.header(netlist, deck) + "\n" + "".join(lines[1:])


def test_extra_device_fails_the_check(tmp_path, monkeypatch):
    assert sum(_schematic_devices(EXTRA).values()) == sum(_schematic_devices(NETLIST).values()) + 1
    extra = probes.generate((ROOT / EXTRA).read_text(), (ROOT / DECK).read_text())
    assert len(extra) == 22
    listed = tmp_path / "stress_probes.txt"
    listed.write_text(_with_header((ROOT / PROBES).read_text(), EXTRA, DECK))
    _, _, entries = measure.read_probes(listed)
    monkeypatch.chdir(ROOT)
    with pytest.raises(measure.MeasureError, match="xsw_p.xmc"):
        measure.check_probes(entries, EXTRA, DECK)
    raw = tmp_path / "stress.raw"
    raw.write_text(synthetic_raw([0.0, 1e-6], {n: [0.0, 0.0] for n in _committed_nodes()}))
    result = run_module("measure", "stress", raw, listed)
    assert result.returncode == 1
    assert "gunwale.bench.measure:" in result.stderr and "xsw_p.xmc" in result.stderr
    assert "hv_vmax_v" not in result.stdout


@pytest.mark.parametrize("change", ["one device less", "one pair changed", "one device renamed"])
def test_edited_probe_list_fails_the_check(tmp_path, monkeypatch, change):
    text = (ROOT / PROBES).read_text()
    lines = text.splitlines(keepends=True)
    if change == "one device less":
        text = "".join(l for l in lines if not l.startswith("hv  xsw_n.xmrb"))
    elif change == "one pair changed":
        text = text.replace("vds=v(xp),v(inp)", "vds=v(xn),v(inp)", 1)
    else:
        text = text.replace("xsw_p.xmpa ", "xsw_p.xmpx ", 1)
    assert text != (ROOT / PROBES).read_text()
    listed = tmp_path / "probes.txt"
    listed.write_text(text)
    _, _, entries = measure.read_probes(listed)
    monkeypatch.chdir(ROOT)
    with pytest.raises(measure.MeasureError):
        measure.check_probes(entries, NETLIST, DECK)


@pytest.mark.parametrize("netlist, message", [
    (".subckt c A B\nR1 A B 1k\n.ends\n", "not a kit device"),
    (".subckt c A B\nX1 A B rppd w=1u l=1u\n.ends\n", "neither"),
    (".subckt c A B\nX1 A B A sg13_lv_nmos w=1u l=0.13u\n.ends\n", "not 4"),
    (".subckt c A B\nX1 A B A A cap_cmim w=1u l=1u\n.ends\n", "not 2"),
    (".subckt c A B\nX1 A B isolbox l=5u w=5u\n.ends\n", "not 3"),
    (".subckt c A B\nX1 A B A B isolbox l=5u w=5u\n.ends\n", "not 3"),
    (".subckt c A B\nX1 A B cap_cmim w=1u l=1u\n", "no .ends"),
    ("* nothing\n", "no .subckt"),
])
def test_generator_rejects(netlist, message):
    with pytest.raises(probes.ProbeError, match=message):
        probes.generate(netlist, "title\nXa n1 n2 c\n.end\n")


def test_generator_needs_an_instance():
    with pytest.raises(probes.ProbeError, match="no instance"):
        probes.generate((ROOT / NETLIST).read_text(), "title\nR1 a 0 1k\n.end\n")


CELL = ".subckt c A B\nXM A B A B sg13_hv_nmos w=1u l=0.45u\n.ends\n"


def test_generator_reads_instances_in_an_include(tmp_path):
    # an instance in a project file that the deck includes counts as one in the
    # deck; the kit's model files are not read
    (tmp_path / "inner.inc").write_text("* no title\nXb n3 n4 c\n.include deeper.inc\n")
    (tmp_path / "deeper.inc").write_text("Xc n5 n6 c\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nXa n1 n2 c\n.include inner.inc\n"
                    ".include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib\n"
                    ".include diodes.lib\n.end\n")
    entries = probes.generate(CELL, deck.read_text(), "cell", str(deck), probes.project_include)
    assert [e[1] for e in entries] == ["xa.xm", "xb.xm", "xc.xm"]
    # without the include reader, the deck's own line only
    assert [e[1] for e in probes.generate(CELL, deck.read_text())] == ["xa.xm"]


@pytest.mark.parametrize("deck, message", [
    ("title\nXa n1 n2 c\n.include absent.inc\n.end\n", "absent.inc"),
    ("title\nXa n1 n2 c\n.include self.sp\n.end\n", "includes itself"),
])
def test_generator_fails_on_a_bad_include(tmp_path, deck, message):
    path = tmp_path / "self.sp"
    path.write_text(deck)
    with pytest.raises(probes.ProbeError, match=message):
        probes.generate(CELL, path.read_text(), "cell", str(path), probes.project_include)


def test_bench_decks_keep_their_instance_lines():
    # the instance lines stand in each stress deck itself; its include holds none
    for deck, cell in ((DECK, "lib_hv_switch_pmos"), (NMOS_DECK, "hv_switch")):
        text = (ROOT / deck).read_text()
        assert re.findall(r"(?im)^\.include\s+(\S+)\s*$", text) == ["stress_stimulus.inc"]
        assert re.findall(r"(?im)^(X\w+)\s.*\s" + cell + r"\s*$", text) == ["Xsw_p", "Xsw_n"]
    assert not re.search(r"(?im)^X", (ROOT / "benches" / "stress_stimulus.inc").read_text())


def test_generator_cli_fails_on_a_missing_file(tmp_path):
    result = run_module("probes", tmp_path / "absent.spice", DECK)
    assert result.returncode == 1 and "gunwale.bench.probes:" in result.stderr and not result.stdout


# --- ngspice runs ----------------------------------------------------------

def run_deck(deck, cells, folder, vdd=1.32):
    """Run a deck on a cell netlist at tt, 27 C, as signoff would; its stdout."""
    exe = spice_folder(folder, "the stress decks")
    text = "\n".join([
        f"{Path(deck).name} on {Path(cells).name}",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        # the isolbox
        ".lib cornerDIO.lib dio_tt",
        f".param vdd={vdd}",
        ".temp 27",
        f".include {ROOT / cells}",
        deck_body(ROOT / deck),
    ])
    (folder / "run.sp").write_text(text)
    # One thread per run: ngspice's OpenMP default is two, whatever OMP_NUM_THREADS says.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(proc.stdout)
    errors = [l for l in (proc.stdout + proc.stderr).splitlines()
              if re.match(r"\s*error", l, re.IGNORECASE)]
    assert proc.returncode == 0 and not errors, (proc.returncode, errors[:5])
    assert (folder / "stress.raw").is_file()
    return proc.stdout


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stress_standin")
    run_deck(STANDIN_DECK, STANDIN, folder)
    return folder


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stress_schematic")
    stdout = run_deck(DECK, NETLIST, folder)
    return folder, stdout


@pytest.fixture(scope="module")
def nmos_bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nmos_stress_schematic")
    stdout = run_deck(NMOS_DECK, NMOS_NETLIST, folder)
    return folder, stdout


def test_standin_reads_the_hand_values(standin_run):
    result = run_module("measure", "stress", standin_run / "stress.raw", STANDIN_PROBES)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert sorted(figures) == sorted(HAND_V)
    for name, hand in HAND_V.items():
        assert abs(figures[name] - hand) <= TOLERANCE_V, (name, figures[name], hand)
    # the device and pair behind each, with the sign of the peak and its time
    assert "# worst hv: xs.xmh1 vgd, v(q) - v(p) reads 2.3" in result.stdout
    assert "# worst lv: xs.xml1 vgs, v(p) - 0 reads 1.7" in result.stdout
    assert re.search(r"^# worst hv soa: xs\.xmh1 vdb, v\(p\) - v\(b\) reads -1\.4000 V at "
                     r"1?7\.5\d* us, margin 0\.2000 V to its 1\.6 V card$", result.stdout, re.M)
    assert re.search(r"^# worst lv soa: xs\.xml1 vgs, v\(p\) - 0 reads 1\.7000 V at 1?2\.5\d* us, "
                     r"margin -0\.1000 V to its 1\.6 V card$", result.stdout, re.M)
    assert re.search(r"^# worst iso: xs\.xi1 vpw_nbl, v\(p\) - v\(s\) reads 0\.6000 V at 1?2\.5\d* us$",
                     result.stdout, re.M)


def test_bench_writes_the_probed_nodes(bench_run):
    """The schematic run of the bench: every probe names a vector of its raw file,
    the deck prints no figure of its own, and the measurement runs on it."""
    folder, stdout = bench_run
    assert not re.search(r"^\s*\w+\s*=\s*[-+.\d]", stdout, re.MULTILINE), stdout
    raw = measure.read_raw(folder / "stress.raw")
    assert raw.plotname.lower().startswith("transient")
    assert raw.columns["time"][-1] >= 15e-6
    for node in _committed_nodes():
        assert node == probes.GROUND or node in raw.columns, node
    result = run_module("measure", "stress", folder / "stress.raw", PROBES)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert sorted(figures) == ["hv_soa_margin_v", "hv_vmax_v", "lv_soa_margin_v", "lv_vmax_v",
                               "mim_vmax_v"]
    # an inverter's off device holds the whole supply, 1.32 V
    assert figures["lv_vmax_v"] >= 1.32 - 1e-3
    # each printed to six digits
    assert figures["lv_soa_margin_v"] <= 1.6 - figures["lv_vmax_v"] + 1e-5
    assert figures["hv_soa_margin_v"] <= 3.0 - figures["hv_vmax_v"] + 1e-5
    assert all(math.isfinite(v) and 0 < v < 5 for v in figures.values())


def test_nmos_bench_writes_the_probed_nodes(nmos_bench_run):
    """The schematic run of the nmos bench, isolbox included: every probe names a
    vector of its raw file, and the measurement runs on it."""
    folder, stdout = nmos_bench_run
    assert not re.search(r"^\s*\w+\s*=\s*[-+.\d]", stdout, re.MULTILINE), stdout
    raw = measure.read_raw(folder / "stress.raw")
    assert raw.columns["time"][-1] >= 15e-6
    for node in _nodes_of(NMOS_PROBES):
        assert node in raw.columns, node
    result = run_module("measure", "stress", folder / "stress.raw", NMOS_PROBES)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert sorted(figures) == ["hv_soa_margin_v", "hv_vmax_v", "iso_fwd_max_v", "lv_soa_margin_v",
                               "lv_vmax_v", "mim_vmax_v"]
    assert figures["lv_vmax_v"] >= 1.32 - 1e-3
    # the switches' p-well shares IN with its NWell ring (0 V); a reset well (WA, WB)
    # rises a few mV over its ring on IN at the edges (13.5 mV on this schematic run),
    # far below conduction; every substrate junction some volts reversed
    assert 0.0 <= figures["iso_fwd_max_v"] < 0.1
    assert re.search(r"^# worst iso: xsw_[pn]\.xisow[ab] vpw_nbl, v\(xsw_[pn]\.w[ab]\) - v\(in[pn]\)",
                     result.stdout, re.M), result.stdout
    assert all(math.isfinite(v) for v in figures.values())


def test_nmos_raw_without_a_probed_node_fails(nmos_bench_run, tmp_path):
    """A node that the probe list names and the simulated netlist lacks (as an
    extracted cell without the label would) fails, naming the node."""
    folder, _ = nmos_bench_run
    text = (folder / "stress.raw").read_text()
    assert text.count("\tv(xsw_n.nka)\t") == 1
    raw = tmp_path / "stress.raw"
    raw.write_text(text.replace("\tv(xsw_n.nka)\t", "\tv(xsw_n.other)\t"))
    result = run_module("measure", "stress", raw, NMOS_PROBES)
    assert result.returncode == 1
    assert "v(xsw_n.nka)" in result.stderr and "hv_vmax_v" not in result.stdout


# --- synthetic raw files ---------------------------------------------------

def _nodes_of(committed):
    _, _, entries = probes.parse_probes((ROOT / committed).read_text())
    return sorted({n for _, _, pairs in entries for _, a, b in pairs for n in (a, b)} - {"0"})


def _committed_nodes():
    return _nodes_of(PROBES)


def synthetic_raw(time, vectors, title="synthetic"):
    """An ngspice ASCII raw file of a transient with the given voltage vectors."""
    names = ["time"] + list(vectors)
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970",
             "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'time' if n == 'time' else 'voltage'}" for i, n in enumerate(names)]
    lines.append("Values:")
    for k, t in enumerate(time):
        lines.append(f" {k}\t{t:.15e}")
        lines += [f"\t{vectors[n][k]:.15e}" for n in names[1:]]
    return "\n".join(lines) + "\n\n"


def standin_vectors(p, s, q=None, b=None):
    """v(p), v(q), v(r), v(s), v(b) of the stand-in at three instants; r = 0, and
    q and b too unless given."""
    zero = [0.0] * len(p)
    return {"v(p)": p, "v(q)": q or zero, "v(r)": zero, "v(s)": s, "v(b)": b or zero}


TIME = [0.0, 1e-6, 2e-6]
# XMH1 and XML1 see P, XMH2 and XML2 see S (with Q = R = 0):
#   first larger:  P peaks 2.0, S 1.5 -> xs.xmh1 and xs.xml1, 2.0 V
#   second larger: P peaks 1.5, S 2.0 -> xs.xmh2 and xs.xml2, 2.0 V
ORDERS = {"first larger": ([0.0, 2.0, 0.0], [0.0, 0.0, 1.5], "xs.xmh1", "xs.xml1"),
          "second larger": ([0.0, 1.5, 0.0], [0.0, 0.0, 2.0], "xs.xmh2", "xs.xml2")}


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_worst_device_in_both_orders(tmp_path, order):
    p, s, hv, lv = ORDERS[order]
    raw = tmp_path / "stress.raw"
    raw.write_text(synthetic_raw(TIME, standin_vectors(p, s)))
    result = run_module("measure", "stress", raw, STANDIN_PROBES)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert {k: figures[k] for k in ("hv_vmax_v", "lv_vmax_v", "mim_vmax_v")} == {
        "hv_vmax_v": 2.0, "lv_vmax_v": 2.0, "mim_vmax_v": 2.0}
    assert f"# worst hv: {hv} " in result.stdout
    assert f"# worst lv: {lv} " in result.stdout


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_stress_worst_in_both_orders(order):
    p, s, hv, lv = ORDERS[order]
    raw = measure.parse_raw(synthetic_raw(TIME, standin_vectors(p, s)))
    _, _, entries = probes.parse_probes((ROOT / STANDIN_PROBES).read_text())
    worst = measure.stress_worst(raw, entries)
    assert worst["hv"][:2] == (2.0, hv) and worst["lv"][:2] == (2.0, lv)
    # the same with the probe lines in reverse order
    worst = measure.stress_worst(raw, list(reversed(entries)))
    assert worst["hv"][:2] == (2.0, hv) and worst["lv"][:2] == (2.0, lv)


# SOA: with R = S = B = 0, XMH1's VDB is P and XMH2's is Q, both against the
# 1.6 V card; the other pairs of either stay inside theirs (VGD of XMH1, Q - P,
# is 0.05 V; XMH2's VGD and VDS read Q against 3.0 V). XML1's VGS, P, is past
# the lv card in both: the lv pick is the first of XML1's three equal pairs.
#   first worse:  P 1.7 (-0.1 V), Q 1.65 (-0.05 V) -> xs.xmh1 vdb, -0.1 V
#   second worse: P 1.65, Q 1.7 -> xs.xmh2 vdb, -0.1 V
SOA_ORDERS = {"first worse": ([0.0, 1.7, 0.0], [0.0, 1.65, 0.0], "xs.xmh1"),
              "second worse": ([0.0, 1.65, 0.0], [0.0, 1.7, 0.0], "xs.xmh2")}


@pytest.mark.parametrize("order", sorted(SOA_ORDERS))
def test_soa_margin_worst_in_both_orders(tmp_path, order):
    p, q, hv = SOA_ORDERS[order]
    text = synthetic_raw(TIME, standin_vectors(p, [0.0] * 3, q=q))
    raw = measure.parse_raw(text)
    _, _, entries = probes.parse_probes((ROOT / STANDIN_PROBES).read_text())
    for listed in (entries, list(reversed(entries))):
        _, soa, _ = measure.stress_scan(raw, listed)
        assert soa["hv"][:3] == (pytest.approx(-0.1), hv, "vdb")
        assert soa["hv"][6] == 1e-6
    path = tmp_path / "stress.raw"
    path.write_text(text)
    result = run_module("measure", "stress", path, STANDIN_PROBES)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["hv_soa_margin_v"] == pytest.approx(-0.1, abs=1e-9)
    assert figures["lv_soa_margin_v"] == pytest.approx(1.6 - max(p), abs=1e-9)
    assert f"# worst hv soa: {hv} vdb, " in result.stdout
    assert f"# worst lv soa: xs.xml1 vgs, v(p) - 0 reads {max(p):.4f}" in result.stdout


# The isolbox XI1 (isosub P, NWell S, bn ground): its p-well junction reads
# P - S, its substrate junction 0 - S.
#   p-well worse:    P 0.5, S 0     -> vpw_nbl 0.5 V (vsub_nbl 0)
#   substrate worse: P -0.2, S -0.4 -> vsub_nbl 0.4 V (vpw_nbl 0.2 V)
#   both reversed:   P 0.5, S 1.0   -> vpw_nbl -0.5 V (vsub_nbl -1.0 V)
ISO_CASES = {"p-well worse": ([0.0, 0.5, 0.0], [0.0] * 3, 0.5, "vpw_nbl"),
             "substrate worse": ([0.0, -0.2, 0.0], [0.0, -0.4, 0.0], 0.4, "vsub_nbl"),
             "both reversed": ([0.5] * 3, [1.0] * 3, -0.5, "vpw_nbl")}


@pytest.mark.parametrize("case", sorted(ISO_CASES))
def test_iso_forward_bias_in_both_orders(tmp_path, case):
    p, s, hand, pair = ISO_CASES[case]
    text = synthetic_raw(TIME, standin_vectors(p, s))
    raw = measure.parse_raw(text)
    _, _, entries = probes.parse_probes((ROOT / STANDIN_PROBES).read_text())
    # the junctions in the list's order and reversed
    flipped = [(k, i, tuple(reversed(pairs)) if k == "iso" else pairs) for k, i, pairs in entries]
    for listed in (entries, flipped):
        _, _, iso = measure.stress_scan(raw, listed)
        assert iso[:3] == (pytest.approx(hand), "xs.xi1", pair)
    path = tmp_path / "stress.raw"
    path.write_text(text)
    result = run_module("measure", "stress", path, STANDIN_PROBES)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["iso_fwd_max_v"] == pytest.approx(hand, abs=1e-9)
    assert f"# worst iso: xs.xi1 {pair}, " in result.stdout


def test_no_isolbox_prints_no_iso_figure(tmp_path):
    # the pmos cell's probe list holds no isolbox: the figure is left out, not zero
    raw = tmp_path / "stress.raw"
    raw.write_text(synthetic_raw([0.0, 1e-6], {n: [0.0, 0.0] for n in _committed_nodes()}))
    result = run_module("measure", "stress", raw, PROBES)
    assert result.returncode == 0, result.stderr
    assert "iso_fwd_max_v" not in result.stdout and "# worst iso" not in result.stdout


# --- the kit's SOA cards ----------------------------------------------------

_CARD = re.compile(r"\b(V[GDS][SDB]_MAX)\s*=\s*([-+.\deE]+)")


def kit_cards(name):
    """[{pair: volts}] of each model card's SOA limits in the kit's file `name`."""
    path = KIT_MODELS / name
    if not path.is_file():
        pytest.fail(f"the kit's {name} is missing under PDK_ROOT ({path})")
    cards, current = [], None
    for line in path.read_text().splitlines():
        if re.match(r"\s*\.model\b", line, re.IGNORECASE):
            current = {}
            cards.append(current)
        for key, value in _CARD.findall(line):
            assert current is not None, line
            current[key[:3].lower()] = float(value)
    return [card for card in cards if card]


@pytest.mark.parametrize("kind, name", [("hv", "sg13g2_moshv_parm.lib"),
                                        ("lv", "sg13g2_moslv_parm.lib")])
def test_soa_limits_are_the_kits_cards(kind, name):
    cards = kit_cards(name)
    # nmos and pmos, each plain and rf: four cards in each file (five in the lv one)
    assert len(cards) >= 4
    for card in cards:
        assert card == measure.SOA_LIMITS_V[kind]


def test_soa_limits_by_hand():
    assert measure.SOA_LIMITS_V == {
        "hv": {"vgs": 3.0, "vgd": 3.0, "vds": 3.0, "vgb": 3.0, "vdb": 1.6, "vsb": 1.6},
        "lv": {"vgs": 1.6, "vgd": 1.6, "vds": 1.6, "vgb": 1.6, "vdb": 1.6, "vsb": 1.6}}


# One pair of one device just past or just inside its card (tests/cases/soa_limits.*):
# the pair's first node at X = limit +- 1 mV and its second at 0 (or the reverse,
# for a negative pair), the device's two other nodes at X / 2, every other node at
# 0: each other pair then reads X / 2 or 0, at most 1.5005 V, inside even the
# 1.6 V cards by 0.0995 V. The margin is -1 mV past the card, +1 mV inside it.
_TERMINALS = {"vgs": "gs", "vgd": "gd", "vds": "ds", "vgb": "gb", "vdb": "db", "vsb": "sb"}
LIMIT_CASES = [(kind, pair, step, sign)
               for kind in ("hv", "lv") for pair in probes.MOS_PAIRS
               for step in (1e-3, -1e-3) for sign in (1, -1)]


def limit_raw(kind, pair, volts):
    """A raw file of soa_limits with one pair of the `kind` device at `volts`."""
    prefix = "h" if kind == "hv" else "l"
    first, second = _TERMINALS[pair]
    if volts < 0:
        first, second, volts = second, first, -volts
    nodes = {t: volts / 2 for t in "dgsb"}
    nodes[first], nodes[second] = volts, 0.0
    vectors = {f"v({p}{t})": [0.0, 0.0] for p in "hl" for t in "dgsb"}
    for t, v in nodes.items():
        vectors[f"v({prefix}{t})"] = [0.0, v]
    return synthetic_raw([0.0, 1e-6], vectors)


@pytest.mark.parametrize("kind, pair, step, sign", LIMIT_CASES)
def test_soa_margin_just_past_and_inside_each_card(kind, pair, step, sign):
    limit = measure.SOA_LIMITS_V[kind][pair]
    raw = measure.parse_raw(limit_raw(kind, pair, sign * (limit + step)))
    _, _, entries = probes.parse_probes((ROOT / SOA_PROBES).read_text())
    figures, notes = measure.stress_figures(raw, entries)
    margin = figures[f"{kind}_soa_margin_v"]
    assert margin == pytest.approx(-step, abs=1e-9)
    assert (margin < 0) == (step > 0)
    device = "xt.xmh" if kind == "hv" else "xt.xml"
    assert any(n.startswith(f"# worst {kind} soa: {device} {pair}, ") for n in notes), notes
    # the other kind rests at 0 V: its whole card is left
    other = "lv" if kind == "hv" else "hv"
    assert figures[f"{other}_soa_margin_v"] == pytest.approx(min(measure.SOA_LIMITS_V[other].values()))


@pytest.mark.parametrize("pair, volts, margin", [("vgb", 3.001, -1e-3), ("vgb", 2.999, 1e-3),
                                                 ("vsb", 1.601, -1e-3), ("vsb", 1.599, 1e-3)])
def test_hv_soa_margin_past_and_inside_the_card(tmp_path, pair, volts, margin):
    """The cases of the plan, through the post script: VGB 3.0 V + 1 mV and VSB
    1.6 V + 1 mV read -1 mV, 1 mV under reads +1 mV; the exit status stays 0, the
    row's min = 0 judges the sign."""
    raw = tmp_path / "stress.raw"
    raw.write_text(limit_raw("hv", pair, volts))
    result = run_module("measure", "stress", raw, SOA_PROBES)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["hv_soa_margin_v"] == pytest.approx(margin, abs=1e-9)
    assert f"# worst hv soa: xt.xmh {pair}, " in result.stdout


GOOD = synthetic_raw(TIME, standin_vectors([0.0, 2.0, 0.0], [0.0, 0.0, 1.5]))

BAD_RAWS = {
    "empty": "",
    "blank lines only": "\n\n  \n",
    "binary": GOOD.split("Values:")[0] + "Binary:\n\x00\x01\x02",
    "complex": GOOD.replace("Flags: real", "Flags: complex"),
    "no values section": GOOD.split("Values:")[0],
    "truncated": GOOD[:-60],
    "one value too many": GOOD.rstrip() + "\n\t0.0\n",
    "garbled value": GOOD.replace("\t2.000000000000000e+00", "\t2.0000#0000000000e+00", 1),
    "garbled bytes": GOOD[:200] + "\x00\x1b[2J" + GOOD[200:],
    "garbled header": GOOD.replace("No. Points: 3", "No. Points: three"),
    "wrong point count": GOOD.replace("No. Points: 3", "No. Points: 4"),
    "wrong variable count": GOOD.replace("No. Variables: 6", "No. Variables: 7"),
    "point indices out of order": GOOD.replace("\n 1\t", "\n 2\t", 1),
    "time going back": GOOD.replace("1.000000000000000e-06", "3.000000000000000e-06", 1),
    "not time first": GOOD.replace("\t0\ttime\ttime", "\t0\tfreq\tfrequency"),
    "one point": synthetic_raw([0.0], {n: [0.0] for n in ("v(p)", "v(q)", "v(r)", "v(s)", "v(b)")}),
    "absent node": synthetic_raw(TIME, {n: [0.0] * 3 for n in ("v(p)", "v(q)", "v(r)", "v(b)")}),
    "absent bulk node": synthetic_raw(TIME, {n: [0.0] * 3 for n in ("v(p)", "v(q)", "v(r)", "v(s)")}),
    "nan": synthetic_raw(TIME, standin_vectors([0.0, float("nan"), 0.0], [0.0] * 3)),
    "infinite": synthetic_raw(TIME, standin_vectors([0.0] * 3, [0.0, float("inf"), 0.0])),
}


def test_good_synthetic_raw_passes(tmp_path):
    raw = tmp_path / "stress.raw"
    raw.write_text(GOOD)
    result = run_module("measure", "stress", raw, STANDIN_PROBES)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("case", sorted(BAD_RAWS))
def test_bad_raw_fails(tmp_path, case):
    raw = tmp_path / "stress.raw"
    raw.write_text(BAD_RAWS[case], encoding="utf-8")
    result = run_module("measure", "stress", raw, STANDIN_PROBES)
    assert result.returncode == 1, (result.stdout, result.stderr)
    assert "gunwale.bench.measure:" in result.stderr
    assert "hv_vmax_v" not in result.stdout


def test_absent_node_is_named(tmp_path):
    raw = tmp_path / "stress.raw"
    raw.write_text(BAD_RAWS["absent node"])
    result = run_module("measure", "stress", raw, STANDIN_PROBES)
    assert result.returncode == 1 and "v(s)" in result.stderr


def test_missing_raw_fails(tmp_path):
    result = run_module("measure", "stress", tmp_path / "absent" / "stress.raw", STANDIN_PROBES)
    assert result.returncode == 1
    assert "gunwale.bench.measure:" in result.stderr and "hv_vmax_v" not in result.stdout


PROBE_HEADER = probes.header(STANDIN, STANDIN_DECK) + "\n"
BAD_PROBES = {
    "empty": "",
    "header only": PROBE_HEADER,
    "header and comments only": PROBE_HEADER + "# kind instance\n\n",
    "no header": "".join((ROOT / STANDIN_PROBES).read_text().splitlines(keepends=True)[1:]),
    "unknown kind": (ROOT / STANDIN_PROBES).read_text().replace("mim xs.xc1", "cap xs.xc1"),
    "garbled pair": (ROOT / STANDIN_PROBES).read_text().replace("vgs=v(q),v(r)", "vgs=v(q)v(r)"),
    "missing pair": (ROOT / STANDIN_PROBES).read_text().replace(" vds=v(p),v(r)", ""),
}


@pytest.mark.parametrize("case", sorted(BAD_PROBES))
def test_bad_probe_list_fails(tmp_path, case):
    raw = tmp_path / "stress.raw"
    raw.write_text(GOOD)
    listed = tmp_path / "probes.txt"
    listed.write_text(BAD_PROBES[case])
    result = run_module("measure", "stress", raw, listed)
    assert result.returncode == 1, (result.stdout, result.stderr)
    assert "gunwale.bench.measure:" in result.stderr and "hv_vmax_v" not in result.stdout


def test_missing_probe_list_fails(tmp_path):
    raw = tmp_path / "stress.raw"
    raw.write_text(GOOD)
    result = run_module("measure", "stress", raw, tmp_path / "absent.txt")
    assert result.returncode == 1 and "gunwale.bench.measure:" in result.stderr


def test_stress_worst_rejects_no_probes():
    with pytest.raises(measure.MeasureError):
        measure.stress_worst(measure.parse_raw(GOOD), [])


@pytest.mark.parametrize("argv", [["stress"], ["stress", "a.raw"], ["ron"],
                                  ["ron", "a", "b"], ["noise", "a"], []])
def test_usage_fails(argv):
    result = run_module("measure", *argv)
    assert result.returncode == 1 and "usage:" in result.stderr
