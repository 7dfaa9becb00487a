GUIDOR column copy ratio error over the range of the up mirror's diode
.include fixture.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Vsw sw 0 {vdd}
Vswb swb 0 0

* Sweep VCOL over the sinking window through the ISNK20 load, which covers every voltage that
* MPR's diode takes.
Vx x 0 0
Vsrc vb_src 0 {0.5*(vdd-1)}
Bsnk vb_snk 0 V = 1.3 + V(x)*({vdd}-1.6)

* eight bench units take the pin current and eight copy it into MD; enabled, protection gate at VDD
Veni eni 0 {vdd}
Venb enb 0 0
xdiode iref iref 0 tb_units k=8
xcopy md iref 0 tb_units k=8
xref vdd 0 iref md eni enb isnk20 gcol vdd vbn vbp vcn vcp gd_ref
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save v(vb_snk) v(iref) v(md) i(v.xfix.vm_iref) i(v.xfix.vm_isnk20)

dc Vx 0 1 0.05
let i_ref = i(v.xfix.vm_iref)
let i_isnk20 = i(v.xfix.vm_isnk20)
let v_snk = v(vb_snk)
let v_vgn = v(iref)
let v_mdc = v(md)
wrdata ref_ratio.dat i_ref i_isnk20 v_snk v_vgn v_mdc
.endc
.end
