import re
from pathlib import Path

import pytest

from nunquant import spice


def test_figures_are_read_from_name_equals_number_lines():
    text = "Note: run\noffset_mv = -1.25\n  qend  =  4.8e-08\nNo. of Data Rows : 472\n"
    assert spice.parse_figures(text) == {"offset_mv": -1.25, "qend": 4.8e-08}


def test_a_garbled_figure_line_is_an_error():
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.parse_figures("offset_mv = 1.2.3\n")
    with pytest.raises(spice.SimulationError, match="finite"):
        spice.parse_figures("offset_mv = nan\n")


def test_corners_come_from_the_locked_limits():
    found = spice.corners()
    assert set(found) == {"tt", "ss_cold", "ff_hot"}
    assert (found["ss_cold"].process, found["ss_cold"].vdd, found["ss_cold"].temp) == ("ss", 1.14, -40.0)
    assert found["ff_hot"].res == "bcs"


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="no limits"):
        spice.corners(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[[corner]\nname=")
    with pytest.raises(spice.SimulationError, match="not TOML"):
        spice.corners(bad)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(spice.SimulationError, match="incomplete"):
        spice.corners(partial)


def test_compose_sets_parameters_after_the_deck_defaults():
    text = spice.compose("* title\n.param tap=8\nv1 a 0 1\n.end\n", [], spice.corners()["tt"], {"tap": 15})
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines.index(".param tap=8") < len(lines) - 1 - lines[::-1].index(".param tap=15")
    assert lines[-1] == ".end"
    assert any("mos_tt" in line for line in lines)


def test_compose_refuses_a_deck_without_title_or_end():
    with pytest.raises(spice.SimulationError, match="title"):
        spice.compose("v1 a 0 1\n.end\n", [], spice.corners()["tt"])
    with pytest.raises(spice.SimulationError, match=".end"):
        spice.compose("* title\nv1 a 0 1\n", [], spice.corners()["tt"])


def test_a_missing_deck_or_netlist_fails(tmp_path):
    corner = spice.corners()["tt"]
    with pytest.raises(spice.SimulationError, match="no deck"):
        spice.run_deck(tmp_path / "none.sp", [], corner, tmp_path)
    with pytest.raises(spice.SimulationError, match="no netlist"):
        spice.run_deck("benches/comparator_offset.sp", [tmp_path / "none.spice"], corner, tmp_path)


def test_an_ngspice_error_fails_the_run(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\nr1 a 0 nosuchmodel_value\n.op\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run_deck(deck, [], spice.corners()["tt"], tmp_path / "run")


SAMPLE_DECK = """\
* one device's threshold before and after a reset
vg g 0 0.6
vd d 0 0.6
xm d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.control
op
let before=@n.xm.nsg13_lv_nmos[vth]
echo "before = $&before"
reset
op
let after=@n.xm.nsg13_lv_nmos[vth]
echo "after = $&after"
.endc
.end
"""


def test_a_seed_holds_one_sample_across_resets(tmp_path):
    deck = tmp_path / "sample.sp"
    deck.write_text(SAMPLE_DECK)
    corner = spice.corners()["tt"]
    first, _ = spice.run_deck(deck, [], corner, tmp_path / "first", seed=5)
    again, _ = spice.run_deck(deck, [], corner, tmp_path / "again", seed=5)
    other, _ = spice.run_deck(deck, [], corner, tmp_path / "other", seed=6)
    plain, _ = spice.run_deck(deck, [], corner, tmp_path / "plain")
    assert first["before"] == first["after"] == again["before"]
    assert other["before"] != first["before"]
    assert plain["before"] not in (first["before"], other["before"])


@pytest.mark.parametrize("seed", [0, -3, 1.5, "7", True])
def test_a_bad_seed_is_refused(tmp_path, seed):
    with pytest.raises(spice.SimulationError, match="seed"):
        spice.run_deck("benches/comparator_offset.sp", [], spice.corners()["tt"], tmp_path, seed=seed)


def test_a_seed_needs_a_control_block(tmp_path):
    with pytest.raises(spice.SimulationError, match=".control"):
        spice.compose("* title\nv1 a 0 1\n.op\n.end\n", [], spice.corners()["tt"], seed=3)


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
def test_a_sample_draws_resistor_and_capacitor_mismatch_from_sections_of_the_kit(name):
    corner = spice.corners()[name]
    plain = spice.header(corner).splitlines()
    sample = spice.header(corner, seed=3).splitlines()
    assert not any("_mismatch" in line for line in plain)
    drawn = [line.split() for line in sample if line.startswith(".lib")]
    assert {Path(path).name: section for _, path, section in drawn} == {
        "cornerMOSlv.lib": f"mos_{corner.process}_mismatch",
        "cornerRES.lib": f"res_{corner.res}_mismatch",
        "cornerCAP.lib": f"cap_{corner.cap}_mismatch"}
    for _, path, section in drawn:
        assert re.search(rf"^\.lib {section}\s*$", Path(path).read_text(), re.IGNORECASE | re.MULTILINE)
