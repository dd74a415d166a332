v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pb_core      beta multiplier, K = 32, M = 4
============================================================} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -380 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -535 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -510 0 0 {name=p3 lab=NG}
C {iopin.sym} -380 -485 0 0 {name=p4 lab=PG}
C {iopin.sym} -380 -460 0 0 {name=p5 lab=NBIAS}
T {PMOS units, pfet_01v8_lvt 4/8, VSG 0.27 V below pfet_01v8 8/4 at equal area, gds/I 0.012 /V at slow -40 C} 0 -1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1160 0 0 {name=MP1 L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1190 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} -20 -1160 0 0 {name=p8 lab=PG}
C {lab_pin.sym} 20 -1130 0 1 {name=p9 lab=PG}
C {lab_pin.sym} 20 -1160 0 1 {name=p10 lab=VDD}
T {RS branch diode,
one unit} -20 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -1160 0 0 {name=MP2A L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -1190 0 1 {name=p11 lab=VDD}
C {lab_pin.sym} 240 -1160 0 0 {name=p12 lab=PG}
C {lab_pin.sym} 280 -1130 0 1 {name=p13 lab=NG}
C {lab_pin.sym} 280 -1160 0 1 {name=p14 lab=VDD}
T {feeds MN1, M = 4,
K M = 128 for line} 240 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -1160 0 0 {name=MP2B L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -1190 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 500 -1160 0 0 {name=p16 lab=PG}
C {lab_pin.sym} 540 -1130 0 1 {name=p17 lab=NG}
C {lab_pin.sym} 540 -1160 0 1 {name=p18 lab=VDD}
T {MP2 unit 2 of 4} 500 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -1160 0 0 {name=MP2C L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -1190 0 1 {name=p19 lab=VDD}
C {lab_pin.sym} 760 -1160 0 0 {name=p20 lab=PG}
C {lab_pin.sym} 800 -1130 0 1 {name=p21 lab=NG}
C {lab_pin.sym} 800 -1160 0 1 {name=p22 lab=VDD}
T {MP2 unit 3 of 4} 760 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -1160 0 0 {name=MP2D L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -1190 0 1 {name=p23 lab=VDD}
C {lab_pin.sym} 1020 -1160 0 0 {name=p24 lab=PG}
C {lab_pin.sym} 1060 -1130 0 1 {name=p25 lab=NG}
C {lab_pin.sym} 1060 -1160 0 1 {name=p26 lab=VDD}
T {MP2 unit 4 of 4} 1020 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -860 0 0 {name=MP3A L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -890 0 1 {name=p27 lab=VDD}
C {lab_pin.sym} 240 -860 0 0 {name=p28 lab=PG}
C {lab_pin.sym} 280 -830 0 1 {name=p29 lab=NBIAS}
C {lab_pin.sym} 280 -860 0 1 {name=p30 lab=VDD}
T {master copy into NBIAS,
units as MP2, pair of every output} 240 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -860 0 0 {name=MP3B L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -890 0 1 {name=p31 lab=VDD}
C {lab_pin.sym} 500 -860 0 0 {name=p32 lab=PG}
C {lab_pin.sym} 540 -830 0 1 {name=p33 lab=NBIAS}
C {lab_pin.sym} 540 -860 0 1 {name=p34 lab=VDD}
T {MP3 unit 2 of 4} 500 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -860 0 0 {name=MP3C L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -890 0 1 {name=p35 lab=VDD}
C {lab_pin.sym} 760 -860 0 0 {name=p36 lab=PG}
C {lab_pin.sym} 800 -830 0 1 {name=p37 lab=NBIAS}
C {lab_pin.sym} 800 -860 0 1 {name=p38 lab=VDD}
T {MP3 unit 3 of 4} 760 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -860 0 0 {name=MP3D L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -890 0 1 {name=p39 lab=VDD}
C {lab_pin.sym} 1020 -860 0 0 {name=p40 lab=PG}
C {lab_pin.sym} 1060 -830 0 1 {name=p41 lab=NBIAS}
C {lab_pin.sym} 1060 -860 0 1 {name=p42 lab=VDD}
T {MP3 unit 4 of 4} 1020 -800 0 0 0.2 0.2 {}
T {NMOS units, nfet_01v8 8/4, one unit for MN1 and MN2, 8/4 for NG settling} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN1 L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=p43 lab=NG}
C {lab_pin.sym} -20 -400 0 0 {name=p44 lab=NG}
C {lab_pin.sym} 20 -370 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=p46 lab=VSS}
T {master diode, W/L 2,
gm/I 13.5 /V at slow -40 C} -20 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -400 0 0 {name=MN2A L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -430 0 1 {name=p47 lab=PG}
C {lab_pin.sym} 240 -400 0 0 {name=p48 lab=NG}
C {lab_pin.sym} 280 -370 0 1 {name=p49 lab=SRC}
C {lab_pin.sym} 280 -400 0 1 {name=p50 lab=VSS}
T {K = 32, weak inversion,
line share 1 / ln(K M),
gds/I 0.15 /V at slow -40 C} 240 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -400 0 0 {name=MN2B L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=p51 lab=PG}
C {lab_pin.sym} 500 -400 0 0 {name=p52 lab=NG}
C {lab_pin.sym} 540 -370 0 1 {name=p53 lab=SRC}
C {lab_pin.sym} 540 -400 0 1 {name=p54 lab=VSS}
T {MN2 unit 2 of 32} 500 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -400 0 0 {name=MN2C L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=p55 lab=PG}
C {lab_pin.sym} 760 -400 0 0 {name=p56 lab=NG}
C {lab_pin.sym} 800 -370 0 1 {name=p57 lab=SRC}
C {lab_pin.sym} 800 -400 0 1 {name=p58 lab=VSS}
T {MN2 unit 3 of 32} 760 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=MN2D L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=p59 lab=PG}
C {lab_pin.sym} 1020 -400 0 0 {name=p60 lab=NG}
C {lab_pin.sym} 1060 -370 0 1 {name=p61 lab=SRC}
C {lab_pin.sym} 1060 -400 0 1 {name=p62 lab=VSS}
T {MN2 unit 4 of 32} 1020 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=MN2E L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=p63 lab=PG}
C {lab_pin.sym} 1280 -400 0 0 {name=p64 lab=NG}
C {lab_pin.sym} 1320 -370 0 1 {name=p65 lab=SRC}
C {lab_pin.sym} 1320 -400 0 1 {name=p66 lab=VSS}
T {MN2 unit 5 of 32} 1280 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -400 0 0 {name=MN2F L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -430 0 1 {name=p67 lab=PG}
C {lab_pin.sym} 1540 -400 0 0 {name=p68 lab=NG}
C {lab_pin.sym} 1580 -370 0 1 {name=p69 lab=SRC}
C {lab_pin.sym} 1580 -400 0 1 {name=p70 lab=VSS}
T {MN2 unit 6 of 32} 1540 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -400 0 0 {name=MN2G L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -430 0 1 {name=p71 lab=PG}
C {lab_pin.sym} 1800 -400 0 0 {name=p72 lab=NG}
C {lab_pin.sym} 1840 -370 0 1 {name=p73 lab=SRC}
C {lab_pin.sym} 1840 -400 0 1 {name=p74 lab=VSS}
T {MN2 unit 7 of 32} 1800 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -400 0 0 {name=MN2H L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 1 {name=p75 lab=PG}
C {lab_pin.sym} 2060 -400 0 0 {name=p76 lab=NG}
C {lab_pin.sym} 2100 -370 0 1 {name=p77 lab=SRC}
C {lab_pin.sym} 2100 -400 0 1 {name=p78 lab=VSS}
T {MN2 unit 8 of 32} 2060 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -100 0 0 {name=MN2I L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=p79 lab=PG}
C {lab_pin.sym} 240 -100 0 0 {name=p80 lab=NG}
C {lab_pin.sym} 280 -70 0 1 {name=p81 lab=SRC}
C {lab_pin.sym} 280 -100 0 1 {name=p82 lab=VSS}
T {MN2 unit 9 of 32} 240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 0 {name=MN2J L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=p83 lab=PG}
C {lab_pin.sym} 500 -100 0 0 {name=p84 lab=NG}
C {lab_pin.sym} 540 -70 0 1 {name=p85 lab=SRC}
C {lab_pin.sym} 540 -100 0 1 {name=p86 lab=VSS}
T {MN2 unit 10 of 32} 500 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=MN2K L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=p87 lab=PG}
C {lab_pin.sym} 760 -100 0 0 {name=p88 lab=NG}
C {lab_pin.sym} 800 -70 0 1 {name=p89 lab=SRC}
C {lab_pin.sym} 800 -100 0 1 {name=p90 lab=VSS}
T {MN2 unit 11 of 32} 760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=MN2L L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=p91 lab=PG}
C {lab_pin.sym} 1020 -100 0 0 {name=p92 lab=NG}
C {lab_pin.sym} 1060 -70 0 1 {name=p93 lab=SRC}
C {lab_pin.sym} 1060 -100 0 1 {name=p94 lab=VSS}
T {MN2 unit 12 of 32} 1020 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MN2M L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=p95 lab=PG}
C {lab_pin.sym} 1280 -100 0 0 {name=p96 lab=NG}
C {lab_pin.sym} 1320 -70 0 1 {name=p97 lab=SRC}
C {lab_pin.sym} 1320 -100 0 1 {name=p98 lab=VSS}
T {MN2 unit 13 of 32} 1280 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -100 0 0 {name=MN2N L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=p99 lab=PG}
C {lab_pin.sym} 1540 -100 0 0 {name=p100 lab=NG}
C {lab_pin.sym} 1580 -70 0 1 {name=p101 lab=SRC}
C {lab_pin.sym} 1580 -100 0 1 {name=p102 lab=VSS}
T {MN2 unit 14 of 32} 1540 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -100 0 0 {name=MN2O L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -130 0 1 {name=p103 lab=PG}
C {lab_pin.sym} 1800 -100 0 0 {name=p104 lab=NG}
C {lab_pin.sym} 1840 -70 0 1 {name=p105 lab=SRC}
C {lab_pin.sym} 1840 -100 0 1 {name=p106 lab=VSS}
T {MN2 unit 15 of 32} 1800 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -100 0 0 {name=MN2P L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 1 {name=p107 lab=PG}
C {lab_pin.sym} 2060 -100 0 0 {name=p108 lab=NG}
C {lab_pin.sym} 2100 -70 0 1 {name=p109 lab=SRC}
C {lab_pin.sym} 2100 -100 0 1 {name=p110 lab=VSS}
T {MN2 unit 16 of 32} 2060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MN2Q L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=p111 lab=PG}
C {lab_pin.sym} 240 200 0 0 {name=p112 lab=NG}
C {lab_pin.sym} 280 230 0 1 {name=p113 lab=SRC}
C {lab_pin.sym} 280 200 0 1 {name=p114 lab=VSS}
T {MN2 unit 17 of 32} 240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MN2R L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=p115 lab=PG}
C {lab_pin.sym} 500 200 0 0 {name=p116 lab=NG}
C {lab_pin.sym} 540 230 0 1 {name=p117 lab=SRC}
C {lab_pin.sym} 540 200 0 1 {name=p118 lab=VSS}
T {MN2 unit 18 of 32} 500 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MN2S L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=p119 lab=PG}
C {lab_pin.sym} 760 200 0 0 {name=p120 lab=NG}
C {lab_pin.sym} 800 230 0 1 {name=p121 lab=SRC}
C {lab_pin.sym} 800 200 0 1 {name=p122 lab=VSS}
T {MN2 unit 19 of 32} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MN2T L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=p123 lab=PG}
C {lab_pin.sym} 1020 200 0 0 {name=p124 lab=NG}
C {lab_pin.sym} 1060 230 0 1 {name=p125 lab=SRC}
C {lab_pin.sym} 1060 200 0 1 {name=p126 lab=VSS}
T {MN2 unit 20 of 32} 1020 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN2U L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=p127 lab=PG}
C {lab_pin.sym} 1280 200 0 0 {name=p128 lab=NG}
C {lab_pin.sym} 1320 230 0 1 {name=p129 lab=SRC}
C {lab_pin.sym} 1320 200 0 1 {name=p130 lab=VSS}
T {MN2 unit 21 of 32} 1280 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MN2V L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=p131 lab=PG}
C {lab_pin.sym} 1540 200 0 0 {name=p132 lab=NG}
C {lab_pin.sym} 1580 230 0 1 {name=p133 lab=SRC}
C {lab_pin.sym} 1580 200 0 1 {name=p134 lab=VSS}
T {MN2 unit 22 of 32} 1540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=MN2W L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 1 {name=p135 lab=PG}
C {lab_pin.sym} 1800 200 0 0 {name=p136 lab=NG}
C {lab_pin.sym} 1840 230 0 1 {name=p137 lab=SRC}
C {lab_pin.sym} 1840 200 0 1 {name=p138 lab=VSS}
T {MN2 unit 23 of 32} 1800 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=MN2X L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=p139 lab=PG}
C {lab_pin.sym} 2060 200 0 0 {name=p140 lab=NG}
C {lab_pin.sym} 2100 230 0 1 {name=p141 lab=SRC}
C {lab_pin.sym} 2100 200 0 1 {name=p142 lab=VSS}
T {MN2 unit 24 of 32} 2060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 500 0 0 {name=MN2Y L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=p143 lab=PG}
C {lab_pin.sym} 240 500 0 0 {name=p144 lab=NG}
C {lab_pin.sym} 280 530 0 1 {name=p145 lab=SRC}
C {lab_pin.sym} 280 500 0 1 {name=p146 lab=VSS}
T {MN2 unit 25 of 32} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=MN2Z L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=p147 lab=PG}
C {lab_pin.sym} 500 500 0 0 {name=p148 lab=NG}
C {lab_pin.sym} 540 530 0 1 {name=p149 lab=SRC}
C {lab_pin.sym} 540 500 0 1 {name=p150 lab=VSS}
T {MN2 unit 26 of 32} 500 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 500 0 0 {name=MN2AA L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=p151 lab=PG}
C {lab_pin.sym} 760 500 0 0 {name=p152 lab=NG}
C {lab_pin.sym} 800 530 0 1 {name=p153 lab=SRC}
C {lab_pin.sym} 800 500 0 1 {name=p154 lab=VSS}
T {MN2 unit 27 of 32} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=MN2AB L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=p155 lab=PG}
C {lab_pin.sym} 1020 500 0 0 {name=p156 lab=NG}
C {lab_pin.sym} 1060 530 0 1 {name=p157 lab=SRC}
C {lab_pin.sym} 1060 500 0 1 {name=p158 lab=VSS}
T {MN2 unit 28 of 32} 1020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MN2AC L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=p159 lab=PG}
C {lab_pin.sym} 1280 500 0 0 {name=p160 lab=NG}
C {lab_pin.sym} 1320 530 0 1 {name=p161 lab=SRC}
C {lab_pin.sym} 1320 500 0 1 {name=p162 lab=VSS}
T {MN2 unit 29 of 32} 1280 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 500 0 0 {name=MN2AD L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=p163 lab=PG}
C {lab_pin.sym} 1540 500 0 0 {name=p164 lab=NG}
C {lab_pin.sym} 1580 530 0 1 {name=p165 lab=SRC}
C {lab_pin.sym} 1580 500 0 1 {name=p166 lab=VSS}
T {MN2 unit 30 of 32} 1540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 500 0 0 {name=MN2AE L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 470 0 1 {name=p167 lab=PG}
C {lab_pin.sym} 1800 500 0 0 {name=p168 lab=NG}
C {lab_pin.sym} 1840 530 0 1 {name=p169 lab=SRC}
C {lab_pin.sym} 1840 500 0 1 {name=p170 lab=VSS}
T {MN2 unit 31 of 32} 1800 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 500 0 0 {name=MN2AF L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 1 {name=p171 lab=PG}
C {lab_pin.sym} 2060 500 0 0 {name=p172 lab=NG}
C {lab_pin.sym} 2100 530 0 1 {name=p173 lab=SRC}
C {lab_pin.sym} 2100 500 0 1 {name=p174 lab=VSS}
T {MN2 unit 32 of 32} 2060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RS W=1.41 L=376.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=p179 lab=SRC}
C {lab_pin.sym} 0 330 0 0 {name=p180 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=p181 lab=VSS}
T {87 kohm at tt, kit width 1.41 um,\nlength set for 10 uA at 27 C} 40 340 0 0 0.2 0.2 {}
