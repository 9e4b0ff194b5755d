* clock, inputs and code pins through their source resistance, the macro, and its bitstream register
.param rsrc=1k

* The bench runner writes this pulse as the same waveform in pwl, with five extra points of
* equal level before each edge, so that ngspice enters the edge in steps of a few times.
vclk clks 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclk clks clk {rsrc}
vinp inps 0 {1.65 + xin/2}
vinn inns 0 {1.65 - xin/2}
rinp inps inp {rsrc}
rinn inns inn {rsrc}

vc0 c0s 0 {vddd * (floor(code/1) - 2*floor(code/2))}
vc1 c1s 0 {vddd * (floor(code/2) - 2*floor(code/4))}
vc2 c2s 0 {vddd * (floor(code/4) - 2*floor(code/8))}
vc3 c3s 0 {vddd * (floor(code/8) - 2*floor(code/16))}
vc4 c4s 0 {vddd * (floor(code/16) - 2*floor(code/32))}
rc0 c0s code0 {rsrc}
rc1 c1s code1 {rsrc}
rc2 c2s code2 {rsrc}
rc3 c3s code3 {rsrc}
rc4 c4s code4 {rsrc}

* power-down held low
vpd pds 0 0
rpd pds pd {rsrc}

xdut vdda vddd 0 clk pd inp inn vrefp vrefn ibias code0 code1 code2 code3 code4 bs sdm

* the register has its own supply so that the macro's vddd current stands apart
vreg vreg 0 {vddd}
xff ffq ffqn clk bs vreg vreg 0 sg13g2_dfrbp_1
cw_bs bs 0 20f
cw_ffq ffq 0 5f
