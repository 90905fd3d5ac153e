v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=ib}
T {native, tail room at 0.4 v} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M1 W=8 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {longest nvt for gain} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 260 0 0 0 {name=M2 W=8 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=first}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {tail, 4 units} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 W=1 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {lvt, input stays saturated} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=M4 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdda}
T {lvt, input stays saturated} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=M5 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 lab=first}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdda}
T {6x mirror, zero offset} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=M6 W=2 L=1 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=first}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdda}
T {sink, 12 units for slew} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M7 W=1 L=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {1.6 pf, 65 deg at ff_hot} 300 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 220 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 0 {name=l29 lab=first}
C {devices/lab_pin.sym} 260 250 0 0 {name=l30 lab=zero}
T {nulling, moves zero left} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 220 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 190 0 0 {name=l31 lab=zero}
C {devices/lab_pin.sym} 520 250 0 0 {name=l32 lab=out}
C {devices/lab_pin.sym} 500 220 0 0 {name=l33 lab=vss}
T {1 unit, takes ib} 820 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 220 0 0 {name=M8 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 250 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 760 220 0 0 {name=l35 lab=ib}
C {devices/lab_pin.sym} 800 190 0 0 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 800 220 0 0 {name=l37 lab=vdda}
T {n bias branch, 1 unit} 1080 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 220 0 0 {name=M9 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l39 lab=ib}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l41 lab=vdda}
T {n reference, 1 unit} 1340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=M10 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l45 lab=vss}
