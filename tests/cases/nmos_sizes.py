# Run by tests/test_hv_switch_args.py inside klayout -zz -r: the three-level drive drawn
# at other sizes than the block's (the floor plan follows the switch and the boot
# capacitor), and the two-level drive of the nmos, which the drive argument still gives.
import os
import sys

sys.path.insert(0, os.getcwd())
from gunwale.cells.hv_switch import hv_switch  # noqa: E402
from gunwale.pdk import new_layout  # noqa: E402

keep = []
for w, cap in (('10u', 'cmim:12x12'), ('40u', 'cmim:12x12'), ('20u', 'cmim:8x8'),
               ('20u', 'cmim:16x16'), ('20u', 'cmim:26x26')):
    ly = new_layout()
    keep.append(ly)
    try:
        c = hv_switch(dev='sg13_hv_nmos', w=w, l=None, boot_cap=cap, ring='ptap', layout=ly)
        b = c.layout.dbbox()
        print(f"size_{w}_{cap.split(':')[1]} = {b.width():.2f} x {b.height():.2f}")
    except ValueError as e:
        print(f"size_{w}_{cap.split(':')[1]} = ValueError: {e}")
ly = new_layout()
two = hv_switch(dev='sg13_hv_nmos', w='20u', l=None, boot_cap='cmim:12x12', ring='ptap',
                drive='two_level', layout=ly)
print(f"two_level_name = {two.name}")
