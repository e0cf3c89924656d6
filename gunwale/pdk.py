"""IHP SG13G2: layers, the few rules the generators draw to, and SG13_dev PCell access.

Imports only klayout.db (as pya): inside `klayout -zz -r` that is KLayout's own
module, elsewhere the pip package. PCells exist only inside KLayout with
KLAYOUT_PATH set to the kit's libs.tech/klayout."""
try:
    import pya  # inside klayout -zz -r
except ImportError:  # pragma: no cover - the pip package
    import klayout.db as pya

KIT = 'ihp-sg13g2'
PCELL_LIB = 'SG13_dev'
DBU = 0.001  # um

# name: (gds layer, datatype)
LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'nSD': (7, 0),
    'Metal1': (8, 0), 'Metal1.pin': (8, 2), 'Metal1.text': (8, 25),
    'pSD': (14, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Metal2.pin': (10, 2),
    'Metal2.text': (10, 25), 'Via2': (29, 0), 'Metal3': (30, 0), 'Metal3.pin': (30, 2),
    'Metal3.text': (30, 25), 'NWell': (31, 0), 'nBuLay': (32, 0), 'MIM': (36, 0),
    'Substrate': (40, 0), 'ThickGateOx': (44, 0), 'Via3': (49, 0), 'Metal4': (50, 0),
    'Metal4.pin': (50, 2), 'Metal4.text': (50, 25), 'Via4': (66, 0), 'Metal5': (67, 0),
    'Metal5.pin': (67, 2), 'Metal5.text': (67, 25), 'TopVia1': (125, 0),
    'TopMetal1': (126, 0), 'TopMetal1.pin': (126, 2), 'TopMetal1.text': (126, 25),
    'Vmim': (129, 0), 'TopVia2': (133, 0), 'TopMetal2': (134, 0), 'TopMetal2.pin': (134, 2),
    'TopMetal2.text': (134, 25), 'prBoundary': (189, 4),
    'SalBlock': (28, 0), 'EXTBlock': (111, 0), 'PolyRes': (128, 0),
}

METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2']
# the via above each metal
VIA_ABOVE = {'Metal1': 'Via1', 'Metal2': 'Via2', 'Metal3': 'Via3', 'Metal4': 'Via4',
             'Metal5': 'TopVia1', 'TopMetal1': 'TopVia2'}

# Rules drawn to (um), from the kit's layout rules; names as the rule deck's.
RULE = {
    'Cnt.a': 0.16, 'Cnt.b1': 0.20, 'Cnt.c': 0.07, 'Cnt.d': 0.07, 'Cnt.e': 0.14,
    'Gat.d': 0.07, 'M1.a': 0.16, 'M1.e': 0.22, 'M1.c1': 0.05,
    'V1.a': 0.19, 'V1.b1': 0.29, 'Vn.a': 0.19, 'Vn.b1': 0.29, 'Mn.a': 0.20,
    'Mn.e': 0.24, 'Mn.c1': 0.05, 'TV1.a': 0.42, 'TV1.b': 0.42, 'TV1.c': 0.10,
    'TV1.d': 0.42, 'TM1.a': 1.64, 'TM1.b': 1.64, 'NW.a': 0.62, 'NW.b1': 1.8,
    'NW.c1': 0.62, 'NW.d1': 0.62, 'TGO.a': 0.27, 'TGO.c': 0.34, 'pSD.c': 0.18,
}
# wires are drawn at least this far apart, which clears every wide-metal rule above
WIRE_SPACE = {'Metal1': 0.30, 'Metal2': 0.30, 'Metal3': 0.30, 'Metal4': 0.30,
              'Metal5': 0.30, 'TopMetal1': 1.64, 'TopMetal2': 2.0}

# Device names are the kit's SPICE names; the PCell that draws each.
DEVICES = {
    'sg13_hv_pmos': 'pmosHV', 'sg13_hv_nmos': 'nmosHV', 'sg13_lv_nmos': 'nmos',
    'sg13_lv_pmos': 'pmos', 'cap_cmim': 'cmim', 'rppd': 'rppd', 'ptap1': 'ptap1',
    'ntap1': 'ntap1', 'isolbox': 'isolbox',
}
LEAST_LENGTH = {'sg13_hv_pmos': 0.40, 'sg13_hv_nmos': 0.45, 'sg13_lv_nmos': 0.13,
                'sg13_lv_pmos': 0.13}
CMIM_F_PER_UM2 = 1.5e-15      # the kit's cap_cmim: CJ (cap_carea at tt)
CMIM_F_PER_UM = 40e-18        # and CJSW, the edge term (capacitors_mod.lib)


def layer(ly, name):
    num, dt = LAYERS[name]
    return ly.layer(num, dt)


def um(value):
    """um to database units."""
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return pya.Box(um(x1), um(y1), um(x2), um(y2))


def new_layout():
    ly = pya.Layout()
    ly.dbu = DBU
    ly.technology_name = 'sg13g2'
    return ly


def pcell(ly, device, **params):
    """A cell of the SG13_dev PCell that draws `device`, parameters as strings ('2u')."""
    name = DEVICES[device]
    if pya.Library.library_by_name(PCELL_LIB) is None:
        raise RuntimeError(f"the {PCELL_LIB} PCell library is not loaded: run the generator inside "
                           f"`klayout -zz -r` with KLAYOUT_PATH set to the kit's libs.tech/klayout")
    cell = ly.create_cell(name, PCELL_LIB, {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} of {PCELL_LIB} gave no cell for {params}")
    return cell


def shapes_of(cell, name):
    """The merged region of one layer in a cell and everything below it."""
    ly = cell.layout()
    return pya.Region(cell.begin_shapes_rec(layer(ly, name))).merged()
