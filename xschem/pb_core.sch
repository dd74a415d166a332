v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pb_core      beta multiplier, K = 4
============================================================} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -380 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -535 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -510 0 0 {name=p3 lab=NG}
C {iopin.sym} -380 -485 0 0 {name=p4 lab=PG}
C {iopin.sym} -380 -460 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -380 -435 0 0 {name=p6 lab=PBIAS}
T {PMOS units, pfet_01v8_lvt 15/7, W/L 2.1 for MP3 headroom when hot} 0 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -560 0 0 {name=MP1A L=7 W=15 nf=1 mult=1
ad=4.35 pd=30.58 as=4.35 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} -20 -560 0 0 {name=p8 lab=PG}
C {lab_pin.sym} 20 -530 0 1 {name=p9 lab=PG}
C {lab_pin.sym} 20 -560 0 1 {name=p10 lab=VDD}
T {RS branch diode,
L 7 for a high VA} -20 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -560 0 0 {name=MP1B L=7 W=15 nf=1 mult=1
ad=4.35 pd=30.58 as=4.35 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -590 0 1 {name=p11 lab=VDD}
C {lab_pin.sym} 240 -560 0 0 {name=p12 lab=PG}
C {lab_pin.sym} 280 -530 0 1 {name=p13 lab=PG}
C {lab_pin.sym} 280 -560 0 1 {name=p14 lab=VDD}
T {second MP1 unit} 240 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -560 0 0 {name=MP2A L=7 W=15 nf=1 mult=1
ad=4.35 pd=30.58 as=4.35 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -590 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 500 -560 0 0 {name=p16 lab=PG}
C {lab_pin.sym} 540 -530 0 1 {name=p17 lab=NG}
C {lab_pin.sym} 540 -560 0 1 {name=p18 lab=VDD}
T {feeds MN1, 210 um2 with MP2B
for the MP2 to MP3 pair} 500 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -560 0 0 {name=MP2B L=7 W=15 nf=1 mult=1
ad=4.35 pd=30.58 as=4.35 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -590 0 1 {name=p19 lab=VDD}
C {lab_pin.sym} 760 -560 0 0 {name=p20 lab=PG}
C {lab_pin.sym} 800 -530 0 1 {name=p21 lab=NG}
C {lab_pin.sym} 800 -560 0 1 {name=p22 lab=VDD}
T {second MP2 unit} 760 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -560 0 0 {name=MP3A L=7 W=15 nf=1 mult=1
ad=4.35 pd=30.58 as=4.35 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -590 0 1 {name=p23 lab=VDD}
C {lab_pin.sym} 1020 -560 0 0 {name=p24 lab=PG}
C {lab_pin.sym} 1060 -530 0 1 {name=p25 lab=NBIAS}
C {lab_pin.sym} 1060 -560 0 1 {name=p26 lab=VDD}
T {master copy into NBIAS} 1020 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -560 0 0 {name=MP3B L=7 W=15 nf=1 mult=1
ad=4.35 pd=30.58 as=4.35 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 1 {name=p27 lab=VDD}
C {lab_pin.sym} 1280 -560 0 0 {name=p28 lab=PG}
C {lab_pin.sym} 1320 -530 0 1 {name=p29 lab=NBIAS}
C {lab_pin.sym} 1320 -560 0 1 {name=p30 lab=VDD}
T {second MP3 unit} 1280 -500 0 0 0.2 0.2 {}
T {NMOS units, nfet_01v8 12/5, 60 um2 for MN1 to MN3 matching} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 L=5 W=12 nf=1 mult=1
ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p31 lab=NG}
C {lab_pin.sym} -20 -100 0 0 {name=p32 lab=NG}
C {lab_pin.sym} 20 -70 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=p34 lab=VSS}
T {master diode, one device,
0.18 V overdrive at 27 C} -20 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -100 0 0 {name=MN2A L=5 W=12 nf=1 mult=1
ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=p35 lab=PG}
C {lab_pin.sym} 240 -100 0 0 {name=p36 lab=NG}
C {lab_pin.sym} 280 -70 0 1 {name=p37 lab=SRC}
C {lab_pin.sym} 280 -100 0 1 {name=p38 lab=VSS}
T {K = 4, four units like MN1} 240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=MN2B L=5 W=12 nf=1 mult=1
ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=p39 lab=PG}
C {lab_pin.sym} 500 -100 0 0 {name=p40 lab=NG}
C {lab_pin.sym} 540 -70 0 1 {name=p41 lab=SRC}
C {lab_pin.sym} 540 -100 0 1 {name=p42 lab=VSS}
T {MN2 unit 2 of 4} 500 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=MN2C L=5 W=12 nf=1 mult=1
ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=p43 lab=PG}
C {lab_pin.sym} 760 -100 0 0 {name=p44 lab=NG}
C {lab_pin.sym} 800 -70 0 1 {name=p45 lab=SRC}
C {lab_pin.sym} 800 -100 0 1 {name=p46 lab=VSS}
T {MN2 unit 3 of 4} 760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=MN2D L=5 W=12 nf=1 mult=1
ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p47 lab=PG}
C {lab_pin.sym} 1020 -100 0 0 {name=p48 lab=NG}
C {lab_pin.sym} 1060 -70 0 1 {name=p49 lab=SRC}
C {lab_pin.sym} 1060 -100 0 1 {name=p50 lab=VSS}
T {MN2 unit 4 of 4} 1020 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MN3 L=5 W=12 nf=1 mult=1
ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=p51 lab=PBIAS}
C {lab_pin.sym} 1280 -100 0 0 {name=p52 lab=NG}
C {lab_pin.sym} 1320 -70 0 1 {name=p53 lab=VSS}
C {lab_pin.sym} 1320 -100 0 1 {name=p54 lab=VSS}
T {master copy out of PBIAS,
one unit like MN1} 1280 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 120 0 0 {name=RS W=1 L=23.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 90 0 0 {name=p63 lab=SRC}
C {lab_pin.sym} 260 150 0 0 {name=p64 lab=VSS}
C {lab_pin.sym} 240 120 0 0 {name=p65 lab=VSS}
T {8.1 kohm at tt, length set
for 10 uA at 27 C} 300 160 0 0 0.2 0.2 {}
