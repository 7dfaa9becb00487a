GUIDOR second divider stage ratio error over the sinking window
.include fixture.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Vsw sw 0 {vdd}
Vswb swb 0 0

* sweep the sunk bench voltage 0.1 V past both ends of its window, sourced pin at mid-window
Vx x 0 0
Vsrc vb_src 0 {0.5*(vdd-1)}
Bsnk vb_snk 0 V = 1.3 + V(x)*({vdd}-1.6)

* eight bench units take the pin current and two copy it into MD; protection gate at VDD
xdiode iref iref 0 tb_units k=8
xcopy md iref 0 tb_units k=2
xbias vdd vbn vbp vcn vcp tb_bias
xdiv2 vdd 0 iref md isnk5 g2 vdd vbn vbp vcn vcp gd_div2
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save v(vb_snk) v(iref) v(md) i(v.xfix.vm_iref) i(v.xfix.vm_isnk5)

dc Vx 0 1 0.05
let i_ref = i(v.xfix.vm_iref)
let i_isnk5 = i(v.xfix.vm_isnk5)
let v_snk = v(vb_snk)
let v_vgn = v(iref)
let v_md2 = v(md)
wrdata div2_ratio.dat i_ref i_isnk5 v_snk v_vgn v_md2
.endc
.end
