# sdm_ctrl

sdm_ctrl is the companion logic of nosdmtrim. It holds the trim code that drives the macro's code
pins and the power-down bit that drives its pd pin, registers the bitstream for the decimator, and
flags an overloaded modulator. It is built
from the PDK's 1.2 V standard cells (sg13g2_stdcell) on the core supply vddd (1.08 to 1.32 V) and
runs from the 1 MHz clock of the macro. The RTL is `rtl/sdm_ctrl.sv`.

## Operation

The trim register drives code[4:0]. Reset sets it to 15, the nominal code, so that a part comes
up near its nominal RC·fs before firmware writes the code found at production test. A write is
made by holding trim_data and asserting trim_we for one rising edge. The code is read back on the
same pins that drive the macro, and it must not change while the modulator runs.

The power-down register drives pd. Reset sets it, so the macro draws no bias current until
firmware has written the trim code and then clears pd to start a conversion. A write is made by
holding pd_data and asserting pd_we for one rising edge, as for the trim register, and the trim
register can be written in either state.

The macro changes bs shortly after the falling clock edge, because its retimer passes the bit on
that edge and a level shifter brings it down to vddd. sdm_ctrl samples bs on the rising edge, half
a period later, and presents it as bit_out.

A counter holds the length of the run of equal bits that ends with the latest sample, and
saturates at RUN_LENGTH. overload is asserted at the rising edge that samples the RUN_LENGTH-th
equal bit, together with that bit on bit_out. It then stays asserted until a trim write, whatever
the bitstream does. Any trim write clears it, so firmware that only wants to clear the flag
writes the present code again. A write made while the run still lasts leaves the flag asserted,
so an overload that has not ended is never hidden.

While pd is high the macro's clock is gated, so bs holds its last value, and after pd falls the
loop needs up to 64 cycles to reach its operating point. The run counter is therefore held at zero
while pd is high and for WAKE_CYCLES (64) rising edges after the edge at which pd falls, and the
flag neither sets nor clears on its own in that time. A trim write still clears it. The first bit
sampled after the window starts a new run, so a frozen bitstream never raises overload, and a
flag raised before a power-down is still there after it.

All registers are reset asynchronously by rst_n, which must be released synchronously to clk.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | clock of the macro, 1 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| trim_we | input | 1 | write strobe of the trim register |
| trim_data | input | 5 | code written when trim_we is high |
| code | output | 5 | trim register, to the macro's code0 to code4 |
| pd_we | input | 1 | write strobe of the power-down register |
| pd_data | input | 1 | value written when pd_we is high |
| pd | output | 1 | power-down register, to the macro's pd pin |
| bs | input | 1 | bitstream of the macro |
| bit_out | output | 1 | bs sampled on the rising edge |
| overload | output | 1 | sticky overload flag |

## Registers

| Register | Access | Reset | Contents |
|---|---|---|---|
| TRIM | written through trim_we and trim_data, read on code | 15 | trim code of both capacitor banks |
| PD | written through pd_we and pd_data, read on pd | 1 | macro powered down when set |
| BIT | read on bit_out | 0 | latest bitstream sample |
| OVERLOAD | read on overload, cleared by any TRIM write | 0 | set once bs has held RUN_LENGTH equal bits in a row, outside power-down and its wake-up window |

RUN_LENGTH and WAKE_CYCLES are parameters of the RTL and are 25 and 64.

## Overload run length

The run length must never assert overload at a DC input of 0.8 of full scale, and must assert it
beyond 0.95 of full scale. The table gives the longest run of equal bits of the ideal discrete-time
loop (a1 = a2 = 0.5) over 16384 cycles from the zero state (`scripts/overload_runs.py`). The loop
gains of 0.83 and 1.23 are those of an untrimmed part at code 15 whose RC is 1.21 and 0.81 of
nominal.

| xin | Loop gain 0.83 | Loop gain 1.00 | Loop gain 1.23 |
|---|---|---|---|
| 0.50 | 5 | 6 | 7 |
| 0.70 | 9 | 11 | 13 |
| 0.80 | 14 | 17 | 21 |
| 0.85 | 19 | 24 | 29 |
| 0.90 | 30 | 37 | 45 |
| 0.95 | 61 | 78 | 92 |
| 0.96 | 77 | 97 | 116 |

Over every input from 0 to 0.8 of full scale the longest run is 21 bits, and over every input
from 0.9 to 0.95 no loop gain gives less than 30. A run length of 25 lies between the two, so the
flag starts to assert between 0.8 and 0.9 of full scale at any loop gain in that range.

The trimmed model with each corner's block parameters, which has the OTAs' limits, delays and
noise, gives the table below (2^20 cycles a level after 4096 of settling, seed 1, parameters of the
model bench of the sign-off run of commit ad0f355, codes 14, 6 and 25; run with `nosdm.overload`
on the model). The model bench prints the same figures at every corner in CI, and the rows
overload_clear_at_08 and overload_set_at_09 hold the longest run at ±0.8 below 25 and the one at
±0.9 at 25 or more.

| Corner | Longest run at 0.8 | at 0.88 | at 0.9 | at 0.92 | Runs of 25 or more at 0.9 | Cycle, after settling, at which the first ends |
|---|---|---|---|---|---|---|
| tt | 14 | 28 | 26 | 31 | 68 | 389 |
| ss_cold | 15 | 23 | 28 | 31 | 549 | 1119 |
| ff_hot | 15 | 21 | 28 | 30 | 557 | 855 |

In the clean-clone CI run of commit 23c4a4a (the drawn integ1 at its 1.2 um track pitch, and
the nominal table made from it) the model bench gave longest runs of 14 to 15 bits at ±0.8 of full
scale and, at ±0.9, 25 at tt, 27 and 28 at ss_cold and 25 at ff_hot. The flag therefore sets at 0.9
at every corner, but at tt and ff_hot with no bit to spare: a run length of 24 would leave one bit
at 0.9 and still two below the 22 bits that a step from zero to 0.8 gave in the logic testbench.

With the parameters of the ad0f355 run the flag set at 0.9 within about a millisecond at every
corner. The run length is
not monotonic in the input (28 at 0.88 and 26 at 0.9 at tt), because the pattern of the bitstream
near full scale changes with the input, so the flag may also set a little below 0.9. A single
window of 4096 cycles at each level, as the logic testbench uses, sees few of these long runs: with
production parameters it gave 23 bits at 0.9 at ss_cold, which is why the window is judged on the
long captures of the model bench.

## Verification

`make logic` runs two benches. The reset test (`tb/sdm_ctrl_reset_tb.sv`, Icarus) holds every
input unknown while reset is asserted and drives random inputs after it, and counts the output
bits that are ever unknown (unknown_outputs). The self-checking testbench (`tb/sdm_ctrl_tb.sv`,
Verilator) instantiates the real-number model `sdm_model` from `model/`, whose bitstream drives
sdm_ctrl and which takes its code from sdm_ctrl. While pd is high the testbench holds bs at the
bit it had when pd rose, as the gated macro does. `LOGIC_MODEL=FILES` builds it against other model
sources, and `MODEL_PLUSARGS=+params=FILE` passes parameters to the model, which otherwise runs
ideal blocks. A reference of pd and of the flag, kept from the register writes and the
bits sampled at each rising edge, is compared with pd, bit_out and overload after every rising
edge. Besides that, the testbench checks:

| Step | Check |
|---|---|
| reset | code is 15, pd is high, bit_out and overload are low, during reset and after it |
| power-up | a PD write of 0 clears pd, then the wake-up window passes |
| trim | each of the 32 codes is written and read back, and holds without a write |
| run boundary | RUN_LENGTH - 1 equal ones or zeros leave overload low, RUN_LENGTH equal bits assert it |
| clearing | a TRIM write clears the flag after the run, and leaves it asserted during the run |
| model at ±0.8 | overload stays low over 4096 cycles, each window starting from 512 cycles at zero input |
| model at ±0.96 | overload is asserted within 4096 cycles |
| sticky flag | overload stays asserted over 1024 cycles at zero input, then a TRIM write clears it |
| model density | the ones density of the windows at ±0.8 is within 0.01 of (1 + xin)/2 |
| power-down | a flag set before pd holds through 1000 cycles of it, a TRIM write in power-down takes effect and clears it, and 1000 more cycles of a frozen bitstream leave it low |
| wake-up | after pd falls, ones over the 64-cycle window and the next RUN_LENGTH - 1 bits leave overload low, and the next one asserts it |
| short power-down | a pd pulse of one cycle holds the flag through its window, and runs are counted again after it |

It also prints the longest run at 0.8, 0.85, 0.9 and 0.95 of full scale, and the count of failed
checks (failures). Both benches fail to run, and the target exits non-zero, when a tool or the
model is missing.

## Implementation

`make flow` runs the ORFS flow of the PDK on sdm_ctrl (`flow/run.sh`, settings in `flow/config.mk`,
constraints in `flow/sdm_ctrl.sdc`) into `build/flow`, then the PDK's KLayout DRC on the final GDS
with the density rules left out, as they apply to the whole chip. It prints the worst setup and
hold slack of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library corners, after RC
extraction, and the sum of the router's DRC errors, the nets that break the antenna rule and the
DRC markers (violations).

The clock period is 1000 ns with 0.1 ns of uncertainty, and cell and net delays are derated by
5% early and late. The register interface is given half a period on either side. bs is timed
from the falling clock edge with an input delay of 7 ns. The edges testbench measures the delay
from clk falling at the macro pin, through the power-down clock gate and the clock shifter, to bs
crossing half of vddd (clk_to_bs_ns, the later of the two bit directions). One run on the
schematic at ss_cold without mismatch (`signoff sim signoff/nosdmtrim.toml edges --corner ss_cold
--samples 0`) gave 4.68 ns for a rising bs and 3.86 ns for a falling one, of which the gate adds
about 1.4 ns. The margin of 2.3 ns covers mismatch and a longer wire to sdm_ctrl than the 20 fF
that the testbench puts on bs.

The figures below come from `make flow` on the RTL with the power-down register and an input
delay of 5 ns (commit 0ef779f), counted from the flow's logs and its final DEF. CI runs the flow
again with 7 ns.

| Figure | Value |
|---|---|
| cells after synthesis (20 flip-flops) | 87 |
| cells after hold repair, fill excluded | 132 |
| cell area after synthesis | 1626 µm² |
| worst setup slack | 494.265 ns |
| worst hold slack | 0.091 ns |
| router DRC errors, antenna nets, DRC markers | 0, 0, 0 |

The hold repair buffers sit on the inputs, whose earliest arrival is taken at the clock pin
with no delay.
