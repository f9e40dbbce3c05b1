Trim latch in the channel: trip point at the buffer's outputs by a slow photocurrent ramp
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u

* DAC at the first trial, code 8 with the half step on, and the average loop held by
* blank as during the search
vcode3 dcode3 0 {vdd}
vcode2 dcode2 0 0
vcode1 dcode1 0 0
vcode0 dcode0 0 0
vhalf dhalf 0 {vdd}

* strobed every two clock cycles from 300 ns, high for one cycle as in the search, which
* reads cmp at the next edge; small inputs take several ns to decide at ss, so a shorter
* strobe would read that delay as offset
vstrobe dstrobe 0 pulse(0 {vdd} 300n 0.1n 0.1n 12.66n 25.72n)

* input current: a steady part that nulls the channel's offset, found below, and a ramp
* of 6 uA over 3.2 us, 0.13 to 0.18 mV a strobe at the output
* Both go into the main TIA's input behind the input switch, which blanks the pad here.
iph 0 tia_in dc 0
iramp 0 tia_in pwl(0 -3u 250n -3u 3450n 3u)

xdut src iref dcode3 dcode2 dcode1 dcode0 dhalf dstrobe vdig cmp outp outn vdd vdig 0
+ pd tia_in x_p x_n x_p x_n cmfb cmfb dummy_in dummy_in dc dc tia_in bench_open

.control
set num_threads=1
save v(outp) v(outn) v(cmp) v(dstrobe)

* steady photocurrent for zero output
* Two operating points give the transimpedance, and iph is set so that the ramp's
* middle sits at zero differential.
alter iramp pwl = [ 0 0 1 0 ]
op
let out_dark = v(outp) - v(outn)
set out_dark = $&out_dark
alter iph dc = 1u
op
let out_lit = v(outp) - v(outn)
set out_lit = $&out_lit
let zt = ($out_lit - $out_dark) / 1u
let null_current = -$out_dark / zt
set null_current = $&null_current
let zt_kohm = zt / 1e3
set zt_kohm = $&zt_kohm
alter iph dc = $null_current
alter iramp pwl = [ 0 -3u 250n -3u 3450n 3u ]

tran 200p 3450n
let out_diff = v(outp) - v(outn)
meas tran t_trip when v(cmp)=0.9 rise=1 from=310n

* output 1 ns before the deciding strobe
* The latch's regeneration kicks the buffer's outputs by up to 1 mV before cmp rises,
* so the trip point is read ahead of the strobe that made the first 1.
meas tran t_strobe when v(dstrobe)=0.9 rise=last from=310n to=$&t_trip
let t_before = t_strobe - 1n
meas tran v_trip find out_diff at=$&t_before
let offset_mv = v_trip * 1e3
echo "zt_kohm = $zt_kohm"
print offset_mv
.endc
.end
