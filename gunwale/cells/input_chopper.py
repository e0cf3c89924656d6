"""input_chopper: the chopped input of bridge_input (architecture, sections 2, 3.1 and 3.2):
CH_in, C_in with C_fb, and CH_fb in one flat cell.

- CH_in: two hv_switch cells exactly as the block's role draws them (the isolated hv
  nmos with its three-level boot drive). Xsw_p: IN = INP, OA = XP, OB = XN; Xsw_n:
  IN = INN, OA = XN, OB = XP. PH1 joins INP to XP and INN to XN, PH2 crosses them.
- input_caps as the block draws it: C_in 2 x 64 units, C_fb 2 x 100 fF; its XP bus
  (TopMetal2) on top, XN at the foot, VGP leaving left, VGN right, FBP on top, FBN
  at the foot. Its outline is point-symmetric about its centre in all of these but
  FBN's column.
- CH_fb, the feedback chopper from the amplifier's outputs onto C_fb's bottom plates:
  PH1 joins VON to FBP and VOP to FBN, PH2 crosses them. Each side is a transmission
  gate of two matched pairs (gunwale.primitives.pair): an sg13_lv_nmos pair (A gate
  PH1, B gate PH2) and an sg13_lv_pmos pair (A gate PH1B, B gate PH2B), FBx their
  common S. Two lv inverters make PH1B and PH2B. A transmission gate because the
  outputs and the virtual grounds sit near VDD/2 (0.6 V): an nmos alone has 0.48 V
  of VGS there at VDD 1.08 V, about its threshold with the body effect (studies/
  ch_fb_ron.out: the nmos alone reads 5.2 Mohm at 0.6 V at ss_cold, the gate 34 kohm).
  The pairs are small, 2 fingers of 0.5 um (nmos) and of 1 um (pmos) at 0.13 um:
  C_fb is 100 fF, so the worst closed side, 125 kohm at ss_cold and 0.55 V, settles
  FBx with about 15 ns (with its own wiring; four of them inside the 62.5 ns gating
  pulse, 170 in a 2.5 us phase), while all that a wider gate adds is charge on FBx at
  every edge (3.6 to 4.0 fC of gate charge a closed side, the bound on what it can
  inject).
  Interdigitated (D A B A B D), so that the PH1 and PH2 devices of each pair, which
  alternate on one FBx, inject alike and what is left is the same in both phases;
  the pmos twice as wide as the nmos, since near 0.6 V it carries most of the current.

Floor plan (um, y up; the description in array coordinates, the cell shifted at the
end so that its outer ring starts at the origin):
- input_caps in the middle. Xsw_p on its left, turned a quarter (its switches face
  the array, half A on top: OA beside the XP bus's end, OB beside XN's); Xsw_n is
  Xsw_p turned by half a turn about the array's centre. As the halves of hv_switch
  are mirror images of each other, Xsw_n is also Xsw_p mirrored about the array's
  vertical axis with A and B exchanged: the four switches and their boot
  capacitors match, and the A switch (PH1) of each sits next to the bus of its own
  output. XP and XN reach the buses on TopMetal2 risers, the same length on both.
- Between each switch and the array: its IN on TopMetal1 to the cell's top (INP) or
  foot (INN); the risers; the array's VGP (VGN) route, shielded, out to the left
  (right) edge.
- Above the array CH_fb's FBP half under FBP's exit; below it the FBN half, the FBP
  half mirrored about the array's horizontal axis. Each half: the nmos pair, the
  pmos pair (S, DA, DB tracks joined straight through), one inverter; the four gate
  buses between it and the array, the VDD bus outside it.
- Left of Xsw_p a channel of Metal2 lines from the top buses to the bottom ones
  (PH1, PH2, PH1B, PH2B, VON, VOP, VDD, nested, VON and VOP swapped once), from
  which the ports leave on Metal4 to the left edge; right of Xsw_n, PH1, PH2 and VDD.
- An outer p-tap ring on VSS round the whole; every ring inside joined to it.

The cell is flattened (Magic keeps each isolated nmos body on its p-well only when
device and isolbox are in one flat cell). The texts of the parts are taken out and
put back renamed: the inner nets of Xsw_p with the prefix P_, those of Xsw_n with N_,
so that no name lies on two nets. The SPICE is flat with the same names: the
hv_switch subcircuit expanded twice, then input_caps' lines and CH_fb's.
"""
import re

from ..cell import Cell, cached, label_port
from ..pdk import pya, layer, box, um, new_layout, pcell, LAYERS
from ..primitives import via_stack, contact_row
from ..primitives.routes import shielded_route, SHIELD_W
from . import gap_logic as gl

PORTS = ['INP', 'INN', 'VGP', 'VGN', 'VOP', 'VON', 'PH1', 'PH2', 'VDD', 'VSS', 'VOP_PF', 'VON_PF']
# the parts, as the block draws them (scripts/tile.py)
SWITCH = dict(dev='sg13_hv_nmos', w='20u', l=None, boot_cap='cmim:12x12', ring='ptap')
CAPS = dict(n=64, side='10.2u', fb_side='8.13u', rows=8, pf_side='7.5u')
TG = {'n': dict(dev='sg13_lv_nmos', w='0.5u', l='0.13u', nf=2, pattern='interdigitated', dummies=1),
      'p': dict(dev='sg13_lv_pmos', w='1u', l='0.13u', nf=2, pattern='interdigitated', dummies=1)}
INV_WN, INV_WP, INV_L = 1.0, 2.0, 0.13
SW_PORTS = ['IN', 'OA', 'OB', 'PH1', 'PH2', 'VDD', 'VSS']
SW_NETS = {'P': {'IN': 'INP', 'OA': 'XP', 'OB': 'XN'}, 'N': {'IN': 'INN', 'OA': 'XN', 'OB': 'XP'}}
METAL_NUMS = {LAYERS[m][0] for m in ('Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2')}

# hv_switch as drawn (unturned, um): the Via2 columns on its straps, chosen between its Via1s
SW_IN_X, SW_OA_X, SW_OB_X = 25.4, 27.89, 34.51
SW_IN_Y, SW_DRAIN_Y = (91.25, 91.73), (94.66, 95.14)
SW_VDD_VIA = (31.2, 8.5)          # on gap_logic's VDD pin (Metal3)
# drawing (um)
RING_W = 0.6
TRACK = 0.4                       # Metal2 buses and channel lines
PITCH = 0.8
STACK = 2.0                       # a stack up to TopMetal1 or TopMetal2
TM = 2.0                          # TopMetal1 and TopMetal2 wires
EXIT_W = 0.6                      # Metal3 from a switch's strap to its stack
RISER_GAP = 3.0                   # the array's ring to the XP/XN risers' centre
IN_GAP = 4.0                      # risers to the IN line, centre to centre
SW_GAP = 3.0                      # IN line's centre to the switch's ring
CH_EDGE = 1.2                     # a switch's ring to the first channel line's centre
EDGE_GAP = 1.0                    # the last line to the outer ring's inner edge
SWAP_Y = (19.0, 20.0, 21.0)       # where VOP and VON change places in the left channel
PORT_Y0 = 100.5                   # the ports' Metal4 stubs to the left edge, from here up


def _n(v):
    return f"{v:g}".replace('.', 'p')


def cell_name():
    from .. import units
    w = units.si(SWITCH['w'], 'w') * 1e6
    cw, _ = units.mim_size(SWITCH['boot_cap'])
    return (f"input_chopper_hvn{_n(w)}_cmim{_n(cw)}_cin{CAPS['n']}_s{_n(float(CAPS['side'][:-1]))}"
            f"_f{_n(float(CAPS['fb_side'][:-1]))}_tgn{_n(float(TG['n']['w'][:-1]))}"
            f"_tgp{_n(float(TG['p']['w'][:-1]))}_pf{_n(float(CAPS['pf_side'][:-1]))}")


def input_chopper(layout=None):
    """The chopped input of bridge_input; see the module text. Returns a Cell."""
    name = cell_name()
    return cached(('input_chopper', name, id(layout)), lambda: _build(name, layout or new_layout()))


# ---------------------------------------------------------------------------
# the schematic
# ---------------------------------------------------------------------------

def _device(line):
    """(instance, nets, model and parameters) of a SPICE device line."""
    words = line.split()
    k = max(i for i, w in enumerate(words) if '=' not in w)
    return words[0], words[1:k], words[k:]


def expand(sub_text, prefix, nets, inner_prefix='', tag=None):
    """The device lines of a subcircuit, flat: each instance named X<prefix><name less
    its X>, each port net mapped by `nets`, every other net given inner_prefix.
    Comments are kept, each led by `tag` (default the prefix)."""
    lines = sub_text.strip().splitlines()
    head = [ln for ln in lines if ln.lower().startswith('.subckt')]
    if len(head) != 1:
        raise ValueError(f"expand: {len(head)} .subckt lines")
    ports = head[0].split()[2:]
    if set(nets) != set(ports):
        raise ValueError(f"expand: ports {ports}, mapped {sorted(nets)}")
    out = []
    for ln in lines:
        if not ln.strip() or ln.lower().startswith(('.subckt', '.ends')):
            continue
        if ln.startswith('*'):
            out.append(f"* {tag or prefix}: {ln[1:].strip()}")
            continue
        inst, pins, rest = _device(ln)
        pins = [nets[p] if p in nets else inner_prefix + p for p in pins]
        out.append(' '.join([f"X{prefix}{inst[1:]}"] + pins + rest))
    return out


def inner_nets(sub_text):
    """Nets of a subcircuit that are not its ports, in order of appearance."""
    lines = sub_text.strip().splitlines()
    ports = next(ln for ln in lines if ln.lower().startswith('.subckt')).split()[2:]
    seen = []
    for ln in lines:
        if ln[:1].upper() != 'X':
            continue
        for p in _device(ln)[1]:
            if p not in ports and p not in seen:
                seen.append(p)
    return seen


def _turned(line):
    """An isolbox line of a switch turned a quarter: its l (along x) and w exchanged, as
    drawn here; the kit's model takes only their product and sum."""
    words = line.split()
    if len(words) < 2 or 'isolbox' not in words:
        return line
    size = {w.split('=')[0]: w.split('=')[1] for w in words if w[:2] in ('l=', 'w=')}
    return ' '.join(f"l={size['w']}" if w[:2] == 'l=' else f"w={size['l']}" if w[:2] == 'w=' else w
                    for w in words)


def spice(name, sw, caps, pn, pp):
    lines = [f".subckt {name} {' '.join(PORTS)}",
             "* CH_in: two hv_switch cells, flat; the inner nets of Xsw_p named P_*, of Xsw_n N_*;"
             " both turned a quarter, so each isolbox's l and w are exchanged",
             f"* Xsw_p: {sw.name} with IN=INP OA=XP OB=XN"]
    for side in ('P', 'N'):
        if side == 'N':
            lines.append(f"* Xsw_n: {sw.name} with IN=INN OA=XN OB=XP")
        nets = {p: SW_NETS[side].get(p, p) for p in SW_PORTS}
        lines += [_turned(ln) for ln in expand(sw.spice, f"{side}_", nets, f"{side}_", f"Xsw_{side.lower()}")]
    lines.append(f"* C_in and C_fb: {caps.name}, flat")
    lines += expand(caps.spice, '', {p: p for p in ('XP', 'XN', 'VGP', 'VGN', 'FBP', 'FBN', 'VSS', 'PFP', 'PFN')},
                    tag='input_caps')
    lines.append("* CH_fb: PH1 joins VON to FBP and VOP to FBN, PH2 crosses them; each side an nmos"
                 " pair (A PH1, B PH2) and a pmos pair (A PH1B, B PH2B) on FBx")
    for fb, (da, db) in (('FBP', ('VON', 'VOP')), ('FBN', ('VOP', 'VON'))):
        for kind, pair_cell, ga, gb, bulk in (('N', pn, 'PH1', 'PH2', 'VSS'), ('P', pp, 'PH1B', 'PH2B', 'VDD')):
            nets = {'DA': da, 'DB': db, 'GA': ga, 'GB': gb, 'S': fb, 'B': bulk}
            lines += expand(pair_cell.spice, f"{fb}{kind}_", nets,
                            tag=f"{fb} {'nmos' if kind == 'N' else 'pmos'} pair {pair_cell.name}")
    lines.append("* CH_pf: PH1 joins VOP_PF to PFP and VON_PF to PFN, PH2 crosses them (PFP follows XP's"
                 " sign); each side an nmos pair (A PH1, B PH2) and a pmos pair (A PH1B, B PH2B) on PFx")
    for pf, (da, db) in (('PFP', ('VOP_PF', 'VON_PF')), ('PFN', ('VON_PF', 'VOP_PF'))):
        for kind, pair_cell, ga, gb, bulk in (('N', pn, 'PH1', 'PH2', 'VSS'), ('P', pp, 'PH1B', 'PH2B', 'VDD')):
            nets = {'DA': da, 'DB': db, 'GA': ga, 'GB': gb, 'S': pf, 'B': bulk}
            lines += expand(pair_cell.spice, f"{pf}{kind}_", nets,
                            tag=f"{pf} {'nmos' if kind == 'N' else 'pmos'} pair {pair_cell.name}")
    lines += ["* the inverters of the pmos gates",
              f"XINV1N PH1B PH1 VSS VSS sg13_lv_nmos w={INV_WN:g}u l={INV_L:g}u ng=1",
              f"XINV1P PH1B PH1 VDD VDD sg13_lv_pmos w={INV_WP:g}u l={INV_L:g}u ng=1",
              f"XINV2N PH2B PH2 VSS VSS sg13_lv_nmos w={INV_WN:g}u l={INV_L:g}u ng=1",
              f"XINV2P PH2B PH2 VDD VDD sg13_lv_pmos w={INV_WP:g}u l={INV_L:g}u ng=1",
              ".ends"]
    text = '\n'.join(lines) + '\n'
    names = [ln.split()[0] for ln in lines if ln[:1] == 'X']
    if len(names) != len(set(names)):
        raise ValueError("input_chopper: an instance name is used twice")
    return text


# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------

def _texts(cell):
    """[(string, layer index, x um, y um)] of the texts on metal layers (drawing)."""
    ly = cell.layout()
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer not in METAL_NUMS or info.datatype != 0:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                t = s.text
                out.append((t.string, li, t.x * ly.dbu, t.y * ly.dbu))
    return out


def _wipe(cell):
    """Remove the texts on metal layers (drawing and text datatypes) and every pin shape."""
    ly = cell.layout()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer not in METAL_NUMS:
            continue
        shapes = cell.shapes(li)
        if info.datatype == 2:
            shapes.clear()
        elif info.datatype in (0, 25):
            for s in [s for s in shapes.each() if s.is_text()]:
                shapes.erase(s)


def _prb(cell):
    """The prBoundary box (um) of a built cell."""
    b = pya.Region(cell.begin_shapes_rec(layer(cell.layout(), 'prBoundary'))).bbox()
    return b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001


class _Draw:
    """Drawing in the top cell through a transformation t (pya.DTrans)."""

    def __init__(self, cell, t=None):
        self.cell, self.t = cell, t or pya.DTrans()

    def _box(self, x1, y1, x2, y2):
        b = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.t)
        return b.left, b.bottom, b.right, b.top

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer(self.cell.layout(), name)).insert(box(*self._box(x1, y1, x2, y2)))

    def stack(self, bottom, top, x1, y1, x2, y2):
        via_stack(self.cell, bottom, top, *self._box(x1, y1, x2, y2))

    def via(self, name, x, y):
        h = 0.095
        self.rect(name, x - h, y - h, x + h, y + h)

    def text(self, name, s, x, y):
        p = self.t * pya.DPoint(x, y)
        self.cell.shapes(layer(self.cell.layout(), name)).insert(pya.Text(s, pya.Trans(um(p.x), um(p.y))))

    def place(self, child, t_local):
        self.cell.insert(pya.CellInstArray(child.cell_index(), (self.t * t_local).to_itype(0.001)))

    def point(self, x, y):
        p = self.t * pya.DPoint(x, y)
        return p.x, p.y


def inverter(ly):
    """An lv inverter on gap_logic's rows: VSS rail (p-tap) along the bottom, the nmos,
    the gate pad, the pmos, the VDD rail (n-tap) along the top. Returns (cell, pins):
    IN and OUT are Metal3 pads (x, y) um, the rails (y1, y2)."""
    cell = ly.create_cell('input_chopper_inverter')
    n = pcell(ly, 'sg13_lv_nmos', w=f"{INV_WN:g}u", l=f"{INV_L:g}u", ng=1)
    p = pcell(ly, 'sg13_lv_pmos', w=f"{INV_WP:g}u", l=f"{INV_L:g}u", ng=1)
    x0 = 1.0
    mn = gl._put(cell, n, x0, gl.YN)
    mp = gl._put(cell, p, x0, gl.YP)
    g = mn['gate']
    gl._rect(cell, 'GatPoly', g[0], g[3] - 0.01, g[2], mp['gate'][1] + 0.01)
    cx = gl._gate_pad(cell, g, 'L')
    gl._to_vss(cell, mn['m1'][0])
    gl._to_vdd(cell, mp['m1'][0])
    d, pd = mn['m1'][1], mp['m1'][1]
    gl._rect(cell, 'Metal1', d[0], d[3] - 0.1, d[2], pd[1] + 0.1)
    w = round(mn['activ'][2] + 1.6, 3)
    # output: a stack on the pmos drain, its Metal3 drawn out to the right so that the
    # drop below keeps clear of the input's; input: a Via2 on the gate pad's Metal2
    xd, yd = round((pd[0] + pd[2]) / 2, 3), gl.YP + 1.0
    via_stack(cell, 'Metal1', 'Metal3', xd - 0.2, yd - 0.2, xd + 0.2, yd + 0.2)
    x_out = round(xd + 0.7, 3)
    gl._rect(cell, 'Metal3', xd - 0.2, yd - 0.2, x_out + 0.2, yd + 0.2)
    gl._cut(cell, 'Via2', cx, gl.YG)
    gl._rect(cell, 'Metal3', cx - 0.2, gl.YG - 0.2, cx + 0.2, gl.YG + 0.2)
    # rails, taps and the well
    gl._rect(cell, 'Metal1', 0, gl.VSS_Y[0], w, gl.VSS_Y[1])
    gl._rect(cell, 'Activ', 0.3, gl.VSS_Y[0], w - 0.3, gl.VSS_Y[1])
    gl._rect(cell, 'pSD', 0.2, gl.VSS_Y[0] - 0.1, w - 0.2, gl.PSD_TAP_TOP)
    contact_row(cell, 0.3, gl.VSS_Y[0], w - 0.3, gl.VSS_Y[1])
    gl._rect(cell, 'Metal1', 0, gl.VDD_Y[0], w, gl.VDD_Y[1])
    gl._rect(cell, 'Activ', 0.3, gl.NTAP_Y[0], w - 0.3, gl.NTAP_Y[1])
    contact_row(cell, 0.3, gl.NTAP_Y[0], w - 0.3, gl.NTAP_Y[1])
    gl._rect(cell, 'NWell', 0, gl.NWELL_Y1, w, gl.H)
    gl._rect(cell, 'pSD', 0.2, gl.PSD_P[0], w - 0.2, gl.YP + INV_WP + 0.3)
    pins = {'IN': (round(cx, 3), gl.YG), 'OUT': (x_out, yd), 'VSS': gl.VSS_Y, 'VDD': gl.VDD_Y, 'W': w, 'H': gl.H}
    return cell, pins


def _build(name, ly):
    from .hv_switch import hv_switch
    from .input_caps import input_caps
    from ..primitives.pair import pair

    top = ly.create_cell(name)
    sw = hv_switch(**SWITCH, layout=ly)
    caps = input_caps(**CAPS, layout=ly)
    pn, pp = pair(**TG['n'], layout=ly), pair(**TG['p'], layout=ly)
    inv, ip = inverter(ly)
    d = _Draw(top)

    # --- the parts' geometry ------------------------------------------------
    rx1, ry1, rx2, ry2 = _prb(caps.layout)              # the array's ring, outer edge
    cx, cy = (rx1 + rx2) / 2, (ry1 + ry2) / 2
    xp_bus, xn_bus = caps.port('XP').box, caps.port('XN').box
    # the XN bus is the XP bus turned half a turn about the array's centre (the A and B
    # columns are mirror images), so that the half-turned wiring serves both
    if any(abs(xp_bus[k] + xn_bus[(k + 2) % 4] - 2 * (cx, cy)[k % 2]) > 1e-6 for k in range(4)):
        raise ValueError("input_chopper: the array's XP and XN buses are not placed about its centre")
    fbp, fbn = caps.port('FBP').box, caps.port('FBN').box
    x_fbp, x_fbn = (fbp[0] + fbp[2]) / 2, (fbn[0] + fbn[2]) / 2
    pfp, pfn = caps.port('PFP').box, caps.port('PFN').box
    x_pfp, x_pfn = (pfp[0] + pfp[2]) / 2, (pfn[0] + pfn[2]) / 2
    if abs((x_pfn - x_pfp) - (x_fbn - x_fbp)) > 1e-6:
        raise ValueError("input_chopper: C_pf's exits are not shifted as C_fb's, so CH_pf's halves "
                         "cannot be placed as CH_fb's")
    vgp, vgn = caps.port('VGP').box, caps.port('VGN').box
    _, _, sw_w, sw_h = _prb(sw.layout)
    xc_sw = sw_w / 2
    nx1, ny1, nx2, ny2 = _prb(pn.layout)
    px1, py1, px2, py2 = _prb(pp.layout)
    n_w, p_w = nx2 - nx1, px2 - px1
    dp = pp.port('S').box[1] - pn.port('S').box[1]      # the pmos pair's tracks lie this much higher

    # --- CH_in: the switches and the inner channels ----------------------------
    x_xp = rx1 - RISER_GAP                             # XP / XN risers' centre
    x_in = x_xp - IN_GAP                               # INP's TopMetal1 line
    x_sw2 = x_in - SW_GAP                              # Xsw_p's ring, right edge (its top, turned)
    dx, dy = x_sw2 - sw_h, cy + xc_sw
    t_p = pya.DTrans(pya.DTrans.R270, pya.DVector(dx, dy))            # (x, y) -> (y + dx, dy - x)
    t_n = pya.DTrans(pya.DTrans.R90, pya.DVector(2 * cx - dx, 2 * cy - dy))
    half = pya.DTrans(pya.DTrans.R180, pya.DVector(2 * cx, 2 * cy))   # Xsw_p's side onto Xsw_n's
    d.place(sw.layout, t_p)
    d.place(sw.layout, t_n)
    d.place(caps.layout, pya.DTrans())

    # --- CH_fb: the FBP half above the array, the FBN half its mirror image ------
    y0 = ry2
    bus_y = [y0 + 1.0 + PITCH * k for k in range(4)]   # PH1, PH2, PH1B, PH2B
    y_pr = bus_y[3] + TRACK / 2 + 1.0                 # the nmos pair's ring, bottom
    x_n = x_fbp - 1.0 - n_w                            # nmos pair's ring, left edge
    x_p = x_fbp + 1.0                                  # pmos pair's
    x_inv = x_p + p_w + 0.31 + 2.0                     # inverter, left edge
    y_da, y_db, y_s = (y_pr - ny1 + pn.port(k).box[1] + TRACK / 2 for k in ('DA', 'DB', 'S'))
    y_vdd = y_pr + (ny2 - ny1) + 0.6 + 0.3             # VDD bus centre (0.6 wide)
    y_ring = y_vdd + 0.3 + 1.0                         # outer ring's inner edge, top
    # CH_pf's halves in the same row, over C_pf's exits, right of CH_fb's inverter
    x_n2 = x_pfp - 1.0 - n_w
    x_p2 = x_pfp + 1.0
    if x_n2 < x_inv + ip['W'] + 2.0:
        raise ValueError("input_chopper: CH_pf's nmos pair would overlap CH_fb's inverter")
    t_top = pya.DTrans()
    t_bot = pya.DTrans(pya.DTrans.M0, pya.DVector(x_fbn - x_fbp, 2 * cy))
    for t in (t_top, t_bot):
        h = _Draw(top, t)
        h.place(pn.layout, pya.DTrans(pya.DVector(x_n - nx1, y_pr - ny1)))
        h.place(pp.layout, pya.DTrans(pya.DVector(x_p - px1, y_pr - dp - py1)))
        h.place(inv, pya.DTrans(pya.DVector(x_inv, y_pr)))
        h.place(pn.layout, pya.DTrans(pya.DVector(x_n2 - nx1, y_pr - ny1)))
        h.place(pp.layout, pya.DTrans(pya.DVector(x_p2 - px1, y_pr - dp - py1)))

    # the parts' texts, before the cell is flattened and they are wiped
    texts = []
    for side, t in (('P', t_p), ('N', t_n)):
        for s, li, x, y in _texts(sw.layout):
            net = SW_NETS[side].get(s, s) if s in SW_PORTS else f"{side}_{s}"
            p = t * pya.DPoint(x, y)
            texts.append((net, li, p.x, p.y))
    texts += [(s, li, x, y) for s, li, x, y in _texts(caps.layout)]
    top.flatten(-1, False)
    _wipe(top)
    for s, li, x, y in texts:
        top.shapes(li).insert(pya.Text(s, pya.Trans(um(x), um(y))))

    # --- CH_in wiring: OA, OB, IN out of Xsw_p; the same turned for Xsw_n ----------
    y_oa, y_ob, y_inx = dy - SW_OA_X, dy - SW_OB_X, dy - SW_IN_X
    # each bus drawn out far enough that its half-turned copy reaches the other bus too
    x_join = max(xp_bus[0], xn_bus[0], 2 * cx - xp_bus[2], 2 * cx - xn_bus[2]) + 1.0
    for dd in (d, _Draw(top, half)):
        for y_e, vias, x_stack, top_metal in ((y_oa, SW_DRAIN_Y, x_xp, 'TopMetal2'),
                                              (y_ob, SW_DRAIN_Y, x_xp, 'TopMetal2'),
                                              (y_inx, SW_IN_Y, x_in, 'TopMetal1')):
            for v in vias:
                dd.via('Via2', dx + v, y_e)
            dd.rect('Metal3', dx + min(vias) - 0.17, y_e - EXIT_W / 2, x_stack, y_e + EXIT_W / 2)
            dd.stack('Metal3', top_metal, x_stack - STACK / 2, y_e - STACK / 2,
                     x_stack + STACK / 2, y_e + STACK / 2)
        # XP riser up to the XP bus, XN riser down to the XN bus, both buses drawn out to them
        dd.rect('TopMetal2', x_xp - TM / 2, y_oa - STACK / 2, x_xp + TM / 2, xp_bus[3])
        dd.rect('TopMetal2', x_xp - TM / 2, xp_bus[1], x_join, xp_bus[3])
        dd.rect('TopMetal2', x_xp - TM / 2, xn_bus[1], x_xp + TM / 2, y_ob + STACK / 2)
        dd.rect('TopMetal2', x_xp - TM / 2, xn_bus[1], x_join, xn_bus[3])
    d.text('TopMetal2', 'XP', x_xp, (y_oa + xp_bus[1]) / 2)
    d.text('TopMetal2', 'XN', x_xp, (y_ob + xn_bus[3]) / 2)

    # --- the left channel (x) and the outer ring --------------------------------
    xl = [dx - CH_EDGE - PITCH * k for k in range(6)]        # PH1 PH2 PH1B PH2B, DA-level, DB-level
    xl.append(xl[5] - PITCH - 0.1)                             # VDD, 0.6 wide
    x_r0 = 2 * cx - dx + CH_EDGE                               # right channel: PH1 / PH2
    x_r1 = x_r0 + PITCH + 0.1                                  # VDD
    x_r2 = x_r1 + PITCH + 0.1                                  # CH_pf's DA-level (VOP_PF on top)
    x_r3 = x_r2 + PITCH                                        # CH_pf's DB-level (VON_PF on top)
    ox1 = xl[6] - 0.3 - EDGE_GAP - RING_W                      # outer ring, outer edges
    ox2 = x_r3 + TRACK / 2 + EDGE_GAP + RING_W
    oy2 = y_ring + RING_W
    oy1 = 2 * cy - oy2
    d.rect('TopMetal1', x_in - TM / 2, y_inx - STACK / 2, x_in + TM / 2, oy2)          # INP to the top
    _Draw(top, half).rect('TopMetal1', x_in - TM / 2, y_inx - STACK / 2, x_in + TM / 2, oy2)

    # --- CH_fb halves: joins, stacks, drops, straps ------------------------------
    def drop(h, x, y_from, y_to, on_track=True):
        """A Metal3 drop from a pair's track (a Via2 there) or an inverter's Metal3 pin
        at y_from to a bus at y_to (a Via2)."""
        h.rect('Metal3', x - 0.2, min(y_from, y_to) - 0.2, x + 0.2, max(y_from, y_to) + 0.2)
        if on_track:
            h.via('Via2', x, y_from)
        h.via('Via2', x, y_to)

    n_port, p_port = pn.port, pp.port
    reach = {}                                                  # farthest x each gate bus must reach
    for half_name, t, sx, inv_in, inv_out in (('top', t_top, 0.0, 0, 2), ('bot', t_bot, x_fbn - x_fbp, 1, 3)):
        h = _Draw(top, t)
        xs_n = lambda b: x_n - nx1 + b  # noqa: E731 - the nmos pair's x to here
        xs_p = lambda b: x_p - px1 + b  # noqa: E731
        # S joined between the pairs, FBx's stack on it, Metal4 down to the array's exit
        h.rect('Metal2', xs_n(n_port('DB').box[2]) - 0.1, y_s - TRACK / 2, xs_p(p_port('S').box[0]) + 0.1,
               y_s + TRACK / 2)
        h.stack('Metal2', 'Metal4', x_fbp - 0.2, y_s - TRACK / 2, x_fbp + 0.2, y_s + TRACK / 2)
        h.rect('Metal4', x_fbp - 0.3, fbp[1] + 0.1, x_fbp + 0.3, y_s + TRACK / 2)
        # DA and DB straight through both pairs and out to the left channel
        for y, k in ((y_da, 4), (y_db, 5)):
            h.rect('Metal2', xl[k] - sx - TRACK / 2, y - TRACK / 2, xs_p(p_port('S').box[0]) + 0.1, y + TRACK / 2)
        # gate drops: nmos GA (PH1) at its left end, GB (PH2) at its right; pmos likewise
        g_n = {k: y_pr + (n_port(k).box[1] + n_port(k).box[3]) / 2 - ny1 for k in ('GA', 'GB')}
        g_p = {k: y_pr - dp + (p_port(k).box[1] + p_port(k).box[3]) / 2 - py1 for k in ('GA', 'GB')}
        xs = {0: xs_n(n_port('GA').box[0]) + 0.3, 1: xs_n(n_port('GB').box[2]) - 0.3,
              2: xs_p(p_port('GA').box[0]) + 0.3, 3: xs_p(p_port('GB').box[2]) - 0.3}
        drop(h, xs[0], g_n['GA'], bus_y[0])
        drop(h, xs[1], g_n['GB'], bus_y[1])
        drop(h, xs[2], g_p['GA'], bus_y[2])
        drop(h, xs[3], g_p['GB'], bus_y[3])
        xi, yi = x_inv + ip['IN'][0], y_pr + ip['IN'][1]
        xo, yo = x_inv + ip['OUT'][0], y_pr + ip['OUT'][1]
        drop(h, xi, yi, bus_y[inv_in], on_track=False)
        drop(h, xo, yo, bus_y[inv_out], on_track=False)
        ends = dict(xs)
        ends[inv_in], ends[inv_out] = max(ends[inv_in], xi), max(ends[inv_out], xo)
        reach[half_name] = {k: h.point(x, 0)[0] for k, x in ends.items()}
        # rings: the nmos pair's (VSS) down to the array's ring and up to the outer ring, the
        # inverter's VSS rail down to the array's ring; the pmos ring (VDD) and the inverter's
        # VDD rail up to the VDD bus
        xm = x_n + n_w / 2
        h.rect('Metal1', xm - 0.3, y0 - 0.3, xm + 0.3, y_pr + 0.3)
        h.rect('Metal1', xm - 0.3, y_pr + (ny2 - ny1) - 0.3, xm + 0.3, y_ring + 0.3)
        h.rect('Metal1', x_inv + 0.6, y0 - 0.3, x_inv + 1.2, y_pr + 0.3)
        for x1 in (x_p + p_w / 2 - 0.3, x_inv + 0.6):
            y_from = y_pr - dp + (py2 - py1) - 0.3 if x1 < x_inv else y_pr + ip['VDD'][0]
            h.rect('Metal1', x1, y_from, x1 + 0.6, y_vdd + 0.3)
            h.via('Via1', x1 + 0.3, y_vdd)
        h.text('Metal2', 'PH1B' if half_name == 'top' else 'PH2B', xo, bus_y[inv_out])

    # --- CH_pf halves: S onto C_pf's exit, DA and DB out to the right channel -------
    for half_name, t, sx in (('top', t_top, 0.0), ('bot', t_bot, x_fbn - x_fbp)):
        h = _Draw(top, t)
        xs_n = lambda b: x_n2 - nx1 + b  # noqa: E731
        xs_p = lambda b: x_p2 - px1 + b  # noqa: E731
        h.rect('Metal2', xs_n(n_port('DB').box[2]) - 0.1, y_s - TRACK / 2, xs_p(p_port('S').box[0]) + 0.1,
               y_s + TRACK / 2)
        h.stack('Metal2', 'Metal4', x_pfp - 0.2, y_s - TRACK / 2, x_pfp + 0.2, y_s + TRACK / 2)
        h.rect('Metal4', x_pfp - 0.3, pfp[1] + 0.1, x_pfp + 0.3, y_s + TRACK / 2)
        # DA and DB through both pairs, on Metal2 to short of the VDD line, over it on Metal3
        x_hop = x_r1 - 0.3 - 0.6 - sx
        for y, x_line in ((y_da, x_r2 - sx), (y_db, x_r3 - sx)):
            h.rect('Metal2', xs_n(n_port('DA').box[0]) - 0.1, y - TRACK / 2, x_hop + TRACK / 2, y + TRACK / 2)
            h.via('Via2', x_hop, y)
            h.rect('Metal3', x_hop - 0.2, y - 0.2, x_line + 0.2, y + 0.2)
            h.via('Via2', x_line, y)
        g_n = {k: y_pr + (n_port(k).box[1] + n_port(k).box[3]) / 2 - ny1 for k in ('GA', 'GB')}
        g_p = {k: y_pr - dp + (p_port(k).box[1] + p_port(k).box[3]) / 2 - py1 for k in ('GA', 'GB')}
        xs = {0: xs_n(n_port('GA').box[0]) + 0.3, 1: xs_n(n_port('GB').box[2]) - 0.3,
              2: xs_p(p_port('GA').box[0]) + 0.3, 3: xs_p(p_port('GB').box[2]) - 0.3}
        drop(h, xs[0], g_n['GA'], bus_y[0])
        drop(h, xs[1], g_n['GB'], bus_y[1])
        drop(h, xs[2], g_p['GA'], bus_y[2])
        drop(h, xs[3], g_p['GB'], bus_y[3])
        for k, x in xs.items():
            reach[half_name][k] = max(reach[half_name][k], h.point(x, 0)[0])
        # rings: the nmos pair's (VSS) to the array's ring and the outer ring, the pmos
        # pair's (VDD) up to the VDD bus
        xm = x_n2 + n_w / 2
        h.rect('Metal1', xm - 0.3, y0 - 0.3, xm + 0.3, y_pr + 0.3)
        h.rect('Metal1', xm - 0.3, y_pr + (ny2 - ny1) - 0.3, xm + 0.3, y_ring + 0.3)
        x1 = x_p2 + p_w / 2 - 0.3
        h.rect('Metal1', x1, y_pr - dp + (py2 - py1) - 0.3, x1 + 0.6, y_vdd + 0.3)
        h.via('Via1', x1 + 0.3, y_vdd)

    # --- buses (Metal2), top and bottom, nested with the channels' lines -----------
    nets_top = ['PH1', 'PH2', 'PH1B', 'PH2B', 'VON', 'VOP', 'VDD']
    nets_bot = ['PH1', 'PH2', 'PH1B', 'PH2B', 'VOP', 'VON', 'VDD']
    for half_name, sgn in (('top', 1), ('bot', -1)):
        ys = [cy + sgn * (y - cy) for y in bus_y]
        r = reach[half_name]
        right = {k: r[k] + 0.2 for k in range(4)}
        # PH2 on top and PH1 at the foot go on to Xsw_n's pins in the right channel
        right[1 if sgn > 0 else 0] = x_r0 + TRACK / 2
        for k in range(4):
            d.rect('Metal2', xl[k] - TRACK / 2, ys[k] - TRACK / 2, right[k], ys[k] + TRACK / 2)
        yv = cy + sgn * (y_vdd - cy)
        d.rect('Metal2', xl[6] - 0.3, yv - 0.3, x_r1 + 0.3, yv + 0.3)
        nets = nets_top if sgn > 0 else nets_bot
        for k, y in list(enumerate(ys)) + [(4, cy + sgn * (y_da - cy)), (5, cy + sgn * (y_db - cy))]:
            d.text('Metal2', nets[k], xl[k], y)
        d.text('Metal2', 'VDD', xl[6], yv)

    # --- the left channel's lines ------------------------------------------------
    y_top = [*bus_y, y_da, y_db, y_vdd]
    y_bot = [2 * cy - y for y in y_top]
    for k in (0, 1, 2, 3):
        d.rect('Metal2', xl[k] - TRACK / 2, y_bot[k] - TRACK / 2, xl[k] + TRACK / 2, y_top[k] + TRACK / 2)
    d.rect('Metal2', xl[6] - 0.3, y_bot[6] - 0.3, xl[6] + 0.3, y_top[6] + 0.3)
    # VON: x4 above the swap, x5 below it (a Metal2 step); VOP: x5 above, x4 below (a Metal3 step)
    yc, ya, yb = SWAP_Y
    w2 = TRACK / 2
    d.rect('Metal2', xl[4] - w2, ya - w2, xl[4] + w2, y_top[4] + w2)            # VON
    d.rect('Metal2', xl[5] - w2, ya - w2, xl[4] + w2, ya + w2)
    d.rect('Metal2', xl[5] - w2, y_bot[5] - w2, xl[5] + w2, ya + w2)
    d.rect('Metal2', xl[5] - w2, yb - w2, xl[5] + w2, y_top[5] + w2)            # VOP
    d.rect('Metal3', xl[5] - w2, yc - w2, xl[5] + w2, yb + w2)
    d.rect('Metal3', xl[5] - w2, yc - w2, xl[4] + w2, yc + w2)
    d.via('Via2', xl[5], yb)
    d.via('Via2', xl[4], yc)
    d.rect('Metal2', xl[4] - w2, y_bot[4] - w2, xl[4] + w2, yc + w2)

    # the right channel's CH_pf lines: the left channel's VON / VOP pair turned half a
    # turn (x_r2 inner, x_r3 outer): VOP_PF on x_r2 above its swap and on x_r3 below,
    # VON_PF the other way, so that each reaches its tracks of both halves
    hr = _Draw(top, half)
    x4, x5 = 2 * cx - x_r2, 2 * cx - x_r3
    hr.rect('Metal2', x4 - w2, ya - w2, x4 + w2, y_top[4] + w2)
    hr.rect('Metal2', x5 - w2, ya - w2, x4 + w2, ya + w2)
    hr.rect('Metal2', x5 - w2, y_bot[5] - w2, x5 + w2, ya + w2)
    hr.rect('Metal2', x5 - w2, yb - w2, x5 + w2, y_top[5] + w2)
    hr.rect('Metal3', x5 - w2, yc - w2, x5 + w2, yb + w2)
    hr.rect('Metal3', x5 - w2, yc - w2, x4 + w2, yc + w2)
    hr.via('Via2', x5, yb)
    hr.via('Via2', x4, yc)
    hr.rect('Metal2', x4 - w2, y_bot[4] - w2, x4 + w2, yc + w2)

    # Xsw_p's clocks and VDD from the left channel; Xsw_n's from the right one
    ph1_pin = pya.DBox(*sw.port('PH1').box).transformed(t_p)
    ph2_pin = pya.DBox(*sw.port('PH2').box).transformed(t_p)
    y1 = ph1_pin.center().y
    d.rect('Metal2', xl[0] - w2, y1 - 0.3, ph1_pin.right, y1 + 0.3)             # PH1, innermost
    y2 = ph2_pin.center().y
    d.rect('Metal3', xl[1] - 0.3, y2 - 0.3, ph2_pin.right, y2 + 0.3)             # PH2 over PH1's line
    d.via('Via2', xl[1], y2)
    d.via('Via2', ph2_pin.center().x, y2)
    vdd_via = t_p * pya.DPoint(*SW_VDD_VIA)
    d.stack('Metal2', 'Metal4', xl[6] - 0.3, vdd_via.y - 0.3, xl[6] + 0.3, vdd_via.y + 0.3)
    d.rect('Metal4', xl[6] - 0.3, vdd_via.y - 0.3, vdd_via.x + 0.3, vdd_via.y + 0.3)
    d.via('Via3', vdd_via.x, vdd_via.y)
    # right: PH2 (from the top bus) and PH1 (from the bottom bus) on one line's place,
    # VDD all the way
    ph2n = pya.DBox(*sw.port('PH2').box).transformed(t_n)
    ph1n = pya.DBox(*sw.port('PH1').box).transformed(t_n)
    d.rect('Metal2', x_r0 - w2, ph2n.center().y - 0.3, x_r0 + w2, bus_y[1] + w2)
    d.rect('Metal2', ph2n.left, ph2n.center().y - 0.3, x_r0 + w2, ph2n.center().y + 0.3)
    d.rect('Metal2', x_r0 - w2, 2 * cy - bus_y[0] - w2, x_r0 + w2, ph1n.center().y + 0.3)
    d.rect('Metal2', ph1n.left, ph1n.center().y - 0.3, x_r0 + w2, ph1n.center().y + 0.3)
    d.rect('Metal2', x_r1 - 0.3, y_bot[6] - 0.3, x_r1 + 0.3, y_top[6] + 0.3)
    vdd_n = t_n * pya.DPoint(*SW_VDD_VIA)
    d.stack('Metal2', 'Metal4', x_r1 - 0.3, vdd_n.y - 0.3, x_r1 + 0.3, vdd_n.y + 0.3)
    d.rect('Metal4', vdd_n.x - 0.3, vdd_n.y - 0.3, x_r1 + 0.3, vdd_n.y + 0.3)
    d.via('Via3', vdd_n.x, vdd_n.y)

    # --- VGP and VGN out to the sides, shielded ---------------------------------------
    y_vgp, y_vgn = (vgp[1] + vgp[3]) / 2, (vgn[1] + vgn[3]) / 2
    # each joins the array's own route across a short piece without vias, so that the
    # two routes' via rows keep their space
    for xa, xb, y, xj1, xj2 in ((ox1, vgp[0] - 0.4, y_vgp, vgp[0] - 0.4, vgp[0] + 0.1),
                                (vgn[2] + 0.4, ox2, y_vgn, vgn[2] - 0.1, vgn[2] + 0.4)):
        sig, outline = shielded_route(top, xa, xb, y, 'Metal4', plane_above=(xa, xb))
        for metal, y1, y2 in (('Metal4', sig[1], sig[3]), ('Metal3', outline[1], outline[3]),
                              ('Metal5', outline[1], outline[3]),
                              ('Metal4', outline[1], outline[1] + SHIELD_W),
                              ('Metal4', outline[3] - SHIELD_W, outline[3])):
            d.rect(metal, xj1, y1, xj2, y2)

    # --- the ports' stubs on Metal4 to the left edge -------------------------------
    stubs = {'PH1': xl[0], 'PH2': xl[1], 'VON': xl[4], 'VOP': xl[5], 'VDD': xl[6]}
    port_y = {}
    for k, (net, x) in enumerate(stubs.items()):
        y = PORT_Y0 + 1.0 * k
        hw = 0.3 if net == 'VDD' else w2
        d.stack('Metal2', 'Metal4', x - hw, y - w2, x + hw, y + w2)
        d.rect('Metal4', ox1, y - w2, x + hw, y + w2)
        port_y[net] = y
    # CH_pf's inputs to the right edge, the left stubs of VON and VOP turned half a turn
    for k, (net, x) in enumerate((('VON_PF', x4), ('VOP_PF', x5))):
        y = PORT_Y0 + 1.0 * k
        hr.stack('Metal2', 'Metal4', x - w2, y - w2, x + w2, y + w2)
        hr.rect('Metal4', 2 * cx - ox2, y - w2, x + w2, y + w2)
        port_y[net] = 2 * cy - y

    # --- rings: the outer one, and the switches' joined to it ----------------------
    from ..primitives.rings import guard_ring
    guard_ring(top, 'ptap', ox1, oy1, ox2, oy2, RING_W)
    for y in (cy - 21.0, cy + 21.0):
        d.rect('Metal1', ox1 + 0.3, y - 0.5, dx + 0.3, y + 0.5)
        d.rect('Metal1', 2 * cx - dx - 0.3, y - 0.5, ox2 - 0.3, y + 0.5)
    d.rect('prBoundary', ox1, oy1, ox2, oy2)

    # --- shift to the origin, ports ---------------------------------------------
    top.transform(pya.Trans(pya.Vector(-um(ox1), -um(oy1))))

    def s(x1, y1, x2, y2):
        return x1 - ox1, y1 - oy1, x2 - ox1, y2 - oy1

    ports = []
    label_port(top, ports, 'INP', 'TopMetal1', *s(x_in - TM / 2, oy2 - 1.0, x_in + TM / 2, oy2))
    label_port(top, ports, 'INN', 'TopMetal1', *s(2 * cx - x_in - TM / 2, oy1, 2 * cx - x_in + TM / 2, oy1 + 1.0))
    label_port(top, ports, 'VGP', 'Metal4', *s(ox1, y_vgp - 0.3, ox1 + 1.0, y_vgp + 0.3))
    label_port(top, ports, 'VGN', 'Metal4', *s(ox2 - 1.0, y_vgn - 0.3, ox2, y_vgn + 0.3))
    for net in ('VOP', 'VON', 'PH1', 'PH2', 'VDD'):
        y = port_y[net]
        label_port(top, ports, net, 'Metal4', *s(ox1, y - w2, ox1 + 1.0, y + w2))
    label_port(top, ports, 'VSS', 'Metal1', *s(ox1, cy - 1.0, ox1 + RING_W, cy + 1.0))
    for net in ('VOP_PF', 'VON_PF'):
        y = port_y[net]
        label_port(top, ports, net, 'Metal4', *s(ox2 - 1.0, y - w2, ox2, y + w2))
    ports.sort(key=lambda p: PORTS.index(p.name))
    return Cell(name, top, spice(name, sw, caps, pn, pp), ports)
