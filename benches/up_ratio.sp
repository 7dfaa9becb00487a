GUIDOR up-mirror loop ratio error over the sourcing window
.include fixture.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Vsw sw 0 {vdd}
Vswb swb 0 0

* sweep the sourced bench voltage 0.1 V past both ends of its window, sunk pins at mid-window
Vx x 0 0
Bsrc vb_src 0 V = 0.3 + V(x)*({vdd}-1.6)
Vsnk vb_snk 0 {0.5*(vdd+1)}

* draw the column's 20 uA from MPR through an ammeter, and bias the amplifier from the bench
Icol vcol_col 0 20u
Vm_col vcol vcol_col 0
xbias vdd vbn vbp vcn vcp tb_bias
xup vdd 0 vcol isrc20 gup vbn vbp gd_up
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save v(vb_src) v(vcol) v(xup.md) i(vm_col) i(v.xfix.vm_isrc20)

dc Vx 0 1 0.05
let i_ref = i(vm_col)
let i_isrc20 = i(v.xfix.vm_isrc20)
let v_src = v(vb_src)
let v_vcol = v(vcol)
let v_md_up = v(xup.md)
wrdata up_ratio.dat i_ref i_isrc20 v_src v_vcol v_md_up
.endc
.end
