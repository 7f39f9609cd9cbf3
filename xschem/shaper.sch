v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -900 0 0 {name=p1 lab=OUT}
C {devices/opin.sym} -600 -860 0 0 {name=p2 lab=SHOUT}
C {devices/iopin.sym} -600 -820 0 0 {name=p3 lab=VBL}
C {devices/iopin.sym} -600 -780 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -740 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -600 -700 0 0 {name=p6 lab=IBSH}
T {BIAS} 0 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1300 0 0 {name=MPB0 W=2 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l1 sig_type=std_logic lab=IBSH}
C {devices/lab_pin.sym} -20 -1300 0 1 {name=l2 sig_type=std_logic lab=IBSH}
C {devices/lab_pin.sym} 20 -1330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {diode for 0.5 uA} 30 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1300 0 0 {name=MPB1 W=5 L=5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1270 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1300 0 1 {name=l6 sig_type=std_logic lab=IBSH}
C {devices/lab_pin.sym} 220 -1330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -1300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {gate decoupling to VDD} 230 -1260 0 0 0.2 0.2 {}
T {INPUT STAGE} 0 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MPT W=2 L=2 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l9 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} -20 -800 0 1 {name=l10 sig_type=std_logic lab=IBSH}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {tail 2 uA, four units} 30 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=MPIA W=20 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l13 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 180 -800 0 1 {name=l14 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l16 sig_type=std_logic lab=TAIL}
T {lvt, wide for gm} 230 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MPIB W=20 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l17 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 380 -800 0 1 {name=l18 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l20 sig_type=std_logic lab=TAIL}
T {lvt, wide for gm} 430 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=MNMA W=2 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l21 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l22 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l23 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {mirror diode, lvt for headroom} 230 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -600 0 0 {name=MNMB W=2 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l25 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 380 -600 0 1 {name=l26 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l27 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {mirror} 430 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -600 0 0 {name=RSA L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -630 0 1 {name=l90 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 700 -570 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {64 k degeneration. The mirror was a third of the channel's noise, and 64 mV across it cuts its noise current about threefold. The lvt diode gives the drop back.} 710 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -600 0 0 {name=RSB L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l93 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -600 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {copy of RSA} 910 -560 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 1100 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=MPL W=2 L=2 mult=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l29 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} 1080 -800 0 1 {name=l30 sig_type=std_logic lab=IBL}
C {devices/lab_pin.sym} 1120 -830 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -800 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {6 uA pull-up, twelve units. Eight slewed on 20 ke at the fast corner once the comparator input pair grew, and ten left the pulse 1.3% off its line.} 1130 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=MNO W=2 L=0.5 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l33 sig_type=std_logic lab=SHOUT}
C {devices/lab_pin.sym} 1080 -600 0 1 {name=l34 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {four mirror units, no offset} 1130 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -700 0 0 {name=RZ L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -730 0 1 {name=l37 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1300 -670 0 1 {name=l38 sig_type=std_logic lab=ZC}
C {devices/lab_pin.sym} 1280 -700 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {60 k, zero resistor} 1310 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -700 0 0 {name=CC model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -730 0 1 {name=l40 sig_type=std_logic lab=ZC}
C {devices/lab_pin.sym} 1400 -670 0 1 {name=l41 sig_type=std_logic lab=SHOUT}
T {OUTPUT STAGE SUPPLY ISOLATION} 0 -1900 0 0 0.3 0.3 {}
T {The pull-up reaches SHOUT through a cascode whose gate follows the supply with MPL's own gate, so MPL keeps its drain-source voltage and its current while VDD moves. The tail reaches TAIL through a cascode whose source is held to VSS by MOCT.} 0 -1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1800 0 0 {name=MOC W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -1770 0 1 {name=l228 sig_type=std_logic lab=SHOUT}
C {devices/lab_pin.sym} -20 -1800 0 1 {name=l229 sig_type=std_logic lab=IBL}
C {devices/lab_pin.sym} 20 -1830 0 1 {name=l230 sig_type=std_logic lab=OX}
C {devices/lab_pin.sym} 20 -1800 0 1 {name=l231 sig_type=std_logic lab=OX}
T {Cascode of MPL in its own well, gate on IBL, so that MPL keeps about 0.34 V over its saturation voltage at slow and slow_cold. With its gate on VFB, MPL had 0.11 V at slow_cold and its output conductance carried the supply onto SHOUT (-24 dB at 40 MHz); with its gate on VBL a 20 ke pulse bent by 3.5% at fast.} 30 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1800 0 0 {name=MOT W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1770 0 1 {name=l232 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -1800 0 1 {name=l233 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 220 -1830 0 1 {name=l234 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 220 -1800 0 1 {name=l235 sig_type=std_logic lab=TX}
T {Cascode of MPT in its own well. MOT's drain-source voltage is its own Vsg less the input pair's: at W = 2 um, L = 1 um it kept only 10 mV over its saturation voltage at slow, at W = 1 um, L = 2 um about 70 mV, with MPT 90 mV above its own.} 230 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1800 0 0 {name=MOCT W=19 L=19 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1830 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -1800 0 1 {name=l241 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 620 -1770 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -1800 0 1 {name=l243 sig_type=std_logic lab=VSS}
T {3 pF, sets a corner near 1 MHz with MOT} 630 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1800 0 0 {name=MOCB W=15 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1770 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -1800 0 1 {name=l245 sig_type=std_logic lab=IBL}
C {devices/lab_pin.sym} 820 -1830 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -1800 0 1 {name=l247 sig_type=std_logic lab=VDD}
T {1.9 pF from IBL to VDD, so that the gates of MPL and MOC follow the supply above the RIB corner} 830 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -1800 0 0 {name=RIB L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -1830 0 1 {name=l248 sig_type=std_logic lab=IBSH}
C {devices/lab_pin.sym} 1000 -1770 0 1 {name=l249 sig_type=std_logic lab=IBL}
C {devices/lab_pin.sym} 980 -1800 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {200 k from IBSH to IBL, a 0.4 MHz corner with MOCB: the bias line's capacitance to VSS leaves IBSH 3% off VDD at 40 MHz, and IBL is held to VDD beyond it} 1010 -1760 0 0 0.2 0.2 {}
T {Miller, 20 fF} 1410 -660 0 0 0.2 0.2 {}
T {SHAPING NETWORK} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=R1A L=126 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l42 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l43 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {R1 252 k in two} 10 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -200 0 0 {name=R1B L=126 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l45 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l46 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1 model=cap_mim_m3_1 W=8.22 L=8.22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l48 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l49 sig_type=std_logic lab=X}
T {C1 140 fF} 210 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=C2A model=cap_mim_m3_1 W=7.48 L=7.48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l50 sig_type=std_logic lab=R2N2}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l51 sig_type=std_logic lab=SHOUT}
T {C2 in four across R2 pairs} 310 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C2B model=cap_mim_m3_1 W=7.48 L=7.48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l52 sig_type=std_logic lab=R2N4}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l53 sig_type=std_logic lab=R2N2}
T {} 410 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=C2C model=cap_mim_m3_1 W=7.48 L=7.48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l54 sig_type=std_logic lab=R2N6}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l55 sig_type=std_logic lab=R2N4}
T {} 510 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C2D model=cap_mim_m3_1 W=7.48 L=7.48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l56 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l57 sig_type=std_logic lab=R2N6}
T {} 610 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -200 0 0 {name=R2S1 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l58 sig_type=std_logic lab=SHOUT}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l59 sig_type=std_logic lab=R2N1}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {R2 1.44 M in segments} 710 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -200 0 0 {name=R2S2 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l61 sig_type=std_logic lab=R2N1}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l62 sig_type=std_logic lab=R2N2}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -200 0 0 {name=R2S3 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l64 sig_type=std_logic lab=R2N2}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l65 sig_type=std_logic lab=R2N3}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -200 0 0 {name=R2S4 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l67 sig_type=std_logic lab=R2N3}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l68 sig_type=std_logic lab=R2N4}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -200 0 0 {name=R2S5 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l70 sig_type=std_logic lab=R2N4}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l71 sig_type=std_logic lab=R2N5}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -200 0 0 {name=R2S6 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l73 sig_type=std_logic lab=R2N5}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l74 sig_type=std_logic lab=R2N6}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -200 0 0 {name=R2S7 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l76 sig_type=std_logic lab=R2N6}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l77 sig_type=std_logic lab=R2N7}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -200 0 0 {name=R2S8 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l79 sig_type=std_logic lab=R2N7}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l80 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {R2 is split so that its substrate capacitance sits at the inner nodes as on silicon} 700 -100 0 0 0.2 0.2 {}
T {C2 is split across the pairs of R2 segments, so the substrate capacitance of R2 does not bend the response at high frequency} 700 -60 0 0 0.2 0.2 {}
T {Both time constants are set near 35 ns because the finite loop gain of the amplifier and the rise of the extracted core delay the peak to about 45 ns. G = R2/R1 is 5.7, centred in the gain window once the core wiring adds to Cf.} 700 -20 0 0 0.2 0.2 {}
T {BASELINE HOLDER} 1800 -1400 0 0 0.3 0.3 {}
T {A slow transconductor sets VR, the reference of the fast amplifier, so that the mean of SHOUT sits at VBL and the fast amplifier's input offset (about 5 mV sigma) does not reach the threshold. Its own pair and mirror are large, since nothing fast passes them.} 1800 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1200 0 0 {name=MPHT W=0.84 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1170 0 1 {name=l201 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} 1780 -1200 0 1 {name=l202 sig_type=std_logic lab=IBSH}
C {devices/lab_pin.sym} 1820 -1230 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -1200 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {tail 20 to 30 nA, W/L a 24th of the 0.5 uA diode} 1830 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -1200 0 0 {name=RFA L=560 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -1230 0 1 {name=l301 sig_type=std_logic lab=SHOUT}
C {devices/lab_pin.sym} 2100 -1170 0 1 {name=l302 sig_type=std_logic lab=HR1}
C {devices/lab_pin.sym} 2080 -1200 0 1 {name=l303 sig_type=std_logic lab=VSS}
T {RF 0.8 M in two. With CF it is a low-pass of about 1.6 us, as before. SHOUT sees RFA first, whose line impedance near 35 MHz (about 0.4 M, against 0.9 M for the old res_xhigh_po) lifts the shaper's peaking at slow from 0.48 to 0.6 dB.} 2110 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -1200 0 0 {name=RFB L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -1230 0 1 {name=l304 sig_type=std_logic lab=HR1}
C {devices/lab_pin.sym} 2200 -1170 0 1 {name=l305 sig_type=std_logic lab=HS}
C {devices/lab_pin.sym} 2180 -1200 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -1050 0 0 {name=CRA model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -1080 0 1 {name=l307 sig_type=std_logic lab=HR1}
C {devices/lab_pin.sym} 2400 -1020 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {CRA 400 fF with RFA delays the edge of SHOUT on its way to CF by about 200 ns, which the hold needs at slow_cold. Hidden from SHOUT by RFA.} 2410 -1010 0 0 0.2 0.2 {}
T {OVERLOAD HOLD} 2700 -1400 0 0 0.3 0.3 {}
T {A hit that takes OUT far below VBL opens MHS, so VF keeps its value until the channel has recovered and the holder never sees the overload. MHS must open before the edge of SHOUT has passed RF, and closes a few us after OUT rises past VBL. No current flows here at rest.} 2700 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1200 0 0 {name=MHS W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -1230 0 1 {name=l309 sig_type=std_logic lab=HS}
C {devices/lab_pin.sym} 2680 -1200 0 1 {name=l310 sig_type=std_logic lab=HG}
C {devices/lab_pin.sym} 2720 -1170 0 1 {name=l311 sig_type=std_logic lab=VF}
C {devices/lab_pin.sym} 2720 -1200 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {minimum, for the least channel charge on VF} 2730 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -1000 0 0 {name=MHP W=2 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -1030 0 1 {name=l313 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2680 -1000 0 1 {name=l314 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2720 -970 0 1 {name=l315 sig_type=std_logic lab=HK}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=l316 sig_type=std_logic lab=VBL}
T {on only with OUT 0.35 V under VBL, which 20 ke never reaches and 100 ke does. Own well on VBL. Small, since the charge that HK takes comes from VBL.} 2730 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -800 0 0 {name=MHK W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -830 0 1 {name=l317 sig_type=std_logic lab=HK}
C {devices/lab_pin.sym} 2680 -800 0 1 {name=l318 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2720 -770 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -800 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {returns HK to VSS once OUT is back, and is off while OUT is low} 2730 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2950 -1000 0 0 {name=MHN W=4 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2970 -1030 0 1 {name=l321 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 2930 -1000 0 1 {name=l322 sig_type=std_logic lab=HK}
C {devices/lab_pin.sym} 2970 -970 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2970 -1000 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {lvt, 0.6 uA with HK at VBL, so HN must stay a small node} 2980 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -700 0 0 {name=MHF W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -730 0 1 {name=l325 sig_type=std_logic lab=SHOUT}
C {devices/lab_pin.sym} 2480 -700 0 1 {name=l326 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2520 -670 0 1 {name=l327 sig_type=std_logic lab=HF}
C {devices/lab_pin.sym} 2520 -700 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {fast path, on with SHOUT 1 V above OUT, which only an overload gives. Body on VDD, so that it stays off with SHOUT near 1 V at 20 ke.} 2530 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -500 0 0 {name=MHFR W=0.84 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -530 0 1 {name=l329 sig_type=std_logic lab=HF}
C {devices/lab_pin.sym} 2480 -500 0 1 {name=l330 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 2520 -470 0 1 {name=l331 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -500 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {2.5 nA from the holder mirror returns HF to VSS} 2530 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -500 0 0 {name=MHFN W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -530 0 1 {name=l333 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 2680 -500 0 1 {name=l334 sig_type=std_logic lab=HF}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -500 0 1 {name=l336 sig_type=std_logic lab=VSS}
T {pulls HN down with HF near SHOUT} 2730 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -1300 0 0 {name=MHR W=0.42 L=16 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -1330 0 1 {name=l337 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2930 -1300 0 1 {name=l338 sig_type=std_logic lab=IBSH}
C {devices/lab_pin.sym} 2970 -1270 0 1 {name=l339 sig_type=std_logic lab=HR}
C {devices/lab_pin.sym} 2970 -1300 0 1 {name=l340 sig_type=std_logic lab=VDD}
T {weak pull-up of HN} 2980 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -1150 0 0 {name=MHRC W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -1180 0 1 {name=l341 sig_type=std_logic lab=HR}
C {devices/lab_pin.sym} 2930 -1150 0 1 {name=l342 sig_type=std_logic lab=IBSH}
C {devices/lab_pin.sym} 2970 -1120 0 1 {name=l343 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 2970 -1150 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {short cascode, so that the channel of MHR does not load HN} 2980 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -700 0 0 {name=MHIP W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -730 0 1 {name=l345 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2930 -700 0 1 {name=l346 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 2970 -670 0 1 {name=l347 sig_type=std_logic lab=HX}
C {devices/lab_pin.sym} 2970 -700 0 1 {name=l348 sig_type=std_logic lab=VDD}
T {inverter} 2980 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -550 0 0 {name=MHIN W=0.42 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 -580 0 1 {name=l349 sig_type=std_logic lab=HX}
C {devices/lab_pin.sym} 2930 -550 0 1 {name=l350 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 2970 -520 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2970 -550 0 1 {name=l352 sig_type=std_logic lab=VSS}
T {long, so that the inverter trips early as HN falls} 2980 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 -700 0 0 {name=MHG W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3170 -730 0 1 {name=l353 sig_type=std_logic lab=HG}
C {devices/lab_pin.sym} 3130 -700 0 1 {name=l354 sig_type=std_logic lab=HX}
C {devices/lab_pin.sym} 3170 -670 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3170 -700 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {empties CHD in about 1 ns} 3180 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3350 -1100 0 0 {name=MHU W=0.42 L=12 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 -1130 0 1 {name=l357 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3330 -1100 0 1 {name=l358 sig_type=std_logic lab=IBSH}
C {devices/lab_pin.sym} 3370 -1070 0 1 {name=l359 sig_type=std_logic lab=HG}
C {devices/lab_pin.sym} 3370 -1100 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {about 50 nA} 3380 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 -1000 0 0 {name=CHD model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3550 -1030 0 1 {name=l361 sig_type=std_logic lab=HG}
C {devices/lab_pin.sym} 3550 -970 0 1 {name=l362 sig_type=std_logic lab=VDD}
T {CHD 130 fF with MHU sets the release delay. It returns to VDD, so that HG follows the supply. Returned to VSS it cost 3 to 4 dB of supply rejection at 1 MHz.} 3560 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -1200 0 0 {name=CF model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1230 0 1 {name=l208 sig_type=std_logic lab=VF}
C {devices/lab_pin.sym} 2300 -1170 0 1 {name=l209 sig_type=std_logic lab=VSS}
T {CF 2 pF, so that the channel charge of MHS moves VF by well under 1 mV} 2310 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -900 0 0 {name=MPHA W=20 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l210 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 1780 -900 0 1 {name=l211 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l212 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l213 sig_type=std_logic lab=HT}
T {lvt for headroom at VBL, 400 um2 each: 0.8 mV sigma} 1830 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -900 0 0 {name=MPHB W=20 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=l214 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1980 -900 0 1 {name=l215 sig_type=std_logic lab=VF}
C {devices/lab_pin.sym} 2020 -930 0 1 {name=l216 sig_type=std_logic lab=HT}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l217 sig_type=std_logic lab=HT}
T {copy of MPHA} 2030 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=MNHA W=4 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l218 sig_type=std_logic lab=NHA}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l219 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l221 sig_type=std_logic lab=VSS}
T {mirror diode, 80 um2: 0.5 mV at the input} 1830 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -600 0 0 {name=MNHB W=4 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l222 sig_type=std_logic lab=NHB}
C {devices/lab_pin.sym} 1980 -600 0 1 {name=l223 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l225 sig_type=std_logic lab=VSS}
T {mirror} 2030 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -700 0 0 {name=CH model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -730 0 1 {name=l226 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2300 -670 0 1 {name=l227 sig_type=std_logic lab=VSS}
T {CH 2 pF integrates the error into VR. The loop crosses near 25 kHz.} 2310 -660 0 0 0.2 0.2 {}

T {HOLDER MIRROR CASCODES} 1800 -2500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -2400 0 0 {name=MNCA W=8 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -2430 0 1 {name=lMNCA1 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 1780 -2400 0 1 {name=lMNCA2 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 1820 -2370 0 1 {name=lMNCA3 sig_type=std_logic lab=NHA}
C {devices/lab_pin.sym} 1820 -2400 0 1 {name=lMNCA4 sig_type=std_logic lab=VSS}
T {self-cascode over MNHA, gate on HD. VR sits up to 0.11 V from HD over the corners, and with the plain mirror that tilt alone put SHOUT 0.97 mV above VBL at fast and 0.31 mV below at slow; with these, 0.47 and 0.13 mV.} 1830 -2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -2400 0 0 {name=MNCB W=8 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -2430 0 1 {name=lMNCB1 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1980 -2400 0 1 {name=lMNCB2 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 2020 -2370 0 1 {name=lMNCB3 sig_type=std_logic lab=NHB}
C {devices/lab_pin.sym} 2020 -2400 0 1 {name=lMNCB4 sig_type=std_logic lab=VSS}
T {copy of MNCA over MNHB} 2030 -2360 0 0 0.2 0.2 {}