# OTA2 bandwidth below its budget

The plan budgets at least 25 MHz of unity-gain frequency for each OTA in its integrator. OTA2 met
it in its own block bench (27.9 to 37.8 MHz), where the comparator's input was a 30 fF gate. The
comparator then got a 10 kohm and 0.5 pF input filter on each side, because the channel charge of
its input pair kicked the integrator 2 outputs by 27 mV against the 20 mV allowed. The filter
loads each OTA2 output with about 0.55 pF, and the loop-gain bench on the whole set of blocks now
gives 23.0 MHz at tt, 28.0 MHz at ss_cold and 18.9 MHz at ff_hot (schematic).

The phase margin is not hurt (87 to 88 degrees at the three corners), and the lag spread,
1/(2 pi UGF), stays within ±1.4 ns of its mean against ±3 ns allowed. The miss is open. The
filter capacitor can be halved, since the kickback with it is 3 to 6 mV, or OTA2 can run at a
higher share of OTA1's current within its 50 uA.
