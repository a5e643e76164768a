import pytest

from conftest import xschem_netlist
from nunquant import headroom, spice


def figures(a_vds, a_vdsat, b_vds=0.5, b_vdsat=0.15):
    return {"tail_a_vds": a_vds, "tail_a_vdsat": a_vdsat, "tail_b_vds": b_vds, "tail_b_vdsat": b_vdsat}


def test_just_under_the_limit_fails_and_the_limit_passes():
    rows, least = headroom.margins({("tt", 8, 0.6): figures(0.2499, 0.15)})
    assert least["device"] == "mta" and least["margin_mv"] == pytest.approx(99.9)
    assert not headroom.passes(least)
    # 100 mV apart as printed, a little less in binary
    rows, least = headroom.margins({("tt", 8, 0.6): figures(0.258192, 0.158192)})
    assert least["margin_mv"] == headroom.MARGIN_MV and headroom.passes(least)
    assert all(headroom.passes(row) for row in rows)


def test_the_smaller_margin_is_picked_in_either_order():
    low, high = figures(0.3, 0.2), figures(0.4, 0.2)
    for runs in ({("ss_cold", 1, 0.57): low, ("tt", 1, 0.57): high},
                 {("tt", 1, 0.57): high, ("ss_cold", 1, 0.57): low}):
        _, least = headroom.margins(runs)
        assert (least["corner"], least["device"], least["margin_mv"]) == ("ss_cold", "mta", pytest.approx(100.0))
    for a, b in ((0.31, 0.32), (0.32, 0.31)):
        _, least = headroom.margins({("tt", 8, 0.6): figures(a, 0.15, b, 0.15)})
        assert least["margin_mv"] == pytest.approx(160.0)
        assert least["device"] == ("mta" if a < b else "mtb")


def test_missing_or_garbled_figures_fail():
    lacking = figures(0.3, 0.15)
    del lacking["tail_b_vdsat"]
    with pytest.raises(headroom.HeadroomError, match="no figure tail_b_vdsat for mtb"):
        headroom.margins({("tt", 8, 0.6): lacking})
    with pytest.raises(headroom.HeadroomError, match="tail_a_vdsat .* not a finite number"):
        headroom.margins({("tt", 8, 0.6): figures(0.3, float("nan"))})
    with pytest.raises(headroom.HeadroomError, match="unparsed figure line: 'tail_a_vds = 0.1.2'"):
        headroom.read_figures("tail_a_vds = 0.1.2\ntail_b_vds = 0.3\n", "run")
    log = "tail_a_vds = 0.3\ntail_a_vdsat = 0.1\ntail_b_vds = 0.3\n"
    with pytest.raises(headroom.HeadroomError, match="run: no figure tail_b_vdsat"):
        headroom.read_figures(log, "run")
    with pytest.raises(headroom.HeadroomError, match="no runs"):
        headroom.margins({})


def test_missing_netlist_is_an_error(tmp_path, capsys):
    assert headroom.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "tt", "--work", str(tmp_path)]) == 2
    assert "no netlist" in capsys.readouterr().err
    assert headroom.main(["--corner", "nokit_corner", "--work", str(tmp_path)]) == 2
    assert "unknown corner nokit_corner" in capsys.readouterr().err


def test_tail_headroom_at_typical_matches_a_hand_calculation(tmp_path):
    netlist = xschem_netlist("design/xschem/comparator.sch", tmp_path / "netlist", "comparator.spice")
    found = headroom.run(netlist, spice.corners()["tt"], tmp_path / "run", 8, 0.6)
    # by hand: each input device (48 um / 1 um) carries 5 uA, inversion coefficient about 0.2, so its gate
    # sits some 40 mV below a threshold of about 0.27 V (1 um channel, 0.35 V source to bulk); vgs 0.2 to
    # 0.3 V puts the tail drain at 0.6 V - vgs, 0.3 to 0.4 V
    for name in ("tail_a_vds", "tail_b_vds"):
        assert 0.30 < found[name] < 0.40
    # by hand: the tail (8 um / 1 um, 10 uA) is in moderate inversion, inversion coefficient below 3, and
    # 2 n Ut sqrt(IC + 0.25) + 3 Ut with n = 1.3 and Ut = 25.9 mV runs from 0.11 V at IC = 0 to 0.20 V at IC = 3
    for name in ("tail_a_vdsat", "tail_b_vdsat"):
        assert 0.10 < found[name] < 0.20


@pytest.mark.xfail(reason="listed miss: the tail of the pair at 0.395 V sits 2.2 mV below its Vdsat at ss_cold, "
                          "tap 1 (and 15), vcm 0.57 V, and 58.6 mV above it at tt", strict=True)
def test_every_tail_keeps_100_mv_above_vdsat(tmp_path):
    netlist = xschem_netlist("design/xschem/comparator.sch", tmp_path / "netlist", "comparator.spice")
    runs = headroom.simulate(netlist, list(spice.corners().values()), tmp_path / "runs")
    _, least = headroom.margins(runs)
    assert headroom.passes(least)
