export PDK := ihp-sg13g2
PYTHON := .venv/bin/python
CELLS := comparator comparator_averaging ladder clock_buffer
BLOCKS := quantizer

.PHONY: all venv loop budget devices size schematics netlists layouts signoff test pending study ladder quantizer clean

# the sizing step rewrites design/sizing.json, so the views and sign-off follow it in a second pass
all: loop netlists budget devices size
	$(MAKE) netlists layouts signoff

# coefficients and the behavioural study, from the table cut out of the paper
loop: venv design/loop.toml

design/loop.toml doc/loop.md &: tests/fixtures/coefficient_table.toml src/nunquant/loop.py src/nunquant/modulator.py src/nunquant/loop_step.py src/nunquant/templates/loop.md.j2
	$(PYTHON) -m nunquant loop

# delay, SQNR and noise budgets; runs the comparator's hold and noise decks
budget: venv netlists design/budget.toml

design/budget.toml doc/budget.md &: design/loop.toml signoff/backend.limits.toml signoff/backend.toml build/netlist/comparator_averaging.spice benches/comparator_averaging_hold.sp benches/comparator_averaging_noise.sp benches/comparator_averaging_trnoise.sp src/nunquant/budget.py src/nunquant/injection.py src/nunquant/noise.py src/nunquant/modulator.py src/nunquant/templates/budget.md.j2
	$(PYTHON) -m nunquant budget

# device tables, the fitted equation model and its checks against ngspice
devices: venv netlists design/devices/model.toml

design/devices/model.toml doc/devices.md doc/predicted_measured.md &: signoff/backend.limits.toml design/crossings.toml design/sizing.json build/netlist/comparator.spice benches/comparator_op.sp benches/comparator_preamp_ac.sp benches/comparator_preamp_node.sp benches/comparator_preamp_step.sp src/nunquant/mos.py src/nunquant/passives.py src/nunquant/device_model.py src/nunquant/devices.py src/nunquant/tables.py src/nunquant/mismatch.py src/nunquant/templates/devices.md.j2 src/nunquant/templates/predicted_measured.md.j2
	$(PYTHON) -m nunquant devices

# comparator_averaging and the ladder for least area over the equation model, verified in ngspice
size: venv netlists doc/sizing.md

doc/sizing.md design/size/trials.csv design/size/verified.csv &: design/devices/model.toml tests/cases/sizing_second_round.json signoff/backend.limits.toml design/crossings.toml benches/comparator_averaging_decision.sp benches/comparator_averaging_loop_step.sp benches/comparator_averaging_offset.sp benches/comparator_averaging_power.sp benches/comparator_averaging_noise.sp benches/comparator_averaging_settling.sp benches/ladder_dc.sp src/nunquant/size.py src/nunquant/sizing.py src/nunquant/ladder.py src/nunquant/templates/sizing.md.j2
	$(PYTHON) -m nunquant size

# hand and dc tap voltages of the ladder in design/sizing.json
ladder: netlists
	$(PYTHON) -m nunquant ladder

# the quantizer's benches outside CI: corners, staircase, crossings, undistorted ladder and the comparator-8 fault
quantizer: netlists
	$(PYTHON) -m nunquant quantizer

venv: .venv/.done

# every package at the version that constraints.txt pins
.venv/.done: pyproject.toml constraints.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -c constraints.txt -e '.[test]'
	touch $@

# committed schematics are regenerated from the sizing file, a block with the cells drawn apart for it
schematics: venv
	$(PYTHON) -m nunquant draw $(CELLS) $(BLOCKS)

netlists: schematics $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)

build/netlist/%.spice: design/xschem/%.sch
	$(PYTHON) -m nunquant.netlist $< build/netlist

# a block's netlist holds its cells, so it follows their schematics
$(BLOCKS:%=build/netlist/%.spice): $(CELLS:%=design/xschem/%.sch)

layouts: venv build/gds/comparator.gds

build/gds/comparator.gds: design/sizing.json src/nunquant/topology.py $(wildcard src/nunquant/layout/*.py)
	$(PYTHON) -m nunquant.layout.comparator

signoff: netlists layouts
	signoff run signoff/backend.toml

test: venv netlists layouts
	$(PYTHON) -m pytest -q

# the comparator candidates of the redesign study, outside CI
study: netlists
	$(PYTHON) -m nunquant study

pending:
	@cat signoff/pending

clean:
	rm -rf build
