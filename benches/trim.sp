Trim search of the receive front end from the operating point, photocurrent zero, then the DAC staircase
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 0

* 77.76 MHz reference, reset released after 20 ns
vclk clk 0 pulse(0 1.8 5n 0.1n 0.1n 6.33n 12.86n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n 1.8)

xlogic clk rst_n cmp lcode3 lcode2 lcode1 lcode0 lhalf dstrobe lblank blank done trim_logic

* staircase after the search
* From 1.6 us the bench takes the codes from the logic and steps the same sample through
* codes 0 to 15 with the half step off, 25 ns a code, so the search can be judged against
* this sample's own best code. blank stays high meanwhile, so the average loop is held
* as during the search.
vstair stair 0 pwl(0 0 1.6u 0 1.6001u 1)
vstair3 scode3 0 pulse(0 1.8 1.8u 0.1n 0.1n 200n 400n)
vstair2 scode2 0 pulse(0 1.8 1.7u 0.1n 0.1n 100n 200n)
vstair1 scode1 0 pulse(0 1.8 1.65u 0.1n 0.1n 50n 100n)
vstair0 scode0 0 pulse(0 1.8 1.625u 0.1n 0.1n 25n 50n)
bsel3 dcode3 0 v = v(lcode3) * (1 - v(stair)) + v(scode3) * v(stair)
bsel2 dcode2 0 v = v(lcode2) * (1 - v(stair)) + v(scode2) * v(stair)
bsel1 dcode1 0 v = v(lcode1) * (1 - v(stair)) + v(scode1) * v(stair)
bsel0 dcode0 0 v = v(lcode0) * (1 - v(stair)) + v(scode0) * v(stair)
bselh dhalf 0 v = v(lhalf) * (1 - v(stair))
bselb dblank 0 v = v(lblank) * (1 - v(stair)) + 1.8 * v(stair)

xdut src iref dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank cmp outp outn vdd vdig 0 bench_channel

.save v(outp) v(outn) v(done) v(lcode3) v(lcode2) v(lcode1) v(lcode0) v(lhalf)
.control
set num_threads=1
tran 0.2n 2.0u
meas tran done_at when v(done)=0.5 rise=1
* the search alone: its last cycle, after half has dropped and before blank falls
let window_start = done_at - 12n
let window_end = done_at - 1n
let out_diff = v(outp) - v(outn)
meas tran offset avg out_diff from=$&window_start to=$&window_end
meas tran bit3 find v(lcode3) at=1.59u
meas tran bit2 find v(lcode2) at=1.59u
meas tran bit1 find v(lcode1) at=1.59u
meas tran bit0 find v(lcode0) at=1.59u
meas tran half_end find v(lhalf) at=1.59u
let code = 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)

* best code: the staircase output nearest zero, each code averaged over its last 10 ns
let best_code = -1
let best_abs = 1
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let slot_start = 1.615u + $step * 25n
  let slot_end = slot_start + 10n
  meas tran stair_level avg out_diff from=$&slot_start to=$&slot_end
  let level_mv = stair_level * 1e3
  echo "stair_mv_c$step = $&level_mv"
  if abs(stair_level) < best_abs
    let best_abs = abs(stair_level)
    let best_code = $step
  end
end

let code_error = abs(code - best_code)
let offset_mv = abs(offset) * 1e3
let offset_signed_mv = offset * 1e3
let done_ns = done_at * 1e9
echo "done_ns = $&done_ns"
echo "code = $&code"
echo "best_code = $&best_code"
echo "code_error = $&code_error"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
