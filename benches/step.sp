GUIDOR settling after a 1 V step of every bench voltage
.include step_common.sp

* mode 0 steps every bench voltage up at 2 us, mode 1 steps it down
Vmode mode 0 dc 0
Vup up 0 dc 1 pwl(0 0 2u 0 2.02u 1)
Vdown down 0 dc 0 pwl(0 1 2u 1 2.02u 0)
Bshape shape 0 V = V(mode) < 0.5 ? V(up) : V(down)
Bsnk vb_snk 0 V = 1.4 + {margin} + {step}*V(shape)
Bsrc vb_src 0 V = 0.4 + {margin} + {step}*V(shape)

xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk vdd 0 vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

foreach mode 0 1
  alter Vmode dc = $mode

  * take the expected final values from the DC solution after the step
  op
  let i_isrc20 = i(v.xfix.vm_isrc20)
  let i_isnk20 = i(v.xfix.vm_isnk20)
  let i_isnk10 = i(v.xfix.vm_isnk10)
  let i_isnk5 = i(v.xfix.vm_isnk5)
  let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
  wrdata step_final_{$mode}.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

  * run the step and 12 us after it, with steps of at most 20 ns where nothing moves
  tran 5n 14u 0 20n
  let i_isrc20 = i(v.xfix.vm_isrc20)
  let i_isnk20 = i(v.xfix.vm_isnk20)
  let i_isnk10 = i(v.xfix.vm_isnk10)
  let i_isnk5 = i(v.xfix.vm_isnk5)
  let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
  wrdata step_event_{$mode}.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5
end
.endc
.end
