nosdmtrim model equivalence, hv mos dc sweeps
.include header.inc
.option reltol=1e-11 abstol=1e-16 vntol=1e-12

* each device on its own sources, so every terminal voltage is set exactly
vdn dn 0 {vdd/2}
vgn gn 0 {vdd/2}
vbn bn 0 0
xn dn gn 0 bn sg13_hv_nmos w=10u l=0.5u ng=2 as=2.6p ad=1.9p ps=12.6u pd=6.9u

vdp dp 0 {vdd/2}
vgp gp 0 {vdd/2}
vbp bp 0 {vdd}
vsp sp 0 {vdd}
xp dp gp sp bp sg13_hv_pmos w=20u l=0.5u ng=2 as=5.2p ad=3.8p ps=24.6u pd=12.9u

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
let top = @vsp[dc]
let half = top / 2

* body bias of both signs: reverse by 1 V, forward by 0.3 V
compose bodies values -1 0.3
foreach side 0 1
  let body = bodies[$side]
  alter vbn dc = body
  alter vbp dc = top - body
  alter vdn dc = half
  alter vdp dc = half
  dc vgn 0 $&top 0.05
  let id = -i(vdn)
  let ib = -i(vbn)
  wrdata mos_n_vgs_$side id ib
  dc vgp 0 $&top 0.05
  let id = -i(vdp)
  let ib = -i(vbp)
  wrdata mos_p_vgs_$side id ib
  alter vgn dc = half
  alter vgp dc = half
  dc vdn 0 $&top 0.05
  let id = -i(vdn)
  let ib = -i(vbn)
  wrdata mos_n_vds_$side id ib
  dc vdp 0 $&top 0.05
  let id = -i(vdp)
  let ib = -i(vbp)
  wrdata mos_p_vds_$side id ib
end
.endc
.end
