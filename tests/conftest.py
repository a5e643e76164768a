from pathlib import Path

import pytest

from nunquant import netlist

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def xschem_netlist(schematic, out_dir, name, library=None):
    """Netlist one schematic as the Makefile does; a missing xschem fails the calling test."""
    try:
        return netlist.xschem(schematic, out_dir, name, library)
    except netlist.NetlistError as error:
        pytest.fail(str(error))
