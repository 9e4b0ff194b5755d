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
| inp, inn | input | 1.65 V ± 0.5 V | differential input, full scale ±1.0 V |
| vrefp, vrefn | input | 2.15 V, 1.15 V | DAC references; vcm is taken from their midpoint |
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

The clock's high time sets the delay from the comparator's decision to the DAC edge, and so the
loop delay. The production trim reads a loop delay error as an RC error, about 10% of RC for a
45% duty clock, so the high time must stay within 3 ns of 500 ns during trim and in use.

## Trim

Each integrator capacitor is C_nom × (0.70 + 0.02 × code), so code 15 is nominal and the range
covers -30% to +32% of C. Both integrators take the same code. The kit's process corners move RC
to 1.21 (slow resistors and capacitors) and 0.81 (fast) of nominal, which need codes near 6 and
27. A code is chosen at 27 C and 3.3 V and then held over temperature and supply.

## Performance

The figures at each row's worst corner are in the results table of the README, which names the
run that made them and whether each comes from the schematic or the extracted layout. The first
integrator is drawn and simulated from its extracted netlist; the other blocks are schematics
with estimated wire loads.

The input offsets of OTA1 and the comparator, and the difference between the DAC's 0-to-1 and
1-to-0 delays, are given over fixed-seed mismatch samples at the three locked corners in the note
Mismatch spread. The block benches at the crossings of process, supply, temperature and passives
are in the note Block benches at the crossings.
