"""The finger pattern checker (gunwale.fingers) on drawn GDS.

Small cases drawn by tests/cases/finger_cases.py (no PCells) and the five
library cells that `make tile` writes into build/gds (lib_pair_lvn_ic,
lib_pair_lvn_cc, lib_pair_lvp_cc, lib_mirror_lvn_1to4, lib_mirror_hvp_1to1).
Each good layout passes with its rows read back letter for letter; the same
layouts edited (two fingers swapped, a dummy deleted, an A finger added, one
finger moved by a few nm past the 1 nm centroid limit) and the other order of
each pattern fail with the finding's words; an unreadable, empty or truncated
GDS, an absent cell, a cell without fingers or labels, and an unknown pattern
or ratio raise FingerError, and the command exits 1 on each. One row of ABBA
(2 fingers per device) fails: A's fingers take both dummies; the library's hv
mirror is therefore drawn with 4 fingers per device, in two rows. The library's cells are read from build/gds, which `make tile`
writes before the tests run."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gunwale.fingers import FingerError, check_pattern, finger_sequence, expected_rows, parse_ratio

ROOT = Path(__file__).resolve().parent.parent
ENV = {**os.environ, 'PYTHONPATH': str(ROOT)}
BUILT = ROOT / 'build' / 'gds'

_spec = importlib.util.spec_from_file_location('finger_cases', ROOT / 'tests' / 'cases' / 'finger_cases.py')
finger_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(finger_cases)


@pytest.fixture(scope='module')
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp('finger_cases')
    finger_cases.build(str(out))
    return out


def check(cases, name, pattern, ratio=None):
    return check_pattern(str(cases / f'{name}.gds'), name, pattern, ratio)


# --- the pattern each call asks for ---------------------------------------------------

def test_expected_rows():
    assert expected_rows('interdigitated', 1) == ['AB']
    assert expected_rows('interdigitated', 8) == ['AB' * 8]
    assert expected_rows('interdigitated', 1, 4) == ['BBABB']
    assert expected_rows('interdigitated', 2, 4) == ['BBABBBBABB']
    assert expected_rows('interdigitated', 1, 2) == ['BAB']
    assert expected_rows('common_centroid', 2) == ['ABBA']
    # one row below 4 fingers per device, two from 4 on
    assert expected_rows('common_centroid', 3) == ['ABBAAB']
    assert expected_rows('common_centroid', 4) == ['ABBA', 'BAAB']
    assert expected_rows('common_centroid', 8) == ['ABBAABBA', 'BAABBAAB']


@pytest.mark.parametrize('pattern,m,words', [
    ('interleaved', 1, "pattern: got 'interleaved'"),
    ('', 1, "pattern: got ''"),
    ('interdigitated', 3, 'interdigitated 1:3 is not defined here'),
    ('common_centroid', 4, 'common_centroid 1:4 is not defined here'),
])
def test_unknown_pattern_raises(pattern, m, words):
    with pytest.raises(FingerError, match=words):
        expected_rows(pattern, 2, m)


@pytest.mark.parametrize('ratio,m', [(None, 1), ('1:1', 1), ('1:4', 4), ((1, 4), 4), (4, 4), ('1:16', 16)])
def test_ratio(ratio, m):
    assert parse_ratio(ratio) == m


@pytest.mark.parametrize('ratio', ['4:1', '2:8', '1:0', '0:1', '1:', 'x', '1:4:2', '', 0, -1, (4, 1), 'one'])
def test_bad_ratio_raises(ratio):
    with pytest.raises(FingerError, match='^ratio: got'):
        parse_ratio(ratio)


# --- small drawn cases ------------------------------------------------------------------

@pytest.mark.parametrize('name,pattern,ratio,rows', [
    ('pair_ic', 'interdigitated', None, ['DABABABABD']),
    ('pair_ic_n1', 'interdigitated', None, ['DABD']),
    ('pair_ic_two_dummies', 'interdigitated', None, ['DDABABDD']),
    ('pair_ic_labels_metal4', 'interdigitated', None, ['DABABABABD']),
    ('pair_ic_in_subcell', 'interdigitated', None, ['DABABABABD']),
    ('pair_cc4', 'common_centroid', None, ['DABBAD', 'DBAABD']),
    ('pair_cc6', 'common_centroid', None, ['DABBAABD', 'DBAABBAD']),
    ('mirror_1to4', 'interdigitated', '1:4', ['DBBABBD']),
    ('mirror_1to4_n2', 'interdigitated', '1:4', ['DBBABBBBABBD']),
    ('mirror_1to1_ic', 'interdigitated', None, ['DABABD']),
    # the centroid limit: 1 nm off passes (n = 4: a finger moved 4 nm moves its device's mean 1 nm)
    ('pair_cc4_a_right_4nm', 'common_centroid', None, ['DABBAD', 'DBAABD']),
    ('pair_cc4_b_left_4nm', 'common_centroid', None, ['DABBAD', 'DBAABD']),
    ('pair_ic2_a_left_2nm', 'interdigitated', None, ['DABABD']),
    ('pair_ic2_a_right_2nm', 'interdigitated', None, ['DABABD']),
    ('mirror_1to4_a_right_1nm', 'interdigitated', '1:4', ['DBBABBD']),
])
def test_drawn_as_asked_passes(cases, name, pattern, ratio, rows):
    f, findings = check(cases, name, pattern, ratio)
    assert f.strings() == rows
    assert findings == []


def test_rows_carry_channel_centres(cases):
    f = finger_sequence(str(cases / 'pair_cc4.gds'), 'pair_cc4')
    assert f.kind == 'pair'
    assert f.rows == [list('DABBAD'), list('DBAABD')]
    # 1.4 um pitch; the channel of the first finger at x 0.5, the rows at y 1 and 1 + 8.4
    assert [x for x, _ in f.centres[0]] == pytest.approx([0.5 + 1.4 * i for i in range(6)])
    assert [y for _, y in f.centres[0]] == pytest.approx([1.0] * 6)
    assert [y for _, y in f.centres[1]] == pytest.approx([9.4] * 6)
    m = finger_sequence(str(cases / 'mirror_1to4.gds'), 'mirror_1to4')
    assert m.kind == 'mirror' and m.rows == [list('DBBABBD')]


@pytest.mark.parametrize('name,pattern,ratio,rows,words', [
    # the other order of each pattern
    ('pair_ic_b_first', 'interdigitated', None, ['DBABABABAD'],
     'row 1 at y 1 um: BABABABA between the dummies, interdigitated 1:1 asks for ABABABAB'),
    ('pair_cc2_b_first', 'common_centroid', None, ['DBAABD'],
     'row 1 at y 1 um: BAAB between the dummies, common_centroid 1:1 asks for ABBA'),
    ('pair_cc4_rows_swapped', 'common_centroid', None, ['DBAABD', 'DABBAD'],
     'row 1 at y 1 um: BAAB between the dummies, common_centroid 1:1 asks for ABBA'),
    ('mirror_1to4_a_off_centre', 'interdigitated', '1:4', ['DBABBBD'],
     'row 1 at y 1 um: BABBB between the dummies, interdigitated 1:4 asks for BBABB'),
    # two fingers swapped
    ('pair_ic_swapped', 'interdigitated', None, ['DABBAABABD'],
     'row 1 at y 1 um: ABBAABAB between the dummies, interdigitated 1:1 asks for ABABABAB'),
    ('pair_cc2_swapped', 'common_centroid', None, ['DBABAD'],
     'row 1 at y 1 um: BABA between the dummies, common_centroid 1:1 asks for ABBA'),
    ('pair_cc4_top_row_swapped', 'common_centroid', None, ['DABBAD', 'DABABD'],
     'row 2 at y 9.4 um: ABAB between the dummies, common_centroid 1:1 asks for BAAB'),
    ('mirror_1to4_swapped', 'interdigitated', '1:4', ['DBABBBD'],
     'row 1 at y 1 um: BABBB between the dummies, interdigitated 1:4 asks for BBABB'),
    # a dummy missing
    ('pair_ic_no_left_dummy', 'interdigitated', None, ['ABABABABD'],
     'row 1 at y 1 um (ABABABABD): does not start with a dummy'),
    ('pair_ic_no_right_dummy', 'interdigitated', None, ['DABABABAB'],
     'row 1 at y 1 um (DABABABAB): does not end with a dummy'),
    ('pair_ic_two_dummies_one_gone', 'interdigitated', None, ['DDABABD'],
     'dummies at the row ends (left, right), bottom row first: 2, 1; each end of each row asks for as many'),
    ('pair_cc4_top_dummy_gone', 'common_centroid', None, ['DABBAD', 'DBAAB'],
     'row 2 at y 9.4 um (DBAAB): does not end with a dummy'),
    ('mirror_1to4_no_dummy', 'interdigitated', '1:4', ['DBBABB'],
     'row 1 at y 1 um (DBBABB): does not end with a dummy'),
    ('pair_ic_extra_dummy_inside', 'interdigitated', None, ['DABABDABABD'],
     'row 1 at y 1 um: ABABDABAB between the dummies, interdigitated 1:1 asks for ABABABAB'),
    # an extra A finger
    ('pair_ic_extra_a', 'interdigitated', None, ['DABABABABAD'],
     'pair_ic_extra_a: 5 fingers of A and 4 of B; 1:1 asks for 5 of B'),
    ('pair_cc2_extra_a', 'common_centroid', None, ['DABBAAD'],
     'pair_cc2_extra_a: 3 fingers of A and 2 of B; 1:1 asks for 3 of B'),
    ('mirror_1to4_extra_a', 'interdigitated', '1:4', ['DBBABBAD'],
     'mirror_1to4_extra_a: 2 fingers of A and 4 of B; 1:4 asks for 8 of B'),
    # the centroid 1 nm limit, just past it, each device moved and both ways
    ('pair_cc4_a_right_5nm', 'common_centroid', None, ['DABBAD', 'DBAABD'],
     "pair_cc4_a_right_5nm: B's centroid (4, 5.2) um lies (-0.0012, 0.0000) um from A's (4.001, 5.2) um; "
     "common_centroid 1:1 puts it on A's, within 1 nm"),
    ('pair_cc4_b_left_5nm', 'common_centroid', None, ['DABBAD', 'DBAABD'],
     "pair_cc4_b_left_5nm: B's centroid (3.999, 5.2) um lies (-0.0013, 0.0000) um from A's (4, 5.2) um; "
     "common_centroid 1:1 puts it on A's, within 1 nm"),
    # one row of ABBA: A takes both dummies
    ('pair_cc2', 'common_centroid', None, ['DABBAD'],
     "pair_cc2: A's fingers have 2 dummy neighbours, B's 0; a 1:1 asks for as many, which common_centroid "
     "of 2 per device (ABBA) cannot give"),
    ('mirror_1to1_cc', 'common_centroid', '1:1', ['DABBAD'],
     "mirror_1to1_cc: A's fingers have 2 dummy neighbours, B's 0; a 1:1 asks for as many, which "
     "common_centroid of 2 per device (ABBA) cannot give"),
    ('pair_ic2_a_left_3nm', 'interdigitated', None, ['DABABD'],
     "pair_ic2_a_left_3nm: B's centroid (4.7, 1) um lies (1.4015, 0.0000) um from A's (3.298, 1) um; "
     "interdigitated 1:1 puts it one finger pitch (1.4 um) right of A's, since each B sits one pitch right "
     "of its A, within 1 nm"),
    ('pair_ic2_a_right_3nm', 'interdigitated', None, ['DABABD'],
     "pair_ic2_a_right_3nm: B's centroid (4.7, 1) um lies (1.3985, 0.0000) um from A's (3.301, 1) um; "
     "interdigitated 1:1 puts it one finger pitch (1.4 um) right of A's, since each B sits one pitch right "
     "of its A, within 1 nm"),
    ('mirror_1to4_a_right_2nm', 'interdigitated', '1:4', ['DBBABBD'],
     "mirror_1to4_a_right_2nm: B's centroid (4.7, 1) um lies (-0.0020, 0.0000) um from A's (4.702, 1) um; "
     "interdigitated 1:4 puts it on A's, within 1 nm"),
])
def test_wrong_layout_fails(cases, name, pattern, ratio, rows, words):
    f, findings = check(cases, name, pattern, ratio)
    assert f.strings() == rows
    assert words in findings


def test_dummy_neighbours_are_counted_per_device(cases):
    _, findings = check(cases, 'pair_ic_no_right_dummy', 'interdigitated')
    assert "pair_ic_no_right_dummy: A's fingers have 1 dummy neighbours, B's 0; a 1:1 asks for as many" in findings
    _, findings = check(cases, 'pair_cc4_top_dummy_gone', 'common_centroid')
    assert "pair_cc4_top_dummy_gone: A's fingers have 2 dummy neighbours, B's 1; a 1:1 asks for as many" in findings
    # a 1:4 mirror is held to its pattern's own counts: A none, B two
    _, findings = check(cases, 'mirror_1to4_no_dummy', 'interdigitated', '1:4')
    assert ("mirror_1to4_no_dummy: A's fingers have 0 dummy neighbours, B's 1; interdigitated 1:4 gives "
            "them 0 and 2") in findings


@pytest.mark.parametrize('name,pattern,ratio,rows,note', [
    ('pair_ic_gate_crossed', 'interdigitated', None, ['DAB?BABABD'],
     'finger at (4.7, 1) um: drain on DA (A) but gate on GB, not GA'),
    ('pair_ic_source_on_db', 'interdigitated', None, ['DAB?BABABD'],
     'finger at (4.7, 1) um: sides on DB and DA, gate on GA: a drain on both of DA and DB'),
    ('pair_ic_drain_unlabelled', 'interdigitated', None, ['DAB?BABABD'],
     'finger at (4.7, 1) um: sides on S and no port, gate on GA: a drain on neither of DA and DB'),
    ('pair_ic_dummy_gate_on_s', 'interdigitated', None, ['?ABABABABD'],
     'finger at (0.5, 1) um: sides on B and B, gate on S: a dummy has all three on B'),
    ('pair_ic_dummy_side_unlabelled', 'interdigitated', None, ['DABABABAB?'],
     'finger at (13.1, 1) um: sides on no port and B, gate on B: a dummy has all three on B'),
    ('mirror_1to4_gate_on_out', 'interdigitated', '1:4', ['DBB?BBD'],
     'finger at (4.7, 1) um: drain on REF (A) but gate on OUT, not REF'),
    ('mirror_1to4_drain_on_both', 'interdigitated', '1:4', ['DBB?BBD'],
     'finger at (4.7, 1) um: sides on OUT and REF, gate on REF: a drain on both of REF and OUT'),
    ('pair_ic_da_db_short', 'interdigitated', None, ['D????????D'], 'DA and DB are one net (a short)'),
])
def test_finger_of_no_device_fails(cases, name, pattern, ratio, rows, note):
    f, findings = check(cases, name, pattern, ratio)
    assert f.strings() == rows
    assert f'{name}: {note}' in f.notes
    assert f'{name}: {note}' in findings


@pytest.mark.parametrize('name,pattern,ratio,words', [
    ('pair_ic', 'common_centroid', None, 'pair_ic: 1 rows of fingers (ABABABAB); common_centroid 1:1 '
                                         'of 4 per A asks for 2 (ABBA / BAAB)'),
    ('pair_ic_n1', 'common_centroid', None, 'pair_ic_n1: 1 fingers per device; common_centroid asks for '
                                            'an even number'),
    ('pair_cc3_one_row', 'common_centroid', None, 'pair_cc3_one_row: 3 fingers per device; common_centroid '
                                                  'asks for an even number'),
    ('pair_cc3_one_row', 'common_centroid', None, "pair_cc3_one_row: B's centroid (5.633, 1) um lies "
     "(0.4667, 0.0000) um from A's (5.167, 1) um; common_centroid 1:1 puts it on A's, within 1 nm"),
    ('pair_cc4', 'interdigitated', None, 'pair_cc4: 2 rows of fingers (ABBA / BAAB); interdigitated 1:1 '
                                         'of 4 per A asks for 1 (ABABABAB)'),
    ('pair_cc2', 'interdigitated', None, 'row 1 at y 1 um: ABBA between the dummies, interdigitated 1:1 '
                                         'asks for ABAB'),
    ('mirror_1to4', 'interdigitated', None, 'mirror_1to4: 1 fingers of A and 4 of B; 1:1 asks for 1 of B'),
    ('mirror_1to4', 'interdigitated', '1:2', 'mirror_1to4: 1 fingers of A and 4 of B; 1:2 asks for 2 of B'),
    ('mirror_1to1_ic', 'interdigitated', '1:4', 'mirror_1to1_ic: 2 fingers of A and 2 of B; 1:4 asks for 8 of B'),
])
def test_other_pattern_or_ratio_than_drawn_fails(cases, name, pattern, ratio, words):
    _, findings = check(cases, name, pattern, ratio)
    assert words in findings


def test_a_pair_takes_no_ratio(cases):
    with pytest.raises(FingerError, match=r'^pair_ic is a pair, which is 1:1; ratio 1:4 is for a mirror$'):
        check(cases, 'pair_ic', 'interdigitated', '1:4')


@pytest.mark.parametrize('name,words', [
    ('garbled', r'garbled\.gds: cannot read the GDS: not a GDSII stream'),
    ('zero_bytes', r'zero_bytes\.gds: cannot read the GDS: empty file'),
    ('truncated', r'truncated\.gds: cannot read the GDS: Unexpected end-of-file'),
    ('no_such_file', r'no_such_file\.gds: cannot read the GDS: No such file'),
    ('no_fingers', r'^no_fingers: no gate finger \(GatPoly over Activ\)$'),
    ('no_labels', r'^no_labels: no port labels of a pair \(DA DB GA GB S B\) or of a mirror \(REF OUT S B\)'),
    ('pair_no_s_label', r"^pair_no_s_label: no label S on metal; a pair's ports are DA DB GA GB S B$"),
    ('label_off_metal', r'^label_off_metal: label S at \(-10, -10\) um lies on no Metal3$'),
    ('pair_and_mirror_labels', r'^pair_and_mirror_labels: labels of a pair .* and of a mirror \(REF\) both$'),
])
def test_input_that_cannot_be_judged_raises(cases, name, words):
    with pytest.raises(FingerError, match=words):
        check(cases, name, 'interdigitated')


def test_absent_cell_raises(cases):
    with pytest.raises(FingerError, match=r'pair_ic\.gds holds no cell lib_pair_lvn_ic$'):
        check_pattern(str(cases / 'pair_ic.gds'), 'lib_pair_lvn_ic', 'interdigitated')


def test_a_bad_pattern_raises_before_the_gds_is_read(cases):
    with pytest.raises(FingerError, match="^pattern: got 'abab'"):
        check_pattern(str(cases / 'no_such_file.gds'), 'x', 'abab')
    with pytest.raises(FingerError, match="^ratio: got '4:1'"):
        check_pattern(str(cases / 'no_such_file.gds'), 'x', 'interdigitated', '4:1')


# --- the command ------------------------------------------------------------------------

def command(*args, python=sys.executable):
    r = subprocess.run([python, '-m', 'gunwale.fingers', *map(str, args)], env=ENV, cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout.splitlines()


def test_command_prints_rows_and_ok(cases):
    assert command(cases / 'pair_cc4.gds', 'pair_cc4', 'common_centroid') == (
        0, ['row 1 at y 1 um: D A B B A D', 'row 2 at y 9.4 um: D B A A B D', 'pattern: ok'])
    assert command(cases / 'mirror_1to4.gds', 'mirror_1to4', 'interdigitated', '1:4') == (
        0, ['row 1 at y 1 um: D B B A B B D', 'pattern: ok'])


def test_command_runs_on_python_exe(cases):
    assert command(cases / 'pair_ic.gds', 'pair_ic', 'interdigitated', python=os.environ['PYTHON_EXE']) == (
        0, ['row 1 at y 1 um: D A B A B A B A B D', 'pattern: ok'])


def test_command_prints_findings_and_exits_1(cases):
    status, lines = command(cases / 'pair_cc2_swapped.gds', 'pair_cc2_swapped', 'common_centroid')
    assert status == 1
    assert lines[0] == 'row 1 at y 1 um: D B A B A D'
    assert 'row 1 at y 1 um: BABA between the dummies, common_centroid 1:1 asks for ABBA' in lines
    assert lines[-1] == f'pattern: {len(lines) - 2} findings'


@pytest.mark.parametrize('args,line', [
    (('garbled.gds', 'garbled', 'interdigitated'), 'cannot read the GDS: not a GDSII stream'),
    (('no_such_file.gds', 'x', 'interdigitated'), 'cannot read the GDS: No such file'),
    (('pair_ic.gds', 'no_cell', 'interdigitated'), 'pair_ic.gds holds no cell no_cell'),
    (('pair_ic.gds', 'pair_ic', 'ababab'), "pattern: got 'ababab'"),
    (('mirror_1to4.gds', 'mirror_1to4', 'interdigitated', '4:1'), "ratio: got '4:1'"),
])
def test_command_fails_on_input_it_cannot_judge(cases, args, line):
    status, lines = command(cases / args[0], *args[1:])
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith('fingers: ') and line in lines[0]


def test_command_usage(cases):
    status, lines = command(cases / 'pair_ic.gds', 'pair_ic')
    assert status == 2 and lines[0].startswith('The finger pattern')


# --- the library's cells, as `make tile` builds them ------------------------------------

# cell: (pattern, ratio, rows) as the call asks for them (scripts/tile.py)
LIBRARY = {
    'lib_pair_lvn_ic': ('interdigitated', None, ['D' + 'AB' * 8 + 'D']),
    'lib_pair_lvn_cc': ('common_centroid', None, ['DABBAABBAD', 'DBAABBAABD']),
    'lib_pair_lvp_cc': ('common_centroid', None, ['DABBAABBAD', 'DBAABBAABD']),
    'lib_mirror_lvn_1to4': ('interdigitated', '1:4', ['DBBABBD']),
    'lib_mirror_hvp_1to1': ('common_centroid', '1:1', ['DABBAD', 'DBAABD']),
}


def built(cell):
    gds = BUILT / f'{cell}.gds'
    assert gds.is_file(), f"{gds}: no such GDS; `make tile` builds it"
    return str(gds)


@pytest.mark.parametrize('cell', sorted(LIBRARY))
def test_library_cell_is_drawn_as_asked(cell):
    pattern, ratio, rows = LIBRARY[cell]
    f, findings = check_pattern(built(cell), cell, pattern, ratio)
    assert f.strings() == rows
    assert f.notes == [] and findings == []


# edits of the built cells: (row, finger) indices count from the left, dummies included
@pytest.mark.parametrize('cell,edit,rows,words', [
    ('lib_pair_lvn_ic', ('swap', 0, 3, 4), ['DABBAABABABABABABD'],
     'row 1 at y 4.55 um: ABBAABABABABABAB between the dummies, interdigitated 1:1 asks for ABABABABABABABAB'),
    ('lib_pair_lvn_cc', ('swap', 1, 1, 2), ['DABBAABBAD', 'DABABBAABD'],
     'row 2 at y 12.05 um: ABABBAAB between the dummies, common_centroid 1:1 asks for BAABBAAB'),
    ('lib_pair_lvp_cc', ('swap', 0, 3, 4), ['DABABABBAD', 'DBAABBAABD'],
     'row 1 at y 5.55 um: ABABABBA between the dummies, common_centroid 1:1 asks for ABBAABBA'),
    ('lib_mirror_lvn_1to4', ('swap', 0, 2, 3), ['DBABBBD'],
     'row 1 at y 4.55 um: BABBB between the dummies, interdigitated 1:4 asks for BBABB'),
    ('lib_mirror_hvp_1to1', ('swap', 0, 1, 2), ['DBABAD', 'DBAABD'],
     'row 1 at y 4.55 um: BABA between the dummies, common_centroid 1:1 asks for ABBA'),
    ('lib_pair_lvn_ic', ('delete', 0, 17), ['D' + 'AB' * 8],
     'row 1 at y 4.55 um (DABABABABABABABAB): does not end with a dummy'),
    ('lib_pair_lvp_cc', ('delete', 1, 0), ['DABBAABBAD', 'BAABBAABD'],
     'row 2 at y 15.05 um (BAABBAABD): does not start with a dummy'),
    ('lib_mirror_lvn_1to4', ('delete', 0, 0), ['BBABBD'],
     'row 1 at y 4.55 um (BBABBD): does not start with a dummy'),
    ('lib_mirror_hvp_1to1', ('delete', 0, 5), ['DABBA', 'DBAABD'],
     'row 1 at y 4.55 um (DABBA): does not end with a dummy'),
    # a B finger drawn again as an A
    ('lib_pair_lvn_ic', ('copy', 0, 1, 2), ['DAAABABABABABABABD'],
     'lib_pair_lvn_ic: 9 fingers of A and 7 of B; 1:1 asks for 9 of B'),
    ('lib_pair_lvn_cc', ('copy', 1, 2, 1), ['DABBAABBAD', 'DAAABBAABD'],
     'lib_pair_lvn_cc: 9 fingers of A and 7 of B; 1:1 asks for 9 of B'),
    ('lib_mirror_lvn_1to4', ('copy', 0, 3, 4), ['DBBAABD'],
     'lib_mirror_lvn_1to4: 2 fingers of A and 3 of B; 1:4 asks for 8 of B'),
    ('lib_mirror_hvp_1to1', ('copy', 0, 1, 2), ['DAABAD', 'DBAABD'],
     'lib_mirror_hvp_1to1: 5 fingers of A and 3 of B; 1:1 asks for 5 of B'),
    # the centroid 1 nm limit: the mirror's one A finger moved 2 nm, one of the pair's eight 9 nm
    ('lib_mirror_lvn_1to4', ('move', 0, 3, 0.002), ['DBBABBD'],
     "interdigitated 1:4 puts it on A's, within 1 nm"),
    ('lib_mirror_lvn_1to4', ('move', 0, 3, -0.002), ['DBBABBD'],
     "interdigitated 1:4 puts it on A's, within 1 nm"),
    ('lib_pair_lvn_cc', ('move', 0, 1, 0.009), ['DABBAABBAD', 'DBAABBAABD'],
     "common_centroid 1:1 puts it on A's, within 1 nm"),
    ('lib_pair_lvn_cc', ('move', 1, 1, -0.009), ['DABBAABBAD', 'DBAABBAABD'],
     "common_centroid 1:1 puts it on A's, within 1 nm"),
])
def test_library_cell_edited_fails(tmp_path, cell, edit, rows, words):
    pattern, ratio, _ = LIBRARY[cell]
    out = str(tmp_path / f'{cell}.gds')
    finger_cases.edit(built(cell), cell, out, *edit)
    f, findings = check_pattern(out, cell, pattern, ratio)
    assert f.strings() == rows
    assert any(words in line for line in findings), findings


@pytest.mark.parametrize('cell,edit', [
    ('lib_mirror_lvn_1to4', ('move', 0, 3, 0.001)),
    ('lib_mirror_lvn_1to4', ('move', 0, 3, -0.001)),
    ('lib_pair_lvn_cc', ('move', 0, 1, 0.008)),
    ('lib_pair_lvn_cc', ('move', 1, 1, -0.008)),
])
def test_library_cell_within_1nm_passes(tmp_path, cell, edit):
    pattern, ratio, rows = LIBRARY[cell]
    out = str(tmp_path / f'{cell}.gds')
    finger_cases.edit(built(cell), cell, out, *edit)
    f, findings = check_pattern(out, cell, pattern, ratio)
    assert f.strings() == rows and findings == []


@pytest.mark.parametrize('cell,pattern,ratio', [
    ('lib_pair_lvn_ic', 'common_centroid', None),
    ('lib_pair_lvn_cc', 'interdigitated', None),
    ('lib_mirror_lvn_1to4', 'interdigitated', '1:2'),
    ('lib_mirror_hvp_1to1', 'interdigitated', '1:1'),
])
def test_library_cell_checked_for_another_pattern_fails(cell, pattern, ratio):
    _, findings = check_pattern(built(cell), cell, pattern, ratio)
    assert findings
