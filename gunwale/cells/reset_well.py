"""reset_well: the gap reset of switch A's gate, in an isolated p-well WA of its own
(three-level boot drive, variation 1: studies/hv_switch_three_level.md).

Six hv nmos with their bodies on WA, in the kit's isolbox: the p-well is WA, tied
by a p-tap ring on WA, and the isolbox's NWell ring (n-tap with its contact ring)
is on IN. The top cell flattens it and draws the outer substrate ring, so none
is drawn here.

Floor plan (um, y up; the isolbox's outer edge at the cell's bounding box):
three pairs side by side in one ThickGateOx, each pair a kit nmosHV of two
fingers sharing its middle diffusion (columns: left strip, gate, middle strip,
gate, right strip):

    C (0.5 u): IN | HA | RA | HB | GA     XMHA1, XMHA2
    B (1 u):   WA | GA | IN | RA | GA     XMWA2, XMRA
    A (2 u):   IN | RA | WA | IN | GA     XMWA3, XMWA1

RA's gates stand side by side, so a poly bar under the gap B-A joins them; every
other gate has a head of its own on top. Diffusions rise or fall on Metal2: GA up
to a Metal2 track over the pairs that runs out to the GA pin, IN down to a Metal2
track that crosses the p-tap ring onto the isolbox's ring (the IN strap on its
right side, under the IN pin). WA's strips run down on Metal1 into the p-tap
ring. RA runs on Metal3 from the middle strip of C and the RA bar down to its pin
at the bottom edge; IN's own gate joins the IN pin on Metal3. The hold gates HA
(Metal3) and HB (Metal4) run from their heads out to pins at the left edge, where
the top cell's IN-referenced phase lines come down.
"""
from ..pdk import pya, layer, box, um, pcell, shapes_of
from ..primitives import via_stack, guard_ring
from .hv_switch import ISO_RING, ISO_SPACE

NAME = 'reset_well'
DEV = 'sg13_hv_nmos'
L_UM = 0.45
# pair: (finger width um, nets of left strip, gate 1, middle strip, gate 2, right strip)
PAIRS = {
    'C': (0.5, ('IN', 'HA', 'RA', 'HB', 'GA')),
    'B': (1.0, ('WA', 'GA', 'IN', 'RA', 'GA')),
    'A': (2.0, ('IN', 'RA', 'WA', 'IN', 'GA')),
}
# the kit's nmosHV of two fingers at l=0.45u, Activ corner at the origin: the
# plan below is drawn to it, and reset_well() checks the PCell against it
ACT_W = 1.96
STRIP_X = (0.15, 0.98, 1.81)               # centres of the Metal1 strips
GATE_X = ((0.34, 0.79), (1.17, 1.62))      # gate fingers
ENDCAP = 0.18                              # gate poly past the Activ

RING_W = 0.6                  # p-tap ring on WA
EDGE = ISO_RING + ISO_SPACE + RING_W       # cell edge to the p-tap ring's inner edge
TGO_OVER = 0.27               # ThickGateOx over Activ (TGO.a), and to the ring's Activ (TGO.b)
PAIR_GAP = 0.6                # Activ to Activ: Gat.a3 asks 0.45 between hv diffusions
PAD = 0.4                     # metal pad on one contact or via
WIRE = 0.3                    # Metal2 and Metal3 wires
HEAD = (0.15, 0.70)           # poly bar or head: from the Activ edge, its near and far side
CONT_AT = 0.45                # the head's contact centre from the Activ edge

# floor plan (um): Activ corners of the pairs, B and A on one bottom line, C and B on one top
X_C = EDGE + 2 * TGO_OVER
X_B = X_C + ACT_W + PAIR_GAP
X_A = X_B + ACT_W + PAIR_GAP
Y0 = EDGE + 0.9               # bottom of A and B: the RA bar, its pad, M1 space to the ring
Y_TOP_B = Y0 + PAIRS['B'][0]
ORIGIN = {'C': (X_C, Y_TOP_B - PAIRS['C'][0]), 'B': (X_B, Y0), 'A': (X_A, Y0)}
Y_TOP_A = Y0 + PAIRS['A'][0]
RING_IN = (EDGE, EDGE, X_A + ACT_W + 2 * TGO_OVER, Y_TOP_A + 0.9)
CELL_W = round(RING_IN[2] + EDGE, 3)
CELL_H = round(RING_IN[3] + EDGE, 3)
ISO_L, ISO_W = CELL_W, CELL_H            # the isolbox's outer box is the cell
# the isolbox's contact ring, centred ISO_RING / 2 outside the p-well's edge
X_STRAP = CELL_W - ISO_RING / 2          # IN strap on its right side
# tracks and pins (y um)
Y_IN_TRACK = (Y0 - 1.3, Y0 - 0.9)        # IN, Metal2, below the pairs
Y_GA_TRACK = (Y_TOP_A + 0.95, Y_TOP_A + 1.35)   # GA, Metal2, above the pairs
PIN_X1 = X_STRAP - 0.25
PIN_IN = (Y_TOP_A + 0.05, Y_TOP_A + 0.65)
PIN_GA = (Y_GA_TRACK[0], Y_GA_TRACK[0] + 0.6)

LINES = [
    f"XMRA GA RA IN WA {DEV} w=1u l={L_UM:g}u ng=1",
    f"XMHA1 RA HA IN WA {DEV} w=0.5u l={L_UM:g}u ng=1",
    f"XMHA2 RA HB GA WA {DEV} w=0.5u l={L_UM:g}u ng=1",
    f"XMWA1 WA IN GA WA {DEV} w=2u l={L_UM:g}u ng=1",
    f"XMWA2 WA GA IN WA {DEV} w=1u l={L_UM:g}u ng=1",
    f"XMWA3 WA RA IN WA {DEV} w=2u l={L_UM:g}u ng=1",
    f"XISOWA WA IN VSS isolbox l={ISO_L:g}u w={ISO_W:g}u",
]


def _rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(
        box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _text(cell, name, net, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(pya.Text(net, pya.Trans(um(x), um(y))))


def _pad(cell, bottom, top, x, y):
    """A via stack from `bottom` to `top` on a PAD square centred at (x, y)."""
    via_stack(cell, bottom, top, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def _check_pcell(dev, w):
    """The PCell's Activ, strips and gates where the plan has them, else ValueError."""
    ly = dev.layout()
    act = shapes_of(dev, 'Activ').bbox().to_dtype(ly.dbu)
    strips = sorted(round(p.bbox().center().x * ly.dbu, 3) for p in shapes_of(dev, 'Metal1').each())
    gates = sorted((round(p.bbox().left * ly.dbu, 3), round(p.bbox().right * ly.dbu, 3))
                   for p in shapes_of(dev, 'GatPoly').each())
    want = ((0, 0, ACT_W, w), list(STRIP_X), list(GATE_X))
    got = ((round(act.left, 3), round(act.bottom, 3), round(act.right, 3), round(act.top, 3)),
           strips, gates)
    if got != want:
        raise ValueError(f"{DEV} of two fingers at w={w}u: the kit's PCell draws {got}, "
                         f"the plan of {NAME} expects {want}")


def reset_well(ly):
    """Draw the cell into layout `ly`; returns (cell, pins), pins = {net: ('Metal3', box um)}."""
    cell = ly.create_cell(NAME)

    # --- the pairs and one ThickGateOx over them ---------------------------
    strip = {}                    # (pair, column) -> x of a strip
    for name, (w, _) in PAIRS.items():
        dev = pcell(ly, DEV, w=f"{2 * w:g}u", l=f"{L_UM:g}u", ng=2)
        _check_pcell(dev, w)
        x, y = ORIGIN[name]
        cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))
        for k, sx in enumerate(STRIP_X):
            strip[name, k] = x + sx
    _rect(cell, 'ThickGateOx', X_C - TGO_OVER, Y0 - 0.52, X_A + ACT_W + TGO_OVER, Y_TOP_A + 0.52)

    def pair_y(name):
        return ORIGIN[name][1], ORIGIN[name][1] + PAIRS[name][0]

    def strip_pad(name, k, top):
        """A via stack up to `top` on strip k of a pair, at the middle of its Activ."""
        y1, y2 = pair_y(name)
        x = strip[name, k]
        h = max(PAD, y2 - y1 - 0.4) / 2
        yc = (y1 + y2) / 2
        via_stack(cell, 'Metal1', top, x - PAD / 2, yc - h, x + PAD / 2, yc + h)
        return x, yc

    def gate_x(name, g):
        return ORIGIN[name][0] + GATE_X[g][0], ORIGIN[name][0] + GATE_X[g][1]

    def head(x1, x2, y_edge, up, cx):
        """Poly from a gate's end (Activ edge y_edge) over x1..x2, a contact at cx and a
        Metal1 pad on it. Returns the contact's y."""
        s = 1 if up else -1
        _rect(cell, 'GatPoly', x1, y_edge + s * HEAD[0], x2, y_edge + s * HEAD[1])
        cy = y_edge + s * CONT_AT
        _rect(cell, 'Cont', cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        _rect(cell, 'Metal1', cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2)
        return cy

    # --- gates -------------------------------------------------------------
    # HA (C, gate 1): head on top, its contact to the left of the gate, up to Metal3,
    # Metal3 out to the left edge (pin HA)
    g1, g2 = gate_x('C', 0)
    y_ha = head(g1, g2, Y_TOP_B, True, g1 + 0.15)
    _pad(cell, 'Metal1', 'Metal3', g1 + 0.15, y_ha)
    _rect(cell, 'Metal3', 0, y_ha - PAD / 2, g1 + 0.15 + PAD / 2, y_ha + PAD / 2)
    # HB (C, gate 2): its head drawn left over RA's strip, so that the contact keeps
    # Metal2 space to GA's rise on C's right strip; up to Metal4, out to the left edge
    g1, g2 = gate_x('C', 1)
    x_hb = g1 - 0.02
    y_hb = head(g1 - 0.17, g2, Y_TOP_B, True, x_hb)
    _pad(cell, 'Metal1', 'Metal4', x_hb, y_hb)
    _rect(cell, 'Metal4', 0, y_hb - PAD / 2, x_hb + PAD / 2, y_hb + PAD / 2)
    # GA (B, gate 1): head on top, its pad rises on Metal2
    g1, g2 = gate_x('B', 0)
    x_ga = (g1 + g2) / 2
    y_ga = head(g1, g2, Y_TOP_B, True, x_ga)
    _pad(cell, 'Metal1', 'Metal2', x_ga, y_ga)
    # RA (B gate 2, A gate 1): one bar under the gap, its pad on B's right column (GA
    # rises there, so nothing else falls through it), down to Metal3
    x_ra = strip['B', 2]
    y_ra = head(gate_x('B', 1)[0], gate_x('A', 0)[1], Y0, False, x_ra)
    _pad(cell, 'Metal1', 'Metal3', x_ra, y_ra)
    # IN (A gate 2): head on top, Metal1 over to A's middle column (WA falls), up to Metal3
    g1, g2 = gate_x('A', 1)
    y_ing = head(g1, g2, Y_TOP_A, True, (g1 + g2) / 2)
    _rect(cell, 'Metal1', strip['A', 1] - PAD / 2, y_ing - PAD / 2, (g1 + g2) / 2, y_ing + PAD / 2)
    _pad(cell, 'Metal1', 'Metal3', strip['A', 1], y_ing)

    # --- diffusions --------------------------------------------------------
    hw = WIRE / 2
    rises, falls = [(x_ga, y_ga)], []
    for name, (_, nets) in PAIRS.items():
        for k, net in enumerate(nets[0::2]):
            x = strip[name, k]
            if net == 'WA':
                # Metal1 straight down into the p-tap ring
                _rect(cell, 'Metal1', x - 0.08, RING_IN[1], x + 0.08, pair_y(name)[0] + 0.1)
            elif net == 'GA':
                rises.append(strip_pad(name, k, 'Metal2'))
            elif net == 'IN':
                falls.append(strip_pad(name, k, 'Metal2'))
            else:                                   # RA, C's middle strip
                x_rc, y_rc = strip_pad(name, k, 'Metal3')
    for x, y in rises:
        _rect(cell, 'Metal2', x - hw, y, x + hw, Y_GA_TRACK[1])
    for x, y in falls:
        _rect(cell, 'Metal2', x - hw, Y_IN_TRACK[0], x + hw, y)

    # --- GA: the Metal2 track over the pairs, out to its pin -----------------
    x_left = min(x for x, _ in rises) - hw
    _rect(cell, 'Metal2', x_left, Y_GA_TRACK[0], CELL_W, Y_GA_TRACK[1])
    via_stack(cell, 'Metal2', 'Metal3', PIN_X1, PIN_GA[0], CELL_W, PIN_GA[1])
    # --- IN: the Metal2 track under the pairs, across the p-tap ring onto the strap
    # on the isolbox's contact ring, which holds the IN pin; IN's gate comes in on Metal3
    x_left = min(x for x, _ in falls) - hw
    _rect(cell, 'Metal2', x_left, Y_IN_TRACK[0], X_STRAP + 0.25, Y_IN_TRACK[1])
    via_stack(cell, 'Metal1', 'Metal2', X_STRAP - 0.25, Y_IN_TRACK[0], X_STRAP + 0.25, PIN_IN[1])
    via_stack(cell, 'Metal2', 'Metal3', PIN_X1, PIN_IN[0], CELL_W, PIN_IN[1])
    _rect(cell, 'Metal3', strip['A', 1], y_ing - PAD / 2, CELL_W, y_ing + PAD / 2)
    # --- RA: Metal3 from C's middle strip to the RA bar, down to its pin ------
    _rect(cell, 'Metal3', x_rc - hw, y_ra, x_rc + hw, y_rc)
    _rect(cell, 'Metal3', x_rc - hw, y_ra - PAD / 2, x_ra, y_ra + PAD / 2)
    _rect(cell, 'Metal3', x_ra - hw, 0, x_ra + hw, y_ra)
    pin_ra = (round(x_ra - 0.3, 3), 0, round(x_ra + 0.3, 3), 0.6)
    _rect(cell, 'Metal3', *pin_ra)

    # --- the well: p-tap ring on WA inside the isolbox (NWell ring on IN) -----
    guard_ring(cell, 'ptap', RING_IN[0] - RING_W, RING_IN[1] - RING_W,
               RING_IN[2] + RING_W, RING_IN[3] + RING_W, RING_W)
    iso = pcell(ly, 'isolbox', l=f"{ISO_L:g}u", w=f"{ISO_W:g}u", cont_ring='O')
    cell.insert(pya.CellInstArray(iso.cell_index(), pya.Trans(pya.Point(um(ISO_RING), um(ISO_RING)))))

    # --- net names on the metal, for Magic ------------------------------------
    x_wa = strip['B', 0]
    _text(cell, 'Metal1', 'WA', x_wa, (RING_IN[1] + Y0) / 2)
    _text(cell, 'Metal2', 'GA', (x_ga + strip['B', 2]) / 2, sum(Y_GA_TRACK) / 2)
    _text(cell, 'Metal2', 'IN', (strip['B', 1] + strip['A', 0]) / 2, sum(Y_IN_TRACK) / 2)
    _text(cell, 'Metal3', 'HA', 0.3, y_ha)
    _text(cell, 'Metal4', 'HB', 0.3, y_hb)
    _text(cell, 'Metal3', 'RA', x_ra, y_ra - 1.0)

    pins = {
        'GA': ('Metal3', (PIN_X1, PIN_GA[0], CELL_W, PIN_GA[1])),
        'HA': ('Metal3', (0, y_ha - PAD / 2, 0.6, y_ha + PAD / 2)),
        'HB': ('Metal4', (0, y_hb - PAD / 2, 0.6, y_hb + PAD / 2)),
        'IN': ('Metal3', (PIN_X1, PIN_IN[0], CELL_W, PIN_IN[1])),
        'RA': ('Metal3', pin_ra),
    }
    pins = {k: (m, tuple(round(v, 3) for v in b)) for k, (m, b) in pins.items()}
    b = cell.dbbox()
    if (round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)) != (0, 0, CELL_W, CELL_H):
        raise RuntimeError(f"{NAME}: drawn over {b}, planned (0, 0; {CELL_W}, {CELL_H})")
    return cell, pins
