v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=col}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=vbc}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vddpix}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=clamp}
T {cascode} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=4 L=1 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=col}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbc}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {four bias units} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M2 W=4 L=2 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=vbn_filtered}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {bias noise filter, 460 kohm} 300 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 260 30 0 0 {name=l10 lab=vbn_filtered}
C {devices/lab_pin.sym} 240 0 0 0 {name=l11 lab=vss}
T {3.9 pF, corner near 90 kHz} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 200 0 0 {name=C1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 0 {name=l12 lab=vbn_filtered}
C {devices/lab_pin.sym} 260 230 0 0 {name=l13 lab=vss}
T {black-sun clamp, a copy of the pixel's follower} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 0 0 0 {name=M3 W=0.6 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l14 lab=vddpix}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=clamp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=clamp_follow}
C {devices/lab_pin.sym} 620 0 0 0 {name=l17 lab=vss}
T {and of its row select, always on} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l18 lab=clamp_follow}
C {devices/lab_pin.sym} 580 200 0 0 {name=l19 lab=vddpix}
C {devices/lab_pin.sym} 620 230 0 0 {name=l20 lab=col}
C {devices/lab_pin.sym} 620 200 0 0 {name=l21 lab=vss}
