.subckt ota1 vdda vssa inp inn outp outn vcm vbp vbpc vbnc vbn

* input pair and tail
xin_p foldn inp tail tail sg13_hv_pmos w=288u l=0.9u ng=16 as=60.12p ad=54.72p ps=330.7u pd=294.1u  ; gate area for 1/f noise, gm/id about 14.5 at 48 ua
xin_n foldp inn tail tail sg13_hv_pmos w=288u l=0.9u ng=16 as=60.12p ad=54.72p ps=330.7u pd=294.1u  ; same as xin_p
xtail tail vbp vdda vdda sg13_hv_pmos w=304u l=2u ng=38 as=60.16p ad=57.76p ps=335u pd=318.4u  ; 38 source fingers, 96 ua

* folding sinks
xsink_p foldp vbn vssa vssa sg13_hv_nmos w=44u l=8u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; 22 sink fingers, long and low gm for 1/f noise
xsink_n foldn vbn vssa vssa sg13_hv_nmos w=44u l=8u ng=22 as=8.96p ad=8.36p ps=56.96u pd=52.36u  ; same as xsink_p

* cascodes
xncas_p outp vbnc foldp vssa sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; short, keeps the folding pole high
xncas_n outn vbnc foldn vssa sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; same as xncas_p
xpcas_p outp vbpc topp vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; wide for a small vdsat at the top of the swing
xpcas_n outn vbpc topn vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; same as xpcas_p

* top sources, fixed part and cmfb part
xsource_p topp vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger, 2.5 ua
xsource_n topn vbp vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger, 2.5 ua
xtrim_p topp cmfb vdda vdda sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; twice xcm_diode, +-5 ua of trim range
xtrim_n topn cmfb vdda vdda sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; twice xcm_diode

* common-mode error amplifier
xcm_sense cmx cms cmtail vssa sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; weak inversion, sets the cm loop gain
xcm_ref cmfb vcm cmtail vssa sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; same as xcm_sense
xcm_tail cmtail vbn vssa vssa sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 2 sink fingers
xcm_load cmx cmx vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger, balances xcm_diode
xcm_diode cmfb cmfb vdda vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 1 source finger, small load on cmfb

* output common-mode sense
xsense_p1 outp sensep1 vssa rppd w=0.5u l=123u b=0  ; 40 x 62.5k, 2.5 meg keeps the gain loss small; drawn as short straight segments
xsense_p2 sensep1 sensep2 vssa rppd w=0.5u l=123u b=0
xsense_p3 sensep2 sensep3 vssa rppd w=0.5u l=123u b=0
xsense_p4 sensep3 sensep4 vssa rppd w=0.5u l=123u b=0
xsense_p5 sensep4 sensep5 vssa rppd w=0.5u l=123u b=0
xsense_p6 sensep5 sensep6 vssa rppd w=0.5u l=123u b=0
xsense_p7 sensep6 sensep7 vssa rppd w=0.5u l=123u b=0
xsense_p8 sensep7 sensep8 vssa rppd w=0.5u l=123u b=0
xsense_p9 sensep8 sensep9 vssa rppd w=0.5u l=123u b=0
xsense_p10 sensep9 sensep10 vssa rppd w=0.5u l=123u b=0
xsense_p11 sensep10 sensep11 vssa rppd w=0.5u l=123u b=0
xsense_p12 sensep11 sensep12 vssa rppd w=0.5u l=123u b=0
xsense_p13 sensep12 sensep13 vssa rppd w=0.5u l=123u b=0
xsense_p14 sensep13 sensep14 vssa rppd w=0.5u l=123u b=0
xsense_p15 sensep14 sensep15 vssa rppd w=0.5u l=123u b=0
xsense_p16 sensep15 sensep16 vssa rppd w=0.5u l=123u b=0
xsense_p17 sensep16 sensep17 vssa rppd w=0.5u l=123u b=0
xsense_p18 sensep17 sensep18 vssa rppd w=0.5u l=123u b=0
xsense_p19 sensep18 sensep19 vssa rppd w=0.5u l=123u b=0
xsense_p20 sensep19 sensep20 vssa rppd w=0.5u l=123u b=0
xsense_p21 sensep20 sensep21 vssa rppd w=0.5u l=123u b=0
xsense_p22 sensep21 sensep22 vssa rppd w=0.5u l=123u b=0
xsense_p23 sensep22 sensep23 vssa rppd w=0.5u l=123u b=0
xsense_p24 sensep23 sensep24 vssa rppd w=0.5u l=123u b=0
xsense_p25 sensep24 sensep25 vssa rppd w=0.5u l=123u b=0
xsense_p26 sensep25 sensep26 vssa rppd w=0.5u l=123u b=0
xsense_p27 sensep26 sensep27 vssa rppd w=0.5u l=123u b=0
xsense_p28 sensep27 sensep28 vssa rppd w=0.5u l=123u b=0
xsense_p29 sensep28 sensep29 vssa rppd w=0.5u l=123u b=0
xsense_p30 sensep29 sensep30 vssa rppd w=0.5u l=123u b=0
xsense_p31 sensep30 sensep31 vssa rppd w=0.5u l=123u b=0
xsense_p32 sensep31 sensep32 vssa rppd w=0.5u l=123u b=0
xsense_p33 sensep32 sensep33 vssa rppd w=0.5u l=123u b=0
xsense_p34 sensep33 sensep34 vssa rppd w=0.5u l=123u b=0
xsense_p35 sensep34 sensep35 vssa rppd w=0.5u l=123u b=0
xsense_p36 sensep35 sensep36 vssa rppd w=0.5u l=123u b=0
xsense_p37 sensep36 sensep37 vssa rppd w=0.5u l=123u b=0
xsense_p38 sensep37 sensep38 vssa rppd w=0.5u l=123u b=0
xsense_p39 sensep38 sensep39 vssa rppd w=0.5u l=123u b=0
xsense_p40 sensep39 cms vssa rppd w=0.5u l=123u b=0
xsense_n1 outn sensen1 vssa rppd w=0.5u l=123u b=0  ; 40 x 62.5k, 2.5 meg keeps the gain loss small; drawn as short straight segments
xsense_n2 sensen1 sensen2 vssa rppd w=0.5u l=123u b=0
xsense_n3 sensen2 sensen3 vssa rppd w=0.5u l=123u b=0
xsense_n4 sensen3 sensen4 vssa rppd w=0.5u l=123u b=0
xsense_n5 sensen4 sensen5 vssa rppd w=0.5u l=123u b=0
xsense_n6 sensen5 sensen6 vssa rppd w=0.5u l=123u b=0
xsense_n7 sensen6 sensen7 vssa rppd w=0.5u l=123u b=0
xsense_n8 sensen7 sensen8 vssa rppd w=0.5u l=123u b=0
xsense_n9 sensen8 sensen9 vssa rppd w=0.5u l=123u b=0
xsense_n10 sensen9 sensen10 vssa rppd w=0.5u l=123u b=0
xsense_n11 sensen10 sensen11 vssa rppd w=0.5u l=123u b=0
xsense_n12 sensen11 sensen12 vssa rppd w=0.5u l=123u b=0
xsense_n13 sensen12 sensen13 vssa rppd w=0.5u l=123u b=0
xsense_n14 sensen13 sensen14 vssa rppd w=0.5u l=123u b=0
xsense_n15 sensen14 sensen15 vssa rppd w=0.5u l=123u b=0
xsense_n16 sensen15 sensen16 vssa rppd w=0.5u l=123u b=0
xsense_n17 sensen16 sensen17 vssa rppd w=0.5u l=123u b=0
xsense_n18 sensen17 sensen18 vssa rppd w=0.5u l=123u b=0
xsense_n19 sensen18 sensen19 vssa rppd w=0.5u l=123u b=0
xsense_n20 sensen19 sensen20 vssa rppd w=0.5u l=123u b=0
xsense_n21 sensen20 sensen21 vssa rppd w=0.5u l=123u b=0
xsense_n22 sensen21 sensen22 vssa rppd w=0.5u l=123u b=0
xsense_n23 sensen22 sensen23 vssa rppd w=0.5u l=123u b=0
xsense_n24 sensen23 sensen24 vssa rppd w=0.5u l=123u b=0
xsense_n25 sensen24 sensen25 vssa rppd w=0.5u l=123u b=0
xsense_n26 sensen25 sensen26 vssa rppd w=0.5u l=123u b=0
xsense_n27 sensen26 sensen27 vssa rppd w=0.5u l=123u b=0
xsense_n28 sensen27 sensen28 vssa rppd w=0.5u l=123u b=0
xsense_n29 sensen28 sensen29 vssa rppd w=0.5u l=123u b=0
xsense_n30 sensen29 sensen30 vssa rppd w=0.5u l=123u b=0
xsense_n31 sensen30 sensen31 vssa rppd w=0.5u l=123u b=0
xsense_n32 sensen31 sensen32 vssa rppd w=0.5u l=123u b=0
xsense_n33 sensen32 sensen33 vssa rppd w=0.5u l=123u b=0
xsense_n34 sensen33 sensen34 vssa rppd w=0.5u l=123u b=0
xsense_n35 sensen34 sensen35 vssa rppd w=0.5u l=123u b=0
xsense_n36 sensen35 sensen36 vssa rppd w=0.5u l=123u b=0
xsense_n37 sensen36 sensen37 vssa rppd w=0.5u l=123u b=0
xsense_n38 sensen37 sensen38 vssa rppd w=0.5u l=123u b=0
xsense_n39 sensen38 sensen39 vssa rppd w=0.5u l=123u b=0
xsense_n40 sensen39 cms vssa rppd w=0.5u l=123u b=0
xbypass_p outp cms cap_cmim w=10u l=10u  ; 150f, less lets the sense line notch the cm loop
xbypass_n outn cms cap_cmim w=10u l=10u  ; same as xbypass_p

.ends ota1
