import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from nunquant import draw, topology

EXTRACTED = Path("build/extracted/comparator.spice")
INSTANCE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")


def fingers(text):
    """Extracted instances grouped by kind, gate and the pair of channel nets."""
    groups = defaultdict(list)
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if not match:
            continue
        drain, gate, source, _, model, rest = match.groups()
        values = dict(field.split("=", 1) for field in rest.split() if "=" in field)
        width = float(values["w"].rstrip("u"))
        length = float(values["l"].rstrip("u"))
        groups[(model, gate, frozenset((drain, source)))].append((width, length))
    return groups


def test_grouping_reads_widths_and_lengths():
    text = ("X0 a g b vss sg13_lv_nmos ad=1p w=6u l=1u pre_layout=0\n"
            "X1 b g a vss sg13_lv_nmos ad=1p w=6u l=1u pre_layout=0\n"
            "C0 a b 1f\n")
    assert fingers(text) == {("sg13_lv_nmos", "g", frozenset(("a", "b"))): [(6.0, 1.0), (6.0, 1.0)]}


@pytest.fixture(scope="module")
def extracted():
    # the layout and the netlist come from make; the extraction is signoff's, as the cell's benches use it
    for built in ("build/gds/comparator.gds", "build/netlist/comparator.spice"):
        if not Path(built).is_file():
            pytest.fail(f"{built} is missing; run make netlists layouts first")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    subprocess.run(["signoff", "extract", "signoff/backend.toml", "comparator"], check=True, capture_output=True)
    return EXTRACTED.read_text()


def finger_problems(text, sizes):
    groups = fingers(text)
    problems = []
    for device in topology.COMPARATOR:
        key = (f"sg13_lv_{device.kind}", device.gate, frozenset((device.drain, device.source)))
        drawn = groups.get(key, [])
        size = sizes[device.name]
        if len(drawn) != size["ng"]:
            problems.append(f"{device.name}: {len(drawn)} fingers drawn, {size['ng']} in the sizing")
        elif abs(sum(width for width, _ in drawn) - size["w"]) > 0.01 * size["w"]:
            problems.append(f"{device.name}: width {sum(width for width, _ in drawn)} against {size['w']}")
        elif any(abs(length - size["l"]) > 1e-6 for _, length in drawn):
            problems.append(f"{device.name}: length differs from {size['l']}")
    return problems


def test_every_device_is_drawn_with_its_fingers(extracted):
    # the kit's netgen set-up drops ng, so LVS does not compare finger counts
    assert finger_problems(extracted, draw.load_sizing("design/sizing.json", "comparator")) == []


def test_a_missing_finger_is_found(extracted):
    lines = extracted.splitlines()
    dropped = next(index for index, line in enumerate(lines) if re.match(r"^X\S* \S+ ibias vss vss sg13_lv_nmos", line)
                   or re.match(r"^X\S* vss ibias \S+ vss sg13_lv_nmos", line))
    text = "\n".join(lines[:dropped] + lines[dropped + 1:])
    sizes = draw.load_sizing("design/sizing.json", "comparator")
    assert any("fingers drawn" in problem for problem in finger_problems(text, sizes))
