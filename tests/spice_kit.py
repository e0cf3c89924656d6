"""What the bench tests share: ngspice and the kit's models, found or failed on.

A missing ngspice, PDK_ROOT or kit .spiceinit fails the test, never skips it."""
import os
import shutil
from pathlib import Path

import pytest


def ngspice_and_kit(what="the bench"):
    """(ngspice executable, the kit's .spiceinit path); fails the test if either is missing."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail(f"ngspice is not on PATH: {what} cannot be run")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: the kit's models cannot be found")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"the kit's .spiceinit is missing under PDK_ROOT ({spiceinit})")
    return exe, spiceinit


def spice_folder(folder, what="the bench"):
    """Make `folder` a run folder as signoff's: the kit's .spiceinit with one thread.
    Returns the ngspice executable."""
    exe, spiceinit = ngspice_and_kit(what)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    return exe


ROOT = Path(__file__).resolve().parent.parent
AMP_MODEL = ROOT / "benches" / "models" / "ccia_amp.va"
AMP_BUILT = ROOT / "build" / "osdi" / "ccia_amp.osdi"


def tool(name, what="the amplifier model"):
    """The executable of `name` on PATH; fails the test if it is missing."""
    exe = shutil.which(name)
    if exe is None:
        pytest.fail(f"{name} is not on PATH: {what} cannot be built or run")
    return exe


def compile_model(source_text, folder):
    """A Verilog-A source compiled by openvaf into folder; the .osdi path."""
    import subprocess
    exe = tool("openvaf")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "ccia_amp.va"
    source.write_text(source_text)
    target = folder / "ccia_amp.osdi"
    proc = subprocess.run([exe, str(source), "-o", str(target)], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0 and target.is_file(), proc.stdout + proc.stderr
    return target


def amp_osdi(folder):
    """The amplifier model as `make osdi` built it, if newer than its source; else compiled
    into folder."""
    tool("openvaf")
    if AMP_BUILT.is_file() and AMP_BUILT.stat().st_mtime >= AMP_MODEL.stat().st_mtime:
        return AMP_BUILT
    return compile_model(AMP_MODEL.read_text(), folder)


def deck_body(path):
    """A deck's text less its title line, each `.include NAME` of a project file
    (NAME relative to the deck's folder) given its whole path, so that the body
    runs from a folder of its own, as signoff reads the deck with its includes."""
    import re
    path = Path(path)
    lines = path.read_text().split("\n")[1:]
    out = []
    for line in lines:
        m = re.match(r"(\.inc\w*)\s+(['\"]?)([^'\"\s]+)\2\s*$", line, re.IGNORECASE)
        if m and (path.parent / m.group(3)).is_file():
            line = f'{m.group(1)} "{(path.parent / m.group(3)).resolve()}"'
        out.append(line)
    return "\n".join(out)


def run_measure(bench, *paths):
    """gunwale.bench.measure as signoff's post script runs it, from the project's root."""
    import subprocess
    import sys
    return subprocess.run([sys.executable, "-m", "gunwale.bench.measure", bench, *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    """{name: value} of every `name = number` line."""
    import re
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def run_spice(exe, folder, deck_name, what="the bench"):
    """Run ngspice in batch on folder/deck_name, one thread, as signoff runs a deck:
    writes folder/run.log and fails the test on a non-zero exit or an error line.
    Returns (stdout, seconds)."""
    import re
    import subprocess
    import time
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.perf_counter()
    proc = subprocess.run([exe, "-b", deck_name], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)
    seconds = time.perf_counter() - start
    (Path(folder) / "run.log").write_text(proc.stdout)
    errors = [line for line in (proc.stdout + proc.stderr).splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    assert proc.returncode == 0 and not errors, (what, proc.returncode, errors[:5])
    return proc.stdout, seconds


def cached_runs(tmp_path_factory, run_bench, cases):
    """A getter that runs a bench once per stand-in file of `cases` in a folder of its
    own and keeps (stdout, seconds, run.log path) for the module's other tests."""
    runs = {}

    def get(name):
        if name not in runs:
            folder = tmp_path_factory.mktemp(name.replace(".spice", ""))
            stdout, seconds = run_bench(Path(cases) / name, folder)
            runs[name] = (stdout, seconds, folder / "run.log")
        return runs[name]
    return get
