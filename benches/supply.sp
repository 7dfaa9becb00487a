GUIDOR supply current after settling
.include fixture.sp
.include ../spice/guidor.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
Vm_vdd supply vdd 0
Ben en_drv 0 V = V(vdd)
Vsw sw 0 {vdd}
Vswb swb 0 0
Bsrc vb_src 0 V = max(0, 0.4 + 0.5*(V(vdd)-1.8))
Bsnk vb_snk 0 V = max(0, 1.4 + 0.5*(V(vdd)-1.8))

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
save v(vdd) i(vm_vdd)

* average VDD current once every loop has settled, from 14 us after the 1 us ramp, with steps of
* at most 50 ns where nothing moves
tran 10n 20u 0 50n
meas tran idd avg i(vm_vdd) from=15u to=20u
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
