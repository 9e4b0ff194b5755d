# Step collapse in the kit's MOS cards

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
removed, the comparator's kickback dummies removed, pivrel 0.1, pivtol up to 1e-9, itl4 = 200,
maxord = 1, and breakpoints placed every few hundred picoseconds after each clock edge. A clkh
driven straight from a pulse source ran through, because its edges then lie on breakpoints, but
the same clkh from a tanh source without breakpoints stopped within two cycles.

## Cause

The kit's PSP 103.6 cards set swign = 1 (induced gate noise). The compiled model keeps the noise
correlation node NOI in every analysis, with a real branch I = V(NOI)/mig. mig is bias-dependent
and becomes very large towards weak inversion, so the node's conductance falls towards zero, but
the model sets mig = 1e-40 as soon as the normalised gate voltage xg drops to zero, which makes
the conductance jump to 1e40 S. Every clock edge swings some gates through flat band against
their bulk (the DAC's PMOS on a vrefp bulk and the level-down shifter's PMOS on a vddd bulk reach
accumulation, for example), so Newton meets that jump at each edge and, once an attempt fails,
does not recover at any shorter step. A copy of the kit's model cards with swign = 0, used only
for this test, let the whole modulator run all 320 cycles at ff_hot and at ss_cold (xin = 0.5,
where both had stopped), and let the two cut-down decks that stopped in the first few cycles run
through.

## Fix

In a transient the NOI node has no source, so it carries no current and leaves every device
current and charge unchanged, whatever swign is. The transient benches of the whole modulator
(modulator, startup and power) therefore set swign = 0 in every MOS card of the deck with
altermod, after the circuit is set up and before the run. AC, noise and operating-point benches
keep the kit's cards as they are. RESULTS_PLACEHOLDER

Every modulator run also prints the distance beyond a rail that any inner net of the macro
reached (junction_excursion_v) and the shortest accepted step (min_step_ps), held by the rows
node_range and step_floor, so that a run which crossed a collapse does not pass as a result.
