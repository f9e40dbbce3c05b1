v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_iref lab=iref}
C {opin.sym} -600 -360 0 0 {name=p_ibgm lab=ibgm}
C {opin.sym} -600 -320 0 0 {name=p_ibtia lab=ibtia}
C {opin.sym} -600 -280 0 0 {name=p_ibbuf lab=ibbuf}
C {opin.sym} -600 -240 0 0 {name=p_ibota lab=ibota}
C {opin.sym} -600 -200 0 0 {name=p_ibdac lab=ibdac}
C {opin.sym} -600 -160 0 0 {name=p_ibdc lab=ibdc}
C {iopin.sym} -600 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p_vss lab=vss}
T {Constant-gm core} -300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -340 0 0 {name=MP1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -370 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -340 0 0 {name=l2 lab=pb}
C {lab_pin.sym} -280 -310 0 1 {name=l3 lab=pb}
C {lab_pin.sym} -280 -340 0 1 {name=l4 lab=vdd}
T {long L for mirror accuracy} -240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -340 0 0 {name=MP2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -370 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -80 -340 0 0 {name=l6 lab=pb}
C {lab_pin.sym} -40 -310 0 1 {name=l7 lab=nb}
C {lab_pin.sym} -40 -340 0 1 {name=l8 lab=vdd}
T {matches MP1} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 -200 0 0 {name=MN1 L=0.5 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -40 -230 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -80 -200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} -40 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -40 -200 0 1 {name=l12 lab=vss}
T {one finger of the Gm pair,
at its length and current density} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -540 -200 0 0 {name=MN2a L=0.5 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 -230 0 1 {name=l13 lab=pb}
C {lab_pin.sym} -560 -200 0 0 {name=l14 lab=nb}
C {lab_pin.sym} -520 -170 0 1 {name=l15 lab=sr}
C {lab_pin.sym} -520 -200 0 1 {name=l16 lab=vss}
T {K = 4 units} -480 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -740 -200 0 0 {name=MN2b L=0.5 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -720 -230 0 1 {name=l17 lab=pb}
C {lab_pin.sym} -760 -200 0 0 {name=l18 lab=nb}
C {lab_pin.sym} -720 -170 0 1 {name=l19 lab=sr}
C {lab_pin.sym} -720 -200 0 1 {name=l20 lab=vss}
T {K unit} -680 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -940 -200 0 0 {name=MN2c L=0.5 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -920 -230 0 1 {name=l21 lab=pb}
C {lab_pin.sym} -960 -200 0 0 {name=l22 lab=nb}
C {lab_pin.sym} -920 -170 0 1 {name=l23 lab=sr}
C {lab_pin.sym} -920 -200 0 1 {name=l24 lab=vss}
T {K unit} -880 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1140 -200 0 0 {name=MN2d L=0.5 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1120 -230 0 1 {name=l25 lab=pb}
C {lab_pin.sym} -1160 -200 0 0 {name=l26 lab=nb}
C {lab_pin.sym} -1120 -170 0 1 {name=l27 lab=sr}
C {lab_pin.sym} -1120 -200 0 1 {name=l28 lab=vss}
T {K unit} -1080 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -540 -60 0 0 {name=RB L=32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -540 -90 0 1 {name=l29 lab=sr}
C {lab_pin.sym} -540 -30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -560 -60 0 0 {name=l31 lab=vss}
T {gm of MN1 follows 1/RB, so gm1 * RF2 holds} -500 -80 0 0 0.2 0.2 {}
C {capa.sym} 100 -200 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 100 -230 0 1 {name=l32 lab=nb}
C {lab_pin.sym} 100 -170 0 1 {name=l33 lab=vss}
C {capa.sym} 100 -340 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 100 -370 0 1 {name=l34 lab=pb}
C {lab_pin.sym} 100 -310 0 1 {name=l35 lab=vss}
C {capa.sym} -400 -60 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} -400 -90 0 1 {name=l36 lab=sr}
C {lab_pin.sym} -400 -30 0 1 {name=l37 lab=vss}
T {Start-up} -300 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 160 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 130 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -320 160 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -280 190 0 1 {name=l40 lab=su}
C {lab_pin.sym} -280 160 0 1 {name=l41 lab=vdd}
T {weak pull-up, about 1 uA} -240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 300 0 0 {name=MS2 L=0.5 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l42 lab=su}
C {lab_pin.sym} -320 300 0 0 {name=l43 lab=nb}
C {lab_pin.sym} -280 330 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l45 lab=vss}
T {LVT like MN1, so it pulls su low
once nb is up, at every corner} -240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 300 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 270 0 1 {name=l46 lab=pb}
C {lab_pin.sym} -80 300 0 0 {name=l47 lab=su}
C {lab_pin.sym} -40 330 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -40 300 0 1 {name=l49 lab=vss}
T {pulls pb down while the core is off} 0 280 0 0 0.2 0.2 {}
C {capa.sym} 100 300 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 100 270 0 1 {name=l50 lab=su}
C {lab_pin.sym} 100 330 0 1 {name=l51 lab=vss}
T {Constant-gm outputs} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -340 0 0 {name=MPG L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 380 -340 0 0 {name=l53 lab=pb}
C {lab_pin.sym} 420 -310 0 1 {name=l54 lab=ibgm}
C {lab_pin.sym} 420 -340 0 1 {name=l55 lab=vdd}
T {ibgm 10 uA} 460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -340 0 0 {name=MPT L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -370 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 620 -340 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 660 -310 0 1 {name=l58 lab=ibtia}
C {lab_pin.sym} 660 -340 0 1 {name=l59 lab=vdd}
T {ibtia 20 uA} 700 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -340 0 0 {name=MPB L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -370 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 860 -340 0 0 {name=l61 lab=pb}
C {lab_pin.sym} 900 -310 0 1 {name=l62 lab=ibbuf}
C {lab_pin.sym} 900 -340 0 1 {name=l63 lab=vdd}
T {ibbuf 20 uA} 940 -360 0 0 0.2 0.2 {}
T {Reference current} 400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MI1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l64 lab=iref}
C {lab_pin.sym} 380 160 0 0 {name=l65 lab=iref}
C {lab_pin.sym} 420 190 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l67 lab=vss}
T {takes iref} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MI2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 130 0 1 {name=l68 lab=ibdac}
C {lab_pin.sym} 620 160 0 0 {name=l69 lab=iref}
C {lab_pin.sym} 660 190 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 660 160 0 1 {name=l71 lab=vss}
T {sinks ibdac} 700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=MI3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=l72 lab=po}
C {lab_pin.sym} 860 160 0 0 {name=l73 lab=iref}
C {lab_pin.sym} 900 190 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 900 160 0 1 {name=l75 lab=vss}
T {feeds the ibota mirror} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 20 0 0 {name=MI4 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -10 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 860 20 0 0 {name=l77 lab=po}
C {lab_pin.sym} 900 50 0 1 {name=l78 lab=po}
C {lab_pin.sym} 900 20 0 1 {name=l79 lab=vdd}
T {mirror diode} 940 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 20 0 0 {name=MI5 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -10 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1100 20 0 0 {name=l81 lab=po}
C {lab_pin.sym} 1140 50 0 1 {name=l82 lab=ibota}
C {lab_pin.sym} 1140 20 0 1 {name=l83 lab=vdd}
T {sources ibota} 1180 0 0 0 0.2 0.2 {}
C {capa.sym} 1120 160 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1120 130 0 1 {name=l84 lab=po}
C {lab_pin.sym} 1120 190 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 20 0 0 {name=MI6 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -10 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1340 20 0 0 {name=l87 lab=po}
C {lab_pin.sym} 1380 50 0 1 {name=l88 lab=ibdc}
C {lab_pin.sym} 1380 20 0 1 {name=l89 lab=vdd}
T {sources ibdc, 10 uA} 1420 0 0 0 0.2 0.2 {}
