from pathlib import Path

import pytest

from nunquant import benches


def test_committed_decks_of_the_averaging_cell_are_those_written_from_the_comparator_decks():
    instance, decks = benches.CELLS["comparator_averaging"]
    assert len(decks) == 6
    for deck in decks:
        source = f"benches/comparator_{deck}.sp"
        written = benches.derive(Path(source).read_text(), source, instance)
        assert written == Path(f"benches/comparator_averaging_{deck}.sp").read_text()


def test_the_derived_deck_instantiates_the_cell_and_drops_the_bias_source():
    text = benches.derive(Path("benches/comparator_power.sp").read_text(), "benches/comparator_power.sp",
                          "xdut vdd vss vip vin refp refn clk q qb comparator_averaging")
    assert "comparator_averaging\n" in text
    assert "ibias" not in text.replace("ibias source", "")
    assert ".param bias" not in text
    assert text.splitlines()[0].endswith("(written by nunquant benches from benches/comparator_power.sp)")


@pytest.mark.parametrize("text, message", [
    ("no title\nxdut vdd vss vip vin refp refn ibias clk q qb comparator\n.end\n", "title"),
    ("* title\nv1 a 0 1\n.end\n", "exactly once"),
    ("* title\n" + 2 * "xdut vdd vss vip vin refp refn ibias clk q qb comparator\n" + ".end\n", "exactly once"),
    ("* title\nxdut vdd vss vip vin refp refn ibias clk q qb comparator\n.end\n", "bias source"),
])
def test_a_deck_that_cannot_be_derived_is_refused(text, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.derive(text, "deck.sp", "xdut vdd vss vip vin refp refn clk q qb comparator_averaging")


def test_a_missing_deck_fails_and_writes_nothing(tmp_path):
    (tmp_path / "comparator_decision.sp").write_text(Path("benches/comparator_decision.sp").read_text())
    with pytest.raises(benches.BenchError, match="no deck"):
        benches.write("comparator_averaging", tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["comparator_decision.sp"]
