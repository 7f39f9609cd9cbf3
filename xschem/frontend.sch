v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=VFB}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=IBCSA}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=IBK}
C {csa.sym} 200 0 0 0 {name=xcsa}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 20 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 320 40 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 0 0 0 {name=l5 sig_type=std_logic lab=IBCSA}
T {charge amplifier, Cf 10 fF from OUT to IN} 120 140 0 0 0.2 0.2 {}
C {krummenacher.sym} 700 0 0 0 {name=xkrum}
C {devices/lab_pin.sym} 820 0 0 1 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 20 0 0 {name=l8 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 820 20 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 40 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 40 0 0 {name=l11 sig_type=std_logic lab=IBK}
T {return at IK = 4 nA, leakage sunk on IN} 620 120 0 0 0.2 0.2 {}
