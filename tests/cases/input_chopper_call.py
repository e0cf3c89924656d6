# Run by tests/test_input_chopper.py inside klayout -zz -r: the block's call of the
# chopped input, as scripts/tile.py makes it; writes the cell's GDS to $CHOP_GDS.
import os
import sys

sys.path.insert(0, os.getcwd())
import pya  # noqa: E402
from gunwale.cells.input_chopper import input_chopper  # noqa: E402
from gunwale.pdk import new_layout  # noqa: E402

ly = new_layout()
chop = input_chopper(layout=ly)
again = input_chopper(layout=ly)
print(f"name = {chop.name}")
print(f"same_object = {chop is again}")
print(f"ports = {' '.join(chop.port_names)}")
for p in chop.ports:
    print(f"port_{p.name} = {p.layer} " + ' '.join(f"{v:.3f}" for v in p.box))
b = chop.layout.dbbox()
print(f"bbox = {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f}")
opts = pya.SaveLayoutOptions()
opts.write_context_info = False
chop.layout.write(os.environ['CHOP_GDS'], opts)
print('--- spice')
print(chop.spice)
