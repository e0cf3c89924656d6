"""Row 3 (offset, offset_corners) against the timing of the compensation's charge.

The offset bench's residual is odd in the bridge offset and follows the switch's
on-resistance: the stand-in's charge (1 pF behind rcs = 18.85 kohm, the time
constant of 1.85 kohm into C_in) reaches the virtual ground before the bridge's,
which also passes the switch. This study reruns the committed bench, as signoff
writes it for each corner, with the stand-in's source resistance scaled by s
(rcs = s x 18.85 kohm), and prints for each corner and s the two signed offsets,
their odd part (vos_pos - vos_neg) / 2 and their even part (vos_pos + vos_neg) / 2.

  1. s = 1 (the bench) and s = 1.3 at every corner: the odd part is linear in s,
     and its zero s0 gives the bridge path's series resistance beyond the bridge,
     r_eff = (s0 - 1) x 1.85 kohm, and the sensitivity in uV per ns of the
     stand-in's time constant;
  2. attempt A1, the compensation's timing matched to the bridge path's at tt:
     every corner at s = s0(tt);
  3. the bound: each corner at its own s0, where the timing cancels; what is left
     (the even part, and the odd part's remainder) is the chopper's own residual.

Run from the project root after make osdi clockgen tile, PDK_ROOT set:
    python3 studies/offset_timing.py [JOBS] > studies/offset_timing.out
It calls `signoff sim signoff/bridge_input.toml offset --samples 0` once for the
decks (the base case, s = 1), then ngspice on copies of them, one thread each,
JOBS at once (default 2).
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf_cold", "fs_cold"]
RCS_LINE = ".param ccs=1p cin_nom=10.19p rcs={rbr/2*cin_nom/ccs}"
R_HALF = 1.85e3          # the bridge's resistance seen from one output, 3.7 kohm / 2
TAU_NOMINAL_NS = 18.85   # the stand-in's time constant at s = 1
S_PROBE = 1.3


def fail(message):
    print(f"offset_timing: {message}", file=sys.stderr)
    sys.exit(1)


def figures(text):
    got = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        got[m.group(1)] = float(m.group(2))
    for name in ("vos_pos_uv", "vos_neg_uv", "gain"):
        if name not in got:
            fail(f"the post script printed no {name}")
    return got


def run(deck_dir, work, s):
    """The corner's deck rerun with rcs scaled by s; its figures."""
    folder = Path(work) / f"{deck_dir.name}_s{s:.4f}"
    folder.mkdir()
    deck = (deck_dir / "run.sp").read_text()
    if deck.count(RCS_LINE) != 1:
        fail(f"{deck_dir}/run.sp does not hold the stand-in's line once: {RCS_LINE}")
    (folder / "run.sp").write_text(deck.replace(RCS_LINE, RCS_LINE.replace(
        "rcs={", f"rcs={{{s:.6f}*")))
    shutil.copy(deck_dir / "cells.spice", folder)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(
        kit.read_text() + "\nset num_threads=1\n"
        f"osdi '{ROOT / 'build' / 'osdi' / 'ccia_amp.osdi'}'\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=3600)
    (folder / "run.log").write_text(sim.stdout)
    stop = re.search(r"Timestep too small; time = (\S+),", sim.stdout + sim.stderr)
    if stop:
        return {"stopped_s": float(stop.group(1))}
    if sim.returncode != 0:
        fail(f"ngspice failed in {folder}: {sim.stderr.strip().splitlines()[-3:]}")
    post = subprocess.run([sys.executable, "-m", "gunwale.bench.offset", str(folder / "run.log"),
                           str(folder / "offset_wave.txt")], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    if post.returncode != 0:
        fail(f"the post script failed in {folder}: {post.stdout}{post.stderr}")
    return figures(post.stdout)


def parts(f):
    return (f["vos_pos_uv"] - f["vos_neg_uv"]) / 2, (f["vos_pos_uv"] + f["vos_neg_uv"]) / 2


def row(f):
    """vos_pos vos_neg worse odd even, or the time at which ngspice stopped."""
    if "stopped_s" in f:
        return f"stopped at {f['stopped_s'] * 1e6:.4f} us (timestep too small)"
    worse = max((f["vos_pos_uv"], f["vos_neg_uv"]), key=abs)
    odd, even = parts(f)
    return f"{f['vos_pos_uv']:.2f} {f['vos_neg_uv']:.2f} {worse:.2f} {odd:.2f} {even:.2f}"


def main(argv):
    jobs = int(argv[0]) if argv else 2
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    work = Path(tempfile.mkdtemp(prefix="offset_timing_"))
    try:
        sim = subprocess.run(["signoff", "sim", "signoff/bridge_input.toml", "offset",
                              "--samples", "0", "-j", str(jobs), "--out", str(work / "sim")],
                             cwd=ROOT, capture_output=True, text=True, timeout=7200)
        decks = {c: work / "sim" / "spec" / "offset" / c for c in CORNERS}
        for c, d in decks.items():
            if not (d / "run.sp").is_file():
                fail(f"signoff sim wrote no deck for {c}: {sim.stdout[-2000:]}")
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip()
        print(f"# generated by studies/offset_timing.py at commit {commit}; the offset bench "
              f"as signoff writes it for each corner, the stand-in's rcs scaled by s; "
              f"figures in uV, one ngspice thread a run")
        with ThreadPoolExecutor(jobs) as pool:
            base = dict(zip(CORNERS, pool.map(lambda c: run(decks[c], work, 1.0), CORNERS)))
            probe = dict(zip(CORNERS, pool.map(lambda c: run(decks[c], work, S_PROBE), CORNERS)))
            s0 = {}
            print("\n## 1. the odd part against s (s = 1 is the bench)")
            print("corner | s=1: pos neg worse odd even | s=1.3: pos neg worse odd even | "
                  "odd per unit s | uv per ns | s0 | r_eff_ohm")
            for c in CORNERS:
                if "stopped_s" in base[c] or "stopped_s" in probe[c]:
                    print(f"{c} | {row(base[c])} | {row(probe[c])} | no s0")
                    continue
                o1, o2 = parts(base[c])[0], parts(probe[c])[0]
                if o2 == o1:
                    fail(f"{c}: the odd part does not move with s")
                slope = (o2 - o1) / (S_PROBE - 1)
                s0[c] = 1 - o1 / slope
                print(f"{c} | {row(base[c])} | {row(probe[c])} | {slope:.1f} | "
                      f"{slope / TAU_NOMINAL_NS:.2f} | {s0[c]:.4f} | {(s0[c] - 1) * R_HALF:.0f}")
            if "tt" not in s0:
                fail("no s0 at tt: attempt A1 has no stand-in")
            a1 = dict(zip(CORNERS, pool.map(lambda c: run(decks[c], work, s0["tt"]), CORNERS)))
            print(f"\n## 2. attempt A1: every corner at s0(tt) = {s0['tt']:.4f}")
            print("corner | vos_pos_uv vos_neg_uv worse_uv odd even")
            for c in CORNERS:
                print(f"{c} | {row(a1[c])}")
            others = [c for c in CORNERS if c != "tt" and c in s0]
            own = dict(zip(others, pool.map(lambda c: run(decks[c], work, s0[c]), others)))
            own["tt"] = a1["tt"]
            print("\n## 3. the bound: each corner at its own s0")
            print("corner | s0 | vos_pos_uv vos_neg_uv worse_uv odd even")
            for c in CORNERS:
                if c in own:
                    print(f"{c} | {s0[c]:.4f} | {row(own[c])}")
    finally:
        shutil.rmtree(work, ignore_errors=True)


if __name__ == "__main__":
    main(sys.argv[1:])
