.subckt trimbank sum out trim0 trim1 trim2 trim3 trim4 vdda vssa

* fixed 2.8 pF
* Every unit has its top plate (PLUS) on sum. The kit model holds no plate
* parasitic, so the bottom-plate load from extraction will land on out and on
* the free plates, which sit on sum while their bit is clear.
xfix01 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix02 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix03 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix04 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix05 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix06 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix07 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix08 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix09 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix10 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix11 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix12 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix13 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix14 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix15 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix16 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix17 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix18 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix19 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix20 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix21 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix22 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix23 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix24 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix25 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix26 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix27 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix28 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix29 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix30 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix31 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix32 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix33 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix34 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit
xfix35 sum out cap_cmim w=7.25u l=7.25u $ 80 fF unit

* bit 0
xcap0_01 sum plate0 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xout0n plate0 trim0 out vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ r*c under 0.7 ns at ss_cold
xout0p plate0 clear0 out vdda sg13_hv_pmos w=1.3u l=0.4u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ covers out above 1.6 V
xsum0n sum clear0 plate0 vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sum side only shorts the unit
xsum0p sum trim0 plate0 vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small for the sum parasitic
xinv0n clear0 trim0 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xinv0p clear0 trim0 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum

* bit 1
xcap1_01 sum plate1 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap1_02 sum plate1 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xout1n plate1 trim1 out vssa sg13_hv_nmos w=0.9u l=0.45u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ r*c under 0.7 ns at ss_cold
xout1p plate1 clear1 out vdda sg13_hv_pmos w=2.6u l=0.4u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ covers out above 1.6 V
xsum1n sum clear1 plate1 vssa sg13_hv_nmos w=0.9u l=0.45u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ sum side only shorts the unit
xsum1p sum trim1 plate1 vdda sg13_hv_pmos w=0.9u l=0.4u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ small for the sum parasitic
xinv1n clear1 trim1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xinv1p clear1 trim1 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum

* bit 2
xcap2_01 sum plate2 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap2_02 sum plate2 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap2_03 sum plate2 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap2_04 sum plate2 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xout2n plate2 trim2 out vssa sg13_hv_nmos w=1.8u l=0.45u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ r*c under 0.7 ns at ss_cold
xout2p plate2 clear2 out vdda sg13_hv_pmos w=5.2u l=0.4u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ covers out above 1.6 V
xsum2n sum clear2 plate2 vssa sg13_hv_nmos w=1.8u l=0.45u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ sum side only shorts the unit
xsum2p sum trim2 plate2 vdda sg13_hv_pmos w=1.8u l=0.4u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ small for the sum parasitic
xinv2n clear2 trim2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xinv2p clear2 trim2 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum

* bit 3
xcap3_01 sum plate3 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap3_02 sum plate3 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap3_03 sum plate3 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap3_04 sum plate3 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap3_05 sum plate3 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap3_06 sum plate3 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap3_07 sum plate3 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap3_08 sum plate3 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xout3n plate3 trim3 out vssa sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ r*c under 0.7 ns at ss_cold
xout3p plate3 clear3 out vdda sg13_hv_pmos w=10.4u l=0.4u ng=3 as=2.496p ad=2.496p ps=15.31u pd=15.31u $ covers out above 1.6 V
xsum3n sum clear3 plate3 vssa sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ sum side only shorts the unit
xsum3p sum trim3 plate3 vdda sg13_hv_pmos w=3.6u l=0.4u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ small for the sum parasitic
xinv3n clear3 trim3 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xinv3p clear3 trim3 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum

* bit 4
xcap4_01 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_02 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_03 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_04 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_05 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_06 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_07 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_08 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_09 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_10 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_11 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_12 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_13 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_14 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_15 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xcap4_16 sum plate4 cap_cmim w=7.25u l=7.25u $ 80 fF unit
xout4n plate4 trim4 out vssa sg13_hv_nmos w=7.2u l=0.45u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u $ r*c under 0.7 ns at ss_cold
xout4p plate4 clear4 out vdda sg13_hv_pmos w=20.8u l=0.4u ng=5 as=4.576p ad=4.576p ps=27.16u pd=27.16u $ covers out above 1.6 V
xsum4n sum clear4 plate4 vssa sg13_hv_nmos w=7.2u l=0.45u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u $ sum side only shorts the unit
xsum4p sum trim4 plate4 vdda sg13_hv_pmos w=7.2u l=0.4u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u $ small for the sum parasitic
xinv4n clear4 trim4 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xinv4p clear4 trim4 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum

* wire
cw_plate0 plate0 vssa 5f
cw_plate1 plate1 vssa 5f
cw_plate2 plate2 vssa 5f
cw_plate3 plate3 vssa 5f
cw_plate4 plate4 vssa 5f
cw_clear0 clear0 vssa 5f
cw_clear1 clear1 vssa 5f
cw_clear2 clear2 vssa 5f
cw_clear3 clear3 vssa 5f
cw_clear4 clear4 vssa 5f

.ends trimbank
