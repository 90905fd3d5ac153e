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
T {wide, weak inversion for gm} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=10 L=0.75 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=fold_mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=tail}
T {body on tail for headroom} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=M2 W=10 L=0.75 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 lab=fold_out}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=tail}
T {tail, 6 units} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M3 W=4 L=2 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdda}
T {fold sink, 4 long units for low gm} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 W=2 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=fold_mirror}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {fold sink, 4 long units for low gm} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 W=2 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=fold_out}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {low density cascode} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M6 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=mirror}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=vcn}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=fold_mirror}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {low density cascode} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=vcn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=fold_out}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {small, keeps mirror pole high} 300 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 220 0 0 {name=M8 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 250 0 0 {name=l29 lab=top_mirror}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 280 190 0 0 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 280 220 0 0 {name=l32 lab=vdda}
T {small, keeps mirror pole high} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 220 0 0 {name=M9 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 250 0 0 {name=l33 lab=top_out}
C {devices/lab_pin.sym} 500 220 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 540 190 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 540 220 0 0 {name=l36 lab=vdda}
T {low density cascode} 820 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 220 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 250 0 0 {name=l37 lab=mirror}
C {devices/lab_pin.sym} 760 220 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 800 190 0 0 {name=l39 lab=top_mirror}
C {devices/lab_pin.sym} 800 220 0 0 {name=l40 lab=vdda}
T {low density cascode} 1080 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 220 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l43 lab=top_out}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdda}
T {bias input, 1 unit} 1340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 220 0 0 {name=M12 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdda}
T {drop sets top headroom} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R1 W=0.35 L=135 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 0 470 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} -20 440 0 0 {name=l51 lab=vss}
T {n bias branch, 1 unit} 300 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=M13 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 470 0 0 {name=l52 lab=vcn}
C {devices/lab_pin.sym} 240 440 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 280 410 0 0 {name=l54 lab=vdda}
C {devices/lab_pin.sym} 280 440 0 0 {name=l55 lab=vdda}
T {drop splits headroom, sink and cascode} 560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 440 0 0 {name=R2 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 410 0 0 {name=l56 lab=vcn}
C {devices/lab_pin.sym} 520 470 0 0 {name=l57 lab=vbn}
C {devices/lab_pin.sym} 500 440 0 0 {name=l58 lab=vss}
T {n reference, 1 unit} 820 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M14 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 410 0 0 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 760 440 0 0 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 800 470 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 800 440 0 0 {name=l62 lab=vss}
