# Production trim

The RC time constants of both integrators are trimmed once at production test, from the
bitstream alone. A -6 dBFS tone at 107 Hz is applied, and the bitstream is captured at each
code. The figure of a capture is the mean power spectral density between 20 and 100 kHz,
relative to the tone power. A one-bit quantizer absorbs a common change of loop gain, so the
figure moves only by a few hundredths of a dB for each 1% of RC, and it is compared with a
nominal table rather than with a formula. The table gives, for every code, the figure of the
model at nominal RC with typical block parameters and that code's k0 (C_k/C2 follows the code,
because C_k is not trimmed). The code whose figure lies nearest its own nominal is chosen.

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
| Fine pass | the five usable codes nearest their nominal, 1,048,576 measured cycles |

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
2. Every code is captured at the coarse length, and its distance is its figure less its nominal.
3. A code whose capture holds more than 32 equal bits in a row, or whose tone lies more than
   1 dB from that of code 15, overloaded the loop. It is marked unusable and the search goes on.
4. The five usable codes of least distance are captured at the fine length, and the one of least
   distance is chosen. A tie goes to the lower code.

Each capture is Hann-windowed and its one-sided density is averaged over the bins between 20
and 100 kHz. The tone's harmonics fall every 107 Hz in that window and stand about 0.5 dB above
the noise between them, so the two bins on either side of each harmonic are left out where the
harmonics are at least 16 bins apart (2^18 cycles and longer at 107 Hz). Shorter captures do not
resolve them and keep every bin. The figure is given in dBc/Hz.

## Refusals

The procedure stops with a message that begins with `trim:` and a non-zero exit status when:

* a capture holds fewer cycles than the settling and measured cycles together,
* a capture holds anything but 0 and 1 (a capture file may also hold white space),
* no tone is found in the capture of code 15, or it lies outside 107 Hz within 1 Hz, or its
  level is more than 1 dB from the amplitude at which the nominal table was made,
* the nominal table is missing, lacks its first line, or does not hold every code once,
* every code overloaded the loop.

## Nominal table

The table is `nosdm/trim_nominal.csv`, written by `make trim-nominal` from the model at tt with
typical block parameters. The model holds RC at design for every code and lets k0 follow the
code. The first line says that the table was generated, and by which command. Every code is
captured at the fine length, which takes about 10 minutes of one core with every block
parameter present.

| Column | Contents |
|---|---|
| code | 0 to 31 |
| nominal_dbc_hz | the figure at nominal RC, in dBc/Hz |
| tone_amplitude | the tone amplitude in that capture, in units of full scale |

The table is production data and is committed. It is regenerated only when the model's typical
parameters change. It is not in the repository yet, because the block runs that give the typical
parameters do not exist yet, and until it is committed the procedure refuses to run. A table made
from the representative parameters below is written under `build/` and is never committed.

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
| `make trim CORNER=ff PARAMS=FILE` | runs the procedure on the model at 27 C and 3.3 V with the corner's block parameters |
| `make trim CORNER=tt PARAMS=FILE RC=1.10` | the same with every path's RC at code 15 set to 1.10 of design |
| `make trim-nominal PARAMS=FILE` | writes the nominal table from the model at tt |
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

The block parameters are not yet measured in a command bench, so the model has run with the
representative sets in `tests/cases/model/`, which take their values from the schematic and
extracted block runs listed below. The figures are model figures from those sets.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| RC at code 15 against design, integ1 and integ2 | 1.035, 1.025 | 1.235, 1.225 | 0.845, 0.835 |
| lag of in1, dac1, in2, dac2 and k0, less each OTA's 1/(2π f_u) | 16.1, 16.9, 16.0, 15.0, 52 ns | 15.4, 16.2, 15.3, 14.2, 53 ns | 17.8, 18.5, 18.1, 17.2, 51 ns |
| OTA1, OTA2 unity-gain frequency | 41.1, 50 MHz | 47.8, 65 MHz | 34.8, 38 MHz |
| OTA1, OTA2 DC gain | 56, 46 dB | 60, 50 dB | 50, 42 dB |
| DAC 0-to-1 and 1-to-0 edge after the falling clock edge | 2.90, 2.92 ns | 3.30, 3.32 ns | 2.50, 2.52 ns |

Every set has both output limits at 1.2 V, 1 mV of comparator hysteresis and no offset, 100 and
200 nV/√Hz of white noise and 1 and 2 µV/√Hz of flicker noise at 1 Hz at the two integrators.
The nominal table was made from the tt set with `make trim-nominal PARAMS=tests/cases/model/tt.params
TRIM_NOMINAL=build/trim/nominal_tt.csv`. Each row below is one run of the procedure as `make trim`
runs it, with that table, the corner's set and, where an RC factor is given, `RC=F` on the tt set.
The rows with moved DAC edges use the tt set with both edge delays 3 ns shorter or longer. At
RC 1.00 the fine capture of code 15 is the one that made its nominal, so that row lands by
construction.

| Part | RC-nearest code | Chosen code | RC error at the chosen code, integ1 and integ2 |
|---|---|---|---|
| ss_cold set | 6 | 6 | +1.3%, +0.5% |
| ff_hot set | 25 | 24 | -0.3%, -1.5% |
| tt set | 14 | 13 | -0.6%, -1.6% |
| tt set, RC 0.81 | 27 | 27 | +0.4% |
| tt set, RC 0.90 | 21 | 21 | +0.8% |
| tt set, RC 1.00 | 15 | 15 | 0.0% |
| tt set, RC 1.10 | 10 | 11 | +1.2% |
| tt set, RC 1.15 | 8 | 8 | -1.1% |
| tt set, RC 1.21 | 6 | 15 | +21% |
| tt set, RC 1.21, DAC edges 3 ns earlier | 6 | 6 | -0.8% |
| tt set, RC 1.21, DAC edges 3 ns later | 6 | 15 | +21% |

The model repeats the stand-in's failure on the slow side. The figure's slope with RC, from a
straight line through RC of 0.94 to 1.06 of design at the code (`python3 -m scripts.trim_slope
--parameters tests/cases/model/tt.params`), changes sign between code 6 and code 15, while
the density between 100 and 200 kHz falls with RC at every code.

| Code | 20 to 100 kHz | 100 to 200 kHz |
|---|---|---|
| 0 | +0.067 dB per 1% | -0.091 dB per 1% |
| 6 | +0.068 dB per 1% | -0.145 dB per 1% |
| 15 | -0.133 dB per 1% | -0.172 dB per 1% |
| 27 | -0.245 dB per 1% | -0.131 dB per 1% |
| 31 | -0.267 dB per 1% | -0.129 dB per 1% |

Over a wider range the 20 to 100 kHz figure has a minimum at each code measured, near RC 0.93
of design at code 6, 1.00 at code 10 and 1.08 at codes 15 and 16, so it takes each code's nominal
value at two values of RC. The table gives the figure in dBc/Hz against RC at the code, from
`python3 -m scripts.trim_slope --parameters tests/cases/model/tt.params --codes 6,10,15,16
--rc 0.85,0.92,1.00,1.08,1.15,1.21,1.28` (2^20 cycles each).

| RC at the code | code 6 | code 10 | code 15 | code 16 | code 6, 100 to 200 kHz | code 15, 100 to 200 kHz |
|---|---|---|---|---|---|---|
| 0.85 | -61.46 | -60.06 | -58.20 | -57.89 | -47.92 | -46.72 |
| 0.92 | -62.58 | -61.96 | -60.76 | -60.52 | -49.30 | -47.78 |
| 1.00 | -62.30 | -62.78 | -62.41 | -62.18 | -50.71 | -49.18 |
| 1.08 | -61.74 | -62.41 | -62.83 | -62.90 | -51.59 | -50.49 |
| 1.15 | -61.45 | -61.98 | -62.61 | -62.66 | -52.08 | -51.48 |
| 1.21 | -61.30 | -61.73 | -62.38 | -62.45 | -52.43 | -52.07 |
| 1.28 | -61.35 | -61.60 | -62.07 | -62.21 | -52.84 | -52.55 |

At code 15 the figure at RC 1.21 lies 0.03 dB from its value at design.

A slow part therefore has two codes at which its figure meets the nominal. On the part at RC 1.21
the coarse distances change sign between codes 6 and 7 and again between 15 and 16, and the
distances at codes 6, 7, 15 and 16 all lie within 0.23 dB of zero. Which of the two is chosen
follows the capture's pattern noise (about 0.03 dB at 2^20 cycles) and small shifts of the loop
delay, so longer captures or a finer second pass cannot settle it. The ss_cold set and the part
at RC 1.15 landed on the RC-nearest code by 0.05 and 0.006 dB against the far crossing.

With the window moved to 100 to 200 kHz and a nominal table made in that window, the coarse
distances of every part above change sign exactly once, and the same runs choose the RC-nearest
code in every row but the ff_hot set, which again gets code 24. The procedure keeps the
architecture's window.

A trim takes 7.49 M model cycles (32 codes at 69,632 and five at 1,052,672), which ran in 130 to
200 s of one core at nice 10 on a loaded machine, and the nominal table takes 33.7 M cycles
(550 s of CPU time).

## Results on the ideal loop

Before the model was built, the procedure was run on the stand-in source of the tests
(`tests/standin.py`). It is the ideal retimed loop with both integrators' RC scaled by the
corner's factor and the code's capacitance, k0 = 0.1095 / (0.70 + 0.02 code) in the units of
the scaled x2, a DAC edge 20 ns late, and each OTA clipped at 1.2 V. With no added delay its
bitstream equals that of the ideal loop in `scripts/lag_cost.py` after the first few cycles. The
nominal table was made from it with
`make trim-nominal` at the stand-in's tt, and each row below is one run of the procedure.

| RC at code 15 | Chosen code | RC-nearest code | RC error at the chosen code |
|---|---|---|---|
| 0.81 (bcs) | 27 | 27 | +0.4% |
| 0.90 | 21 | 21 | +0.8% |
| 1.00 | 15 | 15 | 0.0% |
| 1.10 | 6 | 10 | -9.8% |
| 1.15 | 13 | 8 | +10.4% |
| 1.18 | 7 | 7 | -0.9% |
| 1.21 (wcs) | 6 | 6 | -0.8% |
| 1.21, DAC edge 3 ns earlier | 15 | 6 | +21% |
| 1.21, DAC edge 3 ns later | 7 | 6 | +1.6% |

The procedure lands on the RC-nearest code on the fast side and at tt, but not on the slow side.
The figure's slope with RC depends on k0 and changes sign with it. Measured on the stand-in
around nominal RC, it is -0.26 dB per 1% of RC at code 31, -0.23 at code 27, -0.13 at code 15,
and +0.07 at code 6 and +0.05 at code 0. Near code 6, where a wcs part is trimmed, the figure
hardly moves with RC. On the wcs part the coarse distances cross zero twice, between codes 5
and 6 and again between 15 and 16, and stay within 0.45 dB of zero from code 4 to code 17,
because at code 15 the figure passes through a minimum near RC 1.07 and is back at its nominal
by 1.21. The pick then follows the pattern noise of the capture (0.03 dB at 2^20 cycles, 0.07 dB
at 2^16). This misses the aim of one step from the RC-nearest code at every corner.

The density between 100 and 200 kHz keeps a slope of -0.09 to -0.18 dB per 1% of RC at every
code. With that window in place of 20 to 100 kHz and a table made at the same window, the same
runs chose the RC-nearest code at RC of 0.81, 0.90, 1.00, 1.10, 1.18 and 1.21, and one step off
at 1.15, where the two codes lie 1.1% and 1.2% from design. The window is the architecture's
and is kept, and the model confirms the finding (see Results on the model).

On the stand-in a bcs part at code 0 (RC at 0.57 of design) does not overload. OTA2 clips, the
tone drops by 0.08 dB and the longest run of equal bits is 8, so the code stays usable and is
simply far from its nominal.

The coarse pass took 1.9 s and the fine pass 4.7 s of CPU time on the stand-in, about 7 s in
all, against 31 s for its nominal table.
