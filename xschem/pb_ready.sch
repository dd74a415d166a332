v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================================
pb_ready.sch    Bias-ready timer with RS-copy trip and level guard
====================================================================} -240 -900 0 0 0.4 0.4 {}
T {Monitor loads} -40 -720 0 0 0.3 0.3 {}
T {Copies of MONN} 660 -720 0 0 0.3 0.3 {}
T {Reset clamp} 1360 -720 0 0 0.3 0.3 {}
T {Timer} 2060 -720 0 0 0.3 0.3 {}
T {Trip comparator} 2760 -720 0 0 0.3 0.3 {}
T {Reset inverter and Schmitt trigger} 3460 -720 0 0 0.3 0.3 {}
T {READY driver} 4160 -720 0 0 0.3 0.3 {}
C {iopin.sym} -220 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -220 -620 0 0 {name=p2 lab=VSS}
C {iopin.sym} -220 -600 0 0 {name=p3 lab=MONN}
C {iopin.sym} -220 -580 0 0 {name=p4 lab=MONP}
C {iopin.sym} -220 -560 0 0 {name=p5 lab=PDI}
C {iopin.sym} -220 -540 0 0 {name=p6 lab=PDB}
C {iopin.sym} -220 -520 0 0 {name=p7 lab=READY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MMONN1 L=1 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=p11 lab=MONN}
C {lab_pin.sym} 20 -570 0 1 {name=p12 lab=MONN}
C {lab_pin.sym} 20 -600 0 1 {name=p13 lab=VDD}
T {MONN diode half, pin 0.8 V at slow -40 C} 90 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=MMONN2 L=1 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} -20 -440 0 0 {name=p15 lab=MONN}
C {lab_pin.sym} 20 -410 0 1 {name=p16 lab=MONN}
C {lab_pin.sym} 20 -440 0 1 {name=p17 lab=VDD}
T {MONN diode half} 90 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 40 0 0 {name=MKMONN L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} -20 40 0 0 {name=p27 lab=PDB}
C {lab_pin.sym} 20 70 0 1 {name=p28 lab=MONN}
C {lab_pin.sym} 20 40 0 1 {name=p29 lab=VDD}
T {clamp, MONN to VDD in PD} 90 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MKMONP L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p30 lab=MONP}
C {lab_pin.sym} -20 200 0 0 {name=p31 lab=PDI}
C {lab_pin.sym} 20 230 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=p33 lab=VSS}
T {clamp, MONP to VSS in PD} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=MCHG L=8 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=p40 lab=VDD}
C {lab_pin.sym} 680 -600 0 0 {name=p41 lab=MONN}
C {lab_pin.sym} 720 -570 0 1 {name=p42 lab=CS}
C {lab_pin.sym} 720 -600 0 1 {name=p43 lab=VDD}
T {charge unit, MONN / 40, 0.25 uA at tt} 790 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -440 0 0 {name=MTRIP1 L=8 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=p44 lab=VDD}
C {lab_pin.sym} 680 -440 0 0 {name=p45 lab=MONN}
C {lab_pin.sym} 720 -410 0 1 {name=p46 lab=TRIP}
C {lab_pin.sym} 720 -440 0 1 {name=p47 lab=VDD}
T {trip unit 1 of 4, the delay is 4 RTRIP CT} 790 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -280 0 0 {name=MTRIP2 L=8 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -310 0 1 {name=p48 lab=VDD}
C {lab_pin.sym} 680 -280 0 0 {name=p49 lab=MONN}
C {lab_pin.sym} 720 -250 0 1 {name=p50 lab=TRIP}
C {lab_pin.sym} 720 -280 0 1 {name=p51 lab=VDD}
T {trip unit 2 of 4} 790 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -120 0 0 {name=MTRIP3 L=8 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=p52 lab=VDD}
C {lab_pin.sym} 680 -120 0 0 {name=p53 lab=MONN}
C {lab_pin.sym} 720 -90 0 1 {name=p54 lab=TRIP}
C {lab_pin.sym} 720 -120 0 1 {name=p55 lab=VDD}
T {trip unit 3 of 4} 790 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 40 0 0 {name=MTRIP4 L=8 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=p56 lab=VDD}
C {lab_pin.sym} 680 40 0 0 {name=p57 lab=MONN}
C {lab_pin.sym} 720 70 0 1 {name=p58 lab=TRIP}
C {lab_pin.sym} 720 40 0 1 {name=p59 lab=VDD}
T {trip unit 4 of 4} 790 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MTAIL1 L=8 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=p60 lab=VDD}
C {lab_pin.sym} 680 200 0 0 {name=p61 lab=MONN}
C {lab_pin.sym} 720 230 0 1 {name=p62 lab=TAIL}
C {lab_pin.sym} 720 200 0 1 {name=p63 lab=VDD}
T {comparator tail half} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 360 0 0 {name=MTAIL2 L=8 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=p64 lab=VDD}
C {lab_pin.sym} 680 360 0 0 {name=p65 lab=MONN}
C {lab_pin.sym} 720 390 0 1 {name=p66 lab=TAIL}
C {lab_pin.sym} 720 360 0 1 {name=p67 lab=VDD}
T {comparator tail half} 790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 520 0 0 {name=MLOAD L=8 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=p68 lab=VDD}
C {lab_pin.sym} 680 520 0 0 {name=p69 lab=MONN}
C {lab_pin.sym} 720 550 0 1 {name=p70 lab=OUT2}
C {lab_pin.sym} 720 520 0 1 {name=p71 lab=VDD}
T {second stage load} 790 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=MKQ L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=p108 lab=Q}
C {lab_pin.sym} 1380 520 0 0 {name=p109 lab=PDI}
C {lab_pin.sym} 1420 550 0 1 {name=p110 lab=VSS}
C {lab_pin.sym} 1420 520 0 1 {name=p111 lab=VSS}
T {clamp, Q low in PD holds the reset} 1490 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=MCASB L=1 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=p120 lab=VCAS}
C {lab_pin.sym} 2080 -600 0 0 {name=p121 lab=GB}
C {lab_pin.sym} 2120 -570 0 1 {name=p122 lab=VSS}
C {lab_pin.sym} 2120 -600 0 1 {name=p123 lab=VSS}
T {copy of the guard input on GB, the MONP share of the charge path, sets VCAS} 2190 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -440 0 0 {name=MCASD L=8 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=p124 lab=VDD}
C {lab_pin.sym} 2080 -440 0 0 {name=p125 lab=VCAS}
C {lab_pin.sym} 2120 -410 0 1 {name=p126 lab=VCAS}
C {lab_pin.sym} 2120 -440 0 1 {name=p127 lab=VDD}
T {narrow diode, VSG well above MCAS so MCHG stays saturated} 2190 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -280 0 0 {name=MCAS L=1 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -310 0 1 {name=p128 lab=CS}
C {lab_pin.sym} 2080 -280 0 0 {name=p129 lab=VCAS}
C {lab_pin.sym} 2120 -250 0 1 {name=p130 lab=CAP}
C {lab_pin.sym} 2120 -280 0 1 {name=p131 lab=VDD}
T {charge cascode, conducts only while MONP flows} 2190 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -120 0 0 {name=MKVCAS L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 1 {name=p132 lab=VDD}
C {lab_pin.sym} 2080 -120 0 0 {name=p133 lab=PDB}
C {lab_pin.sym} 2120 -90 0 1 {name=p134 lab=VCAS}
C {lab_pin.sym} 2120 -120 0 1 {name=p135 lab=VDD}
T {clamp, VCAS to VDD in PD} 2190 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 40 0 0 {name=MKCS L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 10 0 1 {name=p136 lab=VDD}
C {lab_pin.sym} 2080 40 0 0 {name=p137 lab=PDB}
C {lab_pin.sym} 2120 70 0 1 {name=p138 lab=CS}
C {lab_pin.sym} 2120 40 0 1 {name=p139 lab=VDD}
T {clamp, CS would float between two off devices in PD} 2190 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MKCAP1 L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=p140 lab=CAP}
C {lab_pin.sym} 2080 200 0 0 {name=p141 lab=PDI}
C {lab_pin.sym} 2120 230 0 1 {name=p142 lab=VSS}
C {lab_pin.sym} 2120 200 0 1 {name=p143 lab=VSS}
T {timer reset in PD} 2190 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 360 0 0 {name=MKCAP2 L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=p144 lab=CAP}
C {lab_pin.sym} 2080 360 0 0 {name=p145 lab=QB}
C {lab_pin.sym} 2120 390 0 1 {name=p146 lab=VSS}
C {lab_pin.sym} 2120 360 0 1 {name=p147 lab=VSS}
T {timer reset while the replica starves} 2190 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=CT model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=p148 lab=CAP}
C {lab_pin.sym} 2100 550 0 1 {name=p149 lab=VSS}
T {timer cap, 0.6 pF, bottom plate on VSS} 2190 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 680 0 0 {name=RTRIP W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 650 0 1 {name=p150 lab=TRIP}
C {lab_pin.sym} 2100 710 0 1 {name=p151 lab=VSS}
C {lab_pin.sym} 2080 680 0 0 {name=p152 lab=VSS}
T {trip resistor, 250 kohm, 0.25 V at tt} 2190 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -600 0 0 {name=MINC L=2 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=p160 lab=TAIL}
C {lab_pin.sym} 2780 -600 0 0 {name=p161 lab=CAP}
C {lab_pin.sym} 2820 -570 0 1 {name=p162 lab=LD}
C {lab_pin.sym} 2820 -600 0 1 {name=p163 lab=VDD}
T {input, PMOS pair takes inputs down to VSS} 2890 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -440 0 0 {name=MINT L=2 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -470 0 1 {name=p164 lab=TAIL}
C {lab_pin.sym} 2780 -440 0 0 {name=p165 lab=TRIP}
C {lab_pin.sym} 2820 -410 0 1 {name=p166 lab=OUT1}
C {lab_pin.sym} 2820 -440 0 1 {name=p167 lab=VDD}
T {input, trip side} 2890 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -280 0 0 {name=MLD L=2 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -310 0 1 {name=p168 lab=LD}
C {lab_pin.sym} 2780 -280 0 0 {name=p169 lab=LD}
C {lab_pin.sym} 2820 -250 0 1 {name=p170 lab=VSS}
C {lab_pin.sym} 2820 -280 0 1 {name=p171 lab=VSS}
T {load diode} 2890 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -120 0 0 {name=MLO L=2 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 1 {name=p172 lab=OUT1}
C {lab_pin.sym} 2780 -120 0 0 {name=p173 lab=LD}
C {lab_pin.sym} 2820 -90 0 1 {name=p174 lab=VSS}
C {lab_pin.sym} 2820 -120 0 1 {name=p175 lab=VSS}
T {load mirror} 2890 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 40 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 10 0 1 {name=p176 lab=OUT2}
C {lab_pin.sym} 2780 40 0 0 {name=p177 lab=OUT1}
C {lab_pin.sym} 2820 70 0 1 {name=p178 lab=VSS}
C {lab_pin.sym} 2820 40 0 1 {name=p179 lab=VSS}
T {second stage, rail to rail for the Schmitt trigger} 2890 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MKLD L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=p180 lab=LD}
C {lab_pin.sym} 2780 200 0 0 {name=p181 lab=PDI}
C {lab_pin.sym} 2820 230 0 1 {name=p182 lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=p183 lab=VSS}
T {clamp, LD in PD} 2890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 360 0 0 {name=MKTAIL L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=p184 lab=TAIL}
C {lab_pin.sym} 2780 360 0 0 {name=p185 lab=PDI}
C {lab_pin.sym} 2820 390 0 1 {name=p186 lab=VSS}
C {lab_pin.sym} 2820 360 0 1 {name=p187 lab=VSS}
T {clamp, TAIL to VSS so the pair is off in PD} 2890 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 520 0 0 {name=MKOUT1 L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=p188 lab=OUT1}
C {lab_pin.sym} 2780 520 0 0 {name=p189 lab=QB}
C {lab_pin.sym} 2820 550 0 1 {name=p190 lab=VSS}
C {lab_pin.sym} 2820 520 0 1 {name=p191 lab=VSS}
T {clamp, OUT1 low during reset and PD} 2890 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 680 0 0 {name=MKOUT2 L=2 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 650 0 1 {name=p192 lab=VDD}
C {lab_pin.sym} 2780 680 0 0 {name=p193 lab=QD}
C {lab_pin.sym} 2820 710 0 1 {name=p194 lab=OUT2}
C {lab_pin.sym} 2820 680 0 1 {name=p195 lab=VDD}
T {clamp, OUT2 high during reset and PD, on QD to keep Q light} 2890 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -600 0 0 {name=MQIP L=2 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -630 0 1 {name=p200 lab=VDD}
C {lab_pin.sym} 3480 -600 0 0 {name=p201 lab=Q}
C {lab_pin.sym} 3520 -570 0 1 {name=p202 lab=QB}
C {lab_pin.sym} 3520 -600 0 1 {name=p203 lab=VDD}
T {reset inverter, L=2 because Q sits up to 0.2 V below VDD in operation} 3590 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -440 0 0 {name=MQIN L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -470 0 1 {name=p204 lab=QB}
C {lab_pin.sym} 3480 -440 0 0 {name=p205 lab=Q}
C {lab_pin.sym} 3520 -410 0 1 {name=p206 lab=VSS}
C {lab_pin.sym} 3520 -440 0 1 {name=p207 lab=VSS}
T {reset inverter, strong pull-down for a low threshold} 3590 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -280 0 0 {name=MSP1 L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -310 0 1 {name=p208 lab=VDD}
C {lab_pin.sym} 3480 -280 0 0 {name=p209 lab=OUT2}
C {lab_pin.sym} 3520 -250 0 1 {name=p210 lab=SY}
C {lab_pin.sym} 3520 -280 0 1 {name=p211 lab=VDD}
T {Schmitt pull-up} 3590 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -120 0 0 {name=MSP2 L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -150 0 1 {name=p212 lab=SY}
C {lab_pin.sym} 3480 -120 0 0 {name=p213 lab=OUT2}
C {lab_pin.sym} 3520 -90 0 1 {name=p214 lab=SCH}
C {lab_pin.sym} 3520 -120 0 1 {name=p215 lab=VDD}
T {Schmitt pull-up} 3590 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 40 0 0 {name=MSP3 L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 10 0 1 {name=p216 lab=SY}
C {lab_pin.sym} 3480 40 0 0 {name=p217 lab=SCH}
C {lab_pin.sym} 3520 70 0 1 {name=p218 lab=VSS}
C {lab_pin.sym} 3520 40 0 1 {name=p219 lab=VDD}
T {Schmitt feedback} 3590 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MSN1 L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=p220 lab=SX}
C {lab_pin.sym} 3480 200 0 0 {name=p221 lab=OUT2}
C {lab_pin.sym} 3520 230 0 1 {name=p222 lab=VSS}
C {lab_pin.sym} 3520 200 0 1 {name=p223 lab=VSS}
T {Schmitt pull-down} 3590 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 360 0 0 {name=MSN2 L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 330 0 1 {name=p224 lab=SCH}
C {lab_pin.sym} 3480 360 0 0 {name=p225 lab=OUT2}
C {lab_pin.sym} 3520 390 0 1 {name=p226 lab=SX}
C {lab_pin.sym} 3520 360 0 1 {name=p227 lab=VSS}
T {Schmitt pull-down} 3590 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 520 0 0 {name=MSN3 L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 490 0 1 {name=p228 lab=VDD}
C {lab_pin.sym} 3480 520 0 0 {name=p229 lab=SCH}
C {lab_pin.sym} 3520 550 0 1 {name=p230 lab=SX}
C {lab_pin.sym} 3520 520 0 1 {name=p231 lab=VSS}
T {Schmitt feedback} 3590 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -600 0 0 {name=MNDP1 L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -630 0 1 {name=p240 lab=VDD}
C {lab_pin.sym} 4180 -600 0 0 {name=p241 lab=SCH}
C {lab_pin.sym} 4220 -570 0 1 {name=p242 lab=NB}
C {lab_pin.sym} 4220 -600 0 1 {name=p243 lab=VDD}
T {NAND of SCH and PDB} 4290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -440 0 0 {name=MNDP2 L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -470 0 1 {name=p244 lab=VDD}
C {lab_pin.sym} 4180 -440 0 0 {name=p245 lab=PDB}
C {lab_pin.sym} 4220 -410 0 1 {name=p246 lab=NB}
C {lab_pin.sym} 4220 -440 0 1 {name=p247 lab=VDD}
T {PDB low forces READY low within a few ns} 4290 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -280 0 0 {name=MNDN1 L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -310 0 1 {name=p248 lab=NB}
C {lab_pin.sym} 4180 -280 0 0 {name=p249 lab=SCH}
C {lab_pin.sym} 4220 -250 0 1 {name=p250 lab=NX}
C {lab_pin.sym} 4220 -280 0 1 {name=p251 lab=VSS}
T {NAND pull-down} 4290 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -120 0 0 {name=MNDN2 L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -150 0 1 {name=p252 lab=NX}
C {lab_pin.sym} 4180 -120 0 0 {name=p253 lab=PDB}
C {lab_pin.sym} 4220 -90 0 1 {name=p254 lab=VSS}
C {lab_pin.sym} 4220 -120 0 1 {name=p255 lab=VSS}
T {NAND pull-down} 4290 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 40 0 0 {name=MOUTP L=2 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 10 0 1 {name=p256 lab=VDD}
C {lab_pin.sym} 4180 40 0 0 {name=p257 lab=NB}
C {lab_pin.sym} 4220 70 0 1 {name=p258 lab=READY}
C {lab_pin.sym} 4220 40 0 1 {name=p259 lab=VDD}
T {READY pull-up, off in PD, L=2 for leakage} 4290 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MOUTN L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=p260 lab=READY}
C {lab_pin.sym} 4180 200 0 0 {name=p261 lab=NB}
C {lab_pin.sym} 4220 230 0 1 {name=p262 lab=VSS}
C {lab_pin.sym} 4220 200 0 1 {name=p263 lab=VSS}
T {READY pull-down} 4290 180 0 0 0.2 0.2 {}
T {Falling-edge detector} 4860 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -600 0 0 {name=CDET model=cap_mim_m3_1 W='detector_cap_w' L='detector_cap_w' MF=1 spiceprefix=X}
C {lab_pin.sym} 4900 -630 0 1 {name=p901 lab=DET}
C {lab_pin.sym} 4900 -570 0 1 {name=p902 lab=VDD}
T {edge cap, bottom plate on VDD, C dVDD/dt into DET} 4990 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4900 -440 0 0 {name=RDET W=0.35 L='detector_res_l' model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4900 -470 0 1 {name=p903 lab=VSS}
C {lab_pin.sym} 4900 -410 0 1 {name=p904 lab=DET}
C {lab_pin.sym} 4880 -440 0 0 {name=p905 lab=VSS}
T {holds DET at VSS, RDET CDET of about 1 us forgets the supply history} 4990 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -280 0 0 {name=MKDET L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 -310 0 1 {name=p906 lab=DET}
C {lab_pin.sym} 4880 -280 0 0 {name=p907 lab=PDI}
C {lab_pin.sym} 4920 -250 0 1 {name=p908 lab=VSS}
C {lab_pin.sym} 4920 -280 0 1 {name=p909 lab=VSS}
T {clamp, DET to VSS in PD, so that a ramp in PD leaves no charge on CDET} 4990 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -120 0 0 {name=MDS L=8 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4920 -150 0 1 {name=p910 lab=VDD}
C {lab_pin.sym} 4880 -120 0 0 {name=p911 lab=MONN}
C {lab_pin.sym} 4920 -90 0 1 {name=p912 lab=DBIAS}
C {lab_pin.sym} 4920 -120 0 1 {name=p913 lab=VDD}
T {bias source, MONN / 150, a long narrow copy} 4990 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 40 0 0 {name=MDB L=1 W='detector_bias_w' nf=1 mult=1
ad='detector_bias_w*0.29' pd='2*(detector_bias_w+0.29)' as='detector_bias_w*0.29' ps='2*(detector_bias_w+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4920 10 0 1 {name=p914 lab=DBIAS}
C {lab_pin.sym} 4880 40 0 0 {name=p915 lab=DBIAS}
C {lab_pin.sym} 4920 70 0 1 {name=p916 lab=VSS}
C {lab_pin.sym} 4920 40 0 1 {name=p917 lab=VSS}
T {bias diode, detector_bias_w / 0.42 times MDF for a few nA standing in MDF} 4990 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 200 0 0 {name=MDF L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4920 170 0 1 {name=p918 lab=Q}
C {lab_pin.sym} 4880 200 0 0 {name=p919 lab=DBIAS}
C {lab_pin.sym} 4920 230 0 1 {name=p920 lab=DET}
C {lab_pin.sym} 4920 200 0 1 {name=p921 lab=VSS}
T {falling edge, conducts once DET falls a few n Vt below VSS} 4990 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 360 0 0 {name=MKDB L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 330 0 1 {name=p922 lab=DBIAS}
C {lab_pin.sym} 4880 360 0 0 {name=p923 lab=PDI}
C {lab_pin.sym} 4920 390 0 1 {name=p924 lab=VSS}
C {lab_pin.sym} 4920 360 0 1 {name=p925 lab=VSS}
T {clamp, DBIAS to VSS in PD} 4990 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 520 0 0 {name=MDR L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 490 0 1 {name=p926 lab=Q}
C {lab_pin.sym} 4880 520 0 0 {name=p927 lab=DET}
C {lab_pin.sym} 4920 550 0 1 {name=p928 lab=VSS}
C {lab_pin.sym} 4920 520 0 1 {name=p929 lab=VSS}
T {rising edge, holds Q low while DET sits above a VT after a fast ramp} 4990 500 0 0 0.2 0.2 {}
T {Post-dip latch} 5520 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5560 -600 0 0 {name=MRHP L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 -630 0 1 {name=p930 lab=VDD}
C {lab_pin.sym} 5540 -600 0 0 {name=p931 lab=NB}
C {lab_pin.sym} 5580 -570 0 1 {name=p932 lab=RH}
C {lab_pin.sym} 5580 -600 0 1 {name=p933 lab=VDD}
T {READY held, charged at once while READY is high, regular VT for its leakage when hot} 5650 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5560 -440 0 0 {name=MRHN L='latch_hold_l' W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 -470 0 1 {name=p934 lab=RH}
C {lab_pin.sym} 5540 -440 0 0 {name=p935 lab=QB}
C {lab_pin.sym} 5580 -410 0 1 {name=p936 lab=VSS}
C {lab_pin.sym} 5580 -440 0 1 {name=p937 lab=VSS}
T {READY held, drained once the guard falls, long so that RH outlasts READY by some 100 ns. On QB, since its gate on NB slowed NB and fired READY on a fast ramp.} 5650 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5560 -280 0 0 {name=CRH model=cap_mim_m3_1 W='latch_hold_w' L='latch_hold_w' MF=1 spiceprefix=X}
C {lab_pin.sym} 5560 -310 0 1 {name=p938 lab=RH}
C {lab_pin.sym} 5560 -250 0 1 {name=p939 lab=VSS}
T {READY held, sets the time with MRHN} 5650 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5560 -120 0 0 {name=MLS1 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 -150 0 1 {name=p940 lab=LATB}
C {lab_pin.sym} 5540 -120 0 0 {name=p941 lab=RH}
C {lab_pin.sym} 5580 -90 0 1 {name=p942 lab=LS1}
C {lab_pin.sym} 5580 -120 0 1 {name=p943 lab=VSS}
T {set, READY high lately, on top so that the stack nodes below rest at VSS} 5650 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5560 40 0 0 {name=MLS2 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 10 0 1 {name=p944 lab=LS1}
C {lab_pin.sym} 5540 40 0 0 {name=p945 lab=QB}
C {lab_pin.sym} 5580 70 0 1 {name=p946 lab=LS2}
C {lab_pin.sym} 5580 40 0 1 {name=p947 lab=VSS}
T {set, guard fallen} 5650 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5560 200 0 0 {name=MLS3 L=0.15 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 170 0 1 {name=p948 lab=LS2}
C {lab_pin.sym} 5540 200 0 0 {name=p949 lab=PDB}
C {lab_pin.sym} 5580 230 0 1 {name=p950 lab=VSS}
C {lab_pin.sym} 5580 200 0 1 {name=p951 lab=VSS}
T {set, out of PD only, so the clear always wins} 5650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5560 360 0 0 {name=MKLAT L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5580 330 0 1 {name=p952 lab=VDD}
C {lab_pin.sym} 5540 360 0 0 {name=p953 lab=PDB}
C {lab_pin.sym} 5580 390 0 1 {name=p954 lab=LATB}
C {lab_pin.sym} 5580 360 0 1 {name=p955 lab=VDD}
T {clear in PD} 5650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5560 520 0 0 {name=MLAP L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 490 0 1 {name=p956 lab=VDD}
C {lab_pin.sym} 5540 520 0 0 {name=p957 lab=LATB}
C {lab_pin.sym} 5580 550 0 1 {name=p958 lab=LAT}
C {lab_pin.sym} 5580 520 0 1 {name=p959 lab=VDD}
T {latch output inverter} 5650 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5560 680 0 0 {name=MLAN L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 650 0 1 {name=p960 lab=LAT}
C {lab_pin.sym} 5540 680 0 0 {name=p961 lab=LATB}
C {lab_pin.sym} 5580 710 0 1 {name=p962 lab=VSS}
C {lab_pin.sym} 5580 680 0 1 {name=p963 lab=VSS}
T {latch output inverter} 5650 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5560 840 0 0 {name=MKEEPP L=8 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 810 0 1 {name=p964 lab=VDD}
C {lab_pin.sym} 5540 840 0 0 {name=p965 lab=LAT}
C {lab_pin.sym} 5580 870 0 1 {name=p966 lab=LATB}
C {lab_pin.sym} 5580 840 0 1 {name=p967 lab=VDD}
T {weak keeper, with CLB slow enough that the latch never rests half way} 5650 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5560 1000 0 0 {name=MKEEPN L=8 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 970 0 1 {name=p968 lab=LATB}
C {lab_pin.sym} 5540 1000 0 0 {name=p969 lab=LAT}
C {lab_pin.sym} 5580 1030 0 1 {name=p970 lab=VSS}
C {lab_pin.sym} 5580 1000 0 1 {name=p971 lab=VSS}
T {weak keeper, holds the set state} 5650 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5560 1160 0 0 {name=CLB model=cap_mim_m3_1 W='latch_start_w' L='latch_start_w' MF=1 spiceprefix=X}
C {lab_pin.sym} 5560 1130 0 1 {name=p972 lab=LATB}
C {lab_pin.sym} 5560 1190 0 1 {name=p973 lab=VDD}
T {LATB follows VDD on power-up, so the latch starts clear} 5650 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5560 1320 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 1290 0 1 {name=p974 lab=CX}
C {lab_pin.sym} 5540 1320 0 0 {name=p975 lab=LAT}
C {lab_pin.sym} 5580 1350 0 1 {name=p976 lab=CAP}
C {lab_pin.sym} 5580 1320 0 1 {name=p977 lab=VSS}
T {switches CX onto the timer after a dip} 5650 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5560 1480 0 0 {name=MKCX L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 1450 0 1 {name=p978 lab=CX}
C {lab_pin.sym} 5540 1480 0 0 {name=p979 lab=LATB}
C {lab_pin.sym} 5580 1510 0 1 {name=p980 lab=VSS}
C {lab_pin.sym} 5580 1480 0 1 {name=p981 lab=VSS}
T {holds CX discharged while the latch is clear} 5650 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5560 1640 0 0 {name=CX model=cap_mim_m3_1 W='latch_cap_w' L='latch_cap_w' MF=1 spiceprefix=X}
C {lab_pin.sym} 5560 1610 0 1 {name=p982 lab=CX}
C {lab_pin.sym} 5560 1670 0 1 {name=p983 lab=VSS}
T {timer cap after a dip, bottom plate on VSS} 5650 1620 0 0 0.2 0.2 {}
T {Level guard sizes} 6160 -720 0 0 0.3 0.3 {}
C {devices/code_shown.sym} 6200 -640 0 0 {name=SIZES only_toplevel=false value="
* Replica of the PBIAS feed at one quarter of the master. The NMOS stack
* is an NMOS mirror output unit at its current density on the lines of the
* guard's input unit, which MONP feeds. The PMOS stack is a PMOS input unit
* at its density and L of 2 um, so that R slews within the wake-up, and
* RMARGIN at its source makes it 0.22 V to 0.36 V taller.
.param guard_pmos_wb    = 10
.param guard_pmos_wc    = 20
.param guard_pmos_lb    = 2
.param guard_pmos_lc    = 0.5
.param guard_nmos_wb    = 13.5
.param guard_nmos_lb    = 5.4
.param guard_nmos_wc    = 20
.param guard_nmos_lc    = 1
.param guard_input_rc_l = 16.9
* Short branch at the trip share of the replica current
.param guard_trip       = 0.81
* Margin Vm at the PMOS sources and its switched part, res_high_po 0.35 um wide
.param guard_margin_l   = 112
.param guard_hyst_l     = 4
* Floor current, the VGS of MA1 across RA, and its share into the input
.param guard_floor_l    = 700
.param guard_floor_w    = 4.8
* Starved-master sense, RSENSE length
.param guard_sense_l    = 950
* Falling-edge detector, CDET of about 2 pF against RDET of 500 kohm, and
* the bias diode at detector_bias_w / 0.42 times MDF
.param detector_cap_w   = 31
.param detector_res_l   = 500
.param detector_bias_w  = 8.4
* Post-dip latch, CX of about 1.15 pF, the power-up cap of LATB and the
* READY hold that outlasts the fall of READY
.param latch_cap_w      = 24
.param latch_start_w    = 10
.param latch_hold_l     = 8
.param latch_hold_w     = 14
* Guard input unit on MONP, an NMOS mirror input unit at the master
.param guard_input_wb   = 54
.param guard_input_wc   = 80
"}
T {Level guard input} 6860 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 6900 -440 0 0 {name=RGC W=1.41 L='guard_input_rc_l' model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6900 -470 0 1 {name=p605 lab=MONP}
C {lab_pin.sym} 6900 -410 0 1 {name=p606 lab=GB}
C {lab_pin.sym} 6880 -440 0 0 {name=p607 lab=VSS}
T {RC of an NMOS mirror input unit, MONP enters here} 6990 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6900 -280 0 0 {name=MGINC L='guard_nmos_lc' W='guard_input_wc' nf=1 mult=1
ad='guard_input_wc*0.29' pd='2*(guard_input_wc+0.29)' as='guard_input_wc*0.29' ps='2*(guard_input_wc+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6920 -310 0 1 {name=p608 lab=GB}
C {lab_pin.sym} 6880 -280 0 0 {name=p609 lab=MONP}
C {lab_pin.sym} 6920 -250 0 1 {name=p610 lab=GINM}
C {lab_pin.sym} 6920 -280 0 1 {name=p611 lab=VSS}
T {input cascode, an MC unit} 6990 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6900 -120 0 0 {name=MGINB L='guard_nmos_lb' W='guard_input_wb' nf=1 mult=1
ad='guard_input_wb*0.29' pd='2*(guard_input_wb+0.29)' as='guard_input_wb*0.29' ps='2*(guard_input_wb+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 -150 0 1 {name=p612 lab=GINM}
C {lab_pin.sym} 6880 -120 0 0 {name=p613 lab=GB}
C {lab_pin.sym} 6920 -90 0 1 {name=p614 lab=VSS}
C {lab_pin.sym} 6920 -120 0 1 {name=p615 lab=VSS}
T {input bottom, an MB unit} 6990 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6900 200 0 0 {name=MKGB L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 170 0 1 {name=p620 lab=GB}
C {lab_pin.sym} 6880 200 0 0 {name=p621 lab=PDI}
C {lab_pin.sym} 6920 230 0 1 {name=p622 lab=VSS}
C {lab_pin.sym} 6920 200 0 1 {name=p623 lab=VSS}
T {clamp, GB to VSS in PD} 6990 180 0 0 0.2 0.2 {}
T {Replica of the tallest branch} 7560 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7600 -600 0 0 {name=MRB L='guard_pmos_lb' W='guard_pmos_wb' nf=1 mult=1
ad='guard_pmos_wb*0.29' pd='2*(guard_pmos_wb+0.29)' as='guard_pmos_wb*0.29' ps='2*(guard_pmos_wb+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 -630 0 1 {name=p624 lab=RTOP}
C {lab_pin.sym} 7580 -600 0 0 {name=p625 lab=R}
C {lab_pin.sym} 7620 -570 0 1 {name=p626 lab=RM}
C {lab_pin.sym} 7620 -600 0 1 {name=p627 lab=VDD}
T {PMOS input unit MB, W/L 5 at I / 4} 7690 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7600 -440 0 0 {name=MRC L='guard_pmos_lc' W='guard_pmos_wc' nf=1 mult=1
ad='guard_pmos_wc*0.29' pd='2*(guard_pmos_wc+0.29)' as='guard_pmos_wc*0.29' ps='2*(guard_pmos_wc+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 -470 0 1 {name=p628 lab=RM}
C {lab_pin.sym} 7580 -440 0 0 {name=p629 lab=R}
C {lab_pin.sym} 7620 -410 0 1 {name=p630 lab=R}
C {lab_pin.sym} 7620 -440 0 1 {name=p631 lab=VDD}
T {PMOS input unit MC, W/L 40 at I / 4} 7690 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7600 -280 0 0 {name=RMARGIN W=0.35 L='guard_margin_l' model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7600 -310 0 1 {name=p632 lab=VDD}
C {lab_pin.sym} 7600 -250 0 1 {name=p633 lab=RTOP}
C {lab_pin.sym} 7580 -280 0 0 {name=p634 lab=VSS}
T {margin Vm at the source of MRB, 0.22 V to 0.36 V at 1.6 V.
As degeneration it also cuts the mismatch of MRB against MQB.} 7690 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7600 -120 0 0 {name=RHYST W=0.35 L='guard_hyst_l' model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7600 -150 0 1 {name=p635 lab=R}
C {lab_pin.sym} 7600 -90 0 1 {name=p636 lab=RX}
C {lab_pin.sym} 7580 -120 0 0 {name=p637 lab=VSS}
T {switched part of Vm, 10 mV to 15 mV of hysteresis} 7690 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7600 40 0 0 {name=MHYST L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 10 0 1 {name=p638 lab=R}
C {lab_pin.sym} 7580 40 0 0 {name=p639 lab=QD}
C {lab_pin.sym} 7620 70 0 1 {name=p640 lab=RX}
C {lab_pin.sym} 7620 40 0 1 {name=p641 lab=VSS}
T {shorts RHYST once released} 7690 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7600 200 0 0 {name=MXC L='guard_nmos_lc' W='guard_nmos_wc' nf=1 mult=1
ad='guard_nmos_wc*0.29' pd='2*(guard_nmos_wc+0.29)' as='guard_nmos_wc*0.29' ps='2*(guard_nmos_wc+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7620 170 0 1 {name=p642 lab=RX}
C {lab_pin.sym} 7580 200 0 0 {name=p643 lab=MONP}
C {lab_pin.sym} 7620 230 0 1 {name=p644 lab=XM}
C {lab_pin.sym} 7620 200 0 1 {name=p645 lab=VSS}
T {NMOS output unit / 4, MC} 7690 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7600 360 0 0 {name=MXB L='guard_nmos_lb' W='guard_nmos_wb' nf=1 mult=1
ad='guard_nmos_wb*0.29' pd='2*(guard_nmos_wb+0.29)' as='guard_nmos_wb*0.29' ps='2*(guard_nmos_wb+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 330 0 1 {name=p646 lab=XM}
C {lab_pin.sym} 7580 360 0 0 {name=p647 lab=GB}
C {lab_pin.sym} 7620 390 0 1 {name=p648 lab=VSS}
C {lab_pin.sym} 7620 360 0 1 {name=p649 lab=VSS}
T {NMOS output unit / 4, MB} 7690 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7600 520 0 0 {name=MKR L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7620 490 0 1 {name=p650 lab=VDD}
C {lab_pin.sym} 7580 520 0 0 {name=p651 lab=PDB}
C {lab_pin.sym} 7620 550 0 1 {name=p652 lab=R}
C {lab_pin.sym} 7620 520 0 1 {name=p653 lab=VDD}
T {clamp, R to VDD in PD} 7690 500 0 0 0.2 0.2 {}
T {Replica against the short branch} 8260 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 8300 -600 0 0 {name=MQB L='guard_pmos_lb' W='guard_pmos_wb' nf=1 mult=1
ad='guard_pmos_wb*0.29' pd='2*(guard_pmos_wb+0.29)' as='guard_pmos_wb*0.29' ps='2*(guard_pmos_wb+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 -630 0 1 {name=p654 lab=QTOP}
C {lab_pin.sym} 8280 -600 0 0 {name=p655 lab=R}
C {lab_pin.sym} 8320 -570 0 1 {name=p656 lab=QM}
C {lab_pin.sym} 8320 -600 0 1 {name=p657 lab=VDD}
T {replica copy into Q, as MRB} 8390 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8700 -600 0 0 {name=RMCOPY W=0.35 L='guard_margin_l' model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8700 -630 0 1 {name=p790 lab=VDD}
C {lab_pin.sym} 8700 -570 0 1 {name=p791 lab=QTOP}
C {lab_pin.sym} 8680 -600 0 0 {name=p792 lab=VSS}
T {copy of RMARGIN, degenerates MQB alike} 8790 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8300 -440 0 0 {name=MQC L='guard_pmos_lc' W='guard_pmos_wc' nf=2 mult=1
ad='guard_pmos_wc/2*0.29' pd='2*(guard_pmos_wc/2+0.29)' as='guard_pmos_wc*0.29' ps='4*(guard_pmos_wc/2+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 -470 0 1 {name=p658 lab=QM}
C {lab_pin.sym} 8280 -440 0 0 {name=p659 lab=R}
C {lab_pin.sym} 8320 -410 0 1 {name=p660 lab=Q}
C {lab_pin.sym} 8320 -440 0 1 {name=p661 lab=VDD}
T {replica copy cascode, as MRC, two fingers for a small drain on Q} 8390 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8300 -280 0 0 {name=MYC L='guard_nmos_lc' W='guard_trip*guard_nmos_wc' nf=2 mult=1
ad='guard_trip*guard_nmos_wc/2*0.29' pd='2*(guard_trip*guard_nmos_wc/2+0.29)' as='guard_trip*guard_nmos_wc*0.29' ps='4*(guard_trip*guard_nmos_wc/2+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8320 -310 0 1 {name=p662 lab=Q}
C {lab_pin.sym} 8280 -280 0 0 {name=p663 lab=MONP}
C {lab_pin.sym} 8320 -250 0 1 {name=p664 lab=YM}
C {lab_pin.sym} 8320 -280 0 1 {name=p665 lab=VSS}
T {short branch, trip share of MXC, two fingers for a small drain on Q} 8390 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8300 -120 0 0 {name=MYB L='guard_nmos_lb' W='guard_trip*guard_nmos_wb' nf=1 mult=1
ad='guard_trip*guard_nmos_wb*0.29' pd='2*(guard_trip*guard_nmos_wb+0.29)' as='guard_trip*guard_nmos_wb*0.29' ps='2*(guard_trip*guard_nmos_wb+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 -150 0 1 {name=p666 lab=YM}
C {lab_pin.sym} 8280 -120 0 0 {name=p667 lab=GB}
C {lab_pin.sym} 8320 -90 0 1 {name=p668 lab=VSS}
C {lab_pin.sym} 8320 -120 0 1 {name=p669 lab=VSS}
T {short branch, trip share of MXB} 8390 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8300 40 0 0 {name=MQDP L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8320 10 0 1 {name=p670 lab=VDD}
C {lab_pin.sym} 8280 40 0 0 {name=p671 lab=QB}
C {lab_pin.sym} 8320 70 0 1 {name=p672 lab=QD}
C {lab_pin.sym} 8320 40 0 1 {name=p673 lab=VDD}
T {hysteresis driver} 8390 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8300 200 0 0 {name=MQDN L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8320 170 0 1 {name=p674 lab=QD}
C {lab_pin.sym} 8280 200 0 0 {name=p675 lab=QB}
C {lab_pin.sym} 8320 230 0 1 {name=p676 lab=VSS}
C {lab_pin.sym} 8320 200 0 1 {name=p677 lab=VSS}
T {hysteresis driver} 8390 180 0 0 0.2 0.2 {}
T {Floor, a VGS across a res_high_po} 8960 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9000 -600 0 0 {name=MA1 L=4 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 -630 0 1 {name=p701 lab=FLOOR_DRIVE}
C {lab_pin.sym} 8980 -600 0 0 {name=p702 lab=FLOOR_REF}
C {lab_pin.sym} 9020 -570 0 1 {name=p703 lab=VSS}
C {lab_pin.sym} 9020 -600 0 1 {name=p704 lab=VSS}
T {VGS across RA sets the floor current} 9090 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 9000 -440 0 0 {name=RA W=0.35 L='guard_floor_l' model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 9000 -470 0 1 {name=p705 lab=FLOOR_REF}
C {lab_pin.sym} 9000 -410 0 1 {name=p706 lab=VSS}
C {lab_pin.sym} 8980 -440 0 0 {name=p707 lab=VSS}
T {RA, the floor current is VGS of MA1 over RA} 9090 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9000 -280 0 0 {name=MA2 L=2 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 -310 0 1 {name=p708 lab=FLOOR_LINE}
C {lab_pin.sym} 8980 -280 0 0 {name=p709 lab=FLOOR_DRIVE}
C {lab_pin.sym} 9020 -250 0 1 {name=p710 lab=FLOOR_REF}
C {lab_pin.sym} 9020 -280 0 1 {name=p711 lab=VSS}
T {follower, holds FLOOR_REF at the VGS of MA1} 9090 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9000 -120 0 0 {name=MPA L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 -150 0 1 {name=p712 lab=VDD}
C {lab_pin.sym} 8980 -120 0 0 {name=p713 lab=FLOOR_LINE}
C {lab_pin.sym} 9020 -90 0 1 {name=p714 lab=FLOOR_LINE}
C {lab_pin.sym} 9020 -120 0 1 {name=p715 lab=VDD}
T {floor mirror input} 9090 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9000 40 0 0 {name=MPB L=8 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 10 0 1 {name=p716 lab=VDD}
C {lab_pin.sym} 8980 40 0 0 {name=p717 lab=FLOOR_LINE}
C {lab_pin.sym} 9020 70 0 1 {name=p718 lab=FLOOR_DRIVE}
C {lab_pin.sym} 9020 40 0 1 {name=p719 lab=VDD}
T {floor mirror into MA1} 9090 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9000 200 0 0 {name=MPF L=8 W='guard_floor_w' nf=1 mult=1
ad='guard_floor_w*0.29' pd='2*(guard_floor_w+0.29)' as='guard_floor_w*0.29' ps='2*(guard_floor_w+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 170 0 1 {name=p720 lab=VDD}
C {lab_pin.sym} 8980 200 0 0 {name=p721 lab=FLOOR_LINE}
C {lab_pin.sym} 9020 230 0 1 {name=p722 lab=MONP}
C {lab_pin.sym} 9020 200 0 1 {name=p723 lab=VDD}
T {floor share into the guard input, keeps the margin up in a starved core} 9090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9000 360 0 0 {name=MAST L=8 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 330 0 1 {name=p724 lab=VDD}
C {lab_pin.sym} 8980 360 0 0 {name=p725 lab=MONN}
C {lab_pin.sym} 9020 390 0 1 {name=p726 lab=FLOOR_DRIVE}
C {lab_pin.sym} 9020 360 0 1 {name=p727 lab=VDD}
T {start-up, MONN / 150} 9090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9000 520 0 0 {name=MKC L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 490 0 1 {name=p728 lab=VDD}
C {lab_pin.sym} 8980 520 0 0 {name=p729 lab=PDB}
C {lab_pin.sym} 9020 550 0 1 {name=p730 lab=FLOOR_LINE}
C {lab_pin.sym} 9020 520 0 1 {name=p731 lab=VDD}
T {clamp, FLOOR_LINE to VDD in PD} 9090 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 680 0 0 {name=MKB L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 650 0 1 {name=p732 lab=FLOOR_DRIVE}
C {lab_pin.sym} 8980 680 0 0 {name=p733 lab=PDI}
C {lab_pin.sym} 9020 710 0 1 {name=p734 lab=VSS}
C {lab_pin.sym} 9020 680 0 1 {name=p735 lab=VSS}
T {clamp, FLOOR_DRIVE to VSS in PD} 9090 660 0 0 0.2 0.2 {}
T {Starved master against a VGS} 9660 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9700 -600 0 0 {name=MFX L=4 W=4 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9720 -630 0 1 {name=p801 lab=VDD}
C {lab_pin.sym} 9680 -600 0 0 {name=p802 lab=MONN}
C {lab_pin.sym} 9720 -570 0 1 {name=p803 lab=FLOOR_SENSE}
C {lab_pin.sym} 9720 -600 0 1 {name=p804 lab=VDD}
T {MONN / 8 into RSENSE} 9790 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 9700 -440 0 0 {name=RSENSE W=0.35 L='guard_sense_l' model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 9700 -470 0 1 {name=p805 lab=FLOOR_SENSE}
C {lab_pin.sym} 9700 -410 0 1 {name=p806 lab=VSS}
C {lab_pin.sym} 9680 -440 0 0 {name=p807 lab=VSS}
T {FLOOR_SENSE = I RSENSE / 8 against the VGS of MF} 9790 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9700 -280 0 0 {name=MF L=2 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9720 -310 0 1 {name=p808 lab=FLOOR_LOW}
C {lab_pin.sym} 9680 -280 0 0 {name=p809 lab=FLOOR_SENSE}
C {lab_pin.sym} 9720 -250 0 1 {name=p810 lab=VSS}
C {lab_pin.sym} 9720 -280 0 1 {name=p811 lab=VSS}
T {conducts while the master is above about 4.5 uA at -40 C} 9790 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9700 -120 0 0 {name=MFP L=8 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9720 -150 0 1 {name=p812 lab=VDD}
C {lab_pin.sym} 9680 -120 0 0 {name=p813 lab=MONN}
C {lab_pin.sym} 9720 -90 0 1 {name=p814 lab=FLOOR_LOW}
C {lab_pin.sym} 9720 -120 0 1 {name=p815 lab=VDD}
T {load, MONN / 32} 9790 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9700 40 0 0 {name=MFQ L=0.5 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9720 10 0 1 {name=p816 lab=Q}
C {lab_pin.sym} 9680 40 0 0 {name=p817 lab=FLOOR_LOW}
C {lab_pin.sym} 9720 70 0 1 {name=p818 lab=VSS}
C {lab_pin.sym} 9720 40 0 1 {name=p819 lab=VSS}
T {holds Q low while the master is starved} 9790 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9700 200 0 0 {name=MKFS L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9720 170 0 1 {name=p820 lab=FLOOR_SENSE}
C {lab_pin.sym} 9680 200 0 0 {name=p821 lab=PDI}
C {lab_pin.sym} 9720 230 0 1 {name=p822 lab=VSS}
C {lab_pin.sym} 9720 200 0 1 {name=p823 lab=VSS}
T {clamp, FLOOR_SENSE to VSS in PD} 9790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9700 360 0 0 {name=MKFL L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9720 330 0 1 {name=p824 lab=VDD}
C {lab_pin.sym} 9680 360 0 0 {name=p825 lab=PDB}
C {lab_pin.sym} 9720 390 0 1 {name=p826 lab=FLOOR_LOW}
C {lab_pin.sym} 9720 360 0 1 {name=p827 lab=VDD}
T {clamp, FLOOR_LOW to VDD in PD} 9790 340 0 0 0.2 0.2 {}
