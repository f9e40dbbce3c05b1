Output of the receive front end under steady light, average loop closed
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 10u

* DAC at code 8 with the half step off, latch idle, blank low
xdut src iref vdig 0 0 0 0 0 0 cmp outp outn vdd vdig 0 bench_channel

.control
set num_threads=1

* The integrator node's current balance is printed with each point, and the figure only
* if it holds: a failed operating point falls back to a transient one, which can stop
* with the slow loop unsettled.
op
let balance = @m.xdut.xchannel.xchannel.xdc.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
+ - @m.xdut.xchannel.xchannel.xdc.xmib.msky130_fd_pr__nfet_01v8_lvt[id]
+ - @m.xdut.xchannel.xchannel.xdc.xmcl.msky130_fd_pr__pfet_01v8_lvt[id]
let balance_na = balance * 1e9
let sink_ua = @m.xdut.xchannel.xchannel.xdc.xms.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let ctl_v = v(xdut.xchannel.dc)
let out_mv = (v(outp) - v(outn)) * 1e3
echo "balance_na = $&balance_na"
echo "sink_ua = $&sink_ua"
echo "ctl_v = $&ctl_v"
echo "offset_signed_mv = $&out_mv"
if abs(balance_na) < 1
  let offset_mv = abs(out_mv)
  echo "offset_mv = $&offset_mv"
end

* range: 50 uA, 100 mV below the corner's supply
let supply_low = v(vdd) - 0.1
set supply_low = $&supply_low
alter vsup dc = $supply_low
alter iph dc = 50u
op
let balance = @m.xdut.xchannel.xchannel.xdc.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
+ - @m.xdut.xchannel.xchannel.xdc.xmib.msky130_fd_pr__nfet_01v8_lvt[id]
+ - @m.xdut.xchannel.xchannel.xdc.xmcl.msky130_fd_pr__pfet_01v8_lvt[id]
let balance_na = balance * 1e9
let sink_ua = @m.xdut.xchannel.xchannel.xdc.xms.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let ctl_v = v(xdut.xchannel.dc)
let out_mv = (v(outp) - v(outn)) * 1e3
echo "range_balance_na = $&balance_na"
echo "range_sink_ua = $&sink_ua"
echo "range_ctl_v = $&ctl_v"
echo "range_signed_mv = $&out_mv"
if abs(balance_na) < 1
  let range_error_mv = abs(out_mv)
  echo "range_error_mv = $&range_error_mv"
end
.endc
.end
