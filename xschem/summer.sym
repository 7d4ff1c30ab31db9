v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 250 {}
T {@symname} -60 255 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=VO dir=inout}
T {VO} 30 4 0 0 0.2 0.2 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=VREF dir=inout}
T {VREF} 30 24 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VP dir=in}
T {VP} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VM dir=in}
T {VM} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=NB dir=in}
T {NB} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=HOLD dir=in}
T {HOLD} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=r4[7] dir=in}
T {r4[7]} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=r4[6] dir=in}
T {r4[6]} -95 104 0 0 0.2 0.2 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=r4[5] dir=in}
T {r4[5]} -95 124 0 0 0.2 0.2 {}
L 4 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=r4[4] dir=in}
T {r4[4]} -95 144 0 0 0.2 0.2 {}
L 4 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=r4[3] dir=in}
T {r4[3]} -95 164 0 0 0.2 0.2 {}
L 4 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=r4[2] dir=in}
T {r4[2]} -95 184 0 0 0.2 0.2 {}
L 4 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=r4[1] dir=in}
T {r4[1]} -95 204 0 0 0.2 0.2 {}
L 4 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=r4[0] dir=in}
T {r4[0]} -95 224 0 0 0.2 0.2 {}
L 4 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=VDD dir=inout}
T {VDD} 30 44 0 0 0.2 0.2 {}
L 4 120 70 100 70 {}
B 5 117.5 67.5 122.5 72.5 {name=VSS dir=inout}
T {VSS} 30 64 0 0 0.2 0.2 {}
