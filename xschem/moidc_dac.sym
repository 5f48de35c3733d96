v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -6 0 0 0.25 0.25 {}
T {@name} -60 -110 0 0 0.2 0.2 {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=T4 dir=in}
L 4 -80 -80 -60 -80 {}
T {T4} -55 -84 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=T3 dir=in}
L 4 -80 -60 -60 -60 {}
T {T3} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=T2 dir=in}
L 4 -80 -40 -60 -40 {}
T {T2} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=T1 dir=in}
L 4 -80 -20 -60 -20 {}
T {T1} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=T0 dir=in}
L 4 -80 0 -60 0 {}
T {T0} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IREF dir=inout}
L 4 -80 40 -60 40 {}
T {IREF} -55 36 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=SNM dir=out}
L 4 60 -40 80 -40 {}
T {SNM} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=SNP dir=out}
L 4 60 40 80 40 {}
T {SNP} 55 36 0 1 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
