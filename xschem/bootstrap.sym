v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 150 {}
T {@symname} -60 155 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=VREF dir=inout}
T {VREF} 30 4 0 0 0.2 0.2 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=I3 dir=inout}
T {I3} 30 24 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=NB dir=in}
T {NB} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=r5[4] dir=in}
T {r5[4]} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=r5[3] dir=in}
T {r5[3]} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=r5[2] dir=in}
T {r5[2]} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=r5[1] dir=in}
T {r5[1]} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=r5[0] dir=in}
T {r5[0]} -95 104 0 0 0.2 0.2 {}
L 4 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=PASS_DRIVE dir=inout}
T {PASS_DRIVE} 30 44 0 0 0.2 0.2 {}
L 4 120 70 100 70 {}
B 5 117.5 67.5 122.5 72.5 {name=PASS_GATE dir=inout}
T {PASS_GATE} 30 64 0 0 0.2 0.2 {}
L 4 120 90 100 90 {}
B 5 117.5 87.5 122.5 92.5 {name=I3_LOW dir=inout}
T {I3_LOW} 30 84 0 0 0.2 0.2 {}
L 4 120 110 100 110 {}
B 5 117.5 107.5 122.5 112.5 {name=VDD dir=inout}
T {VDD} 30 104 0 0 0.2 0.2 {}
L 4 120 130 100 130 {}
B 5 117.5 127.5 122.5 132.5 {name=VSS dir=inout}
T {VSS} 30 124 0 0 0.2 0.2 {}
