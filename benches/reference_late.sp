GUIDOR start-up with the reference arriving late
.include startup_common.sp

* ramp VDD over 10 us with EN tied to it
Vramp ramp 0 dc 1 pwl(0 0 10u 1)
Bsupply supply 0 V = {vdd}*V(ramp)
Ben en_drv 0 V = V(vdd)

* Take the bench's 20 uA back out of the reference node until 20 us, 10 us after VDD is up, which leaves the pin with no
* current while the cancel is on.
Vlate late 0 dc 0 pwl(0 1 20u 1 20.01u 0)
Bref_cancel xfix.ref_net 0 I = 20u*V(late)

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
wrdata reference_late_final.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* run the ramp and 21 us after the reference arrives, with steps of at most 50 ns where nothing moves
tran 10n 41u 0 50n
let i_iref = i(v.xfix.vm_iref)
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata reference_late_event.dat i_iref i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5
.endc
.end
