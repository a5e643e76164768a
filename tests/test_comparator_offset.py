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


def offset(netlists, workdir, tap=8, corner="tt", seed=None, **params):
    figures, _ = spice.run_deck("benches/comparator_offset.sp", netlists, spice.corners()[corner], workdir,
                                {"tap": tap, **params}, seed=seed)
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


def test_one_mismatch_sample_repeats(core, tmp_path):
    # the gating benches carry no noise source, so one seed gives one figure however often it runs
    _, netlist, _ = core
    runs = [offset([netlist], tmp_path / name, tap=1, seed=7) for name in ("first", "second")]
    other = offset([netlist], tmp_path / "other", tap=1, seed=8)
    assert runs[0]["offset_mv"] == runs[1]["offset_mv"]
    assert other["offset_mv"] != runs[0]["offset_mv"]


def test_the_common_mode_shift_of_the_threshold_follows_the_tail_currents(core, tmp_path):
    # by hand: with the taps held and the input 30 mV low, gm_a (c + e/2) + gm_b (-c + e/2) = 0 gives
    # e = 2 c (gm_b - gm_a) / (gm_a + gm_b), and in weak inversion gm follows the tail current
    _, netlist, _ = core
    op, _ = spice.run_deck("benches/comparator_op.sp", [netlist], spice.corners()["ss_cold"], tmp_path / "op", {"tap": 1})
    low, high = op["tail_a_ua"], op["tail_b_ua"]
    expected = 2 * -30.0 * (high - low) / (high + low)
    figures = offset([netlist], tmp_path / "shift", tap=1, corner="ss_cold", vcm=0.57, ladder=0.6)
    assert figures["refp_v"] == pytest.approx(0.425)
    assert figures["offset_mv"] == pytest.approx(expected, rel=0.3)
