Search restarted by the VTUNE window comparator through d_cosim

.include ../circuits/vtune_window.sp

* Supply
vsupply vdd 0 {vdd}

* Clock at 4 MHz with 2 ns edges through 1 kohm
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
rclock clock_source clock 1k
cclock clock 0 50f

* Reset release and enable
vreset reset 0 pwl(0 0 200n 0 202n {vdd})
venable enable 0 pwl(0 0 2u 0 2.002u {vdd})

* Reference current into the NREF diode, as from tune_bias
vbias bias_supply 0 {vdd}
ireference bias_supply nref 10u
xreference nref nref 0 0 sg13_lv_nmos w=2u l=2u
xcnref nref 0 cparasitic c=200f

* VTUNE out of its window above for 10 us, then above for 50 us, then below for 50 us
vtune tune_source 0 pwl(0 {0.5*vdd} 50u {0.5*vdd} 50.5u {vdd-0.1} 60u {vdd-0.1} 60.5u {0.5*vdd}
+ 70u {0.5*vdd} 70.5u {vdd-0.1} 120u {vdd-0.1} 120.5u {0.5*vdd}
+ 150u {0.5*vdd} 150.5u 0.1 200u 0.1 200.5u {0.5*vdd})
rtune tune_source tune 1k
xctune tune 0 cparasitic c=50f

* Window comparator on transistors
xwindow tune outside nref vdd 0 vtune_window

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

.tran 5n 250u

* Read the searches and the two restarts
.meas tran done_first when v(done)={0.5*vdd} rise=1
.meas tran restart_high when v(done)={0.5*vdd} fall=1
.meas tran done_second when v(done)={0.5*vdd} rise=2
.meas tran restart_low when v(done)={0.5*vdd} fall=2
.meas tran done_third when v(done)={0.5*vdd} rise=3
.meas tran search_us param='(done_first - 2u) * 1e6'
.meas tran restart_high_us param='(restart_high - 70u) * 1e6'
.meas tran restart_low_us param='(restart_low - 150u) * 1e6'
.meas tran search_again_us param='(done_third - restart_low) * 1e6'
.meas tran code_final find par('(8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / vdd') at=249u
.meas tran fault_final find par('v(fault) / vdd') at=249u
.end
