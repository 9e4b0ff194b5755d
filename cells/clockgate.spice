.subckt clockgate vddd vssa clk pd clkg

* The clock is stopped low ahead of its shifter, so that the shifter does not toggle in power-down
* and the StrongARM rests in reset. clk sits on the upper nmos of the nand, next to the output.
xpdinv_n pd_b pd vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static, minimum
xpdinv_p pd_b pd vddd vddd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ weak pmos at 1.08 v gate drive
xgate_nclk clkg_b clk stack_g vssa sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, twice the inverter nmos
xgate_npd stack_g pd_b vssa vssa sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, twice the inverter nmos
xgate_pclk clkg_b clk vddd vddd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as the shifter's input pmos
xgate_ppd clkg_b pd_b vddd vddd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as the shifter's input pmos
xgateinv_n clkg clkg_b vssa vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the shifter's input nmos
xgateinv_p clkg clkg_b vddd vddd sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ drives the shifter's input inverter and pull-down

* wire loads
cw_pd_b pd_b vssa 5f
cw_clkg_b clkg_b vssa 5f
cw_stack_g stack_g vssa 5f

.ends clockgate
