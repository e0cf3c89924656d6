"""The ring checker (architecture, sections 3.1, 3.5 and 5.3; design review R10).

    python -m gunwale.ringcheck GDS [CELL...]

Each named cell (no CELL: each top cell of the GDS) is flattened with
everything below it. In it the checker finds
  - each hv device: an Activ polygon that GatPoly crosses, its channel (Activ
    under GatPoly) covered by ThickGateOx, even in part; a pmos when the channel
    lies in NWell under pSD, else an nmos;
  - each cap_cmim array: MIM shapes within 5 um of each other, grouped;
  - each poly resistor string: resistor bodies (PolyRes, which the kit's rppd
    and rhigh PCells draw over the body between the heads) within 5 um of each
    other, grouped; an `rppd string` where pSD covers every body and nSD none,
    else a `poly resistor string`;
and asks for a closed ring around each: a p-tap ring for an nmos, for an
array and for a resistor string (poly on field oxide over the substrate),
an n-tap ring for a pmos. A ring is the tap Activ (not crossed by
GatPoly) covered by Metal1, with contacts on it; it is closed when that region
is a polygon with a hole that holds the whole device, so a gap in the Activ or
in the Metal1 anywhere breaks it. The nearest closed ring of the right kind is
judged: its inner edge must lie at most 20 um from the device's bounding box on
each side (the kit's latch-up rules LU.a, LU.b).

The isolated hv nmos (the kit's HV-iNMOS in its isolbox; architecture 3.1 (c)).
An NWell ring is a merged NWell polygon with a hole (pieces that touch only at
a corner do not join); the hole is a p-well walled off from the substrate at
its sides. The device's p-well is the smallest such hole that holds the whole
device. An hv nmos is isolated when its channel overlaps nBuLay, even in part,
or when a closed p-tap ring holding it lies inside its p-well (drawn as
isolated, whatever the nBuLay). As for any nmos, a closed p-tap ring must hold
it first; then, for an isolated nmos, the checker asks, in this order, and
reports the first part it misses, each ending in `missing ring`:
  1. a p-well (an NWell ring around the device): else
     `no closed NWell ring over nBuLay around its p-tap ring`;
  2. a closed p-tap ring holding the device and lying inside the p-well, the
     well's tie: else `no closed p-tap ring inside its NWell ring`; the nearest
     such ring is judged for the latch-up distance as above;
  3. nBuLay over the whole p-well: else `nBuLay missing under the isolated
     p-well` (none over it) or `nBuLay covers only part of the isolated p-well`;
  4. nBuLay reaching under the NWell ring all round the p-well, so that well
     and buried layer meet (the isolbox: 0.65 um; here any overlap, the
     edges merely touching is too little): else
     `nBuLay does not reach under its NWell ring`;
  5. a closed n-tap ring (Activ in NWell, not pSD, under Metal1, with contacts)
     lying on the NWell polygon that bounds the p-well, its hole holding the
     p-well: the isolbox draws it so with cont_ring 'O' ('U' leaves its Metal1
     open, 'nil' draws no contact): else `no closed n-tap ring on its NWell ring`.
So "a closed NWell ring over nBuLay" is 1, 3, 4 and 5 together. An hv nmos
with a closed p-tap ring, no nBuLay under its channel and no NWell ring
around that ring is a substrate nmos and is judged as any nmos; one with an
NWell ring around its p-tap ring but no nBuLay fails at 3, as does a
substrate nmos in a double ring (p-tap, then NWell). A substrate p-tap ring
outside the NWell ring is not asked for. An hv gate whose channel lies over
nBuLay and, even in part, in NWell without pSD all over (the kit's SVaricap
draws this) is neither an nmos in a p-well nor a pmos: no ring rule fits it,
and the finding ends in `unknown device`.

One line per finding, at most one per device (an array or a string is one), ending in `missing ring`,
`ring too far (D um)` or `unknown device`; a last line
`ringcheck: N devices, M findings`. Exit status 1 on any finding, on a GDS
that cannot be read, on a named cell absent from the GDS, or on a cell in which
no hv device, no MIM array and no poly resistor is found (design review R10); 0
otherwise.

Imports only klayout.db and the standard library, so it runs on the project's
virtual environment and on any Python with the pip klayout package."""
import gzip
import sys

import klayout.db as db

# (gds layer, datatype), as gunwale.pdk
ACTIV, GATPOLY, CONT, NSD, METAL1 = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0)
PSD, NWELL, NBULAY, MIM, THICKGATEOX = (14, 0), (31, 0), (32, 0), (36, 0), (44, 0)
POLYRES = (128, 0)

LATCHUP_UM = 20.0      # LU.a, LU.b: device to tie
MIM_GROUP_UM = 5.0     # MIM shapes this close are one array
RES_GROUP_UM = 5.0     # resistor bodies this close are one string

RING_NAME = {'ptap': 'p-tap', 'ntap': 'n-tap'}
GDS_MAGIC = b'\x00\x06\x00\x02'    # a GDSII stream opens with its HEADER record
GZIP_MAGIC = b'\x1f\x8b'


class Unreadable(Exception):
    pass


def read_layout(path):
    """The layout of a GDS file (plain or gzipped); Unreadable on anything else."""
    try:
        with open(path, 'rb') as f:
            head = f.read(4)
        if head[:2] == GZIP_MAGIC:
            with gzip.open(path, 'rb') as f:
                head = f.read(4)
    except OSError as e:
        raise Unreadable(e.strerror or str(e))
    if head != GDS_MAGIC:
        raise Unreadable('not a GDSII stream' if head else 'empty file')
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise Unreadable(str(e).splitlines()[0])
    return ly


def _um(v, dbu):
    """dbu to um, printed without trailing zeros: 20.01, 4, 1234.567."""
    return f"{v * dbu:.3f}".rstrip('0').rstrip('.')


def _where(b, dbu):
    return f"({_um(b.left, dbu)}, {_um(b.bottom, dbu)}; {_um(b.right, dbu)}, {_um(b.top, dbu)}) um"


class Flat:
    """The merged layers of one cell and everything below it."""

    def __init__(self, cell):
        ly = cell.layout()
        self.dbu = ly.dbu

        def region(ld):
            li = ly.find_layer(*ld)
            if li is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(li)).merged()

        self.activ, self.poly, self.cont = region(ACTIV), region(GATPOLY), region(CONT)
        self.m1, self.psd, self.nwell = region(METAL1), region(PSD), region(NWELL)
        self.mim, self.tgo, self.nbulay = region(MIM), region(THICKGATEOX), region(NBULAY)
        self.polyres, self.nsd = region(POLYRES), region(NSD)

    def devices(self):
        """[(what, kind of ring needed, device region, channel region)], left to right,
        then bottom to top; an array's channel is empty."""
        found = []
        channels = self.activ & self.poly
        hv_channels = channels.overlapping(self.tgo)
        for poly in self.activ.interacting(hv_channels).each():
            dev = db.Region(poly)
            ch = (dev & hv_channels).merged()
            pmos = (ch - self.nwell).is_empty() and (ch - self.psd).is_empty()
            found.append(('hv pmos', 'ntap', dev, ch) if pmos else ('hv nmos', 'ptap', dev, ch))
        # MIM arrays: shapes grown by half the grouping distance that touch are one array
        grown = self.mim.sized(int(round(MIM_GROUP_UM / 2 / self.dbu))).merged()
        for g in grown.each():
            units = self.mim.interacting(db.Region(g))
            n = units.count()
            found.append((f"MIM array of {n}", 'ptap', units, db.Region()))
        # poly resistor strings: bodies grown by half the grouping distance that touch are one
        grown = self.polyres.sized(int(round(RES_GROUP_UM / 2 / self.dbu))).merged()
        for g in grown.each():
            bodies = self.polyres.interacting(db.Region(g))
            n = bodies.count()
            rppd = (bodies - self.psd).is_empty() and (bodies & self.nsd).is_empty()
            what = 'rppd string' if rppd else 'poly resistor string'
            found.append((f"{what} of {n}", 'ptap', bodies, db.Region()))
        found.sort(key=lambda f: (f[2].bbox().left, f[2].bbox().bottom, f[0]))
        return found

    def rings(self, kind):
        """Each closed ring of a kind: [(hole region, hole area, ring region)] of its tap and Metal1."""
        tap = self.activ - self.poly
        if kind == 'ptap':
            tap = (tap & self.psd) - self.nwell
        else:
            tap = (tap & self.nwell) - self.psd
        # min coherence: pieces that touch only at a corner do not close a ring
        ring = (tap & self.m1).merged(True, 0)
        holes = []
        for poly in ring.each():
            if poly.holes() == 0 or not self.cont.interacting(db.Region(poly)).count():
                continue
            for i in range(poly.holes()):
                hole = db.Polygon(list(poly.each_point_hole(i)))
                holes.append((db.Region(hole), hole.area(), db.Region(poly)))
        return holes

    def wells(self):
        """Each NWell ring: [(hole region, hole area, NWell polygon region)]."""
        holes = []
        for poly in self.nwell.merged(True, 0).each():
            for i in range(poly.holes()):
                hole = db.Polygon(list(poly.each_point_hole(i)))
                holes.append((db.Region(hole), hole.area(), db.Region(poly)))
        return holes


def _holding(holes, dev):
    return sorted((h for h in holes if (dev - h[0]).is_empty()), key=lambda h: h[1])


def _side_gaps(hole, b):
    """Distance (dbu) from each side of box b to the farthest point of the hole in front of it."""
    hb = hole.bbox()
    fronts = {
        'left': (db.Box(hb.left, b.bottom, b.left, b.top), lambda r: b.left - r.left),
        'right': (db.Box(b.right, b.bottom, hb.right, b.top), lambda r: r.right - b.right),
        'bottom': (db.Box(b.left, hb.bottom, b.right, b.bottom), lambda r: b.bottom - r.bottom),
        'top': (db.Box(b.left, b.top, b.right, hb.top), lambda r: r.top - b.top),
    }
    gaps = {}
    for side, (strip, gap) in fronts.items():
        part = hole & db.Region(strip)
        gaps[side] = gap(part.bbox()) if not part.is_empty() else 0
    return gaps


def _too_far(ring, b, kind, head, dbu, limit):
    """The finding for a ring whose inner edge lies past the latch-up distance, or None."""
    gaps = _side_gaps(ring[0], b)
    side = max(gaps, key=gaps.get)
    if gaps[side] > limit:
        return (f"{head}: {RING_NAME[kind]} ring {side} side: "
                f"ring too far ({_um(gaps[side], dbu)} um)")
    return None


def _isolation(flat, dev, ch, ptaps, wells, ntaps):
    """(what is missing or None, the p-tap ring to judge for distance or None) of an hv
    nmos holding closed p-tap rings `ptaps`, nearest first (module text, steps 1 to 5)."""
    held = _holding(wells, dev)
    pwell = held[0] if held else None
    inner = [r for r in ptaps if pwell is not None and (r[2] - pwell[0]).is_empty()]
    if (ch & flat.nbulay).is_empty() and not inner:
        return None, ptaps[0]                   # a substrate nmos
    if pwell is None:
        return "no closed NWell ring over nBuLay around its p-tap ring", None
    if not inner:
        return "no closed p-tap ring inside its NWell ring", None
    hole, _, nwell_ring = pwell
    if not (hole - flat.nbulay).is_empty():
        if (hole & flat.nbulay).is_empty():
            return "nBuLay missing under the isolated p-well", inner[0]
        return "nBuLay covers only part of the isolated p-well", inner[0]
    if not (hole.sized(1) - flat.nbulay).is_empty():
        return "nBuLay does not reach under its NWell ring", inner[0]
    if not any((r[2] - nwell_ring).is_empty() for r in _holding(ntaps, hole)):
        return "no closed n-tap ring on its NWell ring", inner[0]
    return None, inner[0]


def check_cell(cell):
    """(number of devices, finding lines) of one cell."""
    flat = Flat(cell)
    devs = flat.devices()
    if not devs:
        return 0, [f"{cell.name}: no hv device, no MIM array and no poly resistor found: "
                   f"nothing to hold a ring"]
    rings = {k: flat.rings(k) for k in RING_NAME}
    wells = flat.wells()
    limit = int(round(LATCHUP_UM / flat.dbu))
    lines = []
    for what, kind, dev, ch in devs:
        b = dev.bbox()
        head = f"{cell.name}: {what} at {_where(b, flat.dbu)}"
        if what == 'hv nmos' and not (ch & flat.nbulay).is_empty() and not (ch & flat.nwell).is_empty():
            lines.append(f"{head}: channel in NWell over nBuLay, not in a p-well "
                         f"(as the kit's SVaricap): no ring rule fits: unknown device")
            continue
        mine = _holding(rings[kind], dev)
        if not mine:
            other = 'ntap' if kind == 'ptap' else 'ptap'
            art = 'an' if kind == 'ntap' else 'a'
            if _holding(rings[other], dev):
                lines.append(f"{head}: {RING_NAME[other]} ring found where {art} "
                             f"{RING_NAME[kind]} ring is needed: missing ring")
            else:
                lines.append(f"{head}: no closed {RING_NAME[kind]} ring: missing ring")
            continue
        ring = mine[0]
        missing = None
        if what == 'hv nmos':
            missing, ring = _isolation(flat, dev, ch, mine, wells, rings['ntap'])
        far = _too_far(ring, b, kind, head, flat.dbu, limit) if ring is not None else None
        if far:
            lines.append(far)
        elif missing:
            lines.append(f"{head}: {missing}: missing ring")
    return len(devs), lines


def run(path, names):
    """(status, output lines) of one check."""
    try:
        ly = read_layout(path)
    except Unreadable as e:
        return 1, [f"{path}: cannot read the GDS: {e}", "ringcheck: 0 devices, 1 findings"]
    if names:
        cells, lines = [], []
        for n in dict.fromkeys(names):
            c = ly.cell(n)
            if c is None:
                lines.append(f"{n}: no such cell in {path}")
            else:
                cells.append(c)
    else:
        cells = list(ly.top_cells())
        lines = [] if cells else [f"{path}: the GDS holds no cell"]
    count = 0
    for c in cells:
        n, found = check_cell(c)
        count += n
        lines += found
    lines.append(f"ringcheck: {count} devices, {len(lines)} findings")
    return (1 if len(lines) > 1 else 0), lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ('-h', '--help'):
        print(__doc__)
        return 0 if argv else 2
    status, lines = run(argv[0], argv[1:])
    print('\n'.join(lines), flush=True)
    return status


if __name__ == '__main__':
    sys.exit(main())
