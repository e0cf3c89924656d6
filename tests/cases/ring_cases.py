"""Small GDS inputs for the ring checker's tests (tests/test_ringcheck.py).

    python tests/cases/ring_cases.py OUTDIR

writes OUTDIR/NAME.gds for each case below, its top cell named NAME. Clean rings
are drawn by the library's own guard_ring; broken ones are drawn from it and
cut. Runs on any Python with klayout.db and the project on PYTHONPATH."""
import os
import random
import sys

import klayout.db as db

from gunwale.pdk import layer, box, new_layout
from gunwale.primitives.rings import guard_ring, RING_WIDTH

W = RING_WIDTH
NMOS = (0.0, 0.0, 4.0, 2.0)        # hv device Activ (um); the gate crosses it at x 1.8 to 2.25


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(x1, y1, x2, y2))


def hv_mos(cell, kind, dx=0.0, dy=0.0):
    """An hv nmos or pmos (Activ, GatPoly across it, ThickGateOx; pmos: pSD and NWell)."""
    x1, y1, x2, y2 = NMOS[0] + dx, NMOS[1] + dy, NMOS[2] + dx, NMOS[3] + dy
    rect(cell, 'Activ', x1, y1, x2, y2)
    rect(cell, 'GatPoly', x1 + 1.8, y1 - 0.3, x1 + 2.25, y2 + 0.3)
    rect(cell, 'ThickGateOx', x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    if kind == 'pmos':
        rect(cell, 'pSD', x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        rect(cell, 'NWell', x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0)
    return x1, y1, x2, y2


def lv_nmos(cell, dx=0.0, dy=0.0):
    """A thin-oxide nmos: gate over Activ, no ThickGateOx, so not an hv device."""
    rect(cell, 'Activ', dx, dy, dx + 2.0, dy + 1.0)
    rect(cell, 'GatPoly', dx + 0.9, dy - 0.2, dx + 1.03, dy + 1.2)


def mim_units(cell, x0, y0, nx, ny, size=8.0, gap=2.0):
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + gap), y0 + j * (size + gap)
            rect(cell, 'MIM', x, y, x + size, y + size)
    return x0, y0, x0 + nx * size + (nx - 1) * gap, y0 + ny * size + (ny - 1) * gap


def ring_around(cell, kind, b, left=2.0, bottom=2.0, right=2.0, top=2.0):
    """A library guard ring whose inner edge lies the given distances (um) from box b."""
    x1, y1, x2, y2 = b
    guard_ring(cell, kind, x1 - left - W, y1 - bottom - W, x2 + right + W, y2 + top + W, W)


def cut(cell, names, x1, y1, x2, y2):
    """Remove a box from each named layer of the cell."""
    ly = cell.layout()
    for name in names:
        shapes = cell.shapes(layer(ly, name))
        reg = db.Region(shapes) - db.Region(box(x1, y1, x2, y2))
        shapes.clear()
        shapes.insert(reg)


def ntap_frame_ring(cell, b, d=2.0):
    """An n-tap ring whose NWell is a frame only, so the device inside stays in the substrate."""
    x1, y1, x2, y2 = b[0] - d - W, b[1] - d - W, b[2] + d + W, b[3] + d + W
    for name in ('Activ', 'Metal1'):
        rect(cell, name, x1, y1, x2, y1 + W)
        rect(cell, name, x1, y2 - W, x2, y2)
        rect(cell, name, x1, y1 + W, x1 + W, y2 - W)
        rect(cell, name, x2 - W, y1 + W, x2, y2 - W)
    n = 0.31
    reg = db.Region(box(x1 - n, y1 - n, x2 + n, y2 + n)) - db.Region(box(x1 + W + n, y1 + W + n, x2 - W - n, y2 - W - n))
    cell.shapes(layer(cell.layout(), 'NWell')).insert(reg)
    for cx in (x1 + W / 2, x2 - W / 2):
        rect(cell, 'Cont', cx - 0.08, (y1 + y2) / 2 - 0.08, cx + 0.08, (y1 + y2) / 2 + 0.08)


# each case: name -> draw(layout, top cell)
def c_nmos_ptap(ly, top):
    ring_around(top, 'ptap', hv_mos(top, 'nmos'))


def c_pmos_ntap(ly, top):
    ring_around(top, 'nwell', hv_mos(top, 'pmos'))


def c_pmos_ntap_in_ptap(ly, top):
    """As the hv_switch cell: pmos in an n-tap ring, that ring inside an outer p-tap ring."""
    b = hv_mos(top, 'pmos')
    ring_around(top, 'nwell', b)
    ring_around(top, 'ptap', b, 5.0, 5.0, 5.0, 5.0)


def c_nmos_ptap_gap(ly, top):
    """A 1 um gap through the right side of the ring, in every layer."""
    b = hv_mos(top, 'nmos')
    ring_around(top, 'ptap', b)
    cut(top, ('Activ', 'Metal1', 'pSD', 'Cont'), b[2] + 1.0, 0.5, b[2] + 4.0, 1.5)


def c_nmos_ptap_gap_metal1(ly, top):
    """The ring's Activ closed, its Metal1 cut on the left side."""
    b = hv_mos(top, 'nmos')
    ring_around(top, 'ptap', b)
    cut(top, ('Metal1',), b[0] - 4.0, 0.5, b[0] - 1.0, 1.5)


def c_nmos_ptap_corner_touch(ly, top):
    """Ring sides that meet only at a corner point do not close it."""
    b = hv_mos(top, 'nmos')
    x1, y1, x2, y2 = b[0] - 2 - W, b[1] - 2 - W, b[2] + 2 + W, b[3] + 2 + W
    for name in ('Activ', 'Metal1'):
        rect(top, name, x1, y1, x2 - W, y1 + W)         # bottom, stops short of the right side
        rect(top, name, x2 - W, y1 + W, x2, y2)          # right side, from the bottom's corner up
        rect(top, name, x1, y2 - W, x2 - W, y2)
        rect(top, name, x1, y1 + W, x1 + W, y2 - W)
    rect(top, 'pSD', x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    rect(top, 'Cont', x1 + 0.22, y1 + 0.22, x1 + 0.38, y1 + 0.38)


def c_nmos_ptap_no_contacts(ly, top):
    """Activ and Metal1 closed but no contact on the ring: not tied, so not a ring."""
    b = hv_mos(top, 'nmos')
    ring_around(top, 'ptap', b)
    top.shapes(layer(ly, 'Cont')).clear()


def c_nmos_ntap(ly, top):
    ntap_frame_ring(top, hv_mos(top, 'nmos'))


def c_pmos_ptap(ly, top):
    ring_around(top, 'ptap', hv_mos(top, 'pmos'))


def c_nmos_none(ly, top):
    hv_mos(top, 'nmos')


def c_nmos_ptap_20p01_right(ly, top):
    ring_around(top, 'ptap', hv_mos(top, 'nmos'), right=20.01)


def c_nmos_ptap_20p01_top(ly, top):
    ring_around(top, 'ptap', hv_mos(top, 'nmos'), top=20.01)


def c_nmos_ptap_20_right(ly, top):
    ring_around(top, 'ptap', hv_mos(top, 'nmos'), right=20.0)


def c_nmos_ptap_19p99_right(ly, top):
    ring_around(top, 'ptap', hv_mos(top, 'nmos'), right=19.99)


def c_two_nmos_ringed_first(ly, top):
    """Ringed device left and drawn first; the bare one at x 40."""
    ring_around(top, 'ptap', hv_mos(top, 'nmos'))
    hv_mos(top, 'nmos', dx=40.0)


def c_two_nmos_bare_first(ly, top):
    """Bare device left and drawn first; the ringed one at x 40."""
    hv_mos(top, 'nmos')
    ring_around(top, 'ptap', hv_mos(top, 'nmos', dx=40.0))


def c_mim_array_ptap(ly, top):
    ring_around(top, 'ptap', mim_units(top, 0.0, 0.0, 3, 2))


def c_mim_array_none(ly, top):
    mim_units(top, 0.0, 0.0, 3, 2)


def c_mim_groups(ly, top):
    """MIMs 5 um apart are one array, 5.01 um apart two: arrays of 2 and of 1, no rings."""
    rect(top, 'MIM', 0.0, 0.0, 8.0, 8.0)
    rect(top, 'MIM', 13.0, 0.0, 21.0, 8.0)
    rect(top, 'MIM', 26.01, 0.0, 34.01, 8.0)


def c_hier(ly, top):
    """The device in a subcell `hier_dev`, its ring in the top cell."""
    sub = ly.create_cell('hier_dev')
    b = hv_mos(sub, 'nmos')
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Point(10000, 10000))))
    ring_around(top, 'ptap', (b[0] + 10, b[1] + 10, b[2] + 10, b[3] + 10))


def c_no_device(ly, top):
    """A p-tap ring around a thin-oxide nmos: nothing the checker looks for."""
    lv_nmos(top)
    ring_around(top, 'ptap', (0.0, 0.0, 2.0, 1.0))


CASES = {k[2:]: v for k, v in list(globals().items()) if k.startswith('c_')}


def write_all(out):
    os.makedirs(out, exist_ok=True)
    for name, draw in CASES.items():
        ly = new_layout()
        draw(ly, ly.create_cell(name))
        ly.write(os.path.join(out, name + '.gds'))
    # a GDS with no cell at all
    new_layout().write(os.path.join(out, 'empty.gds'))
    # unreadable: random bytes, an empty file, a stream cut in half
    rnd = random.Random(1)
    with open(os.path.join(out, 'garbled.gds'), 'wb') as f:
        f.write(bytes(rnd.randrange(256) for _ in range(2000)))
    open(os.path.join(out, 'zero_bytes.gds'), 'wb').close()
    with open(os.path.join(out, 'nmos_ptap.gds'), 'rb') as f:
        whole = f.read()
    with open(os.path.join(out, 'truncated.gds'), 'wb') as f:
        f.write(whole[:len(whole) // 2])
    return sorted(CASES) + ['empty', 'garbled', 'zero_bytes', 'truncated']


if __name__ == '__main__':
    if len(sys.argv) != 2:
        sys.exit("usage: python tests/cases/ring_cases.py OUTDIR")
    names = write_all(sys.argv[1])
    print(f"ring_cases: {len(names)} files in {sys.argv[1]}")
