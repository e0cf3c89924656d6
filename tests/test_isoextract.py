"""The project's own extraction and LVS of cells that hold the kit's isolbox
(gunwale.isoextract), which stand beside signoff's LVS for hv_switch, the
block's isolated nmos.

The clean cell must match its schematic; a schematic changed in a net of the
isolbox, of a switch, in a size or with the isolbox left out must not; Netgen's
verdicts and the isolbox sizes are read strictly; a missing or garbled GDS, a cell
without an isolbox, and an isolbox drawn without its taps fail. The drawn cell is
build/gds/hv_switch.gds, which `make tile` writes before the tests run."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from gunwale import isoextract
from gunwale.isoextract import IsoError

CELL = 'hv_switch'
GDS = Path('build/gds') / f'{CELL}.gds'
SCHEMATIC = Path('netlists') / f'{CELL}.spice'


def test_the_drawn_cell_matches_its_schematic_with_the_isolbox():
    lines = isoextract.lvs(str(GDS), CELL, str(SCHEMATIC))
    assert lines[0].startswith('isolbox lvs: match')


def test_the_extraction_holds_magics_devices_wiring_and_the_isolbox(tmp_path):
    out = tmp_path / f'{CELL}.spice'
    isoextract.extract(str(GDS), CELL, out)
    text = out.read_text()
    assert text.startswith('* extracted by python3 -m gunwale.isoextract')
    isos = re.findall(r'^XISO\d+ (\S+) (\S+) (\S+) isolbox l=(\S+) w=(\S+)$', text, re.M)
    # the switches' p-well on IN, the reset wells WA and WB (rings on IN), the
    # drivers' XA and XB and the pump devices' p-wells (rings on VDD)
    assert sorted(i[:3] for i in isos) == sorted([
        ('IN', 'IN', 'VSS'), ('WA', 'IN', 'VSS'), ('WB', 'IN', 'VSS'), ('XA', 'VDD', 'VSS'),
        ('XB', 'VDD', 'VSS'), ('VDD', 'VDD', 'VSS'), ('VDD', 'VDD', 'VSS')])
    assert ('IN', 'IN', 'VSS', '17.22u', '13.56u') in isos
    # four fingers of each switch, six reset devices in each well, the drivers'
    # nmos and the pump pair, the hold phases' three fingers each side; two fingers
    # of each driver pmos; the lv logic row; the boot, reset, pump and hold-phase
    # capacitors
    assert len(re.findall(r'sg13_hv_nmos', text)) == 8 + 12 + 2 + 2 + 6
    assert len(re.findall(r'sg13_hv_pmos', text)) == 4
    assert len(re.findall(r'sg13_lv_[np]mos', text)) == 20
    assert len(re.findall(r'cap_cmim', text)) == 8
    hv = [line.split() for line in text.splitlines() if 'sg13_hv_nmos' in line]
    switches = [w for w in hv if {'OA', 'OB'} & set(w[1:4])]
    assert len(switches) == 8 and all(w[4] == 'IN' for w in switches)
    assert sorted({w[4] for w in hv}) == ['IN', 'VDD', 'WA', 'WB', 'XA', 'XB']
    mos = [line for line in text.splitlines() if re.search(r'sg13_[lh]v_[np]mos', line)]
    assert len(mos) == 54 and all(line.endswith(' pre_layout=0') for line in mos)
    assert len(re.findall(r'^C\d+ ', text, re.M)) > 10


@pytest.mark.parametrize('old,new', [
    ('XISO IN IN VSS', 'XISO IN OA VSS'),                  # the NWell ring on another net
    ('XISO IN IN VSS', 'XISO IN IN VDD'),                  # the substrate on another net
    ('XMA OA GA IN IN', 'XMA OA GB IN IN'),                # a switch's gate on the other gate
    ('XMRA GA RA IN WA', 'XMRA GA RA IN IN'),              # a reset device's body off its well
    ('XISO IN IN VSS isolbox l=17.22u', 'XISO IN IN VSS isolbox l=17.5u'),   # the isolbox 1.6 % longer
    ('XMHA2 RA HB GA WA', 'XMHA2 RA GA HB WA'),            # a hold device's gate and source swapped
    ('XMHA1 RA HA IN WA', 'XMHA1 RA GA IN WA'),            # a hold device gated by the switch gate
    ('XMCA HA HB IN IN', 'XMCA HA HA IN IN'),              # the hold phases' pair not crossed
    ('XCFA PA KA', 'XCFA PA KB'),                          # a pump capacitor on the other phase
    ('XMA OA GA IN IN sg13_hv_nmos w=20u', 'XMA OA GA IN IN sg13_hv_nmos w=19u'),
])
def test_a_changed_schematic_does_not_match(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    bad = tmp_path / 'changed.spice'
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(IsoError):
        isoextract.lvs(str(GDS), CELL, str(bad))


def test_a_schematic_without_the_isolbox_does_not_match(tmp_path):
    bad = tmp_path / 'no_isolbox.spice'
    bad.write_text(re.sub(r'(?m)^XISO .*\n', '', SCHEMATIC.read_text()))
    with pytest.raises(IsoError):
        isoextract.lvs(str(GDS), CELL, str(bad))


def test_netgen_verdicts():
    assert isoextract.netgen_verdict('Final result: Circuits match uniquely.\n')
    assert not isoextract.netgen_verdict('Final result: Circuits match uniquely.\n'
                                         'The following cells had property errors:\n x\n')
    assert not isoextract.netgen_verdict('Final result: Top level cell failed pin matching.\n')
    assert not isoextract.netgen_verdict('Final result: Circuits match uniquely.\n'
                                         'Final result: Netlists do not match.\n')
    assert not isoextract.netgen_verdict('Final result: Netlists do not match.\n'
                                         'Final result: Circuits match uniquely.\n')
    with pytest.raises(IsoError):
        isoextract.netgen_verdict('Circuits match uniquely.\n')
    with pytest.raises(IsoError):
        isoextract.netgen_verdict('')


def test_isolbox_sizes_are_read_in_um():
    assert isoextract.isolbox_sizes('XISO a b c isolbox l=21.22u w=13.56u\n'
                                    'XISO1 a b c isolbox w=2e-06 l=3e-06\n') == [(3.0, 2.0), (21.22, 13.56)]
    with pytest.raises(IsoError):
        isoextract.isolbox_sizes('XISO a b c isolbox l=21.22u\n')


def test_a_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(IsoError, match='cannot read'):
        isoextract.find_isolboxes(str(tmp_path / 'none.gds'), CELL)
    garbled = tmp_path / 'garbled.gds'
    garbled.write_bytes(b'not a layout')
    with pytest.raises(IsoError, match='cannot read'):
        isoextract.find_isolboxes(str(garbled), CELL)
    with pytest.raises(IsoError, match='holds no cell'):
        isoextract.find_isolboxes(str(GDS), 'nokit_cell')


def test_a_cell_without_an_isolbox_fails():
    with pytest.raises(IsoError, match='holds no isolbox'):
        isoextract.find_isolboxes('build/gds/lib_hv_switch_pmos.gds', 'lib_hv_switch_pmos')


def _isolbox_drawing(path, ptap=True, hole=True):
    """An isolbox as the kit draws it (Recog.diode ring with its text, NWell ring with an
    n-tap and Metal1), with or without a p-tap inside and with or without its hole."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell('iso')

    def put(ld, *boxes):
        li = ly.layer(*ld)
        for b in boxes:
            top.shapes(li).insert(db.Box(*[int(v * 1000) for v in b]))

    def ring(ld, x1, y1, x2, y2, w):
        put(ld, (x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2))

    if hole:
        ring(isoextract.RECOG_DIODE, 0, 0, 12, 10, 1.05)
    else:
        put(isoextract.RECOG_DIODE, (0, 0, 12, 10))
    ring(isoextract.NWELL, 0, 0, 12, 10, 1.05)
    for ld in (isoextract.ACTIV, isoextract.METAL1):
        ring(ld, 0.24, 0.24, 11.76, 9.76, 0.57)
    if ptap:
        for ld in (isoextract.ACTIV, isoextract.METAL1, isoextract.PSD):
            ring(ld, 2, 2, 10, 8, 0.6)
    top.shapes(ly.layer(*isoextract.TEXT)).insert(db.Text('isolbox', db.Trans(db.Point(6000, 500))))
    ly.write(str(path))
    return str(path)


def test_a_drawn_isolbox_is_found_with_its_size_and_taps(tmp_path):
    found = isoextract.find_isolboxes(_isolbox_drawing(tmp_path / 'ok.gds'), 'iso')
    assert len(found) == 1 and found[0][:2] == (12.0, 10.0)


def test_an_isolbox_without_its_p_tap_or_hole_fails(tmp_path):
    with pytest.raises(IsoError, match='no p-tap'):
        isoextract.find_isolboxes(_isolbox_drawing(tmp_path / 'noptap.gds', ptap=False), 'iso')
    with pytest.raises(IsoError, match='no ring'):
        isoextract.find_isolboxes(_isolbox_drawing(tmp_path / 'nohole.gds', hole=False), 'iso')


def test_a_missing_tool_or_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(IsoError, match='magic is not on PATH'):
        isoextract.extract(str(GDS), CELL, tmp_path / 'x.spice')
    monkeypatch.delenv('PDK_ROOT')
    with pytest.raises(IsoError, match='PDK_ROOT'):
        isoextract.extract(str(GDS), CELL, tmp_path / 'x.spice')


MAGIC_CAPS = """.subckt cell A B C
X0 A B C sg13_lv_nmos w=1u l=0.13u
C0 B A 1.2f
C1 C A 0.5f $ **FLOATING
C2 A C 0.3f
.ends
"""


def test_wiring_capacitors_come_out_in_one_order_whatever_magics():
    # Magic lists the same capacitors in a different order from run to run; both
    # orders, and the nets of each capacitor in both orders, give one text
    shuffled = MAGIC_CAPS.replace("C0 B A 1.2f\nC1 C A 0.5f $ **FLOATING\nC2 A C 0.3f",
                                  "C0 A C 0.3f\nC1 A C 0.5f $ **FLOATING\nC2 A B 1.2f")
    one, two = isoextract._canonical_caps(MAGIC_CAPS), isoextract._canonical_caps(shuffled)
    assert one == two
    assert one.splitlines()[2:5] == ["C0 A B 1.2f", "C1 A C 0.3f", "C2 A C 0.5f $ **FLOATING"]
    assert one.splitlines()[1] == "X0 A B C sg13_lv_nmos w=1u l=0.13u"


@pytest.mark.parametrize("bad", ["C3 A 1.0f", "C3 A B 1.0f junk"])
def test_an_unread_capacitor_line_fails(bad):
    with pytest.raises(IsoError, match="unread capacitor line"):
        isoextract._canonical_caps(MAGIC_CAPS.replace(".ends", bad + "\n.ends"))


def test_capacitor_lines_split_by_another_line_fail():
    text = MAGIC_CAPS.replace("C1 C A", "X1 A B C sg13_lv_nmos w=1u l=0.13u\nC1 C A")
    with pytest.raises(IsoError, match="not in one block"):
        isoextract._canonical_caps(text)
