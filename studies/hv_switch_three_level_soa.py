"""Per-device stress of a stress-bench run against the kit's SOA cards.

    python3 hv_switch_three_level_soa.py RAWFILE PROBES NETLIST
    python3 hv_switch_three_level_soa.py merge LABEL=FILE ...

RAWFILE is the ASCII raw file of hv_switch_three_level_stress.sp, PROBES the
probe list that `python3 -m gunwale.bench.probes NETLIST DECK` wrote for that run.
For every MOS device prints one line: the largest abs VGS, VGD, VDS, VGB, VDB,
VSB over the whole transient, its least margin to the card (hv: 3.0 V, and
1.6 V for VDB and VSB; lv: 1.6 V for all six, as gunwale.bench.measure takes them)
with the pair, and the largest forward bias of its drain or source junction
(p side less n side: bulk less drain for an nmos, drain less bulk for a pmos)
from 5 us on (after the first chop period), which no card bounds. Then `name = value` lines: hv_soa_margin_v,
lv_soa_margin_v, hv_vmax_v, lv_vmax_v (VGS, VGD, VDS only), mim_vmax_v,
iso_fwd_max_v and mos_fwd_max_v. Uses the project's gunwale.bench.measure and
gunwale.bench.probes (PYTHONPATH at the project root).

merge reads the `dev` lines of several such outputs (LABEL names each run, a
corner) and prints one line per device: the largest abs value of each pair over
all runs, the least margin with its pair and run, the largest forward bias.
"""

import sys

from gunwale.bench import measure, probes


# the junctions' forward bias is taken from the second chop period on: the first
# holds the start from the deck's initial conditions
FWD_FROM_S = 5e-6


def polarity(netlist_path):
    """{device name: 'n' or 'p'} of every MOS line of the netlist's subcircuits."""
    subckts = probes.read_netlist(probes.read_text(netlist_path), netlist_path)
    pol = {}
    for _ports, devices in subckts.values():
        for device, model, _nodes, at in devices:
            if model.startswith(("sg13_hv_", "sg13_lv_")):
                p = model[-4]
                if pol.get(device, p) != p:
                    raise SystemExit(f"{at}: {device} is nmos in one subcircuit, pmos in another")
                pol[device] = p
    return pol


def main(raw_path, probe_path, netlist_path):
    _netlist, _deck, entries = measure.read_probes(probe_path)
    raw = measure.read_raw(raw_path)
    time = raw.columns["time"]
    pol = polarity(netlist_path)
    worst = {"hv": None, "lv": None}
    vmax = {"hv": (0.0, ""), "lv": (0.0, ""), "mim": (0.0, "")}
    iso_fwd = (-1e9, "")
    mos_fwd = (-1e9, "")
    for kind, instance, pairs in entries:
        v = {pair: measure._difference(raw, a, b, f"{instance} {pair}") for pair, a, b in pairs}
        if kind == "mim":
            peak = max(abs(x) for x in v["vplates"])
            if peak > vmax["mim"][0]:
                vmax["mim"] = (peak, instance)
            continue
        if kind == "iso":
            for pair, values in v.items():
                k = max(range(len(values)), key=lambda i: values[i])
                if values[k] > iso_fwd[0]:
                    iso_fwd = (values[k], f"{instance} {pair} at {time[k] * 1e6:.4f} us")
            continue
        limits = measure.SOA_LIMITS_V[kind]
        peaks = {pair: max(abs(x) for x in values) for pair, values in v.items()}
        margin, at_pair = min((limits[p] - peaks[p], p) for p in peaks)
        sign = -1.0 if pol[instance.split(".")[-1]] == "n" else 1.0
        fwd = max(sign * x for pair in ("vdb", "vsb")
                  for t, x in zip(time, v[pair]) if t >= FWD_FROM_S)
        for pair in ("vgs", "vgd", "vds"):
            if peaks[pair] > vmax[kind][0]:
                vmax[kind] = (peaks[pair], f"{instance} {pair}")
        if worst[kind] is None or margin < worst[kind][0]:
            worst[kind] = (margin, f"{instance} {at_pair}")
        if fwd > mos_fwd[0]:
            mos_fwd = (fwd, instance)
        print(f"dev {kind} {instance:<14} " + " ".join(f"{p}={peaks[p]:.3f}" for p in peaks)
              + f" margin={margin:.3f} {at_pair} fwd={fwd:.3f}")
    for kind in ("hv", "lv"):
        print(f"{kind}_soa_margin_v = {worst[kind][0]:.4f}")
        print(f"# worst {kind} soa: {worst[kind][1]}")
    for kind in ("hv", "lv", "mim"):
        print(f"{kind}_vmax_v = {vmax[kind][0]:.4f}")
        print(f"# worst {kind}: {vmax[kind][1]}")
    print(f"iso_fwd_max_v = {iso_fwd[0]:.4f}")
    print(f"# worst iso: {iso_fwd[1]}")
    print(f"mos_fwd_max_v = {mos_fwd[0]:.4f}")
    print(f"# worst mos junction: {mos_fwd[1]}")


def merge(args):
    """One line per device over the runs LABEL=FILE: worst of each pair."""
    order, best = [], {}
    for arg in args:
        label, path = arg.split("=", 1)
        with open(path) as f:
            for line in f:
                w = line.split()
                if not w or w[0] != "dev":
                    continue
                kind, inst = w[1], w[2]
                vals = dict(t.split("=") for t in w[3:9])
                margin, pair, fwd = float(w[9].split("=")[1]), w[10], float(w[11].split("=")[1])
                key = (kind, inst)
                if key not in best:
                    order.append(key)
                    best[key] = {"v": {p: 0.0 for p in vals}, "m": (1e9, "", ""), "f": (-1e9, "")}
                b = best[key]
                for p, x in vals.items():
                    b["v"][p] = max(b["v"][p], float(x))
                if margin < b["m"][0]:
                    b["m"] = (margin, pair, label)
                if fwd > b["f"][0]:
                    b["f"] = (fwd, label)
    for kind, inst in order:
        b = best[(kind, inst)]
        print(f"{kind} {inst:<14} " + " ".join(f"{p}={x:.3f}" for p, x in b["v"].items())
              + f" margin={b['m'][0]:.3f} ({b['m'][1]}, {b['m'][2]})"
              + f" fwd={b['f'][0]:.3f} ({b['f'][1]})")


if __name__ == "__main__":
    if len(sys.argv) >= 2 and sys.argv[1] == "merge":
        merge(sys.argv[2:])
    elif len(sys.argv) == 4:
        main(*sys.argv[1:])
    else:
        raise SystemExit(__doc__)
