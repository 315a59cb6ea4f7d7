v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
L 4 -100 0 -80 0 {}
T {EN} -75 -7 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBE dir=out}
L 4 80 -20 100 -20 {}
T {VBE} 75 -27 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VBE8 dir=out}
L 4 80 20 100 20 {}
T {VBE8} 75 13 0 1 0.2 0.2 {}
T {@symname} -35 -25 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
