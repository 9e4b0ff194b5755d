# Common-mode loop notch from the sense resistors

A first OTA used 5 Mohm rppd strings for the common-mode sense. Their distributed capacitance,
about 0.46 pF for each 2.5 Mohm, cut a notch into the common-mode loop gain between 0.2 and 1 MHz
that dipped below 0 dB, so the loop crossed unity several times and its phase margin was not
defined by one crossing.

The sense strings were halved to 2.5 Mohm (eight segments of 312 kohm) and each is bypassed by a
150 fF cap_cmim. The common-mode loop then has a single crossing at every corner run, with 96 to
119 degrees of margin in the OTA bench. Leaving the bypass capacitors out is the planted fault
that the common-mode phase margin rows must catch: without them the margin at tt fell to
-7 degrees for OTA1 and 4 degrees for OTA2 (loopgain bench, schematic, first OTA2). Since integ1
is drawn and simulated from its extraction, the fault is planted in OTA2, which is still a
schematic. With the present OTA2 the loopgain bench at tt gives -50.3 degrees for pm_cm_ota2
with the fault and 95.4 degrees without.
