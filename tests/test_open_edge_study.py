"""studies/hv_switch_open_edge.sp on a stand-in cell whose gates follow the phases
through known delays (tests/cases/open_edge_standin.spice), so every figure has a
hand value; and the run script's judge of a log (studies/hv_switch_open_edge.sh).

Hand values, with the deck's clocks (2 ns ramps, PH1 falls at 7.498 us, PH2 rises
at 7.52 us, 50 % points 22 ns apart) and k = |vgs_1pct_v| / 1.1 (the gate swings
1.1 V, the ramp is linear):
  open_a_ns  = td_a + 2 (1 - k) - 1      close_b_ns = td_b + 2 k - 1
  bbm_ab_ns  = 22 + td_b - td_a + 2 (2 k - 1)
  bbm_ba_ns  = 22 + td_a - td_b + 2 (2 k - 1)"""
import os
import re
import subprocess
from pathlib import Path

import pytest

from spice_kit import figures_of, spice_folder

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / 'studies' / 'hv_switch_open_edge.sp'
FINGER = ROOT / 'studies' / 'hv_switch_open_edge_finger.sp'
SCRIPT = ROOT / 'studies' / 'hv_switch_open_edge.sh'
STANDIN = ROOT / 'tests' / 'cases' / 'open_edge_standin.spice'
FIGURES = ['vgs_on_v', 'vgs_1pct_v', 'vgs_01pct_v', 'gap50_ns', 'open_a_ns', 'close_b_ns',
           'bbm_ab_ns', 'open_b_ns', 'close_a_ns', 'bbm_ba_ns', 'n_bbm_ab_ns', 'n_bbm_ba_ns',
           'bbm_min_ns', 'bbm01_ab_ns', 'da_max_v']
TOL_NS = 0.02


def run_deck(folder, cell_text):
    """The study deck at tt, VDD 1.08 V, 1 ns largest step, on `cell_text`; (figures, log)."""
    exe = spice_folder(folder, 'the open-edge study')
    (folder / 'run.sp').write_text(DECK.read_text().replace(' TMAX\n', ' 1n\n'))
    (folder / 'finger.sp').write_text(FINGER.read_text())
    if cell_text is not None:
        (folder / 'cell.spice').write_text(cell_text)
    env = dict(os.environ, PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
    proc = subprocess.run([exe, '-b', 'run.sp'], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=300)
    (folder / 'run.log').write_text(proc.stdout + proc.stderr)
    return figures_of(proc.stdout), proc.stdout + proc.stderr


def standin(td_a, td_b):
    text = STANDIN.read_text()
    line = '.param td_a=0.7n td_b=1.3n'
    assert line in text
    return text.replace(line, f'.param td_a={td_a}n td_b={td_b}n')


def hand(td_a, td_b, v1):
    k = abs(v1) / 1.1
    return {'open_a_ns': td_a + 2 * (1 - k) - 1, 'close_b_ns': td_b + 2 * k - 1,
            'open_b_ns': td_b + 2 * (1 - k) - 1, 'close_a_ns': td_a + 2 * k - 1,
            'bbm_ab_ns': 22 + td_b - td_a + 2 * (2 * k - 1),
            'bbm_ba_ns': 22 + td_a - td_b + 2 * (2 * k - 1)}


def judge(log, label='case'):
    out = subprocess.run(['bash', '-c', f'source "{SCRIPT}"; judge_log "$1" "$2"', '_', str(log), label],
                         capture_output=True, text=True, timeout=60)
    assert out.returncode == 0, out.stderr
    return out.stdout.strip()


@pytest.mark.parametrize('td_a,td_b', [(0.7, 1.3), (1.3, 0.7), (1.0, 1.0)])
def test_standin_reads_the_hand_delays(tmp_path, td_a, td_b):
    figs, log = run_deck(tmp_path, standin(td_a, td_b))
    assert sorted(figs) == sorted(FIGURES), log[-2000:]
    assert figs['vgs_on_v'] == pytest.approx(-1.1, abs=1e-4)
    assert figs['gap50_ns'] == pytest.approx(22.0, abs=1e-3)
    assert -1.1 < figs['vgs_1pct_v'] < figs['vgs_01pct_v'] < 0
    want = hand(td_a, td_b, figs['vgs_1pct_v'])
    for name, value in want.items():
        assert figs[name] == pytest.approx(value, abs=TOL_NS), name
    # the n cell is the same stand-in; the least margin is the smaller transition
    assert figs['n_bbm_ab_ns'] == pytest.approx(figs['bbm_ab_ns'], abs=TOL_NS)
    assert figs['n_bbm_ba_ns'] == pytest.approx(figs['bbm_ba_ns'], abs=TOL_NS)
    assert figs['bbm_min_ns'] == pytest.approx(min(want['bbm_ab_ns'], want['bbm_ba_ns']), abs=TOL_NS)
    # at 0.1 % the opening switch stops later and the closing one starts earlier
    assert figs['bbm01_ab_ns'] < figs['bbm_ab_ns']
    assert figs['da_max_v'] == pytest.approx(1.08, abs=1e-3)
    assert judge(tmp_path / 'run.log').startswith('case: vgs_on_v=')


@pytest.mark.parametrize('td_a,sign', [(22.4, 1), (22.6, -1)])
def test_overlap_just_past_the_gap_reads_negative(tmp_path, td_a, sign):
    """Switch A stops 22.4 (22.6) ns late: B has started 0.14 ns after (0.06 ns before)."""
    figs, log = run_deck(tmp_path, standin(td_a, 0.7))
    want = hand(td_a, 0.7, figs['vgs_1pct_v'])['bbm_ab_ns']
    assert figs['bbm_ab_ns'] == pytest.approx(want, abs=TOL_NS)
    assert sign * figs['bbm_ab_ns'] > 0 and sign * figs['bbm_min_ns'] > 0


def test_a_switch_that_never_opens_gives_no_figure(tmp_path):
    text = standin(0.7, 1.3)
    stuck = re.sub(r'^Bga ga VSS V = .*$', 'Bga ga VSS V = V(IN) - 1.1', text, flags=re.M)
    assert stuck != text
    figs, log = run_deck(tmp_path, stuck)
    for name in ('open_a_ns', 'bbm_ab_ns', 'bbm_ba_ns', 'bbm_min_ns'):
        assert name not in figs
    assert 'run failed' in judge(tmp_path / 'run.log')


def test_a_missing_cell_fails(tmp_path):
    figs, log = run_deck(tmp_path, None)
    assert 'bbm_min_ns' not in figs
    assert 'run failed' in judge(tmp_path / 'run.log')


@pytest.mark.parametrize('text', [
    '',
    'bbm_min_ns = 21.2\n',                                        # one figure of 15
    ''.join(f'{n} = 1.0\n' for n in FIGURES).replace('open_a_ns = 1.0', 'open_a_ns = '),
    ''.join(f'{n} = 1.0\n' for n in FIGURES) + 'Error: measure off_pa failed\n',
])
def test_judge_fails_a_garbled_log(tmp_path, text):
    log = tmp_path / 'run.log'
    log.write_text(text)
    assert 'run failed' in judge(log)


def test_judge_fails_a_missing_log(tmp_path):
    assert 'run failed' in judge(tmp_path / 'none.log')


def test_judge_passes_fifteen_figures(tmp_path):
    log = tmp_path / 'run.log'
    log.write_text(''.join(f'{n} = -1.5e-3\n' for n in FIGURES))
    assert judge(log) == 'case: ' + ' '.join(f'{n}=-1.5e-3' for n in FIGURES)
