# nunquant-sizer

nunquant carries the back end of a fourth-order continuous-time delta-sigma modulator on IHP SG13G2 (1.2 V) from its noise transfer function to a signed-off layout. The back end is a 4-bit flash quantizer (15 comparators on an rppd ladder) and the fast-loop sample-and-hold that lets the loop tolerate 1.5 cycles of excess loop delay at 500 MHz. Each step of the tool writes a small committed file that the next step reads, and `make` ends in sign-off.

## Commands

On a fresh machine of the project's kind, from the repository root:

| command | what it does |
|---|---|
| `make` | runs the loop step, builds the schematics and netlists from design/sizing.json, runs the budget, devices and sizing steps, builds the schematics, netlists and layouts again from the sizing step's design/sizing.json and runs `signoff run signoff/backend.toml` |
| `make test` | creates the virtual environment if needed and runs the tests (pytest) |

`bash .ci/run` is what CI runs: it installs what it needs, builds from source, runs `make test` and `signoff run`, prints signoff/pending and the run times.

The machine's `signoff` command is a tool that this project needs; it is not part of the project. It judges DRC, LVS, extraction and the specification rows on the extracted netlists. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which holds every row not yet met and every cell, step, view and fault not yet built.

## The tool

| command | what it does |
|---|---|
| `nunquant loop` | solves k0 to k4 and a at ELD 0, 0.5 and 1.5 by impulse-response matching, compares them with the paper's table, runs the behavioural study and writes design/loop.toml and doc/loop.md |
| `nunquant budget` | splits the 1.5-cycle loop delay into delay lines, the 3 dB SQNR loss into shares checked against the behavioural model with each error injected, and runs the comparator's hold, noise and trnoise decks; writes design/budget.toml and doc/budget.md in about 3 minutes on 6 cores |
| `nunquant devices` | characterises sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim with ngspice into the tables under design/devices/, fits the equation model (design/devices/model.toml), checks it against ngspice and against the comparator's benches, and writes doc/devices.md and doc/predicted_measured.md, in about 10 one-core minutes; `--refit` fits the committed tables again without a sweep |
| `nunquant size` | sizes comparator_averaging and the pre-distorted ladder for least area with optuna (fixed seed and trial count) over the equation model, calibrated by ngspice runs of the calibration sizings; runs the best five trials through the rows' benches in ngspice and writes design/sizing.json only for a trial that meets every row there; writes design/size/ and doc/sizing.md with its plot; `--storage URL` shares the study between machines, `--calibrate` runs the calibration sizings again, `--verify 0` searches the model only and writes nothing; about 13 one-core minutes of search and 58 of verification, 26 minutes on 7 workers |
| `nunquant ladder` | the ladder of design/sizing.json by hand and in ngspice (`.op` with fifteen comparator_averaging cells on its taps) at tt, ss_cold and ff_hot and vcm 0.57, 0.6 and 0.63 V |
| `nunquant draw` | writes the xschem schematic and symbol of each drawn cell from design/sizing.json: the two comparators, the ladder, the clock buffer and the quantizer, with a cell of its own for each comparator that the quantizer's variants size apart; bad sizing input is refused before anything is written |
| `nunquant quantizer` | runs the quantizer's benches outside sign-off on its schematic netlist: the static, delay and power benches at tt, ss_cold and ff_hot, the clock buffer at those and ss_hot, the full staircase through every threshold at tt, quantizer_delay at the crossings, the undistorted 0.5 mA ladder, the comparator-8 fault on a patched copy, the reversal at ss_cold at earlier delays and two study variants of the ladder; writes design/quantizer/runs.csv and doc/quantizer.md; outside CI, about 65 one-core minutes, 12 minutes on 6 workers |
| `nunquant sim DECK` | runs a bench deck on the schematic netlist (or `--netlist`) at the specification's corners or those of `--corners-file`, for every combination of `--param` values |
| `nunquant headroom` | Vds above Vdsat of each static current source in the comparator's signal path at taps 1, 8 and 15, input common modes 0.57 to 0.63 V and every corner; a margin under 100 mV fails |
| `nunquant study [CANDIDATE ...]` | runs the comparator candidates of the redesign (tests/cases/) through the decision, loop-step, held-threshold, mismatch and power benches and prints the table of the comparator document; outside CI, about 4 minutes a candidate on 7 cores |
| `nunquant benches` | writes the decks of comparator_averaging from the comparator's own decks |
| `nunquant offset-budget` | the input-referred offset share of each comparator device's threshold mismatch, from the kit's Pelgrom coefficients and the offset bench |

The layout generator runs as `python -m nunquant.layout.comparator` and writes build/gds/comparator.gds. The views step is not built yet (signoff/pending).

## Tools

ngspice, xschem, Magic, Netgen, KLayout and `signoff` come with the machine, as does the ihp-sg13g2 kit under `$PDK_ROOT`. The Python packages (numpy, scipy, sympy, pandas, jinja2, spicelib, optuna, klayout, pytest) are installed into `.venv` from PyPI by `make venv`, at the exact versions that constraints.txt pins for them and for everything they pull in. The build backend is pinned in pyproject.toml. All of the named packages are served, so none was replaced.

## Packages

To move to newer packages, build a fresh environment without the pins, write its versions into constraints.txt and run the step and the tests again:

```
python3 -m venv /tmp/fresh
/tmp/fresh/bin/pip install -e '.[test]'
/tmp/fresh/bin/pip freeze --exclude-editable > /tmp/pins
```

Keep the first line of constraints.txt, replace the rest with /tmp/pins, then run `rm -rf .venv && make venv && .venv/bin/python -m nunquant loop && make test`. A new numpy or scipy can move a written digit of a loop coefficient, and with it the behavioural study (the loop document, Behavioural study), so commit design/loop.toml and doc/loop.md with the new pins. tests/test_packages.py fails when an imported package has no pin or the installed version differs from its pin.

## Repository

| folder | contents |
|---|---|
| src/nunquant/ | the package: loop coefficients (loop), behavioural model (modulator), the loop step (loop_step), topology, draw (xschem views), layout generators, ngspice runner |
| design/ | design/sizing.json, the generated loop coefficients (design/loop.toml) and budgets (design/budget.toml), the device tables and fitted model under design/devices/, the sizing step's calibration, trials and verified figures under design/size/, the quantizer's runs outside sign-off under design/quantizer/, and the generated xschem schematics and symbols |
| benches/ | ngspice decks of the specification rows |
| signoff/ | backend.toml, the copied limits file and pending |
| doc/ | cell documents and the design review table |
| tests/ | pytest; tests/fixtures/ holds the coefficient table cut from the paper |
| constraints.txt | the pinned version of every Python package in `.venv` |
| tools/ | tools/cut_coefficient_table.py, which cuts that table from the reference copy |

The limits file signoff/backend.limits.toml is a copy of the project's locked specification, made by `rsync -rl --exclude pending ../shared/lock/ .` and never edited.
