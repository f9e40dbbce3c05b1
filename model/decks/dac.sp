Model bench: output of the receive front end at each offset DAC code and half state, photocurrent zero
.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @ROOT@/spice/rxfe.spice
.include @ROOT@/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 0

vcode3 dcode3 0 0
vcode2 dcode2 0 0
vcode1 dcode1 0 0
vcode0 dcode0 0 0
vhalf dhalf 0 0
vstrobe dstrobe 0 0
* blank high as in the search, so the average loop's sink is off
vblank dblank 0 {vdd}

xdut src iref dcode3 dcode2 dcode1 dcode0 dhalf dstrobe dblank cmp outp outn vdd vdig 0 bench_channel

.control
set num_threads=1
op
* variables carry values across operating points; vectors stay behind in their plot
let supply = v(vdd)
set supply = $&supply
foreach half 0 1
  let level = $half * $supply
  alter vhalf dc = $&level
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit3 = floor($code / 8)
    let bit2 = floor($code / 4) - 2 * bit3
    let bit1 = floor($code / 2) - 2 * floor($code / 4)
    let bit0 = $code - 2 * floor($code / 2)
    let level3 = bit3 * $supply
    let level2 = bit2 * $supply
    let level1 = bit1 * $supply
    let level0 = bit0 * $supply
    alter vcode3 dc = $&level3
    alter vcode2 dc = $&level2
    alter vcode1 dc = $&level1
    alter vcode0 dc = $&level0
    op
    let out = v(outp) - v(outn)
    echo "dac_point $half $code $&out"
  end
end
.endc
.end
