"""Every KLayout run of `make tile` has its own temporary folder (issue 9, item 6).

The kit's PCell loader (sg13g2_pycell_lib) writes <temp>/<module>_pre.py, where
<temp> is Python's tempfile.gettempdir() (TMPDIR first), imports it and deletes
it; two KLayout runs that start together on the shared folder can collide. The
recipe must run klayout with TMPDIR set to a folder that `mktemp -d` made in the
same shell command, and keep klayout's exit status."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

_KLAYOUT = re.compile(r'(?:^|[\s;&|(])klayout(?=\s|$)')
_MKTEMP = re.compile(r'(\w+)=\$\(mktemp -d\)')


def shell_commands(text):
    """The recipe's shell commands, one per make line, backslash continuations joined."""
    return re.sub(r'\\\n', ' ', text).splitlines()


def klayout_on_shared_tmp(text):
    """The commands of a recipe text that start klayout without a private TMPDIR.
    Raises ValueError when the text starts no klayout at all."""
    bad, runs = [], 0
    for cmd in shell_commands(text):
        for m in _KLAYOUT.finditer(cmd):
            runs += 1
            before = cmd[:m.start()]
            private = [v for v in _MKTEMP.findall(before)
                       if re.search(rf'\bTMPDIR=("?)\${{?{v}\b}}?\1(?=\s|$)', before)]
            if not private:
                bad.append(cmd.strip())
    if not runs:
        raise ValueError("the recipe starts no klayout: nothing to judge")
    return bad


def make_n_tile():
    if not os.environ.get('PDK_ROOT'):
        pytest.fail("PDK_ROOT is not set: make tile's recipe cannot be printed")
    out = subprocess.run(['make', '-n', '-B', 'tile'], cwd=ROOT, capture_output=True, text=True,
                         timeout=60)
    assert out.returncode == 0, out.stderr
    return out.stdout


def test_tile_runs_klayout_in_a_private_folder():
    assert klayout_on_shared_tmp(make_n_tile()) == []


PRIVATE = ('t=$(mktemp -d) && TMPDIR=$t PYTHONPATH=. klayout -zz -r scripts/tile.py -rd block=b; \\\n'
           '  st=$?; test -z "$t" || rm -rf "$t"; exit $st\n')


@pytest.mark.parametrize('text', [
    PRIVATE,
    't=$(mktemp -d) && TMPDIR="$t" klayout -zz -r x.py; st=$?; rm -rf "$t"; exit $st\n',
    'd=$(mktemp -d) && TMPDIR=${d} klayout -zz -r x.py\n',
])
def test_private_folder_forms_pass(text):
    assert klayout_on_shared_tmp(text) == []


@pytest.mark.parametrize('text', [
    # the recipe before the fix: the shared folder
    'PYTHONPATH=. klayout -zz -r scripts/tile.py -rd block=bridge_input\n',
    # a fixed folder, shared by every run
    'TMPDIR=build/klayout_tmp klayout -zz -r scripts/tile.py\n',
    # mktemp in an earlier make line: another shell, $t is empty here
    't=$(mktemp -d)\nTMPDIR=$t klayout -zz -r scripts/tile.py\n',
    # mktemp without -d: a file, not a folder
    't=$(mktemp) && TMPDIR=$t klayout -zz -r scripts/tile.py\n',
    # TMPDIR from another variable than the one mktemp set
    't=$(mktemp -d) && TMPDIR=$u klayout -zz -r scripts/tile.py\n',
    't=$(mktemp -d) && TMPDIR=$tt klayout -zz -r scripts/tile.py\n',
    # TMPDIR set after klayout started
    'klayout -zz -r scripts/tile.py; t=$(mktemp -d) && TMPDIR=$t true\n',
    # the second of two runs on the shared folder
    PRIVATE + 'PYTHONPATH=. klayout -zz -r scripts/other.py\n',
])
def test_shared_folder_fails(text):
    assert klayout_on_shared_tmp(text) != []


@pytest.mark.parametrize('text', ['', 'echo tile\n', 'export KLAYOUT_PATH=$PDK_ROOT/x/klayout\n'])
def test_no_klayout_run_fails(text):
    with pytest.raises(ValueError, match='starts no klayout'):
        klayout_on_shared_tmp(text)


@pytest.mark.parametrize('status', [0, 3])
def test_tile_keeps_klayout_status_and_removes_its_folder(tmp_path, status):
    """make tile with a stand-in klayout that records its TMPDIR and exits `status`."""
    bin_dir, kit, shared = tmp_path / 'bin', tmp_path / 'pdk', tmp_path / 'shared'
    for d in (bin_dir, kit / 'ihp-sg13g2', shared):
        d.mkdir(parents=True)
    seen = tmp_path / 'seen'
    fake = bin_dir / 'klayout'
    fake.write_text(f'#!/bin/sh\necho "$TMPDIR" > {seen}\ntest -d "$TMPDIR" || exit 9\nexit {status}\n')
    fake.chmod(0o755)
    env = {**os.environ, 'PATH': f"{bin_dir}:{os.environ['PATH']}", 'PDK_ROOT': str(kit),
           'TMPDIR': str(shared)}
    # ISO_CELLS empty: the recipe's own extraction of the isolbox cells needs the real kit
    out = subprocess.run(['make', '-B', 'tile', 'ISO_CELLS='], cwd=ROOT, env=env, capture_output=True,
                         text=True, timeout=60)
    assert (out.returncode == 0) == (status == 0), out.stdout + out.stderr
    folder = Path(seen.read_text().strip())
    assert folder.parent == shared and folder != shared
    assert not folder.exists()
    assert list(shared.iterdir()) == []
