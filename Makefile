# inis-dual: tables, budget, transistor-level runs and sign-off

PYTHON_HOST ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
# Python with the klayout module, for the layout script
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv tables budget model datasheet layout extracted symmetry antenna sim cost offset test pytest signoff cpu-table review idle crossings mismatch ota-swing logic flow logic-gates logic-stream clean

all: test

$(VENV)/done: requirements.txt
	$(PYTHON_HOST) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

# gm/ID and gate delay tables from ngspice
tables: venv
	$(PYTHON) tables/gmid.py
	$(PYTHON) tables/delay.py

budget: venv
	$(PYTHON) -m inis_dual.budget

# Behavioural model on the hand-set parameter files of the tests
model: venv
	$(PYTHON) -m inis_dual.model tests/cases/model_params_wide.json
	$(PYTHON) -m inis_dual.model tests/cases/model_params_narrow.json

# Datasheet plots: the model bench and the sine bench at tt, then doc/*.png, which are generated
datasheet: venv extracted
	signoff sim signoff/inis_dual.toml model --corner tt --samples 0 --out build/datasheet/model
	signoff sim signoff/inis_dual.toml sine --corner tt --out build/datasheet/sine
	$(PYTHON) -m inis_dual.datasheet build/datasheet/model/spec/model/tt build/datasheet/sine/spec/sine/tt doc

# integrator1 layout: build/gds/integrator1.gds, and doc/integrator1_layout.png, which is generated
layout:
	$(KLAYOUT_PYTHON) layout/integrator1.py --png

# integrator1 extracted: Magic's capacitance-only netlist from signoff, then its parallel fingers
# as single devices with m (inis_dual.fingers), which signoff/inis_dual.toml simulates
extracted: layout
	signoff extract signoff/integrator1.toml integrator1
	$(PYTHON_HOST) -m inis_dual.fingers blocks/integrator1.spice integrator1 build/extracted/integrator1.spice build/pex/integrator1.spice
	$(PYTHON_HOST) -m inis_dual.symmetry build/extracted/integrator1.spice

# The same table as a check: any p/n pair or Cs1 half pair outside its limit fails
symmetry:
	$(PYTHON_HOST) -m inis_dual.symmetry --strict build/extracted/integrator1.spice

# The kit's antenna deck on the integrator1 layout that make layout wrote, which signoff's DRC does not run
antenna:
	$(PYTHON_HOST) -m inis_dual.antenna build/gds/integrator1.gds integrator1 --run-dir build/antenna --python $(KLAYOUT_PYTHON)

# Transistor-level modulator at tt: 512-cycle sine, then the DC runs
sim: venv extracted
	signoff sim signoff/inis_dual.toml sine --corner tt
	signoff sim signoff/inis_dual.toml agreement --corner tt

# CPU seconds per clock cycle of dsm_core, 16 cycles at tt
cost: venv extracted
	signoff sim signoff/inis_dual.toml cost --corner tt

# Comparator offsets over 30 mismatch samples at each corner
OFFSET_CORNERS := tt slow_hot slow_cold fast_cold
offset: venv extracted
	@status=0; for corner in $(OFFSET_CORNERS); do \
	  signoff sim signoff/inis_dual.toml comparator_offset --samples 30 --corner $$corner \
	    --out build/offset/$$corner || status=1; \
	done; exit $$status

# Logic back end: Icarus stream bench and reset test, then the stock OpenROAD flow into build/flow
logic:
	python3 -m inis_dual.logic_bench

flow:
	bash flow/run.sh

# Both logic testbenches on the routed netlist of make flow, with the kit's cell models at zero delay.
# Icarus cannot read the ifnone lines of their specify blocks, so a copy without them is used.
ROUTED := build/flow/orfs/results/ihp-sg13g2/dsm_digital/base/6_final.v
logic-gates:
	mkdir -p build/logic
	grep -v ifnone $(FLOW_HOME)/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v > build/logic/sg13g2_cells.v
	iverilog -g2012 -o build/logic/gates_stream.vvp build/logic/sg13g2_cells.v $(ROUTED) benches/dsm_digital_tb.sv
	iverilog -g2012 -o build/logic/gates_reset.vvp build/logic/sg13g2_cells.v $(ROUTED) benches/dsm_digital_reset_tb.sv
	vvp -n build/logic/gates_stream.vvp +stream=tests/cases/logic_stream.txt | grep -E "^(cycles|failures) = "
	vvp -n build/logic/gates_reset.vvp | grep -E "^(checks|unknown_outputs) = "

# Stream of the logic bench, regenerated from the ideal loop
logic-stream: venv
	$(PYTHON) tests/cases/logic_stream.py

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv extracted
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# pytest and every configuration side by side, each log printed whole once its run has ended.
# The modulator's spec check is the longest part, and the others end within its first half hour.
# Each signoff run takes every core, so the short ones share the cores with it while they last.
test: venv extracted
	@mkdir -p build/logs; \
	$(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1 & pids=$$!; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; $(MAKE) --no-print-directory symmetry antenna || status=1; set -- $$pids; \
	for name in pytest $(basename $(notdir $(CONFIGS))); do \
	  wait $$1 || status=1; shift; \
	  echo "== $$name"; cat build/logs/$$name.log; \
	done; exit $$status

# CPU seconds of every bench run that the last make test left, by bench
cpu-table:
	$(PYTHON_HOST) -m inis_dual.cpu_table --untimed logic,flow $(addprefix build/signoff/,$(basename $(notdir $(CONFIGS))))

# Design-review runs outside the rows
REVIEW_CORNERS = --corner tt,slow_hot,slow_cold,fast_cold -j $(JOBS)
review: venv extracted
	signoff sim signoff/inis_dual.toml comparator_delay $(REVIEW_CORNERS) --at narrow=0,1 --out build/review/delay
	signoff sim signoff/inis_dual.toml comparator_delay $(REVIEW_CORNERS) --at wider=1 --out build/review/delay_wider
	signoff sim signoff/inis_dual.toml vref_current --corner tt
	signoff sim signoff/integrator1.toml cs1_halves --corner tt

# Idle tones: 1024 decisions at zero input and at +0.45 of full scale, fast_cold, outside CI
idle: venv extracted
	signoff sim signoff/inis_dual.toml idle --corner fast_cold --at dc_input=0,0.45 -j 2 --out build/idle

# Crossings of the supply, temperature and passive ranges, outside CI
crossings: venv extracted
	signoff run crossings/crossings.toml -j $(JOBS)

# Capacitor ratios over 30 mismatch samples, then the sine bench over three
mismatch: venv extracted
	signoff sim signoff/inis_dual.toml cap_ratio --corner tt --samples 30 -j $(JOBS) --out build/mismatch/cap_ratio
	signoff sim signoff/inis_dual.toml sine --corner tt --samples 3 -j 4 --out build/mismatch/sine

# OTA loop gains at mid swing and both ends, both modes, at the corners and at ff, 1.08 V, 125 C
OTA_SWING := --at swing=-1,0,1 --at narrow=0,1 -j $(JOBS)
JOBS ?= 3
ota-swing: venv extracted
	@status=0; \
	signoff sim signoff/inis_dual.toml ota1_loop ota2_loop $(OTA_SWING) \
	  --corner tt,slow_hot,slow_cold,fast_cold --out build/ota_swing/corners || status=1; \
	signoff sim signoff/inis_dual.toml ota1_loop ota2_loop $(OTA_SWING) \
	  --corner fast_cold --at vdd=1.08 --at temp=125 --at dvdd=1.08 \
	  --at vcm=0.54 --at vrefp=0.79 --at vrefn=0.29 --out build/ota_swing/fast_hot_low || status=1; \
	exit $$status

clean:
	rm -rf build spec
