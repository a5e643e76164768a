import shutil
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from nunquant.layout import comparator
from nunquant.topology import COMPARATOR_PORTS

ROOT = Path(__file__).resolve().parents[1]

# fifteen comparators at this size leave 3750 um2 of the 15000 um2 for the ladder, clock buffer and S/H
AREA_LIMIT = 750.0

METALS = {8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4"}
TEXT = 25


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    folder = tmp_path_factory.mktemp("comparator")
    gds = comparator.build(ROOT, output=folder / "comparator.gds", work=folder / "magic")
    result = db.Layout()
    result.read(str(gds))
    return result


def test_top_cell(layout):
    tops = [cell.name for cell in layout.top_cells()]
    assert tops == ["comparator"]


def test_one_label_per_port_on_metal(layout):
    top = layout.cell("comparator")
    found = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS or info.datatype != TEXT:
            continue
        metal = layout.layer(info.layer, 0)
        shapes = db.Region(top.begin_shapes_rec(metal))
        for shape in top.shapes(index).each():
            assert shape.is_text()
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (probe & shapes).is_empty(), f"{shape.text.string} is not on {METALS[info.layer]}"
            found[shape.text.string] += 1
    assert found == Counter(COMPARATOR_PORTS)


def test_bounding_box(layout):
    box = layout.cell("comparator").dbbox()
    assert box.width() * box.height() < AREA_LIMIT


def test_bad_sizing_is_refused_before_drawing(tmp_path, capsys):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "sizing.json").write_text('{"comparator": {"devices": {"mb": {"w": 8, "l": 1, "ng": 2}}}}')
    assert comparator.main([str(tmp_path)]) == 2
    assert "lacks sizes" in capsys.readouterr().err
    assert not (tmp_path / "build" / "gds").exists()
