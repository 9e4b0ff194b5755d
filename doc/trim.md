# Production trim

The RC time constants of both integrators are trimmed once at production test, from the
bitstream alone. A -6 dBFS tone at 107 Hz is applied, and the bitstream is captured at each
code. A one-bit quantizer absorbs a common change of loop gain, so the shaped noise moves only by
a few hundredths of a dB for each 1% of RC, and it is compared with a nominal table rather than
with a formula. The noise between 20 and 100 kHz is read in four bands of 20 kHz, each as its mean
power spectral density relative to the tone power. The table gives, for every code, the four band
figures of the model at nominal RC with typical block parameters and that code's k0 (C_k/C2
follows the code, because C_k is not trimmed). The shape distance of a capture is the root mean
square of its band figures less the nominal ones of its code, and the code of least shape distance
is chosen.

The mean over the whole window is not enough. On a slow part it meets its nominal at two codes,
because the mean passes through a minimum against RC near design at codes 15 and 16, so a part at
1.23 of design RC was trimmed to code 15 instead of 5 (note Trim window with two roots). The four
bands tilt differently against RC, and only the right code matches all four.

The procedure is `nosdm/trim.py`, run as `python3 -m nosdm.trim`. It needs numpy and nothing
from the tester but the captures.

## Conditions

| Condition | Value |
|---|---|
| Test tone | 107 Hz within 1 Hz, -6 dBFS within 1 dB of the amplitude in the nominal table |
| Clock | 1 MHz, high time 500 ns within 3 ns during every capture |
| Supply and temperature | 3.3 V, 27 C |
| Capture of each code | 4,096 settling cycles, then the measured cycles |
| Coarse pass | every code, 65,536 measured cycles |
| Fine pass | the three usable codes of least shape distance, 262,144 measured cycles |

The clock high time sets the delay from the comparator's decision to the DAC edge. A loop delay
error of 1% of Ts moves the figure by about 0.15 dB, as 2% of RC would, so the high time is a
condition of the procedure as well as of the datasheet. The tone's frequency moves the figure by
about 0.01 dB for each Hz on the ideal loop, hence its 1 Hz tolerance. The settling cycles are
dropped because the part runs on when the code changes, and a code that overloaded the loop can
leave both integrators at their limits.

## Search

1. Code 15 is captured first. The tone is the largest bin between 97 and 117 Hz, and it must
   stand at least 60 dB above the median bin of the 10 Hz to 1 kHz band. Its power is the sum
   of the seven bins around it. The tone is measured once, here, and every figure of the search
   is taken relative to it.
2. Every code is captured at the coarse length, and its shape distance is found.
3. A code whose capture holds more than 32 equal bits in a row, or whose tone lies more than
   1 dB from that of code 15, overloaded the loop. It is marked unusable and the search goes on.
4. The three usable codes of least shape distance are captured at the fine length, and the one of
   least shape distance is chosen. A tie goes to the lower code.

Each capture is Hann-windowed and its one-sided density is averaged over the bins of each band.
The tone's harmonics fall every 107 Hz and stand about 0.5 dB above the noise between them, so the
two bins on either side of each harmonic are left out where the harmonics are at least 16 bins
apart (2^18 cycles and longer at 107 Hz). Shorter captures do not resolve them and keep every
bin. The figures are given in dBc/Hz. The command also prints each capture's mean over the whole
window.

## Refusals

The procedure stops with a message that begins with `trim:` and a non-zero exit status when:

* a capture holds fewer cycles than the settling and measured cycles together,
* a capture holds anything but 0 and 1 (a capture file may also hold white space),
* no tone is found in the capture of code 15, or it lies outside 107 Hz within 1 Hz, or its
  level is more than 1 dB from the amplitude at which the nominal table was made,
* the nominal table is missing, lacks its first line, or does not hold every code once,
* every code overloaded the loop.

## Nominal table

The table is `nosdm/trim_nominal.csv`, written by `make trim-nominal` and committed as production
data. The target first runs the block parameter bench at tt, 27 C and 3.3 V (`sweeps/blocks.toml`,
bench production_blocks), then runs the model with those parameters, RC held at design for every
code and k0 following the code, and captures every code at 1,048,576 cycles, four times the
fine pass, so that the table's own estimate error stays small beside that of a search. The first line names
the generator. CI builds the table again under `build/trim/` and the sign-off run compares it with
the committed one ([[rebuilt]]), so that a change of the typical blocks cannot pass unnoticed. A
circuit fault that the model follows, such as C_k at half its size, then still meets the committed
table, and the pick lands far from the RC-nearest code.

| Column | Contents |
|---|---|
| code | 0 to 31 |
| band_20_40k_dbc_hz to band_80_100k_dbc_hz | the band figures at nominal RC, in dBc/Hz |
| tone_amplitude | the tone amplitude in that capture, in units of full scale |

The table takes 33.7 M model cycles, about 4 minutes on four cores.

## Capture sources

| Source | Captures from |
|---|---|
| `model` | the real-number model, through `nosdm.model.capture_source`, with the block parameters of `parameters=FILE` |
| `files:FOLDER` | one file for each code, `code00.bits` to `code31.bits`, holding the characters 0 and 1 |
| `module:factory` | any other factory, for example `tests.standin:capture_source` |

A factory is called with the conditions given by `--at KEY=VALUE` (corner, temp and vdd from
`make trim`, numbers as floats) and returns a function `capture(code, cycles)` that gives at
least `cycles` bits, 0 or 1, of the part running at that code. `make trim-nominal` adds
`rc=nominal`, which asks the source to hold RC at design for every code. If the returned
function has an attribute `rc_nearest_code`, the command prints it beside the chosen code.

| Command | What it does |
|---|---|
| `make trim CORNER=ff` | runs the block parameter bench of the corner's process at 27 C and 3.3 V, then the procedure on the model |
| `make trim CORNER=ff PARAMS=FILE` | the procedure on the model with a parameter file |
| `make trim CORNER=tt PARAMS=FILE RC=1.10` | the same with every path's RC at code 15 set to 1.10 of design |
| `make trim-nominal` | writes the nominal table from the block parameter bench at tt |
| `make trim TRIM_SOURCE=tests.standin:capture_source TRIM_NOMINAL=TABLE` | the same on another source and table |

The command prints the conditions, the tone, each code's figure and distance at each length,
the chosen code (`code = N`) and, where the source gives it, the RC-nearest code and the
difference.

## Model source

The model source applies a 107.0 Hz tone of 0.5 full scale (-6.02 dBFS) and runs the model for
each capture, from rest, with the block parameters given and seed 1. The tone is not coherent
with any capture length, which the Hann window and the tone's seven bins allow. Starting from
rest makes the captures independent of their order, and the settling cycles cover the start.

The block parameters are taken at 27 C and 3.3 V, so the source refuses any other temp or vdd.
It also refuses a missing parameter set, a condition it does not know, and an rc that is neither
`nominal` nor a factor between 0.3 and 3. The file is read under the rules of the model's own
parameter files.

| Condition | Effect |
|---|---|
| `parameters=FILE` | the block parameters, in the model's parameter file format |
| `rc=nominal` | every path at its design RC at every code, with k0 = ck_over_c2 / (0.70 + 0.02 code) |
| `rc=F` | every path's RC at code 15 set to F times design, the other parameters kept |
| `seed=N` | the noise seed, 1 unless given |

The RC-nearest code is the code at which the worst of the four paths lies nearest its design
RC, with a tie going to the lower code. It follows the rc_trim row of the rctrim bench, which is
judged on the worst path.

## Results on the model

The trim inside a bench runs only the block runs whose parameters move its pick, the integrators'
transfers and loop gains and the DAC edges. The limits, the comparator and the noise stand at the
model's ideal values during the search, and a bench whose model needs them afterwards (the model
bench, the modulator's model density) runs them after the trim.

The process rows below come from the model bench (`make sndr CORNER=CORNER CODE=auto`, run as
`signoff sim signoff/nosdmtrim.toml model --corner CORNER`) of the clean-clone CI run of commit
9fdea1b, with integ1 extracted, the other blocks as schematics, and the committed nominal table.
The other rows are older, from commit 1a054c9, before the matched integrator paths, the
power-down switches and OTA2's resize. The C_k rows are the same bench with the planted fault
`tests/faults/ck_half_size.patch` applied, whose row trim_proof the sign-off expects to fail, and
it failed at every corner. Under the fault overload_set_at_09 failed as well (22 to 24 equal bits
at 0.9 of full scale). The RC 1.21 row is `make trim CORNER=tt PARAMS=FILE RC=1.21` on the tt
bench's parameter file, the slow part on which the mean over the whole window has two roots. The
RC error is that of the worst path at the chosen code, from the trim's own block parameters
(model figures).

| Part | Chosen code | RC-nearest code | trim_proof | Worst RC error at the chosen code | Model SNDR | Run |
|---|---|---|---|---|---|---|
| tt process | 14 | 14 | 0 | +0.24% | 91.14 dB | 9fdea1b |
| ss process | 6 | 5 | 1 | +1.53% | 91.99 dB | 9fdea1b |
| ff process | 25 | 25 | 0 | -0.84% | 90.31 dB | 9fdea1b |
| tt process, C_k at half its size | 31 | 14 | 17 | +33.90% | 91.06 dB | 1a054c9 |
| ss process, C_k at half its size | 26 | 5 | 21 | +50.86% | 91.80 dB | 1a054c9 |
| ff process, C_k at half its size | 31 | 25 | 6 | +8.75% | 90.27 dB | 1a054c9 |
| tt process, RC 1.21 at code 15 | 6 | 6 | 0 | | | 1a054c9 |

The slow part lands one step above its RC-nearest code, where one step is 2.4% of C. In the
model bench and the rctrim bench at ss_cold of the 9fdea1b run the fine pass put codes 6, 5 and 7
at 0.147, 0.166 and 0.253 dB from the nominal. When the power-down gate was first placed ahead of
the clock shifter in the edges deck, the model's DAC delays moved by 2 ps, the seeded captures
changed with them, and the same bench at the ss_wcs_hot crossing picked code 7 (trim_proof 2, and
rc_trim 6.7% at 105 C). The block runs therefore drive the shifter directly, as the model's
delays count from the shifted clock. The margin of the pick on the slow part is not widened yet.

The RC-nearest code follows the worse of the two integrators' paths (integ1 extracted, integ2
schematic), and the procedure follows the loop's noise shape, which both integrators set.

## Cost

A trim takes 3.03 M model cycles (32 codes at 69,632 and three at 266,240). The model starts every
capture from rest, so its captures do not depend on their order, and the search takes them side
by side, one for each CPU that the process may use. A capture source that carries its state from
one code to the next, as silicon on a tester does, is captured one code after another.

| Run at tt on one CPU, commit 5003b61 | CPU |
|---|---|
| the search alone (`python3 -m nosdm.trim --source model`, on the power bench's block parameters) | 36.6 s |
| block runs and search inside the power bench (trim_cpu_s) | 93.3 s |
| the whole rctrim bench (`make rctrim CORNER=tt` under `/usr/bin/time`) | 96.3 s |

The trim inside a bench thus costs about 93 s of CPU at tt, 57 s of it in the block runs, against
an aim of one CPU minute.
