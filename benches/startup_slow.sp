Start-up of the receive front end from a slow supply: 1 ms ramp, the bias cell's branch alone starts it
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 pwl(0 0 1m {vdd})
vdig vdig 0 pwl(0 0 1m {vdd})
iiref 0 iref pwl(0 0 1m 10u)
iph 0 src dc 0

* DAC at code 8 with the half step off, latch idle, and blank high, as the
* trim logic holds it from reset until the search ends
xdut src iref vdig 0 0 0 0 0 vdig cmp outp outn vdd vdig 0 bench_channel

* every tail, the CMFB load and both TIAs
.save
+ @m.xdut.xchannel.xchannel.xch.xmgt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xch.xmtt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xch.xmlp.msky130_fd_pr__pfet_01v8_lvt[id]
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
wrdata tails.txt
+ @m.xdut.xchannel.xchannel.xch.xmgt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xch.xmtt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xch.xmlp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xchannel.xchannel.xbuf.xmtail.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xota.xmt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xchannel.xchannel.xbias.xmi2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xtia.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xdummy.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xchannel.xchannel.xdc.xmb.msky130_fd_pr__nfet_01v8[id]
.endc
.end
