Design review
=============

The plan was reviewed twice before circuit work. The first review found R1 to R10 by working concrete
cases through the plan with ideal-loop arithmetic and the kit's model files, and ran no circuit. The
second review found S1 to S4 by reading the plan and the specification, and ran nothing either. Later
reviews read the landed work and ran parts of it, and the last one read the plan beyond the
specification (P1 to P5). Each line gives the failing case, its severity, the
fix taken into the design, and the test or run that covers it today. Where that test or run does not
exist yet the line says so, and a row that misses its limit stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator bit drove the DAC directly, so each DAC edge moved with the regeneration time.
       A regeneration constant of 0.3 ns already costs the 84 dB.
     - high
     - The retimer passes the bit to the DAC on the falling clock edge, so the DAC pulse spans
       0.5 to 1.5 Ts. The loop coefficients are remapped for that pulse, with the direct term
       k0 = 0.219 as C_k into integrator 2.
     - ``make comparator`` prints the resolution time at 1 mV and 10 uV at ss_cold. The modulator
       rows run through the retimer at every corner. The model takes both DAC edge delays, measured
       from the comparator clock's rising edge through the retimer in the block runs of every
       model and trimmed bench.
   * - R2
     - A trim nominal taken from the undelayed ideal loop picks 2 to 4 codes high, because loop delay
       raises the 20 to 100 kHz figure as a fall of RC would.
     - high
     - Clock-fixed DAC delay, a nominal table made by the model with the typical block parameters,
       a coarse-to-fine search, and an accuracy goal of 1.5% of RC.
     - trim_proof at every corner on the model with that corner's block parameters. rc_trim is
       judged at the code that the production trim picks on the model at 27 C and 3.3 V, inside
       the rctrim bench. The model run that moves the loop delay by ±3 ns has not been made.
   * - R3
     - A 2.7 Mohm rppd R_dac2 lags by about 0.22 Ts, and the kit's rppd model hides the lag because
       its capacitance sits at the terminals.
     - high
     - C2 = 4 pF with x2 scaled by 0.5, R_dac2 = 1 Mohm as a bridged T of 250 kohm arms, and every rppd
       above 200 kohm netlisted as eight segments.
     - ``tests/test_rppd_lag.py`` holds an eight-segment 500 kohm resistor's lag to RC/6 within 20%
       and shows that a single instance has none. The rctrim bench prints each path's lag.
   * - R4
     - Swing taken over the whole run included the operating point, where the open integrators rail.
     - high
     - Each modulator deck starts with the integrator outputs at vcm and the latches set. Power-up
       belongs to the start-up row.
     - swing and startup rows at every corner.
   * - R5
     - The PSRR deck had no DC operating point, because integrator 1 is open at DC and its mismatch
       offset rails it.
     - medium
     - A bench DC servo below 1 Hz drives the DAC pins, and PSRR is the ratio of the supply and input
       transfers. The loop-gain deck holds the DAC pins at vcm.
     - psrr row, five mismatch samples at three corners, printing each sample's output common mode
       and offset.
   * - R6
     - Above 0.5 of full scale x2 could reach twice the planned swing while the model had no output
       limit.
     - medium
     - x2 is scaled by 0.5. The measured OTA output limit goes into the model.
     - swing row. ``make swing-sweep`` at 0.6, 0.8 and 0.9 of full scale (note Swing and settings
       runs). The model takes each OTA's output limit from the block runs' output sweep at the
       same corner.
   * - R7
     - A 1.2 V code bit on a vdda trim switch leaves both switches half on, and the retiming flop was
       never simulated.
     - medium
     - hv level shifters inside the macro with a vddd pin. Transistor runs include the shifters and
       the retimer, and load bs with a kit flip-flop on vddd.
     - modulator rows through the shifters. flow_setup and flow_hold with the bs input delay
       taken from the clk-to-bs time of the edges bench at ss_cold.
   * - R8
     - The MOhm CMFB sense resistors put a pole near 0.4 MHz at the sense node, which leaves the
       common-mode loop with almost no phase margin.
     - medium
     - Each sense resistor is bypassed by a cap_cmim counted in the OTA load.
     - pm_cm_ota1 and pm_cm_ota2 at every corner, measured with a probe on the sense net.
   * - R9
     - The trim budget left 0.4% of margin once the tc2 drift of rppd at 105 C is counted.
     - medium
     - Drift with tc2 is in the budget, and the procedure's accuracy is set at 1.5% of RC.
     - rc_trim at every corner, judged on the procedure's code. The crossings (note Block benches
       at the crossings) give 4.63% at ff_wcs_hot, the worst of any corner run.
   * - R10
     - The alias row read as a 500 Hz alias needs more than 2,000 transistor cycles a corner.
     - medium
     - The supply tone sits at exactly fs, phase-locked at 0 and 90 degrees, over 320 cycles.
     - ``make alias``, outside CI because of its cost, with psrr_alias in ``signoff/pending``
       (note Swing and settings runs, section Supply tone at the clock frequency). Every
       modulator run prints its seconds a cycle, and the README gives them with CI's cost.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - C_k does not follow the trim code, so k0 is 22% high at code 6 and 19% low at code 27. A
       nominal table made at code 15 then reads the change of the 20 to 100 kHz figure as an RC
       error of about 8%, some three codes.
     - high
     - The nominal table of the production trim is indexed by code, each entry made at nominal
       RC·fs with that code's C_k/C2, and the model's k0 depends on the code in the same way.
     - The case holds. The rctrim bench prints C_k/C2 at the chosen code: 0.133 at code 6 (ss_cold)
       and 0.089 at code 26 (ff_hot) against 0.111 at code 15. The committed nominal table gives
       every code's band figures with that code's k0, and the model divides C_k/C2 by integrator 2's
       measured bank ratio at the code in use (notes Production trim and Real-number model).
   * - S2
     - Unequal 0-to-1 and 1-to-0 DAC edge delays give an error that follows the square of the
       signal. 0.35 ns of difference costs the 84 dB, and neither the density rows nor a model with
       one clock-to-Q delay can see it.
     - high
     - qr and qrb come from a symmetric slave latch in the retimer. The difference between the two
       DAC edge delays is limited to 0.1 ns, mismatch included, and the model takes both delays.
     - The row dac_edge_skew holds the difference to 100 ps over 10 mismatch samples at each
       corner, with the clock levelup, comparator and retimer driving the DAC (``make edges``). Its
       worst is 38 ps at ss_cold on the schematic. The model bench measures both delays from the
       comparator clock's rising edge to the DAC edges (500.47 ns each at tt, 27 C, 3.3 V) and
       applies each at its own time; the model's test shows the error that S2 predicts.
   * - S3
     - The clock's duty cycle sets the loop delay, so a 45% duty clock moves the trim by about five
       codes, and even 51% costs 2% of RC.
     - high
     - The clk high time is specified as 500 ns within 3 ns in the datasheet and the trim procedure,
       and the model takes the delay from comparator sampling to DAC edge through the clock level
       shifter.
     - The datasheet states the high time. ``make levelup`` gave rise and fall delays that
       differ by -0.26 to +0.36 ns over the corners, so the macro itself moves the high time by
       less than 0.4 ns. The trim procedure prints the condition with every result. The model's edge
       delays are measured through the clock level shifter, the falling edge, the retimer and the
       DAC drivers, so the high time reaches the loop delay as on the transistors.
   * - S4
     - The overload flag's condition and clearing, and the trim code after reset, are not defined.
       A flag set by 8 equal bits fires at 0.8 of full scale, one set by 64 can miss 0.9, and a trim
       register reset to 0 puts a bcs part at 1.76 times the loop gain.
     - medium
     - The run length that sets overload is chosen on the model between 0.8 and 0.9 of full scale,
       the flag is sticky until a write clears it, and the trim register resets to code 15.
     - The flag is asserted by 25 equal bits, between the longest run below 0.8 of full scale
       (21) and the least above 0.9 (30) of the ideal loop at loop gains of 0.83 to 1.23. Any
       trim write clears it, and the code resets to 15. The logic testbench checks both ends
       against the model with ideal blocks (`make logic`: longest run 13 bits at 0.8 and 69 at
       0.95 of full scale). The model bench holds the window at every corner on the trimmed model
       with that corner's block parameters: the longest run over 2^20 cycles at ±0.8 of full scale
       must stay below 25 (row overload_clear_at_08) and the longest at ±0.9 must reach it
       (overload_set_at_09). A first reading with production parameters and one 4096-cycle
       window a level gave only 23 bits at 0.9 at ss_cold; a window that short sees too few of
       the long runs, which at 0.9 come 68 to 557 times in 2^20 cycles (the note sdm_ctrl, section
       Overload run length).

Review of the first landing
---------------------------

The landed netlists were read and loopgain, psrr, rctrim and the modulator were rerun at one or
more corners. D1 to D7 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A 320-cycle modulator run cost 4.4 s a cycle at reltol 1e-4 with a 5 ns step limit, and
       looser settings stopped on "timestep too small" at clock edges with steps near 1e-19 s.
     - high
     - Traced to the kit's PSP 103.6, which has no voltage limiting: at the clock shifter's
       regeneration the first Newton update runs to tens of volts, the comparator's nodes follow
       to 1e10 V, the solution turns NaN and every retry starts from it. A PSP build with
       limiting cured cut-down decks but not every whole-modulator run, so it is not used. The
       benches run the kit's model at reltol 1e-4 with a 5 ns limit and a clock staged into its
       edges. The trim banks lost 100 of their 180 transistors. The drawn integ1 then made a cycle
       cost 10 s at tt and 33 s at ss_cold, through Magic's floating resistor-body nets and its
       finger split, which an exact reduction of the extracted netlist takes out (3.5 and 4.1 s).
       The 2 s a cycle is not met.
     - Seconds a cycle in the README and in pending, every modulator row at three corners, the
       rows node_range and step_floor, and ``make settings-check`` against a 2 ns limit.
   * - D2
     - The decks held the integrator outputs at vcm but left the summing nodes free, so the
       integrating capacitors started charged and x1 jumped at release.
     - high
     - Every modulator and power deck starts from the zero state, with the summing nodes at vcm
       too. The input is a step from that state.
     - swing at every corner.
   * - D3
     - C_k stepped OTA2's outputs at every DAC edge before OTA2 could answer.
     - medium
     - A 100 kohm rppd in series with each C_k spreads the charge over 44 ns. The x2 step within
       30 ns of a DAC edge fell from 554 to 38 mV at tt, and k0_ratio moved from 0.111 to 0.1108.
     - k0_ratio in rctrim, and x2_peak_v beside x2_settled_peak_v in every modulator run.
   * - D4
     - The ss_cold excursion of x1p to -1.13 V was a collapsed step accepted as a solution.
     - high
     - The cause is that of D1. Every modulator run prints junction_excursion_v and min_step_ps,
       held by the rows node_range and step_floor of the project's own configuration.
     - node_range and step_floor at every corner and input.
   * - D5
     - OTA2's common-mode loop crossed at 0.6 MHz against OTA1's 5.4 MHz.
     - medium
     - OTA2's common-mode loop now acts on its folding sinks. It crosses at 11.5 MHz at tt (OTA1
       6.6 MHz), 14.5 MHz at ss_cold and 8.9 MHz at ff_hot, with 95 to 97 degrees of margin.
     - pm_cm_ota2 and the loopgain bench's ugf_cm2_mhz at every corner.
   * - D6
     - Path lag at ff_hot was 19 to 24 ns against the plan's 10 ns.
     - medium
     - Kept, with its cost worked out. About 7.5 ns is the resistors' line (6.2 ns on the bridged T)
       and 9 to 11 ns is C/gm of each single-stage OTA, which only four to five times the OTA
       current would bring inside 10 ns. In the ideal loop the measured lags leave the SQNR within
       its 0.5 dB scatter and move the 20 to 100 kHz figure by +0.16 to +0.18 dB, so the model must
       carry each path's lag.
     - The rctrim bench's lag printout at every corner.
   * - D7
     - Extraction adds capacitance to the summing nodes and outputs of integ1.
     - medium
     - integ1 is drawn, and every bench simulates its extracted netlist.
     - loopgain, psrr and rctrim on the extracted integ1 at three corners.

Review of the model, trim and logic plan
----------------------------------------

The plan for the model, the production trim and the logic was read for faults between its parts,
and nothing was run. T1 to T5 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A circuit slip such as C_k at half its size is caught by no model row if every bench
       rebuilds the trim's nominal table from the patched circuit.
     - high
     - The nominal table is production data, generated by ``make trim-nominal`` from the model at
       tt and committed with its generator.
     - The table is committed with its generator, CI builds it again from tt block runs and the
       sign-off run compares the two ([[rebuilt]]). The fault ``ck_half_size.patch`` halves C_k;
       on the model at tt it moved the pick from code 14 to 31, and trim_proof must catch it.
   * - T2
     - On a fast part code 0 overloads the loop, and a procedure that measures the tone at every
       code then refuses the capture and stops.
     - high
     - The tone is measured once at code 15. A code with more than 32 equal bits in a row or a
       tone more than 1 dB off is marked unusable and the search goes on.
     - Tests with a railed capture at code 0 and in mid-sweep, and trim_proof at ff_hot (code 25
       against the RC-nearest 25 in ``make trim CORNER=ff``).
   * - T3
     - An ideal-model check against the NTF has no defined quantizer gain.
     - high
     - The model with ideal blocks is compared with a discrete-time simulation of the prototype.
     - The model's tests: the bits agree over 20,000 cycles at DC and 500 cycles of a tone, and the
       20 to 100 kHz density within 0.2 dB over 2^18 cycles.
   * - T4
     - A Ts/64 step cannot resolve DAC edge-delay differences of 10 to 35 ps.
     - medium
     - Each DAC edge and the k0 step are applied at their exact time inside a sub-step, with the
       charge before the edge added back from the step response.
     - The model's test: 0.1 ns between the two edge delays shifts the density by -3.34e-5 and
       +3.43e-5 against -3.39e-5 and +3.39e-5 predicted.
   * - T5
     - The alias bench costs about as much CPU as the nine modulator runs.
     - medium
     - Run it in CI only if CI stays within its time, otherwise as a recorded make target.
     - ``make alias``: three 321-cycle runs a corner, 24 to 29 minutes on three cores, at least
       46.3 dB at every corner, a bound set by the bench's resolution with a 0.3 V tone (V4). It
       runs outside CI, and psrr_alias stays in signoff/pending (note Swing and settings runs).

Review of the built specification
---------------------------------

The landed netlists, benches, scripts, tests and notes were read side by side, short
operating-point and AC decks and the unit tests were run, two measurements were mutated, and CI
was rerun on a clean clone. V1 to V7 concern the measurements and documents, C1 to C4 the
circuits.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The conversion of an AC transfer into RC·fs error and lag had no known-answer test. Path
       in2's design RC changed from 2e-6 to 4e-6 left every test passing.
     - high
     - The conversion is a pure function, ``rctrim.path_error(transfer, design_rc, sign,
       frequency)``, which the rctrim bench and the block runs call.
     - ``tests/test_rctrim.py`` on synthetic transfers 1/(jωRC)·exp(-jωτ) of known RC and lag for
       both path signs: a factor of 2 in RC reads as 100% and -50%, a swapped sign is refused, and
       each path's design RC is held to the ideal model's. The in2 mutation to 4e-6 and a flipped
       sign each failed these tests in a scratch copy.
   * - V2
     - node_range started its extremes at sentinels, so a run whose net scan measured nothing read
       0 V, a pass, and the formula swapped to max(0, low, vdd - high) passed every test too.
     - high
     - ``trimmed.node_range`` refuses a record whose extremes are still the start values or whose
       lowest or highest net is none, and a garbled or missing watch line.
     - ``tests/test_trimmed.py`` on synthetic records with a known excursion below ground and
       above the rail, each side worst once, and on records that measured nothing.
   * - V3
     - This table said that the model and production trim were not built, that the alias bench
       was pending, and that rc_trim ran on the RC-nearest code.
     - medium
     - The covering column of every line was rewritten against the code as built.
     - This table. Each line names the test or run that covers it.
   * - V4
     - The alias figure "at least 55.8 dB" was the ceiling of ``rejection_db``, not a
       measurement, and came from an older design.
     - medium
     - Each phase's shift is a difference of two windows, each uncertain by 4/16512, so the bench
       widens it by twice that and takes the vector sum of both phases, which a tone just off fs
       passes through. With no shift at all the bench resolves 46.8 dB with the 0.3 V tone.
     - ``tests/test_alias.py`` (the bound 49.8 dB for one phase and 46.8 dB for the vector sum).
       ``make alias`` at tt, ss_cold and ff_hot on commit 99e4874 (codes 14, 6 and 25): at least
       46.8, 46.3 and 46.3 dB (note Swing and settings runs, section Supply tone at the clock
       frequency).
   * - V5
     - The tables of the swing and settings runs, the path lag and the trim window predated the
       drawn integ1 and the present nominal table and named no run.
     - medium
     - Each table names the commit and command of its runs, and those made before the drawn
       integ1 with 1.2 um tracks are marked superseded.
     - The notes Swing and settings runs, Path lag of the integrators and Trim window with two
       roots, read table by table.
   * - V6
     - The trim search was tested at tt and ff_hot only. On the stand-in at ss_cold it picked 7
       against the RC-nearest 6, with code 17 only 0.10 dB behind.
     - medium
     - The ss_cold case is in the tests.
     - ``tests/test_trim.py``: with the search of three codes in its fine pass the stand-in's
       ss_cold part takes code 17, the far root, against the RC-nearest 6. The case fails and
       stays in as a listed miss (strict xfail). trim_proof on the model with each corner's
       block parameters is the row that judges the product's search.
   * - V7
     - The README and the datasheet gave different worst psrr figures (86.17 dB on the drawn cell
       against 89.46 dB from the models run), and the worst rc_trim at a crossing (4.63% at
       ff_wcs_hot) appeared in neither.
     - medium
     - One results table, written by ``scripts/results_table.py`` for the README and by the
       datasheet's generator, takes each row's worst over both configurations and gives beside
       it the worst figure at any crossing. The README is a reference manual, and the history
       of the drawn cell is in its failure note.
     - ``tests/test_results_table.py``: the crossings table is read by row, its worst is taken in
       both orders, and a garbled table fails. The README and the datasheet, whose tables name
       their run.
   * - V8
     - Documents showed the slow part at its RC-nearest code, hid that rctrim omits integ2's
       comparator load, and omitted the input source resistance.
     - low
     - Each stated as measured.
     - The datasheet, README and notes Production trim and Block benches at the crossings.
   * - C1
     - At ff_wcs_hot rc_trim is 4.63% at code 6, and one step off in1 reaches about 6.3% while
       trim_proof allows that step. In1 sits 2.1 to 2.4% above in2 at every code, and the drawn
       bank's bit 0 steps alternate between 0.0197 and 0.0135 C_nom.
     - high
     - integ1's switched plate trunks are shielded by vssa lines, so the drawn bank steps 1.91 to
       2.18% of C at tt (1.30 to 2.85% before). R_in2 and R_dac2 are scaled to 494.7 kohm and
       0.991 Mohm and integrator 2's bank carries one 74 fF plate for the fixed wiring of the drawn
       integ1, so the four paths match within 0.21% at tt and 0.38% at ff_hot on the drawn integ1.
       The composite resistor is not built, since rhigh lies outside the specification's devices,
       so RC still drifts +1.77% (in1) and +1.95% (in2) from 27 C to 105 C.
     - rc_trim_one_step in the rctrim bench, a row at every locked corner (2.75% at tt, 3.22% at
       ss_cold and 3.55% at ff_hot in single runs), with tests of both orders, a doubled step, a
       swapped sign and garbled input. ``make crossings`` at commit b2915af: 2.96 to 3.57% at
       three crossings, and 6.40% (ff_wcs_hot) and 6.48% (ss_wcs_hot) against 5%, listed in
       ``signoff/pending``. Note Unequal steps of integ1's drawn trim bank.
   * - C2
     - Each C_k branch drives up to 10 uA into integrator 2, while OTA2 sources about 5 uA a side,
       so an output slews for about 30 ns after each DAC edge.
     - medium
     - Each C_k series resistor is 200 kohm, and OTA2's top sources carry 7 uA a side (tail
       30 uA, supply current 48.2 uA against 50 uA), so the peak C_k current of about 5 uA stays
       within each output's current and 99.7% of the charge has arrived at the next decision.
     - The ck_step bench reads OTA2's device currents and prints each output's peak against its
       limit (sourced 4.77 of 6.95 uA at ss_cold and 5.31 of 7.06 uA at ff_hot in single runs),
       held as rows ck_source_share and ck_sink_share at every corner; k0_ratio at tt 0.1105
       against 0.1108 before. Note Integrator 2 step through C_k.
   * - C3
     - The comparator's kickback is measured on a 20 kohm and 1 pF stand-in, not on integ2.
     - low
     - The comparator is clocked on integ2's own outputs in the ck_step bench. The comparator
       bench keeps its 20 kohm and 1 pF stand-in for the resolution time, whose 1 mV input needs
       an exact source.
     - kickback_x2 in ck_step, a row at every corner (11.3 mV at ss_cold, 12.9 mV at tt and
       15.2 mV at ff_hot in single runs, against 20 mV).
   * - C4
     - Every bench drives the references from ideal sources, so their data-dependent current is
       never seen or specified.
     - medium
     - The whole-macro benches (modulator, startup, power, alias and power-down) feed each
       reference through 1 kohm with 20 pF at its pin, and the block benches keep ideal sources
       as their test fixture. The power bench prints the pin and buffer currents and the charge
       of a transition.
     - The power bench at three corners and the modulator at tt and ss_cold (xin = 0.5) under the
       impedance, in the note Reference inputs, and the datasheet's section Reference inputs. The
       modulator's other inputs and corners run under it in CI.

Review of the plan beyond the specification
-------------------------------------------

The specification and the plan's sections on run cost, power-down, the decimation filter and the
trim margin were read with the built cells and notes, and the filter, noise folding, trim and CPU
figures were computed in Python. No circuit was run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With pd high the bench current keeps flowing from vdda, or drives ibias above vdda, and
       references switched off would forward-bias the DAC's PMOS wells from the input.
     - high
     - The pd pin is level-shifted like the code pins. With pd high the clock is gated on the
       vddd side, every bias line is switched to its off rail, and ibias is clamped to vssa, while
       the chip's bias generator gates the bench current. The references stay on and the DAC is
       not parked, so they carry the vcm divider and the DAC paths, about 2.2 to 2.6 uA.
     - The power-down bench at every corner (rows pd_current at tt, pd_wake, pd_short_pulse and
       pd_node_range, and the printed pd_leakage, pd_vrefp and pd_vrefn), from a transient, and
       the planted faults of a bias line left without its switch: vbn2's must fail pd_current,
       and vbp2's, at 98.6 nA against 100 nA once OTA2 was resized, is a listed miss in
       ``signoff/pending``. Note Power-down.
   * - P2
     - A frozen bitstream of ones maps to +2^23 and wraps, and the compensating FIR overshoots a
       full-scale step by up to 13%.
     - high
     - Not built yet.
     - Nothing yet, since the fix is not built.
   * - P3
     - The CI budget rested on settings that stopped in 2 of 6 runs and on a trim counted at
       1 CPU minute where one trim is about 7.5 M model cycles.
     - high
     - The kit's PSP and r3_cmc are built with Newton limiting, and their first transient
       evaluation, which stored the initial charges at stale limited voltages, is left unlimited.
       The sign-off cannot load them, since it loads the kit's models first, so the sign-off
       benches keep the kit's models at reltol 1e-4 with a 5 ns limit. The trim's fine pass runs
       three codes at 2^18 cycles on the integrator and DAC edge block runs alone, the start-up
       record is 140 cycles and the power average 16, and CI's job counts follow its CPUs.
     - ``make model-equivalence`` in CI (52 of 55 comparisons met at commit 6b28552, integ1's AC
       comparison a listed miss at about 4e-9 relative; on the netlists with power-down the
       modulator comparison is a listed miss too, since the two runs start from opposite DAC
       states). The traced and shuffled-order runs at reltol 1e-3 with
       a 50 ns limit (24 traced and shuffled-order runs, then all 63 runs of ``make stress``,
       none stopped) in the failure note Step collapse at clock edges. trim_proof at three corners and the C_k fault in the note
       Production trim. The comparison of loose and tight settings at three corners with the
       limited models is not built, since the sign-off runs cannot use them. CI's CPU and wall time
       on 8 cores (58.9 minutes, 424.2 CPU minutes, commit 6b28552) and on 2 (220.9 minutes,
       436.1 CPU minutes, commit 4b98b2f) in the README. run_cost stays in ``signoff/pending``.
   * - P4
     - The trim-margin fixes still leave about 5.4% on in1 at ff_wcs_hot one step off.
     - high
     - Matched paths and a binary drawn bank are built. The drift is not cut (see C1).
     - rc_trim_one_step at every crossing, as for C1. It misses at the two hot crossings with
       wcs passives, and stays in ``signoff/pending`` with its figures.
   * - P5
     - A frozen bitstream sets the sticky overload flag 25 cycles into every power-down, and the
       decimator's words are wrong for about 4.7 ms after pd falls or a trim write.
     - medium
     - sdm_ctrl's power-down register comes out of reset set, and the run counter is held at
       zero, with the flag neither setting nor clearing on its own, while pd is high and for 64
       rising edges after it falls. The decimator's clear and flush are not built yet.
     - The power-down, wake-up and short power-down steps of ``tb/sdm_ctrl_tb.sv``, with a
       reference of pd and the flag compared at every edge (``make logic``, 0 failures at commit
       0ef779f). A copy whose window was cut to the pd-high time alone, and one with pd reset
       low, failed them (each an edited copy run once, not kept as planted faults).

