v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_pad lab=pad}
C {iopin.sym} -600 -360 0 0 {name=p_tia lab=tia}
C {ipin.sym} -600 -320 0 0 {name=p_blank lab=blank}
C {iopin.sym} -600 -280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p_vss lab=vss}
T {Series switch} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -440 0 0 {name=MS L=0.35 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -470 0 1 {name=l1 lab=pad}
C {lab_pin.sym} -220 -440 0 0 {name=l2 lab=gate}
C {lab_pin.sym} -180 -410 0 1 {name=l3 lab=tia}
C {lab_pin.sym} -180 -440 0 1 {name=l4 lab=pad}
T {42 Ohm at tt; wider adds as much well and junction
capacitance as it takes off in resistance;
its own n-well on pad takes out the body effect} -140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} -200 -280 0 0 {name=DW model=model__parasitic__diode_pd2nw area=146 perim=65 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} -200 -250 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -200 -310 0 1 {name=l6 lab=pad}
T {MS's n-well to substrate, 27.3 x 5.4 um} -140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -120 0 0 {name=RG L=184 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -150 0 1 {name=l7 lab=gate}
C {lab_pin.sym} -200 -90 0 1 {name=l8 lab=blank}
C {lab_pin.sym} -220 -120 0 0 {name=l9 lab=vss}
T {200 kOhm lets the gate follow the channel
above 1 MHz, so MS's gate capacitance
hardly loads pad or tia} -140 -140 0 0 0.2 0.2 {}
T {Gate drive} 500 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -440 0 0 {name=MK L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l10 lab=gate}
C {lab_pin.sym} 480 -440 0 0 {name=l11 lab=kick}
C {lab_pin.sym} 520 -410 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 520 -440 0 1 {name=l13 lab=vss}
T {pulls the gate to vss within 2 ns of blank falling,
so the switch closes at once and no RC tail follows} 560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -280 0 0 {name=CK model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -310 0 1 {name=l14 lab=late}
C {lab_pin.sym} 500 -250 0 1 {name=l15 lab=vss}
T {about 50 fF, bottom plate on vss} 560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -120 0 0 {name=RK L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -150 0 1 {name=l16 lab=late}
C {lab_pin.sym} 500 -90 0 1 {name=l17 lab=blank_n}
C {lab_pin.sym} 480 -120 0 0 {name=l18 lab=vss}
T {100 kOhm with CK: late crosses the NOR's
trip about 4 ns after blank falls, once MK
has the gate within a few mV of vss} 560 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 40 0 0 {name=MH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 480 40 0 0 {name=l20 lab=blank_n}
C {lab_pin.sym} 520 70 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 520 40 0 1 {name=l22 lab=vdd}
T {holds the gate at vdd while blank is high, so MS's
gate capacitance does not couple pad to tia} 560 20 0 0 0.2 0.2 {}
T {Blank inverter} 1100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -440 0 0 {name=MPI L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -470 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1080 -440 0 0 {name=l24 lab=blank}
C {lab_pin.sym} 1120 -410 0 1 {name=l25 lab=blank_n}
C {lab_pin.sym} 1120 -440 0 1 {name=l26 lab=vdd}
T {drives about 120 fF in 0.3 ns} 1160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l27 lab=blank_n}
C {lab_pin.sym} 1080 -300 0 0 {name=l28 lab=blank}
C {lab_pin.sym} 1120 -270 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1120 -300 0 1 {name=l30 lab=vss}
T {inverter} 1160 -320 0 0 0.2 0.2 {}
T {Dump} -200 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 380 0 0 {name=MD L=0.35 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 350 0 1 {name=l31 lab=dump}
C {lab_pin.sym} -220 380 0 0 {name=l32 lab=blank_n}
C {lab_pin.sym} -180 410 0 1 {name=l33 lab=pad}
C {lab_pin.sym} -180 380 0 1 {name=l34 lab=vdd}
T {1.6 kOhm at ss_cold; pad on the two shared drains} -140 360 0 0 0.2 0.2 {}
T {Replica inverter, a quarter of the TIA's} 500 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 0 {name=MRH L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 480 380 0 0 {name=l36 lab=blank_n}
C {lab_pin.sym} 520 410 0 1 {name=l37 lab=head}
C {lab_pin.sym} 520 380 0 1 {name=l38 lab=vdd}
T {on only while blank is high, so dump falls
below pad in operation and MD stays off;
its drop puts dump about 25 mV below tia at tt} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 520 0 0 {name=MRP L=0.35 W=16.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l39 lab=head}
C {lab_pin.sym} 480 520 0 0 {name=l40 lab=dump}
C {lab_pin.sym} 520 550 0 1 {name=l41 lab=dump}
C {lab_pin.sym} 520 520 0 1 {name=l42 lab=vdd}
T {four fingers of the TIA's MP} 560 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 660 0 0 {name=MRN L=0.15 W=2.625 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l43 lab=dump}
C {lab_pin.sym} 480 660 0 0 {name=l44 lab=dump}
C {lab_pin.sym} 520 690 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 520 660 0 1 {name=l46 lab=vss}
T {one finger of the TIA's MN, so dump sits near
the TIA's trip point, about 250 uA} 560 640 0 0 0.2 0.2 {}
C {capa.sym} 1100 360 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1100 330 0 1 {name=l47 lab=gate}
C {lab_pin.sym} 1100 390 0 1 {name=l48 lab=vss}
C {capa.sym} 1240 360 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1240 330 0 1 {name=l49 lab=kick}
C {lab_pin.sym} 1240 390 0 1 {name=l50 lab=vss}
C {capa.sym} 1380 360 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1380 330 0 1 {name=l51 lab=blank_n}
C {lab_pin.sym} 1380 390 0 1 {name=l52 lab=vss}
C {capa.sym} 1520 360 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1520 330 0 1 {name=l53 lab=dump}
C {lab_pin.sym} 1520 390 0 1 {name=l54 lab=vss}
C {capa.sym} 1660 360 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1660 330 0 1 {name=l55 lab=head}
C {lab_pin.sym} 1660 390 0 1 {name=l56 lab=vss}
T {Kick one-shot} 1700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -440 0 0 {name=MPK L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1680 -440 0 0 {name=l58 lab=blank}
C {lab_pin.sym} 1720 -410 0 1 {name=l59 lab=nor_mid}
C {lab_pin.sym} 1720 -440 0 1 {name=l60 lab=vdd}
T {kick = blank nor late: high from blank falling
until late crosses, so it swings rail to rail} 1760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -320 0 0 {name=MPL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -350 0 1 {name=l61 lab=nor_mid}
C {lab_pin.sym} 1680 -320 0 0 {name=l62 lab=late}
C {lab_pin.sym} 1720 -290 0 1 {name=l63 lab=kick}
C {lab_pin.sym} 1720 -320 0 1 {name=l64 lab=vdd}
T {series pair at twice the NMOS width} 1760 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=MNK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l65 lab=kick}
C {lab_pin.sym} 1680 -180 0 0 {name=l66 lab=blank}
C {lab_pin.sym} 1720 -150 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1720 -180 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -180 0 0 {name=MNL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -210 0 1 {name=l69 lab=kick}
C {lab_pin.sym} 1880 -180 0 0 {name=l70 lab=late}
C {lab_pin.sym} 1920 -150 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1920 -180 0 1 {name=l72 lab=vss}
T {hold kick at vss in operation} 1960 -200 0 0 0.2 0.2 {}
C {capa.sym} 1800 360 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1800 330 0 1 {name=l73 lab=late}
C {lab_pin.sym} 1800 390 0 1 {name=l74 lab=vss}
