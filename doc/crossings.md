# Block benches at the crossings

The three locked corners move process, supply, temperature and passives together. The block
benches were also run once at the crossings that the specification's ranges allow, outside CI,
with integ1 from its extracted layout and the other cells as schematics with estimated wire loads. The slow and cold crossing is the locked
ss_cold itself. Each passive corner was paired with the supply and temperature that hurt its
transistors most, and the slow and hot crossing takes the passive corner that hurts the trim most.

| Crossing | MOS | vdda | vddd | Temperature | rppd and cap_cmim | Why |
|---|---|---|---|---|---|---|
| ss_cold | ss | 3.0 V | 1.08 V | -40 C | wcs | slow and cold, the locked corner |
| ff_hot_low | ff | 3.0 V | 1.08 V | 105 C | bcs | fast and hot at the low supply |
| ss_bcs_cold | ss | 3.0 V | 1.08 V | -40 C | bcs | slow MOS at their least headroom and slowest switching, against rppd at its lowest |
| ff_wcs_hot | ff | 3.6 V | 1.32 V | 105 C | wcs | fast MOS at their lowest output resistance and most leakage, against rppd at its highest |
| ss_wcs_hot | ss | 3.0 V | 1.08 V | 105 C | wcs | slow MOS at their least headroom and hot, against rppd and cap_cmim at their highest, which puts the trim code at the low end of the bank where one step is the largest share of C (2.4% at code 6 against 1.6% at code 26) |

The corners are in `sweeps/crossings.toml`, which adds them to the sign-off configuration, and
`make crossings` runs every bench at each of them and writes the table below. psrr runs 5 and
edges runs 10 mismatch samples, and the other benches run the nominal netlist. Rows that the
sign-off does not hold (unity-gain frequency, comparator, DAC and shifter figures) take their
limits from the block budgets of the nosdmtrim architecture (sections Blocks and Budgets) and are
judged in that configuration alone.

## Trim margin

The rctrim bench holds the code that the production trim picks on the model at 27 C and 3.3 V
(n) and prints the worst of the four paths (in1, dac1, in2, dac2) at n and at n - 1 and n + 1
(rc_trim_one_step), since the procedure is allowed to land one step from the RC-nearest code. It
also prints each path's drift, the change of its RC·fs at code n from 27 C and 3.3 V to the
crossing.

| Crossing | n | RC-nearest code at 27 C | rc_trim | rc_trim_one_step | Worst path and code | Drift of in1, in2 |
|---|---|---|---|---|---|---|
| ss_cold | 6 | 5 | 0.87% | 3.22% | dac2 at 7 | -1.11%, -1.23% |
| ff_hot_low | 25 | 26 | 1.90% | 3.57% | dac2 at 26 | +1.79%, +1.99% |
| ss_bcs_cold | 25 | 25 | 1.34% | 2.96% | in2 at 24 | -1.14%, -1.28% |
| ff_wcs_hot | 6 | 5 | 3.93% | 6.40% | dac2 at 7 | +1.75%, +1.91% |
| ss_wcs_hot | 6 | 5 | 4.00% | 6.48% | dac2 at 7 | +1.77%, +1.93% |

The bench loads integrator 2's outputs with 20 fF of wire alone, while in the macro they also
drive the comparator's input filter (10 kohm and 0.5 pF on each side). The figures of in2 and dac2
therefore read low, and with them rc_trim and rc_trim_one_step at every crossing, since one of
integrator 2's paths is the worst at each. The 1.0% that ss_wcs_hot appears to leave below the 5%
limit at code 6 is smaller in the macro.

The four paths now lie within 0.29% of each other at every code that the crossings swept (n and
its neighbours), against 2.1 to 2.4% between in1 and in2 before (failure note Unequal steps of
integ1's drawn trim bank).

## Drift from the production test

The trim is set at 27 C and 3.3 V, so every change of RC·fs with temperature lands in rc_trim
unchanged. Each path's drift at tt, from the rctrim bench at the code the trim picked (14 with the
drawn integ1, 15 with its schematic):

| Path | Drawn integ1, -40 C | Drawn integ1, 105 C | Schematic, -40 C | Schematic, 105 C |
|---|---|---|---|---|
| in1 | -1.12% | +1.77% | -1.11% | +1.76% |
| dac1 | -1.12% | +1.77% | -1.11% | +1.76% |
| in2 | -1.25% | +1.95% | -1.25% | +1.95% |
| dac2 | -1.23% | +1.92% | -1.23% | +1.92% |

Most of it is rppd. The kit's model gives its body a first-order coefficient of 170 ppm/K and a
second-order one of 0.4 ppm/K², so one 62.5 kohm segment of the integrator resistors moves by
-0.94% at -40 C and +1.55% at 105 C (an operating point of the segment alone at each
temperature). cap_cmim moves by 3.6 ppm/K (+0.03% at 105 C), so the capacitors cannot offset it.
The rest, about 0.2% on integrator 1 and 0.4% on integrator 2 at 105 C, comes from the OTAs.

The one part of rppd with a negative coefficient is its contact head, modelled as 35 ohm·um over
the width at each end with -950 ppm/K. A short segment is mostly head: 0.5 um of length (394 ohm)
moves by +1.64% at -40 C and -1.62% at 105 C. A resistor with 43% of its value in such segments
would hold its drift within ±0.18% over the range, but that is about 550 heads for each 500 kohm,
some 5,000 in the two integrators, with the array of integ1 drawn again. The kit gives the head
resistance no corner or mismatch spread of its own, so the cancellation would rest on one model
parameter that no corner checks. It was not built, and the remaining drift is the one above. The
specification's device set (sg13_hv MOS, rppd and cap_cmim) offers nothing else that cuts it.

## Results

Figures from the runs listed under Runs: integ1 from its drawn and extracted layout (reduced as
in sign-off), the other cells from their schematics. The tool's "on the schematic" names the
netlist of each row's own cell.

| Row | Limit | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot |
|---|---|---|---|---|---|---|
| Differential phase margin of OTA1 in its integrator | at least 55 | 68.75 deg, met on the schematic | 69.98 deg, met on the schematic | 69.09 deg, met on the schematic | 69.46 deg, met on the schematic | 69.56 deg, met on the schematic |
| Differential phase margin of OTA2 in its integrator | at least 55 | 92.38 deg, met on the schematic | 98.59 deg, met on the schematic | 94.68 deg, met on the schematic | 98.25 deg, met on the schematic | 98.59 deg, met on the schematic |
| Common-mode phase margin of OTA1 in its integrator | at least 45 | 112.28 deg, met on the schematic | 108.71 deg, met on the schematic | 126.55 deg, met on the schematic | 121.56 deg, met on the schematic | 124.41 deg, met on the schematic |
| Common-mode phase margin of OTA2 in its integrator | at least 45 | 94.74 deg, met on the schematic | 97.52 deg, met on the schematic | 94.39 deg, met on the schematic | 96.23 deg, met on the schematic | 97.23 deg, met on the schematic |
| OTA1 unity-gain frequency in its integrator | at least 25 | 49.65 MHz, met on the schematic | 36.012 MHz, met on the schematic | 49.579 MHz, met on the schematic | 36.26 MHz, met on the schematic | 35.225 MHz, met on the schematic |
| OTA2 unity-gain frequency in its integrator | at least 25 | 64.715 MHz, met on the schematic | 38.146 MHz, met on the schematic | 61.666 MHz, met on the schematic | 41 MHz, met on the schematic | 39.979 MHz, met on the schematic |
| Largest RC.fs error of either integrator, code chosen at 27 C and 3.3 V, then held | at most 5 | 0.865 %, met on the schematic | 1.897 %, met on the schematic | 1.343 %, met on the schematic | 3.925 %, met on the schematic | 3.998 %, met on the schematic |
| Largest RC.fs error at the mid code, before trim (printed only) | no limit | 22.514 %, measured on the schematic (stretch) | 14.939 %, measured on the schematic (stretch) | 17.512 %, measured on the schematic (stretch) | 26.194 %, measured on the schematic (stretch) | 26.281 %, measured on the schematic (stretch) |
| Largest RC.fs error of the four paths at the code chosen at 27 C and 3.3 V and one step either side, then held | at most 5 | 3.22 %, met on the schematic | 3.566 %, met on the schematic | 2.962 %, met on the schematic | 6.401 %, missed on the schematic | 6.476 %, missed on the schematic |
| Input-referred supply rejection of the first integrator, DC to 1 kHz, fixed-seed mismatch samples | at least 60 | 96.227 dB, met on the schematic | 102.585 dB, met on the schematic | 96.299 dB, met on the schematic | 99.52 dB, met on the schematic | 97.017 dB, met on the schematic |
| Comparator decision on 1 mV, from the rising clock edge, before the falling one | at most 500 | 0.914 ns, met on the schematic | 1.116 ns, met on the schematic | 0.916 ns, met on the schematic | 1.071 ns, met on the schematic | 1.394 ns, met on the schematic |
| Kickback on the integrator 2 stand-in, peak to peak | at most 20 | 5.985 mV, met on the schematic | 7.728 mV, met on the schematic | 7.093 mV, met on the schematic | 7.005 mV, met on the schematic | 6.127 mV, met on the schematic |
| Spread of the four integrator 1 DAC edge delays, ideal qr and qrb, no mismatch | at most 100 | 20 ps, met on the schematic | 47 ps, met on the schematic | 20 ps, met on the schematic | 10 ps, met on the schematic | 74 ps, met on the schematic |
| Spread of the four integrator 2 DAC edge delays, ideal qr and qrb, no mismatch | at most 100 | 10 ps, met on the schematic | 33 ps, met on the schematic | 11 ps, met on the schematic | 13 ps, met on the schematic | 64 ps, met on the schematic |
| Clock shifter rise minus fall delay into the clock load | no limit | -0.257 ns, measured on the schematic (stretch) | 0.35 ns, measured on the schematic (stretch) | -0.257 ns, measured on the schematic (stretch) | 0.357 ns, measured on the schematic (stretch) | 0.186 ns, measured on the schematic (stretch) |
| Largest difference between the 0-to-1 and 1-to-0 bit delays of any DAC output, fixed-seed mismatch samples | at most 100 | 38 ps, met on the schematic | 66 ps, met on the schematic | 38 ps, met on the schematic | 10 ps, met on the schematic | 80 ps, met on the schematic |
| Mean delay from the falling clock pin to the DAC outputs | no limit | 2.5968 ns, measured on the schematic (stretch) | 1.8522 ns, measured on the schematic (stretch) | 2.597 ns, measured on the schematic (stretch) | 1.4424 ns, measured on the schematic (stretch) | 2.6662 ns, measured on the schematic (stretch) |
| Delay from the falling clock pin to a rising bs | no limit | 3.298 ns, measured on the schematic (stretch) | 2.133 ns, measured on the schematic (stretch) | 3.298 ns, measured on the schematic (stretch) | 1.622 ns, measured on the schematic (stretch) | 3.154 ns, measured on the schematic (stretch) |
| Clock cycles from the supply ramp's end until the modulator runs at its operating point | at most 64 | 2, met on the schematic | 1, met on the schematic | 3, met on the schematic | 1, met on the schematic | 2, met on the schematic |

## Findings

Every row of the sign-off is met at every crossing except rc_trim_one_step at the two hot
crossings with wcs passives.

- rc_trim_one_step is 6.40% at ff_wcs_hot and 6.48% at ss_wcs_hot, against 5%, and 2.96 to 3.57%
  at the other crossings. At both wcs corners the trim picks code 6 where the RC-nearest code at
  27 C and 3.3 V is 5, so code 6 already sits about 2.0% high at the production test. The drift to
  105 C adds 1.75 to 1.93%, which gives 3.93 and 4.00% at code 6 (rc_trim, met) and 6.40 and
  6.48% at code 7. These are the best figures of this design. A pick at the RC-nearest code would
  make code 6 the upper neighbour (4.0%), and a resistor whose drift is held within ±0.2% (section
  Drift from the production test) would bring code 7 to about 4.9%.
- rc_trim at ff_wcs_hot fell from 4.63 to 3.93%, since the paths no longer spread by 2% at one
  code. The worst path at every crossing is now one of integrator 2's, by at most 0.3%.
- psrr at ff_hot_low first failed in the run below: sample 1 found no operating point, since its
  DC servo did not settle, and the other four samples gave 98.4 to 113.5 dB. Run again on the
  present netlists (`signoff sim sweeps/crossings.toml psrr --corner ff_hot_low`, after the bias
  cell gained its power-down foot capacitors), all five samples settled, at 102.6 to 111.6 dB, and
  the cell above holds that run's worst. What made sample 1's search fail was not separated.
- OTA1's differential margin is 68.8 to 70.0 degrees (66.3 to 67.7 before), and its unity-gain
  frequency 35.2 to 49.7 MHz (41.5 to 57.2 MHz before), above the 25 MHz budget. The shield lines
  of the trim bank load the switched plates, and through each set bit OTA1's output.
- At ss_wcs_hot the DAC edge difference with mismatch is 80 ps, the largest of any crossing
  against 100 ps, and the spreads of the integrator 1 and 2 DAC edges are 74 and 64 ps. The
  comparator resolves 1 mV in 1.39 ns and the part settles 2 cycles after the supply ramp.

## Runs

`make crossings` ran at commit b2915af on two CPUs, in parts so that two simulations ran at a
time, each make with `SWEEP_JOBS=1`:

- `make crossings CROSSINGS="ss_cold ff_hot_low ss_bcs_cold ff_wcs_hot" CROSSING_BENCHES="loopgain rctrim psrr"`,
  15 minutes of wall time,
- beside it `make crossings CROSSINGS=ss_wcs_hot`, every bench, 25 minutes,
- then `make crossings CROSSINGS="ss_cold ff_hot_low ss_bcs_cold ff_wcs_hot" CROSSING_BENCHES=startup`,
  47 minutes,
- beside it the same four crossings with `CROSSING_BENCHES="edges comparator dac levelup"`, 42 minutes.

Each make ends with a failure when a row is missed, after every bench has run. The results table
was written by `scripts/sweep_tables.py corners` from the tables of all these runs, except the
psrr cell at ff_hot_low, which is from the later run named under Findings. The drift
table comes from `signoff sim signoff/nosdmtrim.toml rctrim --corner tt --at temp=-40` and
`--at temp=105`, with `--schematic` for the schematic columns, on the same netlists. The rppd
figures come from operating points of single segments at the three temperatures. The runs of the
crossings before this one, on the integ1 without plate shields and the unscaled R_in2 and R_dac2,
are replaced by these.

These runs predate three later changes to the netlists: OTA2's resized top sources and tail with a
200 kohm R_k (note Integrator 2 step through C_k), the power-down gate and switches (note
Power-down), and the references fed through the buffer's impedance (note Reference inputs). The
crossings were not run again on them.
