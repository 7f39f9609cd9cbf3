Frontend with its real loads: charge gain, rise and return at OUT, the shaper driven from it, and the return after code 63

.include ../fixture.spice

* BLOCKS
* The shaper itself loads OUT, the idle injection DAC loads IN, and the discriminator, held in reset with its
* clock low, loads SHOUT.
xbias iref ibcsa ibk ibsh ibd ibdac vfb vbl vdd vss bias
xfront in out vfb vdd vss ibcsa ibk frontend
xshaper out shout vbl vdd vss ibsh shaper
xdisc shout vth low hit vdd vss ibd discriminator
xdac vdac code5 code4 code3 code2 code1 code0 inj dac_on in vdd vss ibdac injection_dac

* WIRE LOADS
cw_in in vss 2f
cw_out out vss 5f
cw_shout shout vss 10f
cw_vfb vfb vss 10f
cw_vbl vbl vss 20f
cw_hit hit vss 3f
cw_clkc low vss 5f
cw_ibcsa ibcsa vss 10f
cw_ibk ibk vss 10f
cw_ibsh ibsh vss 10f
cw_ibd ibd vss 10f
cw_ibdac ibdac vss 10f

* HITS
.param unit={1.602176634e-19/1n}
ihit_small vss in pulse(0 {1000*unit} 0.5u 100p 100p 0.9n 1)
ihit_large vss in pulse(0 {20000*unit} 2u 100p 100p 0.9n 1)

* INJECTION AT CODE 63
* As the sequencer drives it: DAC_ON and the code 1 us ahead of INJ, which stays high for 250 ns.
vlow low 0 0
vdac_src vdac_ref 0 {vdac}
rdac vdac_ref vdac 10
vcode code_src 0 pwl(0 0 4u 0 4.0001u {vdd})
vinj inj_src 0 pwl(0 0 5u 0 5.0001u {vdd} 5.25u {vdd} 5.2501u 0)
rcode5 code_src code5 50
rcode4 code_src code4 50
rcode3 code_src code3 50
rcode2 code_src code2 50
rcode1 code_src code1 50
rcode0 code_src code0 50
rdac_on code_src dac_on 50
rinj inj_src inj 50
vth_src vth_level 0 {0.45+0.13}
rth vth_level vth 1k

.nodeset v(in)=0.62 v(out)=0.8 v(xfront.xkrum_c)=0.475 v(hit)=0 v(xdisc.hitb)=1.8
+ v(xshaper.vr)=0.46 v(xshaper.vf)=0.46
+ v(xshaper.hs)=0.46 v(xshaper.hk)=0 v(xshaper.hf)=0 v(xshaper.hn)=1.6 v(xshaper.hr)=1.6 v(xshaper.hx)=0 v(xshaper.hg)=1.6

.control
set wr_singlescale
save v(in) v(out) v(shout) v(vbl)
tran 0.1n 9u 0 0.5n
wrdata frontend.dat v(out) v(shout) v(vbl) v(in)
.endc
.end
