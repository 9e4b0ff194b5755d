nosdmtrim levelup rise and fall delays into the clock load
.include ../cells/levelup.spice
.include ../cells/comparator.spice
.include ../cells/retimer.spice

* separate supplies so that the shifter's own current stands apart
vdda_up vdda_up 0 {vdd}
vddd_up vddd_up 0 {vddd}
vdda_load vdda_load 0 {vdd}

* vddd clock, rising at 0.5, 1.5 and 2.5 us
vin ins 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rin ins in 1k

xup vdda_up vddd_up 0 in clk levelup

* clock load: comparator, retimer and a long wire
cw_clk clk 0 20f
xcmp vdda_load 0 clk inp inn q qb comparator
vinp inps 0 1.651
vinn inns 0 1.649
rinp inps inp 20k
rinn inns inn 20k
xret vdda_load 0 clk q qr qrb retimer
cqr qr 0 60f
cqrb qrb 0 60f

.control
save v(in) v(clk) i(vdda_up) i(vddd_up) v(vdda_up) v(vddd_up)
tran 20p 3u
meas tran vdda_level avg v(vdda_up) from=1u to=2u
meas tran vddd_level avg v(vddd_up) from=1u to=2u
let half_a = vdda_level / 2
let half_d = vddd_level / 2
meas tran in_up when v(in)=half_d rise=2
meas tran in_down when v(in)=half_d fall=2
meas tran clk_up when v(clk)=half_a rise=2
meas tran clk_down when v(clk)=half_a fall=2
meas tran vdda_current avg i(vdda_up) from=1u to=2u
let rise_ns = 1e9 * (clk_up - in_up)
let fall_ns = 1e9 * (clk_down - in_down)
let rise_minus_fall_ns = rise_ns - fall_ns
let vdda_ua = -1e6 * vdda_current
print rise_ns fall_ns rise_minus_fall_ns vdda_ua
.endc
.end
