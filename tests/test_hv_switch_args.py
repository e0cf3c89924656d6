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
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    out = subprocess.run(['klayout', '-zz', '-r', 'tests/cases/same_call.py'],
                         env={**os.environ, 'KLAYOUT_PATH': kit, 'PYTHONPATH': '.',
                              'TMPDIR': str(tmp_path)},
                         capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stderr
    lines = dict(line.split(' = ', 1) for line in out.stdout.splitlines() if ' = ' in line)
    assert lines['same_object'] == 'True'
    assert lines['other_name_differs'] == 'True'
    assert lines['ports'] == 'IN OA OB PH1 PH2 VDD VSS'
    assert lines['spice_first_line'].startswith('.subckt hv_switch_pmos_w50_l0p4_cmim26x26_nwell IN OA OB')


def test_the_users_nmos_call_draws_an_nmos_with_its_body_on_in(tmp_path):
    """The user's exact call, inside KLayout: every sg13_hv_nmos of its netlist has its
    body (fourth node) on IN, the isolbox sits on IN with the substrate on VSS, and the
    ports are those of the pmos cell."""
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    out = subprocess.run(['klayout', '-zz', '-r', 'tests/cases/nmos_call.py'],
                         env={**os.environ, 'KLAYOUT_PATH': kit, 'PYTHONPATH': '.',
                              'TMPDIR': str(tmp_path)},
                         capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stderr
    head, _, spice = out.stdout.partition('--- spice\n')
    lines = dict(line.split(' = ', 1) for line in head.splitlines() if ' = ' in line)
    assert lines['name'] == 'hv_switch_nmos_w20_l0p45_cmim12x12_ptap'
    assert lines['ports'] == 'IN OA OB PH1 PH2 VDD VSS'
    devices = [line.split() for line in spice.splitlines() if line[:1].upper() == 'X']
    hv = [d for d in devices if d[5] == 'sg13_hv_nmos']
    assert [d[0] for d in hv] == ['XMA', 'XMB', 'XMRA', 'XMRB']
    assert all(d[4] == 'IN' for d in hv)
    assert not any('sg13_hv_pmos' in d for d in devices)
    iso = [d for d in devices if 'isolbox' in d]
    assert len(iso) == 1 and iso[0][1:4] == ['IN', 'IN', 'VSS']
    switches = [d for d in hv if d[0] in ('XMA', 'XMB')]
    assert all(d[6:9] == ['w=20u', 'l=0.45u', 'ng=4'] for d in switches)
    caps = [d for d in devices if d[3] == 'cap_cmim']
    assert [d[1] for d in caps] == ['GA', 'GB'] and all(d[4:6] == ['w=12u', 'l=12u'] for d in caps)
