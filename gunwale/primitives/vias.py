"""Via stacks and contact rows, drawn into a cell at a box given in um."""
import math
from ..pdk import layer, box, METALS, VIA_ABOVE

# via: (size, space, enclosure by the metal below, by the metal above)
_VIA = {
    'Via1': (0.19, 0.29, 0.05, 0.05),
    'Via2': (0.19, 0.29, 0.05, 0.05),
    'Via3': (0.19, 0.29, 0.05, 0.05),
    'Via4': (0.19, 0.29, 0.05, 0.05),
    'TopVia1': (0.42, 0.42, 0.10, 0.42),
    'TopVia2': (0.90, 1.06, 0.50, 0.50),
}


def _grid(x1, y1, x2, y2, size, space, enc):
    """Centres of the largest array of size-squares with that space inside the box less enc."""
    def axis(a1, a2):
        room = a2 - a1 - 2 * enc
        n = max(1, int(math.floor((room + space) / (size + space) + 1e-9)))
        span = n * size + (n - 1) * space
        if span > room + 1e-9:
            raise ValueError(f"a {size} um cut does not fit in {a2 - a1:.3f} um with {enc} um enclosure")
        start = (a1 + a2) / 2 - span / 2 + size / 2
        return [round((start + i * (size + space)) * 200) / 200 for i in range(n)]
    return [(x, y) for x in axis(x1, x2) for y in axis(y1, y2)]


def cut_array(cell, name, x1, y1, x2, y2, size, space, enc):
    shapes = cell.shapes(layer(cell.layout(), name))
    h = size / 2
    for x, y in _grid(x1, y1, x2, y2, size, space, enc):
        shapes.insert(box(x - h, y - h, x + h, y + h))


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal plates on every layer from `bottom` to `top` over the box, with vias between."""
    i, j = METALS.index(bottom), METALS.index(top)
    if i > j:
        raise ValueError(f"via_stack: bottom {bottom} lies above top {top}")
    ly = cell.layout()
    for k in range(i, j + 1):
        cell.shapes(layer(ly, METALS[k])).insert(box(x1, y1, x2, y2))
        if k < j:
            size, space, enc_lo, enc_hi = _VIA[VIA_ABOVE[METALS[k]]]
            cut_array(cell, VIA_ABOVE[METALS[k]], x1, y1, x2, y2, size, space, max(enc_lo, enc_hi))


def contact_row(cell, x1, y1, x2, y2, enc=0.07):
    """Contacts (0.16 um, 0.20 um apart) inside the box less `enc` (Activ or GatPoly enclosure)."""
    cut_array(cell, 'Cont', x1, y1, x2, y2, 0.16, 0.20, enc)
