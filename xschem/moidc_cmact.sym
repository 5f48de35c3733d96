v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -130 0 0 0.25 0.25 {}
T {@name} -50 -150 0 0 0.2 0.2 {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=INP dir=in}
L 4 -80 -80 -60 -80 {}
T {INP} -55 -84 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INN dir=in}
L 4 -80 -60 -60 -60 {}
T {INN} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VCM dir=in}
L 4 -80 -40 -60 -40 {}
T {VCM} -55 -44 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=XP dir=inout}
L 4 80 -80 60 -80 {}
T {XP} 55 -84 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=XN dir=inout}
L 4 80 -60 60 -60 {}
T {XN} 55 -64 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
L 4 80 -40 60 -40 {}
T {VDD} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VSS dir=inout}
L 4 80 -20 60 -20 {}
T {VSS} 55 -24 0 1 0.15 0.15 {}
