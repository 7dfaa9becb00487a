GUIDOR ratio error over the compliance window
.include fixture.sp
.include ../spice/guidor.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Vsw sw 0 {vdd}
Vswb swb 0 0

* Run the bench voltages 0.1 V past both ends of each window, so that the pin covers the
* whole window behind the switch and 1 kOhm. x runs over the sweep, dir picks together (0)
* or opposite (1).
Vx x 0 0
Vdir dir 0 0
Bsrc vb_src 0 V = 0.3 + (V(dir)*(1-V(x)) + (1-V(dir))*V(x))*({vdd}-1.6)
Bsnk vb_snk 0 V = 1.3 + V(x)*({vdd}-1.6)

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save v(iref) v(vb_src) v(vb_snk) v(xdut.vcol) v(xdut.mdc) v(xdut.xup.md) v(xdut.mdm) v(xdut.md1) v(xdut.md2) v(xdut.md3) i(v.xfix.vm_iref) i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

* sweep every output upward together
dc Vx 0 1 0.05
let i_iref = i(v.xfix.vm_iref)
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
let v_src = v(vb_src)
let v_snk = v(vb_snk)
let v_vgn = v(iref)
let v_vcol = v(xdut.vcol)
let v_mdc = v(xdut.mdc)
let v_md_up = v(xdut.xup.md)
let v_mdm = v(xdut.mdm)
let v_md1 = v(xdut.md1)
let v_md2 = v(xdut.md2)
let v_md3 = v(xdut.md3)
wrdata ratio_together.dat i_iref i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5 v_src v_snk v_vgn v_vcol v_mdc v_md_up v_mdm v_md1 v_md2 v_md3

* print the IREF pin and every pin current at mid-window
let mid = length(v_src)/2 - 0.5
let iref_pin_v = v(iref)[mid]
let iref_pin_ua = i_iref[mid]*1e6
let isrc20_ua = i_isrc20[mid]*1e6
let isnk20_ua = i_isnk20[mid]*1e6
let isnk10_ua = i_isnk10[mid]*1e6
let isnk5_ua = i_isnk5[mid]*1e6
let isnk2p5_ua = i_isnk2p5[mid]*1e6
echo "iref_pin_v = $&iref_pin_v"
echo "iref_pin_ua = $&iref_pin_ua"
echo "isrc20_ua = $&isrc20_ua"
echo "isnk20_ua = $&isnk20_ua"
echo "isnk10_ua = $&isnk10_ua"
echo "isnk5_ua = $&isnk5_ua"
echo "isnk2p5_ua = $&isnk2p5_ua"

* sweep the sourced output against the sunk ones
alter Vdir dc = 1
dc Vx 0 1 0.05
let i_iref = i(v.xfix.vm_iref)
let i_isrc20 = i(v.xfix.vm_isrc20)
let i_isnk20 = i(v.xfix.vm_isnk20)
let i_isnk10 = i(v.xfix.vm_isnk10)
let i_isnk5 = i(v.xfix.vm_isnk5)
let i_isnk2p5 = i(v.xfix.vm_isnk2p5)
let v_src = v(vb_src)
let v_snk = v(vb_snk)
let v_vgn = v(iref)
let v_vcol = v(xdut.vcol)
let v_mdc = v(xdut.mdc)
let v_md_up = v(xdut.xup.md)
let v_mdm = v(xdut.mdm)
let v_md1 = v(xdut.md1)
let v_md2 = v(xdut.md2)
let v_md3 = v(xdut.md3)
wrdata ratio_opposite.dat i_iref i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5 v_src v_snk v_vgn v_vcol v_mdc v_md_up v_mdm v_md1 v_md2 v_md3
.endc
.end
