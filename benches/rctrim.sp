nosdmtrim integrator path transfers at 100 kHz
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/bias.spice

vdda vdda 0 {vdd}
* ideal references, the fixture of a block bench
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ibias vdda ibias 5u

* every path driven differentially, its ac magnitude set by the runner
vinp in1p 0 dc 1.65 ac 0
vinn in1n 0 dc 1.65 ac 0 180
vd1p d1p 0 dc 1.65 ac 0
vd1n d1n 0 dc 1.65 ac 0 180
vd2p d2p 0 dc 1.65 ac 0
vd2n d2n 0 dc 1.65 ac 0 180
vk2p k2p 0 dc 1.65 ac 0
vk2n k2n 0 dc 1.65 ac 0 180

* trim pins, set by the runner for each code
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

xbias vdda 0 ibias vrefp vrefn vcm vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 bias
xi1 vdda 0 in1p in1n d1p d1n x1p x1n vcm vbp1 vbpc1 vbnc1 vbn1 t0 t1 t2 t3 t4 integ1
xi2 vdda 0 x1p x1n d2p d2n k2p k2n x2p x2n vcm vbp2 vbpc2 vbnc2 vbn2 t0 t1 t2 t3 t4 integ2
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f

* the integrators are open at dc, so these inductors close them for the operating point alone
lop1p x1n xi1.sp 1g
lop1n x1p xi1.sn 1g
lop2p x2n xi2.sp 1g
lop2n x2p xi2.sn 1g

.control
* the runner writes one ac run for each code and drive here
.endc
.end
