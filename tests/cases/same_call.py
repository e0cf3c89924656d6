# Run by tests/test_hv_switch_args.py inside klayout -zz -r: one call, one cell.
import os
import sys

sys.path.insert(0, os.getcwd())
from gunwale.cells.hv_switch import hv_switch
from gunwale.pdk import new_layout

ly = new_layout()
a = hv_switch(dev='sg13_hv_pmos', w='50u', l=None, boot_cap='cmim:26x26', ring='nwell', layout=ly)
b = hv_switch(dev='sg13_hv_pmos', w='50u', l='0.4u', boot_cap='cmim:26x26', ring='nwell', layout=ly)
c = hv_switch(dev='sg13_hv_pmos', w='40u', l=None, boot_cap='cmim:26x26', ring='nwell', layout=ly)
print(f"same_object = {a is b}")
print(f"other_name_differs = {c.name != a.name}")
print(f"ports = {' '.join(a.port_names)}")
print(f"spice_first_line = {a.spice.splitlines()[0]}")
