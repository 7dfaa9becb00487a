GUIDOR matched array ratio error with every drain at the diode's voltage
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

* MNR takes 20 uA; every other group's drain is held by an ammeter source
Iref 0 iref dc 20u
Vmdc mdc 0 0.8
Vmdm mdm 0 0.8
Vmd1 md1 0 0.8
Vmd2 md2 0 0.8
Vmd3 md3 0 0.8
xarray iref mdc mdm md1 md2 md3 0 gd_array

.control
op

* set every drain to the diode's VDS, as the loops do, and solve again
let vgn = v(iref)
alter vmdc dc = vgn
alter vmdm dc = vgn
alter vmd1 dc = vgn
alter vmd2 dc = vgn
alter vmd3 dc = vgn
op

* print each group's error against its share of MNR's 20 uA
let err_mnc_pct = abs(-i(vmdc)/20u - 1)*100
let err_mnm_pct = abs(-i(vmdm)/20u - 1)*100
let err_mh1_pct = abs(-i(vmd1)/10u - 1)*100
let err_mh2_pct = abs(-i(vmd2)/5u - 1)*100
let err_mh3_pct = abs(-i(vmd3)/2.5u - 1)*100
let errors = vector(5)
let errors[0] = err_mnc_pct
let errors[1] = err_mnm_pct
let errors[2] = err_mh1_pct
let errors[3] = err_mh2_pct
let errors[4] = err_mh3_pct
let err_max_pct = vecmax(errors)
let vgn_v = v(iref)
echo "vgn_v = $&vgn_v"
echo "err_mnc_pct = $&err_mnc_pct"
echo "err_mnm_pct = $&err_mnm_pct"
echo "err_mh1_pct = $&err_mh1_pct"
echo "err_mh2_pct = $&err_mh2_pct"
echo "err_mh3_pct = $&err_mh3_pct"
echo "err_max_pct = $&err_max_pct"
.endc
.end
