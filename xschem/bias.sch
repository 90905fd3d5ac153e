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
T {weak pull-up, six in series, 0.26 ua} 640 -50 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 620 630 0 0 {name=l40 lab=leak4}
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
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=vdda}
C {devices/opin.sym} -600 -220 0 0 {name=p10 lab=bias_ok}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=M17 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 0 {name=l68 lab=leak4}
C {devices/lab_pin.sym} 580 800 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 620 830 0 0 {name=l70 lab=leak5}
C {devices/lab_pin.sym} 620 800 0 0 {name=l71 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=M18 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 0 {name=l72 lab=leak5}
C {devices/lab_pin.sym} 780 800 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 820 830 0 0 {name=l74 lab=start}
C {devices/lab_pin.sym} 820 800 0 0 {name=l75 lab=vddpix}
T {pull-up, two in series, 27 na at tt} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=M19 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=l76 lab=vddpix}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l78 lab=pixel_pull1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l79 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1000 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 970 0 0 {name=l80 lab=pixel_pull1}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l81 lab=vbp}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l82 lab=pixel_sense}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l83 lab=vddpix}
T {six on vddpix over seven diodes, trips at 2.88 to 2.94 v at tt, ss_cold, ff_hot (dc); 2.82 to 3.07 v over the crossings} 440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1000 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 0 {name=l84 lab=pixel_sense}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l85 lab=vddpix}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l86 lab=pixel_c1}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1000 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 970 0 0 {name=l88 lab=pixel_c1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l89 lab=vddpix}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l90 lab=pixel_c2}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=M23 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 0 {name=l92 lab=pixel_c2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l93 lab=vddpix}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l94 lab=pixel_c3}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1000 0 0 {name=M24 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l96 lab=pixel_c3}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l97 lab=vddpix}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l98 lab=pixel_c4}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=M25 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l100 lab=pixel_c4}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l101 lab=vddpix}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l102 lab=pixel_c5}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1000 0 0 {name=M26 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l104 lab=pixel_c5}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l105 lab=vddpix}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l106 lab=pixel_stack}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l107 lab=vss}
T {diode stack} 40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M27 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l108 lab=pixel_stack}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l109 lab=pixel_stack}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l110 lab=pixel_d1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1200 0 0 {name=M28 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l112 lab=pixel_d1}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l113 lab=pixel_stack}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l114 lab=pixel_d2}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=M29 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l116 lab=pixel_d2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l117 lab=pixel_stack}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l118 lab=pixel_d3}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=M30 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l120 lab=pixel_d3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l121 lab=pixel_stack}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l122 lab=pixel_d4}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=M31 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l124 lab=pixel_d4}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l125 lab=pixel_stack}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l126 lab=pixel_d5}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1200 0 0 {name=M32 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l128 lab=pixel_d5}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l129 lab=pixel_stack}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l130 lab=pixel_d6}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M33 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l132 lab=pixel_d6}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l133 lab=pixel_stack}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l135 lab=vss}
T {on once pixel_sense falls a threshold below vddpix} 1440 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1200 0 0 {name=M34 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l136 lab=vddpix}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l137 lab=pixel_sense}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l138 lab=pixel_good}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l139 lab=vddpix}
T {sink, 5 na} 40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=M35 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l140 lab=pixel_good}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l141 lab=vbn}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l142 lab=pixel_sink1}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1400 0 0 {name=M36 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l144 lab=pixel_sink1}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l145 lab=vbn}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l147 lab=vss}
T {inverts} 440 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1400 0 0 {name=M37 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l148 lab=pixel_bad}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l149 lab=pixel_good}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l151 lab=vss}
T {pull-up, 13 na at tt, wins at low vddpix} 640 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1400 0 0 {name=M38 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l152 lab=vddpix}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l153 lab=vbp}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l154 lab=pixel_bad_pull1}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l155 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1400 0 0 {name=M39 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l156 lab=pixel_bad_pull1}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l157 lab=vbp}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l158 lab=pixel_bad_pull2}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l159 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1400 0 0 {name=M40 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l160 lab=pixel_bad_pull2}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l161 lab=vbp}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l162 lab=pixel_bad_pull3}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l163 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1400 0 0 {name=M41 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l164 lab=pixel_bad_pull3}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l165 lab=vbp}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l166 lab=pixel_bad}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l167 lab=vddpix}
T {holds high on a fast ramp} 40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l168 lab=pixel_sense}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l169 lab=vddpix}
T {holds high on a fast ramp} 240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l170 lab=pixel_bad}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l171 lab=vddpix}
T {holds high on a fast ramp} 440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1600 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l172 lab=vdda_bad}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l173 lab=vddpix}
T {holds low while the bias starts} 640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l174 lab=pixel_good}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l175 lab=vss}
T {upper half, one well on vdda} 40 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=M42 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l176 lab=vdda}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l177 lab=vdda_half}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l178 lab=vdda_top1}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l179 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=M43 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l180 lab=vdda_top1}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l181 lab=vdda_half}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l182 lab=vdda_top2}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l183 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=M44 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l184 lab=vdda_top2}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l185 lab=vdda_half}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l186 lab=vdda_top3}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l187 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1800 0 0 {name=M45 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l188 lab=vdda_top3}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l189 lab=vdda_half}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l190 lab=vdda_top4}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l191 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=M46 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l192 lab=vdda_top4}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l193 lab=vdda_half}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l194 lab=vdda_top5}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l195 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1800 0 0 {name=M47 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l196 lab=vdda_top5}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l197 lab=vdda_half}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l198 lab=vdda_half}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l199 lab=vdda}
T {lower half, the same in its own well} 40 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=M48 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l200 lab=vdda_half}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l202 lab=vdda_bottom1}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l203 lab=vdda_half}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2000 0 0 {name=M49 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l204 lab=vdda_bottom1}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l206 lab=vdda_bottom2}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l207 lab=vdda_half}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=M50 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l208 lab=vdda_bottom2}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l210 lab=vdda_bottom3}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l211 lab=vdda_half}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2000 0 0 {name=M51 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l212 lab=vdda_bottom3}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l214 lab=vdda_bottom4}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l215 lab=vdda_half}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2000 0 0 {name=M52 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l216 lab=vdda_bottom4}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l218 lab=vdda_bottom5}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l219 lab=vdda_half}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2000 0 0 {name=M53 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l220 lab=vdda_bottom5}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l223 lab=vdda_half}
T {balances the gate load on a ramp} 1240 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2000 0 0 {name=C5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l224 lab=vdda_half}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l225 lab=vdda}
T {lvt stack against 27 na, trips at vdda 1.52 to 1.55 v at tt, ss_cold, ff_hot (dc); rises 0.6 mv/k, 1.45 to 1.63 v over the crossings} 40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=M54 W=0.42 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l226 lab=vdda_sense}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l227 lab=vdda_half}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l228 lab=vdda_n1}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2200 0 0 {name=M55 W=0.42 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2170 0 0 {name=l230 lab=vdda_n1}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l231 lab=vdda_half}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l232 lab=vdda_n2}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2200 0 0 {name=M56 W=0.42 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l234 lab=vdda_n2}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l235 lab=vdda_half}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l236 lab=vdda_n3}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2200 0 0 {name=M57 W=0.42 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l238 lab=vdda_n3}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l239 lab=vdda_half}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l240 lab=vdda_n4}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2200 0 0 {name=M58 W=0.42 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l242 lab=vdda_n4}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l243 lab=vdda_half}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l244 lab=vdda_n5}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2200 0 0 {name=M59 W=0.42 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l246 lab=vdda_n5}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l247 lab=vdda_half}
C {devices/lab_pin.sym} 1020 2230 0 0 {name=l248 lab=vdda_n6}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2200 0 0 {name=M60 W=0.42 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l250 lab=vdda_n6}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l251 lab=vdda_half}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l252 lab=vdda_n7}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2200 0 0 {name=M61 W=0.42 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 2170 0 0 {name=l254 lab=vdda_n7}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l255 lab=vdda_half}
C {devices/lab_pin.sym} 1420 2230 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l257 lab=vss}
T {cascode gate off while vddpix is off} 40 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=M62 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l258 lab=vdda}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l259 lab=vddpix}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l260 lab=vdda_gate}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l261 lab=vss}
T {cascode, keeps vddpix off the lvt drains} 240 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2400 0 0 {name=M63 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l262 lab=vdda_bad}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l263 lab=vdda_gate}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l264 lab=vdda_sense}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l265 lab=vss}
T {pull-up, 27 na at tt} 440 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2400 0 0 {name=M64 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l266 lab=vddpix}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l267 lab=vbp}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l268 lab=vdda_pull1}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l269 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2400 0 0 {name=M65 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l270 lab=vdda_pull1}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l271 lab=vbp}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l272 lab=vdda_bad}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l273 lab=vddpix}
T {charges the delay, 27 na at tt} 40 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2600 0 0 {name=M66 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l274 lab=vddpix}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l275 lab=vbp}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l276 lab=delay_pull1}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l277 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2600 0 0 {name=M67 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l278 lab=delay_pull1}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l279 lab=vbp}
C {devices/lab_pin.sym} 220 2630 0 0 {name=l280 lab=delay}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l281 lab=vddpix}
T {clears the delay} 440 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2600 0 0 {name=M68 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2570 0 0 {name=l282 lab=delay}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l283 lab=pixel_bad}
C {devices/lab_pin.sym} 420 2630 0 0 {name=l284 lab=vss}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l285 lab=vss}
T {clears the delay} 640 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2600 0 0 {name=M69 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l286 lab=delay}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l287 lab=vdda_bad}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l288 lab=vss}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l289 lab=vss}
T {clears the delay} 840 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2600 0 0 {name=M70 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2570 0 0 {name=l290 lab=delay}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l291 lab=start}
C {devices/lab_pin.sym} 820 2630 0 0 {name=l292 lab=vss}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l293 lab=vss}
T {0.75 pf, about 70 us at tt} 1040 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2600 0 0 {name=C6 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2570 0 0 {name=l294 lab=delay}
C {devices/lab_pin.sym} 1000 2630 0 0 {name=l295 lab=vss}
T {ends the delay 1.3 v below vddpix} 40 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2800 0 0 {name=M71 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l296 lab=vddpix}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l297 lab=delay}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l298 lab=delay_sense1}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l299 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2800 0 0 {name=M72 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2770 0 0 {name=l300 lab=delay_sense1}
C {devices/lab_pin.sym} 180 2800 0 0 {name=l301 lab=delay}
C {devices/lab_pin.sym} 220 2830 0 0 {name=l302 lab=delay_sense2}
C {devices/lab_pin.sym} 220 2800 0 0 {name=l303 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2800 0 0 {name=M73 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l304 lab=delay_sense2}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l305 lab=delay}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l306 lab=delay_sense3}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l307 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2800 0 0 {name=M74 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l308 lab=delay_sense3}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l309 lab=delay}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l310 lab=delay_busy}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l311 lab=vddpix}
T {sink, 11 na} 840 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2800 0 0 {name=M75 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2770 0 0 {name=l312 lab=delay_busy}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l313 lab=vbn}
C {devices/lab_pin.sym} 820 2830 0 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l315 lab=vss}
T {pull-up from the running bias, 27 na at tt} 40 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3000 0 0 {name=M76 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l316 lab=vddpix}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l317 lab=vbp}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l318 lab=ready_pull1}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l319 lab=vddpix}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 3000 0 0 {name=M77 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2970 0 0 {name=l320 lab=ready_pull1}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l321 lab=vbp}
C {devices/lab_pin.sym} 220 3030 0 0 {name=l322 lab=ready}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l323 lab=vddpix}
T {holds ready low} 440 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3000 0 0 {name=M78 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l324 lab=ready}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l325 lab=delay_busy}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l327 lab=vss}
T {holds ready low} 640 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 3000 0 0 {name=M79 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l328 lab=ready}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l329 lab=start}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l331 lab=vss}
T {holds ready low} 840 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3000 0 0 {name=M80 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l332 lab=ready}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l333 lab=pixel_bad}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l334 lab=vss}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l335 lab=vss}
T {holds ready low} 1040 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 3000 0 0 {name=M81 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=l336 lab=ready}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l337 lab=vdda_bad}
C {devices/lab_pin.sym} 1020 3030 0 0 {name=l338 lab=vss}
C {devices/lab_pin.sym} 1020 3000 0 0 {name=l339 lab=vss}
T {level shifter, thick gate takes ready} 40 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3200 0 0 {name=M82 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l340 lab=shifted}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l341 lab=ready}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l342 lab=vss}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l343 lab=vss}
T {pull-up mirrors the upper half} 240 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3200 0 0 {name=M83 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 3170 0 0 {name=l344 lab=vdda}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l345 lab=vdda_half}
C {devices/lab_pin.sym} 220 3230 0 0 {name=l346 lab=shift_pull1}
C {devices/lab_pin.sym} 220 3200 0 0 {name=l347 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3200 0 0 {name=M84 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 3170 0 0 {name=l348 lab=shift_pull1}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l349 lab=vdda_half}
C {devices/lab_pin.sym} 420 3230 0 0 {name=l350 lab=shift_pull2}
C {devices/lab_pin.sym} 420 3200 0 0 {name=l351 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3200 0 0 {name=M85 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 3170 0 0 {name=l352 lab=shift_pull2}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l353 lab=vdda_half}
C {devices/lab_pin.sym} 620 3230 0 0 {name=l354 lab=shift_pull3}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l355 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3200 0 0 {name=M86 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 3170 0 0 {name=l356 lab=shift_pull3}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l357 lab=vdda_half}
C {devices/lab_pin.sym} 820 3230 0 0 {name=l358 lab=shift_pull4}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l359 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 3200 0 0 {name=M87 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 3170 0 0 {name=l360 lab=shift_pull4}
C {devices/lab_pin.sym} 980 3200 0 0 {name=l361 lab=vdda_half}
C {devices/lab_pin.sym} 1020 3230 0 0 {name=l362 lab=shift_pull5}
C {devices/lab_pin.sym} 1020 3200 0 0 {name=l363 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3200 0 0 {name=M88 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 3170 0 0 {name=l364 lab=shift_pull5}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l365 lab=vdda_half}
C {devices/lab_pin.sym} 1220 3230 0 0 {name=l366 lab=shifted}
C {devices/lab_pin.sym} 1220 3200 0 0 {name=l367 lab=vdda}
T {follows vdda while ready is low} 1440 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3200 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3170 0 0 {name=l368 lab=shifted}
C {devices/lab_pin.sym} 1400 3230 0 0 {name=l369 lab=vdda}
T {output, pulls low harder than it pulls high} 40 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=M89 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l370 lab=bias_ok}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l371 lab=shifted}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l372 lab=vss}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l373 lab=vss}
T {weak, bias_ok stays low while shifted lags vdda} 240 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3400 0 0 {name=M90 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 3370 0 0 {name=l374 lab=vdda}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l375 lab=shifted}
C {devices/lab_pin.sym} 220 3430 0 0 {name=l376 lab=bias_ok}
C {devices/lab_pin.sym} 220 3400 0 0 {name=l377 lab=vdda}
