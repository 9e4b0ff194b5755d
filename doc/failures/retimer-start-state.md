# Retimer start state left to the operating point

Every whole-macro deck starts from the zero state, with the integrators at vcm and the comparator
and retimer outputs set by .ic. Only qr and qrb of the retimer were set. Its slave latch is a
bistable pair behind the output drivers, and the operating point may settle it either way. Where it
settled against qr, the output drivers turned qr over within the first nanoseconds, and the DAC
started on the other bit.

`make model-equivalence` showed it. On the netlists with the power-down gate, the reference
impedance and integ1's plate shields, the kit's models put the slave at 0 and the limited models
put it at vdda. In the first 100 ns x1p rose at 0.35 V/us in one run and fell at 0.13 V/us in the
other, and the two runs' states differed by 0.40 V at the first DAC edge. Both runs were valid. The
deck did not define the start that it claimed.

## Fix

The zero state is now one file, `benches/zero_state.inc`, which the modulator, power, power-down
and alias decks include and the bench runner writes into each deck. It sets the master and slave
latches of the retimer in agreement with qr = 0, and the edges deck sets the same nodes. A test
holds every retimer node in that file. With it, the same comparison gave 0.43 uV at the last of
the 21 cycles, the difference growing over the run, against the 0.3 uV that the comparison allows.
That comparison stays a listed miss.
