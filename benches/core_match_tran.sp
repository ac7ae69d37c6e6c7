Master oscillation frequency on the drawn core, VTUNE held
.include $ROOT/circuits/gm_cell.sp
.include $ROOT/circuits/gm_cmfb.sp
.include $ROOT/circuits/cap_bank.sp
.include $ROOT/circuits/tune_bias.sp
.include $ROOT/circuits/integrator.sp

.param vtune_hold=0.6

* Supply and reference current at their final values
VDD vdd 0 {vdd}
IREF vdd iref 10u

* VTUNE held stiffly
VTUNE vtune_src 0 {vtune_hold}
RTUNE vtune_src vtune 10k
XBIAS iref vtune ibias vpc vnc nref vcm vmid vdd 0 tune_bias
XW1 ibias 0 cparasitic c=50f
XW2 vpc 0 cparasitic c=50f
XW3 nref 0 cparasitic c=50f

* Enable raised at 1 us, so that the operating point has the master in its preset
VEN en_src 0 pwl(0 0 1u 0 1.005u {vdd})
REN en_src en 1k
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

* Master differential voltage
bvd vd 0 v=v(xcore.x1p)-v(xcore.x1n)

* Prove the operating point, which must start VTUNE on its hold
.meas tran vtune_start find v(vtune) at=0
.meas tran vcm_start find v(vcm) at=0

* Measure the amplitude over the last 8 us, which shows that the master runs
.meas tran vd_max max v(vd) from=20u to=28u
.meas tran vd_min min v(vd) from=20u to=28u

* Measure the frequency over five periods after 18 us, which still fit at 0.65 MHz
.meas tran t_first when v(vd)=0 rise=1 td=18u
.meas tran t_last when v(vd)=0 rise=6 td=18u

.control
save vd vcm vtune
tran 5n 28u 0 5n
.endc

.end
