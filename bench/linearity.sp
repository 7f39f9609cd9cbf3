Shaper peak against charge, 1 to 20 ke, one hit every 3 us

.include idle.spice

* HITS
.param unit={1.602176634e-19/1n}
ihit1 vss in pulse(0 {1000*unit} 1u 100p 100p 0.9n 1)
ihit2 vss in pulse(0 {2000*unit} 4u 100p 100p 0.9n 1)
ihit3 vss in pulse(0 {4000*unit} 7u 100p 100p 0.9n 1)
ihit4 vss in pulse(0 {7000*unit} 10u 100p 100p 0.9n 1)
ihit5 vss in pulse(0 {10000*unit} 13u 100p 100p 0.9n 1)
ihit6 vss in pulse(0 {14000*unit} 16u 100p 100p 0.9n 1)
ihit7 vss in pulse(0 {20000*unit} 19u 100p 100p 0.9n 1)

.control
* THRESHOLD
op
let vth_level = v(vbl) + threshold
alter vthreshold dc = $&vth_level

save v(shout)
* Steps of up to 1 ns. Against 0.5 ns steps the peak nonlinearity at fast moves by 0.02% and the CPU time halves.
tran 1n 20u
let charges = vector(7)
let charges[0] = 1000
let charges[1] = 2000
let charges[2] = 4000
let charges[3] = 7000
let charges[4] = 10000
let charges[5] = 14000
let charges[6] = 20000
let index = 0
repeat 7
  let start = 1u + 3u * index
  let before = start - 100n
  let after = start + 500n
  meas tran base avg v(shout) from=$&before to=$&start
  meas tran top max v(shout) from=$&start to=$&after
  let height = top - base
  let charge = charges[index]
  if index = 0
    echo "$&charge $&height" > peaks.dat
  else
    echo "$&charge $&height" >> peaks.dat
  end
  let index = index + 1
end
.endc
.end
