v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -50 -170 0 0 0.25 0.25 {}
T {@name} -50 -190 0 0 0.2 0.2 {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=SENSEP dir=in}
L 4 -80 -120 -60 -120 {}
T {SENSEP} -55 -124 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=SENSEN dir=in}
L 4 -80 -100 -60 -100 {}
T {SENSEN} -55 -104 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=EN dir=in}
L 4 -80 -80 -60 -80 {}
T {EN} -55 -84 0 0 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=SNP dir=inout}
L 4 80 -120 60 -120 {}
T {SNP} 55 -124 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=SNM dir=inout}
L 4 80 -100 60 -100 {}
T {SNM} 55 -104 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=VCM dir=inout}
L 4 80 -80 60 -80 {}
T {VCM} 55 -84 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=INT dir=inout}
L 4 80 -60 60 -60 {}
T {INT} 55 -64 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
L 4 80 -40 60 -40 {}
T {VDD} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VSS dir=inout}
L 4 80 -20 60 -20 {}
T {VSS} 55 -24 0 1 0.15 0.15 {}
