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

.ic v(xdut.x1p)=1.65 v(xdut.x1n)=1.65 v(xdut.x2p)=1.65 v(xdut.x2n)=1.65
.ic v(xdut.xi1.sp)=1.65 v(xdut.xi1.sn)=1.65 v(xdut.xi2.sp)=1.65 v(xdut.xi2.sn)=1.65
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.qr)=0 v(xdut.qrb)={vdd}

.tran 250n 289u 0 5n

.control
save i(vdda) i(vrefp) i(vrefn) i(vddd) v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
run
wrdata supplies.txt i(vdda) i(vrefp) i(vrefn) i(vddd)
linearize v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
wrdata wake.txt v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
.endc
.end
