# hesfir build and checks

PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB_TT := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
HD_VERILOG := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v
CTRL_PORTS := clk frame rst_n ten tsel test capen csel2 csel4 rden rsel2 rsel4 sns2 sns4 pre1_n pre2_n pre4_n rd add_pre_n add_rden add_rd tout_sel in_en
DONT_USE := sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 *lpflow*

export TMPDIR := /tmp

PYTHON_EXE ?= python3

.PHONY: all setup demo ctrl benches layout layout-plot test convergence crossings handover ramp prodtest-corners flow datasheet clean

all: ctrl benches layout

setup:
	python3 -m pip install --quiet -r requirements.txt
	$(MAKE) all

# the whole filter at typical: one 30 ns impulse, its output widths and tap gains
demo: all
	signoff sim signoff/demo/hesfir_demo.toml impulse --corner tt

benches:
	python3 scripts/make_benches.py
	python3 benches/model_deck.py
	git diff --exit-code -- benches/ || { echo "committed decks differ from scripts/make_benches.py or benches/model_deck.py" >&2; exit 1; }

test: ctrl
	python3 -m pytest -q tests/
	python3 tests/ctrl/ctrlsim.py

# the step bench and the model bench's block deck at their settings and four times tighter, tt and ss, into doc/convergence.rst
convergence: all
	python3 scripts/convergence.py

# the drawn core, rebuilt every time because it takes a second, then its implant enclosure,
# which signoff's drc does not report
layout:
	$(PYTHON_EXE) layout/hesfir_tr.py
	$(PYTHON_EXE) layout/implants.py build/layout/hesfir_tr.gds hesfir_tr

# doc/layout.png from the GDS
layout-plot:
	$(PYTHON_EXE) layout/hesfir_tr.py --png

# the sense switch gates over six slot hand-overs, whole filter at ss and ff
handover: all
	signoff sim signoff/handover/hesfir_handover.toml handover_ss --corner ss & ss=$$!; \
	signoff sim signoff/handover/hesfir_handover.toml handover_ff --corner ff & ff=$$!; \
	wait $$ss && wait $$ff

# the whole filter through a 12 to 32 ns ramp at tt and ss: residual, increment per step, bias around each edge
ramp: all
	signoff sim signoff/ramp/hesfir_ramp.toml ramp_tt --corner tt & tt=$$!; \
	signoff sim signoff/ramp/hesfir_ramp.toml ramp_ss --corner ss & ss=$$!; \
	wait $$tt && wait $$ss

# the test sequence's four rounds, every plate's coefficients, whole filter at tt, ss and ff, two runs at a time
prodtest-corners: all
	status=0; \
	signoff sim signoff/prodtest/hesfir_prodtest.toml prodtest_all_tt --corner tt & tt=$$!; \
	signoff sim signoff/prodtest/hesfir_prodtest.toml prodtest_all_ss --corner ss & ss=$$!; \
	wait $$tt || status=1; \
	signoff sim signoff/prodtest/hesfir_prodtest.toml prodtest_all_ff --corner ff || status=1; \
	wait $$ss || status=1; \
	exit $$status

# the block benches at the crossings of process, temperature, supply, passives and IREF, into doc/crossings.rst
crossings:
	python3 scripts/crossings.py

# doc/datasheet_results.rst and doc/plot_*.png from a sign-off run's spec folder
SPEC ?= build/signoff/hesfir/spec
datasheet:
	python3 scripts/datasheet.py $(SPEC) $(if $(RUN),--run "$(RUN)")

# the controller through the stock OpenROAD flow, into build/flow: violations and slack at slow and fast
flow:
	python3 flow/run_flow.py

ctrl: build/ctrl/hesfir_ctrl.spice build/ctrl/hesfir_ctrl_cosim.spice build/ctrl/hesfir_ctrl_cosim_inv.spice build/ctrl/hesfir_ctrl_cosim.vvp

build/ctrl/hesfir_ctrl.json: rtl/hesfir_ctrl.sv Makefile
	mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -p "read_liberty -lib $(LIB_TT); read_slang rtl/hesfir_ctrl.sv; synth -top hesfir_ctrl -flatten; \
	  dfflibmap -liberty $(LIB_TT) $(addprefix -dont_use ,$(DONT_USE)); \
	  abc -liberty $(LIB_TT) $(addprefix -dont_use ,$(DONT_USE)); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; check -assert; stat -liberty $(LIB_TT); \
	  write_verilog -noattr $(@D)/hesfir_ctrl.v; write_json $@"

build/ctrl/hesfir_ctrl.spice: build/ctrl/hesfir_ctrl.json scripts/spice_netlist.py
	python3 scripts/spice_netlist.py $< $(HD_SPICE) $(LIB_TT) --top hesfir_ctrl --ports "$(CTRL_PORTS)" > $@.tmp
	mv $@.tmp $@

# the synthesised netlist in Icarus, for the long whole-filter benches, and the cheaper drive that
# the mismatch bench uses
build/ctrl/hesfir_ctrl_cosim.spice build/ctrl/hesfir_ctrl_cosim_inv.spice build/ctrl/hesfir_ctrl_cosim.v &: build/ctrl/hesfir_ctrl.json scripts/cosim_netlist.py
	python3 scripts/cosim_netlist.py $< --top hesfir_ctrl --ports "$(CTRL_PORTS)" --model build/ctrl/hesfir_ctrl_cosim.vvp \
	  --verilog build/ctrl/hesfir_ctrl_cosim.v --spice build/ctrl/hesfir_ctrl_cosim.spice \
	  --inverting-spice build/ctrl/hesfir_ctrl_cosim_inv.spice

build/ctrl/hesfir_ctrl_cosim.vvp: build/ctrl/hesfir_ctrl_cosim.v build/ctrl/hesfir_ctrl.json
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s hesfir_ctrl_cosim -o $@ $< build/ctrl/hesfir_ctrl.v $(HD_VERILOG)

clean:
	rm -rf build
