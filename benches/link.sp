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

* photodiode: the pattern's current from the start of the ramp, so the search runs under
* 10 uA of light that the channel must blank itself
xlight light 0 prbs7_light
bphoto 0 src i = v(light)

* fixed input offset
* 3.3 uA drawn out of the dummy TIA's input puts about +15 mV on the output before the
* trim, so a wrong first decision of the search shows in the trimmed offset. It sits
* behind the input switch, which would blank it at the pad.
ioffset dummy_in 0 pwl(0 0 1u 3.3u)

xlogic clk rst_n cmp dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank blank done trim_logic
xdut src iref dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank cmp outp outn vdd vdig 0
+ pd tia_in x_p x_n x_p x_n cmfb cmfb dummy_in dummy_in dc dc tia_in bench_open

.save v(outp) v(outn) v(done) v(dcode3) v(dcode2) v(dcode1) v(dcode0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 8.4u 2.2u
meas tran done_at when v(done)=0.5 rise=1
* the untrimmed output at code 8, before the first decision at 2.27 us
let out_diff = v(outp) - v(outn)
meas tran before_search avg out_diff from=2.2u to=2.25u
let before_search_mv = before_search * 1e3
echo "before_search_mv = $&before_search_mv"
meas tran bit3 find v(dcode3) at=2.5u
meas tran bit2 find v(dcode2) at=2.5u
meas tran bit1 find v(dcode1) at=2.5u
meas tran bit0 find v(dcode0) at=2.5u
let code = 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
let done_ns = done_at * 1e9
echo "done_ns = $&done_ns"
echo "code = $&code"
wrdata link_out.txt out_diff v(done)
.endc
.end
