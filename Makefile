PYTHON ?= python3
CORNERS := tt ss ff

.PHONY: all cells gmid logic test signoff clean

all: cells gmid logic

cells: cells/cdac_array.spice

cells/cdac_array.spice: tools/gen_cdac.py
	$(PYTHON) tools/gen_cdac.py > $@

gmid: $(foreach corner,$(CORNERS),build/gmid/sg13_lv_nmos_$(corner).csv)

build/gmid/sg13_lv_nmos_%.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --corner $* --out build/gmid

clean:
	rm -rf build
