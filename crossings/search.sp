Whole filter from enable until the search ends

.include $ROOT/circuits/integrator.sp
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/slave.sp
.include $ROOT/circuits/lpf_top.sp

.param tenable=6u tstop=75u tmax=19n
.csparam tstop={tstop}
.csparam tmax={tmax}

* Supply ramp and reference current, as in the lock deck
vsupply vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)

* CLK at 4 MHz with 2 ns edges through 1 kohm into the logic's clock input and wire.
* Keep its analog ramp, though no device loads it, because its breakpoints keep the time step
* short at each clock event of the logic. Without it a rejected step fell back past Icarus's
* time ("time reversal" in the log) at the logic's clock edges.
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 123n 250n)
rclock clock_source clock 1k
xcclock clock 0 cparasitic c=50f

* Enable 5 us after the ramp, no hold
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+5n} {vdd})
renable enable_source enable 1k
vhold hold_source 0 0
rhold hold_source hold 1k
vreset reset 0 pwl(0 0 1.5u 0 1.505u {vdd})

* Input driver at the filter's common mode, and the ADC load
rinp vcm inp 1k
rinn vcm inn 1k
coutp outp 0 0.5p
coutn outn 0 0.5p

* Filter
xdut vdd 0 inp inn outp outn vcm iref reference enable hold vtune osc code0 code1 code2 code3 done outside lpf_top

* Search logic in Icarus, bridged as in the lock deck
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
alogic_in [reset enable osc outside] [reset_d enable_d osc_d outside_d] to_logic
aclock [clock_d] clock_stimulus
.model clock_stimulus d_source(input_file="clock.txt")
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cap_search.vvp"]
asearch [clock_d reset_d enable_d osc_d outside_d] [code3_d code2_d code1_d code0_d done_d fault_d reference_d] search
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n
alogic_out [code3_d code2_d code1_d code0_d done_d fault_d] [code3 code2 code1 code0 done fault] to_analog
cfault fault 0 10f
.model reference_driver dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
areference [reference_d] [reference_source] reference_driver
rreference reference_source reference 1k
xcreference reference 0 cparasitic c=50f

* Prove the operating point, which holds EN and DONE low
.meas tran done_start find v(done) at=0
.meas tran enable_start find v(enable) at=0

* Search end and the code 1 us before the stop
.meas tran t_done when v(done)={0.5*vdd} rise=1
.meas tran vtune_at_done find v(vtune) when v(done)={0.5*vdd} rise=1
.meas tran code0 find v(code0) at={tstop-1u}
.meas tran code1 find v(code1) at={tstop-1u}
.meas tran code2 find v(code2) at={tstop-1u}
.meas tran code3 find v(code3) at={tstop-1u}
.meas tran fault_final find v(fault) at={tstop-1u}
.meas tran t_enable param='tenable'

.control
save v(vtune) v(enable) v(done) v(fault) v(code0) v(code1) v(code2) v(code3)
* Set the analog truncation tolerance to 3, as in the lock deck, since ngspice cuts it to 1 for
* any deck with code models
set xtrtol=3

* Write the lines even after a stop, since the code no longer changes once DONE is high
tran 10n $&tstop 0 $&tmax
wrdata search.txt v(done) v(fault) v(code0) v(code1) v(code2) v(code3)
.endc

.end
