v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_in lab=in}
C {iopin.sym} -600 -360 0 0 {name=p_vss lab=vss}
T {Photodiode replica} -300 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -200 0 0 {name=CPD model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 1 {name=l1 lab=in}
C {lab_pin.sym} -300 -170 0 1 {name=l2 lab=vss}
T {300 fF, the photodiode and pad
as the main TIA sees them} -240 -220 0 0 0.2 0.2 {}
