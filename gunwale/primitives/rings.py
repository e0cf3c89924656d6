"""Guard rings: a closed frame of tap diffusion, contacts and Metal1.

kind 'ptap': p+ Activ under pSD in the substrate (VSS), for nmos, arrays and a
whole cell. kind 'nwell': n+ Activ inside NWell, for pmos; the NWell is drawn
over the whole box so that the ring and all it encloses share one well."""
from ..pdk import layer, box
from .vias import contact_row

RING_KINDS = ('ptap', 'nwell')
RING_WIDTH = 0.6      # um of tap diffusion; Metal1 the same
PSD_OVER = 0.1        # pSD enclosure of the p+ ring (pSD.c1 asks 0.03)
NWELL_OVER = 0.31     # NWell enclosure of the n+ ring (NW.e asks 0.24)


def _frame(shapes, x1, y1, x2, y2, w):
    shapes.insert(box(x1, y1, x2, y1 + w))
    shapes.insert(box(x1, y2 - w, x2, y2))
    shapes.insert(box(x1, y1 + w, x1 + w, y2 - w))
    shapes.insert(box(x2 - w, y1 + w, x2, y2 - w))


def guard_ring(cell, kind, x1, y1, x2, y2, width=RING_WIDTH):
    """Draw a closed ring whose outer edge is the box (um). Returns the inner box."""
    if kind not in RING_KINDS:
        raise ValueError(f"ring: got {kind!r}; accepts one of {', '.join(RING_KINDS)}")
    if width < 0.3:
        raise ValueError(f"ring width: got {width}; accepts at least 0.3 um (a contact and its enclosure)")
    if x2 - x1 < 2 * width + 0.3 or y2 - y1 < 2 * width + 0.3:
        raise ValueError("ring: the box is too small to hold a ring")
    ly = cell.layout()
    _frame(cell.shapes(layer(ly, 'Activ')), x1, y1, x2, y2, width)
    _frame(cell.shapes(layer(ly, 'Metal1')), x1, y1, x2, y2, width)
    if kind == 'ptap':
        p = PSD_OVER
        _frame(cell.shapes(layer(ly, 'pSD')), x1 - p, y1 - p, x2 + p, y2 + p, width + 2 * p)
    else:
        n = NWELL_OVER
        cell.shapes(layer(ly, 'NWell')).insert(box(x1 - n, y1 - n, x2 + n, y2 + n))
    w = width
    contact_row(cell, x1, y1, x2, y1 + w)
    contact_row(cell, x1, y2 - w, x2, y2)
    contact_row(cell, x1, y1 + w + 0.2, x1 + w, y2 - w - 0.2)
    contact_row(cell, x2 - w, y1 + w + 0.2, x2, y2 - w - 0.2)
    return (x1 + w, y1 + w, x2 - w, y2 - w)
