PYTHON ?= python3
CORNERS := tt ss ff

.PHONY: all cells gmid logic test convert clean

all: cells gmid logic

cells: cells/cdac_array.spice benches/falsar_harness.spice

cells/cdac_array.spice: tools/gen_cdac.py
	$(PYTHON) tools/gen_cdac.py > $@

benches/falsar_harness.spice: tools/gen_harness.py
	$(PYTHON) tools/gen_harness.py > $@

gmid: $(foreach corner,$(CORNERS),build/gmid/sg13_lv_nmos_$(corner).csv)

build/gmid/sg13_lv_nmos_%.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --corner $* --out build/gmid

logic: build/cosim/sar_ctrl.vvp

build/cosim/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

convert: all
	signoff sim signoff/falsar.toml convert --corner tt --at fast=1

clean:
	rm -rf build
