CONFIG := signoff/nosdmtrim.toml
CORNER ?= tt
XIN ?= 0.5
VDD ?=
TEMP ?=
JOBS ?= 8

corner_name = $(or $(filter $(1),tt ss_cold ff_hot),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(error CORNER=$(1) is none of tt ss ff ss_cold ff_hot))
conditions = --at xin=$(XIN) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: layout extract sim comparator loopgain rctrim psrr power startup dac levelup test signoff pending clean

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

extract:
	signoff extract signoff/integ1.toml integ1

sim:
	signoff sim $(CONFIG) modulator --corner $(call corner_name,$(CORNER)) $(conditions) --out build/sim

comparator:
	signoff sim $(CONFIG) comparator --corner $(call corner_name,$(or $(filter-out tt,$(CORNER)),ss_cold)) --out build/comparator

loopgain rctrim psrr power startup dac levelup:
	signoff sim $(CONFIG) $@ --corner $(call corner_name,$(CORNER)) --out build/$@

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
