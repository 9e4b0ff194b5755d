.subckt dac vdda vssa vrefp vrefn qr qrb dac1p dac1n dac2p dac2n

* input stage
xstagepn stagep qrb vssa vssa sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 20 fF on qrb
xstagepp stagep qrb vdda vdda sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ threshold near vdda/2
xstagenn stagen qr vssa vssa sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 20 fF on qr
xstagenp stagen qr vdda vdda sg13_hv_pmos w=7u l=0.4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ threshold near vdda/2

* gate line drivers
xgatepn gatep stagep vssa vssa sg13_hv_nmos w=7u l=0.45u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ fast edge on the gate line
xgatepp gatep stagep vdda vdda sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ rise equal to fall
xgatenn gaten stagen vssa vssa sg13_hv_nmos w=7u l=0.45u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u $ fast edge on the gate line
xgatenp gaten stagen vdda vdda sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ rise equal to fall

* The cross-coupled pair pulls gatep and gaten through together, so a
* threshold offset in one input stage shows up as a common delay only.
xkeeppn gaten gatep vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ a fifth of the driver
xkeeppp gaten gatep vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a fifth of the driver
xkeepnn gatep gaten vssa vssa sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ a fifth of the driver
xkeepnp gatep gaten vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ a fifth of the driver

* integrator 1 drivers
x1pn dac1p gatep vrefn vssa sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 1 kohm, 1 mV at 1 uA
x1pp dac1p gatep vrefp vrefp sg13_hv_pmos w=7.5u l=0.4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ same resistance as nmos
x1nn dac1n gaten vrefn vssa sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 1 kohm, 1 mV at 1 uA
x1np dac1n gaten vrefp vrefp sg13_hv_pmos w=7.5u l=0.4u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u $ same resistance as nmos

* integrator 2 drivers
x2pn dac2p gatep vrefn vssa sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 230 ohm, c_k settles inside 5 ns
x2pp dac2p gatep vrefp vrefp sg13_hv_pmos w=30u l=0.4u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ same resistance as nmos
x2nn dac2n gaten vrefn vssa sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 230 ohm, c_k settles inside 5 ns
x2np dac2n gaten vrefp vrefp sg13_hv_pmos w=30u l=0.4u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ same resistance as nmos

* wire
cw_stagep stagep vssa 5f
cw_stagen stagen vssa 5f
cw_gatep gatep vssa 20f
cw_gaten gaten vssa 20f

.ends dac
