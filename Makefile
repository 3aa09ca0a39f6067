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

.PHONY: all rtl gds pictures logic-bench reset-check logic logic-check flow test sim frame signoff results clean

all: rtl gds

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: $(RTL) $(COSIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL) $(COSIM)

gds: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
# the kit's PCell library writes each preprocessed module to $$TMPDIR under a
# fixed name and removes it after loading, so builds running side by side
# (the layout faults) each get a temporary folder of their own; no bytecode is
# written into the kit
	tmp=$$(mktemp -d) && \
	TMPDIR=$$tmp PYTHONDONTWRITEBYTECODE=1 KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	$(KLAYOUT) -zz -r $< -rd output=$@; status=$$?; rm -rf $$tmp; exit $$status

# cell pictures for the documents, committed with their generator
pictures: $(DRAWN:%=doc/%.png)

doc/%.png: $(BUILD)/gds/%.gds layout/picture.py
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$< -rd png=$@

$(BUILD)/rtl/sequencer_tb.vvp: $(RTL) tb/sequencer_tb.sv tb/frame_table.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -I tb -o $@ $(RTL) tb/sequencer_tb.sv

logic-bench: $(BUILD)/rtl/sequencer_tb.vvp
	vvp -n $<

test: rtl logic-bench
	$(PYTHON) -m pytest -q tests

sim: rtl gds
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

frame: rtl gds
	$(SIGNOFF) sim $(CONFIG) frame --corner $(CORNER)

signoff: rtl gds
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)

$(BUILD)/rtl/reset_check.vvp: $(RTL) tb/reset_check.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL) tb/reset_check.sv

reset-check: $(BUILD)/rtl/reset_check.vvp
	vvp -n $<

results:
	$(PYTHON) -m bollard_null.results --build $(BUILD) $(if $(RUN),--run '$(RUN)')

# the sequencer around the channel model, in Verilator
MODEL ?= model
MODEL_PARAMS ?= tests/cases/model_nominal.params
VERILATOR ?= verilator
LOGIC_BUILD := $(BUILD)/logic
MODEL_PACKAGES = $(shell grep -l '^package' $(MODEL)/*.sv 2>/dev/null)
MODEL_SOURCES = $(MODEL_PACKAGES) $(filter-out $(MODEL_PACKAGES),$(wildcard $(MODEL)/*.sv))

# verilator is run every time, because MODEL may name another folder than the last build
logic:
	@test -f $(MODEL)/channel_model.sv || { echo "no channel_model.sv in $(MODEL)/ (give MODEL=PATH)"; exit 1; }
	@test -f $(MODEL_PARAMS) || { echo "no model parameters at $(MODEL_PARAMS)"; exit 1; }
	@mkdir -p $(LOGIC_BUILD)
	$(VERILATOR) --binary --timing -j 2 -Wno-fatal -Itb --top-module logic_bench \
		-Mdir $(LOGIC_BUILD) -o logic_bench $(MODEL_SOURCES) $(RTL) tb/logic_bench.sv > $(LOGIC_BUILD)/verilator.log 2>&1 \
		|| { tail -n 30 $(LOGIC_BUILD)/verilator.log; exit 1; }
	$(LOGIC_BUILD)/logic_bench +model_params=$(MODEL_PARAMS)

# the log is written first and shown after, because a pipe into tee would hide the bench's exit status
logic-check:
	@mkdir -p $(BUILD)
	@$(MAKE) -s logic > $(BUILD)/logic_check.log 2>&1; status=$$?; \
	cat $(BUILD)/logic_check.log; \
	[ $$status -eq 0 ] && grep -qx "failures = 0" $(BUILD)/logic_check.log

# the sequencer through the stock ORFS flow, timed at the slow and fast corners
flow:
	flow/run.sh $(BUILD)/flow

# from the runs of a whole sign-off; MODEL_RUNS and MISMATCH_RUNS point elsewhere
.PHONY: datasheet
datasheet:
	$(PYTHON) -m bollard_null.datasheet --build $(BUILD) $(if $(MODEL_RUNS),--model-runs $(MODEL_RUNS)) $(if $(MISMATCH_RUNS),--mismatch $(MISMATCH_RUNS)) $(if $(MISMATCH_RECORD),--mismatch-record)

.PHONY: crossings mismatch ripple
SWEEP_JOBS ?= 5

crossings: rtl gds
	$(PYTHON) -m bollard_null.crossings --jobs $(SWEEP_JOBS)

mismatch: rtl gds
	$(PYTHON) -m bollard_null.mismatch --jobs $(SWEEP_JOBS) $(if $(SETS),--sets $(SETS)) $(if $(SAMPLES),--samples $(SAMPLES))

ripple: rtl gds
	$(PYTHON) -m bollard_null.ripple record --jobs $(SWEEP_JOBS)

# the channel's real-number model against the transistor frames, at one corner
.PHONY: model model-gaps
model: rtl gds
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# the model against the gain and linearity frames of a finished sign-off; SIGNOFF_RUN is
# its output folder, and MODEL_RUNS the model bench's where it ran apart
SIGNOFF_RUN ?= $(BUILD)/signoff/bollard_null
model-gaps:
	$(PYTHON) -m bollard_null.model_gaps --runs $(SIGNOFF_RUN) $(if $(MODEL_RUNS),--model-runs $(MODEL_RUNS))
