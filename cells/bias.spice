.subckt bias vdda vssa ibias vrefp vrefn vcm vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2

* reference
xref ibias ibias vssa vssa sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 2 sink fingers at 2.5 ua

* source bias
xpull_p1 vbp1 ibias vssa vssa sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 sink finger
xdiode_p1 vbp1 vbp1 vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger
xpull_p2 vbp2 ibias vssa vssa sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 2 ua, runs ota2 at 0.4 of ota1
xdiode_p2 vbp2 vbp2 vdda vdda sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; 2 source fingers

* sink bias, the foot sits at the sink vds of the ota
xsupply_n1 vbn1 vbp1 vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger
xcopy_n1 vbn1 vbnc1 foot1 vssa sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 1 cascode finger
xdiode_n1 foot1 vbn1 vssa vssa sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 sink finger
xsupply_n2 vbn2 vbp2 vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger
xcopy_n2 vbn2 vbnc2 foot2 vssa sg13_hv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 1 cascode finger
xdiode_n2 foot2 vbn2 vssa vssa sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 sink finger

* The foot nodes float for a moment when power-down pulls vbnc and vbn to vssa, and coupling from
* the falling gates drove foot1 0.4 V below vssa at tt. A local capacitor takes that charge.
xfoot1 foot1 vssa cap_cmim w=11.5u l=11.5u  ; 0.2 pf
xfoot2 foot2 vssa cap_cmim w=11.5u l=11.5u  ; 0.2 pf

* cascode bias
xsupply_nc1 vbnc1 vbp1 vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger
xdiode_nc1 vbnc1 vbnc1 vssa vssa sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sink vds plus cascode vgs
xsupply_nc2 vbnc2 vbp2 vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger
xdiode_nc2 vbnc2 vbnc2 vssa vssa sg13_hv_nmos w=1u l=12u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sink vds plus cascode vgs
xpull_pc1 vbpc1 ibias vssa vssa sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 sink finger
xdiode_pc1 vbpc1 vbpc1 vdda vdda sg13_hv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; source vds plus cascode vsg
xpull_pc2 vbpc2 vbn2 vssa vssa sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 sink finger
xdiode_pc2 vbpc2 vbpc2 vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; source vds plus cascode vsg

* common-mode reference
xupper1 vrefp upper1 vssa rppd w=0.5u l=246u b=0  ; 8 x 125k
xupper2 upper1 upper2 vssa rppd w=0.5u l=246u b=0
xupper3 upper2 upper3 vssa rppd w=0.5u l=246u b=0
xupper4 upper3 upper4 vssa rppd w=0.5u l=246u b=0
xupper5 upper4 upper5 vssa rppd w=0.5u l=246u b=0
xupper6 upper5 upper6 vssa rppd w=0.5u l=246u b=0
xupper7 upper6 upper7 vssa rppd w=0.5u l=246u b=0
xupper8 upper7 vcm vssa rppd w=0.5u l=246u b=0
xlower1 vcm lower1 vssa rppd w=0.5u l=246u b=0  ; 8 x 125k
xlower2 lower1 lower2 vssa rppd w=0.5u l=246u b=0
xlower3 lower2 lower3 vssa rppd w=0.5u l=246u b=0
xlower4 lower3 lower4 vssa rppd w=0.5u l=246u b=0
xlower5 lower4 lower5 vssa rppd w=0.5u l=246u b=0
xlower6 lower5 lower6 vssa rppd w=0.5u l=246u b=0
xlower7 lower6 lower7 vssa rppd w=0.5u l=246u b=0
xlower8 lower7 vrefn vssa rppd w=0.5u l=246u b=0
xhold vcm vssa cap_cmim w=18u l=18u  ; 0.5 pf against gate kickback

* wire load
cw_foot1 foot1 vssa 5f
cw_foot2 foot2 vssa 5f
cw_upper1 upper1 vssa 5f
cw_upper2 upper2 vssa 5f
cw_upper3 upper3 vssa 5f
cw_upper4 upper4 vssa 5f
cw_upper5 upper5 vssa 5f
cw_upper6 upper6 vssa 5f
cw_upper7 upper7 vssa 5f
cw_lower1 lower1 vssa 5f
cw_lower2 lower2 vssa 5f
cw_lower3 lower3 vssa 5f
cw_lower4 lower4 vssa 5f
cw_lower5 lower5 vssa 5f
cw_lower6 lower6 vssa 5f
cw_lower7 lower7 vssa 5f
.ends bias
