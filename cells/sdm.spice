.subckt sdm vdda vddd vssa clk pd inp inn vrefp vrefn ibias code0 code1 code2 code3 code4 bs

* clock gate on vddd, ahead of the clock shifter
xgate vddd vssa clk pd clkg clockgate

* digital inputs to vdda
xlclk vdda vddd vssa clkg clkh levelup
xlpd vdda vddd vssa pd pdh levelup
xlc0 vdda vddd vssa code0 trim0 levelup
xlc1 vdda vddd vssa code1 trim1 levelup
xlc2 vdda vddd vssa code2 trim2 levelup
xlc3 vdda vddd vssa code3 trim3 levelup
xlc4 vdda vddd vssa code4 trim4 levelup

xbias vdda vssa ibias vrefp vrefn vcm vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 bias

* power-down switches
xpdh_n pdh_b pdh vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xpdh_p pdh_b pdh vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static, minimum
xclamp ibias pdh vssa vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the chip gates the bench current with pd, and an open ibias must not float
xoff_vbp1 vbp1 pdh_b vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns off ota1 tail and top sources
xoff_vbpc1 vbpc1 pdh_b vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns off ota1 pmos cascodes
xoff_vbnc1 vbnc1 pdh vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns off ota1 nmos cascodes
xoff_vbn1 vbn1 pdh vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns off ota1 sinks and cmfb tail
xoff_vbp2 vbp2 pdh_b vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns off ota2 tail, top sources and cmfb tail
xoff_vbpc2 vbpc2 pdh_b vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns off ota2 pmos cascodes
xoff_vbnc2 vbnc2 pdh vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns off ota2 nmos cascodes
xoff_vbn2 vbn2 pdh vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns off ota2 sinks, which also starves its cmfb

* loop filter
xi1 vdda vssa inp inn dac1p dac1n x1p x1n vcm vbp1 vbpc1 vbnc1 vbn1 trim0 trim1 trim2 trim3 trim4 integ1
xi2 vdda vssa x1p x1n dac2p dac2n dac2p dac2n x2p x2n vcm vbp2 vbpc2 vbnc2 vbn2 trim0 trim1 trim2 trim3 trim4 integ2

* quantizer, retiming and feedback
xcmp vdda vssa clkh x2p x2n q qb comparator
xret vdda vssa clkh q qr qrb retimer
xdac vdda vssa vrefp vrefn qr qrb dac1p dac1n dac2p dac2n dac

xlbs vdda vddd vssa qr bs leveldown

* wire loads
cw_clkh clkh vssa 20f
cw_clkg clkg vssa 5f
cw_pdh pdh vssa 20f
cw_pdh_b pdh_b vssa 20f
cw_x1p x1p vssa 20f
cw_x1n x1n vssa 20f
cw_x2p x2p vssa 20f
cw_x2n x2n vssa 20f
cw_q q vssa 5f
cw_qb qb vssa 5f
cw_qr qr vssa 20f
cw_qrb qrb vssa 20f
cw_dac1p dac1p vssa 20f
cw_dac1n dac1n vssa 20f
cw_dac2p dac2p vssa 20f
cw_dac2n dac2n vssa 20f
cw_vcm vcm vssa 20f
cw_vbp1 vbp1 vssa 20f
cw_vbpc1 vbpc1 vssa 20f
cw_vbnc1 vbnc1 vssa 20f
cw_vbn1 vbn1 vssa 20f
cw_vbp2 vbp2 vssa 20f
cw_vbpc2 vbpc2 vssa 20f
cw_vbnc2 vbnc2 vssa 20f
cw_vbn2 vbn2 vssa 20f
cw_ibias ibias vssa 20f
cw_trim0 trim0 vssa 20f
cw_trim1 trim1 vssa 20f
cw_trim2 trim2 vssa 20f
cw_trim3 trim3 vssa 20f
cw_trim4 trim4 vssa 20f
.ends sdm
