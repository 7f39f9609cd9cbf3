v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
T {csa} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 90 0 0 0.25 0.25 {hcenter=true}
B 5 117.5 -2.5 122.5 2.5 {name=IN dir=inout}
L 4 80 0 120 0 {}
T {IN} 75 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=OUT dir=out}
L 4 80 20 120 20 {}
T {OUT} 75 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VDD dir=inout}
L 4 80 40 120 40 {}
T {VDD} 75 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
L 4 80 60 120 60 {}
T {VSS} 75 54 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBCSA dir=in}
L 4 -120 0 -80 0 {}
T {IBCSA} -75 -6 0 0 0.2 0.2 {}
