import ast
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


def import_statements(path):
    """(module, names) of every import in a file, function bodies included; names is empty for a plain import.

    A relative import or a file that does not parse fails.
    """
    found = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            found += [(alias.name, ()) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise ValueError(f"{path}: relative import of {node.module or '.'}")
            found.append((node.module, tuple(alias.name for alias in node.names)))
    return found
