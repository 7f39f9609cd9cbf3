v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=IBCSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input, gm 194 uS at 9.4 uA} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {NMOS cascode} 500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M4 W=6 L=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l11 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=Y}
T {PMOS cascode in its own well on Y. Small, because its gate overlap to VCP and its well on Y carry supply ripple onto OUT in the shaper band.} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M3 W=2 L=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {load, ten units of 1 uA} 1300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M0 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l17 sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {pin diode, 0.5 uA} 1700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.09 L=2.09 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l21 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l22 sig_type=std_logic lab=OUT}
T {Cf 10 fF, top plate on IN} 2100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=M12 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l23 sig_type=std_logic lab=VFEED}
C {devices/lab_pin.sym} 180 300 0 0 {name=l24 sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 220 270 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 300 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {tenth of a unit} 100 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M13 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l27 sig_type=std_logic lab=VFEED}
C {devices/lab_pin.sym} 580 300 0 0 {name=l28 sig_type=std_logic lab=VFEED}
C {devices/lab_pin.sym} 620 330 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {feed diode, first pole} 500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M14 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l31 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 980 300 0 0 {name=l32 sig_type=std_logic lab=VFEED}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {copy of M13} 900 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=M15 W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l35 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l36 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {Regenerates the load gates at 0.1 uA. Its high 1/gm and the local decoupling filter the bias line ripple.} 1300 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=M16 W=14 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l40 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {VLOAD decoupling to VDD. Large against the load gates' extracted capacitance to VSS, because 1% of supply ripple left on VLOAD moves the 10 uA load by about 1 uA per volt at 1 MHz.} 1700 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 300 0 0 {name=M17 W=14 L=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l44 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {decoupling to VDD} 2100 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M18 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l48 sig_type=std_logic lab=VFEED}
C {devices/lab_pin.sym} 220 630 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {decoupling to VSS} 100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M5 W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l51 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l52 sig_type=std_logic lab=VLOAD}
C {devices/lab_pin.sym} 620 570 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 600 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {quarter unit, 0.25 uA} 500 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M6 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l55 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 980 600 0 0 {name=l56 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {long diode, X near 0.15 V} 900 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M7 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l59 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l60 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {copy of M6} 1300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M8 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l63 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l64 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {long diode, M3 at 0.35 V} 1700 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=M9 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l68 sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {decoupling to VDD} 2100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=M10 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 900 0 0 {name=l72 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 220 870 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 900 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {VCP decoupling to VDD, large against the extracted capacitance to VSS for the same reason} 100 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M11 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 900 0 0 {name=l76 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 620 930 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {decoupling to VSS} 500 960 0 0 0.2 0.2 {}
