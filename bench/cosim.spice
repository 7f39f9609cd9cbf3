* Channel with its sequencer: clock, reset, DAC top and threshold around the fixture

.include fixture.spice
.include ../spice/channel_cosim.spice

.param threshold=0.1325

* SOLVER
* KLU runs these decks about 1.3 times faster than the default sparse solver. It stays out of the DC decks,
* whose operating points after an alter failed source stepping under it in a few mismatch samples.
.options klu

* TEST INPUTS
* Inputs change while CLK is low, as START must for the sequencer's clock gate to pass whole pulses.
vlow low 0 0
vhigh high 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rst_src rst_n 50
vdac vdac_src 0 {vdac}
rdac vdac_src vdac 10
* THRESHOLD
* A static level, as a tester sets it: VBL's operating point, held on a 1 kF bench capacitor behind 1 Mohm, plus
* the threshold. A first .op and alter cannot be used here, because the co-simulated sequencer comes up with
* no ports in a second analysis.
rhold vbl vbl_hold 1meg
chold vbl_hold 0 1k
bthreshold vth_src 0 v=v(vbl_hold)+threshold
rthreshold vth_src vth 1k

.nodeset v(in)=0.62 v(out)=0.8 v(xchannel.xchannel.xfront.xkrum_c)=0.475
+ v(xchannel.xchannel.xshaper.vr)=0.46 v(xchannel.xchannel.xshaper.vf)=0.46
+ v(xchannel.xchannel.xshaper.hs)=0.46 v(xchannel.xchannel.xshaper.hk)=0 v(xchannel.xchannel.xshaper.hf)=0 v(xchannel.xchannel.xshaper.hn)=1.6
+ v(xchannel.xchannel.xshaper.hr)=1.6 v(xchannel.xchannel.xshaper.hx)=0 v(xchannel.xchannel.xshaper.hg)=1.6
