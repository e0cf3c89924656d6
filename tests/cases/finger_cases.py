"""Small GDS inputs for the finger pattern checker's tests (tests/test_fingers.py).

    python tests/cases/finger_cases.py OUTDIR

writes OUTDIR/NAME.gds for each case below, its top cell named NAME. A case is
drawn by hand, without the kit's PCells: each finger is its own Activ with one
GatPoly finger across it, as the kit's MOS with ng=1, a poly head with a
contact, Metal1 pads over the contacts, and a Metal2 stub from each terminal
to a Metal3 rail per net above its row, labelled by gunwale/cell.py label_port.
A second row is drawn the same way above the first one's rails; Metal4 straps
at the left join each of its rails to the bottom row's. Fingers are 1.4 um
apart.

Wrong cases are made from a good one after it is drawn: a column (a finger
with its stubs; the rails stay) is swapped with another, deleted, copied or
moved by a few nm, as an editor would; in a cell of two rows, a column of one
row only. Runs on any Python with klayout.db and
the project on PYTHONPATH."""
import os
import sys

import klayout.db as db

from gunwale.pdk import layer, box, new_layout, um
from gunwale.cell import label_port

PITCH = 1.4
ACT_W, ACT_H = 1.0, 2.0
GATE_X = (0.435, 0.565)          # L = 0.13 um
SIDES = {'left': 0.2, 'gate': 0.5, 'right': 0.8}
RAIL0, RAIL_STEP, RAIL_H = 3.2, 0.6, 0.3
NETS = {'pair': ['DA', 'DB', 'GA', 'GB', 'S', 'B', 'X'], 'mirror': ['REF', 'OUT', 'S', 'B', 'X']}
# (left side, gate, right side) of a finger; the drain swaps sides from column to column
WIRING = {'pair': {'A': ('DA', 'GA', 'S'), 'B': ('DB', 'GB', 'S'), 'D': ('B', 'B', 'B')},
          'mirror': {'A': ('REF', 'REF', 'S'), 'B': ('OUT', 'REF', 'S'), 'D': ('B', 'B', 'B')}}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(x1, y1, x2, y2))


def square(cell, name, x, y, half):
    rect(cell, name, x - half, y - half, x + half, y + half)


def band_height(kind):
    """The height of one row with its rails above it (um)."""
    return RAIL0 + len(NETS[kind]) * RAIL_STEP + 1.0


def draw(cell, rows, kind, wiring=None, labels=None, label_layer='Metal3'):
    """Rows of letters (bottom first) as fingers wired to rails; `wiring` overrides
    {(row, column): (left, gate, right)}; `labels` the nets that get a label (all but X)."""
    nets = NETS[kind]
    band = band_height(kind)
    ncols = max(len(r) for r in rows)
    xl, xr = -2 * PITCH - len(nets) * RAIL_STEP, (ncols + 2) * PITCH
    rail_y = {}
    for r in range(len(rows)):
        for i, n in enumerate(nets):
            y = r * band + RAIL0 + i * RAIL_STEP
            rail_y[r, n] = y
            rect(cell, 'Metal3', xl, y, xr, y + RAIL_H)
    # the rails of the rows above joined to the bottom row's by Metal4
    for i, n in enumerate(nets):
        if len(rows) > 1:
            x = xl + 0.5 + i * RAIL_STEP
            rect(cell, 'Metal4', x, rail_y[0, n], x + 0.3, rail_y[len(rows) - 1, n] + RAIL_H)
            for r in range(len(rows)):
                rect(cell, 'Via3', x + 0.05, rail_y[r, n] + 0.05, x + 0.25, rail_y[r, n] + 0.25)
    ports = []
    for n in (labels if labels is not None else [n for n in nets if n != 'X']):
        y = rail_y[0, n]
        label_port(cell, ports, n, label_layer, xl, y, xl + 0.3, y + RAIL_H)
        if label_layer != 'Metal3':   # the label's metal joined to the rail
            rect(cell, label_layer, xl, y, xl + 0.3, y + RAIL_H)
            rect(cell, 'Via3', xl + 0.05, y + 0.05, xl + 0.25, y + 0.25)
    for r, letters in enumerate(rows):
        y0 = r * band
        for c, letter in enumerate(letters):
            x = c * PITCH
            left, gate, right = (wiring or {}).get((r, c), WIRING[kind][letter])
            if c % 2:
                left, right = right, left
            rect(cell, 'Activ', x, y0, x + ACT_W, y0 + ACT_H)
            head = y0 + ACT_H + 0.45
            rect(cell, 'GatPoly', x + GATE_X[0], y0 - 0.18, x + GATE_X[1], head)
            square(cell, 'GatPoly', x + 0.5, head, 0.15)
            for net, side, y in ((left, 'left', y0 + ACT_H / 2), (gate, 'gate', head),
                                 (right, 'right', y0 + ACT_H / 2)):
                xs = x + SIDES[side]
                square(cell, 'Cont', xs, y, 0.08)
                square(cell, 'Metal1', xs, y, 0.13)
                square(cell, 'Via1', xs, y, 0.095)
                yr = rail_y[r, net] + RAIL_H / 2
                rect(cell, 'Metal2', xs - 0.1, y - 0.1, xs + 0.1, yr + 0.1)
                square(cell, 'Via2', xs, yr, 0.095)
    return ports


# --- edits of a drawn cell, flattened: a finger's column is every shape that lies within
# half a pitch of its channel in x and, in y, in the run of overlapping shapes that holds
# the channel (so in a cell of two rows, one row's part). Rails and tracks run past it and stay.


class Columns:
    def __init__(self, cell):
        cell.flatten(-1, True)
        self.cell = cell
        ly = cell.layout()
        ch = (db.Region(cell.begin_shapes_rec(layer(ly, 'Activ')))
              & db.Region(cell.begin_shapes_rec(layer(ly, 'GatPoly')))).merged()
        boxes = sorted((p.bbox() for p in ch.each()), key=lambda b: (b.center().y, b.left))
        self.rows = []
        for b in boxes:
            if not self.rows or b.bottom >= max(x.top for x in self.rows[-1]):
                self.rows.append([])
            self.rows[-1].append(b)
        for row in self.rows:
            row.sort(key=lambda b: b.left)

    def shapes(self, r, i):
        row = self.rows[r]
        i %= len(row)
        xc = row[i].center().x
        gaps = [abs(row[j].center().x - xc) for j in (i - 1, i + 1) if 0 <= j < len(row)]
        half = min(gaps) // 2
        cand = []
        for li in self.cell.layout().layer_indexes():
            for s in self.cell.shapes(li).each():
                b = s.bbox()
                if not s.is_text() and b.left >= xc - half and b.right <= xc + half:
                    cand.append(s)
        # the run of overlapping y ranges that holds the channel
        lo, hi = row[i].bottom, row[i].top
        grown = True
        while grown:
            grown = False
            for s in cand:
                b = s.bbox()
                if b.bottom <= hi and b.top >= lo and (b.bottom < lo or b.top > hi):
                    lo, hi, grown = min(lo, b.bottom), max(hi, b.top), True
        return [s for s in cand if s.bbox().bottom >= lo and s.bbox().top <= hi]

    def dx(self, r, i, j):
        row = self.rows[r]
        return row[j % len(row)].center().x - row[i % len(row)].center().x

    def swap(self, r, i, j):
        a, b, d = self.shapes(r, i), self.shapes(r, j), self.dx(r, i, j)
        for s in a:
            s.transform(db.Trans(d, 0))
        for s in b:
            s.transform(db.Trans(-d, 0))

    def delete(self, r, i):
        for s in self.shapes(r, i):
            s.delete()

    def move(self, r, i, dx_um):
        for s in self.shapes(r, i):
            s.transform(db.Trans(um(dx_um), 0))

    def copy(self, r, i, j):
        """Finger i drawn again where finger j is, after j is deleted."""
        a, d = self.shapes(r, i), self.dx(r, i, j)
        self.delete(r, j)
        for s in a:
            self.cell.shapes(s.layer).insert(s.polygon.moved(d, 0))

    def insert_right(self, r, i, j):
        """Finger i drawn again at finger j's place, j and the fingers right of it one pitch on."""
        a, d, pitch = self.shapes(r, i), self.dx(r, i, j), self.dx(r, j - 1, j)
        for k in range(len(self.rows[r]) - 1, j - 1, -1):
            for s in self.shapes(r, k):
                s.transform(db.Trans(pitch, 0))
        for s in a:
            self.cell.shapes(s.layer).insert(s.polygon.moved(d, 0))


def edit(src, cell_name, dst, op, *args):
    """A copy of a GDS with one edit of Columns (op: 'swap', 'delete', 'move', 'copy',
    'insert_right') on the named cell, written flat to dst."""
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(cell_name)
    getattr(Columns(cell), op)(*args)
    ly.write(dst)


IC4 = 'D' + 'AB' * 4 + 'D'
CC2 = 'DABBAD'
CC4 = ['DABBAD', 'DBAABD']
CC6 = ['DABBAABD', 'DBAABBAD']
M14 = 'DBBABBD'

# name: (kind, rows, {options}); options: wiring, labels, label_layer, edit (a Columns call:
# name, row, finger indices counted from the left, dummies included)
CASES = {
    # drawn as asked
    'pair_ic': ('pair', [IC4], {}),
    'pair_ic_n1': ('pair', ['DABD'], {}),
    'pair_ic_two_dummies': ('pair', ['DD' + 'AB' * 2 + 'DD'], {}),
    'pair_ic_labels_metal4': ('pair', [IC4], {'label_layer': 'Metal4'}),
    'pair_cc2': ('pair', [CC2], {}),
    'pair_cc4': ('pair', CC4, {}),
    'pair_cc6': ('pair', CC6, {}),
    'pair_cc3_one_row': ('pair', ['DABBAABD'], {}),      # odd: no one-row common centroid
    'mirror_1to4': ('mirror', [M14], {}),
    'mirror_1to4_n2': ('mirror', ['D' + 'BBABB' * 2 + 'D'], {}),
    'mirror_1to1_ic': ('mirror', ['DABABD'], {}),
    'mirror_1to1_cc': ('mirror', [CC2], {}),
    # the other order of each pattern
    'pair_ic_b_first': ('pair', ['D' + 'BA' * 4 + 'D'], {}),
    'pair_cc2_b_first': ('pair', ['DBAABD'], {}),
    'pair_cc4_rows_swapped': ('pair', CC4[::-1], {}),
    'mirror_1to4_a_off_centre': ('mirror', ['DBABBBD'], {}),
    # edits of a good one
    'pair_ic_swapped': ('pair', [IC4], {'edit': ('swap', 0, 3, 4)}),
    'pair_cc2_swapped': ('pair', [CC2], {'edit': ('swap', 0, 1, 2)}),
    'pair_cc4_top_row_swapped': ('pair', CC4, {'edit': ('swap', 1, 1, 2)}),
    'mirror_1to4_swapped': ('mirror', [M14], {'edit': ('swap', 0, 2, 3)}),
    'pair_ic_no_left_dummy': ('pair', [IC4], {'edit': ('delete', 0, 0)}),
    'pair_ic_no_right_dummy': ('pair', [IC4], {'edit': ('delete', 0, 9)}),
    'pair_ic_two_dummies_one_gone': ('pair', ['DD' + 'AB' * 2 + 'DD'], {'edit': ('delete', 0, 7)}),
    'pair_cc4_top_dummy_gone': ('pair', CC4, {'edit': ('delete', 1, 5)}),
    'mirror_1to4_no_dummy': ('mirror', [M14], {'edit': ('delete', 0, 6)}),
    'pair_ic_extra_a': ('pair', [IC4], {'edit': ('insert_right', 0, 1, 9)}),
    'pair_cc2_extra_a': ('pair', [CC2], {'edit': ('insert_right', 0, 4, 5)}),
    'mirror_1to4_extra_a': ('mirror', [M14], {'edit': ('insert_right', 0, 3, 6)}),
    'pair_ic_extra_dummy_inside': ('pair', [IC4], {'edit': ('insert_right', 0, 0, 5)}),
    # centroids: one finger moved; its device's mean moves by a quarter of it in ABBA over
    # BAAB (n = 4), by half of it in ABAB (n = 2), all of it in BBABB
    'pair_cc4_a_right_4nm': ('pair', CC4, {'edit': ('move', 0, 4, 0.004)}),
    'pair_cc4_a_right_5nm': ('pair', CC4, {'edit': ('move', 0, 4, 0.005)}),
    'pair_cc4_b_left_4nm': ('pair', CC4, {'edit': ('move', 1, 1, -0.004)}),
    'pair_cc4_b_left_5nm': ('pair', CC4, {'edit': ('move', 1, 1, -0.005)}),
    'pair_ic2_a_left_2nm': ('pair', ['DABABD'], {'edit': ('move', 0, 3, -0.002)}),
    'pair_ic2_a_left_3nm': ('pair', ['DABABD'], {'edit': ('move', 0, 3, -0.003)}),
    'pair_ic2_a_right_2nm': ('pair', ['DABABD'], {'edit': ('move', 0, 3, 0.002)}),
    'pair_ic2_a_right_3nm': ('pair', ['DABABD'], {'edit': ('move', 0, 3, 0.003)}),
    'mirror_1to4_a_right_1nm': ('mirror', [M14], {'edit': ('move', 0, 3, 0.001)}),
    'mirror_1to4_a_right_2nm': ('mirror', [M14], {'edit': ('move', 0, 3, 0.002)}),
    # wiring that makes a finger no device's
    'pair_ic_gate_crossed': ('pair', [IC4], {'wiring': {(0, 3): ('DA', 'GB', 'S')}}),
    'pair_ic_source_on_db': ('pair', [IC4], {'wiring': {(0, 3): ('DA', 'GA', 'DB')}}),
    'pair_ic_drain_unlabelled': ('pair', [IC4], {'wiring': {(0, 3): ('X', 'GA', 'S')}}),
    'pair_ic_dummy_gate_on_s': ('pair', [IC4], {'wiring': {(0, 0): ('B', 'S', 'B')}}),
    'pair_ic_dummy_side_unlabelled': ('pair', [IC4], {'wiring': {(0, 9): ('B', 'B', 'X')}}),
    'mirror_1to4_gate_on_out': ('mirror', [M14], {'wiring': {(0, 3): ('REF', 'OUT', 'S')}}),
    'mirror_1to4_drain_on_both': ('mirror', [M14], {'wiring': {(0, 3): ('REF', 'REF', 'OUT')}}),
    # inputs that cannot be judged
    'pair_no_s_label': ('pair', [IC4], {'labels': ['DA', 'DB', 'GA', 'GB', 'B']}),
    'no_labels': ('pair', [IC4], {'labels': []}),
}


def write(ly, cell, out, name):
    ly.write(os.path.join(out, name + '.gds'))


def build(out):
    for name, (kind, rows, opts) in CASES.items():
        ly = new_layout()
        cell = ly.create_cell(name)
        draw(cell, rows, kind, opts.get('wiring'), opts.get('labels'), opts.get('label_layer', 'Metal3'))
        if opts.get('edit'):
            op, *args = opts['edit']
            getattr(Columns(cell), op)(*args)
        write(ly, cell, out, name)

    # the pair drawn in a subcell, placed turned and moved: the check flattens
    ly = new_layout()
    inner = ly.create_cell('pair_inner')
    draw(inner, [IC4], 'pair')
    top = ly.create_cell('pair_ic_in_subcell')
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Trans.M0, um(50), um(20))))
    write(ly, top, out, 'pair_ic_in_subcell')

    # a label whose point lies off its metal
    ly = new_layout()
    cell = ly.create_cell('label_off_metal')
    draw(cell, [IC4], 'pair', labels=['DA', 'DB', 'GA', 'GB', 'B'])
    cell.shapes(layer(ly, 'Metal3.text')).insert(db.Text('S', db.Trans(um(-10), um(-10))))
    write(ly, cell, out, 'label_off_metal')

    # a pair and mirror's labels both; a cell of metal only, without fingers
    ly = new_layout()
    cell = ly.create_cell('pair_and_mirror_labels')
    draw(cell, [IC4], 'pair')
    label_port(cell, [], 'REF', 'Metal3', -2.8, RAIL0, -2.5, RAIL0 + RAIL_H)
    write(ly, cell, out, 'pair_and_mirror_labels')
    ly = new_layout()
    cell = ly.create_cell('no_fingers')
    rect(cell, 'Metal3', 0, 0, 10, 0.3)
    label_port(cell, [], 'DA', 'Metal3', 0, 0, 0.3, 0.3)
    write(ly, cell, out, 'no_fingers')

    # the pair with DA and DB joined by a Metal4 strap
    ly = new_layout()
    cell = ly.create_cell('pair_ic_da_db_short')
    draw(cell, [IC4], 'pair')
    x = 15.0
    rect(cell, 'Metal4', x, RAIL0, x + 0.3, RAIL0 + RAIL_STEP + RAIL_H)
    for y in (RAIL0, RAIL0 + RAIL_STEP):
        rect(cell, 'Via3', x + 0.05, y + 0.05, x + 0.25, y + 0.25)
    write(ly, cell, out, 'pair_ic_da_db_short')

    # files that are no GDS
    good = open(os.path.join(out, 'pair_ic.gds'), 'rb').read()
    with open(os.path.join(out, 'garbled.gds'), 'wb') as f:
        f.write(b'this is no GDSII stream\n' * 4)
    with open(os.path.join(out, 'zero_bytes.gds'), 'wb'):
        pass
    with open(os.path.join(out, 'truncated.gds'), 'wb') as f:
        f.write(good[:len(good) // 2])


if __name__ == '__main__':
    if len(sys.argv) != 2:
        raise SystemExit('usage: python tests/cases/finger_cases.py OUTDIR')
    os.makedirs(sys.argv[1], exist_ok=True)
    build(sys.argv[1])
