Acquisition power of the channel with its sequencer, comparator clocked at 100 MHz

.include fixture.spice
.include ../spice/channel_cosim.spice

xchannel in out shout hit vth vbl iref vdac clk rst_n low low
+ low low low low low low low low low
+ count7 count6 count5 count4 count3 count2 count1 count0
+ result5 result4 result3 result2 result1 result0 nohit done busy vdd vss channel_cosim

* TEST INPUTS
vlow low 0 0
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rst_src rst_n 50
vdac vdac_src 0 {vdac}
rdac vdac_src vdac 10
bthreshold vth_src 0 v=v(vbl)+0.1325
rthreshold vth_src vth 1k

.nodeset v(in)=0.62 v(out)=0.8 v(xchannel.xchannel.xkrum.c)=0.475

.control
save i(vsupply) i(vdac) v(vdd)
tran 1n 2u
meas tran supply_ua avg i(vsupply) from=1u to=2u
meas tran dac_ua avg i(vdac) from=1u to=2u
meas tran supply_v avg v(vdd) from=1u to=2u
let power_uw = (-supply_ua * supply_v - dac_ua * 1.0) * 1e6
let supply_ua = -supply_ua * 1e6
print power_uw supply_ua
.endc
.end
