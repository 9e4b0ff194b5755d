.subckt ota2 vdda vssa inp inn outp outn vcm vbp vbpc vbnc vbn

* input pair and tail
xin_p foldn inp tail tail sg13_hv_pmos w=192u l=0.5u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u  ; gm/id about 20 at 15 ua, short for a light summing node
xin_n foldp inn tail tail sg13_hv_pmos w=192u l=0.5u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u  ; same as xin_p
xtail tail vbp vdda vdda sg13_hv_pmos w=240u l=2u ng=30 as=48p ad=45.6p ps=268u pd=251.4u  ; 30 source fingers, 30 ua

* folding sinks, fixed part and cmfb part
xsink_p foldp vbn vssa vssa sg13_hv_nmos w=10u l=8u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  ; 5 sink fingers, the fixed part of the sink
xsink_n foldn vbn vssa vssa sg13_hv_nmos w=10u l=8u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  ; same as xsink_p
xctrl_p foldp cmfb vssa vssa sg13_hv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; 8 times xcm_diode, about 17 ua of the sink under cm control
xctrl_n foldn cmfb vssa vssa sg13_hv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; same as xctrl_p

* cascodes
xncas_p outp vbnc foldp vssa sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; short, keeps the folding pole high
xncas_n outn vbnc foldn vssa sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; same as xncas_p
xpcas_p outp vbpc topp vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; wide for a small vdsat at the top of the swing
xpcas_n outn vbpc topn vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; same as xpcas_p

* top sources
xsource_p topp vbp vdda vdda sg13_hv_pmos w=56u l=2u ng=7 as=11.84p ad=11.84p ps=66.96u pd=66.96u  ; 7 source fingers, 7 ua, above the 5 ua peak of the c_k branch
xsource_n topn vbp vdda vdda sg13_hv_pmos w=56u l=2u ng=7 as=11.84p ad=11.84p ps=66.96u pd=66.96u  ; same as xsource_p

* common-mode error amplifier
* The cm loop acts on the sinks, which carry current anyway, so the cm gain costs no extra supply current.
xcm_sense cmx cms cmtail cmtail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; weak inversion, sets the cm loop gain
xcm_ref cmfb vcm cmtail cmtail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; same as xcm_sense
xcm_tail cmtail vbp vdda vdda sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  ; 4 source fingers, 4 ua
xcm_load cmx cmx vssa vssa sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balances xcm_diode
xcm_diode cmfb cmfb vssa vssa sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; small gate, puts the cmfb pole near 20 mhz at tt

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
cw_cmtail cmtail vssa 5f
cw_cmfb cmfb vssa 20f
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
.ends ota2
