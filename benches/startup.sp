nosdmtrim start-up from a supply ramp
.include ../cells/sdm.spice

.param xin=0
.param code=15
.param ramp=10u

* vdda and the references ramp together, the core supply and clock run from the start
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vrefp refp_buffer 0 pwl(0 0 {ramp} {vrefp})
vrefn refn_buffer 0 pwl(0 0 {ramp} {vrefn})
vddd vddd 0 {vddd}

* The chip's bias generator runs from vdda, so its current ramps with it. A full 5 uA at a supply
* near zero would lift ibias a volt above vdda, and the timestep collapsed at that node.
ibias vdda ibias pwl(0 0 {ramp} 5u)

* references through the chip's reference buffer: 1 kohm of output resistance, 20 pF at each pin
.param rref=1k
.param cref=20p
rrefp refp_buffer vrefp {rref}
crefp vrefp 0 {cref}
rrefn refn_buffer vrefn {rref}
crefn vrefn 0 {cref}
.include sdm_drive.inc

* 140 cycles, the last bit sampled at 140.75 us
.tran 250n 142u 0 5n uic

.control
save v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
run
wrdata startup_steps.txt v(xdut.vcm)
linearize v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
wrdata startup.txt v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
.endc
.end
