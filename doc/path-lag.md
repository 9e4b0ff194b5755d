# Path lag of the integrators

The rctrim bench prints the lag of each path into the integrators as the excess phase of its
transfer at 100 kHz, read as time. The plan allowed 10 ns a path. The schematic gives 16 to 24 ns
at every corner, with most of it from the OTAs rather than the resistors, and the ideal loop shows
that this lag costs almost nothing in SQNR or in the trim's 20 to 100 kHz figure, as long as the
model carries each path's lag.

## Measured lag

| Path | ss_cold, before | ss_cold, after | tt, before | tt, after | ff_hot, before | ff_hot, after |
|---|---|---|---|---|---|---|
| in1 | 15.8 ns | 15.8 ns | 16.9 ns | 16.9 ns | 19.3 ns | 19.3 ns |
| dac1 | 15.8 ns | 15.8 ns | 16.9 ns | 16.9 ns | 19.3 ns | 19.3 ns |
| in2 | 18.9 ns | 17.7 ns | 20.6 ns | 19.2 ns | 23.9 ns | 22.3 ns |
| dac2 | 17.8 ns | 16.6 ns | 19.6 ns | 18.2 ns | 23.0 ns | 21.4 ns |

"Before" is the netlist with OTA2 as a scaled copy of OTA1 and a bare C_k, "after" the netlist
recorded in commit 10ef579. Each figure comes from one `signoff sim signoff/nosdmtrim.toml rctrim --corner
CORNER` run on the schematic at the code that the bench chose (6, 14 and 26), with integ1 as a
schematic in both. The table is superseded by the drawn integ1, whose extracted wiring adds 2.4 to
3.5 ns to integrator 1's paths at tt. `make rctrim CORNER=tt` at commit b2915af (integ1 extracted with
its shielded trim bank, R_in2 of 494.7 kohm and R_dac2 of 0.991 Mohm, code 14) gave 19.64 ns for in1,
20.71 ns for dac1, 19.34 ns for in2 and 18.38 ns for dac2. The rctrim bench prints every path's lag
at each corner in every sign-off run.

## Where it comes from

The rctrim deck of the netlist recorded in commit 10ef579 (integ1 as a schematic) was rerun at tt in two
bench-only copies, one with every
rppd replaced by an ideal resistor of the same value (no line capacitance), and one with both
OTAs replaced by ideal amplifiers with a gain of 5000. With both changes the lag falls to
-0.1 to -0.5 ns, and the two parts add up to the full figure within about 1 ns.

| Path | Transistors and rppd | Ideal OTAs (resistor part) | Ideal resistors (OTA part) |
|---|---|---|---|
| in1 | 16.9 ns | 7.5 ns | 8.8 ns |
| dac1 | 16.9 ns | 7.5 ns | 8.8 ns |
| in2 | 19.2 ns | 7.3 ns | 10.8 ns |
| dac2 | 18.2 ns | 6.2 ns | 11.2 ns |

The resistor part of the 500 kohm paths is the RC/6 of an eight-segment line, as planned. The
bridged T lags 6.2 ns rather than the planned 2 ns, because its mid nodes are no virtual grounds.
Each sees about 62 kohm (two arms and half the bridge) against the lines' capacitance at that
node.

The OTA part is close to C/gm of each integrator, 11.3 ns for OTA1 (7.8 pF, 0.70 mS) and 11.6 ns
for OTA2 (3.9 pF, 0.34 mS). A single-stage OTA must hold a summing-node voltage of v_out·sC/gm to
deliver the integrating capacitor's current, which is a right-half-plane zero at gm/C and a lag of
C/gm well below it. It does not shrink with the loop's unity-gain frequency, and bringing it to the
2.5 ns that a 10 ns path would allow needs about 3.2 mS in OTA1 and 1.6 mS in OTA2, four to five
times their current budgets. The paths are therefore left as they are, and the lag goes into the
model.

## Cost in the ideal loop

`scripts/lag_cost.py` simulates the retimed CIFB loop (k1 = 0.25, k2 = 0.5 and k0 = 0.219, with
integrator 2 scaled by 0.5) exactly between the decision and the DAC edge, with each path's lag as
a first-order lowpass, which leaves the same charge deficit after an edge as a delay. It prints the
SQNR of a -6 dBFS tone at 107 Hz over 1 kHz and the mean PSD between 20 and 100 kHz, from
2^16 cycles. These are model figures, recorded in commit 10ef579 on the lags of the table above. The
extracted integ1's lags of 19 to 20 ns lie between the rows for 10 and 30 ns, and were not run.

| Case (lags of in1, dac1, in2, dac2, k0) | SQNR | 20 to 100 kHz figure, against no lag |
|---|---|---|
| no lag | 110.7 dB | 0 |
| 10 ns on each RC path, as planned | 110.4 dB | +0.17 dB |
| before, tt (16.9, 16.9, 20.6, 19.6, 12 ns) | 110.4 dB | +0.19 dB |
| after, ss_cold (15.8, 15.8, 17.7, 16.6, 55 ns) | 110.4 dB | +0.16 dB |
| after, tt (16.9, 16.9, 19.2, 18.2, 55 ns) | 110.4 dB | +0.17 dB |
| after, ff_hot (19.3, 19.3, 22.3, 21.4, 55 ns) | 110.4 dB | +0.18 dB |
| 30 ns on each RC path, k0 at 55 ns | 110.4 dB | +0.28 dB |
| 20 ns on dac1 alone | 110.1 dB | -0.37 dB |
| 20 ns on dac2 alone | 110.4 dB | +0.17 dB |

The k0 lag is OTA2's C/gm, plus the 44 ns of the C_k series resistor in the present netlist. k0
alone at 55 ns moves the figure by -0.01 dB. The SQNR of one capture scatters by about 0.5 dB with
the tone's phase, so none of these SQNR changes is significant, and the noise that sets the 84 dB
limit is thermal and flicker noise well below this level.

The measured lags move the 20 to 100 kHz figure by +0.16 to +0.18 dB over the corners, about as
much as the planned 10 ns. The spread between corners is 0.02 dB, which at 0.06 to 0.08 dB for
each 1% of RC is 0.3% of RC, inside the procedure's ±1.5%. The paths move the figure in opposite
directions (20 ns on dac1 alone gives -0.37 dB and on dac2 alone +0.17 dB), so the model must take
each path's own lag from the block runs rather than one loop delay.
