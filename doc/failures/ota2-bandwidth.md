# OTA2 bandwidth below its budget

The plan budgets at least 25 MHz of unity-gain frequency for each OTA in its integrator. OTA2 met
it in its own block bench (27.9 to 37.8 MHz), where the comparator's input was a 30 fF gate. The
comparator then got a 10 kohm and 0.5 pF input filter on each side, because the channel charge of
its input pair kicked the integrator 2 outputs by 27 mV against the 20 mV allowed. The filter
loads each OTA2 output with about 0.55 pF, and the loop-gain bench on the whole set of blocks gave
23.7 MHz at tt, 28.9 MHz at ss_cold and 19.4 MHz at ff_hot (schematic).

The comparator's filter is kept. OTA2 now has a smaller input pair (192/0.5 um instead of
288/0.9 um, at 17 uA a side) and C_k reaches the summing node through a series resistor, which
takes its 0.44 pF off the summing node at the loop's crossing. Both raise the feedback factor and
lower the load that the summing node puts on the output through C2. OTA2 draws 48.3 uA with its
CMFB at tt (operating point of the loop-gain deck, schematic), within its 50 uA.

| Corner | Crossing, before | Crossing, after | pm_dm_ota2, after | Lag 1/(2 pi UGF), after |
|---|---|---|---|---|
| tt | 23.7 MHz | 51.1 MHz | 96.4 deg | 3.1 ns |
| ss_cold | 28.9 MHz | 64.6 MHz | 92.4 deg | 2.5 ns |
| ff_hot | 19.4 MHz | 38.5 MHz | 98.6 deg | 4.1 ns |

The figures come from the loopgain bench on the schematic, one `signoff sim` run at each corner.
The lag spread is within ±0.8 ns of its mean against ±3 ns allowed.
