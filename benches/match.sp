GUIDOR ratio error of the 2.5 uA output at mid-window, one mismatch sample
.include fixture.sp
.include ../spice/guidor.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Vsw sw 0 {vdd}
Vswb swb 0 0
Vsrc vb_src 0 {0.4 + 0.5*(vdd-1.8)}
Vsnk vb_snk 0 {1.4 + 0.5*(vdd-1.8)}

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
op

* print the signed error of every output, the 2.5 uA one judged
let ref = i(v.xfix.vm_iref)
let err_2p5_pct = (i(v.xfix.vm_isnk2p5)/(0.125*ref) - 1)*100
let err_5_pct = (i(v.xfix.vm_isnk5)/(0.25*ref) - 1)*100
let err_10_pct = (i(v.xfix.vm_isnk10)/(0.5*ref) - 1)*100
let err_snk20_pct = (i(v.xfix.vm_isnk20)/ref - 1)*100
let err_src20_pct = (i(v.xfix.vm_isrc20)/ref - 1)*100
echo "err_2p5_pct = $&err_2p5_pct"
echo "err_5_pct = $&err_5_pct"
echo "err_10_pct = $&err_10_pct"
echo "err_snk20_pct = $&err_snk20_pct"
echo "err_src20_pct = $&err_src20_pct"
.endc
.end
