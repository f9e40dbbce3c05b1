v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -320 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -280 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 -240 0 0 {name=p_ib lab=ib}
C {iopin.sym} -400 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
T {Loads} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MLP L=0.35 W=56 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MLN L=0.35 W=56 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 320 -400 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l8 lab=outn}
T {wide enough to keep the output common mode
above 0.85 V at ss_cold} 0 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -300 0 0 {name=RGP W=2.85 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -330 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 100 -270 0 1 {name=l10 lab=gate_p}
C {lab_pin.sym} 80 -300 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=RGN W=2.85 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 1 {name=l12 lab=outn}
C {lab_pin.sym} 400 -270 0 1 {name=l13 lab=gate_n}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=vss}
T {About 310 Ohm in each diode's gate makes the load
inductive above 1 GHz. Bandwidth at tt goes from 2.5 to
4.6 GHz, with 0.2 dB of peaking at ss_cold at most} 140 -260 0 0 0.2 0.2 {}
C {capa.sym} 550 -400 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 550 -430 0 1 {name=l15 lab=gate_p}
C {lab_pin.sym} 550 -370 0 1 {name=l16 lab=vss}
C {capa.sym} 650 -400 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 650 -430 0 1 {name=l17 lab=gate_n}
C {lab_pin.sym} 650 -370 0 1 {name=l18 lab=vss}
T {Input pair} 0 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MINN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l19 lab=outp}
C {lab_pin.sym} -20 -100 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 20 -100 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 -70 0 1 {name=l22 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=MINP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 280 -100 0 0 {name=l24 lab=inp}
C {lab_pin.sym} 320 -100 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 320 -70 0 1 {name=l26 lab=tail}
T {short L and W = 10 for a low Vgs, which
leaves the tail room at ss, 85 C, res low; gain 1.1} 0 -40 0 0 0.2 0.2 {}
C {capa.sym} 550 -100 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 550 -130 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 550 -70 0 1 {name=l28 lab=vss}
T {Tail and its mirror} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MBIAS L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l29 lab=ib}
C {lab_pin.sym} -20 120 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 20 120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MTAIL L=0.5 W=312 nf=52 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 280 120 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 320 120 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l36 lab=vss}
T {52 fingers of the diode's 6 um give 1.0 mA from 20 uA, the extra two
making up for the tail's lower Vds. Wide for a low Vdsat at ss, 85 C} 0 180 0 0 0.2 0.2 {}
