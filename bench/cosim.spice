* Channel with its sequencer: clock, reset, DAC top and threshold around the fixture

.include fixture.spice
.include ../spice/channel_cosim.spice

.param threshold=0.1325

* TEST INPUTS
* Inputs change while CLK is low, because the clock gates latch their enables then.
vlow low 0 0
vhigh high 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rst_src rst_n 50
vdac vdac_src 0 {vdac}
rdac vdac_src vdac 10
* VTH follows the VBL pin, as the tester sets it.
bthreshold vth_src 0 v=v(vbl)+threshold
rthreshold vth_src vth 1k

.nodeset v(in)=0.62 v(out)=0.8 v(xchannel.xchannel.xkrum.c)=0.475
