Supply power of the receive front end, from a transient after start-up
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
* the bench's logic drivers have a supply of their own, so they are not counted
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 0

* DAC at code 8 with the half step off, latch idle
xdut src iref vdig 0 0 0 0 0 0 cmp outp outn vdd vdig 0 bench_channel

.save v(vdd) i(vsup)
.control
set num_threads=1
tran 0.5n 300n
meas tran supply avg v(vdd) from=200n to=300n
meas tran current avg i(vsup) from=200n to=300n
let power_mw = -supply * current * 1e3
let current_ma = -current * 1e3
echo "supply_ma = $&current_ma"
echo "power_mw = $&power_mw"
.endc
.end
