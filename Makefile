# jelpadlink build and checks

KIT_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_VERILOG := $(KIT_CELLS)/verilog
KIT_SPICE   := $(KIT_CELLS)/spice/sg13g2_stdcell.spice
TYPICAL_LIB := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG      := signoff/jelpadlink.toml

.PHONY: all rtl layout flow sim test unit signoff pending crossings plots datasheet sweeps clean

all: rtl layout

# Extract the kit cells that the sequencer instantiates for Icarus, whose parser stops on the rest of the file
KIT_MODULES := sg13g2_slgcp_1 sg13g2_dfrbp_1 sg13g2_dfrbpq_1 sg13g2_mux4_1

build/rtl/kit_cells.v: $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v Makefile
	@mkdir -p $(@D)
	@echo "extracting $(KIT_MODULES) from the kit"
	@{ echo '`timescale 1ns/10ps'; \
	   for module in $(KIT_MODULES); do \
	       sed -n "/^module $$module /,/^endmodule/p" $(KIT_VERILOG)/sg13g2_stdcell.v; \
	   done; \
	   cat $(KIT_VERILOG)/sg13g2_udp.v; } > $@
	@for module in $(KIT_MODULES); do grep -q "module $$module " $@ || { rm -f $@; echo "kit_cells: no $$module in the kit" >&2; exit 1; }; done

# Compile the lane testbenches' digital side for d_cosim, at every bit rate
build/rtl/lane_digital.vvp: benches/digital/lane_digital.sv benches/digital/prbs7.sv \
		benches/digital/lane_checker.sv rtl/sequencer.sv build/rtl/kit_cells.v
	@echo "compiling $@"
	iverilog -g2012 -o $@ $^

# Compile the clock-stop testbench's digital side
build/rtl/lane_idle_digital.vvp: benches/digital/lane_idle_digital.sv benches/digital/prbs7.sv \
		benches/digital/lane_checker.sv rtl/sequencer.sv build/rtl/kit_cells.v
	@echo "compiling $@"
	iverilog -g2012 -o $@ $^

# Compile the energy testbench's data source
build/rtl/energy_digital.vvp: benches/digital/energy_digital.sv benches/digital/prbs7.sv
	@echo "compiling $@"
	iverilog -g2012 -o $@ $^

# Route the sequencer a second time for the transistor-level energy bench, with an 8-cycle warm-up
# The warm-up is cut because 256 cycles of kit cells take about half an hour, and its counter is
# clock-gated once done, so it never clocks in the measured bits. The flow writes 6_final.v without
# its fill cells, and the kit places no tap cells, which is right here because neither holds logic.
ENERGY_WARMUP_CYCLES := 8
ENERGY_FLOW_OUT      := build/flow_energy
ENERGY_FLOW          := $(ENERGY_FLOW_OUT)/results/ihp-sg13g2/sequencer/base
SEQUENCER_PORTS      := clk rst_n slow din req fclk tx d

$(ENERGY_FLOW)/6_final.spef: rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/run.sh $(wildcard flow/*.tcl)
	WARMUP_CYCLES=$(ENERGY_WARMUP_CYCLES) FLOW_OUT=$(CURDIR)/$(ENERGY_FLOW_OUT) flow/run.sh
	@test -f $(ENERGY_FLOW)/6_final.v && test -f $@

build/rtl/sequencer_routed.json: $(ENERGY_FLOW)/6_final.spef
	@mkdir -p $(@D)
	@echo "reading the routed sequencer"
	yosys -q -l build/rtl/read_routed.log -p "read_liberty -lib $(TYPICAL_LIB); \
		read_verilog $(ENERGY_FLOW)/6_final.v; hierarchy -top sequencer; write_json $@"

# Write the routed cells with each net's extracted capacitance
build/rtl/sequencer_routed_cells.spice: build/rtl/sequencer_routed.json $(ENERGY_FLOW)/6_final.spef scripts/cells_to_spice.py
	python3 scripts/cells_to_spice.py $< $(KIT_SPICE) --top sequencer --name sequencer_cells \
		--ports "$(SEQUENCER_PORTS)" --spef $(ENERGY_FLOW)/6_final.spef --output $@

rtl: build/rtl/lane_digital.vvp build/rtl/lane_idle_digital.vvp build/rtl/energy_digital.vvp build/rtl/sequencer_routed_cells.spice

# Draw the data receiver slice from the kit's PCells
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

build/gds/data_rx.gds: layout/data_rx.py circuits/data_rx.spice
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd schematic=circuits/data_rx.spice -rd out=$@ -r layout/data_rx.py

layout: build/gds/data_rx.gds

# Route the sequencer through the stock flow into build/flow and print its figures
flow:
	flow/run.sh

sim: rtl layout
	signoff sim $(CONFIG) lane_fast --corner tt --samples 0

unit: rtl
	python3 -m pytest -v tests

signoff: rtl layout
	signoff run signoff/data_rx.toml
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: unit signoff pending

# Run the lane, generator and clock benches at the crossing corners, outside CI; CASES picks some
crossings: rtl
	scripts/crossings.sh $(CASES)

# Datasheet plots from the last signoff run and make sweeps, outside CI; the slice is swept over gap here
# RUN_NAME names the signoff run and SWEEPS_NAME the make sweeps run, each by date, commit and command.
RUN := build/signoff/jelpadlink/spec
PLOTS_NAME = make plots on $(shell date +%F) at $(shell git rev-parse --short HEAD)
# The slice's rows miss away from 7 fF, so signoff sim's exit is ignored, and the plot script
# fails on a run that printed no figure.
plots: layout
	@test -n "$(RUN_NAME)" && test -n "$(SWEEPS_NAME)" || { echo "plots: give RUN_NAME and SWEEPS_NAME" >&2; exit 1; }
	-signoff sim signoff/data_rx.toml slice --corner tt --at cgap=3.5e-15,5e-15,7e-15,10e-15,14e-15 --out build/plots/slice_gap
	python3 scripts/plots.py waveforms $(RUN)/lane_fast/tt_cgap_7e-15 doc/plots/lane_bits_tt.png --name "$(RUN_NAME)"
	python3 scripts/plots.py energy $(RUN)/energy/tt_cgap_7e-15/run.log doc/plots/energy.png --name "$(RUN_NAME)"
	python3 scripts/plots.py margin build/plots/slice_gap/spec/slice doc/plots/sense_margin_gap.png \
		--model build/sweeps/gap_tt.csv --name "$(PLOTS_NAME) and $(SWEEPS_NAME)"
	python3 scripts/plots.py error-rate build/sweeps doc/plots/error_rate.png --name "$(SWEEPS_NAME)"
	python3 scripts/layout_picture.py build/gds/data_rx.gds doc/data_rx_layout.png

# Datasheet tables from the last signoff run; RUN_NAME names that run
datasheet:
	python3 scripts/datasheet.py --name "$(RUN_NAME)"

# Error-rate sweeps of the lane model over gap and offset, outside CI
# The model bench runs first at each corner for its parameters. The offset sigma is offset_sigma's
# figure on the extracted slice at tt (offset bench, 30 samples).
SWEEP_CORNERS     := tt ss_cold
OFFSET_SIGMA_MV   := 6.3

sweeps: layout
	@for corner in $(SWEEP_CORNERS); do \
		echo "sweeps: model bench at $$corner"; \
		signoff sim $(CONFIG) model --corner $$corner --out build/sweeps/bench_$$corner || exit 1; \
	done
	python3 model/sweeps.py --offset-sigma-mv $(OFFSET_SIGMA_MV) --out build/sweeps \
		$(foreach corner,$(SWEEP_CORNERS),$(corner)=build/sweeps/bench_$(corner)/spec/model/$(corner))

clean:
	rm -rf build
