Saturation margins of the core and the shaper at the operating point, on the schematic

.include ../../bench/idle.spice

* This bench runs with every cell as a schematic, where node C has its schematic name.
.nodeset v(xchannel.xfront.xkrum.c)=0.475

.control
op

* CORE AND SHAPER
* Each device that must stay saturated, with the margin of its drain-source voltage over its saturation
* voltage. Switches, diodes and decoupling devices are left out.
let margin_m1_mv = (abs(@m.xchannel.xfront.xcsa.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xfront.xcsa.xm1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_m2_mv = (abs(@m.xchannel.xfront.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xfront.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_m3_mv = (abs(@m.xchannel.xfront.xcsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xfront.xcsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_m4_mv = (abs(@m.xchannel.xfront.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xfront.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_mka_mv = (abs(@m.xchannel.xfront.xkrum.xmka.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xfront.xkrum.xmka.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_mkb_mv = (abs(@m.xchannel.xfront.xkrum.xmkb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xfront.xkrum.xmkb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_mkc_mv = (abs(@m.xchannel.xfront.xkrum.xmkc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xfront.xkrum.xmkc.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_mp1_mv = (abs(@m.xchannel.xfront.xkrum.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xfront.xkrum.xmp1.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin_mp2_mv = (abs(@m.xchannel.xfront.xkrum.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xfront.xkrum.xmp2.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin_mp5_mv = (abs(@m.xchannel.xfront.xkrum.xmp5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xfront.xkrum.xmp5.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_mn1_mv = (abs(@m.xchannel.xfront.xkrum.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xfront.xkrum.xmn1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
print margin_m1_mv margin_m2_mv margin_m3_mv margin_m4_mv margin_mka_mv margin_mkb_mv margin_mkc_mv margin_mp1_mv margin_mp2_mv margin_mp5_mv margin_mn1_mv
.endc
.end
