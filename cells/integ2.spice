.subckt integ2 vdda vssa inp inn dacp dacn dackp dackn outp outn vcm vbp vbpc vbnc vbn trim0 trim1 trim2 trim3 trim4

* input resistors from integrator 1, 494.7k each, scaled to integ1 as drawn
xrinp0 inp rinp_1 vssa rppd w=0.5u l=121.49u b=0  ; 8 x 61.8k, lag about 8 ns
xrinp1 rinp_1 rinp_2 vssa rppd w=0.5u l=121.49u b=0
xrinp2 rinp_2 rinp_3 vssa rppd w=0.5u l=121.49u b=0
xrinp3 rinp_3 rinp_4 vssa rppd w=0.5u l=121.49u b=0
xrinp4 rinp_4 rinp_5 vssa rppd w=0.5u l=121.49u b=0
xrinp5 rinp_5 rinp_6 vssa rppd w=0.5u l=121.49u b=0
xrinp6 rinp_6 rinp_7 vssa rppd w=0.5u l=121.49u b=0
xrinp7 rinp_7 sp vssa rppd w=0.5u l=121.49u b=0
xrinn0 inn rinn_1 vssa rppd w=0.5u l=121.49u b=0
xrinn1 rinn_1 rinn_2 vssa rppd w=0.5u l=121.49u b=0
xrinn2 rinn_2 rinn_3 vssa rppd w=0.5u l=121.49u b=0
xrinn3 rinn_3 rinn_4 vssa rppd w=0.5u l=121.49u b=0
xrinn4 rinn_4 rinn_5 vssa rppd w=0.5u l=121.49u b=0
xrinn5 rinn_5 rinn_6 vssa rppd w=0.5u l=121.49u b=0
xrinn6 rinn_6 rinn_7 vssa rppd w=0.5u l=121.49u b=0
xrinn7 rinn_7 sn vssa rppd w=0.5u l=121.49u b=0

* dac bridged t, 0.991M of transresistance, scaled to integ1 as drawn
xrtap0 dacp rtap_1 vssa rppd w=0.5u l=60.635u b=0  ; 250k arms keep the lag near 2 ns
xrtap1 rtap_1 rtap_2 vssa rppd w=0.5u l=60.635u b=0
xrtap2 rtap_2 rtap_3 vssa rppd w=0.5u l=60.635u b=0
xrtap3 rtap_3 rtap_4 vssa rppd w=0.5u l=60.635u b=0
xrtap4 rtap_4 rtap_5 vssa rppd w=0.5u l=60.635u b=0
xrtap5 rtap_5 rtap_6 vssa rppd w=0.5u l=60.635u b=0
xrtap6 rtap_6 rtap_7 vssa rppd w=0.5u l=60.635u b=0
xrtap7 rtap_7 midp vssa rppd w=0.5u l=60.635u b=0
xrtbp0 midp rtbp_1 vssa rppd w=0.5u l=60.635u b=0
xrtbp1 rtbp_1 rtbp_2 vssa rppd w=0.5u l=60.635u b=0
xrtbp2 rtbp_2 rtbp_3 vssa rppd w=0.5u l=60.635u b=0
xrtbp3 rtbp_3 rtbp_4 vssa rppd w=0.5u l=60.635u b=0
xrtbp4 rtbp_4 rtbp_5 vssa rppd w=0.5u l=60.635u b=0
xrtbp5 rtbp_5 rtbp_6 vssa rppd w=0.5u l=60.635u b=0
xrtbp6 rtbp_6 rtbp_7 vssa rppd w=0.5u l=60.635u b=0
xrtbp7 rtbp_7 sn vssa rppd w=0.5u l=60.635u b=0
xrtan0 dacn rtan_1 vssa rppd w=0.5u l=60.635u b=0
xrtan1 rtan_1 rtan_2 vssa rppd w=0.5u l=60.635u b=0
xrtan2 rtan_2 rtan_3 vssa rppd w=0.5u l=60.635u b=0
xrtan3 rtan_3 rtan_4 vssa rppd w=0.5u l=60.635u b=0
xrtan4 rtan_4 rtan_5 vssa rppd w=0.5u l=60.635u b=0
xrtan5 rtan_5 rtan_6 vssa rppd w=0.5u l=60.635u b=0
xrtan6 rtan_6 rtan_7 vssa rppd w=0.5u l=60.635u b=0
xrtan7 rtan_7 midn vssa rppd w=0.5u l=60.635u b=0
xrtbn0 midn rtbn_1 vssa rppd w=0.5u l=60.635u b=0
xrtbn1 rtbn_1 rtbn_2 vssa rppd w=0.5u l=60.635u b=0
xrtbn2 rtbn_2 rtbn_3 vssa rppd w=0.5u l=60.635u b=0
xrtbn3 rtbn_3 rtbn_4 vssa rppd w=0.5u l=60.635u b=0
xrtbn4 rtbn_4 rtbn_5 vssa rppd w=0.5u l=60.635u b=0
xrtbn5 rtbn_5 rtbn_6 vssa rppd w=0.5u l=60.635u b=0
xrtbn6 rtbn_6 rtbn_7 vssa rppd w=0.5u l=60.635u b=0
xrtbn7 rtbn_7 sp vssa rppd w=0.5u l=60.635u b=0
xrbr0 midp rbr_1 vssa rppd w=0.5u l=60.635u b=0  ; 250k bridge, its centre is a differential ground
xrbr1 rbr_1 rbr_2 vssa rppd w=0.5u l=60.635u b=0
xrbr2 rbr_2 rbr_3 vssa rppd w=0.5u l=60.635u b=0
xrbr3 rbr_3 rbr_4 vssa rppd w=0.5u l=60.635u b=0
xrbr4 rbr_4 rbr_5 vssa rppd w=0.5u l=60.635u b=0
xrbr5 rbr_5 rbr_6 vssa rppd w=0.5u l=60.635u b=0
xrbr6 rbr_6 rbr_7 vssa rppd w=0.5u l=60.635u b=0
xrbr7 rbr_7 midn vssa rppd w=0.5u l=60.635u b=0

* direct dac branch, k0 = 0.219 scaled by 0.5
* The series resistor holds the c_k current to 5 uA, within the 7 uA that ota2 sources a side,
* so the outputs never slew. The charge is 99.7% delivered at the next decision.
xrkp dackp kp vssa rppd w=0.5u l=393.5u b=0  ; 200k, one segment, tau 88 ns with c_k
xckp kp sn cap_cmim w=17.13u l=17.13u  ; 0.44p = 0.11 x c2
xrkn dackn kn vssa rppd w=0.5u l=393.5u b=0
xckn kn sp cap_cmim w=17.13u l=17.13u

* integrating capacitors, 4p at code 15
xtbp sp outn trim0 trim1 trim2 trim3 trim4 clear0 clear1 clear2 clear3 clear4 vdda vssa trimbank2
xtbn sn outp trim0 trim1 trim2 trim3 trim4 clear0 clear1 clear2 clear3 clear4 vdda vssa trimbank2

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

xota vdda vssa sp sn outp outn vcm vbp vbpc vbnc vbn ota2

* wire loads
cw_sp sp vssa 20f
cw_sn sn vssa 20f
cw_outp outp vssa 20f
cw_outn outn vssa 20f
cw_clear0 clear0 vssa 5f
cw_clear1 clear1 vssa 5f
cw_clear2 clear2 vssa 5f
cw_clear3 clear3 vssa 5f
cw_clear4 clear4 vssa 5f
cw_midp midp vssa 5f
cw_midn midn vssa 5f
cw_kp kp vssa 5f
cw_kn kn vssa 5f
.ends integ2
