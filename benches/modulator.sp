nosdmtrim modulator, dc input
.include ../cells/sdm.spice

.param xin=0
.param code=15

vdda vdda 0 {vdd}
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
save v(ffq) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vdda)
run
rusage trantime
meas tran x1p_min min v(xdut.x1p)
meas tran x1p_max max v(xdut.x1p)
meas tran x1n_min min v(xdut.x1n)
meas tran x1n_max max v(xdut.x1n)
meas tran x2p_min min v(xdut.x2p)
meas tran x2p_max max v(xdut.x2p)
meas tran x2n_min min v(xdut.x2n)
meas tran x2n_max max v(xdut.x2n)
meas tran vdda_level avg v(vdda)
compose lows values x1p_min x1n_min x2p_min x2n_min
compose highs values x1p_max x1n_max x2p_max x2n_max
compose margins values vecmin(lows) vdda_level-vecmax(highs)
let swing_margin_v = vecmin(margins)
print swing_margin_v
wrdata states.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
linearize v(ffq)
wrdata bits.txt v(ffq)
.endc
.end
