PYTHON  ?= python3
CONFIG  := signoff/tsuru_buffer.toml
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml %_shared.toml,$(wildcard signoff/*.toml))

.PHONY: demo test pytest signoff gds picture tables map tops benches fsm flow model-params pending clean

# DEMO
# The typical write-and-read bench on the whole macro, then what it wrote and read
demo: build/fsm/cal_fsm.vvp
	@echo "make demo: one ngspice run of the whole macro at tt, about ten minutes"
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) scripts/demo.py benches/function.expect build/signoff/tsuru_buffer.sim.function/spec/function/tt

# TESTS
test:
	@echo "make test: pytest, then signoff run of every configuration, about 45 minutes on 8 cores"
	$(MAKE) pytest signoff

# pytest and NumPy go to the user's site when missing. A Python that its distribution manages
# refuses even a user install, so pip is asked again with --break-system-packages.
pytest:
	$(PYTHON) -c "import pytest, numpy, gdstk" 2>/dev/null || $(PYTHON) -m pip install --user --no-cache-dir pytest numpy gdstk \
	    || $(PYTHON) -m pip install --user --no-cache-dir --break-system-packages pytest numpy gdstk
	$(PYTHON) -m pytest -q tests

# Every row of every configuration in signoff/; the verdict is the last line
signoff: build/fsm/cal_fsm.vvp gds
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

# Synthesis to routed layout in the kit's OpenROAD flow at the slow and fast corners, then its
# worst slacks and routing violations
flow:
	$(PYTHON) scripts/flow_bench.py build/flow

# MODEL
# The model's parameters at each corner, from the model bench's folder of a signoff run
RUN ?= build/signoff/tsuru_buffer
model-params:
	$(PYTHON) scripts/model_params.py $(RUN)/spec/model --source "$(SOURCE)"

# LAYOUT
# Bit cells, the mixed 2 x 2 block, the sense slice and the replica, drawn by one gdstk script
gds:
	$(PYTHON) layout/core.py --out build/gds
	signoff extract -D replica_netlist= -D periphery_netlist= signoff/tsuru_core.toml replica_load replica_periphery
	mkdir -p build/merged
	$(PYTHON) layout/merge.py build/extracted/replica_load.spice build/merged/replica_load.spice
	$(PYTHON) layout/merge.py build/extracted/replica_periphery.spice build/merged/replica_periphery.spice

# The picture in the documentation, from KLayout in batch mode
picture: gds
	klayout -b -r layout/picture.py -rd gds=build/gds/sense_slice.gds -rd png=doc/slice_layout.png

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

# DATASHEET
# The standby bench at tt and ff_hot (about a minute), then doc/datasheet_rows.rst and the plots in
# doc/plots/ from the signoff runs in RUN and CORE; LABEL names that run in each plot
CORE  ?= build/signoff/tsuru_core
LABEL ?= signoff run in $(RUN)
.PHONY: datasheet
datasheet:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --user --no-cache-dir matplotlib \
	    || $(PYTHON) -m pip install --user --no-cache-dir --break-system-packages matplotlib
	signoff sim $(CONFIG) standby --corner tt,ff_hot -j 2
	$(PYTHON) scripts/datasheet.py --run $(RUN) --core $(CORE) --standby build/signoff/tsuru_buffer.sim.standby \
	    --label "$(LABEL)" --out doc

# CROSSINGS
# The shortest bench of each block once at the crossings of supply and temperature, and codes
# carried from one end of the range to the other, outside CI. It takes about 5 CPU hours: about
# an hour of wall time in four lanes of two cores. Its figures are in build/crossings/runs/summary.md.
.PHONY: crossings
crossings: build/fsm/cal_fsm.vvp gds
	@echo "make crossings: about 5 CPU hours, about an hour on 8 cores"
	$(PYTHON) scripts/crossings.py run
