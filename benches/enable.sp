GUIDOR power-down and restart by EN
.include startup_common.sp

* hold VDD, take EN low at 2 us and high again at 12 us
Vsupply supply 0 {vdd}
Vencycle encycle 0 dc 1 pwl(0 1 2u 1 2.01u 0 12u 0 12.01u 1)
Ben en_drv 0 V = V(vdd)*V(encycle)

.control
set wr_singlescale
set wr_vecnames
save v(en) i(vm_vdd) i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

* take the expected final values from the enabled DC solution
op
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata enable_final.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* run the EN cycle and 21 us after EN returns, with steps of at most 50 ns where nothing moves
tran 10n 33u 0 50n
let en = v(en)
let i_vdd = i(vm_vdd)
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata enable_event.dat en i_vdd i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5
.endc
.end
