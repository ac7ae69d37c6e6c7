Master oscillation frequency against the slave integrator's unity-gain frequency, on the drawn core

.include ../circuits/gm_cell.sp
.include ../circuits/gm_cmfb.sp
.include ../circuits/cap_bank.sp
.include ../circuits/tune_bias.sp
.include ../circuits/integrator.sp

* supply ramp, the operating point before .ac takes the dc values
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
IREF vdd iref dc 10u pwl(0 0 1u 10u)

* VTUNE held stiffly at mid supply
VTUNE vtune_src 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
RTUNE vtune_src vtune 10k
XBIAS iref vtune ibias vpc vnc nref vcm vmid vdd 0 tune_bias
XW1 ibias 0 cparasitic c=50f
XW2 vpc 0 cparasitic c=50f
XW3 nref 0 cparasitic c=50f

* enable follows the supply
REN vdd en 10k
XWE en 0 cparasitic c=20f

* bank code 6, the typical searched code
RB0 0 b0 1k
RB1 vdd b1 1k
RB2 vdd b2 1k
RB3 0 b3 1k

* slave input through 1 kohm a side
VINP sp vcm dc 0 ac 0.5
VINN sn vcm dc 0 ac -0.5
RSP sp inp 1k
RSN sn inn 1k

* drawn core, its slave integrator loaded by a next integrator
XCORE inp inn s1p s1n cmc1 osc b0 b1 b2 b3 en ibias vpc vnc vcm nref vdd 0 core
XNEXT s1p s1n l1p l1n b0 b1 b2 b3 lcmc ibias vpc vnc vcm vdd 0 integrator

* comparator output load, the divider and search inputs
XLOADN oscb osc 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLOADP oscb osc vdd vdd sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
save vdd xcore.x1p xcore.x1n vcm ibias s1p s1n inp inn vtune @n.xbias.xm13.nsg13_lv_nmos[ids]

* start the master from zero supply
tran 5n 28u 0 5n
echo "progress: transient done"
let vd = v(xcore.x1p) - v(xcore.x1n)

* amplitude over the last 8 us, which shows that the master runs
meas tran vd_max max vd from=20u to=28u
meas tran vd_min min vd from=20u to=28u
let amplitude_mvpp = (vd_max - vd_min) * 1e3
print amplitude_mvpp

* frequency over five periods after 18 us, which still fit at 0.65 MHz
meas tran t_first when vd=0 rise=1 td=18u
meas tran t_last when vd=0 rise=6 td=18u
let frequency_hz = 5 / (t_last - t_first)
print frequency_hz

* slave integrator unity-gain frequency at the same bias and code
ac dec 50 100k 10meg
echo "progress: ac done"
let gain = vdb(s1p,s1n) - vdb(inp,inn)
meas ac ugf_hz when gain=0
print ugf_hz

* print the error signed and as its magnitude, which the locked row judges
let error_signed_pct = 100 * (tran1.frequency_hz / ugf_hz - 1)
let error_pct = abs(error_signed_pct)
print error_signed_pct error_pct

* prove the operating point at the dc supply, the one that .ac took above
* An op on the extracted core may fail gmin and source stepping and fall back
* to a transient op that holds the sources at their t = 0 values, zero. A second
* op starts from that state and converges by gmin stepping. The .ac runs first,
* straight after the transient, where its own op converged in the trials so far,
* and an op of .ac that fell back would leave no unity-gain crossing to measure.
* op_ok is 0 if the second op falls back too.
op
echo "progress: first operating point done"
op
echo "progress: second operating point done"
let vdd_op_v = v(vdd)
let vcm_op_v = v(vcm)
let vtune_op_v = v(vtune)
let ibias_op_ua = abs(@n.xbias.xm13.nsg13_lv_nmos[ids]) * 1e6
let s1_cm_op_v = (v(s1p) + v(s1n)) / 2
let op_ok = (vdd_op_v gt 1) * (abs(vtune_op_v - vdd_op_v / 2) lt 1e-3) * (ibias_op_ua gt 1)
print vdd_op_v vcm_op_v vtune_op_v ibias_op_ua s1_cm_op_v op_ok
.endc
.end
