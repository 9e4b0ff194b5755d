# nosdmtrim datasheet

nosdmtrim is a second-order, fully differential, continuous-time sigma-delta modulator for a
precision sensor input on IHP SG13G2. It takes a differential input of up to ±1.0 V around
1.65 V, samples at 1 MHz and delivers a one-bit stream whose ones density is (1 + x)/2 for an
input of x times full scale. The 10 Hz to 1 kHz band gives an oversampling ratio of 500. The RC
time constants of both integrators are set by a 5-bit code that is chosen once at production test.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | core supply of the digital pins |
| vssa | supply | 0 V | ground |
| clk | input | vddd | 1 MHz clock; the comparator decides on the rising edge, bs changes after the falling edge |
| pd | input | vddd | power-down, asserted high |
| inp, inn | input | 1.65 V ± 0.5 V | differential input, full scale ±1.0 V |
| vrefp, vrefn | input | 2.15 V, 1.15 V | DAC references; vcm is taken from their midpoint (section Reference inputs) |
| ibias | input | about 1.0 V | 5 µA bias current into the pin |
| code0 to code4 | input | vddd | RC trim code, code0 the least significant bit, static during operation |
| bs | output | vddd | bitstream, to be sampled on the rising edge of clk |

## Operating conditions

| Parameter | Condition |
|---|---|
| vdda | 3.0 to 3.6 V |
| vddd | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Clock | 1 MHz, high time 500 ns ± 3 ns, edges of 1 ns through 1 kohm in every bench |
| Load on bs | one flip-flop of the kit's standard cells on vddd and 20 fF of wire |
| References | 1 kohm source resistance and 20 pF to ground at each pin |
| Input source | 1 kohm at each of inp and inn in every whole-macro bench |
| Bench current | 5 µA into ibias while pd is low, gated off by the chip while pd is high |

The clock's high time sets the delay from the comparator's decision to the DAC edge, and so the
loop delay. The production trim reads a loop delay error as an RC error, about 10% of RC for a
45% duty clock, so the high time must stay within 3 ns of 500 ns during trim and in use.

Each input drives R_in1 (500 kohm) into the virtual ground of OTA1, so a source resistance R at
inp and inn lowers the gain by R/500 kohm. At 0.5 of full scale this adds R/2 Mohm to the density
error, 0.0005 for the 1 kohm of the benches against the function row's 0.015. A source of
30 kohm would use the whole limit.

## Trim

Each integrator capacitor is C_nom × (0.70 + 0.02 × code), so code 15 is nominal and the range
covers -30% to +32% of C. Both integrators take the same code, which is chosen once at production
test, at 27 C and 3.3 V, from the bitstream alone, and then held over temperature and supply. The
procedure is described in the note Production trim. It captures a -6 dBFS tone at 107 Hz at every
code and picks the code whose noise shape between 20 and 100 kHz lies nearest the committed
nominal table.

The table below gives the code that the procedure chose on the model of each corner's process, and
the code whose RC lies nearest design, from {RUN}.

{PICKS}

The procedure may land one step from the RC-nearest code (row trim_proof). At the low end of the
bank, where the slow part with high passives is trimmed, one step is 2.4% of C, and such a landing
takes that much of the RC margin.

![Shape distance against code](figures/trim_search.png)

![RC error before and after trim](figures/rc_trim.png)

## Performance

Each row at its worst corner, from {RUN} and the same run of integ1's own configuration, which
simulates the extracted integ1 alone for the supply rejection. Beside each row stands its worst
figure at the crossings of the specification's ranges, from the note Block benches at the
crossings. Model rows come from the real-number model on block parameters measured at the same
corner, and their noise is an estimate from .noise densities. Transistor rows name the netlist
that was simulated. The first integrator is drawn and simulated
from its extracted netlist, and the other blocks are schematics with estimated wire loads.

{RESULTS}

The model's spectrum at the corner of the lowest SNDR ({WORST_CORNER}):

![Model spectrum](figures/model_spectrum.png)

![SNDR against input amplitude](figures/sndr_amplitude.png)

![Loop gains of both integrators](figures/loop_gain_tt.png)

The input offsets of OTA1 and the comparator, and the difference between the DAC's 0-to-1 and
1-to-0 delays, are given over fixed-seed mismatch samples in the note Mismatch spread. The block
benches at the crossings of process, supply, temperature and passives are in the note Block benches
at the crossings.

## Power-down

With pd high the clock is stopped before its level shifter, every bias line of both OTAs is
switched to its off rail and ibias is clamped to vssa. The chip's bias generator must gate the
bench current with pd. The trim code must stay static, and the references stay connected, so that
the loop does not wait for the reference buffer when pd falls. The DAC keeps its last bit, so each
reference carries the vcm divider (0.5 µA) and the DAC paths, about 2.2 to 2.6 µA in all. The
current from vdda and from each reference in power-down, the cycles from the fall of pd until the
modulator runs at its operating point (the start-up row's criterion), and the recovery after a pd
pulse shorter than a clock period are rows of the results table above (pd_current, pd_leakage,
pd_vrefp, pd_vrefn, pd_wake and pd_short_pulse), from the power-down bench of the same run. sdm_ctrl
ignores the bitstream while pd is high and for 64 cycles after it falls.

## Reference inputs

Exactly one output of each DAC driver pair sits at vrefp, so the current through the DAC
resistors does not depend on the data. The part that does flows at each DAC transition, when the
drivers and both C_k branches are charged from one reference and discharged into the other. The
rows of this datasheet hold with each reference fed through 1 kohm and decoupled by 20 pF at its
pin. The figures below come from single runs of the power bench at xin = 0 (schematic, integ1
extracted) before the power-down switches and the matched paths joined the netlists (note
Reference inputs). vrefn sinks what vrefp sources.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| mean current of vrefp | 3.31 µA | 3.22 µA | 3.57 µA |
| charge of one DAC transition | 0.661 pC | 0.695 pC | 0.624 pC |
| peak current at either pin, within a few ns of an edge | 2.09 mA | 2.10 mA | 2.17 mA |
| peak current through the 1 kohm | 11.7 µA | 11.1 µA | 12.3 µA |

About 3.0 µA of the mean at tt does not depend on the data. The pin peak must come from the
decoupling capacitance. The mean current drops about 3.3 mV across 1 kohm, which makes full scale
about 0.66% smaller than 1.0 V.

## Companion logic

sdm_ctrl runs on vddd with the kit's 1.2 V standard cells. It holds the trim code and the
power-down bit, samples bs and flags overload. The macro comes out of reset powered down, and the
flag ignores the frozen bitstream of a power-down and the 64 cycles after it. Its full description is in the note sdm_ctrl.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | clock of the macro, 1 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| trim_we | input | 1 | write strobe of the trim register |
| trim_data | input | 5 | code written when trim_we is high |
| code | output | 5 | trim register, to the macro's code0 to code4 |
| pd_we | input | 1 | write strobe of the power-down register |
| pd_data | input | 1 | value written when pd_we is high |
| pd | output | 1 | power-down register, to the macro's pd pin |
| bs | input | 1 | bitstream of the macro |
| bit_out | output | 1 | bs sampled on the rising edge |
| overload | output | 1 | sticky overload flag |

| Register | Access | Reset | Contents |
|---|---|---|---|
| TRIM | written through trim_we and trim_data, read on code | 15 | trim code of both capacitor banks |
| PD | written through pd_we and pd_data, read on pd | 1 | macro powered down when set |
| BIT | read on bit_out | 0 | latest bitstream sample |
| OVERLOAD | read on overload, cleared by any TRIM write | 0 | set once bs has held 25 equal bits in a row, outside power-down and the 64 cycles after it |

## Layout

The first integrator (OTA1 with its CMFB, R_in1, R_dac1 and the trim bank) is drawn in Magic from
the kit's device generators.

![integ1 layout](figures/integ1_layout.png)
