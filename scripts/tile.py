# Builds every cell of a block and writes its views into build/:
#   build/gds/CELL.gds, build/netlists/CELL.spice, build/lef/CELL.lef
# Run by KLayout, which holds the kit's PCells:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout PYTHONPATH=. \
#   klayout -zz -r scripts/tile.py -rd block=bridge_input
import os
import sys

sys.path.insert(0, os.getcwd())
import pya  # noqa: E402
from gunwale.pdk import new_layout  # noqa: E402
from gunwale.cells.hv_switch import hv_switch  # noqa: E402
from gunwale.primitives.cap_array import cap_array  # noqa: E402
from gunwale.cells.input_caps import input_caps  # noqa: E402
from gunwale.cells.input_chopper import input_chopper  # noqa: E402
from gunwale.cells.library import lib_guard_ring, lib_shielded_route  # noqa: E402
from gunwale.primitives.pair import pair, mirror  # noqa: E402
from gunwale.primitives.resistor_string import rdivider  # noqa: E402
from gunwale import views  # noqa: E402

# Each block: the role name of every cell it holds, and the library call that draws it.
BLOCKS = {
    'bridge_input': {
        # the block's switch: the isolated hv nmos (docs/hv_switch.md, "The block's switch")
        'hv_switch': lambda ly: hv_switch(dev='sg13_hv_nmos', w='20u', l=None,
                                          boot_cap='cmim:12x12', ring='ptap', layout=ly),
        'lib_hv_switch_pmos': lambda ly: hv_switch(dev='sg13_hv_pmos', w='50u', l=None,
                                                   boot_cap='cmim:26x26', ring='nwell', layout=ly),
        'input_caps': lambda ly: input_caps(n=64, side='10.2u', fb_side='8.13u', rows=8, layout=ly),
        # CH_in (two hv_switch as above), input_caps as above and CH_fb in one flat cell
        'input_chopper': lambda ly: input_chopper(layout=ly),
        'lib_cap_array': lambda ly: cap_array(unit='cap_cmim', n=4, pattern='common_centroid',
                                              dummies=1, side='10.2u', rows=2, layout=ly),
        # the CDAC's array: D5..D1 of 8, 4, 2, 2, 1 units of C_u (6 um, 54.96 fF) and D0, r = 0.72
        'lib_cap_array_cdac': lambda ly: cap_array(unit='cap_cmim', n=[8, 4, 2, 2, 1], pattern='binary',
                                                   dummies=1, side='6u', redundant=0.72, layout=ly),
        'lib_guard_ring': lambda ly: lib_guard_ring(layout=ly),
        'lib_shielded_route': lambda ly: lib_shielded_route(layout=ly),
        # matched pairs and mirrors of unit fingers (gunwale.primitives.pair)
        'lib_pair_lvn_ic': lambda ly: pair('sg13_lv_nmos', w='2u', l='0.5u', nf=8,
                                           pattern='interdigitated', layout=ly),
        'lib_pair_lvn_cc': lambda ly: pair('sg13_lv_nmos', w='2u', l='0.5u', nf=8,
                                           pattern='common_centroid', layout=ly),
        'lib_pair_lvp_cc': lambda ly: pair('sg13_lv_pmos', w='4u', l='0.5u', nf=8,
                                           pattern='common_centroid', layout=ly),
        'lib_mirror_lvn_1to4': lambda ly: mirror('sg13_lv_nmos', w='2u', l='1u', ratio='1:4',
                                                 layout=ly),
        'lib_mirror_hvp_1to1': lambda ly: mirror('sg13_hv_pmos', w='2u', l='1u', ratio='1:1', nf=8,
                                                 pattern='common_centroid', layout=ly),
        # the divider of the CDAC's references, as the user calls it (docs/rdivider.md)
        'lib_rdivider': lambda ly: rdivider(dev='rppd', taps=[0.25, 0.125], total='36k', layout=ly),
    },
}


def build(block, out='build'):
    if block not in BLOCKS:
        raise SystemExit(f"tile.py: block {block!r} is unknown; known: {', '.join(BLOCKS)}")
    for sub in ('gds', 'netlists', 'lef'):
        os.makedirs(os.path.join(out, sub), exist_ok=True)
    for role, make in BLOCKS[block].items():
        ly = new_layout()
        cell = make(ly)
        spice = views.spice_text(cell, alias=role)
        lef = views.lef_text(cell, alias=role)
        cell.layout.name = role
        opts = pya.SaveLayoutOptions()
        opts.write_context_info = False          # plain GDS: the PCells as drawn cells
        cell.layout.write(os.path.join(out, 'gds', role + '.gds'), opts)
        with open(os.path.join(out, 'netlists', role + '.spice'), 'w') as f:
            f.write(spice)
        with open(os.path.join(out, 'lef', role + '.lef'), 'w') as f:
            f.write(lef)
        print(f"tile: {role} ({cell.name}) {cell.layout.dbbox().width():.2f} x "
              f"{cell.layout.dbbox().height():.2f} um")


try:
    build(block)  # noqa: F821 - set by klayout -rd block=NAME
except NameError:
    raise SystemExit("tile.py: run as klayout -zz -r scripts/tile.py -rd block=NAME")
