v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VREF}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=I3}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=NB}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=r5[4]}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=r5[3]}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=r5[2]}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=r5[1]}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=r5[0]}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=PASS_DRIVE}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=PASS_GATE}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=VSS}
T {OTA: output rises with the top of R5} 400 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MA1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=da}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=tl}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
T {moderate gm keeps the Miller cap small} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=MA2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l17 lab=PASS_DRIVE}
C {lab_pin.sym} 380 120 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 420 150 0 0 {name=l19 lab=tl}
C {lab_pin.sym} 420 120 0 0 {name=l20 lab=VSS}
T {matched to MA1} 430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MT W=2 L=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l21 lab=tl}
C {lab_pin.sym} 380 240 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=l24 lab=VSS}
T {3 NB units, about 3 uA} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 360 0 0 {name=ML1 W=12 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l25 lab=da}
C {lab_pin.sym} 380 360 0 0 {name=l26 lab=da}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 420 360 0 0 {name=l28 lab=VDD}
T {pass density, so da sits at the pass gate level} 430 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 480 0 0 {name=ML2 W=12 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l29 lab=PASS_DRIVE}
C {lab_pin.sym} 380 480 0 0 {name=l30 lab=da}
C {lab_pin.sym} 420 450 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 420 480 0 0 {name=l32 lab=VDD}
T {matched to ML1} 430 470 0 0 0.2 0.2 {}
T {pass device and I3 mirror} 800 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RSP0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 800 -30 0 0 {name=l34 lab=rsP1}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=VSS}
T {degeneration, cuts I3 supply sensitivity} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 120 0 0 {name=RSP1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 150 0 0 {name=l36 lab=rsP1}
C {lab_pin.sym} 800 90 0 0 {name=l37 lab=rsP2}
C {lab_pin.sym} 780 120 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 240 0 0 {name=RSP2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l39 lab=rsP2}
C {lab_pin.sym} 800 210 0 0 {name=l40 lab=rsP3}
C {lab_pin.sym} 780 240 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 360 0 0 {name=RSP3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 390 0 0 {name=l42 lab=rsP3}
C {lab_pin.sym} 800 330 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 780 360 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 480 0 0 {name=RSM0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 510 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 800 450 0 0 {name=l46 lab=rsM1}
C {lab_pin.sym} 780 480 0 0 {name=l47 lab=VSS}
T {degeneration, cuts I3 supply sensitivity} 830 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RSM1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 630 0 0 {name=l48 lab=rsM1}
C {lab_pin.sym} 800 570 0 0 {name=l49 lab=rsM2}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 720 0 0 {name=RSM2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 750 0 0 {name=l51 lab=rsM2}
C {lab_pin.sym} 800 690 0 0 {name=l52 lab=rsM3}
C {lab_pin.sym} 780 720 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 840 0 0 {name=RSM3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l54 lab=rsM3}
C {lab_pin.sym} 800 810 0 0 {name=l55 lab=sm}
C {lab_pin.sym} 780 840 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 960 0 0 {name=MP W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l57 lab=x}
C {lab_pin.sym} 780 960 0 0 {name=l58 lab=PASS_GATE}
C {lab_pin.sym} 820 930 0 0 {name=l59 lab=sp}
C {lab_pin.sym} 820 960 0 0 {name=l60 lab=VDD}
T {about 0.2 V overdrive at 4 uA, low flicker} 830 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1080 0 0 {name=MP3 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1110 0 0 {name=l61 lab=I3}
C {lab_pin.sym} 780 1080 0 0 {name=l62 lab=PASS_GATE}
C {lab_pin.sym} 820 1050 0 0 {name=l63 lab=sm}
C {lab_pin.sym} 820 1080 0 0 {name=l64 lab=VDD}
T {M = 1 copy of MP} 830 1070 0 0 0.2 0.2 {}
T {Miller compensation across the pass device} 1200 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RZ0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 30 0 0 {name=l65 lab=PASS_GATE}
C {lab_pin.sym} 1200 -30 0 0 {name=l66 lab=rz1}
C {lab_pin.sym} 1180 0 0 0 {name=l67 lab=VSS}
T {puts the zero in the left half plane} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 120 0 0 {name=RZ1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 150 0 0 {name=l68 lab=rz1}
C {lab_pin.sym} 1200 90 0 0 {name=l69 lab=rz2}
C {lab_pin.sym} 1180 120 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 240 0 0 {name=RZ2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l71 lab=rz2}
C {lab_pin.sym} 1200 210 0 0 {name=l72 lab=rz3}
C {lab_pin.sym} 1180 240 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 360 0 0 {name=RZ3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 390 0 0 {name=l74 lab=rz3}
C {lab_pin.sym} 1200 330 0 0 {name=l75 lab=rz4}
C {lab_pin.sym} 1180 360 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 480 0 0 {name=RZ4 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 510 0 0 {name=l77 lab=rz4}
C {lab_pin.sym} 1200 450 0 0 {name=l78 lab=rz5}
C {lab_pin.sym} 1180 480 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RZ5 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 630 0 0 {name=l80 lab=rz5}
C {lab_pin.sym} 1200 570 0 0 {name=l81 lab=rz6}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 720 0 0 {name=RZ6 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 750 0 0 {name=l83 lab=rz6}
C {lab_pin.sym} 1200 690 0 0 {name=l84 lab=rz7}
C {lab_pin.sym} 1180 720 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 840 0 0 {name=RZ7 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l86 lab=rz7}
C {lab_pin.sym} 1200 810 0 0 {name=l87 lab=rz8}
C {lab_pin.sym} 1180 840 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 960 0 0 {name=RZ8 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 990 0 0 {name=l89 lab=rz8}
C {lab_pin.sym} 1200 930 0 0 {name=l90 lab=rz9}
C {lab_pin.sym} 1180 960 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1080 0 0 {name=RZ9 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1110 0 0 {name=l92 lab=rz9}
C {lab_pin.sym} 1200 1050 0 0 {name=l93 lab=rz10}
C {lab_pin.sym} 1180 1080 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RZ10 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1230 0 0 {name=l95 lab=rz10}
C {lab_pin.sym} 1200 1170 0 0 {name=l96 lab=rz11}
C {lab_pin.sym} 1180 1200 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1320 0 0 {name=RZ11 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1350 0 0 {name=l98 lab=rz11}
C {lab_pin.sym} 1200 1290 0 0 {name=l99 lab=rz12}
C {lab_pin.sym} 1180 1320 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RZ12 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 30 0 0 {name=l101 lab=rz12}
C {lab_pin.sym} 1600 -30 0 0 {name=l102 lab=rz13}
C {lab_pin.sym} 1580 0 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 120 0 0 {name=RZ13 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 150 0 0 {name=l104 lab=rz13}
C {lab_pin.sym} 1600 90 0 0 {name=l105 lab=rz14}
C {lab_pin.sym} 1580 120 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 240 0 0 {name=RZ14 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l107 lab=rz14}
C {lab_pin.sym} 1600 210 0 0 {name=l108 lab=rz15}
C {lab_pin.sym} 1580 240 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 360 0 0 {name=RZ15 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 390 0 0 {name=l110 lab=rz15}
C {lab_pin.sym} 1600 330 0 0 {name=l111 lab=cz}
C {lab_pin.sym} 1580 360 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 480 0 0 {name=CC W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 450 0 0 {name=l113 lab=cz}
C {lab_pin.sym} 1600 510 0 0 {name=l114 lab=x}
T {sets the loop bandwidth} 1630 470 0 0 0.2 0.2 {}
T {R5 fixed part, 71 % res_high_po and 29 % res_generic_po by value} 2000 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R5H0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 30 0 0 {name=l115 lab=x}
C {lab_pin.sym} 2000 -30 0 0 {name=l116 lab=f1}
C {lab_pin.sym} 1980 0 0 0 {name=l117 lab=VSS}
T {high_po share} 2030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 120 0 0 {name=R5H1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 150 0 0 {name=l118 lab=f1}
C {lab_pin.sym} 2000 90 0 0 {name=l119 lab=f2}
C {lab_pin.sym} 1980 120 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 240 0 0 {name=R5H2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=l121 lab=f2}
C {lab_pin.sym} 2000 210 0 0 {name=l122 lab=f3}
C {lab_pin.sym} 1980 240 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 360 0 0 {name=R5H3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 390 0 0 {name=l124 lab=f3}
C {lab_pin.sym} 2000 330 0 0 {name=l125 lab=f4}
C {lab_pin.sym} 1980 360 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 480 0 0 {name=R5H4 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 510 0 0 {name=l127 lab=f4}
C {lab_pin.sym} 2000 450 0 0 {name=l128 lab=f5}
C {lab_pin.sym} 1980 480 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R5H5 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 630 0 0 {name=l130 lab=f5}
C {lab_pin.sym} 2000 570 0 0 {name=l131 lab=f6}
C {lab_pin.sym} 1980 600 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 720 0 0 {name=R5H6 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 750 0 0 {name=l133 lab=f6}
C {lab_pin.sym} 2000 690 0 0 {name=l134 lab=f7}
C {lab_pin.sym} 1980 720 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 840 0 0 {name=R5H7 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 0 {name=l136 lab=f7}
C {lab_pin.sym} 2000 810 0 0 {name=l137 lab=f8}
C {lab_pin.sym} 1980 840 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 960 0 0 {name=R5H8 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 990 0 0 {name=l139 lab=f8}
C {lab_pin.sym} 2000 930 0 0 {name=l140 lab=f9}
C {lab_pin.sym} 1980 960 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1080 0 0 {name=R5H9 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1110 0 0 {name=l142 lab=f9}
C {lab_pin.sym} 2000 1050 0 0 {name=l143 lab=f10}
C {lab_pin.sym} 1980 1080 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R5H10 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1230 0 0 {name=l145 lab=f10}
C {lab_pin.sym} 2000 1170 0 0 {name=l146 lab=f11}
C {lab_pin.sym} 1980 1200 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1320 0 0 {name=R5H11 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1350 0 0 {name=l148 lab=f11}
C {lab_pin.sym} 2000 1290 0 0 {name=l149 lab=f12}
C {lab_pin.sym} 1980 1320 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R5H12 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 30 0 0 {name=l151 lab=f12}
C {lab_pin.sym} 2400 -30 0 0 {name=l152 lab=f13}
C {lab_pin.sym} 2380 0 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 120 0 0 {name=R5H13 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 150 0 0 {name=l154 lab=f13}
C {lab_pin.sym} 2400 90 0 0 {name=l155 lab=f14}
C {lab_pin.sym} 2380 120 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 240 0 0 {name=R5H14 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=l157 lab=f14}
C {lab_pin.sym} 2400 210 0 0 {name=l158 lab=f15}
C {lab_pin.sym} 2380 240 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 360 0 0 {name=R5H15 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 390 0 0 {name=l160 lab=f15}
C {lab_pin.sym} 2400 330 0 0 {name=l161 lab=f16}
C {lab_pin.sym} 2380 360 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 480 0 0 {name=R5H16 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 510 0 0 {name=l163 lab=f16}
C {lab_pin.sym} 2400 450 0 0 {name=l164 lab=f17}
C {lab_pin.sym} 2380 480 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=R5H17 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 630 0 0 {name=l166 lab=f17}
C {lab_pin.sym} 2400 570 0 0 {name=l167 lab=f18}
C {lab_pin.sym} 2380 600 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 720 0 0 {name=R5H18 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 750 0 0 {name=l169 lab=f18}
C {lab_pin.sym} 2400 690 0 0 {name=l170 lab=f19}
C {lab_pin.sym} 2380 720 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 840 0 0 {name=R5H19 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 870 0 0 {name=l172 lab=f19}
C {lab_pin.sym} 2400 810 0 0 {name=l173 lab=f20}
C {lab_pin.sym} 2380 840 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 960 0 0 {name=R5H20 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 990 0 0 {name=l175 lab=f20}
C {lab_pin.sym} 2400 930 0 0 {name=l176 lab=f21}
C {lab_pin.sym} 2380 960 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 1080 0 0 {name=R5H21 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1110 0 0 {name=l178 lab=f21}
C {lab_pin.sym} 2400 1050 0 0 {name=l179 lab=f22}
C {lab_pin.sym} 2380 1080 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 1200 0 0 {name=R5H22 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1230 0 0 {name=l181 lab=f22}
C {lab_pin.sym} 2400 1170 0 0 {name=l182 lab=f23}
C {lab_pin.sym} 2380 1200 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 1320 0 0 {name=R5H23 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1350 0 0 {name=l184 lab=f23}
C {lab_pin.sym} 2400 1290 0 0 {name=l185 lab=f24}
C {lab_pin.sym} 2380 1320 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=R5H24 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 30 0 0 {name=l187 lab=f24}
C {lab_pin.sym} 2800 -30 0 0 {name=l188 lab=f25}
C {lab_pin.sym} 2780 0 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 2800 120 0 0 {name=R5G0 W=1 L=138 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 150 0 0 {name=l190 lab=f25}
C {lab_pin.sym} 2800 90 0 0 {name=l191 lab=f26}
T {generic_po share} 2830 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2800 240 0 0 {name=R5G1 W=1 L=138 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 270 0 0 {name=l192 lab=f26}
C {lab_pin.sym} 2800 210 0 0 {name=l193 lab=f27}
C {sky130_fd_pr/res_generic_po.sym} 2800 360 0 0 {name=R5G2 W=1 L=138 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 390 0 0 {name=l194 lab=f27}
C {lab_pin.sym} 2800 330 0 0 {name=l195 lab=f28}
C {sky130_fd_pr/res_generic_po.sym} 2800 480 0 0 {name=R5G3 W=1 L=138 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 510 0 0 {name=l196 lab=f28}
C {lab_pin.sym} 2800 450 0 0 {name=l197 lab=f29}
C {sky130_fd_pr/res_generic_po.sym} 2800 600 0 0 {name=R5G4 W=1 L=138 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 630 0 0 {name=l198 lab=f29}
C {lab_pin.sym} 2800 570 0 0 {name=l199 lab=f30}
C {sky130_fd_pr/res_generic_po.sym} 2800 720 0 0 {name=R5G5 W=1 L=138 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 750 0 0 {name=l200 lab=f30}
C {lab_pin.sym} 2800 690 0 0 {name=l201 lab=f31}
C {sky130_fd_pr/res_generic_po.sym} 2800 840 0 0 {name=R5G6 W=1 L=138 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 870 0 0 {name=l202 lab=f31}
C {lab_pin.sym} 2800 810 0 0 {name=l203 lab=f32}
C {sky130_fd_pr/res_generic_po.sym} 2800 960 0 0 {name=R5G7 W=1 L=138 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 990 0 0 {name=l204 lab=f32}
C {lab_pin.sym} 2800 930 0 0 {name=l205 lab=f33}
C {sky130_fd_pr/res_generic_po.sym} 2800 1080 0 0 {name=R5G8 W=1 L=138 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1110 0 0 {name=l206 lab=f33}
C {lab_pin.sym} 2800 1050 0 0 {name=l207 lab=f34}
C {sky130_fd_pr/res_generic_po.sym} 2800 1200 0 0 {name=R5G9 W=1 L=138 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1230 0 0 {name=l208 lab=f34}
C {lab_pin.sym} 2800 1170 0 0 {name=l209 lab=trim}
T {trim segments at the foot, LSB on top, each with the same material mix} 3200 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=R5T0H W=1 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 3200 30 0 0 {name=l210 lab=trim}
C {lab_pin.sym} 3200 -30 0 0 {name=l211 lab=h0}
C {lab_pin.sym} 3180 0 0 0 {name=l212 lab=VSS}
T {bit 0, 4 in parallel} 3230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3200 120 0 0 {name=R5T0G W=1 L=12.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 150 0 0 {name=l213 lab=h0}
C {lab_pin.sym} 3200 90 0 0 {name=l214 lab=seg0}
T {bit 0 generic_po share} 3230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 240 0 0 {name=SW0 W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 210 0 0 {name=l215 lab=trim}
C {lab_pin.sym} 3180 240 0 0 {name=l216 lab=r5[0]}
C {lab_pin.sym} 3220 270 0 0 {name=l217 lab=seg0}
C {lab_pin.sym} 3220 240 0 0 {name=l218 lab=VSS}
T {R_on under 0.05 % of R5} 3230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 360 0 0 {name=R5T1H W=1 L=20 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 3200 390 0 0 {name=l219 lab=seg0}
C {lab_pin.sym} 3200 330 0 0 {name=l220 lab=h1}
C {lab_pin.sym} 3180 360 0 0 {name=l221 lab=VSS}
T {bit 1, 2 in parallel} 3230 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3200 480 0 0 {name=R5T1G W=1 L=25 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 510 0 0 {name=l222 lab=h1}
C {lab_pin.sym} 3200 450 0 0 {name=l223 lab=seg1}
T {bit 1 generic_po share} 3230 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=SW1 W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l224 lab=seg0}
C {lab_pin.sym} 3180 600 0 0 {name=l225 lab=r5[1]}
C {lab_pin.sym} 3220 630 0 0 {name=l226 lab=seg1}
C {lab_pin.sym} 3220 600 0 0 {name=l227 lab=VSS}
T {R_on under 0.05 % of R5} 3230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 720 0 0 {name=R5T2H0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 750 0 0 {name=l228 lab=seg1}
C {lab_pin.sym} 3200 690 0 0 {name=l229 lab=h2}
C {lab_pin.sym} 3180 720 0 0 {name=l230 lab=VSS}
T {bit 2, 1 in series} 3230 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3200 840 0 0 {name=R5T2G W=1 L=50 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 870 0 0 {name=l231 lab=h2}
C {lab_pin.sym} 3200 810 0 0 {name=l232 lab=seg2}
T {bit 2 generic_po share} 3230 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 960 0 0 {name=SW2 W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 930 0 0 {name=l233 lab=seg1}
C {lab_pin.sym} 3180 960 0 0 {name=l234 lab=r5[2]}
C {lab_pin.sym} 3220 990 0 0 {name=l235 lab=seg2}
C {lab_pin.sym} 3220 960 0 0 {name=l236 lab=VSS}
T {R_on under 0.05 % of R5} 3230 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1080 0 0 {name=R5T3H0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1110 0 0 {name=l237 lab=seg2}
C {lab_pin.sym} 3200 1050 0 0 {name=l238 lab=h3_1}
C {lab_pin.sym} 3180 1080 0 0 {name=l239 lab=VSS}
T {bit 3, 2 in series} 3230 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1200 0 0 {name=R5T3H1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1230 0 0 {name=l240 lab=h3_1}
C {lab_pin.sym} 3200 1170 0 0 {name=l241 lab=h3}
C {lab_pin.sym} 3180 1200 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 3200 1320 0 0 {name=R5T3G W=1 L=100 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1350 0 0 {name=l243 lab=h3}
C {lab_pin.sym} 3200 1290 0 0 {name=l244 lab=seg3}
T {bit 3 generic_po share} 3230 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=SW3 W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l245 lab=seg2}
C {lab_pin.sym} 3580 0 0 0 {name=l246 lab=r5[3]}
C {lab_pin.sym} 3620 30 0 0 {name=l247 lab=seg3}
C {lab_pin.sym} 3620 0 0 0 {name=l248 lab=VSS}
T {R_on under 0.05 % of R5} 3630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 120 0 0 {name=R5T4H0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 150 0 0 {name=l249 lab=seg3}
C {lab_pin.sym} 3600 90 0 0 {name=l250 lab=h4_1}
C {lab_pin.sym} 3580 120 0 0 {name=l251 lab=VSS}
T {bit 4, 4 in series} 3630 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 240 0 0 {name=R5T4H1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 270 0 0 {name=l252 lab=h4_1}
C {lab_pin.sym} 3600 210 0 0 {name=l253 lab=h4_2}
C {lab_pin.sym} 3580 240 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 360 0 0 {name=R5T4H2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 390 0 0 {name=l255 lab=h4_2}
C {lab_pin.sym} 3600 330 0 0 {name=l256 lab=h4_3}
C {lab_pin.sym} 3580 360 0 0 {name=l257 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 480 0 0 {name=R5T4H3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 510 0 0 {name=l258 lab=h4_3}
C {lab_pin.sym} 3600 450 0 0 {name=l259 lab=h4}
C {lab_pin.sym} 3580 480 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 3600 600 0 0 {name=R5T4G W=1 L=200 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 630 0 0 {name=l261 lab=h4}
C {lab_pin.sym} 3600 570 0 0 {name=l262 lab=VSS}
T {bit 4 generic_po share} 3630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 720 0 0 {name=SW4 W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 690 0 0 {name=l263 lab=seg3}
C {lab_pin.sym} 3580 720 0 0 {name=l264 lab=r5[4]}
C {lab_pin.sym} 3620 750 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 3620 720 0 0 {name=l266 lab=VSS}
T {R_on under 0.05 % of R5} 3630 710 0 0 0.2 0.2 {}
T {estimated wire loads, removed once the cell is drawn} 4000 -85 0 0 0.3 0.3 {}
C {capa.sym} 4000 0 0 0 {name=CW0 m=1 value=10f}
C {lab_pin.sym} 4000 -30 0 0 {name=l267 lab=PASS_GATE}
C {lab_pin.sym} 4000 30 0 0 {name=l268 lab=VSS}
T {estimated wire load} 4020 -10 0 0 0.2 0.2 {}
C {capa.sym} 4000 120 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 4000 90 0 0 {name=l269 lab=I3}
C {lab_pin.sym} 4000 150 0 0 {name=l270 lab=VSS}
T {estimated wire load} 4020 110 0 0 0.2 0.2 {}
