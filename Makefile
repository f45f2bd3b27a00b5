PYTHON  ?= python3
CONFIG  := signoff/tsuru_buffer.toml
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: demo test pytest signoff tables map tops benches fsm pending clean

# DEMO
# The typical write-and-read bench on the whole macro, then what it wrote and read
demo: build/fsm/cal_fsm.vvp
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) scripts/demo.py benches/function.expect build/signoff/tsuru_buffer.sim.function/spec/function/tt

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every row of every configuration in signoff/; the verdict is the last line
signoff: build/fsm/cal_fsm.vvp
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done
	for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

pending:
	cat signoff/pending

# CALIBRATION LOGIC
# The compiled image that d_cosim loads inside the macro benches
build/fsm/cal_fsm.vvp: rtl/cal_fsm.sv
	mkdir -p build/fsm
	iverilog -g2012 -o $@ $<

fsm: build/fsm/cal_fsm.vvp
	$(PYTHON) scripts/fsm_bench.py build/fsm/bench

# GENERATED VIEWS
tables:
	$(PYTHON) scripts/gmid.py

map:
	$(PYTHON) scripts/hybrid_map.py sweep
	$(PYTHON) scripts/hybrid_map.py choose

tops:
	$(PYTHON) scripts/gen_tops.py --map array/flavour_map.txt --out array

benches:
	$(PYTHON) scripts/gen_benches.py --out benches

clean:
	rm -rf build
