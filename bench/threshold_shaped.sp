Threshold that shaped pulses meet, with the comparator clocked at 100 MHz, in electrons at the corner's gain

.include fixture.spice
.include ../spice/channel.spice

xchannel in out shout hit vth vbl clkc iref vdac code5 code4 code3 code2 code1 code0 inj dac_on vdd vss channel

.param charge=1000 low_end=0.7 high_end=1.3
.csparam charge={charge}
.csparam low_end={low_end}
.csparam high_end={high_end}

* Gear integration with a tight truncation tolerance, as in the discriminator bench, because a marginal pulse
* leaves the latch a few mV at the peak and trapezoidal ringing decides it at random.
.options method=gear trtol=1

* TEST INPUTS
vlow low 0 0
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

* CLOCK
* The comparator's clock gate of channel_cosim, held open, drives CLKC from the channel's VDD, so the comparator
* sees the edges that it sees in the channel. The clock is low at the operating point.
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50
xclock vss clk vss vss vdd vdd clkc sky130_fd_sc_hd__or2_1

* THRESHOLD
vthreshold vth_src 0 dc {0.45 + 0.13}
rthreshold vth_src vth 1k

* HIT
* The charge lands 1.2 ns after a rising clock edge, as an injection does after the sequencer's edge.
ihit vss in dc 0 pulse(0 {charge*1.602176634e-19/1n} 33.25n 100p 100p 0.9n 1)

* START POINT
.nodeset v(in)=0.62 v(out)=0.8 v(xchannel.xfront.xkrum_c)=0.475 v(hit)=0 v(xchannel.xdisc.hitb)=1.8
+ v(xchannel.xshaper.vr)=0.46 v(xchannel.xshaper.vf)=0.46

.control
* Vectors belong to the plot of their analysis, so what crosses from one run to the next is kept in variables.
let electron = 1.602176634e-19

* GAIN AT THIS CHARGE
* CLK is held low for this run, so the peak carries no kickback ripple. VTH sits far above the pulse.
alter @vclk[pulse] = [ 0 0 2n 100p 100p 4.9n 10n ]
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"
let far = v(vbl) + 0.6
save v(shout) v(hit) v(vbl)
alter vthreshold dc = $&far
tran 0.2n 130n 0 0.5n
meas tran base avg v(shout) from=10n to=33n
meas tran top max v(shout) from=33n to=130n
* VBL is read in this run, as a tester reads the pin while the channel runs. At typical the first operating
* point of this deck puts VBL 0.9 mV below where every later one puts it, with tighter tolerances too; with
* gmin at 1e-15 S both agree within 10 uV. The solver's junction conductance at PG, the bias filter's node
* behind tens of Mohm, decides it, so VBL is taken from the run whose state the search repeats.
meas tran vbl_run avg v(vbl) from=10n to=33n
set vbl_level = "$&vbl_run"
let height = top - base
let gain_mv_per_ke = height / charge * 1e6
let level_mv = height * 1000
print gain_mv_per_ke level_mv

* SET THRESHOLD
* VTH is set from VBL's own operating point, as a tester sets a static level, at the height that the pulse
* of the set charge has at this corner.
let vth_level = $vbl_level + height
alter vthreshold dc = $&vth_level
alter @vclk[pulse] = [ 0 $vdd_level 2n 100p 100p 4.9n 10n ]

* SEARCH
* Bisection on the charge between low_end and high_end times the set charge, seven steps. A hit is HIT above
* half the supply from the charge to 130 ns, past the peak at every corner. The figures are printed only when
* the search both hit and missed, because a threshold outside the range would end at one of its ends.
set below = "$&low_end"
set above = "$&high_end"
set hits = 0
set misses = 0
repeat 7
  let middle = ($below + $above) / 2
  set middle = "$&middle"
  let amplitude = charge * middle * electron / 1n
  alter @ihit[pulse] = [ 0 $&amplitude 33.25n 100p 100p 0.9n 1 ]
  tran 0.2n 130n 0 0.5n
  meas tran hit_top max v(hit) from=33n to=130n
  if hit_top gt 0.5 * $vdd_level
    set above = "$middle"
    let hits = $hits + 1
    set hits = "$&hits"
  else
    set below = "$middle"
    let misses = $misses + 1
    set misses = "$&misses"
  end
end
let bracketed = ($hits gt 0) & ($misses gt 0)
print bracketed

if bracketed
  let threshold_e = charge * ($below + $above) / 2
  let error_e = threshold_e - charge
  let error_pct = 100 * error_e / charge
  print threshold_e error_e error_pct
end
.endc
.end
