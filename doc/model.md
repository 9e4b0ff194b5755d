# Real-number model

The model `sdm_model` is a real-number SystemVerilog description of the retimed CIFB loop, built
by Verilator from the sources in `model/`. On each rising edge of clk it advances the loop over
the clock period that has just ended, in 64 sub-steps, and then lets the comparator decide on x2.
The decided bit reaches the DAC after its own edge delay, and bs takes it after the falling edge,
as the macro's retimer does. Every figure that the model gives is a model figure, and its noise
is an estimate from densities that are given to it.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| clk | in | logic | 1 MHz clock, rising edge is the sampling edge |
| xin | in | real | differential input in volts, full scale ±1.0 V, read at each rising edge |
| code | in | logic [4:0] | trim code of both banks |
| bs | out | logic | bit decided at the last rising edge, updated after the falling edge |

## Loop equations

Time is counted in clock periods. Each integrator has two states: the voltage q across its
integrating capacitor and the OTA output o. The summing node sits at q - o, which is also what
the resistors see, so that a slow or limited OTA loses input current as the circuit does.

    dq1/dt = in1 / RC_in1 - dac1 / RC_dac1 - (1 / RC_in1 + 1 / RC_dac1) (q1 - o1)
    do1/dt = w1 (q1 - o1) - (w1 / A1) o1

Integrator 2 has the same form with in2 (o1 plus integrator 2's own noise), dac2, RC_in2 and
RC_dac2. With w unbounded the output is o = q A / (1 + A), which leaves a leak of
(1 / RC_in + 1 / RC_dac) / (1 + A) a period. Integrator 2 carries the 0.5 scaling in its RC
values (2 us and 4 us at code 15), so its state is the x2 that the comparator sees.

The DAC level v is +1 V for a one and -1 V for a zero. The capacitor C_k moves a charge
C_k Δv into C2 at every DAC edge, so q2 steps by -k0 Δv with k0 = C_k / C2(code). With a lag on
that branch the step is spread over a first-order response of that time constant instead.

Each path lag is a first-order lowpass in front of its resistor, which leaves the same charge
deficit after an edge as a pure delay of the same length. The rctrim bench measures a path's lag
with its OTA in place, so when a parameter file also gives a finite unity-gain frequency, the
lag given for a path must be the measured lag less 1/(2π f_u) of its OTA, to avoid counting the
OTA twice.

Each OTA output is limited to ±ota_limit_v differential. While it is at its limit the output
is held, q keeps integrating what the summing node lets through, and the OTA leaves the limit
when it would drive its output back inside. The limit is checked at the end of each sub-step.

## Time steps

The equations are linear between DAC edges and limit changes. For each of the four limit states
(either OTA free or limited) the model forms the exact discrete-time system of one sub-step
(Ts/64) from the matrix exponential, when it starts and whenever the code changes. The input is
interpolated linearly between its values at the two rising edges and held over each sub-step at
its value in the middle.

A DAC edge falls inside a sub-step. The sub-step is run with the new level throughout, and the
charge that the old level delivered before the edge is then added back from the DAC's step
response, and the C_k step from its impulse response, both over the rest of the sub-step. Those
responses are tabulated at 65 points a sub-step with their slopes and read by cubic Hermite
interpolation, so an edge lands to well below a picosecond and the two edge delays act apart.

The comparator decides x2 > offset + h/2 after a zero and x2 > offset - h/2 after a one, where h
is the full hysteresis. The DAC's 0-to-1 and 1-to-0 edges each have their own delay from the
sampling edge, which covers the clock shifter, the falling clock edge and the retimer.

The model starts from the zero state: both integrating capacitors empty, the retimer at zero and
the DAC at -1 V until its first edge.

## Noise

Each integrator gets a white and a flicker density, referred to its input path (in1 or in2),
with OTA and resistor noise together. One sample is drawn for each clock period. The white part
is Gaussian with variance e²/(2 Ts). The flicker part is the sum of 12 first-order sections, two
a decade from 0.1 Hz to 31.6 kHz, each with variance e_f² ln(10)/2, which gives e_f²/f within
0.05 dB from 3 Hz to 1 kHz. The generator is seeded from `+seed=N` (1 if it is not given), and
each integrator draws from its own stream.

## Parameters

Without `+params=FILE` the model runs ideal blocks, with the values in the last column. A
parameter file holds one `name value` a line, and every name must be given exactly once. An
unknown name, a missing name, a value that is not a plain decimal number and a value out of range
stop the model with an error. `#` starts a comment. Only the gains, unity-gain frequencies and
limits accept `inf`.

| Name | Unit | Meaning | Ideal |
|---|---|---|---|
| rcfs_in1, rcfs_dac1, rcfs_in2, rcfs_dac2 | | RC·fs of each path at code 15 | 4, 4, 2, 4 |
| ck_over_c2 | | C_k / C2 at code 15 | 0.109375 |
| lag_in1_ns, lag_dac1_ns, lag_in2_ns, lag_dac2_ns, lag_k0_ns | ns | lag of each path | 0 |
| ota1_gain_db, ota2_gain_db | dB | DC gain | inf |
| ota1_ugf_mhz, ota2_ugf_mhz | MHz | unity-gain frequency | inf |
| ota1_limit_v, ota2_limit_v | V | differential output limit | inf |
| comparator_offset_mv, comparator_hysteresis_mv | mV | offset and full hysteresis, at x2 | 0 |
| dac_rise_delay_ns, dac_fall_delay_ns | ns | 0-to-1 and 1-to-0 DAC edge from the sampling edge | 500 |
| in1_white_nv, in2_white_nv | nV/√Hz | white noise at each integrator's input | 0 |
| in1_flicker_nv, in2_flicker_nv | nV/√Hz at 1 Hz | flicker noise at each integrator's input | 0 |
| bank1_ratio_00 to bank1_ratio_31, bank2_ratio_00 to bank2_ratio_31 | | C(code) / C(15) of each trim bank | 0.70 + 0.02 code |

The model runs each path at rcfs times its bank's ratio at the code in use, and k0 at ck_over_c2
divided by integrator 2's ratio, because C_k is not trimmed. The output limit must exceed the
linear range (1.05 to 2.25 V single-ended, ±1.2 V differential), since the OTA saturates beyond
it. The delays must lie below 1000 ns.

## Block parameters

`nosdm/blocks.py` measures every parameter on the transistors at the corner of the header it is
given, through the netlist of the bench that calls it. No parameter file is kept between benches.
The first integrator is simulated from its extracted layout, the other blocks from their
schematics.

| Parameters | Run | Reading |
|---|---|---|
| rcfs, lag of each path, ck_over_c2, lag_k0_ns | ac at 100 kHz of both integrators at code 15, each drive on its own | the model's own integrator transfer with the OTA's gain and bandwidth is solved for RC and a first-order lag |
| bank ratios | ac at 100 kHz at every code, input drive | magnitude of in1 (integrator 1) and in2 (integrator 2) at code 15 over that at the code |
| ota1_gain_db, ota1_ugf_mhz, and OTA2's | Middlebrook loop gain of each integrator, as the loopgain bench | loop gain over the feedback factor s / (1/RC sum + s(1 + k0)), at 1 kHz for the gain and 1 MHz for a one-pole unity-gain frequency |
| ota1_limit_v, ota2_limit_v | dc sweep with 10 MΩ across each integrator | lesser of the two extremes of each output |
| dac_rise_delay_ns, dac_fall_delay_ns | the edges deck at a 1 ns step limit (the bench's 100 ps is for its skews; the mean delays agreed within 0.8 ps at tt and 1.3 ps at ss_cold) | mean of the four DAC outputs' edges from the comparator clock's rising edge |
| comparator_offset_mv, comparator_hysteresis_mv | the comparator offset deck with a ±4 mV coarse ramp, rising and, with inputs and outputs swapped, falling | mean and difference of the two thresholds, to 0.1 mV |
| white and flicker densities | .noise of each integrator, integrator 2 driven from ideal sources | fitted as white² + flicker²/f over 10 Hz to 1 kHz, referred to the path input |

Every operating point after the first of a run starts from a .nodeset of the first, which spares
each ac run of the extracted integrator its gmin stepping. A lag that the fit finds negative is
given to the model as zero, and the fitted value is printed beside it, as is the comparator's
hysteresis. The limit sweep, the edges deck, the comparator ramps and the .noise run go side by
side with the ac runs, each a single-threaded ngspice with files of its own, so one call takes
about 45 seconds on an idle machine (about 2 minutes of CPU). `make trim` and `make trim-nominal` run
the block parameters at 27 C and 3.3 V through the production_blocks bench of
`sweeps/blocks.toml`, and the blocks bench there gives them at the corner's own conditions.

## Use

| Command | What it does |
|---|---|
| `make model` | builds `build/model/sdm_model` with its testbench `model/bench/main.cpp` |
| `make sndr CORNER=ss CODE=auto` | runs the model bench at the corner: block parameters at 27 C and 3.3 V, the production trim's code, block parameters at the corner, then 4096 settling cycles and 2^20 cycles of a -6 dBFS tone at 113 bins (107.8 Hz); prints SNDR, SNR and the in-band noise, an estimate from the .noise densities |
| `make sndr CORNER=ss CODE=12` | the same at a held code, without the trim |
| `make sndr CODE=15 PARAMS=FILE` | the model alone on a parameter file |

The testbench takes `--cycles N --code C --out FILE` and either `--dc X` or
`--amplitude A --frequency HZ`, beside the plusargs `+params=FILE` and `+seed=N`. It sets xin
before each rising edge, reads bs after each falling edge, and writes one character 0 or 1 a
cycle. At the end the model prints `blocks`, `cycles` (periods advanced), `x1_peak_v`,
`x2_peak_v` (largest OTA outputs at sub-step ends) and `clamped_substeps`. `nosdm.model.run`
writes a parameter file from a dictionary, runs the binary and returns the bits and that report.
`nosdm.model.capture_source` runs the model as the production trim's capture source, described
in the note Production trim, section Model source.

`nosdm.spectrum.tone_figures` measures a capture with a periodic Hann window. A coherent tone then
falls in exactly three bins, which make the signal. Noise is the mean of the other in-band bins
(10 Hz to 1 kHz) times the count of all in-band bins, so the tone's bins are credited with the
mean noise. SNR leaves out the three bins around each harmonic, and SNDR counts the harmonics'
power above that mean. A capture without a tone 30 dB above the median in-band bin, or with a
tone that leaks into the bins two away from it, is refused. `window_density_db` gives the mean
one-sided density between 20 and 100 kHz.

## Results

Model figures, from `python3 -m nosdm.model --code 15` with ideal blocks:

| Figure | Value |
|---|---|
| SNDR at -6 dBFS, 10 Hz to 1 kHz | 114.35 dB |
| SNR | 114.53 dB |
| in-band noise | 0.664 uV rms |
| x1 and x2 peaks | 0.686 V, 0.678 V |
| speed, ideal blocks | about 280,000 cycles a second |
| speed, every lag, OTA pole and noise source present | about 59,000 cycles a second |

The ideal loop's 110.5 dB in the architecture comes from a symmetric Hann window (numpy's
`hanning`), which is not periodic in the capture, so a coherent tone leaks beyond its bins. The
same ideal-loop bitstream gives 116.0 dB with the periodic window used here.

With ideal blocks the model gives the same bits as the discrete-time CIFB prototype over 20,000
cycles at a DC input, and over the first 500 cycles of a -6 dBFS tone, after which the two
trajectories part, as chaotic ones do. For the same start the prototype needs x1 = 0.25 (its own
units) and an input fed into its second integrator with 0.125, which is what a held input gives
between the decisions of the CT loop.

At DC the ideal model's x2 peaks at 0.586 V (0.5 of full scale), 0.628 V (0.8) and 0.875 V (0.9),
which is exactly the prototype's x2 at its decisions for 0.9, scaled by 0.5. The architecture
gives 0.64 V, 0.96 V and 1.9 V for the same inputs. With the measured lags at tt (16.9, 16.9, 19.2,
18.2 and 55 ns) and 1.5 ns of edge delay x2 reaches 1.0 V at 0.9 of full scale, and OTA2's ±1.2 V
limit is reached between 0.92 and 0.95 of full scale.

## Checks

`tests/test_model.py` holds the model to known answers with fixed seeds:

| Check | Known answer |
|---|---|
| ideal blocks against the prototype | identical bits (20,000 cycles at DC, the first 500 with a tone), 20 to 100 kHz density within 0.2 dB over 2^18 cycles |
| comparator offset and hysteresis | identical bits to the prototype with the same threshold, and not with the opposite signs |
| code | a part whose RC values and k0 are rescaled to code 3 or 27 matches code 15 bit for bit |
| DAC edges 0.1 ns apart, both orders | the bit density shifts by -(d_f - d_r)/Ts times the 0-to-1 transitions a cycle |
| a common edge delay of 10 ns | no density shift |
| finite DC gain of 40 and 46 dB | SNR falls by the in-band noise gain of second-order zeros moved to 1 - G/(1 + A) |
| 40 ns of DAC delay, DAC lags or OTA2 pole | the 20 to 100 kHz density rises by 0.6 ± 0.25 dB, and lags on the signal paths move it less than 0.15 dB |
| OTA2 limit | x2 stays at a limit below its free peak at 0.9 of full scale, at ±1.2 V at 0.95, and the density stays (1 + xin)/2 |
| white and flicker noise of integrator 1 | in-band noise e √990 and e_f √(ln 100) |
| white noise of integrator 2 | divided by integrator 1's gain, e (8π/fs) √((1000³ - 10³)/3) |
| parameter files | an unknown, missing, doubled or garbled name or value stops the model |

The tolerance of the edge check follows from integrator 1. Over T cycles the mean of u - v is
4 (x1(end) - x1(0))/T, so a run's DAC density lies within 2 x1_peak/T of (1 + xin)/2, and the
bits count the DAC's levels to within one bit at each end. The difference of two runs is therefore
held to (2 x1_peak + 2 x1_peak' + 4)/T, which is 5.5e-6 at 2^20 cycles against a predicted shift
of 3.4e-5. The measured shifts lie within 6e-7 of the prediction.
