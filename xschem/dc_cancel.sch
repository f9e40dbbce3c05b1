v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p_outp lab=outp}
C {ipin.sym} -900 -360 0 0 {name=p_outn lab=outn}
C {ipin.sym} -900 -320 0 0 {name=p_blank lab=blank}
C {ipin.sym} -900 -280 0 0 {name=p_ib lab=ib}
C {opin.sym} -900 -240 0 0 {name=p_ctl lab=ctl}
C {ipin.sym} -900 -200 0 0 {name=p_gate lab=gate}
C {iopin.sym} -900 -160 0 0 {name=p_pd lab=pd}
C {iopin.sym} -900 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -900 -80 0 0 {name=p_vss lab=vss}
T {Integrator} -300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -460 0 0 {name=RIA L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -490 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -300 -430 0 1 {name=l2 lab=ga}
C {lab_pin.sym} -320 -460 0 0 {name=l3 lab=vss}
T {100 kOhm keeps the pair's gate
charge off the outputs} -240 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -460 0 0 {name=RIB L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -490 0 1 {name=l4 lab=outp}
C {lab_pin.sym} 0 -430 0 1 {name=l5 lab=gb}
C {lab_pin.sym} -20 -460 0 0 {name=l6 lab=vss}
T {matches RIA} 60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -300 0 0 {name=MIA L=16 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l7 lab=da}
C {lab_pin.sym} -320 -300 0 0 {name=l8 lab=ga}
C {lab_pin.sym} -280 -270 0 1 {name=l9 lab=sa}
C {lab_pin.sym} -280 -300 0 1 {name=l10 lab=vss}
T {320 um2 a side for 0.5 mV sigma,
long for output resistance} -240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MIB L=16 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=ctl}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=gb}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=sb}
C {lab_pin.sym} 20 -300 0 1 {name=l14 lab=vss}
T {matches MIA; outp here,
so ctl falls as outp rises} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 -160 0 0 {name=RSA L=76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -190 0 1 {name=l15 lab=sa}
C {lab_pin.sym} -300 -130 0 1 {name=l16 lab=tail}
C {lab_pin.sym} -320 -160 0 0 {name=l17 lab=vss}
T {18 kOhm each side sets the
integrator's gm near 2/(RSA + RSB);
1.41 um wide to match} -240 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -160 0 0 {name=RSB L=76 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 1 {name=l18 lab=sb}
C {lab_pin.sym} 0 -130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} -20 -160 0 0 {name=l20 lab=vss}
T {matches RSA} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MTS L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l21 lab=tail}
C {lab_pin.sym} -20 -20 0 0 {name=l22 lab=blank_n}
C {lab_pin.sym} 20 10 0 1 {name=l23 lab=tb}
C {lab_pin.sym} 20 -20 0 1 {name=l24 lab=vss}
T {off while blank is high} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MT L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l25 lab=tb}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 20 150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l28 lab=vss}
T {tail, 10 uA like MB} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=MB L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 90 0 1 {name=l29 lab=ib}
C {lab_pin.sym} -320 120 0 0 {name=l30 lab=ib}
C {lab_pin.sym} -280 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -280 120 0 1 {name=l32 lab=vss}
T {takes ib, 10 uA} -240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MPA L=8 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l33 lab=ma}
C {lab_pin.sym} 280 -300 0 0 {name=l34 lab=da}
C {lab_pin.sym} 320 -270 0 1 {name=l35 lab=da}
C {lab_pin.sym} 320 -300 0 1 {name=l36 lab=vdd}
T {LVT like MG, so ctl sits near
the transconductor's gate voltage} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MPB L=8 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l37 lab=mb}
C {lab_pin.sym} 580 -300 0 0 {name=l38 lab=da}
C {lab_pin.sym} 620 -270 0 1 {name=l39 lab=ctl}
C {lab_pin.sym} 620 -300 0 1 {name=l40 lab=vdd}
T {matches MPA} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -460 0 0 {name=RMA L=120 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 300 -430 0 1 {name=l42 lab=ma}
C {lab_pin.sym} 280 -460 0 0 {name=l43 lab=vss}
T {30 kOhm, 1.41 um wide, cuts
the mirror's share of the offset} 360 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -460 0 0 {name=RMB L=120 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -490 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 600 -430 0 1 {name=l45 lab=mb}
C {lab_pin.sym} 580 -460 0 0 {name=l46 lab=vss}
T {matches RMA} 660 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CI model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 900 -270 0 1 {name=l48 lab=ctl}
T {7.3 pF to vdd, so the supply
moves ctl with MG's source} 960 -320 0 0 0.2 0.2 {}
T {Sink} -300 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 340 0 0 {name=RP L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -300 310 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -300 370 0 1 {name=l50 lab=sp}
C {lab_pin.sym} -320 340 0 0 {name=l51 lab=vss}
T {1.2 kOhm, a little
degeneration for MG} -240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 480 0 0 {name=MG L=4 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 450 0 1 {name=l52 lab=sp}
C {lab_pin.sym} -320 480 0 0 {name=l53 lab=gate}
C {lab_pin.sym} -280 510 0 1 {name=l54 lab=sd}
C {lab_pin.sym} -280 480 0 1 {name=l55 lab=vdd}
T {turns ctl into 0 to 50 uA} -240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MSD L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l56 lab=sd}
C {lab_pin.sym} -20 640 0 0 {name=l57 lab=sd}
C {lab_pin.sym} 20 670 0 1 {name=l58 lab=sdr}
C {lab_pin.sym} 20 640 0 1 {name=l59 lab=vss}
T {mirror diode} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 800 0 0 {name=RSD L=38 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l60 lab=sdr}
C {lab_pin.sym} 0 830 0 1 {name=l61 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=vss}
T {matches RS} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 640 0 0 {name=MS L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l63 lab=pd}
C {lab_pin.sym} 280 640 0 0 {name=l64 lab=sd}
C {lab_pin.sym} 320 670 0 1 {name=l65 lab=ss}
C {lab_pin.sym} 320 640 0 1 {name=l66 lab=vss}
T {sinks the average from pd} 360 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 800 0 0 {name=RS L=38 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 1 {name=l67 lab=ss}
C {lab_pin.sym} 300 830 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l69 lab=vss}
T {9 kOhm keeps the sink's
noise low} 360 780 0 0 0.2 0.2 {}
T {Clamp} 700 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MGR L=4 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 680 400 0 0 {name=l71 lab=rep}
C {lab_pin.sym} 720 430 0 1 {name=l72 lab=rep}
C {lab_pin.sym} 720 400 0 1 {name=l73 lab=vdd}
T {replica of MG at 0.12 uA,
the sink's edge of conduction} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 560 0 0 {name=MCR L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l74 lab=rep}
C {lab_pin.sym} 680 560 0 0 {name=l75 lab=clg}
C {lab_pin.sym} 720 590 0 1 {name=l76 lab=clg}
C {lab_pin.sym} 720 560 0 1 {name=l77 lab=vdd}
T {replica of MCL} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=MRN L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l78 lab=clg}
C {lab_pin.sym} 680 720 0 0 {name=l79 lab=ib}
C {lab_pin.sym} 720 750 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 720 720 0 1 {name=l81 lab=vss}
T {about 0.12 uA from ib} 760 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 560 0 0 {name=MCL L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l82 lab=ctl}
C {lab_pin.sym} 980 560 0 0 {name=l83 lab=clg}
C {lab_pin.sym} 1020 590 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1020 560 0 1 {name=l85 lab=vdd}
T {holds ctl near rep, so the
integrator never winds up} 1060 540 0 0 0.2 0.2 {}
T {Blank} 1300 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l86 lab=blank_n}
C {lab_pin.sym} 1280 400 0 0 {name=l87 lab=blank}
C {lab_pin.sym} 1320 430 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l89 lab=vss}
T {inverter} 1360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 320 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1280 320 0 0 {name=l91 lab=blank}
C {lab_pin.sym} 1320 350 0 1 {name=l92 lab=blank_n}
C {lab_pin.sym} 1320 320 0 1 {name=l93 lab=vdd}
T {inverter} 1360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MBU L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l95 lab=blank_n}
C {lab_pin.sym} 1620 430 0 1 {name=l96 lab=ctl}
C {lab_pin.sym} 1620 400 0 1 {name=l97 lab=vdd}
T {a few uA, so ctl rests on the clamp} 1660 380 0 0 0.2 0.2 {}
C {capa.sym} 1300 -460 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1300 -490 0 1 {name=l98 lab=ga}
C {lab_pin.sym} 1300 -430 0 1 {name=l99 lab=vss}
C {capa.sym} 1440 -460 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1440 -490 0 1 {name=l100 lab=gb}
C {lab_pin.sym} 1440 -430 0 1 {name=l101 lab=vss}
C {capa.sym} 1580 -460 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1580 -490 0 1 {name=l102 lab=sa}
C {lab_pin.sym} 1580 -430 0 1 {name=l103 lab=vss}
C {capa.sym} 1720 -460 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1720 -490 0 1 {name=l104 lab=sb}
C {lab_pin.sym} 1720 -430 0 1 {name=l105 lab=vss}
C {capa.sym} 1860 -460 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1860 -490 0 1 {name=l106 lab=tail}
C {lab_pin.sym} 1860 -430 0 1 {name=l107 lab=vss}
C {capa.sym} 2000 -460 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 2000 -490 0 1 {name=l108 lab=tb}
C {lab_pin.sym} 2000 -430 0 1 {name=l109 lab=vss}
C {capa.sym} 1300 -300 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1300 -330 0 1 {name=l110 lab=da}
C {lab_pin.sym} 1300 -270 0 1 {name=l111 lab=vss}
C {capa.sym} 1440 -300 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1440 -330 0 1 {name=l112 lab=ma}
C {lab_pin.sym} 1440 -270 0 1 {name=l113 lab=vss}
C {capa.sym} 1580 -300 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1580 -330 0 1 {name=l114 lab=mb}
C {lab_pin.sym} 1580 -270 0 1 {name=l115 lab=vss}
C {capa.sym} 1720 -300 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1720 -330 0 1 {name=l116 lab=sp}
C {lab_pin.sym} 1720 -270 0 1 {name=l117 lab=vss}
C {capa.sym} 1860 -300 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1860 -330 0 1 {name=l118 lab=sd}
C {lab_pin.sym} 1860 -270 0 1 {name=l119 lab=vss}
C {capa.sym} 2000 -300 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 2000 -330 0 1 {name=l120 lab=sdr}
C {lab_pin.sym} 2000 -270 0 1 {name=l121 lab=vss}
C {capa.sym} 1300 -140 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1300 -170 0 1 {name=l122 lab=ss}
C {lab_pin.sym} 1300 -110 0 1 {name=l123 lab=vss}
C {capa.sym} 1440 -140 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1440 -170 0 1 {name=l124 lab=rep}
C {lab_pin.sym} 1440 -110 0 1 {name=l125 lab=vss}
C {capa.sym} 1580 -140 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1580 -170 0 1 {name=l126 lab=clg}
C {lab_pin.sym} 1580 -110 0 1 {name=l127 lab=vss}
C {capa.sym} 1720 -140 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1720 -170 0 1 {name=l128 lab=blank_n}
C {lab_pin.sym} 1720 -110 0 1 {name=l129 lab=vss}
