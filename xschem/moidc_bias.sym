v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -40 -74 0 0 0.2 0.2 {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=IBIAS dir=inout}
L 4 -60 -40 -40 -40 {}
T {IBIAS} -35 -44 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IAMP dir=inout}
L 4 -60 -20 -40 -20 {}
T {IAMP} -35 -24 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IREF dir=inout}
L 4 -60 0 -40 0 {}
T {IREF} -35 -4 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=VBN dir=out}
L 4 40 -40 60 -40 {}
T {VBN} 35 -44 0 1 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
L 4 -60 20 -40 20 {}
T {VDD} -35 16 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
L 4 -60 40 -40 40 {}
T {VSS} -35 36 0 0 0.15 0.15 {}
