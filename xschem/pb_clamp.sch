v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================================
pb_clamp.sch    PD buffer and bias line clamps
====================================================================} -240 -460 0 0 0.4 0.4 {}
T {PD buffer} -240 -300 0 0 0.3 0.3 {}
T {Line clamps} 560 -300 0 0 0.3 0.3 {}
C {iopin.sym} -220 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} -220 -200 0 0 {name=p2 lab=VSS}
C {iopin.sym} -220 -180 0 0 {name=p3 lab=PD}
C {iopin.sym} -220 -160 0 0 {name=p4 lab=PDI}
C {iopin.sym} -220 -140 0 0 {name=p5 lab=PDB}
C {iopin.sym} -220 -120 0 0 {name=p6 lab=NG}
C {iopin.sym} -220 -100 0 0 {name=p7 lab=PG}
C {iopin.sym} -220 -80 0 0 {name=p8 lab=NBIAS}
C {iopin.sym} -220 -60 0 0 {name=p9 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MBUF1P L=2 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=p11 lab=PD}
C {lab_pin.sym} 20 -170 0 1 {name=p12 lab=PDB}
C {lab_pin.sym} 20 -200 0 1 {name=p13 lab=VDD}
T {off in PD, L=2 keeps its leakage near 5 nA at fast 125 C} 80 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MBUF1N L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=p14 lab=PDB}
C {lab_pin.sym} -20 -40 0 0 {name=p15 lab=PD}
C {lab_pin.sym} 20 -10 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=p17 lab=VSS}
T {input inverter} 80 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MBUF2P L=1 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=p18 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=p19 lab=PDB}
C {lab_pin.sym} 20 150 0 1 {name=p20 lab=PDI}
C {lab_pin.sym} 20 120 0 1 {name=p21 lab=VDD}
T {drives PDI, off only in operation} 80 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MBUF2N L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=p22 lab=PDI}
C {lab_pin.sym} -20 280 0 0 {name=p23 lab=PDB}
C {lab_pin.sym} 20 310 0 1 {name=p24 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=p25 lab=VSS}
T {output inverter} 80 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MCLNG L=1 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p26 lab=NG}
C {lab_pin.sym} 580 -200 0 0 {name=p27 lab=PDI}
C {lab_pin.sym} 620 -170 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=p29 lab=VSS}
T {2.5 kohm on, L=1 holds off-leakage at 0.7 V near 50 pA} 680 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MCLNBIAS L=1 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=p30 lab=NBIAS}
C {lab_pin.sym} 580 -40 0 0 {name=p31 lab=PDI}
C {lab_pin.sym} 620 -10 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 620 -40 0 1 {name=p33 lab=VSS}
T {as MCLNG} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 120 0 0 {name=MCLPG L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=p34 lab=VDD}
C {lab_pin.sym} 580 120 0 0 {name=p35 lab=PDB}
C {lab_pin.sym} 620 150 0 1 {name=p36 lab=PG}
C {lab_pin.sym} 620 120 0 1 {name=p37 lab=VDD}
T {5.3 kohm on at slow -40 C, 6 nA off at fast 125 C. lvt leaks too much below L=4 at this width.} 680 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 280 0 0 {name=MCLPBIAS L=4 W=8 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=p38 lab=VDD}
C {lab_pin.sym} 580 280 0 0 {name=p39 lab=PDB}
C {lab_pin.sym} 620 310 0 1 {name=p40 lab=PBIAS}
C {lab_pin.sym} 620 280 0 1 {name=p41 lab=VDD}
T {as MCLPG} 680 260 0 0 0.2 0.2 {}
