* Readout channel with its test sequencer co-simulated in Icarus

.include channel.spice

.subckt channel_cosim IN OUT SHOUT HIT VTH VBL IREF VDAC CLK RST_N START MODE
+ CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 NPULSE2 NPULSE1 NPULSE0
+ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ RESULT5 RESULT4 RESULT3 RESULT2 RESULT1 RESULT0 NOHIT DONE BUSY VDD VSS

* ANALOG
xchannel IN OUT SHOUT HIT VTH VBL clkc IREF VDAC code5 code4 code3 code2 code1 code0 inj dac_on VDD VSS channel

* CLOCK GATES
* OR gates park a stopped clock high. START changes while CLK is low, and busy and strobe are launched by a
* rising edge and settle while CLK is high, so neither gate can cut a pulse short. A latch-based gate would also
* toggle its own latch clock on every edge of CLK, which cost about 7 uW at 100 MHz.
* The sequencer clock runs from START until the sequence has ended and START is low again.
xseq_stop START busy_a VSS VSS VDD VDD seq_stop sky130_fd_sc_hd__nor2_1
xseq_gate seq_stop CLK VSS VSS VDD VDD seq_clk sky130_fd_sc_hd__or2_1
* The comparator runs freely in acquisition and only inside the strobe window in test mode. Parked in its
* evaluation phase, it holds its last decision.
xcmp_stop strobe_a busy_a VSS VSS VDD VDD cmp_stop sky130_fd_sc_hd__nor2b_1
xcmp_gate cmp_stop CLK VSS VSS VDD VDD clkc sky130_fd_sc_hd__or2_1

* DRIVERS INTO THE DAC
xbuf_code5 code5_a VSS VSS VDD VDD code5 sky130_fd_sc_hd__buf_1
xbuf_code4 code4_a VSS VSS VDD VDD code4 sky130_fd_sc_hd__buf_1
xbuf_code3 code3_a VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_1
xbuf_code2 code2_a VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_1
xbuf_code1 code1_a VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_1
xbuf_code0 code0_a VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_1
xbuf_inj inj_a VSS VSS VDD VDD inj sky130_fd_sc_hd__buf_1
xbuf_dac_on dac_on_a VSS VSS VDD VDD dac_on sky130_fd_sc_hd__buf_1

* HIT RECEIVER
xbuf_hit HIT VSS VSS VDD VDD hit_buffered sky130_fd_sc_hd__buf_1

* BRIDGES
* Every delay and edge is set here, because XSPICE's defaults add 1 ns to each. The input bridge has one
* threshold, because a level between two thresholds reaches Icarus as x, and 0 to x to 1 is two clock edges.
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_sequencer.vvp"]

ain [seq_clk RST_N START MODE CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 NPULSE2 NPULSE1 NPULSE0 hit_buffered]
+ [d_clk d_rst_n d_start d_mode d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_np2 d_np1 d_np0 d_hit] seq_in
aseq [d_clk d_rst_n d_start d_mode d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_np2 d_np1 d_np0 d_hit]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_inj d_dac_on d_strobe d_busy
+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_result5 d_result4 d_result3 d_result2 d_result1 d_result0 d_nohit d_done] sequencer
aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_inj d_dac_on d_strobe d_busy
+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_result5 d_result4 d_result3 d_result2 d_result1 d_result0 d_nohit d_done d_busy]
+ [code5_a code4_a code3_a code2_a code1_a code0_a inj_a dac_on_a strobe_a busy_a
+ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ RESULT5 RESULT4 RESULT3 RESULT2 RESULT1 RESULT0 NOHIT DONE BUSY] seq_out

.ends channel_cosim
