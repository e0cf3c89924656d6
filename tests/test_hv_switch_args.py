"""hv_switch argument errors: each must raise ValueError naming the argument.

The checks run before anything is drawn, so they need no PCells."""
import os
import subprocess

import pytest

from gunwale.cells.hv_switch import hv_switch, _check, cell_name

GOOD = dict(dev='sg13_hv_pmos', w='50u', l=None, boot_cap='cmim:26x26', ring='nwell')
# the user's call of the isolated hv nmos (architecture, section 4)
USER_NMOS = dict(dev='sg13_hv_nmos', w='20u', l=None, boot_cap='cmim:12x12', ring='ptap')


def test_good_arguments_pass_the_checks():
    assert _check(**GOOD) == (50.0, 0.4, 26.0, 26.0)
    assert _check(**{**GOOD, 'l': '0.4u'})[1] == pytest.approx(0.4)


def test_the_users_nmos_call_passes_the_checks():
    assert _check(**USER_NMOS) == (20.0, 0.45, 12.0, 12.0)
    assert _check(**{**USER_NMOS, 'l': '0.45u'})[1] == pytest.approx(0.45)


@pytest.mark.parametrize('arg,value,pattern', [
    ('ring', 'nwell', "^ring: .*'ptap'"),
    ('ring', 'nokit', '^ring: '),
    ('l', '0.44u', '^l: .*450n to 2u'),
    ('l', '2.01u', '^l: .*450n to 2u'),
    ('w', '0.99u', '^w: .*1u to 200u'),
    ('boot_cap', 'cmim:1.13x12', '^boot_cap: '),
])
def test_bad_nmos_argument_raises(arg, value, pattern):
    with pytest.raises(ValueError, match=pattern):
        hv_switch(**{**USER_NMOS, arg: value})


@pytest.mark.parametrize('arg,value,pattern', [
    ('dev', 'nokit_nmos', '^dev: '),
    ('dev', 'sg13_lv_nmos', '^dev: '),
    ('dev', 'sg13_lv_pmos', '^dev: '),
    ('w', '0.99u', '^w: .*1u to 200u'),
    ('w', '200.1u', '^w: .*1u to 200u'),
    ('w', '50uu', '^w: '),
    ('w', '', '^w: '),
    ('w', None, '^w: '),
    ('l', '0.39u', '^l: .*400n to 2u'),
    ('l', '2.01u', '^l: .*400n to 2u'),
    ('l', 'long', '^l: '),
    ('boot_cap', 'cmim:1.13x26', '^boot_cap: '),
    ('boot_cap', 'cmim:75.1x26', '^boot_cap: '),
    ('boot_cap', 'cmim:75x75.1', '^boot_cap: '),
    ('boot_cap', 'mim:26x26', '^boot_cap: '),
    ('boot_cap', '1p', '^boot_cap: '),
    ('ring', 'ptap', "^ring: .*'nwell'"),
    ('ring', 'nokit', '^ring: '),
    ('ring', None, '^ring: '),
])
def test_bad_argument_raises(arg, value, pattern):
    with pytest.raises(ValueError, match=pattern):
        hv_switch(**{**GOOD, arg: value})


def test_name_is_made_from_the_arguments():
    a = cell_name('sg13_hv_pmos', 50.0, 0.4, 26.0, 26.0, 'nwell')
    assert a == cell_name('sg13_hv_pmos', 50.0, 0.4, 26.0, 26.0, 'nwell')
    assert a != cell_name('sg13_hv_pmos', 40.0, 0.4, 26.0, 26.0, 'nwell')
    assert a != cell_name('sg13_hv_pmos', 50.0, 0.4, 26.0, 11.6, 'nwell')


def test_same_call_same_cell_inside_klayout(tmp_path):
    """Inside KLayout (which holds the PCells) one call gives one cell, another call another.
    KLayout runs with its own TMPDIR, where the kit's PCell loader writes its files."""
    out = _klayout('tests/cases/same_call.py', tmp_path)
    lines = dict(line.split(' = ', 1) for line in out.splitlines() if ' = ' in line)
    assert lines['same_object'] == 'True'
    assert lines['other_name_differs'] == 'True'
    assert lines['ports'] == 'IN OA OB PH1 PH2 VDD VSS'
    assert lines['spice_first_line'].startswith('.subckt hv_switch_pmos_w50_l0p4_cmim26x26_nwell IN OA OB')


def _klayout(case, tmp_path):
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    out = subprocess.run(['klayout', '-zz', '-r', case],
                         env={**os.environ, 'KLAYOUT_PATH': kit, 'PYTHONPATH': '.',
                              'TMPDIR': str(tmp_path)},
                         capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stderr
    return out.stdout


def test_the_users_nmos_call_draws_the_three_level_cell(tmp_path):
    """The user's exact call, inside KLayout, gives the three-level boot drive
    (docs/hv_switch.md, "The three-level boot drive"): both switches with their
    body on IN in the isolbox on IN, every reset device with its body on its own
    p-well (WA, WB) in an isolbox whose ring is on IN, the drivers' nmos on XA, XB,
    the pump pair on VDD, seven isolboxes with the substrate on VSS, and the ports
    of the pmos cell."""
    head, _, spice = _klayout('tests/cases/nmos_call.py', tmp_path).partition('--- spice\n')
    lines = dict(line.split(' = ', 1) for line in head.splitlines() if ' = ' in line)
    assert lines['name'] == 'hv_switch_nmos_w20_l0p45_cmim12x12_ptap_3l'
    assert lines['ports'] == 'IN OA OB PH1 PH2 VDD VSS'
    devices = [line.split() for line in spice.splitlines() if line[:1].upper() == 'X']
    hv = {d[0]: d for d in devices if d[5] == 'sg13_hv_nmos'}
    assert hv['XMA'][1:5] == ['OA', 'GA', 'IN', 'IN'] and hv['XMB'][1:5] == ['OB', 'GB', 'IN', 'IN']
    assert all(hv[n][6:9] == ['w=20u', 'l=0.45u', 'ng=4'] for n in ('XMA', 'XMB'))
    for half in 'AB':
        reset = [d for n, d in hv.items() if n[:3] in ('XMR', 'XMH', 'XMW') and n.rstrip('123')[-1] == half]
        assert len(reset) == 6 and all(d[4] == 'W' + half for d in reset)
        assert hv['XN2' + half][3:5] == ['X' + half, 'X' + half]
        assert hv['XNF' + half][3:5] == ['VDD', 'VDD']
    pmos = [d for d in devices if d[5:6] == ['sg13_hv_pmos']]
    assert sorted(d[0] for d in pmos) == ['XP2A', 'XP2B'] and all(d[3] == d[4] for d in pmos)
    iso = sorted(' '.join(d[1:4]) for d in devices if 'isolbox' in d)
    assert iso == sorted(['IN IN VSS', 'WA IN VSS', 'WB IN VSS', 'XA VDD VSS', 'XB VDD VSS',
                          'VDD VDD VSS', 'VDD VDD VSS'])
    caps = {d[0]: d for d in devices if d[3:4] == ['cap_cmim']}
    assert caps['XCA'][1:3] == ['GA', 'DA'] and caps['XCB'][1:3] == ['GB', 'DB']
    assert all(caps[n][4:6] == ['w=12u', 'l=12u'] for n in ('XCA', 'XCB'))


@pytest.mark.parametrize('drive,dev,pattern', [
    ('three_level', 'sg13_hv_pmos', "^drive: .*sg13_hv_nmos only"),
    ('nokit', 'sg13_hv_nmos', "^drive: .*two_level, three_level"),
    ('', 'sg13_hv_nmos', "^drive: "),
])
def test_bad_drive_raises(drive, dev, pattern):
    args = GOOD if dev == 'sg13_hv_pmos' else USER_NMOS
    with pytest.raises(ValueError, match=pattern):
        hv_switch(**{**args, 'drive': drive})


def test_the_three_level_floor_plan_follows_the_sizes(tmp_path):
    """Other switch widths and boot capacitors than the block's draw too, the cell
    growing with the capacitor; the nmos's two-level drive is still given on asking."""
    out = _klayout('tests/cases/nmos_sizes.py', tmp_path)
    lines = dict(line.split(' = ', 1) for line in out.splitlines() if ' = ' in line)
    sizes = {k: v for k, v in lines.items() if k.startswith('size_')}
    assert len(sizes) == 5 and not any(v.startswith('ValueError') for v in sizes.values()), sizes
    height = {k: float(v.split(' x ')[1]) for k, v in sizes.items()}
    assert height['size_20u_8x8'] < height['size_20u_16x16'] < height['size_20u_26x26']
    assert lines['two_level_name'] == 'hv_switch_nmos_w20_l0p45_cmim12x12_ptap'
