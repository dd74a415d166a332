v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
pb_pmirror    PMOS self-biased wide-swing cascode mirror
========================================================================} -200 -420 0 0 0.4 0.4 {}
T {Written by mirror_schematics.tcl, not by hand.} -200 -330 0 0 0.25 0.25 {}
C {iopin.sym} -200 -260 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 -240 0 0 {name=p_PBIAS lab=PBIAS}
C {iopin.sym} -200 -220 0 0 {name=p_ISRC0 lab=ISRC0}
C {iopin.sym} -200 -200 0 0 {name=p_ISRC1 lab=ISRC1}
C {iopin.sym} -200 -180 0 0 {name=p_ISRC2 lab=ISRC2}
C {iopin.sym} -200 -160 0 0 {name=p_ISRC3 lab=ISRC3}
C {iopin.sym} -200 -140 0 0 {name=p_MONP lab=MONP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB_IN_A L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l_MB_IN_A_D lab=STACK_IN_A}
C {lab_pin.sym} 180 0 0 0 {name=l_MB_IN_A_G lab=PBIAS}
C {lab_pin.sym} 220 -30 0 1 {name=l_MB_IN_A_S lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l_MB_IN_A_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MC_IN_A L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l_MC_IN_A_D lab=PBIAS}
C {lab_pin.sym} 180 200 0 0 {name=l_MC_IN_A_G lab=PBIAS}
C {lab_pin.sym} 220 170 0 1 {name=l_MC_IN_A_S lab=STACK_IN_A}
C {lab_pin.sym} 220 200 0 1 {name=l_MC_IN_A_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 140 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 140 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 0 0 0 {name=MB_IN_B L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l_MB_IN_B_D lab=STACK_IN_B}
C {lab_pin.sym} 440 0 0 0 {name=l_MB_IN_B_G lab=PBIAS}
C {lab_pin.sym} 480 -30 0 1 {name=l_MB_IN_B_S lab=VDD}
C {lab_pin.sym} 480 0 0 1 {name=l_MB_IN_B_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=MC_IN_B L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 230 0 1 {name=l_MC_IN_B_D lab=PBIAS}
C {lab_pin.sym} 440 200 0 0 {name=l_MC_IN_B_G lab=PBIAS}
C {lab_pin.sym} 480 170 0 1 {name=l_MC_IN_B_S lab=STACK_IN_B}
C {lab_pin.sym} 480 200 0 1 {name=l_MC_IN_B_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 400 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 400 240 0 0 0.18 0.18 {}
T {IN unit, halves A and B} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 0 {name=MB_OUT0_A L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 30 0 1 {name=l_MB_OUT0_A_D lab=STACK_OUT0_A}
C {lab_pin.sym} 740 0 0 0 {name=l_MB_OUT0_A_G lab=PBIAS}
C {lab_pin.sym} 780 -30 0 1 {name=l_MB_OUT0_A_S lab=VDD}
C {lab_pin.sym} 780 0 0 1 {name=l_MB_OUT0_A_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 200 0 0 {name=MC_OUT0_A L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 230 0 1 {name=l_MC_OUT0_A_D lab=ISRC0}
C {lab_pin.sym} 740 200 0 0 {name=l_MC_OUT0_A_G lab=PBIAS}
C {lab_pin.sym} 780 170 0 1 {name=l_MC_OUT0_A_S lab=STACK_OUT0_A}
C {lab_pin.sym} 780 200 0 1 {name=l_MC_OUT0_A_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 700 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 700 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=MB_OUT0_B L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 30 0 1 {name=l_MB_OUT0_B_D lab=STACK_OUT0_B}
C {lab_pin.sym} 1000 0 0 0 {name=l_MB_OUT0_B_G lab=PBIAS}
C {lab_pin.sym} 1040 -30 0 1 {name=l_MB_OUT0_B_S lab=VDD}
C {lab_pin.sym} 1040 0 0 1 {name=l_MB_OUT0_B_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 200 0 0 {name=MC_OUT0_B L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l_MC_OUT0_B_D lab=ISRC0}
C {lab_pin.sym} 1000 200 0 0 {name=l_MC_OUT0_B_G lab=PBIAS}
C {lab_pin.sym} 1040 170 0 1 {name=l_MC_OUT0_B_S lab=STACK_OUT0_B}
C {lab_pin.sym} 1040 200 0 1 {name=l_MC_OUT0_B_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 960 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 960 240 0 0 0.18 0.18 {}
T {OUT0 unit, halves A and B} 740 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MB_OUT1_A L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l_MB_OUT1_A_D lab=STACK_OUT1_A}
C {lab_pin.sym} 1300 0 0 0 {name=l_MB_OUT1_A_G lab=PBIAS}
C {lab_pin.sym} 1340 -30 0 1 {name=l_MB_OUT1_A_S lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l_MB_OUT1_A_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 200 0 0 {name=MC_OUT1_A L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 230 0 1 {name=l_MC_OUT1_A_D lab=ISRC1}
C {lab_pin.sym} 1300 200 0 0 {name=l_MC_OUT1_A_G lab=PBIAS}
C {lab_pin.sym} 1340 170 0 1 {name=l_MC_OUT1_A_S lab=STACK_OUT1_A}
C {lab_pin.sym} 1340 200 0 1 {name=l_MC_OUT1_A_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 1260 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 1260 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 0 0 0 {name=MB_OUT1_B L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 30 0 1 {name=l_MB_OUT1_B_D lab=STACK_OUT1_B}
C {lab_pin.sym} 1560 0 0 0 {name=l_MB_OUT1_B_G lab=PBIAS}
C {lab_pin.sym} 1600 -30 0 1 {name=l_MB_OUT1_B_S lab=VDD}
C {lab_pin.sym} 1600 0 0 1 {name=l_MB_OUT1_B_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 200 0 0 {name=MC_OUT1_B L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 230 0 1 {name=l_MC_OUT1_B_D lab=ISRC1}
C {lab_pin.sym} 1560 200 0 0 {name=l_MC_OUT1_B_G lab=PBIAS}
C {lab_pin.sym} 1600 170 0 1 {name=l_MC_OUT1_B_S lab=STACK_OUT1_B}
C {lab_pin.sym} 1600 200 0 1 {name=l_MC_OUT1_B_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 1520 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 1520 240 0 0 0.18 0.18 {}
T {OUT1 unit, halves A and B} 1300 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 0 0 0 {name=MB_OUT2_A L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l_MB_OUT2_A_D lab=STACK_OUT2_A}
C {lab_pin.sym} 1860 0 0 0 {name=l_MB_OUT2_A_G lab=PBIAS}
C {lab_pin.sym} 1900 -30 0 1 {name=l_MB_OUT2_A_S lab=VDD}
C {lab_pin.sym} 1900 0 0 1 {name=l_MB_OUT2_A_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 200 0 0 {name=MC_OUT2_A L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l_MC_OUT2_A_D lab=ISRC2}
C {lab_pin.sym} 1860 200 0 0 {name=l_MC_OUT2_A_G lab=PBIAS}
C {lab_pin.sym} 1900 170 0 1 {name=l_MC_OUT2_A_S lab=STACK_OUT2_A}
C {lab_pin.sym} 1900 200 0 1 {name=l_MC_OUT2_A_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 1820 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 1820 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 0 0 0 {name=MB_OUT2_B L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2160 30 0 1 {name=l_MB_OUT2_B_D lab=STACK_OUT2_B}
C {lab_pin.sym} 2120 0 0 0 {name=l_MB_OUT2_B_G lab=PBIAS}
C {lab_pin.sym} 2160 -30 0 1 {name=l_MB_OUT2_B_S lab=VDD}
C {lab_pin.sym} 2160 0 0 1 {name=l_MB_OUT2_B_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 200 0 0 {name=MC_OUT2_B L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2160 230 0 1 {name=l_MC_OUT2_B_D lab=ISRC2}
C {lab_pin.sym} 2120 200 0 0 {name=l_MC_OUT2_B_G lab=PBIAS}
C {lab_pin.sym} 2160 170 0 1 {name=l_MC_OUT2_B_S lab=STACK_OUT2_B}
C {lab_pin.sym} 2160 200 0 1 {name=l_MC_OUT2_B_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 2080 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 2080 240 0 0 0.18 0.18 {}
T {OUT2 unit, halves A and B} 1860 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 0 0 0 {name=MB_OUT3_A L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 30 0 1 {name=l_MB_OUT3_A_D lab=STACK_OUT3_A}
C {lab_pin.sym} 2420 0 0 0 {name=l_MB_OUT3_A_G lab=PBIAS}
C {lab_pin.sym} 2460 -30 0 1 {name=l_MB_OUT3_A_S lab=VDD}
C {lab_pin.sym} 2460 0 0 1 {name=l_MB_OUT3_A_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 200 0 0 {name=MC_OUT3_A L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 230 0 1 {name=l_MC_OUT3_A_D lab=ISRC3}
C {lab_pin.sym} 2420 200 0 0 {name=l_MC_OUT3_A_G lab=PBIAS}
C {lab_pin.sym} 2460 170 0 1 {name=l_MC_OUT3_A_S lab=STACK_OUT3_A}
C {lab_pin.sym} 2460 200 0 1 {name=l_MC_OUT3_A_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 2380 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 2380 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MB_OUT3_B L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l_MB_OUT3_B_D lab=STACK_OUT3_B}
C {lab_pin.sym} 2680 0 0 0 {name=l_MB_OUT3_B_G lab=PBIAS}
C {lab_pin.sym} 2720 -30 0 1 {name=l_MB_OUT3_B_S lab=VDD}
C {lab_pin.sym} 2720 0 0 1 {name=l_MB_OUT3_B_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 200 0 0 {name=MC_OUT3_B L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l_MC_OUT3_B_D lab=ISRC3}
C {lab_pin.sym} 2680 200 0 0 {name=l_MC_OUT3_B_G lab=PBIAS}
C {lab_pin.sym} 2720 170 0 1 {name=l_MC_OUT3_B_S lab=STACK_OUT3_B}
C {lab_pin.sym} 2720 200 0 1 {name=l_MC_OUT3_B_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 2640 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 2640 240 0 0 0.18 0.18 {}
T {OUT3 unit, halves A and B} 2420 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MB_MON_A L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l_MB_MON_A_D lab=STACK_MON_A}
C {lab_pin.sym} 2980 0 0 0 {name=l_MB_MON_A_G lab=PBIAS}
C {lab_pin.sym} 3020 -30 0 1 {name=l_MB_MON_A_S lab=VDD}
C {lab_pin.sym} 3020 0 0 1 {name=l_MB_MON_A_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MC_MON_A L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l_MC_MON_A_D lab=MONP}
C {lab_pin.sym} 2980 200 0 0 {name=l_MC_MON_A_G lab=PBIAS}
C {lab_pin.sym} 3020 170 0 1 {name=l_MC_MON_A_S lab=STACK_MON_A}
C {lab_pin.sym} 3020 200 0 1 {name=l_MC_MON_A_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 2940 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 2940 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 0 0 0 {name=MB_MON_B L=7.3 W=5.8 nf=1 mult=1
ad=1.682 pd=12.18 as=1.682 ps=12.18 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 30 0 1 {name=l_MB_MON_B_D lab=STACK_MON_B}
C {lab_pin.sym} 3240 0 0 0 {name=l_MB_MON_B_G lab=PBIAS}
C {lab_pin.sym} 3280 -30 0 1 {name=l_MB_MON_B_S lab=VDD}
C {lab_pin.sym} 3280 0 0 1 {name=l_MB_MON_B_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 200 0 0 {name=MC_MON_B L=2 W=40 nf=1 mult=1
ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 230 0 1 {name=l_MC_MON_B_D lab=MONP}
C {lab_pin.sym} 3240 200 0 0 {name=l_MC_MON_B_G lab=PBIAS}
C {lab_pin.sym} 3280 170 0 1 {name=l_MC_MON_B_S lab=STACK_MON_B}
C {lab_pin.sym} 3280 200 0 1 {name=l_MC_MON_B_B lab=VDD}
T {MB half, 42 um2
sets the pair sigma} 3200 40 0 0 0.18 0.18 {}
T {MC half, W/L 20
sets VSD,B} 3200 240 0 0 0.18 0.18 {}
T {MON unit, halves A and B} 2980 -120 0 0 0.3 0.3 {}
T {MB half 5.8/7.3, 85 um2 a unit.
Area holds PBIAS near 4.2 pF, W/L 0.8 holds
PBIAS at 0.57 V for MN3 at slow 125 C.} 3560 -30 0 0 0.25 0.25 {}
T {MC half 40/2, body at VDD.
W/L 20 over MB 0.8 sets VSD,B 0.95 VSDsat,B cold.
L 2 keeps the source change near 0.8%.} 3560 170 0 0 0.25 0.25 {}
