import pytest

from conftest import xschem_netlist
from nunquant import spice

SHIFTED = """\
.subckt comparator vdd vss vip vin refp refn ibias clk q qb
vshift vip vip_core {shift_v}
xcore vdd vss vip_core vin refp refn ibias {clock} q qb comparator_core
.ends
"""


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    netlist = xschem_netlist("design/xschem/comparator.sch", folder, "comparator.spice")
    text = netlist.read_text().replace(".subckt comparator ", ".subckt comparator_core ")
    path = folder / "comparator_core.spice"
    path.write_text(text)
    return folder, netlist, path


def wrapped(folder, core_path, shift_v, clock="clk"):
    path = folder / f"wrapper_{shift_v}_{clock}.spice"
    path.write_text(SHIFTED.format(shift_v=shift_v, clock=clock))
    return [core_path, path]


def offset(netlists, workdir, tap=8, corner="tt"):
    figures, _ = spice.run_deck("benches/comparator_offset.sp", netlists, spice.corners()[corner], workdir, {"tap": tap})
    return figures


def test_nominal_comparator_trips_at_its_threshold(core, tmp_path):
    _, netlist, _ = core
    figures = offset([netlist], tmp_path, tap=15)
    assert figures["refp_v"] == pytest.approx(0.775)
    assert abs(figures["offset_mv"]) <= 0.5


def test_a_series_source_of_12_mv_reads_as_12_mv(core, tmp_path):
    # vip reaches the pair 12 mV low, so the trip point moves 12 mV up, with the bisection's 0.5 mV steps
    folder, _, core_path = core
    assert offset(wrapped(folder, core_path, 0.012), tmp_path / "up")["offset_mv"] == pytest.approx(12.0, abs=0.5)
    assert offset(wrapped(folder, core_path, -0.012), tmp_path / "down")["offset_mv"] == pytest.approx(-12.0, abs=0.5)


def test_a_trip_point_outside_the_range_prints_no_figure(core, tmp_path):
    folder, _, core_path = core
    assert "offset_mv" not in offset(wrapped(folder, core_path, 0.1), tmp_path / "far")


def test_a_comparator_that_never_decides_prints_no_figure(core, tmp_path):
    folder, _, core_path = core
    assert "offset_mv" not in offset(wrapped(folder, core_path, 0, clock="vss"), tmp_path / "dead")


def test_two_runs_of_one_sample_agree(core, tmp_path):
    # the gating bench carries no random source, so a rerun repeats the figure
    _, netlist, _ = core
    first = offset([netlist], tmp_path / "first", tap=1, corner="ss_cold")
    second = offset([netlist], tmp_path / "second", tap=1, corner="ss_cold")
    assert first["offset_mv"] == second["offset_mv"]
