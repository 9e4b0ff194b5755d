CONFIG := signoff/nosdmtrim.toml
CORNER ?= tt
XIN ?= 0.5
VDD ?=
TEMP ?=
JOBS ?= 8

corner_name = $(or $(filter $(1),tt ss_cold ff_hot),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(error CORNER=$(1) is none of tt ss ff ss_cold ff_hot))
conditions = --at xin=$(XIN) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: sim comparator loopgain rctrim psrr power startup dac levelup ck_step test signoff pending clean

sim:
	signoff sim $(CONFIG) modulator --corner $(call corner_name,$(CORNER)) $(conditions) --out build/sim

comparator:
	signoff sim $(CONFIG) comparator --corner $(call corner_name,$(or $(filter-out tt,$(CORNER)),ss_cold)) --out build/comparator

loopgain rctrim psrr power startup dac levelup ck_step:
	signoff sim $(CONFIG) $@ --corner $(call corner_name,$(CORNER)) --out build/$@

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
