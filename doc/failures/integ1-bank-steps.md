# Unequal steps of integ1's drawn trim bank

The drawn integ1's trim bank was not binary. At tt, with integ1 extracted, one
code step moved integrator 1's RC·fs by 1.30 to 2.85% against 2.02% on the schematic, the steps of
bit 0 alone ran from 1.30 to 2.29%, and the four paths spread by up to 2.65% at one code. The codes on
either side of the trim's pick could then lie much more than one nominal step away, which the
trim's margin at the crossings cannot absorb.

The cause was the routing of the switched plates. Every plate net reaches three channels (the
NMOS switches, the PMOS switches and the capacitor array), so each has a Metal4 trunk on the left
edge. The trunks stood in name order at a 1.0 um pitch over about 250 um, which put platen0 beside
outp (36 fF), each plate beside the next bit's plate (21 to 41 fF), platen4 beside platep0 (21 fF)
and platep4 beside sn (22 fF). A coupling between two plates adds to the integrating capacitor
whenever exactly one of the two bits is set, and a coupling from a plate to its output subtracts
while the bit is clear, so the steps depended on the code.

## Fix

Each plate trunk now stands between two vssa shield lines, and each plate track in a channel
between two vssa shield tracks, tied to the vssa tracks that the shield lines cross. The cell grew
to 260.6 by 607.9 um. The extraction then gives 3 to 10 fF between plates (the largest where one
plate's drop runs under another bit's units in the array). Bits 3 and 4 couple 1.7 to 2.1 fF a
unit to their output and summing nodes, about the fringe of every unit, and bits 0 to 2 couple
4 to 9 fF each, which does not scale with their units.

| Figure at tt, integ1 extracted | Before | After |
|---|---|---|
| integrator 1 step between neighbouring codes | 1.30 to 2.85% | 1.91 to 2.18% |
| bit 0 steps | 1.30 to 2.29% | 1.93 to 2.04% |
| largest departure from a sum of bit weights | 0.85% | 0.16% |
| spread of the four paths at one code, largest | 2.65% | 0.21% |

The figures come from AC runs of the rctrim deck at all 32 codes. The "after" column also holds
the changes to integrator 2 described below.

## Fixed share of the wiring

With the plates shielded, the drawn integ1 still carries about 0.9 of a unit of capacitance across
each integrating capacitor that does not scale with the code, about half of it the clear plates'
coupling to their output.
Fitted to 35 + code units, integrator 1 then reads as 35.97 units plus code at tt where its
schematic reads as 35.04, so integrator 1's RC, relative to integrator 2's, fell by about 1% from
code 0 to code 31. Scaling R_in2 and R_dac2 alone left that tilt (0.55% spread at best).
trimbank2 therefore holds one more fixed cap_cmim of 7 by 7 um (74 fF, 0.93 of its unit), and
R_in2 and R_dac2 were scaled to match (494.7 kohm and 0.991 Mohm). The schematic of integ1 carries
none of that wiring, so on the schematic integrator 1 sits 1.5 to 1.7% below
integrator 2 at tt, and the 0.5% aim between the paths is met on the drawn integ1 only.
