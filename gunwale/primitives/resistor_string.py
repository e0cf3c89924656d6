"""rdivider: a string of identical rppd units with taps (architecture, sections 3.4, 4).

    rdivider(dev='rppd', taps=[0.25, 0.125], total='36k')

The string holds as few identical units as give every tap a whole number of
units from the bottom (eight for these taps: TAP2 = 0.125 one unit above BOT,
TAP1 = 0.25 two). Each tap then holds the same share of heads and bodies, so
the ratio keeps when the head resistance, whose temperature coefficient
(-950 ppm/K) is not the body's (+170 ppm/K), moves with temperature.

The unit (pure functions below, tested alone):
- width W_UNIT = 4 um: about 1.7 %um / sqrt(W L) of mismatch (the kit's mismatch
  cards, studies/rppd_mismatch.out) gives about 0.1 % a unit at 4 um x 69 um, and
  153 uA at 5.5 V over 36 kohm is 38 uA per um of width (docs/rdivider.md);
- length from the kit's figures at tt, R = RSH_TT x L / (W + DW_UM) + 2 RZSPEC / W:
  rsh_rppd = 260 ohm/sq (cornerRES.lib, section res_typ), a head of rzspec / w =
  35e-6 ohm m / w at each end and the width grown by 6 nm in the subcircuit (weff)
  and 6 nm in the model (xw) (resistors_mod.lib, subcircuit rppd); the PCell's
  own figures (sg13g2_tech.json: rppdG2_rspec 260, rppd_rzspec 35e-6) are the same;
- length 10 to 200 um: at least 2.5 squares, so that the heads stay under 6 % of
  a unit, and at most one straight strip of 200 um.

The drawing, left to right: a dummy unit, units 1 .. N, a dummy unit, each a
straight rppd PCell (b = 0), bodies 1 um apart. Adjacent units join end to end
on Metal1 straps (unit k to k + 1 at the top for odd k, at the bottom for even
k), so the string folds up and down. Each tap leaves from the middle of its
strap on Metal2 across the ring to the cell's top or bottom edge; BOT (unit 1's
free end) and TOP (unit N's) leave the same way. Both ends of each dummy are on
VSS, strapped on Metal1 to the ring. The whole sits in a closed p-tap ring (VSS).
"""
import math
from fractions import Fraction

from .. import units
from ..pdk import pya, layer, box, um, new_layout, pcell
from .rings import guard_ring, PSD_OVER
from .vias import cut_array
from ..cell import label_port

DEVICES = ('rppd',)
MAX_UNITS = 32             # units in one string, dummies apart
W_UNIT = 4.0               # um, every unit's width
L_RANGE = (10.0, 200.0)    # um, a unit's length
RSH_TT = 260.0             # ohm/sq, rsh_rppd at tt (cornerRES.lib, res_typ)
RZSPEC = 35e-6             # ohm m, a head's resistance times the width (resistors_mod.lib)
DW_UM = 0.012              # um, weff = w + 6 nm in the subcircuit, and xw = 6 nm in the model
GAP = 1.0                  # um between the bodies of adjacent units (SalBlock space 0.6 > Sal.b 0.42)
STRAP = 4.0                # um, Metal1 straps beyond each end's contact pad: room for the
                           # Via1 arrays of TOP and BOT, whose wires carry the string's current
MARGIN = 1.5               # um from the units' outline to the ring's inner edge
RING_W = 0.6
WIRE_W = 1.0               # um, Metal2 of each tap's wire, which carries no current
END_W = 3.8                # um, Metal2 of TOP and BOT, a unit wide
# the PCell's geometry for w = 4 um (scripts/tile.py draws it; checked in tests):
PAD_X = (0.02, 3.98)       # Metal1 contact pad, x
PAD_BOT = (-0.43, -0.13)   # bottom pad, y
PAD_TOP_OVER = (0.13, 0.43)  # top pad, y above the body's top edge l
OUTLINE_X = (-0.2, 4.2)    # SalBlock, x


def unit_ohm(w_um, l_um, rsh=RSH_TT):
    """Resistance of one straight rppd unit (ohm), the kit's model as in the module text."""
    return rsh * l_um / (w_um + DW_UM) + 2 * RZSPEC / (w_um * 1e-6)


def unit_length(r_ohm, w_um=W_UNIT, rsh=RSH_TT):
    """The length (um, to 0.01 um) of a unit of r_ohm at tt."""
    return round((r_ohm - 2 * RZSPEC / (w_um * 1e-6)) * (w_um + DW_UM) / rsh, 2)


def unit_count(taps):
    """(units N, [units below each tap]) for taps in the order given: the least N that
    gives every tap a whole number of units. Raises ValueError naming `taps`."""
    if isinstance(taps, (str, bytes)) or not hasattr(taps, '__iter__'):
        raise ValueError(f"taps: got {taps!r}; accepts a list of fractions of the total, "
                         f"each between 0 and 1, such as [0.25, 0.125]")
    taps = list(taps)
    if not taps:
        raise ValueError("taps: got []; accepts a list of at least one fraction between 0 and 1")
    fracs = []
    for t in taps:
        if isinstance(t, bool) or not isinstance(t, (int, float, Fraction)) or not math.isfinite(t):
            raise ValueError(f"taps: got {t!r} in {taps!r}; accepts numbers between 0 and 1")
        if not 0 < t < 1:
            raise ValueError(f"taps: got {t!r}; each tap lies between 0 and 1, both excluded")
        f = Fraction(t).limit_denominator(MAX_UNITS)
        if abs(float(f) - float(t)) > 1e-9:
            raise ValueError(f"taps: got {t!r}; it needs more than {MAX_UNITS} identical units "
                             f"(accepts fractions k / N with N up to {MAX_UNITS})")
        fracs.append(f)
    if len(set(fracs)) != len(fracs):
        raise ValueError(f"taps: got {taps!r}; each tap once")
    n = 1
    for f in fracs:
        n = n * f.denominator // math.gcd(n, f.denominator)
    if n > MAX_UNITS:
        raise ValueError(f"taps: got {taps!r}; together they need {n} identical units, "
                         f"more than {MAX_UNITS}")
    return n, [int(f * n) for f in fracs]


def total_range(n, w_um=W_UNIT):
    """(least, greatest) total resistance (ohm) of n units of sensible length."""
    return n * unit_ohm(w_um, L_RANGE[0]), n * unit_ohm(w_um, L_RANGE[1])


def check_args(dev, taps, total):
    """(N, [units below each tap], total ohm, unit length um) of a call, or ValueError."""
    if dev not in DEVICES:
        raise ValueError(f"dev: got {dev!r}; accepts {', '.join(repr(d) for d in DEVICES)}")
    n, ks = unit_count(taps)
    total_ohm = units.si(total, 'total')
    lo, hi = total_range(n)
    if not lo * (1 - 1e-9) <= total_ohm <= hi * (1 + 1e-9):
        raise ValueError(f"total: got {total!r}; accepts {units.fmt(lo)} to {units.fmt(hi)} "
                         f"for these taps: {n} units of {dev} {W_UNIT:g} um wide, each "
                         f"{L_RANGE[0]:g} to {L_RANGE[1]:g} um long")
    length = unit_length(total_ohm / n)
    return n, ks, total_ohm, length


def cell_name(dev, n, ks, total_ohm):
    return f"rdivider_{dev}_{units.fmt(total_ohm).replace('.', 'p')}_n{n}_t{'_'.join(map(str, ks))}"


def nets(n, ks):
    """Net of each node 0 .. n of the string (node k is k units above BOT)."""
    names = {0: 'BOT', n: 'TOP'}
    for i, k in enumerate(ks, 1):
        names[k] = f"TAP{i}"
    return [names.get(k, f"N{k}") for k in range(n + 1)]


def spice(name, dev, n, ks, length, dummies=2):
    """The subcircuit: every unit, the dummies included (both ends and the bulk on VSS)."""
    node = nets(n, ks)
    ports = ['TOP'] + [f"TAP{i}" for i in range(1, len(ks) + 1)] + ['BOT', 'VSS']
    size = f"w={W_UNIT:g}u l={length:g}u m=1 b=0"
    taps = ', '.join(f"TAP{i} {k} of {n} units above BOT" for i, k in enumerate(ks, 1))
    lines = [f".subckt {name} {' '.join(ports)}",
             f"* {n} identical units of {dev} in series, BOT to TOP; {taps}; bulk on VSS",
             *[f"XR{k} {node[k - 1]} {node[k]} VSS {dev} {size}" for k in range(1, n + 1)],
             f"* dummies: {dummies} units, one at each end of the string, both ends on VSS",
             *[f"XRD{i} VSS VSS VSS {dev} {size}" for i in range(1, dummies + 1)],
             ".ends"]
    return '\n'.join(lines) + '\n'


def rdivider(dev='rppd', taps=(0.25, 0.125), total='36k', layout=None):
    """A tapped string of identical rppd units with a dummy at each end, in a p-tap ring.
    Ports TOP, TAP1 .. TAPn (the taps in the order given), BOT, VSS."""
    from ..cell import Cell, cached
    n, ks, total_ohm, length = check_args(dev, taps, total)
    name = cell_name(dev, n, ks, total_ohm)
    return cached(('rdivider', name, id(layout)),
                  lambda: _build(name, dev, n, ks, length, layout or new_layout(), Cell))


def _build(name, dev, n, ks, length, ly, Cell):
    top = ly.create_cell(name)
    unit = pcell(ly, dev, w=f"{W_UNIT:g}u", l=f"{length:g}u", b='0')
    pitch = W_UNIT + GAP
    l = length
    shapes = lambda lname: top.shapes(layer(ly, lname))  # noqa: E731

    # the cell's lower left corner at (0, 0), the ring's pSD included (LEF: FOREIGN 0 0)
    x0 = -OUTLINE_X[0] + MARGIN + RING_W + PSD_OVER
    y0 = -(PAD_BOT[0] - STRAP + 0.3) + MARGIN + RING_W + PSD_OVER

    def x_of(slot):                      # slot 0: left dummy; 1 .. n units; n + 1: right dummy
        return x0 + slot * pitch

    for slot in range(n + 2):
        top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(pya.Point(um(x_of(slot)), um(y0)))))
    bot_band = (y0 + PAD_BOT[0] - STRAP + 0.3, y0 + PAD_BOT[1])     # Metal1 straps below the bodies
    top_band = (y0 + l + PAD_TOP_OVER[0], y0 + l + PAD_TOP_OVER[1] + STRAP - 0.3)
    rx1 = x_of(0) + OUTLINE_X[0] - MARGIN - RING_W
    rx2 = x_of(n + 1) + OUTLINE_X[1] + MARGIN + RING_W
    ry1 = bot_band[0] - MARGIN - RING_W
    ry2 = top_band[1] + MARGIN + RING_W
    guard_ring(top, 'ptap', rx1, ry1, rx2, ry2, RING_W)

    def band(at_top):
        return top_band if at_top else bot_band

    # straps between units k and k + 1: at the top for odd k, at the bottom for even k
    for k in range(1, n):
        y1, y2 = band(k % 2 == 1)
        shapes('Metal1').insert(box(x_of(k) + PAD_X[0], y1, x_of(k + 1) + PAD_X[1], y2))
    # the free ends: BOT below unit 1; TOP at unit n's end that no strap takes
    top_at_top = n % 2 == 1
    for slot, at_top in ((1, False), (n, top_at_top)):
        y1, y2 = band(at_top)
        shapes('Metal1').insert(box(x_of(slot) + PAD_X[0], y1, x_of(slot) + PAD_X[1], y2))
    # dummies: both pads strapped to the ring's side next to them
    for slot, (xa, xb) in ((0, (rx1 + 0.3, x_of(0) + PAD_X[1])),
                           (n + 1, (x_of(n + 1) + PAD_X[0], rx2 - 0.3))):
        for at_top in (False, True):
            y1, y2 = band(at_top)
            shapes('Metal1').insert(box(xa, y1, xb, y2))

    ports = []

    def wire(port, xm, at_top, w=WIRE_W):
        """Metal2 from the strap at xm out across the ring to the cell's edge; the port there.
        Via1 over the whole strap beyond the pad: at 9 ohm a via (the kit's Magic figure),
        TOP's and BOT's arrays of 64 add about 0.14 ohm each to the string."""
        y1, y2 = band(at_top)
        vy1, vy2 = (y1 + 0.3, y2) if at_top else (y1, y2 - 0.3)
        cut_array(top, 'Via1', xm - w / 2, vy1, xm + w / 2, vy2, 0.19, 0.29, 0.05)
        if at_top:
            shapes('Metal2').insert(box(xm - w / 2, vy1, xm + w / 2, ry2))
            label_port(top, ports, port, 'Metal2', xm - w / 2, ry2 - 1.0, xm + w / 2, ry2)
        else:
            shapes('Metal2').insert(box(xm - w / 2, ry1, xm + w / 2, vy2))
            label_port(top, ports, port, 'Metal2', xm - w / 2, ry1, xm + w / 2, ry1 + 1.0)

    centre = W_UNIT / 2
    wire('TOP', x_of(n) + centre, top_at_top, END_W)
    for i, k in enumerate(ks, 1):
        # the middle of the strap between units k and k + 1
        wire(f"TAP{i}", x_of(k) + centre + pitch / 2, k % 2 == 1)
    wire('BOT', x_of(1) + centre, False, END_W)
    label_port(top, ports, 'VSS', 'Metal1', rx1, ry1, rx1 + RING_W, ry1 + 2.0)
    shapes('prBoundary').insert(box(rx1, ry1, rx2, ry2))
    order = ['TOP'] + [f"TAP{i}" for i in range(1, len(ks) + 1)] + ['BOT', 'VSS']
    ports.sort(key=lambda p: order.index(p.name))
    return Cell(name, top, spice(name, dev, n, ks, length), ports)
