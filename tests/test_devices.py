import math
from pathlib import Path

import pytest

from nunquant import device_model, devices, mos, spice, tables

COLUMNS = {"corner": "text", "value": "number"}


@pytest.fixture(scope="module")
def fitted():
    return devices.load()


@pytest.fixture(scope="module")
def model(fitted):
    return fitted.mos


def table(path, lines, kit="ihp-sg13g2"):
    path.write_text("\n".join([tables.GENERATED, f"# kit: {kit}", *lines]) + "\n")
    return path


# tables

def test_table_round_trip(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text(tables.render(["corner", "value"], [{"corner": "tt", "value": 1.234567}]))
    assert tables.read(path, COLUMNS) == [{"corner": "tt", "value": 1.2346}]


@pytest.mark.parametrize("lines, message", [
    (["corner,value", "tt,abc"], "not a number"),
    (["corner,value", "tt,nan"], "not finite"),
    (["corner,value", "tt"], "1 values for 2 columns"),
    (["corner,number", "tt,1"], "columns"),
    (["corner,value"], "no rows"),
    (["corner,value", "nokit,1"], "none of"),
])
def test_garbled_table_is_refused(tmp_path, lines, message):
    with pytest.raises(tables.TableError, match=message):
        tables.read(table(tmp_path / "t.csv", lines), COLUMNS, {"corner": {"tt"}})


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.read(tmp_path / "none.csv", COLUMNS)


def test_table_without_the_generated_line_is_refused(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text("corner,value\ntt,1\n")
    with pytest.raises(tables.TableError, match="not a table written"):
        tables.read(path, COLUMNS)


def test_table_of_another_kit_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="nokit is not the project's kit"):
        tables.read(table(tmp_path / "t.csv", ["corner,value", "tt,1"], kit="nokit"), COLUMNS)


def test_table_of_a_kit_not_installed_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tables.TableError, match="not installed"):
        tables.read(table(tmp_path / "t.csv", ["corner,value", "tt,1"]), COLUMNS)


def test_model_file_of_another_kit_or_garbled_is_refused(tmp_path):
    text = devices.MODEL_FILE.read_text()
    with pytest.raises(devices.DevicesError, match="nokit"):
        devices.parse_model(text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(devices.DevicesError, match="not TOML"):
        devices.parse_model(text.replace("[[mos]]", "[[mos]", 1))
    with pytest.raises(devices.DevicesError, match="not a model"):
        devices.parse_model(text.split("\n", 1)[1])
    with pytest.raises(devices.DevicesError, match="incomplete"):
        devices.parse_model(text.replace("vdsat = [", "vdsats = [", 1))
    with pytest.raises(devices.DevicesError, match="no model"):
        devices.load(tmp_path / "none.toml")


# sweep parsing

def test_sweep_rows_from_the_simulator_columns():
    count = round(mos.VGS_MAX_V / mos.VGS_STEP_V) + 1
    values = dict(zip(mos.QUANTITIES, (2e-6, 4e-5, 2e-7, 0.4, 0.1, 1e-15, 0.5e-15, 0.5e-15, 0.2e-15, 0.1e-15,
                                       0.3e-15)))
    points = [[*values.values(), 1.9e-6]] * (count * len(mos.VDS_V))
    row = mos.rows_of("nmos", "tt", 0.5, 2.0, points)[0]
    assert row["id_ua_um"] == pytest.approx(1.0)
    assert row["gm_id"] == pytest.approx(20.0)
    assert row["cgg_ff_um"] == pytest.approx(1.0)
    assert row["cgd_ff_um"] == pytest.approx(0.35)
    assert row["cdd_ff_um"] == pytest.approx(0.45)
    assert row["ft_ghz"] == pytest.approx(4e-5 / (2 * math.pi * 2e-15) / 1e9)
    assert row["dlnid_dl_um"] == pytest.approx(math.log(0.95) / mos.DELTA_L_UM)


@pytest.mark.parametrize("text, message", [
    ("0 1 0 2\n", "values"),
    ("0 x\n", "unparsed"),
    ("", "points"),
])
def test_garbled_sweep_fails(text, message):
    with pytest.raises(mos.MosError, match=message):
        mos.parse_sweep(text, "sweep.txt")


def test_body_shift_is_read_at_a_current_between_points():
    vgs = [0.0, 0.1, 0.2]
    assert mos.vgs_at(vgs, [1e-9, 1e-8, 1e-7], 1e-8 * math.sqrt(10)) == pytest.approx(0.15)
    assert mos.vgs_at(vgs, [1e-9, 1e-8, 1e-7], 1e-6) is None


# the model against its own bounds and the kit

def test_fit_error_just_past_its_bound_fails():
    inside = device_model.FitError("nmos", "tt", "gm_id", 4.99, 5.0, "")
    past = device_model.FitError("nmos", "tt", "gm_id", -5.01, 5.0, "")
    assert inside.passes and not past.passes
    assert devices.failures([inside, past], []) == ["nmos tt gm_id -5.01 past its bound 5 at "]


def test_committed_model_meets_its_bounds_on_held_back_points(model):
    rows = [row for row in mos.read() if row["l_um"] in (0.13, 1.0)]
    errors = device_model.fit_errors(model, rows, mos.read_body())
    assert {error.quantity for error in errors} == set(device_model.BOUNDS)
    assert all(error.passes for error in errors), [error for error in errors if not error.passes]
    # the same points fail a bound set just under their worst error
    worst = max(errors, key=lambda error: abs(error.error) / error.bound)
    tight = dict(device_model.BOUNDS, **{worst.quantity: 0.99 * abs(worst.error)})
    assert any(not error.passes for error in device_model.fit_errors(model, rows, mos.read_body(), tight))


@pytest.mark.parametrize("values, sense, expected", [
    ({"tt": 1.0, "ss_cold": 3.0, "ff_hot": 2.0}, "max", ("ss_cold", 3.0)),
    ({"ss_cold": 3.0, "tt": 1.0, "ff_hot": 2.0}, "max", ("ss_cold", 3.0)),
    ({"tt": 1.0, "ss_cold": 3.0, "ff_hot": 0.5}, "min", ("ff_hot", 0.5)),
    ({"ff_hot": 0.5, "ss_cold": 3.0, "tt": 1.0}, "min", ("ff_hot", 0.5)),
])
def test_worst_corner_in_either_order(values, sense, expected):
    assert device_model.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [({"tt": float("nan")}, "max"), ({}, "max"), ({"tt": 1.0}, "most"),
                                           ({"tt": "1"}, "min")])
def test_worst_corner_refuses_garbled_values(values, sense):
    with pytest.raises(device_model.ModelError):
        device_model.worst(values, sense)


def test_slowest_corner_of_the_model(model):
    # a 10 um / 0.2 um nmos at a fixed Vgs carries least current at ss_cold
    currents = {corner: model.point("nmos", corner, 0.2, 10.0, 0.6, vgs_v=0.5).id_a for corner in mos.CORNERS}
    assert device_model.worst(currents, "min")[0] == "ss_cold"


@pytest.mark.parametrize("arguments, message", [
    ({"l_um": 0.15}, "not a characterised length"),
    ({"vds_v": 1.3}, "outside the characterised"),
    ({"w_um": 0.2}, "finger of 0.2 um"),
    ({"id_a": 1.0}, "outside the fitted"),
    ({"vsb_v": 0.95}, "vsb = 0.95 V"),
    ({"vsb_v": -0.1}, "vsb = -0.1 V"),
    ({"corner": "nokit"}, "no curves"),
])
def test_model_refuses_what_it_was_not_fitted_to(model, arguments, message):
    point = {"device": "nmos", "corner": "tt", "l_um": 0.5, "w_um": 2.0, "vds_v": 0.35, "id_a": 1e-6}
    point.update(arguments)
    with pytest.raises(device_model.ModelError, match=message):
        model.point(**point)


def test_width_for_a_current_at_a_gm_id(model):
    point = model.size("nmos", "tt", 0.5, 10e-6, 15.0, 0.6, 2.0)
    assert point.gm_id == pytest.approx(15.0, rel=1e-3)
    assert point.id_a == pytest.approx(10e-6, rel=1e-6)
    with pytest.raises(device_model.ModelError, match="gm/Id"):
        model.size("nmos", "tt", 0.5, 10e-6, 80.0, 0.6, 2.0)


def test_weak_inversion_gm_id_against_hand(model):
    # deep in weak inversion gm/Id is 1 / (n UT) with the fitted slope factor
    curve = model.curves[("nmos", "tt", 1.0, 2.0, 0.6)]
    vgs = model.vgs_for_density(curve, 10 * curve.id_range[0])
    slope = curve.current[1]
    assert curve.gm_id(vgs) == pytest.approx(1 / (slope * curve.ut), rel=0.05)


def test_model_file_round_trip(fitted):
    again = devices.parse_model(devices.model_text(fitted.mos, fitted.rppd, fitted.cmim))
    first = fitted.mos.point("pmos", "ff_hot", 0.3, 8.0, 0.5, id_a=10e-6, fingers=2, vsb_v=0.2)
    second = again.mos.point("pmos", "ff_hot", 0.3, 8.0, 0.5, id_a=10e-6, fingers=2, vsb_v=0.2)
    assert first == second


def test_a_finger_count_changes_the_capacitances_as_the_kit_does(model):
    one = model.point("nmos", "tt", 0.5, 2.0, 0.6, vgs_v=0.5)
    four = model.point("nmos", "tt", 0.5, 8.0, 0.6, vgs_v=0.5, fingers=4)
    assert four.id_a == pytest.approx(4 * one.id_a)
    assert 3.5 * one.cgg_f < four.cgg_f < 4 * one.cgg_f
    assert four.cdd_f < 3 * one.cdd_f


# checks against ngspice

def test_spot_check_of_the_comparator_input_device(model, tmp_path):
    rows = devices.spot_check(model, tmp_path)
    assert [row["quantity"] for row in rows] == ["vgs_v", "gm_s", "cgg_f"]
    assert all(row["passes"] for row in rows), rows


def test_spot_check_of_the_body_shift(model, tmp_path):
    # m1a at tap 8 and tt: its source stands about 0.37 V above the bulk
    spec = dict(devices.SPOT, corner="tt", vds_v=0.35)
    deck = tmp_path / "op.sp"
    text = mos.op_deck(spec["device"], spec["w_um"], spec["l_um"], spec["fingers"], spec["id_a"], spec["vds_v"])
    deck.write_text(text.replace("xm d g 0 0 ", "vb b 0 -0.37\nxm d g 0 b "))
    figures, _ = spice.run_deck(deck, [], mos.corner_set()["tt"], tmp_path)
    point = model.point("nmos", "tt", 1.0, 48.0, 0.35, id_a=5e-6, fingers=8, vsb_v=0.37)
    flat = model.point("nmos", "tt", 1.0, 48.0, 0.35, id_a=5e-6, fingers=8)
    assert point.vgs_v == pytest.approx(figures["vgs_v"], abs=0.005)
    assert point.vgs_v - flat.vgs_v > 0.03


def test_gate_capacitance_of_the_operating_point_against_an_ac_current(tmp_path):
    # the op figures leave the overlap out of cgg, so the table adds cgsol and cgdol; the gate's ac current sees all
    deck = tmp_path / "ac.sp"
    deck.write_text("\n".join([
        "* gate capacitance two ways", "vd d 0 0.6", "vg g 0 dc 0.6 ac 1",
        "xm d g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1", ".control", "op",
        "let cgg=@n.xm.nsg13_lv_nmos[cgg]+@n.xm.nsg13_lv_nmos[cgsol]+@n.xm.nsg13_lv_nmos[cgdol]",
        'echo "op_ff = $&cgg"', "ac lin 1 1e6 1e6", "let ac=imag(-i(vg))/(2*pi*1e6)",
        'echo "ac_ff = $&ac"', ".endc", ".end"]) + "\n")
    figures, _ = spice.run_deck(deck, [], mos.corner_set()["tt"], tmp_path)
    assert figures["op_ff"] == pytest.approx(figures["ac_ff"], rel=0.01)


def test_vgs_sigma_against_seeded_samples(model, tmp_path):
    sigma = devices.sigma_check(model, tmp_path, workers=2, seeds=tuple(range(1, 41)))
    assert sigma["samples"] == 40
    assert sigma["passes"], sigma
    # the threshold term alone lies below the samples' spread at 0.13 um
    assert sigma["pelgrom_v"] < sigma["model_v"]


# the comparator's lines

def test_a_line_past_its_margin_is_a_miss():
    assert not devices.Line("x", "tt", 1.19, 1.0, "", "").miss
    assert devices.Line("x", "tt", 1.21, 1.0, "", "").miss
    assert devices.Line("x", "tt", 0.79, 1.0, "", "").miss
    # a margin is judged against the Vds it comes from
    assert not devices.Line("m", "tt", 0.010, 0.023, "V", "", reference=0.131).miss
    assert devices.Line("m", "tt", 0.010, 0.040, "V", "", reference=0.131).miss


def test_committed_documents_name_their_generator():
    for path in (devices.DOC_FILE, devices.REPORT_FILE, devices.MODEL_FILE, *mos.TABLES.values(), mos.FINGER_TABLE,
                 mos.BODY_TABLE):
        assert f"`{devices.COMMAND}`" in Path(path).read_text().splitlines()[0], path


# the command

def test_command_writes_nothing_past_a_bound(tmp_path, monkeypatch):
    before = {path: path.read_text() for path in (devices.MODEL_FILE, devices.DOC_FILE, devices.REPORT_FILE)}
    past = device_model.FitError("pmos", "ss_cold", "cgd", -10.01, 10.0, "l 2 um")
    monkeypatch.setattr(devices, "fit_all", lambda folder: ("", None, [past], []))
    assert devices.main(["--refit", "--work", str(tmp_path)]) == 2
    assert {path: path.read_text() for path in before} == before


def test_refit_without_netlist_or_tables_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert devices.main(["--refit", "--work", str(tmp_path / "work")]) == 2
    assert "no netlist of the comparator" in capsys.readouterr().err
    (tmp_path / devices.COMPARATOR).parent.mkdir(parents=True)
    (tmp_path / devices.COMPARATOR).write_text(".subckt comparator\n.ends\n")
    assert devices.main(["--refit", "--work", str(tmp_path / "work")]) == 2
    assert "no table to fit" in capsys.readouterr().err
    assert not (tmp_path / "design").exists() and not (tmp_path / "doc").exists()


def test_switch_on_resistance_at_mid_scale_and_ss_cold(model, tmp_path):
    # the S/H's nmos switch with its gate at vdd and both ends near 0.6 V, 20 mV apart
    deck = tmp_path / "switch.sp"
    deck.write_text("\n".join([
        "* switch on-resistance", "vg g 0 1.14", "vs s 0 0.6", "vd d 0 0.62",
        "xm d g s 0 sg13_lv_nmos w=4u l=0.13u ng=1", ".control", "op",
        "let ron=0.02/abs(@n.xm.nsg13_lv_nmos[ids])", 'echo "ron_ohm = $&ron"', ".endc", ".end"]) + "\n")
    figures, _ = spice.run_deck(deck, [], mos.corner_set()["ss_cold"], tmp_path)
    resistance = model.on_resistance("nmos", "ss_cold", 0.13, 4.0, 0.54, vsb_v=0.6)
    assert resistance == pytest.approx(figures["ron_ohm"], rel=0.1)


def body_text(cap_at_06):
    """wrdata text of a device whose threshold rises by 0.1 V per volt of vsb, its current capped at vds 0.6 V."""
    count = round(mos.VGS_MAX_V / mos.BODY_STEP_V) + 1
    lines = []
    for vds in mos.VDS_V:
        for vsb in (0.0, *mos.VSB_V):
            for index in range(count):
                vgs = index * mos.BODY_STEP_V
                current = 1e-12 * math.exp((vgs - 0.1 * vsb) / 0.05)
                if vds == 0.6:
                    current = min(current, cap_at_06)
                lines.append(f" {vgs:.6e} {current:.9e}")
    return "\n".join(lines)


def test_body_rows_read_the_shift_of_an_exponential_device():
    rows = mos.body_rows("nmos", "tt", 1.0, 2.0, body_text(1e-6), "body.txt")
    assert {row["vds_v"] for row in rows} == set(mos.VDS_V)
    assert all(row["dvgs_v"] == pytest.approx(0.1 * row["vsb_v"], abs=1e-6) for row in rows)
    # 1 uA in 2 um reaches 0.01 and 0.1 uA/um but no higher density
    assert {row["density_ua_um"] for row in rows if row["vds_v"] == 0.6} == {0.01, 0.1}
    with pytest.raises(mos.MosError, match="no density"):
        mos.body_rows("nmos", "tt", 1.0, 2.0, body_text(1e-9), "body.txt")


def test_spot_check_bounds_just_past_and_inside():
    measured = {"vgs_v": 0.300, "gm_s": 100e-6, "cgg_f": 100e-15}
    inside = devices.judged({"vgs_v": 0.3099, "gm_s": 109.9e-6, "cgg_f": 90.1e-15}, measured)
    past = devices.judged({"vgs_v": 0.2899, "gm_s": 110.1e-6, "cgg_f": 89.9e-15}, measured)
    assert all(row["passes"] for row in inside)
    assert not any(row["passes"] for row in past)
    assert devices.sigma_agrees(1.249, 1.0) and devices.sigma_agrees(0.751, 1.0)
    assert not devices.sigma_agrees(1.251, 1.0) and not devices.sigma_agrees(0.749, 1.0)
