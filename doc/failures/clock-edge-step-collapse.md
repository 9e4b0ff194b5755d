# Step collapse at clock edges

Modulator runs at reltol 1e-3 with a 50 ns step limit stopped with "timestep too small" at a
clock edge (ff_hot at 34.5 us, ss_cold at 50 to 110 us, tt at 35 to 60 us). The last step was
delmin/8 (6.25e-20 s), and the node named was always one of the first nodes of the deck (ibias,
clk, or the clock shifter's in_b or shift). With reltol 1e-4 and a 5 ns limit most runs went
through, but at ss_cold one accepted a collapsed step that put integrator 1's nodes 1.5 to 3 V
below ground for about 50 ns.

## Cause

The kit's PSP 103.6 is compiled without voltage limiting, so a Newton update is applied to the
device voltages in full. SPICE's own MOS models limit each update (fetlim on Vgs and Vgd, pnjlim
on the junctions), and PSP has nothing in its place.

At a clock edge the clock shifter's cross-coupled pair (shift, shift_b) and then the comparator's
latch regenerate. Their time constants are well below a nanosecond, and the step controller sees
nothing move until the regeneration starts, so the step that contains it is 1 to 4 ns long. At
such a step the pair's gm is close to C/h and the Jacobian is nearly singular. The first Newton
update then puts shift at 35 to 39 V, and within the same attempt the comparator's latch,
buffer and NAND nodes grow to 1e5 V and then to 1e10 V. PSP overflows there and returns
non-finite residuals, and the whole solution becomes NaN. ngspice then cuts the step by 8, but
an OSDI model evaluates at the last Newton iterate, which is NaN, so every retry fails down to
delmin. The node that ngspice names is simply the first one it checks.

This was seen by wrapping the kit's PSP OSDI in a shim that prints every evaluation whose node
voltages leave ±10 V or whose residuals are not finite. Every stop traced this way had the same
course, in a cut-down deck (levelup, comparator and ideal inputs, stop at 0.5 us), in the cut-down
modulator with behavioural OTAs and DAC (0.5 us) and in the whole modulator of the first landed
cells at ff_hot (34.5 us). A shorter step, a clock edge on a breakpoint or an ideal clkh only makes
the first update smaller, which is why those changes moved the stop or hid it.

Induced gate noise is not involved. With a copy of the cards that sets swign = 0, the cut-down
decks stopped at the same times to five digits as with the kit's cards.

## Voltage limiting, tried

As a test, the kit's PSP 103.6 source was compiled with OpenVAF into a run folder, with `$limit`
on the terminal voltages:
fetlim on Vgs and Vgd, and pnjlim on the bulk-source and both junction voltages. Vds is taken as
Vgs minus Vgd, because limvds assumes a positive Vds and would hold a reversed device. The
compiled module was named PSP103LIM, and a copy of the kit's MOS cards named it. Limiting moves
only the Newton iterates, never a converged solution. A DC sweep of an sg13_hv_nmos and an
sg13_hv_pmos over 0 to 3.3 V at tt gave the same currents to the last digit with both models.

| Deck (reltol 1e-3, 50 ns limit) | Kit PSP | Limited PSP |
|---|---|---|
| levelup and comparator at ff_hot, ideal inputs 0.57, 0.2 and -0.3 V apart, 60 cycles | stops at 10.5, 0.50 and 5.5 us | all three run through, and so does 0.01 V |
| cut-down modulator, behavioural OTAs and DAC, ff_hot, 60 cycles, xin = 0.5 and -0.3 | stops at 0.50 and 1.5 us | both run through |

These are schematic runs made while the cause was traced.

The whole modulator with the limited model gave the following (schematic, reltol 1e-3, 50 ns
limit, 320 cycles asked). The first four columns come from decks written by hand from the
present cells and the modulator bench, with the code fixed. The last two are `signoff sim` runs of
the modulator bench, which picks the code itself.

| Run | tt, code 15, xin 0.5 | ss_cold, code 6, xin 0.5 | ss_cold, code 6, xin 0 | ff_hot, code 26, xin 0.5 | signoff sim tt, code 14, xin 0.5 | signoff sim ff_hot, code 26, xin 0.5 |
|---|---|---|---|---|---|---|
| Result | 321 us | 321 us | 321 us | 321 us | stopped at 58.5 us | stopped at 31.5 us |
| Seconds a cycle | 1.54 | 1.49 | 1.49 | 1.46 | | |
| density_error | 0.00097 | 0.00521 | 0.00000 | 0.00121 | | |
| swing_margin_v | 1.316 V | 0.999 V | 1.096 V | 1.296 V | | |
| Shortest step | 5.96 ps | 3.53 ps | 10.2 ps | 3.54 ps | | |

The machine was shared with other runs, so the seconds a cycle are an upper bound. The two
stops show that limiting PSP is not the whole fix. The ff_hot stop differs from the passing
hand-written ff_hot deck only in netlist order, comments and saved vectors, so a single passing run proves
little. In the tt stop the solution again became NaN, but no PSP or rppd evaluation returned a
non-finite value from finite node voltages, and no PSP voltage left ±10 V in the failing attempt.
The NaN was first seen at the inputs of the rppd instances. Three microseconds earlier an attempt
that recovered had integrator 2's input rppd nodes at -30 to -44 V, which PSP limiting cannot
bound. In the ff_hot stop the iterates first left the rails at the comparator's filtered inputs
(gate_p and gate_n, at the rppd ends, up to 160 V), then in integrator 2's rppd chains (hundreds
of volts), before the NaN. The same trace reported no PSP evaluation beyond ±10 V in that attempt,
which has not been reconciled with the gate voltages. Where the NaN of the remaining stops comes
from is not traced yet, so no bench uses the limited model and every run keeps the kit's model.

## Sign-off settings

The whole-modulator benches (modulator, startup and power) run the kit's model at reltol 1e-4
with a 5 ns step limit, where the first Newton update at an edge stays small. The bench runner
also writes the bench clock as the same 1 ns-edge waveform in pwl, with five extra points of
equal level 40, 12, 4, 1.3 and 0.4 ns before every edge, so that the step comes down in stages
instead of by several hundred at the clock's breakpoint. These settings cost more than the plan's
2 s a cycle (see the README), and that miss stays in the pending list. With reltol 1e-3, a 50 ns
limit and the staged clock, the ss_cold modulator run at xin = 0 stopped at 7.1 us and the
ss_cold startup run at 51.1 us (extracted integ1), so the looser settings are not safe yet.

Every modulator run also prints the distance beyond a rail that any inner net of the macro
reached (junction_excursion_v) and the shortest accepted step (min_step_ps), held by the rows
node_range and step_floor of the project's own configuration, so that a run which crossed a
collapse cannot pass as a result. In the first staged-clock run that went through (tt, xin = 0,
reltol 1e-3, 50 ns, schematic integ1) the shortest step was 4.8 ps and the farthest excursion was
the clock shifter's shift_b at -0.34 V.

## Limited models as build products

`make limited-models` copies the kit's PSP 103.6 and r3_cmc Verilog-A sources into
`build/devices/src`, applies the patches `devices/psp103_limit.patch` and
`devices/r3_cmc_limit.patch`, and compiles them with OpenVAF under the kit's module names
(PSP103VA and r3_cmc), so that the kit's model cards bind to them unchanged.

| Model | Limited voltages | Limit function |
|---|---|---|
| PSP 103.6 | Vgs and Vgd (Vds is taken as Vgs - Vgd) | fetlim, vto = 0.5 V |
| PSP 103.6 | Vbs and both junction voltages | pnjlim, vt = $vt, vcrit = 0.6 V |
| r3_cmc | body voltage and both terminal-to-body voltages | limitlog, 1 V a step |

Every limit is left out of the first transient evaluation (`analysis("ic")`), as explained under
Initial charges below.

OpenVAF accepts `$limit` only outside conditions that depend on the operating point, so the
PSP patch selects the channel type on the TYPE parameter itself instead of CHNL_TYPE, which the
model sets from TYPE alone. Limiting a nearly linear resistor changes no Newton solution, because
the model's correction term restores the linear current, but it keeps r3_cmc from being evaluated
at iterates far beyond the rails.

The same target builds `build/devices/trace`, a wrapper around each limited library
(`devices/osdi_trace.c`). It publishes the wrapped library's descriptors with eval replaced, and
prints the instance, time, node voltages and residuals of every evaluation whose node voltages
leave ±10 V (`OSDI_TRACE_VMAX`) or whose residuals or resistive Jacobian entries are not finite.
The Jacobian check was added because the earlier trace read residuals only, and a non-finite
derivative from finite voltages would have passed it.

`python3 -m nosdm.limited --corner tt --xin 0.5 --out DIR` runs the whole modulator outside
signoff, from the modulator bench and the deck builder of the trimmed benches, with a header
written from the corner's model sections, the library cells with integ1 from its reduced
extraction, a held trim code (tt 14, ss_cold 6, ff_hot 25) and a `.spiceinit` of its own in DIR
(`--models kit`, `limited` or `trace`). `--order N` shuffles the element lines of every
subcircuit with seed N. Each run prints power from its own supply currents, swing, node range,
shortest step, and density at 320 cycles.

## Initial charges

The first limited build started every transient with a step. In a deck of one sg13_hv_nmos whose
gate is held at 3.3 V through 1 Mohm, the gate fell to 1.01 V at the first time point (0.1 ps)
with the limited model and stayed at 3.3 V with the kit's. In the whole modulator at tt the states
moved apart by 0.39 V within the first 0.5 us, and x2 stayed about 10 mV apart after 20 us,
although the operating points agreed in every printed digit.

ngspice's OSDI interface hands a model one state vector as both the previous and the next limiting
state, and the transient's first evaluation (MODEINITTRAN) finds there a state vector that the
operating point did not write. The first evaluation therefore limits from a stale value, and it is
the evaluation whose charges ngspice stores as the initial charges. The patches now select the
plain terminal voltage when `analysis("ic")` is true, which is the case only in that evaluation,
whose voltages are the converged operating point. The same stale state is read at the first
iteration of every later time step. There it costs iterations but no accuracy, because a time
point is accepted only after an iteration without active limiting.

## Equivalence with the kit's models

`make model-equivalence` runs every deck twice, once with a `.spiceinit` that loads the kit's four
OSDI libraries and once with the limited PSP and r3_cmc beside the kit's other two, and compares
the results (`nosdm/equivalence.py`). It prints one line a comparison with its worst difference
and the limit at that point, and a last line with the count. It exits non-zero on any miss that
is not listed, on a listed miss that passes, and on any run that cannot run.

| Deck | Corners | What is compared | Limit |
|---|---|---|---|
| `benches/equiv_mos.sp` | tt, ss_cold, ff_hot | drain and body current of sg13_hv_nmos and sg13_hv_pmos over Vgs and over Vds, body 1 V reverse and 0.3 V forward | 1e-9 relative, 1 fA floor |
| `benches/equiv_rppd.sp` | tt, ss_cold, ff_hot | current of two rppd segments over 0 to vdd, body and far end at either rail | 1e-9 relative, 1 fA floor |
| `benches/equiv_step.sp` | tt, ss_cold, ff_hot | first 2 ns of a transient from the operating point, both MOS types and an rppd chain | 1e-9 relative, 1 pV floor |
| `benches/equiv_integ1_ac.sp` | tt | integ1 (reduced extraction) with integ2 as its load, operating point and ac response from the input and from vdda, 1 Hz to 100 MHz | 1e-9 relative, 1 pV floor |
| modulator bench, 21 cycles | tt, code 14, xin = 0.5 | x1p, x1n, x2p and x2n at every time point that both runs hold, reltol 1e-4, 2 ns step limit | 0.3 uV |

The device decks solve at reltol 1e-11, abstol 1e-16 A and vntol 1e-12 V, so that the solver's
own tolerance lies well below the limits. Result of the run on the code of commit 41d3c6c:

| Comparison | Worst difference | Limit there | Result |
|---|---|---|---|
| MOS sweeps, 24 tables | 3.5e-17 A (pmos body current) | 1 fA | pass |
| rppd sweeps, 24 tables | 6.8e-17 A (ss_cold, body at vdda) | 1 fA | pass |
| first transient steps, 3 corners | 2.4e-14 V | 1 pV | pass |
| modulator, 3,573 shared time points | 0.279 uV (x2p at 17.47 us) | 0.3 uV | pass |
| integ1 operating point | 5.7e-8 V (dac offset) | 1 pV | listed miss |
| integ1 ac from the input | 7.4e-12 V (4.3e-9 relative) | 1.7e-12 V | listed miss |
| integ1 ac from vdda | 9.3e-10 V | 1 pV | listed miss |

The integ1 comparison is listed as a miss. Its operating point is found only at ngspice's default
tolerances. At reltol 1e-6 and below gmin and source stepping fail from a cold start, and so does
a start from nodesets at the default solution, with a singular matrix at r3_cmc's internal nodes in
the CMFB sense strings. The two models' operating points then differ within the solver's tolerance
(x1's differential output 1.1e-8 V against -1.7e-8 V), and the ac responses differ accordingly.
A DC servo of the kind used by the psrr bench (a capacitor with no DC path) made the operating
point ill-posed, so the deck holds the operating point with resistive feedback into the DAC pins
instead.

The whole target cost 218 s of wall time and 6.6 CPU minutes in one run and 177 s and 5.5 CPU
minutes in another, while other runs shared the machine, against its aim of 5 CPU minutes. The two
modulator runs are nearly all of it (133 to 159 s with the kit's models, 176 to 218 s with the
limited ones). The limited run is the slower because of the extra
iterations from the stale limiting state. The 0.279 uV against 0.3 uV also leaves little margin.

## Looser settings with the limited models

The whole modulator was run with the limited models of commit 41d3c6c at reltol 1e-3 with a 50 ns
step limit, 60 cycles a run, two runs at a time, with the trace wrappers:

```
python3 -m nosdm.stress --corners tt ss_cold ff_hot --inputs 0 0.5 --orders none --models trace --cycles 60 --jobs 2 --out build/trace1
```

| Corner, xin | Result | Seconds a cycle (traced) | Shortest step | Farthest excursion | Swing margin | Power |
|---|---|---|---|---|---|---|
| tt, 0 | ran through | 3.09 | 4.76 ps | 0.337 V | 1.366 V | 0.6222 mW |
| tt, 0.5 | ran through | 3.07 | 4.74 ps | 0.337 V | 1.326 V | 0.6218 mW |
| ss_cold, 0 | ran through | 2.75 | 13 ps | 0.285 V | 1.040 V | 0.5624 mW |
| ss_cold, 0.5 | ran through | 2.82 | 13 ps | 0.285 V | 1.039 V | 0.5618 mW |
| ff_hot, 0 | ran through | 2.41 | 7.62 ps | 0.358 V | 1.443 V | 0.6839 mW |
| ff_hot, 0.5 | ran through | 2.51 | 2.59 ps | 0.358 V | 1.292 V | 0.6836 mW |

None of the six runs stopped, so there was no stop to trace and no further change was made to the
limits. The trace reported wide iterates only in the operating point and at the first two time
points (2.5 and 5 ns), and no non-finite residual or Jacobian entry. The earlier stops (tt at
58.5 us and ff_hot at 31.5 us, from the first limited build) were not rerun with their own
decks, so whether the initial-charge error contributed to them is not known. Six runs are no
evidence of a stop rate near one in 1,300.

Eighteen more runs of 60 cycles were made with the same limited models, without the trace wrappers,
in shuffled netlist orders, two at a time:

```
python3 -m nosdm.stress --inputs -0.9 0.9 --orders 1 2 --models limited --cycles 60 --jobs 2 --out build/stress_a
python3 -m nosdm.stress --inputs -0.3 0.3 --orders 1 --models limited --cycles 60 --jobs 2 --out build/stress_b
```

| Inputs and orders | Runs | Stops | Seconds a cycle | Shortest step | Least swing margin |
|---|---|---|---|---|---|
| xin = -0.9 and 0.9, orders 1 and 2, three corners | 12 | 0 | 2.32 to 2.81 | 4.74 ps (tt) | 0.305 V (ss_cold, 0.9) |
| xin = -0.3 and 0.3, order 1, three corners | 6 | 0 | 2.73 to 3.10 | 4.75 ps (tt) | 1.032 V (ss_cold, -0.3) |

The shortest step and the farthest excursion depend on the corner alone (tt 4.7 ps and 0.337 V,
ss_cold 13 ps and 0.285 V, ff_hot 7.6 ps and 0.358 V), and the netlist order changed no figure in
the table. The seconds a cycle are those of a shared machine. In all, 24 runs of 60 cycles with
the limited models went through without a stop.

A 320-cycle run at tt, xin = 0.5, code 14 with the limited models alone (the only run of this
work on the machine, other users' runs beside it) took 781 s of transient analysis, 2.43 s a
cycle, against the aim of 1.6 s. It ran through with density error 0.00103, swing margin 1.297 V,
power 0.6221 mW, shortest step 2.28 ps and farthest excursion 0.337 V. The stale limiting state
described under Initial charges adds iterations at every time step and is the first place to look
for the missing speed.

`make stress` runs 63 runs of 60 cycles (tt, ss_cold and ff_hot, xin from -0.9 to 0.9 in steps of
0.3, the netlist as written and in two shuffled orders) and writes `build/stress/record.txt`, one
line a run and a closing count. It exits non-zero on any stop. It is not part of CI. `make stress
STRESS_JOBS=8` at commit 6b28552 ran all 63 runs in 21.8 minutes on 8 CPUs: 63 ran through, none
stopped. Their shortest steps were 0.24 to 13 ps, their farthest excursion 0.358 V beyond a rail,
and their seconds a cycle 2.0 to 3.2 with eight runs at once. Together with the 24 runs above, 87
runs of the limited models at reltol 1e-3 with a 50 ns limit ran through after the initial-charge
fix, which bounds a stop rate below about one in 29 at 95% confidence, far from the one in 1,300
that CI needs. Every bench of the sign-off configuration still uses the kit's models, since the
sign-off cannot load the limited ones.
