* Receive front end channel

* Channel with its loop ports brought out, for the loop-gain bench
.subckt rxfe_open pd iref code3 code2 code1 code0 half strobe blank cmp outp outn vdd vss
+ tia_fb ch_xp ch_xn ch_fbp ch_fbn cmfb_out cmfb_in dummy_in dummy_fb dc_ctl dc_gate tia_in

* input blanking: the pad is steered to a dump node while blank is high
xblank pd tia_in blank vdd vss in_blank

* main and dummy TIA
xtia tia_in tia_fb tia_out vdd vss tia
xdummy dummy_in dummy_fb dummy_out vdd vss tia

* the dummy sees the photodiode's replica through an always-on copy of the switch
xblank_dummy dummy_pad dummy_in vss vdd vss in_blank
xreplica dummy_pad vss pd_replica

* offset DAC into both TIA inputs
xdac code3 code2 code1 code0 half tia_in dummy_in ib_dac vdd vss offset_dac

* split Cherry-Hooper; the dummy is its positive input, so light raises outp
xch dummy_out tia_out ch_xp ch_xn ch_fbp ch_fbn yp yn xcm ycm cmfb_in ib_gm ib_tia vdd vss ch_core
xota ycm xcm cmfb_out ib_ota vdd vss cmfb_ota

* output buffer and trim latch
xbuf yp yn outp outn ib_buf vdd vss obuf
xlatch outp outn strobe cmp vdd vss sa_latch

* average-photocurrent loop, sinking from the TIA's input
xdc outp outn blank ib_dc dc_ctl dc_gate tia_in vdd vss dc_cancel

xbias iref ib_gm ib_tia ib_buf ib_ota ib_dac ib_dc vdd vss bias

* wiring between blocks
cw_pd pd vss 10f
cw_tia_in tia_in vss 10f
cw_dummy_pad dummy_pad vss 10f
cw_tia tia_out vss 10f
cw_dummy_in dummy_in vss 10f
cw_dummy_out dummy_out vss 10f
cw_yp yp vss 10f
cw_yn yn vss 10f
cw_xcm xcm vss 10f
cw_ycm ycm vss 10f
cw_cmfb cmfb_out vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_strobe strobe vss 10f
cw_cmp cmp vss 10f
cw_code3 code3 vss 10f
cw_code2 code2 vss 10f
cw_code1 code1 vss 10f
cw_code0 code0 vss 10f
cw_half half vss 10f
cw_blank blank vss 10f
cw_dc_ctl dc_ctl vss 10f
cw_ib_gm ib_gm vss 10f
cw_ib_tia ib_tia vss 10f
cw_ib_buf ib_buf vss 10f
cw_ib_ota ib_ota vss 10f
cw_ib_dac ib_dac vss 10f
cw_ib_dc ib_dc vss 10f
cw_iref iref vss 10f
.ends rxfe_open

* Channel as used: every loop closed
.subckt rxfe pd iref code3 code2 code1 code0 half strobe blank cmp outp outn vdd vss
xchannel pd iref code3 code2 code1 code0 half strobe blank cmp outp outn vdd vss
+ tia_in x_p x_n x_p x_n cmfb cmfb dummy_in dummy_in dc dc tia_in rxfe_open
.ends rxfe
