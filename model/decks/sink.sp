Model bench: light at which the average loop's sink runs out, loop closed
.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @ROOT@/spice/rxfe.spice
.include @ROOT@/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 0

* DAC at code 8 with the half step off, latch idle, blank low
xdut src iref vdig 0 0 0 0 0 0 cmp outp outn vdd vdig 0 bench_channel

.control
set num_threads=1
save v(outp) v(outn)

* While the sink keeps up, the loop holds the output near zero. Past its range the output
* rises with the light, and a bisection finds where it passes 20 mV. Operating points are
* used, not a DC sweep, because each step of the sweep ends in gmin stepping anyway.
set low = 0
set high = 3e-4
foreach current 0 3e-4
  alter iph dc = $current
  op
  let out = v(outp) - v(outn)
  echo "sink_point $current $&out"
end
repeat 14
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter iph dc = $middle
  op
  let out = v(outp) - v(outn)
  echo "sink_point $middle $&out"
  if out < 20m
    set low = $middle
  else
    set high = $middle
  end
end
.endc
.end
