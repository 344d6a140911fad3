# SPDX-License-Identifier: Apache-2.0
# Fabric-clock PLL
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
# the commit that lock-plot names in its title: the whole run's, given on the command line
COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: test pytest layout layout-plot signoff pending lock lock-whole lock-plot vco vco-crossings vco-plot bank refchain search pfdcp vcwin model agree logic budget blocks crossings runtime wires lock-corners reset logic-unit logic-lint rnm-typical flow area power crossings-table clean

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Pump pair on SG13G2, drawn by Magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) sg13g2/cp_pair.tcl < /dev/null

layout-plot: layout
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: PYTHON_EXE (a Python with the klayout module) is not set"; exit 1; }
	$(PYTHON_EXE) sg13g2/cp_pair_png.py build/layout/cp_pair.gds doc/cp_pair_layout.png

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Transistor lock run at N = 16, typical corner
lock:
	signoff sim signoff/pll.toml lock --corner $(CORNER)

lock-corners:
	for corner in tt ss_hot ff_cold; do signoff sim signoff/pll.toml lock --corner $$corner || exit 1; done

# Whole transistor lock run, 200 reference cycles, outside CI (about 33 minutes a corner)
lock-whole:
	$(PYTHON) benches/lock.py --whole --corner $(CORNER)

vco:
	signoff sim signoff/pll.toml vco --corner $(CORNER)

vco-crossings:
	$(PYTHON) benches/vco.py --corner ss_hot --temp -40 --out build/crossings/vco/ss_cold
	$(PYTHON) benches/vco.py --corner ff_cold --temp 125 --vdd 0.665 --out build/crossings/vco/ff_hot_low

lock-plot:
	$(PYTHON) benches/lock_plot.py --run build/lock/whole_tt --vdd 0.7 --out doc/lock_tt.png \
	  --title "Lock at tt, N = 16, whole transistor run (commit $(COMMIT))"

vco-plot:
	$(PYTHON) benches/vco.py --corner tt --plot doc/vco_tuning.png

bank:
	signoff sim signoff/pll.toml bank --corner $(CORNER)

refchain:
	signoff sim signoff/pll.toml refchain --corner $(CORNER)

pfdcp:
	signoff sim signoff/pll.toml pfdcp --corner $(CORNER)

vcwin:
	signoff sim signoff/pll.toml vcwin_mismatch --corner $(CORNER)

model:
	signoff sim signoff/pll.toml model --corner $(CORNER)

agree:
	signoff sim signoff/pll.toml agree --corner $(CORNER)

logic:
	$(PYTHON) benches/logic.py

# The logic bench's parameters, written from the model bench's fit at tt
rnm-typical:
	signoff sim signoff/pll.toml model --corner tt
	$(PYTHON) rnm/typical.py build/signoff/pll.sim.model/spec/model/tt/fit.json rnm/params_typical.json

search:
	signoff sim signoff/pll.toml search --corner $(CORNER)

budget:
	$(PYTHON) model/budget.py

# The doubled-wire study, outside CI: the committed design at wscale 1 and 2, then the table in doc/
WIRES := build/wires
wires:
	rm -rf $(WIRES) && mkdir -p $(WIRES)/single $(WIRES)/double
	git archive HEAD | tar -x -C $(WIRES)/single
	git archive HEAD | tar -x -C $(WIRES)/double
	sed -i 's/^\.param wscale=1$$/.param wscale=2/' $(WIRES)/double/spice/wires.sp
	grep -q '^\.param wscale=2$$' $(WIRES)/double/spice/wires.sp
	-cd $(WIRES)/single && signoff run signoff/pll.toml -j $(JOBS) > run.log 2>&1
	-cd $(WIRES)/double && signoff run signoff/pll.toml -j $(JOBS) > run.log 2>&1
	tail -n 1 $(WIRES)/single/run.log $(WIRES)/double/run.log
	$(PYTHON) benches/wires.py signoff/pll.toml --single $(WIRES)/single/build/signoff/pll/spec/values.csv --double $(WIRES)/double/build/signoff/pll/spec/values.csv > $(WIRES)/table.rst
	cp $(WIRES)/table.rst doc/wires_table.rst

# Block testbenches at the three corners and the crossings, outside CI; the ring start runs about
# 36 CPU minutes at ff 125 C, so the limit is 90
BLOCK_BENCHES := $(wildcard benches/blocks/*_tb.sp)
blocks:
	@for deck in $(BLOCK_BENCHES); do for corner in tt ss_hot ff_cold; do \
	  out=build/blocks/$$(basename $$deck .sp)/$$corner; mkdir -p $$out; \
	  $(PYTHON) benches/blockrun.py $$deck $$corner --minutes 90 --out $$out > $$out/figures.txt \
	    && echo "pass $$deck $$corner" || echo "FAIL $$deck $$corner"; done; done

crossings:
	@for deck in $(BLOCK_BENCHES); do name=$$(basename $$deck .sp); \
	  mkdir -p build/crossings/$$name/ss_cold build/crossings/$$name/ss_cold_high build/crossings/$$name/ff_hot_low; \
	  $(PYTHON) benches/blockrun.py $$deck ss_hot --temp -40 --minutes 90 --out build/crossings/$$name/ss_cold > build/crossings/$$name/ss_cold/figures.txt \
	    && echo "pass $$deck ss -40C" || echo "FAIL $$deck ss -40C"; \
	  $(PYTHON) benches/blockrun.py $$deck ss_hot --temp -40 --vdd 0.735 --minutes 90 --out build/crossings/$$name/ss_cold_high > build/crossings/$$name/ss_cold_high/figures.txt \
	    && echo "pass $$deck ss -40C 0.735V" || echo "FAIL $$deck ss -40C 0.735V"; \
	  $(PYTHON) benches/blockrun.py $$deck ff_cold --temp 125 --vdd 0.665 --minutes 90 --out build/crossings/$$name/ff_hot_low > build/crossings/$$name/ff_hot_low/figures.txt \
	    && echo "pass $$deck ff 125C 0.665V" || echo "FAIL $$deck ff 125C 0.665V"; done

# The table of both, in doc/
crossings-table:
	$(PYTHON) benches/crossings.py --commit $$(git rev-parse --short HEAD)

# Start states of the whole deck at every corner and crossing, outside CI (about half an hour of CPU)
.PHONY: start-sweep
start-sweep:
	$(PYTHON) benches/start_sweep.py --jobs $(JOBS)

# Points and wall time of a 20 ns slice of the whole deck at each corner
runtime:
	$(PYTHON) benches/runtime.py

# Logic: unit self-check, lint and synthesis check, reset test
logic-unit:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/unit.vvp -s pll_logic_tb tb/unit/pll_logic_tb.sv rtl/*.sv
	vvp -n build/rtl/unit.vvp

logic-lint:
	verilator --lint-only -Wall rtl/*.sv --top-module pll_logic
	yosys -q -p "read_slang rtl/*.sv; hierarchy -top pll_logic; proc; opt; check -assert; synth -top pll_logic; stat"

reset:
	$(PYTHON) benches/reset.py

# The logic through the stock OpenROAD flow, then its routed figures
flow:
	$(PYTHON) flow/run.py

# Area estimate by block, with the routed logic's die area from a flow run (LOGIC_UM2, LOGIC_RUN)
area:
	@test -n "$(LOGIC_UM2)" -a -n "$(LOGIC_RUN)" || { echo "area: set LOGIC_UM2 and LOGIC_RUN from a flow run"; exit 1; }
	$(PYTHON) benches/area.py --logic-um2 $(LOGIC_UM2) --logic-run "$(LOGIC_RUN)"

# Supply power by block in lock, from a lock bench run folder (LOCK_RUN) into POWER_OUT
POWER_OUT ?= build/power
power:
	@test -n "$(LOCK_RUN)" || { echo "power: set LOCK_RUN to a lock bench run folder"; exit 1; }
	$(PYTHON) benches/power.py --run $(LOCK_RUN) --out $(POWER_OUT)

clean:
	rm -rf build
