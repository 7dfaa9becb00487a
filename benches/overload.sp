GUIDOR sunk outputs while ISRC20 is overloaded
.include step_common.sp

* pull ISRC20's bench voltage from mid-window to VDD from 2 us to 12 us
Vover over 0 dc 0 pwl(0 0 2u 0 2.02u 1 12u 1 12.02u 0)
Vsnk vb_snk 0 {1.4 + margin + 0.5*step}
Bsrc vb_src 0 V = (0.4 + {margin} + {step}*0.5)*(1 - V(over)) + {vdd}*V(over)

xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk vdd 0 vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

* take the expected final values from the DC solution after the pin returns
op
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata overload_final.dat i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* run the overload and 14 us after the pin returns, with steps of at most 20 ns where nothing moves
tran 5n 26u 0 20n
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata overload_event.dat i_isnk20 i_isnk10 i_isnk5 i_isnk2p5
.endc
.end
