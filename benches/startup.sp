Start-up of the receive front end: supply and iref ramp over 1 us
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/core_sense.spice

* the dc values are the final ones, for the operating point that the end of the ramp is judged against
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdig vdig 0 dc {vdd} pwl(0 0 1u {vdd})
iiref 0 iref dc 10u pwl(0 0 1u 10u)
iph 0 src dc 0

* DAC at code 8 with the half step off, latch idle, and blank high, as the
* trim logic holds it from reset until the search ends
xdut src iref vdig 0 0 0 0 0 vdig cmp outp outn vdd vdig 0 bench_channel

* replicas of the core's fingers, for its operating point
xsense xdut.xchannel.xchannel.dummy_out xdut.xchannel.x_p xdut.xchannel.xchannel.xch.gs
+ xdut.xchannel.xchannel.xch.ts xdut.xchannel.xchannel.yp xdut.xchannel.cmfb xdut.xchannel.xchannel.ib_gm
+ xdut.xchannel.xchannel.ib_tia vdd 0 core_sense

* every tail, the CMFB load and both TIAs
.save v(outp) v(outn)
.save v(xdut.xchannel.xchannel.tia_out) v(xdut.xchannel.xchannel.dummy_out) v(xdut.xchannel.xchannel.xcm) v(xdut.xchannel.xchannel.ycm) v(xdut.xchannel.xchannel.ib_gm)
.save v(xdut.xchannel.xchannel.ib_tia) v(xdut.xchannel.xchannel.ib_buf) v(xdut.xchannel.xchannel.ib_ota) v(xdut.xchannel.xchannel.ib_dac) v(xdut.xchannel.cmfb)
.save v(xdut.xchannel.xchannel.ib_dc)
.save
+ @m.xsense.xgm_tail.msky130_fd_pr__nfet_01v8[id]
+ @m.xsense.xstage_tail.msky130_fd_pr__nfet_01v8[id]
+ @m.xsense.xstage_load.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xchannel.xchannel.xbuf.xmtail.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xota.xmt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xchannel.xchannel.xbias.xmi2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xtia.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xdummy.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xdc.xmb.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_diff = v(outp) - v(outn)
foreach node out_diff v(xdut.xchannel.xchannel.tia_out) v(xdut.xchannel.xchannel.dummy_out) v(xdut.xchannel.xchannel.xcm) v(xdut.xchannel.xchannel.ycm) v(xdut.xchannel.cmfb) v(xdut.xchannel.xchannel.ib_gm) v(xdut.xchannel.xchannel.ib_tia) v(xdut.xchannel.xchannel.ib_buf) v(xdut.xchannel.xchannel.ib_ota) v(xdut.xchannel.xchannel.ib_dac) v(xdut.xchannel.xchannel.ib_dc)
  let level = $node
  echo "op_point $node $&level"
end

tran 1n 4u
let out_diff = v(outp) - v(outn)
wrdata startup_nodes.txt out_diff v(xdut.xchannel.xchannel.tia_out) v(xdut.xchannel.xchannel.dummy_out)
+ v(xdut.xchannel.xchannel.xcm) v(xdut.xchannel.xchannel.ycm) v(xdut.xchannel.cmfb)
+ v(xdut.xchannel.xchannel.ib_gm) v(xdut.xchannel.xchannel.ib_tia) v(xdut.xchannel.xchannel.ib_buf)
+ v(xdut.xchannel.xchannel.ib_ota) v(xdut.xchannel.xchannel.ib_dac) v(xdut.xchannel.xchannel.ib_dc)
* the core's currents from one finger's replica, times the finger count
let gm_tail = @m.xsense.xgm_tail.msky130_fd_pr__nfet_01v8[id] * 42
let stage_tail = @m.xsense.xstage_tail.msky130_fd_pr__nfet_01v8[id] * 42
let stage_load = @m.xsense.xstage_load.msky130_fd_pr__pfet_01v8_lvt[id] * 8
wrdata tails.txt gm_tail stage_tail stage_load
+ @m.xdut.xchannel.xchannel.xbuf.xmtail.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xota.xmt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xchannel.xchannel.xbias.xmi2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xtia.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xdummy.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xdc.xmb.msky130_fd_pr__nfet_01v8[id]
.endc
.end
