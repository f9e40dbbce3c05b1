Whole receive channel: power-up, trim search, steady light, then two PRBS7 periods at 622.08 Mb/s
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/tests/cases/prbs7_link.spice

* supply and iref ramp together over 1 us, reset is released at the end of the ramp
vsup vdd 0 pwl(0 0 1u {vdd})
vdig vdig 0 pwl(0 0 1u {vdd})
iiref 0 iref pwl(0 0 1u 10u)
vclk clk 0 pulse(0 1.8 5n 0.1n 0.1n 6.33n 12.86n)
vrst rst_n 0 pwl(0 0 1u 0 1.001u 1.8)

* photodiode: the pattern's current, kept dark while blank is high
xlight light 0 prbs7_light
bphoto 0 src i = v(light) * (1 - v(blank))

* Dark current of 3.3 uA puts about +15 mV on the output before the trim, so a wrong
* first decision of the search shows in the trimmed offset.
idark 0 src pwl(0 0 1u 3.3u)

xlogic clk rst_n cmp dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank blank done trim_logic
xdut src iref dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank cmp outp outn vdd vdig 0 bench_channel

.save v(outp) v(outn) v(done) v(dcode3) v(dcode2) v(dcode1) v(dcode0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 8.4u 2.3u
meas tran done_at when v(done)=0.5 rise=1
meas tran bit3 find v(dcode3) at=2.5u
meas tran bit2 find v(dcode2) at=2.5u
meas tran bit1 find v(dcode1) at=2.5u
meas tran bit0 find v(dcode0) at=2.5u
let code = 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
let done_ns = done_at * 1e9
echo "done_ns = $&done_ns"
echo "code = $&code"
let out_diff = v(outp) - v(outn)
wrdata link_out.txt out_diff v(done)
.endc
.end
