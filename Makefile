# UNABAND: tunable current-mode bandpass filter IP on SKY130.
#   make sim [CORNER=tt TEMP=27 VDD=1.8 TUNE=3 ORDER=2]  the whole filter's AC, THD, supply-current and
#                                                 noise benches in ngspice (schematic netlists); ORDER=4
#                                                 runs the fourth-order filter's
#   make layout                                   draws the core, the input stage, the bias, the link and
#                                                 both macros: build/layout/unaband_core.gds ... unaband4.gds
#   make blocks                                   block benches at tt
#   make crossings                                block and system benches at the corner crossings
#   make flow                                     the TUNE register's OpenROAD flow: slack and violations
#   make logic                                    the TUNE register's reset test and its bench around the model
#   make model [CORNER=tt TEMP=27 VDD=1.8]         compiles the Verilog-A models and fits them at one corner
#   make budget                                   the models' error budgets: doc/budget.csv, doc/budget4.csv
#   make noise-split                              the output noise by device group: doc/noise-split.md
#   make curves                                   THD against amplitude, noise spectrum, dynamic range: doc/
#   make record                                   the last sign-off run's figures and curves: doc/
#   make datasheet                                doc/datasheet.md from the recorded figures and the budget
#   make test                                     measurement tests, the layout, then the sign-off
CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
TUNE   ?= 3
ORDER  ?= 2
PYTHON ?= python3

.PHONY: sim blocks crossings test pytest signoff layout rtl model budget noise-split curves record datasheet
sim:
	$(PYTHON) -m unaband.sim --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --tune $(TUNE) --order $(ORDER)

layout:
	$(PYTHON) layout/core.py
	$(PYTHON) layout/input.py
	$(PYTHON) layout/bias.py
	$(PYTHON) layout/link.py
	$(PYTHON) layout/unaband.py
	$(PYTHON) layout/unaband4.py

blocks: layout
	signoff sim signoff/unaband.toml tb_input tb_cccii tb_buffer tb_bias --corner tt

crossings: layout
	signoff sim benches/crossings.toml tb_cccii tb_buffer tb_bias tb_input ac thd startup --out build/crossings

test: pytest layout rtl signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Each drawn leaf first (DRC, LVS and its own row), then the macros as one cell each, then the
# whole filters on the leaves' extractions.
# The last line decides: only SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on
# signoff/pending, which is printed here. The leaves' drawings and the TUNE register's Icarus build
# (which the retuning bench runs) come first, so that it runs by itself on a fresh clone.
signoff: layout rtl
	@echo "== signoff/pending (open items)"; cat signoff/pending
	signoff run signoff/core.toml
	signoff run signoff/input.toml
	signoff run signoff/bias.toml
	signoff run signoff/link.toml
	signoff run signoff/macro.toml
	signoff run signoff/macro4.toml
	signoff run signoff/unaband.toml
	signoff run signoff/unaband4.toml

# The TUNE register for Icarus and d_cosim
rtl: build/rtl/unaband_tune.vvp

build/rtl/unaband_tune.vvp: rtl/unaband_tune.sv benches/unaband_tune_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s unaband_tune_cosim -o $@ $^

# The TUNE register's reset test in Icarus and its self-checking bench around the model
.PHONY: logic
logic:
	$(PYTHON) -m unaband.logic

# The TUNE register on sky130hd, routed and timed: build/flow
.PHONY: flow
flow:
	flow/run.sh

# The Verilog-A models: build/model/unaband.osdi, and their parameters fitted at one corner on the
# schematics, build/model/<corner>_<temp>C_<vdd>V/fit/unaband.mod and unaband4.mod
model:
	$(PYTHON) -m model.fit --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

# The models' error budgets over the corners, codes and temperatures: doc/budget.csv, and
# doc/budget4.csv for the fourth order's fc and bandwidth
budget:
	$(PYTHON) -m model.budget

# The output noise at TUNE=3 split by device group, at three corners on the schematics, with
# C0 = 2 pF and 47 pF for the transducer's part: doc/noise-split.md
noise-split:
	rm -rf build/noise-split
	signoff sim signoff/unaband.toml noise_split --corner tt,ss_cold,ff_hot --schematic --at c0=2p,47p --out build/noise-split
	$(PYTHON) -m unaband.noise_split build/noise-split/spec/noise_split

# THD against input amplitude at TUNE=0 and the output noise spectrum at TUNE=3, tt, with the
# dynamic range: doc/dynamic-range.csv and doc/plots (needs matplotlib)
curves: layout
	rm -rf build/curves
	signoff sim signoff/unaband.toml thd_sweep --corner tt --at tune=0 --out build/curves/sweep
	signoff sim signoff/unaband.toml noise --corner tt --at tune=3 --out build/curves/noise
	$(PYTHON) -m unaband.curves

# The last whole sign-off runs' figures and curves: doc/signoff-figures.csv, doc/signoff-codes.csv,
# doc/signoff-figures4.csv and doc/plots (needs matplotlib)
record:
	$(PYTHON) -m unaband.record

# The datasheet from the recorded figures and the budget: doc/datasheet.md; it reads the macros'
# sizes from their drawings, so the layout is drawn first
datasheet: layout
	$(PYTHON) -m unaband.datasheet
