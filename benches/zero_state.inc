* zero state: integrator outputs and summing nodes at vcm, so no integrating capacitor holds charge
.ic v(xdut.x1p)=1.65 v(xdut.x1n)=1.65 v(xdut.x2p)=1.65 v(xdut.x2n)=1.65
.ic v(xdut.xi1.sp)=1.65 v(xdut.xi1.sn)=1.65 v(xdut.xi2.sp)=1.65 v(xdut.xi2.sn)=1.65

* Both latches of the retimer are set along with its outputs. With qr alone set, the operating
* point may leave the slave in the opposite state, and qr then flips at the first step.
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.qr)=0 v(xdut.qrb)={vdd}
.ic v(xdut.xret.master_in)=0 v(xdut.xret.master_out)={vdd} v(xdut.xret.master_fb)=0
.ic v(xdut.xret.slave)=0 v(xdut.xret.slave_b)={vdd}
