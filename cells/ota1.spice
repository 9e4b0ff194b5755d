.subckt ota1 vdda vssa inp inn outp outn vcm vbp vbpc vbnc vbn

* input pair and tail
xin_p foldn inp tail tail sg13_hv_pmos w=288u l=0.9u ng=16 as=60.12p ad=54.72p ps=330.7u pd=294.1u  ; gate area for 1/f noise, gm/id about 16
xin_n foldp inn tail tail sg13_hv_pmos w=288u l=0.9u ng=16 as=60.12p ad=54.72p ps=330.7u pd=294.1u  ; same as xin_p
xtail tail vbp vdda vdda sg13_hv_pmos w=304u l=2u ng=38 as=60.16p ad=57.76p ps=335u pd=318.4u  ; 38 source fingers

* folding sinks
xsink_p foldp vbn vssa vssa sg13_hv_nmos w=44u l=8u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; 22 sink fingers, long and low gm for 1/f noise
xsink_n foldn vbn vssa vssa sg13_hv_nmos w=44u l=8u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; same as xsink_p

* cascodes
xncas_p outp vbnc foldp vssa sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; short, keeps the folding pole high
xncas_n outn vbnc foldn vssa sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; same as xncas_p
xpcas_p outp vbpc topp vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; wide for a small vdsat at the top of the swing
xpcas_n outn vbpc topn vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; same as xpcas_p

* top sources, fixed part and cmfb part
xsource_p topp vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger
xsource_n topn vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger
xtrim_p topp cmfb vdda vdda sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; twice xcm_diode, +-5 ua of trim range
xtrim_n topn cmfb vdda vdda sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; twice xcm_diode

* common-mode error amplifier
xcm_sense cmx cms cmtail vssa sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; weak inversion, sets the cm loop gain
xcm_ref cmfb vcm cmtail vssa sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; same as xcm_sense
xcm_tail cmtail vbn vssa vssa sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 2 sink fingers
xcm_load cmx cmx vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger, balances xcm_diode
xcm_diode cmfb cmfb vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger, small load on cmfb

* output common-mode sense
xsense_p1 outp sensep1 vssa rppd w=0.5u l=615u b=0  ; 8 x 312k, 2.5 meg keeps the gain loss small
xsense_p2 sensep1 sensep2 vssa rppd w=0.5u l=615u b=0
xsense_p3 sensep2 sensep3 vssa rppd w=0.5u l=615u b=0
xsense_p4 sensep3 sensep4 vssa rppd w=0.5u l=615u b=0
xsense_p5 sensep4 sensep5 vssa rppd w=0.5u l=615u b=0
xsense_p6 sensep5 sensep6 vssa rppd w=0.5u l=615u b=0
xsense_p7 sensep6 sensep7 vssa rppd w=0.5u l=615u b=0
xsense_p8 sensep7 cms vssa rppd w=0.5u l=615u b=0
xsense_n1 outn sensen1 vssa rppd w=0.5u l=615u b=0  ; 8 x 312k, 2.5 meg keeps the gain loss small
xsense_n2 sensen1 sensen2 vssa rppd w=0.5u l=615u b=0
xsense_n3 sensen2 sensen3 vssa rppd w=0.5u l=615u b=0
xsense_n4 sensen3 sensen4 vssa rppd w=0.5u l=615u b=0
xsense_n5 sensen4 sensen5 vssa rppd w=0.5u l=615u b=0
xsense_n6 sensen5 sensen6 vssa rppd w=0.5u l=615u b=0
xsense_n7 sensen6 sensen7 vssa rppd w=0.5u l=615u b=0
xsense_n8 sensen7 cms vssa rppd w=0.5u l=615u b=0
xbypass_p outp cms cap_cmim w=10u l=10u  ; 150f, less lets the sense line notch the cm loop
xbypass_n outn cms cap_cmim w=10u l=10u  ; same as xbypass_p

* wire load
cw_tail tail vssa 5f
cw_foldp foldp vssa 5f
cw_foldn foldn vssa 5f
cw_topp topp vssa 5f
cw_topn topn vssa 5f
cw_cmx cmx vssa 5f
cw_cmfb cmfb vssa 20f
cw_cmtail cmtail vssa 5f
cw_cms cms vssa 20f
cw_sensep1 sensep1 vssa 5f
cw_sensep2 sensep2 vssa 5f
cw_sensep3 sensep3 vssa 5f
cw_sensep4 sensep4 vssa 5f
cw_sensep5 sensep5 vssa 5f
cw_sensep6 sensep6 vssa 5f
cw_sensep7 sensep7 vssa 5f
cw_sensen1 sensen1 vssa 5f
cw_sensen2 sensen2 vssa 5f
cw_sensen3 sensen3 vssa 5f
cw_sensen4 sensen4 vssa 5f
cw_sensen5 sensen5 vssa 5f
cw_sensen6 sensen6 vssa 5f
cw_sensen7 sensen7 vssa 5f
.ends ota1
