"""The clock generator and its bench (Architecture of release 1, sections 2
and 8): clockgen.v built by Verilator through ngspice's vlnggen script, run by
d_cosim in benches/clockgen/clockgen_tb.sp, measured by gunwale.bench.clocks.

From the generator's own waveform: the gating duty against 62.5 ns / 2.5 us =
2.5 %, the phases never overlapping, each gap one 16 MHz cycle and under the
gate, chop period 5 us, sample period 500 ns, PH1 before PH2 after reset.
Faults that must fail: the generator with its gate two cycles long (5 %) and
with its phases swapped, each built from a copy of clockgen.v changed in one
line; the good waveform with one gate pulse removed or its phase columns
swapped. A missing ngspice, Verilator or vlnggen script fails, never skips.

The build is `make clockgen`'s command, run in a folder of the test's own:
    cd OUT && ngspice vlnggen ABSOLUTE/benches/clockgen/clockgen.v </dev/null
which leaves OUT/clockgen.so (and clockgen_obj_dir/). The deck loads
"./clockgen.so" from the folder it runs in; a run from elsewhere gets the
library's absolute path written into its d_cosim line here.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gunwale.bench import clocks

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clockgen"
SOURCE = BENCH / "clockgen.v"
DECK = BENCH / "clockgen_tb.sp"
SPICEINIT = BENCH / ".spiceinit"
LIBRARY = "clockgen.so"
WAVEFILE = "clockgen_tb.txt"
MODEL_LINE = '.model clockgen d_cosim simulation="./clockgen.so"'

# One line of clockgen.v each: the gate two cycles long (doubled pulse, 5 %);
# PH2 first after reset.
GATE_LINE = "gate  <= (cycle_next == 7'd0) || (cycle_next == HALF_CYCLES);"
GATE_DOUBLED = ("gate  <= (cycle_next <= 7'd1) || (cycle_next == HALF_CYCLES)"
                " || (cycle_next == HALF_CYCLES + 7'd1);")
PH1_LINE = "ph1   <= (cycle_next != 7'd0) && (cycle_next < HALF_CYCLES);"
PH2_LINE = "ph2   <= cycle_next > HALF_CYCLES;"
MUTANTS = {
    "gate_doubled": [(GATE_LINE, GATE_DOUBLED)],
    "phases_swapped": [(PH1_LINE, PH2_LINE.replace("ph2 ", "ph1 ")),
                       (PH2_LINE, PH1_LINE.replace("ph1 ", "ph2 "))],
}


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH: the clock generator cannot be built or run")
    return path


def _tail(path, lines=25):
    text = path.read_text(errors="replace") if path.exists() else "(no log)"
    return "\n".join(text.splitlines()[-lines:])


def start_build(source, out):
    """`make clockgen`'s command for `source`, into `out`; returns the process."""
    out.mkdir(parents=True)
    log = open(out / "vlnggen.log", "w")
    process = subprocess.Popen([_tool("ngspice"), "vlnggen", str(source)], cwd=out,
                               stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    process.log = log
    return process


def finish_build(process, out):
    try:
        process.wait(timeout=1800)
    finally:
        process.log.close()
    library = out / LIBRARY
    log = (out / "vlnggen.log").read_text(errors="replace")
    if not library.is_file():
        pytest.fail(f"vlnggen left no {LIBRARY} in {out} (exit {process.returncode}):\n"
                    + _tail(out / "vlnggen.log"))
    assert "march=native" not in log
    return library


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    """{name: clockgen.so}: the generator and its two mutants, built side by side."""
    _tool("verilator")
    base = tmp_path_factory.mktemp("clockgen_build")
    sources = {"good": SOURCE}
    for name, edits in MUTANTS.items():
        text = SOURCE.read_text()
        for old, new in edits:
            assert text.count(old) == 1, f"clockgen.v no longer holds {old!r}"
            text = text.replace(old, new)
        (base / name).mkdir()
        # vlnggen names the library after the source file
        sources[name] = base / name / "clockgen.v"
        sources[name].write_text(text)
    started = {name: start_build(source, base / name / "out") for name, source in sources.items()}
    return {name: finish_build(process, base / name / "out") for name, process in started.items()}


def run_deck(library, folder, rewrite=True):
    """The bench in `folder`: its deck (the d_cosim path made absolute when
    `rewrite`) and .spiceinit side by side. Returns (waveform, ngspice output)."""
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    assert text.count(MODEL_LINE) == 1
    if rewrite:
        assert '"' not in str(library)
        text = text.replace(MODEL_LINE, f'.model clockgen d_cosim simulation="{library}"')
    (folder / DECK.name).write_text(text)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    result = subprocess.run([_tool("ngspice"), "-b", DECK.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    # d_cosim that cannot load its library leaves the run going with no outputs
    assert "failed to load" not in output, output[-3000:]
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    assert errors == [], "\n".join(errors)
    return clocks.read_waveform(folder / WAVEFILE), output


@pytest.fixture(scope="module")
def bench(libraries, tmp_path_factory):
    return run_deck(libraries["good"], tmp_path_factory.mktemp("clockgen_run"))


def echoed(output):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def test_spiceinit_sets_one_thread():
    lines = [line.split() for line in SPICEINIT.read_text().splitlines()]
    assert ["set", "num_threads=1"] in lines


def test_source_lints_clean():
    result = subprocess.run([_tool("verilator"), "--lint-only", "-Wall", str(SOURCE)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


def test_bench_passes_every_limit(bench):
    wave, _ = bench
    figures = clocks.clockgen_figures(wave)
    assert clocks.check(figures) == []


def test_gating_duty_is_one_cycle_per_half_period(bench):
    figures = clocks.clockgen_figures(bench[0])
    # 62.5 ns / 2.5 us; a doubled pulse reads 5 %, one missing of four 1.875 %
    assert figures["gate_duty_pct"] == pytest.approx(62.5e-9 / 2.5e-6 * 100, abs=0.01)
    assert figures["gate_high_min_ns"] == pytest.approx(62.5, abs=0.1)
    assert figures["gate_high_max_ns"] == pytest.approx(62.5, abs=0.1)
    assert figures["gate_count_error"] == 0


def test_phases_never_overlap_and_each_gap_is_one_cycle_under_the_gate(bench):
    figures = clocks.clockgen_figures(bench[0])
    assert figures["overlap_ns"] == 0
    assert figures["gap_min_ns"] == pytest.approx(62.5, abs=0.1)
    assert figures["gap_max_ns"] == pytest.approx(62.5, abs=0.1)
    assert figures["gap_outside_gate_ns"] < 0.1


def test_periods_and_order(bench):
    figures = clocks.clockgen_figures(bench[0])
    assert figures["chop_period_min_us"] == pytest.approx(5.0, abs=1e-4)
    assert figures["chop_period_max_us"] == pytest.approx(5.0, abs=1e-4)
    assert figures["half_period_min_us"] == pytest.approx(2.5, abs=1e-4)
    assert figures["sample_period_min_ns"] == pytest.approx(500.0, abs=0.1)
    assert figures["sample_period_max_ns"] == pytest.approx(500.0, abs=0.1)
    assert figures["sample_lag_min_ns"] == pytest.approx(250.0, abs=0.1)
    assert figures["first_phase"] == 1
    assert figures["order_errors"] == 0


def test_run_starts_in_reset_and_spans_two_chop_periods(bench):
    wave, _ = bench
    assert wave["v(rst)"][0] == pytest.approx(1.2)
    ph1 = clocks.vector(wave, "ph1")
    rises = [t for t, rising in clocks.crossings(wave["time"], ph1) if rising]
    assert len(rises) >= 3


def test_deck_meas_agrees_with_the_measurement(bench):
    wave, output = bench
    figures = clocks.clockgen_figures(wave)
    deck = echoed(output)
    assert deck["gate_duty_pct"] == pytest.approx(figures["gate_duty_pct"], abs=1e-3)
    assert deck["gate_high_ns"] == pytest.approx(figures["gate_high_max_ns"], abs=1e-3)
    assert deck["gap_ns"] == pytest.approx(figures["gap_max_ns"], abs=1e-3)
    assert deck["chop_period_us"] == pytest.approx(figures["chop_period_max_us"], abs=1e-6)
    assert deck["half_period_us"] == pytest.approx(figures["half_period_max_us"], abs=1e-6)
    assert deck["sample_period_ns"] == pytest.approx(figures["sample_period_max_ns"], abs=1e-3)


def test_deck_as_committed_runs_beside_the_library(libraries):
    # the relative "./clockgen.so", run in the library's folder as after `make clockgen`
    folder = libraries["good"].parent
    wave, _ = run_deck(libraries["good"], folder, rewrite=False)
    assert clocks.check(clocks.clockgen_figures(wave)) == []


@pytest.mark.parametrize("mutant, must_fail", [
    ("gate_doubled", {"gate_duty_pct", "gate_high_min_ns", "gate_high_max_ns"}),
    ("phases_swapped", {"first_phase"}),
])
def test_generator_faults_fail(libraries, tmp_path, mutant, must_fail):
    wave, _ = run_deck(libraries[mutant], tmp_path / mutant)
    figures = clocks.clockgen_figures(wave)
    failed = {message.split()[0] for message in clocks.check(figures)}
    assert must_fail <= failed, clocks.check(figures)
    if mutant == "gate_doubled":
        assert figures["gate_duty_pct"] == pytest.approx(5.0, abs=0.01)


def test_swapped_columns_of_the_own_waveform_fail(bench):
    wave = dict(bench[0])
    wave["v(ph1)"], wave["v(ph2)"] = wave["v(ph2)"], wave["v(ph1)"]
    figures = clocks.clockgen_figures(wave)
    assert figures["first_phase"] == 2
    assert [m.split()[0] for m in clocks.check(figures)] == ["first_phase"]


def test_one_gate_pulse_removed_from_the_own_waveform_fails(bench):
    wave = dict(bench[0])
    time, gate = wave["time"], list(wave["v(gate)"])
    # pulses: [0] from reset into the first PH1, [1] and [2] the next transitions
    start, end, _ = clocks.high_intervals(time, gate)[2]
    wave["v(gate)"] = [0.0 if start - 2e-9 <= t <= end + 2e-9 else v for t, v in zip(time, gate)]
    figures = clocks.clockgen_figures(wave)
    assert figures["gate_duty_pct"] == pytest.approx(1.875, abs=0.01)
    failed = {message.split()[0] for message in clocks.check(figures)}
    assert {"gate_duty_pct", "gate_count_error", "gap_outside_gate_ns"} <= failed
