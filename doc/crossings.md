# Block benches at the crossings

The three locked corners move process, supply, temperature and passives together. The block
benches were also run once at the crossings that the specification's ranges allow, outside CI,
with integ1 from its extracted layout and the other cells as schematics with estimated wire loads. The slow and cold crossing is the locked
ss_cold itself. Each passive corner was paired with the supply and temperature that hurt its
transistors most.

| Crossing | MOS | vdda | vddd | Temperature | rppd and cap_cmim | Why |
|---|---|---|---|---|---|---|
| ss_cold | ss | 3.0 V | 1.08 V | -40 C | wcs | slow and cold, the locked corner |
| ff_hot_low | ff | 3.0 V | 1.08 V | 105 C | bcs | fast and hot at the low supply |
| ss_bcs_cold | ss | 3.0 V | 1.08 V | -40 C | bcs | slow MOS at their least headroom and slowest switching, against rppd at its lowest |
| ff_wcs_hot | ff | 3.6 V | 1.32 V | 105 C | wcs | fast MOS at their lowest output resistance and most leakage, against rppd at its highest |

The corners are in `sweeps/crossings.toml`, which adds them to the sign-off configuration, and
`make crossings` runs every bench at each of them and writes the table below. psrr runs 5 and
edges runs 10 mismatch samples, and the other benches run the nominal netlist. Rows that the
sign-off does not hold (unity-gain frequency, comparator, DAC and shifter figures) take their
limits from the block budgets of the nosdmtrim architecture (sections Blocks and Budgets) and are
judged in that configuration alone.

## Results

Figures from the runs listed under Runs, on the present netlists: integ1 from its drawn and
extracted layout (reduced as in sign-off), the other cells from their schematics. The tool's
"on the schematic" names the netlist of each row's own cell.

| Row | Limit | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| Differential phase margin of OTA1 in its integrator | at least 55 | 66.27 deg, met on the schematic | 67.65 deg, met on the schematic | 66.53 deg, met on the schematic | 67.2 deg, met on the schematic |
| Differential phase margin of OTA2 in its integrator | at least 55 | 92.42 deg, met on the schematic | 98.62 deg, met on the schematic | 94.72 deg, met on the schematic | 98.29 deg, met on the schematic |
| Common-mode phase margin of OTA1 in its integrator | at least 45 | 106.19 deg, met on the schematic | 123.55 deg, met on the schematic | 119.89 deg, met on the schematic | 114.22 deg, met on the schematic |
| Common-mode phase margin of OTA2 in its integrator | at least 45 | 94.75 deg, met on the schematic | 97.47 deg, met on the schematic | 94.38 deg, met on the schematic | 96.22 deg, met on the schematic |
| OTA1 unity-gain frequency in its integrator | at least 25 | 57.057 MHz, met on the schematic | 41.524 MHz, met on the schematic | 57.187 MHz, met on the schematic | 41.672 MHz, met on the schematic |
| OTA2 unity-gain frequency in its integrator | at least 25 | 64.64 MHz, met on the schematic | 38.078 MHz, met on the schematic | 61.571 MHz, met on the schematic | 40.943 MHz, met on the schematic |
| Largest RC.fs error of either integrator, code chosen at 27 C and 3.3 V, then held | at most 5 | 1.731 %, met on the schematic | 2.095 %, met on the schematic | 1.879 %, met on the schematic | 4.631 %, met on the schematic |
| Largest RC.fs error at the mid code, before trim (printed only) | no limit | 22.701 %, measured on the schematic (stretch) | 15.593 %, measured on the schematic (stretch) | 18.21 %, measured on the schematic (stretch) | 26.193 %, measured on the schematic (stretch) |
| Input-referred supply rejection of the first integrator, DC to 1 kHz, fixed-seed mismatch samples | at least 60 | 89.461 dB, met on the schematic | 97.526 dB, met on the schematic | 94.498 dB, met on the schematic | 95.084 dB, met on the schematic |
| Comparator decision on 1 mV, from the rising clock edge, before the falling one | at most 500 | 0.914 ns, met on the schematic | 1.116 ns, met on the schematic | 0.916 ns, met on the schematic | 1.071 ns, met on the schematic |
| Kickback on the integrator 2 stand-in, peak to peak | at most 20 | 5.985 mV, met on the schematic | 7.728 mV, met on the schematic | 7.093 mV, met on the schematic | 7.005 mV, met on the schematic |
| Spread of the four integrator 1 DAC edge delays, ideal qr and qrb, no mismatch | at most 100 | 20 ps, met on the schematic | 47 ps, met on the schematic | 20 ps, met on the schematic | 10 ps, met on the schematic |
| Spread of the four integrator 2 DAC edge delays, ideal qr and qrb, no mismatch | at most 100 | 10 ps, met on the schematic | 33 ps, met on the schematic | 11 ps, met on the schematic | 13 ps, met on the schematic |
| Clock shifter rise minus fall delay into the clock load | no limit | -0.257 ns, measured on the schematic (stretch) | 0.35 ns, measured on the schematic (stretch) | -0.257 ns, measured on the schematic (stretch) | 0.357 ns, measured on the schematic (stretch) |
| Largest difference between the 0-to-1 and 1-to-0 bit delays of any DAC output, fixed-seed mismatch samples | at most 100 | 38 ps, met on the schematic | 66 ps, met on the schematic | 38 ps, met on the schematic | 10 ps, met on the schematic |
| Mean delay from the falling clock pin to the DAC outputs | no limit | 2.5968 ns, measured on the schematic (stretch) | 1.8522 ns, measured on the schematic (stretch) | 2.597 ns, measured on the schematic (stretch) | 1.4424 ns, measured on the schematic (stretch) |
| Delay from the falling clock pin to a rising bs | no limit | 3.298 ns, measured on the schematic (stretch) | 2.133 ns, measured on the schematic (stretch) | 3.298 ns, measured on the schematic (stretch) | 1.622 ns, measured on the schematic (stretch) |
| Clock cycles from the supply ramp's end until the modulator runs at its operating point | at most 64 | 2, met on the schematic | 1, met on the schematic | 3, met on the schematic | 1, met on the schematic |

## Findings

Every row is met at every crossing, and so are the block budgets.

- RC·fs after trim comes closest to its limit at ff_wcs_hot: 4.63% against 5%. The code is chosen
  at 27 C and 3.3 V (code 6 there, also the RC-nearest code at those conditions), and at 105 C
  and 3.6 V RC has moved away from it; the cause was not separated further. At the other crossings the error is 1.7 to 2.1%.
- OTA1's differential margin is 66.3 to 67.7 degrees, above the plan's 65 degree target, since
  integ1's channel tracks are drawn at 1.2 um (note OTA1 margin after extraction).
- OTA2's unity-gain frequency is 38.1 MHz at its lowest (ff_hot_low), above the 25 MHz budget.
- The DAC edge difference is largest at ff_hot_low (66 ps against 100 ps). At a 3.0 V supply the
  driver NMOS, whose sources sit at vrefn, get 1.85 V of gate drive against 2.15 V for the PMOS,
  so every output falls about 50 ps later than it rises. The p and n sides move together.
- The falling clock pin to DAC delay runs from 1.44 ns (ff_wcs_hot) to 2.60 ns (ss_cold), a
  spread of 1.16 ns against the 3 ns allowed.

## Runs

`make crossings CROSSINGS=NAME SWEEP_JOBS=2` at commit 9213618, one make for each crossing side
by side, two simulations at a time within each, ran loopgain, rctrim, psrr (5 mismatch samples),
comparator, dac, levelup, edges (10 mismatch samples) and startup (one run each, 202 us). The
rctrim runs of that make stopped, because the target did not build the model that the production
trim runs on (note Transistor targets that did not build the model), and were run again at each
crossing with `signoff sim sweeps/crossings.toml rctrim --corner NAME` after `make model`. No
other run stopped. The table was written by `scripts/sweep_tables.py corners` from the runs'
tables. The first run of the crossings, on the netlists before OTA2's change and the drawn
integ1, is replaced by this one.
