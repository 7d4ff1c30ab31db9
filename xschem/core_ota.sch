v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=NB}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=SU}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
T {input pair and tail} 400 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Minp W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l8 lab=gate2}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=VSS}
T {wide for low VGS at 125 C, area for offset} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=Minn W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l12 lab=mirror}
C {lab_pin.sym} 380 120 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 420 150 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 420 120 0 0 {name=l15 lab=VSS}
T {matches XMinp} 430 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=Mtail W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 380 240 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 420 270 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=l19 lab=VSS}
T {four NB units, 4 uA} 430 230 0 0 0.2 0.2 {}
T {mirror load} 800 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Mdiode W=20 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 820 -30 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l23 lab=VDD}
T {long, low gm against its offset} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=Mload W=20 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 150 0 0 {name=l24 lab=gate2}
C {lab_pin.sym} 780 120 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} 820 90 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 820 120 0 0 {name=l27 lab=VDD}
T {matches XMdiode} 830 110 0 0 0.2 0.2 {}
T {output stage} 1200 -85 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mout W=20 L=10 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l28 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l29 lab=gate2}
C {lab_pin.sym} 1220 -30 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l31 lab=VDD}
T {five load units for sink plus core} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=Msink W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l32 lab=OUT}
C {lab_pin.sym} 1180 120 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 1220 150 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1220 120 0 0 {name=l35 lab=VSS}
T {two NB units} 1230 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 240 0 0 {name=Cc W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 210 0 0 {name=l36 lab=gate2}
C {lab_pin.sym} 1200 270 0 0 {name=l37 lab=OUT}
T {1 pF Miller, loop crossover near 300 kHz} 1230 230 0 0 0.2 0.2 {}
T {start-up kick
The kick watches the drop across R2b (OUT - INP), which is the Q2 branch current. The
wide side wins until the drop passes n VT ln 8, about a fifth of its nominal 0.4 V.} 1600 -135 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Msenseo W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l38 lab=sense_out}
C {lab_pin.sym} 1580 0 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 1620 -30 0 0 {name=l40 lab=SU}
C {lab_pin.sym} 1620 0 0 0 {name=l41 lab=VDD}
T {8x wide: threshold n VT ln 8} 1630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 120 0 0 {name=Msensei W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 150 0 0 {name=l42 lab=alive}
C {lab_pin.sym} 1580 120 0 0 {name=l43 lab=INP}
C {lab_pin.sym} 1620 90 0 0 {name=l44 lab=SU}
C {lab_pin.sym} 1620 120 0 0 {name=l45 lab=VDD}
T {narrow side, INP} 1630 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=Msensed W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l46 lab=sense_out}
C {lab_pin.sym} 1580 240 0 0 {name=l47 lab=sense_out}
C {lab_pin.sym} 1620 270 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1620 240 0 0 {name=l49 lab=VSS}
T {mirror diode} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=Msensem W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l50 lab=alive}
C {lab_pin.sym} 1580 360 0 0 {name=l51 lab=sense_out}
C {lab_pin.sym} 1620 390 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1620 360 0 0 {name=l53 lab=VSS}
T {mirror output} 1630 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 480 0 0 {name=Minvp W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l54 lab=kick}
C {lab_pin.sym} 1580 480 0 0 {name=l55 lab=alive}
C {lab_pin.sym} 1620 450 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1620 480 0 0 {name=l57 lab=VDD}
T {long, little leakage at 125 C} 1630 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Minvn W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l58 lab=kick}
C {lab_pin.sym} 1580 600 0 0 {name=l59 lab=alive}
C {lab_pin.sym} 1620 630 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l61 lab=VSS}
T {small inverter} 1630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=Mkick W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l62 lab=gate2}
C {lab_pin.sym} 1580 720 0 0 {name=l63 lab=kick}
C {lab_pin.sym} 1620 750 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1620 720 0 0 {name=l65 lab=VSS}
T {outpulls the mirror load} 1630 710 0 0 0.2 0.2 {}
T {estimated wire loads, removed once the cell is drawn} 2000 -85 0 0 0.3 0.3 {}
C {capa.sym} 2000 0 0 0 {name=CW0 m=1 value=10f}
C {lab_pin.sym} 2000 -30 0 0 {name=l66 lab=gate2}
C {lab_pin.sym} 2000 30 0 0 {name=l67 lab=VSS}
T {estimated wire load} 2020 -10 0 0 0.2 0.2 {}
