v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -20 120 140 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IREF dir=inout}
T {IREF} -115 -6 0 0 0.2 0.2 {}
L 4 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=IBCSA dir=inout}
T {IBCSA} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=IBK dir=inout}
T {IBK} 115 14 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=IBSH dir=inout}
T {IBSH} 115 34 0 1 0.2 0.2 {}
L 4 120 60 140 60 {}
B 5 137.5 57.5 142.5 62.5 {name=IBD dir=inout}
T {IBD} 115 54 0 1 0.2 0.2 {}
L 4 120 80 140 80 {}
B 5 137.5 77.5 142.5 82.5 {name=IBDAC dir=inout}
T {IBDAC} 115 74 0 1 0.2 0.2 {}
L 4 120 100 140 100 {}
B 5 137.5 97.5 142.5 102.5 {name=VFB dir=out}
T {VFB} 115 94 0 1 0.2 0.2 {}
L 4 120 120 140 120 {}
B 5 137.5 117.5 142.5 122.5 {name=VBL dir=out}
T {VBL} 115 114 0 1 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VDD dir=inout}
T {VDD} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VSS dir=inout}
T {VSS} -115 34 0 0 0.2 0.2 {}
T {bias} -40 145 0 0 0.3 0.3 {}
T {@name} -120 -40 0 0 0.2 0.2 {}
