nosdmtrim model equivalence, first integrator ac
.include header.inc
.include cells.spice

* default tolerances: tighter ones (reltol 1e-6 and below) find no operating point from a cold start,
* nor from nodesets at the default solution

* supplies and references
vdda vdda 0 dc {vdd} ac 0
* ideal references, the fixture of a block bench
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ibias vdda ibias 5u
xbias vdda 0 ibias vrefp vrefn vcm vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 bias

* input at the common mode through its source resistance
vinp inps 0 dc 1.65 ac 0.5
vinn inns 0 dc 1.65 ac 0.5 180
rinp inps inp 1k
rinn inns inn 1k

* code 14
vt0 t0 0 0
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0

xdut vdda 0 inp inn dacp dacn x1p x1n vcm vbp1 vbpc1 vbnc1 vbn1 t0 t1 t2 t3 t4 integ1

* second integrator as the load, its dac pins at the common mode
vmid mid 0 1.65
xload vdda 0 x1p x1n mid mid mid mid x2p x2n vcm vbp2 vbpc2 vbnc2 vbn2 t0 t1 t2 t3 t4 integ2

* resistive feedback into the dac pins holds the operating point, so integ1 acts as a lossy integrator
edacp dacp mid x1p x1n 1
edacn dacn mid x1p x1n -1

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
op
let x1_diff = v(x1p) - v(x1n)
let x1_cm = (v(x1p) + v(x1n)) / 2
let offset = v(dacp) - v(dacn)
let sum_cm = (v(xdut.sp) + v(xdut.sn)) / 2
let supply_current = -i(vdda)
wrdata integ1_op x1_diff x1_cm offset sum_cm supply_current

ac dec 20 1 100meg
let input_re = real(v(x1p) - v(x1n))
let input_im = imag(v(x1p) - v(x1n))
wrdata integ1_ac_input input_re input_im

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdda[acmag] = 1
ac dec 20 1 100meg
let supply_re = real(v(x1p) - v(x1n))
let supply_im = imag(v(x1p) - v(x1n))
let common_re = real(v(x1p) + v(x1n))
let common_im = imag(v(x1p) + v(x1n))
wrdata integ1_ac_supply supply_re supply_im common_re common_im
.endc
.end
