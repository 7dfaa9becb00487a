* GUIDOR start-up lines
.include fixture.sp
.include ../spice/guidor.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

* measure VDD's current from the supply node that each testbench drives
Vm_vdd supply vdd 0
Vsw sw 0 {vdd}
Vswb swb 0 0

* hold the bench voltages at mid-window, following the supply as an on-chip load would
Bsrc vb_src 0 V = max(0, 0.4 + 0.5*(V(vdd)-1.8))
Bsnk vb_snk 0 V = max(0, 1.4 + 0.5*(V(vdd)-1.8))

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture
