# Thick-oxide gates contacted on one side only

The first drawing of integ1 asked the kit's Magic MOS generator for a gate contact on the lower
side of each device only, with Metal2 on every gate contact and on the full length of every source
and drain stripe. The kit's KLayout deck then found 146 errors in the generated devices: pSD.i and
pSD.i1 (the pSD round a PMOS gate ends 0.22 um short of the uncontacted poly end, against 0.40 um
inside ThickGateOx), pSD.j and pSD.j1 on the NMOS side, and 82 M2.b errors where a gate contact's
Metal2 came 0.15 um from the end of a stripe's Metal2.

Every device is now generated with gate contacts on both sides, no Metal2 on the gates, and Metal2
on the middle half of each stripe. The gate is taken down through a Via1 on the lower gate strap,
clear of the shortened stripes. The same run also showed Metal3 pads of 0.09 um² in the via stacks
(M3.d, 185 errors), which are now 0.4 um square. `make layout` then reported no DRC error.
