v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -20 120 100 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=OUT dir=inout}
T {OUT} -115 -6 0 0 0.2 0.2 {}
L 4 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=SHOUT dir=out}
T {SHOUT} 115 -6 0 1 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VBL dir=inout}
T {VBL} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VDD dir=inout}
T {VDD} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VSS dir=inout}
T {VSS} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=IBSH dir=inout}
T {IBSH} -115 74 0 0 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.25 0.25 {}
T {@name} -60 -65 0 0 0.25 0.25 {}
