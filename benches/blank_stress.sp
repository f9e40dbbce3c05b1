Thin-oxide stress in the input switch at both edges of blank, with the supply up
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 0

* blank low at the operating point, raised as a reset raises it, held for 100 ns and
* lowered as done lowers it, through the fixture's kit inverters
vblank dblank 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)

* DAC at code 8 with the half step off, latch idle
xdut src iref vdig 0 0 0 0 0 dblank cmp outp outn vdd vdig 0 bench_channel

.save v(outp) v(outn) v(vdd) v(xdut.pd) v(xdut.xchannel.tia_in) v(xdut.blank)
.save v(xdut.xchannel.xchannel.xblank.gate) v(xdut.xchannel.xchannel.xblank.kick)
.save v(xdut.xchannel.xchannel.xblank.blank_n) v(xdut.xchannel.xchannel.xblank.dump)
.save v(xdut.xchannel.xchannel.xblank.head) v(xdut.xchannel.xchannel.xblank.late)
.save v(xdut.xchannel.xchannel.xblank.nor_mid)
.save v(xdut.xchannel.xchannel.dummy_pad) v(xdut.xchannel.dummy_in)
.save v(xdut.xchannel.xchannel.xblank_dummy.gate) v(xdut.xchannel.xchannel.xblank_dummy.kick)
.save v(xdut.xchannel.xchannel.xblank_dummy.blank_n) v(xdut.xchannel.xchannel.xblank_dummy.dump)
.save v(xdut.xchannel.xchannel.xblank_dummy.head) v(xdut.xchannel.xchannel.xblank_dummy.late)
.save v(xdut.xchannel.xchannel.xblank_dummy.nor_mid)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every net of both copies of in_blank, named after the cell's own nets; the dummy
* copy's blank and both copies' vss are ground
foreach light 0 50u
  alter iph dc = $light
  tran 0.02n 200n
  let out_diff = v(outp) - v(outn)
  let ground = 0 * v(vdd)
  let main_pad = v(xdut.pd)
  let main_tia = v(xdut.xchannel.tia_in)
  let main_blank = v(xdut.blank)
  let main_vdd = v(vdd)
  let main_vss = ground
  let main_gate = v(xdut.xchannel.xchannel.xblank.gate)
  let main_kick = v(xdut.xchannel.xchannel.xblank.kick)
  let main_blank_n = v(xdut.xchannel.xchannel.xblank.blank_n)
  let main_dump = v(xdut.xchannel.xchannel.xblank.dump)
  let main_head = v(xdut.xchannel.xchannel.xblank.head)
  let main_late = v(xdut.xchannel.xchannel.xblank.late)
  let main_nor_mid = v(xdut.xchannel.xchannel.xblank.nor_mid)
  let dummy_pad = v(xdut.xchannel.xchannel.dummy_pad)
  let dummy_tia = v(xdut.xchannel.dummy_in)
  let dummy_blank = ground
  let dummy_vdd = v(vdd)
  let dummy_vss = ground
  let dummy_gate = v(xdut.xchannel.xchannel.xblank_dummy.gate)
  let dummy_kick = v(xdut.xchannel.xchannel.xblank_dummy.kick)
  let dummy_blank_n = v(xdut.xchannel.xchannel.xblank_dummy.blank_n)
  let dummy_dump = v(xdut.xchannel.xchannel.xblank_dummy.dump)
  let dummy_head = v(xdut.xchannel.xchannel.xblank_dummy.head)
  let dummy_late = v(xdut.xchannel.xchannel.xblank_dummy.late)
  let dummy_nor_mid = v(xdut.xchannel.xchannel.xblank_dummy.nor_mid)
  wrdata stress_$light out_diff main_pad main_tia main_blank main_vdd main_vss main_gate
  + main_kick main_blank_n main_dump main_head main_late main_nor_mid dummy_pad dummy_tia
  + dummy_blank dummy_vdd dummy_vss dummy_gate dummy_kick dummy_blank_n dummy_dump dummy_head
  + dummy_late dummy_nor_mid
end
.endc
.end
