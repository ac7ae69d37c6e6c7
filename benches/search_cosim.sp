Capacitor bank search through d_cosim

* Supply
vsupply vdd 0 {vdd}

* Clock at 4 MHz with 2 ns edges through 1 kohm
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclock clock_source clock 1k
cclock clock 0 50f

* Reset release and enable
vreset reset 0 pwl(0 0 200n 0 202n {vdd})
venable enable 0 pwl(0 0 2u 0 2.002u {vdd})

* VTUNE inside its window
voutside outside 0 0

* Convert logic inputs
* Use one threshold, because a 0 to X to 1 input gives Icarus two rising edges
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
aclock_in [clock reset enable osc outside] [clock_d reset_d enable_d osc_d outside_d] to_logic

* Run the search logic in Icarus
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cap_search.vvp"]
asearch [clock_d reset_d enable_d osc_d outside_d] [code3_d code2_d code1_d code0_d done_d fault_d reference_d] search

* Drive the bank and the pump with real edges
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n
aoutputs [code3_d code2_d code1_d code0_d done_d fault_d] [code3 code2 code1 code0 done fault] to_analog
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
cdone done 0 20f
cfault fault 0 10f
.model reference_driver dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
areference [reference_d] [reference_source] reference_driver
rreference reference_source reference 1k
creference reference 0 50f

* Model the master at 0.80 of nominal at code 6
* The bank gives C = 0.600 + 0.063 code of nominal, so f(code) = 0.80 * 0.978 / C(code) MHz,
* and the search must end at code 3 (0.992 MHz, 64.5 counts).
bcode code_value 0 v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
.model master d_osc cntl_array=[0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15]
+ freq_array=[1.3040e6 1.1831e6 1.0828e6 0.99163e6 0.91831e6 0.85511e6 0.80000e6 0.75146e6
+ 0.70861e6 0.67013e6 0.63553e6 0.60423e6 0.57593e6 0.55004e6 0.52636e6 0.50457e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n
amaster code_value master_d master
aosc_out [master_d] [osc] to_analog
cosc osc 0 20f

.tran 5n 60u

* Read the result
.meas tran code_final find par('(8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / vdd') at=59u
.meas tran done_at when v(done)={0.5*vdd} rise=1
.meas tran done_us param='(done_at - 2u) * 1e6'
.meas tran fault_final find par('v(fault) / vdd') at=59u

* Reference after DONE: one clock cycle late, then CLK divided by four
.meas tran reference_first when v(reference)={0.5*vdd} rise=1
.meas tran reference_delay_ns param='(reference_first - done_at) * 1e9'
.meas tran reference_fifth when v(reference)={0.5*vdd} rise=5
.meas tran reference_hz param='4 / (reference_fifth - reference_first)'
.end
