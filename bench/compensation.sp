Leakage compensation loop, leakage step from 1 to 3 nA

.include idle.spice

istep vss in pwl(0 0 30u 0 30.1u 2n)

.control
set wr_singlescale
save v(out) v(xchannel.xkrum.c) @m.xchannel.xkrum.xmkc.msky130_fd_pr__nfet_01v8[id]
tran 20n 200u
let mkc = abs(@m.xchannel.xkrum.xmkc.msky130_fd_pr__nfet_01v8[id])
wrdata compensation.dat mkc v(out) v(xchannel.xkrum.c)
.endc
.end
