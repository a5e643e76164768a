import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def xschem_netlist(schematic, out_dir, name, library=None):
    """Netlist one schematic as the Makefile does; a missing xschem fails the calling test."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    home = Path(os.environ.get("HOME", "/tmp"))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc),
                    "--tcl", "set top_is_subckt 1; set undo_type memory"
                    + (f"; append XSCHEM_LIBRARY_PATH :{Path(library).resolve()}" if library else ""),
                    "-o", str(Path(out_dir).resolve()), "-N", name, str(schematic)],
                   check=True, capture_output=True)
    return Path(out_dir) / name
