GUIDOR transfer from the 2.5 uA mirror device's drain current to its pin
.include fixture.sp
.include ../spice/guidor.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}
Vsw sw 0 {vdd}
Vswb swb 0 0
Vsrc vb_src 0 {0.4 + 0.5*(vdd-1.8)}
Vsnk vb_snk 0 {1.4 + 0.5*(vdd-1.8)}

* read the pin current as a voltage of 1 V/A
.param wire=1
xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 pin_isnk2p5 guidor md_wire={wire}
Vn_isnk2p5 isnk2p5 pin_isnk2p5 0
Hn_isnk2p5 n_isnk2p5 0 Vn_isnk2p5 1
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

* draw 1 A of AC from MD3 beside MH3, as MH3's own channel noise does
Iinj xdut.md3 0 dc 0 ac 1

.control
foreach wire 1 3
  alterparam wire = $wire
  reset
  ac dec 40 10k 300meg
  let gain = abs(v(n_isnk2p5))
  meas ac transfer_w{$wire}_1m find gain at=1meg
  meas ac transfer_w{$wire}_3m find gain at=3meg
  meas ac transfer_w{$wire}_10m find gain at=10meg
  meas ac transfer_w{$wire}_30m find gain at=30meg
  meas ac transfer_w{$wire}_100m find gain at=100meg
  meas ac transfer_w{$wire}_peak max gain
end
.endc
.end
