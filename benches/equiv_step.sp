nosdmtrim model equivalence, first transient steps from the operating point
.include header.inc
.option reltol=1e-11 abstol=1e-16 vntol=1e-12

* gates held high through large resistors and a resistor chain off the rails, so that a wrong initial
* charge shows as a step at the first time point
vdda vdda 0 {vdd}
rgn vdda gn 1meg
xn dn gn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=2.6p ad=1.9p ps=12.6u pd=6.9u
rdn vdda dn 10k
rgp gp 0 1meg
xp dp gp vdda vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=5.2p ad=3.8p ps=24.6u pd=12.9u
rdp dp 0 10k
rsource vdda top 1meg
xr1 top mid vdda rppd w=0.5u l=246u b=0
xr2 mid 0 0 rppd w=0.5u l=246u b=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
tran 0.01n 2n
wrdata step_tran v(gn) v(dn) v(gp) v(dp) v(top) v(mid)
.endc
.end
