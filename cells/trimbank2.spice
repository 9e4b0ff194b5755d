.subckt trimbank2 sum out trim0 trim1 trim2 trim3 trim4 clear0 clear1 clear2 clear3 clear4 vdda vssa

* fixed 2.8 pF
* Every unit has its top plate (PLUS) on sum. The kit model holds no plate
* parasitic, so the bottom-plate load from extraction will land on out and on
* the free plates, which sit on sum while their bit is clear.
xfix01 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix02 sum out cap_cmim w=7.25u l=7.25u
xfix03 sum out cap_cmim w=7.25u l=7.25u
xfix04 sum out cap_cmim w=7.25u l=7.25u
xfix05 sum out cap_cmim w=7.25u l=7.25u
xfix06 sum out cap_cmim w=7.25u l=7.25u
xfix07 sum out cap_cmim w=7.25u l=7.25u
xfix08 sum out cap_cmim w=7.25u l=7.25u
xfix09 sum out cap_cmim w=7.25u l=7.25u
xfix10 sum out cap_cmim w=7.25u l=7.25u
xfix11 sum out cap_cmim w=7.25u l=7.25u
xfix12 sum out cap_cmim w=7.25u l=7.25u
xfix13 sum out cap_cmim w=7.25u l=7.25u
xfix14 sum out cap_cmim w=7.25u l=7.25u
xfix15 sum out cap_cmim w=7.25u l=7.25u
xfix16 sum out cap_cmim w=7.25u l=7.25u
xfix17 sum out cap_cmim w=7.25u l=7.25u
xfix18 sum out cap_cmim w=7.25u l=7.25u
xfix19 sum out cap_cmim w=7.25u l=7.25u
xfix20 sum out cap_cmim w=7.25u l=7.25u
xfix21 sum out cap_cmim w=7.25u l=7.25u
xfix22 sum out cap_cmim w=7.25u l=7.25u
xfix23 sum out cap_cmim w=7.25u l=7.25u
xfix24 sum out cap_cmim w=7.25u l=7.25u
xfix25 sum out cap_cmim w=7.25u l=7.25u
xfix26 sum out cap_cmim w=7.25u l=7.25u
xfix27 sum out cap_cmim w=7.25u l=7.25u
xfix28 sum out cap_cmim w=7.25u l=7.25u
xfix29 sum out cap_cmim w=7.25u l=7.25u
xfix30 sum out cap_cmim w=7.25u l=7.25u
xfix31 sum out cap_cmim w=7.25u l=7.25u
xfix32 sum out cap_cmim w=7.25u l=7.25u
xfix33 sum out cap_cmim w=7.25u l=7.25u
xfix34 sum out cap_cmim w=7.25u l=7.25u
xfix35 sum out cap_cmim w=7.25u l=7.25u
xfixw sum out cap_cmim w=7u l=7u $ stands for the fixed wiring share that integ1 carries as drawn

* bit 0
xcap0_01 sum plate0 cap_cmim w=7.25u l=7.25u
xout0n plate0 trim0 out vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ r*c under 0.7 ns at ss_cold
xout0p plate0 clear0 out vdda sg13_hv_pmos w=1.3u l=0.4u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ covers out above 1.6 V
xsum0 sum clear0 plate0 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only sets the free plate's dc level

* bit 1
xcap1_01 sum plate1 cap_cmim w=7.25u l=7.25u
xcap1_02 sum plate1 cap_cmim w=7.25u l=7.25u
xout1n plate1 trim1 out vssa sg13_hv_nmos w=0.9u l=0.45u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ r*c under 0.7 ns at ss_cold
xout1p plate1 clear1 out vdda sg13_hv_pmos w=2.6u l=0.4u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ covers out above 1.6 V
xsum1 sum clear1 plate1 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only sets the free plate's dc level

* bit 2
xcap2_01 sum plate2 cap_cmim w=7.25u l=7.25u
xcap2_02 sum plate2 cap_cmim w=7.25u l=7.25u
xcap2_03 sum plate2 cap_cmim w=7.25u l=7.25u
xcap2_04 sum plate2 cap_cmim w=7.25u l=7.25u
xout2n plate2 trim2 out vssa sg13_hv_nmos w=1.8u l=0.45u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ r*c under 0.7 ns at ss_cold
xout2p plate2 clear2 out vdda sg13_hv_pmos w=5.2u l=0.4u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ covers out above 1.6 V
xsum2 sum clear2 plate2 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only sets the free plate's dc level

* bit 3
xcap3_01 sum plate3 cap_cmim w=7.25u l=7.25u
xcap3_02 sum plate3 cap_cmim w=7.25u l=7.25u
xcap3_03 sum plate3 cap_cmim w=7.25u l=7.25u
xcap3_04 sum plate3 cap_cmim w=7.25u l=7.25u
xcap3_05 sum plate3 cap_cmim w=7.25u l=7.25u
xcap3_06 sum plate3 cap_cmim w=7.25u l=7.25u
xcap3_07 sum plate3 cap_cmim w=7.25u l=7.25u
xcap3_08 sum plate3 cap_cmim w=7.25u l=7.25u
xout3n plate3 trim3 out vssa sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ r*c under 0.7 ns at ss_cold
xout3p plate3 clear3 out vdda sg13_hv_pmos w=10.4u l=0.4u ng=3 as=2.496p ad=2.496p ps=15.31u pd=15.31u $ covers out above 1.6 V
xsum3 sum clear3 plate3 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only sets the free plate's dc level

* bit 4
xcap4_01 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_02 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_03 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_04 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_05 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_06 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_07 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_08 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_09 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_10 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_11 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_12 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_13 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_14 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_15 sum plate4 cap_cmim w=7.25u l=7.25u
xcap4_16 sum plate4 cap_cmim w=7.25u l=7.25u
xout4n plate4 trim4 out vssa sg13_hv_nmos w=7.2u l=0.45u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u $ r*c under 0.7 ns at ss_cold
xout4p plate4 clear4 out vdda sg13_hv_pmos w=20.8u l=0.4u ng=5 as=4.576p ad=4.576p ps=27.16u pd=27.16u $ covers out above 1.6 V
xsum4 sum clear4 plate4 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only sets the free plate's dc level

* wire
cw_plate0 plate0 vssa 5f
cw_plate1 plate1 vssa 5f
cw_plate2 plate2 vssa 5f
cw_plate3 plate3 vssa 5f
cw_plate4 plate4 vssa 5f

.ends trimbank2
