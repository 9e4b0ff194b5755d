nosdmtrim comparator input offset by a slow ramp
.include ../cells/comparator.spice
.include ../cells/retimer.spice

* differential input, one step for each clock rise from 0.5 us on
.param start=-40m
.param step=2m
.param steps=40

vdda vdda 0 {vdd}

vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clks clk 1k

* integrator 2 stand-in
vinp inps 0 pwl(0 {1.65 + start/2} 0.5u {1.65 + start/2} {0.5u + steps*1u} {1.65 + (start + steps*step)/2})
vinn inns 0 pwl(0 {1.65 - start/2} 0.5u {1.65 - start/2} {0.5u + steps*1u} {1.65 - (start + steps*step)/2})
rinp inps inp 20k
rinn inns inn 20k
cinp inp 0 1p
cinn inn 0 1p

xcmp vdda 0 clk inp inn q qb comparator
xret vdda 0 clk q qr qrb retimer
cqr qr 0 60f
cqrb qrb 0 60f

.ic v(q)=0 v(qb)={vdd}
.csparam supply={vdd} coarse_start={start} coarse_step={step} coarse_steps={steps}

.control
set noaskquit
let half = supply/2
let fine_step = 0.1m
let fine_steps = 30
save v(q)

* coarse ramp
* 5 ns steps, because 9 of 20 samples at ff_hot stopped on timestep too small at a clock edge with 20 ns
let stop = 0.5u + coarse_steps*1u
tran 1n $&stop 0 5n
let rise_coarse = 0
meas tran rise_coarse when v(q)=$&half rise=1 td=0.4u
let edge = floor((rise_coarse - 0.5u)/1u)
if edge < 1
  echo error: the offset lies outside the coarse ramp
  quit 1
end

* The fine ramp covers the coarse step that held the first 1, with half a millivolt each side.
let fine_start = coarse_start + (edge - 1)*coarse_step - 0.5m
alterparam start = $&fine_start
alterparam step = $&fine_step
alterparam steps = $&fine_steps
reset
let stop = 0.5u + fine_steps*1u
tran 1n $&stop 0 5n
let rise_fine = 0
meas tran rise_fine when v(q)=$&half rise=1 td=0.4u
let edge = floor((rise_fine - 0.5u)/1u)
if edge < 1
  echo error: the offset lies outside the fine ramp
  quit 1
end
let offset_mv = 1e3*(tran1.fine_start + (edge - 0.5)*fine_step)
print offset_mv
.endc
.end
