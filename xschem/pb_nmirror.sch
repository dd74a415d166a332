v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
pb_nmirror    NMOS self-biased wide-swing cascode mirror
========================================================================} -200 -420 0 0 0.4 0.4 {}
T {Written by mirror_schematics.tcl, not by hand.} -200 -330 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -200 -240 0 0 {name=p_NBIAS lab=NBIAS}
C {iopin.sym} -200 -220 0 0 {name=p_ISNK0 lab=ISNK0}
C {iopin.sym} -200 -200 0 0 {name=p_ISNK1 lab=ISNK1}
C {iopin.sym} -200 -180 0 0 {name=p_ISNK2 lab=ISNK2}
C {iopin.sym} -200 -160 0 0 {name=p_ISNK3 lab=ISNK3}
C {iopin.sym} -200 -140 0 0 {name=p_MONN lab=MONN}
C {iopin.sym} -200 -120 0 0 {name=p_PBIAS lab=PBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB_IN_A L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MB_IN_A_D lab=STACK_IN_A}
C {lab_pin.sym} 180 200 0 0 {name=l_MB_IN_A_G lab=BOTTOM_GATE}
C {lab_pin.sym} 220 230 0 1 {name=l_MB_IN_A_S lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l_MB_IN_A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MC_IN_A L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l_MC_IN_A_D lab=BOTTOM_GATE}
C {lab_pin.sym} 180 0 0 0 {name=l_MC_IN_A_G lab=NBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l_MC_IN_A_S lab=STACK_IN_A}
C {lab_pin.sym} 220 0 0 1 {name=l_MC_IN_A_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 140 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 140 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MB_IN_B L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l_MB_IN_B_D lab=STACK_IN_B}
C {lab_pin.sym} 440 200 0 0 {name=l_MB_IN_B_G lab=BOTTOM_GATE}
C {lab_pin.sym} 480 230 0 1 {name=l_MB_IN_B_S lab=VSS}
C {lab_pin.sym} 480 200 0 1 {name=l_MB_IN_B_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 0 0 0 {name=MC_IN_B L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l_MC_IN_B_D lab=BOTTOM_GATE}
C {lab_pin.sym} 440 0 0 0 {name=l_MC_IN_B_G lab=NBIAS}
C {lab_pin.sym} 480 30 0 1 {name=l_MC_IN_B_S lab=STACK_IN_B}
C {lab_pin.sym} 480 0 0 1 {name=l_MC_IN_B_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 400 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 400 40 0 0 0.18 0.18 {}
T {IN unit, halves A and B} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MB_OUT0_A L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l_MB_OUT0_A_D lab=STACK_OUT0_A}
C {lab_pin.sym} 740 200 0 0 {name=l_MB_OUT0_A_G lab=BOTTOM_GATE}
C {lab_pin.sym} 780 230 0 1 {name=l_MB_OUT0_A_S lab=VSS}
C {lab_pin.sym} 780 200 0 1 {name=l_MB_OUT0_A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 0 0 0 {name=MC_OUT0_A L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l_MC_OUT0_A_D lab=ISNK0}
C {lab_pin.sym} 740 0 0 0 {name=l_MC_OUT0_A_G lab=NBIAS}
C {lab_pin.sym} 780 30 0 1 {name=l_MC_OUT0_A_S lab=STACK_OUT0_A}
C {lab_pin.sym} 780 0 0 1 {name=l_MC_OUT0_A_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 700 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 700 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=MB_OUT0_B L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l_MB_OUT0_B_D lab=STACK_OUT0_B}
C {lab_pin.sym} 1000 200 0 0 {name=l_MB_OUT0_B_G lab=BOTTOM_GATE}
C {lab_pin.sym} 1040 230 0 1 {name=l_MB_OUT0_B_S lab=VSS}
C {lab_pin.sym} 1040 200 0 1 {name=l_MB_OUT0_B_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 0 0 0 {name=MC_OUT0_B L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l_MC_OUT0_B_D lab=ISNK0}
C {lab_pin.sym} 1000 0 0 0 {name=l_MC_OUT0_B_G lab=NBIAS}
C {lab_pin.sym} 1040 30 0 1 {name=l_MC_OUT0_B_S lab=STACK_OUT0_B}
C {lab_pin.sym} 1040 0 0 1 {name=l_MC_OUT0_B_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 960 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 960 40 0 0 0.18 0.18 {}
T {OUT0 unit, halves A and B} 740 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MB_OUT1_A L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l_MB_OUT1_A_D lab=STACK_OUT1_A}
C {lab_pin.sym} 1300 200 0 0 {name=l_MB_OUT1_A_G lab=BOTTOM_GATE}
C {lab_pin.sym} 1340 230 0 1 {name=l_MB_OUT1_A_S lab=VSS}
C {lab_pin.sym} 1340 200 0 1 {name=l_MB_OUT1_A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 0 0 0 {name=MC_OUT1_A L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l_MC_OUT1_A_D lab=ISNK1}
C {lab_pin.sym} 1300 0 0 0 {name=l_MC_OUT1_A_G lab=NBIAS}
C {lab_pin.sym} 1340 30 0 1 {name=l_MC_OUT1_A_S lab=STACK_OUT1_A}
C {lab_pin.sym} 1340 0 0 1 {name=l_MC_OUT1_A_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 1260 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 1260 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 200 0 0 {name=MB_OUT1_B L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l_MB_OUT1_B_D lab=STACK_OUT1_B}
C {lab_pin.sym} 1560 200 0 0 {name=l_MB_OUT1_B_G lab=BOTTOM_GATE}
C {lab_pin.sym} 1600 230 0 1 {name=l_MB_OUT1_B_S lab=VSS}
C {lab_pin.sym} 1600 200 0 1 {name=l_MB_OUT1_B_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 0 0 0 {name=MC_OUT1_B L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l_MC_OUT1_B_D lab=ISNK1}
C {lab_pin.sym} 1560 0 0 0 {name=l_MC_OUT1_B_G lab=NBIAS}
C {lab_pin.sym} 1600 30 0 1 {name=l_MC_OUT1_B_S lab=STACK_OUT1_B}
C {lab_pin.sym} 1600 0 0 1 {name=l_MC_OUT1_B_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 1520 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 1520 40 0 0 0.18 0.18 {}
T {OUT1 unit, halves A and B} 1300 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=MB_OUT2_A L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l_MB_OUT2_A_D lab=STACK_OUT2_A}
C {lab_pin.sym} 1860 200 0 0 {name=l_MB_OUT2_A_G lab=BOTTOM_GATE}
C {lab_pin.sym} 1900 230 0 1 {name=l_MB_OUT2_A_S lab=VSS}
C {lab_pin.sym} 1900 200 0 1 {name=l_MB_OUT2_A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 0 0 0 {name=MC_OUT2_A L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l_MC_OUT2_A_D lab=ISNK2}
C {lab_pin.sym} 1860 0 0 0 {name=l_MC_OUT2_A_G lab=NBIAS}
C {lab_pin.sym} 1900 30 0 1 {name=l_MC_OUT2_A_S lab=STACK_OUT2_A}
C {lab_pin.sym} 1900 0 0 1 {name=l_MC_OUT2_A_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 1820 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 1820 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 200 0 0 {name=MB_OUT2_B L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 170 0 1 {name=l_MB_OUT2_B_D lab=STACK_OUT2_B}
C {lab_pin.sym} 2120 200 0 0 {name=l_MB_OUT2_B_G lab=BOTTOM_GATE}
C {lab_pin.sym} 2160 230 0 1 {name=l_MB_OUT2_B_S lab=VSS}
C {lab_pin.sym} 2160 200 0 1 {name=l_MB_OUT2_B_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 0 0 0 {name=MC_OUT2_B L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 1 {name=l_MC_OUT2_B_D lab=ISNK2}
C {lab_pin.sym} 2120 0 0 0 {name=l_MC_OUT2_B_G lab=NBIAS}
C {lab_pin.sym} 2160 30 0 1 {name=l_MC_OUT2_B_S lab=STACK_OUT2_B}
C {lab_pin.sym} 2160 0 0 1 {name=l_MC_OUT2_B_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 2080 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 2080 40 0 0 0.18 0.18 {}
T {OUT2 unit, halves A and B} 1860 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 200 0 0 {name=MB_OUT3_A L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 170 0 1 {name=l_MB_OUT3_A_D lab=STACK_OUT3_A}
C {lab_pin.sym} 2420 200 0 0 {name=l_MB_OUT3_A_G lab=BOTTOM_GATE}
C {lab_pin.sym} 2460 230 0 1 {name=l_MB_OUT3_A_S lab=VSS}
C {lab_pin.sym} 2460 200 0 1 {name=l_MB_OUT3_A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 0 0 0 {name=MC_OUT3_A L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l_MC_OUT3_A_D lab=ISNK3}
C {lab_pin.sym} 2420 0 0 0 {name=l_MC_OUT3_A_G lab=NBIAS}
C {lab_pin.sym} 2460 30 0 1 {name=l_MC_OUT3_A_S lab=STACK_OUT3_A}
C {lab_pin.sym} 2460 0 0 1 {name=l_MC_OUT3_A_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 2380 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 2380 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MB_OUT3_B L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l_MB_OUT3_B_D lab=STACK_OUT3_B}
C {lab_pin.sym} 2680 200 0 0 {name=l_MB_OUT3_B_G lab=BOTTOM_GATE}
C {lab_pin.sym} 2720 230 0 1 {name=l_MB_OUT3_B_S lab=VSS}
C {lab_pin.sym} 2720 200 0 1 {name=l_MB_OUT3_B_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=MC_OUT3_B L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l_MC_OUT3_B_D lab=ISNK3}
C {lab_pin.sym} 2680 0 0 0 {name=l_MC_OUT3_B_G lab=NBIAS}
C {lab_pin.sym} 2720 30 0 1 {name=l_MC_OUT3_B_S lab=STACK_OUT3_B}
C {lab_pin.sym} 2720 0 0 1 {name=l_MC_OUT3_B_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 2640 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 2640 40 0 0 0.18 0.18 {}
T {OUT3 unit, halves A and B} 2420 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MB_MON_A L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l_MB_MON_A_D lab=STACK_MON_A}
C {lab_pin.sym} 2980 200 0 0 {name=l_MB_MON_A_G lab=BOTTOM_GATE}
C {lab_pin.sym} 3020 230 0 1 {name=l_MB_MON_A_S lab=VSS}
C {lab_pin.sym} 3020 200 0 1 {name=l_MB_MON_A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MC_MON_A L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l_MC_MON_A_D lab=MONN}
C {lab_pin.sym} 2980 0 0 0 {name=l_MC_MON_A_G lab=NBIAS}
C {lab_pin.sym} 3020 30 0 1 {name=l_MC_MON_A_S lab=STACK_MON_A}
C {lab_pin.sym} 3020 0 0 1 {name=l_MC_MON_A_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 2940 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 2940 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 200 0 0 {name=MB_MON_B L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 170 0 1 {name=l_MB_MON_B_D lab=STACK_MON_B}
C {lab_pin.sym} 3240 200 0 0 {name=l_MB_MON_B_G lab=BOTTOM_GATE}
C {lab_pin.sym} 3280 230 0 1 {name=l_MB_MON_B_S lab=VSS}
C {lab_pin.sym} 3280 200 0 1 {name=l_MB_MON_B_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 0 0 0 {name=MC_MON_B L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 -30 0 1 {name=l_MC_MON_B_D lab=MONN}
C {lab_pin.sym} 3240 0 0 0 {name=l_MC_MON_B_G lab=NBIAS}
C {lab_pin.sym} 3280 30 0 1 {name=l_MC_MON_B_S lab=STACK_MON_B}
C {lab_pin.sym} 3280 0 0 1 {name=l_MC_MON_B_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 3200 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 3200 40 0 0 0.18 0.18 {}
T {MON unit, halves A and B} 2980 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 200 0 0 {name=MB_FEED0_A L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 170 0 1 {name=l_MB_FEED0_A_D lab=STACK_FEED0_A}
C {lab_pin.sym} 3540 200 0 0 {name=l_MB_FEED0_A_G lab=BOTTOM_GATE}
C {lab_pin.sym} 3580 230 0 1 {name=l_MB_FEED0_A_S lab=VSS}
C {lab_pin.sym} 3580 200 0 1 {name=l_MB_FEED0_A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3560 0 0 0 {name=MC_FEED0_A L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 -30 0 1 {name=l_MC_FEED0_A_D lab=PBIAS}
C {lab_pin.sym} 3540 0 0 0 {name=l_MC_FEED0_A_G lab=NBIAS}
C {lab_pin.sym} 3580 30 0 1 {name=l_MC_FEED0_A_S lab=STACK_FEED0_A}
C {lab_pin.sym} 3580 0 0 1 {name=l_MC_FEED0_A_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 3500 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 3500 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 200 0 0 {name=MB_FEED0_B L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3840 170 0 1 {name=l_MB_FEED0_B_D lab=STACK_FEED0_B}
C {lab_pin.sym} 3800 200 0 0 {name=l_MB_FEED0_B_G lab=BOTTOM_GATE}
C {lab_pin.sym} 3840 230 0 1 {name=l_MB_FEED0_B_S lab=VSS}
C {lab_pin.sym} 3840 200 0 1 {name=l_MB_FEED0_B_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 0 0 0 {name=MC_FEED0_B L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3840 -30 0 1 {name=l_MC_FEED0_B_D lab=PBIAS}
C {lab_pin.sym} 3800 0 0 0 {name=l_MC_FEED0_B_G lab=NBIAS}
C {lab_pin.sym} 3840 30 0 1 {name=l_MC_FEED0_B_S lab=STACK_FEED0_B}
C {lab_pin.sym} 3840 0 0 1 {name=l_MC_FEED0_B_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 3760 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 3760 40 0 0 0.18 0.18 {}
T {FEED0 unit, halves A and B} 3540 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4120 200 0 0 {name=MB_FEED1_A L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4140 170 0 1 {name=l_MB_FEED1_A_D lab=STACK_FEED1_A}
C {lab_pin.sym} 4100 200 0 0 {name=l_MB_FEED1_A_G lab=BOTTOM_GATE}
C {lab_pin.sym} 4140 230 0 1 {name=l_MB_FEED1_A_S lab=VSS}
C {lab_pin.sym} 4140 200 0 1 {name=l_MB_FEED1_A_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4120 0 0 0 {name=MC_FEED1_A L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4140 -30 0 1 {name=l_MC_FEED1_A_D lab=PBIAS}
C {lab_pin.sym} 4100 0 0 0 {name=l_MC_FEED1_A_G lab=NBIAS}
C {lab_pin.sym} 4140 30 0 1 {name=l_MC_FEED1_A_S lab=STACK_FEED1_A}
C {lab_pin.sym} 4140 0 0 1 {name=l_MC_FEED1_A_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 4060 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 4060 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 200 0 0 {name=MB_FEED1_B L=5.4 W=27 nf=1 mult=1
ad=7.83 pd=54.58 as=7.83 ps=54.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 170 0 1 {name=l_MB_FEED1_B_D lab=STACK_FEED1_B}
C {lab_pin.sym} 4360 200 0 0 {name=l_MB_FEED1_B_G lab=BOTTOM_GATE}
C {lab_pin.sym} 4400 230 0 1 {name=l_MB_FEED1_B_S lab=VSS}
C {lab_pin.sym} 4400 200 0 1 {name=l_MB_FEED1_B_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4380 0 0 0 {name=MC_FEED1_B L=1 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 1 {name=l_MC_FEED1_B_D lab=PBIAS}
C {lab_pin.sym} 4360 0 0 0 {name=l_MC_FEED1_B_G lab=NBIAS}
C {lab_pin.sym} 4400 30 0 1 {name=l_MC_FEED1_B_S lab=STACK_FEED1_B}
C {lab_pin.sym} 4400 0 0 1 {name=l_MC_FEED1_B_B lab=VSS}
T {MB half, W/L 5
VDSsat 0.15 V at 17 uA hot} 4320 240 0 0 0.18 0.18 {}
T {MC half, W/L 40
low VDSsat,C} 4320 40 0 0 0.18 0.18 {}
T {FEED1 unit, halves A and B} 4100 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -60 100 0 0 {name=RC W=1.41 L=16.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -60 70 0 0 {name=l_RC_P lab=NBIAS}
C {lab_pin.sym} -60 130 0 0 {name=l_RC_M lab=BOTTOM_GATE}
C {lab_pin.sym} -80 100 0 0 {name=l_RC_B lab=VSS}
T {RC 1.41/16.9, about 4.3 kohm
adds I RC to VDS,B} -120 140 0 0 0.18 0.18 {}
T {MB half 27/5.4, 292 um2 a unit.
W/L 10 a unit keeps VDS,B + VDSsat,C at 0.29 V, 17 uA, 125 C.
Area holds the MB pair at 0.6% at slow -40 C, gm/I 22 /V.} 4680 170 0 0 0.25 0.25 {}
T {MC half 40/1, lvt, the widest allowed.
RC lifts VDS,B to 1.4 VDSsat,B hot and 2.3 cold.
L 1 for 68 Mohm a unit from 0.4 V, slow -40 C.} 4680 -30 0 0 0.25 0.25 {}
