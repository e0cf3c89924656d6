"""The ring checker on small drawn cases (architecture, sections 3.1 and 8; design review R10).

Inputs are written by tests/cases/ring_cases.py into the test's tmp folder; each
case's top cell carries the case's name. Every case that must fail is checked
for its exit status and for the finding's words."""
import os
import subprocess
import sys

import pytest

from gunwale import ringcheck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENV = {**os.environ, 'PYTHONPATH': ROOT}
SUMMARY = 'ringcheck: {} devices, {} findings'


@pytest.fixture(scope='module')
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp('ring_cases')
    r = subprocess.run([sys.executable, os.path.join(ROOT, 'tests', 'cases', 'ring_cases.py'), str(out)],
                       env=ENV, cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out


def check(cases, name, *cells):
    return ringcheck.run(str(cases / f'{name}.gds'), list(cells))


@pytest.mark.parametrize('name,devices', [
    ('nmos_ptap', 1),
    ('pmos_ntap', 1),
    ('pmos_ntap_in_ptap', 1),
    ('nmos_ptap_19p99_right', 1),
    ('nmos_ptap_20_right', 1),
    ('mim_array_ptap', 1),
    ('rppd_string_ptap', 1),
    ('hier', 1),
    ('nmos_nwell_ring_inside_ptap', 1),
    ('iso_nmos', 1),
    ('iso_nmos_no_outer_ring', 1),
    ('iso_nmos_ptap_20_right', 1),
    ('iso_nmos_nbulay_0p01_under', 1),
    ('iso_nmos_in_big_nwell_ring_drawn_last', 1),
    ('iso_nmos_in_big_nwell_ring_drawn_first', 1),
])
def test_clean_ring_passes(cases, name, devices):
    status, lines = check(cases, name)
    assert lines == [SUMMARY.format(devices, 0)]
    assert status == 0


@pytest.mark.parametrize('name,ending', [
    ('nmos_ptap_gap', 'hv nmos at (0, 0; 4, 2) um: no closed p-tap ring: missing ring'),
    ('nmos_ptap_gap_metal1', 'hv nmos at (0, 0; 4, 2) um: no closed p-tap ring: missing ring'),
    ('nmos_ptap_corner_touch', 'hv nmos at (0, 0; 4, 2) um: no closed p-tap ring: missing ring'),
    ('nmos_ptap_no_contacts', 'hv nmos at (0, 0; 4, 2) um: no closed p-tap ring: missing ring'),
    ('nmos_ntap', 'hv nmos at (0, 0; 4, 2) um: n-tap ring found where a p-tap ring is needed: missing ring'),
    ('pmos_ptap', 'hv pmos at (0, 0; 4, 2) um: p-tap ring found where an n-tap ring is needed: missing ring'),
    ('nmos_none', 'hv nmos at (0, 0; 4, 2) um: no closed p-tap ring: missing ring'),
    ('nmos_ptap_20p01_right', 'hv nmos at (0, 0; 4, 2) um: p-tap ring right side: ring too far (20.01 um)'),
    ('nmos_ptap_20p01_top', 'hv nmos at (0, 0; 4, 2) um: p-tap ring top side: ring too far (20.01 um)'),
    ('mim_array_none', 'MIM array of 6 at (0, 0; 28, 18) um: no closed p-tap ring: missing ring'),
    # the string of identical rppd units of rdivider (gunwale.primitives.resistor_string)
    ('rppd_string_none', 'rppd string of 4 at (0, 0; 19, 20) um: no closed p-tap ring: missing ring'),
    ('rppd_string_ptap_gap', 'rppd string of 4 at (0, 0; 19, 20) um: no closed p-tap ring: missing ring'),
    ('rppd_string_ntap', 'rppd string of 4 at (0, 0; 19, 20) um: n-tap ring found where a p-tap ring is '
     'needed: missing ring'),
    ('rppd_string_ptap_20p01_right',
     'rppd string of 4 at (0, 0; 19, 20) um: p-tap ring right side: ring too far (20.01 um)'),
    ('rhigh_string_none', 'poly resistor string of 2 at (0, 0; 9, 20) um: no closed p-tap ring: missing ring'),
    # the isolated hv nmos: each part of its rings missing in turn
    ('iso_nmos_ptap_gap', 'hv nmos at (0, 0; 4, 2) um: no closed p-tap ring inside its NWell ring: missing ring'),
    ('iso_nmos_no_ptap',
     'hv nmos at (0, 0; 4, 2) um: n-tap ring found where a p-tap ring is needed: missing ring'),
    ('iso_nmos_ptap_20p01_right', 'hv nmos at (0, 0; 4, 2) um: p-tap ring right side: ring too far (20.01 um)'),
    ('iso_nmos_nwell_gap',
     'hv nmos at (0, 0; 4, 2) um: no closed NWell ring over nBuLay around its p-tap ring: missing ring'),
    ('iso_nmos_no_nwell_ring',
     'hv nmos at (0, 0; 4, 2) um: no closed NWell ring over nBuLay around its p-tap ring: missing ring'),
    ('iso_nmos_ntap_gap_metal1', 'hv nmos at (0, 0; 4, 2) um: no closed n-tap ring on its NWell ring: missing ring'),
    ('iso_nmos_no_nbulay', 'hv nmos at (0, 0; 4, 2) um: nBuLay missing under the isolated p-well: missing ring'),
    ('iso_nmos_nbulay_left_half',
     'hv nmos at (0, 0; 4, 2) um: nBuLay covers only part of the isolated p-well: missing ring'),
    ('iso_nmos_nbulay_off_channel',
     'hv nmos at (0, 0; 4, 2) um: nBuLay covers only part of the isolated p-well: missing ring'),
    ('iso_nmos_nbulay_0p01_short_right',
     'hv nmos at (0, 0; 4, 2) um: nBuLay covers only part of the isolated p-well: missing ring'),
    ('iso_nmos_nbulay_at_well_edge',
     'hv nmos at (0, 0; 4, 2) um: nBuLay does not reach under its NWell ring: missing ring'),
    ('nmos_nwell_over_nbulay', 'hv nmos at (0, 0; 4, 2) um: channel in NWell over nBuLay, not in a p-well '
     "(as the kit's SVaricap): no ring rule fits: unknown device"),
])
def test_bad_ring_fails_with_one_finding(cases, name, ending):
    status, lines = check(cases, name)
    assert lines == [f'{name}: {ending}', SUMMARY.format(1, 1)]
    assert status == 1


@pytest.mark.parametrize('name,bare', [
    ('two_nmos_ringed_first', '(40, 0; 44, 2)'),
    ('two_nmos_bare_first', '(0, 0; 4, 2)'),
])
def test_two_devices_finding_names_the_bare_one(cases, name, bare):
    status, lines = check(cases, name)
    assert lines == [f'{name}: hv nmos at {bare} um: no closed p-tap ring: missing ring',
                     SUMMARY.format(2, 1)]
    assert status == 1


@pytest.mark.parametrize('name,bare', [
    ('two_iso_left_no_nwell', '(0, 0; 4, 2)'),
    ('two_iso_right_no_nwell', '(40, 0; 44, 2)'),
])
def test_two_isolated_devices_finding_names_the_one_without_nwell_ring(cases, name, bare):
    status, lines = check(cases, name)
    assert lines == [f'{name}: hv nmos at {bare} um: no closed NWell ring over nBuLay around its p-tap ring: '
                     'missing ring', SUMMARY.format(2, 1)]
    assert status == 1


@pytest.mark.parametrize('name,bare', [
    ('two_rppd_ringed_first', '(40, 0; 49, 20)'),
    ('two_rppd_bare_first', '(0, 0; 9, 20)'),
])
def test_two_strings_finding_names_the_bare_one(cases, name, bare):
    status, lines = check(cases, name)
    assert lines == [f'{name}: rppd string of 2 at {bare} um: no closed p-tap ring: missing ring',
                     SUMMARY.format(2, 1)]
    assert status == 1


def test_rppd_grouping_5um_is_one_string_5p01um_two(cases):
    status, lines = check(cases, 'rppd_groups')
    assert lines == ['rppd_groups: rppd string of 2 at (0, 0; 13, 20) um: no closed p-tap ring: missing ring',
                     'rppd_groups: rppd string of 1 at (18.01, 0; 22.01, 20) um: no closed p-tap ring: '
                     'missing ring', SUMMARY.format(2, 2)]
    assert status == 1


def test_mim_grouping_5um_is_one_array_5p01um_two(cases):
    status, lines = check(cases, 'mim_groups')
    assert lines == ['mim_groups: MIM array of 2 at (0, 0; 21, 8) um: no closed p-tap ring: missing ring',
                     'mim_groups: MIM array of 1 at (26.01, 0; 34.01, 8) um: no closed p-tap ring: missing ring',
                     SUMMARY.format(2, 2)]
    assert status == 1


def test_named_cell_is_flattened_with_what_lies_below(cases):
    # the ring sits in the top cell: named alone, the device's own cell has none
    status, lines = check(cases, 'hier', 'hier_dev')
    assert lines == ['hier_dev: hv nmos at (0, 0; 4, 2) um: no closed p-tap ring: missing ring',
                     SUMMARY.format(1, 1)]
    assert status == 1
    assert check(cases, 'hier', 'hier') == (0, [SUMMARY.format(1, 0)])


@pytest.mark.parametrize('name,reason', [
    ('garbled', 'not a GDSII stream'),
    ('zero_bytes', 'empty file'),
    ('truncated', 'Unexpected end-of-file'),
    ('no_such_file', 'No such file'),
])
def test_unreadable_gds_fails(cases, name, reason):
    status, lines = check(cases, name)
    assert status == 1
    assert lines[0].startswith(f'{cases / name}.gds: cannot read the GDS: ')
    assert reason in lines[0]
    assert lines[-1] == SUMMARY.format(0, 1)


def test_empty_gds_fails(cases):
    status, lines = check(cases, 'empty')
    assert status == 1
    assert lines == [f'{cases / "empty"}.gds: the GDS holds no cell', SUMMARY.format(0, 1)]
    assert check(cases, 'empty', 'empty')[0] == 1


def test_cell_with_no_device_fails(cases):
    for cells in ([], ['no_device']):
        status, lines = check(cases, 'no_device', *cells)
        assert status == 1
        assert lines == ['no_device: no hv device, no MIM array and no poly resistor found: '
                         'nothing to hold a ring',
                         SUMMARY.format(0, 1)]


def test_absent_cell_fails(cases):
    status, lines = check(cases, 'nmos_ptap', 'nmos_ptap', 'no_such_cell')
    assert status == 1
    assert lines == [f'no_such_cell: no such cell in {cases / "nmos_ptap"}.gds', SUMMARY.format(1, 1)]


@pytest.mark.parametrize('name,status,last', [
    ('nmos_ptap', 0, SUMMARY.format(1, 0)),
    ('nmos_ptap_gap', 1, SUMMARY.format(1, 1)),
    ('garbled', 1, SUMMARY.format(0, 1)),
    ('iso_nmos', 0, SUMMARY.format(1, 0)),
    ('iso_nmos_no_nbulay', 1, SUMMARY.format(1, 1)),
])
def test_command_line_exit_status(cases, name, status, last):
    r = subprocess.run([sys.executable, '-m', 'gunwale.ringcheck', str(cases / f'{name}.gds'), name],
                       env=ENV, cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == status, r.stdout + r.stderr
    assert r.stdout.splitlines()[-1] == last


def test_command_line_without_gds_fails():
    r = subprocess.run([sys.executable, '-m', 'gunwale.ringcheck'], env=ENV, cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0
