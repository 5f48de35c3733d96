v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -80 0 0 0.25 0.25 {}
T {@name} -50 -100 0 0 0.2 0.2 {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
L 4 -80 -30 -60 -30 {}
T {INP} -55 -34 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INN dir=in}
L 4 -80 -10 -60 -10 {}
T {INN} -55 -14 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT dir=out}
L 4 60 -30 80 -30 {}
T {OUT} 55 -34 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=IB dir=inout}
L 4 60 -10 80 -10 {}
T {IB} 55 -14 0 1 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=EN dir=in}
L 4 -80 10 -60 10 {}
T {EN} -55 6 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=VDD dir=inout}
L 4 60 10 80 10 {}
T {VDD} 55 6 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
L 4 60 30 80 30 {}
T {VSS} 55 26 0 1 0.15 0.15 {}
