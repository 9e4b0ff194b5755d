nosdmtrim comparator resolution time
.include ../cells/comparator.spice
.include ../cells/retimer.spice

.param vmid=1.65
.param dv=1m

vdda vdda 0 {vdd}

* clock rises at 0.5, 1.5 and 2.5 us
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clks clk 1k

* integrator 2 stand-in, its sign flips while clk is low
vinp inps 0 pwl(0 {vmid-dv/2} 1.2u {vmid-dv/2} 1.21u {vmid+dv/2} 2.2u {vmid+dv/2} 2.21u {vmid-dv/2})
vinn inns 0 pwl(0 {vmid+dv/2} 1.2u {vmid+dv/2} 1.21u {vmid-dv/2} 2.2u {vmid-dv/2} 2.21u {vmid+dv/2})
rinp inps inp 20k
rinn inns inn 20k
cinp inp 0 1p
cinn inn 0 1p

xcmp vdda 0 clk inp inn q qb comparator
xret vdda 0 clk q qr qrb retimer
cqr qr 0 60f
cqrb qrb 0 60f

.control
save v(clk) v(q) v(inp) v(inn)
tran 50p 3u
meas tran clk_up_1mv when v(clk)=1.65 rise=2
meas tran clk_down_1mv when v(clk)=1.65 rise=3
meas tran q_up_1mv when v(q)=1.65 rise=1 td=1.3u
meas tran q_down_1mv when v(q)=1.65 fall=1 td=2.3u
let resolution_1mv_ns = 1e9 * max(q_up_1mv - clk_up_1mv, q_down_1mv - clk_down_1mv)
meas tran kick_p_max max v(inp) from=1.45u to=2.15u
meas tran kick_p_min min v(inp) from=1.45u to=2.15u
meas tran kick_n_max max v(inn) from=1.45u to=2.15u
meas tran kick_n_min min v(inn) from=1.45u to=2.15u
let kickback_mv = 1e3 * max(kick_p_max - kick_p_min, kick_n_max - kick_n_min)

alterparam dv=10u
reset
tran 50p 3u
meas tran clk_up_10uv when v(clk)=1.65 rise=2
meas tran clk_down_10uv when v(clk)=1.65 rise=3
meas tran q_up_10uv when v(q)=1.65 rise=1 td=1.3u
meas tran q_down_10uv when v(q)=1.65 fall=1 td=2.3u
let resolution_10uv_ns = 1e9 * max(q_up_10uv - clk_up_10uv, q_down_10uv - clk_down_10uv)
let resolution_1mv_ns = tran1.resolution_1mv_ns
let kickback_mv = tran1.kickback_mv
print resolution_1mv_ns resolution_10uv_ns kickback_mv
.endc
.end
