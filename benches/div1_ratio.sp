GUIDOR first divider stage ratio error over the sinking window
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

* MNR in the array takes exactly the pin current and MH1 copies it into MD1. The other groups'
* drains sit at a bench voltage near VGN. Bias the amplifier from the bench, protection gate at VDD.
Vrest md_rest 0 0.8
xarray iref md_rest md_rest md1 md_rest md_rest 0 gd_array
xbias vdd vbn vbp vcn vcp tb_bias
xdiv1 vdd 0 iref md1 isnk10 g1 vdd vbn vbp vcn vcp gd_div1
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save v(vb_snk) v(iref) v(md1) i(v.xfix.vm_iref) i(v.xfix.vm_isnk10)

dc Vx 0 1 0.05
let i_ref = i(v.xfix.vm_iref)
let i_isnk10 = i(v.xfix.vm_isnk10)
let v_snk = v(vb_snk)
let v_vgn = v(iref)
let v_md1 = v(md1)
wrdata div1_ratio.dat i_ref i_isnk10 v_snk v_vgn v_md1
.endc
.end
