"""The finger pattern of a matched pair or mirror, read back from its GDS.

    python3 -m gunwale.fingers GDS CELL PATTERN [RATIO]

prints each row of gate fingers, bottom row first, as letters left to right,
then `pattern: ok`, or one line per finding and exit status 1. PATTERN is
'interdigitated' or 'common_centroid'; RATIO, for a mirror only, is 1:M (the
OUT device is M times the REF device; 1:1 when left out).

The cell is flattened with everything below it. A gate finger is a channel:
a merged polygon of GatPoly over Activ. Its terminals are the GatPoly it lies
in (gate) and the Activ pieces that touch it, Activ less GatPoly (source and
drain). Nets are traced with klayout.db's LayoutToNetlist through Activ and
GatPoly, Cont, Metal1, Via1, Metal2, Via2, Metal3 and on up to TopMetal2, and
named by the port texts on each metal or its text layer (gunwale/cell.py
label_port). The cell's labels say what it is: DA DB GA GB S B a pair, REF
OUT S B a mirror; each of those ports must be labelled on metal.

A finger is
  D  when its gate and both sides are on B (a dummy);
  A  when one side is on DA (pair) or REF (mirror), its gate on GA (pair) or
     REF (mirror), and its other side on S;
  B  the same with DB, GB (pair) or OUT, REF (mirror);
  ?  anything else: a side on both drains or on neither, a gate or a source
     on the wrong net; a note says which.
Drain and source are told apart by the nets alone, never by position.

check_pattern asks, for the pattern and ratio:
  - every row starts and ends with D, with as many dummies at each end of
    every row;
  - B has M times as many fingers as A (M = 1 for a pair);
  - between the end dummies the rows read, bottom row first,
      interdigitated 1:1   ABAB...AB                 (one row)
      interdigitated 1:M   (B^(M/2) A B^(M/2))...    M even: 1:4 is BBABB
      common_centroid 1:1  ABBAABBA...               (one row of 2n, n < 4 per device)
                           ABBA... over BAAB...      (two rows of n, n >= 4)
    with an even n for common_centroid;
  - B's centroid (the mean of its channel centres) lies from A's where the
    pattern puts it, within 1 nm: on A's for common_centroid and for a
    symmetric interdigitated mirror (BBABB); one finger pitch to the right
    for ABAB..., since each B sits one pitch right of its A. The pitch is the
    median spacing of neighbouring fingers between the end dummies;
  - in a 1:1 (every pair, a 1:1 mirror) A's and B's fingers have as many
    dummy neighbours (a finger next to a D, counted once per D beside it):
    one each in DABABD, two each in DABBAD over DBAABD. One row of ABBA
    (fewer than 4 fingers per device) gives A two and B none, and fails
    here: no one-row common centroid of 2 per device gives both as many.
    A 1:M mirror (M > 1) cannot have as many (BBABB gives the row ends to
    B): there A and B must have the counts of the pattern itself, none for
    A and two for B in DBBABBD.
A GDS that cannot be read, an absent cell, a cell with no gate finger or
without its port labels, and an unknown pattern or ratio raise FingerError
(the command prints it and exits 1).

Imports only klayout.db and the standard library, so it runs on the project's
virtual environment and on $PYTHON_EXE."""
import statistics
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .ringcheck import read_layout, Unreadable

# (gds layer, datatype), as gunwale.pdk LAYERS
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METALS = [('Metal1', (8, 0), (8, 25)), ('Metal2', (10, 0), (10, 25)), ('Metal3', (30, 0), (30, 25)),
          ('Metal4', (50, 0), (50, 25)), ('Metal5', (67, 0), (67, 25)),
          ('TopMetal1', (126, 0), (126, 25)), ('TopMetal2', (134, 0), (134, 25))]
# the via between each metal and the next
VIAS = [('Via1', (19, 0)), ('Via2', (29, 0)), ('Via3', (49, 0)), ('Via4', (66, 0)),
        ('TopVia1', (125, 0)), ('TopVia2', (133, 0))]

PORTS = {'pair': ('DA', 'DB', 'GA', 'GB', 'S', 'B'), 'mirror': ('REF', 'OUT', 'S', 'B')}
DRAIN = {'pair': {'A': 'DA', 'B': 'DB'}, 'mirror': {'A': 'REF', 'B': 'OUT'}}
GATE = {'pair': {'A': 'GA', 'B': 'GB'}, 'mirror': {'A': 'REF', 'B': 'REF'}}
PATTERNS = ('interdigitated', 'common_centroid')
TOLERANCE_UM = 0.001     # centroids coincide within 1 nm
CC_TWO_ROWS = 4          # common_centroid: two rows from this many fingers per device


class FingerError(Exception):
    """An input that cannot be judged: unreadable GDS, absent cell, no fingers, no labels."""


@dataclass
class Fingers:
    kind: str                                      # 'pair' or 'mirror'
    rows: list = field(default_factory=list)       # [['D', 'A', ...]] bottom row first, left to right
    centres: list = field(default_factory=list)    # [[(x, y) um]] each finger's channel centre
    notes: list = field(default_factory=list)      # wiring findings: why a finger is '?', shorts

    def strings(self):
        return [''.join(r) for r in self.rows]


def _um(v):
    return f"{v:.3f}".rstrip('0').rstrip('.')


def _at(x, y):
    return f"({_um(x)}, {_um(y)}) um"


def _layout(gds, cell_name):
    try:
        ly = read_layout(gds)
    except Unreadable as e:
        raise FingerError(f"{gds}: cannot read the GDS: {e}") from None
    cell = ly.cell(cell_name)
    if cell is None:
        raise FingerError(f"{gds} holds no cell {cell_name}")
    cell.flatten(-1, True)
    return ly, cell


class _Nets:
    """The flattened cell's nets, by LayoutToNetlist."""

    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        li = {}
        for name, ld in [('Activ', ACTIV), ('GatPoly', GATPOLY), ('Cont', CONT)] + \
                [(m, ld) for m, ld, _ in METALS] + VIAS:
            found = ly.find_layer(*ld)
            li[name] = found if found is not None else ly.layer(*ld)
        self.li = li
        activ = l2n.make_polygon_layer(li['Activ'], 'activ')
        self.poly = l2n.make_polygon_layer(li['GatPoly'], 'poly')
        cont = l2n.make_polygon_layer(li['Cont'], 'cont')
        self.diff = activ - self.poly
        l2n.register(self.diff, 'diff')
        self.metal = {m: l2n.make_polygon_layer(li[m], m) for m, _, _ in METALS}
        vias = [l2n.make_polygon_layer(li[v], v) for v, _ in VIAS]
        for r in [self.diff, self.poly, cont] + list(self.metal.values()) + vias:
            l2n.connect(r)
        m1 = self.metal['Metal1']
        l2n.connect(self.diff, cont)
        l2n.connect(self.poly, cont)
        l2n.connect(cont, m1)
        for (lower, _, _), (upper, _, _), via in zip(METALS, METALS[1:], vias):
            l2n.connect(self.metal[lower], via)
            l2n.connect(via, self.metal[upper])
        l2n.extract_netlist()
        # the flat shapes, for geometry
        flat = lambda name: db.Region(cell.begin_shapes_rec(li[name])).merged()
        self.activ_flat, self.poly_flat = flat('Activ'), flat('GatPoly')
        self.diff_flat = (self.activ_flat - self.poly_flat).merged()

    def at(self, region, point):
        """The net's cluster id under a point (dbu) of a layer, None when no shape is there."""
        net = self.l2n.probe_net(region, point)
        return None if net is None else net.cluster_id

    def labels(self, wanted):
        """{port name: set of net ids} of the texts named in `wanted` on each metal or its
        text layer; FingerError for such a text on no metal."""
        found = {}
        dbu = self.ly.dbu
        for metal, drawn, text in METALS:
            for ld in (drawn, text):
                li = self.ly.find_layer(*ld)
                if li is None:
                    continue
                it = self.cell.begin_shapes_rec(li)
                while not it.at_end():
                    shape = it.shape()
                    if shape.is_text() and shape.text_string in wanted:
                        p = (it.trans() * shape.text_trans).disp
                        net = self.at(self.metal[metal], p)
                        if net is None:
                            raise FingerError(f"{self.cell.name}: label {shape.text_string} at "
                                              f"{_at(p.x * dbu, p.y * dbu)} lies on no {metal}")
                        found.setdefault(shape.text_string, set()).add(net)
                    it.next()
        return found


def _inside(poly):
    """A point (dbu) inside a polygon: the centre of one of its trapezoids."""
    for piece in poly.decompose_trapezoids():
        return piece.bbox().center()
    return poly.bbox().center()


def _kind(labels, cell_name):
    pair = [p for p in PORTS['pair'] if p in labels]
    mirror = [p for p in PORTS['mirror'] if p in labels and p not in ('S', 'B')]
    if any(p in labels for p in ('DA', 'DB', 'GA', 'GB')) and mirror:
        raise FingerError(f"{cell_name}: labels of a pair ({' '.join(pair)}) and of a mirror "
                          f"({' '.join(mirror)}) both")
    kind = 'pair' if any(p in labels for p in ('DA', 'DB', 'GA', 'GB')) else 'mirror' if mirror else None
    if kind is None:
        raise FingerError(f"{cell_name}: no port labels of a pair (DA DB GA GB S B) or of a mirror "
                          f"(REF OUT S B) on metal")
    missing = [p for p in PORTS[kind] if p not in labels]
    if missing:
        raise FingerError(f"{cell_name}: no label {' '.join(missing)} on metal; a {kind}'s ports are "
                          f"{' '.join(PORTS[kind])}")
    return kind


def _letter(kind, gate, sides):
    """'A', 'B', 'D' or '?' and why, from the port names on a finger's gate and two sides."""
    def say(names):
        return '+'.join(sorted(names)) if names else 'no port'
    if gate == {'B'} and all(s == {'B'} for s in sides):
        return 'D', ''
    drains = DRAIN[kind]
    on = [dev for dev in 'AB' if any(drains[dev] in s for s in sides)]
    if not on and any('B' in t for t in [gate] + sides):
        return '?', (f"sides on {say(sides[0])} and {say(sides[1])}, gate on {say(gate)}: "
                     f"a dummy has all three on B")
    if len(on) != 1:
        what = 'both' if on else 'neither'
        return '?', (f"sides on {say(sides[0])} and {say(sides[1])}, gate on {say(gate)}: "
                     f"a drain on {what} of {drains['A']} and {drains['B']}")
    dev = on[0]
    drain = [s for s in sides if drains[dev] in s]
    if len(drain) != 1 or len(drain[0]) != 1:
        return '?', f"drain of {dev} on {' and '.join(say(s) for s in sides)}"
    source = sides[1] if sides[0] is drain[0] else sides[0]
    if source != {'S'}:
        return '?', f"drain on {drains[dev]} ({dev}) but source on {say(source)}, not S"
    if gate != {GATE[kind][dev]}:
        return '?', f"drain on {drains[dev]} ({dev}) but gate on {say(gate)}, not {GATE[kind][dev]}"
    return dev, ''


def finger_sequence(gds, cell_name):
    """The gate fingers of a pair or mirror cell: Fingers with rows (bottom first) of
    letters left to right, each finger's channel centre (um) and the wiring notes."""
    ly, cell = _layout(gds, cell_name)
    dbu = ly.dbu
    nets = _Nets(ly, cell)
    channels = (nets.activ_flat & nets.poly_flat).merged()
    if channels.is_empty():
        raise FingerError(f"{cell_name}: no gate finger (GatPoly over Activ)")
    labels = nets.labels(set(PORTS['pair'] + PORTS['mirror']))
    kind = _kind(labels, cell_name)
    result = Fingers(kind)
    ports_of = {}
    for port in PORTS[kind]:
        for net in labels[port]:
            ports_of.setdefault(net, set()).add(port)
        if len(labels[port]) > 1:
            result.notes.append(f"{cell_name}: {port} is labelled on {len(labels[port])} nets apart")
    for names in sorted({tuple(sorted(n)) for n in ports_of.values() if len(n) > 1}):
        result.notes.append(f"{cell_name}: {' and '.join(names)} are one net (a short)")

    def names(net):
        return ports_of.get(net, set())

    found = []
    for ch in channels.each():
        b = ch.bbox()
        ch_region = db.Region(ch)
        sides = [names(nets.at(nets.diff, _inside(p)))
                 for p in nets.diff_flat.interacting(ch_region.sized(1)).each()]
        gate = names(nets.at(nets.poly, _inside(ch)))
        x, y = b.center().x * dbu, b.center().y * dbu
        if len(sides) != 2:
            letter, why = '?', f"{len(sides)} Activ sides, not a source and a drain"
        else:
            letter, why = _letter(kind, gate, sides)
        if why:
            result.notes.append(f"{cell_name}: finger at {_at(x, y)}: {why}")
        found.append((b.bottom, b.top, x, y, letter))
    # rows: fingers whose channels overlap in y, bottom row first
    found.sort(key=lambda f: (f[0] + f[1], f[2]))
    rows, top = [], None
    for f in found:
        if top is None or f[0] >= top:
            rows.append([])
            top = f[1]
        rows[-1].append(f)
        top = max(top, f[1])
    for row in rows:
        row.sort(key=lambda f: f[2])
        result.rows.append([f[4] for f in row])
        result.centres.append([(round(f[2], 6), round(f[3], 6)) for f in row])
    return result


def parse_ratio(ratio):
    """M of a ratio 1:M ('1:4', (1, 4), 4 or None for 1:1); FingerError otherwise."""
    if ratio is None:
        return 1
    try:
        if isinstance(ratio, str):
            a, b = (int(p) for p in ratio.split(':')) if ':' in ratio else (1, int(ratio))
        elif isinstance(ratio, (tuple, list)):
            a, b = (int(p) for p in ratio)
        else:
            a, b = 1, int(ratio)
    except (ValueError, TypeError):
        raise FingerError(f"ratio: got {ratio!r}; accepts 1:M with a whole M >= 1") from None
    if a != 1 or b < 1:
        raise FingerError(f"ratio: got {ratio!r}; accepts 1:M with a whole M >= 1 (B is M times A)")
    return b


def expected_rows(pattern, n_a, m=1):
    """The rows (bottom first, without dummies) that a pattern asks for with n_a fingers of A
    and m * n_a of B."""
    if pattern not in PATTERNS:
        raise FingerError(f"pattern: got {pattern!r}; accepts {' or '.join(PATTERNS)}")
    if pattern == 'interdigitated':
        if m == 1:
            return ['AB' * n_a]
        if m % 2:
            raise FingerError(f"interdigitated 1:{m} is not defined here: 1:1 or 1:M with M even")
        return [('B' * (m // 2) + 'A' + 'B' * (m // 2)) * n_a]
    if m != 1:
        raise FingerError(f"common_centroid 1:{m} is not defined here: 1:1 only")
    cycle = lambda start, k: ''.join(start[i % 4] for i in range(k))
    if n_a < CC_TWO_ROWS:
        return [cycle('ABBA', 2 * n_a)]
    return [cycle('ABBA', n_a), cycle('BAAB', n_a)]


def _dummy_neighbours(rows):
    """(A, B): how many neighbours of A's and of B's fingers are dummies."""
    count = {'A': 0, 'B': 0}
    for row in rows:
        for i, letter in enumerate(row):
            if letter in count:
                count[letter] += sum(1 for j in (i - 1, i + 1) if 0 <= j < len(row) and row[j] == 'D')
    return count['A'], count['B']


def _centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def check_pattern(gds, cell_name, pattern, ratio=None):
    """The findings (strings) of a cell against a pattern and ratio; [] when it is drawn so.
    Returns (Fingers, findings)."""
    m = parse_ratio(ratio)
    expected_rows(pattern, 2, m)      # the pattern and ratio exist, before the GDS is read
    f = finger_sequence(gds, cell_name)
    if f.kind == 'pair' and m != 1:
        raise FingerError(f"{cell_name} is a pair, which is 1:1; ratio 1:{m} is for a mirror")
    findings = list(f.notes)
    ratio_txt = f"1:{m}"
    # the dummies at the ends of each row
    cores, ends = [], []
    for i, row in enumerate(f.rows):
        text = ''.join(row)
        lead = len(text) - len(text.lstrip('D'))
        trail = len(text) - len(text.rstrip('D')) if lead < len(text) else 0
        where = f"row {i + 1} at y {_um(f.centres[i][0][1])} um ({text})"
        if not lead:
            findings.append(f"{where}: does not start with a dummy")
        if not trail:
            findings.append(f"{where}: does not end with a dummy")
        ends.append((lead, trail))
        cores.append((i, row[lead:len(row) - trail], f.centres[i][lead:len(row) - trail]))
    if all(n for end in ends for n in end) and len({n for end in ends for n in end}) > 1:
        findings.append("dummies at the row ends (left, right), bottom row first: "
                        + '; '.join(f"{a}, {b}" for a, b in ends) + "; each end of each row asks for as many")
    letters = [c for _, core, _ in cores for c in core]
    n_a, n_b = letters.count('A'), letters.count('B')
    if not n_a or not n_b:
        findings.append(f"{cell_name}: {n_a} fingers of A and {n_b} of B: a {f.kind} has both")
        return f, findings
    if n_b != m * n_a:
        findings.append(f"{cell_name}: {n_a} fingers of A and {n_b} of B; {ratio_txt} asks for "
                        f"{m * n_a} of B")
        return f, findings
    exp = expected_rows(pattern, n_a, m)
    if pattern == 'common_centroid' and n_a % 2:
        findings.append(f"{cell_name}: {n_a} fingers per device; common_centroid asks for an even number")
    found = [''.join(core) for _, core, _ in cores]
    if len(found) != len(exp):
        findings.append(f"{cell_name}: {len(found)} rows of fingers ({' / '.join(found)}); {pattern} "
                        f"{ratio_txt} of {n_a} per A asks for {len(exp)} ({' / '.join(exp)})")
    else:
        for (i, _, _), got, want in zip(cores, found, exp):
            if got != want:
                findings.append(f"row {i + 1} at y {_um(f.centres[i][0][1])} um: {got} between the dummies, "
                                f"{pattern} {ratio_txt} asks for {want}")
    # centroids: where the pattern puts B's from A's
    spacings = [b[0] - a[0] for _, _, xy in cores for a, b in zip(xy, xy[1:])]
    pitch = statistics.median(spacings) if spacings else 0.0
    row_y = [statistics.mean(p[1] for p in xy) for _, _, xy in cores if xy]
    row_pitch = statistics.median([b - a for a, b in zip(row_y, row_y[1:])]) if len(row_y) > 1 else 0.0
    pts = {d: [p for _, core, xy in cores for c, p in zip(core, xy) if c == d] for d in 'AB'}
    ca, cb = _centroid(pts['A']), _centroid(pts['B'])
    # common_centroid: on A's; interdigitated: where the pattern's own places put it, which is
    # on A's for a symmetric row (BBABB) and one pitch right for ABAB...
    idx = {d: [(j, r) for r, row in enumerate(exp) for j, c in enumerate(row) if c == d] for d in 'AB'}
    ia, ib = _centroid(idx['A']), _centroid(idx['B'])
    want = (0.0, 0.0)
    if pattern == 'interdigitated':
        want = ((ib[0] - ia[0]) * pitch, (ib[1] - ia[1]) * row_pitch)
    got = (cb[0] - ca[0], cb[1] - ca[1])
    if max(abs(got[0] - want[0]), abs(got[1] - want[1])) > TOLERANCE_UM + 1e-9:
        if want == (0.0, 0.0):
            why = f"{pattern} {ratio_txt} puts it on A's"
        else:   # ABAB...: the only interdigitated row that is not symmetric
            why = (f"{pattern} {ratio_txt} puts it one finger pitch ({_um(pitch)} um) right of A's, "
                   f"since each B sits one pitch right of its A")
        findings.append(f"{cell_name}: B's centroid {_at(*cb)} lies ({got[0]:.4f}, {got[1]:.4f}) um "
                        f"from A's {_at(*ca)}; {why}, within 1 nm")
    # dummy neighbours: as many for both devices of a 1:1; a 1:M row (BBABB) gives the row
    # ends to B, so there as many as the pattern's own rows with a dummy at each end
    have = _dummy_neighbours(f.rows)
    ask = _dummy_neighbours(['D' + r + 'D' for r in exp])
    said = f"{cell_name}: A's fingers have {have[0]} dummy neighbours, B's {have[1]}"
    if m == 1 and have[0] != have[1]:
        if ask[0] != ask[1]:
            findings.append(f"{said}; a 1:1 asks for as many, which {pattern} of {n_a} per device "
                            f"({' / '.join(exp)}) cannot give")
        else:
            findings.append(f"{said}; a 1:1 asks for as many")
    elif m > 1 and have != ask:
        findings.append(f"{said}; {pattern} {ratio_txt} gives them {ask[0]} and {ask[1]}")
    return f, findings


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4) or argv[0] in ('-h', '--help'):
        print(__doc__.split('\n\n')[0].strip())
        return 2
    gds, cell, pattern = argv[:3]
    try:
        f, findings = check_pattern(gds, cell, pattern, argv[3] if len(argv) == 4 else None)
    except FingerError as e:
        print(f"fingers: {e}")
        return 1
    for i, (row, xy) in enumerate(zip(f.rows, f.centres)):
        print(f"row {i + 1} at y {_um(xy[0][1])} um: {' '.join(row)}")
    for line in findings:
        print(line)
    print('pattern: ok' if not findings else f"pattern: {len(findings)} findings")
    return 1 if findings else 0


if __name__ == '__main__':
    sys.exit(main())
