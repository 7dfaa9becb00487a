GUIDOR against a plain cascode mirror of the same devices
.include fixture.sp
.include ../spice/guidor.sp
.include ../spice/gd_baseline.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Vsw sw 0 {vdd}
Vswb swb 0 0

* The same sweep for both, run 0.1 V past both ends of each window so that the pin covers the
* whole window behind the switch and 1 kOhm. x runs over the sweep, dir picks together (0)
* or opposite (1).
Vx x 0 0
Vdir dir 0 0
Bsrc vb_src 0 V = 0.3 + (V(dir)*(1-V(x)) + (1-V(dir))*V(x))*({vdd}-1.6)
Bsnk vb_snk 0 V = 1.3 + V(x)*({vdd}-1.6)

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture
xbase vdd 0 enb irefb isrc20b isnk20b isnk10b isnk5b isnk2p5b gd_baseline
xfixb vdd en_drv enb irefb isrc20b isnk20b isnk10b isnk5b isnk2p5b vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
foreach direction 0 1
  alter Vdir dc = $direction
  dc Vx 0 1 0.05
  let v_src = v(vb_src)
  let v_snk = v(vb_snk)
  foreach fixture xfix xfixb
    let i_iref = i(v.{$fixture}.vm_iref)
    let i_isrc20 = i(v.{$fixture}.vm_isrc20)
    let i_isnk20 = i(v.{$fixture}.vm_isnk20)
    let i_isnk10 = i(v.{$fixture}.vm_isnk10)
    let i_isnk5 = i(v.{$fixture}.vm_isnk5)
    let i_isnk2p5 = i(v.{$fixture}.vm_isnk2p5)
    wrdata {$fixture}_{$direction}.dat i_iref i_isrc20 i_isnk20 i_isnk10 i_isnk5 i_isnk2p5 v_src v_snk
  end
end
.endc
.end
