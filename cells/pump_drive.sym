v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=A dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=AB dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=SON dir=out}
B 5 -82.5 -12.5 -77.5 -7.5 {name=SOP dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=SRN dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=SRP dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=VDD dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=VSS dir=inout}
T {A} -55 -76 0 0 0.15 0.15 {}
T {AB} -55 -56 0 0 0.15 0.15 {}
T {SON} -55 -36 0 0 0.15 0.15 {}
T {SOP} -55 -16 0 0 0.15 0.15 {}
T {SRN} -55 4 0 0 0.15 0.15 {}
T {SRP} -55 24 0 0 0.15 0.15 {}
T {VDD} -55 44 0 0 0.15 0.15 {}
T {VSS} -55 64 0 0 0.15 0.15 {}
T {@symname} -20 -110 0 0 0.2 0.2 {}
T {@name} -20 95 0 0 0.2 0.2 {}
