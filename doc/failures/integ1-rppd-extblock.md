# rppd without EXTBlock in the written GDS

Magic writes rppd without the EXTBlock layer (111/0), and without it the kit's LVS reads no
resistor at all. The first `signoff extract` of integ1 found no rppd in the layout against the six resistor
strings of the schematic, so every resistor port was open.

`layout/extblock.py` now adds EXTBlock over each rppd cell's poly, heads included, grown by
0.18 um, right after Magic writes the GDS. With it, `make layout extract` gives zero DRC errors and
an LVS match.
