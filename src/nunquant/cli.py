import argparse
import sys

from nunquant import benches, budget, devices, draw, headroom, ladder, loop_step, mismatch, quantizer, sim, size, study

COMMANDS = {
    "benches": (benches.main, "write the decks of the other comparator cells from the comparator's decks"),
    "budget": (budget.main, "delay, SQNR and noise budgets of the quantizer and the sample-and-hold"),
    "devices": (devices.main, "characterise the kit's devices with ngspice and fit the equation model"),
    "draw": (draw.main, "write xschem schematics and symbols from design/sizing.json"),
    "headroom": (headroom.main, "Vds above Vdsat of the comparator's static current sources at every corner"),
    "ladder": (ladder.main, "tap voltages and thresholds of the rppd ladder in design/sizing.json, by hand and in ngspice"),
    "loop": (loop_step.main, "loop coefficients by impulse-response matching and the behavioural study"),
    "offset-budget": (mismatch.main, "input-referred offset of each comparator device's threshold mismatch"),
    "quantizer": (quantizer.main, "the quantizer's benches outside sign-off: corners, staircase, crossings, fault"),
    "size": (size.main, "comparator_averaging and its ladder for least area over the equation model, verified in ngspice"),
    "sim": (sim.main, "run a bench deck on the schematic netlists at the specification's corners"),
    "study": (study.main, "the comparator candidates of the redesign through one set of benches"),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="nunquant", description="sizing tool for the delta-sigma back end")
    parser.add_argument("command", choices=sorted(COMMANDS), help="; ".join(f"{name}: {text}" for name, (_, text) in COMMANDS.items()))
    parser.add_argument("args", nargs=argparse.REMAINDER)
    options = parser.parse_args(argv)
    entry, _ = COMMANDS[options.command]
    return entry(options.args)


if __name__ == "__main__":
    sys.exit(main())
