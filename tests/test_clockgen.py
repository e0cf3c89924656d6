"""The clock generator and its bench (Architecture of release 1, sections 2
and 8): clockgen.v built by Verilator through ngspice's vlnggen script, run by
d_cosim in benches/clockgen/clockgen_tb.sp, measured by gunwale.bench.clocks.

From the generator's own waveform: the gating duty against 62.5 ns / 2.5 us =
2.5 %, the phases never overlapping, each gap half a 16 MHz cycle (31.25 ns),
each new phase rising inside its gate pulse, 31.25 ns from either end (design
review of release 1, R15), chop period 5 us, sample period 500 ns, PH1 before
PH2 after reset; the duty and the gaps recomputed from the waveform's areas
agree. Faults that must fail, each built from a copy of clockgen.v changed in
a line or a few: the gate two cycles long (5 %), the phases swapped, the new
phase rising after the gate (a cycle late) and rising as the gate falls (the
timing before R15); the good waveform with one gate pulse removed or its
phase columns swapped. A missing ngspice, Verilator or vlnggen script fails,
never skips.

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

# Lines of clockgen.v: the gate two cycles long (doubled pulse, 5 %); PH2
# first after reset; each new phase rising on the falling edge of the cycle
# after the gate's (31.25 ns after the gate falls); each new phase rising on
# the rising edge that ends the gate (the timing before R15).
GATE_LINE = "gate  <= (cycle_next == 7'd0) || (cycle_next == HALF_CYCLES);"
GATE_DOUBLED = ("gate  <= (cycle_next <= 7'd1) || (cycle_next == HALF_CYCLES)"
                " || (cycle_next == HALF_CYCLES + 7'd1);")
PH1_FALL = "ph1 <= ph1 && (cycle_next < HALF_CYCLES);"
PH2_FALL = "ph2 <= ph2 && (cycle_next >= HALF_CYCLES);"
PH1_RISE = "ph1 <= cycle < HALF_CYCLES;"
PH2_RISE = "ph2 <= (cycle >= HALF_CYCLES) && (cycle < CHOP_CYCLES);"
MUTANTS = {
    "gate_doubled": [(GATE_LINE, GATE_DOUBLED)],
    "phases_swapped": [(PH1_FALL, "ph1 <= ph1 && (cycle_next >= HALF_CYCLES);"),
                       (PH2_FALL, "ph2 <= ph2 && (cycle_next < HALF_CYCLES);"),
                       (PH1_RISE, "ph1 <= (cycle >= HALF_CYCLES) && (cycle < CHOP_CYCLES);"),
                       (PH2_RISE, "ph2 <= cycle < HALF_CYCLES;")],
    "rises_after_gate": [(PH1_RISE, "ph1 <= (cycle != 7'd0) && (cycle < HALF_CYCLES);"),
                         (PH2_RISE, "ph2 <= (cycle > HALF_CYCLES) && (cycle < CHOP_CYCLES);")],
    "rises_at_gate_fall": [
        (PH1_FALL, "ph1 <= (cycle_next != 7'd0) && (cycle_next < HALF_CYCLES);"),
        (PH2_FALL, "ph2 <= (cycle_next > HALF_CYCLES) && (cycle_next < CHOP_CYCLES);"),
        (PH1_RISE, "ph1 <= ph1;"),
        (PH2_RISE, "ph2 <= ph2;")],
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
    """{name: clockgen.so}: the generator and its mutants, built side by side."""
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


def test_phases_never_overlap_and_each_gap_is_half_a_cycle(bench):
    figures = clocks.clockgen_figures(bench[0])
    assert figures["overlap_ns"] == 0
    assert figures["gap_min_ns"] == pytest.approx(31.25, abs=0.1)
    assert figures["gap_max_ns"] == pytest.approx(31.25, abs=0.1)


def test_each_phase_rises_inside_the_gate(bench):
    wave, _ = bench
    figures = clocks.clockgen_figures(wave)
    assert figures["rise_in_gate_min_ns"] == pytest.approx(31.25, abs=0.1)
    assert figures["gate_after_rise_min_ns"] == pytest.approx(31.25, abs=0.1)
    # read off the waveform itself: at every phase rise but the first (which
    # follows reset), the gate is high 30 ns before and 30 ns after
    time, gate = wave["time"], wave["v(gate)"]

    def gate_at(t):
        k = next(i for i, ti in enumerate(time) if ti >= t)
        return gate[k - 1] + (gate[k] - gate[k - 1]) * (t - time[k - 1]) / (time[k] - time[k - 1])

    rises = sorted(t for name in ("ph1", "ph2")
                   for t, rising in clocks.crossings(time, clocks.vector(wave, name)) if rising)
    assert len(rises) == 5
    for t in rises[1:]:
        assert gate_at(t - 30e-9) == pytest.approx(1.2)
        assert gate_at(t) == pytest.approx(1.2)
        assert gate_at(t + 30e-9) == pytest.approx(1.2)
        assert gate_at(t + 33e-9) == pytest.approx(0.0)


def area(time, values, lo, hi):
    """Integral of values / 1.2 V over [lo, hi], trapezoids between time
    points (the ramps' corners are time points, so exact); with equal ramps
    on both edges a node's area is its time above 0.6 V."""
    total = 0.0
    for a, b, va, vb in zip(time, time[1:], values, values[1:]):
        x, y = max(a, lo), min(b, hi)
        if y > x:
            vx = va + (vb - va) * (x - a) / (b - a)
            vy = va + (vb - va) * (y - a) / (b - a)
            total += (y - x) * (vx + vy) / 2 / 1.2
    return total


def test_duty_and_gap_recomputed_from_the_waveform(bench):
    wave, _ = bench
    figures = clocks.clockgen_figures(wave)
    time, gate = wave["time"], wave["v(gate)"]
    ph1, ph2 = wave["v(ph1)"], wave["v(ph2)"]
    # the first PH1 rise after reset: the falling clk16 edge at 312.5 ns,
    # d_cosim's 1 ns and half a ramp; two chop periods from there
    t0 = 312.5e-9 + 1.5e-9
    t1 = t0 + 10e-6
    duty = 100 * area(time, gate, t0, t1) / (t1 - t0)
    assert duty == pytest.approx(2.5, abs=1e-4)
    assert figures["gate_duty_pct"] == pytest.approx(duty, abs=1e-4)
    # each transition in those periods (rising clk16 edges at 281.25 ns +
    # k x 2.5 us): the window less both phases' areas is the time with
    # neither high
    gaps = []
    for k in (1, 2, 3, 4):
        edge = 281.25e-9 + k * 2.5e-6
        lo, hi = edge - 10e-9, edge + 50e-9
        gaps.append((hi - lo - area(time, ph1, lo, hi) - area(time, ph2, lo, hi)) * 1e9)
    assert gaps == pytest.approx([31.25] * 4, abs=1e-3)
    assert figures["gap_min_ns"] == pytest.approx(min(gaps), abs=1e-3)
    assert figures["gap_max_ns"] == pytest.approx(max(gaps), abs=1e-3)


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
    assert deck["rise_in_gate_ns"] == pytest.approx(figures["rise_in_gate_min_ns"], abs=1e-3)
    assert deck["gate_after_rise_ns"] == pytest.approx(figures["gate_after_rise_min_ns"],
                                                       abs=1e-3)
    assert deck["chop_period_us"] == pytest.approx(figures["chop_period_max_us"], abs=1e-6)
    assert deck["half_period_us"] == pytest.approx(figures["half_period_max_us"], abs=1e-6)
    assert deck["sample_period_ns"] == pytest.approx(figures["sample_period_max_ns"], abs=1e-3)


def test_deck_as_committed_runs_beside_the_library(libraries):
    # the relative "./clockgen.so", run in the library's folder as after `make clockgen`
    folder = libraries["good"].parent
    wave, _ = run_deck(libraries["good"], folder, rewrite=False)
    assert clocks.check(clocks.clockgen_figures(wave)) == []


@pytest.mark.parametrize("mutant, must_fail, read", [
    ("gate_doubled", {"gate_duty_pct", "gate_high_min_ns", "gate_high_max_ns",
                      "gate_after_rise_min_ns"},
     {"gate_duty_pct": 5.0, "gate_after_rise_min_ns": 93.75}),
    ("phases_swapped", {"first_phase"}, {"first_phase": 2}),
    # 31.25 ns after the gate falls
    ("rises_after_gate", {"gate_after_rise_min_ns", "rise_in_gate_min_ns", "gap_min_ns"},
     {"gate_after_rise_min_ns": -31.25, "rise_in_gate_min_ns": 93.75, "gap_min_ns": 93.75}),
    # as the gate falls: the charging spike outside it, as R15 found
    ("rises_at_gate_fall", {"gate_after_rise_min_ns", "rise_in_gate_min_ns", "gap_min_ns"},
     {"gate_after_rise_min_ns": 0.0, "rise_in_gate_min_ns": 62.5, "gap_min_ns": 62.5,
      "gate_duty_pct": 2.5}),
])
def test_generator_faults_fail(libraries, tmp_path, mutant, must_fail, read):
    wave, _ = run_deck(libraries[mutant], tmp_path / mutant)
    figures = clocks.clockgen_figures(wave)
    failed = {message.split()[0] for message in clocks.check(figures)}
    assert must_fail <= failed, clocks.check(figures)
    for name, value in read.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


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
    # that PH1 rise (5.314 us) finds the next pulse nearest (7.78275 us)
    assert figures["rise_in_gate_min_ns"] == pytest.approx(-2468.75, abs=0.01)
    failed = {message.split()[0] for message in clocks.check(figures)}
    assert {"gate_duty_pct", "gate_count_error", "rise_in_gate_min_ns"} <= failed
