v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================================
pb_clamp.sch    PD buffer and bias line clamps
====================================================================} -1840 -780 0 0 0.4 0.4 {}
T {PD gate and PDI buffer} -240 -620 0 0 0.3 0.3 {}
T {Hold clear} -1040 -620 0 0 0.3 0.3 {}
T {Power-down hold} -1840 -620 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -520 0 0 {name=MNORP1 L=1 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=p101 lab=VDD}
C {lab_pin.sym} -20 -520 0 0 {name=p102 lab=PD}
C {lab_pin.sym} 20 -490 0 1 {name=p103 lab=NORM}
C {lab_pin.sym} 20 -520 0 1 {name=p104 lab=VDD}
T {off in PD, the pair as one 1/2 device} 80 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=MNORP2 L=1 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=p105 lab=NORM}
C {lab_pin.sym} -20 -360 0 0 {name=p106 lab=STB}
C {lab_pin.sym} 20 -330 0 1 {name=p107 lab=PDB}
C {lab_pin.sym} 20 -360 0 1 {name=p108 lab=VDD}
T {off while the hold runs} 80 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNORN1 L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p109 lab=PDB}
C {lab_pin.sym} -20 -200 0 0 {name=p110 lab=PD}
C {lab_pin.sym} 20 -170 0 1 {name=p111 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=p112 lab=VSS}
T {PDB falls on PD at once} 80 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNORN2 L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=p113 lab=PDB}
C {lab_pin.sym} -20 -40 0 0 {name=p114 lab=STB}
C {lab_pin.sym} 20 -10 0 1 {name=p115 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=p116 lab=VSS}
T {holds PDB low until the hold ends} 80 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -520 0 0 {name=MDP L=0.5 W=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -550 0 1 {name=p117 lab=VDD}
C {lab_pin.sym} -820 -520 0 0 {name=p118 lab=PD}
C {lab_pin.sym} -780 -490 0 1 {name=p119 lab=DLYB}
C {lab_pin.sym} -780 -520 0 1 {name=p120 lab=VDD}
T {DLYB rises with the PD fall} -720 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -360 0 0 {name=MDN L='delay_l' W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -390 0 1 {name=p121 lab=DLYB}
C {lab_pin.sym} -820 -360 0 0 {name=p122 lab=PD}
C {lab_pin.sym} -780 -330 0 1 {name=p123 lab=VSS}
C {lab_pin.sym} -780 -360 0 1 {name=p124 lab=VSS}
T {slow fall sets the clear time} -720 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -200 0 0 {name=CDLY model=cap_mim_m3_1 W='delay_cap_w' L='delay_cap_w' MF=1 spiceprefix=X}
C {lab_pin.sym} -800 -230 0 1 {name=p125 lab=DLYB}
C {lab_pin.sym} -800 -170 0 1 {name=p126 lab=VSS}
T {clear delay cap} -720 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -40 0 0 {name=MCLR1 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -70 0 1 {name=p127 lab=ST}
C {lab_pin.sym} -820 -40 0 0 {name=p128 lab=PD}
C {lab_pin.sym} -780 -10 0 1 {name=p129 lab=SX}
C {lab_pin.sym} -780 -40 0 1 {name=p130 lab=VSS}
T {clears ST on the PD rise} -720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 120 0 0 {name=MCLR2 L=0.15 W=2 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 90 0 1 {name=p131 lab=SX}
C {lab_pin.sym} -820 120 0 0 {name=p132 lab=DLYB}
C {lab_pin.sym} -780 150 0 1 {name=p133 lab=VSS}
C {lab_pin.sym} -780 120 0 1 {name=p134 lab=VSS}
T {until DLYB falls} -720 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1600 -520 0 0 {name=RST W=0.35 L='hold_res_l' model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1600 -550 0 1 {name=p135 lab=VDD}
C {lab_pin.sym} -1600 -490 0 1 {name=p136 lab=ST}
C {lab_pin.sym} -1620 -520 0 0 {name=p137 lab=VSS}
T {hold resistor, res_high_po} -1520 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -360 0 0 {name=CST model=cap_mim_m3_1 W='hold_cap_w' L='hold_cap_w' MF=1 spiceprefix=X}
C {lab_pin.sym} -1600 -390 0 1 {name=p138 lab=ST}
C {lab_pin.sym} -1600 -330 0 1 {name=p139 lab=VSS}
T {hold cap, bottom plate on VSS} -1520 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -200 0 0 {name=MSBP L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1580 -230 0 1 {name=p140 lab=VDD}
C {lab_pin.sym} -1620 -200 0 0 {name=p141 lab=ST}
C {lab_pin.sym} -1580 -170 0 1 {name=p142 lab=STB}
C {lab_pin.sym} -1580 -200 0 1 {name=p143 lab=VDD}
T {hold trip, L=1 for a small crowbar} -1520 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1600 -40 0 0 {name=MSBN L=1 W=0.42 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1580 -70 0 1 {name=p144 lab=STB}
C {lab_pin.sym} -1620 -40 0 0 {name=p145 lab=ST}
C {lab_pin.sym} -1580 -10 0 1 {name=p146 lab=VSS}
C {lab_pin.sym} -1580 -40 0 1 {name=p147 lab=VSS}
T {trip near half VDD} -1520 -60 0 0 0.2 0.2 {}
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
C {devices/code_shown.sym} -1840 160 0 0 {name=SIZES only_toplevel=false value="
* Power-down hold, RST of about 0.8 Mohm into CST of about 0.4 pF
.param hold_res_l  = 800
.param hold_cap_w  = 14
* Clear time of ST on the PD rise, about 10 ns
.param delay_l     = 4
.param delay_cap_w = 5
"}
