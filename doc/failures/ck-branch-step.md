# Integrator 2 step through C_k

C_k was a bare cap_cmim from each DAC driver to the summing node of integrator 2. A 1 V DAC edge
then put its 0.44 pC onto the summing node within the driver's 5 ns, far faster than OTA2 can
answer, so the summing nodes jumped by 0.55 V differential and C2 carried the step straight to the
outputs. x2 moved by about 0.5 V in the wrong direction for a few nanoseconds and took about
100 ns to reach its proper level, and OTA2's input pair was driven out of its linear range at
every edge.

A 100 kohm rppd is now placed in series with each C_k. The charge then arrives with a time constant
of 44 ns, which OTA2 can follow, and it is settled to 1e-5 at the next decision 500 ns after the
edge. The peak current of 10 uA is larger than OTA2's 5 uA top current, so the rising output
slews for a few tens of nanoseconds, and the summing nodes move by about 60 mV. The resistor
is 100 kohm in one segment, since rppd needs segments only above 200 kohm.

The ck_step bench drives integ2 from the dac cell with a bit pattern at 1 MHz, with integ1's outputs
held at 1.65 V and the comparator in reset as the load. It prints the largest excursion of x2
within 30 ns of a DAC edge against its value just before the edge.

| Figure (ck_step, schematic) | ss_cold, bare | ss_cold, 100 kohm | tt, bare | tt, 100 kohm | ff_hot, bare | ff_hot, 100 kohm |
|---|---|---|---|---|---|---|
| x2 excursion within 30 ns of an edge | 586 mV | 32 mV | 554 mV | 38 mV | 514 mV | 47 mV |
| output common-mode kick within 100 ns | 102 mV | 27 mV | 59 mV | 30 mV | 55 mV | 32 mV |
| output common mode 300 ns after the edge | 2.8 mV | 0.5 mV | 3.9 mV | 1.0 mV | 4.5 mV | 1.5 mV |

"Bare" is the netlist before the change (bare C_k, OTA2 as a scaled copy of OTA1) and "100 kohm"
the present one. Each column is one `signoff sim` run of the bench. At tt the summing nodes moved by 554 mV
differential with the bare C_k and by 62 mV with the resistor (waveforms of the same runs).

The settled k0 step itself is 0.22 V differential. From 100 ns after the edge on, x2 follows the
same course in both netlists, within the 10 mV by which the two runs already differ before the
edge, so the decision sees the same state. The rctrim bench prints C_k/C2 as k0_ratio. It is 0.1108 at tt, 0.133 at ss_cold and 0.0885 at ff_hot
against 0.111, 0.1333 and 0.0886 before (schematic, one `signoff sim` run at each corner for each
netlist). A bench-only copy of the present netlist without the two resistors gives 0.1109 at tt, so the
resistor and the new OTA2 each move the ratio by about 0.1%.

One modulator run with the present netlist at tt and xin = 0.5 (320 cycles, schematic) gave a swing
margin of 1.133 V, with x2 peaking at 0.575 V differential, and a density error of 0.00097. The
other inputs and corners of the modulator were not rerun.
