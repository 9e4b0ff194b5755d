# Reference inputs

The DAC drivers switch each DAC output between vrefp (2.15 V) and vrefn (1.15 V), and the bias
cell takes vcm from a 2 Mohm divider between them. The references are driven by the chip's
reference buffer. Exactly one output of each driver pair sits at vrefp at any time, so the current
through the DAC resistors does not depend on the bit. The current that does depend on the data
flows at each DAC transition, when the drivers' own capacitance and both C_k branches are charged
from one reference and discharged into the other.

## Current

Current at vrefp flows into the macro and current at vrefn flows out of it. The two figures of a
cell are vrefp's and vrefn's.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| mean current | 3.31, 3.30 uA | 3.22, 3.21 uA | 3.57, 3.56 uA |
| charge of one DAC transition | 0.661, 0.661 pC | 0.695, 0.694 pC | 0.624, 0.624 pC |
| peak current at the pin, within a few ns of an edge | 2.09, 1.80 mA | 2.10, 1.26 mA | 1.95, 2.17 mA |
| peak current through the buffer's 1 kohm | 11.7, 11.7 uA | 11.1, 11.1 uA | 12.3, 12.3 uA |
| DAC transitions in the 16 averaged cycles | 8 | 11 | 8 |
| trim code | 14 | 6 | 25 |

The figures are from one run of the power bench at each corner (schematic, xin = 0, the
production trim's code), over its 16 averaged cycles from 8.5 to 24.5 us. At tt, 3.0 uA of the mean
does not depend on the data. It splits into 1 uA through R_dac1, 1.5 uA through the bridged T of
R_dac2 and 0.5 uA through the vcm divider. Of the charge of a transition, 0.44 pC is C_k's and
flows over about 500 ns (tau 88 ns), and the rest flows within a few nanoseconds of the edge,
while the driver inverters cross over. That fast part sets the pin peak and must come from the
decoupling capacitance. At one transition every cycle the mean would rise by the charge of one
transition a cycle, to about 3.7 uA at tt, which was not simulated.

## Source impedance

The rows hold with each reference fed through 1 kohm and decoupled by 20 pF at its pin. The
resistance stands for the reference buffer's output resistance near the clock frequency, and
the capacitance for MIM decoupling placed beside the macro (about 0.013 mm² each). The whole-macro
benches (modulator, startup, power, power-down and alias) drive both references that way, and the power bench
reads the pin currents through a zero-volt source at each pin. The block benches (ck_step,
loopgain, rctrim, psrr, dac, edges and the offset and equivalence decks) keep ideal reference
sources, which stand for their test fixture.

| Modulator bench, xin = 0.5, 321 cycles, schematic | tt, code 14 | ss_cold, code 6 | Limit |
|---|---|---|---|
| density error (row function) | 0.00055 | 0.00061 | at most 0.015 |
| least integrator output distance from a rail (row swing) | 1.305 V | 1.025 V | at least 0.5 V |
| farthest inner net beyond a rail (row node_range) | 0.368 V | 0.322 V | at most 0.5 V |
| model against transistors (row model_agreement) | 0.0014 | 0.0013 | at most 0.01 |
| shortest accepted time step (row step_floor) | 2.51 ps | 2.52 ps | at least 0.001 ps |

The startup bench at tt, which ramps both buffer sources with vdda, settled in 1 cycle against the
64 that the startup row allows (schematic, code 15).

The mean current drops about 3.3 mV across 1 kohm on each reference, so the full scale is about
0.66% smaller than 1.0 V. At xin = 0.5 that is about 0.0017 of density, well inside the 0.015
of the function row. A change of 0.5 in the
transitions a cycle moves each mean current by 0.33 uA, which moves each reference by 0.33 mV
across 1 kohm. The model and the SNDR rows do not include the reference impedance. The other
inputs of the modulator, its run at ff_hot, the startup bench at the other corners and the alias
bench were not run with it.

## Runs

The figures above come from single `signoff sim signoff/nosdmtrim.toml` runs of the power bench
at each locked corner, of the modulator bench at tt and ss_cold and of the startup bench at tt, on
the schematic with integ1 from its reduced extraction. They were made on the commits from ad89284
to dfc6a96, before the power-down switches and the matched integrator paths joined the netlists.
CI repeats the power, startup and modulator benches under the same impedance on the present
netlists, and its figures are in the README's results table.
