GUIDOR loop gain of every equalization loop with its load
.include fixture.sp
.include ../spice/guidor.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Vsw sw 0 {vdd}
Vswb swb 0 0
Vx x 0 0.5
Bsrc vb_src 0 V = 0.4 + V(x)*({vdd}-1.8)
Bsnk vb_snk 0 V = 1.4 + V(x)*({vdd}-1.8)

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

* Inject at each amplifier output. A 1 F capacitor on the mirror drain opens the loop
* for AC only, so that T = Z(open)/Z(closed) - 1 is the return ratio taken at the drain.
Iinj_gcol 0 xdut.gcol dc 0 ac 0
Iinj_gup 0 xdut.gup dc 0 ac 0
Iinj_gdn 0 xdut.gdn dc 0 ac 0
Iinj_g1 0 xdut.g1 dc 0 ac 0
Iinj_g2 0 xdut.g2 dc 0 ac 0
Iinj_g3 0 xdut.g3 dc 0 ac 0
Cbrk_gcol xdut.mdc 0 1e-18
Cbrk_gup xdut.xup.md 0 1e-18
Cbrk_gdn xdut.mdm 0 1e-18
Cbrk_g1 xdut.md1 0 1e-18
Cbrk_g2 xdut.md2 0 1e-18
Cbrk_g3 xdut.md3 0 1e-18

.control
set wr_singlescale
set wr_vecnames
set loops = ( gcol gup gdn g1 g2 g3 )
set cells = ( xref xup xdown xdiv1 xdiv2 xdiv3 )

* take each loop at both ends of the window and in its middle
foreach position 0 0.5 1
  alter Vx dc = $position

  * print the smallest VDS in each amplifier's output branch
  op
  let k = 1
  foreach g $loops
    set cell = $cells[$&k]
    let branch = vector(4)
    let branch[0] = v(vdd) - v(xdut.{$cell}.op)
    let branch[1] = v(xdut.{$cell}.op) - v(xdut.{$g})
    let branch[2] = v(xdut.{$g}) - v(xdut.{$cell}.on)
    let branch[3] = v(xdut.{$cell}.on)
    let headroom = vecmin(branch)
    echo "headroom_{$g}_v = $&headroom"
    let k = k + 1
  end

  * inject with the loop closed, then opened at the mirror drain
  foreach g $loops
    alter @iinj_{$g}[acmag] = 1
    ac dec 40 100 1g
    let zc = v(xdut.{$g})
    set closed = $curplot
    alter cbrk_{$g} c = 1
    ac dec 40 100 1g
    let t = v(xdut.{$g})/{$closed}.zc - 1
    let t_re = real(t)
    let t_im = imag(t)
    wrdata loop_{$g}_{$position}.dat t_re t_im
    alter cbrk_{$g} c = 1e-18
    alter @iinj_{$g}[acmag] = 0
  end
end
.endc
.end
