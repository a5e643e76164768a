"""Input-referred noise of comparator_averaging from .noise, and the trnoise source sized from it."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from nunquant import spice

NOISE_BENCH = Path("benches/comparator_averaging_noise.sp")
TRNOISE_BENCH = Path("benches/comparator_averaging_trnoise.sp")
NETLIST = Path("build/netlist/comparator_averaging.spice")
NOISE_FIGURES = ("noise_mv", "out_mv", "gain", "enbw_mhz", "band_mhz", "tint_ps", "density_nv")
# the check's source need only cover the static case's band, the closed-loop bench's must cover the decision's
CHECK_STEP = 100e-12
BENCH_STEP = 20e-12
TOLERANCE = 0.2


class NoiseError(spice.SimulationError):
    pass


@dataclass(frozen=True)
class Trnoise:
    """A white trnoise source: rms na in volts, new value every nt seconds."""
    na: float
    nt: float

    @property
    def density(self):
        # one-sided, flat up to 1/(2 nt)
        return 2 * self.na ** 2 * self.nt

    def card(self):
        return f"trnoise({self.na * 1e3:.6g}m {self.nt * 1e12:.6g}p 0 0)"


def source(density, step):
    """The trnoise source of one-sided density in V^2/Hz with time step in seconds."""
    if not (density > 0 and math.isfinite(density)):
        raise NoiseError(f"noise density {density!r} is not a positive number")
    if not (step > 0 and math.isfinite(step)):
        raise NoiseError(f"trnoise step {step!r} is not a positive number")
    return Trnoise(math.sqrt(density / (2 * step)), step)


@dataclass(frozen=True)
class Noise:
    """Figures of the noise bench at one corner and tap; noise_mv is referred to vip - vin."""
    corner: str
    tap: int
    noise_mv: float
    out_mv: float
    gain: float
    enbw_mhz: float
    band_mhz: float
    tint_ps: float
    density_nv: float

    @property
    def density(self):
        return (self.density_nv * 1e-9) ** 2

    def source(self, step=BENCH_STEP):
        return source(self.density, step)

    def describe(self):
        return (f"{self.corner} tap {self.tap}: {self.noise_mv:.3f} mV rms at the input over {self.band_mhz:.0f} MHz "
                f"(integration {self.tint_ps:.0f} ps), density {self.density_nv:.1f} nV/rtHz, "
                f"static case: gain {self.gain:.3f}, noise bandwidth {self.enbw_mhz:.0f} MHz, "
                f"output {self.out_mv:.3f} mV rms")


@dataclass(frozen=True)
class Check:
    """The trnoise transient of the static case against the .noise output over the same band."""
    noise: Noise
    source: Trnoise
    out_mv: float

    @property
    def ratio(self):
        return self.out_mv / self.noise.out_mv

    @property
    def passed(self):
        return abs(self.ratio - 1) <= TOLERANCE

    def describe(self):
        return (f"{self.noise.corner} tap {self.noise.tap}: trnoise {self.source.card()} gives {self.out_mv:.3f} mV rms "
                f"at fa - fb against {self.noise.out_mv:.3f} mV from .noise, ratio {self.ratio:.3f}")


def required(figures, names, where):
    found = {}
    for name in names:
        if name not in figures:
            raise NoiseError(f"{where}: no figure {name}")
        value = figures[name]
        if not (value > 0 and math.isfinite(value)):
            raise NoiseError(f"{where}: figure {name} = {value!r} is not a positive number")
        found[name] = float(value)
    return found


def parse_noise(log, corner, tap):
    where = f"noise bench at {corner}, tap {tap}"
    return Noise(corner, tap, **required(spice.parse_figures(log), NOISE_FIGURES, where))


def parse_trnoise(log, where="trnoise bench"):
    return required(spice.parse_figures(log), ("out_mv",), where)["out_mv"]


def measure(corner, workdir, tap=8, netlist=NETLIST, vcm=0.6):
    """Run the noise bench at one corner (a spice.Corner) and tap."""
    _, log = spice.run_deck(NOISE_BENCH, [netlist], corner, workdir, {"tap": tap, "vcm": vcm})
    return parse_noise(log, corner.name, tap)


def check(noise, corner, workdir, netlist=NETLIST, step=CHECK_STEP, vcm=0.6):
    """Run the trnoise bench with the source sized from a noise result at the same corner."""
    if corner.name != noise.corner:
        raise NoiseError(f"the noise figures are from {noise.corner}, the check runs at {corner.name}")
    trnoise = noise.source(step)
    params = {"tap": noise.tap, "vcm": vcm, "na": f"{trnoise.na:.9g}", "nt": f"{trnoise.nt:.9g}"}
    _, log = spice.run_deck(TRNOISE_BENCH, [netlist], corner, workdir, params)
    where = f"trnoise bench at {corner.name}, tap {noise.tap}"
    return Check(noise, trnoise, parse_trnoise(log, where))


def worst(results):
    """The result with the greatest input-referred noise."""
    if not results:
        raise NoiseError("no noise results to choose from")
    return max(results, key=lambda result: result.noise_mv)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nunquant.noise",
                                     description="input-referred noise of comparator_averaging and its trnoise source")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corner", action="append", default=None, help="corner of the specification (default all)")
    parser.add_argument("--tap", action="append", type=int, default=None, help="ladder tap (default 8)")
    parser.add_argument("--check", action="store_true", help="run the trnoise transient of each case as well")
    parser.add_argument("--work", default="build/noise")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        corners = spice.select(args.corner)
        if args.workers < 1:
            raise NoiseError("--workers must be at least 1")
        cases = list(product(corners, args.tap or [8]))

        def run(case):
            name, tap = case
            folder = Path(args.work) / f"{name}_tap{tap}"
            noise = measure(corners[name], folder / "noise", tap, args.netlist)
            return noise, check(noise, corners[name], folder / "trnoise", args.netlist) if args.check else None

        with ThreadPoolExecutor(args.workers) as pool:
            results = list(pool.map(run, cases))
    except spice.SimulationError as error:
        print(f"nunquant noise: {error}", file=sys.stderr)
        return 2
    for noise, checked in results:
        print(noise.describe())
        print(f"  closed-loop source at vip - vin: {noise.source().card()}")
        if checked:
            print("  " + checked.describe() + ("" if checked.passed else f", outside {TOLERANCE:.0%}"))
    print(f"worst: {worst([noise for noise, _ in results]).describe()}")
    failed = [checked for _, checked in results if checked and not checked.passed]
    if failed:
        print(f"FAIL: {len(failed)} of {len(results)} trnoise checks outside {TOLERANCE:.0%}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
