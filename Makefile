CONFIG := signoff/nosdmtrim.toml
CORNER ?= tt
XIN ?= 0.5
VDD ?=
TEMP ?=
JOBS ?= 8
SWEEP_JOBS ?= 2
CROSSINGS := ss_cold ff_hot_low ss_bcs_cold ff_wcs_hot
CROSSING_BENCHES ?= loopgain rctrim psrr comparator dac levelup edges startup

corner_name = $(or $(filter $(1),tt ss_cold ff_hot),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(error CORNER=$(1) is none of tt ss ff ss_cold ff_hot))
conditions = --at xin=$(XIN) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: sim comparator loopgain rctrim psrr power startup dac levelup edges offsets crossings test signoff pending clean

sim:
	signoff sim $(CONFIG) modulator --corner $(call corner_name,$(CORNER)) $(conditions) --out build/sim

comparator:
	signoff sim $(CONFIG) comparator --corner $(call corner_name,$(or $(filter-out tt,$(CORNER)),ss_cold)) --out build/comparator

loopgain rctrim psrr power startup dac levelup edges:
	signoff sim $(CONFIG) $@ --corner $(call corner_name,$(CORNER)) --out build/$@

# the spread counts the samples that failed, and the target still fails for them
offsets:
	@status=0; signoff sim sweeps/offsets.toml ota1_offset comparator_offset --corner tt,ss_cold,ff_hot -j $(SWEEP_JOBS) --out build/offsets || status=1; \
	python3 scripts/sweep_tables.py spread --runs build/offsets/spec/ota1_offset ota1_offset_mv \
	  --runs build/offsets/spec/comparator_offset offset_mv > build/offsets/spread.md || status=1; \
	cat build/offsets/spread.md; exit $$status

# every crossing runs even when one fails, and the target still fails at the end
crossings:
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim sweeps/crossings.toml $$bench --corner $$corner -j $(SWEEP_JOBS) --out build/crossings/$$corner/$$bench || status=1; \
	done; done; \
	python3 scripts/sweep_tables.py corners $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(corner)=build/crossings/$(corner)/$(bench)/spec/table.md)) > build/crossings/table.md || status=1; \
	cat build/crossings/table.md; exit $$status

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
