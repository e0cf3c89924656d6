"""Helpers of studies/offset_stops.sh (why ngspice stops some runs of the offset bench).

    python3 studies/offset_stops.py events EPRINT_FILE     the generator's events as a d_source file
    python3 studies/offset_stops.py pwl EVENTS_FILE        the same as three PWL sources
    python3 studies/offset_stops.py logs RUNS_DIR          the stops and the d_cosim warnings of a signoff run
    python3 studies/offset_stops.py judge RUN_DIR LABEL [BASE_POST_LOG]
                                                           one line for one run of a variant

A generator event is a change of PH1, PH2 or the gate at the clock generator's
output (d_cosim, 1 ns after its 16 MHz clock edge); the cell sees the edge 2 ns
later (the dac_bridge's 2 ns ramp into the 2 ns line), from te + 2 ns to te + 4 ns
after the 16 MHz edge te. A closing event is a phase's rise: te = 0.3125 us + k 2.5 us.
"""

import re
import sys
from pathlib import Path

import numpy as np

T_CLOSE0 = 0.3125e-6   # the 16 MHz edge of the first PH1 rise after reset
T_HALF = 2.5e-6        # half a chop period


def events(eprint_file):
    """eprint's table of ph1_d ph2_d gate_d, as d_source reads it."""
    for line in Path(eprint_file).read_text().splitlines():
        f = line.split()
        if len(f) == 4 and re.match(r"^[0-9.]+e[-+][0-9]+$", f[0]):
            print(" ".join(f))


def pwl(events_file):
    """The same events as three PWL sources of 2 ns ramps (the dac_bridge's), for
    a generator with no XSPICE part at all."""
    ev = [l.split() for l in Path(events_file).read_text().splitlines() if l.strip()]
    for k, node in enumerate(("ph1o", "ph2o", "gateo")):
        prev = ev[0][k + 1]
        pts = [(0.0, 1.2 if prev.startswith("1") else 0.0)]
        for e in ev[1:]:
            if e[k + 1] != prev:
                t = float(e[0])
                v0 = 1.2 if prev.startswith("1") else 0.0
                pts += [(t, v0), (t + 2e-9, 1.2 - v0)]
                prev = e[k + 1]
        print(f"Vgen_{node} {node} 0 PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")")


def is_closing(t):
    k = (t - T_CLOSE0) / T_HALF
    return t > 1e-6 and abs(k - round(k)) < 1e-6


def behind_warnings(log_text):
    """(tran, the 16 MHz edge that d_cosim had reached, ngspice's time) of each
    'XSPICE time is behind vtime' warning; tran 1 is the calibration."""
    out = []
    parts = re.split(r"No\. of Data Rows", log_text)
    for k, p in enumerate(parts):
        for m in re.finditer(r"behind vtime:\s*XSPICE\s+(\S+)\s*Cosim\s+(\S+)", p):
            out.append((k + 1, float(m.group(2)), float(m.group(1))))
    return out, len(parts) - 1


def stop_time(log_text):
    m = re.search(r"Timestep too small; time = ([^,]+), timestep = ([^:]+)", log_text)
    return (float(m.group(1)), m.group(2).strip()) if m else None


def logs(runs_dir):
    """Part A: every run of a signoff run of the bench; the stops, and which
    closing events saw a rejected step across the 16 MHz edge (d_cosim's warning)."""
    n_runs = n_close = n_close_behind = n_stop = n_stop_after_behind = 0
    lines = []
    for log in sorted(Path(runs_dir).glob("*/run.log")):
        txt = log.read_text(errors="replace")
        n_runs += 1
        warn, last_tran = behind_warnings(txt)
        st = stop_time(txt)
        close_behind = {tc for tr, tc, tx in warn if tr == 2 and is_closing(tc)}
        # closing events of the chopped run (tran 2) that the run reached
        t_end = st[0] if st else 20.45e-6
        closes = [T_CLOSE0 + k * T_HALF for k in range(1, 9) if T_CLOSE0 + k * T_HALF < t_end]
        n_close += len(closes)
        n_close_behind += len([t for t in closes if any(abs(t - c) < 1e-12 for c in close_behind)])
        if st:
            n_stop += 1
            te = max([c for c in closes], default=None)
            hit = te is not None and any(abs(te - c) < 1e-12 for c in close_behind) and 2.4e-9 < st[0] - te < 3.1e-9
            n_stop_after_behind += hit
            mine = [tx for tr, tc, tx in warn if tr == 2 and te is not None and abs(tc - te) < 1e-12]
            lines.append(f"{log.parent.name}: stop at {st[0]*1e6:.5f} us (step {st[1]} s), "
                         f"{(st[0]-te)*1e9:.2f} ns after the closing edge at {te*1e6:.4f} us; "
                         + (f"d_cosim warned at that edge (ngspice back at {mine[0]*1e6:.6f} us)" if mine else "no d_cosim warning at that edge")
                         + f"; {len(warn)} warnings in the run")
    print(f"runs = {n_runs}")
    print(f"stops = {n_stop}")
    for ln in lines:
        print("  " + ln)
    n = starts = ends = 0
    for wave in sorted(Path(runs_dir).glob("*/offset_wave.txt")):
        a, b, c = on_time_points(wave)
        n, starts, ends = n + a, starts + b, ends + c
    print(f"generator_ramps_in_the_waves = {n}  (chopped run, every run's offset_wave.txt)")
    print(f"ramp_starts_on_a_time_point = {starts}")
    print(f"ramp_ends_on_a_time_point = {ends}  (2 ns later: where the cell's edge starts, 2 ns down the line)")
    print(f"closing_edges_reached_tran2 = {n_close}")
    print(f"closing_edges_with_warning = {n_close_behind}")
    print(f"stops_at_an_edge_with_warning = {n_stop_after_behind}")
    if n_close:
        p = n_close_behind / n_close
        print(f"chance_all_stops_there_if_unrelated = {p ** n_stop:.3f}  (fraction {p:.3f} to the power {n_stop})")


def generator_events():
    """The generator's output events in the chopped run: 1 ns after the 16 MHz
    edges around each closing edge (the phase and gate falls 31.25 ns before it,
    the phase rise at it, the gate fall 31.25 ns after it; after the reset the
    gate is already high and no phase is, so the first edge has no fall)."""
    return [T_CLOSE0 + k * T_HALF + d + 1e-9 for k in range(0, 9) for d in (-31.25e-9, 0.0, 31.25e-9)
            if k > 0 or d >= 0]


def on_time_points(wave):
    """How many of the generator's ramp starts (its events) and ramp ends (2 ns
    later) that the wave reached lie on a time point (within 1e-18 s)."""
    t = np.loadtxt(wave, skiprows=1, usecols=0, ndmin=1)
    starts = ends = n = 0
    for te in generator_events():
        if te + 2e-9 > t[-1]:
            break
        n += 1
        starts += np.abs(t - te).min() < 1e-18
        ends += np.abs(t - te - 2e-9).min() < 1e-18
    return n, starts, ends


def min_steps(wave, n=3):
    """The smallest time steps within te + 1 ns .. te + 3.6 ns of each generator
    event (the cell's ramp starts at te + 3 ns after the 16 MHz edge, te + 2 ns
    after the event), from the wave's time column: how close ngspice came to a stop."""
    ev = [T_CLOSE0 + k * T_HALF for k in range(0, 9)]
    t = np.loadtxt(wave, skiprows=1, usecols=0, ndmin=1)
    res = []
    for te0 in ev:
        # the generator's events follow its 16 MHz edges by 1 ns; the phases'
        # falls (and the gate's rise) lie 31.25 ns before each closing edge
        for te in (te0 + 1e-9, te0 - 31.25e-9 + 1e-9, te0 + 31.25e-9 + 1e-9):
            m = (t > te + 1e-9) & (t < te + 3.6e-9)
            if m.sum() >= 2:
                res.append((float(np.diff(t[m]).min()), te))
    res.sort()
    return res[:n]


def judge(run_dir, label, base_post=None):
    d = Path(run_dir)
    txt = (d / "run.log").read_text(errors="replace")
    st = stop_time(txt)
    warn, _ = behind_warnings(txt)
    cpu = (d / "time.log").read_text().split()[-1] if (d / "time.log").exists() else "?"
    figs = {}
    post = d / "post.log"
    if post.exists():
        for m in re.finditer(r"^(vos_pos_uv|vos_neg_uv) = (\S+)$", post.read_text(), re.M):
            figs[m.group(1)] = float(m.group(2))
    out = f"{label}: "
    out += f"STOP at {st[0]*1e6:.5f} us" if st else "ran"
    out += f", cpu_s {cpu}, d_cosim warnings {len(warn)}"
    if not st and len(figs) == 2:
        out += f", vos_pos_uv {figs['vos_pos_uv']:+.2f}, vos_neg_uv {figs['vos_neg_uv']:+.2f}"
        if base_post and Path(base_post).exists():
            b = dict((m.group(1), float(m.group(2))) for m in re.finditer(
                r"^(vos_pos_uv|vos_neg_uv) = (\S+)$", Path(base_post).read_text(), re.M))
            if len(b) == 2:
                out += (f", against the bench as signoff ran it {figs['vos_pos_uv'] - b['vos_pos_uv']:+.2f}"
                        f" / {figs['vos_neg_uv'] - b['vos_neg_uv']:+.2f} uV")
    elif not st:
        out += ", post script gave no vos (see its post.log)"
    wave = d / "offset_wave.txt"
    if wave.exists() and wave.stat().st_size > 0:
        n, starts, ends = on_time_points(wave)
        rows = sum(1 for _ in open(wave)) - 1
        out += f", {rows} time points, ramp ends on a time point {ends} of {n}"
        ms = min_steps(wave)
        out += ", smallest steps at the cell's edges " + " ".join(
            f"{h:.1e} s ({te*1e6:.4f} us)" for h, te in ms)
    print(out)


if __name__ == "__main__":
    cmd = sys.argv[1]
    if cmd == "events":
        events(sys.argv[2])
    elif cmd == "pwl":
        pwl(sys.argv[2])
    elif cmd == "logs":
        logs(sys.argv[2])
    elif cmd == "judge":
        judge(*sys.argv[2:])
    else:
        sys.exit(__doc__)
