Whole filter locking from enable

.include $ROOT/circuits/integrator.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/slave.sp
.include $ROOT/circuits/lpf_top.sp

.param tenable=6u tmax=20n
.csparam tmax={tmax}


* Supply ramp and reference current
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

* Search logic in Icarus
* Use one threshold, because a 0 to X to 1 input gives Icarus two rising edges
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
alogic_in [reset enable osc outside] [reset_d enable_d osc_d outside_d] to_logic

* Clock the logic from a digital source with the edges of a 4 MHz CLK, first rising at 1 us with
* 2 ns edges, at half the supply and 100 ps late. ngspice stopped with a time step too small at
* CLK's crossings in an adc_bridge.
aclock [clock_d] clock_stimulus
.model clock_stimulus d_source(input_file="clock.txt")
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cap_search.vvp"]
asearch [clock_d reset_d enable_d osc_d outside_d] [code3_d code2_d code1_d code0_d done_d fault_d reference_d] search
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n
alogic_out [code3_d code2_d code1_d code0_d done_d fault_d] [code3 code2 code1 code0 done fault] to_analog
cfault fault 0 10f

* Reference from the logic's divider through 1 kohm with 2 ns edges
.model reference_driver dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
areference [reference_d] [reference_source] reference_driver
rreference reference_source reference 1k
xcreference reference 0 cparasitic c=50f

* Lock, search and supply current
.meas tran idd_avg avg i(vsupply) from=95u to=105u
.meas tran t_done when v(done)={0.5*vdd} rise=1
.meas tran vtune_at_done find v(vtune) when v(done)={0.5*vdd} rise=1
.meas tran c1_at_done find v(xdut.c1) when v(done)={0.5*vdd} rise=1
.meas tran code0 find v(code0) at=104u
.meas tran code1 find v(code1) at=104u
.meas tran code2 find v(code2) at=104u
.meas tran code3 find v(code3) at=104u
.meas tran fault_final find v(fault) at=104u
.meas tran t_enable param='tenable'

.control
save v(vtune) v(xdut.c1) v(done) v(fault) v(code0) v(code1) v(code2) v(code3) i(vsupply) v(outp) v(outn)
* Keep the truncation tolerance of code-model decks at 1. At 3 the lock stopped with a time
* step too small 1 ns into a CLK edge at tt, ss_cold and ff_cold, and at 1 each corner ran to
* its end in about 1.5 times the CPU time.
set xtrtol=1
tran 10n 105u 0 $&tmax
let lock_end = time[length(time)-1]
print lock_end

* Measure the tuning ripple at the output
* Take it from vectors made after the run, since a par() measure names a node that save leaves out.
let output_differential = v(outp) - v(outn)
let output_common = 0.5 * (v(outp) + v(outn))
meas tran output_ripple pp output_differential from=95u to=105u
meas tran output_cm_ripple pp output_common from=95u to=105u

rusage trantime
wrdata vtune.txt v(vtune)
wrdata code.txt v(code0) v(code1) v(code2) v(code3)
.endc

.end
