# Modulator runs stopping at a clock edge

With ngspice's default reltol of 1e-3 and a 20 ns step limit, the modulator deck stopped with
"timestep too small" at a rising clock edge, at 34.5 us in one run at tt and at other edges in
others. The node named in the message changed with each attempt (ibias, clk, the bench register's
supply branch), so it did not point at one net. These did not help: a 1 pF capacitor on ibias,
rshunt, cshunt, itl4 = 100, gmin = 1e-10, and 1 fF on each inner net of the bench's kit
flip-flop. With reltol 1e-4 the run still stopped at 53.5 us with a 20 ns step limit, and at
77.5 us with a 1 ns print step. One 80-cycle run without the bench flip-flop passed, which points
at the kit's 1.2 V cell, but the flip-flop is the load that the macro must drive, so it stays.

The modulator, start-up and power decks therefore run with reltol 1e-4 and a 5 ns step limit. The
first typical run took 23.5 minutes for 320 cycles, or 4.4 seconds a cycle, against 1.8 seconds a
cycle for the settings that failed.
