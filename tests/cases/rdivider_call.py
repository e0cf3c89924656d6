# Run by tests/test_rdivider.py inside klayout -zz -r: rdivider as the user calls it and
# as role lib_rdivider draws it; a second call of the same arguments gives the same cell;
# and one rppd PCell of the unit's size, whose pads the string's straps are drawn to.
import os
import sys

sys.path.insert(0, os.getcwd())
import pya  # noqa: E402
from gunwale import rdivider  # noqa: E402
from gunwale.pdk import new_layout, pcell  # noqa: E402

ly = new_layout()
div = rdivider(dev='rppd', taps=[0.25, 0.125], total='36k', layout=ly)
again = rdivider(dev='rppd', taps=[0.25, 0.125], total='36k', layout=ly)
print(f"same_object = {again is div}")
b = div.layout.dbbox()
print(f"name = {div.name}")
print(f"ports = {' '.join(div.port_names)}")
print(f"size = {b.width():.2f} x {b.height():.2f}")
for p in div.ports:
    print(f"port_{p.name} = {p.layer} {' '.join(f'{v:.3f}' for v in p.box)}")
unit = pcell(ly, 'rppd', w='4u', l='69.17u', b='0')
m1 = pya.Region(unit.begin_shapes_rec(ly.layer(8, 0))).merged()
for i, poly in enumerate(sorted(m1.each(), key=lambda q: q.bbox().bottom)):
    bb = poly.bbox()
    print(f"pad{i} = {bb.left * ly.dbu:.3f} {bb.bottom * ly.dbu:.3f} {bb.right * ly.dbu:.3f} {bb.top * ly.dbu:.3f}")
sal = pya.Region(unit.begin_shapes_rec(ly.layer(28, 0))).merged().bbox()
print(f"salblock = {sal.left * ly.dbu:.3f} {sal.right * ly.dbu:.3f}")
print("--- spice")
print(div.spice)
