from itertools import product

import pytest

from nunquant import passives, tables

RPPD_PARAMETERS = {"w_min_um": 0.5, "w_max_um": 4.0, "l_min_um": 2.0, "l_max_um": 20.0,
                   "temp_min_c": -40.0, "temp_max_c": 125.0}
TYPICAL = {"sheet_ohm": 260.0, "width_bias_um": 0.012, "end_ohm_um": 70.0, "tc1": 1.7e-4, "tc2": 4e-7, "end_tc1": -9.5e-4}


def rppd_model(**sections):
    return passives.RppdModel.from_parameters({**RPPD_PARAMETERS, **sections})


def synthetic_rows(model):
    """Rows of the rppd grid as the model gives them."""
    return [{"section": section, "temp_c": temp, "w_um": w, "l_um": l,
             "r_ohm": model.resistance(w, l, section, temp)}
            for section, temp, w, l in product(model.sections, passives.TEMPERATURES,
                                               passives.RPPD_WIDTHS, passives.RPPD_LENGTHS)]


def moved(rows, shifts):
    """Rows with the model's error at some held-out points set to the given percentages."""
    rows = [dict(row) for row in rows]
    for row in rows:
        key = (row["section"], row["temp_c"], row["w_um"], row["l_um"])
        if key in shifts:
            row["r_ohm"] /= 1 + shifts[key] / 100
    return rows


# committed tables

def test_spot_check_against_fresh_runs(tmp_path):
    resistor = passives.fit_rppd(passives.read_rppd())
    capacitor = passives.fit_cmim(passives.read_cmim())
    [resistance] = passives.measure_rppd([(1.0, 7.1)], "wcs", -40.0, tmp_path / "rppd")
    [capacitance] = passives.measure_cmim([(7.3, 13.6)], "bcs", 85.0, tmp_path / "cmim")
    assert resistor.resistance(1.0, 7.1, "wcs", -40.0) == pytest.approx(resistance, rel=passives.BOUNDS["resistance"] / 100)
    assert capacitor.capacitance(7.3, 13.6, "bcs", 85.0) == pytest.approx(capacitance, rel=passives.BOUNDS["capacitance"] / 100)


def test_fits_against_kit_parameters():
    resistor = passives.fit_rppd(passives.read_rppd())
    capacitor = passives.fit_cmim(passives.read_cmim())
    for section in passives.SECTIONS:
        sheet = passives.kit_parameter("cornerRES.lib", f"res_{section}", "rsh_rppd")
        assert resistor.sheet(section, 27.0) == pytest.approx(sheet, rel=0.01)
        # the subcircuit hands the model its sides in um as if they were metres, so cap_carea is in F/um2
        area = 1e15 * passives.kit_parameter("cornerCAP.lib", f"cap_{section}", "cap_carea")
        assert capacitor.per_area(section) == pytest.approx(area, rel=0.01)
    assert resistor.spread()["sheet"] == pytest.approx({"wcs": 1.1, "bcs": 0.9}, rel=1e-3)
    assert capacitor.spread()["per_area"] == pytest.approx({"wcs": 1.1, "bcs": 0.9}, rel=1e-3)


def test_committed_tables_fit_within_bounds():
    for read, fit in ((passives.read_rppd, passives.fit_rppd), (passives.read_cmim, passives.fit_cmim)):
        rows = read()
        errors = passives.fit_errors(fit(rows), rows)
        assert len(errors) == len(passives.SECTIONS)
        passives.check_errors(errors)


# bounds and worst cases

@pytest.mark.parametrize("factor, fails", [(1.01, True), (0.99, False)])
def test_error_at_the_bound(factor, fails):
    point = ("typ", 27.0, 0.5, 5.0)
    shift = factor * passives.BOUNDS["resistance"]
    rows = moved(synthetic_rows(rppd_model(typ=TYPICAL)), {point: shift})
    points = [(row["section"], row["temp_c"], row["w_um"], row["l_um"]) for row in rows]
    assert dict(zip(points, passives.held_out(rows)))[point]
    errors = passives.fit_errors(passives.fit_rppd(rows), rows)
    assert errors[0]["error_pct"] == pytest.approx(shift, rel=1e-4)
    assert errors[0]["where"] == "typ, w 0.5 um, l 5 um, 27 C"
    if fails:
        with pytest.raises(passives.PassiveError, match="past its 0.05 % bound"):
            passives.check_errors(errors)
    else:
        passives.check_errors(errors)


@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02)])
def test_worst_error_is_the_largest_either_sign(first, second):
    rows = moved(synthetic_rows(rppd_model(typ=TYPICAL)), {("typ", 27.0, 0.5, 5.0): first, ("typ", -40.0, 4.0, 2.0): second})
    [error] = passives.fit_errors(passives.fit_rppd(rows), rows)
    worst = "typ, w 0.5 um, l 5 um, 27 C" if abs(first) > abs(second) else "typ, w 4 um, l 2 um, -40 C"
    assert error["where"] == worst
    assert error["error_pct"] == pytest.approx(-0.03, rel=1e-4)


@pytest.mark.parametrize("high, low", [("wcs", "bcs"), ("bcs", "wcs")])
def test_extremes_pick_section_and_temperature(high, low):
    plain = {"width_bias_um": 0.0, "end_ohm_um": 0.0, "tc1": 1e-4, "tc2": 0.0, "end_tc1": 0.0}
    model = rppd_model(**{high: {**plain, "sheet_ohm": 286.0}, low: {**plain, "sheet_ohm": 234.0}})
    found = model.extremes(1.0, 10.0)
    assert (found["largest"]["section"], found["largest"]["temp_c"]) == (high, 125.0)
    assert (found["least"]["section"], found["least"]["temp_c"]) == (low, -40.0)


def test_extremes_find_a_turning_point():
    model = rppd_model(typ={"sheet_ohm": 260.0, "width_bias_um": 0.0, "end_ohm_um": 0.0, "tc1": 0.0, "tc2": 1e-6, "end_tc1": 0.0})
    found = model.extremes(1.0, 10.0)
    assert found["least"]["temp_c"] == pytest.approx(27.0)
    assert found["least"]["value"] == pytest.approx(2600.0)
    assert found["largest"]["temp_c"] == 125.0


def test_parameters_round_trip():
    model = rppd_model(typ=TYPICAL)
    parameters = model.parameters()
    assert passives.RppdModel.from_parameters(parameters).parameters() == parameters
    with pytest.raises(passives.PassiveError, match="needs exactly"):
        rppd_model(typ={key: value for key, value in TYPICAL.items() if key != "end_tc1"})
    with pytest.raises(passives.PassiveError, match="no temp_max_c"):
        passives.RppdModel.from_parameters({key: value for key, value in parameters.items() if key != "temp_max_c"})


# refusals

@pytest.mark.parametrize("call, message", [
    (lambda model: model.resistance(1.0, 10.0, "fast", 27.0), "section 'fast'"),
    (lambda model: model.resistance(1.0, 10.0, "res_typ", 27.0), "section 'res_typ'"),
    (lambda model: model.resistance(0.4, 10.0, "typ", 27.0), "width 0.4 um is outside"),
    (lambda model: model.resistance(1.0, 25.0, "typ", 27.0), "length 25 um is outside"),
    (lambda model: model.resistance(1.0, 10.0, "typ", 130.0), "temperature 130 C is outside"),
    (lambda model: model.sheet("typ", -41.0), "temperature -41 C is outside"),
    (lambda model: model.sheet("wcs"), "section 'wcs'"),
])
def test_model_refuses(call, message):
    with pytest.raises(passives.PassiveError, match=message):
        call(rppd_model(typ=TYPICAL))


def test_capacitor_model_refuses():
    model = passives.fit_cmim(passives.read_cmim())
    with pytest.raises(passives.PassiveError, match="width 1.5 um is outside"):
        model.capacitance(1.5, 10.0, "typ", 27.0)
    with pytest.raises(passives.PassiveError, match="section 'ff'"):
        model.per_area("ff")


@pytest.mark.parametrize("read, columns, other", [
    (passives.read_rppd, passives.RPPD_COLUMNS, passives.CMIM_COLUMNS),
    (passives.read_cmim, passives.CMIM_COLUMNS, passives.RPPD_COLUMNS),
])
def test_tables_refused(tmp_path, read, columns, other):
    [value] = [name for name in columns if name not in ("section", "temp_c", "w_um", "l_um")]
    rows = [{"section": "typ", "temp_c": 27.0, "w_um": 1.0, "l_um": 2.0, value: 5.5}]
    path = tmp_path / "table.csv"
    with pytest.raises(tables.TableError, match="no table"):
        read(path)
    path.write_text(tables.render(columns, rows) + "typ,27,1\n")
    with pytest.raises(tables.TableError, match="3 values for 5 columns"):
        read(path)
    path.write_text(tables.render(columns, rows).replace("5.5", "5.5x"))
    with pytest.raises(tables.TableError, match="is not a number"):
        read(path)
    [other_value] = [name for name in other if name not in columns]
    path.write_text(tables.render(other, [{**rows[0], other_value: 5.5}]))
    with pytest.raises(tables.TableError, match="columns"):
        read(path)
    path.write_text(tables.render(columns, rows, kit="nokit"))
    with pytest.raises(tables.TableError, match="kit nokit"):
        read(path)
    path.write_text(tables.render(columns, rows + rows))
    with pytest.raises(passives.PassiveError, match="given twice"):
        read(path)
    path.write_text(tables.render(columns, rows))
    assert read(path) == rows
