Master oscillation frequency on the drawn core, VTUNE held
.include $ROOT/circuits/gm_cell.sp
.include $ROOT/circuits/gm_cmfb.sp
.include $ROOT/circuits/cap_bank.sp
.include $ROOT/circuits/tune_bias.sp
.include $ROOT/circuits/integrator.sp

.param vtune_hold=0.6

* Enable raised at 1 us, so that the operating point has the master in its preset
VEN en_src 0 pwl(0 0 1u 0 1.005u {vdd})
REN en_src en 1k
XWE en 0 cparasitic c=20f

.include $ROOT/benches/core_match_fixture.sp

* Master differential voltage
bvd vd 0 v=v(xcore.x1p)-v(xcore.x1n)

* Prove the operating point, which must start VTUNE on its hold
.meas tran vtune_start find v(vtune) at=0
.meas tran vcm_start find v(vcm) at=0

* Measure the amplitude over the last 6 us, which shows that the master runs
.meas tran vd_max max v(vd) from=12u to=18u
.meas tran vd_min min v(vd) from=12u to=18u

* Measure the frequency over five periods after 8 us, which still fit at 0.65 MHz
.meas tran t_first when v(vd)=0 rise=1 td=8u
.meas tran t_last when v(vd)=0 rise=6 td=8u

.control
save vd vcm vtune
tran 5n 18u 0 5n
.endc

.end
