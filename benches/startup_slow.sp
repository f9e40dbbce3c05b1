Start-up of the receive front end from a slow supply: 1 ms ramp, the bias cell's branch alone starts it
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/core_sense.spice

vsup vdd 0 pwl(0 0 1m {vdd})
vdig vdig 0 pwl(0 0 1m {vdd})
iiref 0 iref pwl(0 0 1m 10u)
iph 0 src dc 0

* DAC at code 8 with the half step off, latch idle, and blank high, as the
* trim logic holds it from reset until the search ends
xdut src iref vdig 0 0 0 0 0 vdig cmp outp outn vdd vdig 0 bench_channel

* replicas of the core's fingers, for its operating point
xsense xdut.xchannel.xchannel.dummy_out xdut.xchannel.x_p xdut.xchannel.xchannel.xch.gs
+ xdut.xchannel.xchannel.xch.ts xdut.xchannel.xchannel.yp xdut.xchannel.cmfb xdut.xchannel.xchannel.ib_gm
+ xdut.xchannel.xchannel.ib_tia vdd 0 core_sense

* every tail, the CMFB load and both TIAs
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
tran 1u 1.1m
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
