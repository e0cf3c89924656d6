"""cap_array: cap_cmim unit arrays with a ring of dummies (architecture, sections 3.2, 3.5, 4).

Patterns (assignment of units to capacitors, pure functions, tested alone):
- common_centroid: two capacitors A and B of n units each in columns
  A B B A | B A A B | A B B A ..., so both centroids sit at the array's centre,
  a linear gradient in either direction cancels, and (16, 24, ... columns) B is
  the mirror image of A;
- binary: capacitors of 2**k units (k = bits-1 .. 0), or of the caller's unit counts
  (the CDAC's 8, 4, 2, 2, 1), spread over the rows in point-mirrored pairs about the
  centre; a count's odd unit takes the centre cell where the grid has one.

Drawing of the common-centroid pair, bottom to top in each column:
- every unit a cap_cmim PCell, top plate (TopMetal1) and bottom plate (Metal5);
- Metal5: one strip down each column joins the bottom plates of its units;
  A strips reach up into the gap above the core, B strips down into the gap
  below, where a Metal4 bus (Via4) joins each group: BA on top, BB at the foot;
- TopMetal2: a riser over each column joins the top plates (TopVia2 on each
  unit) and runs past the dummy row to a TopMetal2 bus: TA on top, TB at the
  foot; risers cross the dummies without touching them;
- dummies: a ring of units around the core, each top plate tied to its own
  bottom plate (TopVia1 on a tab outside the MIM) and joined by a Metal5 frame
  to the p-tap ring (VSS) around the whole array.

Drawing of the binary array (pattern 'binary', the CDAC's; `draw_binary`):
- one row of units, each bit's units in the columns that `binary(counts, 1)` gives, and
  an optional redundant unit (D0) of its own smaller side in the middle of the bottom
  dummy row, under the centre column;
- the common plate OUT is the bottom plate (Metal5): a strip down each column, Via4
  onto a Metal4 bus in the gap below the core; D0's Metal5 plate joins the centre
  column's strip. The bottom plate's larger parasitic (Metal5 to the substrate) then
  sits on the virtual ground, where it moves no charge, and not on the bit plates,
  which the reference chopper charges from REF4 / REF8 at every chop edge;
- each bit's top plate (TopMetal1): a TopMetal2 riser over each of its columns, up
  (or down) past the dummy row and the frame to a TopMetal1 bus of its own (TopVia2),
  three buses a side at most so that the p-tap ring stays within 20 um of the MIMs;
- dummies, frame and p-tap ring as the common-centroid pair's.
"""
import math

from .. import units
from ..pdk import pya, layer, box, um, new_layout, pcell, CMIM_F_PER_UM2, CMIM_F_PER_UM
from .vias import via_stack, cut_array
from .rings import guard_ring
from ..cell import label_port

PATTERNS = ('common_centroid', 'binary')
UNITS = ('cap_cmim',)
N_RANGE = (2, 256)
SIDE_RANGE = (5.0, 30.0)      # um of a unit; large enough for a TopVia2 and the plates' tabs

GAP = 3.0          # MIM to MIM inside the core and the dummy ring (um)
EDGE_GAP = 4.6     # core to the top and bottom dummy rows, where the buses and tabs live;
                   # under the 5 um within which the ring checker counts MIMs as one array
M5_OVER = 0.6      # Metal5 enclosure of MIM (MIM.c)
TM1_IN = 0.4       # the PCell's TopMetal1 plate inset from the MIM edge
RISER_W = 2.0      # TopMetal2 riser (TM2.a)
FRAME_W = 1.6      # Metal5 frame of the dummies
BUS_W = 1.4        # Metal4 bus of the bottom plates
TM2_BUS_W = 2.4

# the binary array (pattern 'binary')
BIN_UNITS_MAX = 63     # units in its one row: a 6-bit binary array's 2**6 - 1
BIN_BITS_MAX = 6       # bit plates, D0 included: three TopMetal1 buses a side
D0_SIDE_MIN = 3.0      # um: a TopVia2 with TopMetal1 around it on the PCell's inset plate
BUS_PITCH = 4.0        # TopMetal1 buses of the bit plates, 2 um wide (TopVia2 0.9 + 2 x 0.5)
BUS_W = 2.0


def common_centroid(n, rows):
    """Column groups for two capacitors of n units each in `rows` rows: groups of four
    columns, 'ABBA' and 'BAAB' in turn. Either way each capacitor's centroid is the
    array's; alternating the groups also makes B the mirror image of A about the
    vertical axis wherever the columns are a multiple of 8 (ABBA BAAB ... : the end
    columns are one A and one B), so both capacitors have as many units at the array's
    edge and top-plate buses of one length. 'ABBA' repeated gave A both end columns
    and 10.7 fF more at XP than at XN in input_caps.

    Returns the list of column labels, left to right."""
    if rows < 1 or (2 * n) % rows:
        raise ValueError(f"rows: got {rows!r}; accepts a divisor of 2 n = {2 * n}")
    cols = 2 * n // rows
    if cols % 4:
        raise ValueError(f"rows: got {rows!r}; 2 n / rows = {cols} columns, which must be a "
                         f"multiple of 4 for the A B B A / B A A B pattern")
    return [(('A', 'B', 'B', 'A'), ('B', 'A', 'A', 'B'))[(i // 4) % 2][i % 4]
            for i in range(cols)]


def binary(bits, rows):
    """Grid (rows x cols) of bit indices for a binary-weighted array of 2**bits - 1 units
    and one dummy-filled unit (label -1), each bit's units placed in mirrored pairs.

    bits may instead be a list of unit counts, one per bit, most significant first (the
    CDAC's [8, 4, 2, 2, 1]); then each label is the bit's index in that list, and the
    grid holds sum(counts) cells and no dummy (`weighted`)."""
    if isinstance(bits, (list, tuple)):
        return weighted(bits, rows)
    total = 2 ** bits
    if rows < 1 or total % rows:
        raise ValueError(f"rows: got {rows!r}; accepts a divisor of {total}")
    cols = total // rows
    # cells ordered from the centre outwards; each bit takes its share symmetric about the centre
    cy, cx = (rows - 1) / 2, (cols - 1) / 2
    cells = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda rc: ((rc[0] - cy) ** 2 + (rc[1] - cx) ** 2, rc[0], rc[1]))
    grid = [[None] * cols for _ in range(rows)]
    # pair each cell with its point mirror so every bit keeps its centroid at the centre
    pairs, seen = [], set()
    for r, c in cells:
        if (r, c) in seen:
            continue
        m = (rows - 1 - r, cols - 1 - c)
        seen.update({(r, c), m})
        pairs.append(((r, c), m))
    order = []
    for b in range(bits - 1, -1, -1):
        order += [b] * (2 ** b)
    order.append(-1)
    flat = [cell for pair in pairs for cell in pair]
    for (r, c), label in zip(flat, order):
        grid[r][c] = label
    return grid


def weighted(counts, rows):
    """Grid (rows x cols) of bit indices for bits of counts[i] units each (index 0 first).

    Cells are taken from the centre outwards and paired with their point mirror, so each
    even part of a count keeps its bit's centroid at the array's centre exactly. The odd
    units (one for each odd count) are placed first: the first takes the centre cell,
    when rows and cols are both odd, and is exact too; the others share the next pairs
    and sit off the centre."""
    if (not isinstance(counts, (list, tuple)) or not counts
            or any(isinstance(c, bool) or not isinstance(c, int) or c < 1 for c in counts)):
        raise ValueError(f"n: got {counts!r}; accepts a list of whole unit counts >= 1, one per bit")
    total = sum(counts)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1 or total % rows:
        raise ValueError(f"rows: got {rows!r}; accepts a divisor of the {total} units")
    cols = total // rows
    cy, cx = (rows - 1) / 2, (cols - 1) / 2
    cells = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda rc: ((rc[0] - cy) ** 2 + (rc[1] - cx) ** 2, rc[0], rc[1]))
    free, seen = [], set()
    for r, c in cells:
        if (r, c) in seen:
            continue
        m = (rows - 1 - r, cols - 1 - c)
        seen.update({(r, c), m})
        free += [(r, c)] if m == (r, c) else [(r, c), m]   # centre first, each pair together
    grid = [[None] * cols for _ in range(rows)]
    for i in [i for i, c in enumerate(counts) if c % 2]:  # the single units, most central first
        r, c = free.pop(0)
        grid[r][c] = i
    for i, count in enumerate(counts):
        for _ in range(count // 2):
            for r, c in (free.pop(0), free.pop(0)):
                grid[r][c] = i
    return grid


def centroid(grid_or_cols, label, rows=None):
    """Centroid (col, row) of a label in a grid, or in column labels repeated over rows."""
    pts = []
    if rows is not None:
        pts = [(c, r) for c, lab in enumerate(grid_or_cols) if lab == label for r in range(rows)]
    else:
        pts = [(c, r) for r, row in enumerate(grid_or_cols) for c, lab in enumerate(row) if lab == label]
    if not pts:
        raise ValueError(f"no unit labelled {label!r}")
    return (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))


def check_args(unit, n, pattern, dummies, side, rows):
    if unit not in UNITS:
        raise ValueError(f"unit: got {unit!r}; accepts {', '.join(UNITS)}")
    if isinstance(n, bool) or not isinstance(n, int) or not N_RANGE[0] <= n <= N_RANGE[1]:
        raise ValueError(f"n: got {n!r}; accepts a whole number of units per capacitor, "
                         f"{N_RANGE[0]} to {N_RANGE[1]}")
    if pattern not in PATTERNS:
        raise ValueError(f"pattern: got {pattern!r}; accepts one of {', '.join(PATTERNS)}")
    if pattern == 'binary':
        raise ValueError("pattern: 'binary' takes n as a list of unit counts per bit "
                         "(check_binary_args); check_args is the common-centroid pair's")
    if dummies not in (0, 1) or isinstance(dummies, bool):
        raise ValueError(f"dummies: got {dummies!r}; accepts 0 or 1 (rings of dummy units)")
    a = units.si(side, 'side', SIDE_RANGE[0] * 1e-6, SIDE_RANGE[1] * 1e-6) * 1e6
    rows = rows or _default_rows(n)
    common_centroid(n, rows)
    return round(a, 6), rows


def _default_rows(n):
    """Rows for a near-square core of 2 n units with a multiple of 4 columns."""
    best = None
    for rows in range(1, 2 * n + 1):
        if (2 * n) % rows or (2 * n // rows) % 4:
            continue
        cols = 2 * n // rows
        score = abs(math.log(cols / rows / 2))   # columns about twice the rows: a wide array
        if best is None or score < best[0]:
            best = (score, rows)
    if best is None:
        raise ValueError(f"n: got {n!r}; 2 n units admit no column count that is a multiple of 4")
    return best[1]


def check_binary_args(unit, n, dummies, side, rows, redundant):
    """The binary array's arguments: returns (side um, rows, D0 side um or None)."""
    if unit not in UNITS:
        raise ValueError(f"unit: got {unit!r}; accepts {', '.join(UNITS)}")
    if (not isinstance(n, (list, tuple)) or not n
            or any(isinstance(c, bool) or not isinstance(c, int) or c < 1 for c in n)):
        raise ValueError(f"n: got {n!r}; with pattern 'binary' accepts a non-empty list of whole "
                         f"unit counts >= 1, one per bit, most significant first, such as [8, 4, 2, 2, 1]")
    if sum(n) > BIN_UNITS_MAX:
        raise ValueError(f"n: got {list(n)!r}; {sum(n)} units do not fit the binary array's row of at "
                         f"most {BIN_UNITS_MAX}")
    if len(n) + (redundant is not None) > BIN_BITS_MAX:
        raise ValueError(f"n: got {list(n)!r}; accepts at most {BIN_BITS_MAX} bit plates, the "
                         f"redundant unit included (three buses a side)")
    if dummies != 1 or isinstance(dummies, bool):
        raise ValueError(f"dummies: got {dummies!r}; the binary array accepts 1 (its ring of dummies "
                         f"holds the redundant unit and the ties)")
    if rows not in (None, 1) or isinstance(rows, bool):
        raise ValueError(f"rows: got {rows!r}; the binary array is drawn in one row: accepts 1 or None")
    a = round(units.si(side, 'side', SIDE_RANGE[0] * 1e-6, SIDE_RANGE[1] * 1e-6) * 1e6, 6)
    if sum(n) % 2 == 0 and redundant is not None:
        raise ValueError(f"n: got {list(n)!r}; with a redundant unit the row needs an odd number of "
                         f"units, so that a centre column stands over it")
    b = None
    if redundant is not None:
        if isinstance(redundant, bool) or not isinstance(redundant, (int, float)) \
                or not 0 < redundant < 1:
            raise ValueError(f"redundant: got {redundant!r}; accepts None or a ratio to C_u "
                             f"between 0 and 1, both excluded, such as 0.72")
        b = side_for(redundant * unit_cap_f(a, edge=True))
        if b < D0_SIDE_MIN:
            raise ValueError(f"redundant: got {redundant!r}; gives a unit of {b:g} um, under the "
                             f"{D0_SIDE_MIN:g} um that holds a TopVia2")
    return a, 1, b


def side_for(c_f, grid=0.005):
    """Side (um, on the kit's 5 nm grid) of a square cap_cmim of capacitance c_f with the
    kit's area and edge terms: 1.5 fF/um2 x s**2 + 0.04 fF/um x 4 s = c_f."""
    ca, cp = CMIM_F_PER_UM2, 4 * CMIM_F_PER_UM
    s = (-cp + math.sqrt(cp * cp + 4 * ca * c_f)) / (2 * ca)
    return round(round(s / grid) * grid, 6)


def unit_cap_f(side_um, edge=False):
    """Plate capacitance of one unit: area times the kit's 1.5 fF/um2 (perimeter left out),
    with edge=True also the kit's 40 aF/um of its four edges."""
    return side_um * side_um * CMIM_F_PER_UM2 + (4 * side_um * CMIM_F_PER_UM if edge else 0.0)


def draw_pair(cell, n, side, rows, dummies, x0, y0, feedback=None, drive=None):
    """Draw the common-centroid pair with its dummy ring into `cell`, core corner near (x0, y0).

    feedback: None, or the side (um) of two more units that replace the dummies next
    to the middle of the top row (A's, 'FA') and of the bottom row (B's, 'FB'),
    top plate on the group's bottom-plate net, bottom plate on their own nets.
    drive: None, or (with feedback) the side (um) of two more units, 'PA' in the top
    row under an A column's riser and 'PB' in the bottom row under a B column's, top
    plate on that riser (the group's top-plate net), bottom plate on their own nets
    (C_pf of input_chopper). PA's column is the first A column past FA's but one whose
    column shifted as FB is from FA is a B column, so that a part drawn over PA and
    moved as FB's is from FA's lands over PB.
    Returns a dict of the geometry the caller wires to ports, and in 'dummies' the
    number of dummy units drawn (each a unit of the array's side, both plates on VSS)."""
    ly = cell.layout()
    cols = common_centroid(n, rows)
    nx, ny = len(cols), rows
    a = side
    pitch = a + GAP
    unit = pcell(ly, 'cap_cmim', w=f"{a:g}u", l=f"{a:g}u")
    d = 1 if dummies else 0
    # x of column c (c = 0 .. nx-1 core, -1 and nx the dummy columns); y of row r likewise
    def cx(c):
        return x0 + (c + d) * pitch

    y_core0 = y0 + d * (a + EDGE_GAP)

    def cy(r):
        if r < 0:
            return y0
        if r >= ny:
            return y_core0 + (ny - 1) * pitch + a + EDGE_GAP
        return y_core0 + r * pitch

    core_top = cy(ny - 1) + a
    core_bot = y_core0

    def place(c_cell, x, y):
        cell.insert(pya.CellInstArray(c_cell.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))

    def rect(name, x1, y1, x2, y2):
        cell.shapes(layer(ly, name)).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    geo = {'cols': cols, 'rows': ny, 'pitch': pitch, 'side': a, 'dummies': 0}
    # --- core units, Metal5 column strips, TopVia2 and TopMetal2 risers ------
    top_ext = core_top + M5_OVER + 1.6        # A strips end here (Via4 to the BA bus)
    bot_ext = core_bot - M5_OVER - 1.6
    for c, group in enumerate(cols):
        x = cx(c)
        for r in range(ny):
            place(unit, x, cy(r))
            xm, ym = x + a / 2, cy(r) + a / 2
            cut_array(cell, 'TopVia2', xm - 0.45, ym - 0.45, xm + 0.45, ym + 0.45, 0.9, 1.06, 0.0)
        y1 = core_bot - M5_OVER if group == 'A' else bot_ext
        y2 = top_ext if group == 'A' else core_top + M5_OVER
        rect('Metal5', x - M5_OVER, y1, x + a + M5_OVER, y2)
        via_y = (core_top + M5_OVER + 0.1, top_ext - 0.1) if group == 'A' else (bot_ext + 0.1, core_bot - M5_OVER - 0.1)
        cut_array(cell, 'Via4', x, via_y[0], x + a, via_y[1], 0.19, 0.29, 0.05)
    # buses of the bottom plates on Metal4, in the edge gaps
    bus_a = (core_top + M5_OVER + 0.1, top_ext - 0.1)
    bus_b = (bot_ext + 0.1, core_bot - M5_OVER - 0.1)
    xa1 = cx(cols.index('A')) - M5_OVER
    xa2 = cx(len(cols) - 1 - cols[::-1].index('A')) + a + M5_OVER
    xb1 = cx(cols.index('B')) - M5_OVER
    xb2 = cx(len(cols) - 1 - cols[::-1].index('B')) + a + M5_OVER
    rect('Metal4', xa1, bus_a[0], xa2, bus_a[1])
    rect('Metal4', xb1, bus_b[0], xb2, bus_b[1])
    geo['bus_a'] = (xa1, bus_a[0], xa2, bus_a[1])
    geo['bus_b'] = (xb1, bus_b[0], xb2, bus_b[1])

    # --- dummy ring ----------------------------------------------------------
    x_left, x_right = cx(-d), cx(nx - 1 + d) + a
    y_bottom, y_top = cy(-1) if d else core_bot, (cy(ny) + a) if d else core_top
    fb = {}
    if d:
        fb_cols = {}
        if feedback:
            mid = nx // 2
            # the A column nearest the middle for FA (top row), its mirror for FB (bottom row)
            ca = min((c for c in range(nx) if cols[c] == 'A'), key=lambda c: abs(c - (nx - 1) / 2))
            cb = nx - 1 - ca
            if cols[cb] != 'B':
                cb = min((c for c in range(nx) if cols[c] == 'B'), key=lambda c: abs(c - (nx - 1) / 2))
            fb_cols = {('top', ca): 'FA', ('bot', cb): 'FB'}
            del mid
            if drive:
                shift = cb - ca
                cp = next((c for c in range(ca + 2, nx) if cols[c] == 'A' and 0 <= c + shift < nx
                           and cols[c + shift] == 'B'), None)
                if cp is None:
                    raise ValueError("drive: no A column past FA's whose shifted column is a B column")
                fb_cols[('top', cp)] = 'PA'
                fb_cols[('bot', cp + shift)] = 'PB'
        ring = [(c, -1, 'bot') for c in range(-1, nx + 1)] + [(c, ny, 'top') for c in range(-1, nx + 1)]
        ring += [(-1, r, 'left') for r in range(ny)] + [(nx, r, 'right') for r in range(ny)]
        for c, r, where in ring:
            x, y = cx(c), cy(r)
            key = (where, c)
            if key in fb_cols and fb_cols[key] in ('PA', 'PB'):
                fb[fb_cols[key]] = _drive_unit(cell, ly, x, y, a, drive, where, rect, place)
                continue
            if key in fb_cols:
                fb[fb_cols[key]] = _feedback_unit(cell, ly, x, y, a, feedback, where, rect, place)
                continue
            place(unit, x, y)
            _tie_dummy(cell, x, y, a, where, rect)
            geo['dummies'] += 1
        # Metal5 frame joining every dummy, outside the ring
        f = FRAME_W
        fx1, fx2 = x_left - M5_OVER - 1.0 - f, x_right + M5_OVER + 1.0 + f
        fy1, fy2 = y_bottom - M5_OVER - 1.0 - f, y_top + M5_OVER + 1.0 + f
        rect('Metal5', fx1, fy1, fx2, fy1 + f)
        rect('Metal5', fx1, fy2 - f, fx2, fy2)
        rect('Metal5', fx1, fy1, fx1 + f, fy2)
        rect('Metal5', fx2 - f, fy1, fx2, fy2)
        geo['frame'] = (fx1, fy1, fx2, fy2)
    else:
        geo['frame'] = (x_left - M5_OVER - 1.0, y_bottom - M5_OVER - 1.0,
                        x_right + M5_OVER + 1.0, y_top + M5_OVER + 1.0)
    geo['fb'] = fb

    # --- TopMetal2 risers and buses of the top plates -----------------------
    fx1, fy1, fx2, fy2 = geo['frame']
    tb_top = (fy2 + 2.0, fy2 + 2.0 + TM2_BUS_W)
    tb_bot = (fy1 - 2.0 - TM2_BUS_W, fy1 - 2.0)
    for c, group in enumerate(cols):
        xm = cx(c) + a / 2
        if group == 'A':
            rect('TopMetal2', xm - RISER_W / 2, core_bot, xm + RISER_W / 2, tb_top[1])
        else:
            rect('TopMetal2', xm - RISER_W / 2, tb_bot[0], xm + RISER_W / 2, core_top)
    ta = (cx(cols.index('A')) + a / 2 - RISER_W / 2, tb_top[0],
          cx(len(cols) - 1 - cols[::-1].index('A')) + a / 2 + RISER_W / 2, tb_top[1])
    tb = (cx(cols.index('B')) + a / 2 - RISER_W / 2, tb_bot[0],
          cx(len(cols) - 1 - cols[::-1].index('B')) + a / 2 + RISER_W / 2, tb_bot[1])
    rect('TopMetal2', *ta)
    rect('TopMetal2', *tb)
    geo['ta'], geo['tb'] = ta, tb
    geo['extent'] = (min(fx1, ta[0], tb[0]), tb[0 + 1], max(fx2, ta[2], tb[2]), ta[3])
    return geo


def _tie_dummy(cell, x, y, a, where, rect):
    """Tie a dummy's top plate to its bottom plate on the ring's outer side, and
    stretch its Metal5 plate out to the frame."""
    o = M5_OVER + 1.0 + FRAME_W       # from the MIM edge to the frame's outer edge
    if where == 'top':
        rect('Metal5', x - M5_OVER, y + a, x + a + M5_OVER, y + a + o)
        rect('TopMetal1', x + a / 2 - 0.9, y + a - TM1_IN - 0.5, x + a / 2 + 0.9, y + a + o)
        cut_array(cell, 'TopVia1', x + a / 2 - 0.9, y + a + 0.9, x + a / 2 + 0.9, y + a + o, 0.42, 0.42, 0.42)
    elif where == 'bot':
        rect('Metal5', x - M5_OVER, y - o, x + a + M5_OVER, y)
        rect('TopMetal1', x + a / 2 - 0.9, y - o, x + a / 2 + 0.9, y + TM1_IN + 0.5)
        cut_array(cell, 'TopVia1', x + a / 2 - 0.9, y - o, x + a / 2 + 0.9, y - 0.9, 0.42, 0.42, 0.42)
    elif where == 'left':
        rect('Metal5', x - o, y - M5_OVER, x, y + a + M5_OVER)
        rect('TopMetal1', x - o, y + a / 2 - 0.9, x + TM1_IN + 0.5, y + a / 2 + 0.9)
        cut_array(cell, 'TopVia1', x - o, y + a / 2 - 0.9, x - 0.9, y + a / 2 + 0.9, 0.42, 0.42, 0.42)
    else:
        rect('Metal5', x + a, y - M5_OVER, x + a + o, y + a + M5_OVER)
        rect('TopMetal1', x + a - TM1_IN - 0.5, y + a / 2 - 0.9, x + a + o, y + a / 2 + 0.9)
        cut_array(cell, 'TopVia1', x + a + 0.9, y + a / 2 - 0.9, x + a + o, y + a / 2 + 0.9, 0.42, 0.42, 0.42)


def _feedback_unit(cell, ly, x, y, a, fside, where, rect, place):
    """A feedback unit of side fside centred in a dummy slot: its top plate reaches
    the group's Metal5 strip below (above) through TopVia1; its bottom plate leaves
    on Metal4 to the outside. Returns the Metal4 box of its bottom-plate exit."""
    u = pcell(ly, 'cap_cmim', w=f"{fside:g}u", l=f"{fside:g}u")
    xs, ys = x + (a - fside) / 2, y + (a - fside) / 2
    place(u, xs, ys)
    xm = x + a / 2
    s = 1 if where == 'top' else -1
    inner = ys if s > 0 else ys + fside            # MIM edge facing the core
    outer = ys + fside if s > 0 else ys
    # top plate tab toward the core, TopVia1 onto the strip extended up to it
    strip_end = inner - s * (M5_OVER + 0.7)        # 0.7 from the unit's own Metal5 plate
    tv_c = strip_end - s * 0.62                     # TopVia1 centre on the strip
    rect('Metal5', xm - a / 2 - M5_OVER, strip_end - s * 4.0, xm + a / 2 + M5_OVER, strip_end)
    rect('TopMetal1', xm - 0.9, tv_c - s * 0.85, xm + 0.9, inner + s * (TM1_IN + 0.5))
    cut_array(cell, 'TopVia1', xm - 0.21, tv_c - 0.21, xm + 0.21, tv_c + 0.21, 0.42, 0.42, 0.0)
    # bottom plate: Via4 in its Metal5 margin on the outer side, Metal4 out past the frame
    vy1, vy2 = (outer + 0.1, outer + 0.5) if s > 0 else (outer - 0.5, outer - 0.1)
    cut_array(cell, 'Via4', xm - 1.0, vy1, xm + 1.0, vy2, 0.19, 0.29, 0.05)
    ext = M5_OVER + 1.0 + FRAME_W + 6.0
    m4 = (xm - 1.0, vy1 if s > 0 else outer - ext, xm + 1.0, outer + ext if s > 0 else vy2)
    rect('Metal4', *m4)
    return m4


def _drive_unit(cell, ly, x, y, a, dside, where, rect, place):
    """A driven unit of side dside centred in a dummy slot of the top or bottom row: its
    top plate reaches the column's TopMetal2 riser, which passes over the slot, through
    TopVia2 as the core units do; its bottom plate leaves on Metal4 to the outside as a
    feedback unit's does. Returns the Metal4 box of its bottom-plate exit."""
    u = pcell(ly, 'cap_cmim', w=f"{dside:g}u", l=f"{dside:g}u")
    xs, ys = x + (a - dside) / 2, y + (a - dside) / 2
    place(u, xs, ys)
    xm, ym = x + a / 2, y + a / 2
    cut_array(cell, 'TopVia2', xm - 0.45, ym - 0.45, xm + 0.45, ym + 0.45, 0.9, 1.06, 0.0)
    s = 1 if where == 'top' else -1
    outer = ys + dside if s > 0 else ys
    vy1, vy2 = (outer + 0.1, outer + 0.5) if s > 0 else (outer - 0.5, outer - 0.1)
    cut_array(cell, 'Via4', xm - 1.0, vy1, xm + 1.0, vy2, 0.19, 0.29, 0.05)
    ext = M5_OVER + 1.0 + FRAME_W + 6.0
    m4 = (xm - 1.0, vy1 if s > 0 else outer - ext, xm + 1.0, outer + ext if s > 0 else vy2)
    rect('Metal4', *m4)
    return m4


def cap_array(unit='cap_cmim', n=64, pattern='common_centroid', dummies=1, side='10.2u',
              rows=None, layout=None, redundant=None):
    """A common-centroid pair of cap_cmim capacitors, n units each, with a ring of dummies,
    in its own p-tap ring. Ports TA TB (top plates), BA BB (bottom plates), VSS.

    pattern='binary': the CDAC's array, n a list of unit counts per bit, most significant
    first, and redundant None or the ratio r of one more unit of its own side (r C_u, area
    and edge terms). Ports B<k> .. B1 B0 (each bit's top plate; B0 the redundant unit's,
    or the last count's without one), OUT (the common bottom plate), VSS."""
    from ..cell import Cell, cached
    if pattern == 'binary':
        a, rows, b = check_binary_args(unit, n, dummies, side, rows, redundant)
        tag = lambda v: f'{v:g}'.replace('.', 'p')
        name = (f"cap_array_bin_{'_'.join(str(c) for c in n)}_s{tag(a)}"
                + ('' if b is None else f"_r{tag(redundant)}"))
        return cached(('cap_array', name, id(layout)),
                      lambda: _build_binary(name, list(n), a, b, layout or new_layout(), Cell))
    if redundant is not None:
        raise ValueError(f"redundant: got {redundant!r}; accepts None with pattern 'common_centroid'")
    a, rows = check_args(unit, n, pattern, dummies, side, rows)
    name = f"cap_array_cc_n{n}_r{rows}_s{f'{a:g}'.replace('.', 'p')}_d{dummies}"
    return cached(('cap_array', name, id(layout)),
                  lambda: _build(name, n, a, rows, dummies, layout or new_layout(), Cell))


def _build(name, n, a, rows, dummies, ly, Cell):
    top = ly.create_cell(name)
    ring_w, margin = 0.6, 1.5
    x0 = y0 = 0.0
    geo = draw_pair(top, n, a, rows, dummies, x0, y0)
    ex = geo['extent']
    # ports: bottom-plate buses leave left (BA) and right (BB) on Metal4
    ba, bb = geo['bus_a'], geo['bus_b']
    ext1, ext2 = ex[0] - margin, ex[2] + margin
    shapes4 = top.shapes(layer(ly, 'Metal4'))
    shapes4.insert(box(ext1, ba[1], ba[0] + 0.1, ba[3]))
    shapes4.insert(box(bb[2] - 0.1, bb[1], ext2, bb[3]))
    rx1, ry1, rx2, ry2 = ext1 - ring_w, ex[1] - margin - ring_w, ext2 + ring_w, ex[3] + margin + ring_w
    guard_ring(top, 'ptap', rx1, ry1, rx2, ry2, ring_w)
    _frame_to_ring(top, geo['frame'], (rx1, ry1, rx2, ry2), ring_w)
    ports = []
    label_port(top, ports, 'TA', 'TopMetal2', *geo['ta'])
    label_port(top, ports, 'TB', 'TopMetal2', *geo['tb'])
    label_port(top, ports, 'BA', 'Metal4', ext1, ba[1], ext1 + 1.0, ba[3])
    label_port(top, ports, 'BB', 'Metal4', ext2 - 1.0, bb[1], ext2, bb[3])
    label_port(top, ports, 'VSS', 'Metal1', (rx1 + rx2) / 2 - 1, ry1, (rx1 + rx2) / 2 + 1, ry1 + ring_w)
    top.shapes(layer(ly, 'prBoundary')).insert(box(rx1, ry1, rx2, ry2))
    spice = '\n'.join([
        f".subckt {name} TA TB BA BB VSS",
        f"* {n} units of cap_cmim {a:g} um x {a:g} um each, top plate first",
        f"XCA TA BA cap_cmim w={a:g}u l={a:g}u m={n}",
        f"XCB TB BB cap_cmim w={a:g}u l={a:g}u m={n}",
        *dummy_lines(geo['dummies'], a),
        ".ends"]) + '\n'
    return Cell(name, top, spice, ports)


def dummy_lines(count, side):
    """The dummy units as drawn: one cap_cmim instance each, XCD1 .. XCDcount, both
    plates on VSS: every drawn device is in the netlist (design review P3)."""
    if not count:
        return []
    return [f"* dummies: {count} units, both plates on VSS"] + [
        f"XCD{i} VSS VSS cap_cmim w={side:g}u l={side:g}u" for i in range(1, count + 1)]


def _frame_to_ring(cell, frame, ring, ring_w):
    """Stacks from the dummies' Metal5 frame down to the p-tap ring at the four corners."""
    fx1, fy1, fx2, fy2 = frame
    rx1, ry1, rx2, ry2 = ring
    ly = cell.layout()
    for (x, y) in ((fx1, fy1), (fx2 - FRAME_W, fy1), (fx1, fy2 - FRAME_W), (fx2 - FRAME_W, fy2 - FRAME_W)):
        via_stack(cell, 'Metal1', 'Metal5', x, y, x + FRAME_W, y + FRAME_W)
    # Metal1 from each corner stack to the ring, on the diagonal's two arms
    m1 = cell.shapes(layer(ly, 'Metal1'))
    m1.insert(box(rx1, fy1, fx1 + FRAME_W, fy1 + FRAME_W))
    m1.insert(box(fx2 - FRAME_W, fy1, rx2, fy1 + FRAME_W))
    m1.insert(box(rx1, fy2 - FRAME_W, fx1 + FRAME_W, fy2))
    m1.insert(box(fx2 - FRAME_W, fy2 - FRAME_W, rx2, fy2))


def bus_sides(labels, n_bits, redundant):
    """Which side (+1 up, -1 down) each bit plate's bus takes: the redundant unit's
    (index n_bits) down, from the bottom dummy row; the centre column's bit up, over it;
    the others, most significant first, to the side with fewer buses (ties: up)."""
    sides = {}
    if redundant:
        sides[n_bits] = -1
        sides[labels[len(labels) // 2]] = 1
    for i in range(n_bits):
        if i not in sides:
            up = sum(1 for v in sides.values() if v > 0)
            sides[i] = 1 if up <= len(sides) - up else -1
    return sides


def draw_binary(cell, counts, side, d0_side, x0, y0):
    """Draw the binary array with its dummy ring into `cell`, the ring's corner at (x0, y0).

    Returns a dict of the geometry the caller wires to ports: 'bus' (index: TopMetal1 box;
    index len(counts) is the redundant unit's), 'out' (the Metal4 bus of OUT), 'frame',
    'extent', 'labels' (the columns' bit indices), 'dummies' (dummy units drawn)."""
    ly = cell.layout()
    labels = weighted(counts, 1)[0]
    nx, a = len(labels), side
    pitch = a + GAP
    unit = pcell(ly, 'cap_cmim', w=f"{a:g}u", l=f"{a:g}u")

    def cx(c):
        return x0 + (c + 1) * pitch

    core_bot = y0 + a + EDGE_GAP
    core_top = core_bot + a
    row_y = {'bot': y0, 'core': core_bot, 'top': core_top + EDGE_GAP}

    def place(c_cell, x, y):
        cell.insert(pya.CellInstArray(c_cell.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))

    def rect(name, x1, y1, x2, y2):
        cell.shapes(layer(ly, name)).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via2(xm, ym):
        cut_array(cell, 'TopVia2', xm - 0.45, ym - 0.45, xm + 0.45, ym + 0.45, 0.9, 1.06, 0.0)

    geo = {'labels': labels, 'pitch': pitch, 'side': a, 'dummies': 0}
    # --- core: units, TopVia2 at each centre, Metal5 strips down to the OUT bus --------
    bot_ext = core_bot - M5_OVER - 1.6
    for c in range(nx):
        x = cx(c)
        place(unit, x, core_bot)
        via2(x + a / 2, core_bot + a / 2)
        rect('Metal5', x - M5_OVER, bot_ext, x + a + M5_OVER, core_top + M5_OVER)
        cut_array(cell, 'Via4', x, bot_ext + 0.1, x + a, core_bot - M5_OVER - 0.1, 0.19, 0.29, 0.05)
    out = (cx(0) - M5_OVER, bot_ext + 0.1, cx(nx - 1) + a + M5_OVER, core_bot - M5_OVER - 0.1)
    rect('Metal4', *out)
    geo['out'] = out

    # --- dummy ring, the redundant unit in the middle of the bottom row -----------------
    cc = nx // 2
    ring = [(c, 'bot') for c in range(-1, nx + 1)] + [(c, 'top') for c in range(-1, nx + 1)]
    ring += [(-1, 'left'), (nx, 'right')]
    for c, where in ring:
        x, y = cx(c), row_y.get(where, core_bot)
        if d0_side and where == 'bot' and c == cc:
            b = d0_side
            # centred in the slot, its corner on the kit's 5 nm grid (2.5 nm off for an odd a - b)
            o = math.floor(round((a - b) / 2 / 0.005, 6)) * 0.005
            place(pcell(ly, 'cap_cmim', w=f"{b:g}u", l=f"{b:g}u"), x + o, y + o)
            via2(x + a / 2, y + a / 2)
            # its Metal5 plate joins the centre column's strip (OUT)
            rect('Metal5', x + 0.5, y + o + b + M5_OVER - 0.1, x + a - 0.5, bot_ext + 0.5)
            continue
        place(unit, x, y)
        _tie_dummy(cell, x, y, a, where, rect)
        geo['dummies'] += 1
    f = FRAME_W
    x_left, x_right = cx(-1), cx(nx) + a
    y_bottom, y_top = y0, row_y['top'] + a
    fx1, fx2 = x_left - M5_OVER - 1.0 - f, x_right + M5_OVER + 1.0 + f
    fy1, fy2 = y_bottom - M5_OVER - 1.0 - f, y_top + M5_OVER + 1.0 + f
    rect('Metal5', fx1, fy1, fx2, fy1 + f)
    rect('Metal5', fx1, fy2 - f, fx2, fy2)
    rect('Metal5', fx1, fy1, fx1 + f, fy2)
    rect('Metal5', fx2 - f, fy1, fx2, fy2)
    geo['frame'] = (fx1, fy1, fx2, fy2)

    # --- TopMetal2 risers and TopMetal1 buses of the bit plates ---------------------------
    n_bits = len(counts)
    sides = bus_sides(labels, n_bits, bool(d0_side))
    level = {1: 0, -1: 0}
    geo['bus'] = {}
    for i in sorted(sides):
        s = sides[i]
        k = level[s]
        level[s] += 1
        if s > 0:
            y1 = fy2 + 2.0 + k * BUS_PITCH
        else:
            y1 = fy1 - 2.0 - k * BUS_PITCH - BUS_W
        y2 = y1 + BUS_W
        if i == n_bits:                          # the redundant unit, under the centre column
            xs = [cx(cc) + a / 2]
            rect('TopMetal2', xs[0] - RISER_W / 2, y1, xs[0] + RISER_W / 2, y0 + a)
        else:
            xs = [cx(c) + a / 2 for c in range(nx) if labels[c] == i]
            for xm in xs:
                if s > 0:
                    rect('TopMetal2', xm - RISER_W / 2, core_bot, xm + RISER_W / 2, y2)
                else:
                    rect('TopMetal2', xm - RISER_W / 2, y1, xm + RISER_W / 2, core_top)
        for xm in xs:
            via2(xm, (y1 + y2) / 2)
        bus = (min(xs) - RISER_W / 2 - 1.0, y1, max(xs) + RISER_W / 2 + 1.0, y2)
        rect('TopMetal1', *bus)
        geo['bus'][i] = bus
    ys = [bx[1] for bx in geo['bus'].values()] + [fy1]
    ye = [bx[3] for bx in geo['bus'].values()] + [fy2]
    geo['extent'] = (fx1, min(ys), fx2, max(ye))
    return geo


def bit_names(counts, redundant):
    """Port names of the bit plates, most significant first: B<k> .. B0, the redundant
    unit B0 when there is one."""
    top = len(counts) if redundant else len(counts) - 1
    return [f"B{top - i}" for i in range(len(counts))] + (['B0'] if redundant else [])


def binary_spice(name, counts, a, b, dummies):
    """Subcircuit of the binary array: each bit one cap_cmim line with m = its count, top
    plate (the bit's) first, the redundant unit, every dummy."""
    names = bit_names(counts, b is not None)
    lines = [f".subckt {name} {' '.join(names)} OUT VSS",
             f"* bits of cap_cmim {a:g} um x {a:g} um units, top plate (first terminal) on the "
             f"bit's port, bottom plate on OUT"]
    for i, count in enumerate(counts):
        lines.append(f"XC{names[i][1:]} {names[i]} OUT cap_cmim w={a:g}u l={a:g}u m={count}")
    if b is not None:
        lines.append(f"* redundant unit: cap_cmim {b:g} um x {b:g} um")
        lines.append(f"XC0 B0 OUT cap_cmim w={b:g}u l={b:g}u")
    return '\n'.join(lines + dummy_lines(dummies, a) + ['.ends']) + '\n'


def _build_binary(name, counts, a, b, ly, Cell):
    top = ly.create_cell(name)
    ring_w, margin = 0.6, 1.5
    geo = draw_binary(top, counts, a, b, 0.0, 0.0)
    ex = geo['extent']
    out = geo['out']
    ext1, ext2 = ex[0] - margin, ex[2] + margin
    # OUT leaves on Metal4 to the left, under the dummy column and the frame
    top.shapes(layer(ly, 'Metal4')).insert(box(ext1, out[1], out[0] + 0.1, out[3]))
    rx1, ry1, rx2, ry2 = ext1 - ring_w, ex[1] - margin - ring_w, ext2 + ring_w, ex[3] + margin + ring_w
    guard_ring(top, 'ptap', rx1, ry1, rx2, ry2, ring_w)
    _frame_to_ring(top, geo['frame'], (rx1, ry1, rx2, ry2), ring_w)
    names = bit_names(counts, b is not None)
    ports = []
    for i, pname in enumerate(names):
        label_port(top, ports, pname, 'TopMetal1', *geo['bus'][i])
    label_port(top, ports, 'OUT', 'Metal4', ext1, out[1], ext1 + 1.0, out[3])
    label_port(top, ports, 'VSS', 'Metal1', (rx1 + rx2) / 2 - 1, ry1, (rx1 + rx2) / 2 + 1, ry1 + ring_w)
    order = names + ['OUT', 'VSS']
    ports.sort(key=lambda p: order.index(p.name))
    top.shapes(layer(ly, 'prBoundary')).insert(box(rx1, ry1, rx2, ry2))
    return Cell(name, top, binary_spice(name, counts, a, b, geo['dummies']), ports)
