.subckt levelup vdda vddd vssa in out

* input inverter on vddd
xinv_n in_b in vssa vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fall path delay, balances rise
xinv_p in_b in vddd vddd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ weak pmos at 1.08 v gate drive

* cross-coupled shifter
xpull_set shift_b in vssa vssa sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ beats xload_set at ss_cold
xpull_reset shift in_b vssa vssa sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ beats xload_reset at ss_cold
xload_set shift_b shift vdda vdda sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, long channel
xload_reset shift shift_b vdda vdda sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, long channel

* output buffer
xbuf1_n mid shift vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on shift
xbuf1_p mid shift vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on shift
xbuf2_n out mid vssa vssa sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ about 70 ff of clock load
xbuf2_p out mid vdda vdda sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ about 70 ff of clock load

* wire loads
cw_in_b in_b vssa 5f
cw_shift shift vssa 5f
cw_shift_b shift_b vssa 5f
cw_mid mid vssa 5f

.ends levelup
