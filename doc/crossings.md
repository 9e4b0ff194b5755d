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
limits from the architecture's block budgets and are judged in that configuration alone.

## Results

RESULTS

## Findings

OTA2's unity-gain frequency in its integrator misses the 25 MHz budget at both fast and hot
crossings (19.3 MHz at ff_hot_low, 18.8 MHz at ff_wcs_hot), as it does at the locked ff_hot.
Its phase margins hold, and the miss already stands in the pending list as the OTA2 bandwidth
budget. OTA2 is not changed here.

The DAC edge difference is met everywhere but is largest at ff_hot_low (66 ps against 100 ps).
At a 3.0 V supply the driver NMOS, whose sources sit at vrefn, get 1.85 V of gate drive against
2.15 V for the PMOS, so every output falls about 50 ps later than it rises. The p and n sides
move together, and the differential difference of each integrator stays within 7.5 ps.

The falling clock pin to DAC delay runs from 1.44 ns (ff_wcs_hot) to 2.60 ns (ss_cold), and
from 1.43 to 2.62 ns when the locked corners are included, which keeps its spread to 1.19 ns
against the 3 ns allowed.

Every other row is met at every crossing.

## Runs

RUNS
