SHELL := /bin/bash
# lavrin: make sim (the modulator at tt), make test (what CI runs).
PY ?= python3
CONFIG := signoff/lavrin.toml

.PHONY: deps sim test pytest signoff

deps:
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt

# The main job: the modulator at tt through the dc bench (+-half scale and zero input).
sim: deps
	signoff sim $(CONFIG) dc --corner tt

pytest: deps
	$(PY) -m pytest -q tests

# CI: pytest, then the whole sign-off. SIGNOFF FAIL fails; SIGNOFF OPEN lists what is pending.
test: pytest
	mkdir -p build; signoff run $(CONFIG) | tee build/signoff.log; \
	  status=$${PIPESTATUS[0]}; tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; exit $$status
