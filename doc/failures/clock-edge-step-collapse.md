# Step collapse at the clock edges

Modulator runs at reltol 1e-3 with a 50 ns step limit stopped with "timestep too small" at a
clock edge (ff_hot at 34.5 us, ss_cold at 56.5 us, tt at 35 to 59 us). With reltol 1e-4 and a
5 ns limit they ran through, but at ss_cold a collapse of the same kind was accepted as a
solution and put integrator 1's nodes 1.5 to 3 V below ground for about 50 ns, which was read as
a swing excursion of -1.13 V.

## Cutting the deck down

The node that ngspice names (ibias, clk, the clock shifter's in_b or shift) was in every case one
of the first free nodes of the deck, and the last step was delmin/8, the cut after a failed Newton
attempt, so the whole solution failed to converge, not one node. Each of these changes, run alone
on the whole modulator or on a cut-down deck at ff_hot, still stopped: every rppd replaced by an
ideal resistor, every cap_cmim by a plain capacitor without its 55 mohm plate resistance, the trim
banks by fixed capacitors, either OTA by a behavioural transconductor, the DAC by behavioural
drivers, the bench flip-flop, the code level shifters, the level-down shifter or the retimer
removed, the comparator's kickback dummies removed, a smaller clock buffer in the shifter, pivrel
0.1, pivtol up to 1e-9, itl4 = 200 and maxord = 1. A copy of the kit's MOS cards with induced gate
noise off (swign = 0) ran four decks through and then stopped the next one at 34.5 us, so those
passes were chance. A clkh driven straight from a pulse source ran through, and the same clkh
from a tanh source, which sets no breakpoints, stopped within two cycles.

## Cause

Every stop came at the first step after a clock breakpoint. There ngspice cuts the integration
order to one and starts with a tenth of the gap to the next breakpoint, 0.1 ns at a 1 ns edge,
straight after steps of up to 50 ns, a cut of several hundred. The kit's MOS (PSP 103.6) and rppd
(r3_cmc) are OSDI models, which evaluate at the last Newton iterate, and reading ngspice's OSDI
load and transient loop shows that after a failed Newton attempt the retry starts from that
failed iterate rather than from the last accepted solution. So the first failed attempt at the
edge is never recovered, and the step falls to delmin. Which device makes the first attempt fail
was not found. The cause therefore lies in the simulator's step control against these models,
not in a block of the macro.

## Fix

The bench runner writes the bench clock as the same 1 ns-edge waveform in pwl, with five extra
points of equal level 40, 12, 4, 1.3 and 0.4 ns before every edge. Each point is a breakpoint,
so the step comes down in stages of about three and enters the edge at about 40 ps. The first
test, on the tt deck at xin = 0 that had stopped at 34.5 us, ran all 321 cycles. RESULTS_PLACEHOLDER

Every modulator run also prints the distance beyond a rail that any inner net of the macro
reached (junction_excursion_v) and the shortest accepted step (min_step_ps), held by the rows
node_range and step_floor, so that a run which crossed a collapse does not pass as a result.
