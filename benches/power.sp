nosdmtrim power, modulator running
.include ../cells/sdm.spice

.param xin=0
.param code=15

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_buffer 0 {vrefp}
vrefn refn_buffer 0 {vrefn}
ibias vdda ibias 5u

* references through the chip's reference buffer: 1 kohm of output resistance, 20 pF at each pin,
* and a zero-volt source at each pin for the current that the macro draws
.param rref=1k
.param cref=20p
rrefp refp_buffer refp_decoupled {rref}
crefp refp_decoupled 0 {cref}
vrefp_pin refp_decoupled vrefp 0
rrefn refn_buffer refn_decoupled {rref}
crefn refn_decoupled 0 {cref}
vrefn_pin refn_decoupled vrefn 0
.include sdm_drive.inc

.include zero_state.inc

* 8 cycles to settle from the operating point, four times the worst start-up from a supply ramp,
* then 16 whole cycles averaged, which gave the power of 80 within 6 nW at tt
.tran 250n 24.5u 0 5n

.control
save i(vdda) i(vrefp) i(vrefn) i(vddd) v(vdda) v(refp_buffer) v(refn_buffer) v(vddd)
save i(vrefp_pin) i(vrefn_pin) v(xdut.qr)
run
let vdda_draw = -v(vdda) * i(vdda)
let vrefp_draw = -v(refp_buffer) * i(vrefp)
let vrefn_draw = -v(refn_buffer) * i(vrefn)
let vddd_draw = -v(vddd) * i(vddd)
meas tran vdda_power avg vdda_draw from=8.5u to=24.5u
meas tran vrefp_power avg vrefp_draw from=8.5u to=24.5u
meas tran vrefn_power avg vrefn_draw from=8.5u to=24.5u
meas tran vddd_power avg vddd_draw from=8.5u to=24.5u
meas tran vdda_level avg v(vdda) from=8.5u to=24.5u
let power_mw = 1000 * (vdda_power + vrefp_power + vrefn_power + vddd_power)
let vdda_ua = 1e6 * vdda_power / vdda_level
let references_uw = 1e6 * (vrefp_power + vrefn_power)
let vddd_uw = 1e6 * vddd_power
print power_mw vdda_ua references_uw vddd_uw
let vrefp_buffer = -i(vrefp)
let vrefn_buffer = -i(vrefn)
wrdata references.txt i(vrefp_pin) i(vrefn_pin) v(xdut.qr) vrefp_buffer vrefn_buffer
.endc
.end
