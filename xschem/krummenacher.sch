v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=VFB}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=IBK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MKA W=0.84 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=TAIL}
T {pair, two short fingers each, ABBA in its own well on TAIL. Four times the W/L of one long finger lowers Vgs, so MP5 keeps 0.18 V above saturation at slow. The gate area and the well on TAIL stay as they were, because more of either peaks the return loop.} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MKB W=0.84 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {both fingers share one drain strip on IN} 500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MKC W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {small drain on IN} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CC1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l13 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {Cc is 2 pF so that a 20 ke return leaves OUT within 5 mV.} 1300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CC2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l15 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {second half of Cc} 1700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP0 W=1 L=8 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l17 sig_type=std_logic lab=IBK}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l18 sig_type=std_logic lab=IBK}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {ten units of 4 nA} 2100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MP1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l21 sig_type=std_logic lab=TAIL_SUPPLY}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 220 270 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {tail, first IK} 100 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 1 {name=l25 sig_type=std_logic lab=TAIL_SUPPLY}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 620 270 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {tail, second IK} 500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MP5 W=1.26 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 980 300 0 0 {name=l30 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l31 sig_type=std_logic lab=TAIL_SUPPLY}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l32 sig_type=std_logic lab=TAIL_SUPPLY}
T {The cascode sits in its own well with its gate on VFB to keep VDD ripple off TAIL. It is wide so that the tail keeps about 0.2 V at slow and cold, and long so that its current does not follow TAIL.} 900 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN3 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l34 sig_type=std_logic lab=TAIL_SUPPLY}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {filters TAIL_SUPPLY to VSS} 1300 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MP3 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l37 sig_type=std_logic lab=NFEED}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=IBK}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {IK into feed diode} 1700 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MN5 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l41 sig_type=std_logic lab=NFEED}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l42 sig_type=std_logic lab=NFEED}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {feed diode, first pole} 2100 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN4 W=1 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l45 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 180 600 0 0 {name=l46 sig_type=std_logic lab=NFEED}
C {devices/lab_pin.sym} 220 630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {four IK into tail diode} 100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP6 W=1 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=l49 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 620 570 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {Regenerates the tail gate at 4 IK behind two poles that filter the bias line ripple. More current would filter less, less would slow the start-up.} 500 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MP8 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l53 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 980 600 0 0 {name=l54 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {IK into NMOS diode} 900 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MN0 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l57 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l58 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {NMOS diode, IK} 1300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l61 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l62 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {IK sink on C} 1700 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=MP7 W=10 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l66 sig_type=std_logic lab=PTAIL}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {decoupling to VDD} 2100 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MP4 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 900 0 0 {name=l70 sig_type=std_logic lab=IBK}
C {devices/lab_pin.sym} 220 870 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 900 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {decoupling to VDD} 100 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MN6 W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 900 0 0 {name=l74 sig_type=std_logic lab=NFEED}
C {devices/lab_pin.sym} 620 930 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {decoupling to VSS} 500 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MN2 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 900 0 0 {name=l78 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {decoupling to VSS} 900 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CT model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l81 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l82 sig_type=std_logic lab=OUT}
T {OUT to TAIL, about 4 fF, damps the return loop that the well capacitance of TAIL peaks} 2500 60 0 0 0.2 0.2 {}
