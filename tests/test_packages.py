import importlib.metadata
import re
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import import_statements

ROOT = Path(__file__).resolve().parents[1]
CONSTRAINTS = ROOT / "constraints.txt"
PIN = re.compile(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9.+!-]+)")


class PinError(ValueError):
    pass


def canonical(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def read_pins(path):
    """name: version of every line of a constraints file; anything but name==version or a comment fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PinError(f"{path}: cannot be read ({error})")
    pins = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = PIN.fullmatch(line)
        if not match:
            raise PinError(f"{path}:{number}: not an exact pin name==version: {line!r}")
        name = canonical(match[1])
        if name in pins:
            raise PinError(f"{path}:{number}: {name} is pinned twice")
        pins[name] = match[2]
    if not pins:
        raise PinError(f"{path}: no pins")
    return pins


def requirement_name(requirement):
    return canonical(re.split(r"[<>=!~\[;\s]", requirement, maxsplit=1)[0])


def imported_distributions(folders):
    """Distributions that provide the top-level modules imported by the files under folders, outside the standard library."""
    owners = importlib.metadata.packages_distributions()
    found = {}
    for folder in folders:
        for path in sorted(folder.rglob("*.py")):
            for module, _ in import_statements(path):
                top = module.split(".")[0]
                if top in sys.stdlib_module_names or top in ("nunquant", "conftest") or top.startswith("test_"):
                    continue
                if top not in owners:
                    raise PinError(f"{path}: no installed distribution provides {top}")
                found.setdefault(top, {canonical(name) for name in owners[top]})
    return found


PINS = read_pins(CONSTRAINTS)
PROJECT = tomllib.loads((ROOT / "pyproject.toml").read_text())


def test_every_declared_dependency_is_pinned():
    declared = PROJECT["project"]["dependencies"] + PROJECT["project"]["optional-dependencies"]["test"]
    assert {requirement_name(r) for r in declared} - set(PINS) == set()


def test_every_imported_package_is_pinned():
    distributions = imported_distributions([ROOT / "src", ROOT / "tests", ROOT / "tools"])
    assert {"numpy", "scipy", "jinja2", "pytest", "klayout"} <= set(distributions)
    assert {top: names for top, names in distributions.items() if not names & set(PINS)} == {}


def test_the_installed_versions_are_the_pinned_ones():
    installed = {name: importlib.metadata.version(name) for name in PINS}
    assert {name: (version, installed[name]) for name, version in PINS.items() if installed[name] != version} == {}


def test_the_build_backend_is_pinned():
    assert all(PIN.fullmatch(requirement) for requirement in PROJECT["build-system"]["requires"])


@pytest.mark.parametrize("text, message", [
    ("numpy>=2.4\n", "not an exact pin"),
    ("numpy==2.4.6\nNumPy==2.4.5\n", "pinned twice"),
    ("# nothing\n", "no pins"),
    ("numpy==\n", "not an exact pin"),
])
def test_a_garbled_constraints_file_fails(tmp_path, text, message):
    path = tmp_path / "constraints.txt"
    path.write_text(text)
    with pytest.raises(PinError, match=message):
        read_pins(path)


def test_a_missing_constraints_file_fails(tmp_path):
    with pytest.raises(PinError, match="cannot be read"):
        read_pins(tmp_path / "none.txt")
