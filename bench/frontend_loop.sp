Closed-loop peaking of the drawn core, biased as the bias block biases it and loaded by the shaper's input

.param cdet=30f ileak=1n

* SUPPLY
vsupply vdd_src 0 dc {vdd}
rsupply vdd_src vdd 1
vground vss 0 0

* CORE
xfront in out vfb vdd vss ibcsa ibk frontend

* BIAS
* The bias block sinks 0.5 uA from IBCSA through five long NMOS units and 40 nA from IBK through two stacks of five.
ibcsa ibcsa vss 0.5u
ribcsa ibcsa vss 100meg
cibcsa ibcsa vss 10f
ibk ibk vss 40n
ribk ibk vss 1g
cibk ibk vss 10f
* VFB comes from the reference string through about 300 kohm, decoupled by about 3.4 pF to VSS.
vfb_src vfb_ref 0 0.8
xrfb vfb vfb_ref vss sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1
xcfb0 vss vfb vss vss sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xcfb1 vss vfb vss vss sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xcfb2 vss vfb vss vss sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xcfb3 vss vfb vss vss sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* SHAPER INPUT
* R1 in two halves and C1 into the shaper's virtual ground, which its feedback holds at VBL.
xr1a x1 out vss sky130_fd_pr__res_high_po_0p35 L=126 mult=1 m=1
xr1b x x1 vss sky130_fd_pr__res_high_po_0p35 L=126 mult=1 m=1
xc1 vg x sky130_fd_pr__cap_mim_m3_1 W=8.22 L=8.22 MF=1 m=1
vvbl vg 0 0.45

* DETECTOR
cdet in vss {max(cdet, 1e-18)}
ileak vss in dc {ileak}
iprobe vss in dc 0 ac 1

.nodeset v(in)=0.62 v(out)=0.8 v(xfront.xkrum.c)=0.475

.control
op
let out_op = v(out)
let in_op = v(in)
let c_op = v(xfront.xkrum.c)
echo "operating point: OUT $&out_op V, IN $&in_op V, C $&c_op V"
save v(out)
ac dec 40 100k 1g
* A charge amplifier's transimpedance times frequency is flat between the return and the loop's bandwidth.
let flat = mag(v(out)) * frequency
let flat_ref = -1
let flat_top = -1
meas ac flat_ref find flat at=3.5meg
meas ac flat_top max flat from=100k to=1g
if flat_ref > 0
  let peaking_db = 20 * log10(flat_top / flat_ref)
  print peaking_db
else
  echo "frontend_loop: the reference point was not measured"
end
.endc
.end
