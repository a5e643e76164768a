from pathlib import Path

import pytest

from conftest import import_statements

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"


def module_names(source):
    names = {}
    for path in sorted(source.rglob("*.py")):
        parts = path.relative_to(source).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[".".join(parts)] = path
    return names


def imported(path, modules):
    """Modules of the tree that a file imports anywhere, function bodies included."""
    found = set()
    for module, names in import_statements(path):
        if not names and module in modules:
            found.add(module)
        for name in names:
            if f"{module}.{name}" in modules:
                found.add(f"{module}.{name}")
            elif module in modules:
                found.add(module)
    return found


def import_circle(source):
    """One circle of imports among the modules under source as a list of names, or None."""
    modules = module_names(source)
    edges = {name: sorted(imported(path, modules) - {name}) for name, path in modules.items()}
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in edges[name]:
            if state.get(target) == "open":
                return trail[trail.index(target):] + [name, target] if target in trail else [name, target]
            if target not in state:
                circle = visit(target, trail + [name])
                if circle:
                    return circle
        state[name] = "done"
        return None

    for name in sorted(modules):
        if name not in state:
            circle = visit(name, [])
            if circle:
                return circle
    return None


def test_no_module_of_the_package_imports_one_that_imports_it_back():
    assert import_circle(SOURCE) is None


def write_tree(root, files):
    for name, text in files.items():
        path = root / "pkg" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_a_circle_through_a_function_body_is_found_in_either_order(tmp_path, first, second):
    root = write_tree(tmp_path, {
        "__init__.py": "",
        f"{first}.py": f"from pkg import {second}\n",
        f"{second}.py": f"def run():\n    from pkg import {first}\n",
    })
    circle = import_circle(root)
    assert circle is not None and set(circle) == {f"pkg.{first}", f"pkg.{second}"}


def test_a_one_way_chain_has_no_circle(tmp_path):
    root = write_tree(tmp_path, {
        "__init__.py": "",
        "low.py": "import math\n",
        "middle.py": "from pkg import low\n",
        "top.py": "from pkg import low, middle\nimport pkg.middle\n",
    })
    assert import_circle(root) is None


def test_a_garbled_module_fails(tmp_path):
    root = write_tree(tmp_path, {"__init__.py": "", "broken.py": "def (:\n"})
    with pytest.raises(SyntaxError):
        import_circle(root)
