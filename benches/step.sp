GUIDOR settling after an output voltage step, an opened load switch and a starved or overloaded pin
.include fixture.sp
.include ../spice/guidor.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}

* mode 0 steps every bench voltage up at 2 us, mode 1 steps it down at 2 us,
* mode 2 opens the ISNK20 switch from 2 us to 7 us with the bench voltages low,
* mode 3 pulls ISNK10's bench voltage from mid-window to 0 V from 2 us to 12 us,
* mode 4 pulls ISRC20's bench voltage from mid-window to VDD over the same time,
* mode 5 pulls ISNK10's bench voltage as mode 3 does, through 10 Ohm in place of 1 kOhm,
* mode 6 opens the ISRC20 switch from 2 us to 7 us with the bench voltages low
Vmode mode 0 dc 0
Vup up 0 dc 1 pwl(0 0 2u 0 2.02u 1)
Vdown down 0 dc 0 pwl(0 1 2u 1 2.02u 0)
Vswitch switch 0 dc 1 pwl(0 1 2u 1 2.01u 0 7u 0 7.01u 1)
Vover over 0 dc 0 pwl(0 0 2u 0 2.02u 1 12u 1 12.02u 0)
Bshape shape 0 V = V(mode) < 0.5 ? V(up) : (V(mode) < 1.5 ? V(down) : (V(mode) < 2.5 || V(mode) > 5.5 ? 0 : 0.5))
Bsw sw 0 V = V(mode) > 1.5 ? (V(mode) < 2.5 ? {vdd}*V(switch) : {vdd}) : {vdd}
Bswb swb 0 V = {vdd} - V(sw)
Bsw_src sw_src 0 V = V(mode) > 5.5 ? {vdd}*V(switch) : {vdd}
Bswb_src swb_src 0 V = {vdd} - V(sw_src)
Bshort short_isnk10 0 V = abs(V(mode) - 5) < 0.5 ? 1 : 0

* a 1 V step, or the whole window where it is narrower (0.9 V at 2.7 V)
.param step = {min(1, vdd-1.8)}
.param margin = {(vdd-1.8-step)/2}
Bsnk vb_snk 0 V = 1.4 + {margin} + {step}*V(shape)
Bsnk10 vb_isnk10 0 V = abs(V(mode) - 3) < 0.5 || abs(V(mode) - 5) < 0.5 ? (1 - V(over))*V(vb_snk) : V(vb_snk)
Bsrc vb_src 0 V = abs(V(mode) - 4) < 0.5 ? (0.4 + {margin} + {step}*V(shape))*(1 - V(over)) + {vdd}*V(over) : 0.4 + {margin} + {step}*V(shape)

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_isnk10 sw swb sw_src swb_src short_isnk10 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5) i(vdd)

foreach mode 0 1 2 3 4 5 6
  alter Vmode dc = $mode

  * take the expected final values from the DC solution after the event
  op
  let i_isrc20 = i(v.xfix.vm_isrc20)
  let i_isnk20 = i(v.xfix.vm_isnk20)
  let i_isnk10 = i(v.xfix.vm_isnk10)
  let i_isnk5 = i(v.xfix.vm_isnk5)
  let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
  wrdata step_final_{$mode}.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

  * Run the event itself. An overload lasts 10 us, so its record runs 14 us past it.
  set stop = 14u
  if $mode > 2 & $mode < 6
    set stop = 26u
  end
  tran 5n $stop
  let i_isrc20 = i(v.xfix.vm_isrc20)
  let i_isnk20 = i(v.xfix.vm_isnk20)
  let i_isnk10 = i(v.xfix.vm_isnk10)
  let i_isnk5 = i(v.xfix.vm_isnk5)
  let i_isnk2p5 = i(v.xfix.vm_isnk2p5)

  * write VDD's current as drawn, positive
  let i_vdd = -i(vdd)
  wrdata step_event_{$mode}.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5 i_vdd
end
.endc
.end
