# Run by tests/test_hv_switch_args.py inside klayout -zz -r: the user's call of the
# isolated hv nmos, exactly as written in the architecture, section 4.
import os
import sys

sys.path.insert(0, os.getcwd())
from gunwale import hv_switch  # noqa: E402

sw = hv_switch(dev='sg13_hv_nmos', w='20u', l=None, boot_cap='cmim:12x12', ring='ptap')
print(f"name = {sw.name}")
print(f"ports = {' '.join(sw.port_names)}")
print('--- spice')
print(sw.spice)
