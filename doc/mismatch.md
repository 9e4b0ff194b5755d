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
crossing of 1.65 V, at a 0-to-1 bit (2.6 us) and a 1-to-0 bit (1.6 us). The measured
delays come out in whole picoseconds, so they are resolved to 1 ps.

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

## Offsets

The comparator's input offset is found by a slow ramp in its own testbench, which clocks it at
1 MHz from a 1 kohm source and feeds it through the 20 kohm and 1 pF integrator 2 stand-in of
the comparator testbench, with the retimer as its load. A coarse ramp crosses -40 to +40 mV
differential in 2 mV steps, one step a clock cycle. A fine ramp then crosses the coarse step that
gave the first 1, with 0.5 mV to spare on each side, in 0.1 mV steps. The offset is the midpoint
of the fine step that gave the first 1, so it is resolved to about 0.1 mV. A positive offset means
that inp must stand above inn for a 1.

OTA1's offset is taken in its integrator at the operating point, with integrator 2 as its load,
the inputs at 1.65 V through 1 kohm and the DAC pins tied to the outputs. The integrator is then
an inverting stage of gain -1 at DC, and the offset is read as the difference of the summing
nodes (sp minus sn).

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|
| OTA1 input offset | tt | 20 | 0.19 mV | 0.61 mV | -0.95 mV | 1.33 mV |
| OTA1 input offset | ss_cold | 20 | 0.16 mV | 0.56 mV | -0.93 mV | 1.24 mV |
| OTA1 input offset | ff_hot | 20 | 0.22 mV | 0.67 mV | -0.97 mV | 1.44 mV |
| comparator input offset | tt | 20 | 0.55 mV | 5.65 mV | -7.65 mV | 15.25 mV |
| comparator input offset | ss_cold | 19 | 0.96 mV | 5.12 mV | -6.45 mV | 13.55 mV |
| comparator input offset | ff_hot | 20 | 0.49 mV | 6.17 mV | -8.45 mV | 17.35 mV |

Sigma is the sample standard deviation. Every comparator sample meets the 20 mV budget, but the
worst (17.35 mV at ff_hot, seed 7) is within 3 mV of it, and 20 mV lies about 3.2 sigma from
the mean at ff_hot.

Runs: the comparator figures come from `make offsets` with the testbenches as committed. Sample 3
at ss_cold stopped on "timestep too small" at 39.5 us (node xcmp.cancel_n, a clock edge), so
ss_cold has 19 samples. OTA1's figures come from `signoff sim sweeps/offsets.toml ota1_offset
--corner tt,ss_cold,ff_hot`, run again with the same seeds after its testbench was changed to
tie the DAC pins to the outputs. An earlier form held the outputs with a bench servo, which left
3 operating points unsolved at ss_cold and one railed at tt (19.6 V of offset at seed 12). An
earlier comparator run with a 20 ns step limit stopped in 9 of 20 samples at ff_hot (always at a
clock edge). Of the 50 samples that both runs finished, 11 moved by one 0.1 mV step between
the two step limits and none by more. That run gave -6.85 mV for sample 3 at ss_cold.
