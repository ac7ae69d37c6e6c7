Squaring comparator

.include ../circuits/comparator.sp

* Supply and bias
vsupply vdd 0 {vdd}
vbias bias_supply 0 {vdd}
ireference bias_supply nref 10u
xreference nref nref 0 0 sg13_lv_nmos w=2u l=2u
xcnref nref 0 cparasitic c=100f

* Differential input, a slow ramp for the thresholds then a 1 MHz sine of 100 mVpp
vcommon common 0 0.65
vramp ramp_half 0 pwl(0 0 3u -15m 13u 15m 23u -15m 25u 0)
vsine sine_half 0 sin(0 25m 1meg 26u)
einp source_p common_ramp ramp_half 0 1
vlink common_ramp common 0
esinp source_p_sine source_p sine_half 0 1
einn source_n_ramp common ramp_half 0 -1
esinn source_n source_n_ramp sine_half 0 -1

* Source impedance of the master node
rsourcep source_p_sine inp 20k
rsourcen source_n inn 20k
xcwirep inp 0 cparasitic c=20f
xcwiren inn 0 cparasitic c=20f

* Device under test
xcomparator inp inn out nref vdd 0 comparator

* Next stage, the detector input and the search input
xcwire out 0 cparasitic c=20f
xloadn load out 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloadp load out vdd vdd sg13_lv_pmos w=1u l=0.13u

.tran 2n 36u

.control
run
let vdiff = v(inp) - v(inn)

* Thresholds from the ramp
meas tran t_up when v(out)=0.6 rise=1 td=3u
meas tran t_down when v(out)=0.6 fall=1 td=8u
meas tran v_up find vdiff at=$&t_up
meas tran v_down find vdiff at=$&t_down
let hysteresis_mv = (v_up - v_down) * 1e3
print hysteresis_mv

* Delay and duty cycle on the sine
meas tran t_cross when vdiff=0 rise=1 td=33u
meas tran t_rise when v(out)=0.6 rise=1 td=33u
meas tran t_fall when v(out)=0.6 fall=1 td=$&t_rise
meas tran t_next when v(out)=0.6 rise=1 td=$&t_fall
let delay_ns = (t_rise - t_cross) * 1e9
let duty_pct = (t_fall - t_rise) / (t_next - t_rise) * 100
print delay_ns duty_pct

* Supply current on the sine
meas tran i_avg avg i(vsupply) from=30u to=35u
let idd_ua = -i_avg * 1e6
print idd_ua
.endc
.end
