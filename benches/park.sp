GUIDOR other outputs while ISNK10 is ramped slowly through its opening from a 10 kOhm source
.include step_common.sp

* Ramp ISNK10's bench voltage from mid-window to 0.7 V from 2 us to 7 us, hold it there to 12 us and
* ramp it back by 17 us. Through 10 kOhm the pin passes slowly through the band where its path opens
* and parks below it; the 9 kOhm here adds to the fixture's 1 kOhm.
Vpark park 0 dc 0 pwl(0 0 2u 0 7u 1 12u 1 17u 0)
Vsnk vb_snk 0 {1.4 + margin + 0.5*step}
Vsrc vb_src 0 {0.4 + margin + 0.5*step}
Bramp ramp 0 V = (1 - V(park))*V(vb_snk) + V(park)*0.7
Rpark ramp vb_isnk10 9k

xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_isnk10 vdd 0 vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5) i(vdd)

* take the expected final values from the DC solution after the ramp returns
op
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata park_final.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* run the ramps and 8 us after, with steps of at most 20 ns where nothing moves
tran 5n 25u 0 20n
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)

* write VDD's current as drawn, positive
let i_vdd = -i(vdd)
wrdata park_event.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5 i_vdd
.endc
.end
