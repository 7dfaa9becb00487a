GUIDOR start-up from a VDD ramp and restart by EN
.include fixture.sp
.include ../spice/guidor.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

* mode 0 ramps VDD over 10 us with EN tied to it; mode 1 holds VDD and cycles EN;
* mode 2 ramps VDD with the reference at zero until 30 us; mode 3 holds VDD and
* interrupts the reference from 10 us to 20 us
Vmode mode 0 dc 1
Vramp ramp 0 dc 1 pwl(0 0 10u 1)
Vencycle encycle 0 dc 1 pwl(0 1 5u 1 5.01u 0 25u 0 25.01u 1)
Vlate late 0 dc 0 pwl(0 1 30u 1 30.01u 0)
Vgap gap 0 dc 0 pwl(0 0 10u 0 10.01u 1 20u 1 20.01u 0)
Bsupply supply 0 V = {vdd} * (V(mode) > 2.5 ? 1 : (V(mode) > 1.5 ? V(ramp) : (V(mode) > 0.5 ? 1 : V(ramp))))
Vm_vdd supply vdd 0
Ben en_drv 0 V = V(vdd) * (V(mode) > 1.5 ? 1 : (V(mode) > 0.5 ? V(encycle) : 1))

* Take the bench's 20 uA back out of the reference node, which leaves the pin with no
* current while the cancel is on.
Bref_cancel xfix.ref_net 0 I = 20u * (V(mode) > 2.5 ? V(gap) : (V(mode) > 1.5 ? V(late) : 0))
Vsw sw 0 {vdd}
Vswb swb 0 0

* hold the bench voltages at mid-window, following the supply as an on-chip load would
Bsrc vb_src 0 V = max(0, 0.4 + 0.5*(V(vdd)-1.8))
Bsnk vb_snk 0 V = max(0, 1.4 + 0.5*(V(vdd)-1.8))

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) i(vm_vdd) i(v.xfix.vm_iref) i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

* take the expected final values from the enabled DC solution
op
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata startup_final.dat i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* ramp VDD from zero with EN tied to it
alter Vmode dc = 0
tran 10n 40u
let vdd = v(vdd)
let i_vdd = i(vm_vdd)
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata startup_ramp.dat vdd i_vdd i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* hold VDD, take EN low at 5 us and high again at 25 us
alter Vmode dc = 1
tran 10n 60u
let en = v(en)
let i_vdd = i(vm_vdd)
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
wrdata startup_enable.dat en i_vdd i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5

* Ramp VDD with no reference and turn it on at 30 us (mode 2), then interrupt the
* reference for 10 us with VDD held (mode 3).
foreach mode 2 3
  alter Vmode dc = $mode
  set record = late
  set stop = 60u
  if $mode > 2
    set record = gap
    set stop = 45u
  end
  tran 10n $stop
  let i_iref = i(v.xfix.vm_iref)
  let i_isrc20 = i(v.xfix.vm_isrc20)
  let i_isnk20 = i(v.xfix.vm_isnk20)
  let i_isnk10 = i(v.xfix.vm_isnk10)
  let i_isnk5 = i(v.xfix.vm_isnk5)
  let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
  wrdata startup_{$record}.dat i_iref i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5
end
.endc
.end
