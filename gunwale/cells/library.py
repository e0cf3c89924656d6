"""Small library cells, one for each primitive, drawn once at a small size so that
DRC and LVS judge each primitive on its own (architecture, section 4)."""
from ..cell import Cell, cached, label_port
from ..pdk import pya, layer, box, um, new_layout, pcell
from ..primitives.rings import guard_ring
from ..primitives.routes import shielded_route
from ..primitives.mos import gate_head
from ..primitives.vias import via_stack, cut_array


def lib_guard_ring(layout=None):
    """Both kinds of guard_ring, closed: an hv pmos (1 um / 0.4 um) in an n-tap ring that
    is its well (NW), inside a p-tap ring (VSS)."""
    def build(ly):
        top = ly.create_cell('lib_guard_ring')
        ports = []
        dev = pcell(ly, 'sg13_hv_pmos', w='1u', l='0.4u', ng=1)
        top.insert(pya.CellInstArray(dev.cell_index(), pya.Trans(0, 0)))
        hx, hy = gate_head(top, 0.34, 0.74, 1.18, 'Metal1')
        shapes = lambda name: top.shapes(layer(ly, name))  # noqa: E731
        shapes('ThickGateOx').insert(box(-0.62, -0.62, 1.70, 2.1))
        shapes('pSD').insert(box(-0.18, -0.4, 1.26, 1.9))
        inner = guard_ring(top, 'nwell', -1.82, -1.82, 2.9, 3.3)
        shapes('Metal1').insert(box(0.07, inner[1] - 0.1, 0.23, 0.05))      # source to the well ring
        guard_ring(top, 'ptap', -3.73, -3.73, 4.81, 5.21)
        label_port(top, ports, 'D', 'Metal1', 0.85, 0.1, 1.01, 0.9)
        label_port(top, ports, 'G', 'Metal1', hx - 0.2, hy - 0.2, hx + 0.2, hy + 0.2)
        label_port(top, ports, 'NW', 'Metal1', 0.0, 2.7, 1.0, 3.3)
        label_port(top, ports, 'VSS', 'Metal1', 0.0, -3.73, 1.0, -3.13)
        shapes('prBoundary').insert(box(-3.73, -3.73, 4.81, 5.21))
        spice = (".subckt lib_guard_ring D G NW VSS\n"
                 "* an hv pmos whose well is the n-tap ring, inside a p-tap ring\n"
                 "XM1 D G NW NW sg13_hv_pmos w=1u l=0.4u ng=1\n.ends\n")
        return Cell('lib_guard_ring', top, spice, ports)
    return cached(('lib_guard_ring', id(layout)), lambda: build(layout or new_layout()))


def lib_shielded_route(layout=None):
    """A 30 um shielded route on Metal4 into the bottom plate of an 8 um cap_cmim, whose
    top plate and the shields are on VSS; the capacitor in its own p-tap ring, all in another."""
    def build(ly):
        top = ly.create_cell('lib_shielded_route')
        ports = []
        shapes = lambda name: top.shapes(layer(ly, name))  # noqa: E731
        sig, outline = shielded_route(top, 1.0, 30.0, 2.0, 'Metal4', plane_above=(1.0, 30.0))
        # the shields join VSS through a stack onto the ring's left side
        via_stack(top, 'Metal1', 'Metal5', -1.6, outline[1], 0.6, outline[3])
        for name in ('Metal3', 'Metal5'):
            shapes(name).insert(box(-1.6, outline[1], 1.0, outline[3]))
        cap = pcell(ly, 'cap_cmim', w='8u', l='8u')
        top.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(um(32.0), um(-2.0))))
        # signal into the bottom plate (Via4 in its Metal5 margin); top plate onto the shield
        shapes('Metal4').insert(box(29.9, 1.7, 31.95, 2.3))
        cut_array(top, 'Via4', 31.45, 1.7, 31.95, 2.3, 0.19, 0.29, 0.05)
        shapes('TopMetal1').insert(box(27.0, 1.1, 33.0, 2.9))
        cut_array(top, 'TopVia1', 27.0, 1.1, 30.0, 2.9, 0.42, 0.42, 0.42)
        guard_ring(top, 'ptap', 30.4, -3.4, 41.6, 7.4)          # the capacitor's own ring
        guard_ring(top, 'ptap', -2.2, -5.3, 43.8, 9.3)
        shapes('Metal1').insert(box(41.6, 1.0, 43.3, 3.0))      # the two rings joined on VSS
        label_port(top, ports, 'SIG', 'Metal4', sig[0], sig[1], sig[0] + 1.0, sig[3])
        label_port(top, ports, 'VSS', 'Metal1', 10.0, -5.3, 12.0, -4.7)
        shapes('prBoundary').insert(box(-2.2, -5.3, 43.8, 9.3))
        spice = (".subckt lib_shielded_route SIG VSS\n"
                 "* a shielded wire into a cap_cmim's bottom plate; top plate first\n"
                 "XC1 VSS SIG cap_cmim w=8u l=8u\n.ends\n")
        return Cell('lib_shielded_route', top, spice, ports)
    return cached(('lib_shielded_route', id(layout)), lambda: build(layout or new_layout()))
