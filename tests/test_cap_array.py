"""cap_array's patterns and argument errors, guard_ring's and shielded_route's argument
errors. Pure functions and plain klayout.db drawing: no PCells needed."""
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
    ('pattern', 'binary', "^pattern: 'binary' is placed"),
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
