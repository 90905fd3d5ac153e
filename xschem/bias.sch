v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vddpix}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=vbc}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=ib_ota}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=ib_buf}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=ib_cmp}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=ib_trim}
T {pmos mirror} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddpix}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=vddpix}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vddpix}
T {k = 4} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M3 W=4 L=2 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=degen}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {bias unit, 1 ua} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
T {sets the unit current} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=0.35 L=57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 lab=degen}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 lab=vss}
T {half unit} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M5 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l20 lab=vbc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l22 lab=vddpix}
C {devices/lab_pin.sym} 420 0 0 0 {name=l23 lab=vddpix}
T {narrow, puts vbc 0.23 v over vbn} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l24 lab=vbc}
C {devices/lab_pin.sym} 380 200 0 0 {name=l25 lab=vbc}
C {devices/lab_pin.sym} 420 230 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l27 lab=vss}
T {weak pull-up, 0.4 ua} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M7 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l28 lab=leak1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l30 lab=vddpix}
C {devices/lab_pin.sym} 620 0 0 0 {name=l31 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=M8 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 0 {name=l32 lab=leak2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 170 0 0 {name=l34 lab=leak1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l35 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 430 0 0 {name=l36 lab=leak3}
C {devices/lab_pin.sym} 580 400 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 620 370 0 0 {name=l38 lab=leak2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l39 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 0 {name=l40 lab=start}
C {devices/lab_pin.sym} 580 600 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 620 570 0 0 {name=l42 lab=leak3}
C {devices/lab_pin.sym} 620 600 0 0 {name=l43 lab=vddpix}
T {releases start-up} 840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M11 W=4 L=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l44 lab=start}
C {devices/lab_pin.sym} 780 0 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l47 lab=vss}
T {pulls vbp low from dead state} 840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=M12 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l49 lab=start}
C {devices/lab_pin.sym} 820 230 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l51 lab=vss}
T {two units, for the ota's slew} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M13 W=4 L=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l52 lab=ib_ota}
C {devices/lab_pin.sym} 980 0 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l55 lab=vss}
T {one unit, buffer bias} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=M14 W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l56 lab=ib_buf}
C {devices/lab_pin.sym} 980 200 0 0 {name=l57 lab=vbn}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l59 lab=vss}
T {quarter unit} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M15 W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l60 lab=ib_cmp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l63 lab=vss}
T {quarter unit} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=M16 W=4 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l64 lab=ib_trim}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l65 lab=vbn}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l67 lab=vss}
