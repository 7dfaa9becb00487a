GUIDOR recovery of every loop from its amplifier output and mirror drain at a rail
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
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb tb_fixture

* hold the amplifier outputs at gate_rail*VDD and the mirror drains at drain_rail*VDD in the
* initial operating point, then release them
.param gate_rail=0 drain_rail=0
.ic v(xdut.gcol)={gate_rail*vdd} v(xdut.gup)={gate_rail*vdd} v(xdut.gdn)={gate_rail*vdd}
+ v(xdut.g1)={gate_rail*vdd} v(xdut.g2)={gate_rail*vdd} v(xdut.g3)={gate_rail*vdd}
+ v(xdut.mdc)={drain_rail*vdd} v(xdut.xup.md)={drain_rail*vdd} v(xdut.mdm)={drain_rail*vdd}
+ v(xdut.md1)={drain_rail*vdd} v(xdut.md2)={drain_rail*vdd} v(xdut.md3)={drain_rail*vdd}

.control
save v(xdut.gdn) v(xdut.mdm) i(v.xfix.vm_iref) i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

foreach gate 0 1
  foreach drain 0 1
    alterparam gate_rail = $gate
    alterparam drain_rail = $drain
    reset
    tran 20n 40u

    * take the ratio error of every output at the end of the record
    let last = length(time) - 1
    let ref = i(v.xfix.vm_iref)[last]
    let errors = vector(5)
    let errors[0] = abs(i(v.xfix.vm_isrc20)[last]/ref - 1)*100
    let errors[1] = abs(i(v.xfix.vm_isnk20)[last]/ref - 1)*100
    let errors[2] = abs(i(v.xfix.vm_isnk10)[last]/(0.5*ref) - 1)*100
    let errors[3] = abs(i(v.xfix.vm_isnk5)[last]/(0.25*ref) - 1)*100
    let errors[4] = abs(i(v.xfix.vm_isnk2p5)[last]/(0.125*ref) - 1)*100
    let worst = vecmax(errors)
    let gate_start = v(xdut.gdn)[0]
    let drain_start = v(xdut.mdm)[0]
    echo "rails: GDN starts at $&gate_start V, MNM's drain at $&drain_start V, worst ratio error $&worst % after 40 us"
    echo "rail_err_pct = $&worst"
  end
end
.endc
.end
