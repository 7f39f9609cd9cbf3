v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -900 0 0 {name=p1 lab=SHOUT}
C {devices/ipin.sym} -600 -860 0 0 {name=p2 lab=VTH}
C {devices/ipin.sym} -600 -820 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -600 -780 0 0 {name=p4 lab=HIT}
C {devices/iopin.sym} -600 -740 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -700 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} -600 -660 0 0 {name=p7 lab=IBD}
T {BIAS} 0 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1300 0 0 {name=MPB0 W=2 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l1 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} -20 -1300 0 1 {name=l2 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 20 -1330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {diode for 0.5 uA} 30 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1300 0 0 {name=MPB1 W=5 L=5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1270 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1300 0 1 {name=l6 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 220 -1330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -1300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {gate decoupling to VDD} 230 -1260 0 0 0.2 0.2 {}
T {CASCODE BIAS} 600 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1300 0 0 {name=MPB2 W=0.5 L=8 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1270 0 1 {name=l123 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 580 -1300 0 1 {name=l124 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 620 -1330 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -1300 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {1/16 of MPB0, 31 nA, paid for by the smaller latch inputs} 630 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1300 0 0 {name=MNCS W=20 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -1330 0 1 {name=l127 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 780 -1300 0 1 {name=l128 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 820 -1270 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -1300 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {weak-inversion diode, VCAS 0.28 to 0.37 V over the corners} 830 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1300 0 0 {name=MCS W=5 L=5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1330 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -1300 0 1 {name=l132 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1020 -1270 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -1300 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {PMOS gate capacitor in accumulation, well and diffusions on VSS. It holds VCAS at the clock edges, and referred to VSS it keeps supply ripple off the cascode gates, which would reach SHOUT through the input pair.} 1030 -1260 0 0 0.2 0.2 {}
T {PREAMPLIFIER} 0 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MPT W=2 L=2 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 -1000 0 1 {name=l10 sig_type=std_logic lab=IBDF}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {tail 1 uA} 30 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1000 0 0 {name=MPIA W=16 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l13 sig_type=std_logic lab=KA}
C {devices/lab_pin.sym} 180 -1000 0 1 {name=l14 sig_type=std_logic lab=SHOUT}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l16 sig_type=std_logic lab=TAIL}
T {area for 2.7 mV offset sigma} 230 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=MPKA W=1 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l17 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 180 -800 0 1 {name=l18 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l19 sig_type=std_logic lab=KA}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l20 sig_type=std_logic lab=KA}
T {cascode on VCAS, 0.36 V across it against a Vdsat of 0.17 V when steered at slow. Narrow, because its drain junction on its own well carries the kick on PA into KA and the pair's well} 230 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1000 0 0 {name=MPIB W=16 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -970 0 1 {name=l21 sig_type=std_logic lab=KB}
C {devices/lab_pin.sym} 380 -1000 0 1 {name=l22 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} 420 -1030 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 -1000 0 1 {name=l24 sig_type=std_logic lab=TAIL}
T {area for 2.7 mV offset sigma} 430 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MPKB W=1 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l25 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 380 -800 0 1 {name=l26 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l27 sig_type=std_logic lab=KB}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l28 sig_type=std_logic lab=KB}
T {cascode, as MPKA} 430 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -650 0 0 {name=RLA L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -680 0 1 {name=l29 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 200 -620 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -650 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {365 k, gain 3.1 to 3.8. Its own poly capacitance sets the pole, so shorter than before} 210 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -650 0 0 {name=RLB L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -680 0 1 {name=l32 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 400 -620 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -650 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {365 k, as RLA} 410 -610 0 0 0.2 0.2 {}
T {No MIM on PA and PB: the preamplifier's pole is 33 MHz at slow with the loads' own capacitance} 1010 -800 0 0 0.2 0.2 {}
T {CLOCK} 1400 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1000 0 0 {name=MPCK W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -970 0 1 {name=l39 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1380 -1000 0 1 {name=l40 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 -1030 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -1000 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {inverter} 1430 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -800 0 0 {name=MNCK W=0.5 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l43 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1380 -800 0 1 {name=l44 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {inverter} 1430 -760 0 0 0.2 0.2 {}
T {STRONGARM LATCH} 0 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPST W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l47 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} -20 -500 0 1 {name=l48 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {clocked tail} 30 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MPSA W=1.5 L=0.3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l51 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 180 -500 0 1 {name=l52 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l53 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {PMOS for 0.2 V inputs. A fifth of the old gate area keeps PA fast and its kick low, and saves about 2 uW of clock power} 230 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MPSB W=1.5 L=0.3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l55 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 380 -500 0 1 {name=l56 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l57 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {PMOS for 0.2 V inputs, as MPSA} 430 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPRA W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l59 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l60 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l61 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {regeneration} 230 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPRB W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l63 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l64 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l65 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {regeneration} 430 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNRA W=1 L=0.3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l67 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l68 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {longer than minimum, their mismatch dominated the trip point with the small inputs} 230 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNRB W=1 L=0.3 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l71 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l72 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {as MNRA} 430 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MNZ1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l75 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l76 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {reset low while CLK is low} 630 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MNZ2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l79 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l80 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {reset} 830 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MNZ3 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l83 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l84 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {reset} 1030 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MNZ4 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l87 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l88 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {reset} 1230 -260 0 0 0.2 0.2 {}
T {SR LATCH} 1500 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MPL1 W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l91 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1480 -500 0 1 {name=l92 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {NOR} 1530 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MPL2 W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l95 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l96 sig_type=std_logic lab=HITB}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l97 sig_type=std_logic lab=L1}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {NOR} 1530 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MNL1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l99 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1680 -100 0 1 {name=l100 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {NOR} 1730 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MNL2 W=0.84 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l103 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1880 -100 0 1 {name=l104 sig_type=std_logic lab=HITB}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {double width, HIT starts low} 1930 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 0 {name=MPL3 W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l107 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1680 -500 0 1 {name=l108 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {NOR} 1730 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MPL4 W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l111 sig_type=std_logic lab=HITB}
C {devices/lab_pin.sym} 1680 -300 0 1 {name=l112 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l113 sig_type=std_logic lab=L2}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {double width, HIT starts low} 1730 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MNL3 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l115 sig_type=std_logic lab=HITB}
C {devices/lab_pin.sym} 2080 -100 0 1 {name=l116 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {NOR} 2130 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MNL4 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l119 sig_type=std_logic lab=HITB}
C {devices/lab_pin.sym} 2280 -100 0 1 {name=l120 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {NOR} 2330 -60 0 0 0.2 0.2 {}
T {QA rises when SHOUT is above VTH, so it sets HIT} 1500 -650 0 0 0.2 0.2 {}
T {The SR latch keeps a metastable DC solution whatever the skew, so benches with CLK held low set HIT with .nodeset} 1500 -950 0 0 0.2 0.2 {}
T {MNL2 and MPL4 are twice the width of their partners, so HIT comes up low at power-up} 1500 -1000 0 0 0.2 0.2 {}
T {TAIL GATE FILTER} 1400 -1400 0 0 0.3 0.3 {}
T {The tail gate is filtered from IBD, whose wire and sink carry capacitance to VSS, so that its Vsg follows VDD in the shaper's band and above. Without it the tail current moved with the ripple and TAIL reached SHOUT through the pair's Cgs.} 1400 -1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -1300 0 0 {name=RTF L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -1330 0 1 {name=l200 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 1400 -1270 0 1 {name=l201 sig_type=std_logic lab=IBDF}
C {devices/lab_pin.sym} 1380 -1300 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {about 200 kohm, no DC current} 1410 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1300 0 0 {name=MCT W=5 L=5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1270 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -1300 0 1 {name=l204 sig_type=std_logic lab=IBDF}
C {devices/lab_pin.sym} 1620 -1330 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -1300 0 1 {name=l206 sig_type=std_logic lab=VDD}
T {gate decoupling to VDD, pole near 4 MHz} 1630 -1260 0 0 0.2 0.2 {}
