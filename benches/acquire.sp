Acquisition of the average-photocurrent loop: after the search, 20 us of dark, then 10 uA of light
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u

* blank falls at the end of the search, the light appears 20 us later
vblank dblank 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
iph 0 src pwl(0 0 20.5u 0 20.501u 10u)

* the code the search leaves, one step either side of the best at tt (7), half low
vcode3 dcode3 0 0
vcode2 dcode2 0 {vdd}
vcode1 dcode1 0 {vdd}
vcode0 dcode0 0 0
vhalf dhalf 0 0
vstrobe dstrobe 0 0

xdut src iref dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank cmp outp outn vdd vdig 0 bench_channel

.save v(outp) v(outn) v(vdd) v(xdut.xchannel.dc)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply

* code 6, a positive dark offset that the loop sinks in the dark
tran 5n 28.5u
let out_diff = v(outp) - v(outn)
wrdata acquire_low.txt out_diff

* code 8, a negative dark offset that leaves the integrator on its clamp
alter vcode3 dc = $supply
alter vcode2 dc = 0
alter vcode1 dc = 0
tran 5n 28.5u
let out_diff = v(outp) - v(outn)
wrdata acquire_high.txt out_diff
.endc
.end
