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

Figures at the typical corner (tt, 3.3 V, 27 C), from the schematic with estimated wire loads.
RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Runs the whole modulator on transistors at tt with a DC input of 0.5 of full scale, and prints the bitstream density and the integrator swing. `make sim CORNER=ss VDD=3.0 TEMP=-40 XIN=-0.5` runs it elsewhere. |
| `make test` | Runs the project's own tests (`python3 -m pytest -q tests`). |

Further targets run one bench at one corner (`make loopgain CORNER=ff`, and likewise `rctrim`,
`psrr`, `power`, `startup`, and the block benches `dac` and `levelup`) and the comparator's resolution bench at ss_cold (`make comparator`).
`make signoff` runs the whole sign-off.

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
| `tests/` | tests of the measurement scripts and of the segmented resistor model |
| `doc/` | datasheet, design review and notes on design failures |
