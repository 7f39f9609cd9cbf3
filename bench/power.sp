Acquisition power of the channel with its sequencer, comparator clocked at 100 MHz

.include cosim.spice

* CLOCK
* The clock reaches the channel through a kit clock buffer on VDD, as a clock tree would drive it, so the
* charge of every clock pin is drawn from the metered supply.
xclock_buffer clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__clkbuf_1

xchannel in out shout hit vth vbl iref vdac clk_buffered rst_n low low
+ low low low low low low low low low
+ count7 count6 count5 count4 count3 count2 count1 count0
+ result5 result4 result3 result2 result1 result0 nohit done busy vdd vss channel_cosim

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
