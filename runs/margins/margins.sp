Saturation margins of the core and the shaper at the operating point, on the schematic

.include ../../bench/idle.spice

* This bench runs with every cell as a schematic, where node C has its schematic name.
.nodeset v(xchannel.xfront.xkrum.c)=0.475

.control
op

* CORE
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
* SHAPER
* The amplifier's tail and its cascode, the input pair, the mirror's output side, the output stage's pull-up,
* its cascode and pull-down, and the baseline holder's tail, pair and mirror output with its cascode. MNHB is
* the lower device of a self-cascode, whose drain sits a few tens of mV over its saturation voltage by design.
let margin_s_mpt_mv = (abs(@m.xchannel.xshaper.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xshaper.xmpt.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin_s_mot_mv = (abs(@m.xchannel.xshaper.xmot.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xshaper.xmot.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_s_mpia_mv = (abs(@m.xchannel.xshaper.xmpia.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xshaper.xmpia.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_s_mpib_mv = (abs(@m.xchannel.xshaper.xmpib.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xshaper.xmpib.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_s_mnmb_mv = (abs(@m.xchannel.xshaper.xmnmb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xchannel.xshaper.xmnmb.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_s_mpl_mv = (abs(@m.xchannel.xshaper.xmpl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xshaper.xmpl.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin_s_moc_mv = (abs(@m.xchannel.xshaper.xmoc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xshaper.xmoc.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_s_mno_mv = (abs(@m.xchannel.xshaper.xmno.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xshaper.xmno.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_s_mpht_mv = (abs(@m.xchannel.xshaper.xmpht.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xshaper.xmpht.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin_s_mpha_mv = (abs(@m.xchannel.xshaper.xmpha.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xshaper.xmpha.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_s_mphb_mv = (abs(@m.xchannel.xshaper.xmphb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xshaper.xmphb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_s_mnhb_mv = (abs(@m.xchannel.xshaper.xmnhb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xshaper.xmnhb.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_s_mncb_mv = (abs(@m.xchannel.xshaper.xmncb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xshaper.xmncb.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
print margin_s_mpt_mv margin_s_mot_mv margin_s_mpia_mv margin_s_mpib_mv margin_s_mnmb_mv margin_s_mpl_mv margin_s_moc_mv margin_s_mno_mv margin_s_mpht_mv margin_s_mpha_mv margin_s_mphb_mv margin_s_mnhb_mv margin_s_mncb_mv
.endc
.end
