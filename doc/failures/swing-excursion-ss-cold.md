# Integrator 1 excursion at ss_cold

The modulator run at ss_cold with xin = 0 (320 cycles, schematic) reports x1p at -1.13 V and x1n
at 0.08 V at 285.0 us, 2 ns after a falling clock edge, where the DAC switches. Over the rest of
the run both outputs stay between 1.2 and 2.1 V, the runs at xin = -0.5 and +0.5 leave 0.80 V of
margin, and the bitstream density is within 0.0021 of one half. An OTA output node carries the
drains of the cascodes and cannot go a volt below ground without forward-biasing their junctions,
so a numerical step at that edge is suspected. It has not been shown yet, and the swing row
stands in the pending list with the figure as measured.
