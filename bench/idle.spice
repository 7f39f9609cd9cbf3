* Channel with a static comparator clock and the injection DAC idle

.include fixture.spice
.include ../spice/channel.spice

xchannel in out shout hit vth vbl clkc iref vdac code5 code4 code3 code2 code1 code0 inj dac_on vdd vss channel

* TEST INPUTS
* CLK held low keeps the comparator in reset, as a load on SHOUT.
vlow low 0 0
rclk low clkc 50
rcode5 low code5 50
rcode4 low code4 50
rcode3 low code3 50
rcode2 low code2 50
rcode1 low code1 50
rcode0 low code0 50
rinj low inj 50
rdac_on low dac_on 50
vdac vdac_src 0 {vdac}
rdac vdac_src vdac 10
* THRESHOLD
* A static level, as a tester sets it. Each bench moves it to VBL + threshold from a first operating point.
.param threshold=0.1325
.csparam threshold={threshold}
vthreshold vth_src 0 dc {0.45+threshold}
rthreshold vth_src vth 1k

* START POINT
* The SR latch of the discriminator has a metastable solution with CLK low, so HIT is set low. The baseline
* holder's integrator is started near VBL, where a second operating point with VR at a rail is far away.
* The overload hold is started released, with HG near the supply, so that no run starts with VF left floating.
.nodeset v(in)=0.62 v(out)=0.8 v(xchannel.xfront.xkrum_c)=0.475 v(hit)=0 v(xchannel.xdisc.hitb)=1.8
+ v(xchannel.xshaper.vr)=0.46 v(xchannel.xshaper.vf)=0.46
+ v(xchannel.xshaper.hs)=0.46 v(xchannel.xshaper.hk)=0 v(xchannel.xshaper.hf)=0 v(xchannel.xshaper.hn)=1.6 v(xchannel.xshaper.hr)=1.6
+ v(xchannel.xshaper.hx)=0 v(xchannel.xshaper.hg)=1.6
