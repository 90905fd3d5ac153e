v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=col}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=sum}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=vrefs}
C {devices/ipin.sym} -600 -420 0 0 {name=p7 lab=vthr}
C {devices/ipin.sym} -600 -390 0 0 {name=p8 lab=az}
C {devices/ipin.sym} -600 -360 0 0 {name=p9 lab=hh}
C {devices/ipin.sym} -600 -330 0 0 {name=p10 lab=hl}
C {devices/ipin.sym} -600 -300 0 0 {name=p11 lab=lgo}
C {devices/ipin.sym} -600 -270 0 0 {name=p12 lab=gain}
C {devices/opin.sym} -600 -240 0 0 {name=p13 lab=mux}
C {devices/ipin.sym} -600 -210 0 0 {name=p14 lab=lr}
T {sampling, 0.62 pF, kt/c against az recovery} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=17.46 L=17.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=sum}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=col}
T {feedback, 0.62 pF, gain of 1} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C2 model=cap_mim_m3_1 W=17.46 L=17.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 lab=sum}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 lab=out}
T {low-gain lift, 0.23 pF, plate from vthr to vss} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C3 model=cap_mim_m3_1 W=10.61 L=10.61 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=sum}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=plate}
T {high-gain hold, 1.5 pF for kt/c} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C4 model=cap_mim_m3_1 W=26.98 L=26.98 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l7 lab=held_high}
C {devices/lab_pin.sym} 780 30 0 0 {name=l8 lab=vss}
T {low-gain hold, 1 pF} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=held_low}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l10 lab=vss}
T {minimum for injection} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=Mazn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} -20 220 0 0 {name=l12 lab=az}
C {devices/lab_pin.sym} 20 250 0 0 {name=l13 lab=sum}
C {devices/lab_pin.sym} 20 220 0 0 {name=l14 lab=vss}
T {minimum for injection} 300 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 220 0 0 {name=Mazp W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 250 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 240 220 0 0 {name=l16 lab=az_b}
C {devices/lab_pin.sym} 280 190 0 0 {name=l17 lab=sum}
C {devices/lab_pin.sym} 280 220 0 0 {name=l18 lab=vdda}
T {long for hold leakage} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 220 0 0 {name=Mhhn W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 190 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 500 220 0 0 {name=l20 lab=hh}
C {devices/lab_pin.sym} 540 250 0 0 {name=l21 lab=held_high}
C {devices/lab_pin.sym} 540 220 0 0 {name=l22 lab=vss}
T {wide, carries 0.9 v at ss} 820 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 220 0 0 {name=Mhhp W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 250 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 760 220 0 0 {name=l24 lab=hh_b}
C {devices/lab_pin.sym} 800 190 0 0 {name=l25 lab=held_high}
C {devices/lab_pin.sym} 800 220 0 0 {name=l26 lab=vdda}
T {long for hold leakage} 1080 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 220 0 0 {name=Mhln W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l28 lab=hl_on}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l29 lab=held_low}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l30 lab=vss}
T {wide, carries 0.9 v at ss} 1340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 220 0 0 {name=Mhlp W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l32 lab=hl_b}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l33 lab=held_low}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l34 lab=vdda}
T {minimum, plate at vthr} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=Mthrn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 0 {name=l35 lab=vthr}
C {devices/lab_pin.sym} -20 440 0 0 {name=l36 lab=lgo_b}
C {devices/lab_pin.sym} 20 470 0 0 {name=l37 lab=plate}
C {devices/lab_pin.sym} 20 440 0 0 {name=l38 lab=vss}
T {minimum, plate at vthr} 300 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=Mthrp W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 470 0 0 {name=l39 lab=vthr}
C {devices/lab_pin.sym} 240 440 0 0 {name=l40 lab=lgo_on}
C {devices/lab_pin.sym} 280 410 0 0 {name=l41 lab=plate}
C {devices/lab_pin.sym} 280 440 0 0 {name=l42 lab=vdda}
T {minimum, plate at vss} 560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 440 0 0 {name=Mrefn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 410 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 500 440 0 0 {name=l44 lab=lgo_on}
C {devices/lab_pin.sym} 540 470 0 0 {name=l45 lab=plate}
C {devices/lab_pin.sym} 540 440 0 0 {name=l46 lab=vss}
T {minimum, plate at vss} 820 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 440 0 0 {name=Mrefp W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 470 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 760 440 0 0 {name=l48 lab=lgo_b}
C {devices/lab_pin.sym} 800 410 0 0 {name=l49 lab=plate}
C {devices/lab_pin.sym} 800 440 0 0 {name=l50 lab=vdda}
T {long for hold leakage} 1080 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 440 0 0 {name=Mmuxhn W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l51 lab=held_high}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l52 lab=gain_b}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l53 lab=mux}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l54 lab=vss}
T {long for hold leakage} 1340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 440 0 0 {name=Mmuxhp W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l55 lab=held_high}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l56 lab=gain}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l57 lab=mux}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l58 lab=vdda}
T {long for hold leakage} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=Mmuxln W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 lab=held_low}
C {devices/lab_pin.sym} -20 660 0 0 {name=l60 lab=gain}
C {devices/lab_pin.sym} 20 690 0 0 {name=l61 lab=mux}
C {devices/lab_pin.sym} 20 660 0 0 {name=l62 lab=vss}
T {long for hold leakage} 300 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 660 0 0 {name=Mmuxlp W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 690 0 0 {name=l63 lab=held_low}
C {devices/lab_pin.sym} 240 660 0 0 {name=l64 lab=gain_b}
C {devices/lab_pin.sym} 280 630 0 0 {name=l65 lab=mux}
C {devices/lab_pin.sym} 280 660 0 0 {name=l66 lab=vdda}
T {gate drive inverter} 560 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=Miazn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 630 0 0 {name=l67 lab=az_b}
C {devices/lab_pin.sym} 500 660 0 0 {name=l68 lab=az}
C {devices/lab_pin.sym} 540 690 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 540 660 0 0 {name=l70 lab=vss}
T {twice n for mobility} 820 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 660 0 0 {name=Miazp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 690 0 0 {name=l71 lab=az_b}
C {devices/lab_pin.sym} 760 660 0 0 {name=l72 lab=az}
C {devices/lab_pin.sym} 800 630 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 800 660 0 0 {name=l74 lab=vdda}
T {gate drive inverter} 1080 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=Mihhn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l75 lab=hh_b}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l76 lab=hh}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l78 lab=vss}
T {twice n for mobility} 1340 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 660 0 0 {name=Mihhp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l79 lab=hh_b}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l80 lab=hh}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l82 lab=vdda}
T {gate drive inverter} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Migainn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 0 {name=l83 lab=gain_b}
C {devices/lab_pin.sym} -20 880 0 0 {name=l84 lab=gain}
C {devices/lab_pin.sym} 20 910 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l86 lab=vss}
T {twice n for mobility} 300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 880 0 0 {name=Migainp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 910 0 0 {name=l87 lab=gain_b}
C {devices/lab_pin.sym} 240 880 0 0 {name=l88 lab=gain}
C {devices/lab_pin.sym} 280 850 0 0 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 280 880 0 0 {name=l90 lab=vdda}
T {hl waits for hh open} 560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=Mghla W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 850 0 0 {name=l91 lab=hl_b}
C {devices/lab_pin.sym} 500 880 0 0 {name=l92 lab=hl}
C {devices/lab_pin.sym} 540 910 0 0 {name=l93 lab=ghl_stack}
C {devices/lab_pin.sym} 540 880 0 0 {name=l94 lab=vss}
T {stacked, twice width} 820 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 880 0 0 {name=Mghlb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 850 0 0 {name=l95 lab=ghl_stack}
C {devices/lab_pin.sym} 760 880 0 0 {name=l96 lab=hh_b}
C {devices/lab_pin.sym} 800 910 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 800 880 0 0 {name=l98 lab=vss}
T {twice n for mobility} 1080 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=Mghlc W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l99 lab=hl_b}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l100 lab=hl}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l101 lab=vdda}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l102 lab=vdda}
T {twice n for mobility} 1340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 880 0 0 {name=Mghld W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 910 0 0 {name=l103 lab=hl_b}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l104 lab=hh_b}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l105 lab=vdda}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l106 lab=vdda}
T {gate drive inverter} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mihln W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l107 lab=hl_on}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l108 lab=hl_b}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l110 lab=vss}
T {twice n for mobility} 300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1100 0 0 {name=Mihlp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l111 lab=hl_on}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l112 lab=hl_b}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l113 lab=vdda}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l114 lab=vdda}
T {lgo waits for hh open} 560 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=Mglgoa W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l115 lab=lgo_b}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l116 lab=lgo}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l117 lab=glgo_stack}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l118 lab=vss}
T {stacked, twice width} 820 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=Mglgob W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l119 lab=glgo_stack}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l120 lab=hh_b}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l122 lab=vss}
T {twice n for mobility} 1080 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=Mglgoc W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1130 0 0 {name=l123 lab=lgo_b}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l124 lab=lgo}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l125 lab=vdda}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l126 lab=vdda}
T {twice n for mobility} 1340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1100 0 0 {name=Mglgod W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=l127 lab=lgo_b}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l128 lab=hh_b}
C {devices/lab_pin.sym} 1320 1070 0 0 {name=l129 lab=vdda}
C {devices/lab_pin.sym} 1320 1100 0 0 {name=l130 lab=vdda}
T {gate drive inverter} 40 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=Milgon W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l131 lab=lgo_on}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l132 lab=lgo_b}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l134 lab=vss}
T {twice n for mobility} 300 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1320 0 0 {name=Milgop W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l135 lab=lgo_on}
C {devices/lab_pin.sym} 240 1320 0 0 {name=l136 lab=lgo_b}
C {devices/lab_pin.sym} 280 1290 0 0 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l138 lab=vdda}
T {low-gain reference, 0.62 pF, holds the column while rst holds the photodiode} 40 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2120 0 0 {name=C6 model=cap_mim_m3_1 W=17.46 L=17.46 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2090 0 0 {name=l139 lab=sum}
C {devices/lab_pin.sym} 0 2150 0 0 {name=l140 lab=low_plate}
T {long for hold leakage} 300 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2120 0 0 {name=Mlrn W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2090 0 0 {name=l141 lab=col}
C {devices/lab_pin.sym} 240 2120 0 0 {name=l142 lab=lr}
C {devices/lab_pin.sym} 280 2150 0 0 {name=l143 lab=low_plate}
C {devices/lab_pin.sym} 280 2120 0 0 {name=l144 lab=vss}
T {wide, carries the column near 1.3 v} 560 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2120 0 0 {name=Mlrp W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2150 0 0 {name=l145 lab=col}
C {devices/lab_pin.sym} 500 2120 0 0 {name=l146 lab=lr_b}
C {devices/lab_pin.sym} 540 2090 0 0 {name=l147 lab=low_plate}
C {devices/lab_pin.sym} 540 2120 0 0 {name=l148 lab=vdda}
T {gate drive inverter} 820 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2120 0 0 {name=Milrn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2090 0 0 {name=l149 lab=lr_b}
C {devices/lab_pin.sym} 760 2120 0 0 {name=l150 lab=lr}
C {devices/lab_pin.sym} 800 2150 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 800 2120 0 0 {name=l152 lab=vss}
T {twice n for mobility} 1080 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2120 0 0 {name=Milrp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2150 0 0 {name=l153 lab=lr_b}
C {devices/lab_pin.sym} 1020 2120 0 0 {name=l154 lab=lr}
C {devices/lab_pin.sym} 1060 2090 0 0 {name=l155 lab=vdda}
C {devices/lab_pin.sym} 1060 2120 0 0 {name=l156 lab=vdda}
