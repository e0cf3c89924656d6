"""Post script of the ref_chopper study: the largest VGS, VGD, VDS, VGB, VDB and
VSB of every MOS in the deck over the transient, against the kit's SOA cards
(gunwale.bench.measure.SOA_LIMITS_V: hv 3.0 V for the gate pairs and VDS, 1.6 V
for VDB and VSB; lv 1.6 V for all), and the highest level any terminal of an lv
device reaches above VDD (architecture 3.4: no lv device across a node that can
exceed VDD).

Usage: python3 studies/ref_chopper_soa.py DECK RAW
Reads the devices from the deck's instance lines (`X<name> d g s b sg13_<hv|lv>_
<n|p>mos ...`), the node voltages from the ASCII raw file; prints name = value.
"""
import re
import sys

from gunwale.bench.measure import SOA_LIMITS_V, read_raw

MOS = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_(hv|lv)_(nmos|pmos)\b", re.I)
PAIRS = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vds", "d", "s"),
         ("vgb", "g", "b"), ("vdb", "d", "b"), ("vsb", "s", "b"))


def devices(deck_text):
    found = []
    for line in deck_text.splitlines():
        m = MOS.match(line.strip())
        if m:
            name, d, g, s, b, kind, _ = m.groups()
            found.append((name.lower(), kind.lower(), {"d": d, "g": g, "s": s, "b": b}))
    if not found:
        raise SystemExit("ref_chopper_soa: no MOS instance in the deck")
    return found


def main(deck_path, raw_path):
    raw = read_raw(raw_path)
    n = len(raw.columns["time"])

    def volts(node):
        if node == "0":
            return [0.0] * n
        return raw.vector(f"v({node.lower()})")

    vdd = volts("vdd")
    least = {}
    over_vdd = None
    for name, kind, term in devices(open(deck_path).read()):
        margin = None
        for pair, a, b in PAIRS:
            va, vb = volts(term[a]), volts(term[b])
            peak = max(abs(x - y) for x, y in zip(va, vb))
            print(f"vmax_{name}_{pair}_v = {peak:.4f}")
            m = SOA_LIMITS_V[kind][pair] - peak
            if margin is None or m < margin[0]:
                margin = (m, pair)
        print(f"soa_margin_{name}_v = {margin[0]:.4f}")
        if kind not in least or margin[0] < least[kind][0]:
            least[kind] = (margin[0], name, margin[1])
        if kind == "lv":
            for t in "dgsb":
                top = max(x - y for x, y in zip(volts(term[t]), vdd))
                if over_vdd is None or top > over_vdd[0]:
                    over_vdd = (top, name, t, term[t])
    for kind in ("hv", "lv"):
        m, name, pair = least[kind]
        print(f"{kind}_soa_margin_v = {m:.4f}")
        print(f"# {kind} least margin: {name} {pair}")
    print(f"lv_node_over_vdd_max_v = {over_vdd[0]:.4f}")
    print(f"# lv highest over VDD: {over_vdd[1]} {over_vdd[2]} on {over_vdd[3]}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
