"""The stress bench, its probe list and its measurement (Architecture of release 1,
sections 6 and 8).

The probe list must hold every device of the cell's schematic, once per
instance, and the committed list must equal the generator's output; a netlist
with one device more must fail the measurement's check. The measurement runs
on an ngspice stand-in of known sources (tests/cases/) against a hand
calculation; the worst-of picks are tried with unequal values in both orders;
a garbled or missing raw file, an absent node, a non-finite value and an empty
probe list must fail. A missing ngspice or kit fails, never skips.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from spice_kit import spice_folder

from gunwale import measure, probes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = "netlists/hv_switch.spice"
DECK = "benches/stress.sp"
PROBES = "benches/stress_probes.txt"
EXTRA = "tests/cases/hv_switch_extra_device.spice"
STANDIN = "tests/cases/stress_standin.spice"
STANDIN_DECK = "tests/cases/stress_standin.sp"
STANDIN_PROBES = "tests/cases/stress_standin_probes.txt"

# Hand values of the stand-in (tests/cases/stress_standin.sp): P = 0.9 + 0.8 sin,
# Q = 2.4, R = 0.3, S = 1.1 V.
#   hv:  XMH1 VGD = Q - P reaches 2.4 - (0.9 - 0.8) = 2.3 V
#        (next: Q - R = 2.1 V, XMH1's VGS and XMH2's VDS)
#   lv:  XML1 VGS = P reaches 0.9 + 0.8 = 1.7 V (next: XML1 VGD, P - R = 1.4 V)
#   mim: P - S reaches 0.9 - 0.8 - 1.1 = -1.0 V
HAND_V = {"hv_vmax_v": 2.4 - (0.9 - 0.8), "lv_vmax_v": 0.9 + 0.8, "mim_vmax_v": 1.1 - (0.9 - 0.8)}
# 1 mV: the 10 ns steps read a 100 kHz peak low by 4 uV; a swapped pair reads
# 2.1 V or 1.4 V, a factor of two 1.15 V or 0.85 V.
TOLERANCE_V = 1e-3


def test_hand_values():
    assert HAND_V == pytest.approx({"hv_vmax_v": 2.3, "lv_vmax_v": 1.7, "mim_vmax_v": 1.0})


def run_module(module, *args):
    """A gunwale module as signoff's post script runs it, from the project's root."""
    return subprocess.run([sys.executable, "-m", f"gunwale.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures_of(stdout):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


# --- the probe list --------------------------------------------------------

def _schematic_devices(path):
    """{kind: count} of the X lines of a netlist, read here without gunwale.probes."""
    counts = {"hv": 0, "lv": 0, "mim": 0}
    for line in (ROOT / path).read_text().splitlines():
        m = re.match(r"X\w+\s.*\s(sg13_hv_\w+|sg13_lv_\w+|cap_cmim)\s", line, re.IGNORECASE)
        if m:
            model = m.group(1).lower()
            counts["mim" if model == "cap_cmim" else model[5:7]] += 1
    return counts


def test_probe_list_holds_every_device():
    per_cell = _schematic_devices(NETLIST)
    # 8 MOS (4 hv, 4 lv) and 2 MIM per instance
    assert per_cell == {"hv": 4, "lv": 4, "mim": 2}
    instances = re.findall(r"^X\w+\s.*\shv_switch\s*$", (ROOT / DECK).read_text(),
                           re.MULTILINE | re.IGNORECASE)
    assert len(instances) == 2
    _, _, entries = probes.parse_probes((ROOT / PROBES).read_text())
    kinds = [e[0] for e in entries]
    assert len(entries) == 20
    assert {k: kinds.count(k) for k in per_cell} == {k: 2 * n for k, n in per_cell.items()}
    names = [e[1] for e in entries]
    assert len(set(names)) == 20
    for instance in ("xsw_p", "xsw_n"):
        for device in ("xma", "xmb", "xmra", "xmrb", "xca", "xcb", "xmna", "xmpa", "xmnb", "xmpb"):
            assert f"{instance}.{device}" in names


def test_probe_pairs_follow_the_schematic():
    # XMA OA GA IN IN: switch A of Xsw_p joins INP and XP, of Xsw_n INN and XN;
    # XMNB DB PH2 VSS VSS: its source is ground
    _, _, entries = probes.parse_probes((ROOT / PROBES).read_text())
    by_name = {e[1]: e for e in entries}
    assert by_name["xsw_p.xma"] == ("hv", "xsw_p.xma", (
        ("vgs", "v(xsw_p.ga)", "v(inp)"), ("vgd", "v(xsw_p.ga)", "v(xp)"), ("vds", "v(xp)", "v(inp)")))
    assert by_name["xsw_n.xmb"] == ("hv", "xsw_n.xmb", (
        ("vgs", "v(xsw_n.gb)", "v(inn)"), ("vgd", "v(xsw_n.gb)", "v(xp)"), ("vds", "v(xp)", "v(inn)")))
    assert by_name["xsw_p.xmnb"] == ("lv", "xsw_p.xmnb", (
        ("vgs", "v(ph2)", "0"), ("vgd", "v(ph2)", "v(xsw_p.db)"), ("vds", "v(xsw_p.db)", "0")))
    assert by_name["xsw_n.xca"] == ("mim", "xsw_n.xca", (("vplates", "v(xsw_n.ga)", "v(xsw_n.da)"),))


@pytest.mark.parametrize("netlist, deck, committed", [(NETLIST, DECK, PROBES),
                                                      (STANDIN, STANDIN_DECK, STANDIN_PROBES)])
def test_committed_probe_list_is_the_generators_output(netlist, deck, committed):
    result = run_module("probes", netlist, deck)
    assert result.returncode == 0, result.stderr
    assert result.stdout == (ROOT / committed).read_text()
    assert result.stdout.splitlines()[0] == (
        f"# generated by python3 -m gunwale.probes from {netlist} and {deck}; do not edit")


def test_committed_probe_list_passes_the_check(monkeypatch):
    netlist, deck, entries = measure.read_probes(ROOT / PROBES)
    assert (netlist, deck) == (NETLIST, DECK)
    monkeypatch.chdir(ROOT)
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
    assert "gunwale.measure:" in result.stderr and "xsw_p.xmc" in result.stderr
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
    (".subckt c A B\nX1 A B cap_cmim w=1u l=1u\n", "no .ends"),
    ("* nothing\n", "no .subckt"),
])
def test_generator_rejects(netlist, message):
    with pytest.raises(probes.ProbeError, match=message):
        probes.generate(netlist, "title\nXa n1 n2 c\n.end\n")


def test_generator_needs_an_instance():
    with pytest.raises(probes.ProbeError, match="no instance"):
        probes.generate((ROOT / NETLIST).read_text(), "title\nR1 a 0 1k\n.end\n")


def test_generator_cli_fails_on_a_missing_file(tmp_path):
    result = run_module("probes", tmp_path / "absent.spice", DECK)
    assert result.returncode == 1 and "gunwale.probes:" in result.stderr and not result.stdout


# --- ngspice runs ----------------------------------------------------------

def run_deck(deck, cells, folder, vdd=1.32):
    """Run a deck on a cell netlist at tt, 27 C, as signoff would; its stdout."""
    exe = spice_folder(folder, "the stress decks")
    body = (ROOT / deck).read_text().split("\n", 1)[1]
    text = "\n".join([
        f"{Path(deck).name} on {Path(cells).name}",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        f".param vdd={vdd}",
        ".temp 27",
        f".include {ROOT / cells}",
        body,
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


def test_standin_reads_the_hand_values(standin_run):
    result = run_module("measure", "stress", standin_run / "stress.raw", STANDIN_PROBES)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert sorted(figures) == sorted(HAND_V)
    for name, hand in HAND_V.items():
        assert abs(figures[name] - hand) <= TOLERANCE_V, (name, figures[name], hand)
    # the device and pair behind each, with the sign of the peak
    assert "# worst hv: xs.xmh1 vgd, v(q) - v(p) reads 2.3" in result.stdout
    assert "# worst lv: xs.xml1 vgs, v(p) - 0 reads 1.7" in result.stdout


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
    assert sorted(figures) == ["hv_vmax_v", "lv_vmax_v", "mim_vmax_v"]
    # an inverter's off device holds the whole supply, 1.32 V
    assert figures["lv_vmax_v"] >= 1.32 - 1e-3
    assert all(math.isfinite(v) and 0 < v < 5 for v in figures.values())


# --- synthetic raw files ---------------------------------------------------

def _committed_nodes():
    _, _, entries = probes.parse_probes((ROOT / PROBES).read_text())
    return sorted({n for _, _, pairs in entries for _, a, b in pairs for n in (a, b)} - {"0"})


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


def standin_vectors(p, s):
    """v(p), v(q), v(r), v(s) of the stand-in at three instants; q = r = 0."""
    return {"v(p)": p, "v(q)": [0.0] * 3, "v(r)": [0.0] * 3, "v(s)": s}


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
    assert figures_of(result.stdout) == {"hv_vmax_v": 2.0, "lv_vmax_v": 2.0, "mim_vmax_v": 2.0}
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
    "wrong variable count": GOOD.replace("No. Variables: 5", "No. Variables: 6"),
    "point indices out of order": GOOD.replace("\n 1\t", "\n 2\t", 1),
    "time going back": GOOD.replace("1.000000000000000e-06", "3.000000000000000e-06", 1),
    "not time first": GOOD.replace("\t0\ttime\ttime", "\t0\tfreq\tfrequency"),
    "one point": synthetic_raw([0.0], {"v(p)": [0.0], "v(q)": [0.0], "v(r)": [0.0], "v(s)": [0.0]}),
    "absent node": synthetic_raw(TIME, {"v(p)": [0.0] * 3, "v(q)": [0.0] * 3, "v(r)": [0.0] * 3}),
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
    assert "gunwale.measure:" in result.stderr
    assert "hv_vmax_v" not in result.stdout


def test_absent_node_is_named(tmp_path):
    raw = tmp_path / "stress.raw"
    raw.write_text(BAD_RAWS["absent node"])
    result = run_module("measure", "stress", raw, STANDIN_PROBES)
    assert result.returncode == 1 and "v(s)" in result.stderr


def test_missing_raw_fails(tmp_path):
    result = run_module("measure", "stress", tmp_path / "absent" / "stress.raw", STANDIN_PROBES)
    assert result.returncode == 1
    assert "gunwale.measure:" in result.stderr and "hv_vmax_v" not in result.stdout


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
    assert "gunwale.measure:" in result.stderr and "hv_vmax_v" not in result.stdout


def test_missing_probe_list_fails(tmp_path):
    raw = tmp_path / "stress.raw"
    raw.write_text(GOOD)
    result = run_module("measure", "stress", raw, tmp_path / "absent.txt")
    assert result.returncode == 1 and "gunwale.measure:" in result.stderr


def test_stress_worst_rejects_no_probes():
    with pytest.raises(measure.MeasureError):
        measure.stress_worst(measure.parse_raw(GOOD), [])


@pytest.mark.parametrize("argv", [["stress"], ["stress", "a.raw"], ["ron"],
                                  ["ron", "a", "b"], ["noise", "a"], []])
def test_usage_fails(argv):
    result = run_module("measure", *argv)
    assert result.returncode == 1 and "usage:" in result.stderr
