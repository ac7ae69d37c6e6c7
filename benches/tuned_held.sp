Whole filter held at its locked code and tuning voltage, 100 kHz input

.include $ROOT/circuits/integrator.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/slave.sp
.include $ROOT/circuits/lpf_top.sp

.param code0=0 code1=1 code2=1 code3=0 vtune_hold=0.6 tstop=50u tmax=20n
.csparam tstop={tstop}
.csparam tmax={tmax}

* Supply and reference current at their final values, so that the operating point
* already holds C1 and VTUNE at the locked level and the preset never acts
vsupply vdd 0 {vdd}
iref vdd iref 10u

* Hold the reference low, since HOLD stops the pump and nothing measured here needs it
vreference reference_source 0 0
rreference reference_source reference 1k

* Hold the searched code and the tuning voltage, and raise EN at 1 us to kick the master
venable enable 0 pwl(0 0 1u 0 1.005u {vdd})
vdone done 0 {vdd}
vhold hold 0 {vdd}
vcode0 code0 0 {code0*vdd}
vcode1 code1 0 {code1*vdd}
vcode2 code2 0 {code2*vdd}
vcode3 code3 0 {code3*vdd}
vtune_source tune_source 0 {vtune_hold}
rtune tune_source vtune 10k

* Input of 200 mVpp differential at 100 kHz through 1 kohm a side
vinp inp_source vcm dc 0 sin(0 50m 100k)
vinn inn_source vcm dc 0 sin(0 -50m 100k)
rinp inp_source inp 1k
rinn inn_source inn 1k
coutp outp 0 0.5p
coutn outn 0 0.5p

* Filter
xdut vdd 0 inp inn outp outn vcm iref reference enable hold vtune osc code0 code1 code2 code3 done outside lpf_top

* Prove the operating point, which must start VTUNE on its hold
.meas tran vtune_start find v(vtune) at=0

* Start the amplitude loop's hold near the level at which the preset holds it while EN is low.
* Without it the operating point failed in most mismatch samples.
.nodeset v(xdut.xcore.xl_hold)=0.8

* Hold the truncation error to a seventh of ngspice's default, because at the default the held
* transients of several mismatch samples stopped with a time step too small 1.3 us after EN
.option trtol=1

.control
save v(osc) v(outp) v(outn) v(vtune)

* Write the operating point with EN low, the start of the next held deck, and the end, the
* start of the small-signal deck
op
wrnodev held_op.ic
tran 10n $&tstop 0 $&tmax
wrnodev held_end.ic
let output = v(outp) - v(outn)
wrdata master.txt v(osc)
wrdata output.txt output
.endc

.end
