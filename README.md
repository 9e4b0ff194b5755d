# nosdmtrim

nosdmtrim is a hard macro on IHP SG13G2 for a microcontroller's precision sensor input: a
second-order, fully differential, continuous-time sigma-delta modulator with 84 dB SNDR over
10 Hz to 1 kHz. It runs from a 1 MHz clock (OSR 500) and hands a one-bit stream to the chip's
decimator. Its RC time constants are trimmed once at production test, from the bitstream alone,
by a binary capacitor bank in each integrator.

The loop is a CIFB prototype (a1 = a2 = 0.5) mapped to continuous time for a DAC pulse that
spans 0.5 to 1.5 clock periods. The comparator decides on the rising clock edge and a retiming
flip-flop passes the bit to the DAC on the falling edge, so the DAC edges do not move with the
comparator's regeneration time. A capacitor C_k from the DAC into the second integrator gives the
direct term k0 = 0.219.

```
              R_in1 500k        R_in2 500k                StrongARM     retimer
  inp/inn ---/\/\/---+--[OTA1]--/\/\/---+--[OTA2]--x2--[comparator]--[flip-flop]--+-- leveldown -- bs
                     |   C1 8p          |   C2 4p         ^ rising      ^ falling  |
             R_dac1  |   (trim)  R_dac2 |   (trim)        |             |          |
             500k    |   bridged T 1M   |   C_k 0.44p     clk (levelup) |          |
                     |                  |                               |          |
                     +---- dac1 ----+---+---- dac2 -------- dac drivers on vrefp/vrefn <-- qr, qrb
  code0..4 -- levelup -- trim0..4 (both banks)          bias: 5 uA bench current, vcm from the references
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | core supply of the digital pins |
| vssa | supply | 0 V | ground |
| clk | input | vddd | 1 MHz clock; the comparator decides on the rising edge, bs changes after the falling edge |
| pd | input | vddd | power-down, asserted high; the chip gates the bench current with it |
| inp, inn | input | 1.65 V ± 0.5 V | differential input, full scale ±1.0 V |
| vrefp, vrefn | input | 2.15 V, 1.15 V | DAC references from the chip's buffer, decoupled at the pins; vcm is taken from their midpoint |
| ibias | input | about 1.0 V | 5 µA bias current into the pin |
| code0 to code4 | input | vddd | RC trim code, code0 the least significant bit, static during operation |
| bs | output | vddd | bitstream, to be sampled on the rising edge of clk |

The digital pins are level-shifted inside the macro. The trim code is written by the companion
logic `sdm_ctrl` (note sdm_ctrl), which resets it to code 15, and is found once at production test
by the procedure of the note Production trim. sdm_ctrl also drives pd, which it sets at reset.

With pd high the clock is stopped on the vddd side before its shifter, every bias line of both
OTAs is switched to its off rail and ibias is clamped to vssa, so that the macro draws a few nA
from vdda at tt. The references stay loaded by the vcm divider and the DAC paths (2.2 to 2.6 uA),
and the trim code is held, so the loop meets the start-up criterion 3 cycles after pd falls. The
circuit, the bench and its figures are in the note Power-down. The references are specified
through the source impedance of the chip's buffer, 1 kohm with 20 pF at each pin, under which every
whole-macro bench runs (note Reference inputs).

## Results

<!-- results table: written by scripts/results_table.py -->

Each row at its worst corner of the clean-clone .ci/run of commit 9fdea1b (models configuration and integ1's own configuration), the worst of both configurations, and beside it the worst figure at any crossing of the specification's ranges (note Block benches at the crossings, schematic with integ1 extracted).

| Row | Figure | Limit | Worst | Where | Source | Worst at a crossing |
|---|---|---|---|---|---|---|
| function | density error, xin = -0.5, 0, +0.5 | at most 0.015 | 0.0006056  | tt xin=-0.5 | schematic | not run |
| swing | least integrator output distance from a rail | at least 0.5 V | 1.03 V | ss_cold xin=-0.5 | schematic | not run |
| node_range | farthest inner net beyond a rail | at most 0.5 V | 0.4003 V | ff_hot xin=-0.5 | schematic | not run |
| step_floor | shortest accepted time step | at least 0.001 ps | 1.566 ps | ss_cold xin=-0.5 | schematic | not run |
| startup | cycles to settle after the vdda ramp | at most 64 | 2  | ss_cold | schematic | 3, ss_bcs_cold |
| pm_dm_ota1 | OTA1 differential phase margin | at least 55 deg | 68.75 deg | ss_cold | schematic | 68.75 deg, ss_cold |
| pm_dm_ota2 | OTA2 differential phase margin | at least 55 deg | 95.42 deg | ss_cold | schematic | 92.38 deg, ss_cold |
| pm_cm_ota1 | OTA1 common-mode phase margin | at least 45 deg | 108.6 deg | ff_hot | schematic | 108.7 deg, ff_hot_low |
| pm_cm_ota2 | OTA2 common-mode phase margin | at least 45 deg | 91.13 deg | ss_cold | schematic | 94.39 deg, ss_bcs_cold |
| psrr | input-referred supply rejection, 5 mismatch samples | at least 60 dB | 99.83 dB | ss_cold sample 4 | schematic | 96.23 dB, ss_cold |
| rc_trim | RC·fs error at the code chosen at 27 C, 3.3 V | at most 5 % | 2.134 % | ff_hot | schematic | 3.998 %, ss_wcs_hot |
| rc_trim_one_step | largest RC·fs error of the four paths at that code and one step either side | at most 5 % | 3.807 % | ff_hot | schematic | 6.476 %, ss_wcs_hot |
| rc_before_trim | RC·fs error at code 15 | printed | 22.6 % | ss_cold | schematic | 26.28 %, ss_wcs_hot |
| dac_edge_skew | DAC edge-delay difference, mismatch samples | at most 100 ps | 38 ps | ss_cold sample 10 | schematic | 80 ps, ss_wcs_hot |
| power | power from vdda, vrefp, vrefn and vddd, tt | at most 0.9 mW | 0.6222 mW | tt | schematic | not run |
| ck_source_share | peak OTA2 output current sourced after a DAC edge, share of its limit | at most 1 | 0.7514  | ff_hot | schematic | not run |
| ck_sink_share | peak OTA2 output current sunk after a DAC edge, share of its limit | at most 1 | 0.3332  | ff_hot | schematic | not run |
| kickback_x2 | comparator kickback on integ2's outputs | at most 20 mV | 15.08 mV | ff_hot | schematic | not run |
| pd_current | current from vdda in power-down, bench current off, tt | at most 100 nA | 1.035 nA | tt | schematic | not run |
| pd_leakage | the same at ss_cold and ff_hot | printed | 18.44 nA | ff_hot | schematic | not run |
| pd_vrefp | current from vrefp in power-down | printed | 2.643 uA | ff_hot | schematic | not run |
| pd_vrefn | current from vrefn in power-down, negative when sunk | printed | -2.639 uA | ff_hot | schematic | not run |
| pd_wake | cycles from the fall of pd until the start-up criterion holds | at most 64 | 3  | tt | schematic | not run |
| pd_short_pulse | cycles to recover after a pd pulse shorter than a clock period | at most 64 | 2  | tt | schematic | not run |
| pd_node_range | farthest inner net beyond a rail across the pd edges | at most 0.5 V | 0.4014 V | ff_hot | schematic | not run |
| pd_step_floor | shortest accepted time step of the power-down run | at least 0.001 ps | 1.41 ps | ss_cold | schematic | not run |
| startup_node_range | farthest inner net beyond a rail in the start-up run | at most 0.5 V | 0.4003 V | ff_hot | schematic | not run |
| startup_step_floor | shortest accepted time step of the start-up run | at least 0.001 ps | 1.544 ps | ss_cold | schematic | not run |
| power_node_range | farthest inner net beyond a rail in the power run | at most 0.5 V | 0.4003 V | ff_hot | schematic | not run |
| power_step_floor | shortest accepted time step of the power run | at least 0.001 ps | 1.566 ps | ss_cold | schematic | not run |
| model_sndr | model SNDR at -6 dBFS after trim, noise from .noise | at least 84 dB | 90.31 dB | ff_hot | model | not run |
| model_sndr_90 | the same, stretch | at least 90 dB | 90.31 dB | ff_hot | model | not run |
| trim_proof | steps from the trim's code to the RC-nearest code | at most 1 | 1  | ss_cold | model | not run |
| model_agreement | weighted DC density, model against transistors | at most 0.01 | 0.001575  | ff_hot xin=0.5 | schematic | not run |
| overload_clear_at_08 | longest run of equal bits at ±0.8 of full scale, trimmed model | at most 24 | 15  | tt | model | not run |
| overload_set_at_09 | longest run of equal bits at ±0.9 of full scale, trimmed model | at least 25 | 24  | ff_hot | model | not run |
| logic_bench | failures of the logic testbench around the model | 0 | 0  | tt | RTL | not run |
| logic_reset | outputs unknown after reset | 0 | 0  | tt | RTL | not run |
| flow_setup | sdm_ctrl setup slack, slow and fast corners | at least 0 ns | 492.3 ns | tt | flow | not run |
| flow_hold | sdm_ctrl hold slack, slow and fast corners | at least 0 ns | 0.091 ns | tt | flow | not run |
| flow_routing | sdm_ctrl routing violations | 0 | 0  | tt | flow | not run |

The rctrim bench, which gives rc_trim, rc_trim_one_step and rc_before_trim, loads integ2's outputs with 20 fF of wire alone. In the macro they also drive the comparator's input filter (10 kohm and 0.5 pF on each side), so the figures of integ2's two paths read low in those rows, and the worst path at every crossing is one of integ2's.

Unmet in these runs: overload_set_at_09 at ff_hot.
Unmet at the crossings: rc_trim_one_step at ff_wcs_hot and ss_wcs_hot.

<!-- end of results table -->

In the models configuration integ1 is simulated from its reduced extraction and every other block
as a schematic, and signoff labels those runs schematic. The psrr row of integ1's own configuration
(integ1 alone, extracted) is labelled layout. The crossings were run outside CI, with the netlists
and trim of their own run (note Block benches at the crossings, section Runs).

The whole-modulator benches (modulator, startup, power) run the part as it leaves production
test. The modulator, power and rctrim benches first run the production trim on the model of the
corner's process at 27 C and 3.3 V with the committed nominal table, inside each bench, and then
hold that code at the corner. The startup bench runs at code 15, the trim register's reset value.
Each modulator deck starts from the zero state, and the DC input is a step from that state. Every
modulator run prints, beside its rows, the peak of each differential state, the trim code, the
model's density for the same input, code and corner (model_agreement), and its cost in seconds a
cycle. The model bench (`benches/model.py`) runs the production trim, measures the block
parameters at the corner, and runs the model at the chosen code for a 2^20-cycle spectrum of a
-6 dBFS tone. Its noise is fitted to .noise runs of the integrators, so every model SNDR is an
estimate (notes Real-number model and Production trim).

Block benches outside the locked rows, each from one `signoff sim` run on the schematic:

| Bench | Corner | Figure | Value |
|---|---|---|---|
| `make comparator` | ss_cold | resolution time, 1 mV input | 0.91 ns |
| `make comparator` | ss_cold | resolution time, 10 uV input | 1.24 ns |
| `make comparator` | ss_cold | kickback on the 20 kohm and 1 pF stand-in, peak to peak | 6.0 mV |
| `make dac` | ss_cold | worst difference of the DAC edge delays | 20 ps |
| `make levelup` | ss_cold | clock rise minus fall delay | -0.26 ns |
| `make ck_step` | tt | x2 excursion within 30 ns of a DAC edge | 20.6 mV |
| `make ck_step` | tt | output common-mode kick at a DAC edge | 5.0 mV |
| `make ck_step` | tt | comparator kickback on x2, integ2 as the load (row kickback_x2) | 12.9 mV |
| `make edges` | ss_cold, 10 samples | worst DAC edge-delay difference (row dac_edge_skew) | 38 ps |
| `make edges` | ss_cold, no mismatch | clk falling to bs through the clock gate, the later bit direction (clk_to_bs_ns) | 4.68 ns |

The mismatch spread of OTA1's and the comparator's offsets (`make offsets`) is in the note
Mismatch spread, the block benches at the crossings of the specification's ranges
(`make crossings`) in the note Block benches at the crossings, and the path lag of each
integrator input and its cost in the note Path lag of the integrators, all under `doc/`.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Runs the whole modulator on transistors at tt with a DC input of 0.5 of full scale, and prints the bitstream density and the integrator swing. `make sim CORNER=ss VDD=3.0 TEMP=-40 XIN=-0.5` runs it elsewhere, and `CODE=15` holds the trim code. |
| `make test` | Runs the project's own tests (`python3 -m pytest -q tests`). |

Every target that simulates integ1 draws it first when `build/layout` holds no layout. Further targets:

| Command | What it does |
|---|---|
| `make layout extract` | Draws integ1 into `build/layout`, runs the kit's KLayout DRC on one thread, redraws `doc/figures/integ1_layout.png`, runs LVS and C-only extraction through `signoff extract`, and reduces the extraction for the transient benches (`layout/reduce.py`). |
| `make loopgain CORNER=ff` | One bench at one corner, and likewise `rctrim`, `psrr`, `power`, `startup`, `powerdown` and the block benches `dac`, `edges`, `levelup` and `ck_step`. `make comparator` runs the comparator's resolution bench at ss_cold. |
| `make trim CORNER=ff` | The production trim on the model at 27 C and 3.3 V with the corner's process: block parameter runs, then the procedure, printing the chosen code beside the RC-nearest one. `make trim-nominal` writes its nominal table from the block runs at tt, and `PARAMS=FILE` gives either of them a parameter file instead. |
| `make untrimmed` | The modulator at code 15, an untrimmed part, at ss_cold and ff_hot (xin = 0.5). |
| `make swing-sweep` | The modulator at 0.6, 0.8 and 0.9 of full scale at tt and ff_hot, trimmed. |
| `make settings-check` | The modulator at tt, xin = 0.5, with the sign-off settings and with a 2 ns step limit. |
| `make offsets` | OTA1's and the comparator's input offsets over 20 mismatch samples at each locked corner, with mean and sigma. |
| `make crossings` | The block benches at the crossings of the specification's ranges beyond the locked corners. |
| `make model` | Builds the real-number model of the loop with Verilator into `build/model`. |
| `make limited-models` | Builds the kit's PSP 103.6 and r3_cmc from their Verilog-A sources under PDK_ROOT with the Newton limiting of `devices/*.patch` into `build/devices`, with trace wrappers. They serve the two targets below and never a sign-off run. |
| `make model-equivalence` | Compares the limited models with the kit's: DC sweeps of the hv MOS and rppd at three corners, integ1's AC response, and 21 modulator cycles at reltol 1e-4 with a 2 ns limit. CI runs it. On the present netlists the modulator comparison is a listed miss (`signoff/pending`). |
| `make stress` | 63 whole-modulator runs of 60 cycles with the limited models at reltol 1e-3 and a 50 ns limit, over three corners, inputs from -0.9 to 0.9 of full scale and three netlist orders, with a record of stops. |
| `make sndr CORNER=ss CODE=auto` | Runs the model bench at the corner: its block parameters, the production trim's code (or a held one with `CODE=12`), and a 2^20-cycle spectrum of a -6 dBFS tone, printing SNDR, SNR and in-band noise, a .noise estimate. `make sndr CODE=15 PARAMS=FILE` runs the model alone on a parameter file. |
| `make datasheet` | Writes `doc/datasheet.md` and its plots from the last sign-off runs of both configurations and the crossings note (`scripts/datasheet.py`, template `doc/datasheet.template.md`). |
| `make alias CORNER=tt` | The supply tone at the clock frequency at 0 and 90 degrees against a quiet run, three modulator runs side by side, outside CI (note Swing and settings runs). |
| `make signoff` | The whole sign-off of the models configuration. |
| `make logic` | The reset test of `sdm_ctrl` in Icarus, then its self-checking testbench around the model in Verilator. `LOGIC_MODEL=FILES` builds it against other model sources. |
| `make flow` | `sdm_ctrl` through the PDK's ORFS flow and KLayout DRC into `build/flow`, with its slack and violations. |

The sweeps run outside CI and write their tables under `build/`. The configurations of the offset
and crossing sweeps are in `sweeps/`. Recorded results are in the notes Mismatch spread, Block
benches at the crossings and Swing and settings runs under `doc/`.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine. `signoff run
signoff/nosdmtrim.toml` runs every bench at the typical, slow-cold and fast-hot corners and holds
each figure to the specification's limits, which the project copies unchanged into
`signoff/nosdmtrim.limits.toml`. `signoff run signoff/integ1.toml` checks the drawn integ1 (DRC,
LVS, extraction and its supply rejection). Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each with its
reason.

`.ci/run` installs the packages that the project uses, builds the model beside drawing and
extracting integ1, runs the block parameter bench at tt, builds the trim's nominal table again
from those block runs, and then runs both sign-off configurations with `make test` beside them
(the models configuration compares the rebuilt table with the committed one). It writes the
datasheet, prints `signoff/pending`, and ends with its wall and CPU minutes. Its job counts follow
the CPUs that it may use.

### Cost of a run

The whole-modulator decks run at reltol 1e-4 with a 5 ns step limit (gear, KLU), one thread each,
with the kit's device models, because looser settings stopped at clock edges with them (failure
note Step collapse at clock edges). The models with Newton limiting cannot replace the kit's in a
sign-off run, since signoff loads the kit's models first and ngspice binds a model card to the
first module of its name.

| Run | Figure |
|---|---|
| tt modulator run alone (`make sim`, commit 3e3c9a5) | 3.86 s a cycle |
| production trim inside a bench at tt, block runs and search (note Production trim, section Cost) | 93 to 96 s of CPU |
| tt alias runs, three side by side beside other runs (`make alias`, commit 99e4874) | 3.92 to 4.31 s a cycle |
| ss_cold alias runs, the same way | 4.86 to 5.18 s a cycle |
| the nine modulator runs of the clean-clone `.ci/run` of commit 6b28552, twelve runs sharing 8 CPUs | 8.10 to 8.58 s a cycle of wall time |
| that `.ci/run`, 8 CPUs, empty HOME | 58.9 minutes of wall time, 424.2 CPU minutes |
| the clean-clone `.ci/run` of commit 4b98b2f under `taskset -c 0,1`, empty HOME, 2 CPUs | 220.9 minutes of wall time, 436.1 CPU minutes |
| its nine modulator runs, three sharing the 2 CPUs with the other jobs | 7.47 to 10.11 s a cycle of wall time |
| the clean-clone `.ci/run` of commit 9fdea1b, 8 CPUs, empty HOME, with the power-down bench and its planted faults | 167.1 minutes of wall time, 885.6 CPU minutes |

The CPU that CI may use is budgeted at 180 minutes, with at most 110 minutes of wall time on 2
cores and 30 on 8. The budget is not met, since the transient runs alone cost more than it allows,
and CI on 2 cores runs past the 120 minutes at which it is stopped, so run_cost stays in
`signoff/pending` with its figures. The power-down bench has since added three transient runs of
288 cycles and a planted fault that reruns one of them.
The attempts are in the failure note Cost of the CI run.

## Drawn first integrator

integ1 is drawn by `layout/integ1.tcl`, a Magic script that calls the kit's device generators
(sg13_hv_pmos and sg13_hv_nmos each inside its own guard ring, rppd, cap_cmim) and wires them by
hand-placed rules. The devices stand in rows. Sources, drains and guard-ring taps leave on Metal2
upwards, and gates and the lower ends of resistors and capacitors leave on Metal4 downwards, into
the channel between two rows, where each net has a Metal3 track at a 1.2 um pitch. Nets that reach more than one
channel, and every port, also get a Metal4 trunk along the left edge, and the ports are labelled
on their trunks.

The OTA1 input pair is a cross-quad. Each input transistor is drawn as two halves of eight
fingers (w = 18 um, l = 0.9 um), placed A B in one row and B A in the row above, with two-finger
dummies tied to the tail at both ends of each row. The folding sinks are split into halves of 11
fingers in the same crossed way, and the tail into two halves of 19 fingers. R_in1 and R_dac1 are
one array of 32 segments in the order inp, dacn, dacp, inn, inn, dacp, dacn, inp, repeated four
times, so that the input and DAC resistors of each side share their gradients, with a dummy at
each end. The CMFB sense strings stand in blocks of p n n p on both sides of that array, again
with dummies. The two trim banks share one array of 12 columns by 11 units. Its columns run
p n n p three times, so the k-th column of each bank sits beside the k-th column of the other and
both are filled in the same order. The summing nodes are the units' top plates, joined in
TopMetal1. Each switched plate's trunk and track run between vssa shield lines, so that every
unit carries the same wiring capacitance and the bank stays binary (note Unequal steps of integ1's
drawn trim bank). The cell is 260.8 um by 607.9 um (0.159 mm²), against the 0.06 to 0.08 mm² that
the architecture estimated, mostly because of the routing channels, the guard ring round each
device, the shields and the 14 um pitch of the MIM units.

![integ1 as drawn, from make layout](doc/figures/integ1_layout.png)

| Change to the schematic | Reason |
|---|---|
| Each 2.5 Mohm CMFB sense string is 40 segments of 123 um, not 8 of 615 um | straight segments of the same length as R_in1's, at the same total |
| The cw_ wire-load capacitors in integ1, ota1 and trimbank1 are removed | a drawn block takes its wiring from extraction |
| The input pair, the sinks and the tail are drawn in parallel halves | cross-quad and crossed sinks; LVS merges parallel devices, so the schematic keeps one instance |
| Bit 3's PMOS switch is drawn with fingers of 3.465 um (20.79 um against 20.8 um) | the generator's 5 nm grid; within LVS's 1% |

`make layout extract` runs the kit's KLayout deck (on one thread, density rules left out), LVS
and a C-only extraction. `signoff run signoff/integ1.toml` checks DRC, LVS, extraction, the psrr
row on the extracted cell at three corners with five samples each, and a planted layout fault,
which LVS must catch. The note OTA1 margin after extraction gives the extracted capacitance of the
sensitive nets and the first cell's figures against its schematic.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, with the reason for each size beside the device |
| `benches/` | ngspice decks of the sign-off rows, and the runners of the benches that need more than one run |
| `nosdm/` | the benches' measurements (bit density, start-up, loop gain, RC trim), the model's runner and the production trim |
| `devices/` | patches that add Newton limiting to the kit's PSP and r3_cmc sources, for runs outside the sign-off |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `scripts/` | generators of the README's results table, the plots in `doc/figures` and the sweep tables |
| `layout/` | the Magic script that draws integ1, and the GDS fix-up that follows it |
| `sweeps/` | configurations of the offset and crossing sweeps, which CI does not run |
| `rtl/`, `tb/` | the companion logic `sdm_ctrl` and its testbenches |
| `flow/` | the ORFS settings, constraints and run script of `sdm_ctrl` |
| `model/` | the real-number SystemVerilog model and its Verilator testbench |
| `tests/` | tests of the measurement scripts, the segmented resistor model and the real-number model |
| `doc/` | datasheet, design review, mismatch, crossing and sweep results, and notes on design failures under `doc/failures` |

## Open items

Every part of the specification is built except the on-chip decimation filter, which it leaves to
later work. That filter, the layout of the blocks beyond integ1 with the macro's assembly, and every
figure still unmet stand in `signoff/pending` with their reasons, and `make pending` prints it.
