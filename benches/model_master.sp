Model fit: master oscillator at a held VTUNE and code, its frequency and amplitude

.include $ROOT/circuits/integrator.sp

.param vtune_hold=0.6 code0=0 code1=0 code2=0 code3=1

* supply ramp
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iref vdd iref dc 10u pwl(0 0 1u 10u)
vtune_source tune_source 0 dc {vtune_hold} pwl(0 0 1u {vtune_hold})
rtune tune_source vtune 10k
xbias iref vtune ibias vpc vnc nref vcm vmid vdd 0 tune_bias
xw1 ibias 0 cparasitic c=50f
xw2 vpc 0 cparasitic c=50f
xw3 nref 0 cparasitic c=50f

* enable follows the supply
renable vdd en 10k
xwe en 0 cparasitic c=20f

* bank code
rb0 b0 bs0 1k
rb1 b1 bs1 1k
rb2 b2 bs2 1k
rb3 b3 bs3 1k
vcode0 bs0 0 dc {code0*vdd} pwl(0 0 1u {code0*vdd})
vcode1 bs1 0 dc {code1*vdd} pwl(0 0 1u {code1*vdd})
vcode2 bs2 0 dc {code2*vdd} pwl(0 0 1u {code2*vdd})
vcode3 bs3 0 dc {code3*vdd} pwl(0 0 1u {code3*vdd})

* core, its slave integrator on VCM and loaded by a next integrator
xcore vcm vcm s1p s1n cmc1 osc b0 b1 b2 b3 en ibias vpc vnc vcm nref vdd 0 core
xnext s1p s1n l1p l1n b0 b1 b2 b3 lcmc ibias vpc vnc vcm vdd 0 integrator

* comparator output load, the detector and search inputs
xloadn oscb osc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloadp oscb osc vdd vdd sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
save xcore.x1p xcore.x1n xcore.x2p xcore.x2n vcm vtune

* Start from zero supply with no operating point, as the master starts on silicon.
* The DC operating point at the full supply failed source stepping at ff_cold, code 13.
tran 5n 30u 0 5n uic
echo "progress: transient done"

* Prove the bias at the end of the ramp-up
meas tran vtune_end avg v(vtune) from=24u to=30u
let vd = v(xcore.x1p) - v(xcore.x1n)

* Amplitude and frequency over the last 12 us, which holds five periods down to 0.45 MHz
meas tran vd_max max vd from=18u to=30u
meas tran vd_min min vd from=18u to=30u
let master_amplitude_mvpp = (vd_max - vd_min) * 1e3
print master_amplitude_mvpp
meas tran early_max max vd from=18u to=24u
meas tran early_min min vd from=18u to=24u
meas tran late_max max vd from=24u to=30u
meas tran late_min min vd from=24u to=30u
let master_drift_pct = 100 * ((late_max - late_min) / (early_max - early_min) - 1)
print master_drift_pct
meas tran t_first when vd=0 rise=1 td=18u
meas tran t_last when vd=0 rise=6 td=18u
let master_hz = 5 / (t_last - t_first)
print master_hz

* Common mode of both master nodes over the last 6 us, which sets its cells' Gm
let cm1 = (v(xcore.x1p) + v(xcore.x1n)) / 2 - v(vcm)
let cm2 = (v(xcore.x2p) + v(xcore.x2n)) / 2 - v(vcm)
meas tran cm1_v avg cm1 from=24u to=30u
meas tran cm2_v avg cm2 from=24u to=30u
let master_cm1_mv = cm1_v * 1e3
let master_cm2_mv = cm2_v * 1e3
print master_cm1_mv master_cm2_mv
.endc
.end
