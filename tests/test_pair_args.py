"""pair and mirror: argument errors (each a ValueError naming the argument), names made
from the arguments, the finger patterns, and inside KLayout the netlist of one pair and
one mirror. The checks and patterns run before anything is drawn: no PCells needed."""
import os
import subprocess

import pytest

from gunwale import pair, mirror
# the module by its names: gunwale.primitives.pair is also the call's name in the package
from gunwale.primitives.pair import (check_pair, check_mirror, pair_name, mirror_name, pair_rows,
                                     mirror_rows, with_dummies, sequence, centroid, _swap)

PAIR = dict(dev='sg13_lv_nmos', w='2u', l='0.5u', nf=8, pattern='interdigitated', dummies=1, ring=None)
MIRROR = dict(dev='sg13_lv_nmos', w='2u', l='1u', ratio='1:4', nf=None, pattern='interdigitated',
              dummies=1, ring=None)


@pytest.mark.parametrize('arg,value,pattern', [
    ('dev', 'nokit_nmos', '^dev: .*sg13_lv_nmos'),
    ('dev', None, '^dev: '),
    ('pattern', 'checkerboard', '^pattern: .*interdigitated, common_centroid'),
    ('pattern', None, '^pattern: '),
    ('w', '0.49u', '^w: .*500n to 20u'),
    ('w', '20.1u', '^w: .*500n to 20u'),
    ('w', '2uu', '^w: '),
    ('l', '0.12u', '^l: .*130n to 10u'),
    ('l', '10.1u', '^l: .*130n to 10u'),
    ('l', None, '^l: '),
    ('nf', 0, '^nf: .*1 to 32'),
    ('nf', 33, '^nf: .*1 to 32'),
    ('nf', 2.0, '^nf: '),
    ('nf', True, '^nf: '),
    ('dummies', -1, '^dummies: .*0 to 4'),
    ('dummies', 5, '^dummies: .*0 to 4'),
    ('dummies', True, '^dummies: '),
    ('ring', 'nwell', "^ring: .*'ptap'"),
    ('ring', 'nokit', '^ring: '),
])
def test_bad_pair_argument_raises(arg, value, pattern):
    with pytest.raises(ValueError, match=pattern):
        pair(**{**PAIR, arg: value})


@pytest.mark.parametrize('nf', [1, 3, 7])
def test_common_centroid_pair_needs_even_nf(nf):
    with pytest.raises(ValueError, match='^nf: .*even'):
        pair(**{**PAIR, 'pattern': 'common_centroid', 'nf': nf})


@pytest.mark.parametrize('dev,l,bounds', [
    ('sg13_hv_pmos', '0.39u', '400n to 10u'),
    ('sg13_hv_nmos', '0.44u', '450n to 10u'),
    ('sg13_lv_pmos', '0.12u', '130n to 10u'),
])
def test_l_starts_at_the_kits_least_length(dev, l, bounds):
    with pytest.raises(ValueError, match=f'^l: .*{bounds}'):
        pair(**{**PAIR, 'dev': dev, 'l': l})


@pytest.mark.parametrize('dev,ring', [('sg13_lv_pmos', 'ptap'), ('sg13_hv_pmos', 'ptap'),
                                      ('sg13_hv_nmos', 'nwell')])
def test_ring_of_another_kind_raises(dev, ring):
    with pytest.raises(ValueError, match='^ring: '):
        pair(**{**PAIR, 'dev': dev, 'l': '0.5u', 'ring': ring})
    with pytest.raises(ValueError, match='^ring: '):
        mirror(**{**MIRROR, 'dev': dev, 'ring': ring})


@pytest.mark.parametrize('arg,value,pattern', [
    ('dev', 'nokit_nmos', '^dev: '),
    ('pattern', 'checkerboard', '^pattern: '),
    ('ratio', '1-4', '^ratio: '),
    ('ratio', '1:', '^ratio: '),
    ('ratio', '', '^ratio: '),
    ('ratio', None, '^ratio: '),
    ('ratio', '0:4', '^ratio: .*1 to 16'),
    ('ratio', '1:0', '^ratio: .*1 to 16'),
    ('ratio', '1:17', '^ratio: .*1 to 16'),
    ('nf', 6, "^nf: .*multiple of a\\+b = 5 for ratio '1:4'"),
    ('nf', 1, '^nf: .*2 to 64'),
    ('nf', 65, '^nf: .*2 to 64'),
    ('nf', '5', '^nf: '),
    ('w', '0.49u', '^w: .*500n to 20u'),
    ('l', '10.1u', '^l: .*130n to 10u'),
    ('dummies', -1, '^dummies: '),
    ('dummies', 5, '^dummies: '),
    ('ring', 'nwell', "^ring: .*'ptap'"),
])
def test_bad_mirror_argument_raises(arg, value, pattern):
    with pytest.raises(ValueError, match=pattern):
        mirror(**{**MIRROR, arg: value})


@pytest.mark.parametrize('ratio,nf', [('1:4', None), ('1:4', 5), ('1:1', 2), ('1:2', 3)])
def test_common_centroid_mirror_needs_even_counts(ratio, nf):
    with pytest.raises(ValueError, match='^nf: .*even'):
        mirror(**{**MIRROR, 'ratio': ratio, 'nf': nf, 'pattern': 'common_centroid'})


def _pair_name(**kw):
    a = {**PAIR, **kw}
    w_um, l_um, _, _ = check_pair(**a)
    return pair_name(a['dev'], w_um, l_um, a['nf'], a['pattern'], a['dummies'])


def _mirror_name(**kw):
    a = {**MIRROR, **kw}
    w_um, l_um, (ra, rb), nf, _, _ = check_mirror(**a)
    return mirror_name(a['dev'], w_um, l_um, ra, rb, nf, a['pattern'], a['dummies'])


def test_names_are_made_from_the_arguments():
    assert _pair_name() == 'pair_lvn_w2_l0p5_nf8_ic_d1'
    assert _pair_name(ring='ptap') == _pair_name()
    others = [_pair_name(dev='sg13_lv_pmos'), _pair_name(w='4u'), _pair_name(l='0.6u'),
              _pair_name(nf=6), _pair_name(pattern='common_centroid'), _pair_name(dummies=2)]
    assert len(set(others + [_pair_name()])) == 7
    assert _mirror_name(dev='sg13_hv_pmos', w='4u', ratio='1:1') == 'mirror_hvp_w4_l1_r1to1_nf2_ic_d1'
    assert _mirror_name() == 'mirror_lvn_w2_l1_r1to4_nf5_ic_d1'
    assert _mirror_name(nf=5) == _mirror_name()
    others = [_mirror_name(ratio='1:2'), _mirror_name(nf=10), _mirror_name(ratio='4:1'),
              _mirror_name(dummies=0), _mirror_name(l='0.5u')]
    assert len(set(others + [_mirror_name()])) == 6


def test_patterns_of_the_library_cells():
    assert sequence(with_dummies(pair_rows(8, 'interdigitated'), 1)) == \
        'D ' + 'A B ' * 8 + 'D'
    assert pair_rows(8, 'common_centroid') == [list('ABBAABBA'), list('BAABBAAB')]
    assert pair_rows(2, 'common_centroid') == [list('ABBA')]
    assert mirror_rows(1, 4, 'interdigitated') == [list('BBABB')]
    assert mirror_rows(2, 2, 'common_centroid') == [list('ABBA')]


@pytest.mark.parametrize('na,nb', [(1, 4), (2, 6), (3, 4), (4, 4), (2, 3), (4, 6), (5, 8)])
def test_mirror_spread_centres_each_device(na, nb):
    rows = mirror_rows(na, nb, 'interdigitated')
    centre = (na + nb - 1) / 2
    assert centroid(rows, 'A')[0] == centre and centroid(rows, 'B')[0] == centre


@pytest.mark.parametrize('na,nb', [(2, 2), (4, 4), (6, 6), (8, 8), (2, 8), (4, 8), (6, 10)])
def test_common_centroid_mirror_centroids_coincide(na, nb):
    rows = mirror_rows(na, nb, 'common_centroid')
    assert centroid(rows, 'A') == centroid(rows, 'B')
    assert sum(r.count('A') for r in rows) == na and sum(r.count('B') for r in rows) == nb
    assert len(rows) == (2 if min(na, nb) >= 4 else 1)


@pytest.mark.parametrize('nf', [2, 4, 6, 8, 16])
def test_common_centroid_pair_centroids_coincide(nf):
    rows = pair_rows(nf, 'common_centroid')
    assert centroid(rows, 'A') == centroid(rows, 'B')
    if len(rows) == 2:
        assert rows[1] == _swap(rows[0])


def _klayout(case, tmp_path):
    kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    out = subprocess.run(['klayout', '-zz', '-r', case],
                         env={**os.environ, 'KLAYOUT_PATH': kit, 'PYTHONPATH': '.',
                              'TMPDIR': str(tmp_path)},
                         capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stderr
    return out.stdout


def _devices(spice):
    return [line.split() for line in spice.splitlines() if line[:1] == 'X']


def test_pair_and_mirror_netlists_inside_klayout(tmp_path):
    """One pair (8 fingers each, common centroid, two rows) and one mirror (1:4) drawn
    with the kit's PCells: one line per finger, the dummies on the bulk, the ports."""
    out = _klayout('tests/cases/pair_call.py', tmp_path)
    lines = dict(line.split(' = ', 1) for line in out.splitlines() if ' = ' in line and line[:1] != 'X')
    pair_spice = out.split('--- pair spice\n')[1].split('.ends')[0] + '.ends\n'
    mirror_spice = out.split('--- mirror spice\n')[1].split('.ends')[0] + '.ends\n'
    assert lines['same_object'] == 'True'

    assert lines['pair_name'] == 'pair_lvn_w2_l0p5_nf8_cc_d1'
    assert lines['pair_ports'] == 'DA DB GA GB S B'
    assert pair_spice.startswith('.subckt pair_lvn_w2_l0p5_nf8_cc_d1 DA DB GA GB S B\n')
    dev = _devices(pair_spice)
    size = ['sg13_lv_nmos', 'w=2u', 'l=0.5u', 'ng=1']
    assert [d[0] for d in dev] == [f'XA{i}' for i in range(1, 9)] + [f'XB{i}' for i in range(1, 9)] \
        + [f'XD{i}' for i in range(1, 5)]
    assert all(d[1:] == ['DA', 'GA', 'S', 'B'] + size for d in dev if d[0][:2] == 'XA')
    assert all(d[1:] == ['DB', 'GB', 'S', 'B'] + size for d in dev if d[0][:2] == 'XB')
    assert all(d[1:] == ['B', 'B', 'B', 'B'] + size for d in dev if d[0][:2] == 'XD')
    assert 'D A B B A A B B A D / D B A A B B A A B D' in pair_spice

    assert lines['mirror_name'] == 'mirror_lvn_w2_l1_r1to4_nf5_ic_d1'
    assert lines['mirror_ports'] == 'REF OUT S B'
    assert mirror_spice.startswith('.subckt mirror_lvn_w2_l1_r1to4_nf5_ic_d1 REF OUT S B\n')
    dev = _devices(mirror_spice)
    size = ['sg13_lv_nmos', 'w=2u', 'l=1u', 'ng=1']
    assert [d[0] for d in dev] == ['XA1', 'XB1', 'XB2', 'XB3', 'XB4', 'XD1', 'XD2']
    assert dev[0][1:] == ['REF', 'REF', 'S', 'B'] + size
    assert all(d[1:] == ['OUT', 'REF', 'S', 'B'] + size for d in dev if d[0][:2] == 'XB')
    assert all(d[1:] == ['B', 'B', 'B', 'B'] + size for d in dev if d[0][:2] == 'XD')
    assert 'D B B A B B D' in mirror_spice
    # the drawn sizes of the library cells lib_pair_lvn_cc and lib_mirror_lvn_1to4
    assert lines['pair_size'] == '26.00 x 17.60'
    assert lines['mirror_size'] == '19.66 x 10.10'
