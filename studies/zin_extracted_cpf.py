"""The zin bench on the extracted input_chopper with an ideal C_pf path: its run time
and how the windows settle after each step.

input_chopper has no C_pf path yet (it is being added with the new ports VOP_PF and
VON_PF). This study takes the project's extraction of the cell as it stands
(build/isoextract/input_chopper.spice, written by make tile), gives it the new
interface and adds, inside, C_pf = 84.6 fF per side (XP to PFP, XN to PFN) and
CH_pf as ideal smooth switches of 10 kohm (a tanh of each phase, so that the solver
meets no step), PH1 joining VOP_PF to PFP and VON_PF to PFN, PH2 crossing them. It
runs the committed bench (benches/zin.sp, benches/zin_stimulus.inc) at tt, 1.2 V,
27 C, one ngspice thread, and prints

  - the post script's figures and the run's CPU seconds;
  - for each window, the charge that the bridge gives in each half period from
    the step before it to the window's end (qin's change from a quarter half period
    before a phase's rise to the same point before the next rise), less the
    window's own half period of the same phase: how far the settling half periods
    are from the window's state, and so whether the window has settled.

Run from the project root after make osdi clockgen tile, PDK_ROOT set:
    taskset -c N python3 studies/zin_extracted_cpf.py > studies/zin_extracted_cpf.out
"""

import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gunwale.bench import zin  # noqa: E402
from gunwale.bench.clocks import crossings  # noqa: E402

EXTRACTED = ROOT / "build" / "isoextract" / "input_chopper.spice"
OLD_HEADER = ".subckt input_chopper VSS VGP VGN VOP VON PH1 PH2 VDD INP INN"
NEW_HEADER = ".subckt input_chopper INP INN VGP VGN VOP VON PH1 PH2 VDD VSS VOP_PF VON_PF"


def switch(name, a, b, phase):
    return (f"B{name} {a} {b} I = V({a}, {b}) * (1e-4 * (1 + tanh(20 * (V({phase}, VSS) "
            f"/ {{vdd}} - 0.5))) / 2 + 1e-12)")


CPF_PATH = "\n".join([
    "* study only: ideal C_pf and CH_pf (10 kohm, smooth) added to the extracted cell",
    "CPFP XP PFP 84.6f",
    "CPFN XN PFN 84.6f",
    switch("PF1P", "VOP_PF", "PFP", "PH1"),
    switch("PF1N", "VON_PF", "PFN", "PH1"),
    switch("PF2P", "VON_PF", "PFP", "PH2"),
    switch("PF2N", "VOP_PF", "PFN", "PH2"),
])

HEADER = """zin bench on the extracted input_chopper with an ideal C_pf, tt, 1.2 V, 27 C
.lib {kit}/cornerMOSlv.lib mos_tt
.lib {kit}/cornerMOShv.lib mos_tt
.lib {kit}/cornerRES.lib res_typ
.lib {kit}/cornerCAP.lib cap_typ
.lib {kit}/cornerHBT.lib hbt_typ
.lib {kit}/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=1.2
.include cell.spice
"""


def fail(message):
    print(f"zin_extracted_cpf: {message}", file=sys.stderr)
    sys.exit(1)


def cell_text():
    if not EXTRACTED.is_file():
        fail(f"{EXTRACTED} is missing: run make tile")
    text = EXTRACTED.read_text()
    if text.count(OLD_HEADER) != 1 or text.count(".ends") != 1:
        fail(f"{EXTRACTED} does not hold the interface this study knows: {OLD_HEADER}")
    text = text.replace(OLD_HEADER, NEW_HEADER)
    return text.replace(".ends", CPF_PATH + "\n.ends")


def half_periods(folder):
    """[(rise time, charge of the half period)] of the chopped run."""
    wave = zin.parse_wave((folder / "zin_wave.txt").read_text())
    time, qin = wave["time"], wave["qin"]
    rises = sorted(t for phase in ("ph1g", "ph2g")
                   for t, rising in crossings(time, wave[phase], 0.6) if rising)
    out = []
    for a, b in zip(rises, rises[1:]):
        shift = (b - a) / 4
        out.append((a, zin.value_at(time, qin, b - shift)
                    - zin.value_at(time, qin, max(a - shift, time[0]))))
    return out


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for built in (ROOT / "build" / "osdi" / "ccia_amp.osdi",
                  ROOT / "build" / "clockgen" / "clockgen.so"):
        if not built.is_file():
            fail(f"{built} is missing: run make osdi clockgen")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    with tempfile.TemporaryDirectory() as work:
        folder = Path(work)
        (folder / ".spiceinit").write_text(
            (kit / ".spiceinit").read_text() + "\nset num_threads=1\n"
            f"osdi '{ROOT / 'build' / 'osdi' / 'ccia_amp.osdi'}'\n")
        (folder / "cell.spice").write_text(cell_text())
        (folder / "zin_stimulus.inc").write_text(
            (ROOT / "benches" / "zin_stimulus.inc").read_text().replace("$ROOT", str(ROOT)))
        body = (ROOT / "benches" / "zin.sp").read_text().split("\n", 1)[1]
        (folder / "run.sp").write_text(HEADER.format(kit=kit / "models") + body)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                             text=True, env=dict(os.environ, PDK="ihp-sg13g2",
                                                 OMP_NUM_THREADS="1"), timeout=3600)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        (folder / "run.log").write_text(sim.stdout + sim.stderr)
        print(f"# generated by studies/zin_extracted_cpf.py at commit {commit}; the extracted "
              "input_chopper with an ideal C_pf of 84.6 fF per side, tt, 1.2 V, 27 C, "
              "one ngspice thread")
        print(f"cpu_s = {cpu:.1f}")
        stop = re.search(r"Timestep too small; time = (\S+),", sim.stdout + sim.stderr)
        if stop:
            print(f"# stopped: timestep too small at {stop.group(1)} s")
            return 1
        if sim.returncode != 0:
            fail(f"ngspice exited {sim.returncode}")
        post = subprocess.run([sys.executable, "-m", "gunwale.bench.zin",
                               str(folder / "run.log"), str(folder / "zin_wave.txt")],
                              cwd=ROOT, capture_output=True, text=True, timeout=300)
        print("\n## the post script")
        print(post.stdout.rstrip() or post.stderr.rstrip())
        settings = zin.parse_settings((folder / "run.log").read_text())
        halves = half_periods(folder)
        print("\n## how each window settles: the bridge's charge in each half period from "
              "the step to the window's end, and its difference from the window's own half "
              "period of the same phase (fC)")
        print("window | step half | settling half periods | window's two half periods")
        last = -1                   # the previous window's last half period
        for w in zin.WINDOWS:       # in the deck's order, which is the order in time
            start = settings[f"t_{w}_s"]
            k = min(range(len(halves)), key=lambda j: abs(halves[j][0] - start))
            if abs(halves[k][0] - start) > 0.1e-6 or k + 1 >= len(halves) or k <= last + 1:
                fail(f"window {w}: no half period starts at its nominal start")
            own = {k % 2: halves[k][1], (k + 1) % 2: halves[k + 1][1]}
            dev = [(halves[i][1] - own[i % 2]) * 1e15 for i in range(last + 1, k)]
            print(f"{w} | {dev[0]:+.3f} | {' '.join(f'{d:+.3f}' for d in dev[1:])} | "
                  f"{halves[k][1] * 1e15:.4f} {halves[k + 1][1] * 1e15:.4f}")
            last = k + 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
