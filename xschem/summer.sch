v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VO}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VREF}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=VM}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=NB}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=r4[5]}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=r4[4]}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=r4[3]}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=r4[2]}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=r4[1]}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=r4[0]}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=VSS}
T {input pair, each in its own p-well (deep n-well) with body at source} 400 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1 W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=VP}
C {lab_pin.sym} 420 30 0 0 {name=l16 lab=s1}
C {lab_pin.sym} 420 0 0 0 {name=l17 lab=s1}
T {weak inversion, same density as cell diode} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=M2 W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 380 120 0 0 {name=l19 lab=VM}
C {lab_pin.sym} 420 150 0 0 {name=l20 lab=s2}
C {lab_pin.sym} 420 120 0 0 {name=l21 lab=s2}
T {matched to M1} 430 110 0 0 0.2 0.2 {}
T {tails} 800 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MT1 W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l22 lab=s1}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=nc}
C {lab_pin.sym} 820 30 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l25 lab=VSS}
T {2x cell diode} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 120 0 0 {name=MT2 W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l26 lab=s2}
C {lab_pin.sym} 780 120 0 0 {name=l27 lab=nc}
C {lab_pin.sym} 820 150 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 820 120 0 0 {name=l29 lab=VSS}
T {2x cell diode} 830 110 0 0 0.2 0.2 {}
T {NMOS cascodes} 1200 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MC1 W=32 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l30 lab=g}
C {lab_pin.sym} 1180 0 0 0 {name=l31 lab=vcn}
C {lab_pin.sym} 1220 30 0 0 {name=l32 lab=d1}
C {lab_pin.sym} 1220 0 0 0 {name=l33 lab=VSS}
T {low VGS, keeps pair drains equal} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 120 0 0 {name=MC2 W=32 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l34 lab=VREF}
C {lab_pin.sym} 1180 120 0 0 {name=l35 lab=vcn}
C {lab_pin.sym} 1220 150 0 0 {name=l36 lab=d2}
C {lab_pin.sym} 1220 120 0 0 {name=l37 lab=VSS}
T {matched to MC1} 1230 110 0 0 0.2 0.2 {}
T {PMOS mirror, low-voltage cascode, source degenerated} 1600 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RSA0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 30 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1600 -30 0 0 {name=l39 lab=rsA1}
C {lab_pin.sym} 1580 0 0 0 {name=l40 lab=VSS}
T {lowers mirror gm and noise} 1630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 120 0 0 {name=RSA1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 150 0 0 {name=l41 lab=rsA1}
C {lab_pin.sym} 1600 90 0 0 {name=l42 lab=rsA2}
C {lab_pin.sym} 1580 120 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 240 0 0 {name=RSA2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l44 lab=rsA2}
C {lab_pin.sym} 1600 210 0 0 {name=l45 lab=rsA3}
C {lab_pin.sym} 1580 240 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 360 0 0 {name=RSA3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 390 0 0 {name=l47 lab=rsA3}
C {lab_pin.sym} 1600 330 0 0 {name=l48 lab=qa}
C {lab_pin.sym} 1580 360 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 480 0 0 {name=RSB0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 510 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1600 450 0 0 {name=l51 lab=rsB1}
C {lab_pin.sym} 1580 480 0 0 {name=l52 lab=VSS}
T {lowers mirror gm and noise} 1630 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RSB1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 630 0 0 {name=l53 lab=rsB1}
C {lab_pin.sym} 1600 570 0 0 {name=l54 lab=rsB2}
C {lab_pin.sym} 1580 600 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 720 0 0 {name=RSB2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 750 0 0 {name=l56 lab=rsB2}
C {lab_pin.sym} 1600 690 0 0 {name=l57 lab=rsB3}
C {lab_pin.sym} 1580 720 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 840 0 0 {name=RSB3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=l59 lab=rsB3}
C {lab_pin.sym} 1600 810 0 0 {name=l60 lab=qb}
C {lab_pin.sym} 1580 840 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 960 0 0 {name=M3 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l62 lab=pa}
C {lab_pin.sym} 1580 960 0 0 {name=l63 lab=g}
C {lab_pin.sym} 1620 930 0 0 {name=l64 lab=qa}
C {lab_pin.sym} 1620 960 0 0 {name=l65 lab=VDD}
T {long for low noise, lvt for headroom} 1630 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1080 0 0 {name=M4 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1110 0 0 {name=l66 lab=pb}
C {lab_pin.sym} 1580 1080 0 0 {name=l67 lab=g}
C {lab_pin.sym} 1620 1050 0 0 {name=l68 lab=qb}
C {lab_pin.sym} 1620 1080 0 0 {name=l69 lab=VDD}
T {matched to M3} 1630 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=M5 W=96 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l70 lab=g}
C {lab_pin.sym} 1580 1200 0 0 {name=l71 lab=vcp}
C {lab_pin.sym} 1620 1170 0 0 {name=l72 lab=pa}
C {lab_pin.sym} 1620 1200 0 0 {name=l73 lab=VDD}
T {wide cascode, small VDS} 1630 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1320 0 0 {name=M6 W=96 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 0 {name=l74 lab=VREF}
C {lab_pin.sym} 1580 1320 0 0 {name=l75 lab=vcp}
C {lab_pin.sym} 1620 1290 0 0 {name=l76 lab=pb}
C {lab_pin.sym} 1620 1320 0 0 {name=l77 lab=VDD}
T {matched to M5} 1630 1310 0 0 0.2 0.2 {}
T {R4 from VREF to VO} 2000 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R4_0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 30 0 0 {name=l78 lab=VREF}
C {lab_pin.sym} 2000 -30 0 0 {name=l79 lab=r4n1}
C {lab_pin.sym} 1980 0 0 0 {name=l80 lab=VSS}
T {sets G} 2030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 120 0 0 {name=R4_1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 150 0 0 {name=l81 lab=r4n1}
C {lab_pin.sym} 2000 90 0 0 {name=l82 lab=r4n2}
C {lab_pin.sym} 1980 120 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 240 0 0 {name=R4_2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=l84 lab=r4n2}
C {lab_pin.sym} 2000 210 0 0 {name=l85 lab=r4n3}
C {lab_pin.sym} 1980 240 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 360 0 0 {name=R4_3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 390 0 0 {name=l87 lab=r4n3}
C {lab_pin.sym} 2000 330 0 0 {name=l88 lab=r4n4}
C {lab_pin.sym} 1980 360 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 480 0 0 {name=R4_4 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 510 0 0 {name=l90 lab=r4n4}
C {lab_pin.sym} 2000 450 0 0 {name=l91 lab=r4n5}
C {lab_pin.sym} 1980 480 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R4_5 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 630 0 0 {name=l93 lab=r4n5}
C {lab_pin.sym} 2000 570 0 0 {name=l94 lab=r4n6}
C {lab_pin.sym} 1980 600 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 720 0 0 {name=R4_6 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 750 0 0 {name=l96 lab=r4n6}
C {lab_pin.sym} 2000 690 0 0 {name=l97 lab=r4n7}
C {lab_pin.sym} 1980 720 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 840 0 0 {name=R4_7 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 0 {name=l99 lab=r4n7}
C {lab_pin.sym} 2000 810 0 0 {name=l100 lab=r4n8}
C {lab_pin.sym} 1980 840 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 960 0 0 {name=R4_8 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 990 0 0 {name=l102 lab=r4n8}
C {lab_pin.sym} 2000 930 0 0 {name=l103 lab=r4n9}
C {lab_pin.sym} 1980 960 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1080 0 0 {name=R4_9 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1110 0 0 {name=l105 lab=r4n9}
C {lab_pin.sym} 2000 1050 0 0 {name=l106 lab=r4n10}
C {lab_pin.sym} 1980 1080 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R4_10 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1230 0 0 {name=l108 lab=r4n10}
C {lab_pin.sym} 2000 1170 0 0 {name=l109 lab=r4n11}
C {lab_pin.sym} 1980 1200 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 1320 0 0 {name=R4_11 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1350 0 0 {name=l111 lab=r4n11}
C {lab_pin.sym} 2000 1290 0 0 {name=l112 lab=r4n12}
C {lab_pin.sym} 1980 1320 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R4_12 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 30 0 0 {name=l114 lab=r4n12}
C {lab_pin.sym} 2400 -30 0 0 {name=l115 lab=r4n13}
C {lab_pin.sym} 2380 0 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 120 0 0 {name=R4_13 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 150 0 0 {name=l117 lab=r4n13}
C {lab_pin.sym} 2400 90 0 0 {name=l118 lab=r4n14}
C {lab_pin.sym} 2380 120 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 240 0 0 {name=R4_14 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=l120 lab=r4n14}
C {lab_pin.sym} 2400 210 0 0 {name=l121 lab=r4n15}
C {lab_pin.sym} 2380 240 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 360 0 0 {name=R4_15 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 390 0 0 {name=l123 lab=r4n15}
C {lab_pin.sym} 2400 330 0 0 {name=l124 lab=r4n16}
C {lab_pin.sym} 2380 360 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 480 0 0 {name=R4_16 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 510 0 0 {name=l126 lab=r4n16}
C {lab_pin.sym} 2400 450 0 0 {name=l127 lab=r4n17}
C {lab_pin.sym} 2380 480 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=R4_17 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 630 0 0 {name=l129 lab=r4n17}
C {lab_pin.sym} 2400 570 0 0 {name=l130 lab=r4n18}
C {lab_pin.sym} 2380 600 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 720 0 0 {name=R4_18 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 750 0 0 {name=l132 lab=r4n18}
C {lab_pin.sym} 2400 690 0 0 {name=l133 lab=r4n19}
C {lab_pin.sym} 2380 720 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 840 0 0 {name=R4_19 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 870 0 0 {name=l135 lab=r4n19}
C {lab_pin.sym} 2400 810 0 0 {name=l136 lab=r4n20}
C {lab_pin.sym} 2380 840 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 960 0 0 {name=R4_20 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 990 0 0 {name=l138 lab=r4n20}
C {lab_pin.sym} 2400 930 0 0 {name=l139 lab=r4n21}
C {lab_pin.sym} 2380 960 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 1080 0 0 {name=R4_21 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1110 0 0 {name=l141 lab=r4n21}
C {lab_pin.sym} 2400 1050 0 0 {name=l142 lab=r4n22}
C {lab_pin.sym} 2380 1080 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 1200 0 0 {name=R4_22 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1230 0 0 {name=l144 lab=r4n22}
C {lab_pin.sym} 2400 1170 0 0 {name=l145 lab=r4n23}
C {lab_pin.sym} 2380 1200 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 1320 0 0 {name=R4_fine W=1 L=20 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 2400 1350 0 0 {name=l147 lab=r4n23}
C {lab_pin.sym} 2400 1290 0 0 {name=l148 lab=VO}
C {lab_pin.sym} 2380 1320 0 0 {name=l149 lab=VSS}
T {fine setting of G} 2430 1310 0 0 0.2 0.2 {}
T {R3 fixed part} 2800 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=R3F0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 30 0 0 {name=l150 lab=s1}
C {lab_pin.sym} 2800 -30 0 0 {name=l151 lab=f1}
C {lab_pin.sym} 2780 0 0 0 {name=l152 lab=VSS}
T {fixed part of R3} 2830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 120 0 0 {name=R3F1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 150 0 0 {name=l153 lab=f1}
C {lab_pin.sym} 2800 90 0 0 {name=l154 lab=f2}
C {lab_pin.sym} 2780 120 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 240 0 0 {name=R3FP W=1 L=20 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 2800 270 0 0 {name=l156 lab=f2}
C {lab_pin.sym} 2800 210 0 0 {name=l157 lab=f_p}
C {lab_pin.sym} 2780 240 0 0 {name=l158 lab=VSS}
T {R3 trim segments outside the MSB span (used at every code)} 3200 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=R3O0_0 W=1 L=20 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 3200 30 0 0 {name=l159 lab=f_p}
C {lab_pin.sym} 3200 -30 0 0 {name=l160 lab=o0}
C {lab_pin.sym} 3180 0 0 0 {name=l161 lab=VSS}
T {bit 0, 12 in parallel} 3230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 120 0 0 {name=SO0 W=40 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 90 0 0 {name=l162 lab=f_p}
C {lab_pin.sym} 3180 120 0 0 {name=l163 lab=r4[0]}
C {lab_pin.sym} 3220 150 0 0 {name=l164 lab=o0}
C {lab_pin.sym} 3220 120 0 0 {name=l165 lab=VSS}
T {R_on well below the segment} 3230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 240 0 0 {name=R3O1_0 W=1 L=20 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 3200 270 0 0 {name=l166 lab=o0}
C {lab_pin.sym} 3200 210 0 0 {name=l167 lab=o1}
C {lab_pin.sym} 3180 240 0 0 {name=l168 lab=VSS}
T {bit 1, 6 in parallel} 3230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 360 0 0 {name=SO1 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 330 0 0 {name=l169 lab=o0}
C {lab_pin.sym} 3180 360 0 0 {name=l170 lab=r4[1]}
C {lab_pin.sym} 3220 390 0 0 {name=l171 lab=o1}
C {lab_pin.sym} 3220 360 0 0 {name=l172 lab=VSS}
T {R_on well below the segment} 3230 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 480 0 0 {name=R3O2_0 W=1 L=20 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 3200 510 0 0 {name=l173 lab=o1}
C {lab_pin.sym} 3200 450 0 0 {name=l174 lab=o2}
C {lab_pin.sym} 3180 480 0 0 {name=l175 lab=VSS}
T {bit 2, 3 in parallel} 3230 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=SO2 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l176 lab=o1}
C {lab_pin.sym} 3180 600 0 0 {name=l177 lab=r4[2]}
C {lab_pin.sym} 3220 630 0 0 {name=l178 lab=o2}
C {lab_pin.sym} 3220 600 0 0 {name=l179 lab=VSS}
T {R_on well below the segment} 3230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 720 0 0 {name=R3O3_0 W=1 L=20 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 3200 750 0 0 {name=l180 lab=o2}
C {lab_pin.sym} 3200 690 0 0 {name=l181 lab=o3_0}
C {lab_pin.sym} 3180 720 0 0 {name=l182 lab=VSS}
T {bit 3, 3 in parallel} 3230 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 840 0 0 {name=R3O3_1 W=1 L=20 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 3200 870 0 0 {name=l183 lab=o3_0}
C {lab_pin.sym} 3200 810 0 0 {name=l184 lab=o3}
C {lab_pin.sym} 3180 840 0 0 {name=l185 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 960 0 0 {name=SO3 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 930 0 0 {name=l186 lab=o2}
C {lab_pin.sym} 3180 960 0 0 {name=l187 lab=r4[3]}
C {lab_pin.sym} 3220 990 0 0 {name=l188 lab=o3}
C {lab_pin.sym} 3220 960 0 0 {name=l189 lab=VSS}
T {R_on well below the segment} 3230 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1080 0 0 {name=R3O4_0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1110 0 0 {name=l190 lab=o3}
C {lab_pin.sym} 3200 1050 0 0 {name=l191 lab=o4_0}
C {lab_pin.sym} 3180 1080 0 0 {name=l192 lab=VSS}
T {bit 4} 3230 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1200 0 0 {name=R3O4_1 W=1 L=20 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 3200 1230 0 0 {name=l193 lab=o4_0}
C {lab_pin.sym} 3200 1170 0 0 {name=l194 lab=o4}
C {lab_pin.sym} 3180 1200 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1320 0 0 {name=SO4 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1290 0 0 {name=l196 lab=o3}
C {lab_pin.sym} 3180 1320 0 0 {name=l197 lab=r4[4]}
C {lab_pin.sym} 3220 1350 0 0 {name=l198 lab=o4}
C {lab_pin.sym} 3220 1320 0 0 {name=l199 lab=VSS}
T {R_on well below the segment} 3230 1310 0 0 0.2 0.2 {}
T {MSB span: own part plus the inner segments of bits 0-4
The inner segments make the low half of the code range take larger steps than the high half, where G is larger.} 3600 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=R3M0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 30 0 0 {name=l200 lab=o4}
C {lab_pin.sym} 3600 -30 0 0 {name=l201 lab=m1}
C {lab_pin.sym} 3580 0 0 0 {name=l202 lab=VSS}
T {MSB own part} 3630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 120 0 0 {name=R3M1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 150 0 0 {name=l203 lab=m1}
C {lab_pin.sym} 3600 90 0 0 {name=l204 lab=m2}
C {lab_pin.sym} 3580 120 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 240 0 0 {name=R3M2 W=1 L=20 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 3600 270 0 0 {name=l206 lab=m2}
C {lab_pin.sym} 3600 210 0 0 {name=l207 lab=m3}
C {lab_pin.sym} 3580 240 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 360 0 0 {name=R3M3 W=1 L=20 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 3600 390 0 0 {name=l209 lab=m3}
C {lab_pin.sym} 3600 330 0 0 {name=l210 lab=m4}
C {lab_pin.sym} 3580 360 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 480 0 0 {name=R3I0 W=1 L=20 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 3600 510 0 0 {name=l212 lab=m4}
C {lab_pin.sym} 3600 450 0 0 {name=l213 lab=i0}
C {lab_pin.sym} 3580 480 0 0 {name=l214 lab=VSS}
T {bit 0 inner, 16 in parallel} 3630 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=SI0 W=40 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l215 lab=m4}
C {lab_pin.sym} 3580 600 0 0 {name=l216 lab=r4[0]}
C {lab_pin.sym} 3620 630 0 0 {name=l217 lab=i0}
C {lab_pin.sym} 3620 600 0 0 {name=l218 lab=VSS}
T {R_on well below the segment} 3630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 720 0 0 {name=R3I1 W=1 L=20 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 3600 750 0 0 {name=l219 lab=i0}
C {lab_pin.sym} 3600 690 0 0 {name=l220 lab=i1}
C {lab_pin.sym} 3580 720 0 0 {name=l221 lab=VSS}
T {bit 1 inner, 8 in parallel} 3630 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 840 0 0 {name=SI1 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 810 0 0 {name=l222 lab=i0}
C {lab_pin.sym} 3580 840 0 0 {name=l223 lab=r4[1]}
C {lab_pin.sym} 3620 870 0 0 {name=l224 lab=i1}
C {lab_pin.sym} 3620 840 0 0 {name=l225 lab=VSS}
T {R_on well below the segment} 3630 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 960 0 0 {name=R3I2 W=1 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 3600 990 0 0 {name=l226 lab=i1}
C {lab_pin.sym} 3600 930 0 0 {name=l227 lab=i2}
C {lab_pin.sym} 3580 960 0 0 {name=l228 lab=VSS}
T {bit 2 inner, 4 in parallel} 3630 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1080 0 0 {name=SI2 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1050 0 0 {name=l229 lab=i1}
C {lab_pin.sym} 3580 1080 0 0 {name=l230 lab=r4[2]}
C {lab_pin.sym} 3620 1110 0 0 {name=l231 lab=i2}
C {lab_pin.sym} 3620 1080 0 0 {name=l232 lab=VSS}
T {R_on well below the segment} 3630 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 1200 0 0 {name=R3I3 W=1 L=20 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 3600 1230 0 0 {name=l233 lab=i2}
C {lab_pin.sym} 3600 1170 0 0 {name=l234 lab=i3}
C {lab_pin.sym} 3580 1200 0 0 {name=l235 lab=VSS}
T {bit 3 inner, 2 in parallel} 3630 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1320 0 0 {name=SI3 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1290 0 0 {name=l236 lab=i2}
C {lab_pin.sym} 3580 1320 0 0 {name=l237 lab=r4[3]}
C {lab_pin.sym} 3620 1350 0 0 {name=l238 lab=i3}
C {lab_pin.sym} 3620 1320 0 0 {name=l239 lab=VSS}
T {R_on well below the segment} 3630 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 0 0 0 {name=R3I4 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 30 0 0 {name=l240 lab=i3}
C {lab_pin.sym} 4000 -30 0 0 {name=l241 lab=s2}
C {lab_pin.sym} 3980 0 0 0 {name=l242 lab=VSS}
T {bit 4 inner, 1 in parallel} 4030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 120 0 0 {name=SI4 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 90 0 0 {name=l243 lab=i3}
C {lab_pin.sym} 3980 120 0 0 {name=l244 lab=r4[4]}
C {lab_pin.sym} 4020 150 0 0 {name=l245 lab=s2}
C {lab_pin.sym} 4020 120 0 0 {name=l246 lab=VSS}
T {R_on well below the segment} 4030 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 240 0 0 {name=SM W=40 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 210 0 0 {name=l247 lab=o4}
C {lab_pin.sym} 3980 240 0 0 {name=l248 lab=r4[5]}
C {lab_pin.sym} 4020 270 0 0 {name=l249 lab=s2}
C {lab_pin.sym} 4020 240 0 0 {name=l250 lab=VSS}
T {on at mid code, R_on under 0.2 % of R3} 4030 230 0 0 0.2 0.2 {}
T {n-cell for the tails
The tails copy this cell, not NB, because n of the lvt devices falls about 8 % from -40 to 125 C.
The cell makes gm of the pair track ln(K)/Rc, and the generic_po part of Rc takes out the remaining drift.} 4400 -135 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 0 0 0 {name=MA W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l251 lab=nc}
C {lab_pin.sym} 4380 0 0 0 {name=l252 lab=nc}
C {lab_pin.sym} 4420 30 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 4420 0 0 0 {name=l254 lab=VSS}
T {pair density at 1 uA} 4430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 120 0 0 {name=MB W=160 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 90 0 0 {name=l255 lab=pc}
C {lab_pin.sym} 4380 120 0 0 {name=l256 lab=nc}
C {lab_pin.sym} 4420 150 0 0 {name=l257 lab=sb}
C {lab_pin.sym} 4420 120 0 0 {name=l258 lab=sb}
T {K = 8, own p-well} 4430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 240 0 0 {name=RC0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 270 0 0 {name=l259 lab=sb}
C {lab_pin.sym} 4400 210 0 0 {name=l260 lab=rc1}
C {lab_pin.sym} 4380 240 0 0 {name=l261 lab=VSS}
T {Rc, about 1 uA} 4430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 360 0 0 {name=RC1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 390 0 0 {name=l262 lab=rc1}
C {lab_pin.sym} 4400 330 0 0 {name=l263 lab=rc2}
C {lab_pin.sym} 4380 360 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 480 0 0 {name=RC2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 510 0 0 {name=l265 lab=rc2}
C {lab_pin.sym} 4400 450 0 0 {name=l266 lab=rc3}
C {lab_pin.sym} 4380 480 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 600 0 0 {name=RC3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 630 0 0 {name=l268 lab=rc3}
C {lab_pin.sym} 4400 570 0 0 {name=l269 lab=rc4}
C {lab_pin.sym} 4380 600 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 4400 720 0 0 {name=RCG0 W=1 L=110 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 750 0 0 {name=l271 lab=rc4}
C {lab_pin.sym} 4400 690 0 0 {name=l272 lab=rc5}
T {steeper TC cancels the drift of n} 4430 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 4400 840 0 0 {name=RCG1 W=1 L=110 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 870 0 0 {name=l273 lab=rc5}
C {lab_pin.sym} 4400 810 0 0 {name=l274 lab=rc6}
C {sky130_fd_pr/res_generic_po.sym} 4400 960 0 0 {name=RCG2 W=1 L=110 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 990 0 0 {name=l275 lab=rc6}
C {lab_pin.sym} 4400 930 0 0 {name=l276 lab=rc7}
C {sky130_fd_pr/res_generic_po.sym} 4400 1080 0 0 {name=RCG3 W=1 L=110 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 1110 0 0 {name=l277 lab=rc7}
C {lab_pin.sym} 4400 1050 0 0 {name=l278 lab=rc8}
C {sky130_fd_pr/res_generic_po.sym} 4400 1200 0 0 {name=RCG4 W=1 L=110 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 1230 0 0 {name=l279 lab=rc8}
C {lab_pin.sym} 4400 1170 0 0 {name=l280 lab=rc9}
C {sky130_fd_pr/res_generic_po.sym} 4400 1320 0 0 {name=RCG5 W=1 L=110 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 1350 0 0 {name=l281 lab=rc9}
C {lab_pin.sym} 4400 1290 0 0 {name=l282 lab=rc10}
C {sky130_fd_pr/res_generic_po.sym} 4800 0 0 0 {name=RCG6 W=1 L=110 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 4800 30 0 0 {name=l283 lab=rc10}
C {lab_pin.sym} 4800 -30 0 0 {name=l284 lab=rc11}
C {sky130_fd_pr/res_generic_po.sym} 4800 120 0 0 {name=RCG7 W=1 L=110 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 4800 150 0 0 {name=l285 lab=rc11}
C {lab_pin.sym} 4800 90 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 240 0 0 {name=MPA W=3 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l287 lab=pc}
C {lab_pin.sym} 4780 240 0 0 {name=l288 lab=pc}
C {lab_pin.sym} 4820 210 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 4820 240 0 0 {name=l290 lab=VDD}
T {cell mirror, long for matching} 4830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 360 0 0 {name=MPB W=3 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 390 0 0 {name=l291 lab=nc}
C {lab_pin.sym} 4780 360 0 0 {name=l292 lab=pc}
C {lab_pin.sym} 4820 330 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 4820 360 0 0 {name=l294 lab=VDD}
T {matched to MPA} 4830 350 0 0 0.2 0.2 {}
T {start-up trickle from NB, about 3 % of the cell current} 5200 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=MS0 W=0.6 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 0 {name=l295 lab=pc}
C {lab_pin.sym} 5180 0 0 0 {name=l296 lab=NB}
C {lab_pin.sym} 5220 30 0 0 {name=l297 lab=st}
C {lab_pin.sym} 5220 0 0 0 {name=l298 lab=VSS}
T {weak, sets only the start} 5230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 120 0 0 {name=MS1 W=0.6 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 90 0 0 {name=l299 lab=st}
C {lab_pin.sym} 5180 120 0 0 {name=l300 lab=NB}
C {lab_pin.sym} 5220 150 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 5220 120 0 0 {name=l302 lab=VSS}
T {weak, sets only the start} 5230 110 0 0 0.2 0.2 {}
T {NMOS cascode bias} 5600 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 0 0 0 {name=MPN W=3 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 30 0 0 {name=l303 lab=vcn}
C {lab_pin.sym} 5580 0 0 0 {name=l304 lab=pc}
C {lab_pin.sym} 5620 -30 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 5620 0 0 0 {name=l306 lab=VDD}
T {1 uA copy} 5630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 120 0 0 {name=MN1 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 90 0 0 {name=l307 lab=vcn}
C {lab_pin.sym} 5580 120 0 0 {name=l308 lab=vcn}
C {lab_pin.sym} 5620 150 0 0 {name=l309 lab=vx}
C {lab_pin.sym} 5620 120 0 0 {name=l310 lab=VSS}
T {half of MC1 at half current} 5630 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 240 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 210 0 0 {name=l311 lab=vx}
C {lab_pin.sym} 5580 240 0 0 {name=l312 lab=vx}
C {lab_pin.sym} 5620 270 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 5620 240 0 0 {name=l314 lab=VSS}
T {sets pair drains near 0.5 V} 5630 230 0 0 0.2 0.2 {}
T {PMOS cascode bias: replica of RS, target VDS of M3, replica of M5} 6000 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 6000 0 0 0 {name=RB0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 30 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 6000 -30 0 0 {name=l316 lab=rb1}
C {lab_pin.sym} 5980 0 0 0 {name=l317 lab=VSS}
T {2x RS plus VDS of M3} 6030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6000 120 0 0 {name=RB1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 150 0 0 {name=l318 lab=rb1}
C {lab_pin.sym} 6000 90 0 0 {name=l319 lab=rb2}
C {lab_pin.sym} 5980 120 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 240 0 0 {name=RB2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 270 0 0 {name=l321 lab=rb2}
C {lab_pin.sym} 6000 210 0 0 {name=l322 lab=rb3}
C {lab_pin.sym} 5980 240 0 0 {name=l323 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 360 0 0 {name=RB3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 390 0 0 {name=l324 lab=rb3}
C {lab_pin.sym} 6000 330 0 0 {name=l325 lab=rb4}
C {lab_pin.sym} 5980 360 0 0 {name=l326 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 480 0 0 {name=RB4 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 510 0 0 {name=l327 lab=rb4}
C {lab_pin.sym} 6000 450 0 0 {name=l328 lab=rb5}
C {lab_pin.sym} 5980 480 0 0 {name=l329 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 600 0 0 {name=RB5 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 630 0 0 {name=l330 lab=rb5}
C {lab_pin.sym} 6000 570 0 0 {name=l331 lab=rb6}
C {lab_pin.sym} 5980 600 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 720 0 0 {name=RB6 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 750 0 0 {name=l333 lab=rb6}
C {lab_pin.sym} 6000 690 0 0 {name=l334 lab=rb7}
C {lab_pin.sym} 5980 720 0 0 {name=l335 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 840 0 0 {name=RB7 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 870 0 0 {name=l336 lab=rb7}
C {lab_pin.sym} 6000 810 0 0 {name=l337 lab=rb8}
C {lab_pin.sym} 5980 840 0 0 {name=l338 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 960 0 0 {name=RB8 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 990 0 0 {name=l339 lab=rb8}
C {lab_pin.sym} 6000 930 0 0 {name=l340 lab=rb9}
C {lab_pin.sym} 5980 960 0 0 {name=l341 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 1080 0 0 {name=RB9 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 1110 0 0 {name=l342 lab=rb9}
C {lab_pin.sym} 6000 1050 0 0 {name=l343 lab=rb10}
C {lab_pin.sym} 5980 1080 0 0 {name=l344 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 1200 0 0 {name=RB10 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 1230 0 0 {name=l345 lab=rb10}
C {lab_pin.sym} 6000 1170 0 0 {name=l346 lab=rb11}
C {lab_pin.sym} 5980 1200 0 0 {name=l347 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6000 1320 0 0 {name=RB11 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 1350 0 0 {name=l348 lab=rb11}
C {lab_pin.sym} 6000 1290 0 0 {name=l349 lab=rb12}
C {lab_pin.sym} 5980 1320 0 0 {name=l350 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 0 0 0 {name=RB12 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 30 0 0 {name=l351 lab=rb12}
C {lab_pin.sym} 6400 -30 0 0 {name=l352 lab=rb13}
C {lab_pin.sym} 6380 0 0 0 {name=l353 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 120 0 0 {name=RB13 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 150 0 0 {name=l354 lab=rb13}
C {lab_pin.sym} 6400 90 0 0 {name=l355 lab=rb14}
C {lab_pin.sym} 6380 120 0 0 {name=l356 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 240 0 0 {name=RB14 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 270 0 0 {name=l357 lab=rb14}
C {lab_pin.sym} 6400 210 0 0 {name=l358 lab=rb15}
C {lab_pin.sym} 6380 240 0 0 {name=l359 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 360 0 0 {name=RB15 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 390 0 0 {name=l360 lab=rb15}
C {lab_pin.sym} 6400 330 0 0 {name=l361 lab=rb16}
C {lab_pin.sym} 6380 360 0 0 {name=l362 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 480 0 0 {name=RB16 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 510 0 0 {name=l363 lab=rb16}
C {lab_pin.sym} 6400 450 0 0 {name=l364 lab=rb17}
C {lab_pin.sym} 6380 480 0 0 {name=l365 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 600 0 0 {name=RB17 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 630 0 0 {name=l366 lab=rb17}
C {lab_pin.sym} 6400 570 0 0 {name=l367 lab=rb18}
C {lab_pin.sym} 6380 600 0 0 {name=l368 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 720 0 0 {name=RB18 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 750 0 0 {name=l369 lab=rb18}
C {lab_pin.sym} 6400 690 0 0 {name=l370 lab=rb19}
C {lab_pin.sym} 6380 720 0 0 {name=l371 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 840 0 0 {name=RB19 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 870 0 0 {name=l372 lab=rb19}
C {lab_pin.sym} 6400 810 0 0 {name=l373 lab=rb20}
C {lab_pin.sym} 6380 840 0 0 {name=l374 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 960 0 0 {name=RB20 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 990 0 0 {name=l375 lab=rb20}
C {lab_pin.sym} 6400 930 0 0 {name=l376 lab=rb21}
C {lab_pin.sym} 6380 960 0 0 {name=l377 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 1080 0 0 {name=RB21 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 1110 0 0 {name=l378 lab=rb21}
C {lab_pin.sym} 6400 1050 0 0 {name=l379 lab=rb22}
C {lab_pin.sym} 6380 1080 0 0 {name=l380 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 1200 0 0 {name=RB22 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 1230 0 0 {name=l381 lab=rb22}
C {lab_pin.sym} 6400 1170 0 0 {name=l382 lab=rb23}
C {lab_pin.sym} 6380 1200 0 0 {name=l383 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6400 1320 0 0 {name=RB23 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6400 1350 0 0 {name=l384 lab=rb23}
C {lab_pin.sym} 6400 1290 0 0 {name=l385 lab=rb24}
C {lab_pin.sym} 6380 1320 0 0 {name=l386 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6800 0 0 0 {name=RB24 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6800 30 0 0 {name=l387 lab=rb24}
C {lab_pin.sym} 6800 -30 0 0 {name=l388 lab=rb25}
C {lab_pin.sym} 6780 0 0 0 {name=l389 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6800 120 0 0 {name=RB25 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6800 150 0 0 {name=l390 lab=rb25}
C {lab_pin.sym} 6800 90 0 0 {name=l391 lab=rb26}
C {lab_pin.sym} 6780 120 0 0 {name=l392 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6800 240 0 0 {name=RB26 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6800 270 0 0 {name=l393 lab=rb26}
C {lab_pin.sym} 6800 210 0 0 {name=l394 lab=rb27}
C {lab_pin.sym} 6780 240 0 0 {name=l395 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6800 360 0 0 {name=RB27 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6800 390 0 0 {name=l396 lab=rb27}
C {lab_pin.sym} 6800 330 0 0 {name=l397 lab=rb28}
C {lab_pin.sym} 6780 360 0 0 {name=l398 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6800 480 0 0 {name=RB28 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6800 510 0 0 {name=l399 lab=rb28}
C {lab_pin.sym} 6800 450 0 0 {name=l400 lab=hb}
C {lab_pin.sym} 6780 480 0 0 {name=l401 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6800 600 0 0 {name=MBP W=48 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6820 630 0 0 {name=l402 lab=vcp}
C {lab_pin.sym} 6780 600 0 0 {name=l403 lab=vcp}
C {lab_pin.sym} 6820 570 0 0 {name=l404 lab=hb}
C {lab_pin.sym} 6820 600 0 0 {name=l405 lab=VDD}
T {half of M5 at half current} 6830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6800 720 0 0 {name=MBN W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6820 690 0 0 {name=l406 lab=vcp}
C {lab_pin.sym} 6780 720 0 0 {name=l407 lab=nc}
C {lab_pin.sym} 6820 750 0 0 {name=l408 lab=VSS}
C {lab_pin.sym} 6820 720 0 0 {name=l409 lab=VSS}
T {1 uA copy of the cell} 6830 710 0 0 0.2 0.2 {}
T {estimated wire loads, removed once the cell is drawn} 7200 -85 0 0 0.3 0.3 {}
C {capa.sym} 7200 0 0 0 {name=CW0 m=1 value=10f}
C {lab_pin.sym} 7200 -30 0 0 {name=l410 lab=g}
C {lab_pin.sym} 7200 30 0 0 {name=l411 lab=VSS}
T {estimated wire load} 7220 -10 0 0 0.2 0.2 {}
