"""boot_driver: the three-level driver of boot capacitor A's bottom plate DA and one
device of the charge pump, for half A of the repaired isolated-nmos switch
(studies/hv_switch_three_level.md, attempt 3, variation 1). The integrator
places it twice, the second time mirrored for half B.

    XP2A pulls DA up to the pump node PA (VDD..2 VDD) while PH2 is low;
    XN2A pulls DA down to XA (0..VDD) while PH2 is high;
    XNFA restores PA to VDD while the other half's pump node PB is high.

Floor plan (um, y up), three wells in a row, left to right:
  - XN2A in an isolbox of its own: p-well on XA (p-tap ring), NWell ring on VDD;
  - XP2A (ng=2) in an n-well on PA, tied by a closed n-tap ring on PA;
  - XNFA in an isolbox of its own: p-well and NWell ring both on VDD.
The wells keep 1.9 um apart: NW.b1 asks 1.8 um between NWells of different
nets, NBL.d 2.2 um from an nBuLay (0.4 um inside the isolbox's edge) to
another net's NWell, NBL.c 3.2 um to the nBuLay that the deck generates 1 um
inside the pmos well. ThickGateOx covers each p-well inside its NWell ring and
the pmos well inside its edge, so each tap ring lies in it (NW.f1, NW.e1: 0.62 um
to the well's edge).

Wiring: Metal1 in the devices and rings, Metal2 across (DA, PH2, PA, PB, and the
VDD line along the top over both isolboxes' rings), Metal3 for the pins:
DA on the top edge, PA, XA, PH2 and VDD on the bottom edge, PB on the right edge.
Nothing above Metal3: the integrator routes there. Texts on the pins' Metal3 name
half A's nets (DA, PH2, PA, PB, XA, VDD): a mirrored copy for half B carries
the same texts on B's nets (DB, PH1, PB, PA, XB), so the integrator must drop
or rename them there.

Size 21.32 um x 8.02 um. The wells reach the cell's edges: a neighbour keeps
1.8 um from them for an NWell of another net (NW.b1, NBL.d) and 2.8 um for an
nBuLay of another net (NBL.c), 0.7 um for an isolbox on VDD (NBL.b).
"""
from ..pdk import pya, layer, box, um, pcell
from ..primitives import via_stack, guard_ring
from ..primitives.mos import gate_head

NAME = 'boot_driver'
PINS = ['DA', 'PH2', 'PA', 'PB', 'XA', 'VDD']

# devices as drawn: (w um, l um, ng)
P2A = (8.0, 0.4, 2)
N2A = (2.0, 0.45, 1)
NFA = (1.0, 0.45, 1)

RING_W = 0.6          # tap rings, Activ and Metal1
ISO_RING = 1.05       # the isolbox's NWell ring (its PCell's wellwidth)
ISO_SPACE = 0.62      # p-tap ring to the NWell ring's inner edge (NW.f1, ring under ThickGateOx)
NTAP_IN = 0.62        # n-tap ring to its well's edge (NW.e1, ring under ThickGateOx)
TGO_IN = 0.20         # ThickGateOx edge inside an isolbox's p-well (TGO.b to its n-tap, TGO.a over the p-tap)
TGO_NW_IN = 0.30      # ThickGateOx edge inside the pmos well (TGO.a over the n-tap ring)
WELL_GAP = 1.90       # NWell to NWell of another net (NW.b1, NBL.c, NBL.d)
# inner gaps of the nmos boxes: p-tap ring to the nmos Activ
NM_SIDE = 0.32        # pSD of the ring 0.22 from the n+ Activ (pSD.d)
NM_BELOW = 0.53       # pSD of the ring 0.43 from the channel (pSD.j1)
NM_ABOVE = 0.25       # gate head poly to the ring's Activ
# inner gaps of the pmos well: n-tap ring to the pmos Activ
PM_SIDE = 0.30        # the PCell's pSD (0.18 beyond the Activ) 0.12 from the n+ ring
PM_BELOW = 0.50       # the PCell's pSD (0.40 below the Activ) 0.10 from the n+ ring
PM_ABOVE = 0.92       # bar contact's pad (0.68 above the Activ) 0.24 from the ring's Metal1 (M1.b)
HEAD = 0.70           # a gate head's or bar's poly top above the Activ
PAD = 0.40            # metal pad on one via or contact
PIN = 0.60            # Metal3 pins, at least PIN x PIN
DA_PAD = 1.20         # height of the via pads on the DA drain strips

SD_EXT = 0.34         # a one-finger hv nmos PCell's Activ beyond its gate, each side


def _iso_size(dev):
    """(l, w) in um of the isolbox drawn around a one-finger nmos `dev` = (w, l, ng): its
    NWell ring's outer box, as the isolbox PCell and gunwale.isoextract take it."""
    w, l, _ = dev
    iso_l = 2 * (ISO_RING + ISO_SPACE + RING_W + NM_SIDE + SD_EXT) + l
    iso_w = 2 * (ISO_RING + ISO_SPACE + RING_W) + NM_BELOW + w + HEAD + NM_ABOVE
    return round(iso_l, 3), round(iso_w, 3)


ISO_XA = _iso_size(N2A)
ISO_PA = _iso_size(NFA)

LINES = [
    f"XP2A DA PH2 PA PA sg13_hv_pmos w={P2A[0]:g}u l={P2A[1]:g}u ng={P2A[2]}",
    f"XN2A DA PH2 XA XA sg13_hv_nmos w={N2A[0]:g}u l={N2A[1]:g}u ng={N2A[2]}",
    f"XNFA PA PB VDD VDD sg13_hv_nmos w={NFA[0]:g}u l={NFA[1]:g}u ng={NFA[2]}",
    f"XISOXA XA VDD VSS isolbox l={ISO_XA[0]:g}u w={ISO_XA[1]:g}u",
    f"XISOPA VDD VDD VSS isolbox l={ISO_PA[0]:g}u w={ISO_PA[1]:g}u",
]


def _rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _text(cell, name, net, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(pya.Text(net, pya.Trans(um(x), um(y))))


def _place(cell, child, x, y):
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))


def _pad(cell, x, y, top='Metal2', w=PAD, h=PAD):
    """A via stack from Metal1 up to `top`, centred at (x, y)."""
    via_stack(cell, 'Metal1', top, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def _mos(ly, dev, w, l, ng):
    return pcell(ly, dev, w=f"{w:g}u", l=f"{l:g}u", ng=ng)


def _activ(cell):
    """Activ bounding box (um) of a MOS PCell, in its own frame."""
    b = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), 'Activ'))).bbox()
    return b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001


def _strips(cell):
    """x-centres (um) of a MOS PCell's Metal1 source/drain strips, left to right."""
    reg = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), 'Metal1'))).merged()
    return sorted(p.bbox().center().x * 0.001 for p in reg.each())


def _gates(cell):
    """x-ranges (um) of a MOS PCell's gate fingers, left to right."""
    reg = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), 'GatPoly'))).merged()
    return sorted((p.bbox().left * 0.001, p.bbox().right * 0.001) for p in reg.each())


def _iso_nmos(cell, dev, x0, y0):
    """A one-finger hv nmos `dev` = (w, l, ng) in an isolbox whose outer NWell corner is
    (x0, y0). Returns a dict of the box's l, w and edges, and the points the caller
    wires to: the strips' x-centres, the gate head's centre, the p-tap ring's box."""
    ly = cell.layout()
    w, l, ng = dev
    mos = _mos(ly, 'sg13_hv_nmos', w, l, ng)
    mx1, my1, mx2, my2 = _activ(mos)
    a_w = mx2 - mx1
    if abs(a_w - (2 * SD_EXT + l)) > 1e-6 or abs(my2 - my1 - w) > 1e-6 or len(_strips(mos)) != 2:
        raise ValueError(f"boot_driver: the nmosHV PCell drew {a_w:.3f} x {my2 - my1:.3f} um of Activ, "
                         f"not the one finger this floor plan is made for")
    pw_x1 = x0 + ISO_RING                         # p-well (the NWell ring's hole)
    pt_x1 = pw_x1 + ISO_SPACE                     # p-tap ring, outer edge
    ax1 = pt_x1 + RING_W + NM_SIDE                # nmos Activ
    ax2 = ax1 + a_w
    pt_x2 = ax2 + NM_SIDE + RING_W
    pw_x2 = pt_x2 + ISO_SPACE
    pw_y1 = y0 + ISO_RING
    pt_y1 = pw_y1 + ISO_SPACE
    ay1 = pt_y1 + RING_W + NM_BELOW
    ay2 = ay1 + w
    pt_y2 = ay2 + HEAD + NM_ABOVE + RING_W
    pw_y2 = pt_y2 + ISO_SPACE
    _place(cell, mos, ax1 - mx1, ay1 - my1)
    st = [x - mx1 + ax1 for x in _strips(mos)]
    g1, g2 = [x - mx1 + ax1 for x in _gates(mos)[0]]
    # gate head above the finger (the PCell draws no gate contact)
    gx, gy = gate_head(cell, g1, g2, ay2 + 0.18, 'Metal2')
    # p-tap ring, ThickGateOx over the p-well inside the NWell ring
    guard_ring(cell, 'ptap', pt_x1, pt_y1, pt_x2, pt_y2, RING_W)
    _rect(cell, 'ThickGateOx', pw_x1 + TGO_IN, pw_y1 + TGO_IN, pw_x2 - TGO_IN, pw_y2 - TGO_IN)
    # the isolbox: origin at the p-well's lower left corner
    iso_l = round(pw_x2 - pw_x1 + 2 * ISO_RING, 3)
    iso_w = round(pw_y2 - pw_y1 + 2 * ISO_RING, 3)
    if (iso_l, iso_w) != _iso_size(dev):          # LINES must list the box as drawn
        raise ValueError(f"boot_driver: isolbox drawn {iso_l} x {iso_w} um, LINES say {_iso_size(dev)}")
    iso = pcell(ly, 'isolbox', l=f"{iso_l:g}u", w=f"{iso_w:g}u", cont_ring='O')
    _place(cell, iso, pw_x1, pw_y1)
    return {
        'l': iso_l, 'w': iso_w, 'x1': x0, 'y1': y0, 'x2': x0 + iso_l, 'y2': y0 + iso_w,
        'act': (ax1, ay1, ax2, ay2), 'left': st[0], 'right': st[1], 'gate': (gx, gy),
        'ptap': (pt_x1, pt_y1, pt_x2, pt_y2), 'nw_mid': ISO_RING / 2 + 0.015,
    }


def boot_driver(ly):
    """Draw the cell into layout `ly`; returns (cell, pins), pins net -> ('Metal3', box um)."""
    cell = ly.create_cell(NAME)

    # --- XN2A in its isolbox (left): drain DA right strip, source XA left strip ---
    n2 = _iso_nmos(cell, N2A, 0.0, 0.0)
    ax1, ay1, ax2, ay2 = n2['act']
    pt = n2['ptap']
    _rect(cell, 'Metal1', pt[0] + RING_W - 0.1, ay1, n2['left'] + 0.08, ay2)     # XA: source to its p-tap ring

    # --- XP2A in its n-well (middle): sources outer strips (PA), drain middle (DA) ---
    pw, pl, png = P2A
    pmos = _mos(ly, 'sg13_hv_pmos', pw, pl, png)
    qx1, qy1, qx2, qy2 = _activ(pmos)
    p_aw, p_ah = qx2 - qx1, qy2 - qy1
    if len(_strips(pmos)) != 3 or len(_gates(pmos)) != 2:
        raise ValueError("boot_driver: the pmosHV PCell drew other than two fingers")
    nw_x1 = n2['x2'] + WELL_GAP
    nt_x1 = nw_x1 + NTAP_IN
    px1 = nt_x1 + RING_W + PM_SIDE
    px2 = px1 + p_aw
    nt_x2 = px2 + PM_SIDE + RING_W
    nw_x2 = nt_x2 + NTAP_IN
    nw_y1 = 0.0
    nt_y1 = nw_y1 + NTAP_IN
    py1 = nt_y1 + RING_W + PM_BELOW
    py2 = py1 + p_ah
    nt_y2 = py2 + PM_ABOVE + RING_W
    nw_y2 = nt_y2 + NTAP_IN
    _place(cell, pmos, px1 - qx1, py1 - qy1)
    s1, dm, s2 = [x - qx1 + px1 for x in _strips(pmos)]      # source, drain, source
    pg = [(a - qx1 + px1, b - qx1 + px1) for a, b in _gates(pmos)]
    # gate bar above both fingers, one contact between them
    _rect(cell, 'GatPoly', pg[0][0], py2 + 0.13, pg[1][1], py2 + HEAD)
    bar_x, bar_y = dm, py2 + 0.48
    _rect(cell, 'Cont', bar_x - 0.08, bar_y - 0.08, bar_x + 0.08, bar_y + 0.08)
    _pad(cell, bar_x, bar_y)
    guard_ring(cell, 'nwell', nt_x1, nt_y1, nt_x2, nt_y2, RING_W)
    _rect(cell, 'NWell', nw_x1, nw_y1, nw_x2, nw_y2)
    _rect(cell, 'ThickGateOx', nw_x1 + TGO_NW_IN, nw_y1 + TGO_NW_IN, nw_x2 - TGO_NW_IN, nw_y2 - TGO_NW_IN)
    # PA: both sources to the n-tap ring on Metal1
    _rect(cell, 'Metal1', nt_x1 + RING_W - 0.1, py1, s1 + 0.08, py2)
    _rect(cell, 'Metal1', s2 - 0.08, py1, nt_x2 - RING_W + 0.1, py2)

    # --- XNFA in its isolbox (right): drain PA left strip, source VDD right strip ---
    nf_x0 = nw_x2 + WELL_GAP
    top_y = n2['y2']                                  # both boxes' tops on one line (the VDD line)
    nf_y0 = round(top_y - ISO_PA[1], 3)
    nf = _iso_nmos(cell, NFA, nf_x0, nf_y0)
    fx1, fy1, fx2, fy2 = nf['act']
    # VDD: source to its p-tap ring, and on to the box's NWell ring (both VDD)
    _rect(cell, 'Metal1', nf['right'] - 0.08, fy1, nf['x2'] - nf['nw_mid'] + 0.14, fy2)

    # --- DA: XN2A drain to XP2A drain on Metal2, Metal3 up to the top edge ---
    y_da = (max(ay1, py1) + min(ay2, py2)) / 2
    _pad(cell, n2['right'], y_da, 'Metal2', PAD, DA_PAD)          # two vias on each drain strip
    _pad(cell, dm, y_da, 'Metal3', PAD, DA_PAD)
    _rect(cell, 'Metal2', n2['right'] - PAD / 2, y_da - PAD / 2, dm + PAD / 2, y_da + PAD / 2)
    da_pin = (dm - PIN / 2, y_da - DA_PAD / 2, dm + PIN / 2, top_y)
    _rect(cell, 'Metal3', *da_pin)

    # --- PH2: XN2A's gate head and XP2A's gate bar on Metal2, Metal3 down between the wells ---
    gx, gy = n2['gate']
    x_ph = (n2['x2'] + nw_x1) / 2
    _rect(cell, 'Metal2', gx - PAD / 2, gy - PAD / 2, x_ph + PIN / 2, gy + PAD / 2)
    _rect(cell, 'Metal2', x_ph - PIN / 2, gy - PAD / 2, x_ph + PIN / 2, bar_y + PAD / 2)
    _rect(cell, 'Metal2', x_ph - PIN / 2, bar_y - PAD / 2, bar_x + PAD / 2, bar_y + PAD / 2)
    via_stack(cell, 'Metal2', 'Metal3', x_ph - PIN / 2, gy - PAD / 2, x_ph + PIN / 2, gy + PAD / 2)
    ph_pin = (x_ph - PIN / 2, 0.0, x_ph + PIN / 2, gy + PAD / 2)
    _rect(cell, 'Metal3', *ph_pin)

    # --- PA: XNFA's drain to XP2A's n-tap ring on Metal2; Metal3 down from the ring ---
    y_pa = (fy1 + fy2) / 2
    x_ring_r = nt_x2 - RING_W / 2
    _pad(cell, nf['left'], y_pa)
    _pad(cell, x_ring_r, y_pa)
    _rect(cell, 'Metal2', x_ring_r - PAD / 2, y_pa - PAD / 2, nf['left'] + PAD / 2, y_pa + PAD / 2)
    x_pa = s2
    via_stack(cell, 'Metal1', 'Metal3', x_pa - PIN / 2, nt_y1, x_pa + PIN / 2, nt_y1 + RING_W)
    pa_pin = (x_pa - PIN / 2, 0.0, x_pa + PIN / 2, nt_y1 + RING_W)
    _rect(cell, 'Metal3', *pa_pin)

    # --- XA: XN2A's p-tap ring, Metal3 down from its bottom side ---
    x_xa = (ax1 + ax2) / 2
    via_stack(cell, 'Metal1', 'Metal3', x_xa - PIN / 2, pt[1], x_xa + PIN / 2, pt[1] + RING_W)
    xa_pin = (x_xa - PIN / 2, 0.0, x_xa + PIN / 2, pt[1] + RING_W)
    _rect(cell, 'Metal3', *xa_pin)

    # --- PB: XNFA's gate head, Metal2 out to the right edge ---
    fgx, fgy = nf['gate']
    x_r = nf['x2']
    _rect(cell, 'Metal2', fgx - PAD / 2, fgy - PIN / 2, x_r, fgy + PIN / 2)
    via_stack(cell, 'Metal2', 'Metal3', x_r - PIN, fgy - PIN / 2, x_r, fgy + PIN / 2)
    pb_pin = (x_r - PIN, fgy - PIN / 2, x_r, fgy + PIN / 2)

    # --- VDD: a Metal2 line along the top over both boxes' NWell rings; Metal3 down from
    # XNFA's box's bottom side ---
    y_vdd = top_y - n2['nw_mid']
    _rect(cell, 'Metal2', n2['x1'] + 0.3, y_vdd - 0.25, nf['x2'] - 0.3, y_vdd + 0.25)
    for x in (n2['x1'] + 0.6, (n2['x1'] + n2['x2']) / 2, n2['x2'] - 0.6,
              nf['x1'] + 0.6, (nf['x1'] + nf['x2']) / 2, nf['x2'] - 0.6):
        _pad(cell, x, y_vdd, 'Metal2', 0.5, 0.5)
    y_vb = nf['y1'] + nf['nw_mid']
    x_vdd = (fx1 + fx2) / 2
    via_stack(cell, 'Metal1', 'Metal3', x_vdd - PIN / 2, y_vb - 0.25, x_vdd + PIN / 2, y_vb + 0.25)
    vdd_pin = (x_vdd - PIN / 2, 0.0, x_vdd + PIN / 2, y_vb + 0.25)
    _rect(cell, 'Metal3', *vdd_pin)

    pins = {'DA': da_pin, 'PH2': ph_pin, 'PA': pa_pin, 'PB': pb_pin, 'XA': xa_pin, 'VDD': vdd_pin}
    # net names on the pins' metal, for Magic
    for net, (x1, y1, x2, y2) in pins.items():
        _text(cell, 'Metal3', net, (x1 + x2) / 2, (y1 + y2) / 2)

    # origin at the lower left corner of the bounding box
    bb = cell.dbbox()
    if abs(bb.left) > 1e-6 or abs(bb.bottom) > 1e-6:
        dx, dy = -bb.left, -bb.bottom
        cell.transform(pya.Trans(um(dx), um(dy)))
        pins = {n: (x1 + dx, y1 + dy, x2 + dx, y2 + dy) for n, (x1, y1, x2, y2) in pins.items()}
    pins = {n: ('Metal3', tuple(round(v, 3) for v in b)) for n, b in pins.items()}
    # each pin on the edge its neighbour lies behind (module text)
    bb = cell.dbbox()
    edge = {'DA': lambda b: abs(b[3] - bb.top) < 1e-6, 'PB': lambda b: abs(b[2] - bb.right) < 1e-6}
    for n, (_, b) in pins.items():
        if not edge.get(n, lambda b: abs(b[1] - bb.bottom) < 1e-6)(b):
            raise ValueError(f"boot_driver: pin {n} at {b} misses its edge of the cell {bb}")
    return cell, pins
