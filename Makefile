COSIM = build/cosim
SELECTOR = build/selector

.PHONY: all cosim selector test modulator sizing clean layout layout-plots

PYTHON_EXE ?= python3

all: cosim $(SELECTOR)/selector.vvp layout

# drawn cells of the first integrator, from the kit's PCells
layout:
	$(PYTHON_EXE) layout/draw.py build/gds

# pictures of the drawn cells in doc/
layout-plots: layout
	$(PYTHON_EXE) doc/layout_plots.py build/gds

test:
	python3 -m pytest -q tests

# whole modulator on transistors at the typical corner
modulator: cosim layout
	signoff sim signoff/dsm.toml modulator --corner tt

# crossed corners, run by hand and kept out of CI
.PHONY: crossed
crossed: cosim layout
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

# selector bench
selector:
	python3 benches/selector.py

$(SELECTOR)/selector_tb.sv: benches/selector.py
	mkdir -p $(SELECTOR)
	python3 benches/selector.py --testbench $@

$(SELECTOR)/selector.vvp: rtl/selector.sv $(SELECTOR)/selector_tb.sv
	iverilog -g2012 -o $@ $^
