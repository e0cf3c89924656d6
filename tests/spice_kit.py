"""What the bench tests share: ngspice and the kit's models, found or failed on.

A missing ngspice, PDK_ROOT or kit .spiceinit fails the test, never skips it."""
import os
import shutil
from pathlib import Path

import pytest


def ngspice_and_kit(what="the bench"):
    """(ngspice executable, the kit's .spiceinit path); fails the test if either is missing."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail(f"ngspice is not on PATH: {what} cannot be run")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set: the kit's models cannot be found")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"the kit's .spiceinit is missing under PDK_ROOT ({spiceinit})")
    return exe, spiceinit


def spice_folder(folder, what="the bench"):
    """Make `folder` a run folder as signoff's: the kit's .spiceinit with one thread.
    Returns the ngspice executable."""
    exe, spiceinit = ngspice_and_kit(what)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    return exe
