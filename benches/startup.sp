GUIDOR start-up from a VDD ramp
.include startup_common.sp

* ramp VDD over 10 us with EN tied to it
Vramp ramp 0 dc 1 pwl(0 0 10u 1)
Bsupply supply 0 V = {vdd}*V(ramp)
Ben en_drv 0 V = V(vdd)

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vm_vdd) i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

* take the expected final values from the enabled DC solution
op
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata startup_final.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* run the ramp and 30 us after it, with steps of at most 50 ns where nothing moves
tran 10n 40u 0 50n
let vdd = v(vdd)
let i_vdd = i(vm_vdd)
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata startup_event.dat vdd i_vdd i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5
.endc
.end
