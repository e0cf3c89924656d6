"""Hand calculation and schematic simulation of the match benches (docs/primitives.md).

Run from the project root with PDK_ROOT set, pinned, one thread per ngspice run, two at once:
    taskset -c 6,7 python3 studies/match_mismatch.py > studies/match_mismatch.out

1. Reads the kit's mismatch cards (sg13g2_moslv_mismatch.lib, sg13g2_moshv_mismatch.lib).
2. Sensitivities of one finger of each kind at its bench current, tt, 27 C, on the
   kit's nominal models (mos_tt): dVGS per delvto, per ln(factuo), per nm of L and W,
   per ln(I) (= I/gm); and, for the mirrors, the finger's r_o at V(REF) +- 0.1 V at
   every corner.
3. The hand figures: sigma of the pair offset, sigma of the mirror ratio error,
   r_out = r_o(finger) / output fingers.
4. The benches (benches/match_*.sp) on the schematic stand-ins (tests/cases/), with
   the header signoff writes: 40 mismatch samples at tt (seeds 1..40, signoff's
   for a row of samples = 40), LONG samples (400) of one bench of each kind, the
   nf=4 stand-in, and every locked corner without mismatch.
"""

import concurrent.futures
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
SAMPLES = int(os.environ.get("SAMPLES", "40"))
LONG = int(os.environ.get("LONG", "400"))  # samples of the long runs: lvn_ic, lvp_cc, both mirrors
JOBS = 2

# the locked corners (signoff/bridge_input.limits.toml): name process temp vdd res cap
CORNERS = [("tt", "tt", 27, 1.2, "typ", "typ"), ("ss_hot", "ss", 125, 1.08, "wcs", "wcs"),
           ("ss_cold", "ss", -40, 1.08, "wcs", "wcs"), ("ff_hot", "ff", 125, 1.32, "bcs", "bcs"),
           ("ff_cold", "ff", -40, 1.32, "bcs", "bcs"), ("sf_cold", "sf", -40, 1.08, "typ", "typ"),
           ("fs_cold", "fs", -40, 1.08, "typ", "typ")]

# one finger of each cell: device, W, L (um), current per finger (A), fingers of A/B or REF/OUT
FINGERS = {
    "pair_lvn": ("sg13_lv_nmos", 2.0, 0.5, 20e-6 / 8, (8, 8)),
    "pair_lvp": ("sg13_lv_pmos", 4.0, 0.5, 20e-6 / 8, (8, 8)),
    "mirror_lvn": ("sg13_lv_nmos", 2.0, 1.0, 10e-6, (1, 4)),
    "mirror_hvp": ("sg13_hv_pmos", 2.0, 1.0, 5e-6 / 4, (4, 4)),
}
BENCH_OF = {"match_pair_lvn_ic": "pair_lvn", "match_pair_lvn_cc": "pair_lvn",
            "match_pair_lvp_cc": "pair_lvp", "match_mirror_lvn_1to4": "mirror_lvn",
            "match_mirror_hvp_1to1": "mirror_hvp"}


def card():
    """{device: {delvto, factuo, dw, dl}} from the kit's mismatch cards."""
    found = {}
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib"):
        for m in re.finditer(r"(?m)^\.param\s+sg13g2_(\w+?)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)",
                             (MODELS / name).read_text()):
            found.setdefault("sg13_" + m.group(1), {})[m.group(2)] = float(m.group(3))
    return found


def spiceinit(folder):
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as f:
        f.write("\nset num_threads=1\nset numdgt=10\n")


def header(process, temp, vdd, res, cap, seed=None):
    """The models and conditions as signoff writes them (signoff/spice.py, header)."""
    end = "_mismatch" if seed else ""
    dio = process if process in ("ss", "ff") else "tt"
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerRES.lib res_{res}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
        f".lib {MODELS}/cornerHBT.lib hbt_typ{end}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"])


def run(folder, text):
    """ngspice -b on text in folder; {name: value} of its `name = number` lines."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    bad = [l for l in (proc.stdout + proc.stderr).splitlines() if re.match(r"\s*error", l, re.I)]
    if proc.returncode or bad:
        raise RuntimeError(f"{folder}: ngspice failed: {bad[:3]}")
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"(?m)^(\w+) = (\S+)$", proc.stdout)}


def deck_body(path):
    """The deck less its title, each .include of a project file given its whole path."""
    out = []
    for line in path.read_text().split("\n")[1:]:
        m = re.match(r"\.include\s+(\S+)\s*$", line)
        if m and (path.parent / m.group(1)).is_file():
            line = f".include {(path.parent / m.group(1)).resolve()}"
        out.append(line)
    return "\n".join(out)


def bench_run(work, bench, standin, corner, seed=None):
    name, process, temp, vdd, res, cap = corner
    text = "\n".join([f"{bench} on {standin.name}, {name}, seed {seed}",
                      header(process, temp, vdd, res, cap, seed), f".include {standin}",
                      deck_body(BENCHES / f"{bench}.sp")])
    return run(work / bench / standin.stem / f"{name}_{seed or 0}", text)


SENS = """one finger of {kind}: VGS at fixed current and its sensitivities
{header}
* w and l for the card's expressions (gate current, fringe) of the direct model calls
.param pre_layout=1 rfmode=0 ng=1 w={w}u l={l}u
.include {models}/{parm}
.option reltol=1e-9 vntol=1e-12 abstol=1e-18
Vrail rail 0 {rail}
* diode-connected fingers, each fed its own current: nominal, L + 10 card sigmas,
* W + 10 card sigmas, current + 1 %
X1 d1 d1 rail rail {dev} w={w}u l={l}u ng=1
I1 {iin1} {iout1} {i}
X2 d2 d2 rail rail {dev} w={w}u l={l_up}u ng=1
I2 {iin2} {iout2} {i}
X3 d3 d3 rail rail {dev} w={w_up}u l={l}u ng=1
I3 {iin3} {iout3} {i}
X4 d4 d4 rail rail {dev} w={w}u l={l}u ng=1
I4 {iin4} {iout4} {i_up}
* the kit's model card called directly: nominal, delvto + 10 mV, factuo x 1.01
N5 d5 d5 rail rail {model} w={w}u l={l}u nf=1
I5 {iin5} {iout5} {i}
N6 d6 d6 rail rail {model} w={w}u l={l}u nf=1 delvto=0.01
I6 {iin6} {iout6} {i}
N7 d7 d7 rail rail {model} w={w}u l={l}u nf=1 factuo=1.01
I7 {iin7} {iout7} {i}
* a finger's r_o: gate on the diode's node, drain at it +- 0.1 V
X8 d8 d1 rail rail {dev} w={w}u l={l}u ng=1
E8 d8h 0 d1 0 1
V8 d8 d8h dc 0
.control
op
let vgs = abs(v(d1) - v(rail))
let s_l = abs(v(d2) - v(rail)) - vgs
let s_w = abs(v(d3) - v(rail)) - vgs
let s_i = abs(v(d4) - v(rail)) - vgs
let vgs_direct = abs(v(d5) - v(rail))
let s_vt = abs(v(d6) - v(rail)) - vgs_direct
let s_u = abs(v(d7) - v(rail)) - vgs_direct
echo "vgs = $&vgs"
echo "vgs_direct = $&vgs_direct"
echo "dvgs_l10 = $&s_l"
echo "dvgs_w10 = $&s_w"
echo "dvgs_i1pct = $&s_i"
echo "dvgs_delvto10m = $&s_vt"
echo "dvgs_factuo1pct = $&s_u"
dc v8 -0.1 0.1 0.1
let i8 = -i(v8)
let ro = 0.2 / abs(i8[2] - i8[0])
echo "ro_finger = $&ro"
.endc
.end
"""


def sensitivity(work, kind, corner):
    dev, w, l, i, _ = FINGERS[kind]
    c = card()[dev]
    name, process, temp, vdd, res, cap = corner
    pmos = dev.endswith("pmos")
    rail = vdd if pmos else 0
    # current into the diode node (nmos) or out of it (pmos)
    nodes = {}
    for k in range(1, 8):
        nodes[f"iin{k}"], nodes[f"iout{k}"] = (f"d{k}", "0") if pmos else ("0", f"d{k}")
    text = SENS.format(
        kind=kind, header=header(process, temp, vdd, res, cap), w=w, l=l,
        models=MODELS, parm="sg13g2_moshv_parm.lib" if "hv" in dev else "sg13g2_moslv_parm.lib",
        rail=rail, dev=dev, model="sg13g2_" + dev[len("sg13_"):] + "_psp",
        l_up=round(l + 10 * c["dl"] * 1e6, 6), w_up=round(w + 10 * c["dw"] * 1e6, 6),
        i=i, i_up=i * 1.01, **nodes)
    return run(work / "sens" / f"{kind}_{name}", text)


def hand(kind, s):
    """The hand figures of a cell from its finger's sensitivities s (tt)."""
    dev, w, l, i, (na, nb) = FINGERS[kind]
    c = card()[dev]
    area = w * l  # um2 of one finger
    # per finger, the VGS shift at fixed current of each card parameter, one sigma (V)
    terms = {
        "delvto": s["dvgs_delvto10m"] / 0.01 * c["delvto"] / math.sqrt(area),
        "factuo": s["dvgs_factuo1pct"] / math.log(1.01) * c["factuo"] / math.sqrt(area),
        "dl": s["dvgs_l10"] / 10,  # the step was 10 card sigmas
        "dw": s["dvgs_w10"] / 10,
    }
    finger = math.sqrt(sum(t * t for t in terms.values()))
    i_over_gm = s["dvgs_i1pct"] / math.log(1.01)
    pelgrom = c["delvto"] / math.sqrt(area)  # delvto alone, dVGS = dVT
    # the hand figure: delvto as dVT, and the current factor's (I/gm) dbeta/beta
    pelgrom_beta = math.hypot(pelgrom, i_over_gm * c["factuo"] / math.sqrt(area))
    out = {"terms_mv": {k: 1e3 * v for k, v in terms.items()}, "finger_mv": 1e3 * finger,
           "i_over_gm_mv": 1e3 * i_over_gm, "vgs_v": s["vgs"],
           "s_vt": s["dvgs_delvto10m"] / 0.01}
    # the pair: A less B, each of n fingers in parallel
    both = math.sqrt(1 / na + 1 / nb)
    if kind.startswith("pair"):
        out["pelgrom_mv"] = 1e3 * pelgrom * both
        out["hand_mv"] = 1e3 * pelgrom_beta * both
        out["sigma_mv"] = 1e3 * finger * both
    else:
        # ratio error = (gm/I) (dVGS_ref - dVGS_out), each the mean of its fingers
        out["pelgrom_pct"] = 100 * pelgrom * both / i_over_gm
        out["hand_pct"] = 100 * pelgrom_beta * both / i_over_gm
        out["sigma_pct"] = 100 * finger * both / i_over_gm
        out["ro_finger_kohm"] = s["ro_finger"] / 1e3
        out["rout_kohm"] = s["ro_finger"] / nb / 1e3
    return out


def stats(values):
    return statistics.fmean(values), statistics.stdev(values)


def main():
    work = Path(tempfile.mkdtemp(prefix="match_mismatch."))
    try:
        report(work)
    finally:
        shutil.rmtree(work, ignore_errors=True)


def report(work):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    version = re.search(r"ngspice-\d+", subprocess.run(["ngspice", "-v"], capture_output=True,
                                                        text=True).stdout)
    print(f"# generated by studies/match_mismatch.py at commit {commit}, "
          f"{version.group() if version else 'ngspice'}, IHP SG13G2 models; stand-ins "
          f"tests/cases/match_pair_standin.spice, match_pair_standin_nf4.spice, match_mirror_standin.spice")
    pool = concurrent.futures.ThreadPoolExecutor(JOBS)

    print("\n## The kit's mismatch cards (sg13g2_moslv_mismatch.lib, sg13g2_moshv_mismatch.lib)")
    for dev, c in sorted(card().items()):
        if dev in {f[0] for f in FINGERS.values()}:
            print(f"{dev}: delvto_mm {c['delvto']} V um, factuo_mm {c['factuo']} um, "
                  f"dw_mm {c['dw'] * 1e9:g} nm, dl_mm {c['dl'] * 1e9:g} nm")

    print("\n## One finger at its bench current, tt, 27 C (mos_tt)")
    sens = {kind: pool.submit(sensitivity, work, kind, CORNERS[0]) for kind in FINGERS}
    sens = {kind: f.result() for kind, f in sens.items()}
    hands = {}
    for kind, s in sens.items():
        dev, w, l, i, n = FINGERS[kind]
        h = hands[kind] = hand(kind, s)
        print(f"{kind}: {dev} {w:g}/{l:g} um at {i * 1e6:g} uA: |VGS| {s['vgs']:.4f} V, I/gm "
              f"{h['i_over_gm_mv']:.2f} mV (gm/I {1e3 / h['i_over_gm_mv']:.2f} /V), dVGS/ddelvto "
              f"{h['s_vt']:.4f}; one-sigma VGS terms per finger (mV): "
              + ", ".join(f"{k} {v:+.4f}" for k, v in h["terms_mv"].items())
              + f"; finger {h['finger_mv']:.4f} mV")

    print("\n## Hand figures")
    for kind, h in hands.items():
        na, nb = FINGERS[kind][4]
        if kind.startswith("pair"):
            print(f"{kind}: sigma(offset): delvto alone (delvto_mm sqrt(2) / sqrt(W L), W L = "
                  f"{na * FINGERS[kind][1] * FINGERS[kind][2]:g} um2 a device) {h['pelgrom_mv']:.4f} mV; "
                  f"with the current factor (the hand figure) {h['hand_mv']:.4f} mV; every term of "
                  f"the card at the model's sensitivities {h['sigma_mv']:.4f} mV")
        else:
            print(f"{kind}: sigma(ratio error): delvto alone {h['pelgrom_pct']:.4f} %; with the current "
                  f"factor (the hand figure) {h['hand_pct']:.4f} %; every term at the model's "
                  f"sensitivities {h['sigma_pct']:.4f} %; r_out = r_o(finger) {h['ro_finger_kohm']:.2f} "
                  f"kohm / {nb} = {h['rout_kohm']:.2f} kohm")

    print("\n## Hand r_out at every corner: r_o of one output finger at the cell's bias / output fingers")
    ro = {(kind, c[0]): pool.submit(sensitivity, work, kind, c) for kind in ("mirror_lvn", "mirror_hvp")
          for c in CORNERS}
    for (kind, name), f in ro.items():
        print(f"{kind} {name}: r_o {f.result()['ro_finger'] / 1e3:.2f} kohm, r_out "
              f"{f.result()['ro_finger'] / FINGERS[kind][4][1] / 1e3:.2f} kohm")

    print(f"\n## The benches on the stand-ins, {SAMPLES} mismatch samples at tt (seeds 1..{SAMPLES})")
    plan = [(b, CASES / ("match_mirror_standin.spice" if "mirror" in b else "match_pair_standin.spice"),
             SAMPLES) for b in BENCH_OF]
    plan += [(b, CASES / "match_pair_standin_nf4.spice", SAMPLES) for b in BENCH_OF if "pair" in b]
    if LONG > SAMPLES:
        plan += [(b, CASES / f, LONG) for b in ("match_pair_lvn_ic", "match_pair_lvp_cc")
                 for f in ("match_pair_standin.spice", "match_pair_standin_nf4.spice")]
        plan += [(b, CASES / "match_mirror_standin.spice", LONG)
                 for b in ("match_mirror_lvn_1to4", "match_mirror_hvp_1to1")]
    runs = {}
    for bench, standin, n in plan:
        for seed in range(1, n + 1):
            if (bench, standin, seed) not in runs:
                runs[(bench, standin, seed)] = pool.submit(bench_run, work, bench, standin, CORNERS[0], seed)
    sigma = {}
    for bench, standin, n in plan:
        got = [runs[(bench, standin, seed)].result() for seed in range(1, n + 1)]
        kind = BENCH_OF[bench]
        h = hands[kind]
        for figure in ("offset_mv",) if "pair" in bench else ("ratio_err_pct", "rout_kohm"):
            values = [g[figure] for g in got]
            mean, sd = stats(values)
            sigma[(bench, standin.stem, n, figure)] = sd
            line = (f"{bench} on {standin.stem}, {n} samples: {figure} mean {mean:+.4f}, sigma "
                    f"{sd:.4f}, from {min(values):+.4f} to {max(values):+.4f}")
            if figure == "offset_mv":
                scale = math.sqrt(2) if standin.stem.endswith("nf4") else 1
                line += (f"; hand {h['hand_mv'] * scale:.4f} mV, sim / hand "
                         f"{sd / (h['hand_mv'] * scale):.3f}; every term {h['sigma_mv'] * scale:.4f} mV, "
                         f"sim / every term {sd / (h['sigma_mv'] * scale):.3f}")
            elif figure == "ratio_err_pct":
                line += (f"; mean - 3 sigma {mean - 3 * sd:+.3f}, mean + 3 sigma {mean + 3 * sd:+.3f}; "
                         f"hand sigma {h['hand_pct']:.4f} %, sim / hand {sd / h['hand_pct']:.3f}; "
                         f"every term {h['sigma_pct']:.4f} %, sim / every term {sd / h['sigma_pct']:.3f}")
            print(line)
    for bench in (b for b in BENCH_OF if "pair" in b):
        for n in sorted({n for b, _, n in plan if b == bench}):
            eight = sigma.get((bench, "match_pair_standin", n, "offset_mv"))
            four = sigma.get((bench, "match_pair_standin_nf4", n, "offset_mv"))
            if eight and four:
                print(f"{bench}, {n} samples: sigma nf=4 / sigma nf=8 = {four / eight:.3f} "
                      f"(sqrt 2 = {math.sqrt(2):.3f})")

    print("\n## The benches on the stand-ins at every locked corner, no mismatch")
    corner_runs = {(b, c[0]): pool.submit(bench_run, work, b,
                                           CASES / ("match_mirror_standin.spice" if "mirror" in b
                                                    else "match_pair_standin.spice"), c)
                   for b in BENCH_OF for c in CORNERS}
    for (bench, name), f in corner_runs.items():
        print(f"{bench} {name}: " + ", ".join(f"{k} {v:.6g}" for k, v in f.result().items()))
    pool.shutdown()


if __name__ == "__main__":
    sys.exit(main())
