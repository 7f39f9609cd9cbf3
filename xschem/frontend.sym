v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
T {frontend} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 110 0 0 0.25 0.25 {hcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=inout}
L 4 -120 0 -80 0 {}
T {IN} -75 -6 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
L 4 80 0 120 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VFB dir=in}
L 4 -120 20 -80 20 {}
T {VFB} -75 14 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
L 4 80 20 120 20 {}
T {VDD} 75 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 4 80 40 120 40 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IBCSA dir=in}
L 4 -120 60 -80 60 {}
T {IBCSA} -75 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=IBK dir=in}
L 4 -120 80 -80 80 {}
T {IBK} -75 74 0 0 0.2 0.2 {}
