# UNABAND: tunable current-mode bandpass filter IP on SKY130.
#   make sim [CORNER=tt TEMP=27 VDD=1.8 TUNE=3]   the whole filter's AC, THD, supply-current and noise
#                                                 benches in ngspice (schematic netlists)
#   make layout                                   draws the core: build/layout/unaband_core.gds
#   make blocks                                   block benches at tt
#   make crossings                                block and system benches at the corner crossings
#   make test                                     measurement tests, the layout, then the sign-off
CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
TUNE   ?= 3
PYTHON ?= python3

.PHONY: sim blocks crossings test pytest signoff layout model budget datasheet
sim:
	$(PYTHON) -m unaband.sim --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --tune $(TUNE)

layout:
	$(PYTHON) layout/core.py

blocks: layout
	signoff sim signoff/unaband.toml tb_input tb_cccii tb_buffer tb_bias --corner tt

crossings: layout
	signoff sim benches/crossings.toml tb_cccii tb_buffer tb_bias tb_input ac thd startup --out build/crossings

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The core's drawn view first (DRC, LVS and its own row), then the whole filter on its extraction.
# The last line decides: only SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on
# signoff/pending, which is printed here.
signoff:
	@echo "== signoff/pending (open items)"; cat signoff/pending
	signoff run signoff/core.toml
	signoff run signoff/unaband.toml

# Not built yet: each fails, naming its item on signoff/pending.
model:
	@echo "make model: not built yet (signoff/pending: model)"; exit 1
budget:
	@echo "make budget: not built yet (signoff/pending: budget)"; exit 1
datasheet:
	@echo "make datasheet: not built yet (signoff/pending: datasheet)"; exit 1
