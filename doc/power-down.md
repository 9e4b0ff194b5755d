# Power-down

The `pd` pin turns the macro off between conversions. It is a vddd-level input, like the code
pins, and is asserted high. While pd is high the bias lines of both OTAs sit on their off rails,
the clock is stopped low before its level shifter, and the bitstream is frozen at its last bit.
The references stay connected, so that the loop does not wait for the chip's reference buffer
when pd falls. The code pins must stay static through power-down, so that the trimmed code is
held.

## Circuit

The clock gate is the cell `clockgate`. The other power-down devices are placed in the top level `sdm`, apart from two capacitors in `bias`.
No device is added inside integ1 or integ2, since every path through an OTA contains a device
whose gate is a bias line.

| Signal | Domain | Source | Use |
|---|---|---|---|
| pd | vddd | pin | clock gate |
| pd_b | vddd | inverter on pd | clock gate |
| pdh | vdda | `levelup` from pd, as the code pins | nmos switches, ibias clamp |
| pdh_b | vdda | inverter on pdh | pmos switches |

The clock gate is a NAND of clk and pd_b followed by an inverter, built from sg13_hv devices on
vddd like the input inverter of `levelup`. Its output drives the clock shifter, so that with pd
high the shifter does not toggle and clkh stays low. The StrongARM then rests in reset with its
tail off, the retimer's slave stays transparent and holds the last bit, and the RS latch keeps its
state. clk drives the upper nmos of the NAND, next to the output. The gate adds about 1.4 ns to both edges of clkh at ss_cold. The `edges` bench drives the clock
through it, so clk_to_bs includes it, and the `levelup` bench drives the shifter alone.

| Device | Net | Off rail | Gate | Turns off |
|---|---|---|---|---|
| xclamp | ibias | vssa | pdh | the bench current input, which the chip gates with pd |
| xoff_vbp1 | vbp1 | vdda | pdh_b | OTA1 tail and top sources |
| xoff_vbpc1 | vbpc1 | vdda | pdh_b | OTA1 pmos cascodes |
| xoff_vbnc1 | vbnc1 | vssa | pdh | OTA1 nmos cascodes |
| xoff_vbn1 | vbn1 | vssa | pdh | OTA1 sinks and CMFB tail |
| xoff_vbp2 | vbp2 | vdda | pdh_b | OTA2 tail, top sources and CMFB tail |
| xoff_vbpc2 | vbpc2 | vdda | pdh_b | OTA2 pmos cascodes |
| xoff_vbnc2 | vbnc2 | vssa | pdh | OTA2 nmos cascodes |
| xoff_vbn2 | vbn2 | vssa | pdh | OTA2 sinks |

With ibias at vssa every pull-down of `bias` is off, and with the lines at their rails every
mirror branch of `bias` carries no current, so `bias` needs no switch of its own. The OTA2 CMFB
needs no switch either, because its tail is on vbp2 and its diode load then pulls cmfb, the gate
of the CMFB sinks, to vssa.

Each foot node of the sink bias (foot1, foot2) carries a 0.2 pF cap_cmim to vssa. The foot node
floats for a moment when vbnc and vbn are pulled to vssa, and without the capacitor the coupling
from the falling gates drove foot1 to -0.398 V at tt.

The DAC is not parked. Its drivers keep the last bit, so one side of each DAC path sits at vrefp
and the other at vrefn. The vcm divider draws 0.5 uA, R_dac1 in series with R_in1 carries 0.5 V
into the input on each side, and the bridged T of integrator 2 carries 1 V across its arms.

## Figures

| Corner | Code | vdda, pd high | vddd | vrefp | vrefn | Wake-up | Recovery after the short pulse | node_range |
|---|---|---|---|---|---|---|---|---|
| tt | 14 | 1.05 nA | -0.10 nA | 2.417 uA | -2.413 uA | 3 | 2 | 0.395 V, xlclk.shift_b |
| ss_cold | 6 | 0.80 nA | -0.08 nA | 2.219 uA | -2.215 uA | 3 | 2 | 0.335 V, xlclk.shift_b |
| ff_hot | 25 | 18.6 nA | 1.49 nA | 2.644 uA | -2.640 uA | 3 | 2 | 0.401 V, xlclk.shift_b |

The supply figures are currents drawn from the supply, and the reference figures are currents
sourced by each reference (a negative figure is a current that the reference sinks). Wake-up and
recovery are in clock cycles. node_range is the farthest that
any inner net of the macro went beyond either vdda rail during the whole run, and names the net.
At every corner it is set by the clock shifter's internal node, as in the modulator run at tt
below. The farthest net above vdda was xcmp.latch_p at tt (0.237 V), xi2.xota.topn at ss_cold
(0.250 V) and xi1.xota_cmx at ff_hot (0.397 V).

The references stay loaded in power-down by 2.2 to 2.6 uA, of which about 0.5 uA is the vcm
divider, and vrefn sinks all but a few nA of what vrefp sources.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| pd_current | powerdown.vdda_pd_na | at most 100 nA | tt |
| pd_leakage | powerdown.vdda_pd_na | printed | ss_cold, ff_hot |
| pd_wake | powerdown.wake_cycles | at most 64 | every corner |
| pd_short_pulse | powerdown.pulse_recovery_cycles | at most 64 | every corner |
| pd_node_range | powerdown.junction_excursion_v | at most 0.5 V | every corner |

## Bench

The power-down bench (`benches/powerdown.py` with `benches/powerdown.sp`) runs the whole modulator
on transistors at the code that the production trim picks for the corner, with a DC input of zero,
from the zero state of the modulator bench. The pins are driven as in every modulator bench, and
pd through the same 1 kohm as the code pins. The bench current comes from its own supply, so that
i(vdda) is the macro's alone, and it is ramped to zero over 10 ns when pd rises and back when pd
falls, as the chip's bias generator does.

| Event | Time | Clock phase |
|---|---|---|
| pd rises | 8.2 us | low |
| idle currents averaged | 16.2 to 24.2 us | |
| pd falls | 24.2 us | low |
| short pulse rises | 155.8 us | high |
| short pulse falls | 156.7 us | high |
| last bit sampled | 288.75 us | |

The short pulse lasts 0.9 clock periods. It cuts the clock pulse of 155.5 us short and lets the
one of 156.5 us through 0.2 us late, so clkh carries a high phase of 0.3 us.

The idle currents are time averages over the last 8 us of the long power-down, trapezoidal on the
simulator's steps (`nosdm/wake.py`), taken from the transient because a failed operating point
would silently become a transient one. The wake-up and recovery counts use the start-up criterion
of `nosdm/settle.py` on each stretch of the record alone: from the first rising clock edge after
pd falls until the next rise of pd or the end of the record, the first cycle from which both
integrators' common modes stay within 50 mV of vcm and the next 64 bits average one half within
0.05. Each stretch holds 131 cycles or more, 64 for the count, 64 for its window and three more,
so that a count just past the limit prints and fails the row, and a later one fails with an error.
The run is 288 cycles long. node_range is measured as in the modulator bench, on every inner net
of the macro over the whole run.

## Runs

The figures come from `signoff sim signoff/nosdmtrim.toml powerdown --corner CORNER` at commit
088d2cf, with ideal reference sources (the bench has since fed them through the buffer impedance
of the note Reference inputs, and CI's run of it is in the README's results table), on the schematic with integ1 from its reduced extraction, each with the production trim of
its corner inside the bench. At most two runs shared the machine at a time, with other work beside
them.

| Corner | Wall time | CPU | CPU a cycle of the bench, trim included |
|---|---|---|---|
| tt | 30.1 min | 1727 s | 6.0 s |
| ss_cold | 31.0 min | 1871 s | 6.5 s |
| ff_hot | 27.1 min | 1635 s | 5.7 s |

With pd held low the modulator runs as before. `make sim CORNER=tt` (xin = 0.5) at the same
commit gave the same code (14), the same density error (0.00102955) and the same model agreement
(0.000181686) as the clean-clone CI run of commit 6b28552. Its node_range grew from 0.368 V to
0.395 V (the clock shifter's internal node in the new run), and its swing margin moved from
1.297 V to 1.318 V. That run cost 5.65 s a cycle. The other modulator rows and corners were not
rerun, and the node_range row at ff_hot, 0.3815 V in that CI run, is likely to grow in the same
way, since the power-down run at ff_hot reached 0.401 V at the same net.

The bench does not cover a pd pulse of a few ns, which would leave a runt pulse on clkh, nor pd
edges at other clock phases. node_range holds the vddd nets of the clock gate and the pd shifter
to the vdda rails only.

## Planted faults

`tests/faults/vbp2_switch_left_out.patch` removes xoff_vbp2, and
`tests/faults/vbn2_switch_left_out.patch` removes xoff_vbn2. Each must fail pd_current.

On a copy of commit 088d2cf the vbp2 fault drew 108.98 nA from vdda in power-down at tt (`signoff
sim signoff/nosdmtrim.toml powerdown --corner tt`), against 1.05 nA without it, so pd_current
failed. Once OTA2's top sources and tail were resized (note Integrator 2 step through C_k), the
same run on the merged netlists drew 98.6 nA, just under the 100 nA limit, so the row no longer
catches it. It stays planted, and it is listed in `signoff/pending` as a miss. The vbn2 fault was
added beside it. A run of the bench's deck cut short after its first power-down (24.2 us, the same
average from 16.2 to 24.2 us) on the merged netlists drew 644 nA with it, against 1.04 nA without
a fault and 98.6 nA with the vbp2 fault. The same short run with xoff_vbp1, xoff_vbpc2 or xclamp
left out drew 11.4, 1.04 and 1.66 nA, and with both OTA2 pmos switches left out 137 nA.
