GUIDOR output noise and supply rejection at mid-window
.include fixture.sp
.include ../spice/guidor.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

* KLU gives wrong noise, so use the sparse solver
.options sparse

Vdd vdd 0 dc {vdd} ac 1
Ven en_drv 0 {vdd}
Vsw sw 0 {vdd}
Vswb swb 0 0
Vsrc vb_src 0 {0.4 + 0.5*(vdd-1.8)}
Vsnk vb_snk 0 {1.4 + 0.5*(vdd-1.8)}

* Read every pin current as a voltage of 1 V/A. The mirror drains' wire is at three times its estimate,
* an upper bound until the routes are drawn.
xdut vdd 0 en iref pin_isrc20 pin_isnk20 pin_isnk10 pin_isnk5 pin_isnk2p5 guidor md_wire=3
Vn_isrc20 pin_isrc20 isrc20 0
Vn_isnk20 isnk20 pin_isnk20 0
Vn_isnk10 isnk10 pin_isnk10 0
Vn_isnk5 isnk5 pin_isnk5 0
Vn_isnk2p5 isnk2p5 pin_isnk2p5 0
Hn_isrc20 n_isrc20 0 Vn_isrc20 1
Hn_isnk20 n_isnk20 0 Vn_isnk20 1
Hn_isnk10 n_isnk10 0 Vn_isnk10 1
Hn_isnk5 n_isnk5 0 Vn_isnk5 1
Hn_isnk2p5 n_isnk2p5 0 Vn_isnk2p5 1
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set outputs = ( isrc20 isnk20 isnk10 isnk5 isnk2p5 )
op
set dc = $curplot
foreach out $outputs
  let dc_{$out} = abs(v(n_{$out}))
end

* Keep each output's share at its place in the list, 1 to 5, so that the worst can be taken.
let noise_shares = vector(6)*0
let rejection_shares = vector(6)*0
let rejection_1m_shares = vector(6)*0
let rejection_10m_shares = vector(6)*0

* integrate each output's noise current from 1 Hz to 10 MHz, as a share of its current
foreach k 1 2 3 4 5
  set out = $outputs[$k]
  noise v(n_{$out}) vdd dec 20 1 10meg 1
  let share = onoise_total/{$dc}.dc_{$out}*100
  let rms_na = onoise_total*1e9
  echo "noise_{$out}_pct = $&share"
  echo "noise_{$out}_na = $&rms_na"
  let {$dc}.noise_shares[$k] = share
end
let noise_max_pct = vecmax({$dc}.noise_shares)
echo "noise_max_pct = $&noise_max_pct"

* integrate each output's noise from 10 MHz to 100 MHz as well, for the datasheet
foreach out $outputs
  noise v(n_{$out}) vdd dec 20 10meg 100meg 1
  let share = onoise_total/{$dc}.dc_{$out}*100
  let rms_na = onoise_total*1e9
  echo "noise_hf_{$out}_pct = $&share"
  echo "noise_hf_{$out}_na = $&rms_na"
end

* take each output's current per volt of VDD at 1 kHz, 1 MHz and 10 MHz, as a share of its current
ac dec 10 100 100meg
foreach k 1 2 3 4 5
  set out = $outputs[$k]
  let share = abs(v(n_{$out}))/{$dc}.dc_{$out}*100
  meas ac rejection_1k_{$out}_pct_per_v find share at=1k
  meas ac rejection_1m_{$out}_pct_per_v find share at=1meg
  meas ac rejection_10m_{$out}_pct_per_v find share at=10meg
  let {$dc}.rejection_shares[$k] = rejection_1k_{$out}_pct_per_v
  let {$dc}.rejection_1m_shares[$k] = rejection_1m_{$out}_pct_per_v
  let {$dc}.rejection_10m_shares[$k] = rejection_10m_{$out}_pct_per_v
end
let rejection_1k_max_pct_per_v = vecmax({$dc}.rejection_shares)
let rejection_1m_max_pct_per_v = vecmax({$dc}.rejection_1m_shares)
let rejection_10m_max_pct_per_v = vecmax({$dc}.rejection_10m_shares)
echo "rejection_1k_max_pct_per_v = $&rejection_1k_max_pct_per_v"
echo "rejection_1m_max_pct_per_v = $&rejection_1m_max_pct_per_v"
echo "rejection_10m_max_pct_per_v = $&rejection_10m_max_pct_per_v"
.endc
.end
