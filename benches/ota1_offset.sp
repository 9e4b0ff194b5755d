nosdmtrim ota1 input offset in its integrator
.include ../cells/integ1.spice
.include ../cells/integ2.spice

.param code=15

* supplies and references
vdda vdda 0 {vdd}
* ideal references, the fixture of a block bench
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ibias vdda ibias 5u
xbias vdda 0 ibias vrefp vrefn vcm vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 bias

* input at the common mode through its source resistance
* The dac pins close the integrator at dc as an inverting stage of gain -1, so x1p - x1n is
* twice the offset. Servo benches left 3 of 20 operating points unsolved at ss_cold or railed one at tt.
vinp inps 0 1.65
vinn inns 0 1.65
rinp inps inp 1k
rinn inns inn 1k

* code 15
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0

xdut vdda 0 inp inn x1p x1n x1p x1n vcm vbp1 vbpc1 vbnc1 vbn1 t0 t1 t2 t3 t4 integ1
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f

* second integrator as the load, its dac pins at the common mode
vmid mid 0 1.65
xload vdda 0 x1p x1n mid mid mid mid x2p x2n vcm vbp2 vbpc2 vbnc2 vbn2 t0 t1 t2 t3 t4 integ2

.control
set noaskquit
op
strcmp opstate $curplot const
if $opstate = 0
  echo error: operating point did not converge
  quit 1
end
let ota1_offset_mv = 1e3*(v(xdut.sp) - v(xdut.sn))
let x1_diff_mv = 1e3*(v(x1p) - v(x1n))
let x1_cm_v = (v(x1p) + v(x1n))/2
print ota1_offset_mv x1_diff_mv x1_cm_v
.endc
.end
