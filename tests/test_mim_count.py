"""Every MIM unit that a cap array draws is a cap_cmim instance of its generated
netlist, dummies included (design review P3): the units of each size in the GDS
(build/gds/CELL.gds, MIM shapes of the flattened top cell) equal the cap_cmim
instances of that size in build/netlists/CELL.spice, `m` counted. Reads build/,
which `make tile` writes before the tests run."""
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from gunwale import units

MIM = (36, 0)                      # IHP SG13G2 MIM drawing
ARRAYS = ['input_caps', 'lib_cap_array', 'lib_cap_array_cdac']


def layout_units(gds, cell):
    """Counter of (w_um, l_um) over the MIM shapes of `cell` flattened; each must be a box."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: no such GDS; run make tile")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell!r}")
    region = db.Region(top.begin_shapes_rec(ly.layer(*MIM))).merged()
    found = Counter()
    for poly in region.each():
        if not poly.is_box():
            raise ValueError(f"{cell}: a MIM shape that is no rectangle at {poly.bbox()}")
        b = poly.bbox()
        found[(round(b.width() * ly.dbu, 3), round(b.height() * ly.dbu, 3))] += 1
    return found


_PARAM = re.compile(r'^(\w+)=(\S+)$')


def netlist_units(text):
    """Counter of (w_um, l_um) over the cap_cmim instances of a netlist text, m counted.
    A continuation line, a cap_cmim line without w or l, or a bad m raises ValueError."""
    found = Counter()
    for n, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith('*'):
            continue
        if fields[0].startswith('+'):
            raise ValueError(f"line {n}: continuation lines are not read: {line!r}")
        if 'cap_cmim' not in (f.lower() for f in fields):
            continue
        params = {}
        for f in fields[fields.index('cap_cmim') + 1:]:
            m = _PARAM.match(f)
            if not m:
                raise ValueError(f"line {n}: unread field {f!r}: {line!r}")
            params[m.group(1).lower()] = m.group(2)
        if 'w' not in params or 'l' not in params:
            raise ValueError(f"line {n}: cap_cmim without w and l: {line!r}")
        if not re.fullmatch(r'[1-9][0-9]*', params.get('m', '1')):
            raise ValueError(f"line {n}: m must be a whole number >= 1: {line!r}")
        size = tuple(round(units.si(params[k], k) * 1e6, 3) for k in ('w', 'l'))
        found[size] += int(params.get('m', '1'))
    return found


def assert_same_units(drawn, listed, cell):
    if not drawn:
        raise AssertionError(f"{cell}: the layout draws no MIM unit")
    if drawn != listed:
        diff = {s: (drawn[s], listed[s]) for s in set(drawn) | set(listed) if drawn[s] != listed[s]}
        raise AssertionError(f"{cell}: MIM units drawn vs listed, by size (w, l): {diff}")


@pytest.mark.parametrize('cell', ARRAYS)
def test_netlist_lists_every_drawn_mim_unit(cell):
    drawn = layout_units(f'build/gds/{cell}.gds', cell)
    listed = netlist_units(Path(f'build/netlists/{cell}.spice').read_text())
    assert_same_units(drawn, listed, cell)


def test_the_dummies_are_named_and_on_vss():
    text = Path('build/netlists/lib_cap_array.spice').read_text()
    dummies = [ln.split() for ln in text.splitlines() if ln.startswith('XCD')]
    assert len(dummies) == 16
    assert all(d[1:4] == ['VSS', 'VSS', 'cap_cmim'] for d in dummies)


def _text_and_drawn(cell='lib_cap_array'):
    return (Path(f'build/netlists/{cell}.spice').read_text(),
            layout_units(f'build/gds/{cell}.gds', cell))


def test_one_dummy_line_missing_fails():
    text, drawn = _text_and_drawn()
    cut = '\n'.join(ln for ln in text.splitlines() if not ln.startswith('XCD7 '))
    assert cut != text
    with pytest.raises(AssertionError, match=r'\(24, 23\)'):
        assert_same_units(drawn, netlist_units(cut), 'lib_cap_array')


def test_one_dummy_line_too_many_fails():
    text, drawn = _text_and_drawn()
    extra = text.replace('.ends', 'XCD17 VSS VSS cap_cmim w=10.2u l=10.2u\n.ends')
    with pytest.raises(AssertionError, match=r'\(24, 25\)'):
        assert_same_units(drawn, netlist_units(extra), 'lib_cap_array')


def test_one_dummy_of_another_size_fails():
    text, drawn = _text_and_drawn()
    other = text.replace('XCD3 VSS VSS cap_cmim w=10.2u l=10.2u', 'XCD3 VSS VSS cap_cmim w=10.3u l=10.2u')
    assert other != text
    with pytest.raises(AssertionError, match='drawn vs listed'):
        assert_same_units(drawn, netlist_units(other), 'lib_cap_array')


def test_an_m_one_short_fails():
    text, drawn = _text_and_drawn()
    short = text.replace('XCA TA BA cap_cmim w=10.2u l=10.2u m=4', 'XCA TA BA cap_cmim w=10.2u l=10.2u m=3')
    assert short != text
    with pytest.raises(AssertionError, match=r'\(24, 23\)'):
        assert_same_units(drawn, netlist_units(short), 'lib_cap_array')


@pytest.mark.parametrize('line', [
    'XCD1 VSS VSS cap_cmim w=10.2u',                  # no l
    'XCD1 VSS VSS cap_cmim w=10.2u l=10.2uu',         # garbled size
    'XCD1 VSS VSS cap_cmim w=10.2u l=10.2u m=0',
    'XCD1 VSS VSS cap_cmim w=10.2u l=10.2u m=two',
    'XCD1 VSS VSS cap_cmim w=10.2u l=10.2u junk',
    '+ w=10.2u l=10.2u',
])
def test_garbled_netlist_line_raises(line):
    with pytest.raises(ValueError):
        netlist_units(f".subckt x VSS\n{line}\n.ends\n")


def test_missing_gds_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout_units(tmp_path / 'none.gds', 'lib_cap_array')


def test_missing_cell_raises():
    with pytest.raises(ValueError, match='no cell'):
        layout_units('build/gds/lib_cap_array.gds', 'nokit_array')


def test_a_layout_without_mim_fails():
    with pytest.raises(AssertionError, match='draws no MIM'):
        assert_same_units(Counter(), Counter(), 'lib_guard_ring')
