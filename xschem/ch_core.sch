v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p_inn lab=inn}
C {iopin.sym} -600 -320 0 0 {name=p_xp lab=xp}
C {iopin.sym} -600 -280 0 0 {name=p_xn lab=xn}
C {iopin.sym} -600 -240 0 0 {name=p_fbp lab=fbp}
C {iopin.sym} -600 -200 0 0 {name=p_fbn lab=fbn}
C {opin.sym} -600 -160 0 0 {name=p_yp lab=yp}
C {opin.sym} -600 -120 0 0 {name=p_yn lab=yn}
C {opin.sym} -600 -80 0 0 {name=p_xcm lab=xcm}
C {opin.sym} -600 -40 0 0 {name=p_ycm lab=ycm}
C {ipin.sym} -600 0 0 0 {name=p_cmfb lab=cmfb}
C {ipin.sym} -600 40 0 0 {name=p_ibgm lab=ibgm}
C {ipin.sym} -600 80 0 0 {name=p_ibtia lab=ibtia}
C {iopin.sym} -600 120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p_vss lab=vss}
T {Gm stage} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 -300 0 0 {name=R1P L=8.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -270 0 1 {name=l2 lab=xp}
C {lab_pin.sym} -320 -300 0 0 {name=l3 lab=vss}
T {R1 sets the x common mode, 1.1 V at
ss, 85 C, res low and 1.4 V at ff_cold} -260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -60 -300 0 0 {name=R1N L=8.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -60 -330 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -60 -270 0 1 {name=l5 lab=xn}
C {lab_pin.sym} -80 -300 0 0 {name=l6 lab=vss}
T {matches R1P} -20 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -160 0 0 {name=MGP L=0.5 W=36 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -300 -190 0 1 {name=l7 lab=xp}
C {lab_pin.sym} -340 -160 0 0 {name=l8 lab=inp}
C {lab_pin.sym} -300 -130 0 1 {name=l9 lab=gs}
C {lab_pin.sym} -300 -160 0 1 {name=l10 lab=gs}
T {own p-well, body on source,
20 fingers of the bias reference} -260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -160 0 0 {name=MGN L=0.5 W=36 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -60 -190 0 1 {name=l11 lab=xn}
C {lab_pin.sym} -100 -160 0 0 {name=l12 lab=inn}
C {lab_pin.sym} -60 -130 0 1 {name=l13 lab=gs}
C {lab_pin.sym} -60 -160 0 1 {name=l14 lab=gs}
T {matches MGP} -20 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 0 0 0 {name=MGT L=1 W=168 nf=42 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -30 0 1 {name=l15 lab=gs}
C {lab_pin.sym} -100 0 0 0 {name=l16 lab=ibgm}
C {lab_pin.sym} -60 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -60 0 0 1 {name=l18 lab=vss}
T {42x the diode, low Vdsat for
the 0.93 V input at ss_cold} -20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 0 0 0 {name=MGD L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 1 {name=l19 lab=ibgm}
C {lab_pin.sym} -340 0 0 0 {name=l20 lab=ibgm}
C {lab_pin.sym} -300 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -300 0 0 1 {name=l22 lab=vss}
T {takes ibgm, 10 uA} -260 -20 0 0 0.2 0.2 {}
C {capa.sym} 100 -60 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 100 -90 0 1 {name=l23 lab=gs}
C {lab_pin.sym} 100 -30 0 1 {name=l24 lab=vss}
T {TIA stage} 400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MLP L=0.5 W=70 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l26 lab=cmfb}
C {lab_pin.sym} 420 -270 0 1 {name=l27 lab=yp}
C {lab_pin.sym} 420 -300 0 1 {name=l28 lab=vdd}
T {LVT keeps cmfb inside the
OTA range at ss_cold} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -300 0 0 {name=MLN L=0.5 W=70 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l30 lab=cmfb}
C {lab_pin.sym} 660 -270 0 1 {name=l31 lab=yn}
C {lab_pin.sym} 660 -300 0 1 {name=l32 lab=vdd}
T {matches MLP} 700 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -160 0 0 {name=MTP L=0.25 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l33 lab=yp}
C {lab_pin.sym} 380 -160 0 0 {name=l34 lab=xp}
C {lab_pin.sym} 420 -130 0 1 {name=l35 lab=ts}
C {lab_pin.sym} 420 -160 0 1 {name=l36 lab=vss}
T {short L for speed, W sets
the TIA loop gain} 460 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -160 0 0 {name=MTN L=0.25 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -190 0 1 {name=l37 lab=yn}
C {lab_pin.sym} 620 -160 0 0 {name=l38 lab=xn}
C {lab_pin.sym} 660 -130 0 1 {name=l39 lab=ts}
C {lab_pin.sym} 660 -160 0 1 {name=l40 lab=vss}
T {matches MTP} 700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MTT L=1 W=252 nf=42 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l41 lab=ts}
C {lab_pin.sym} 620 0 0 0 {name=l42 lab=ibtia}
C {lab_pin.sym} 660 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l44 lab=vss}
T {42 fingers of the diode, wide for
the tail margin at ss, 85 C, res low} 700 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MTD L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l45 lab=ibtia}
C {lab_pin.sym} 380 0 0 0 {name=l46 lab=ibtia}
C {lab_pin.sym} 420 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l48 lab=vss}
T {takes ibtia, 20 uA} 460 -20 0 0 0.2 0.2 {}
C {capa.sym} 820 -60 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 820 -90 0 1 {name=l49 lab=ts}
C {lab_pin.sym} 820 -30 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -300 0 0 {name=RFP L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -330 0 1 {name=l51 lab=yp}
C {lab_pin.sym} 900 -270 0 1 {name=l52 lab=fbp}
C {lab_pin.sym} 880 -300 0 0 {name=l53 lab=vss}
T {RF2, 1.0 kOhm} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 -300 0 0 {name=RFN L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -330 0 1 {name=l54 lab=yn}
C {lab_pin.sym} 1100 -270 0 1 {name=l55 lab=fbn}
C {lab_pin.sym} 1080 -300 0 0 {name=l56 lab=vss}
T {matches RFP} 1140 -320 0 0 0.2 0.2 {}
T {Common-mode sense} 900 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=RS1 L=39.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l57 lab=xp}
C {lab_pin.sym} 900 30 0 1 {name=l58 lab=xcm}
C {lab_pin.sym} 880 0 0 0 {name=l59 lab=vss}
T {40 kOhm} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 0 0 0 {name=RS2 L=39.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l60 lab=xn}
C {lab_pin.sym} 1060 30 0 1 {name=l61 lab=xcm}
C {lab_pin.sym} 1040 0 0 0 {name=l62 lab=vss}
T {matches RS1} 1100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 0 0 0 {name=RS3 L=39.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l63 lab=yp}
C {lab_pin.sym} 1220 30 0 1 {name=l64 lab=ycm}
C {lab_pin.sym} 1200 0 0 0 {name=l65 lab=vss}
T {matches RS1} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 0 0 0 {name=RS4 L=39.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -30 0 1 {name=l66 lab=yn}
C {lab_pin.sym} 1380 30 0 1 {name=l67 lab=ycm}
C {lab_pin.sym} 1360 0 0 0 {name=l68 lab=vss}
T {matches RS1} 1420 -20 0 0 0.2 0.2 {}
C {capa.sym} 100 -360 0 0 {name=Cw3 m=1 value=35f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 100 -390 0 1 {name=l69 lab=xp}
C {lab_pin.sym} 100 -330 0 1 {name=l70 lab=vss}
T {about 60 um of metal4 track from the
TIA pair to R1 and RS1, the Gm drain bar
and the drops} 140 -390 0 0 0.2 0.2 {}
C {capa.sym} 100 -240 0 0 {name=Cw4 m=1 value=35f footprint=1206 device="wire capacitance" lvs_ignore=open}
C {lab_pin.sym} 100 -270 0 1 {name=l71 lab=xn}
C {lab_pin.sym} 100 -210 0 1 {name=l72 lab=vss}
T {matches Cw3} 140 -250 0 0 0.2 0.2 {}
C {capa.sym} 100 60 0 0 {name=Cw5 m=1 value=70f footprint=1206 device="well junction" lvs_ignore=open}
C {lab_pin.sym} 100 30 0 1 {name=l73 lab=gs}
C {lab_pin.sym} 100 90 0 1 {name=l74 lab=vdd}
T {Gm pair's p-well on its deep n-well, which the
n-well ring ties to vdd: 187 um2 and 83 um of edge
at 1.3 V reverse bias. Magic extracts no such diode,
so it stays a capacitor here.} 140 40 0 0 0.2 0.2 {}
