* GUIDOR output event lines
.include fixture.sp
.include ../spice/guidor.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en_drv 0 {vdd}

* a 1 V step, or the whole window where it is narrower (0.9 V at 2.7 V)
.param step = {min(1, vdd-1.8)}
.param margin = {(vdd-1.8-step)/2}

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor
