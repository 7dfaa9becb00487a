GUIDOR start-up cell output levels with EN high and low
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* Pull every gate it holds away from its off rail with 1 uA, as a wound-up amplifier output would.
Igcol vdd gcol 1u
Igdn vdd gdn 1u
Ig1 vdd g1 1u
Ig2 vdd g2 1u
Ig3 vdd g3 1u
Igup gup 0 1u
xstart vdd 0 en eni enb vprot gcol gup gdn g1 g2 g3 gd_start

.control
* enabled: EN buffers and VPROT at their rails
op
let high = vector(3)
let high[0] = v(vdd) - v(eni)
let high[1] = v(enb)
let high[2] = v(vdd) - v(vprot)
let enabled_mv = vecmax(abs(high))*1000
set enabled = $curplot
echo "enabled_mv = $&enabled_mv"

* disabled: every series gate held off against its pull, VPROT low
alter ven dc = 0
op
let low = vector(9)
let low[0] = v(eni)
let low[1] = v(vdd) - v(enb)
let low[2] = v(vprot)
let low[3] = v(gcol)
let low[4] = v(gdn)
let low[5] = v(g1)
let low[6] = v(g2)
let low[7] = v(g3)
let low[8] = v(vdd) - v(gup)
let disabled_mv = vecmax(abs(low))*1000
let both = vector(2)
let both[0] = {$enabled}.enabled_mv
let both[1] = disabled_mv
let level_error_mv = vecmax(both)
echo "disabled_mv = $&disabled_mv"
echo "level_error_mv = $&level_error_mv"
.endc
.end
