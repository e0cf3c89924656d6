# Run by tests/test_pair_args.py inside klayout -zz -r: one pair and one mirror, as the
# library cells lib_pair_lvn_cc and lib_mirror_lvn_1to4 call them; a second call of
# the same arguments gives the same cell.
import os
import sys

sys.path.insert(0, os.getcwd())
from gunwale import pair, mirror  # noqa: E402
from gunwale.pdk import new_layout  # noqa: E402

ly = new_layout()
cells = {
    'pair': pair('sg13_lv_nmos', w='2u', l='0.5u', nf=8, pattern='common_centroid', layout=ly),
    'mirror': mirror('sg13_lv_nmos', w='2u', l='1u', ratio='1:4', layout=ly),
}
again = pair('sg13_lv_nmos', w='2u', l='0.5u', nf=8, pattern='common_centroid', layout=ly)
print(f"same_object = {again is cells['pair']}")
for kind, c in cells.items():
    b = c.layout.dbbox()
    print(f"{kind}_name = {c.name}")
    print(f"{kind}_ports = {' '.join(c.port_names)}")
    print(f"{kind}_size = {b.width():.2f} x {b.height():.2f}")
    print(f"--- {kind} spice")
    print(c.spice)
