v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -20 120 180 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDAC dir=inout}
T {VDAC} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=CODE5 dir=in}
T {CODE5} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=CODE4 dir=in}
T {CODE4} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=CODE3 dir=in}
T {CODE3} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=CODE2 dir=in}
T {CODE2} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=CODE1 dir=in}
T {CODE1} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=CODE0 dir=in}
T {CODE0} -115 114 0 0 0.2 0.2 {}
L 4 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=INJ dir=in}
T {INJ} -115 134 0 0 0.2 0.2 {}
L 4 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=DAC_ON dir=in}
T {DAC_ON} -115 154 0 0 0.2 0.2 {}
L 4 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=QINJ dir=inout}
T {QINJ} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=VDD dir=inout}
T {VDD} 115 14 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=VSS dir=inout}
T {VSS} 115 34 0 1 0.2 0.2 {}
L 4 120 60 140 60 {}
B 5 137.5 57.5 142.5 62.5 {name=IBDAC dir=inout}
T {IBDAC} 115 54 0 1 0.2 0.2 {}
T {injection_dac} -40 185 0 0 0.3 0.3 {}
T {@name} -120 -40 0 0 0.2 0.2 {}
