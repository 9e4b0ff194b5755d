nosdmtrim modulator, supply tone at the clock frequency
.include ../cells/sdm.spice

.param xin=0
.param code=15
.param tone=0.3
.param phase=0

* the first rising clock edge is half a period in, so 180 degrees more puts the tone's phase
* at every rising edge, with 0 a rising zero crossing and 90 the crest
vdda vdda 0 sin({vdd} {tone} 1meg 0 0 {phase + 180})
vddd vddd 0 {vddd}
vrefp refp_buffer 0 {vrefp}
vrefn refn_buffer 0 {vrefn}
ibias vdda ibias 5u

* references through the chip's reference buffer: 1 kohm of output resistance, 20 pF at each pin
.param rref=1k
.param cref=20p
rrefp refp_buffer vrefp {rref}
crefp vrefp 0 {cref}
rrefn refn_buffer vrefn {rref}
crefn vrefn 0 {cref}
.include sdm_drive.inc

.include zero_state.inc

.tran 250n 321u 0 5n

.control
save v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
rusage trantime
wrdata states.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
linearize v(ffq)
wrdata bits.txt v(ffq)
.endc
.end
