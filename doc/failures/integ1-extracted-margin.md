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
