"""hv_switch with the three-level boot drive: the isolated-nmos switch repaired
for the open switch under the bridge offset (docs/hv_switch.md, "Repair attempts
on the isolated nmos"; the schematic study of the drive: variation 1 of
studies/hv_switch_three_level.md).

The cell that parks the open gate at IN carries 349 nA at ff_hot once the far
terminal sits 0.22 V below IN. Here the open gate sits about 0.65 V below IN:

- each boot capacitor's bottom plate DA is driven on three levels by an hv
  pmos from the pump node PA and an hv nmos to XA (boot_driver): near 2 VDD
  while its phase is high (the switch closed), near VDD in the gaps (the gate
  reset to IN), and 0 V in the other phase (the gate pushed below IN);
- the pump capacitors CFA, CFB (cap_cmim 24 um) are boosted by the buffered
  phases KA, KB and restored to VDD by the cross-coupled NFA, NFB;
- the reset of GA to IN in the gaps (reset_well): MRA, gated by RA, which
  CRA (cap_cmim 6 um) boosts from the gap signal NG; outside the gaps RA is
  held at IN (MHA1, gated by HA) or at GA (MHA2, gated by HB); the reset devices
  sit in a p-well WA of their own that follows the lower of GA and IN
  (MWA1..3), so that no junction on GA is forward biased by the push below IN;
- the hold phases HA, HB on IN: KA (KB) coupled by CHA (CHB) onto a
  cross-coupled pair on IN (MCA, MCB), so that HA stands some 0.7 to 0.8 V
  above IN while KA is high and at IN otherwise, whatever the switch gates do; two
  diodes (MDA1, MDA2) keep HA under two thresholds above IN, so that no start
  leaves it high through a gap. The hold devices are gated by these, not by
  the switch gates: a gate left above or below IN cannot hold the reset off,
  and each gap brings it back to IN;
- NG = NOR(PH1, PH2, KA, KB) and the buffers (gap_logic), KA falling some ns
  after PH1 so that the reset gate starts at IN before each pulse.

Seven isolboxes: the switches' p-well on IN (it holds the hold-phase pairs
too), WA and WB (rings on IN), XA and XB and each pump device's p-well (rings
on VDD).

Floor plan (y up): outer p-tap ring on VSS; the lv logic row on its bottom
side; the two pump capacitors; a p-tap bar on VSS across the cell; the two
drivers; the boot capacitors CA, CB with the reset capacitors CRA, CRB
outside them; on top the switches' isolbox in the middle, the hold-phase
pairs in a row over the switches, with the reset wells WA, WB at its sides and
the hold-phase capacitors CHA, CHB in the side columns; HA and HB run along the
top on Metal4. Half B is half A mirrored about the centre line."""
import re

SW_BOOT = 'cmim'
CR_SIDE = 6.0          # reset capacitor CRA, CRB (um)
CF_W, CF_L = 24.0, 44.0   # pump capacitor CFA, CFB (um, x by y): 1.58 pF, so that the pump node
                          # keeps its level under the boot capacitor's charge
CMIM_TM1_IN = 0.48     # the cap_cmim PCell's TopMetal1 plate inside its MIM
CR_GAP = 1.45          # CRA's MIM to CA's: their TopMetal1 plates 1.64 um apart (TM1.b)
CH_W, CH_L = 3.0, 14.0    # hold-phase capacitor CHA, CHB (um, x by y), in the cell's side column
# the hold-phase generator of half A, in the switches' p-well on IN: one kit nmosHV of
# three fingers, strips IN | DHA | HA | IN, gates DHA (XMDA2), HA (XMDA1), HB (XMCA)
HOLD_LINES = [
    "XMDA2 DHA DHA IN IN sg13_hv_nmos w=0.5u l=0.45u ng=1",
    "XMDA1 HA HA DHA IN sg13_hv_nmos w=0.5u l=0.45u ng=1",
    "XMCA HA HB IN IN sg13_hv_nmos w=0.5u l=0.45u ng=1",
]


def mirror_line(line, nets):
    """Half B's SPICE line from half A's: nets renamed by `nets`, the instance
    name's last 'A' made a 'B'."""
    words = line.split()
    inst = words[0]
    i = inst.rfind('A')
    if i < 1:
        raise ValueError(f"mirror_line: no half letter in {inst!r}")
    words[0] = inst[:i] + 'B' + inst[i + 1:]
    out = [words[0]]
    for w in words[1:]:
        out.append(nets.get(w, w))
    return ' '.join(out)


# half A's nets that half B names otherwise
RESET_B = {'GA': 'GB', 'GB': 'GA', 'RA': 'RB', 'WA': 'WB', 'HA': 'HB', 'HB': 'HA'}
HOLD_B = {'HA': 'HB', 'HB': 'HA', 'DHA': 'DHB', 'KA': 'KB'}
DRIVER_B = {'DA': 'DB', 'PA': 'PB', 'PB': 'PA', 'XA': 'XB', 'PH2': 'PH1'}


def spice(name, w_um, l_um, ng, cw, cl, iso_main, reset_lines, driver_lines, logic_lines):
    """The subcircuit of the three-level cell; iso_main = (l, w) um of the switches' isolbox."""
    sw = f"w={w_um:g}u l={l_um:g}u ng={ng}"
    lines = [f".subckt {name} IN OA OB PH1 PH2 VDD VSS",
             "* switches: drain gate source bulk; bodies on the isolated p-well, tied to IN",
             f"XMA OA GA IN IN sg13_hv_nmos {sw}",
             f"XMB OB GB IN IN sg13_hv_nmos {sw}",
             "* boot capacitors: top plate (TopMetal1) on the gate, bottom plate on the driver",
             f"XCA GA DA cap_cmim w={cw:g}u l={cl:g}u",
             f"XCB GB DB cap_cmim w={cw:g}u l={cl:g}u",
             "* gap reset of each gate, in a p-well of its own that follows the lower of the gate and IN"]
    lines += list(reset_lines) + [mirror_line(x, RESET_B) for x in reset_lines]
    lines += ["* hold phases on IN: HA is KA coupled by CHA onto a cross-coupled pair on IN (XMCA,"
              " XMCB), so that it stands at IN but in PH1 and the gaps after it; two diodes"
              " (XMDA1, XMDA2) keep it under two thresholds above IN from any start",
              f"XCHA HA KA cap_cmim w={CH_W:g}u l={CH_L:g}u",
              f"XCHB HB KB cap_cmim w={CH_W:g}u l={CH_L:g}u"]
    lines += list(HOLD_LINES) + [mirror_line(x, HOLD_B) for x in HOLD_LINES]
    lines += ["* reset gates boosted from the gap signal NG",
              f"XCRA RA NG cap_cmim w={CR_SIDE:g}u l={CR_SIDE:g}u",
              f"XCRB RB NG cap_cmim w={CR_SIDE:g}u l={CR_SIDE:g}u",
              "* pump capacitors, boosted by the buffered phases",
              f"XCFA PA KA cap_cmim w={CF_W:g}u l={CF_L:g}u",
              f"XCFB PB KB cap_cmim w={CF_W:g}u l={CF_L:g}u",
              "* three-level drivers of the boot capacitors, gated by the raw other phase;"
              " the pump restore pair"]
    lines += list(driver_lines) + [mirror_line(x, DRIVER_B) for x in driver_lines]
    lines += ["* lv logic: buffers (KA falls some ns after PH1), XA, and NG = NOR(PH1, PH2, KA, KB)"]
    lines += list(logic_lines)
    lines += ["* isolation of the switches: the p-well and the NWell ring on IN, the substrate on VSS",
              f"XISO IN IN VSS isolbox l={iso_main[0]:g}u w={iso_main[1]:g}u", ".ends"]
    text = '\n'.join(lines) + '\n'
    names = [ln.split()[0] for ln in text.splitlines() if ln[:1] == 'X']
    if len(names) != len(set(names)):
        raise ValueError("hv_switch three-level: an instance name is used twice")
    return text


# ---------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------
import math  # noqa: E402

from ..cell import Cell, label_port  # noqa: E402
from ..pdk import pya, layer, box, um, pcell  # noqa: E402
from ..primitives import via_stack, guard_ring  # noqa: E402
from ..primitives.vias import cut_array  # noqa: E402
# the PCell readers and the box drawer of the two-level generator
from .hv_switch import _rect, _strips, _gates, _activ  # noqa: E402

RING_W = 0.6           # tap rings and bars
MARGIN = 1.2           # outer ring to the parts inside
ISO_RING, ISO_SPACE = 1.05, 0.62     # the isolbox's NWell ring; p-tap ring to its inner edge
BAR_Y1, BAR_Y2 = -0.66, -0.15        # switch gate bar poly below its Activ
WIRE = 0.4             # routing wires on Metal3 (vertical) and Metal4 (horizontal)
PITCH = 0.7            # routing tracks
STACK = 1.7            # a Metal2/3 to TopMetal1 stack (TopVia1 with its enclosure)
M5_EXT = 0.6           # a cap_cmim's Metal5 bottom plate beyond its MIM
SW_INNER = 1.5         # switch Activ to the centre line
PORTS = ['IN', 'OA', 'OB', 'PH1', 'PH2', 'VDD', 'VSS']
# the hold generator: the kit's nmosHV of three 0.5 um fingers at l = 0.45 um (Activ
# corner at the origin), placed HOLD_DX right of switch A's Activ
HOLD_ACT_W, HOLD_ACT_H = 2.79, 0.5
HOLD_STRIP0, HOLD_GATE0, HOLD_PITCH = 0.15, 0.34, 0.83
HOLD_DX = 1.12


class _Draw:
    """Drawing in the top cell, with half B as the mirror image of half A about x = xc."""

    def __init__(self, cell, xc):
        self.cell, self.xc = cell, xc

    def rect(self, name, x1, y1, x2, y2, both=False):
        _rect(self.cell, name, x1, y1, x2, y2)
        if both:
            _rect(self.cell, name, 2 * self.xc - x1, y1, 2 * self.xc - x2, y2)

    def v3(self, x, y1, y2, both=False):
        """A vertical wire on Metal3 centred on x."""
        self.rect('Metal3', x - WIRE / 2, min(y1, y2) - WIRE / 2, x + WIRE / 2, max(y1, y2) + WIRE / 2, both)

    def h4(self, y, x1, x2, both=False):
        """A horizontal wire on Metal4 centred on y."""
        self.rect('Metal4', min(x1, x2) - WIRE / 2, y - WIRE / 2, max(x1, x2) + WIRE / 2, y + WIRE / 2, both)

    def via(self, bottom, top, x, y, both=False, w=WIRE, h=WIRE):
        for xx in ((x, 2 * self.xc - x) if both else (x,)):
            via_stack(self.cell, bottom, top, xx - w / 2, y - h / 2, xx + w / 2, y + h / 2)

    def path(self, pts, both=False):
        """Manhattan wire through the points: vertical legs on Metal3, horizontal on
        Metal4, a Via3 at every corner."""
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if abs(xa - xb) < 1e-9:
                self.v3(xa, ya, yb, both)
            elif abs(ya - yb) < 1e-9:
                self.h4(ya, xa, xb, both)
            else:
                raise ValueError(f"path: a leg from {(xa, ya)} to {(xb, yb)} is not Manhattan")
        for x, y in pts[1:-1]:
            self.via('Metal3', 'Metal4', x, y, both)


def _texts_out(cell):
    """Take the texts out of a subcell: [(text, layer index, x um, y um)]."""
    ly = cell.layout()
    found = []
    for li in ly.layer_indexes():
        shapes = cell.shapes(li)
        texts = [s for s in shapes.each() if s.is_text()]
        for s in texts:
            t = s.text
            found.append((t.string, li, t.x * ly.dbu, t.y * ly.dbu))
            shapes.erase(s)
    return found


def _place(top, child, x, y, mirror_about=None):
    if mirror_about is None:
        t = pya.Trans(0, False, um(x), um(y))
    else:
        # mirrored about the vertical line x = mirror_about, then the same (x, y) offset mirrored
        t = pya.Trans(pya.Trans.M90, um(2 * mirror_about - x), um(y))
    top.insert(pya.CellInstArray(child.cell_index(), t))


def _pin(pins, net):
    return pins[net][1]


def build(name, w_um, l_um, cw, cl, ly):
    """Draw the three-level cell; returns a Cell (module text)."""
    from .reset_well import reset_well, LINES as RESET_LINES
    from .boot_driver import boot_driver, LINES as DRIVER_LINES
    from .gap_logic import gap_logic, top_clock_pins, vdd_rail, LINES as LOGIC_LINES
    from .hv_switch import FINGER_MAX_UM

    ng = max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))
    top = ly.create_cell(name)
    rw, rw_pins = reset_well(ly)
    dv, dv_pins = boot_driver(ly)
    lg, lg_pins = gap_logic(ly)
    # the subcells' net names: taken out, and put back in the top cell for both halves
    # (below) except the ports', which the top cell labels once, on their pins
    rw_texts, dv_texts = _texts_out(rw), _texts_out(dv)
    for string, li, x, y in _texts_out(lg):
        if string not in PORTS:
            lg.shapes(li).insert(pya.Text(string, pya.Trans(um(x), um(y))))
    sw = pcell(ly, 'sg13_hv_nmos', w=f"{w_um:g}u", l=f"{l_um:g}u", ng=ng)
    cap = pcell(ly, 'cap_cmim', w=f"{cw:g}u", l=f"{cl:g}u")
    cap_r = pcell(ly, 'cap_cmim', w=f"{CR_SIDE:g}u", l=f"{CR_SIDE:g}u")
    cap_f = pcell(ly, 'cap_cmim', w=f"{CF_W:g}u", l=f"{CF_L:g}u")
    rw_w, rw_h = rw.dbbox().width(), rw.dbbox().height()
    dv_w, dv_h = dv.dbbox().width(), dv.dbbox().height()
    lg_w, lg_h = lg.dbbox().width(), lg.dbbox().height()
    sx1, sy1, sx2, sy2 = _activ(sw)
    s_w, s_h = sx2 - sx1, sy2 - sy1

    # --- columns (x, half A; half B mirrored about xc) ------------------------
    x_ch = [RING_W + MARGIN + 0.2 + k * PITCH for k in range(3)]   # side channel: NG, PH, XA
    x_cf = x_ch[-1] + WIRE / 2 + 1.0 + M5_EXT                        # pump MIM left edge, at least
    x_drv = None
    # centre line: the pump row (two MIMs and the centre channel) or the hv row,
    # whichever is wider
    hv_half = SW_INNER + s_w + 0.62 + 0.6 + RING_W + ISO_SPACE + ISO_RING
    xc = max(x_cf + CF_W + M5_EXT + 1.4,
             hv_half + 2.0 + rw_w + x_ch[-1] + 0.6,
             # the side column beside the reset well: CHA's plate, HB's and HA's risers
             hv_half + 2.0 + rw_w + RING_W + MARGIN + 2 * M5_EXT + CH_W + 1.8,
             x_ch[-1] + WIRE / 2 + 1.0 + M5_EXT + CR_SIDE + CR_GAP + cw + 1.5,
             lg_w / 2 + RING_W + 0.6)
    xc = math.ceil(xc * 20) / 20
    d = _Draw(top, xc)
    x_cf = xc - 1.4 - M5_EXT - CF_W             # pump MIM left edge: at the centre channel
    # driver: its DA pin under the boot capacitor, its PB pin at the centre channel
    x_drv = xc - 2.9 - dv_w
    xa = xc - SW_INNER - s_w                       # switch A Activ left edge
    x_stack = xa + s_w / 2 - STACK / 2             # GA riser and its stack to TopMetal1
    # CA MIM left edge: 3 um between CA and CB, moved so that the gate's stack lands on
    # CA's TopMetal1 plate; at least 1.5 um between them (TM1.b between the plates, M5.b)
    x_cap = min(max(xc - cw - 1.5, x_stack + STACK + CMIM_TM1_IN - cw),
                x_stack - CMIM_TM1_IN, xc - cw - 0.75)
    x_rw = xc - hv_half - 2.0 - rw_w               # reset well A left edge
    if not x_cap + CMIM_TM1_IN - 1e-9 <= x_stack <= x_cap + cw - CMIM_TM1_IN - STACK + 1e-9:
        raise ValueError(f"w, boot_cap: the gate's stack does not land on "
                         f"the boot capacitor (switch {s_w:.2f} um, capacitor {cw:g} um)")

    # --- rows (y) ---------------------------------------------------------------
    y_lg = RING_W                                  # logic row on the ring's bottom side
    y_lt = y_lg + lg_h
    y_b1 = [y_lt + 0.6 + k * PITCH for k in range(3)]    # band above the logic
    y_cf = y_b1[-1] + WIRE / 2 + 0.5 + M5_EXT + 0.2      # pump MIM bottom
    y_s = y_cf + CF_L + M5_EXT + 0.6                  # PA stack bottom
    y_bar = y_cf + CF_L + M5_EXT + 0.3                # p-tap bar on VSS across the cell
    y_t = [y_s + STACK + 0.5 + k * PITCH for k in range(3)]   # band under the drivers
    y_drv = y_t[-1] + WIRE / 2 + 0.5
    y_ca = y_drv + dv_h + 1.5                      # CA MIM bottom
    y_st = y_ca + cl + 1.2                         # GA stack bottom
    iso = ISO_SPACE + ISO_RING
    ya = y_ca + cl + 5.6 + iso                     # switch Activ bottom
    y_rw = ya - 5.52                               # reset well bottom: its GB pin at ya - 1
    y_rs = y_rw - 0.3 - STACK                      # RA stack bottom, its top 0.3 under the reset well
    y_cr_top = y_rs - 1.2                          # CRA MIM top

    # ========================= the switches (centre) ===========================
    ox = xa - sx1
    top.insert(pya.CellInstArray(sw.cell_index(), pya.Trans(0, False, um(xa - sx1), um(ya - sy1))))
    xb = 2 * xc - xa - s_w
    top.insert(pya.CellInstArray(sw.cell_index(), pya.Trans(0, False, um(xb - sx1), um(ya - sy1))))
    strips_a = [(a + ox, b + ox) for a, b in _strips(sw)]
    gates_a = [(a + ox, b + ox) for a, b in _gates(sw)]
    strips_b = [(a + xb - sx1, b + xb - sx1) for a, b in _strips(sw)]
    gates_b = [(a + xb - sx1, b + xb - sx1) for a, b in _gates(sw)]
    for strips, gates, xs in ((strips_a, gates_a, x_stack), (strips_b, gates_b, 2 * xc - x_stack - STACK)):
        _rect(top, 'GatPoly', gates[0][0], ya + BAR_Y1, gates[-1][1], ya + BAR_Y2)
        for g1, g2 in gates:
            gcx = (g1 + g2) / 2
            _rect(top, 'Cont', gcx - 0.08, ya - 0.52, gcx + 0.08, ya - 0.36)
        _rect(top, 'Metal1', gates[0][0], ya - 0.57, gates[-1][1], ya - 0.31)
        for i, (a, b) in enumerate(strips):
            xm = (a + b) / 2
            if i % 2 == 0:
                via_stack(top, 'Metal1', 'Metal2', xm - 0.2, ya + 0.3, xm + 0.2, ya + 1.3)
            else:
                via_stack(top, 'Metal1', 'Metal2', xm - 0.2, ya + 3.7, xm + 0.2, ya + 4.7)
        _rect(top, 'Metal2', strips[1][0] - 0.12, ya + 3.7, strips[-2][1] + 0.12, ya + 4.7)   # drain strap
        # gate riser: Metal1-2 at the bar, Metal2 down out of the rings, stack to TopMetal1
        via_stack(top, 'Metal1', 'Metal2', xs, ya - 1.0, xs + STACK, ya - 0.31)
        _rect(top, 'Metal2', xs, y_st, xs + STACK, ya - 0.31)
        via_stack(top, 'Metal2', 'TopMetal1', xs, y_st, xs + STACK, y_st + STACK)
        _rect(top, 'TopMetal1', xs, y_ca + cl - 1.0, xs + STACK, y_st)
    # boot capacitors
    _place(top, cap, x_cap, y_ca)
    _place(top, cap, 2 * xc - x_cap - cw, y_ca)
    # thick oxide, the p-tap ring on IN, the isolbox, the IN strap
    hv_x1, hv_x2 = xa - 0.62, 2 * xc - xa + 0.62
    y_hr = ya + s_h + 0.7                         # hold generator's Activ bottom, above the switches
    hv_y1, hv_y2 = ya - 1.0, y_hr + HOLD_ACT_H + 0.62
    _rect(top, 'ThickGateOx', hv_x1, hv_y1, hv_x2, hv_y2)
    ring_out = (hv_x1 - 0.6 - RING_W, hv_y1 - 0.6 - RING_W, hv_x2 + 0.6 + RING_W, hv_y2 + 0.6 + RING_W)
    guard_ring(top, 'ptap', *ring_out, RING_W)
    pw = (ring_out[0] - ISO_SPACE, ring_out[1] - ISO_SPACE, ring_out[2] + ISO_SPACE, ring_out[3] + ISO_SPACE)
    l_iso, w_iso = pw[2] - pw[0] + 2 * ISO_RING, pw[3] - pw[1] + 2 * ISO_RING
    box_cell = pcell(ly, 'isolbox', l=f"{l_iso:.3f}u", w=f"{w_iso:.3f}u", cont_ring='O')
    _place(top, box_cell, pw[0], pw[1])
    iso_box = (pw[0] - ISO_RING, pw[1] - ISO_RING, pw[2] + ISO_RING, pw[3] + ISO_RING)
    strap = (pw[0] - ISO_RING / 2 - 0.25, pw[2] + ISO_RING / 2 + 0.25)
    for x in (pw[0] - ISO_RING / 2, pw[2] + ISO_RING / 2, ring_out[0] + RING_W / 2, ring_out[2] - RING_W / 2):
        via_stack(top, 'Metal1', 'Metal2', x - 0.25, ya + 0.3, x + 0.25, ya + 1.3)
    _rect(top, 'Metal2', strap[0], ya + 0.3, strap[1], ya + 1.3)

    # ===================== reset wells, reset capacitors ======================
    _place(top, rw, x_rw, y_rw)
    _place(top, rw, x_rw, y_rw, mirror_about=xc)
    xr = x_rw + rw_w                                # reset well A's right edge (its pins)
    # IN: the pin's Metal3 out to the right, Metal2 up onto the IN strap, drawn out to here
    d.rect('Metal3', xr - 0.3, ya - 0.3, xr + 0.8, ya + 0.3, both=True)
    for x in (xr + 0.55, 2 * xc - xr - 0.55):
        via_stack(top, 'Metal2', 'Metal3', x - 0.25, ya - 0.25, x + 0.25, ya + 0.25)
    d.rect('Metal2', xr + 0.3, ya - 0.25, xr + 0.8, ya + 1.3, both=True)
    d.rect('Metal2', xr + 0.3, ya + 0.3, strap[0] + 0.1, ya + 1.3, both=True)
    # GA to its own reset well (GB likewise): Metal3 out of the pin, down the gap and
    # under switch A's gate bar onto the riser; not over the IN strap, which would
    # load the gate and take from the boot ratio
    x_ga = x_stack + STACK / 2
    x_gv = xr + 1.35
    d.rect('Metal3', xr - 0.3, ya + 0.7, x_gv + WIRE / 2, ya + 1.1, both=True)
    d.v3(x_gv, ya + 0.9, ya - 1.0, both=True)
    d.rect('Metal3', x_gv, ya - 1.2, x_ga + WIRE / 2, ya - 0.8, both=True)
    d.via('Metal2', 'Metal3', x_ga, ya - 1.0, both=True)
    # RA: a stack under its pin, TopMetal1 down onto CRA's top plate. CRA as near CA
    # as TopMetal1's space allows (TM1.b between the plates), under the reset well; the
    # stack slides inside CRA's top plate (0.48 um inside the MIM) while it holds the pin
    rax1, ray1, rax2, ray2 = _pin(rw_pins, 'RA')
    x_ra = x_rw + (rax1 + rax2) / 2
    x_cr = min(x_ra - CR_SIDE / 2, x_cap - CR_SIDE - CR_GAP)
    x_rs = min(max(x_ra, x_cr + CMIM_TM1_IN + STACK / 2), x_cr + CR_SIDE - CMIM_TM1_IN - STACK / 2)
    # the pin's Metal3 down, Metal4 over to the stack where it had to slide
    if abs(x_rs - x_ra) <= STACK / 2 - (rax2 - rax1) / 2 + 1e-9:
        # the pin's Metal3 straight down into the stack's
        d.rect('Metal3', x_rw + rax1, y_rw - 0.5, x_rw + rax2, y_rw + ray1 + 0.1, both=True)
        d.via('Metal3', 'TopMetal1', x_rs, y_rs + STACK / 2, both=True, w=STACK, h=STACK)
    else:
        # the pin's Metal3 down, a Via3 under it, Metal4 over to a stack from Metal4 up
        d.rect('Metal3', x_rw + rax1, y_rw - 0.7, x_rw + rax2, y_rw + ray1 + 0.1, both=True)
        d.via('Metal3', 'Metal4', x_ra, y_rw - 0.5, both=True)
        d.h4(y_rw - 0.5, x_ra, x_rs, both=True)
        d.via('Metal4', 'TopMetal1', x_rs, y_rs + STACK / 2, both=True, w=STACK, h=STACK)
    d.rect('TopMetal1', x_rs - STACK / 2, y_cr_top - 1.0, x_rs + STACK / 2, y_rs, both=True)
    y_cr = y_cr_top - CR_SIDE
    _place(top, cap_r, x_cr, y_cr)
    _place(top, cap_r, 2 * xc - x_cr - CR_SIDE, y_cr)

    # ===================== drivers, pump capacitors ==========================
    _place(top, dv, x_drv, y_drv)
    _place(top, dv, x_drv, y_drv, mirror_about=xc)

    def dpin(net):
        x1, y1, x2, y2 = _pin(dv_pins, net)
        return x_drv + x1, y_drv + y1, x_drv + x2, y_drv + y2

    # DA: Metal3 up from the pin into CA's bottom plate (Via4 in its Metal5 margin)
    # (on Metal4 to under the plate where the pin lies beside it)
    x1, _, x2, y2 = dpin('DA')
    x_da = (x1 + x2) / 2
    x_dp = min(max(x_da, x_cap - M5_EXT + 0.3), x_cap + cw + M5_EXT - 0.3)
    d.v3(x_da, y2 - 0.3, y_ca - 0.3, both=True)
    d.via('Metal3', 'Metal4', x_da, y_ca - 0.3, both=True)
    d.h4(y_ca - 0.3, x_da, x_dp, both=True)
    d.via('Metal4', 'Metal5', x_dp, y_ca - 0.3, both=True)
    # pump capacitors, PA's stack over CFA's top plate, Metal3 up to the driver's PA pin
    _place(top, cap_f, x_cf, y_cf)
    _place(top, cap_f, 2 * xc - x_cf - CF_W, y_cf)
    x1, y1, x2, _ = dpin('PA')
    x_pa = (x1 + x2) / 2
    d.via('Metal3', 'TopMetal1', x_pa, y_s + STACK / 2, both=True, w=STACK, h=STACK)
    d.rect('TopMetal1', x_pa - STACK / 2, y_cf + CF_L - 1.0, x_pa + STACK / 2, y_s, both=True)
    d.rect('Metal3', x1, y_s + STACK - 0.1, x2, y1 + 0.1, both=True)
    # the pump pair crossed: PA onto driver B's PB pin, PB onto driver A's
    x1, y1, x2, y2 = dpin('PB')
    y_pb = (y1 + y2) / 2
    x_cross = x2 + 0.7                              # PB's riser, right of driver A
    d.h4(y_s + 1.2, 2 * xc - x_pa, x_cross)
    d.path([(x_cross, y_s + 1.2), (x_cross, y_pb)])
    d.via('Metal3', 'Metal4', x_cross, y_s + 1.2)
    d.rect('Metal3', x1 + 0.1, y_pb - 0.2, x_cross, y_pb + 0.2)
    d.h4(y_s + 0.5, x_pa, 2 * xc - x_cross)
    d.via('Metal3', 'Metal4', 2 * xc - x_cross, y_s + 0.5)
    d.v3(2 * xc - x_cross, y_s + 0.5, y_pb)
    d.rect('Metal3', 2 * xc - x_cross, y_pb - 0.2, 2 * xc - x1 - 0.1, y_pb + 0.2)
    # VDD: the centre riser, a track under both drivers, Metal3 up to each VDD pin
    x1, _, x2, y1 = dpin('VDD')
    x_vd = (x1 + x2) / 2
    d.h4(y_t[0], x_vd, 2 * xc - x_vd)
    d.path([(x_vd, y_t[0]), (x_vd, y1 + 0.3)], both=True)
    d.via('Metal3', 'Metal4', x_vd, y_t[0], both=True)
    # PH2 (PH1) and XA (XB): the side channel, a track each, Metal3 up to the pin
    for net, k, ch in (('PH2', 1, 1), ('XA', 2, 2)):
        x1, _, x2, y1 = dpin(net)
        xp = (x1 + x2) / 2
        d.path([(x_ch[ch], y_t[k]), (xp, y_t[k]), (xp, y1 + 0.3)], both=True)
    # p-tap bar on VSS across the cell, over the pump capacitors
    w_cell = 2 * xc
    for name_, grow in (('Activ', 0), ('Metal1', 0), ('pSD', 0.1)):
        _rect(top, name_, 0.3 - grow, y_bar - grow, w_cell - 0.3 + grow, y_bar + RING_W + grow)
    cut_array(top, 'Cont', RING_W + 0.3, y_bar, w_cell - RING_W - 0.3, y_bar + RING_W, 0.16, 0.20, 0.07)

    # ===================== the lv logic row and its band ======================
    x_lg = xc - lg_w / 2
    _place(top, lg, x_lg, y_lg)
    top_clk = top_clock_pins(lg_pins)

    def lpin(net, pins=lg_pins):
        x1, y1, x2, y2 = _pin(pins, net)
        return x_lg + x1, y_lg + y1, x_lg + x2, y_lg + y2

    def lx(net, pins=lg_pins):
        x1, _, x2, _ = lpin(net, pins)
        return (x1 + x2) / 2

    if abs(lx('PH2', top_clk) + lx('PH1', top_clk) - 2 * xc) > 1e-6 or \
            abs(lx('XA') + lx('XB') - 2 * xc) > 1e-6 or abs(lx('KA') + lx('KB') - 2 * xc) > 1e-6:
        raise ValueError("hv_switch three-level: gap_logic's pins are not mirror images about its centre")
    y_lp = y_lt - 0.3                               # in the logic's top-edge pins
    # NG: one track across, the side channels up, Metal4 into CRA's (CRB's) bottom plate
    y_ng, x_ng = y_cr + CR_SIDE / 2, x_cr - M5_EXT / 2
    d.path([(lx('NG'), y_lp), (lx('NG'), y_b1[0])])
    d.via('Metal3', 'Metal4', lx('NG'), y_b1[0])
    d.h4(y_b1[0], x_ch[0], 2 * xc - x_ch[0])
    d.path([(x_ch[0], y_b1[0]), (x_ch[0], y_ng), (x_ng, y_ng)], both=True)
    d.via('Metal3', 'Metal4', x_ch[0], y_b1[0], both=True)
    d.via('Metal4', 'Metal5', x_ng, y_ng, both=True)
    # PH2 (over half A) and XA: up to a track, out to the side channel, up to the drivers' band
    for net, pins, k, ch in (('PH2', top_clk, 1, 1), ('XA', lg_pins, 2, 2)):
        xp = lx(net, pins)
        d.path([(xp, y_lp), (xp, y_b1[k]), (x_ch[ch], y_b1[k]), (x_ch[ch], y_t[k])], both=True)
        d.via('Metal3', 'Metal4', x_ch[ch], y_t[k], both=True)
    # KA: straight up into CFA's bottom plate (Via4 in its Metal5 margin)
    x_ka = lx('KA')
    if not x_cf - M5_EXT + 0.25 < x_ka < x_cf + CF_W + M5_EXT - 0.25:
        raise ValueError("hv_switch three-level: gap_logic's KA pin is not under CFA's plate")
    d.v3(x_ka, y_lp, y_cf - 0.3, both=True)
    d.via('Metal3', 'Metal5', x_ka, y_cf - 0.3, both=True)
    # VDD: the centre riser between the pump capacitors up to the drivers' track
    if abs(lx('VDD') - xc) > 1e-6:
        raise ValueError("hv_switch three-level: gap_logic's VDD pin is not on the centre line")
    d.v3(xc, y_lp, y_t[0])
    d.via('Metal3', 'Metal4', xc, y_t[0])
    # the clock inputs drawn out to the cell's sides on Metal2
    for net in ('PH1', 'PH2'):
        x1, y1, x2, y2 = lpin(net)
        if net == 'PH1':
            _rect(top, 'Metal2', RING_W + 0.3, y1, x2, y2)
        else:
            _rect(top, 'Metal2', x1, y1, 2 * xc - RING_W - 0.3, y2)

    # ============ hold phases: generator on IN, capacitors, lines ==============
    # the generator of half A over switch A (half B's mirrored over switch B): strips
    # IN | DHA | HA | IN, gates DHA, HA (each tied to the strip on its right) and HB. It
    # stands clear of the Metal3 that input_chopper runs up from the straps of IN and OA:
    # its two Metal3 drops lie between OA's and OB's
    hold = pcell(ly, 'sg13_hv_nmos', w=f"{3 * HOLD_ACT_H:g}u", l="0.45u", ng=3)
    hx1, hy1, hx2, hy2 = _activ(hold)
    if (round(hx2 - hx1, 3), round(hy2 - hy1, 3)) != (HOLD_ACT_W, HOLD_ACT_H):
        raise ValueError(f"hold generator: the kit's nmosHV of three fingers is "
                         f"{hx2 - hx1:.3f} x {hy2 - hy1:.3f} um, the plan expects {HOLD_ACT_W} x {HOLD_ACT_H}")
    x_hg = min(xa + HOLD_DX, xc - 0.3 - HOLD_ACT_W)  # its Activ's left edge, 0.6 um from half B's
    _place(top, hold, x_hg - hx1, y_hr - hy1)
    _place(top, hold, x_hg + hx1, y_hr - hy1, mirror_about=xc)
    hs = [x_hg + HOLD_STRIP0 + k * HOLD_PITCH for k in range(4)]   # strip centres
    y_hm, y_ht = y_hr + HOLD_ACT_H / 2, y_hr + HOLD_ACT_H
    y_hc = y_ht + 0.45                              # heads' contacts

    def hold_head(g, cx):
        gx1 = x_hg + HOLD_GATE0 + g * HOLD_PITCH
        d.rect('GatPoly', gx1, y_ht + 0.15, gx1 + 0.45, y_ht + 0.70, both=True)
        d.rect('Cont', cx - 0.08, y_hc - 0.08, cx + 0.08, y_hc + 0.08, both=True)
        d.rect('Metal1', cx - 0.2, y_hc - 0.2, cx + 0.2, y_hc + 0.2, both=True)
        return gx1

    # gates DHA and HA: contact at the gate's right, Metal1 over to the next strip and down it
    for g in (0, 1):
        gx1 = hold_head(g, x_hg + HOLD_GATE0 + g * HOLD_PITCH + 0.3)
        xs = hs[g + 1]
        d.rect('Metal1', gx1 + 0.1, y_hc - 0.2, xs + 0.08, y_hc + 0.2, both=True)
        d.rect('Metal1', xs - 0.08, y_hm, xs + 0.08, y_hc, both=True)
    x_hha = x_hg + HOLD_GATE0 + HOLD_PITCH + 0.3     # HA's contact, its drop
    x_hhb = x_hg + HOLD_GATE0 + 2 * HOLD_PITCH + 0.3  # HB's gate contact, its drop
    hold_head(2, x_hhb)
    for x in (x_hha, x_hhb):
        d.via('Metal1', 'Metal3', x, y_hc, both=True)
    # IN: the outer strip on Metal1 to the p-tap ring, the inner one to the other half's
    ring_in_x = ring_out[0] + RING_W
    d.rect('Metal1', ring_in_x - 0.1, y_hm - 0.15, hs[0] + 0.08, y_hm + 0.15, both=True)
    d.rect('Metal1', hs[3] - 0.08, y_hm - 0.15, 2 * xc - hs[3] + 0.08, y_hm + 0.15)
    # ... and down the centre line, between the switches, onto their IN strap
    d.rect('Metal1', xc - 0.15, ya + 0.55, xc + 0.15, y_hm)
    via_stack(top, 'Metal1', 'Metal2', xc - 0.2, ya + 0.6, xc + 0.2, ya + 1.0)

    # the two lines along the top, on Metal4 over the isolbox's ring: HA low, HB high
    y_tha, y_thb = iso_box[3] - 0.85, iso_box[3] - 0.15
    # side column (half A): HB's riser outer, HA's inner, the reset well's pins at its left
    x_vb, x_va = x_rw - 1.2, x_rw - 0.5
    _, hay1, _, hay2 = _pin(rw_pins, 'HA')
    _, hby1, _, hby2 = _pin(rw_pins, 'HB')
    y_pha, y_phb = y_rw + (hay1 + hay2) / 2, y_rw + (hby1 + hby2) / 2
    d.rect('Metal3', x_va - WIRE / 2, y_pha - WIRE / 2, x_rw + 0.3, y_pha + WIRE / 2, both=True)
    d.h4(y_phb, x_vb, x_rw + 0.3, both=True)
    d.via('Metal3', 'Metal4', x_vb, y_phb, both=True)
    # risers: half A's HA and HB; half B's are their mirror images with the nets swapped
    for x, y_pin, y_top in ((x_va, y_pha, y_tha), (x_vb, y_phb, y_thb),
                            (2 * xc - x_va, y_pha, y_thb), (2 * xc - x_vb, y_phb, y_tha)):
        d.v3(x, y_pin, y_top)
        d.via('Metal3', 'Metal4', x, y_top)
    d.h4(y_tha, x_va, 2 * xc - x_vb)
    d.h4(y_thb, x_vb, 2 * xc - x_va)
    # the generators' drops: half A's HA and HB, half B's HB and HA
    for x, y_top in ((x_hha, y_tha), (x_hhb, y_thb), (2 * xc - x_hha, y_thb), (2 * xc - x_hhb, y_tha)):
        d.v3(x, y_hc, y_top)
        d.via('Metal3', 'Metal4', x, y_top)
    # CHA in the side column: top plate (TopMetal1) up to a stack, Metal4 over to HA's riser;
    # bottom plate on KA, a Metal5 strip from CFA's bottom plate
    cap_h = pcell(ly, 'cap_cmim', w=f"{CH_W:g}u", l=f"{CH_L:g}u")
    x_ch1 = x_vb - 0.6 - M5_EXT - CH_W               # CHA's MIM, left edge
    if x_ch1 < RING_W + MARGIN + M5_EXT - 1e-9:
        raise ValueError("hv_switch three-level: CHA does not fit the side column")
    y_ch2 = y_tha - 1.2 - STACK - 1.2                 # CHA's MIM, top
    y_ch1 = y_ch2 - CH_L
    _place(top, cap_h, x_ch1, y_ch1)
    _place(top, cap_h, 2 * xc - x_ch1 - CH_W, y_ch1)
    x_chs = x_ch1 + CH_W / 2
    y_chs = y_ch2 + 1.2                               # the stack's bottom
    d.via('Metal4', 'TopMetal1', x_chs, y_chs + STACK / 2, both=True, w=STACK, h=STACK)
    d.rect('TopMetal1', x_chs - STACK / 2, y_ch2 - 1.0, x_chs + STACK / 2, y_chs, both=True)
    d.h4(y_chs + STACK / 2, x_chs, x_va, both=True)
    d.via('Metal3', 'Metal4', x_va, y_chs + STACK / 2, both=True)
    # KA up the side column from CFA's plate; where the plates do not overlap in x (a wider
    # switch), first along CFA's top edge to under CHA's
    x_ka1 = max(x_cf - M5_EXT, x_ch1 - M5_EXT)
    if min(x_cf + CF_W, x_ch1 + CH_W) + M5_EXT - x_ka1 < 1.0:
        x_ka1 = x_ch1 - M5_EXT
        d.rect('Metal5', x_ka1, y_cf + CF_L, x_cf - M5_EXT + 1.0, y_cf + CF_L + M5_EXT + 1.0, both=True)
    d.rect('Metal5', x_ka1, y_cf + CF_L, x_ka1 + 1.0, y_ch1, both=True)
    m1 = layer(ly, 'Metal1')
    for net, x in (('DHA', hs[1]), ('DHB', 2 * xc - hs[1])):
        top.shapes(m1).insert(pya.Text(net, pya.Trans(um(x), um(y_hc))))
    m4 = layer(ly, 'Metal4')
    top.shapes(m4).insert(pya.Text('HA', pya.Trans(um(xc), um(y_tha))))
    top.shapes(m4).insert(pya.Text('HB', pya.Trans(um(xc), um(y_thb))))

    # ===================== outer ring, ports, net names =======================
    h_cell = iso_box[3] + MARGIN + RING_W
    guard_ring(top, 'ptap', 0, 0, 2 * xc, h_cell, RING_W)
    _rect(top, 'prBoundary', 0, 0, 2 * xc, h_cell)
    ports = []

    def label(pname, metal, x1, y1, x2, y2):
        label_port(top, ports, pname, metal, x1, y1, x2, y2)

    label('IN', 'Metal2', ring_out[0], ya + 0.3, ring_out[0] + RING_W, ya + 1.3)
    ox1 = strips_a[1][0] - 0.12
    label('OA', 'Metal2', ox1, ya + 3.7, ox1 + 1.0, ya + 4.7)
    label('OB', 'Metal2', 2 * xc - ox1 - 1.0, ya + 3.7, 2 * xc - ox1, ya + 4.7)
    _, y1, _, y2 = lpin('PH1')
    label('PH1', 'Metal2', RING_W + 0.3, y1, RING_W + 1.1, y2)
    label('PH2', 'Metal2', 2 * xc - RING_W - 1.1, y1, 2 * xc - RING_W - 0.3, y2)
    _, (rx1, ry1, rx2, ry2) = vdd_rail(lg_pins)
    label('VDD', 'Metal1', x_lg + rx1 + 1.0, y_lg + ry1, x_lg + rx1 + 1.8, y_lg + ry2)
    label('VSS', 'Metal1', xc - 0.4, 0, xc + 0.4, RING_W)
    ports.sort(key=lambda p: PORTS.index(p.name))
    # the subcells' net names, half B's renamed, put back in the top cell for Magic
    for texts, x0, y0, nets_b in ((rw_texts, x_rw, y_rw, RESET_B), (dv_texts, x_drv, y_drv, DRIVER_B)):
        for string, li, x, y in texts:
            if string in PORTS:
                continue
            top.shapes(li).insert(pya.Text(string, pya.Trans(um(x0 + x), um(y0 + y))))
            top.shapes(li).insert(pya.Text(nets_b.get(string, string), pya.Trans(um(2 * xc - x0 - x), um(y0 + y))))
    m2 = layer(ly, 'Metal2')
    for net, x in (('GA', x_ga), ('GB', 2 * xc - x_ga)):
        top.shapes(m2).insert(pya.Text(net, pya.Trans(um(x), um(y_st + STACK + 0.5))))
    m5 = layer(ly, 'Metal5')
    for net, x in (('DA', x_dp), ('DB', 2 * xc - x_dp)):
        top.shapes(m5).insert(pya.Text(net, pya.Trans(um(x), um(y_ca - 0.3))))
    for net, x in (('KA', x_ka), ('KB', 2 * xc - x_ka)):
        top.shapes(m5).insert(pya.Text(net, pya.Trans(um(x), um(y_cf - 0.3))))
    for net, x in (('NG', x_ng), ('NG', 2 * xc - x_ng)):
        top.shapes(m5).insert(pya.Text(net, pya.Trans(um(x), um(y_ng))))
    # one flat cell: Magic keeps each nmos body on its isolated p-well's net only when the
    # devices and the isolboxes are drawn in the same cell
    top.flatten(-1, True)
    text = spice(name, w_um, l_um, ng, cw, cl, (round(l_iso, 3), round(w_iso, 3)),
                 RESET_LINES, DRIVER_LINES, LOGIC_LINES)
    return Cell(name, top, text, ports)
