PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bollard_null.toml
BUILD := build
CORNER ?= tt

RTL := rtl/sequencer.sv
COSIM := rtl/sequencer_cosim.sv

KLAYOUT ?= klayout
DRAWN := ambient_compensator correlating_integrator
GDS := $(DRAWN:%=$(BUILD)/gds/%.gds)

.PHONY: all rtl gds pictures logic-bench reset-check test sim frame signoff results clean

all: rtl gds

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: $(RTL) $(COSIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL) $(COSIM)

gds: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd output=$@

# cell pictures for the documents, committed with their generator
pictures: $(DRAWN:%=doc/%.png)

doc/%.png: $(BUILD)/gds/%.gds layout/picture.py
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$< -rd png=$@

$(BUILD)/rtl/sequencer_tb.vvp: $(RTL) tb/sequencer_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL) tb/sequencer_tb.sv

logic-bench: $(BUILD)/rtl/sequencer_tb.vvp
	vvp -n $<

test: rtl logic-bench
	$(PYTHON) -m pytest -q tests

sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

frame: rtl
	$(SIGNOFF) sim $(CONFIG) frame --corner $(CORNER)

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)

$(BUILD)/rtl/reset_check.vvp: $(RTL) tb/reset_check.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL) tb/reset_check.sv

reset-check: $(BUILD)/rtl/reset_check.vvp
	vvp -n $<

results:
	$(PYTHON) -m bollard_null.results

# from the runs of a whole sign-off; MODEL_RUNS and MISMATCH_RUNS point elsewhere
.PHONY: datasheet
datasheet:
	$(PYTHON) -m bollard_null.datasheet --build $(BUILD) $(if $(MODEL_RUNS),--model-runs $(MODEL_RUNS)) $(if $(MISMATCH_RUNS),--mismatch $(MISMATCH_RUNS))

.PHONY: crossings mismatch
SWEEP_JOBS ?= 5

crossings: rtl gds
	$(PYTHON) -m bollard_null.crossings --jobs $(SWEEP_JOBS)

mismatch: rtl gds
	$(PYTHON) -m bollard_null.mismatch --jobs $(SWEEP_JOBS) $(if $(SETS),--sets $(SETS)) $(if $(SAMPLES),--samples $(SAMPLES))
