# DAC edge skew from a single-ended input stage

The first DAC drove each output inverter from its own input inverter, one on qr and one on qrb. A
threshold difference between the two input stages then delayed one gate line against the other,
and at ss_cold the 0-to-1 and 1-to-0 DAC edges differed by 136 ps, above the 0.1 ns allowed for the
difference between the two edge delays.

The fix is a second inverter stage on each gate line and a weak cross-coupled pair between the two
lines, a fifth of the line drivers in size. The pair pulls both lines through together, so a
threshold offset in one input stage shows up as a common delay. The dac block bench then gave a
worst difference of 20 ps at ss_cold, 10 ps at tt and 13 ps at ff_hot (schematic, no mismatch).
