import pytest

from nunquant import sim


def test_parameters_are_name_equals_values():
    assert sim.parse_params(["tap=1,8,15", "vcm=0.6"]) == {"tap": ["1", "8", "15"], "vcm": ["0.6"]}


@pytest.mark.parametrize("item", ["tap", "=1", "tap="])
def test_a_garbled_parameter_is_refused(item):
    with pytest.raises(ValueError, match="NAME=VALUE"):
        sim.parse_params([item])


def test_unknown_corner_and_missing_deck_are_refused(capsys):
    with pytest.raises(SystemExit):
        sim.main(["benches/comparator_op.sp", "--corner", "nokit_corner"])
    assert sim.main(["benches/nonesuch.sp", "--corner", "tt"]) == 2
    assert "no deck" in capsys.readouterr().err
