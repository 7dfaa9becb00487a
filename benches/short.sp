GUIDOR other outputs while ISNK10 is starved through a near short
.include step_common.sp

* pull ISNK10's bench voltage from mid-window to 0 V from 2 us to 12 us, through 10 Ohm beside the 1 kOhm
Vover over 0 dc 0 pwl(0 0 2u 0 2.02u 1 12u 1 12.02u 0)
Vsnk vb_snk 0 {1.4 + margin + 0.5*step}
Vsrc vb_src 0 {0.4 + margin + 0.5*step}
Bsnk10 vb_isnk10 0 V = (1 - V(over))*V(vb_snk)
Vshort short_isnk10 0 1

xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_isnk10 vdd 0 vdd 0 short_isnk10 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5) i(vdd)

* take the expected final values from the DC solution after the pin returns
op
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata short_final.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* run the starve and 14 us after the pin returns, with steps of at most 20 ns where nothing moves
tran 5n 26u 0 20n
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)

* write VDD's current as drawn, positive
let i_vdd = -i(vdd)
wrdata short_event.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5 i_vdd
.endc
.end
