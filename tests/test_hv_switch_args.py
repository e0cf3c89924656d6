"""hv_switch argument errors: each must raise ValueError naming the argument.

The checks run before anything is drawn, so they need no PCells."""
import os
import subprocess

import pytest

from gunwale.cells.hv_switch import hv_switch, _check, cell_name

GOOD = dict(dev='sg13_hv_pmos', w='50u', l=None, boot_cap='cmim:26x26', ring='nwell')


def test_good_arguments_pass_the_checks():
    assert _check(**GOOD) == (50.0, 0.4, 26.0, 26.0)
    assert _check(**{**GOOD, 'l': '0.4u'})[1] == pytest.approx(0.4)


@pytest.mark.parametrize('arg,value,pattern', [
    ('dev', 'nokit_nmos', '^dev: '),
    ('dev', 'sg13_hv_nmos', '^dev: '),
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
