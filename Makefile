PYTHON ?= python3
CORNERS := tt ss ff

PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

.PHONY: all cells gds gmid logic test convert mismatch timestep-case timestep-bounds crossings png rules plots equiv clean flow flow-check power-report

all: cells gds gmid logic

cells: cells/cdac_array.spice benches/falsar_harness.spice benches/cdac_ratio.sp

cells/cdac_array.spice: tools/gen_cdac.py
	$(PYTHON) tools/gen_cdac.py > $@

gds: build/gds/cdac_array.gds

build/gds/cdac_array.gds: tools/draw_cdac.py
	$(PYTHON) tools/draw_cdac.py --out $@

# each block's shortest bench at the two crossings, and the comparator at both duty limits
CROSSINGS := ff_hot_low,ss_cold_high

crossings: all
	signoff sim crossings.toml tgate_settle tgate_droop cdac_cp driver3_settle driver3_overlap \
		comparator_noise --corner $(CROSSINGS) --out build/crossings/blocks -j 4
	signoff sim crossings.toml comparator_speed --corner $(CROSSINGS) --at fast=1,0 \
		--out build/crossings/comparator -j 4
	signoff sim crossings.toml comparator_speed_duty --corner tt,ss_cold,ff_cold,$(CROSSINGS) \
		--at fast=1 --at duty=0.45,0.55 --out build/crossings/duty -j 4

png: doc/cdac_array.png

doc/cdac_array.png: build/gds/cdac_array.gds tools/render_gds.py
	$(PYTHON_KLAYOUT) tools/render_gds.py $< $@

benches/cdac_ratio.sp: tools/gen_ratio_bench.py
	$(PYTHON) tools/gen_ratio_bench.py > $@

benches/falsar_harness.spice: tools/gen_harness.py
	$(PYTHON) tools/gen_harness.py > $@

gmid: $(foreach corner,$(CORNERS),build/gmid/sg13_lv_nmos_$(corner).csv)

build/gmid/sg13_lv_nmos_%.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --corner $* --out build/gmid

logic: build/cosim/sar_ctrl.vvp

build/cosim/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the project's own measure of LU.b and the wide-metal spacing rules, on the drawn array and the routed logic
rules: gds flow
	$(PYTHON_KLAYOUT) tools/rules.py build/gds/cdac_array.gds $(FLOW_WORK)/results/ihp-sg13g2/sar_ctrl/base/6_final.gds

# the clock-gated sar_ctrl against its ungated form (SymbiYosys), and both from a start in reset (Icarus)
equiv:
	formal/equiv.sh

# the datasheet's curves from one convert bench run, for example
# make plots CONVERT_RUN=build/signoff/falsar/spec/convert/tt_fast_1.0
plots:
	$(PYTHON) tools/plot_datasheet.py $(CONVERT_RUN) --out doc

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

.PHONY: logic-check logic-activity

# the logic bench and reset test, as the logic command bench runs them
logic-check:
	$(PYTHON) tb/run_logic.py

# switching activity of sar_ctrl over a sine of codes at each rate, scope logic_bench/dut
logic-activity: build/logic/sar_ctrl_fast.vcd build/logic/sar_ctrl_low.vcd

build/logic/sar_ctrl_%.vcd: tb/logic_bench.sv tb/run_logic.py rtl/sar_ctrl.sv
	$(PYTHON) tb/run_logic.py --activity $* $@

# the stock flow follows only its own stages, so a change to its inputs starts it afresh
FLOW_WORK := build/flow/sar_ctrl
FLOW_FINAL := $(FLOW_WORK)/results/ihp-sg13g2/sar_ctrl/base/6_final.odb

flow: $(FLOW_FINAL)

$(FLOW_FINAL): rtl/sar_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
		flow/fastroute.tcl
	rm -rf $(FLOW_WORK)/results $(FLOW_WORK)/logs $(FLOW_WORK)/reports $(FLOW_WORK)/objects
	mkdir -p $(FLOW_WORK)
	flow/run.sh > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; rm -f $@; exit 1; }

flow-check: flow
	$(PYTHON) flow/flow_check.py

# The logic bench runs around the routed netlist, so that every net carries its own activity.
# An RTL dump (logic-activity) names only the ports of the routed netlist.
$(FLOW_WORK)/activity_%.vcd: $(FLOW_FINAL) tb/logic_bench.sv flow/activity.sh
	flow/activity.sh $* $@

# the routed netlist at the typical corner
POWER_VCD_FAST ?= $(FLOW_WORK)/activity_fast.vcd
POWER_VCD_LOW ?= $(FLOW_WORK)/activity_low.vcd
POWER_SCOPE ?= logic_bench/dut

power-report: $(FLOW_WORK)/power_fast.rpt

$(FLOW_WORK)/power_fast.rpt: $(FLOW_FINAL) flow/power.sh flow/power.tcl $(POWER_VCD_FAST) $(POWER_VCD_LOW)
	flow/power.sh $(POWER_VCD_FAST) $(POWER_VCD_LOW) $(POWER_SCOPE)

convert: all
	signoff sim signoff/falsar.toml convert --corner tt --at fast=1 --samples 0

# the stopped time step cases rerun alone, every node written over their last stretch:
# ff_cold in the low-power range at a 16th of the period and ff_hot in the fast range at an 8th
timestep-case: all
	status=0; \
	signoff sim timestep.toml timestep_case --corner ff_cold --at fast=0 --at steps=16 --at stop_us=19.39 \
		--at window_ns=15 --samples 0 -j 1 --out build/timestep/case_ff_cold_f0 || status=1; \
	signoff sim timestep.toml timestep_case --corner ff_hot --at fast=1 --at steps=8 --at stop_us=4.57 \
		--at window_ns=5 --samples 0 -j 1 --out build/timestep/case_ff_hot_f1 || status=1; \
	exit $$status

# the same two cases, all nine conversions at three step bounds
TIMESTEP_BOUNDS ?= 8,16,40
TIMESTEP_JOBS ?= 3

timestep-bounds: all
	status=0; \
	signoff sim timestep.toml convert_step --corner ff_cold --at fast=0 --at steps=$(TIMESTEP_BOUNDS) \
		--at conversions=9 --samples 0 -j $(TIMESTEP_JOBS) --out build/timestep/bounds_ff_cold_f0 || status=1; \
	signoff sim timestep.toml convert_step --corner ff_hot --at fast=1 --at steps=$(TIMESTEP_BOUNDS) \
		--at conversions=9 --samples 0 -j $(TIMESTEP_JOBS) --out build/timestep/bounds_ff_hot_f1 || status=1; \
	exit $$status

# two mismatch samples a seed, each seed in its own run folder
MISMATCH_SEEDS ?= 2 3 4
MISMATCH_JOBS ?= 4

mismatch: all
	status=0; for seed in $(MISMATCH_SEEDS); do \
		signoff sim signoff/falsar.toml convert --corner tt --at fast=1 --samples 2 --seed $$seed \
			-j $(MISMATCH_JOBS) --out build/mismatch/seed_$$seed || status=1; \
	done; exit $$status

clean:
	rm -rf build
