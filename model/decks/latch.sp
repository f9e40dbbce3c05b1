Model bench: trip point of the trim latch at the buffer's outputs, in the channel
.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @ROOT@/spice/rxfe.spice
.include @ROOT@/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
* the input current goes into the main TIA's input, behind the input switch that blank opens
iph 0 tia_in dc 0

* DAC at the first trial, code 8 with the half step on, and blank high as in the search
vcode3 dcode3 0 {vdd}
vcode2 dcode2 0 0
vcode1 dcode1 0 0
vcode0 dcode0 0 0
vhalf dhalf 0 {vdd}
vblank dblank 0 {vdd}

* One strobe from 3 ns. The search samples cmp at the next clock edge, 12.66 ns after the
* strobe leaves its bridge (77.76 MHz less the bridges' 0.2 ns), and each trial is read
* there. Small inputs take several ns to decide at ss, so a shorter window reads as offset.
vstrobe dstrobe 0 pulse(0 {vdd} 3n 0.1n 0.1n 20n 40n)

xdut src iref dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank cmp outp outn vdd vdig 0
+ pd tia_in x_p x_n x_p x_n cmfb cmfb dummy_in dummy_in dc dc tia_in bench_open

.control
set num_threads=1
save v(outp) v(outn) v(cmp)

* input current for zero output, from two operating points
op
let out_dark = v(outp) - v(outn)
set out_dark = $&out_dark
alter iph dc = 1u
op
let out_lit = v(outp) - v(outn)
let null_current = -$out_dark / ((out_lit - $out_dark) / 1u)

* Bisection on the input current, 2 uA (about 10 mV) either side of the null, each trial
* a strobe from the settled output. Variables carry the bounds across the runs' plots.
let low = null_current - 2u
let high = null_current + 2u
set low = $&low
set high = $&high
set out_low = none
set out_high = none
repeat 10
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter iph dc = $middle
  tran 100p 15.66n
  let out_diff = v(outp) - v(outn)
  meas tran out find out_diff at=2n
  let decision = v(cmp)[length(v(cmp)) - 1]
  if decision > 0.9
    set high = $middle
    set out_high = $&out
  else
    set low = $middle
    set out_low = $&out
  end
end

* the trip point between the highest output read as 0 and the lowest read as 1
echo "latch_below_v = $out_low"
echo "latch_above_v = $out_high"
.endc
.end
