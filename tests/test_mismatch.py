import pytest

from conftest import xschem_netlist
from nunquant import mismatch, spice, topology

DEVICES = {device.name: device for device in topology.COMPARATOR}


def test_pelgrom_coefficients_come_from_the_kit():
    assert mismatch.pelgrom() == {"nmos": pytest.approx(0.0039), "pmos": pytest.approx(0.0022)}


def test_missing_or_garbled_mismatch_library_fails(tmp_path):
    with pytest.raises(mismatch.BudgetError, match="no mismatch library"):
        mismatch.pelgrom(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_pmos_delvto_mm =\n")
    with pytest.raises(mismatch.BudgetError, match="pmos"):
        mismatch.pelgrom(garbled)


def test_sigma_follows_the_gate_area():
    coefficients = {"nmos": 0.0039, "pmos": 0.0022}
    assert mismatch.sigma_vt(DEVICES["m1a"], {"w": 48, "l": 1}, coefficients) == pytest.approx(0.0039 / 48 ** 0.5)
    assert mismatch.sigma_vt(DEVICES["mlp"], {"w": 8, "l": 0.3}, coefficients) == pytest.approx(0.0022 / 2.4 ** 0.5)


def test_shift_touches_one_device_with_the_sign_of_its_kind():
    text = ("XMmi1 x1 op tl vss sg13_lv_nmos w=16u l=0.2u ng=4 m=1\n"
            "XMmi2 x2 on tl vss sg13_lv_nmos w=16u l=0.2u ng=4 m=1\n"
            "XMmlp on on vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2 m=1\n.ends\n")
    shifted = mismatch.shift_threshold(text, DEVICES["mi1"], 0.002)
    assert "XMmi1 x1 shift_mi1 tl" in shifted and "XMmi2 x2 on tl" in shifted
    assert "vshift_mi1 op shift_mi1 0.002\n.ends" in shifted
    assert "vshift_mlp on shift_mlp -0.002" in mismatch.shift_threshold(text, DEVICES["mlp"], 0.002)
    with pytest.raises(mismatch.BudgetError, match="found 0 times"):
        mismatch.shift_threshold(text, DEVICES["mn1"], 0.002)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return xschem_netlist("design/xschem/comparator.sch", tmp_path_factory.mktemp("netlist"), "comparator.spice")


@pytest.mark.parametrize("name, sign", [("m1a", 1), ("m2a", -1), ("m1b", -1), ("m2b", 1)])
def test_an_input_device_threshold_reaches_the_input_whole(netlist, tmp_path, name, sign):
    # by hand: both pairs balance at the threshold, so a pair's offset adds to vip - vin one for one
    shifted = tmp_path / "shifted.spice"
    shifted.write_text(mismatch.shift_threshold(netlist.read_text(), DEVICES[name], 0.008))
    moved = mismatch.offset(shifted, spice.corners()["tt"], tmp_path / "run", tap=8)
    assert moved == pytest.approx(sign * 8.0, abs=0.75)
