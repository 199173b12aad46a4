# ensign-poles build

PYTHON ?= .venv/bin/python
# the tree's own sources come first, so that a patched copy of the project builds from its own code
export PYTHONPATH := $(CURDIR)/src
KITS := sky130
CELLS_sky130 := designs/cells/sky130/cells.toml
# the cells of the list drawn by the guard_ring generator, which the project's guard-ring rule checks
RINGS_sky130 := guard_ring nwell_ring

.PHONY: all setup layout netlist holdamp views schematics test check-engine check-rules proof gmid signoff clean

all: layout netlist holdamp views

# virtual environment with the package and its test tools
setup:
	test -x .venv/bin/python || python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'

layout:
	$(PYTHON) -m ensign_poles.cli layout --kit sky130 --cells $(CELLS_sky130) --out build/gds/sky130

netlist:
	$(PYTHON) -m ensign_poles.cli netlist --kit sky130 --cells $(CELLS_sky130) --out build/cells/sky130

# sizes, netlist and bench parameters of the hold amplifier from the gm/ID tables
holdamp: gmid
	$(PYTHON) -m ensign_poles.cli size --kit sky130 --out build/holdamp/sky130

# the hand-over views of the committed amplifier
views:
	$(PYTHON) -m ensign_poles.cli verilog-a --kit sky130 --out build/holdamp/sky130/holdamp.va

# refresh the committed schematics from the generators
schematics: netlist holdamp
	cp build/cells/sky130/*.spice designs/cells/sky130/
	cp build/holdamp/sky130/sizes.toml build/holdamp/sky130/holdamp.spice build/holdamp/sky130/bias.spice build/holdamp/sky130/budget.rst build/holdamp/sky130/rc.rst designs/holdamp/sky130/

test:
	$(PYTHON) -m pytest -q

# the project's guard-ring rule on every built layout that holds a ring; a missing or unreadable GDS fails
check-rules:
	@status=0; for cell in $(RINGS_sky130); do \
	  $(PYTHON) -m ensign_poles.rules.guard_ring build/gds/sky130/$$cell.gds || status=1; \
	done; exit $$status

# the engine's tables against the reference and against ngspice .pz, for the q_swap fault
check-engine:
	$(PYTHON) -m pytest -q tests/test_tables.py tests/test_proof.py -k "two_stage_entry or two_stage_table"

# the proof of the engine against ngspice, with its summary
proof:
	$(PYTHON) -m ensign_poles.cli proof --out build/proof

# gm/ID tables of every MOS kind at every corner of the specification
gmid:
	$(PYTHON) -m ensign_poles.cli gmid --kit sky130 --out build/gmid/sky130

signoff: all
	signoff run signoff/holdamp_sky130.toml

clean:
	rm -rf build
