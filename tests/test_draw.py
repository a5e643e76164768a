import json
import re
import shutil
from collections import Counter

import pytest

from conftest import xschem_netlist
from nunquant import draw, topology


def sizing():
    return json.loads(open("design/sizing.json").read())


def assert_transistor(fields, device, size):
    assert fields[1:5] == [device.drain, device.gate, device.source, device.bulk]
    assert fields[5] == f"sg13_lv_{device.kind}"
    values = dict(field.split("=") for field in fields[6:])
    assert float(values["w"].rstrip("u")) == pytest.approx(size["w"])
    assert float(values["l"].rstrip("u")) == pytest.approx(size["l"])
    assert int(values["ng"]) == size["ng"]


@pytest.mark.parametrize("cell", sorted(draw.CELLS))
def test_committed_views_match_the_sizing(tmp_path, cell):
    draw.render(cell, "design/sizing.json", tmp_path)
    for suffix in ("sch", "sym"):
        assert (tmp_path / f"{cell}.{suffix}").read_text() == open(f"design/xschem/{cell}.{suffix}").read()


def test_netlist_has_every_device_with_its_nets_and_size(tmp_path):
    netlist = xschem_netlist("design/xschem/comparator.sch", tmp_path, "comparator.spice").read_text()
    ports = re.search(r"^\.subckt comparator (.*)$", netlist, re.MULTILINE).group(1).split()
    assert tuple(ports) == topology.COMPARATOR_PORTS
    sizes = sizing()["comparator"]["devices"]
    lines = {line.split()[0]: line.split() for line in netlist.splitlines() if line.startswith("XM")}
    assert len(lines) == len(topology.COMPARATOR)
    for device in topology.COMPARATOR:
        assert_transistor(lines[f"XM{device.name}"], device, sizes[device.name])


def test_averaging_netlist_has_every_device_and_resistor_segment(tmp_path):
    netlist = xschem_netlist("design/xschem/comparator_averaging.sch", tmp_path, "comparator_averaging.spice")
    text = netlist.read_text()
    ports = re.search(r"^\.subckt comparator_averaging (.*)$", text, re.MULTILINE).group(1).split()
    assert tuple(ports) == topology.COMPARATOR_AVERAGING_PORTS
    sizes = sizing()["comparator_averaging"]["devices"]
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    drawn = []
    inner = []
    for device in topology.COMPARATOR_AVERAGING:
        size = sizes[device.name]
        if device.kind != "rppd":
            assert_transistor(lines[f"XM{device.name}"], device, size)
            drawn.append(f"XM{device.name}")
            continue
        segments = [lines[f"XR{device.name}{index}"] for index in range(1, size["segments"] + 1)]
        # one chain from plus to minus
        ends = [device.plus] + [fields[2] for fields in segments]
        assert [fields[1] for fields in segments] == ends[:-1]
        assert ends[-1] == device.minus
        inner += ends[1:-1]
        for fields in segments:
            assert fields[3:5] == [device.body, "rppd"]
            values = dict(field.split("=") for field in fields[5:])
            assert float(values["w"]) == pytest.approx(size["w"] * 1e-6)
            assert float(values["l"]) == pytest.approx(size["l"] * 1e-6)
            assert (values["b"], values["m"]) == ("0", "1")
            drawn.append(fields[0])
    assert sorted(lines) == sorted(drawn)
    # the nodes inside a chain join two segments and nothing else
    uses = Counter(field for fields in lines.values() for field in fields[1:])
    assert inner and all(uses[node] == 2 and node not in ports for node in inner)


@pytest.mark.parametrize("cell, change, message", [
    ("comparator", lambda data: data["comparator"]["devices"].pop("m1a"), "lacks sizes"),
    ("comparator", lambda data: data["comparator"]["devices"].update(extra={"w": 1, "l": 1, "ng": 1}),
     "unknown devices"),
    ("comparator", lambda data: data["comparator"]["devices"]["mc"].update(w=-4), "mc.w"),
    ("comparator", lambda data: data["comparator"]["devices"]["mc"].update(l="0.13"), "mc.l"),
    ("comparator", lambda data: data["comparator"]["devices"]["mc"].update(ng=1.5), "whole number"),
    ("comparator", lambda data: data["comparator"]["devices"]["mr1"].update(ng=4), "narrower"),
    ("comparator", lambda data: data.pop("comparator"), "no devices"),
    ("comparator_averaging", lambda data: data["comparator_averaging"]["devices"]["vipa"].update(segments=0),
     "vipa.segments"),
    ("comparator_averaging", lambda data: data["comparator_averaging"]["devices"]["vinb"].update(segments=2.5),
     "vinb.segments = 2.5 is not a whole number"),
    ("comparator_averaging", lambda data: data["comparator_averaging"]["devices"]["refpb"].update(l=0.4),
     "refpb.l"),
])
def test_bad_sizing_is_refused_and_nothing_is_overwritten(tmp_path, capsys, cell, change, message):
    data = sizing()
    change(data)
    bad = tmp_path / "sizing.json"
    bad.write_text(json.dumps(data))
    out = tmp_path / "views"
    out.mkdir()
    (out / f"{cell}.sch").write_text("kept")
    assert draw.main(["--sizing", str(bad), "--out", str(out), cell]) == 2
    assert message in capsys.readouterr().err
    assert (out / f"{cell}.sch").read_text() == "kept"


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
