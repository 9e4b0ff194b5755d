# Loop-gain bench without an operating point

The first loop-gain bench held the DAC pins and the inputs at 1.65 V, as the plan says, and
ngspice found no operating point: both integrators are open at DC, so every node of the loop
filter hangs on the OTA's full gain, and gmin and source stepping both failed after 3.5 minutes.

A 1 GH inductor from each integrator output to the opposite summing node now closes the
integrators for the operating point alone. From 1 kHz, where the sweep starts, each inductor is
above 6 Tohm against the 20 Mohm of the integrating capacitor, so the loop gain is that of the
integrator. The rctrim bench uses the same paths, and its 100 kHz transfers move by less than
1e-9 because of them.
