.subckt trimbank1 sum out trim0 trim1 trim2 trim3 trim4 clear0 clear1 clear2 clear3 clear4 vdda vssa

* fixed 5.6 pF
* Every unit has its top plate (PLUS) on sum. The kit model holds no plate
* parasitic, so the bottom-plate load from extraction will land on out and on
* the free plates, which sit on sum while their bit is clear.
xfix01 sum out cap_cmim w=10.28u l=10.28u $ 160 fF unit, twice the area of integ2's
xfix02 sum out cap_cmim w=10.28u l=10.28u
xfix03 sum out cap_cmim w=10.28u l=10.28u
xfix04 sum out cap_cmim w=10.28u l=10.28u
xfix05 sum out cap_cmim w=10.28u l=10.28u
xfix06 sum out cap_cmim w=10.28u l=10.28u
xfix07 sum out cap_cmim w=10.28u l=10.28u
xfix08 sum out cap_cmim w=10.28u l=10.28u
xfix09 sum out cap_cmim w=10.28u l=10.28u
xfix10 sum out cap_cmim w=10.28u l=10.28u
xfix11 sum out cap_cmim w=10.28u l=10.28u
xfix12 sum out cap_cmim w=10.28u l=10.28u
xfix13 sum out cap_cmim w=10.28u l=10.28u
xfix14 sum out cap_cmim w=10.28u l=10.28u
xfix15 sum out cap_cmim w=10.28u l=10.28u
xfix16 sum out cap_cmim w=10.28u l=10.28u
xfix17 sum out cap_cmim w=10.28u l=10.28u
xfix18 sum out cap_cmim w=10.28u l=10.28u
xfix19 sum out cap_cmim w=10.28u l=10.28u
xfix20 sum out cap_cmim w=10.28u l=10.28u
xfix21 sum out cap_cmim w=10.28u l=10.28u
xfix22 sum out cap_cmim w=10.28u l=10.28u
xfix23 sum out cap_cmim w=10.28u l=10.28u
xfix24 sum out cap_cmim w=10.28u l=10.28u
xfix25 sum out cap_cmim w=10.28u l=10.28u
xfix26 sum out cap_cmim w=10.28u l=10.28u
xfix27 sum out cap_cmim w=10.28u l=10.28u
xfix28 sum out cap_cmim w=10.28u l=10.28u
xfix29 sum out cap_cmim w=10.28u l=10.28u
xfix30 sum out cap_cmim w=10.28u l=10.28u
xfix31 sum out cap_cmim w=10.28u l=10.28u
xfix32 sum out cap_cmim w=10.28u l=10.28u
xfix33 sum out cap_cmim w=10.28u l=10.28u
xfix34 sum out cap_cmim w=10.28u l=10.28u
xfix35 sum out cap_cmim w=10.28u l=10.28u

* bit 0
xcap0_01 sum plate0 cap_cmim w=10.28u l=10.28u
xout0n plate0 trim0 out vssa sg13_hv_nmos w=1u l=0.45u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ r*c under 0.7 ns at ss_cold
xout0p plate0 clear0 out vdda sg13_hv_pmos w=2.6u l=0.4u ng=2 as=0.884p ad=0.884p ps=6.56u pd=6.56u $ covers out above 1.6 V
xsum0 sum clear0 plate0 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only sets the free plate's dc level

* bit 1
xcap1_01 sum plate1 cap_cmim w=10.28u l=10.28u
xcap1_02 sum plate1 cap_cmim w=10.28u l=10.28u
xout1n plate1 trim1 out vssa sg13_hv_nmos w=1.8u l=0.45u ng=2 as=0.612p ad=0.612p ps=4.96u pd=4.96u $ r*c under 0.7 ns at ss_cold
xout1p plate1 clear1 out vdda sg13_hv_pmos w=5.2u l=0.4u ng=2 as=1.768p ad=1.768p ps=11.76u pd=11.76u $ covers out above 1.6 V
xsum1 sum clear1 plate1 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only sets the free plate's dc level

* bit 2
xcap2_01 sum plate2 cap_cmim w=10.28u l=10.28u
xcap2_02 sum plate2 cap_cmim w=10.28u l=10.28u
xcap2_03 sum plate2 cap_cmim w=10.28u l=10.28u
xcap2_04 sum plate2 cap_cmim w=10.28u l=10.28u
xout2n plate2 trim2 out vssa sg13_hv_nmos w=3.6u l=0.45u ng=2 as=1.224p ad=1.224p ps=8.56u pd=8.56u $ r*c under 0.7 ns at ss_cold
xout2p plate2 clear2 out vdda sg13_hv_pmos w=10.4u l=0.4u ng=2 as=3.536p ad=3.536p ps=22.16u pd=22.16u $ covers out above 1.6 V
xsum2 sum clear2 plate2 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only sets the free plate's dc level

* bit 3
xcap3_01 sum plate3 cap_cmim w=10.28u l=10.28u
xcap3_02 sum plate3 cap_cmim w=10.28u l=10.28u
xcap3_03 sum plate3 cap_cmim w=10.28u l=10.28u
xcap3_04 sum plate3 cap_cmim w=10.28u l=10.28u
xcap3_05 sum plate3 cap_cmim w=10.28u l=10.28u
xcap3_06 sum plate3 cap_cmim w=10.28u l=10.28u
xcap3_07 sum plate3 cap_cmim w=10.28u l=10.28u
xcap3_08 sum plate3 cap_cmim w=10.28u l=10.28u
xout3n plate3 trim3 out vssa sg13_hv_nmos w=7.2u l=0.45u ng=2 as=2.448p ad=2.448p ps=15.76u pd=15.76u $ r*c under 0.7 ns at ss_cold
xout3p plate3 clear3 out vdda sg13_hv_pmos w=20.8u l=0.4u ng=6 as=4.992p ad=4.992p ps=30.62u pd=30.62u $ covers out above 1.6 V
xsum3 sum clear3 plate3 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only sets the free plate's dc level

* bit 4
xcap4_01 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_02 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_03 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_04 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_05 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_06 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_07 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_08 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_09 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_10 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_11 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_12 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_13 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_14 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_15 sum plate4 cap_cmim w=10.28u l=10.28u
xcap4_16 sum plate4 cap_cmim w=10.28u l=10.28u
xout4n plate4 trim4 out vssa sg13_hv_nmos w=14.4u l=0.45u ng=4 as=4.896p ad=2.736p ps=31.52u pd=15.92u $ r*c under 0.7 ns at ss_cold
xout4p plate4 clear4 out vdda sg13_hv_pmos w=41.6u l=0.4u ng=10 as=9.152p ad=9.152p ps=54.32u pd=54.32u $ covers out above 1.6 V
xsum4 sum clear4 plate4 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only sets the free plate's dc level

.ends trimbank1
