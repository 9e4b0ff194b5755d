.subckt retimer vdda vssa clk d qr qrb

* clock buffer
xclkb_n clk_b clk vssa vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives five gates
xclkb_p clk_b clk vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives five gates
xclki_n clk_i clk_b vssa vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives four gates
xclki_p clk_i clk_b vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives four gates

* master, open while clk high
xmin_n d clk_i master_in vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on comparator q
xmin_p d clk_b master_in vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on comparator q
xmaster_out_n master_out master_in vssa vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives slave switch
xmaster_out_p master_out master_in vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives slave switch
xmaster_fb_n master_fb master_out vssa vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives slave switch
xmaster_fb_p master_fb master_out vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives slave switch
xmhold_n master_fb clk_b master_in vssa sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hold only
xmhold_p master_fb clk_i master_in vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hold only

* slave, open while clk low
xsl_n master_fb clk_b slave vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overrides keeper
xsl_p master_fb clk_i slave vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overrides keeper
xslb_n master_out clk_b slave_b vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of xsl_n
xslb_p master_out clk_i slave_b vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror of xsl_p

* slave keeper
xkeep_n slave_b slave vssa vssa sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, long channel
xkeep_p slave_b slave vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, long channel
xkeepb_n slave slave_b vssa vssa sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of xkeep_n
xkeepb_p slave slave_b vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of xkeep_p

* output drivers
* The rising slave node lags the falling one, because its switch pmos opens one inverter
* after the nmos. The wide output nmos takes that lag back, so qr and qrb cross together.
xqr_n qr slave_b vssa vssa sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ fast fall offsets slow slave rise
xqr_p qr slave_b vdda vdda sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 70 ff in about 0.3 ns
xqrb_n qrb slave vssa vssa sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ mirror of xqr_n
xqrb_p qrb slave vdda vdda sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ mirror of xqr_p

* wire loads
cw_clk_b clk_b vssa 20f
cw_clk_i clk_i vssa 20f
cw_master_in master_in vssa 5f
cw_master_out master_out vssa 5f
cw_master_fb master_fb vssa 5f
cw_slave slave vssa 5f
cw_slave_b slave_b vssa 5f

.ends retimer
