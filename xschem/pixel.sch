v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vddpix}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=vrst}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=rst}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=ovf}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=sel}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=pd}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=ofd}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=col}
T {photodiode 3 x 3 um} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pw2nd_05v5 area=9 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=pd}
T {minimum size, low c_pd} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=vrst}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 lab=rst}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=pd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
T {overflow barrier} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=ofd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=ovf}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=pd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
T {about 400 ff} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=ofd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
T {l sets dark column level} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 300 0 0 {name=M3 W=0.6 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 270 0 0 {name=l13 lab=vddpix}
C {devices/lab_pin.sym} 180 300 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 220 330 0 0 {name=l15 lab=follow}
C {devices/lab_pin.sym} 220 300 0 0 {name=l16 lab=vss}
T {row select} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 0 {name=l17 lab=follow}
C {devices/lab_pin.sym} 380 300 0 0 {name=l18 lab=sel}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 lab=col}
C {devices/lab_pin.sym} 420 300 0 0 {name=l20 lab=vss}
