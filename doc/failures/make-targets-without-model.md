# Transistor targets that did not build the model

A `make crossings` run from a fresh clone lost its rctrim row at all four crossings with "no model
binary build/model/sdm_model: run make model". Since the production trim runs on the model inside
every trimmed bench (rctrim, modulator, power, model), those benches need the Verilator build, but
only `make trim`, `make trim-nominal`, `make sndr` and `make test` asked for it. `make sim` from a
fresh clone would have failed the same way; CI hid it, because `make test` builds the model first.

## Fix

Every target that runs a transistor bench of the project (sim, the block targets, the sweeps,
crossings, alias and signoff) now depends on the model binary as well as the reduced extraction of
integ1.
