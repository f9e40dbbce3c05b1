Model bench: transimpedance of the receive front end in the dark, and its low cutoff at 10 uA
.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @ROOT@/spice/rxfe.spice
.include @ROOT@/benches/fixture.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 0 ac 1

* DAC at code 8 with the half step off, latch idle, blank low
xdut src iref vdig 0 0 0 0 0 0 cmp outp outn vdd vdig 0 bench_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* low cutoff with the average loop closed on 10 uA of light
alter iph dc = 10u
op
ac dec 40 1e3 1e8
let zt_re = real(v(outp) - v(outn))
let zt_im = imag(v(outp) - v(outn))
wrdata model_ac_light.txt zt_re zt_im

* forward path in the dark, where the loop rests on its clamp
alter iph dc = 0
op
ac dec 40 1e5 2e10
let zt_re = real(v(outp) - v(outn))
let zt_im = imag(v(outp) - v(outn))
wrdata model_ac_dark.txt zt_re zt_im

* the model's reference figures, measured by ngspice apart from the fit
let zt_db = db(v(outp) - v(outn))
meas ac zt_ref_db find zt_db at=1e6
let level = zt_ref_db - 3
meas ac bw_hz when zt_db=$&level fall=1 from=1e6
meas ac zt_max_db max zt_db from=1e6
let peaking_db = zt_max_db - zt_ref_db
echo "spice_zt_dbohm = $&zt_ref_db"
echo "spice_bw_hz = $&bw_hz"
echo "spice_peaking_db = $&peaking_db"
.endc
.end
