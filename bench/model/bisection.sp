Bisection on transistors: the whole channel with its sequencer in bisect mode, one pulse a step

.include ../cosim.spice

xchannel in out shout hit vth vbl iref vdac clk rst_n start high
+ low low low low low low low low low
+ count7 count6 count5 count4 count3 count2 count1 count0
+ result5 result4 result3 result2 result1 result0 nohit done busy vdd vss channel_cosim

* START
* Raised while CLK is low, after the reset, and held until the end so that the sequencer stays in HOLD.
vstart start_src 0 pwl(0 0 0.207u 0 0.2071u {vdd})
rstart start_src start 50

.csparam done_level={0.8*vdd}

.control
set wr_singlescale
save v(busy) v(done) v(nohit) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
* Six steps of 3.3 us, seven when the bisection tries code 0. The run stops once DONE is high. ngspice has
* been seen to report this stop as "Too many iterations without convergence".
stop when v(done) > $&done_level
tran 1n 23.8u
wrdata bisection.dat v(busy) v(done) v(nohit) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
.endc
.end
