# UNABAND: tunable current-mode bandpass filter IP on SKY130.
#   make sim [CORNER=tt TEMP=27 VDD=1.8 TUNE=3]   AC, THD, supply-current and noise benches in
#                                                 ngspice; prints f0, Q, H0, THD and supply current
#   make blocks                                   block benches tb_cccii, tb_buffer, tb_bias at tt
#   make test                                     measurement tests, then the sign-off
CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
TUNE   ?= 3
PYTHON ?= python3

.PHONY: sim blocks test pytest signoff layout model budget datasheet
sim:
	$(PYTHON) -m unaband.sim --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --tune $(TUNE)

blocks:
	signoff sim signoff/unaband.toml tb_cccii --corner tt
	signoff sim signoff/unaband.toml tb_buffer --corner tt
	signoff sim signoff/unaband.toml tb_bias --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The last line of the sign-off decides: only SIGNOFF PASS is signed off; SIGNOFF OPEN means every
# miss is on signoff/pending, which is printed here.
signoff:
	@echo "== signoff/pending (open items)"; cat signoff/pending
	signoff run signoff/unaband.toml

# Not built yet: each fails, naming its item on signoff/pending.
layout:
	@echo "make layout: not built yet (signoff/pending: layout-core)"; exit 1
model:
	@echo "make model: not built yet (signoff/pending: model)"; exit 1
budget:
	@echo "make budget: not built yet (signoff/pending: budget)"; exit 1
datasheet:
	@echo "make datasheet: not built yet (signoff/pending: datasheet)"; exit 1
