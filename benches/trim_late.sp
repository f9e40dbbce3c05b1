Trim search when iref arrives after the supply, with reset released once iref has settled
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
* the chip's bias generator comes up 0.5 us late; reset follows 1 us after it
iiref 0 iref pwl(0 0 0.5u 0 0.6u 10u)
iph 0 src dc 0

* fixed input offset
* 3.2 uA into the dummy TIA's input for the whole run puts about -15 mV at the output
* (4.7 kOhm at tt), so a wrong first decision cannot end within 12 mV. It sits behind
* the input switch, which would blank it at the pad.
ifixed 0 dummy_in dc 3.2u

vclk clk 0 pulse(0 1.8 5n 0.1n 0.1n 6.33n 12.86n)
vrst rst_n 0 pwl(0 0 1.6u 0 1.601u 1.8)

xlogic clk rst_n cmp dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank blank done trim_logic
xdut src iref dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank cmp outp outn vdd vdig 0
+ pd tia_in x_p x_n x_p x_n cmfb cmfb dummy_in dummy_in dc dc tia_in bench_open

.save v(outp) v(outn) v(done) v(dcode3) v(dcode2) v(dcode1) v(dcode0)
.control
set num_threads=1
tran 0.2n 3.25u
meas tran done_at when v(done)=0.5 rise=1
* the search alone: its last cycle, after half has dropped and before blank falls
let window_start = done_at - 12n
let window_end = done_at - 1n
let out_diff = v(outp) - v(outn)
meas tran offset avg out_diff from=$&window_start to=$&window_end
meas tran before_search find out_diff at=2.8u
meas tran bit3 find v(dcode3) at=3.2u
meas tran bit2 find v(dcode2) at=3.2u
meas tran bit1 find v(dcode1) at=3.2u
meas tran bit0 find v(dcode0) at=3.2u
let code = 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
let offset_mv = abs(offset) * 1e3
let offset_signed_mv = offset * 1e3
let done_ns = done_at * 1e9
echo "done_ns = $&done_ns"
echo "code = $&code"
let before_search_mv = before_search * 1e3
echo "before_search_mv = $&before_search_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
