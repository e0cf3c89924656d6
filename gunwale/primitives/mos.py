"""Mends of the SG13_dev MOS PCells: pmosHV and nmosHV draw no gate contacts, so the
library adds a poly head with one contact and a metal pad (architecture, section 4)."""
from ..pdk import layer, box
from .vias import via_stack

PAD = 0.40      # metal pad on a single contact or via (um)


def gate_head(cell, xg1, xg2, y_top_poly, top_metal='Metal1'):
    """Poly head above a gate finger (x from xg1 to xg2, at least 0.3 um wide) that ends at
    y_top_poly: one contact, then a pad stacked up to top_metal. Returns the pad centre."""
    if xg2 - xg1 < 0.3 - 1e-9:
        raise ValueError(f"gate_head: a {xg2 - xg1:.3f} um finger is too narrow for a contact (0.3 um)")
    ly = cell.layout()
    xc = (xg1 + xg2) / 2
    cell.shapes(layer(ly, 'GatPoly')).insert(box(xg1, y_top_poly - 0.05, xg2, y_top_poly + 0.52))
    yc = y_top_poly + 0.30
    cell.shapes(layer(ly, 'Cont')).insert(box(xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08))
    via_stack(cell, 'Metal1', top_metal, xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
    return xc, yc
