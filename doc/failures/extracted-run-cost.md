# Cost of the extracted integ1 in transient runs

Once integ1 was simulated from Magic's extraction, a 320-cycle modulator run cost about 14 s a
cycle at tt and 35 s at ss_cold, so a sign-off run with the three corners would have taken more
than three hours. The same deck with integ1 as a schematic cost 3.1 s a cycle at tt.

## Cause

Runs of the first 21 cycles of the tt and ss_cold decks, one thread each on an otherwise busy
machine, with the netlist changed one step at a time:

| integ1 netlist | tt, s a cycle | ss_cold, s a cycle |
|---|---|---|
| Magic's extraction as signoff writes it | 10.3 | 33.1 |
| schematic | 3.1 | |
| fingers merged | 9.0 | |
| fingers merged, loose nets tied to ground | 4.0 | 4.3 |
| reduced by `layout/reduce.py` | 3.5 | 4.1 |

Magic gives the body of every rppd segment a net of its own that only capacitors reach (118 nets,
about 13 fF to vssa each). signoff holds each such net with 1e15 ohm to ground. These nodes carry
no current, but the simulator integrates them like any other, and their truncation error limits
the step. The extraction also lists every finger of a transistor as a device of its own (236
transistors where the schematic has 43), which costs about 13% more.

## Fix

`layout/reduce.py` writes the netlist that the models configuration simulates
(`build/extracted/integ1_reduced.spice`, from `make layout`). It takes each net that no device and
no port reaches out of the nodal capacitance matrix by its Schur complement, which is exact for a
node that only capacitors reach, and merges fingers of the same model, length and width on the same
nets into one device with ng fingers and the summed widths and junction areas, which is the kit's
own multi-finger device. The reduced netlist holds 4.63 pF of wiring capacitance against Magic's
6.34 pF, because the resistor bodies' capacitance to vssa no longer hangs on floating nets, and
signoff checks that it still matches the schematic. The loop gain at tt moved by 0.16 degrees
(pm_dm1 61.74 against 61.58 deg).
