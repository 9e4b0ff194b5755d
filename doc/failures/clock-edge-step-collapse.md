# Step collapse at the internal clock edge

Modulator runs at reltol 1e-3 with a 50 ns step limit stopped with "timestep too small" at a
clock edge (ff_hot at 34.5 us, ss_cold at 56.5 us, tt at 35 to 59 us). With reltol 1e-4 and a
5 ns limit they ran through, but at ss_cold a collapse of the same kind was accepted as a
solution and put integrator 1's nodes 1.5 to 3 V below ground for about 50 ns, which was read as
a swing excursion of -1.13 V.

## What the stops have in common

The node that ngspice names (ibias, clk, the clock shifter's in_b or shift) is in every case one
of the first free nodes in the deck's order, and the last step is delmin/8, which is the cut after
a failed Newton attempt. The whole solution fails to converge, not one node.

Each of these changes, run alone on the whole modulator or on a cut-down deck, still stopped:
every rppd replaced by an ideal resistor, every cap_cmim by a plain capacitor without its 55 mohm
plate resistance, the trim banks by fixed capacitors, either OTA by a behavioural transconductor,
the DAC by behavioural drivers, the bench flip-flop, the level shifters of the code pins, the
level-down shifter or the retimer removed, the comparator's kickback dummies removed, pivrel 0.1,
pivtol up to 1e-9, itl4 = 200 and maxord = 1. A clkh driven from an ideal vdda-level source
through 1 ohm, with the clock shifter removed, let the whole modulator run all 320 cycles at
ff_hot and at ss_cold (xin = 0.5, 1.3 s a cycle). A plain two-inverter buffer on vdda in place of
the shifter stopped again. The stop therefore needs a transistor-driven edge on clkh.

## Cause

The kit's MOS (PSP 103.6) and rppd (r3_cmc) are OSDI models. Reading ngspice's OSDI load shows
that they evaluate at the last Newton iterate, while ngspice's own device models start each time
point from voltages predicted from the accepted states. After a failed Newton attempt ngspice
cuts the step by eight and retries without restoring the last accepted solution, so every retry
of an OSDI circuit starts from the diverged iterate, and the step falls to delmin. One failed
attempt is enough. The attempt that fails is the first step across the clkh edge. The 3u/6u
clock buffer in the shifter drove the 70 fF of comparator, retimer and wire with an edge of about
0.15 ns, which arrives a nanosecond after the bench source's breakpoint, when the step has grown
again, so Newton had to cross the whole regeneration of the clock buffer, the StrongARM tail and
the retimer's clock inverters in one step. The first part of this is read from the simulator's
source and the second is inferred from the runs above, not traced iteration by iteration.

## Fix

The shifter's output stage is 1u/2u, which gives clkh edges of about 0.5 ns, still short
against the 500 ns half period. RESULTS_PLACEHOLDER

Every modulator run now also prints the lowest and highest voltage that any inner net of the
macro reached (junction_excursion_v, the distance beyond a rail) and the shortest accepted step
(min_step_ps), so that a run which crossed a collapse does not pass as a result.
