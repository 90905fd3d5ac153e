v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=ref}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=cmp}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=cal}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=gain}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=raise}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=lower}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=ib}
T {bias diode} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {tail 36x bias, 9 ua} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 W=1 L=2 nf=1 mult=36 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdda}
T {switch below, keeps ib quiet} 240 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 210 0 0 {name=l9 lab=common}
C {devices/lab_pin.sym} 180 180 0 0 {name=l10 lab=cmpb}
C {devices/lab_pin.sym} 220 150 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 180 0 0 {name=l12 lab=vdda}
T {lvt pair, own well, short l for a small trim step} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 360 0 0 {name=M4 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 lab=raise}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=gate_in}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 lab=common}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=common}
T {lvt pair, own well, short l for a small trim step} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 360 0 0 {name=M5 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 390 0 0 {name=l17 lab=lower}
C {devices/lab_pin.sym} 380 360 0 0 {name=l18 lab=gate_ref}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 lab=common}
C {devices/lab_pin.sym} 420 360 0 0 {name=l20 lab=common}
T {slow integration, trim over pair} 640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 380 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 350 0 0 {name=l21 lab=raise}
C {devices/lab_pin.sym} 600 410 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 380 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 350 0 0 {name=l23 lab=lower}
C {devices/lab_pin.sym} 700 410 0 0 {name=l24 lab=vss}
T {lvt, own well, trips early, wide for offset} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 540 0 0 {name=M6 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l25 lab=outa}
C {devices/lab_pin.sym} -20 540 0 0 {name=l26 lab=outb}
C {devices/lab_pin.sym} 20 510 0 0 {name=l27 lab=raise}
C {devices/lab_pin.sym} 20 540 0 0 {name=l28 lab=raise}
T {lvt, own well, trips early, wide for offset} 440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 540 0 0 {name=M7 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l29 lab=outb}
C {devices/lab_pin.sym} 380 540 0 0 {name=l30 lab=outa}
C {devices/lab_pin.sym} 420 510 0 0 {name=l31 lab=lower}
C {devices/lab_pin.sym} 420 540 0 0 {name=l32 lab=lower}
T {cross pair} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 0 {name=l33 lab=outa}
C {devices/lab_pin.sym} -20 720 0 0 {name=l34 lab=outb}
C {devices/lab_pin.sym} 20 750 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l36 lab=vss}
T {cross pair} 440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 690 0 0 {name=l37 lab=outb}
C {devices/lab_pin.sym} 380 720 0 0 {name=l38 lab=outa}
C {devices/lab_pin.sym} 420 750 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 720 0 0 {name=l40 lab=vss}
T {reset, sinks trim current} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 330 0 0 {name=l41 lab=raise}
C {devices/lab_pin.sym} 780 360 0 0 {name=l42 lab=cmpb}
C {devices/lab_pin.sym} 820 390 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 360 0 0 {name=l44 lab=vss}
T {reset, sinks trim current} 1040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l45 lab=lower}
C {devices/lab_pin.sym} 980 360 0 0 {name=l46 lab=cmpb}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l48 lab=vss}
T {reset} 840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 690 0 0 {name=l49 lab=outa}
C {devices/lab_pin.sym} 780 720 0 0 {name=l50 lab=cmpb}
C {devices/lab_pin.sym} 820 750 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 720 0 0 {name=l52 lab=vss}
T {reset} 1040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 690 0 0 {name=l53 lab=outb}
C {devices/lab_pin.sym} 980 720 0 0 {name=l54 lab=cmpb}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l57 lab=cmpb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 lab=cmp}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 180 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l61 lab=cmpb}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l62 lab=cmp}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l64 lab=vss}
T {nand with cmp, equal loads} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l65 lab=clearb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l66 lab=outa}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 180 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l69 lab=clearb}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l70 lab=outa}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l71 lab=clear_stack}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l73 lab=setb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l74 lab=outb}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 180 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l77 lab=setb}
C {devices/lab_pin.sym} 1780 180 0 0 {name=l78 lab=outb}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l79 lab=set_stack}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l80 lab=vss}
T {nand sr latch} 1440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 540 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l81 lab=gain}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l82 lab=setb}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l84 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 540 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l85 lab=gain}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l86 lab=gainb}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l87 lab=vdda}
C {devices/lab_pin.sym} 1620 540 0 0 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l89 lab=gain}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l90 lab=setb}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l91 lab=set}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l93 lab=set}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l94 lab=gainb}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 540 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l97 lab=gainb}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l98 lab=clearb}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 1820 540 0 0 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2000 540 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l101 lab=gainb}
C {devices/lab_pin.sym} 1980 540 0 0 {name=l102 lab=gain}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 2020 540 0 0 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l105 lab=gainb}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l106 lab=clearb}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l107 lab=clear}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l109 lab=clear}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l110 lab=gain}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l112 lab=vss}
T {cal inverter, minimum} 2440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l113 lab=calb}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l114 lab=cal}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l116 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 180 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l117 lab=calb}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l118 lab=cal}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l120 lab=vss}
T {input gate} 2440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 360 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l121 lab=in}
C {devices/lab_pin.sym} 2380 360 0 0 {name=l122 lab=calb}
C {devices/lab_pin.sym} 2420 390 0 0 {name=l123 lab=inside}
C {devices/lab_pin.sym} 2420 360 0 0 {name=l124 lab=vss}
T {input gate} 2640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 360 0 0 {name=M31 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 390 0 0 {name=l125 lab=inside}
C {devices/lab_pin.sym} 2580 360 0 0 {name=l126 lab=cal}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l127 lab=in}
C {devices/lab_pin.sym} 2620 360 0 0 {name=l128 lab=vdda}
T {calibration gate} 2440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 540 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l129 lab=ref}
C {devices/lab_pin.sym} 2380 540 0 0 {name=l130 lab=cal}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l131 lab=inside}
C {devices/lab_pin.sym} 2420 540 0 0 {name=l132 lab=vss}
T {calibration gate} 2640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 540 0 0 {name=M33 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l133 lab=inside}
C {devices/lab_pin.sym} 2580 540 0 0 {name=l134 lab=calb}
C {devices/lab_pin.sym} 2620 510 0 0 {name=l135 lab=ref}
C {devices/lab_pin.sym} 2620 540 0 0 {name=l136 lab=vdda}
T {always on, matches input gate} 2440 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 720 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l137 lab=ref}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l138 lab=vdda}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l139 lab=refside}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l140 lab=vss}
T {always on, matches input gate} 2640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 720 0 0 {name=M35 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 750 0 0 {name=l141 lab=refside}
C {devices/lab_pin.sym} 2580 720 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2620 690 0 0 {name=l143 lab=ref}
C {devices/lab_pin.sym} 2620 720 0 0 {name=l144 lab=vdda}
T {50 k and 400 f, 20 ns: the strobe kick stays on both gates alike} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l145 lab=inside}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l146 lab=gate_in}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l148 lab=refside}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l149 lab=gate_ref}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 180 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 150 0 0 {name=l151 lab=gate_in}
C {devices/lab_pin.sym} 2800 210 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 180 0 0 {name=C4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 150 0 0 {name=l153 lab=gate_ref}
C {devices/lab_pin.sym} 3000 210 0 0 {name=l154 lab=vss}
T {weak pull-up once its nand flips, loses to the reset} 1960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l301 lab=outa}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l302 lab=clearb}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l303 lab=vdda}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l304 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l305 lab=outb}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l306 lab=setb}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l307 lab=vdda}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l308 lab=vdda}
T {strobe inputs of the flag's nand gates: cmp falls here one inverter ahead of cmpb, so set and clear close before the reset. pmos as the inverters', minimum foot} 3240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l309 lab=clearb}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l310 lab=cmp}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l311 lab=vdda}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l312 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3200 180 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 150 0 0 {name=l313 lab=clear_stack}
C {devices/lab_pin.sym} 3180 180 0 0 {name=l314 lab=cmp}
C {devices/lab_pin.sym} 3220 210 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l317 lab=setb}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l318 lab=cmp}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l319 lab=vdda}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l320 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3400 180 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 150 0 0 {name=l321 lab=set_stack}
C {devices/lab_pin.sym} 3380 180 0 0 {name=l322 lab=cmp}
C {devices/lab_pin.sym} 3420 210 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 3420 180 0 0 {name=l324 lab=vss}
