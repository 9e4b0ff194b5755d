# OTA1 margin after extraction

On the extracted integ1, OTA1's differential phase margin is 61.1 to 62.1 degrees at the three
corners (loopgain bench, runs loopgain_ext_CORNER), against 69.3 to 71.3 degrees on the schematic
of the same netlists (loopgain_sch_CORNER). The 55 degree limit holds, and the plan's 65 degree
design target is missed. The unity-gain frequency falls from 65 to 89 MHz to 35 to 48 MHz, still
above the 25 MHz budget.

Extraction puts 262 to 275 fF on each folding node, where the schematic estimate was 5 fF, and
104 fF of that is coupling between foldp and foldn, whose Metal4 trunks run side by side along the
left edge. sp and sn couple by 123 fF. A trial that alternated quiet and signal trunks
cut the foldp to foldn coupling to 29 fF and gave 63.8 degrees at tt (run loopgain_v2_tt), but its
supply rejection at tt fell from 88.0 to 82.1 dB (two samples, run psrr_v2_tt), so it was not
kept. The fix still open is shorter folding and summing nets: trunks beside the OTA rows in place
of the left edge, or Metal5 trunks over the rows, mirrored for the two halves.

## Attempts and fix

Each attempt changed only `layout/integ1.tcl`, was drawn and extracted with `make layout extract`,
and was judged by one loopgain run at tt (extracted integ1), the supply rejection at tt where the
margin improved.

| Attempt | foldp to foldn coupling | foldp total | OTA1 margin at tt | Supply rejection at tt |
|---|---|---|---|---|
| drawn cell, Metal3 track pitch 0.6 um, Metal4 trunk pitch 1.0 um | 104 fF | 275 fF | 61.74 deg (sign-off run of ad0f355) | 88.0 dB |
| 1: quiet and signal trunks alternated | 29 fF | | 63.8 deg | 82.1 dB (two samples) |
| 2: trunk pitch 2.0 um | 120 fF | 307 fF | 60.13 deg | not run |
| 3: track pitch 1.2 um, trunk pitch 1.0 um | below 48 fF | 166 fF | 66.85 deg | 96.9 dB (five samples) |

Attempt 2 showed that the trunks are not where the folding nodes couple: the wider trunk pitch
moved the rows right, which lengthened the channel tracks, and the coupling rose. foldp and foldn
reach their trunks along Metal3 channel tracks that the left-edge assignment puts side by side
(both start at their trunks), 0.3 um apart over most of each row's width. Attempt 3 doubles the
track pitch in every channel. The folding nodes lose 110 fF each, the summing nodes 58 fF, and the
cell grows from 249.6 by 472.9 um to 249.6 by 568.3 um, as the channels are taller. It is the
drawn cell from this change on; its margin and rejection at every corner are in the sign-off run.

## First cell against its schematic

Figures of the first drawn integ1 (0.6 um track pitch) against the schematic of the same
netlists (integ1 without wire loads, `--schematic`), each from one `signoff sim` run of the models
configuration made for this comparison (runs named BENCH_ext_CORNER and BENCH_sch_CORNER). They
are superseded by the present cell, whose figures are in the nosdmtrim datasheet, section Performance.

| Bench | Figure | tt, extracted / schematic | ss_cold | ff_hot |
|---|---|---|---|---|
| loopgain | OTA1 differential phase margin (pm_dm1) | 61.58 / 70.31 deg | 61.14 / 69.34 deg | 62.14 / 71.30 deg |
| loopgain | OTA1 differential unity-gain frequency | 41.1 / 77.1 MHz | 47.8 / 89.3 MHz | 34.8 / 65.2 MHz |
| loopgain | OTA1 common-mode phase margin (pm_cm1) | 125.67 / 103.07 deg | 115.34 / 95.47 deg | 110.49 / 116.77 deg |
| loopgain | OTA1 common-mode unity-gain frequency | 2.10 / 8.38 MHz | 3.45 / 10.65 MHz | 0.82 / 5.88 MHz |
| loopgain | OTA2 margins, differential and common mode | 88.16, 91.65 / 88.16, 91.81 deg | 88.09, 108.13 / 88.09, 108.12 deg | 87.27, 79.22 / 87.27, 79.48 deg |
| rctrim | code chosen at 27 C, 3.3 V | 13 / 14 | 5 / 6 | 25 / 26 |
| rctrim | worst RC·fs error at that code (rc_trim) | 2.383 / 0.893 % | 3.044 / 0.945 % | 2.596 / 2.892 % |
| rctrim | RC·fs error of in1 and in2 at that code | 0.451, -2.282 / -0.893, -0.250 % | 0.161, -2.939 / -0.945, -0.516 % | 2.588, 1.208 / 1.936, 2.892 % |
| rctrim | RC·fs error at code 15 (rc_before_trim) | 3.145 / 1.784 % | 22.965 / 21.292 % | 15.712 / 16.431 % |
| rctrim | lag of the in1 and dac1 paths | 19.96, 20.74 / 16.79, 16.79 ns | 18.76, 19.58 / 15.74, 15.74 ns | 22.34, 23.10 / 19.15, 19.15 ns |
| psrr | least supply rejection of 5 samples | 88.02 / 81.51 dB | 87.11 / 93.24 dB | 88.84 / 97.60 dB |

The extracted psrr figures of that table are those of integ1's sign-off run on the first cell. In the
schematic run at tt, samples 3 and 4 settled at an operating point with x1 at 0.05 V and the
servo's DAC offset near 100 V, so their 81.5 dB is no measurement of the integrator. Every
extracted sample settled with its DAC offset within 1.5 mV and x1's common mode within 15 mV of
1.65 V.

In that first cell extraction roughly halved OTA1's differential unity-gain frequency and took 8
to 9 degrees from its differential margin, which stayed above the 55 degree limit but below the
plan's 65 degree target (failure note "OTA1 margin after extraction"). Integrator 1's time
constants came out 0.9 to 1.4% longer than on the schematic (code 15, before trim), from the wiring
capacitance across the integrating capacitors and the slower OTA, and the extracted supply
rejection was 87.1 to 88.9 dB over all 15 samples, with a spread of 0.1 dB at each corner, so it
was set by an asymmetry of the drawn cell, not by mismatch.

The table of extracted capacitance at both track pitches:

| Net pair | sp, sn | outp, outn | foldp, foldn (OTA1) |
|---|---|---|---|
| extracted capacitance on each net, total | 381, 370 fF | 376, 368 fF | 166, 164 fF |
| the same at the 0.6 um track pitch | 439, 432 fF | 441, 432 fF | 275, 262 fF |

At the 0.6 um pitch the largest shares were couplings between the two halves, whose channel
tracks ran side by side (sp to sn 123 fF, foldp to foldn 104 fF). At 1.2 um sp to sn is 83 fF and
foldp to foldn no longer among the largest couplings.
