COSIM = build/cosim
SELECTOR = build/selector

.PHONY: all cosim selector test modulator sizing clean layout extract layout-plots model estimates modes sweep sfdr-budget

PYTHON_EXE ?= python3

all: cosim $(SELECTOR)/selector.vvp extract model

# drawn cells of the first integrator, from the kit's PCells
layout:
	$(PYTHON_EXE) layout/draw.py build/gds

# their extraction by Magic (each cell's own configuration) with each transistor's parallel fingers joined as
# one device of m fingers, which the modulator's configuration simulates; a drawing that does not match its
# schematic stops here
EXTRACTED = ota int1_sc

extract: layout
	for cell in $(EXTRACTED); do \
		signoff extract signoff/$$cell.toml $$cell && \
		python3 layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; \
	done

# latch-up tie distance of every part of each drawn cell's active areas (LU.a, LU.b)
.PHONY: latchup
latchup: layout
	python3 layout/latchup.py build/gds/ota.gds build/gds/int1_sc.gds

# pictures of the drawn cells in doc/
layout-plots: layout
	$(PYTHON_EXE) doc/layout_plots.py build/gds

test:
	python3 -m pytest -q tests

# whole modulator on transistors at the typical corner
modulator: cosim extract
	signoff sim signoff/dsm.toml modulator --corner tt

# crossed corners, run by hand and kept out of CI
.PHONY: crossed
crossed: cosim extract
	signoff run -j 2 crossed/crossed.toml

# gm/id and delay tables behind the sizes in cells/
sizing:
	python3 sizing/gmid.py
	python3 sizing/delay.py

clean:
	rm -rf build

# selector co-simulation library for d_cosim
cosim: $(COSIM)/selector_cosim.so

$(COSIM)/selector_cosim.so: rtl/selector_cosim.v rtl/selector.sv
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen -- --top-module selector_cosim \
		$(abspath rtl/selector_cosim.v) $(abspath rtl/selector.sv)
	test -f $@

# real-number model with the selector in its loop
MODEL = build/model
MODEL_SOURCES = model/model_params.sv model/dsm_model.sv model/dsm_bench.sv rtl/selector.sv

model: $(MODEL)/dsm_model

$(MODEL)/dsm_model: $(MODEL_SOURCES)
	rm -rf $(MODEL)
	mkdir -p $(MODEL)
	verilator --binary -Wall -Wno-BLKSEQ -j 2 --top-module dsm_bench -O3 \
		-CFLAGS -O2 -Mdir $(MODEL)/obj -o dsm_model $(MODEL_SOURCES)
	cp $(MODEL)/obj/dsm_model $@

# selector bench
selector:
	python3 benches/selector.py

$(SELECTOR)/selector_tb.sv: benches/selector.py
	mkdir -p $(SELECTOR)
	python3 benches/selector.py --testbench $@

$(SELECTOR)/selector.vvp: rtl/selector.sv $(SELECTOR)/selector_tb.sv
	iverilog -g2012 -o $@ $^

# per-corner figures that the model's sampled runs take from its plain runs
estimates: cosim extract model
	python3 model/estimates.py

# longer model records on the parameter files of the last sign-off run, kept out of CI
MODEL_RUNS = build/signoff/dsm/spec/model

modes: model
	python3 model/modes.py $(MODEL_RUNS)/tt_sample_*/model.params

sweep: model
	python3 model/sweep.py $(MODEL_RUNS)/tt/model.params

# each corner's worst sample again with each source of spurs removed in turn, kept out of CI
sfdr-budget: model
	python3 model/sfdr_budget.py $(MODEL_RUNS)/*/model.params
