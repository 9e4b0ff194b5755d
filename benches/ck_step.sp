nosdmtrim integrator 2 step at the dac edges and comparator kickback
.include ../cells/integ2.spice
.include ../cells/dac.spice
.include ../cells/bias.spice
.include ../cells/comparator.spice

* supplies and bias
vdda vdda 0 {vdd}
* ideal references, the fixture of a block bench
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ibias vdda ibias 5u
xbias vdda 0 ibias vrefp vrefn vcm vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 bias

* retimer stand-in, bits 1 0 1 1 0 0 1 0 on the falling clock edges
vqr qrs 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.5u {vdd} 1.501u 0 2.5u 0 2.501u {vdd} 4.5u {vdd} 4.501u 0 6.5u 0 6.501u {vdd} 7.5u {vdd} 7.501u 0)
vqrb qrbs 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0 4.5u 0 4.501u {vdd} 6.5u {vdd} 6.501u 0 7.5u 0 7.501u {vdd})
rqr qrs qr 1k
rqrb qrbs qrb 1k
xdac vdda 0 vrefp vrefn qr qrb dac1p dac1n dac2p dac2n dac
cw_dac2p dac2p 0 20f
cw_dac2n dac2n 0 20f

* integrator 1 outputs held at the common mode
vx1 x1s 0 1.65
rx1p x1s x1p 1k
rx1n x1s x1n 1k

* code 15, the comparator clocked on the outputs, its clock falling just ahead of each dac edge as in the loop
vclk clks 0 pulse(0 {vdd} 1u 1n 1n 494n 1u)
rclk clks clk 1k
xi2 vdda 0 x1p x1n dac2p dac2n dac2p dac2n x2p x2n vcm vbp2 vbpc2 vbnc2 vbn2 vdda vdda vdda vdda 0 integ2
xcmp vdda 0 clk x2p x2n q qb comparator
cq q 0 20f
cqb qb 0 20f
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f

* zero state, as in the modulator decks
.ic v(x2p)=1.65 v(x2n)=1.65 v(xi2.sp)=1.65 v(xi2.sn)=1.65

.control
save v(x2p) v(x2n) v(dac2p) v(dac2n) v(clk)
save @n.xi2.xota.xpcas_p.nsg13_hv_pmos[ids] @n.xi2.xota.xpcas_n.nsg13_hv_pmos[ids] @n.xi2.xota.xncas_p.nsg13_hv_nmos[ids] @n.xi2.xota.xncas_n.nsg13_hv_nmos[ids] @n.xi2.xota.xsource_p.nsg13_hv_pmos[ids] @n.xi2.xota.xsource_n.nsg13_hv_pmos[ids] @n.xi2.xota.xsink_p.nsg13_hv_nmos[ids] @n.xi2.xota.xsink_n.nsg13_hv_nmos[ids] @n.xi2.xota.xctrl_p.nsg13_hv_nmos[ids] @n.xi2.xota.xctrl_n.nsg13_hv_nmos[ids]
tran 0.1n 8u 0 1n

let none = -999
let x2 = v(x2p) - v(x2n)
let cm = (v(x2p) + v(x2n)) / 2
let edge_worst = 0
let cm_worst = 0
let cm_late_worst = 0
let failed = 0

* ota2 output currents, positive out of the output
* An output can source no more than its top source, where the n cascode cuts off, and sink no
* more than its sinks less that top current, where the input device on its side cuts off.
let out_p = @n.xi2.xota.xpcas_p.nsg13_hv_pmos[ids] - @n.xi2.xota.xncas_p.nsg13_hv_nmos[ids]
let out_n = @n.xi2.xota.xpcas_n.nsg13_hv_pmos[ids] - @n.xi2.xota.xncas_n.nsg13_hv_nmos[ids]
let top_p = @n.xi2.xota.xsource_p.nsg13_hv_pmos[ids]
let top_n = @n.xi2.xota.xsource_n.nsg13_hv_pmos[ids]
let sink_room_p = @n.xi2.xota.xsink_p.nsg13_hv_nmos[ids] + @n.xi2.xota.xctrl_p.nsg13_hv_nmos[ids] - top_p
let sink_room_n = @n.xi2.xota.xsink_n.nsg13_hv_nmos[ids] + @n.xi2.xota.xctrl_n.nsg13_hv_nmos[ids] - top_n
let source_peak = -1
let source_limit = 1
let sink_peak = -1
let sink_limit = 1

* each dac edge: the x2 step in the first 30 ns against its value just before the edge,
* and the common-mode kick within 100 ns and after 300 ns
foreach edge 2.5u 4.5u 6.5u 7.5u
  let before = none
  let top = none
  let bottom = none
  let cm_before = none
  let cm_top = none
  let cm_bottom = none
  let cm_late = none
  meas tran before find x2 at=$edge
  meas tran cm_before find cm at=$edge
  let start = $edge + 1n
  let stop = $edge + 30n
  meas tran top max x2 from=$&start to=$&stop
  meas tran bottom min x2 from=$&start to=$&stop
  let stop = $edge + 100n
  meas tran cm_top max cm from=$&start to=$&stop
  meas tran cm_bottom min cm from=$&start to=$&stop
  let late = $edge + 300n
  meas tran cm_late find cm at=$&late
  foreach side p n
    let out_top = none
    let out_bottom = none
    let top_least = none
    let room_least = none
    meas tran out_top max out_$side from=$&start to=$&late
    meas tran out_bottom min out_$side from=$&start to=$&late
    meas tran top_least min top_$side from=$&start to=$&late
    meas tran room_least min sink_room_$side from=$&start to=$&late
    foreach m out_top out_bottom top_least room_least
      if $m = none
        echo error: meas $m failed on side $side at $edge
        let failed = 1
      end
    end
    let source_peak = (source_peak + out_top + abs(source_peak - out_top)) / 2
    let source_limit = (source_limit + top_least - abs(source_limit - top_least)) / 2
    let sink_peak = (sink_peak - out_bottom + abs(sink_peak + out_bottom)) / 2
    let sink_limit = (sink_limit + room_least - abs(sink_limit - room_least)) / 2
  end
  foreach m before top bottom cm_before cm_top cm_bottom cm_late
    if $m = none
      echo error: meas $m failed at $edge
      let failed = 1
    end
  end
  let jump = abs(top - before)
  let drop = abs(bottom - before)
  let step = (jump + drop + abs(jump - drop)) / 2
  let edge_worst = (edge_worst + step + abs(edge_worst - step)) / 2
  let kick = (abs(cm_top - cm_before) + abs(cm_bottom - cm_before) + abs(abs(cm_top - cm_before) - abs(cm_bottom - cm_before))) / 2
  let cm_worst = (cm_worst + kick + abs(cm_worst - kick)) / 2
  let rest = abs(cm_late - cm_before)
  let cm_late_worst = (cm_late_worst + rest + abs(cm_late_worst - rest)) / 2
end

* kickback: each output within 100 ns of a rising clock edge, against its level at the edge
* The falling edge's kick lands on a dac step and is counted in x2_step_mv.
let kick_worst = 0
foreach rise 3u 4u 5u 6u 7u
  let stop = $rise + 100n
  foreach node x2p x2n
    let level = none
    let high = none
    let low = none
    meas tran level find v($node) at=$rise
    meas tran high max v($node) from=$rise to=$&stop
    meas tran low min v($node) from=$rise to=$&stop
    foreach m level high low
      if $m = none
        echo error: meas $m failed on $node at $rise
        let failed = 1
      end
    end
    let kick = (abs(high - level) + abs(low - level) + abs(abs(high - level) - abs(low - level))) / 2
    let kick_worst = (kick_worst + kick + abs(kick_worst - kick)) / 2
  end
end

let x2_step_mv = 1000 * edge_worst
let kickback_x2_mv = 1000 * kick_worst
let cm_kick_mv = 1000 * cm_worst
let cm_after_300ns_mv = 1000 * cm_late_worst
let ota2_source_peak_ua = 1e6 * source_peak
let ota2_source_limit_ua = 1e6 * source_limit
let ota2_sink_peak_ua = 1e6 * sink_peak
let ota2_sink_limit_ua = 1e6 * sink_limit
print x2_step_mv cm_kick_mv cm_after_300ns_mv kickback_x2_mv
let ota2_source_share = source_peak / source_limit
let ota2_sink_share = sink_peak / sink_limit
print ota2_source_peak_ua ota2_source_limit_ua ota2_sink_peak_ua ota2_sink_limit_ua
print ota2_source_share ota2_sink_share
if failed = 1
  quit 1
end
.endc
.end
