CONFIG := signoff/nosdmtrim.toml
CORNER ?= tt
XIN ?= 0.5
VDD ?=
TEMP ?=
CODE ?=
# sign-off and sweep runs side by side, one for each CPU the process may use unless given
JOBS ?= $(shell nproc)
SWEEP_JOBS ?= $(shell nproc)
CROSSINGS := ss_cold ff_hot_low ss_bcs_cold ff_wcs_hot ss_wcs_hot
CROSSING_BENCHES ?= loopgain rctrim psrr comparator dac levelup edges startup
TRIM_SOURCE ?= model
TRIM_NOMINAL ?= nosdm/trim_nominal.csv
RC ?=
# captures of the nominal table side by side, one for each CPU the process may use unless given
NOMINAL_JOBS ?=

corner_name = $(or $(filter $(1),tt ss_cold ff_hot),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(error CORNER=$(1) is none of tt ss ff ss_cold ff_hot))
conditions = --at xin=$(XIN) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(CODE),--at code=$(CODE))
modulator_at = signoff sim $(CONFIG) modulator --corner $(1) --at xin=$(2) $(3) --out build/$(4)/$(1)_$(2) > build/$(4)/$(1)_$(2).log 2>&1

MODEL_SOURCES := $(addprefix model/,sdm_linear.sv sdm_parameters.sv sdm_noise.sv sdm_comparator.sv sdm_loop_filter.sv sdm_model.sv)
MODEL := build/model/sdm_model
# every transistor bench of the project may run the model: the trimmed ones for the production trim's code,
# the modulator for its density beside the transistors
SIM_INPUTS := $(MODEL) build/extracted/integ1_reduced.spice
PARAMS ?=

.PHONY: limited-models model-equivalence stress logic flow layout extract sim production-blocks trim trim-nominal datasheet comparator loopgain rctrim psrr power powerdown startup dac levelup ck_step edges offsets crossings alias untrimmed swing-sweep settings-check model sndr test signoff pending clean

PYTHON_EXE ?= python3
LOGIC_MODEL ?= $(MODEL_SOURCES)
MODEL_PLUSARGS ?=
LOGIC_DIR := build/logic
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

layout:
	rm -rf build/layout
	mkdir -p build/layout
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integ1.tcl < /dev/null > build/layout/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/integ1.gds
	cd build/layout && $(PYTHON_EXE) $(KLAYOUT_DRC) --path=integ1.gds --topcell=integ1 --run_dir=drc --mp=1 --no_density > drc.log 2>&1 || (tail -5 drc.log; exit 1)
	@grep -h "DRC Check Passed" build/layout/drc.log
	$(PYTHON_EXE) scripts/layout_figure.py build/layout/integ1.gds doc/figures/integ1_layout.png

# every configuration that simulates integ1 reads its drawn layout, and the models configuration its reduced extraction
# the layout fault's build draws the patched cell alone, so drawing and extraction stay apart
build/layout/integ1.gds:
	$(MAKE) layout

build/extracted/integ1_reduced.spice: build/layout/integ1.gds
	$(MAKE) extract

extract:
	signoff extract signoff/integ1.toml integ1
	python3 layout/reduce.py build/extracted/integ1.spice build/extracted/integ1_reduced.spice

sim: $(SIM_INPUTS)
	signoff sim $(CONFIG) modulator --corner $(call corner_name,$(CORNER)) $(conditions) --out build/sim

# block runs of the corner's process at 27 C and 3.3 V, written as a model parameter file
production_blocks = signoff sim sweeps/blocks.toml production_blocks --corner $(1) --out build/blocks/$(1) > build/blocks/$(1).log 2>&1 \
	  || { tail -3 build/blocks/$(1).log; exit 1; }
production_params = build/blocks/$(1)/spec/production_blocks/$(1)/blocks.params

# the block parameter bench alone, which needs no model
production-blocks: build/extracted/integ1_reduced.spice
	mkdir -p build/blocks
	$(call production_blocks,$(call corner_name,$(CORNER)))

# production trim at 27 C and 3.3 V with the corner's process, on the model of its block runs unless PARAMS names a file
trim: $(if $(filter model,$(TRIM_SOURCE)),$(MODEL) build/extracted/integ1_reduced.spice)
	$(if $(and $(filter model,$(TRIM_SOURCE)),$(if $(PARAMS),,x)),mkdir -p build/blocks; $(call production_blocks,$(call corner_name,$(CORNER))))
	python3 -m nosdm.trim --source $(TRIM_SOURCE) --nominal $(TRIM_NOMINAL) --at corner=$(call corner_name,$(CORNER)) --at temp=27 --at vdd=3.3 \
	  $(if $(filter model,$(TRIM_SOURCE)),--at parameters=$(or $(PARAMS),$(call production_params,$(call corner_name,$(CORNER))))) $(if $(RC),--at rc=$(RC))

# the nominal table: typical blocks, RC held at design for every code while k0 follows the code
trim-nominal: $(SIM_INPUTS)
	mkdir -p build/blocks $(dir $(TRIM_NOMINAL))
	$(if $(PARAMS),,$(call production_blocks,tt))
	python3 -m scripts.trim_nominal --source model --out $(TRIM_NOMINAL) $(if $(NOMINAL_JOBS),--jobs $(NOMINAL_JOBS)) --at corner=tt --at temp=27 --at vdd=3.3 \
	  --at parameters=$(or $(PARAMS),$(call production_params,tt))

comparator: $(SIM_INPUTS)
	signoff sim $(CONFIG) comparator --corner $(call corner_name,$(or $(filter-out tt,$(CORNER)),ss_cold)) --out build/comparator

loopgain rctrim psrr power powerdown startup dac levelup ck_step edges: $(SIM_INPUTS)
	signoff sim $(CONFIG) $@ --corner $(call corner_name,$(CORNER)) --out build/$@

# code 15 at the extreme corners: the part as it comes up, before firmware writes its code
untrimmed: $(SIM_INPUTS)
	mkdir -p build/untrimmed
	for corner in ss_cold ff_hot; do \
	  $(call modulator_at,$${corner},0.5,--at code=15,untrimmed) & done; wait
	python3 scripts/modulator_runs.py build/untrimmed

swing-sweep: $(SIM_INPUTS)
	mkdir -p build/swing-sweep
	for corner in tt ff_hot; do for xin in 0.6 0.8 0.9; do \
	  $(call modulator_at,$${corner},$${xin},,swing-sweep) & done; done; wait
	python3 scripts/modulator_runs.py build/swing-sweep

# the sign-off settings against a 2 ns step limit, tt, xin = 0.5
settings-check: $(SIM_INPUTS)
	mkdir -p build/settings-check/signoff build/settings-check/tight
	$(call modulator_at,tt,0.5,,settings-check/signoff) & \
	NOSDM_RELTOL=1e-4 NOSDM_MAXSTEP=2n $(call modulator_at,tt,0.5,,settings-check/tight) & wait
	python3 scripts/modulator_runs.py build/settings-check/signoff build/settings-check/tight


# the spread counts the samples that failed, and the target still fails for them
offsets: $(SIM_INPUTS)
	@status=0; signoff sim sweeps/offsets.toml ota1_offset comparator_offset --corner tt,ss_cold,ff_hot -j $(SWEEP_JOBS) --out build/offsets || status=1; \
	python3 scripts/sweep_tables.py spread --runs build/offsets/spec/ota1_offset ota1_offset_mv \
	  --runs build/offsets/spec/comparator_offset offset_mv > build/offsets/spread.md || status=1; \
	cat build/offsets/spread.md; exit $$status

# every crossing runs even when one fails, and the target still fails at the end
crossings: $(SIM_INPUTS)
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim sweeps/crossings.toml $$bench --corner $$corner -j $(SWEEP_JOBS) --out build/crossings/$$corner/$$bench || status=1; \
	done; done; \
	python3 scripts/sweep_tables.py corners $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(corner)=build/crossings/$(corner)/$(bench)/spec/table.md)) > build/crossings/table.md || status=1; \
	cat build/crossings/table.md; exit $$status

# the part quiet and with the supply tone at 0 and 90 degrees, three runs side by side
alias: $(SIM_INPUTS)
	signoff sim sweeps/alias.toml alias --corner $(call corner_name,$(CORNER)) --out build/alias/$(call corner_name,$(CORNER))

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES) model/bench/main.cpp
	mkdir -p build/model
	verilator --cc --exe --build -j 2 -O3 -CFLAGS -O3 --x-assign fast --x-initial fast --top-module sdm_model --Mdir build/model/obj -o ../sdm_model \
	  $(MODEL_SOURCES) model/bench/main.cpp > build/model/verilator.log 2>&1 || (tail -20 build/model/verilator.log; exit 1)

# the model bench at the corner, on its own block runs, with the production trim's code (CODE=auto) or a held one;
# PARAMS=FILE runs the model alone on a parameter file instead
sndr: $(MODEL) $(if $(PARAMS),,build/extracted/integ1_reduced.spice)
	$(if $(CODE),,$(error make sndr needs CODE=auto or a trim code, for example CODE=15))
	$(if $(PARAMS),python3 -m nosdm.model --corner $(call corner_name,$(CORNER)) --code $(CODE) --params $(PARAMS),\
	  $(if $(filter auto,$(CODE)),,SIGNOFF_CODE=$(CODE)) signoff sim $(CONFIG) model --corner $(call corner_name,$(CORNER)) --out build/sndr)

# the datasheet from the last sign-off runs of both configurations
datasheet:
	@test -f build/signoff/nosdmtrim/spec/values.csv || { echo "make datasheet reads a sign-off run: run make signoff first"; exit 1; }
	@test -f build/signoff/integ1/spec/values.csv || { echo "make datasheet reads integ1's sign-off run: run signoff run signoff/integ1.toml first"; exit 1; }
	python3 -m scripts.datasheet --also build/signoff/integ1

test: $(MODEL)
	python3 -m pytest -q tests

# the reset test needs no model, so it runs and prints first
logic:
	@rm -rf $(LOGIC_DIR)
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/reset.vvp rtl/sdm_ctrl.sv tb/sdm_ctrl_reset_tb.sv
	@vvp -n $(LOGIC_DIR)/reset.vvp
	@verilator --lint-only -Wall rtl/sdm_ctrl.sv > $(LOGIC_DIR)/lint.log 2>&1 || { cat $(LOGIC_DIR)/lint.log; exit 1; }
	@test -n "$(strip $(LOGIC_MODEL))" || { echo "error: no sdm_model source (give LOGIC_MODEL=FILES)"; exit 1; }
	@verilator --binary --timing --timescale 1ns/1ps -j 2 -Mdir $(LOGIC_DIR)/bench --top-module sdm_ctrl_tb \
	  rtl/sdm_ctrl.sv tb/sdm_ctrl_tb.sv $(LOGIC_MODEL) > $(LOGIC_DIR)/build.log 2>&1 || { tail -20 $(LOGIC_DIR)/build.log; exit 1; }
	@$(LOGIC_DIR)/bench/Vsdm_ctrl_tb +verilator+quiet $(MODEL_PLUSARGS)

flow:
	@flow/run.sh

signoff: $(SIM_INPUTS)
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# the kit's PSP 103.6 and r3_cmc with Newton limiting added, compiled under the kit's module names;
# the trace wrappers print evaluations beyond +-10 V or with non-finite residuals or Jacobian entries
KIT_VA := $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a
LIMITED := build/devices

.PRECIOUS: $(LIMITED)/src/%/.patched

limited-models: $(LIMITED)/psp103.osdi $(LIMITED)/r3_cmc.osdi $(LIMITED)/trace/psp103.osdi $(LIMITED)/trace/r3_cmc.osdi

$(LIMITED)/src/%/.patched: devices/%_limit.patch
	rm -rf $(LIMITED)/src/$*
	mkdir -p $(LIMITED)/src
	cp -r $(KIT_VA)/$* $(LIMITED)/src/
	patch -s -p1 -d $(LIMITED)/src < $<
	touch $@

$(LIMITED)/%.osdi: $(LIMITED)/src/%/.patched
	openvaf -D__NGSPICE__ -o $@ $(LIMITED)/src/$*/$*.va > $(LIMITED)/$*.log 2>&1 || (tail -20 $(LIMITED)/$*.log; exit 1)

$(LIMITED)/trace/%.osdi: devices/osdi_trace.c $(LIMITED)/%.osdi
	mkdir -p $(LIMITED)/trace
	gcc -O2 -shared -fPIC -Wall -DTARGET='"$(abspath $(LIMITED)/$*.osdi)"' -o $@ $< -ldl -lm

# the limited models against the kit's own: dc sweeps at three corners, integ1's ac response and a
# short modulator run at tight settings; exits non-zero on any miss or on a run that cannot run
EQUIVALENCE_JOBS ?= 2

model-equivalence: limited-models build/extracted/integ1_reduced.spice
	python3 -m nosdm.equivalence --out build/equivalence --jobs $(EQUIVALENCE_JOBS)

# many short whole-modulator runs with the limited models at reltol 1e-3 and a 50 ns step limit, over
# the three corners, inputs from -0.9 to 0.9 of full scale and three netlist orders; not part of CI
STRESS_JOBS ?= 2

stress: limited-models build/extracted/integ1_reduced.spice
	python3 -m nosdm.stress --out build/stress --jobs $(STRESS_JOBS)
