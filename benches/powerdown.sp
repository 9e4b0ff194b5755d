nosdmtrim power-down and wake-up
.include ../cells/sdm.spice

.param xin=0
.param code=15

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_buffer 0 {vrefp}
vrefn refn_buffer 0 {vrefn}

* references through the chip's reference buffer, as in the modulator bench
.param rref=1k
.param cref=20p
rrefp refp_buffer vrefp {rref}
crefp vrefp 0 {cref}
rrefn refn_buffer vrefn {rref}
crefn vrefn 0 {cref}
.include sdm_drive.inc

* the bench current has its own supply, so that i(vdda) is the macro's alone
vgen gen 0 {vdd}
ibias gen ibias 5u

.include zero_state.inc

.tran 250n 289u 0 5n

.control
save i(vdda) i(vrefp) i(vrefn) i(vddd) v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
run
wrdata supplies.txt i(vdda) i(vrefp) i(vrefn) i(vddd)
linearize v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
wrdata wake.txt v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
.endc
.end
