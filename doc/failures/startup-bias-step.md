# Start-up stop at ibias

The start-up bench ramps vdda and the references from 0 V over 10 us. It fed ibias from an ideal
5 uA source connected to vdda from the first instant. With the supply near zero nothing but the
reference diode can take that current, so ibias stood at 1.06 V while vdda was still at 0.17 V.
Once the power-down clamp joined that node, the tt run in the clean-clone CI of commit c94ed2c
stopped at 2.549 us with a time step of 6.25e-21 s at node ibias, when the first clock edge
reached the comparator at a supply of 0.84 V. The runs at ss_cold and ff_hot went through.

## Fix

The chip's bias generator runs from vdda, so its current cannot be ready before its supply. The
bench current now ramps with vdda, from 0 to 5 uA over the same 10 us. The start-up bench then ran
at all three corners with settles of 1, 2 and 1 cycles. It now also prints its node range and
shortest step, which rows hold as for the modulator (0.395 V and 1.55 ps at tt).
