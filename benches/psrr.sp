nosdmtrim first integrator supply rejection
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.lib cornerMOShv.lib mos_tt_mismatch

.param code=15

* supplies and references
vdda vdda 0 dc {vdd} ac 0
* ideal references, the fixture of a block bench
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ibias vdda ibias 5u
xbias vdda 0 ibias vrefp vrefn vcm vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 bias

* input at the common mode through its source resistance
vinp inps 0 dc 1.65 ac 0
vinn inns 0 dc 1.65 ac 0 180
rinp inps inp 1k
rinn inns inn 1k

* code 15
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0

xdut vdda 0 inp inn dacp dacn x1p x1n vcm vbp1 vbpc1 vbnc1 vbn1 t0 t1 t2 t3 t4 integ1
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f

* second integrator as the load, its dac pins at the common mode
vmid mid 0 1.65
xload vdda 0 x1p x1n mid mid mid mid x2p x2n vcm vbp2 vbpc2 vbnc2 vbn2 t0 t1 t2 t3 t4 integ2
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f

* bench dc servo into the dac pins
* proportional-integral: crossing near 0.5 Hz with its zero at 0.1 Hz, so nothing above 5 Hz sees it
gservo 0 servo x1p x1n 1u
rservo servo servoz 12.57
cservo servoz 0 0.127
edacp dacp mid servo 0 0.5
edacn dacn mid servo 0 -0.5

.control
op
let offset_mv = 1000 * (v(dacp) - v(dacn))
let x1_cm_v = (v(x1p) + v(x1n)) / 2
let x1_diff_mv = 1000 * (v(x1p) - v(x1n))
print offset_mv x1_cm_v x1_diff_mv
* a servo that railed leaves integ1 in triode, where the ac result means nothing
if abs(offset_mv) > 100 | abs(x1_cm_v - 1.65) > 0.2 | abs(x1_diff_mv) > 20
  echo error: the dc servo did not settle integ1 at its operating point
  quit 1
end

alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
ac dec 10 1 1k
let input_gain = mag((v(x1p) - v(x1n)) / (v(inp) - v(inn)))

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdda[acmag] = 1
ac dec 10 1 1k
let supply_gain = mag((v(x1p) - v(x1n)) / v(vdda))
let rejection = db(ac1.input_gain / supply_gain)
let psrr_db = vecmin(rejection)
print psrr_db
.endc
.end
