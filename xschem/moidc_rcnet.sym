v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} -50 -110 0 0 0.2 0.2 {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SENSEP dir=in}
L 4 -80 -40 -60 -40 {}
T {SENSEP} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SENSEN dir=in}
L 4 -80 -20 -60 -20 {}
T {SENSEN} -55 -24 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=SNM dir=inout}
L 4 60 -40 80 -40 {}
T {SNM} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=SNP dir=inout}
L 4 60 -20 80 -20 {}
T {SNP} 55 -24 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=VC dir=inout}
L 4 60 0 80 0 {}
T {VC} 55 -4 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
L 4 -80 0 -60 0 {}
T {EN} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VREF dir=in}
L 4 -80 20 -60 20 {}
T {VREF} -55 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=END dir=out}
L 4 -80 40 -60 40 {}
T {END} -55 36 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 4 60 20 80 20 {}
T {VDD} 55 16 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 60 40 80 40 {}
T {VSS} 55 36 0 1 0.15 0.15 {}
