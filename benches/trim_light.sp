Trim search under PRBS7 light of 0 to 20 uA, which the channel blanks itself
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/tests/cases/prbs7_search.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u

* photodiode: dark at the operating point, then the pattern from the release of reset
* through the whole search
xlight light 0 prbs7_search
bphoto 0 src i = v(light)

* 77.76 MHz reference, reset released after 20 ns
vclk clk 0 pulse(0 1.8 5n 0.1n 0.1n 6.33n 12.86n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n 1.8)

xlogic clk rst_n cmp dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank blank done trim_logic
xdut src iref dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank cmp outp outn vdd vdig 0 bench_channel

.save v(outp) v(outn) v(done) v(dcode3) v(dcode2) v(dcode1) v(dcode0)
.control
set num_threads=1
tran 0.2n 1.47u
meas tran done_at when v(done)=0.5 rise=1
* the search alone: its last cycle, after half has dropped and before blank falls
let window_start = done_at - 12n
let window_end = done_at - 1n
let out_diff = v(outp) - v(outn)
meas tran offset avg out_diff from=$&window_start to=$&window_end
meas tran ripple pp out_diff from=$&window_start to=$&window_end
meas tran before_search avg out_diff from=1.1u to=1.2u
meas tran bit3 find v(dcode3) at=1.465u
meas tran bit2 find v(dcode2) at=1.465u
meas tran bit1 find v(dcode1) at=1.465u
meas tran bit0 find v(dcode0) at=1.465u
let code = 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
let offset_mv = abs(offset) * 1e3
let offset_signed_mv = offset * 1e3
let ripple_mv = ripple * 1e3
let before_search_mv = before_search * 1e3
let done_ns = done_at * 1e9
echo "done_ns = $&done_ns"
echo "code = $&code"
echo "before_search_mv = $&before_search_mv"
echo "ripple_mv = $&ripple_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
