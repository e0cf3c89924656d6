"""rdivider (gunwale.primitives.resistor_string), its views and the divider bench
(benches/divider.sp with `python3 -m gunwale.bench.measure divider`).

- every ValueError of the call: a case just past each limit, and made-up devices;
- the call's name and ports, drawn inside KLayout with the kit's PCells;
- the netlist: unit count, dummies, tap positions, walked from BOT to TOP;
- the unit's figures against the kit's own files;
- the bench on stand-ins of plain resistors (tests/cases/divider_standin_*.spice)
  against a hand calculation, and on the cell's schematic with the kit's rppd
  model against the sheet resistance times squares plus heads;
- the post script on logs written here: the worst over V_bias in both orders,
  and missing or garbled logs, which must fail.
A missing ngspice, KLayout or kit fails, never skips."""
import os
import re
import subprocess
from pathlib import Path

import pytest
from spice_kit import deck_body, figures_of, run_measure, run_spice, spice_folder

from gunwale.bench import measure
from gunwale.primitives import resistor_string as rs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "divider.sp"
NETLIST = ROOT / "netlists" / "lib_rdivider.spice"
GOOD = dict(dev='rppd', taps=[0.25, 0.125], total='36k')

# ---------------------------------------------------------------- arguments


def test_good_call_arguments():
    n, ks, total, length = rs.check_args(**GOOD)
    assert (n, ks, total, length) == (8, [2, 1], 36000.0, 69.17)
    assert rs.cell_name('rppd', n, ks, total) == 'rdivider_rppd_36k_n8_t2_1'


@pytest.mark.parametrize('taps,n,ks', [
    ([0.25, 0.125], 8, [2, 1]),
    ([0.125, 0.25], 8, [1, 2]),
    ([0.5], 2, [1]),
    ([1 / 3, 2 / 3], 3, [1, 2]),
    ([1 / 32], 32, [1]),                  # the most units
    ([0.75, 0.1], 20, [15, 2]),
])
def test_unit_count(taps, n, ks):
    assert rs.unit_count(taps) == (n, ks)


@pytest.mark.parametrize('arg,value,pattern', [
    ('dev', 'nokit_rppd', "^dev: got 'nokit_rppd'; accepts 'rppd'"),
    ('dev', 'rhigh', '^dev: '),
    ('dev', 'sg13_lv_nmos', '^dev: '),
    ('taps', [0.0, 0.125], '^taps: got 0.0; each tap lies between 0 and 1'),
    ('taps', [1.0], '^taps: got 1.0; each tap lies between 0 and 1'),
    ('taps', [-0.125], '^taps: '),
    ('taps', [1.125], '^taps: '),
    ('taps', [1 / 33], '^taps: .* needs more than 32 identical units'),
    ('taps', [0.3333], '^taps: .* needs more than 32 identical units'),
    ('taps', [1 / 31, 0.5], '^taps: .* together they need 62 identical units, more than 32'),
    ('taps', [], '^taps: '),
    ('taps', [0.25, 0.25], '^taps: .* each tap once'),
    ('taps', '0.25', '^taps: '),
    ('taps', [True], '^taps: '),
    ('taps', ['0.25'], '^taps: '),
    ('total', '36kk', '^total: '),
    ('total', '-36k', '^total: '),
    ('total', 36000j, '^total: '),
])
def test_bad_argument_raises(arg, value, pattern):
    with pytest.raises(ValueError, match=pattern):
        rs.rdivider(**{**GOOD, arg: value})


def test_total_just_past_each_limit():
    lo, hi = rs.total_range(8)
    # 8 units of 4 um, 10 um and 200 um long: 5.3k and 103.8k
    assert lo == pytest.approx(8 * (260 * 10 / 4.012 + 17.5), rel=1e-9)
    assert hi == pytest.approx(8 * (260 * 200 / 4.012 + 17.5), rel=1e-9)
    assert rs.check_args('rppd', [0.25, 0.125], lo)[3] == pytest.approx(10.0, abs=0.01)
    assert rs.check_args('rppd', [0.25, 0.125], hi)[3] == pytest.approx(200.0, abs=0.01)
    for value in (lo * (1 - 1e-6), hi * (1 + 1e-6), '5.3k', '104k'):
        with pytest.raises(ValueError, match=r'^total: .* for these taps: 8 units of rppd 4 um wide'):
            rs.rdivider(**{**GOOD, 'total': value})


# ---------------------------------------------------------------- the unit against the kit

def _kit(*parts):
    root = os.environ.get('PDK_ROOT')
    if not root:
        pytest.fail("PDK_ROOT is not set: the kit's files cannot be read")
    path = Path(root, 'ihp-sg13g2', 'libs.tech', *parts)
    if not path.is_file():
        pytest.fail(f"the kit's file is missing: {path}")
    return path.read_text()


def test_unit_figures_are_the_kits():
    corner = _kit('ngspice', 'models', 'cornerRES.lib')
    typ = corner.split('.LIB res_typ\n')[1].split('.ENDL')[0]
    assert float(re.search(r'rsh_rppd\s*=\s*(\S+)', typ).group(1)) == rs.RSH_TT
    model = _kit('ngspice', 'models', 'resistors_mod.lib').split('.subckt rppd ')[1].split('.ends')[0]
    assert float(re.search(r'rzspec=(\S+)', model).group(1)) == rs.RZSPEC
    assert 'weff=w+0.006e-6' in model and re.search(r'\+xw=0\.006\b', model)
    assert 'rz=rzspec/w' in model
    assert rs.DW_UM == pytest.approx(0.012)


def test_unit_resistance_by_hand():
    # 260 ohm/sq x 69.17 um / 4.012 um + 2 x 35e-6 ohm m / 4 um = 4482.6 + 17.5 ohm
    assert rs.unit_ohm(4.0, 69.17) == pytest.approx(4500.10, abs=0.01)
    assert rs.unit_length(4500.0) == 69.17


# ---------------------------------------------------------------- the netlist

def _devices(text):
    return [line.split() for line in text.splitlines() if line[:1] == 'X']


def _walk(text):
    """Units from BOT to TOP: [(name, from, to)], and the dummies."""
    units = [d for d in _devices(text) if not d[0].startswith('XRD')]
    dummies = [d for d in _devices(text) if d[0].startswith('XRD')]
    chain, node, left = [], 'BOT', list(units)
    while left:
        nxt = [d for d in left if node in d[1:3]]
        assert len(nxt) == 1, (node, nxt)
        d = nxt[0]
        left.remove(d)
        other = d[2] if d[1] == node else d[1]
        chain.append((d[0], node, other))
        node = other
    assert node == 'TOP'
    return chain, dummies


@pytest.mark.parametrize('text', [
    NETLIST.read_text(),
    rs.spice('lib_rdivider', 'rppd', 8, [2, 1], 69.17),
], ids=['committed', 'generator'])
def test_netlist_units_dummies_and_taps(text):
    assert re.search(r'(?m)^\.subckt lib_rdivider TOP TAP1 TAP2 BOT VSS$', text)
    chain, dummies = _walk(text)
    assert len(chain) == 8
    size = ['rppd', 'w=4u', 'l=69.17u', 'm=1', 'b=0']
    for d in _devices(text):
        assert d[3] == 'VSS' and d[4:] == size, d
    # TAP2 (0.125) one unit above BOT, TAP1 (0.25) two
    assert [c[2] for c in chain[:2]] == ['TAP2', 'TAP1']
    assert sum(1 for c in chain if c[2] in ('TAP1', 'TAP2')) == 2
    assert len(dummies) == 2 and all(d[1:4] == ['VSS', 'VSS', 'VSS'] for d in dummies)


def test_netlist_follows_the_taps_order():
    chain, _ = _walk(rs.spice('x', 'rppd', 8, [1, 2], 69.17).replace('.subckt x', '.subckt lib_rdivider'))
    assert [c[2] for c in chain[:2]] == ['TAP1', 'TAP2']
    chain, _ = _walk(rs.spice('x', 'rppd', 20, [15, 2], 50.0))
    assert chain[1][2] == 'TAP2' and chain[14][2] == 'TAP1' and len(chain) == 20


def test_committed_netlist_is_generated():
    assert NETLIST.read_text().splitlines()[0].startswith('* generated by scripts/tile.py')


# ---------------------------------------------------------------- the call inside KLayout

def test_call_name_ports_and_pcell_geometry(tmp_path):
    kit = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'klayout')
    try:
        out = subprocess.run(['klayout', '-zz', '-r', 'tests/cases/rdivider_call.py'], cwd=ROOT,
                             env={**os.environ, 'KLAYOUT_PATH': kit, 'PYTHONPATH': '.',
                                  'TMPDIR': str(tmp_path)},
                             capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        pytest.fail('klayout is not on PATH: the call cannot be drawn')
    assert out.returncode == 0, out.stderr
    lines = dict(line.split(' = ', 1) for line in out.stdout.split('--- spice')[0].splitlines()
                 if ' = ' in line)
    assert lines['same_object'] == 'True'
    assert lines['name'] == 'rdivider_rppd_36k_n8_t2_1'
    assert lines['ports'] == 'TOP TAP1 TAP2 BOT VSS'
    assert lines['size'] == '53.80 x 81.83'
    # TOP, TAP1 and BOT on Metal2 at the bottom edge, TAP2 at the top edge, VSS on the ring
    for name in ('TOP', 'TAP1', 'BOT'):
        assert lines[f'port_{name}'].startswith('Metal2 ') and lines[f'port_{name}'].split()[2] == '0.100'
    assert lines['port_TAP2'].startswith('Metal2 ') and lines['port_TAP2'].split()[4] == '81.730'
    assert lines['port_VSS'].startswith('Metal1 ')
    spice = out.stdout.split('--- spice\n')[1]
    assert spice.startswith('.subckt rdivider_rppd_36k_n8_t2_1 TOP TAP1 TAP2 BOT VSS\n')
    # the PCell's pads and SalBlock, which the straps and the spacing are drawn to
    pads = [tuple(float(v) for v in lines[f'pad{i}'].split()) for i in (0, 1)]
    assert pads[0] == pytest.approx((rs.PAD_X[0], rs.PAD_BOT[0], rs.PAD_X[1], rs.PAD_BOT[1]))
    assert pads[1] == pytest.approx((rs.PAD_X[0], 69.17 + rs.PAD_TOP_OVER[0], rs.PAD_X[1], 69.17 + rs.PAD_TOP_OVER[1]))
    assert tuple(float(v) for v in lines['salblock'].split()) == pytest.approx(rs.OUTLINE_X)


# ---------------------------------------------------------------- the bench

def run_bench(standin, folder, lib='.lib cornerRES.lib res_typ'):
    """The divider deck on a netlist of lib_rdivider, as signoff runs it at tt; (stdout, log)."""
    exe = spice_folder(folder, 'the divider bench')
    deck = '\n'.join([f'divider bench on {Path(standin).name}', lib, '.temp 27',
                      f'.include {standin}', deck_body(BENCH)])
    (Path(folder) / 'divider.sp').write_text(deck)
    stdout, _ = run_spice(exe, folder, 'divider.sp', 'the divider bench')
    return stdout, Path(folder) / 'run.log'


def _hand(rs_ohm, load=1e9):
    """(tap1 err ppm, tap2 err ppm, total kohm) of a string BOT to
    TOP, TAP2 after one unit and TAP1 after two, each tap loaded by `load` to BOT, TOP at
    1 V: the two nodes' currents, solved by hand (Cramer's rule)."""
    r1, r2, rup = rs_ohm[0], rs_ohm[1], sum(rs_ohm[2:])
    # v2 (1/r1 + 1/r2 + 1/load) - v1 / r2 = 0;  -v2 / r2 + v1 (1/r2 + 1/rup + 1/load) = 1/rup
    a, b = 1 / r1 + 1 / r2 + 1 / load, -1 / r2
    c, d = -1 / r2, 1 / r2 + 1 / rup + 1 / load
    det = a * d - b * c
    v2, v1 = (0 * d - b / rup) / det, (a / rup - c * 0) / det
    return (v1 / 0.25 - 1) * 1e6, (v2 / 0.125 - 1) * 1e6, sum(rs_ohm) / 1000


# the printed errors carry six digits; the ratio of a known string is exact
TOL_PPM = 0.05


@pytest.mark.parametrize('name,units,hand', [
    # unloaded: 0 and 0 ppm; 9009 / 36009 / 0.25 - 1 = 749.81 ppm, 4509 / 36009 / 0.125 - 1 = 1749.56
    ('divider_standin_equal.spice', [4500] * 8, (0.0, 0.0, 36.0)),
    ('divider_standin_r1_high.spice', [4509] + [4500] * 7, (749.81, 1749.56, 36.009)),
])
def test_bench_on_standins_reads_the_hand_values(tmp_path, name, units, hand):
    assert _hand(units, load=1e30) == pytest.approx(hand, abs=0.01)
    # the 1 Gohm loads pull each tap by under 11 ppm
    assert _hand(units) == pytest.approx(hand, abs=11)
    hand = _hand(units)
    stdout, log = run_bench(CASES / name, tmp_path / 'run')
    printed = figures_of(stdout)
    for vb in ('4v5', '5v0', '5v5'):
        assert printed[f'tap1_err_ppm_{vb}'] == pytest.approx(hand[0], abs=TOL_PPM)
        assert printed[f'tap2_err_ppm_{vb}'] == pytest.approx(hand[1], abs=TOL_PPM)
        assert printed[f'rtotal_kohm_{vb}'] == pytest.approx(hand[2], rel=1e-5)
    result = run_measure('divider', log)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert sorted(figures) == ['rtotal_kohm', 'tap1_err_ppm', 'tap2_err_ppm']
    assert figures['tap1_err_ppm'] == pytest.approx(hand[0], abs=TOL_PPM)
    assert figures['tap2_err_ppm'] == pytest.approx(hand[1], abs=TOL_PPM)
    assert figures['rtotal_kohm'] == pytest.approx(hand[2], rel=1e-5)


def test_bench_catches_swapped_taps_and_a_doubled_total(tmp_path):
    stdout, log = run_bench(CASES / 'divider_standin_taps_swapped.spice', tmp_path / 'swap')
    figures = figures_of(run_measure('divider', log).stdout)
    # TAP1 reads 0.125 against 0.25, TAP2 0.25 against 0.125
    assert figures['tap1_err_ppm'] == pytest.approx(-500000, abs=20)
    assert figures['tap2_err_ppm'] == pytest.approx(1000000, abs=20)
    stdout, log = run_bench(CASES / 'divider_standin_double.spice', tmp_path / 'double')
    figures = figures_of(run_measure('divider', log).stdout)
    assert figures['rtotal_kohm'] == pytest.approx(72.0, rel=1e-5)


def test_bench_on_the_schematic_reads_sheet_times_squares_plus_heads(tmp_path):
    """The committed schematic with the kit's rppd at tt, 27 C: 8 x (260 ohm/sq x 69.17 um /
    4.012 um + 2 heads of 35e-6 ohm m / 4 um) = 8 x 4500.1 ohm = 36.0008 kohm; the taps
    within 50 ppm (identical units: what is left is the loads and the bulk's pull)."""
    hand_kohm = 8 * (260 * 69.17 / 4.012 + 2 * 35e-6 / 4e-6) / 1000
    assert hand_kohm == pytest.approx(36.0008, abs=1e-4)
    stdout, log = run_bench(NETLIST, tmp_path / 'schematic')
    figures = figures_of(run_measure('divider', log).stdout)
    assert figures['rtotal_kohm'] == pytest.approx(hand_kohm, rel=1e-3)
    assert abs(figures['tap1_err_ppm']) < 50 and abs(figures['tap2_err_ppm']) < 50


def test_deck_prints_only_its_figures():
    text = BENCH.read_text()
    names = re.findall(r'(?m)^echo "(\w+) = ', text)
    expected = ['tap1_nominal', 'tap2_nominal'] + [
        f'{what}_{vb}' for vb in ('4v5', '5v0', '5v5')
        for what in ('tap1_ratio', 'tap2_ratio', 'tap1_err_ppm', 'tap2_err_ppm', 'rtotal_kohm')]
    assert names == expected
    assert re.findall(r'(?m)^X\w+\s+(.*)$', text) == ['top tap1 tap2 0 0 lib_rdivider']


# ---------------------------------------------------------------- the post script

def _log(errs1=(-3.0, -3.5, -4.0), errs2=(14.0, 13.4, 12.7), total=36.007, drop=None, extra=()):
    lines = ['tap1_nominal = 0.25', 'tap2_nominal = 0.125']
    for vb, e1, e2 in zip(('4v5', '5v0', '5v5'), errs1, errs2):
        lines += [f'tap1_ratio_{vb} = {0.25 * (1 + e1 * 1e-6):.9g}',
                  f'tap2_ratio_{vb} = {0.125 * (1 + e2 * 1e-6):.9g}',
                  f'tap1_err_ppm_{vb} = {e1:g}', f'tap2_err_ppm_{vb} = {e2:g}',
                  f'rtotal_kohm_{vb} = {total:g}']
    lines = [line for line in lines if not (drop and line.startswith(drop + ' '))]
    return 'Circuit: divider\n' + '\n'.join(list(lines) + list(extra)) + '\n'


@pytest.mark.parametrize('errs,worst', [
    ((-20.0, 30.0, 10.0), 30.0),
    ((30.0, -20.0, 10.0), 30.0),
    ((10.0, -20.0, 30.0), 30.0),
    ((-30.0, 20.0, 10.0), -30.0),
    ((10.0, 20.0, -30.0), -30.0),
])
def test_worst_over_vbias_in_every_order(tmp_path, errs, worst):
    log = tmp_path / 'run.log'
    log.write_text(_log(errs1=errs, errs2=tuple(reversed(errs))))
    result = run_measure('divider', log)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures['tap1_err_ppm'] == worst and figures['tap2_err_ppm'] == worst
    assert figures['rtotal_kohm'] == 36.007


def test_worst_tie_keeps_the_first():
    assert measure.divider_worst({'4v5': -5.0, '5v0': 5.0, '5v5': 1.0}) == ('4v5', -5.0)
    assert measure.divider_worst({'5v5': 5.0, '4v5': 1.0, '5v0': -5.0}) == ('5v0', -5.0)


@pytest.mark.parametrize('text,message', [
    ('', 'is empty'),
    ('Circuit: divider\nno figures here\n', 'no tapN_nominal line'),
    (_log(drop='tap2_err_ppm_5v5'), 'divider figures missing: tap2_err_ppm_5v5'),
    (_log(drop='rtotal_kohm_5v0'), 'missing: rtotal_kohm_5v0'),
    (_log(drop='tap1_nominal'), 'taps numbered \\[2\\]'),
    (_log(extra=['tap1_err_ppm_5v0 = 1']), 'tap1_err_ppm_5v0 printed twice'),
    (_log(extra=['tap3_ratio_5v0 = 0.5']), 'tap3 has figures but no tap3_nominal'),
    (_log(extra=['tap1_err_ppm_6v0 = 1']), 'not a divider figure line'),
    (_log(extra=['rtotal_kohm = 36']), 'not a divider figure line'),
    (_log(extra=['tap1_nominal_5v0 = 0.25']), 'not a divider figure line'),
    (_log(total=-36.0), 'not a finite positive number'),
    (_log(errs1=(-3.0, float('nan'), -4.0)), 'is not'),
    (_log().replace('tap1_err_ppm_5v0 = -3.5', 'tap1_err_ppm_5v0 = 96.5'), 'is not tap1_ratio_5v0 against'),
    (re.sub(r'tap2_ratio_4v5 = \S+', 'tap2_ratio_4v5 = 1.125', _log()), 'outside \\(0, 1\\)'),
    (_log().replace('tap1_nominal = 0.25', 'tap1_nominal = 0.125'), 'is not tap1_ratio'),
    (_log().replace('tap1_err_ppm_5v0 = -3.5', 'tap1_err_ppm_5v0 = -3.5x'), 'not a number'),
    (_log()[:200] + '\x00\x7f' + _log()[200:], 'garbled'),
])
def test_bad_log_fails(tmp_path, text, message):
    log = tmp_path / 'run.log'
    log.write_text(text)
    result = run_measure('divider', log)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr


def test_missing_log_fails(tmp_path):
    result = run_measure('divider', tmp_path / 'no_such_run.log')
    assert result.returncode != 0 and 'cannot read' in result.stderr
