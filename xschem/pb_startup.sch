v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pb_startup   PG injector, released by an NG sense copy
============================================================} -400 -900 0 0 0.4 0.4 {}
C {iopin.sym} -380 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -535 0 0 {name=p2 lab=VSS}
C {iopin.sym} -380 -510 0 0 {name=p3 lab=NG}
C {iopin.sym} -380 -485 0 0 {name=p4 lab=PG}
C {iopin.sym} -380 -460 0 0 {name=p5 lab=PDI}
C {iopin.sym} -380 -435 0 0 {name=p6 lab=PDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -420 0 0 {name=MPU1 L=20 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} -20 -420 0 0 {name=p8 lab=PDI}
C {lab_pin.sym} 20 -390 0 1 {name=p9 lab=PU_MID}
C {lab_pin.sym} 20 -420 0 1 {name=p10 lab=VDD}
T {weak pull-up, two in series
for under 1 uA after start} -20 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPU2 L=20 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p11 lab=PU_MID}
C {lab_pin.sym} -20 -300 0 0 {name=p12 lab=PDI}
C {lab_pin.sym} 20 -270 0 1 {name=p13 lab=KICK}
C {lab_pin.sym} 20 -300 0 1 {name=p14 lab=VDD}
T {second half of the pull-up} -20 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MSN L=2 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p15 lab=KICK}
C {lab_pin.sym} -20 -100 0 0 {name=p16 lab=NG}
C {lab_pin.sym} 20 -70 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=p18 lab=VSS}
T {sense on NG, sinks the pull-up
once the core conducts} -20 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MCL L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=p19 lab=KICK}
C {lab_pin.sym} 280 -100 0 0 {name=p20 lab=PDI}
C {lab_pin.sym} 320 -70 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=p22 lab=VSS}
T {holds KICK at VSS in power-down} 280 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MINJ L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=p23 lab=PG}
C {lab_pin.sym} 580 -300 0 0 {name=p24 lab=KICK}
C {lab_pin.sym} 620 -270 0 1 {name=p25 lab=INJ_SRC}
C {lab_pin.sym} 620 -300 0 1 {name=p26 lab=VSS}
T {injector, sinks from PG while idle} 580 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MEN L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=p27 lab=INJ_SRC}
C {lab_pin.sym} 580 -100 0 0 {name=p28 lab=PDB}
C {lab_pin.sym} 620 -70 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=p30 lab=VSS}
T {opens the injector path in power-down} 580 -40 0 0 0.2 0.2 {}
