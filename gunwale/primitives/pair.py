"""pair and mirror: two matched MOS devices of unit fingers (architecture, section 4).

Each device is a number of unit fingers, one kit PCell of ng=1 each (w and l are
the unit's), drawn on its own Activ at one pitch, every finger the same way up
(source strip left, drain strip right), dummy fingers at both ends of each row.

Patterns (assignment of fingers to A and B, pure functions, tested alone):
- pair, 'interdigitated': one row A B A B ...;
- pair, 'common_centroid': A B B A ... in one row while each device has fewer
  than 4 fingers, else two rows, the second the first with A and B exchanged
  (B A A B ...), so both centroids coincide in x and y;
- mirror, 'interdigitated': one row, the fewer fingers spread evenly and
  symmetrically among the others, so each device's centroid sits at the row's
  centre where the counts allow (1:4 -> B B A B B; both counts odd in an even
  row, as 1:1 with nf=2, cannot be centred: A B);
- mirror, 'common_centroid': each device an even number of fingers; equal counts
  are drawn as the pair's; unequal ones in one row spread symmetrically, or, when
  each device has 4 fingers or more, in two rows, the second the first reversed.

Drawing of one row, bottom to top:
- gate tracks GA and GB (Metal2), each finger's gate reaching them on a Metal1
  stub from a poly head with one contact below its Activ; the stub of every
  finger crosses both tracks and has one Via1, on its own device's track;
- the fingers;
- tracks S, DA and DB (Metal2); each source and drain strip rises on a Metal1
  stub that crosses all three tracks and has one Via1 on its own net's track.
So every finger of A and of B has the same stubs, the same vias and tracks of
the same length. Two rows, and the mirror's diode (DA onto both gate tracks),
are joined by Metal3 columns beside the rows, a Via2 on each track they join.
Dummies: source, drain and gate on Metal1 straps to the ring, the bulk.
Around the whole: the ring of the device's kind, which is the bulk B: a p-tap
ring for the nmos (lv and hv, substrate devices), an n-tap ring whose NWell
holds the pmos; the hv devices under one ThickGateOx, the pmos under one pSD
per row (as lib_guard_ring).

Arguments (ValueError naming the argument):
- dev: sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos;
- w: 0.5u to 20u (a unit finger's width);
- l: the kit's least length of the device (lv 130n, hv pmos 400n, hv nmos 450n)
  to 10u;
- nf: pair, fingers of each device, 1 to 32, even for common_centroid; mirror,
  unit fingers of both devices together, 2 to 64, default a+b, a multiple of
  a+b (a nf that is not is named `nf`, not `ratio`), and for common_centroid
  each device's count even;
- ratio: 'a:b', reference A to output B in unit fingers, each 1 to 16;
- pattern: 'interdigitated' or 'common_centroid';
- dummies: 0 to 4 dummy fingers at each end of each row;
- ring: None (the device's own kind), or that kind named: 'ptap' for an nmos,
  'nwell' for a pmos; any other raises.
"""
import math
import re
from fractions import Fraction

from .. import units
from ..cell import Cell, cached, label_port
from ..pdk import pya, layer, box, um, new_layout, pcell, LEAST_LENGTH
from .rings import guard_ring

DEVS = ('sg13_lv_nmos', 'sg13_lv_pmos', 'sg13_hv_nmos', 'sg13_hv_pmos')
DEV_SHORT = {'sg13_lv_nmos': 'lvn', 'sg13_lv_pmos': 'lvp', 'sg13_hv_nmos': 'hvn',
             'sg13_hv_pmos': 'hvp'}
PATTERNS = ('interdigitated', 'common_centroid')
PATTERN_SHORT = {'interdigitated': 'ic', 'common_centroid': 'cc'}
# the bulk of each device: the ring that ties it
RINGS = {'sg13_lv_nmos': 'ptap', 'sg13_hv_nmos': 'ptap', 'sg13_lv_pmos': 'nwell',
         'sg13_hv_pmos': 'nwell'}
RING_WHY = {'ptap': "a p-tap ring in the substrate, the nmos's bulk",
            'nwell': "an n-tap ring in the pmos's own n-well, its bulk"}
W_RANGE = (0.5e-6, 20e-6)
L_MAX = 10e-6
PAIR_NF_MAX = 32
MIRROR_NF_MAX = 64
RATIO_MAX = 16
DUMMIES_MAX = 4
PAIR_PORTS = ['DA', 'DB', 'GA', 'GB', 'S', 'B']
MIRROR_PORTS = ['REF', 'OUT', 'S', 'B']

# drawing (um)
GAP = 0.6            # Activ to Activ of neighbouring fingers
STUB = 0.30          # Metal1 stub width (a Via1 with 0.055 enclosure)
TRACK = 0.40         # Metal2 track width
TRACK_PITCH = 0.80
GATE_TRACKS = {'GA': -1.1, 'GB': -1.9}              # track centres below the Activ
SD_TRACKS = {'S': 1.1, 'DA': 1.9, 'DB': 2.7}        # above the Activ top
GATE_STUB_END = -2.15                               # every gate stub ends here
SD_STUB_END = 2.95                                  # every S/D stub ends here, above the Activ top
ROW_SPACE = 0.40                                    # one row's S/D stubs to the next row's gate stubs
HEAD = (-0.70, -0.10)                               # gate poly head below the Activ
HEAD_NECK = -0.30                                   # a narrow gate widens to 0.30 below this
CONT_Y = -0.50
COL0, COL_PITCH = 1.0, 0.8                          # Metal3 columns beside the rows
MARGIN = 0.8                                        # drawn parts to the ring's inner edge
RING_W = 0.6
IMPLANT = {'sg13_hv_pmos': 0.62, 'sg13_hv_nmos': 0.62, 'sg13_lv_pmos': 0.31, 'sg13_lv_nmos': 0.0}


# --- argument checks ---------------------------------------------------------

def _dev(dev):
    if dev not in DEVS:
        raise ValueError(f"dev: got {dev!r}; accepts {', '.join(DEVS)}")
    return dev


def _w_l(dev, w, l):
    w_m = units.si(w, 'w', *W_RANGE)
    l_m = units.si(l, 'l', LEAST_LENGTH[dev] * 1e-6, L_MAX)
    return round(w_m * 1e6, 6), round(l_m * 1e6, 6)


def _pattern(pattern):
    if pattern not in PATTERNS:
        raise ValueError(f"pattern: got {pattern!r}; accepts {', '.join(PATTERNS)}")
    return pattern


def _dummies(dummies):
    if isinstance(dummies, bool) or not isinstance(dummies, int) or not 0 <= dummies <= DUMMIES_MAX:
        raise ValueError(f"dummies: got {dummies!r}; accepts a whole number 0 to {DUMMIES_MAX} "
                         f"(dummy fingers at each end of each row)")
    return dummies


def _ring(dev, ring):
    kind = RINGS[dev]
    if ring is not None and ring != kind:
        raise ValueError(f"ring: got {ring!r}; accepts None or {kind!r} for {dev} ({RING_WHY[kind]})")
    return kind


def _whole(value, arg, lo, hi, what):
    if isinstance(value, bool) or not isinstance(value, int) or not lo <= value <= hi:
        raise ValueError(f"{arg}: got {value!r}; accepts a whole number {lo} to {hi} ({what})")
    return value


_RATIO = re.compile(r'^\s*([0-9]+)\s*:\s*([0-9]+)\s*$')


def parse_ratio(ratio):
    """'a:b' -> (a, b), each 1 to RATIO_MAX."""
    m = _RATIO.match(ratio) if isinstance(ratio, str) else None
    if not m or not all(1 <= int(g) <= RATIO_MAX for g in m.groups()):
        raise ValueError(f"ratio: got {ratio!r}; accepts 'a:b', reference to output in unit "
                         f"fingers, each a whole number 1 to {RATIO_MAX}, such as '1:4'")
    return int(m.group(1)), int(m.group(2))


def check_pair(dev, w, l, nf, pattern, dummies, ring):
    """(w_um, l_um, rows, ring kind) of a pair call, or ValueError naming the argument."""
    _dev(dev)
    w_um, l_um = _w_l(dev, w, l)
    nf = _whole(nf, 'nf', 1, PAIR_NF_MAX, 'fingers of each device')
    _pattern(pattern)
    if pattern == 'common_centroid' and nf % 2:
        raise ValueError(f"nf: got {nf!r}; common_centroid needs an even number of fingers "
                         f"of each device (A B B A)")
    _dummies(dummies)
    kind = _ring(dev, ring)
    return w_um, l_um, pair_rows(nf, pattern), kind


def check_mirror(dev, w, l, ratio, nf, pattern, dummies, ring):
    """(w_um, l_um, (a, b), nf, rows, ring kind) of a mirror call, or ValueError."""
    _dev(dev)
    w_um, l_um = _w_l(dev, w, l)
    a, b = parse_ratio(ratio)
    nf = a + b if nf is None else _whole(nf, 'nf', 2, MIRROR_NF_MAX, 'unit fingers of both devices')
    if nf % (a + b):
        raise ValueError(f"nf: got {nf!r}; accepts a multiple of a+b = {a + b} for ratio "
                         f"{ratio!r} (unit fingers of both devices together)")
    _pattern(pattern)
    na, nb = nf // (a + b) * a, nf // (a + b) * b
    if pattern == 'common_centroid' and (na % 2 or nb % 2):
        raise ValueError(f"nf: got {nf!r}; common_centroid needs an even number of fingers of "
                         f"each device, ratio {ratio!r} gives A {na} and B {nb}")
    _dummies(dummies)
    kind = _ring(dev, ring)
    return w_um, l_um, (a, b), nf, mirror_rows(na, nb, pattern), kind


# --- patterns -------------------------------------------------------------------

def _abba(n):
    """A B B A repeated, n long."""
    return [('A', 'B', 'B', 'A')[i % 4] for i in range(n)]


def _swap(row):
    return [{'A': 'B', 'B': 'A'}.get(x, x) for x in row]


def spread(na, nb):
    """One row of na A and nb B, the fewer spread evenly and symmetrically about the
    row's centre (ties rounded towards it); a palindrome unless both counts are odd."""
    n = na + nb
    few, many = ('A', 'B') if na <= nb else ('B', 'A')
    k = min(na, nb)
    row = [many] * n
    centre = Fraction(n - 1, 2)
    for i in range(k):
        x = Fraction((2 * i + 1) * n - k, 2 * k)          # ideal place, symmetric about the centre
        if x.denominator == 2:
            x += Fraction(1, 2) if x < centre else Fraction(-1, 2)      # a tie at the centre goes left
        row[math.floor(x + Fraction(1, 2))] = few
    return row


def pair_rows(nf, pattern):
    """Rows (bottom first) of a pair with nf fingers of each device."""
    if pattern == 'interdigitated':
        return [['A', 'B'] * nf]
    if nf < 4:
        return [_abba(2 * nf)]
    first = _abba(nf)
    return [first, _swap(first)]


def mirror_rows(na, nb, pattern):
    """Rows (bottom first) of a mirror with na reference and nb output fingers."""
    if pattern == 'interdigitated':
        return [spread(na, nb)]
    if na == nb:
        return pair_rows(na, 'common_centroid')
    if min(na, nb) < 4:
        return [spread(na, nb)]
    first = spread(na // 2, nb // 2)
    return [first, first[::-1]]


def with_dummies(rows, dummies):
    return [['D'] * dummies + list(r) + ['D'] * dummies for r in rows]


def centroid(rows, label):
    """(column, row) centroid of a label's fingers."""
    pts = [(c, r) for r, row in enumerate(rows) for c, x in enumerate(row) if x == label]
    return (Fraction(sum(p[0] for p in pts), len(pts)), Fraction(sum(p[1] for p in pts), len(pts)))


def sequence(rows):
    """Rows as text, bottom row first: 'D A B A B D / D B A A B D'."""
    return ' / '.join(' '.join(r) for r in rows)


# --- names and netlists ------------------------------------------------------

def _n(v):
    return f"{v:g}".replace('.', 'p')


def pair_name(dev, w_um, l_um, nf, pattern, dummies):
    return (f"pair_{DEV_SHORT[dev]}_w{_n(w_um)}_l{_n(l_um)}_nf{nf}_"
            f"{PATTERN_SHORT[pattern]}_d{dummies}")


def mirror_name(dev, w_um, l_um, a, b, nf, pattern, dummies):
    return (f"mirror_{DEV_SHORT[dev]}_w{_n(w_um)}_l{_n(l_um)}_r{a}to{b}_nf{nf}_"
            f"{PATTERN_SHORT[pattern]}_d{dummies}")


def spice(name, kind, dev, w_um, l_um, rows):
    """The subcircuit: one line per finger, XA.., XB.., then the dummies XD.. on the bulk."""
    size = f"{dev} w={w_um:g}u l={l_um:g}u ng=1"
    flat = [x for r in rows for x in r]
    na, nb, nd = flat.count('A'), flat.count('B'), flat.count('D')
    if kind == 'pair':
        lines = [f".subckt {name} {' '.join(PAIR_PORTS)}",
                 f"* a matched pair, unit fingers A {na}, B {nb}, dummies {nd}; rows, bottom first: {sequence(rows)}"]
        a_nets, b_nets = 'DA GA S B', 'DB GB S B'
    else:
        lines = [f".subckt {name} {' '.join(MIRROR_PORTS)}",
                 f"* a mirror, unit fingers A {na} (the reference, diode-connected on REF), B {nb} (OUT),"
                 f" dummies {nd}; rows, bottom first: {sequence(rows)}"]
        a_nets, b_nets = 'REF REF S B', 'OUT REF S B'
    lines += [f"XA{i} {a_nets} {size}" for i in range(1, na + 1)]
    lines += [f"XB{i} {b_nets} {size}" for i in range(1, nb + 1)]
    if nd:
        lines += ["* dummies: every terminal on the bulk"]
        lines += [f"XD{i} B B B B {size}" for i in range(1, nd + 1)]
    return '\n'.join(lines + ['.ends']) + '\n'


# --- the calls ---------------------------------------------------------------

def pair(dev, w, l, nf, pattern='interdigitated', dummies=1, ring=None, layout=None):
    """Two matched devices A and B of nf unit fingers each, common source; see the
    module text. Ports DA DB GA GB S B. Returns a Cell."""
    w_um, l_um, rows, kind = check_pair(dev, w, l, nf, pattern, dummies, ring)
    name = pair_name(dev, w_um, l_um, nf, pattern, dummies)
    return cached(('pair', name, id(layout)),
                  lambda: _build(name, 'pair', dev, w_um, l_um, with_dummies(rows, dummies),
                                 kind, layout or new_layout()))


def mirror(dev, w, l, ratio='1:4', nf=None, pattern='interdigitated', dummies=1, ring=None,
           layout=None):
    """A current mirror of unit fingers: reference A (diode-connected) to output B in
    `ratio`, nf unit fingers in all (default a+b); see the module text. A nf that is
    not a multiple of a+b raises naming `nf`. Ports REF OUT S B. Returns a Cell."""
    w_um, l_um, (a, b), nf, rows, kind = check_mirror(dev, w, l, ratio, nf, pattern, dummies, ring)
    name = mirror_name(dev, w_um, l_um, a, b, nf, pattern, dummies)
    return cached(('mirror', name, id(layout)),
                  lambda: _build(name, 'mirror', dev, w_um, l_um, with_dummies(rows, dummies),
                                 kind, layout or new_layout()))


# --- drawing -----------------------------------------------------------------

def _merged_boxes(cell, name):
    reg = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()
    return sorted((b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001)
                  for b in (p.bbox() for p in reg.each()))


def _columns(kind, n_rows):
    """Metal3 columns (left of the rows, right of them), nearest first; each the tracks it joins."""
    if kind == 'mirror':
        left = [('DA', 'GA', 'GB')] + ([('S',)] if n_rows > 1 else [])
        right = [('DB',), ('S',)] if n_rows > 1 else []
    elif n_rows > 1:
        left, right = [('GA',), ('DA',), ('S',)], [('GB',), ('DB',), ('S',)]
    else:
        left, right = [], []
    return left, right


def _build(name, kind, dev, w, l, rows, ring, ly):
    top = ly.create_cell(name)
    unit = pcell(ly, dev, w=f"{w:g}u", l=f"{l:g}u", ng=1)
    ax1, ay1, ax2, ay2 = _merged_boxes(unit, 'Activ')[0]
    aw = ax2 - ax1
    strips = [((a + b) / 2) - ax1 for a, _, b, _ in _merged_boxes(unit, 'Metal1')]
    xs_rel, xd_rel = strips[0], strips[-1]                 # source left, drain right
    gx1, _, gx2, _ = _merged_boxes(unit, 'GatPoly')[0]
    xg_rel = (gx1 + gx2) / 2 - ax1
    head_w = max(gx2 - gx1, 0.30)

    n = len(rows[0])
    pitch = aw + GAP
    row_pitch = w + SD_STUB_END + ROW_SPACE - GATE_STUB_END
    row_right = (n - 1) * pitch + aw
    left_cols, right_cols = _columns(kind, len(rows))
    col_x = [(-COL0 - k * COL_PITCH, nets) for k, nets in enumerate(left_cols)]
    col_x += [(row_right + COL0 + k * COL_PITCH, nets) for k, nets in enumerate(right_cols)]
    t_x1 = min([0.0] + [x - 0.3 for x, _ in col_x])
    t_x2 = max([row_right] + [x + 0.3 for x, _ in col_x])
    imp = IMPLANT[dev]
    c_x1, c_x2 = min(t_x1, -imp), max(t_x2, row_right + imp)
    c_y1 = GATE_STUB_END
    c_y2 = (len(rows) - 1) * row_pitch + w + SD_STUB_END
    # ring outer corner at (0, 0): offsets of the local frame (row 0's first Activ at 0, 0)
    ox = MARGIN + RING_W - c_x1
    oy = MARGIN + RING_W - c_y1
    ring_out = (0.0, 0.0, c_x2 - c_x1 + 2 * (MARGIN + RING_W), c_y2 - c_y1 + 2 * (MARGIN + RING_W))
    ring_in = (RING_W, RING_W, ring_out[2] - RING_W, ring_out[3] - RING_W)

    def rect(lname, x1, y1, x2, y2):
        top.shapes(layer(ly, lname)).insert(
            box(min(x1, x2) + ox, min(y1, y2) + oy, max(x1, x2) + ox, max(y1, y2) + oy))

    def cut(lname, x, y):
        rect(lname, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    tracks = {}                                             # (row, net) -> y centre
    for r, row in enumerate(rows):
        y0 = r * row_pitch
        for net, dy in GATE_TRACKS.items():
            tracks[(r, net)] = y0 + dy
        for net, dy in SD_TRACKS.items():
            tracks[(r, net)] = y0 + w + dy
        for i, who in enumerate(row):
            x0 = i * pitch
            top.insert(pya.CellInstArray(unit.cell_index(),
                                         pya.Trans(pya.Point(um(x0 - ax1 + ox), um(y0 - ay1 + oy)))))
            xg, xs, xd = x0 + xg_rel, x0 + xs_rel, x0 + xd_rel
            # gate head: poly below the Activ, one contact, a Metal1 pad
            rect('GatPoly', x0 + gx1 - ax1, y0 + HEAD_NECK, x0 + gx2 - ax1, y0 + HEAD[1])
            rect('GatPoly', xg - head_w / 2, y0 + HEAD[0], xg + head_w / 2, y0 + HEAD_NECK)
            rect('Cont', xg - 0.08, y0 + CONT_Y - 0.08, xg + 0.08, y0 + CONT_Y + 0.08)
            if who == 'D':
                rect('Metal1', xg - STUB / 2, y0 - 0.75, xg + STUB / 2, y0 - 0.35)
                for x in (xs, xd):
                    rect('Metal1', x - STUB / 2, y0 + w - 0.2, x + STUB / 2, y0 + w + 0.6)
                continue
            # stubs of equal length for every finger, one Via1 each on its own track
            rect('Metal1', xg - STUB / 2, y0 + GATE_STUB_END, xg + STUB / 2, y0 - 0.35)
            cut('Via1', xg, tracks[(r, 'G' + who)])
            for x, net in ((xs, 'S'), (xd, 'D' + who)):
                rect('Metal1', x - STUB / 2, y0 + w - 0.2, x + STUB / 2, y0 + w + SD_STUB_END)
                cut('Via1', x, tracks[(r, net)])
        # dummies: straps from each end's dummies to the ring
        nd = next(i for i, who in enumerate(row) if who != 'D')
        if nd:
            x_in_l = (nd - 1) * pitch + aw                  # right edge of the innermost left dummy
            x_in_r = (n - nd) * pitch                       # left edge of the innermost right dummy
            for xa, xb in ((c_x1 - MARGIN - 0.3, x_in_l), (x_in_r, c_x2 + MARGIN + 0.3)):
                rect('Metal1', xa, y0 + w + 0.2, xb, y0 + w + 0.6)
                rect('Metal1', xa, y0 - 0.75, xb, y0 - 0.35)
        # the pmos under one pSD; hv devices under the ThickGateOx drawn below
        if dev.endswith('pmos'):
            rect('pSD', -0.3, y0 + HEAD[0] - 0.4, row_right + 0.3, y0 + w + 0.4)
    # tracks, all of one length
    for (r, net), y in tracks.items():
        rect('Metal2', t_x1, y - TRACK / 2, t_x2, y + TRACK / 2)
    # Metal3 columns: a Via2 on each track they join, in every row
    for x, nets in col_x:
        ys = [tracks[(r, net)] for r in range(len(rows)) for net in nets]
        rect('Metal3', x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for y in ys:
            cut('Via2', x, y)
    if dev.startswith('sg13_hv'):
        rect('ThickGateOx', -0.62, HEAD[0] - 0.4, row_right + 0.62,
             (len(rows) - 1) * row_pitch + w + 0.62)
    guard_ring(top, ring, *ring_out, RING_W)
    top.shapes(layer(ly, 'prBoundary')).insert(box(*ring_out))

    # ports on the bottom row's tracks, B on the ring's bottom side
    ports = []

    def track_port(pname, net, at_right):
        y = tracks[(0, net)]
        x1 = t_x2 - 1.0 if at_right else t_x1
        label_port(top, ports, pname, 'Metal2', x1 + ox, y - TRACK / 2 + oy, x1 + 1.0 + ox, y + TRACK / 2 + oy)

    xm = ring_out[2] / 2
    if kind == 'pair':
        for pname, right in (('DA', False), ('DB', True), ('GA', False), ('GB', True), ('S', False)):
            track_port(pname, pname, right)
    else:
        track_port('REF', 'DA', False)
        track_port('OUT', 'DB', True)
        track_port('S', 'S', False)
    label_port(top, ports, 'B', 'Metal1', xm - 0.5, 0.0, xm + 0.5, RING_W)
    return Cell(name, top, spice(name, kind, dev, w, l, rows), ports)
