Loop gain of the drawn Cherry-Hooper core's TIA stage by Tian's injection

* Surroundings from their schematics. Only the core is a cell of this bench, so it alone
* is replaced by its extraction.
.include $ROOT/build/sim/bias.spice
.include $ROOT/build/sim/tia.spice
.include $ROOT/build/sim/cmfb_ota.spice
.include $ROOT/build/sim/obuf.spice

vsup vdd 0 {vdd}
iiref 0 iref 10u
rref iref 0 1meg
cref iref 0 100f

* bias, with resistors standing in for the DAC's diode on its 10 uA sink and for the
* average loop's diode on its 10 uA source
xbias iref ib_gm ib_tia ib_buf ib_ota ib_dac ib_dc vdd 0 bias
rdac vdd ib_dac 60k
rdc ib_dc 0 60k

* main and dummy TIA at their trip points, each input with the photodiode and pad
xtia pd pd tia_out vdd 0 tia
xdummy dummy_in dummy_in dummy_out vdd 0 tia
cpd pd 0 300f
cdummy dummy_in 0 300f

* core, its CMFB amplifier with the loop closed, and the buffer into the CDR load
xch dummy_out tia_out ch_xp ch_xn ch_fbp ch_fbn yp yn xcm ycm cmfb ib_gm ib_tia vdd 0 ch_core
xota ycm xcm cmfb ib_ota vdd 0 cmfb_ota
xbuf yp yn outp outn ib_buf vdd 0 obuf
cload_p outp 0 50f
cload_n outn 0 50f

* Gm pair's p-well junction to vdd, which the C-only extraction counts only in part
cwell xch.gs vdd 44f

* wiring between blocks
cw_tia tia_out 0 10f
cw_dummy_out dummy_out 0 10f
cw_yp yp 0 10f
cw_yn yn 0 10f
cw_xcm xcm 0 10f
cw_ycm ycm 0 10f
cw_cmfb cmfb 0 10f
cw_outp outp 0 10f
cw_outn outn 0 10f

* probes: a voltage source from the returning side to the forward input, a current into the input
vprobe_chp ch_fbp ch_xp dc 0 ac 0
vprobe_chn ch_fbn ch_xn dc 0 ac 0
iprobe_chp 0 ch_xp dc 0 ac 0
iprobe_chn 0 ch_xn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* common modes at the operating point, which the CMFB loop holds equal
op
let x_cm = v(xcm)
let y_cm = v(ycm)
echo "x_cm_v = $&x_cm"
echo "y_cm_v = $&y_cm"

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
echo "core_done = 1"
.endc
.end
