v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -40 -54 0 0 0.2 0.2 {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IN dir=in}
L 4 -60 -20 -40 -20 {}
T {IN} -35 -24 0 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=OUT dir=out}
L 4 40 -20 60 -20 {}
T {OUT} 35 -24 0 1 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=XI dir=in}
L 4 -60 0 -40 0 {}
T {XI} -35 -4 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=XO dir=out}
L 4 40 0 60 0 {}
T {XO} 35 -4 0 1 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
L 4 -60 20 -40 20 {}
T {VDD} -35 16 0 0 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
L 4 40 20 60 20 {}
T {VSS} 35 16 0 1 0.15 0.15 {}
