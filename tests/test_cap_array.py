"""cap_array's patterns and argument errors, guard_ring's and shielded_route's argument
errors. Pure functions and plain klayout.db drawing: no PCells needed; the binary array's
drawn cases read build/ (lib_cap_array_cdac), which `make tile` writes before the tests."""
from pathlib import Path

import klayout.db as db
import pytest

from gunwale.pdk import new_layout
from gunwale.primitives import cap_array as ca
from gunwale.primitives.rings import guard_ring
from gunwale.primitives.routes import shielded_route


def test_common_centroid_columns_and_centroids():
    cols = ca.common_centroid(64, 8)
    assert cols == list('ABBABAAB' * 2)
    # B is A's mirror image about the vertical axis: one end column each
    assert [{'A': 'B', 'B': 'A'}[c] for c in cols[::-1]] == cols
    assert ca.centroid(cols, 'A', rows=8) == pytest.approx((7.5, 3.5))
    assert ca.centroid(cols, 'B', rows=8) == pytest.approx((7.5, 3.5))
    assert cols.count('A') * 8 == 64


@pytest.mark.parametrize('n,rows', [(64, 7), (6, 2), (64, 0), (10, 4)])
def test_common_centroid_refuses(n, rows):
    with pytest.raises(ValueError, match='^rows: '):
        ca.common_centroid(n, rows)


def test_binary_counts_and_centroids():
    grid = ca.binary(4, 4)
    flat = [v for row in grid for v in row]
    assert sorted(flat) == sorted([3] * 8 + [2] * 4 + [1] * 2 + [0] + [-1])
    for bit in (3, 2, 1):
        assert ca.centroid(grid, bit) == pytest.approx((1.5, 1.5))


def test_binary_refuses_rows():
    with pytest.raises(ValueError, match='^rows: '):
        ca.binary(4, 3)


GOOD = dict(unit='cap_cmim', n=64, pattern='common_centroid', dummies=1, side='10.2u', rows=8)


def test_good_arguments():
    assert ca.check_args(**GOOD) == (10.2, 8)
    assert ca.check_args(**{**GOOD, 'rows': None}) == (10.2, 8)
    assert ca.check_args(**{**GOOD, 'n': 2, 'rows': 1})[1] == 1
    assert ca.check_args(**{**GOOD, 'n': 256, 'rows': 8})[1] == 8
    assert ca.check_args(**{**GOOD, 'side': '5u'})[0] == pytest.approx(5.0)
    assert ca.check_args(**{**GOOD, 'side': '30u'})[0] == pytest.approx(30.0)


@pytest.mark.parametrize('arg,value,pattern', [
    ('unit', 'nokit_cap', '^unit: '),
    ('unit', 'rppd', '^unit: '),
    ('n', 1, '^n: '),
    ('n', 257, '^n: '),
    ('n', 64.0, '^n: '),
    ('n', True, '^n: '),
    ('n', '64', '^n: '),
    ('pattern', 'spiral', '^pattern: '),
    ('pattern', 'binary', "^n: got 64; with pattern 'binary' accepts a non-empty list"),
    ('redundant', 0.72, '^redundant: .*common_centroid'),
    ('dummies', 2, '^dummies: '),
    ('dummies', True, '^dummies: '),
    ('side', '4.99u', '^side: '),
    ('side', '30.01u', '^side: '),
    ('side', '10.2uu', '^side: '),
    ('rows', 7, '^rows: '),
])
def test_bad_argument_raises(arg, value, pattern):
    with pytest.raises(ValueError, match=pattern):
        ca.cap_array(**{**GOOD, arg: value})


def test_unit_capacitance_by_hand():
    # 10.2 um x 10.2 um x 1.5 fF/um2 = 156.06 fF
    assert ca.unit_cap_f(10.2) == pytest.approx(156.06e-15, rel=1e-6)


_LAYOUTS = []


def _cell():
    ly = new_layout()
    _LAYOUTS.append(ly)          # a cell lives only as long as its layout
    return ly.create_cell('t')


def test_guard_ring_arguments():
    cell = _cell()
    assert guard_ring(cell, 'ptap', 0, 0, 10, 10) == pytest.approx((0.6, 0.6, 9.4, 9.4))
    with pytest.raises(ValueError, match='^ring: '):
        guard_ring(cell, 'nokit', 0, 0, 10, 10)
    with pytest.raises(ValueError, match='^ring width: '):
        guard_ring(cell, 'ptap', 0, 0, 10, 10, width=0.29)
    guard_ring(cell, 'ptap', 0, 0, 10, 10, width=0.3)
    with pytest.raises(ValueError, match='too small'):
        guard_ring(cell, 'nwell', 0, 0, 1.49, 10)


def test_shielded_route_arguments():
    cell = _cell()
    sig, outline = shielded_route(cell, 0, 10, 0, 'Metal3')
    assert sig == pytest.approx((0, -0.3, 10, 0.3))
    assert outline[1] < sig[1] and outline[3] > sig[3]
    for metal in ('Metal1', 'TopMetal1', 'TopMetal2'):
        with pytest.raises(ValueError, match='^metal: '):
            shielded_route(cell, 0, 10, 0, metal)
    with pytest.raises(ValueError, match='shorter than 2 um'):
        shielded_route(cell, 0, 1.99, 0, 'Metal4')


# --- the binary array (the CDAC's): placement, arguments, hand values, drawn cell ------------

CDAC = [8, 4, 2, 2, 1]          # D5..D1


def test_weighted_counts_and_exact_centroids():
    grid = ca.binary(CDAC, 1)
    assert grid == ca.weighted(CDAC, 1)
    row = grid[0]
    assert len(grid) == 1 and len(row) == 17
    assert [row.count(i) for i in range(5)] == CDAC
    assert row[8] == 4                              # D1's one unit on the centre column
    for i in range(5):                              # every bit exactly common-centroid
        assert ca.centroid(grid, i) == (8.0, 0.0)


def test_weighted_two_single_units_sit_off_centre():
    # 18 units in 2 rows of 9: no centre cell, so the two single units share a mirrored pair
    grid = ca.binary([8, 4, 2, 2, 1, 1], 2)
    centre = (4.0, 0.5)
    for i in range(4):
        assert ca.centroid(grid, i) == centre
    c4, c5 = ca.centroid(grid, 4), ca.centroid(grid, 5)
    assert c4 != centre and c5 != centre
    assert ((c4[0] + c5[0]) / 2, (c4[1] + c5[1]) / 2) == centre


@pytest.mark.parametrize('counts,rows', [([], 1), ([8, 0, 1], 1), ([8, 4.0, 1], 1), ([8, True], 1),
                                         ([8, 4, 2, 2, 1], 2), ([8, 4, 2, 2, 1], 0)])
def test_weighted_refuses(counts, rows):
    with pytest.raises(ValueError, match='^(n|rows): '):
        ca.weighted(counts, rows)


BIN = dict(unit='cap_cmim', n=CDAC, pattern='binary', dummies=1, side='6u', rows=None, redundant=0.72)


def test_binary_good_arguments_and_limits():
    args = lambda **kw: {k: v for k, v in {**BIN, **kw}.items() if k != 'pattern'}
    assert ca.check_binary_args(**args()) == (6.0, 1, 5.085)
    assert ca.check_binary_args(**args(redundant=None)) == (6.0, 1, None)
    assert ca.check_binary_args(**args(n=[32, 16, 8, 4, 2, 1], redundant=None))[0] == 6.0   # 63 units, 6 plates
    assert ca.check_binary_args(**args(side='5u'))[0] == 5.0
    assert ca.check_binary_args(**args(side='30u'))[0] == 30.0
    assert ca.check_binary_args(**args(redundant=0.26))[2] >= ca.D0_SIDE_MIN
    assert ca.check_binary_args(**args(redundant=0.999))[2] < 6.0


@pytest.mark.parametrize('arg,value,pattern', [
    ('n', [], '^n: got \\[\\]; with pattern'),
    ('n', [32, 16, 8, 4, 2, 2], '^n: .*64 units do not fit'),           # one past the row's 63
    ('n', [16, 8, 4, 2, 1, 1], '^n: .*at most 6 bit plates'),           # 7 with D0
    ('n', [8, 4, 2, 2], '^n: .*odd number of units'),                   # no centre column for D0
    ('n', [8, 0, 1], '^n: '),
    ('n', [8, 4, 2.0, 1], '^n: '),
    ('redundant', 0, '^redundant: '),
    ('redundant', 1, '^redundant: '),
    ('redundant', 1.0, '^redundant: '),
    ('redundant', -0.72, '^redundant: '),
    ('redundant', '0.72', '^redundant: '),
    ('redundant', True, '^redundant: '),
    ('redundant', 0.25, '^redundant: .*under the 3 um'),                 # D0 of 2.975 um
    ('side', '4.99u', '^side: '),
    ('side', '30.01u', '^side: '),
    ('unit', 'nokit_cmim', '^unit: '),
    ('rows', 2, '^rows: '),
    ('dummies', 0, '^dummies: '),
])
def test_binary_bad_argument_raises(arg, value, pattern):
    with pytest.raises(ValueError, match=pattern):
        ca.cap_array(**{**BIN, arg: value})


def test_cdac_unit_and_d0_by_hand():
    # C_u: 1.5 fF/um2 x 36 um2 + 40 aF/um x 24 um = 54 + 0.96 = 54.96 fF (>= 51.4 fF, row 5a)
    assert ca.unit_cap_f(6.0, edge=True) == pytest.approx(54.96e-15, rel=1e-9)
    assert ca.side_for(55e-15) == 6.0
    # D0: the side whose area and edge give 0.72 C_u = 39.571 fF: 5.0832 um, on the grid 5.085 um
    assert ca.side_for(0.72 * 54.96e-15) == 5.085
    assert ca.unit_cap_f(5.085, edge=True) / ca.unit_cap_f(6.0, edge=True) == pytest.approx(0.7205, abs=1e-4)


def test_binary_netlist_lines():
    text = ca.binary_spice('x', CDAC, 6.0, 5.085, 39)
    lines = text.splitlines()
    assert lines[0] == '.subckt x B5 B4 B3 B2 B1 B0 OUT VSS'
    devices = [ln for ln in lines if ln.startswith('XC') and not ln.startswith('XCD')]
    assert devices == [
        'XC5 B5 OUT cap_cmim w=6u l=6u m=8',
        'XC4 B4 OUT cap_cmim w=6u l=6u m=4',
        'XC3 B3 OUT cap_cmim w=6u l=6u m=2',
        'XC2 B2 OUT cap_cmim w=6u l=6u m=2',
        'XC1 B1 OUT cap_cmim w=6u l=6u m=1',
        'XC0 B0 OUT cap_cmim w=5.085u l=5.085u']
    dummies = [ln for ln in lines if ln.startswith('XCD')]
    assert dummies == [f'XCD{i} VSS VSS cap_cmim w=6u l=6u' for i in range(1, 40)]
    assert lines[-1] == '.ends'
    # without a redundant unit the last count is B0
    assert ca.binary_spice('x', [2, 1], 6.0, None, 0).splitlines()[0] == '.subckt x B1 B0 OUT VSS'


def test_built_cdac_netlist_is_the_call():
    built = Path('build/netlists/lib_cap_array_cdac.spice').read_text().splitlines()
    want = ca.binary_spice('lib_cap_array_cdac', CDAC, 6.0, 5.085, 39).splitlines()
    assert built[1:] == want                    # 19 + 19 + 2 ring slots, D0 in one


def test_built_cdac_units_about_the_centre():
    """In the built GDS the core row's 17 units are symmetric about the array's centre,
    and D0 (5.085 um) sits on that centre's column, one row pitch (10.6 um) below."""
    ly = db.Layout()
    ly.read('build/gds/lib_cap_array_cdac.gds')
    top = ly.cell('lib_cap_array_cdac')
    mims = [p.bbox() for p in db.Region(top.begin_shapes_rec(ly.layer(36, 0))).merged().each()]
    d0 = [b for b in mims if round(b.width() * ly.dbu, 3) == 5.085]
    assert len(d0) == 1
    rows = sorted({b.center().y for b in mims if b not in d0})
    assert len(rows) == 3                       # bottom dummies, core, top dummies
    core = [b.center().x for b in mims if b.center().y == rows[1]]
    assert len(core) == 17 + 2                  # the core and the two side dummies
    xs = sorted(core)[1:-1]
    mid = (xs[0] + xs[-1]) / 2
    assert sorted(2 * mid - x for x in xs) == xs
    # centred to the kit's 5 nm grid: 6 - 5.085 = 0.915 um leaves 2.5 nm over
    d0x, d0y = (d0[0].left + d0[0].right) / 2, (d0[0].bottom + d0[0].top) / 2
    assert abs(d0x - mid) * ly.dbu == pytest.approx(0.0025)
    assert (rows[1] - d0y) * ly.dbu == pytest.approx(10.6025)
