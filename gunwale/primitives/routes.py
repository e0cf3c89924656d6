"""shielded_route: a signal wire with grounded neighbours beside it and grounded
planes below and above (architecture, sections 3.2 and 4), for the virtual-ground
nets, whose stray capacitance to anything but ground would couple into the loop."""
from ..pdk import layer, box, METALS
from .vias import cut_array

SIG_W = 0.6          # signal width (um)
GAP = 0.5            # signal to its neighbours
SHIELD_W = 0.6       # each neighbour


def shielded_route(cell, x1, x2, y, metal='Metal4', plane_above=(None, None)):
    """Draw a horizontal route from x1 to x2 centred on y on `metal`, with grounded
    neighbours on `metal`, a grounded plane on the metal below over the whole width, and
    one on the metal above over plane_above = (xa, xb) (None: none; the caller's
    grounded Metal5 covers the rest). The neighbours join both planes through vias.
    Returns (signal box, shield outline box)."""
    k = METALS.index(metal)
    if k < 1 or k >= len(METALS) - 2:
        raise ValueError(f"metal: got {metal!r}; accepts Metal2 to Metal4 (a metal below and above)")
    if x2 - x1 < 2.0:
        raise ValueError("shielded_route: shorter than 2 um")
    ly = cell.layout()
    below, above = METALS[k - 1], METALS[k + 1]
    via_below = {'Metal2': 'Via1', 'Metal3': 'Via2', 'Metal4': 'Via3'}[metal]
    via_above = {'Metal2': 'Via2', 'Metal3': 'Via3', 'Metal4': 'Via4'}[metal]
    h = SIG_W / 2
    n1 = (y + h + GAP, y + h + GAP + SHIELD_W)
    n2 = (y - h - GAP - SHIELD_W, y - h - GAP)
    sig = (x1, y - h, x2, y + h)
    cell.shapes(layer(ly, metal)).insert(box(*sig))
    for ya, yb in (n1, n2):
        cell.shapes(layer(ly, metal)).insert(box(x1, ya, x2, yb))
        cut_array(cell, via_below, x1, ya, x2, yb, 0.19, 0.29, 0.05)
    outline = (x1, n2[0], x2, n1[1])
    cell.shapes(layer(ly, below)).insert(box(*outline))
    xa, xb = plane_above
    if xa is not None:
        cell.shapes(layer(ly, above)).insert(box(xa, outline[1], xb, outline[3]))
        for ya, yb in (n1, n2):
            cut_array(cell, via_above, xa, ya, xb, yb, 0.19, 0.29, 0.05)
    return sig, outline
