# Block benches at the crossings

The three locked corners move process, supply, temperature and passives together. The block
benches were also run once at the crossings that the specification's ranges allow, on the
schematic with estimated wire loads, outside CI. The slow and cold crossing is the locked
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

| Row | Limit | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| Differential phase margin of OTA1 in its integrator | at least 55 | 69.66 deg, met on the schematic | 71.62 deg, met on the schematic | 69.74 deg, met on the schematic | 71.35 deg, met on the schematic |
| Differential phase margin of OTA2 in its integrator | at least 55 | 88.09 deg, met on the schematic | 87.3 deg, met on the schematic | 87.01 deg, met on the schematic | 89.17 deg, met on the schematic |
| Common-mode phase margin of OTA1 in its integrator | at least 45 | 97.82 deg, met on the schematic | 125.85 deg, met on the schematic | 109.55 deg, met on the schematic | 105.81 deg, met on the schematic |
| Common-mode phase margin of OTA2 in its integrator | at least 45 | 108.1 deg, met on the schematic | 79.26 deg, met on the schematic | 89.14 deg, met on the schematic | 92.76 deg, met on the schematic |
| Input-referred supply rejection of the first integrator, DC to 1 kHz, fixed-seed mismatch samples | at least 60 | 93.247 dB, met on the schematic | 95.838 dB, met on the schematic | 93.26 dB, met on the schematic | 97.624 dB, met on the schematic |
| Largest RC.fs error of either integrator, code chosen at 27 C and 3.3 V, then held | at most 5 | 0.941 %, met on the schematic | 2.906 %, met on the schematic | 0.924 %, met on the schematic | 2.58 %, met on the schematic |
| Largest RC.fs error at the mid code, before trim (printed only) | no limit | 21.292 %, measured on the schematic (stretch) | 16.42 %, measured on the schematic (stretch) | 18.778 %, measured on the schematic (stretch) | 25.057 %, measured on the schematic (stretch) |
| Largest difference between the 0-to-1 and 1-to-0 bit delays of any DAC output, fixed-seed mismatch samples | at most 100 | 38 ps, met on the schematic | 66 ps, met on the schematic | 38 ps, met on the schematic | 10 ps, met on the schematic |
| OTA1 unity-gain frequency in its integrator | at least 25 | 83.858 MHz, met on the schematic | 60.876 MHz, met on the schematic | 84.889 MHz, met on the schematic | 60.607 MHz, met on the schematic |
| OTA2 unity-gain frequency in its integrator | at least 25 | 28.884 MHz, met on the schematic | 19.298 MHz, missed on the schematic | 29.368 MHz, met on the schematic | 18.756 MHz, missed on the schematic |
| Comparator decision on 1 mV, from the rising clock edge, before the falling one | at most 500 | 0.914 ns, met on the schematic | 1.116 ns, met on the schematic | 0.916 ns, met on the schematic | 1.071 ns, met on the schematic |
| Kickback on the integrator 2 stand-in, peak to peak | at most 20 | 5.985 mV, met on the schematic | 7.728 mV, met on the schematic | 7.093 mV, met on the schematic | 7.005 mV, met on the schematic |
| Spread of the four integrator 1 DAC edge delays, ideal qr and qrb, no mismatch | at most 100 | 20 ps, met on the schematic | 47 ps, met on the schematic | 20 ps, met on the schematic | 10 ps, met on the schematic |
| Spread of the four integrator 2 DAC edge delays, ideal qr and qrb, no mismatch | at most 100 | 10 ps, met on the schematic | 33 ps, met on the schematic | 11 ps, met on the schematic | 13 ps, met on the schematic |
| Clock shifter rise minus fall delay into the clock load | no limit | -0.257 ns, measured on the schematic (stretch) | 0.35 ns, measured on the schematic (stretch) | -0.257 ns, measured on the schematic (stretch) | 0.357 ns, measured on the schematic (stretch) |
| Mean delay from the falling clock pin to the DAC outputs | no limit | 2.5968 ns, measured on the schematic (stretch) | 1.8522 ns, measured on the schematic (stretch) | 2.597 ns, measured on the schematic (stretch) | 1.4424 ns, measured on the schematic (stretch) |
| Delay from the falling clock pin to a rising bs | no limit | 3.298 ns, measured on the schematic (stretch) | 2.133 ns, measured on the schematic (stretch) | 3.298 ns, measured on the schematic (stretch) | 1.622 ns, measured on the schematic (stretch) |
| Clock cycles from the supply ramp's end until the modulator runs at its operating point | at most 64 | 2, met on the schematic | 1, met on the schematic | 3, met on the schematic | 1, met on the schematic |

## Findings

On the netlists of that run, OTA2's unity-gain frequency in its integrator missed the 25 MHz
budget at both fast and hot crossings (19.3 MHz at ff_hot_low, 18.8 MHz at ff_wcs_hot), as it did
at the locked ff_hot. The present OTA2 meets it there (see the rerun below).

The DAC edge difference is met everywhere but is largest at ff_hot_low (66 ps against 100 ps).
At a 3.0 V supply the driver NMOS, whose sources sit at vrefn, get 1.85 V of gate drive against
2.15 V for the PMOS, so every output falls about 50 ps later than it rises. The p and n sides
move together, and the differential difference of each integrator stays within 7.5 ps.

The falling clock pin to DAC delay runs from 1.44 ns (ff_wcs_hot) to 2.60 ns (ss_cold), and
from 1.43 to 2.62 ns when the locked corners are included, which keeps its spread to 1.19 ns
against the 3 ns allowed.

Every other row is met at every crossing.

## Runs

The table comes from one `signoff sim sweeps/crossings.toml` call for each crossing on
loopgain, rctrim, psrr, comparator, dac, levelup and edges, two simulations at a time, on the
netlists of commit ecaec56 with the edges testbench added. None of them stopped. The OTA,
integrator, trim bank and bias netlists are still changing, so those rows must be run again with
`make crossings` on the final netlists.

The startup row comes from its own `signoff sim sweeps/crossings.toml startup` run at each
crossing, one simulation each, which took 15 to 22 minutes. It settled in 2 cycles at ss_cold, 1 at
ff_hot_low, 3 at ss_bcs_cold and 1 at ff_wcs_hot.

## Rerun of the loop gain on the present netlists

The table above predates the present OTA2 and the drawn integ1. The loopgain bench was rerun at
the two fast crossings on the present netlists, with integ1 simulated from its extracted layout
(`signoff sim sweeps/crossings.toml loopgain`, one run each):

| Figure | ff_hot_low | ff_wcs_hot |
|---|---|---|
| OTA1 differential phase margin, unity-gain frequency (extracted) | 62.27 deg, 34.6 MHz | 61.76 deg, 34.8 MHz |
| OTA1 common-mode phase margin, crossing (extracted) | 110.32 deg, 0.80 MHz | 124.58 deg, 1.97 MHz |
| OTA2 differential phase margin, unity-gain frequency (schematic) | 98.62 deg, 38.1 MHz | 98.29 deg, 40.9 MHz |
| OTA2 common-mode phase margin, crossing (schematic) | 97.40 deg, 8.83 MHz | 96.16 deg, 9.55 MHz |

OTA2 now meets the 25 MHz budget at both fast crossings. The other benches of the table were not
rerun on the present netlists.
