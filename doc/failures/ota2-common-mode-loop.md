# OTA2 common-mode loop crossing below 1 MHz

The first OTA2 was a copy of OTA1 run at about 0.4 of its current. Its common-mode loop crossed at
0.61 MHz at tt, ten times lower than OTA1's, so a common-mode kick at a DAC edge took several
hundred nanoseconds to decay.

There were two causes. The error amplifier steered the top current sources, whose CMFB part
carried only 2.2 uA a side. With a matched mirror the loop transconductance is that current times
the sense pair's gm/Id over two, about 26 uS, and each output carries about 1.6 pF of common-mode
load (the comparator's input filter, C2 in series with the summing node, the sense network). The
2.5 Mohm sense lines also hang about 0.45 pF each on cms against 150 fF of bypass, and that cut 4 to
10 dB out of the sense path between 0.3 and 3 MHz, just where the loop crossed.

The fix moves the common-mode control to the folding sinks. Each sink is split into a fixed long
device of 5 uA and a 1 um device of about 17 uA, mirrored 8 to 1 from an NMOS diode that a PMOS
sense pair loads. The sinks carry this current anyway, so the loop transconductance grows about
sevenfold without any extra supply current, and the cm error amplifier takes 4 uA instead of 2 uA.
The series resistor in each C_k branch (see the note on the C_k step) also takes C_k off the
summing node above a few MHz, which lowers the common-mode load.

| Corner | OTA1 crossing | OTA2 crossing, before | OTA2 crossing, after | pm_cm_ota2, before | pm_cm_ota2, after |
|---|---|---|---|---|---|
| tt | 6.59 MHz | 0.61 MHz | 11.47 MHz | 91.8 deg | 95.4 deg |
| ss_cold | 8.48 MHz | 0.82 MHz | 14.51 MHz | 108.1 deg | 94.8 deg |
| ff_hot | 4.32 MHz | 0.54 MHz | 8.89 MHz | 79.4 deg | 97.3 deg |

The figures come from the loopgain bench on the schematic, one `signoff sim` run at each corner
for each netlist. In the ck_step bench (schematic), the output common-mode kick at a DAC edge
is now 27, 30 and 32 mV at ss_cold, tt and ff_hot instead of 102, 59 and 55 mV, and 300 ns after
the edge the common mode is within 0.5 to 1.5 mV of its level instead of 2.8 to 4.5 mV. Part of
this comes from the resistor in the C_k branch, which is in the same runs.

Note that the mirror ratio does not match the needed sink current exactly, so the sense pair runs
at 1.8 and 2.2 uA and the outputs sit about 12 mV above vcm at tt.
