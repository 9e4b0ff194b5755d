nosdmtrim model equivalence, rppd dc sweeps
.include header.inc
.option reltol=1e-11 abstol=1e-16 vntol=1e-12

vdda vdda 0 {vdd}

* a bias-string segment and a short segment, each on its own sources
va a 0 0
vb b 0 0
vbody body 0 0
xlong a b body rppd w=0.5u l=246u b=0
vc c 0 0
vd d 0 0
xshort c d body rppd w=1u l=10u b=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
let top = @vdda[dc]

* body at either rail, the far end at either rail
compose bodies values 0 1
foreach side 0 1
  let level = top * bodies[$side]
  alter vbody dc = level
  foreach end 0 1
    let far = top * bodies[$end]
    alter vb dc = far
    alter vd dc = far
    dc va 0 $&top 0.05
    let current = -i(va)
    let body_current = -i(vbody)
    wrdata rppd_long_$side$end current body_current
    dc vc 0 $&top 0.05
    let current = -i(vc)
    let body_current = -i(vbody)
    wrdata rppd_short_$side$end current body_current
  end
end
.endc
.end
