v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -40 -84 0 0 0.2 0.2 {}
L 4 -40 -70 40 -70 {}
L 4 40 -70 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -70 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=IBIAS dir=inout}
L 4 -60 -50 -40 -50 {}
T {IBIAS} -35 -54 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=IAMP dir=inout}
L 4 -60 -30 -40 -30 {}
T {IAMP} -35 -34 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=IREF dir=inout}
L 4 -60 -10 -40 -10 {}
T {IREF} -35 -14 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=ICTL dir=inout}
L 4 -60 10 -40 10 {}
T {ICTL} -35 6 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VDD dir=inout}
L 4 -60 30 -40 30 {}
T {VDD} -35 26 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=VSS dir=inout}
L 4 -60 50 -40 50 {}
T {VSS} -35 46 0 0 0.15 0.15 {}
