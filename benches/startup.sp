Start-up of the receive front end: supply and iref ramp over 1 us
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 pwl(0 0 1u {vdd})
vdig vdig 0 pwl(0 0 1u {vdd})
iiref 0 iref pwl(0 0 1u 10u)
iph 0 src dc 0

* DAC at code 8 with the half step off, latch idle, and blank high, as the
* trim logic holds it from reset until the search ends
xdut src iref vdig 0 0 0 0 0 vdig cmp outp outn vdd vdig 0 bench_channel

* every tail, the CMFB load and both TIAs
.save v(outp) v(outn)
.save v(xdut.xchannel.xchannel.tia_out) v(xdut.xchannel.xchannel.dummy_out) v(xdut.xchannel.xchannel.xcm) v(xdut.xchannel.xchannel.ycm) v(xdut.xchannel.xchannel.ib_gm)
.save v(xdut.xchannel.xchannel.ib_tia) v(xdut.xchannel.xchannel.ib_buf) v(xdut.xchannel.xchannel.ib_ota) v(xdut.xchannel.xchannel.ib_dac) v(xdut.xchannel.cmfb)
.save v(xdut.xchannel.xchannel.ib_dc)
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
tran 1n 4u
let out_diff = v(outp) - v(outn)
wrdata startup_nodes.txt out_diff v(xdut.xchannel.xchannel.tia_out) v(xdut.xchannel.xchannel.dummy_out)
+ v(xdut.xchannel.xchannel.xcm) v(xdut.xchannel.xchannel.ycm) v(xdut.xchannel.cmfb)
+ v(xdut.xchannel.xchannel.ib_gm) v(xdut.xchannel.xchannel.ib_tia) v(xdut.xchannel.xchannel.ib_buf)
+ v(xdut.xchannel.xchannel.ib_ota) v(xdut.xchannel.xchannel.ib_dac) v(xdut.xchannel.xchannel.ib_dc)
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
