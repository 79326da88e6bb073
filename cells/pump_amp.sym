v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 60 -110 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=CMN dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VCN dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=GN dir=out}
B 5 -82.5 -32.5 -77.5 -27.5 {name=CMP dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VCP dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=GP dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=VBP dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=VBN dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=VDD dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=VSS dir=inout}
T {CMN} -55 -96 0 0 0.15 0.15 {}
T {VCN} -55 -76 0 0 0.15 0.15 {}
T {GN} -55 -56 0 0 0.15 0.15 {}
T {CMP} -55 -36 0 0 0.15 0.15 {}
T {VCP} -55 -16 0 0 0.15 0.15 {}
T {GP} -55 4 0 0 0.15 0.15 {}
T {VBP} -55 24 0 0 0.15 0.15 {}
T {VBN} -55 44 0 0 0.15 0.15 {}
T {VDD} -55 64 0 0 0.15 0.15 {}
T {VSS} -55 84 0 0 0.15 0.15 {}
T {@symname} -20 -130 0 0 0.2 0.2 {}
T {@name} -20 115 0 0 0.2 0.2 {}
