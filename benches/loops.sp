Loop gains of the receive front end by Tian's injection: CMFB, TIA, Cherry-Hooper and average loops
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 0

* DAC at code 8 with the half step off, latch idle, blank low
xdut src iref vdig 0 0 0 0 0 0 cmp outp outn vdd vdig 0
+ pd tia_fb ch_xp ch_xn ch_fbp ch_fbn cmfb_out cmfb_in dummy_in dummy_fb dc_ctl dc_gate tia_in bench_open

* probes: a voltage source from the returning side to the forward input, a current into the input
vprobe_tia tia_fb tia_in dc 0 ac 0
iprobe_tia 0 tia_in dc 0 ac 0
vprobe_chp ch_fbp ch_xp dc 0 ac 0
vprobe_chn ch_fbn ch_xn dc 0 ac 0
iprobe_chp 0 ch_xp dc 0 ac 0
iprobe_chn 0 ch_xn dc 0 ac 0
vprobe_cm cmfb_out cmfb_in dc 0 ac 0
iprobe_cm 0 cmfb_in dc 0 ac 0
vprobe_dummy dummy_fb dummy_in dc 0 ac 0
iprobe_dummy 0 dummy_in dc 0 ac 0
vprobe_dc dc_ctl dc_gate dc 0 ac 0
iprobe_dc 0 dc_gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter vprobe_cm ac = 1
ac dec 40 1e3 1e11
wrdata cmfb_v.txt v(cmfb_in)
alter vprobe_cm ac = 0
alter iprobe_cm ac = 1
ac dec 40 1e3 1e11
wrdata cmfb_i.txt i(vprobe_cm)
alter iprobe_cm ac = 0

alter vprobe_tia ac = 1
ac dec 40 1e3 1e11
wrdata tia_v.txt v(tia_in)
alter vprobe_tia ac = 0
alter iprobe_tia ac = 1
ac dec 40 1e3 1e11
wrdata tia_i.txt i(vprobe_tia)
alter iprobe_tia ac = 0

alter vprobe_dummy ac = 1
ac dec 40 1e3 1e11
wrdata tia_dummy_v.txt v(dummy_in)
alter vprobe_dummy ac = 0
alter iprobe_dummy ac = 1
ac dec 40 1e3 1e11
wrdata tia_dummy_i.txt i(vprobe_dummy)
alter iprobe_dummy ac = 0

* differential injection: half a unit each side, so the differential source is one unit
alter vprobe_chp ac = 0.5
alter vprobe_chn ac = -0.5
ac dec 40 1e3 1e11
let ch_x = v(ch_xp) - v(ch_xn)
wrdata ch_v.txt ch_x
alter vprobe_chp ac = 0
alter vprobe_chn ac = 0
alter iprobe_chp ac = 1
alter iprobe_chn ac = -1
ac dec 40 1e3 1e11
let ch_i = (i(vprobe_chp) - i(vprobe_chn)) / 2
wrdata ch_i.txt ch_i
alter iprobe_chp ac = 0
alter iprobe_chn ac = 0

* the average loop works on light, so it is opened at 10 uA
alter iph dc = 10u
alter vprobe_dc ac = 1
ac dec 20 100 1e10
wrdata dc_v.txt v(dc_gate)
* the integrator alone, from the output to its capacitor
let dc_int = db(v(dc_ctl) / (v(outp) - v(outn)))
meas ac dc_int_gain_db find dc_int at=100
alter vprobe_dc ac = 0
alter iprobe_dc ac = 1
ac dec 20 100 1e10
wrdata dc_i.txt i(vprobe_dc)
echo "loops_done = 1"
.endc
.end
