SHELL := /bin/bash
# lavrin: make sim (the modulator at tt), make layout (the drawn integrators), make
# decimator (the sinc3 benches), make flow (the decimator through ORFS), make test (what CI
# runs), make datasheet-runs and make datasheet (the datasheet's runs and plots, outside CI).
PY ?= python3
# The layout needs the klayout module (the kit's PCells): the EDA Python of the machine.
LAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIG := signoff/lavrin.toml
DRAWN := signoff/lavrin_int1.toml signoff/lavrin_int2.toml

.PHONY: deps deps-layout sim layout pngs test pytest signoff decimator flow crossings datasheet datasheet-runs datasheet-sndr datasheet-dc

deps:
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt

deps-layout:
	$(LAYOUT_PY) -m pip install --no-cache-dir -q -r layout/requirements.txt

# build/layout/lavrin_int1.gds and lavrin_int2.gds (never committed).
layout: deps-layout
	$(LAYOUT_PY) layout/integrators.py

# doc/layout_int1.png and doc/layout_int2.png from the drawn blocks.
pngs: layout
	$(LAYOUT_PY) layout/render.py

# The main job: the modulator at tt through the dc bench (+-half scale and zero input), then
# the loop model at -6 dBFS with the block parameters of tt (bench sndr: prints sndr_db).
sim: deps layout
	signoff sim $(CONFIG) dc --corner tt
	signoff sim $(CONFIG) sndr --corner tt

# The sinc3 decimator: its self-checking bench and its reset test under Icarus.
decimator: deps
	signoff sim $(CONFIG) decimator --corner tt
	signoff sim $(CONFIG) decimator_reset --corner tt

# The decimator through the kit's stock OpenROAD flow (build/flow/, never committed).
flow:
	flow/run.sh build/flow

pytest: deps
	$(PY) -m pytest -q tests

# CI: pytest, the layout, then the whole sign-off of the modulator and of each drawn
# integrator. SIGNOFF FAIL fails; SIGNOFF OPEN lists what is pending.
test: pytest layout
	mkdir -p build; status=0; \
	for cfg in $(CONFIG) $(DRAWN); do \
	  log=build/signoff.$$(basename $$cfg .toml).log; \
	  signoff run $$cfg | tee $$log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

# The crossings of the ranges (slow and cold; fast and hot at low supply; passives against
# transistors), each block's shortest bench once, outside CI (not part of `make test`): two
# cores at most. Report in build/signoff/lavrin_crossings/.
crossings: layout
	signoff run -j 2 crossings/lavrin_crossings.toml

# The datasheet's runs, outside CI (doc/datasheet.py; about two CPU-hours, at most 2 cores,
# one signoff sim at a time): the sndr command bench at the five corners (the loop model's
# parameters, the gnet sweeps), then the whole modulator at five DC inputs, one corner at a
# time (the offset bench, benches/offset.sp, with vin set by --at). Into build/datasheet/.
DATASHEET_RUNS ?= build/datasheet

datasheet-sndr: deps layout
	$(PY) doc/datasheet.py sndr-runs --runs $(DATASHEET_RUNS)

datasheet-dc: deps layout
	$(PY) doc/datasheet.py dc-runs --runs $(DATASHEET_RUNS)

datasheet-runs: datasheet-sndr datasheet-dc

# The datasheet's PNGs in doc/ from those runs; fails when a run, corner or figure is missing.
datasheet: deps
	$(PY) doc/datasheet.py plots --runs $(DATASHEET_RUNS)
