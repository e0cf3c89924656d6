"""gap_logic: the lv logic row of the repaired isolated-nmos chopper switch (the
three-level boot drive, variation 1; studies/hv_switch_three_level.sp).

Half A buffers PH1: NKA = NOT(PH1) through a weak pmos, so that KA = NOT(NKA)
falls some ns after PH1 and XA = NOT(NKA) falls slowly; half B does the same
for PH2 and is drawn as the mirror image of A about the row's centre line. The
centre holds NG = NOR(PH1, PH2, KA, KB), high only in the gaps between phases.

Floor plan (um, y up; origin at the lower-left corner of the bounding box):
- VSS: Metal1 rail over a p-tap along the whole bottom edge, flush with it
  (Activ, pSD and Metal1 end at y = 0), to be butted on the outer p-tap ring;
- nmos row, Activ from y = 1.0; every source runs down to the rail;
- gap: each gate's poly head, contact and pad (Metal1, Via1, Metal2 pad) at
  y = 2.35, and a Metal1 lane at y = 2.70 to 2.98 (XA's drain, NG);
- pmos row, Activ from y = 3.2, in one n-well (4 um tall: the NOR's pmos);
  the 8 um pmos of KA lies on its side (gate horizontal), so that it takes no
  height; every source runs up to the VDD rail;
- VDD: Metal1 rail over the n-well taps along the top.
Wiring: Metal2 tracks run along x in the nmos row (PH1, PH2, and KA and KB
on one track), Metal3 runs along y only: from each gate pad to its track and
from each top pin down to its net. Nothing above Metal3.

Pins (gap_logic returns them; texts with the net names lie on the metal):
PH1 on the left edge and PH2 on the right edge (Metal2, the clock inputs);
KA, KB, XA, XB, NG and VDD on Metal3 at the top edge; VSS is the bottom rail.
PH1 and PH2 also have a Metal3 pin at the top edge, for the drivers above,
PH2 over half A and PH1 over half B: top_clock_pins(pins). VDD's Metal1 rail
is vdd_rail(pins). The inner nets NKA, NKB, G1, G2 and G3 are named by texts on their
Metal1, so that Magic names them.
"""
from ..pdk import pya, layer, box, um, pcell
from ..primitives import via_stack, contact_row

# the schematic, as drawn (drain gate source bulk)
LINES = [
    "XMK1A NKA PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
    "XMK2A NKA PH1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1",
    "XMK3A KA NKA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
    "XMK4A KA NKA VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1",
    "XMX1A XA NKA VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1",
    "XMX2A XA NKA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1",
    "XMK1B NKB PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
    "XMK2B NKB PH2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1",
    "XMK3B KB NKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
    "XMK4B KB NKB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1",
    "XMX1B XB NKB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1",
    "XMX2B XB NKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1",
    "XMG1 NG PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
    "XMG2 NG PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
    "XMG3 NG KA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
    "XMG4 NG KB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
    "XMG5 G1 PH1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1",
    "XMG6 G2 PH2 G1 VDD sg13_lv_pmos w=4u l=0.13u ng=1",
    "XMG7 G3 KA G2 VDD sg13_lv_pmos w=4u l=0.13u ng=1",
    "XMG8 NG KB G3 VDD sg13_lv_pmos w=4u l=0.13u ng=1",
]
PORTS = ['PH1', 'PH2', 'KA', 'KB', 'XA', 'XB', 'NG', 'VDD', 'VSS']

# --- rows (um) ---------------------------------------------------------------
VSS_Y = (0.0, 0.6)          # rail and p-tap, flush with the bottom edge
PSD_TAP_TOP = 0.65          # pSD over the p-tap; 0.35 below the nmos gates (pSD.j 0.30)
YN = 1.0                    # nmos Activ bottom
YG = 2.35                   # gate contacts and pads: 0.27 above the nmos Activ,
                            # 0.2 above the nmos source strips (M1.b 0.18)
LANE = (2.70, 2.98)         # Metal1 lane in the gap, 0.22 below the pmos strips
YP = 3.2                    # pmos Activ bottom
P_TOP = YP + 4.0            # top of the NOR's 4 um pmos
VDD_Y = (7.5, 8.1)          # rail over the n-taps
NTAP_Y = (7.55, 8.05)       # n-tap Activ, 0.05 above the pmos pSD
H = 8.3                     # n-well top (NW.e: 0.25 over the n-tap) and cell top
NWELL_Y1 = YP - 0.31
PSD_P = (YP - 0.3, P_TOP + 0.3)   # one pSD over every pmos (pSD.b between devices)
# Metal2 tracks along x in the nmos row
T_PH1 = (0.25, 0.55)
T_PH2 = (0.80, 1.10)
T_K = (1.35, 1.65)          # KA left of the centre, KB right of it
# --- columns (um) --------------------------------------------------------------
X_INV1 = 1.6                # XMK1A Activ left edge
X_INV3 = 4.0                # XMX2A Activ left edge
X_INV2 = 5.7                # XMK3A Activ left edge
NOR_PITCH = 1.3             # the NOR's columns
NOR_GAP = 0.65              # XMK4A's Activ to the NOR's first column
X_PH_TOP = 2.8              # PH2's top pin over half A (PH1's mirrored over half B)
KA_FROM_END = 1.7           # KA's via, from the right end of XMK4A
# --- parts ---------------------------------------------------------------------
PAD_M1 = (0.36, 0.29)       # Metal1 on a gate contact and its Via1 (M1.d: 0.104 um2)
PAD_M2 = 0.40               # Metal2 pad on a Via1 (Mn.d: 0.16 um2)
WIRE3 = 0.30                # Metal3 along y
PIN = 0.60                  # top pins: 0.6 x 0.6 um Metal3
CUT = 0.19                  # Via1, Via2


def _rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _text(cell, name, net, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(pya.Text(net, pya.Trans(um(x), um(y))))


def _cut(cell, name, x, y):
    h = CUT / 2
    _rect(cell, name, x - h, y - h, x + h, y + h)


_ROT = {None: pya.Trans.R0, 'M90': pya.Trans.M90, 'R90': pya.Trans.R90}


def _boxes(cell, name, trans):
    reg = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged().transformed(trans)
    out = [(b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001)
           for b in (p.bbox() for p in reg.each())]
    return sorted(out)


def _geom(child, x, y, rot=None):
    """Where a MOS PCell goes with its Activ's lower-left corner at (x, y) um, turned by
    rot (None; 'M90': mirrored left to right; 'R90': a quarter turn, gate along x).
    Returns (transformation, {'activ': box, 'gate': box, 'm1': [boxes]}) in um; the
    Metal1 boxes left to right, or bottom to top for 'R90'."""
    t = pya.Trans(_ROT[rot])
    a = pya.Region(child.begin_shapes_rec(layer(child.layout(), 'Activ'))).transformed(t).bbox()
    tr = pya.Trans(pya.Vector(um(x) - a.left, um(y) - a.bottom)) * t
    activ = _boxes(child, 'Activ', tr)
    m1 = _boxes(child, 'Metal1', tr)
    if rot == 'R90':
        m1.sort(key=lambda b: b[1])
    return tr, {'activ': (min(b[0] for b in activ), min(b[1] for b in activ),
                          max(b[2] for b in activ), max(b[3] for b in activ)),
                'gate': _boxes(child, 'GatPoly', tr)[0], 'm1': m1}


def _put(parent, child, x, y, rot=None):
    """Place the PCell as _geom says; returns its geometry."""
    tr, g = _geom(child, x, y, rot)
    parent.insert(pya.CellInstArray(child.cell_index(), tr))
    return g


def _rel(child):
    """Geometry of a PCell with its Activ's lower-left corner at the origin."""
    return _geom(child, 0, 0)[1]


def _gate_pad(cell, gate, side):
    """Poly head beside a gate column in the gap, one contact, the Metal1 pad, a Via1 and
    the Metal2 pad. side 'L' or 'R' of the column. Returns the contact's x."""
    gx1, gx2 = gate[0], gate[2]
    cx = gx1 - 0.22 if side == 'L' else gx2 + 0.22
    if side == 'L':
        _rect(cell, 'GatPoly', cx - 0.15, YG - 0.15, gx2, YG + 0.15)
    else:
        _rect(cell, 'GatPoly', gx1, YG - 0.15, cx + 0.15, YG + 0.15)
    _rect(cell, 'Cont', cx - 0.08, YG - 0.08, cx + 0.08, YG + 0.08)
    w, h = PAD_M1
    _rect(cell, 'Metal1', cx - w / 2, YG - h / 2, cx + w / 2, YG + h / 2)
    _cut(cell, 'Via1', cx, YG)
    _rect(cell, 'Metal2', cx - PAD_M2 / 2, YG - PAD_M2 / 2, cx + PAD_M2 / 2, YG + PAD_M2 / 2)
    return cx


def _to_vss(cell, strip):
    _rect(cell, 'Metal1', strip[0], VSS_Y[1] - 0.3, strip[2], strip[1] + 0.1)


def _to_vdd(cell, strip):
    _rect(cell, 'Metal1', strip[0], strip[3] - 0.1, strip[2], VDD_Y[0] + 0.3)


def _jumper(cell, x, track, y_top):
    """Metal3 along y at x from a Metal2 track up to y_top, a Via2 on the track."""
    _rect(cell, 'Metal3', x - WIRE3 / 2, track[0], x + WIRE3 / 2, y_top)
    _cut(cell, 'Via2', x, (track[0] + track[1]) / 2)


def _pad_jumper(cell, x, track):
    """From a gate pad's Metal2 (at YG) down to a track on Metal3."""
    _jumper(cell, x, track, YG + PAD_M2 / 2)
    _cut(cell, 'Via2', x, YG)


def _top_pin(cell, x, y_from):
    """Metal3 along y from y_from to the top edge, widened to a PIN square there.
    Returns the pin box."""
    _rect(cell, 'Metal3', x - WIRE3 / 2, y_from, x + WIRE3 / 2, H)
    pin = (x - PIN / 2, H - PIN, x + PIN / 2, H)
    _rect(cell, 'Metal3', *pin)
    return pin


def _half(ly, devs):
    """Half A (left of the centre line): the PH1 input, the inverter NKA and the
    buffers KA and XA. Returns the cell and the places the top cell wires to."""
    h = ly.create_cell('gap_logic_half')
    n1u, p_weak, p8u, n_weak, p2u = (devs[k] for k in ('n1u', 'p_weak', 'p8u', 'n_weak', 'p2u'))

    # inv1: XMK1A under the weak XMK2A (on its side: w 0.15 um across a 2 um gate)
    mk1 = _put(h, n1u, X_INV1, YN)
    g = mk1['gate']
    gc = (g[0] + g[2]) / 2
    rw = _rel(p_weak)
    mk2 = _put(h, p_weak, gc - (rw['gate'][0] + rw['gate'][2]) / 2, YP)
    _rect(h, 'GatPoly', g[0], g[3] - 0.01, g[2], mk2['gate'][1] + 0.01)
    cx1 = _gate_pad(h, g, 'L')
    _to_vss(h, mk1['m1'][0])
    _to_vdd(h, mk2['m1'][0])
    # NKA: the nmos drain, along the pad row to inv3's pad, up to the pmos drain
    d, hd = mk1['m1'][1], mk2['m1'][1]
    _rect(h, 'Metal1', d[0], d[3] - 0.1, d[2], YG + PAD_M1[1] / 2)

    # inv3: XMX2A over the weak XMX1A (on its side: w 0.15 um across a 1 um gate)
    mx2 = _put(h, p2u, X_INV3, YP)
    g3 = mx2['gate']
    gc3 = (g3[0] + g3[2]) / 2
    rn = _rel(n_weak)
    mx1 = _put(h, n_weak, gc3 - (rn['gate'][0] + rn['gate'][2]) / 2, YN)
    _rect(h, 'GatPoly', g3[0], mx1['gate'][3] - 0.01, g3[2], g3[1] + 0.01)
    cx3 = _gate_pad(h, g3, 'L')
    _rect(h, 'Metal1', d[0], YG - PAD_M1[1] / 2, cx3, YG + PAD_M1[1] / 2)
    _rect(h, 'Metal1', hd[0] - 0.02, YG - PAD_M1[1] / 2, hd[2] + 0.02, hd[3])
    _to_vss(h, mx1['m1'][0])
    _to_vdd(h, mx2['m1'][0])
    # XA: nmos drain (right head) up to the lane, across to the pmos drain strip
    xh, xs = mx1['m1'][1], mx2['m1'][1]
    _rect(h, 'Metal1', xh[0], xh[1], xh[2], LANE[1])
    _rect(h, 'Metal1', xs[0], LANE[0], xh[2], LANE[1])
    _rect(h, 'Metal1', xs[0], LANE[0], xs[2], xs[1] + 0.1)
    # XA's pin: the drain strip on above the pmos, a stack to Metal3, up to the top
    x_xa = (xs[0] + xs[2]) / 2
    y_xa = xs[3] + 0.45
    _rect(h, 'Metal1', xs[0], xs[3] - 0.1, xs[2], y_xa)
    via_stack(h, 'Metal1', 'Metal3', x_xa - 0.2, y_xa - 0.2, x_xa + 0.2, y_xa + 0.2)
    pin_xa = _top_pin(h, x_xa, y_xa - 0.2)

    # inv2: XMK3A, and XMK4A on its side to the right of the gate column, its gate
    # poly joining the column; the lower strip is KA, the upper VDD
    mk3 = _put(h, n1u, X_INV2, YN)
    g2 = mk3['gate']
    mk4 = _put(h, p8u, g2[2] + 0.08, YP, 'R90')
    _rect(h, 'GatPoly', g2[0], g2[3] - 0.01, g2[2], mk4['gate'][3])
    cx2 = _gate_pad(h, g2, 'L')
    _to_vss(h, mk3['m1'][0])
    ka_strip, vdd_strip = mk4['m1'][0], mk4['m1'][1]
    ka_d = mk3['m1'][1]
    _rect(h, 'Metal1', ka_d[0], ka_d[3] - 0.1, ka_d[2], ka_strip[3])
    x_vdd4 = (mk4['activ'][0] + mk4['activ'][2]) / 2
    _rect(h, 'Metal1', x_vdd4 - 0.3, vdd_strip[1], x_vdd4 + 0.3, VDD_Y[0] + 0.3)
    # NKA on to inv2's pad on Metal2 (XA's Metal1 lies between)
    _rect(h, 'Metal2', cx3 - PAD_M2 / 2, YG - PAD_M2 / 2, cx2 + PAD_M2 / 2, YG + PAD_M2 / 2)
    # KA's via: a Metal1 tab down from the lower strip, a stack to Metal3, and Metal3
    # from KA's track up to the top pin
    x_ka = round(mk4['activ'][2] - KA_FROM_END, 3)
    _rect(h, 'Metal1', x_ka - 0.2, YG - 0.2, x_ka + 0.2, ka_strip[3])
    via_stack(h, 'Metal1', 'Metal3', x_ka - 0.2, YG - 0.2, x_ka + 0.2, YG + 0.2)
    _rect(h, 'Metal2', x_ka - 0.2, T_K[0], x_ka + 0.2, T_K[1])
    pin_ka = _top_pin(h, x_ka, T_K[0])
    _cut(h, 'Via2', x_ka, (T_K[0] + T_K[1]) / 2)

    # PH1: from the left edge on Metal2 to inv1's pad
    edge = (0.0, YG - 0.3, 0.8, YG + 0.3)
    _rect(h, 'Metal2', *edge)
    _rect(h, 'Metal2', 0.0, YG - PAD_M2 / 2, cx1 + PAD_M2 / 2, YG + PAD_M2 / 2)

    places = {'cx1': cx1, 'x_ka': x_ka, 'pin_xa': pin_xa, 'pin_ka': pin_ka, 'edge': edge,
              'nka': ((d[2] + hd[0]) / 2, YG), 'x_end': mk4['activ'][2]}
    return h, places


def _mirror_box(b, w):
    return (round(w - b[2], 3), b[1], round(w - b[0], 3), b[3])


def gap_logic(ly):
    """Draw the cell into ly (from gunwale.pdk.new_layout()). Returns (cell, pins):
    pins maps each net of PORTS to (layer name, (x1, y1, x2, y2) um)."""
    devs = {
        'n1u': pcell(ly, 'sg13_lv_nmos', w='1u', l='0.13u', ng=1),
        'p_weak': pcell(ly, 'sg13_lv_pmos', w='0.15u', l='2u', ng=1),
        'p8u': pcell(ly, 'sg13_lv_pmos', w='8u', l='0.13u', ng=1),
        'n_weak': pcell(ly, 'sg13_lv_nmos', w='0.15u', l='1u', ng=1),
        'p2u': pcell(ly, 'sg13_lv_pmos', w='2u', l='0.13u', ng=1),
        'p4u': pcell(ly, 'sg13_lv_pmos', w='4u', l='0.13u', ng=1),
    }
    top = ly.create_cell('gap_logic')
    half, at = _half(ly, devs)

    # the NOR's four columns, centred on the centre line
    c0 = round(at['x_end'] + NOR_GAP, 3)
    span = 3 * NOR_PITCH + _rel(devs['n1u'])['activ'][2]
    xc = round(c0 + span / 2, 3)
    w = round(2 * xc, 3)
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(0, False, 0, 0)))
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.M90, um(w), 0)))

    cols = []
    for k in range(4):
        ck = round(c0 + k * NOR_PITCH, 3)
        n = _put(top, devs['n1u'], ck, YN, 'M90' if k % 2 else None)
        p = _put(top, devs['p4u'], ck, YP)
        g = n['gate']
        _rect(top, 'GatPoly', g[0], g[3] - 0.01, g[2], p['gate'][1] + 0.01)
        cx = _gate_pad(top, g, 'R' if k % 2 else 'L')
        _to_vss(top, n['m1'][1] if k % 2 else n['m1'][0])
        cols.append((n, p, cx))
    _to_vdd(top, cols[0][1]['m1'][0])
    # nmos drains in pairs (columns 1-2, 3-4), each pair up to the lane; the lane
    # carries NG to the last pmos's drain
    mids = []
    for k in (0, 2):
        a, b = cols[k][0]['m1'][1], cols[k + 1][0]['m1'][0]
        _rect(top, 'Metal1', a[0], a[1], b[2], a[3])
        m = round((a[0] + b[2]) / 2, 3)
        _rect(top, 'Metal1', m - 0.2, a[3] - 0.1, m + 0.2, LANE[1])
        mids.append(m)
    ng_strip = cols[3][1]['m1'][1]
    _rect(top, 'Metal1', mids[0] - 0.2, LANE[0], ng_strip[2], LANE[1])
    _rect(top, 'Metal1', ng_strip[0], LANE[0], ng_strip[2], ng_strip[1] + 0.1)
    # the series pmos: drain of each to the source of the next, G1..G3
    for k, net in enumerate(('G1', 'G2', 'G3')):
        a, b = cols[k][1]['m1'][1], cols[k + 1][1]['m1'][0]
        _rect(top, 'Metal1', a[0], P_TOP - 1.0, b[2], P_TOP)
        _text(top, 'Metal1', net, (a[0] + b[2]) / 2, P_TOP - 0.5)
    # NG's pin: a stack on the last pmos's drain strip, Metal3 up to the top
    x_ng = round((ng_strip[0] + ng_strip[2]) / 2, 3)
    y_ng = YP + 2.0
    via_stack(top, 'Metal1', 'Metal3', x_ng - 0.2, y_ng - 0.2, x_ng + 0.2, y_ng + 0.2)
    pin_ng = _top_pin(top, x_ng, y_ng - 0.2)

    # Metal2 tracks and Metal3 jumpers: PH1 from inv1 of A to column 1 and its top
    # pin over B; PH2 from inv1 of B to column 2 and its top pin over A; KA from its
    # via to column 3; KB from column 4 to its via
    x_ph2_top, x_ph1_top = X_PH_TOP, round(w - X_PH_TOP, 3)
    cx1a, cx1b = at['cx1'], round(w - at['cx1'], 3)
    x_kb = round(w - at['x_ka'], 3)
    _rect(top, 'Metal2', cx1a - WIRE3 / 2, T_PH1[0], x_ph1_top + WIRE3 / 2, T_PH1[1])
    _rect(top, 'Metal2', x_ph2_top - WIRE3 / 2, T_PH2[0], cx1b + WIRE3 / 2, T_PH2[1])
    _rect(top, 'Metal2', at['x_ka'], T_K[0], cols[2][2] + WIRE3 / 2, T_K[1])
    _rect(top, 'Metal2', cols[3][2] - WIRE3 / 2, T_K[0], x_kb, T_K[1])
    _pad_jumper(top, cx1a, T_PH1)
    _pad_jumper(top, cx1b, T_PH2)
    for (_, _, cx), track in zip(cols, (T_PH1, T_PH2, T_K, T_K)):
        _pad_jumper(top, cx, track)
    pin_ph2_top = _top_pin(top, x_ph2_top, T_PH2[0])
    _cut(top, 'Via2', x_ph2_top, (T_PH2[0] + T_PH2[1]) / 2)
    pin_ph1_top = _top_pin(top, x_ph1_top, T_PH1[0])
    _cut(top, 'Via2', x_ph1_top, (T_PH1[0] + T_PH1[1]) / 2)

    # rails, taps, wells, and the pSD over the pmos row
    _rect(top, 'Metal1', 0, VSS_Y[0], w, VSS_Y[1])
    _rect(top, 'Activ', 0.3, VSS_Y[0], w - 0.3, VSS_Y[1])
    _rect(top, 'pSD', 0.2, VSS_Y[0], w - 0.2, PSD_TAP_TOP)
    contact_row(top, 0.3, VSS_Y[0], w - 0.3, VSS_Y[1])
    _rect(top, 'Metal1', 0, VDD_Y[0], w, VDD_Y[1])
    _rect(top, 'Activ', 0.3, NTAP_Y[0], w - 0.3, NTAP_Y[1])
    contact_row(top, 0.3, NTAP_Y[0], w - 0.3, NTAP_Y[1])
    _rect(top, 'NWell', 0, NWELL_Y1, w, H)
    _rect(top, 'pSD', 0.2, PSD_P[0], w - 0.2, PSD_P[1])
    # VDD's pin on the centre line: a stack on the rail
    via_stack(top, 'Metal1', 'Metal3', xc - PIN / 2, VDD_Y[0], xc + PIN / 2, VDD_Y[1])
    pin_vdd = (round(xc - PIN / 2, 3), VDD_Y[0], round(xc + PIN / 2, 3), H)
    _rect(top, 'Metal3', *pin_vdd)

    pins = {
        'PH1': ('Metal2', at['edge']),
        'PH2': ('Metal2', _mirror_box(at['edge'], w)),
        'KA': ('Metal3', at['pin_ka']),
        'KB': ('Metal3', _mirror_box(at['pin_ka'], w)),
        'XA': ('Metal3', at['pin_xa']),
        'XB': ('Metal3', _mirror_box(at['pin_xa'], w)),
        'NG': ('Metal3', pin_ng),
        'VDD': ('Metal3', pin_vdd),
        'VSS': ('Metal1', (0.0, VSS_Y[0], w, VSS_Y[1])),
    }
    pins = {k: (lname, tuple(round(v, 3) for v in b)) for k, (lname, b) in pins.items()}
    # net names on the metal: the pins, both clock pins at the top, the rails, NKA, NKB
    for net, (lname, b) in pins.items():
        _text(top, lname, net, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
    _text(top, 'Metal3', 'PH2', *_centre(pin_ph2_top))
    _text(top, 'Metal3', 'PH1', *_centre(pin_ph1_top))
    _text(top, 'Metal1', 'VDD', xc, (VDD_Y[0] + VDD_Y[1]) / 2)
    nx, ny = at['nka']
    _text(top, 'Metal1', 'NKA', nx, ny)
    _text(top, 'Metal1', 'NKB', w - nx, ny)
    _rect(top, 'prBoundary', 0, 0, w, H)
    return top, pins


def _centre(b):
    return (b[0] + b[2]) / 2, (b[1] + b[3]) / 2


def top_clock_pins(pins):
    """The clocks' second pins, Metal3 at the top edge, from gap_logic's pins:
    PH2's over half A (its drivers take PH2), PH1's over half B."""
    w = pins['VSS'][1][2]
    b = (round(X_PH_TOP - PIN / 2, 3), round(H - PIN, 3), round(X_PH_TOP + PIN / 2, 3), H)
    return {'PH2': ('Metal3', b), 'PH1': ('Metal3', _mirror_box(b, w))}


def vdd_rail(pins):
    """VDD's Metal1 rail along the top, from gap_logic's pins."""
    return ('Metal1', (0.0, VDD_Y[0], pins['VSS'][1][2], VDD_Y[1]))
