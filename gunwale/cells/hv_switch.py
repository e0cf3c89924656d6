"""hv_switch: one half of the bridge-side chopper (architecture, section 3.1).

Two hv switches share the bridge-side terminal IN: A joins IN to OA while PH1
is high, B joins IN to OB while PH2 is high. Each gate is pushed from IN
through a cap_cmim boot capacitor (top plate on the gate) by an lv driver and
reset to IN by a cross-coupled pair of small hv devices of the same kind, so
VGS is set by the boot ratio and not by the bridge level. Every bridge-side
device keeps its body on IN, inside the kit's safe operating area:

- dev='sg13_hv_pmos', ring='nwell' (candidate (b)): four hv pmos in one n-well
  tied to IN by an n-tap ring; each gate is pushed down by an lv inverter.
- dev='sg13_hv_nmos', ring='ptap' (candidate (c), the kit's HV-iNMOS): four hv
  nmos in a p-well isolated from the substrate (the kit's isolbox: nBuLay under
  it, an NWell ring around it), the p-well tied to IN by a p-tap ring and the
  NWell ring on IN too; each gate is pushed up by an lv buffer. The cell is
  flattened, so that Magic's extraction puts the nmos bodies on the isolated
  p-well's own net and not on the substrate (docs/hv_switch.md).

Floor plan (um, y up): outer p-tap ring (VSS); the lv drivers and the VDD rail;
the two boot capacitors side by side; the hv devices in their ring on top. Half
A is drawn in a subcell and placed twice, the second time mirrored about the
centre line, so the two switches match.
"""
import math

from .. import units
from ..cell import Cell, cached, label_port
from ..pdk import (pya, layer, box, um, new_layout, pcell, LEAST_LENGTH, CMIM_F_PER_UM2)
from ..primitives import via_stack, contact_row, guard_ring
from ..primitives.mos import gate_head

PORTS = ['IN', 'OA', 'OB', 'PH1', 'PH2', 'VDD', 'VSS']
DEVS = ('sg13_hv_pmos', 'sg13_hv_nmos')
DRIVES = ('two_level', 'three_level')
# the ring of the call: the tap ring that ties the switches' body to IN
RINGS = {'sg13_hv_pmos': 'nwell', 'sg13_hv_nmos': 'ptap'}
RING_WHY = {'sg13_hv_pmos': "an n-tap ring in the switches' own n-well",
            'sg13_hv_nmos': "a p-tap ring in the switches' isolated p-well"}
W_RANGE = (1e-6, 200e-6)
L_MAX = 2e-6
FINGER_MAX_UM = 5.0
# fixed parts: the reset pair (the device's least length) and the lv drivers of
# the boot capacitors (an inverter for the pmos, a buffer of two for the nmos)
RESET_W = 1.0
INV_WN, INV_WP, INV_L = 2.0, 4.0, 0.13
# gate heads and bars: poly pad carrying one row of contacts
BAR_Y1, BAR_Y2 = -0.66, -0.15      # gate bar poly below the Activ of a switch
PAD = 0.40                          # metal pad on a single via or contact
# the isolated p-well (kit's isolbox): NWell ring width, and the space from the
# p-tap ring to the p-well's edge (NWell's inner edge)
ISO_RING = 1.05
ISO_SPACE = 0.62


def _check(dev, w, l, boot_cap, ring):
    if dev not in DEVS:
        raise ValueError(f"dev: got {dev!r}; accepts {', '.join(DEVS)} (the bridge-side devices "
                         f"whose body can sit on IN: architecture, section 3.1)")
    w_m = units.si(w, 'w', *W_RANGE)
    l_m = LEAST_LENGTH[dev] * 1e-6 if l is None else units.si(l, 'l', LEAST_LENGTH[dev] * 1e-6, L_MAX)
    cw, cl = units.mim_size(boot_cap, 'boot_cap')
    if ring != RINGS[dev]:
        raise ValueError(f"ring: got {ring!r}; accepts {RINGS[dev]!r} for {dev} "
                         f"({RING_WHY[dev]})")
    return round(w_m * 1e6, 6), round(l_m * 1e6, 6), cw, cl


def cell_name(dev, w_um, l_um, cw, cl, ring):
    def n(v):
        return f"{v:g}".replace('.', 'p')
    return f"hv_switch_{dev.split('_')[-1]}_w{n(w_um)}_l{n(l_um)}_cmim{n(cw)}x{n(cl)}_{ring}"


def _drive(dev, drive):
    """The boot drive: 'three_level' (the isolated nmos's default, gunwale.cells.hv_switch_3l)
    or 'two_level' (the pmos's only one; on the nmos it parks the open gate at IN)."""
    if drive is None:
        return 'three_level' if dev == 'sg13_hv_nmos' else 'two_level'
    if drive not in DRIVES:
        raise ValueError(f"drive: got {drive!r}; accepts {', '.join(DRIVES)}")
    if drive == 'three_level' and dev != 'sg13_hv_nmos':
        raise ValueError(f"drive: got 'three_level' with {dev}; it is drawn for sg13_hv_nmos only "
                         f"(its open gate is pushed below IN inside the isolated p-well)")
    return drive


def hv_switch(dev='sg13_hv_pmos', w='50u', l=None, boot_cap='cmim:26x26', ring='nwell',
              drive=None, layout=None):
    """The bootstrapped bridge-side switch pair; see the module text. Returns a Cell."""
    w_um, l_um, cw, cl = _check(dev, w, l, boot_cap, ring)
    drive = _drive(dev, drive)
    name = cell_name(dev, w_um, l_um, cw, cl, ring)
    if drive == 'three_level':
        from .hv_switch_3l import build
        name += '_3l'
        return cached(('hv_switch', name, id(layout)),
                      lambda: build(name, w_um, l_um, cw, cl, layout or new_layout()))
    return cached(('hv_switch', name, id(layout)),
                  lambda: _build(name, dev, w_um, l_um, cw, cl, ring, layout or new_layout()))


def spice(name, dev, w_um, l_um, ng, cw, cl, iso=None):
    """The subcircuit. iso = (l, w) in um of the isolbox of the nmos form."""
    sw = f"w={w_um:g}u l={l_um:g}u ng={ng}"
    rs = f"w={RESET_W:g}u l={LEAST_LENGTH[dev]:g}u ng=1"
    cap = f"w={cw:g}u l={cl:g}u"
    inv_n = f"w={INV_WN:g}u l={INV_L:g}u ng=1"
    inv_p = f"w={INV_WP:g}u l={INV_L:g}u ng=1"
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    if dev == 'sg13_hv_pmos':
        lines += ["* switches: drain gate source bulk; wells on IN"]
    else:
        lines += ["* switches: drain gate source bulk; bodies on the isolated p-well, tied to IN"]
    lines += [
        f"XMA OA GA IN IN {dev} {sw}",
        f"XMB OB GB IN IN {dev} {sw}",
        "* reset pair: each gate tied to IN while the other switch is closed",
        f"XMRA GA GB IN IN {dev} {rs}",
        f"XMRB GB GA IN IN {dev} {rs}",
        "* boot capacitors: top plate (TopMetal1) on the gate, bottom plate on the driver",
        f"XCA GA DA cap_cmim {cap}",
        f"XCB GB DB cap_cmim {cap}",
    ]
    if dev == 'sg13_hv_pmos':
        lines += [
            "* lv inverters: PH1 high pulls DA low and closes switch A",
            f"XMNA DA PH1 VSS VSS sg13_lv_nmos {inv_n}",
            f"XMPA DA PH1 VDD VDD sg13_lv_pmos {inv_p}",
            f"XMNB DB PH2 VSS VSS sg13_lv_nmos {inv_n}",
            f"XMPB DB PH2 VDD VDD sg13_lv_pmos {inv_p}",
        ]
    else:
        lines += ["* lv buffers: PH1 high drives DA high and closes switch A"]
        for half, ph in (('A', 'PH1'), ('B', 'PH2')):
            lines += [
                f"XMN1{half} N{half} {ph} VSS VSS sg13_lv_nmos {inv_n}",
                f"XMP1{half} N{half} {ph} VDD VDD sg13_lv_pmos {inv_p}",
                f"XMN2{half} D{half} N{half} VSS VSS sg13_lv_nmos {inv_n}",
                f"XMP2{half} D{half} N{half} VDD VDD sg13_lv_pmos {inv_p}",
            ]
        lines += ["* isolation: the p-well and the NWell ring on IN, the substrate on VSS (kit's isolbox)",
                  f"XISO IN IN VSS isolbox l={iso[0]:g}u w={iso[1]:g}u"]
    return '\n'.join(lines + [".ends"]) + '\n'


def _strips(cell):
    """x-ranges (um) of a MOS PCell's Metal1 source/drain strips, left to right."""
    reg = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), 'Metal1'))).merged()
    return sorted((b.left * 0.001, b.right * 0.001) for b in (p.bbox() for p in reg.each()))


def _gates(cell):
    reg = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), 'GatPoly'))).merged()
    return sorted((b.left * 0.001, b.right * 0.001) for b in (p.bbox() for p in reg.each()))


def _activ(cell):
    b = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), 'Activ'))).bbox()
    return b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001


def _place(parent, child, x, y):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))


def _rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _via1_pad(cell, x, y, h=PAD):
    """A Via1 with Metal1 and Metal2 pads, centred at (x, y)."""
    via_stack(cell, 'Metal1', 'Metal2', x - PAD / 2, y - h / 2, x + PAD / 2, y + h / 2)


def _inverter(half, nmos, pmos, x_inv, y_inv, y_pmos, ring_w):
    """An lv inverter at x_inv: nmos Activ bottom at y_inv, pmos above at y_pmos, one
    poly gate through both with its input contact on a pad to the left. Its nmos
    source runs down to the outer ring (VSS), its pmos source up to the VDD rail.
    Returns (input contact x, y, drain strip of the nmos)."""
    nx1, ny1 = _activ(nmos)[:2]
    px1, py1 = _activ(pmos)[:2]
    _place(half, nmos, x_inv - nx1, y_inv - ny1)
    _place(half, pmos, x_inv - px1, y_pmos - py1)
    ns = [(a + x_inv - nx1, b + x_inv - nx1) for a, b in _strips(nmos)]
    ps = [(a + x_inv - px1, b + x_inv - px1) for a, b in _strips(pmos)]
    ng_ = [(a + x_inv - nx1, b + x_inv - nx1) for a, b in _gates(nmos)][0]
    y_ntap = y_pmos + INV_WP + 0.5
    _rect(half, 'GatPoly', ng_[0], y_inv + INV_WN + 0.1, ng_[1], y_pmos - 0.1)
    _rect(half, 'GatPoly', ng_[0] - 0.45, y_inv + INV_WN + 0.45, ng_[1], y_inv + INV_WN + 0.95)
    ic_x, ic_y = ng_[0] - 0.22, y_inv + INV_WN + 0.7
    _rect(half, 'Cont', ic_x - 0.08, ic_y - 0.08, ic_x + 0.08, ic_y + 0.08)
    # drains joined on the right strips; sources to the rails
    _rect(half, 'Metal1', ns[1][0], y_inv, ns[1][1], y_pmos + INV_WP)
    _rect(half, 'Metal1', ns[0][0], ring_w - 0.1, ns[0][1], y_inv + 0.1)            # VSS to the ring
    _rect(half, 'Metal1', ps[0][0], y_pmos + INV_WP - 0.1, ps[0][1], y_ntap + 0.3)  # VDD to the rail
    # lv n-well tap, joined by the VDD rail drawn in the top cell
    _rect(half, 'Activ', x_inv - 0.2, y_ntap, x_inv + 1.0, y_ntap + 0.6)
    contact_row(half, x_inv - 0.2, y_ntap, x_inv + 1.0, y_ntap + 0.6)
    return ic_x, ic_y, ns[1]


def _build(name, dev, w_um, l_um, cw, cl, ring, ly):
    ng = max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))
    iso = dev == 'sg13_hv_nmos'
    top = ly.create_cell(name)
    half = ly.create_cell(name + '_half')

    sw = pcell(ly, dev, w=f"{w_um:g}u", l=f"{l_um:g}u", ng=ng)
    rst = pcell(ly, dev, w=f"{RESET_W:g}u", l=f"{LEAST_LENGTH[dev]:g}u", ng=1)
    cap = pcell(ly, 'cap_cmim', w=f"{cw:g}u", l=f"{cl:g}u")
    nmos = pcell(ly, 'sg13_lv_nmos', w=f"{INV_WN:g}u", l=f"{INV_L:g}u", ng=1)
    pmos = pcell(ly, 'sg13_lv_pmos', w=f"{INV_WP:g}u", l=f"{INV_L:g}u", ng=1)

    sx1, sy1, sx2, sy2 = _activ(sw)             # switch Activ, origin at its corner
    s_w, s_h = sx2 - sx1, sy2 - sy1
    rx1, ry1, rx2, ry2 = _activ(rst)
    r_w, r_h = rx2 - rx1, ry2 - ry1

    # --- floor plan, half A on the left of the centre line xc --------------
    ring_w = 0.6
    margin = 1.2                                 # outer ring to the parts inside
    cap_gap = 3.0                                # MIM to MIM
    # centre line of the cell: the boot capacitors' row or the hv devices with their
    # rings, whichever is wider, inside the outer ring with its margin
    hv_half = 3.5 + s_w + 0.62 + 0.6 + ring_w + (ISO_SPACE + ISO_RING if iso else 0.31)
    xc = max(ring_w + margin + 0.6 + cw + cap_gap / 2, ring_w + margin + hv_half)
    x_cap = xc - cw - cap_gap / 2                # MIM left edge (M5 plate 0.6 outside)
    y_inv = ring_w + 1.2                         # lv nmos Activ bottom
    y_pmos = y_inv + INV_WN + 1.4                # lv pmos Activ bottom
    y_ntap = y_pmos + INV_WP + 0.5               # lv n-well tap, under the VDD rail
    y_cap = y_ntap + 0.6 + 2.0                   # MIM bottom edge
    # switch Activ bottom; the isolated p-well's NWell ring takes ISO_SPACE + ISO_RING more
    ya = y_cap + cl + 5.6 + (ISO_SPACE + ISO_RING if iso else 0.0)
    yr = ya + 2.0                                # reset device Activ bottom
    xa = xc - 3.5 - s_w                          # switch A Activ left edge
    x3 = xc - 2.3                                # reset device of A (drain on GA)
    x_stack = xa + s_w / 2 - 0.85                # GA stack to TopMetal1, 1.7 um square
    x_gap = (xa + s_w + x3) / 2                  # GA's Metal3 riser between switch and reset
    # lv driver of A: one inverter (pmos) or a buffer of two, the second at x_inv2
    x_inv = x_cap + cw / 2 - (4.5 if iso else 3.0)
    x_inv2 = x_inv + 2.0

    # --- half A: switch A -------------------------------------------------
    _place(half, sw, xa - sx1, ya - sy1)
    strips = [(a + xa - sx1, b + xa - sx1) for a, b in _strips(sw)]
    gates = [(a + xa - sx1, b + xa - sx1) for a, b in _gates(sw)]
    # gate bar: poly below the Activ joining every finger, a contact on each
    _rect(half, 'GatPoly', gates[0][0], ya + BAR_Y1, gates[-1][1], ya + BAR_Y2)
    for g1, g2 in gates:
        gc = (g1 + g2) / 2
        _rect(half, 'Cont', gc - 0.08, ya - 0.52, gc + 0.08, ya - 0.36)
    bar_x2 = x3 + rx1 + 0.23
    _rect(half, 'Metal1', gates[0][0], ya - 0.57, bar_x2, ya - 0.31)
    # source strips (even) to the IN strap, drain strips (odd) to the OA strap
    for i, (a, b) in enumerate(strips):
        xm = (a + b) / 2
        if i % 2 == 0:
            via_stack(half, 'Metal1', 'Metal2', xm - 0.2, ya + 0.3, xm + 0.2, ya + 1.3)
        else:
            via_stack(half, 'Metal1', 'Metal2', xm - 0.2, ya + 3.7, xm + 0.2, ya + 4.7)
    _rect(half, 'Metal2', strips[1][0] - 0.12, ya + 3.7, strips[-2][1] + 0.12, ya + 4.7)   # OA strap

    # --- reset device of A: drain (left strip) on GA, source (right) on IN ----
    _place(half, rst, x3 - rx1, yr - ry1)
    rs = [(a + x3 - rx1, b + x3 - rx1) for a, b in _strips(rst)]
    rg = [(a + x3 - rx1, b + x3 - rx1) for a, b in _gates(rst)][0]
    _rect(half, 'Metal1', rs[0][0], ya - 0.57, rs[0][1], yr + 0.05)        # drain down to the bar
    _rect(half, 'Metal1', rs[1][0], ya + 0.6, rs[1][1], yr + 0.05)         # source down to the IN strap
    _via1_pad(half, (rs[1][0] + rs[1][1]) / 2, ya + 0.8)
    head_x, head_y = gate_head(half, rg[0], rg[1], yr + r_h + 0.18, 'Metal4')

    # --- GA: stack from the gate bar up to TopMetal1, then to the boot capacitor
    # (Metal1 inside the device ring, Metal2 across it, the stack below it)
    via_stack(half, 'Metal1', 'Metal2', x_stack, ya - 1.0, x_stack + 1.7, ya - 0.31)
    y_st = ya - 4.4 - (ISO_SPACE + ISO_RING if iso else 0.0)     # stack below the rings
    _rect(half, 'Metal2', x_stack, y_st, x_stack + 1.7, ya - 0.31)
    via_stack(half, 'Metal2', 'TopMetal1', x_stack, y_st, x_stack + 1.7, y_st + 1.7)
    _place(half, cap, x_cap, y_cap)
    _rect(half, 'TopMetal1', x_stack, y_cap + cl - 1.0, x_stack + 1.7, y_st)
    # GA to the gate of the other half's reset device, on Metal3 (the other way runs on Metal4)
    _rect(half, 'Metal3', x_stack + 1.0, y_st + 0.7, x_gap + 0.15, y_st + 1.0)
    _rect(half, 'Metal3', x_gap - 0.15, y_st + 0.7, x_gap + 0.15, ya + 4.55)

    # --- lv driver of A: PH1 in, DA out to the capacitor's Metal5 plate ------
    ic_x, ic_y, drain = _inverter(half, nmos, pmos, x_inv, y_inv, y_pmos, ring_w)
    via_stack(half, 'Metal1', 'Metal2', ic_x - 0.25, ic_y - 0.2, ic_x + 0.15, ic_y + 0.2)
    _rect(half, 'Metal2', ring_w + 0.4, ic_y - 0.2, ic_x + 0.15, ic_y + 0.2)   # PH1 to the left edge
    x_out = x_inv
    if iso:
        # the buffer's second inverter: the first one's drain into its input contact
        ic2_x, _, drain2 = _inverter(half, nmos, pmos, x_inv2, y_inv, y_pmos, ring_w)
        _rect(half, 'Metal1', drain[0], y_inv + INV_WN + 0.3, ic2_x + 0.2, y_inv + INV_WN + 1.1)
        drain, x_out = drain2, x_inv2
    _rect(half, 'Metal1', drain[0], y_inv + INV_WN + 0.3, x_out + 3.4, y_inv + INV_WN + 1.1)
    via_stack(half, 'Metal1', 'Metal5', x_out + 1.7, y_inv + INV_WN - 0.1, x_out + 3.4, y_inv + INV_WN + 1.6)
    _rect(half, 'Metal5', x_out + 1.7, y_inv + INV_WN - 0.1, x_out + 3.4, y_cap)
    _rect(half, 'NWell', x_inv - 0.62, y_pmos - 0.62, x_out + 1.43, y_ntap + 0.9)

    # --- top: both halves, the shared straps, rings and wires ---------------
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(0, False, 0, 0)))
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.M90, um(2 * xc), 0)))
    xb_r = 2 * xc - xa                           # right edge of switch B's Activ
    # hv region: thick oxide around all four devices (pSD over the pmos)
    hv_x1, hv_x2 = xa - 0.62, xb_r + 0.62
    hv_y1, hv_y2 = ya - 1.0, max(ya + s_h, head_y + 0.3) + 0.62
    _rect(top, 'ThickGateOx', hv_x1, hv_y1, hv_x2, hv_y2)
    if not iso:
        _rect(top, 'pSD', hv_x1 + 0.2, hv_y1 + 0.2, hv_x2 - 0.2, hv_y2 - 0.2)
    # the ring that ties the body to IN: n-tap (the pmos's well) or p-tap (the isolated p-well)
    ring_in = (hv_x1 - 0.6, hv_y1 - 0.6, hv_x2 + 0.6, hv_y2 + 0.6 + 1.2)
    ring_out = (ring_in[0] - ring_w, ring_in[1] - ring_w, ring_in[2] + ring_w, ring_in[3] + ring_w)
    guard_ring(top, ring, *ring_out, ring_w)
    # IN strap across both switches and the reset sources, onto the ring's sides
    strap = [ring_out[0], ring_out[2]]
    if iso:
        # the isolbox: its p-well edge ISO_SPACE outside the p-tap ring, its NWell ring
        # (n-tap and contact ring of the PCell) on IN through the strap too
        pw = (ring_out[0] - ISO_SPACE, ring_out[1] - ISO_SPACE, ring_out[2] + ISO_SPACE, ring_out[3] + ISO_SPACE)
        l_iso, w_iso = pw[2] - pw[0] + 2 * ISO_RING, pw[3] - pw[1] + 2 * ISO_RING
        box_cell = pcell(ly, 'isolbox', l=f"{l_iso:.3f}u", w=f"{w_iso:.3f}u", cont_ring='O')
        _place(top, box_cell, pw[0], pw[1])
        strap = [pw[0] - ISO_RING / 2 - 0.25, pw[2] + ISO_RING / 2 + 0.25]
        hv_outer = (pw[0] - ISO_RING, pw[1] - ISO_RING, pw[2] + ISO_RING, pw[3] + ISO_RING)
        for x in (pw[0] - ISO_RING / 2, pw[2] + ISO_RING / 2):
            via_stack(top, 'Metal1', 'Metal2', x - 0.25, ya + 0.3, x + 0.25, ya + 1.3)
    else:
        hv_outer = tuple(v + d for v, d in zip(ring_out, (-0.31, -0.31, 0.31, 0.31)))
    _rect(top, 'Metal2', strap[0], ya + 0.3, strap[1], ya + 1.3)
    for x in (ring_out[0] + ring_w / 2, ring_out[2] - ring_w / 2):
        via_stack(top, 'Metal1', 'Metal2', x - 0.25, ya + 0.3, x + 0.25, ya + 1.3)
    # GB (Metal4, from the mirrored half) and GA (Metal3) to the reset gates
    xh_a, xh_b = head_x, 2 * xc - head_x
    xg_b = 2 * xc - x_gap
    _rect(top, 'Metal3', x_gap - 0.15, ya + 4.25, xh_b + 0.15, ya + 4.55)
    _rect(top, 'Metal3', xh_b - 0.15, head_y, xh_b + 0.15, ya + 4.55)
    _rect(top, 'Metal4', 2 * xc - x_stack - 1.0, y_st + 0.7, xg_b + 0.15, y_st + 1.0)
    _rect(top, 'Metal4', xg_b - 0.15, y_st + 0.7, xg_b + 0.15, ya + 5.05)
    _rect(top, 'Metal4', xh_a - 0.15, ya + 4.75, xg_b + 0.15, ya + 5.05)
    _rect(top, 'Metal4', xh_a - 0.15, head_y, xh_a + 0.15, ya + 5.05)
    # VDD rail across the drivers' taps
    x_rail1, x_rail2 = x_inv - 0.4, 2 * xc - x_inv + 0.4
    _rect(top, 'Metal1', x_rail1, y_ntap - 0.1, x_rail2, y_ntap + 0.7)
    # outer p-tap ring on VSS
    x_out2 = 2 * xc
    y_out2 = hv_outer[3] + margin + ring_w
    guard_ring(top, 'ptap', 0, 0, x_out2, y_out2, ring_w)
    _rect(top, 'prBoundary', 0, 0, x_out2, y_out2)

    # --- ports, labelled on metal in the top cell ---------------------------
    ports = []

    def label(pname, metal, x1, y1, x2, y2):
        label_port(top, ports, pname, metal, x1, y1, x2, y2)

    label('IN', 'Metal2', ring_out[0], ya + 0.3, ring_in[0], ya + 1.3)
    ox1 = strips[1][0] - 0.12
    label('OA', 'Metal2', ox1, ya + 3.7, ox1 + 1.0, ya + 4.7)
    label('OB', 'Metal2', 2 * xc - ox1 - 1.0, ya + 3.7, 2 * xc - ox1, ya + 4.7)
    label('PH1', 'Metal2', ring_w + 0.4, ic_y - 0.2, ring_w + 1.2, ic_y + 0.2)
    label('PH2', 'Metal2', 2 * xc - ring_w - 1.2, ic_y - 0.2, 2 * xc - ring_w - 0.4, ic_y + 0.2)
    label('VDD', 'Metal1', x_rail1, y_ntap - 0.1, x_rail1 + 0.8, y_ntap + 0.7)
    label('VSS', 'Metal1', x_out2 / 2 - 0.4, 0, x_out2 / 2 + 0.4, ring_w)
    ports.sort(key=lambda p: PORTS.index(p.name))
    if iso:
        # one flat cell: Magic keeps the nmos bodies on the isolated p-well's net only
        # when the devices and the isolbox are drawn in the same cell
        top.flatten(-1, True)
        # the inner nets named on their metal (texts on the drawing layer, no pin): the
        # project's own extraction takes Magic's names, and the benches probe these nets
        x_na = x_inv + 1.0
        for a, b, metal, x, y in (('GA', 'GB', 'Metal2', x_stack + 0.85, ya - 0.65),
                                  ('NA', 'NB', 'Metal1', x_na, y_inv + INV_WN + 0.7),
                                  ('DA', 'DB', 'Metal5', x_out + 2.55, (y_inv + INV_WN + 1.6 + y_cap) / 2)):
            for net, xn in ((a, x), (b, 2 * xc - x)):
                top.shapes(layer(ly, metal)).insert(pya.Text(net, pya.Trans(um(xn), um(y))))
        return Cell(name, top, spice(name, dev, w_um, l_um, ng, cw, cl,
                                     iso=(round(l_iso, 3), round(w_iso, 3))), ports)
    return Cell(name, top, spice(name, dev, w_um, l_um, ng, cw, cl), ports)


def boot_cap_f(boot_cap):
    """Drawn boot capacitance (F) of a 'cmim:WxL' value, plate area only."""
    cw, cl = units.mim_size(boot_cap)
    return cw * cl * CMIM_F_PER_UM2
