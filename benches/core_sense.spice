* Operating-point replicas of the Cherry-Hooper core's devices, one finger each
* Extraction renames the drawn core's devices, so benches read a finger's Vds, Vdsat and
* current from a replica whose terminals copy the core's nets through unit-gain sources.
* The replicas load nothing in the channel.
.subckt core_sense inp xp gs ts yp cmfb ibgm ibtia vdd vss

* Gm pair finger, body on its source
epair_d pair_d vss xp vss 1
epair_g pair_g vss inp vss 1
epair_s pair_s vss gs vss 1
xgm_pair pair_d pair_g pair_s pair_s sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.8 nf=1
+ ad=0.261 as=0.261 pd=2.09 ps=2.09 nrd=0.161 nrs=0.161 sa=0 sb=0 sd=0 mult=1

* Gm tail finger
egm_tail_d gm_tail_d vss gs vss 1
egm_tail_g gm_tail_g vss ibgm vss 1
xgm_tail gm_tail_d gm_tail_g vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* TIA-stage pair finger
estage_pair_d stage_pair_d vss yp vss 1
estage_pair_g stage_pair_g vss xp vss 1
estage_pair_s stage_pair_s vss ts vss 1
xstage_pair stage_pair_d stage_pair_g stage_pair_s vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1

* TIA-stage tail finger
estage_tail_d stage_tail_d vss ts vss 1
estage_tail_g stage_tail_g vss ibtia vss 1
xstage_tail stage_tail_d stage_tail_g vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1

* TIA-stage PMOS load finger
eload_d load_d vss yp vss 1
eload_g load_g vss cmfb vss 1
eload_s load_s vss vdd vss 1
xstage_load load_d load_g load_s load_s sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8.75 nf=1
+ ad=2.54 as=2.54 pd=18.08 ps=18.08 nrd=0.0331 nrs=0.0331 sa=0 sb=0 sd=0 mult=1
.ends core_sense
