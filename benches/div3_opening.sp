GUIDOR third divider stage through its pin's opening and at the window's bottom
.include fixture.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

* mode 0 takes the bench voltage from 1.6 V down to 0 V and back up in one sweep, through a source
* resistance; mode 1 holds the pin at the window's bottom 0.3 V, where the catch must stay off
.param mode=0 rsrc=1k
.csparam mode_level = {mode}
Vdd vdd 0 {vdd}
Vx x 0 0
Bb vb 0 V = {mode} > 0.5 ? 1.4 + 0.3*V(x) : (V(x) < 1 ? 1.6*(1 - V(x)) : 1.6*(V(x) - 1))
Rsrc vb pin {mode > 0.5 ? 1e-3 : rsrc}
Vm_pin pin pin_in 0

* the loop's units on VGN with an ammeter on its mirror drain, a bench bias and the cell's own
* isolation cell with the shared protection level at VDD
Iref 0 iref 20u
xdiode iref iref 0 tb_units k=8
xcopy md_units iref 0 tb_units k=1
Vm_md md md_units 0
xbias vdd vbn vbp vcn vcp tb_bias
xdiv3 vdd 0 iref md pin_in g3 vbn vbp vcn vcp sd pg gs vc vbl gd_div3
xiso vdd 0 vdd vbn pin_in sd pg gs vc vbl gd_isolate

.control
set wr_singlescale
set wr_vecnames
save v(vb) v(pin_in) v(iref) v(md) i(vm_pin) i(vm_md)
if mode_level > 0.5
  dc Vx 0 1 0.01
else
  dc Vx 0 2 0.005
end
let v_bench = v(vb)
let v_pin = v(pin_in)
let v_vgn = v(iref)
let v_md = v(md)
let i_pin = i(vm_pin)
let i_md = i(vm_md)
wrdata div3_opening.dat v_bench v_pin v_vgn v_md i_pin i_md
.endc
.end
