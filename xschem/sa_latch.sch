v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 -280 0 0 {name=p_cmp lab=cmp}
C {iopin.sym} -400 -240 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p_vss lab=vss}
T {Precharge while clk is low} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MR0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=pair_n}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -370 0 1 {name=l6 lab=latch_n}
C {lab_pin.sym} 180 -400 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 -370 0 1 {name=l10 lab=latch_p}
C {lab_pin.sym} 380 -400 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l14 lab=pair_p}
C {lab_pin.sym} 580 -400 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vdd}
T {W=1 resets each node well inside the low phase} 0 -340 0 0 0.2 0.2 {}
T {Regenerative latch} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MPN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l18 lab=latch_n}
C {lab_pin.sym} -20 -120 0 0 {name=l19 lab=latch_p}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MPP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 420 -90 0 1 {name=l22 lab=latch_p}
C {lab_pin.sym} 380 -120 0 0 {name=l23 lab=latch_n}
C {lab_pin.sym} 420 -120 0 1 {name=l24 lab=vdd}
T {4 um2 each, since at 0.6 um2 their mismatch added about 1.6 mV of input offset} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MXN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l25 lab=latch_n}
C {lab_pin.sym} 20 70 0 1 {name=l26 lab=pair_n}
C {lab_pin.sym} -20 40 0 0 {name=l27 lab=latch_p}
C {lab_pin.sym} 20 40 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MXP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l29 lab=latch_p}
C {lab_pin.sym} 420 70 0 1 {name=l30 lab=pair_p}
C {lab_pin.sym} 380 40 0 0 {name=l31 lab=latch_n}
C {lab_pin.sym} 420 40 0 1 {name=l32 lab=vss}
T {same reason as the PMOS pair} 0 100 0 0 0.2 0.2 {}
T {Input pair and clocked tail} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MINP L=1.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=pair_n}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=gate_p}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MINN L=1.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=pair_p}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 380 300 0 0 {name=l39 lab=gate_n}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=vss}
T {24 um2 each: the pair sets most of the offset, 1.3 mV sigma in the channel at ff_hot} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MT L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 220 510 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 180 480 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 220 480 0 1 {name=l44 lab=vss}
T {tail W=3 decides 2 mV within 1.5 ns at ss} 200 540 0 0 0.2 0.2 {}
C {capa.sym} 640 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 640 -30 0 1 {name=l45 lab=pair_n}
C {lab_pin.sym} 640 30 0 1 {name=l46 lab=vss}
C {capa.sym} 740 0 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 740 -30 0 1 {name=l47 lab=pair_p}
C {lab_pin.sym} 740 30 0 1 {name=l48 lab=vss}
C {capa.sym} 840 0 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 840 -30 0 1 {name=l49 lab=latch_n}
C {lab_pin.sym} 840 30 0 1 {name=l50 lab=vss}
C {capa.sym} 940 0 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 940 -30 0 1 {name=l51 lab=latch_p}
C {lab_pin.sym} 940 30 0 1 {name=l52 lab=vss}
C {capa.sym} 1040 0 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1040 -30 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 1040 30 0 1 {name=l54 lab=vss}
T {Set-reset latch holds the decision} 2100 -520 0 0 0.3 0.3 {}
T {Buffers between latch and NANDs} 1200 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MBP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l56 lab=set}
C {lab_pin.sym} 1180 -400 0 0 {name=l57 lab=latch_n}
C {lab_pin.sym} 1220 -400 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l59 lab=set}
C {lab_pin.sym} 1220 -250 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1180 -280 0 0 {name=l61 lab=latch_n}
C {lab_pin.sym} 1220 -280 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -120 0 0 {name=MCP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 -90 0 1 {name=l64 lab=set_n}
C {lab_pin.sym} 1180 -120 0 0 {name=l65 lab=set}
C {lab_pin.sym} 1220 -120 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCN0 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l67 lab=set_n}
C {lab_pin.sym} 1220 30 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l69 lab=set}
C {lab_pin.sym} 1220 0 0 1 {name=l70 lab=vss}
C {capa.sym} 1300 -200 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1300 -230 0 1 {name=l71 lab=set}
C {lab_pin.sym} 1300 -170 0 1 {name=l72 lab=vss}
C {capa.sym} 1300 80 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1300 50 0 1 {name=l73 lab=set_n}
C {lab_pin.sym} 1300 110 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 -370 0 1 {name=l76 lab=reset}
C {lab_pin.sym} 1480 -400 0 0 {name=l77 lab=latch_p}
C {lab_pin.sym} 1520 -400 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -280 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -310 0 1 {name=l79 lab=reset}
C {lab_pin.sym} 1520 -250 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1480 -280 0 0 {name=l81 lab=latch_p}
C {lab_pin.sym} 1520 -280 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -120 0 0 {name=MCP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -150 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1520 -90 0 1 {name=l84 lab=reset_n}
C {lab_pin.sym} 1480 -120 0 0 {name=l85 lab=reset}
C {lab_pin.sym} 1520 -120 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MCN1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l87 lab=reset_n}
C {lab_pin.sym} 1520 30 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l89 lab=reset}
C {lab_pin.sym} 1520 0 0 1 {name=l90 lab=vss}
C {capa.sym} 1600 -200 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1600 -230 0 1 {name=l91 lab=reset}
C {lab_pin.sym} 1600 -170 0 1 {name=l92 lab=vss}
C {capa.sym} 1600 80 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 1600 50 0 1 {name=l93 lab=reset_n}
C {lab_pin.sym} 1600 110 0 1 {name=l94 lab=vss}
T {the first inverter always starts from the same state, so the latch load has no memory of the last decision} 1200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MNA0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 -370 0 1 {name=l96 lab=q}
C {lab_pin.sym} 2080 -400 0 0 {name=l97 lab=set_n}
C {lab_pin.sym} 2120 -400 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=MNB0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2320 -370 0 1 {name=l100 lab=q}
C {lab_pin.sym} 2280 -400 0 0 {name=l101 lab=q_n}
C {lab_pin.sym} 2320 -400 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -240 0 0 {name=MNC0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 1 {name=l103 lab=q}
C {lab_pin.sym} 2120 -210 0 1 {name=l104 lab=nand_set}
C {lab_pin.sym} 2080 -240 0 0 {name=l105 lab=q_n}
C {lab_pin.sym} 2120 -240 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -120 0 0 {name=MND0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 1 {name=l107 lab=nand_set}
C {lab_pin.sym} 2120 -90 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2080 -120 0 0 {name=l109 lab=set_n}
C {lab_pin.sym} 2120 -120 0 1 {name=l110 lab=vss}
C {capa.sym} 2500 -240 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 2500 -270 0 1 {name=l111 lab=nand_set}
C {lab_pin.sym} 2500 -210 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2720 -370 0 1 {name=l114 lab=q_n}
C {lab_pin.sym} 2680 -400 0 0 {name=l115 lab=reset_n}
C {lab_pin.sym} 2720 -400 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -400 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -430 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2920 -370 0 1 {name=l118 lab=q_n}
C {lab_pin.sym} 2880 -400 0 0 {name=l119 lab=q}
C {lab_pin.sym} 2920 -400 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -240 0 0 {name=MNC1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 1 {name=l121 lab=q_n}
C {lab_pin.sym} 2720 -210 0 1 {name=l122 lab=nand_reset}
C {lab_pin.sym} 2680 -240 0 0 {name=l123 lab=q}
C {lab_pin.sym} 2720 -240 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -120 0 0 {name=MND1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -150 0 1 {name=l125 lab=nand_reset}
C {lab_pin.sym} 2720 -90 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2680 -120 0 0 {name=l127 lab=reset_n}
C {lab_pin.sym} 2720 -120 0 1 {name=l128 lab=vss}
C {capa.sym} 3100 -240 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 3100 -270 0 1 {name=l129 lab=nand_reset}
C {lab_pin.sym} 3100 -210 0 1 {name=l130 lab=vss}
T {minimum NANDs} 2100 -60 0 0 0.2 0.2 {}
T {Output inverter and its twin on q for equal loading} 2100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 160 0 0 {name=MOP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2120 190 0 1 {name=l132 lab=cmp}
C {lab_pin.sym} 2080 160 0 0 {name=l133 lab=q_n}
C {lab_pin.sym} 2120 160 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 280 0 0 {name=MON0 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 250 0 1 {name=l135 lab=cmp}
C {lab_pin.sym} 2120 310 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2080 280 0 0 {name=l137 lab=q_n}
C {lab_pin.sym} 2120 280 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 160 0 0 {name=MOP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2720 190 0 1 {name=l140 lab=q_dummy}
C {lab_pin.sym} 2680 160 0 0 {name=l141 lab=q}
C {lab_pin.sym} 2720 160 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 280 0 0 {name=MON1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 250 0 1 {name=l143 lab=q_dummy}
C {lab_pin.sym} 2720 310 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 2680 280 0 0 {name=l145 lab=q}
C {lab_pin.sym} 2720 280 0 1 {name=l146 lab=vss}
T {inverters of inv_1 size drive the trim logic} 2100 340 0 0 0.2 0.2 {}
C {capa.sym} 3300 200 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 3300 170 0 1 {name=l147 lab=q}
C {lab_pin.sym} 3300 230 0 1 {name=l148 lab=vss}
C {capa.sym} 3420 200 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 3420 170 0 1 {name=l149 lab=q_n}
C {lab_pin.sym} 3420 230 0 1 {name=l150 lab=vss}
C {capa.sym} 3540 200 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 3540 170 0 1 {name=l151 lab=q_dummy}
C {lab_pin.sym} 3540 230 0 1 {name=l152 lab=vss}
T {Input isolation} -600 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -500 300 0 0 {name=RIP L=41 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -500 270 0 1 {name=l100 lab=inp}
C {lab_pin.sym} -500 330 0 1 {name=l101 lab=gate_p}
C {lab_pin.sym} -520 300 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 300 0 0 {name=RIN L=41 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -300 270 0 1 {name=l103 lab=inn}
C {lab_pin.sym} -300 330 0 1 {name=l104 lab=gate_n}
C {lab_pin.sym} -320 300 0 0 {name=l105 lab=vss}
T {20 kOhm each keeps the pair's turn-on charge off the buffer,
whose load mismatch would turn its common-mode dip into offset;
1 ns at rest and 3.9 ns while evaluating, both well inside a cycle} -700 370 0 0 0.2 0.2 {}
C {capa.sym} -500 500 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} -500 470 0 1 {name=l106 lab=gate_p}
C {lab_pin.sym} -500 530 0 1 {name=l107 lab=vss}
C {capa.sym} -300 500 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} -300 470 0 1 {name=l108 lab=gate_n}
C {lab_pin.sym} -300 530 0 1 {name=l109 lab=vss}
