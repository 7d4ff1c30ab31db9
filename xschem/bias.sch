v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=NB}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=SU}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
T {beta multiplier} 400 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mref W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ngate}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ngate}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {weak inversion at 1 uA} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=Mbig0 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l9 lab=bigdrain}
C {lab_pin.sym} 380 120 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 420 150 0 0 {name=l11 lab=src}
C {lab_pin.sym} 420 120 0 0 {name=l12 lab=VSS}
T {ratio 8 to XMref} 430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=Mbig1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l13 lab=bigdrain}
C {lab_pin.sym} 380 240 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 420 270 0 0 {name=l15 lab=src}
C {lab_pin.sym} 420 240 0 0 {name=l16 lab=VSS}
T {ratio 8 to XMref} 430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=Mbig2 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l17 lab=bigdrain}
C {lab_pin.sym} 380 360 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 420 390 0 0 {name=l19 lab=src}
C {lab_pin.sym} 420 360 0 0 {name=l20 lab=VSS}
T {ratio 8 to XMref} 430 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=Mbig3 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l21 lab=bigdrain}
C {lab_pin.sym} 380 480 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 420 510 0 0 {name=l23 lab=src}
C {lab_pin.sym} 420 480 0 0 {name=l24 lab=VSS}
T {ratio 8 to XMref} 430 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mbig4 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l25 lab=bigdrain}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} 420 630 0 0 {name=l27 lab=src}
C {lab_pin.sym} 420 600 0 0 {name=l28 lab=VSS}
T {ratio 8 to XMref} 430 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=Mbig5 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l29 lab=bigdrain}
C {lab_pin.sym} 380 720 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 420 750 0 0 {name=l31 lab=src}
C {lab_pin.sym} 420 720 0 0 {name=l32 lab=VSS}
T {ratio 8 to XMref} 430 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=Mbig6 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l33 lab=bigdrain}
C {lab_pin.sym} 380 840 0 0 {name=l34 lab=ngate}
C {lab_pin.sym} 420 870 0 0 {name=l35 lab=src}
C {lab_pin.sym} 420 840 0 0 {name=l36 lab=VSS}
T {ratio 8 to XMref} 430 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=Mbig7 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l37 lab=bigdrain}
C {lab_pin.sym} 380 960 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 420 990 0 0 {name=l39 lab=src}
C {lab_pin.sym} 420 960 0 0 {name=l40 lab=VSS}
T {ratio 8 to XMref} 430 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1080 0 0 {name=Mcasc W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l41 lab=pgate}
C {lab_pin.sym} 380 1080 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 420 1110 0 0 {name=l43 lab=bigdrain}
C {lab_pin.sym} 420 1080 0 0 {name=l44 lab=VSS}
T {low VGS, keeps XMbig saturated} 430 1070 0 0 0.2 0.2 {}
T {The cascode holds the drain of XMbig still. Without it DIBL in XMbig moves the bias by 10 %/V.} 800 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R0 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 30 0 0 {name=l45 lab=src}
C {lab_pin.sym} 800 -30 0 0 {name=l46 lab=r1}
C {lab_pin.sym} 780 0 0 0 {name=l47 lab=VSS}
T {ten units, 1 uA on NB} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 120 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 150 0 0 {name=l48 lab=r1}
C {lab_pin.sym} 800 90 0 0 {name=l49 lab=r2}
C {lab_pin.sym} 780 120 0 0 {name=l50 lab=VSS}
T {unit} 830 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 240 0 0 {name=R2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l51 lab=r2}
C {lab_pin.sym} 800 210 0 0 {name=l52 lab=r3}
C {lab_pin.sym} 780 240 0 0 {name=l53 lab=VSS}
T {unit} 830 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 360 0 0 {name=R3 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 390 0 0 {name=l54 lab=r3}
C {lab_pin.sym} 800 330 0 0 {name=l55 lab=r4}
C {lab_pin.sym} 780 360 0 0 {name=l56 lab=VSS}
T {unit} 830 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 480 0 0 {name=R4 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 510 0 0 {name=l57 lab=r4}
C {lab_pin.sym} 800 450 0 0 {name=l58 lab=r5}
C {lab_pin.sym} 780 480 0 0 {name=l59 lab=VSS}
T {unit} 830 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R5 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 630 0 0 {name=l60 lab=r5}
C {lab_pin.sym} 800 570 0 0 {name=l61 lab=r6}
C {lab_pin.sym} 780 600 0 0 {name=l62 lab=VSS}
T {unit} 830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 720 0 0 {name=R6 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 750 0 0 {name=l63 lab=r6}
C {lab_pin.sym} 800 690 0 0 {name=l64 lab=r7}
C {lab_pin.sym} 780 720 0 0 {name=l65 lab=VSS}
T {unit} 830 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 840 0 0 {name=R7 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l66 lab=r7}
C {lab_pin.sym} 800 810 0 0 {name=l67 lab=r8}
C {lab_pin.sym} 780 840 0 0 {name=l68 lab=VSS}
T {unit} 830 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 960 0 0 {name=R8 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 990 0 0 {name=l69 lab=r8}
C {lab_pin.sym} 800 930 0 0 {name=l70 lab=r9}
C {lab_pin.sym} 780 960 0 0 {name=l71 lab=VSS}
T {unit} 830 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1080 0 0 {name=R9 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1110 0 0 {name=l72 lab=r9}
C {lab_pin.sym} 800 1050 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 780 1080 0 0 {name=l74 lab=VSS}
T {unit} 830 1070 0 0 0.2 0.2 {}
T {PMOS mirror} 1200 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mpdiode W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l75 lab=pgate}
C {lab_pin.sym} 1180 0 0 0 {name=l76 lab=pgate}
C {lab_pin.sym} 1220 -30 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l78 lab=VDD}
T {lvt for headroom, long for supply rejection} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 120 0 0 {name=Mpref W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 150 0 0 {name=l79 lab=ngate}
C {lab_pin.sym} 1180 120 0 0 {name=l80 lab=pgate}
C {lab_pin.sym} 1220 90 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1220 120 0 0 {name=l82 lab=VDD}
T {matches XMpdiode} 1230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 240 0 0 {name=Mpout W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l83 lab=NB}
C {lab_pin.sym} 1180 240 0 0 {name=l84 lab=pgate}
C {lab_pin.sym} 1220 210 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1220 240 0 0 {name=l86 lab=VDD}
T {matches XMpdiode} 1230 230 0 0 0.2 0.2 {}
T {NB diode} 1600 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mnb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l87 lab=NB}
C {lab_pin.sym} 1580 0 0 0 {name=l88 lab=NB}
C {lab_pin.sym} 1620 30 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l90 lab=VSS}
T {the unit that other blocks copy} 1630 -10 0 0 0.2 0.2 {}
T {tail of the core kick's sense pair} 2000 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=Msu W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l91 lab=SU}
C {lab_pin.sym} 1980 0 0 0 {name=l92 lab=pgate}
C {lab_pin.sym} 2020 -30 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l94 lab=VDD}
T {a quarter of XMpout, about 0.25 uA} 2030 -10 0 0 0.2 0.2 {}
T {start-up} 2400 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=Mpull0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l95 lab=start}
C {lab_pin.sym} 2380 0 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2420 -30 0 0 {name=l97 lab=pull1}
C {lab_pin.sym} 2420 0 0 0 {name=l98 lab=VDD}
T {five in series, leg under 0.5 uA} 2430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 120 0 0 {name=Mpull1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 150 0 0 {name=l99 lab=pull1}
C {lab_pin.sym} 2380 120 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 2420 90 0 0 {name=l101 lab=pull2}
C {lab_pin.sym} 2420 120 0 0 {name=l102 lab=VDD}
T {part of the chain} 2430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 240 0 0 {name=Mpull2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l103 lab=pull2}
C {lab_pin.sym} 2380 240 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 2420 210 0 0 {name=l105 lab=pull3}
C {lab_pin.sym} 2420 240 0 0 {name=l106 lab=VDD}
T {part of the chain} 2430 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 360 0 0 {name=Mpull3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 390 0 0 {name=l107 lab=pull3}
C {lab_pin.sym} 2380 360 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 2420 330 0 0 {name=l109 lab=pull4}
C {lab_pin.sym} 2420 360 0 0 {name=l110 lab=VDD}
T {part of the chain} 2430 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 480 0 0 {name=Mpull4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 510 0 0 {name=l111 lab=pull4}
C {lab_pin.sym} 2380 480 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 2420 450 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2420 480 0 0 {name=l114 lab=VDD}
T {part of the chain} 2430 470 0 0 0.2 0.2 {}
T {The start-up senses NB rather than ngate. Released on ngate, it let go before NB had charged,
and XMcasc then starved the multiplier for several microseconds at ss -40 C.} 2800 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Msense W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l115 lab=start}
C {lab_pin.sym} 2780 0 0 0 {name=l116 lab=NB}
C {lab_pin.sym} 2820 30 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l118 lab=VSS}
T {two NB units, outpull the chain} 2830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 120 0 0 {name=Mkick W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 90 0 0 {name=l119 lab=pgate}
C {lab_pin.sym} 2780 120 0 0 {name=l120 lab=start}
C {lab_pin.sym} 2820 150 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 2820 120 0 0 {name=l122 lab=VSS}
T {long: NB does not overshoot} 2830 110 0 0 0.2 0.2 {}
T {estimated wire loads, removed once the cell is drawn} 3200 -85 0 0 0.3 0.3 {}
C {capa.sym} 3200 0 0 0 {name=CW0 m=1 value=100f}
C {lab_pin.sym} 3200 -30 0 0 {name=l123 lab=NB}
C {lab_pin.sym} 3200 30 0 0 {name=l124 lab=VSS}
T {estimated wire load} 3220 -10 0 0 0.2 0.2 {}
C {capa.sym} 3200 120 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 3200 90 0 0 {name=l125 lab=SU}
C {lab_pin.sym} 3200 150 0 0 {name=l126 lab=VSS}
T {estimated wire load} 3220 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 300 0 0 {name=Cstart W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l127 lab=start}
C {lab_pin.sym} 2800 330 0 0 {name=l128 lab=VDD}
T {0.4 pF, start-up on a supply step} 2830 290 0 0 0.2 0.2 {}
T {A supply returning from a dip finds the multiplier off, and the chain alone took 1.5 us to lift
start while NB sagged. Cstart lifts start with VDD, so the restart begins at once.} 2800 380 0 0 0.2 0.2 {}
