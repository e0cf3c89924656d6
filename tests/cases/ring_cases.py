"""Small GDS inputs for the ring checker's tests (tests/test_ringcheck.py).

    python tests/cases/ring_cases.py OUTDIR

writes OUTDIR/NAME.gds for each case below, its top cell named NAME. Clean rings
are drawn by the library's own guard_ring; broken ones are drawn from it and
cut. The isolated hv nmos's isolbox is drawn by hand with the layers and edges
of the kit's isolbox PCell (cont_ring 'O'), so the cases run without the kit.
Runs on any Python with klayout.db and the project on PYTHONPATH."""
import os
import random
import sys

import klayout.db as db

from gunwale.pdk import layer, box, new_layout
from gunwale.primitives.rings import guard_ring, RING_WIDTH
from gunwale.primitives.vias import contact_row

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


ISO_NWF1 = 0.62        # p-tap ring's outer edge to the NWell ring's inner edge (NW.f1), as the isolbox study
ISO_WELL = 1.05        # the isolbox's NWell ring width
ISO_NBL_UNDER = 0.65   # nBuLay under the NWell ring: the isolbox draws it 0.4 um inside the ring's outer edge
ISO_OUTER_SPACE = 0.3  # NWell ring to the substrate p-tap ring outside it


def frame_region(x1, y1, x2, y2, w):
    return db.Region(box(x1, y1, x2, y2)) - db.Region(box(x1 + w, y1 + w, x2 - w, y2 - w))


def isolbox(cell, hole, nwell=True, ntap=True, nbulay=True, nbl_under=ISO_NBL_UNDER, nbl_box=None):
    """The kit's isolbox drawn by hand (cont_ring 'O'): an NWell ring whose inner edge is the
    hole (um), nBuLay reaching nbl_under under it (or over nbl_box), an n+ Activ ring
    0.24 um inside the NWell's edges and a contacted Metal1 ring 0.28 um wide on it."""
    ly = cell.layout()
    x1, y1, x2, y2 = hole
    r = ISO_WELL
    if nwell:
        cell.shapes(layer(ly, 'NWell')).insert(frame_region(x1 - r, y1 - r, x2 + r, y2 + r, r))
    if nbulay:
        nb = nbl_box or (x1 - nbl_under, y1 - nbl_under, x2 + nbl_under, y2 + nbl_under)
        rect(cell, 'nBuLay', *nb)
    if ntap:
        a = 0.24
        cell.shapes(layer(ly, 'Activ')).insert(
            frame_region(x1 - r + a, y1 - r + a, x2 + r - a, y2 + r - a, r - 2 * a))
        m1, wm = 0.40, 0.28            # Metal1 from 0.40 to 0.68 um outside the hole
        mx1, my1, mx2, my2 = x1 - m1 - wm, y1 - m1 - wm, x2 + m1 + wm, y2 + m1 + wm
        cell.shapes(layer(ly, 'Metal1')).insert(frame_region(mx1, my1, mx2, my2, wm))
        contact_row(cell, mx1, my1, mx2, my1 + wm, enc=0.06)
        contact_row(cell, mx1, my2 - wm, mx2, my2, enc=0.06)
        contact_row(cell, mx1, my1 + wm + 0.2, mx1 + wm, my2 - wm - 0.2, enc=0.06)
        contact_row(cell, mx2 - wm, my1 + wm + 0.2, mx2, my2 - wm - 0.2, enc=0.06)


def iso_nmos(cell, dx=0.0, ptap=True, outer=True, gaps=(2.0, 2.0, 2.0, 2.0), **box_parts):
    """An isolated hv nmos: the device, its p-tap ring at `gaps` (left, bottom, right, top),
    an isolbox 0.62 um outside that ring and a substrate p-tap ring 0.3 um outside the
    NWell. Returns (device box, isolbox hole)."""
    b = hv_mos(cell, 'nmos', dx=dx)
    gl, gb, gr, gt = gaps
    if ptap:
        ring_around(cell, 'ptap', b, gl, gb, gr, gt)
    d = W + ISO_NWF1
    hole = (b[0] - gl - d, b[1] - gb - d, b[2] + gr + d, b[3] + gt + d)
    isolbox(cell, hole, **box_parts)
    if outer:
        o = d + ISO_WELL + ISO_OUTER_SPACE
        ring_around(cell, 'ptap', b, gl + o, gb + o, gr + o, gt + o)
    return b, hole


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


def c_iso_nmos(ly, top):
    """The isolated hv nmos as the hv_switch nmos cell draws it: p-tap ring, isolbox, substrate ring."""
    iso_nmos(top)


def c_iso_nmos_no_outer_ring(ly, top):
    """The substrate p-tap ring outside the isolbox is not asked for."""
    iso_nmos(top, outer=False)


def c_iso_nmos_ptap_gap(ly, top):
    """A 1 um gap through the right side of the inner p-tap ring; the substrate ring stays."""
    b, hole = iso_nmos(top)
    cut(top, ('Activ', 'Metal1', 'pSD', 'Cont'), b[2] + 1.0, 0.5, hole[2] - 0.4, 1.5)


def c_iso_nmos_no_ptap(ly, top):
    """No p-tap ring at all, inside or outside the isolbox."""
    iso_nmos(top, ptap=False, outer=False)


def c_iso_nmos_ptap_20_right(ly, top):
    iso_nmos(top, gaps=(2.0, 2.0, 20.0, 2.0))


def c_iso_nmos_ptap_20p01_right(ly, top):
    iso_nmos(top, gaps=(2.0, 2.0, 20.01, 2.0))


def c_iso_nmos_nwell_gap(ly, top):
    """A 1 um gap through the right side of the NWell ring, NWell only."""
    b, hole = iso_nmos(top)
    cut(top, ('NWell',), hole[2] - 0.2, 0.5, hole[2] + ISO_WELL + 0.2, 1.5)


def c_iso_nmos_no_nwell_ring(ly, top):
    """nBuLay under a device in its p-tap ring, but no NWell ring and no n-tap ring."""
    iso_nmos(top, nwell=False, ntap=False)


def c_iso_nmos_ntap_gap_metal1(ly, top):
    """The n-tap ring's Metal1 cut on the left side of the NWell ring."""
    b, hole = iso_nmos(top)
    cut(top, ('Metal1',), hole[0] - 0.9, 0.5, hole[0] - 0.3, 1.5)


def c_iso_nmos_no_nbulay(ly, top):
    """p-tap ring inside a closed NWell ring with its n-tap, no nBuLay: drawn as isolated."""
    iso_nmos(top, nbulay=False)


def c_iso_nmos_nbulay_left_half(ly, top):
    """nBuLay under the left half of the p-well only, the channel in part."""
    b, hole = iso_nmos(top, nbulay=False)
    rect(top, 'nBuLay', hole[0] - ISO_NBL_UNDER, hole[1] - ISO_NBL_UNDER, 2.0, hole[3] + ISO_NBL_UNDER)


def c_iso_nmos_nbulay_off_channel(ly, top):
    """nBuLay under the right part of the p-well only, not under the channel."""
    b, hole = iso_nmos(top, nbulay=False)
    rect(top, 'nBuLay', 3.0, hole[1] - ISO_NBL_UNDER, hole[2] + ISO_NBL_UNDER, hole[3] + ISO_NBL_UNDER)


def c_iso_nmos_nbulay_0p01_short_right(ly, top):
    """nBuLay stops 0.01 um inside the p-well's right edge."""
    d = W + ISO_NWF1 + 2.0
    u = ISO_NBL_UNDER
    iso_nmos(top, nbl_box=(NMOS[0] - d - u, NMOS[1] - d - u, NMOS[2] + d - 0.01, NMOS[3] + d + u))


def c_iso_nmos_nbulay_at_well_edge(ly, top):
    """nBuLay exactly over the p-well: its edges meet the NWell ring's inner edge, no overlap."""
    iso_nmos(top, nbl_under=0.0)


def c_iso_nmos_nbulay_0p01_under(ly, top):
    """nBuLay reaching 0.01 um under the NWell ring: well and buried layer meet."""
    iso_nmos(top, nbl_under=0.01)


def c_nmos_nwell_over_nbulay(ly, top):
    """An hv gate over Activ in NWell over nBuLay, no pSD, in a p-tap ring: the SVaricap's layers."""
    b = hv_mos(top, 'nmos')
    rect(top, 'NWell', b[0] - 1.0, b[1] - 1.0, b[2] + 1.0, b[3] + 1.0)
    rect(top, 'nBuLay', b[0] - 0.8, b[1] - 0.8, b[2] + 0.8, b[3] + 0.8)
    ring_around(top, 'ptap', b)


def c_nmos_nwell_ring_inside_ptap(ly, top):
    """A substrate nmos with an NWell ring between it and its p-tap ring, no nBuLay: not isolated."""
    b = hv_mos(top, 'nmos')
    top.shapes(layer(ly, 'NWell')).insert(frame_region(b[0] - 2.5, b[1] - 2.5, b[2] + 2.5, b[3] + 2.5, 1.05))
    ring_around(top, 'ptap', b, 4.0, 4.0, 4.0, 4.0)


def c_two_iso_left_no_nwell(ly, top):
    """Two isolated devices; the left one, drawn first, has no NWell ring."""
    iso_nmos(top, nwell=False, ntap=False)
    iso_nmos(top, dx=40.0)


def c_two_iso_right_no_nwell(ly, top):
    """Two isolated devices; the right one, drawn last, has no NWell ring."""
    iso_nmos(top)
    iso_nmos(top, dx=40.0, nwell=False, ntap=False)


def big_nwell_ring(cell):
    """An NWell ring 1 um outside the substrate p-tap ring of iso_nmos, no nBuLay of its own."""
    e = 2.0 + W + ISO_NWF1 + ISO_WELL + ISO_OUTER_SPACE + W + 1.0 + ISO_WELL
    cell.shapes(layer(cell.layout(), 'NWell')).insert(
        frame_region(NMOS[0] - e, NMOS[1] - e, NMOS[2] + e, NMOS[3] + e, ISO_WELL))


def c_iso_nmos_in_big_nwell_ring_drawn_last(ly, top):
    """The isolbox's hole, not the larger one around it, is the device's p-well."""
    iso_nmos(top)
    big_nwell_ring(top)


def c_iso_nmos_in_big_nwell_ring_drawn_first(ly, top):
    big_nwell_ring(top)
    iso_nmos(top)


def rppd_units(cell, x0, y0, n, w=4.0, l=20.0, gap=1.0, nsd=False):
    """n straight poly resistor units side by side, as the kit's rppd PCell draws them: a
    PolyRes body between GatPoly heads, pSD and SalBlock over the body (nSD too: not rppd)."""
    for i in range(n):
        x = x0 + i * (w + gap)
        rect(cell, 'PolyRes', x, y0, x + w, y0 + l)
        rect(cell, 'GatPoly', x, y0 - 0.43, x + w, y0)
        rect(cell, 'GatPoly', x, y0 + l, x + w, y0 + l + 0.43)
        rect(cell, 'SalBlock', x - 0.2, y0, x + w + 0.2, y0 + l)
        rect(cell, 'pSD', x - 0.18, y0 - 0.61, x + w + 0.18, y0 + l + 0.61)
        if nsd:
            rect(cell, 'nSD', x - 0.18, y0, x + w + 0.18, y0 + l)
    return x0, y0, x0 + n * w + (n - 1) * gap, y0 + l


def c_rppd_string_ptap(ly, top):
    ring_around(top, 'ptap', rppd_units(top, 0.0, 0.0, 4))


def c_rppd_string_none(ly, top):
    rppd_units(top, 0.0, 0.0, 4)


def c_rppd_string_ptap_gap(ly, top):
    ring_around(top, 'ptap', rppd_units(top, 0.0, 0.0, 4))
    cut(top, ['Activ', 'Metal1'], 8.0, -3.0, 9.0, -2.0)      # a gap in the bottom side


def c_rppd_string_ntap(ly, top):
    ring_around(top, 'nwell', rppd_units(top, 0.0, 0.0, 4))


def c_rppd_string_ptap_20p01_right(ly, top):
    ring_around(top, 'ptap', rppd_units(top, 0.0, 0.0, 4), right=20.01)


def c_rhigh_string_none(ly, top):
    rppd_units(top, 0.0, 0.0, 2, nsd=True)


def c_rppd_groups(ly, top):
    """Bodies 5 um apart are one string, 5.01 um apart two: strings of 2 and of 1, no rings."""
    rppd_units(top, 0.0, 0.0, 2, gap=5.0)
    rppd_units(top, 18.01, 0.0, 1)


def c_two_rppd_ringed_first(ly, top):
    ring_around(top, 'ptap', rppd_units(top, 0.0, 0.0, 2))
    rppd_units(top, 40.0, 0.0, 2)


def c_two_rppd_bare_first(ly, top):
    rppd_units(top, 0.0, 0.0, 2)
    ring_around(top, 'ptap', rppd_units(top, 40.0, 0.0, 2))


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
