.subckt comparator vdda vssa clk inp inn q qb

* input filter
* The local 0.5 pF takes the fast part of the kickback charge, and 10 kohm keeps it off
* the integrator outputs. It adds about 5 ns of delay ahead of the decision.
xiso_p inp gate_p vssa rppd w=0.5u l=19u b=0 $ 10 kohm, 5 ns with xhold_p
xiso_n inn gate_n vssa rppd w=0.5u l=19u b=0 $ matches xiso_p
xhold_p gate_p vssa cap_cmim w=18.26u l=18.26u $ 0.5 pf, absorbs kickback spikes
xhold_n gate_n vssa cap_cmim w=18.26u l=18.26u $ matches xhold_p

* strongarm core
xtail tail clk vssa vssa sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ fast discharge at ss_cold
xinp drain_p gate_p tail vssa sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 10 um2 for offset sigma near 5 mv
xinn drain_n gate_n tail vssa sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matches xinp
xlatch_np latch_p latch_n drain_p vssa sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for low offset
xlatch_nn latch_n latch_p drain_n vssa sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xlatch_np
xlatch_pp latch_p latch_n vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ short, limits common-mode droop
xlatch_pn latch_n latch_p vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xlatch_pp

* kickback cancellation
* Each dummy holds a channel while its drain node is precharged and gives the charge back
* to the gate as that drain falls, which is when the input device draws its own.
xcancel_np cancel_p drain_p vssa vssa sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum load on drain_p
xcancel_pp cancel_p drain_p vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum load on drain_p
xcancel_nn cancel_n drain_n vssa vssa sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xcancel_np
xcancel_pn cancel_n drain_n vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xcancel_pp
xdummy_p cancel_p gate_p cancel_p vssa sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ channel charge of xinp
xdummy_n cancel_n gate_n cancel_n vssa sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ channel charge of xinn

* reset switches
xreset_lp latch_p clk vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ full reset in half a period
xreset_ln latch_n clk vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xreset_lp
xreset_dp drain_p clk vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears memory on drain nodes
xreset_dn drain_n clk vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xreset_dp

* output buffers
xbuf1_np stage_p latch_p vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on latch
xbuf1_pp stage_p latch_p vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on latch
xbuf2_np set_b stage_p vssa vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives nand input
xbuf2_pp set_b stage_p vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives nand input
xbuf1_nn stage_n latch_n vssa vssa sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of p side
xbuf1_pn stage_n latch_n vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of p side
xbuf2_nn reset_b stage_n vssa vssa sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of p side
xbuf2_pn reset_b stage_n vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror of p side

* nand rs latch
xnand_q_pa q set_b vdda vdda sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives retimer input
xnand_q_pb q qb vdda vdda sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives retimer input
xnand_q_na q set_b stack_q vssa sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ series pair, doubled width
xnand_q_nb stack_q qb vssa vssa sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ series pair, doubled width
xnand_qb_pa qb reset_b vdda vdda sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror of q side
xnand_qb_pb qb q vdda vdda sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror of q side
xnand_qb_na qb reset_b stack_qb vssa sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror of q side
xnand_qb_nb stack_qb q vssa vssa sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror of q side

* wire loads
cw_gate_p gate_p vssa 5f
cw_gate_n gate_n vssa 5f
cw_tail tail vssa 5f
cw_drain_p drain_p vssa 5f
cw_drain_n drain_n vssa 5f
cw_cancel_p cancel_p vssa 5f
cw_cancel_n cancel_n vssa 5f
cw_latch_p latch_p vssa 5f
cw_latch_n latch_n vssa 5f
cw_stage_p stage_p vssa 5f
cw_stage_n stage_n vssa 5f
cw_set_b set_b vssa 5f
cw_reset_b reset_b vssa 5f
cw_stack_q stack_q vssa 5f
cw_stack_qb stack_qb vssa 5f

.ends comparator
