.subckt leveldown vdda vddd vssa in out

* vdda input stage
xinv_n mid in vssa vssa sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on qr
xinv_p mid in vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on qr

* vddd output stage
xout_n out mid vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ flip-flop input and 20 ff wire
xout_p out mid vddd vddd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ weak pmos at 1.08 v gate drive

* wire loads
cw_mid mid vssa 5f

.ends leveldown
