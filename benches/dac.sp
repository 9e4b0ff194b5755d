nosdmtrim dac edge delays, levels and reference charge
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
* ideal references, the fixture of a block bench
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 1.65

* retimer stand-in
vqr qrs 0 pulse(0 {vdd} 100n 1n 1n 499n 1u)
vqrb qrbs 0 pulse({vdd} 0 100n 1n 1n 499n 1u)
rqr qrs qr 1k
rqrb qrbs qrb 1k

xdut vdda 0 vrefp vrefn qr qrb dac1p dac1n dac2p dac2n dac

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

.option method=gear reltol=1e-4
.csparam refhi={vrefp} reflo={vrefn} supply={vdd}

.control
set num_threads=1
set noaskquit

op
strcmp opstate $curplot const
if $opstate = 0
  echo error: operating point did not converge
  quit 1
end

save i(vqr) v(qr) v(qrb) v(dac1p) v(dac1n) v(dac2p) v(dac2n) v(sum2p) v(sum2n) i(vrp) i(vrn) i(vdda)
tran 1p 2.0u 0 0.05n

* every meas result starts as a sentinel so that a failed meas shows up
let none = -999
foreach m tcr tcf t1pr t1nf t2pr t2nf t1pf t1nr t2pf t2nr v1plo v1nhi v2plo v2nhi v1phi v1nlo v2phi v2nlo ip0 in0 qpr qnr ip1 in1 qpf qnf vckpf vcknf vckp5 vckn5 tsetp tsetn idda qqr
  let $m = none
end

* qr/qrb crossings
let mid = (refhi + reflo)/2
meas tran tcr when v(qr)=v(qrb) rise=2
meas tran tcf when v(qr)=v(qrb) fall=2
let tdr = tcr - 10n
let tdf = tcf - 10n

* output edges
meas tran t1pr when v(dac1p)=$&mid rise=1 td=$&tdr
meas tran t1nf when v(dac1n)=$&mid fall=1 td=$&tdr
meas tran t2pr when v(dac2p)=$&mid rise=1 td=$&tdr
meas tran t2nf when v(dac2n)=$&mid fall=1 td=$&tdr
meas tran t1pf when v(dac1p)=$&mid fall=1 td=$&tdf
meas tran t1nr when v(dac1n)=$&mid rise=1 td=$&tdf
meas tran t2pf when v(dac2p)=$&mid fall=1 td=$&tdf
meas tran t2nr when v(dac2n)=$&mid rise=1 td=$&tdf

* static levels
let tlo = tcr - 5n
let thi = tcf - 5n
meas tran v1plo find v(dac1p) at=$&tlo
meas tran v1nhi find v(dac1n) at=$&tlo
meas tran v2plo find v(dac2p) at=$&tlo
meas tran v2nhi find v(dac2n) at=$&tlo
meas tran v1phi find v(dac1p) at=$&thi
meas tran v1nlo find v(dac1n) at=$&thi
meas tran v2phi find v(dac2p) at=$&thi
meas tran v2nlo find v(dac2n) at=$&thi

* reference charge, static current removed
let ta = tcr - 52n
let tb = tcr - 2n
let tc = tcr + 48n
meas tran ip0 avg i(vrp) from=$&ta to=$&tb
meas tran in0 avg i(vrn) from=$&ta to=$&tb
meas tran qpr integ i(vrp) from=$&tb to=$&tc
meas tran qnr integ i(vrn) from=$&tb to=$&tc
let ta = tcf - 52n
let tb = tcf - 2n
let tc = tcf + 48n
meas tran ip1 avg i(vrp) from=$&ta to=$&tb
meas tran in1 avg i(vrn) from=$&ta to=$&tb
meas tran qpf integ i(vrp) from=$&tb to=$&tc
meas tran qnf integ i(vrn) from=$&tb to=$&tc

* c_k settling after the rising qr edge
let vckp = v(dac2p) - v(sum2p)
let vckn = v(dac2n) - v(sum2n)
let tend = tcf - 5n
let t5 = tcr + 5n
meas tran vckpf find vckp at=$&tend
meas tran vcknf find vckn at=$&tend
meas tran vckp5 find vckp at=$&t5
meas tran vckn5 find vckn at=$&t5
let errp = abs(vckp - vckpf)
let errn = abs(vckn - vcknf)
meas tran tsetp when errp=1m fall=1 td=$&tcr
meas tran tsetn when errn=1m fall=1 td=$&tcr

* load on qr, miller included
let ta = tcr - 2n
let tb = tcr + 5n
meas tran qqr integ i(vqr) from=$&ta to=$&tb

* vdda current over one period
let ta = tcr - 100n
let tb = tcr + 900n
meas tran idda avg i(vdda) from=$&ta to=$&tb

let failed = 0
foreach m tcr tcf t1pr t1nf t2pr t2nf t1pf t1nr t2pf t2nr v1plo v1nhi v2plo v2nhi v1phi v1nlo v2phi v2nlo ip0 in0 qpr qnr ip1 in1 qpf qnf vckpf vcknf vckp5 vckn5 tsetp tsetn idda qqr
  if $m = none
    echo error: meas $m failed
    let failed = 1
  end
end

* figures
let d1pr = (t1pr - tcr)*1e9
let d1nf = (t1nf - tcr)*1e9
let d1pf = (t1pf - tcf)*1e9
let d1nr = (t1nr - tcf)*1e9
let d2pr = (t2pr - tcr)*1e9
let d2nf = (t2nf - tcr)*1e9
let d2pf = (t2pf - tcf)*1e9
let d2nr = (t2nr - tcf)*1e9
let hi = d1pr
let lo = d1pr
foreach d d1nf d1pf d1nr
  let hi = (hi + $d + abs(hi - $d))/2
  let lo = (lo + $d - abs(lo - $d))/2
end
let skew1 = (hi - lo)*1e3
let hi = d2pr
let lo = d2pr
foreach d d2nf d2pf d2nr
  let hi = (hi + $d + abs(hi - $d))/2
  let lo = (lo + $d - abs(lo - $d))/2
end
let skew2 = (hi - lo)*1e3

let e1plo = (v1plo - reflo)*1e3
let e1nhi = (v1nhi - refhi)*1e3
let e2plo = (v2plo - reflo)*1e3
let e2nhi = (v2nhi - refhi)*1e3
let e1phi = (v1phi - refhi)*1e3
let e1nlo = (v1nlo - reflo)*1e3
let e2phi = (v2phi - refhi)*1e3
let e2nlo = (v2nlo - reflo)*1e3
let levmax = 0
foreach e e1plo e1nhi e2plo e2nhi e1phi e1nlo e2phi e2nlo
  let levmax = (levmax + abs($e) + abs(levmax - abs($e)))/2
end

let qp_rise = -(qpr - ip0*50n)*1e12
let qn_rise = (qnr - in0*50n)*1e12
let qp_fall = -(qpf - ip1*50n)*1e12
let qn_fall = (qnf - in1*50n)*1e12

let settle_p = (tsetp - tcr)*1e9
let settle_n = (tsetn - tcr)*1e9
let resid_p = abs(vckp5 - vckpf)*1e3
let resid_n = abs(vckn5 - vcknf)*1e3

let cqr_ff = -qqr/supply*1e15
let idda_ua = -idda*1e6
let irefp_ua = -ip0*1e6

echo
echo "edge delays from the qr/qrb crossing (ns)"
print d1pr d1nf d1pf d1nr
print d2pr d2nf d2pf d2nr
echo "worst difference (ps)"
print skew1 skew2
echo "static level error (mV)"
print e1phi e1plo e1nhi e1nlo
print e2phi e2plo e2nhi e2nlo
print levmax
echo "reference charge per transition (pC), vrefp delivered and vrefn absorbed, qr rising then falling"
print qp_rise qn_rise qp_fall qn_fall
echo "c_k settling to 1 mV (ns after the crossing) and residual 5 ns after the crossing (mV)"
print settle_p settle_n resid_p resid_n
echo "vdda current at 1 MHz toggling and vrefp static current (uA)"
print idda_ua irefp_ua
echo "effective load on qr (fF)"
print cqr_ff
if failed = 1
  quit 1
end
.endc
.end
