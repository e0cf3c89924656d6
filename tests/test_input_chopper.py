"""input_chopper, the chopped input of bridge_input (gunwale/cells/input_chopper.py):
the block's call inside KLayout gives its ports in the configuration's order, each
on metal at the cell's edge; a flat SPICE that holds both hv_switch cells with their
inner nets prefixed (P_ for Xsw_p, N_ for Xsw_n), the 64 + 64 C_in units, the C_fb
pair and CH_fb (four matched pairs and two inverters) on the right nets; and a
drawing in which no net name lies on two nets and no net carries two names.

Beside them, the project's own LVS (gunwale.isoextract, which `make isolvs` runs) on
the built cell, build/gds/input_chopper.gds from `make tile`: it matches the
committed schematic, and a schematic with one switch's output on the other bus does
not."""
import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from gunwale import isoextract
from gunwale.isoextract import IsoError

PORTS = 'INP INN VGP VGN VOP VON PH1 PH2 VDD VSS VOP_PF VON_PF'
HV_SWITCH = Path('netlists/hv_switch.spice')


@pytest.fixture(scope='module')
def built(tmp_path_factory):
    """(printed figures, spice text, GDS path) of the block's call run in KLayout,
    which holds the kit's PCells; KLayout runs with its own TMPDIR."""
    tmp = tmp_path_factory.mktemp('chop')
    gds = tmp / 'input_chopper.gds'
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    out = subprocess.run(['klayout', '-zz', '-r', 'tests/cases/input_chopper_call.py'],
                         env={**os.environ, 'KLAYOUT_PATH': kit, 'PYTHONPATH': '.',
                              'TMPDIR': str(tmp), 'CHOP_GDS': str(gds)},
                         capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stderr
    head, _, spice = out.stdout.partition('--- spice\n')
    lines = dict(line.split(' = ', 1) for line in head.splitlines() if ' = ' in line)
    return lines, spice, gds


def _devices(spice):
    """{instance: [nets..., model, params...]} of the flat subcircuit."""
    out = {}
    for line in spice.splitlines():
        if line[:1] == 'X':
            words = line.split()
            assert words[0] not in out, f"{words[0]} twice"
            out[words[0]] = words[1:]
    return out


def _model(words):
    return [w for w in words if '=' not in w][-1]


def test_ports_in_order_on_metal_at_the_edges(built):
    lines, spice, _ = built
    assert lines['name'].startswith('input_chopper_')
    assert lines['same_object'] == 'True'
    assert lines['ports'] == PORTS
    assert spice.splitlines()[0] == f".subckt {lines['name']} {PORTS}"
    x1, y1, x2, y2 = (float(v) for v in lines['bbox'].split())
    for name in PORTS.split():
        metal, *box = lines[f'port_{name}'].split()
        bx1, by1, bx2, by2 = (float(v) for v in box)
        assert metal.startswith(('Metal', 'TopMetal')), name
        # each port reaches the outer ring's edge (0.1 um of pSD lies beyond it)
        assert min(bx1 - x1, by1 - y1, x2 - bx2, y2 - by2) <= 0.1 + 1e-6, (name, box)


def test_the_spice_is_flat_and_holds_both_switches_with_prefixed_inner_nets(built):
    _, spice, _ = built
    dev = _devices(spice)
    kit = re.compile(r'^(sg13_[lh]v_[np]mos|cap_cmim|isolbox)$')
    assert all(kit.match(_model(w)) for w in dev.values()), 'a line that is no kit device'
    sw = _devices(HV_SWITCH.read_text())
    ports = HV_SWITCH.read_text().split('.subckt hv_switch ')[1].splitlines()[0].split()
    inner = {n for w in sw.values() for n in w[:-1] if '=' not in n} - set(ports) - {_model(w) for w in sw.values()}
    assert {'GA', 'GB', 'PA', 'PB', 'RA', 'WA', 'XA', 'NG', 'KA'} <= inner
    for side, nets in (('P', {'IN': 'INP', 'OA': 'XP', 'OB': 'XN'}), ('N', {'IN': 'INN', 'OA': 'XN', 'OB': 'XP'})):
        for inst, words in sw.items():
            mine = dev[f"X{side}_{inst[1:]}"]
            want = [nets.get(w, f"{side}_{w}" if w in inner else w) for w in words]
            if _model(words) == 'isolbox':
                # turned a quarter: l and w exchanged
                size = dict(w.split('=') for w in words if '=' in w)
                want = [f"l={size['w']}" if w[:2] == 'l=' else f"w={size['l']}" if w[:2] == 'w=' else w
                        for w in want]
            assert mine == want, (side, inst)
    assert dev['XP_MA'][:4] == ['XP', 'P_GA', 'INP', 'INP'] and dev['XP_MB'][:4] == ['XN', 'P_GB', 'INP', 'INP']
    assert dev['XN_MA'][:4] == ['XN', 'N_GA', 'INN', 'INN'] and dev['XN_MB'][:4] == ['XP', 'N_GB', 'INN', 'INN']
    assert sum(1 for k in dev if k.startswith(('XP_', 'XN_'))) == 2 * len(sw)
    assert sum(1 for w in dev.values() if _model(w) == 'isolbox') == 14


def test_the_spice_holds_c_in_c_fb_and_the_feedback_chopper(built):
    _, spice, _ = built
    dev = _devices(spice)
    assert dev['XCINP'] == ['XP', 'VGP', 'cap_cmim', 'w=10.2u', 'l=10.2u', 'm=64']
    assert dev['XCINN'] == ['XN', 'VGN', 'cap_cmim', 'w=10.2u', 'l=10.2u', 'm=64']
    assert dev['XCFBP'] == ['VGP', 'FBP', 'cap_cmim', 'w=8.13u', 'l=8.13u']
    assert dev['XCFBN'] == ['VGN', 'FBN', 'cap_cmim', 'w=8.13u', 'l=8.13u']
    # C_pf: top plate on XP (XN), bottom plate on PFP (PFN), which CH_pf drives
    assert dev['XCPFP'] == ['XP', 'PFP', 'cap_cmim', 'w=7.5u', 'l=7.5u']
    assert dev['XCPFN'] == ['XN', 'PFN', 'cap_cmim', 'w=7.5u', 'l=7.5u']
    assert sum(1 for k, w in dev.items() if k.startswith('XCD') and w[:2] == ['VSS', 'VSS']) == 48
    # CH_fb: PH1 joins VON to FBP and VOP to FBN, PH2 crosses them; bodies on VSS and VDD.
    # CH_pf: PH1 joins VOP_PF to PFP and VON_PF to PFN, PH2 crosses them (PFP follows XP)
    want = {
        'FBPN': ('VON', 'VOP', 'PH1', 'PH2', 'FBP', 'VSS', 'sg13_lv_nmos', 'w=0.5u'),
        'FBPP': ('VON', 'VOP', 'PH1B', 'PH2B', 'FBP', 'VDD', 'sg13_lv_pmos', 'w=1u'),
        'FBNN': ('VOP', 'VON', 'PH1', 'PH2', 'FBN', 'VSS', 'sg13_lv_nmos', 'w=0.5u'),
        'FBNP': ('VOP', 'VON', 'PH1B', 'PH2B', 'FBN', 'VDD', 'sg13_lv_pmos', 'w=1u'),
        'PFPN': ('VOP_PF', 'VON_PF', 'PH1', 'PH2', 'PFP', 'VSS', 'sg13_lv_nmos', 'w=0.5u'),
        'PFPP': ('VOP_PF', 'VON_PF', 'PH1B', 'PH2B', 'PFP', 'VDD', 'sg13_lv_pmos', 'w=1u'),
        'PFNN': ('VON_PF', 'VOP_PF', 'PH1', 'PH2', 'PFN', 'VSS', 'sg13_lv_nmos', 'w=0.5u'),
        'PFNP': ('VON_PF', 'VOP_PF', 'PH1B', 'PH2B', 'PFN', 'VDD', 'sg13_lv_pmos', 'w=1u'),
    }
    for pre, (da, db_, ga, gb, s, b, model, w) in want.items():
        mine = {k: v for k, v in dev.items() if k.startswith(f"X{pre}_")}
        assert len(mine) == 6
        for i in (1, 2):
            assert mine[f"X{pre}_A{i}"] == [da, ga, s, b, model, w, 'l=0.13u', 'ng=1']
            assert mine[f"X{pre}_B{i}"] == [db_, gb, s, b, model, w, 'l=0.13u', 'ng=1']
            assert mine[f"X{pre}_D{i}"][:4] == [b] * 4
    assert dev['XINV1N'][:5] == ['PH1B', 'PH1', 'VSS', 'VSS', 'sg13_lv_nmos']
    assert dev['XINV1P'][:5] == ['PH1B', 'PH1', 'VDD', 'VDD', 'sg13_lv_pmos']
    assert dev['XINV2N'][:5] == ['PH2B', 'PH2', 'VSS', 'VSS', 'sg13_lv_nmos']
    assert dev['XINV2P'][:5] == ['PH2B', 'PH2', 'VDD', 'VDD', 'sg13_lv_pmos']


# the conducting layers (gds layer, datatype): diffusion less the gates, poly, contacts,
# the metals and their vias; the MIM is left out, so a capacitor's plates stay apart
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]


def _named_nets(gds):
    """{net cluster id: [names]} of the texts on the metals of the GDS's top cell,
    by KLayout's connectivity of diffusion, poly, contacts, metals and vias."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    activ = l2n.make_layer(ly.layer(1, 0), 'activ')
    poly = l2n.make_layer(ly.layer(5, 0), 'poly')
    cont = l2n.make_layer(ly.layer(6, 0), 'cont')
    sd = activ - poly
    l2n.register(sd, 'sd')
    metals = [l2n.make_layer(ly.layer(*m), f'm{i}') for i, m in enumerate(METALS)]
    vias = [l2n.make_layer(ly.layer(*v), f'v{i}') for i, v in enumerate(VIAS)]
    texts = [l2n.make_text_layer(ly.layer(*m), f't{i}') for i, m in enumerate(METALS)]
    for r in [sd, poly, cont] + metals + vias:
        l2n.connect(r)
    l2n.connect(cont, sd)
    l2n.connect(cont, poly)
    l2n.connect(cont, metals[0])
    for i, v in enumerate(vias):
        l2n.connect(metals[i], v)
        l2n.connect(v, metals[i + 1])
    for m, t in zip(metals, texts):
        l2n.connect(m, t)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    return [net.name for net in circuit.each_net() if net.name]


def _faults(names):
    """(nets that carry several names, names that lie on several nets)."""
    seen = defaultdict(int)
    for n in names:
        for part in n.split(','):
            seen[part] += 1
    return sorted(n for n in names if ',' in n), sorted(n for n, k in seen.items() if k > 1), seen


def test_no_name_lies_on_two_nets_and_no_net_has_two_names(built):
    _, spice, gds = built
    names = _named_nets(gds)
    assert names, 'no named net found in the drawing'
    several, twice, seen = _faults(names)
    assert not several, f"nets with several names: {several}"
    assert not twice, f"names on more than one net: {twice}"
    # the two switches' inner nets are named with their prefixes, both halves alike
    inner = {n for n in seen if n[:2] in ('P_', 'N_')}
    assert {n[2:] for n in inner if n[0] == 'P'} == {n[2:] for n in inner if n[0] == 'N'}
    assert {'P_GA', 'P_GB', 'P_PA', 'P_RA', 'P_WA', 'P_XA', 'P_NG', 'N_GA', 'N_RB'} <= inner
    assert set(PORTS.split()) | {'XP', 'XN', 'FBP', 'FBN', 'PH1B', 'PH2B'} <= set(seen)
    # every name is a net of the schematic
    nets = {w for line in spice.splitlines() if line[:1] == 'X' for w in line.split()[1:] if '=' not in w}
    assert set(seen) <= nets, sorted(set(seen) - nets)


@pytest.mark.parametrize('name,onto', [('P_GA', 'N_GA'), ('XP', 'XN'), ('P_NG', 'VSS')])
def test_the_name_check_sees_a_name_put_on_another_net(built, tmp_path, name, onto):
    """The check above is not blind: a copy of the drawing with one more text, `name`
    where `onto`'s text lies, fails it."""
    _, _, gds = built
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    placed = False
    for li in ly.layer_indexes():
        for shape in list(top.shapes(li).each()):
            if not placed and shape.is_text() and shape.text.string == onto and ly.get_info(li).datatype == 0:
                top.shapes(li).insert(db.Text(name, shape.text.trans))
                placed = True
    assert placed
    bad = tmp_path / 'renamed.gds'
    ly.write(str(bad))
    several, twice, _ = _faults(_named_nets(bad))
    assert several or twice


BUILT = Path('build/gds/input_chopper.gds')
SCHEMATIC = Path('netlists/input_chopper.spice')


def test_the_built_cell_matches_its_schematic_with_its_isolboxes():
    assert BUILT.is_file(), 'build/gds/input_chopper.gds: run make tile first'
    lines = isoextract.lvs(str(BUILT), 'input_chopper', str(SCHEMATIC))
    assert lines[0].startswith('isolbox lvs: match')


@pytest.mark.parametrize('old,new', [
    ('XP_MA XP P_GA INP INP', 'XP_MA XN P_GA INP INP'),     # Xsw_p's PH1 switch onto the XN bus
    ('XFBNN_A1 VOP PH1 FBN', 'XFBNN_A1 VOP PH2 FBN'),       # a CH_fb finger on the other phase
])
def test_a_changed_schematic_does_not_match(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    bad = tmp_path / 'changed.spice'
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(IsoError):
        isoextract.lvs(str(BUILT), 'input_chopper', str(bad))
