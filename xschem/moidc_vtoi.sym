v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -40 -64 0 0 0.2 0.2 {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VC dir=in}
L 4 -60 -30 -40 -30 {}
T {VC} -35 -34 0 0 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=VREF dir=out}
L 4 60 -30 40 -30 {}
T {VREF} 35 -34 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=VGC dir=out}
L 4 60 -10 40 -10 {}
T {VGC} 35 -14 0 1 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=VGF dir=out}
L 4 60 10 40 10 {}
T {VGF} 35 6 0 1 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=ICTL dir=inout}
L 4 -60 -10 -40 -10 {}
T {ICTL} -35 -14 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VDD dir=inout}
L 4 -60 10 -40 10 {}
T {VDD} -35 6 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
L 4 -60 30 -40 30 {}
T {VSS} -35 26 0 0 0.15 0.15 {}
