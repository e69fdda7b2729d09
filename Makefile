SHELL := /bin/bash
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := build
LAYOUT_GDS := $(BUILD)/layout/stage1_core.gds
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist rtl sim test signoff pending convergence tap-sweep crossed-corners gain late-flop layout model-fft model-review logic flow power-cells datasheet clean

all: netlist rtl

# NETLISTS
netlist: $(NETLISTS)

# A cell's netlist carries copies of the cells below it, so every schematic and symbol is a prerequisite.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc $(SCHEMATICS) $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x \
	    -o $(abspath $(BUILD)/xschem) -N $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat $(BUILD)/xschem/$*.log; rm -f $@; exit 1; }

# OUTPUT PATH
rtl: $(BUILD)/rtl/lasmir_out.vvp

$(BUILD)/rtl/lasmir_out.vvp: rtl/lasmir_out.sv benches/cosim/lasmir_out_cosim.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s lasmir_out_cosim -o $@ $^

# WHOLE CONVERTER
sim: netlist rtl
	$(PYTHON) -m lasmir.sim --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)

# TESTS AND SIGN-OFF
test: netlist rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# The configurations run side by side, each into its own log, which is printed once all have
# ended: the stage 1 core's benches would otherwise wait for the whole of the converter's run.
signoff: netlist rtl $(LAYOUT_GDS)
	@mkdir -p $(BUILD)/signoff_logs; configs=; pids=; status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config > $(BUILD)/signoff_logs/$$(basename $$config .toml).log 2>&1 & \
	    configs="$$configs $$config"; pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $$configs; do cat $(BUILD)/signoff_logs/$$(basename $$config .toml).log; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# CONVERGENCE AND TAP SWEEP
# Outside CI: each takes one to several hours of one core.
convergence: netlist rtl
	$(PYTHON) scripts/convergence.py --corner tt --vdd 1.8 --temp 27 --out $(BUILD)/convergence
	$(PYTHON) scripts/convergence.py --corner ff --vdd 1.98 --temp 125 --out $(BUILD)/convergence

TAP_SWEEP := 7.6 7.7 7.8 7.9 8.2 8.5 8.7 8.75 8.8 9.1
tap-sweep: netlist rtl
	$(PYTHON) benches/transfer.py --corner tt --vdd 1.8 --temp 27 --intervals $(TAP_SWEEP) --out $(BUILD)/tap_sweep

# CROSSED CORNERS
crossed-corners: netlist
	$(PYTHON) scripts/crossed_corners.py --out $(BUILD)/crossed_corners --report doc/crossed_corners.md

# RESIDUAL GAIN, ONE SAMPLE WITHOUT MISMATCH
# The converged gain bench costs about 9 minutes of one core a sample, so its 48 mismatch
# samples stay out of CI until the bench is cheaper; this runs the nominal sample.
gain: netlist
	$(PYTHON) scripts/spice_run.py benches/gain.sp --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --out $(BUILD)/gain/$(CORNER)
	SIGNOFF_DIR=$(BUILD)/gain/$(CORNER) SIGNOFF_VDD=$(VDD) $(PYTHON) benches/gain_post.py

# LATE SAMPLER FLOP
# The edge select with flop 8 held on its tap boundary, then left unclocked.
late-flop: netlist
	$(PYTHON) scripts/spice_run.py benches/review/late_flop.sp --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --out $(BUILD)/late_flop/$(CORNER)

# LAYOUT
# Magic draws the stage 1 core from its netlist, and signoff runs DRC, LVS and extraction.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_GDS)
	signoff run signoff/lasmir_stage1.toml --only drc,lvs,pex

$(LAYOUT_GDS): layout/stage1_core.tcl $(BUILD)/xschem/stage1_core.spice
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/stage1_core.tcl < /dev/null > $(BUILD)/layout/stage1_core.log 2>&1
	@test -s $@ || { echo "magic drew no $@"; grep -i -A2 error $(BUILD)/layout/stage1_core.log; exit 1; }

# MODEL
# The corner's own supply and temperature unless VDD or TEMP is given on the command line.
MODEL_POINT := $(if $(filter command line,$(origin VDD)),--vdd $(VDD)) $(if $(filter command line,$(origin TEMP)),--temp $(TEMP))

model-fft: netlist
	@mkdir -p $(BUILD)/model_fft/$(CORNER)
	$(PYTHON) benches/model_fft.py --corner $(CORNER) $(MODEL_POINT) --out $(BUILD)/model_fft/$(CORNER) \
	    | tee $(BUILD)/model_fft/$(CORNER)/model_fft.txt; exit $${PIPESTATUS[0]}

# Review runs of the model: stage 2's sign at ss, its input offset at ff, the interval over a tap at tt.
model-review:
	for corner in tt ss ff; do $(MAKE) --no-print-directory model-fft CORNER=$$corner || exit 1; done
	$(PYTHON) scripts/model_review.py --tt $(BUILD)/model_fft/tt/model_fft.txt --ss $(BUILD)/model_fft/ss/model_fft.txt \
	    --ff $(BUILD)/model_fft/ff/model_fft.txt --out $(BUILD)/model_review

# OUTPUT PATH LOGIC
# The logic bench around the real-number model and the reset test, both in Icarus.
logic:
	$(PYTHON) benches/logic.py --out $(BUILD)/logic

# OUTPUT PATH FLOW
# The kit's stock OpenROAD flow through routing, then the slacks at the slow and fast corners.
flow:
	SIGNOFF_DIR=$(abspath $(BUILD)/flow) $(PYTHON) flow/run.py

# POWER WITH THE OUTPUT PATH ON THE KIT'S CELLS
# Outside CI: the synthesized output path in place of its co-simulation costs about three
# times the power bench's CPU and 2.7 GB against 1.6 GB.
power-cells: netlist rtl
	$(PYTHON) benches/block_current.py power --cells --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --out $(BUILD)/power_cells/$(CORNER)
	$(PYTHON) benches/block_current.py powerdown --cells --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --out $(BUILD)/power_cells/$(CORNER)

# DATASHEET
# From the last sign-off run's tables in build/signoff.
datasheet:
	$(PYTHON) scripts/datasheet.py --build $(BUILD)/signoff --out doc

clean:
	rm -rf $(BUILD)
