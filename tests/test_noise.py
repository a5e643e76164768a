import json
import math
import tomllib
from pathlib import Path

import pytest

from conftest import xschem_netlist
from nunquant import noise, spice, study

BOLTZMANN = 1.380649e-23
NETWORK = [f"xdut.xr{branch}{segment}.nr1" for branch in ("vipa", "refna", "vinb", "refpb") for segment in range(1, 5)]
FIGURES = """noise_mv = 2.0
out_mv = 3.6
gain = 6.6
enbw_mhz = 175
band_mhz = 2500
tint_ps = 200
density_nv = 40
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return xschem_netlist("design/xschem/comparator_averaging.sch", tmp_path_factory.mktemp("netlist"),
                          "comparator_averaging.spice")


def test_the_trnoise_transient_gives_the_noise_figure_back_at_tt(netlist, tmp_path):
    corner = spice.corners()["tt"]
    figures = noise.measure(corner, tmp_path / "noise", 8, netlist)
    assert figures.noise_mv == pytest.approx(figures.density_nv * 1e-6 * math.sqrt(figures.band_mhz * 1e6), rel=1e-3)
    checked = noise.check(figures, corner, tmp_path / "trnoise", netlist)
    assert checked.source.density == pytest.approx(figures.density, rel=1e-6)
    assert 0.8 <= checked.ratio <= 1.2


def test_the_network_resistors_give_16_kt_r_at_the_input(netlist, tmp_path):
    # each gate sees two resistors in parallel, 4kT R/2 per side, both sides, times 4 because the network halves vd
    size = json.loads(Path("design/sizing.json").read_text())["comparator_averaging"]["devices"]["refpb"]
    corner = spice.corners()["tt"]
    expected = 1e9 * math.sqrt(16 * BOLTZMANN * (corner.temp + 273.15) * study.network_resistance(size))
    # the bench itself, with one more .noise at 1 MHz that keeps the contribution of every device
    text = noise.NOISE_BENCH.read_text()
    squares = "+".join(f"onoise_n.{name}^2" for name in NETWORK)
    extra = ["noise v(xdut.fa,xdut.fb) vd lin 1 1meg 1meg 1", f"let network={squares}",
             "let network_nv=1e9*sqrt(network)/$gain", 'echo "network_nv = $&network_nv"']
    deck = tmp_path / "network.sp"
    deck.write_text(text.replace("\n.endc\n", "\n" + "\n".join(extra) + "\n.endc\n", 1))
    figures, _ = spice.run_deck(deck, [netlist], corner, tmp_path / "run")
    assert figures["network_nv"] == pytest.approx(expected, rel=0.05)
    assert 20 < expected < 25


def test_the_source_is_sized_by_hand():
    # 40 nV/rtHz flat up to 1/(2 x 100 ps) = 5 GHz is 2.83 mV rms
    trnoise = noise.source(1.6e-15, 100e-12)
    assert trnoise.na == pytest.approx(2.828e-3, rel=1e-3)
    assert trnoise.density == pytest.approx(1.6e-15)
    assert trnoise.card() == "trnoise(2.82843m 100p 0 0)"


def test_the_figures_read_from_a_log_and_give_the_closed_loop_source():
    figures = noise.parse_noise(FIGURES, "tt", 8)
    assert figures.noise_mv == 2.0
    assert figures.density == pytest.approx(1.6e-15)
    # 40 nV/rtHz at a 20 ps step is 40e-9 / sqrt(40e-12) = 6.32 mV
    assert figures.source().na == pytest.approx(6.325e-3, rel=1e-3)
    assert figures.source().nt == 20e-12


@pytest.mark.parametrize("name", noise.NOISE_FIGURES)
def test_a_missing_figure_fails(name):
    text = "\n".join(line for line in FIGURES.splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(noise.NoiseError, match=f"no figure {name}"):
        noise.parse_noise(text, "tt", 8)


@pytest.mark.parametrize("line, message", [
    ("noise_mv = 2.0x", "unparsed figure line"),
    ("noise_mv = nan", "not a finite number"),
    ("noise_mv = -2.0", "not a positive number"),
    ("gain = 0", "not a positive number"),
])
def test_a_garbled_figure_fails(line, message):
    name = line.split()[0]
    text = "\n".join(line if row.startswith(f"{name} ") else row for row in FIGURES.splitlines())
    with pytest.raises(spice.SimulationError, match=message):
        noise.parse_noise(text, "tt", 8)


def test_a_trnoise_log_without_its_figure_fails():
    with pytest.raises(noise.NoiseError, match="no figure out_mv"):
        noise.parse_trnoise("source_mv = 2.5\n")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_case_is_the_noisiest_in_either_order(order):
    low = noise.parse_noise(FIGURES, "tt", 8)
    high = noise.parse_noise(FIGURES.replace("noise_mv = 2.0", "noise_mv = 2.7"), "ss_cold", 8)
    cases = [low, high]
    assert noise.worst([cases[index] for index in order]) is high


@pytest.mark.parametrize("ratio, passed", [(1.19, True), (0.81, True), (1.21, False), (0.79, False)])
def test_the_check_holds_the_ratio_to_20_percent(ratio, passed):
    figures = noise.parse_noise(FIGURES, "tt", 8)
    checked = noise.Check(figures, figures.source(noise.CHECK_STEP), ratio * figures.out_mv)
    assert checked.passed is passed


def test_a_check_at_another_corner_than_its_figures_fails(tmp_path):
    figures = noise.parse_noise(FIGURES, "tt", 8)
    with pytest.raises(noise.NoiseError, match="from tt, the check runs at ss_cold"):
        noise.check(figures, spice.corners()["ss_cold"], tmp_path)


@pytest.mark.parametrize("density, step", [(0.0, 100e-12), (-1e-15, 100e-12), (1e-15, 0.0), (float("nan"), 100e-12)])
def test_a_source_of_no_density_or_step_fails(density, step):
    with pytest.raises(noise.NoiseError, match="not a positive number"):
        noise.source(density, step)


def test_no_gating_bench_carries_trnoise():
    config = tomllib.loads(Path("signoff/backend.toml").read_text())
    decks = [Path(bench["deck"]) for bench in config.get("bench", []) if "deck" in bench]
    assert decks
    assert noise.TRNOISE_BENCH not in decks
    for deck in decks:
        assert "trnoise" not in deck.read_text().lower(), deck
    assert "trnoise" not in noise.NOISE_BENCH.read_text().lower()
