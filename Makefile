# interval-ohmmeter: benches, extractor tests and sign-off

PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
RS ?= 60k
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv test pytest signoff run lock records record-sum-load record-equal record-faulty-sensor record-half-step clean

all: test

# BUILD
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# TEST
pytest: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory pytest && \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	echo; echo "signoff/pending:"; grep -v '^[[:space:]]*$$' signoff/pending; \
	echo; echo "wall time of make test: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# ONE CONVERSION
run: venv
	$(VENV)/bin/python -m ohmmeter.run --sensor $(RS)

# RECORDED RUNS
records: record-sum-load record-equal record-faulty-sensor record-half-step

record-sum-load: venv
	for load in 1p 2p 4p; do \
		signoff sim signoff/ohmmeter.toml intercept --corner tt --at csum=$$load || exit 1; \
	done

record-equal: venv
	signoff sim signoff/ohmmeter.toml equal_channels --corner tt

record-faulty-sensor: venv
	signoff sim signoff/ohmmeter.toml faulty_sensor --corner tt

record-half-step: venv
	signoff sim signoff/ohmmeter.toml ratio20k_half_step --corner tt

clean:
	rm -rf build
