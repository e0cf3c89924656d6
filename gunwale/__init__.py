"""gunwale: layout primitives for IHP SG13G2, and the blocks drawn from them.

Calls are imported on first use, so that a bench post script (gunwale.bench)
runs on a bare Python without KLayout."""

__all__ = ['hv_switch', 'cap_array', 'input_caps', 'shielded_route', 'Cell', 'guard_ring', 'pair',
           'mirror', 'rdivider']


def __getattr__(name):
    if name == 'hv_switch':
        from .cells.hv_switch import hv_switch
        return hv_switch
    if name == 'cap_array':
        from .primitives.cap_array import cap_array
        return cap_array
    if name == 'input_caps':
        from .cells.input_caps import input_caps
        return input_caps
    if name == 'shielded_route':
        from .primitives.routes import shielded_route
        return shielded_route
    if name == 'pair':
        from .primitives.pair import pair
        return pair
    if name == 'mirror':
        from .primitives.pair import mirror
        return mirror
    if name == 'rdivider':
        from .primitives.resistor_string import rdivider
        return rdivider
    if name == 'Cell':
        from .cell import Cell
        return Cell
    if name == 'guard_ring':
        from .primitives.rings import guard_ring
        return guard_ring
    raise AttributeError(name)
