export TMPDIR = /tmp

KIT_HD   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RTL_OUT  = build/rtl
CTRL_PORTS = CLK,MODE,RSTN,DEC,PCK,CMPCK,READY,VDD,VSS

.PHONY: all rtl routed stress-report rtl-test logic saves layout layout-png model-params datasheet-plots test signoff check

all: rtl routed saves layout

# CONTROLLER NETLISTS
rtl: $(RTL_OUT)/vbb_ctrl.spice

$(RTL_OUT)/vbb_ctrl.v $(RTL_OUT)/vbb_ctrl.json &: rtl/vbb_ctrl.sv rtl/synth.tcl
	mkdir -p $(RTL_OUT)
	yosys -q -l $(RTL_OUT)/yosys.log -c rtl/synth.tcl

$(RTL_OUT)/vbb_ctrl.spice: $(RTL_OUT)/vbb_ctrl.json tools/spice_netlist.py
	python3 tools/spice_netlist.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
		--top vbb_ctrl --ports $(CTRL_PORTS) -o $@

# ROUTED CONTROLLER
# The benches simulate the flow's routed netlist, clock-tree buffers included. The flow
# keeps its own stages up to date only by their files, so a changed input starts it afresh.
FLOW_OUT   = build/flow
FLOW_FINAL = $(FLOW_OUT)/results/sky130hd/vbb_ctrl/base/6_final.v
ROUTED_OUT = build/routed
KIT_LIB_TT = $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

routed: $(ROUTED_OUT)/vbb_ctrl.spice

$(FLOW_FINAL): rtl/vbb_ctrl.sv $(wildcard flow/*)
	rm -rf $(FLOW_OUT)
	python3 flow/flow.py

$(ROUTED_OUT)/vbb_ctrl.json: $(FLOW_FINAL)
	mkdir -p $(ROUTED_OUT)
	yosys -q -l $(ROUTED_OUT)/yosys.log -p "read_liberty -lib $(KIT_LIB_TT); read_verilog $<; hierarchy -top vbb_ctrl; write_json $@"

$(ROUTED_OUT)/vbb_ctrl.spice: $(ROUTED_OUT)/vbb_ctrl.json tools/spice_netlist.py
	python3 tools/spice_netlist.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
		--top vbb_ctrl --ports $(CTRL_PORTS) -o $@

# CONTROLLER TESTBENCH
# The same bench runs on the RTL and on the mapped netlist with the kit's functional cell models.
IVERILOG = iverilog -g2012 -Wall -Wno-timescale

rtl-test: $(RTL_OUT)/vbb_ctrl.v
	mkdir -p $(RTL_OUT)/test
	$(IVERILOG) -o $(RTL_OUT)/test/rtl.vvp tests/rtl/vbb_ctrl_tb.sv rtl/vbb_ctrl.sv
	vvp -n $(RTL_OUT)/test/rtl.vvp
	$(IVERILOG) -Wno-portbind -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(RTL_OUT)/test/gates.vvp \
		tests/rtl/vbb_ctrl_tb.sv $(RTL_OUT)/vbb_ctrl.v \
		$(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
	vvp -n $(RTL_OUT)/test/gates.vvp

# LOGIC BENCH
# The controller around the model, and the testbench above as the reset test, in build/logic
logic: $(RTL_OUT)/vbb_ctrl.v
	python3 tools/logic_bench.py

# BENCH SAVE LIST
# Every net a thin device touches in the top-level benches, for the stress post script
saves: build/saves/dut.spice

build/saves/dut.spice: benches/dut.spice benches/gaincell_array.spice $(wildcard circuits/*.spice) \
		$(ROUTED_OUT)/vbb_ctrl.spice tools/stress.py
	mkdir -p build/saves
	python3 tools/stress.py saves --netlist benches/dut.spice $(wildcard circuits/vbb_*.spice) > $@.tmp
	mv $@.tmp $@

# DRAWN CORE
# Magic runs in the output folder, so its scratch files stay under build/
MAGIC      = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_OUT = build/layout
LAYOUT_CELLS = vbb_pump vbb_ecg vbb_clkdrv vbb_cmp vbb_div
PYTHON_EXE ?= python3

layout: $(LAYOUT_CELLS:%=$(LAYOUT_OUT)/%.gds)

$(LAYOUT_OUT)/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(LAYOUT_OUT)
	rm -f $@
	cd $(LAYOUT_OUT) && $(MAGIC) ../../$< < /dev/null > $*.log 2>&1
	@! grep "^Error" $(LAYOUT_OUT)/$*.log
	test -s $@

layout-png: $(LAYOUT_CELLS:%=doc/img/%.png)

doc/img/%.png: $(LAYOUT_OUT)/%.gds layout/gds_png.py
	mkdir -p doc/img
	$(PYTHON_EXE) layout/gds_png.py $< $@

# MODEL PARAMETERS
# The logic bench runs the model with the parameters that the model bench fits at tt.
model-params: all
	signoff sim signoff/vbbgen.toml model --corner tt
	mkdir -p model/params
	sed "1s/\.\( Do not edit\)/ (make model-params).\1/" build/signoff/vbbgen.sim.model/spec/model/tt/vbb_params.svh > model/params/tt.svh

# DATASHEET CURVES
# From the last sign-off run's spec folder and the sweeps of make sweeps
datasheet-plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q -r requirements-doc.txt
	python3 tools/datasheet_plots.py --spec build/signoff/vbbgen/spec --sweeps build/sweeps --out doc/img

# TESTS AND SIGN-OFF
test: rtl-test routed
	python3 -m pytest -q tests

# Four simulations at once: on the 8-core CI machine eight single-threaded ngspice runs took 1.4
# times the CPU time of four, and five took CI over its CPU budget once the retention and
# function decks ran at reltol=1e-4.
SIGNOFF_JOBS ?= 4

signoff: all
	signoff run -j $(SIGNOFF_JOBS) signoff/vbb_core.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/vbbgen.toml

check: test signoff stress-report
	@echo "== signoff/pending"
	@cat signoff/pending

# STRESS MAXIMA
# The device, terminal pair and time of the largest voltages in each stress run of the sign-off
stress-report:
	@logs=$$(ls build/signoff/vbbgen/spec/pumpdown/*/post.log build/signoff/vbbgen/spec/startup/*/post.log 2>/dev/null); \
	test -n "$$logs" || { echo "no stress report under build/signoff/vbbgen/spec" >&2; exit 1; }; \
	for log in $$logs; do \
		echo "== $$log"; \
		grep -A3 "^# worst thin devices of the IP" $$log || { echo "no stress report in $$log" >&2; exit 1; }; \
	done

# STOCK FLOW
# The controller placed and routed by OpenROAD-flow-scripts, outputs in build/flow
.PHONY: flow

flow:
	python3 flow/flow.py

# SUPPLY SWEEP
# Unregulated generator from 0 V at seven supplies, one corner at a time, outside all and check
SWEEP_CORNERS ?= tt ss_cold ff_hot
SWEEP_JOBS    ?= 1

.PHONY: sweeps

sweeps: all
	mkdir -p build/sweeps
	for corner in $(SWEEP_CORNERS); do \
		signoff sim -j $(SWEEP_JOBS) signoff/vbbgen.toml unregulated_start --corner $$corner \
			--at vdd=0.7,0.8,0.9,1.0,1.1,1.2,1.3 --samples 0 --out build/sweeps/$$corner \
			> build/sweeps/unregulated_$$corner.txt 2>&1 || exit 1; \
		cat build/sweeps/unregulated_$$corner.txt; \
	done
