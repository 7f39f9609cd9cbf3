Acquisition power by block, comparator clocked at 100 MHz, sequencer clock gated

.include build/variants/cosim_metered.spice

* CLOCK
* Through a kit clock buffer on VDD, as in the power bench, so that the charge of every clock pin is counted.
xclock_buffer clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_1

xchannel in out shout hit vth vbl iref vdac clk_buffered rst_n low low
+ low low low low low low low low low
+ count7 count6 count5 count4 count3 count2 count1 count0
+ result5 result4 result3 result2 result1 result0 nohit done busy vdd vss channel_cosim

.control
save i(vsupply) i(vdac) v(vdd) i(v.xchannel.xchannel.vmeter_bias) i(v.xchannel.xchannel.vmeter_front)
+ i(v.xchannel.xchannel.vmeter_shaper) i(v.xchannel.xchannel.vmeter_disc) i(v.xchannel.xchannel.vmeter_dac)
tran 1n 2u
meas tran supply_a avg i(vsupply) from=1u to=2u
meas tran reference_a avg i(vdac) from=1u to=2u
meas tran supply_v avg v(vdd) from=1u to=2u
meas tran bias_a avg i(v.xchannel.xchannel.vmeter_bias) from=1u to=2u
meas tran front_a avg i(v.xchannel.xchannel.vmeter_front) from=1u to=2u
meas tran shaper_a avg i(v.xchannel.xchannel.vmeter_shaper) from=1u to=2u
meas tran disc_a avg i(v.xchannel.xchannel.vmeter_disc) from=1u to=2u
meas tran dac_a avg i(v.xchannel.xchannel.vmeter_dac) from=1u to=2u
let total_uw = (-supply_a * supply_v - reference_a * 1.0) * 1e6
let bias_uw = bias_a * supply_v * 1e6
let frontend_uw = front_a * supply_v * 1e6
let shaper_uw = shaper_a * supply_v * 1e6
let discriminator_uw = disc_a * supply_v * 1e6
let dac_uw = (dac_a * supply_v - reference_a * 1.0) * 1e6
* The clock buffer, the clock gates, the bridges' buffers and the HIT receiver are what is left on VDD.
let logic_uw = total_uw - bias_uw - frontend_uw - shaper_uw - discriminator_uw - dac_uw
print total_uw bias_uw frontend_uw shaper_uw discriminator_uw dac_uw logic_uw
.endc
.end
