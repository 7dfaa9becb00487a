GUIDOR other outputs while ISNK20's load switch opens for 5 us
.include step_common.sp

* open the switch from 2 us to 7 us with the bench voltages at the window's low end
Vswitch switch 0 dc 1 pwl(0 1 2u 1 2.01u 0 7u 0 7.01u 1)
Bsw sw 0 V = {vdd}*V(switch)
Bswb swb 0 V = {vdd} - V(sw)
Vsnk vb_snk 0 {1.4 + margin}
Vsrc vb_src 0 {0.4 + margin}

xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

* take the expected final values from the DC solution with the switch closed
op
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata sink_switch_final.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* run the opening and 7 us after the switch recloses, with steps of at most 20 ns where nothing moves
tran 5n 14u 0 20n
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata sink_switch_event.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5
.endc
.end
