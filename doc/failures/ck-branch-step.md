# Integrator 2 step through C_k

C_k was a bare cap_cmim from each DAC driver to the summing node of integrator 2. A 1 V DAC edge
then put its 0.44 pC onto the summing node within the driver's 5 ns, far faster than OTA2 can
answer, so the summing nodes jumped by 0.55 V differential and C2 carried the step straight to the
outputs. x2 moved by about 0.5 V in the wrong direction for a few nanoseconds and took about
100 ns to reach its proper level, and OTA2's input pair was driven out of its linear range at
every edge.

A 100 kohm rppd was then placed in series with each C_k, which spread the charge over 44 ns. Its
peak current of 10 uA was still twice the 5 uA that each OTA2 output could source, so after every
DAC edge one n cascode cut off and that output slewed for about 30 ns.

## Present netlist

Each series resistor is now 200 kohm (one rppd segment of 393.5 um, tau 88 ns with C_k), which
holds the peak to 5 uA. OTA2's top sources are 7 uA a side instead of 5 uA, and its tail is 30 uA
instead of 34 uA, so the supply current stays at 48 uA with the CMFB (operating point at tt,
schematic). The sinks still carry 22 uA a side, so the CMFB settles at the same control current.
The input pair runs at 15 uA a side with gm/Id of 20.

The smaller tail costs OTA2 about 8% of its unity-gain frequency in the integrator (loopgain
bench, schematic, one run at each corner, the former figures from the failure note OTA2 bandwidth below its budget).

| loopgain, schematic | ss_cold | tt | ff_hot |
|---|---|---|---|
| unity-gain frequency, before | 64.6 MHz | 51.1 MHz | 38.5 MHz |
| unity-gain frequency, present | 60.0 MHz | 46.9 MHz | 35.3 MHz |
| differential phase margin, present | 95.5 deg | 99.0 deg | 100.2 deg |
| common-mode phase margin, present | 92.7 deg | 92.8 deg | 94.2 deg |

At the ff_hot_low crossing the unity-gain frequency is 34.9 MHz, against the 25 MHz budget. The
block runs at tt give OTA2 a gain of 51.6 dB, against the 40 dB budget.

An output can source no more than its top current, at which its n cascode cuts off. It can sink
no more than its sinks less the top current, at which the input device on its side cuts off. The
ck_step bench reads the drain currents of OTA2's devices and prints, over 300 ns after each of
four DAC edges, the largest current either output sourced and sank, beside the least top current
and sink room in the same spans.

| ck_step, schematic | ss_cold | tt | ff_hot |
|---|---|---|---|
| peak sourced current (ota2_source_peak_ua) | 4.77 uA | 5.06 uA | 5.31 uA |
| top current, the source limit (ota2_source_limit_ua) | 6.95 uA | 7.00 uA | 7.06 uA |
| peak sunk current (ota2_sink_peak_ua) | 4.56 uA | 4.79 uA | 4.99 uA |
| sink room, the sink limit (ota2_sink_limit_ua) | 14.59 uA | 14.75 uA | 14.92 uA |
| x2 excursion within 30 ns of an edge (x2_step_mv) | 19.6 mV | 20.6 mV | 26.0 mV |
| output common-mode kick within 100 ns (cm_kick_mv) | 4.0 mV | 5.0 mV | 6.2 mV |
| comparator kickback on each x2 output (kickback_x2_mv) | 11.3 mV | 12.9 mV | 15.2 mV |

With the 100 kohm resistor and the former OTA2, the same probes at tt (a copy of the bench, with
the comparator held in reset) gave 5.03 uA sourced against a top current of 4.99 uA, an n cascode
current of zero after every other edge, and 9.4 uA sunk. The ck_step bench of that netlist gave
an x2 excursion of 31.5, 38.2 and 46.7 mV and a common-mode kick of 26.8, 29.9 and 32.3 mV at
ss_cold, tt and ff_hot. With the present netlist and the comparator still in reset, the kick fell
to 0.4, 0.7 and 1.0 mV, and the x2 excursion to 19.8, 20.4 and 25.8 mV.

The bench now clocks the comparator on x2, with its clock falling 4 ns ahead of each DAC edge (the
loop's clock-to-DAC delay is 1.4 to 2.6 ns), so the comparator's own kickback is in the figures of
the table. The kickback
is taken at each rising clock edge, half way between DAC edges, as the largest excursion of each
output from its level at the edge within 100 ns. The kick of the falling edge lands on the DAC
step and is inside x2_step_mv. The architecture allows 20 mV of kickback on the integrator 2
outputs. The comparator bench still measures its resolution time on a 20 kohm and 1 pF source,
since only a source can hold an input of exactly 1 mV or 10 uV, and its kickback_mv figure is
that source's.

## Charge at the decision

With tau = 88 ns, e^(-500/88) = 0.34% of the C_k charge is still to arrive at the next decision,
500 ns after the edge, which is 0.7 mV of the 0.22 V differential k0 step on x2. The rctrim
bench gives k0_ratio = 0.1105 at tt (code 14) against 0.1108 with the 100 kohm resistor. The block
runs fit the branch's lag (lag_k0_ns, 104 ns at tt) and the model carries it, so the nominal trim
table was built again from the block runs at tt. With that table the production trim
(`make trim`) picks code 14 at tt, 6 with the ss process and 25 with the ff process. The
RC-nearest codes are 14, 5 and 25, so trim_proof is 1 with the ss process, against 0 before and
a limit of 1.

One modulator run at tt and xin = 0.5 with the present netlist and the references fed through
the impedance of the note Reference inputs (321 cycles, schematic, trim code 14) gave a swing
margin of 1.305 V, x2 peaking at 0.666 V differential, a density error of 0.00055 and a model
agreement of 0.0014. The same run at ss_cold (trim code 6) gave 1.025 V, 0.621 V, 0.00061 and
0.0013. The other inputs and ff_hot were not rerun.
