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

The macro's ports are listed in the datasheet section of `doc/datasheet.md`. Digital pins (clk,
code0 to code4, bs) are at the core supply vddd and level-shifted inside the macro.

## Results

<!-- results table: written by scripts/results_table.py -->

Figures at tt, from the signoff sim runs of each bench at tt made while designing (the modulator, start-up and power runs predate the 20 fF wire loads on the top-level bias nets), simulated on the schematic with estimated wire loads.

| Row | Figure | Limit | Value |
|---|---|---|---|
| function_tt | density error, xin = -0.5, 0, +0.5 | at most 0.015 | 0 to 0.00103 |
| swing | least integrator output distance from a rail | at least 0.5 V | 1.038 to 1.109 V |
| startup | cycles to settle after the vdda ramp | at most 64 | 1 |
| pm_dm_ota1 | OTA1 differential phase margin | at least 55 deg | 72.26 deg |
| pm_dm_ota2 | OTA2 differential phase margin | at least 55 deg | 88.26 deg |
| pm_cm_ota1 | OTA1 common-mode phase margin | at least 45 deg | 110 deg |
| pm_cm_ota2 | OTA2 common-mode phase margin | at least 45 deg | 90.78 deg |
| psrr | input-referred supply rejection, 5 mismatch samples | at least 60 dB | 101.7 to 124.3 dB |
| rc_trim | RC·fs error at the code chosen at 27 C, 3.3 V | at most 5 % | 0.977 % |
| rc_before_trim | RC·fs error at code 15 | printed | 1.788 % |
| power | power from vdda, vrefp, vrefn and vddd | at most 0.9 mW | 0.6179 mW |

<!-- end of results table -->

At the other corners, from `signoff sim` runs made while designing on the same netlists (worst
of the three inputs or five samples where a row has several):

| Row | ss_cold (3.0 V, -40 C) | ff_hot (3.6 V, 105 C) |
|---|---|---|
| function | 0.0021 | 0.0013 |
| swing | -1.13 V (one excursion at xin = 0, in `signoff/pending`); 0.80 V at ±0.5 | 0.53 V |
| startup | 3 cycles | 1 cycle |
| pm_dm_ota1, pm_dm_ota2 | 71.4, 88.3 deg | 73.1, 87.3 deg |
| pm_cm_ota1, pm_cm_ota2 | 101.1, 106.9 deg | 129.0, 78.6 deg |
| psrr | 96.3 dB | 102.6 dB |
| rc_trim (code), before trim | 1.07 % (code 6), 21.3 % | 2.90 % (code 26), 16.5 % |

![Loop gain of both OTAs at tt](doc/figures/loop_gain_tt.png)
![Integrator states and bitstream at tt, xin = 0.5](doc/figures/modulator_tt.png)

The plots are written by `scripts/plots.py` from the same runs at tt.

Block benches outside the locked rows, each from one `signoff sim` run on the schematic:

| Bench | Corner | Figure | Value |
|---|---|---|---|
| `make comparator` | ss_cold | resolution time, 1 mV input | 0.91 ns |
| `make comparator` | ss_cold | resolution time, 10 uV input | 1.24 ns |
| `make comparator` | ss_cold | kickback on the inputs, peak to peak | 6.0 mV |
| `make dac` | ss_cold | worst difference of the DAC edge delays | 20 ps |
| `make edges` | ss_cold | worst difference of the 0-to-1 and 1-to-0 DAC delays, 10 mismatch samples | 38 ps |
| `make levelup` | ss_cold | clock rise minus fall delay | -0.26 ns |

The first modulator run at tt (xin = 0.5, 320 cycles, reltol 1e-4 and a 5 ns step limit) took
23.5 minutes on one core, or 4.4 seconds a modulator cycle. Looser settings ran at 1.8 seconds a
cycle but stopped at clock edges (see `doc/failures/timestep-at-clock-edges.md`).

The whole `.ci/run` on a clean clone with eight cores took 56 minutes (01:10 to 02:06 on this
machine), most of it in the nine 320-cycle modulator runs. It ended SIGNOFF OPEN with every item
that failed listed in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Runs the whole modulator on transistors at tt with a DC input of 0.5 of full scale, and prints the bitstream density and the integrator swing. `make sim CORNER=ss VDD=3.0 TEMP=-40 XIN=-0.5` runs it elsewhere. |
| `make test` | Runs the project's own tests (`python3 -m pytest -q tests`). |

Further targets run one bench at one corner (`make loopgain CORNER=ff`, and likewise `rctrim`,
`psrr`, `power`, `startup`, and the block benches `dac`, `edges` and `levelup`). `make comparator`
runs the comparator's resolution bench at ss_cold, and `make signoff` runs the whole sign-off.

Two longer sweeps run outside CI, two simulations at a time, and write their tables under `build/`.
`make offsets` runs OTA1's and the comparator's input offsets over 20 mismatch samples at each
locked corner and prints their mean and sigma. `make crossings` runs the block benches at the
crossings of the specification's ranges beyond the locked corners. Their configurations are in
`sweeps/`, and their recorded results are in the notes Mismatch spread and Block benches at the
crossings under `doc/`.

The modulator, start-up and power benches run at trim code 15 at every corner, since the
production trim does not exist yet. The rctrim bench chooses its own code, the one whose RC·fs
lies nearest design at 27 C and 3.3 V for the corner's process.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine. `signoff run
signoff/nosdmtrim.toml` runs every bench at the typical, slow-cold and fast-hot corners and holds
each figure to the specification's limits, which the project copies unchanged into
`signoff/nosdmtrim.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, each with its reason.

`.ci/run` installs the Python packages that the project uses (numpy, scipy, matplotlib, pytest),
runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, with the reason for each size beside the device |
| `benches/` | ngspice decks for the sign-off rows |
| `nosdm/` | measurement scripts of the benches (bit density, start-up, loop gain, RC trim) |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `scripts/` | generators of the README's results table, the plots in `doc/figures` and the sweep tables |
| `sweeps/` | configurations of the offset and crossing sweeps, which CI does not run |
| `tests/` | tests of the measurement scripts and of the segmented resistor model |
| `doc/` | datasheet, design review, mismatch and crossing results, and notes on design failures |

## Not built yet

The real-number model, the production trim procedure, the companion logic `sdm_ctrl` with its
flow, the drawn first integrator and the alias bench are not built yet. Each stands in
`signoff/pending` with its reason, as do the rows that wait for them.
