v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=IN dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=OUT dir=out}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VBP dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=VBN dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
T {IN} -55 -56 0 0 0.15 0.15 {}
T {OUT} -55 -36 0 0 0.15 0.15 {}
T {VBP} -55 -16 0 0 0.15 0.15 {}
T {VBN} -55 4 0 0 0.15 0.15 {}
T {VDD} -55 24 0 0 0.15 0.15 {}
T {VSS} -55 44 0 0 0.15 0.15 {}
T {@symname} -20 -90 0 0 0.2 0.2 {}
T {@name} -20 75 0 0 0.2 0.2 {}
