GUIDOR restart after the reference is interrupted
.include startup_common.sp

Vsupply supply 0 {vdd}
Ben en_drv 0 V = V(vdd)

* Take the bench's 20 uA back out of the reference node from 2 us to 12 us, which leaves the pin
* with no current while the cancel is on.
Vgap gap 0 dc 0 pwl(0 0 2u 0 2.01u 1 12u 1 12.01u 0)
Bref_cancel xfix.ref_net 0 I = 20u*V(gap)

.control
set wr_singlescale
set wr_vecnames
save i(v.xfix.vm_iref) i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

* take the expected final values from the enabled DC solution
op
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata reference_gap_final.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* run the interruption and 21 us after the reference returns, with steps of at most 50 ns where nothing moves
tran 10n 33u 0 50n
let i_iref = i(v.xfix.vm_iref)
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata reference_gap_event.dat i_iref i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5
.endc
.end
