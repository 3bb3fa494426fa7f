PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
RS ?= 60k
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv test pytest layout flow signoff run lock records record-sum-load record-equal record-shunt-mismatch record-faulty-sensor record-half-step record-intercept-mismatch record-intercept-mismatch-crossings record-ratio-mismatch record-crossings record-comp-delay record-waveform record-counter-loop record-switch-gate-resistance clean

all: test

# BUILD
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# LAYOUT
# GDS of the drawn core under build/gds, never committed
DRAWN := opamp comparator intcap switches

layout: venv
	@for block in $(DRAWN); do $(VENV)/bin/python layout/$$block.py || exit 1; done

# COUNTER THROUGH THE STOCK FLOW
# results under build/flow, never committed
flow:
	bash flow/run.sh

# TEST
pytest: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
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
# outside CI; their results are kept in doc/records.md
RECORDS := records/records.toml
OUT := build/records

records: record-sum-load record-equal record-shunt-mismatch record-faulty-sensor record-half-step record-intercept-mismatch record-intercept-mismatch-crossings record-ratio-mismatch record-crossings record-comp-delay record-waveform record-counter-loop record-switch-gate-resistance

record-sum-load: venv layout
	signoff sim $(RECORDS) sum_load --corner tt --at csum=1p,2p,4p --out $(OUT)/sum_load

record-equal: venv layout
	signoff sim $(RECORDS) equal_channels --corner tt,ss_cold,ff_hot --at rsens=100k --out $(OUT)/equal

record-shunt-mismatch: venv layout
	signoff sim $(RECORDS) shunt_mismatch --corner tt --at cres_sensor=0.075p,0.125p --out $(OUT)/shunt_sensor
	signoff sim $(RECORDS) shunt_mismatch --corner tt --at cres_reference=0.075p,0.125p --out $(OUT)/shunt_reference

record-faulty-sensor: venv layout
	signoff sim $(RECORDS) faulty_sensor --corner tt --out $(OUT)/faulty_sensor

record-half-step: venv layout
	signoff sim records/half_step.toml ratio20k --corner tt --at step_max=1n --out $(OUT)/half_step

CROSSING_BENCHES := bias switch_ron comp_thresholds comp_kick stability ratio20k intercept

# the supply against each extreme corner's own direction (ff, 1.71 V with high R and C is a corner
# of the configuration itself); each of the three runs goes ahead when another misses a row, and
# the target fails if any did
record-crossings: venv layout
	@status=0; \
	signoff sim -j $(JOBS) signoff/ohmmeter.toml $(CROSSING_BENCHES) --corner ss_cold,ss_cold_low_rc --at vdd=1.89 --out $(OUT)/slow_cold_high_supply || status=1; \
	signoff sim -j $(JOBS) signoff/ohmmeter.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.71 --out $(OUT)/fast_hot_low_supply || status=1; \
	signoff sim $(RECORDS) sum_load --corner ff_hot_low_supply_nominal_rc --out $(OUT)/fast_hot_low_supply_nominal_rc || status=1; \
	exit $$status

record-comp-delay: venv layout
	signoff sim signoff/ohmmeter.toml comp_delay --corner tt,ss_cold,ff_hot --out $(OUT)/comp_delay

record-waveform: venv layout
	signoff sim $(RECORDS) waveform --corner tt --out $(OUT)/waveform

record-counter-loop: venv layout
	mkdir -p $(OUT)
	iverilog -g2012 -o $(OUT)/counter_cosim.vvp records/counter_cosim.sv rtl/counter.sv
	signoff sim $(RECORDS) counter_loop --corner tt --out $(OUT)/counter_loop
	signoff sim $(RECORDS) counter_loop --corner tt --at rsens=1 --out $(OUT)/counter_loop_short

# switch_ron with resistance on the rail gates, beside the capacitance-only extraction of sign-off
GATE_RESISTANCE := $(OUT)/switch_gate_resistance

record-switch-gate-resistance: venv layout
	rm -rf $(GATE_RESISTANCE)
	mkdir -p $(GATE_RESISTANCE)/rc
	GDS=build/gds/switches.gds EXTRACT_DIR=$(GATE_RESISTANCE)/rc magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc records/switch_gate_resistance.tcl \
		> $(GATE_RESISTANCE)/rc/magic.log 2>&1
	signoff sim records/switch_gate_resistance.toml switch_ron --corner tt,ss_cold,ff_hot -j 2 --out $(GATE_RESISTANCE)/with_resistance
	signoff sim signoff/switches.toml switch_ron --corner tt,ss_cold,ff_hot -j 2 --out $(GATE_RESISTANCE)/capacitance_only

record-intercept-mismatch: venv layout
	signoff sim -j $(JOBS) signoff/ohmmeter.toml intercept --corner tt,ss_cold --samples 30 --out $(OUT)/intercept_mismatch

# the same 30 seeds at the two crossings of passives against transistors
record-intercept-mismatch-crossings: venv layout
	signoff sim -j $(JOBS) signoff/ohmmeter.toml intercept --corner ss_cold_low_rc,ff_hot_high_rc --samples 30 --out $(OUT)/intercept_mismatch_crossings

# each seed's 20 kOhm ratio at tt, ss_cold and both crossings
record-ratio-mismatch: venv layout
	signoff sim -j $(JOBS) signoff/ohmmeter.toml ratio20k --corner tt,ss_cold,ss_cold_low_rc,ff_hot_high_rc --samples 30 --out $(OUT)/ratio20k_mismatch

clean:
	rm -rf build
