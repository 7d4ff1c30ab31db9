v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 130 {}
T {@symname} -60 135 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=VBE2 dir=inout}
T {VBE2} 30 4 0 0 0.2 0.2 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=VBE3 dir=inout}
T {VBE3} 30 24 0 0 0.2 0.2 {}
L 4 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=VO dir=inout}
T {VO} 30 44 0 0 0.2 0.2 {}
L 4 120 70 100 70 {}
B 5 117.5 67.5 122.5 72.5 {name=ATB dir=inout}
T {ATB} 30 64 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=atb_sel[1] dir=in}
T {atb_sel[1]} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=atb_sel[0] dir=in}
T {atb_sel[0]} -95 24 0 0 0.2 0.2 {}
L 4 120 90 100 90 {}
B 5 117.5 87.5 122.5 92.5 {name=VDD dir=inout}
T {VDD} 30 84 0 0 0.2 0.2 {}
L 4 120 110 100 110 {}
B 5 117.5 107.5 122.5 112.5 {name=VSS dir=inout}
T {VSS} 30 104 0 0 0.2 0.2 {}
