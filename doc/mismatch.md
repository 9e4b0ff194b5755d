# Mismatch spread

Every figure here comes from the schematic with estimated wire loads, with the kit's mismatch
models and fixed seeds (sample N runs with seed N).

## DAC edge delays

A difference between the 0-to-1 and 1-to-0 delays of a DAC output gives an error that follows
the square of the signal, and 0.35 ns of difference costs the 84 dB. The row `dac_edge_skew`
therefore holds the largest difference over the four DAC outputs to 100 ps, with mismatch, at
the three locked corners.

The edges testbench feeds a core-level clock through 1 kohm into the clock levelup, which clocks
the comparator and the retimer as in the modulator. The comparator's input flips sign every
cycle, so the retimer passes an alternating bit to the DAC. The DAC is loaded as in the
modulator: R_dac1 in eight segments, the bridged T of R_dac2 and C_k, each into a virtual ground
held at 1.65 V through 1 kohm, and 20 fF of wire on each output. qr also drives the leveldown,
whose bs output carries 20 fF. Each delay runs from the falling clock pin to the output's
crossing of 1.65 V, at a 0-to-1 bit (2.6 us) and a 1-to-0 bit (1.6 us). ngspice keeps a
measured time to seven digits, so the delays are resolved to 1 ps.

The differential error of an integrator follows the mean of its p and n differences, which is
printed as `dac1_differential_skew_ps` and `dac2_differential_skew_ps`. The row takes the
single-ended worst, which bounds it.

| Corner | Samples | Worst difference | Mean | Sigma | Worst differential | Clock pin to DAC |
|---|---|---|---|---|---|---|
| tt | 10 | 18 ps | 10.8 ps | 3.6 ps | 7 ps | 1.715 to 1.738 ns |
| ss_cold | 10 | 38 ps | 33.1 ps | 2.7 ps | 5 ps | 2.546 to 2.623 ns |
| ff_hot | 10 | 10 ps | 7.1 ps | 2.3 ps | 7 ps | 1.433 to 1.450 ns |

Run: `signoff sim signoff/nosdmtrim.toml edges --corner tt,ss_cold,ff_hot`, 10 samples at each
corner. The row is met at every corner. The 30 ps at ss_cold is systematic. Every output falls
about 30 ps later than it rises there, on both sides, so the p and n terms cancel in the
differential figure. The clock-to-DAC delay spreads by 1.19 ns over the three corners, within
the 3 ns allowed to the retimer.
