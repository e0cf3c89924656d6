"""The result of every library call: a KLayout cell, its SPICE subcircuit and its ports."""
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Port:
    name: str
    layer: str          # a metal of gunwale.pdk.METALS
    box: tuple          # (x1, y1, x2, y2) in um


@dataclass
class Cell:
    name: str           # made from the call's arguments: one call, one name
    layout: object      # the pya.Cell
    spice: str          # .subckt text; a MIM's top plate is its first terminal
    ports: list = field(default_factory=list)

    def port(self, name):
        for p in self.ports:
            if p.name == name:
                return p
        raise KeyError(f"{self.name} has no port {name!r}")

    @property
    def port_names(self):
        return [p.name for p in self.ports]

    def area_um2(self):
        b = self.layout.dbbox()
        return b.width() * b.height()


def label_port(cell, ports, name, metal, x1, y1, x2, y2):
    """Label a port on metal in the top cell: a pin shape, the text on the metal and on
    its text layer, and a Port appended to `ports`."""
    from .pdk import pya, layer, box, um
    ly = cell.layout()
    cell.shapes(layer(ly, metal + '.pin')).insert(box(x1, y1, x2, y2))
    at = pya.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
    for lname in (metal, metal + '.text'):
        cell.shapes(layer(ly, lname)).insert(pya.Text(name, at))
    ports.append(Port(name, metal, (x1, y1, x2, y2)))


_CACHE = {}


def cached(key, build):
    """Return the cell built for `key` before, or build it once."""
    if key not in _CACHE:
        _CACHE[key] = build()
    return _CACHE[key]


def clear_cache():
    _CACHE.clear()
