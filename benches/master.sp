master oscillator start-up, amplitude and frequency against the integrator's unity-gain frequency

.include ../circuits/gm_cell.sp
.include ../circuits/gm_cmfb.sp
.include ../circuits/cap_bank.sp
.include ../circuits/tune_bias.sp
.include ../circuits/integrator.sp
.include ../circuits/comparator.sp
.include ../circuits/limiter.sp

* supply ramp
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
IREF vdd iref dc 10u pwl(0 0 1u 10u)
VTUNE vtune_src 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
RTUNE vtune_src vtune 1meg
XBIAS iref vtune ibias vpc vnc nref vcm vmid vdd 0 tune_bias
XW1 ibias 0 cparasitic c=50f
XW2 vpc 0 cparasitic c=50f
XW3 nref 0 cparasitic c=50f

* enable follows the supply
REN vdd en 10k
XWE en 0 cparasitic c=20f

* bank code 6
RB0 0 b0 1k
RB1 vdd b1 1k
RB2 vdd b2 1k
RB3 0 b3 1k

* Drive the slave input with 10 mV peak differential at 1 MHz through 1 kohm a side.
* At 40 mV the cell's compression lowered the gain by 0.17 %.
VINP sp0 vcm dc 0 sin(0 5m 1meg)
VINN sn0 vcm dc 0 sin(0 -5m 1meg)

* Feed the slave output back to its input with a gain of one, as the slave's own loop does.
* Open, a mismatch offset drove the output up to 0.46 V off zero and moved the gain at 1 MHz
* by up to 6.2 %. The gain is read from the integrator's own input pins, so the feedback leaves it.
EFBP sp sp0 s1p s1n -0.5
EFBN sn sn0 s1p s1n 0.5
RSP sp inp 1k
RSN sn inn 1k

* core, its slave integrator loaded by a next integrator
XCORE inp inn s1p s1n cmc1 osc b0 b1 b2 b3 en ibias vpc vnc vcm nref vdd 0 core
XNEXT s1p s1n l1p l1n b0 b1 b2 b3 lcmc ibias vpc vnc vcm vdd 0 integrator

* comparator output load, the detector and search inputs
XLOADN oscb osc 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLOADP oscb osc vdd vdd sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
save xcore.x1p xcore.x1n xcore.x2p xcore.x2n vcm osc en xcore.xl_kick s1p s1n inp inn
save ibias xcore.xl_hold xcore.xl_holdc @n.xbias.xm13.nsg13_lv_nmos[ids]

* Start from zero with the supply ramp and no operating point, as the master starts on silicon.
* The operating point at the dc supply failed gmin and source stepping in mismatch samples.
tran 5n 30u 0 5n uic
echo "progress: transient done"

* prove the bias over the last 5 us
let ibias_i = abs(@n.xbias.xm13.nsg13_lv_nmos[ids])
meas tran vcm_op_v avg v(vcm) from=25u to=30u
meas tran ibias_op avg ibias_i from=25u to=30u
let ibias_op_ua = ibias_op * 1e6
print ibias_op_ua

* slave integrator's input and output, for its gain at 1 MHz
let slave_in = v(inp) - v(inn)
let slave_out = v(s1p) - v(s1n)
wrdata slave.txt slave_in slave_out
let vd = v(xcore.x1p) - v(xcore.x1n)
let va = abs(vd)

* final amplitude over the last 10 us
meas tran vd_max max vd from=20u to=30u
meas tran vd_min min vd from=20u to=30u
let amplitude_mvpp = (vd_max - vd_min) * 1e3
print amplitude_mvpp

* amplitude drift between the last two 5 us windows, which shows a master that is still dying out
meas tran early_max max vd from=20u to=25u
meas tran early_min min vd from=20u to=25u
meas tran late_max max vd from=25u to=30u
meas tran late_min min vd from=25u to=30u
let amplitude_drift_pct = 100 * ((late_max - late_min) / (early_max - early_min) - 1)
print amplitude_drift_pct

* envelope in 5 us windows, which shows ringing of the amplitude loop
meas tran env1_max max vd from=5u to=10u
meas tran env1_min min vd from=5u to=10u
meas tran env2_max max vd from=10u to=15u
meas tran env2_min min vd from=10u to=15u
meas tran env3_max max vd from=15u to=20u
meas tran env3_min min vd from=15u to=20u
let envelope_5us_mvpp = (env1_max - env1_min) * 1e3
let envelope_10us_mvpp = (env2_max - env2_min) * 1e3
let envelope_15us_mvpp = (env3_max - env3_min) * 1e3
print envelope_5us_mvpp envelope_10us_mvpp envelope_15us_mvpp

* hold voltage of the amplitude loop at the end
meas tran hold_v avg v(xcore.xl_hold) from=25u to=30u
meas tran hold_preset_v find v(xcore.xl_hold) at=1.5u

* settled amplitude over the last 5 us
let final_mvpp = (late_max - late_min) * 1e3
print final_mvpp

* common-mode offset of both master nodes from VCM over the last 5 us
let cm1 = (v(xcore.x1p) + v(xcore.x1n)) / 2 - v(vcm)
let cm2 = (v(xcore.x2p) + v(xcore.x2n)) / 2 - v(vcm)
meas tran cm1_v avg cm1 from=25u to=30u
meas tran cm2_v avg cm2 from=25u to=30u
let cm1_mv = cm1_v * 1e3
let cm2_mv = cm2_v * 1e3
print cm1_mv cm2_mv
let cm_offset_mv = (abs(cm1_mv) + abs(cm2_mv) + abs(abs(cm1_mv) - abs(cm2_mv))) / 2
print cm_offset_mv

* common mode of the slave integrator's output, a single cell on its node like master node 2
let cms = (v(s1p) + v(s1n)) / 2 - v(vcm)
meas tran cms_v avg cms from=25u to=30u
let cms_mv = cms_v * 1e3
print cms_mv

* first time at 90 % of the final amplitude
let threshold = 0.45 * (vd_max - vd_min)
meas tran startup_s when va=$&threshold rise=1

* Count a start only where the amplitude holds within 2 % over the last 5 us, because a
* master that dies out after its kick reaches 90 % of a shrinking amplitude early.
* Print 1000 us for a master that does not hold.
if amplitude_drift_pct < -2
  echo "startup: the amplitude does not hold, so the master has not started"
  let startup_us = 1000
else
  let startup_us = startup_s * 1e6
end
print startup_us

* frequency over five periods in the last 10 us, which still fit at 0.65 MHz (ss_hot)
meas tran t_first when vd=0 rise=1 td=20u
meas tran t_last when vd=0 rise=6 td=20u
let frequency_hz = 5 / (t_last - t_first)
print frequency_hz

* kick timing
meas tran kick_on_s when v(xcore.xl_kick)=0.6 rise=1
meas tran kick_off_s when v(xcore.xl_kick)=0.6 fall=1
.endc
.end
