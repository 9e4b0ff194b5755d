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
