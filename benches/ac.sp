AC transimpedance of the receive front end, at the corner's supply and 100 mV below, and its low cutoff
.include $ROOT/spice/rxfe.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/core_sense.spice

vsup vdd 0 {vdd}
vdig vdig 0 {vdd}
iiref 0 iref 10u
iph 0 src dc 0 ac 1

* DAC at code 8 with the half step off, latch idle, blank low
xdut src iref vdig 0 0 0 0 0 0 cmp outp outn vdd vdig 0 bench_channel

* replicas of the core's fingers, for its operating point
xsense xdut.xchannel.xchannel.dummy_out xdut.xchannel.x_p xdut.xchannel.xchannel.xch.gs
+ xdut.xchannel.xchannel.xch.ts xdut.xchannel.xchannel.yp xdut.xchannel.cmfb xdut.xchannel.xchannel.ib_gm
+ xdut.xchannel.xchannel.ib_tia vdd 0 core_sense

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply_low = v(vdd) - 0.1
* variables carry values across analyses; vectors stay behind in their plot
set supply_low = $&supply_low

* saturation margins of every tail, load and pair at the corner's supply
let margin_min = 1e6
let margin = (abs(@m.xsense.xgm_pair.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsense.xgm_pair.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_gm_pair_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xsense.xgm_tail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsense.xgm_tail.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_gm_tail_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xsense.xstage_pair.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsense.xstage_pair.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_tia_stage_pair_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xsense.xstage_tail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsense.xstage_tail.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_tia_stage_tail_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xsense.xstage_load.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsense.xstage_load.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "margin_tia_stage_load_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xdut.xchannel.xchannel.xota.xmin.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.xchannel.xota.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_ota_input_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xdut.xchannel.xchannel.xota.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xchannel.xchannel.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_ota_tail_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xdut.xchannel.xchannel.xbuf.xminp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.xchannel.xbuf.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_buffer_pair_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xdut.xchannel.xchannel.xbuf.xmtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xchannel.xchannel.xbuf.xmtail.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_buffer_tail_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end

* the average loop's devices with 10 uA of light, where the loop works
set margin_min = $&margin_min
alter iph dc = 10u
op
let margin_min = $margin_min
let margin = (abs(@m.xdut.xchannel.xchannel.xdc.xmia.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.xchannel.xdc.xmia.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_loop_pair_a_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xdut.xchannel.xchannel.xdc.xmib.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.xchannel.xdc.xmib.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_loop_pair_b_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xdut.xchannel.xchannel.xdc.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.xchannel.xdc.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "margin_loop_mirror_a_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xdut.xchannel.xchannel.xdc.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.xchannel.xdc.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "margin_loop_mirror_b_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xdut.xchannel.xchannel.xdc.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xchannel.xchannel.xdc.xmt.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_loop_tail_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xdut.xchannel.xchannel.xdc.xmg.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.xchannel.xdc.xmg.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "margin_loop_transconductor_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let margin = (abs(@m.xdut.xchannel.xchannel.xdc.xms.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.xchannel.xdc.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_loop_sink_mv = $&margin"
if margin < margin_min
  let margin_min = margin
end
let ctl_v = v(xdut.xchannel.dc)
echo "loop_ctl_v = $&ctl_v"
echo "margin_min_mv = $&margin_min"

* low cutoff: the average loop closed on 10 uA of light
ac dec 40 1e3 1e8
let zt_light = db(v(outp) - v(outn))
meas ac zt_mid find zt_light at=1e7
let zt_rel_light = zt_light - zt_mid + 3
meas ac f_low when zt_rel_light=0 rise=1
let f_low_khz = f_low / 1e3
echo "zt_mid_dbohm = $&zt_mid"
echo "f_low_khz = $&f_low_khz"

* the rest in the dark
alter iph dc = 0
op

* output common mode into the CDR
let out_cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm"

ac dec 40 1e5 2e10
let ztdb = db(v(outp) - v(outn))
meas ac zt_lf find ztdb at=1e6
meas ac zt_peak max ztdb from=1e6 to=2e10
let zt_rel = ztdb - zt_lf + 3
meas ac bw when zt_rel=0 fall=1
let bw_mhz = bw / 1e6
let peaking_db = zt_peak - zt_lf
echo "zt_dbohm = $&zt_lf"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
wrdata zt_curve.txt ztdb
set zt_nominal = $&zt_lf

* headroom: the same 100 mV below the corner's supply
alter vsup dc = $supply_low
ac dec 40 1e5 2e10
let ztdb_low = db(v(outp) - v(outn))
meas ac zt_low find ztdb_low at=1e6
let zt_drop_db = $zt_nominal - zt_low
echo "zt_low_dbohm = $&zt_low"
echo "zt_drop_db = $&zt_drop_db"
.endc
.end
