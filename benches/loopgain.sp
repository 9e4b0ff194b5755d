nosdmtrim integrator loop gains, dac pins at vcm
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/bias.spice
.include ../cells/comparator.spice

vdda vdda 0 {vdd}
* ideal references, the fixture of a block bench
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ibias vdda ibias 5u
vmid mid 0 1.65
rinp mid in1p 1k
rinn mid in1n 1k

* code 15
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0

xbias vdda 0 ibias vrefp vrefn vcm vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 bias
xi1 vdda 0 in1p in1n mid mid x1p x1n vcm vbp1 vbpc1 vbnc1 vbn1 t0 t1 t2 t3 t4 integ1
xi2 vdda 0 x1p x1n mid mid mid mid x2p x2n vcm vbp2 vbpc2 vbnc2 vbn2 t0 t1 t2 t3 t4 integ2
xcmp vdda 0 0 x2p x2n q qb comparator
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f

* the integrators are open at dc, so these inductors close them for the operating point alone
lop1p x1n xi1.sp 1g
lop1n x1p xi1.sn 1g
lop2p x2n xi2.sp 1g
lop2n x2p xi2.sn 1g

* probe sources of every loop, written by the runner

.control
op
ac dec 20 1k 1g
* wrdata of the probed loop, written by the runner
.endc
.end
