Whole filter held at its locked code and tuning voltage, small signal

.include $ROOT/circuits/integrator.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/slave.sp
.include $ROOT/circuits/lpf_top.sp

.param code0=0 code1=1 code2=1 code3=0 vtune_hold=0.6

* Supply and reference current
vsupply vdd 0 dc {vdd} ac 0
iref vdd iref 10u

* Reference held low, since the small-signal runs see only its operating point
vreference reference_source 0 0
rreference reference_source reference 1k

* Hold the searched code and the tuning voltage, with EN low.
* EN low keeps the master in its preset, because with EN high its DC state is the unstable centre of
* an oscillator and the operating point failed in mismatch samples. The slave sees the same bias lines.
venable enable 0 0
vdone done 0 {vdd}
vhold hold 0 {vdd}
vcode0 code0 0 {code0*vdd}
vcode1 code1 0 {code1*vdd}
vcode2 code2 0 {code2*vdd}
vcode3 code3 0 {code3*vdd}
vtune_source tune_source 0 {vtune_hold}
rtune tune_source vtune 10k

* Differential input through 1 kohm a side
vinp inp_source vcm dc 0 ac 0.5
vinn inn_source vcm dc 0 ac 0.5 180
rinp inp_source inp 1k
rinn inn_source inn 1k
coutp outp 0 0.5p
coutn outn 0 0.5p

* Filter
xdut vdd 0 inp inn outp outn vcm iref reference enable hold vtune osc code0 code1 code2 code3 done outside lpf_top

* Start the amplitude loop's hold near the level at which the preset holds it while EN is low
.nodeset v(xdut.xcore.xl_hold)=0.8

.control

* Prove the operating point, which must hold VTUNE on its source
op
let vtune_op = v(vtune)
print vtune_op

* Gain
ac dec 100 1k 10meg
let gain = db(v(outp) - v(outn))
let magnitude = mag(v(outp) - v(outn))
wrdata gain.txt gain
meas ac signal_gain find magnitude at=100k

* Sections, each from its input to its lowpass node
let section1 = (v(xdut.xslave.s2p) - v(xdut.xslave.s2n)) / (v(inp) - v(inn))
let section2 = (v(outp) - v(outn)) / (v(xdut.xslave.s2p) - v(xdut.xslave.s2n))
wrdata sections.txt real(section1) imag(section1) real(section2) imag(section2)

* Noise
noise v(outp,outn) vinp dec 50 10 1meg
setplot noise1
wrdata noise.txt onoise_spectrum

* Supply rejection
alter vinp acmag=0
alter vinn acmag=0
alter vsupply acmag=1
ac lin 3 99k 101k
let magnitude = mag(v(outp) - v(outn))
meas ac supply_gain find magnitude at=100k
.endc

.end
