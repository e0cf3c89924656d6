"""input_caps: the C_in pair (2 x 10 pF) and the C_fb pair (2 x 100 fF) of bridge_input
(architecture, sections 3.2 and 3.5).

One common-centroid array of cap_cmim units (columns A B B A and B A A B in turn, the
B columns the mirror image of the A columns; a ring of dummies):
C_in of the P side (A) and of the N side (B), 64 units of 10.2 um each, top plates
(TopMetal1, the least parasitic) on the chopped input side XP / XN, bottom plates
(Metal5) on the virtual grounds VGP / VGN. The two C_fb units (100 fF) take the dummy places next to the middle of the top row (P) and of the
bottom row (N), so they see the same surroundings as the array; 8.13 um, not the
8.16 um of 100 fF by area, because the kit's perimeter term and the extracted wiring
weigh more on the small unit: 8.16 um left the extracted C_in / C_fb at 99.34 (tt)
(the characterisation bench, `signoff sim signoff/bridge_input.toml caps`). Top plate on the
virtual ground, bottom plate on FBP / FBN, the feedback side, which the amplifier
drives. VGP and VGN leave the array on shielded routes. The whole array sits in its
own p-tap ring on VSS."""
from ..cell import Cell, cached, label_port
from ..pdk import layer, box, new_layout
from ..primitives.cap_array import draw_pair, _frame_to_ring, check_args, dummy_lines
from ..primitives.rings import guard_ring
from ..primitives.routes import shielded_route
from .. import units

PORTS = ['XP', 'XN', 'VGP', 'VGN', 'FBP', 'FBN', 'VSS']
PF_PORTS = ['PFP', 'PFN']


def input_caps(n=64, side='10.2u', fb_side='8.13u', rows=8, pf_side=None, layout=None):
    """The C_in and C_fb pairs; with pf_side, also C_pf of each side (input_chopper's):
    a unit of that side from XP (XN) to the port PFP (PFN), which CH_pf drives."""
    a, rows = check_args('cap_cmim', n, 'common_centroid', 1, side, rows)
    f = round(units.si(fb_side, 'fb_side', 5e-6, a * 1e-6) * 1e6, 6)
    pf = None if pf_side is None else round(units.si(pf_side, 'pf_side', 5e-6, a * 1e-6) * 1e6, 6)
    name = (f"input_caps_n{n}_r{rows}_s{f'{a:g}'.replace('.', 'p')}"
            f"_f{f'{f:g}'.replace('.', 'p')}" + ('' if pf is None else f"_p{f'{pf:g}'.replace('.', 'p')}"))
    return cached(('input_caps', name, id(layout)),
                  lambda: _build(name, n, a, f, rows, layout or new_layout(), pf))


def spice(name, n, a, f, dummies, pf=None):
    ports = PORTS + (PF_PORTS if pf else [])
    return '\n'.join([
        f".subckt {name} {' '.join(ports)}",
        "* C_in: n units each, top plate (first terminal) on the input side",
        f"XCINP XP VGP cap_cmim w={a:g}u l={a:g}u m={n}",
        f"XCINN XN VGN cap_cmim w={a:g}u l={a:g}u m={n}",
        "* C_fb: top plate on the virtual ground, bottom plate on the feedback side",
        f"XCFBP VGP FBP cap_cmim w={f:g}u l={f:g}u",
        f"XCFBN VGN FBN cap_cmim w={f:g}u l={f:g}u",
        *([] if not pf else [
            "* C_pf: top plate on the input side, bottom plate on the side CH_pf drives",
            f"XCPFP XP PFP cap_cmim w={pf:g}u l={pf:g}u",
            f"XCPFN XN PFN cap_cmim w={pf:g}u l={pf:g}u"]),
        *dummy_lines(dummies, a),
        ".ends"]) + '\n'


def _build(name, n, a, f, rows, ly, pf=None):
    top = ly.create_cell(name)
    ring_w, margin = 0.6, 1.5
    geo = draw_pair(top, n, a, rows, 1, 0.0, 0.0, feedback=f, drive=pf)
    ex = geo['extent']
    fa, fb = geo['fb']['FA'], geo['fb']['FB']
    exits_top = [fa] + ([geo['fb']['PA']] if pf else [])
    exits_bot = [fb] + ([geo['fb']['PB']] if pf else [])
    y1 = min([ex[1]] + [e[1] for e in exits_bot]) - margin
    y2 = max([ex[3]] + [e[3] for e in exits_top]) + margin
    route = 10.0                                   # length of each shielded route outside the frame
    fx1, fy1, fx2, fy2 = geo['frame']
    x1 = min(ex[0], fx1 - route) - margin
    x2 = max(ex[2], fx2 + route) + margin
    # virtual grounds: from the buses' ends out through the dummy side, shielded
    ba, bb = geo['bus_a'], geo['bus_b']
    ya, yb = (ba[1] + ba[3]) / 2, (bb[1] + bb[3]) / 2
    sig_a, _ = shielded_route(top, x1, ba[0] - 1.5, ya, 'Metal4', plane_above=(x1, fx1))
    sig_b, _ = shielded_route(top, bb[2] + 1.5, x2, yb, 'Metal4', plane_above=(fx2, x2))
    m4 = top.shapes(layer(ly, 'Metal4'))
    m4.insert(box(sig_a[2] - 0.1, sig_a[1], ba[0] + 0.1, sig_a[3]))
    m4.insert(box(bb[2] - 0.1, sig_b[1], sig_b[0] + 0.1, sig_b[3]))
    rx1, ry1, rx2, ry2 = x1 - ring_w, y1 - ring_w, x2 + ring_w, y2 + ring_w
    guard_ring(top, 'ptap', rx1, ry1, rx2, ry2, ring_w)
    _frame_to_ring(top, geo['frame'], (rx1, ry1, rx2, ry2), ring_w)
    ports = []
    label_port(top, ports, 'XP', 'TopMetal2', *geo['ta'])
    label_port(top, ports, 'XN', 'TopMetal2', *geo['tb'])
    label_port(top, ports, 'VGP', 'Metal4', x1, sig_a[1], x1 + 1.0, sig_a[3])
    label_port(top, ports, 'VGN', 'Metal4', x2 - 1.0, sig_b[1], x2, sig_b[3])
    label_port(top, ports, 'FBP', 'Metal4', fa[0], fa[3] - 1.0, fa[2], fa[3])
    label_port(top, ports, 'FBN', 'Metal4', fb[0], fb[1], fb[2], fb[1] + 1.0)
    if pf:
        pa, pb = geo['fb']['PA'], geo['fb']['PB']
        label_port(top, ports, 'PFP', 'Metal4', pa[0], pa[3] - 1.0, pa[2], pa[3])
        label_port(top, ports, 'PFN', 'Metal4', pb[0], pb[1], pb[2], pb[1] + 1.0)
    label_port(top, ports, 'VSS', 'Metal1', (rx1 + rx2) / 2 - 1, ry1, (rx1 + rx2) / 2 + 1, ry1 + ring_w)
    order = PORTS + PF_PORTS
    ports.sort(key=lambda p: order.index(p.name))
    top.shapes(layer(ly, 'prBoundary')).insert(box(rx1, ry1, rx2, ry2))
    return Cell(name, top, spice(name, n, a, f, geo['dummies'], pf), ports)
