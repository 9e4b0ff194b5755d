.subckt integ1 vdda vssa inp inn dacp dacn outp outn vcm vbp vbpc vbnc vbn trim0 trim1 trim2 trim3 trim4

* input resistors, 500k each
xrinp0 inp rinp_1 vssa rppd w=0.5u l=122.8u b=0  ; 8 x 62.5k: 0.5u rppd lags RC/6 only when segmented
xrinp1 rinp_1 rinp_2 vssa rppd w=0.5u l=122.8u b=0
xrinp2 rinp_2 rinp_3 vssa rppd w=0.5u l=122.8u b=0
xrinp3 rinp_3 rinp_4 vssa rppd w=0.5u l=122.8u b=0
xrinp4 rinp_4 rinp_5 vssa rppd w=0.5u l=122.8u b=0
xrinp5 rinp_5 rinp_6 vssa rppd w=0.5u l=122.8u b=0
xrinp6 rinp_6 rinp_7 vssa rppd w=0.5u l=122.8u b=0
xrinp7 rinp_7 sp vssa rppd w=0.5u l=122.8u b=0
xrinn0 inn rinn_1 vssa rppd w=0.5u l=122.8u b=0
xrinn1 rinn_1 rinn_2 vssa rppd w=0.5u l=122.8u b=0
xrinn2 rinn_2 rinn_3 vssa rppd w=0.5u l=122.8u b=0
xrinn3 rinn_3 rinn_4 vssa rppd w=0.5u l=122.8u b=0
xrinn4 rinn_4 rinn_5 vssa rppd w=0.5u l=122.8u b=0
xrinn5 rinn_5 rinn_6 vssa rppd w=0.5u l=122.8u b=0
xrinn6 rinn_6 rinn_7 vssa rppd w=0.5u l=122.8u b=0
xrinn7 rinn_7 sn vssa rppd w=0.5u l=122.8u b=0

* dac resistors, 500k each
xrdacp0 dacp rdacp_1 vssa rppd w=0.5u l=122.8u b=0  ; same array as the input resistors
xrdacp1 rdacp_1 rdacp_2 vssa rppd w=0.5u l=122.8u b=0
xrdacp2 rdacp_2 rdacp_3 vssa rppd w=0.5u l=122.8u b=0
xrdacp3 rdacp_3 rdacp_4 vssa rppd w=0.5u l=122.8u b=0
xrdacp4 rdacp_4 rdacp_5 vssa rppd w=0.5u l=122.8u b=0
xrdacp5 rdacp_5 rdacp_6 vssa rppd w=0.5u l=122.8u b=0
xrdacp6 rdacp_6 rdacp_7 vssa rppd w=0.5u l=122.8u b=0
xrdacp7 rdacp_7 sn vssa rppd w=0.5u l=122.8u b=0
xrdacn0 dacn rdacn_1 vssa rppd w=0.5u l=122.8u b=0
xrdacn1 rdacn_1 rdacn_2 vssa rppd w=0.5u l=122.8u b=0
xrdacn2 rdacn_2 rdacn_3 vssa rppd w=0.5u l=122.8u b=0
xrdacn3 rdacn_3 rdacn_4 vssa rppd w=0.5u l=122.8u b=0
xrdacn4 rdacn_4 rdacn_5 vssa rppd w=0.5u l=122.8u b=0
xrdacn5 rdacn_5 rdacn_6 vssa rppd w=0.5u l=122.8u b=0
xrdacn6 rdacn_6 rdacn_7 vssa rppd w=0.5u l=122.8u b=0
xrdacn7 rdacn_7 sp vssa rppd w=0.5u l=122.8u b=0

* integrating capacitors, 8p at code 15
xtbp sp outn trim0 trim1 trim2 trim3 trim4 clear0 clear1 clear2 clear3 clear4 vdda vssa trimbank1
xtbn sn outp trim0 trim1 trim2 trim3 trim4 clear0 clear1 clear2 clear3 clear4 vdda vssa trimbank1

* trim complements, shared by both banks
xclear0n clear0 trim0 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
xclear0p clear0 trim0 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xclear1n clear1 trim1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear1p clear1 trim1 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear2n clear2 trim2 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear2p clear2 trim2 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear3n clear3 trim3 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear3p clear3 trim3 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclear4n clear4 trim4 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear4p clear4 trim4 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xota vdda vssa sp sn outp outn vcm vbp vbpc vbnc vbn ota1

.ends integ1
