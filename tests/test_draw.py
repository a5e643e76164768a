import json
import re
import shutil

import pytest

from conftest import xschem_netlist
from nunquant import draw, topology


def sizing():
    return json.loads(open("design/sizing.json").read())


def test_committed_views_match_the_sizing(tmp_path):
    draw.render("comparator", "design/sizing.json", tmp_path)
    for suffix in ("sch", "sym"):
        assert (tmp_path / f"comparator.{suffix}").read_text() == open(f"design/xschem/comparator.{suffix}").read()


def test_netlist_has_every_device_with_its_nets_and_size(tmp_path):
    netlist = xschem_netlist("design/xschem/comparator.sch", tmp_path, "comparator.spice").read_text()
    ports = re.search(r"^\.subckt comparator (.*)$", netlist, re.MULTILINE).group(1).split()
    assert tuple(ports) == topology.COMPARATOR_PORTS
    sizes = sizing()["comparator"]["devices"]
    lines = {line.split()[0]: line.split() for line in netlist.splitlines() if line.startswith("XM")}
    assert len(lines) == len(topology.COMPARATOR)
    for device in topology.COMPARATOR:
        fields = lines[f"XM{device.name}"]
        assert fields[1:5] == [device.drain, device.gate, device.source, device.bulk]
        assert fields[5] == f"sg13_lv_{device.kind}"
        values = dict(field.split("=") for field in fields[6:])
        size = sizes[device.name]
        assert float(values["w"].rstrip("u")) == pytest.approx(size["w"])
        assert float(values["l"].rstrip("u")) == pytest.approx(size["l"])
        assert int(values["ng"]) == size["ng"]


@pytest.mark.parametrize("change, message", [
    (lambda data: data["comparator"]["devices"].pop("m1a"), "lacks sizes"),
    (lambda data: data["comparator"]["devices"].update(extra={"w": 1, "l": 1, "ng": 1}), "unknown devices"),
    (lambda data: data["comparator"]["devices"]["mc"].update(w=-4), "mc.w"),
    (lambda data: data["comparator"]["devices"]["mc"].update(l="0.13"), "mc.l"),
    (lambda data: data["comparator"]["devices"]["mc"].update(ng=1.5), "whole number"),
    (lambda data: data["comparator"]["devices"]["mr1"].update(ng=4), "narrower"),
    (lambda data: data.pop("comparator"), "no devices"),
])
def test_bad_sizing_is_refused_and_nothing_is_overwritten(tmp_path, capsys, change, message):
    data = sizing()
    change(data)
    bad = tmp_path / "sizing.json"
    bad.write_text(json.dumps(data))
    out = tmp_path / "views"
    out.mkdir()
    (out / "comparator.sch").write_text("kept")
    assert draw.main(["--sizing", str(bad), "--out", str(out), "comparator"]) == 2
    assert message in capsys.readouterr().err
    assert (out / "comparator.sch").read_text() == "kept"


def test_garbled_and_missing_sizing_files_are_refused(tmp_path, capsys):
    garbled = tmp_path / "sizing.json"
    garbled.write_text('{"comparator": {"devices": ')
    assert draw.main(["--sizing", str(garbled), "--out", str(tmp_path)]) == 2
    assert "not JSON" in capsys.readouterr().err
    assert draw.main(["--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 2
    assert "no sizing file" in capsys.readouterr().err


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        draw.main(["--out", str(tmp_path), "nonesuch"])


def test_symbol_pins_follow_the_port_order(tmp_path):
    bench = tmp_path / "bench.sch"
    pins, _ = draw.symbol_pins(topology.COMPARATOR_PORTS)
    labels = "".join(f"C {{iopin.sym}} {pin['x']} {pin['y']} 0 0 {{name=l{index} lab=n_{pin['name']}}}\n"
                     for index, pin in enumerate(pins))
    bench.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                     "C {comparator.sym} 0 0 0 0 {name=x1}\n" + labels)
    for suffix in ("sym", "sch"):
        shutil.copy(f"design/xschem/comparator.{suffix}", tmp_path / f"comparator.{suffix}")
    netlist = xschem_netlist(bench, tmp_path, "bench.spice", library=tmp_path).read_text()
    instance = next(line for line in netlist.splitlines() if line.startswith("x1 "))
    assert instance.split()[1:] == [f"n_{name}" for name in topology.COMPARATOR_PORTS] + ["comparator"]
    expanded = next(line for line in netlist.splitlines() if line.startswith(".subckt comparator "))
    assert tuple(expanded.split()[2:]) == topology.COMPARATOR_PORTS
