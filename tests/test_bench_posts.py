"""The post scripts of the switch benches exactly as signoff runs them
(issue 9, item 4: the project's rows on the new cell read a garbled or missing
log as a failure; issue 10, item 1: the leak benches of both cells; issue 24:
the start benches ron_latched and chopper_start).

Each test takes a bench's post command from signoff/bridge_input.toml as
written there, runs it through the shell from the project's root with
SIGNOFF_DIR set, as signoff does, and feeds it a good, a garbled and a missing
run log or raw file. Only the good one may exit 0.
"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest
from spice_kit import figures_of

from gunwale.bench import probes

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "bridge_input.toml"
# the benches of the locked rows on hv_switch (the block's isolated nmos), of rows
# leak_*, of rows pmos_* on the library's pmos cell, and the start benches of
# rows nmos_ron_latched and chopper_ron_start
BENCHES = ["chopper_start", "leak", "pmos_leak", "pmos_ron", "pmos_stress", "ron", "ron_latched",
           "stress"]
# the four figure lines of each start bench
START_NAMES = {"ron_latched": ("ron_a_in0", "ron_b_in0", "ron_a_in3", "ron_b_in3"),
               "chopper_start": ("ron_a_p", "ron_b_p", "ron_a_n", "ron_b_n")}


def bench_entry(name):
    with open(CONFIG, "rb") as f:
        config = tomllib.load(f)
    found = [b for b in config.get("bench", []) if b.get("name") == name]
    assert len(found) == 1, f"bench {name} is in {CONFIG.name} {len(found)} times"
    return found[0]


def run_post(name, folder):
    """The bench's post command as signoff runs it: through the shell, from the
    project's root, with SIGNOFF_DIR the run's folder."""
    command = bench_entry(name)["post"]
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(command, shell=True, cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


def read_file(name):
    """The file in $SIGNOFF_DIR that the bench's post command reads."""
    files = re.findall(r"\$SIGNOFF_DIR/(\S+)", bench_entry(name)["post"])
    assert len(files) == 1, files
    return files[0]


def kind(name):
    """The measurement that the bench's post command runs: ron, stress, leak or a start
    bench's (ron_latched, chopper_start)."""
    words = bench_entry(name)["post"].split()
    at = words.index("gunwale.bench.measure")
    return words[at + 1]


def probe_list(name):
    """The probe list that a stress bench's post command names."""
    words = bench_entry(name)["post"].split()
    listed = [w for w in words if w.endswith("_probes.txt")]
    assert len(listed) == 1, words
    return listed[0]


def good_log():
    lines = ["Circuit: on-resistance bench"]
    for n in range(31):
        lines += [f"ron_a_{n:02d} = {400 + n}", f"ron_b_{n:02d} = {410 + n}"]
    return "\n".join(lines + ["ron_levels = 31", ""])


def good_raw(name):
    """An ASCII raw file of two points with every node of the bench's probe list."""
    _, _, entries = probes.parse_probes((ROOT / probe_list(name)).read_text())
    nodes = sorted({n for _, _, pairs in entries for _, a, b in pairs for n in (a, b)} - {"0"})
    names = ["time"] + nodes
    lines = ["Title: synthetic", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'time' if n == 'time' else 'voltage'}" for i, n in enumerate(names)]
    lines.append("Values:")
    for k, t in enumerate((0.0, 1e-6)):
        lines.append(f" {k}\t{t:.15e}")
        lines += ["\t0.000000000000000e+00"] * len(nodes)
    return "\n".join(lines) + "\n\n"


def good_leak_log():
    lines = ["Circuit: open-switch leakage bench"]
    for level in ("0", "3"):
        for sign, na in (("p", 12.5), ("n", -0.5)):
            lines += [f"leak_a_{sign}_in{level}_na = {na}", f"leak_b_{sign}_in{level}_na = {na}"]
    return "\n".join(lines + [""])


def good_start_log(name):
    lines = ["Circuit: start bench"]
    lines += [f"{figure} = {407 + n}" for n, figure in enumerate(START_NAMES[kind(name)])]
    return "\n".join(lines + ["ga_in0_ph1_v = 2.44", ""])


def good_input(name):
    if kind(name) == "leak":
        return good_leak_log()
    if kind(name) in START_NAMES:
        return good_start_log(name)
    return good_log() if read_file(name) == "run.log" else good_raw(name)


def garbled(name):
    text = good_input(name)
    if kind(name) == "leak":
        return text.replace("leak_a_p_in3_na = 12.5", "leak_a_p_in3_na = 12#5", 1)
    if kind(name) in START_NAMES:
        first = START_NAMES[kind(name)][0]
        return text.replace(f"{first} = 407", f"{first} = 4#7")
    if read_file(name) == "run.log":
        return text.replace("ron_a_07 = 407", "ron_a_07 = 4#7")
    # one value of the second point
    head, values = text.split("Values:")
    return head + "Values:" + values.replace("0.000000000000000e+00", "0.0000#0000000000e+00", 1)


FIGURE = {"ron": "ron_max_ohm", "stress": "hv_vmax_v", "leak": "leak_max_na",
          "ron_latched": "ron_max_ohm", "chopper_start": "ron_max_ohm"}


def test_the_benches_read_what_the_decks_write():
    assert read_file("pmos_ron") == read_file("ron") == "run.log"
    assert read_file("pmos_stress") == read_file("stress") == "stress.raw"
    assert probe_list("pmos_stress") == "benches/pmos_stress_probes.txt"
    assert read_file("leak") == read_file("pmos_leak") == "run.log"
    assert kind("leak") == kind("pmos_leak") == "leak"
    assert kind("ron") == kind("pmos_ron") == "ron"
    assert read_file("ron_latched") == read_file("chopper_start") == "run.log"
    assert kind("ron_latched") == "ron_latched" and kind("chopper_start") == "chopper_start"


@pytest.mark.parametrize("name", BENCHES)
def test_post_passes_a_good_input(tmp_path, name):
    (tmp_path / read_file(name)).write_text(good_input(name))
    result = run_post(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert FIGURE[kind(name)] in figures_of(result.stdout)


@pytest.mark.parametrize("name", BENCHES)
def test_post_fails_on_a_garbled_input(tmp_path, name):
    text = garbled(name)
    assert text != good_input(name)
    (tmp_path / read_file(name)).write_text(text)
    result = run_post(name, tmp_path)
    assert result.returncode != 0, result.stdout
    assert "gunwale.bench.measure:" in result.stderr
    # the input was what failed, not the probe list or its sources
    assert "#" in result.stderr and FIGURE[kind(name)] not in result.stdout


@pytest.mark.parametrize("name", BENCHES)
def test_post_fails_on_garbage_bytes(tmp_path, name):
    (tmp_path / read_file(name)).write_bytes(b"\x00\x1b[2J\xff\xfe garbage\n")
    result = run_post(name, tmp_path)
    assert result.returncode != 0, result.stdout
    assert "gunwale.bench.measure:" in result.stderr and FIGURE[kind(name)] not in result.stdout


@pytest.mark.parametrize("name", BENCHES)
def test_post_fails_on_a_missing_input(tmp_path, name):
    result = run_post(name, tmp_path)
    assert result.returncode != 0, result.stdout
    assert "gunwale.bench.measure:" in result.stderr
    assert str(tmp_path / read_file(name)) in result.stderr
    assert FIGURE[kind(name)] not in result.stdout
