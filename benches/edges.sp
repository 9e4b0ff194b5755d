nosdmtrim dac edge delays through the clock shifter, comparator and retimer
.include ../cells/clockgate.spice
.include ../cells/levelup.spice
.include ../cells/leveldown.spice
.include ../cells/comparator.spice
.include ../cells/retimer.spice
.include ../cells/dac.spice

.subckt rsegments a b bn l=60u
xs1 a n1 bn rppd w=0.5u l={l} b=0
xs2 n1 n2 bn rppd w=0.5u l={l} b=0
xs3 n2 n3 bn rppd w=0.5u l={l} b=0
xs4 n3 n4 bn rppd w=0.5u l={l} b=0
xs5 n4 n5 bn rppd w=0.5u l={l} b=0
xs6 n5 n6 bn rppd w=0.5u l={l} b=0
xs7 n6 n7 bn rppd w=0.5u l={l} b=0
xs8 n7 b bn rppd w=0.5u l={l} b=0
.ends rsegments

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* ideal references, the fixture of a block bench
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 1.65

* core-level clock, rising at 0.1, 1.1 and 2.1 us
vclk clks 0 pulse(0 {vddd} 0.1u 1n 1n 499n 1u)
rclk clks clkd 1k
xgate vddd 0 clkd 0 clkg clockgate
cw_clkg clkg 0 5f
xlclk vdda vddd 0 clkg clk levelup
cw_clk clk 0 20f

* integrator 2 stand-in whose sign flips every cycle, so the bit alternates
vinp inps 0 pulse({1.65 + 10m} {1.65 - 10m} 0.6u 1n 1n 999n 2u)
vinn inns 0 pulse({1.65 - 10m} {1.65 + 10m} 0.6u 1n 1n 999n 2u)
rinp inps inp 20k
rinn inns inn 20k
cinp inp 0 1p
cinn inn 0 1p

xcmp vdda 0 clk inp inn q qb comparator
xret vdda 0 clk q qr qrb retimer
xdac vdda 0 vrefp vrefn qr qrb dac1p dac1n dac2p dac2n dac
xlbs vdda vddd 0 qr bs leveldown
cw_q q 0 5f
cw_qb qb 0 5f
cw_qr qr 0 20f
cw_qrb qrb 0 20f
cw_bs bs 0 20f

* output wire
cw_dac1p dac1p 0 20f
cw_dac1n dac1n 0 20f
cw_dac2p dac2p 0 20f
cw_dac2n dac2n 0 20f

* integrator 1 input, 500 kohm in 8 segments
xr1p dac1p sum1p 0 rsegments l=121.4u
xr1n dac1n sum1n 0 rsegments l=121.4u
rv1p sum1p vcm 1k
rv1n sum1n vcm 1k

* integrator 2 bridged t, 250 kohm arms, and c_k
xa2p dac2p mid2p 0 rsegments l=60.5u
xb2p mid2p sum2p 0 rsegments l=60.5u
xa2n dac2n mid2n 0 rsegments l=60.5u
xb2n mid2n sum2n 0 rsegments l=60.5u
xm2 mid2p mid2n 0 rsegments l=60.5u
xck2p dac2p sum2p cap_cmim w=17.07u l=17.07u
xck2n dac2n sum2n cap_cmim w=17.07u l=17.07u
rv2p sum2p vcm 1k
rv2n sum2n vcm 1k

.ic v(q)=0 v(qb)={vdd} v(qr)=0 v(qrb)={vdd}
.ic v(xret.master_in)=0 v(xret.master_out)={vdd} v(xret.master_fb)=0 v(xret.slave)=0 v(xret.slave_b)={vdd}
.csparam supply={vdd} core={vddd} refhi={vrefp} reflo={vrefn}

.control
set noaskquit

op
strcmp opstate $curplot const
if $opstate = 0
  echo error: operating point did not converge
  quit 1
end

save v(clkd) v(qr) v(dac1p) v(dac1n) v(dac2p) v(dac2n) v(bs)
* step limits of 10, 50 and 200 ps gave the same differences within 1 ps at tt
tran 10p 2.75u 0 100p

let none = -999
foreach m t01 t10 p1r n1f p2r n2f p1f n1r p2f n2r bsr bsf
  let $m = none
end

* the retimer takes a 0 at 1.6 us and a 1 at 2.6 us
let half_d = core/2
let mid = (refhi + reflo)/2
meas tran t01 when v(clkd)=$&half_d fall=3
meas tran t10 when v(clkd)=$&half_d fall=2
let from01 = t01 - 1n
let from10 = t10 - 1n
meas tran p1r when v(dac1p)=$&mid rise=1 td=$&from01
meas tran n1f when v(dac1n)=$&mid fall=1 td=$&from01
meas tran p2r when v(dac2p)=$&mid rise=1 td=$&from01
meas tran n2f when v(dac2n)=$&mid fall=1 td=$&from01
meas tran p1f when v(dac1p)=$&mid fall=1 td=$&from10
meas tran n1r when v(dac1n)=$&mid rise=1 td=$&from10
meas tran p2f when v(dac2p)=$&mid fall=1 td=$&from10
meas tran n2r when v(dac2n)=$&mid rise=1 td=$&from10
let half_bs = core/2
meas tran bsr when v(bs)=$&half_bs rise=1 td=$&from01
meas tran bsf when v(bs)=$&half_bs fall=1 td=$&from10

let failed = 0
foreach m t01 t10 p1r n1f p2r n2f p1f n1r p2f n2r bsr bsf
  if $m = none
    echo error: meas $m failed
    let failed = 1
  end
end
if failed = 1
  quit 1
end

* delay of each output after the clock pin falls, 0-to-1 bit then 1-to-0 bit
let d1p01 = p1r - t01
let d1n01 = n1f - t01
let d2p01 = p2r - t01
let d2n01 = n2f - t01
let d1p10 = p1f - t10
let d1n10 = n1r - t10
let d2p10 = p2f - t10
let d2n10 = n2r - t10

let dac1p_skew_ps = (d1p01 - d1p10)*1e12
let dac1n_skew_ps = (d1n01 - d1n10)*1e12
let dac2p_skew_ps = (d2p01 - d2p10)*1e12
let dac2n_skew_ps = (d2n01 - d2n10)*1e12
let dac1_differential_skew_ps = (dac1p_skew_ps + dac1n_skew_ps)/2
let dac2_differential_skew_ps = (dac2p_skew_ps + dac2n_skew_ps)/2
compose skews values abs(dac1p_skew_ps) abs(dac1n_skew_ps) abs(dac2p_skew_ps) abs(dac2n_skew_ps)
let skew_ps = vecmax(skews)

compose delays values d1p01 d1n01 d2p01 d2n01 d1p10 d1n10 d2p10 d2n10
let clk_to_dac_ns = mean(delays)*1e9
let bs_rise_ns = (bsr - t01)*1e9
let bs_fall_ns = (bsf - t10)*1e9
let clk_to_bs_ns = max(bs_rise_ns, bs_fall_ns)

print dac1p_skew_ps dac1n_skew_ps dac2p_skew_ps dac2n_skew_ps
print dac1_differential_skew_ps dac2_differential_skew_ps
print clk_to_dac_ns bs_rise_ns bs_fall_ns clk_to_bs_ns
print skew_ps
.endc
.end
