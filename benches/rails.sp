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
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

* Hold the amplifier outputs at gate_rail*VDD and the mirror drains at drain_rail*VDD through 1 S in
* the initial operating point, and release them over the first 10 ns. An .ic on these nodes left ngspice
* with no operating point at slow, and its transient fallback started the loops away from the rails.
* 1 S, because a series device held on joins its mirror drain to the output pin, which the bench feeds
* with about 1 mA through 1 kOhm: 10 mS let such a drain start 60 mV to 110 mV off its rail.
* The rows run each of the four rail cases as a run of its own.
.param gate_rail=0 drain_rail=0
.csparam gate_level = {gate_rail}
.csparam drain_level = {drain_rail}
Bhold_gcol xdut.gcol 0 I = 1*(V(xdut.gcol) - {gate_rail*vdd})*max(0, 1 - time/10n)
Bhold_gup xdut.gup 0 I = 1*(V(xdut.gup) - {gate_rail*vdd})*max(0, 1 - time/10n)
Bhold_gdn xdut.gdn 0 I = 1*(V(xdut.gdn) - {gate_rail*vdd})*max(0, 1 - time/10n)
Bhold_g1 xdut.g1 0 I = 1*(V(xdut.g1) - {gate_rail*vdd})*max(0, 1 - time/10n)
Bhold_g2 xdut.g2 0 I = 1*(V(xdut.g2) - {gate_rail*vdd})*max(0, 1 - time/10n)
Bhold_g3 xdut.g3 0 I = 1*(V(xdut.g3) - {gate_rail*vdd})*max(0, 1 - time/10n)
Bhold_mdc xdut.mdc 0 I = 1*(V(xdut.mdc) - {drain_rail*vdd})*max(0, 1 - time/10n)
Bhold_md_up xdut.xup.md 0 I = 1*(V(xdut.xup.md) - {drain_rail*vdd})*max(0, 1 - time/10n)
Bhold_mdm xdut.mdm 0 I = 1*(V(xdut.mdm) - {drain_rail*vdd})*max(0, 1 - time/10n)
Bhold_md1 xdut.md1 0 I = 1*(V(xdut.md1) - {drain_rail*vdd})*max(0, 1 - time/10n)
Bhold_md2 xdut.md2 0 I = 1*(V(xdut.md2) - {drain_rail*vdd})*max(0, 1 - time/10n)
Bhold_md3 xdut.md3 0 I = 1*(V(xdut.md3) - {drain_rail*vdd})*max(0, 1 - time/10n)

.control
save v(vdd) v(xdut.gcol) v(xdut.gup) v(xdut.gdn) v(xdut.g1) v(xdut.g2) v(xdut.g3)
save v(xdut.mdc) v(xdut.xup.md) v(xdut.mdm) v(xdut.md1) v(xdut.md2) v(xdut.md3)
save i(v.xfix.vm_iref) i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

* release the holds and run 40 us, with steps of at most 50 ns where nothing moves
tran 20n 40u 0 50n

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

* print how far the held nodes started from their rails
let gate_rail_v = gate_level*v(vdd)[0]
let drain_rail_v = drain_level*v(vdd)[0]
let starts = vector(12)
let starts[0] = v(xdut.gcol)[0] - gate_rail_v
let starts[1] = v(xdut.gup)[0] - gate_rail_v
let starts[2] = v(xdut.gdn)[0] - gate_rail_v
let starts[3] = v(xdut.g1)[0] - gate_rail_v
let starts[4] = v(xdut.g2)[0] - gate_rail_v
let starts[5] = v(xdut.g3)[0] - gate_rail_v
let starts[6] = v(xdut.mdc)[0] - drain_rail_v
let starts[7] = v(xdut.xup.md)[0] - drain_rail_v
let starts[8] = v(xdut.mdm)[0] - drain_rail_v
let starts[9] = v(xdut.md1)[0] - drain_rail_v
let starts[10] = v(xdut.md2)[0] - drain_rail_v
let starts[11] = v(xdut.md3)[0] - drain_rail_v
let rail_start_mv = vecmax(abs(starts))*1000
echo "rail_start_mv = $&rail_start_mv"
.endc
.end
