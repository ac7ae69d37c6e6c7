Model fit: gm cells, integrator admittance, bank switch, capacitors and resistor at a held VTUNE

.include $ROOT/circuits/integrator.sp

.param vtune_hold=0.6 code0=0 code1=1 code2=1 code3=0 scale1=1.771 scale2=0.773

* supply, bias and references
vsupply vdd 0 {vdd}
iref vdd iref 10u
vtune_source tune_source 0 {vtune_hold}
rtune tune_source vtune 10k
xbias iref vtune ibias vpc vnc nref vcm vmid vdd 0 tune_bias
xwi ibias 0 cparasitic c=200f
xwp vpc 0 cparasitic c=200f
xwn vnc 0 cparasitic c=200f

* code lines
vcode0 b0 0 {code0*vdd}
vcode1 b1 0 {code1*vdd}
vcode2 b2 0 {code2*vdd}
vcode3 b3 0 {code3*vdd}
vlow blow 0 0
vhigh bhigh 0 {vdd}

* open cells, unit and both damping scales, 1 V differential at the pins
vipu ipu vcm dc 0 ac 0.5
vinu inu vcm dc 0 ac -0.5
xou ipu inu oup oun ocu ibias vpc vnc vdd 0 gm_cell scale=1
xouf oup oun vcm ocu ibias vdd 0 gm_cmfb
vip1 ip1 vcm dc 0 ac 0.5
vin1 in1 vcm dc 0 ac -0.5
xo1 ip1 in1 o1p o1n oc1 ibias vpc vnc vdd 0 gm_cell scale={scale1}
xo1f o1p o1n vcm oc1 ibias vdd 0 gm_cmfb
vip2 ip2 vcm dc 0 ac 0.5
vin2 in2 vcm dc 0 ac -0.5
xo2 ip2 in2 o2p o2n oc2 ibias vpc vnc vdd 0 gm_cell scale={scale2}
xo2f o2p o2n vcm oc2 ibias vdd 0 gm_cmfb

* shorted cells, each into a noiseless 100 ohm load, for Gm, noise and the large-signal curve
vlpu lpu vcm dc 0 ac 0.5
vlnu lnu vcm dc 0 ac -0.5
xlu lpu lnu lup lun lcu ibias vpc vnc vdd 0 gm_cell scale=1
xluf lup lun vcm lcu ibias vdd 0 gm_cmfb
glu lup lun lup lun 0.01
vlp1 lp1 vcm dc 0 ac 0.5
vln1 ln1 vcm dc 0 ac -0.5
xl1 lp1 ln1 l1p l1n lc1 ibias vpc vnc vdd 0 gm_cell scale={scale1}
xl1f l1p l1n vcm lc1 ibias vdd 0 gm_cmfb
gl1 l1p l1n l1p l1n 0.01
vlp2 lp2 vcm dc 0 ac 0.5
vln2 ln2 vcm dc 0 ac -0.5
xl2 lp2 ln2 l2p l2n lc2 ibias vpc vnc vdd 0 gm_cell scale={scale2}
xl2f l2p l2n vcm lc2 ibias vdd 0 gm_cmfb
gl2 l2p l2n l2p l2n 0.01

* shorted unit cells with their inputs 20 and 40 mV above VCM, for Gm against the input common mode
vshift20 cm20 vcm 0.02
vshift40 cm40 vcm 0.04
vlp20 lp20 cm20 dc 0 ac 0.5
vln20 ln20 cm20 dc 0 ac -0.5
xl20 lp20 ln20 l20p l20n lc20 ibias vpc vnc vdd 0 gm_cell scale=1
xl20f l20p l20n vcm lc20 ibias vdd 0 gm_cmfb
gl20 l20p l20n l20p l20n 0.01
vlp40 lp40 cm40 dc 0 ac 0.5
vln40 ln40 cm40 dc 0 ac -0.5
xl40 lp40 ln40 l40p l40n lc40 ibias vpc vnc vdd 0 gm_cell scale=1
xl40f l40p l40n vcm lc40 ibias vdd 0 gm_cmfb
gl40 l40p l40n l40p l40n 0.01

* replicas of the four slave nodes with their cells, inputs on VCM, for each node's common mode
xn1 vcm vcm n1p n1n b0 b1 b2 b3 n1c ibias vpc vnc vcm vdd 0 integrator
xn1d n1n n1p n1p n1n n1c ibias vpc vnc vdd 0 gm_cell scale={scale1}
xn1k vcm vcm n1p n1n n1c ibias vpc vnc vdd 0 gm_cell scale=1
xn1w1 n1p 0 cparasitic c=20f
xn1w2 n1n 0 cparasitic c=20f
xn2 vcm vcm n2p n2n b0 b1 b2 b3 n2c ibias vpc vnc vcm vdd 0 integrator
xn3 vcm vcm n3p n3n b0 b1 b2 b3 n3c ibias vpc vnc vcm vdd 0 integrator
xn3d n3n n3p n3p n3n n3c ibias vpc vnc vdd 0 gm_cell scale={scale2}
xn3k vcm vcm n3p n3n n3c ibias vpc vnc vdd 0 gm_cell scale=1
xn3w1 n3p 0 cparasitic c=20f
xn3w2 n3n 0 cparasitic c=20f
xn4 vcm vcm n4p n4n b0 b1 b2 b3 n4c ibias vpc vnc vcm vdd 0 integrator cload=0.5p
cn4p n4p 0 0.5p
cn4n n4n 0 0.5p

* unit cell for the DC sweep, its inputs driven apart around VCM
vsweep sweep_p vcm dc 0
esweep sweep_n vcm sweep_p vcm -1
xdu sweep_p sweep_n dup dun dcu ibias vpc vnc vdd 0 gm_cell scale=1
xduf dup dun vcm dcu ibias vdd 0 gm_cmfb
gdu dup dun dup dun 0.01

* integrators with their inputs on VCM, a 1 A differential test current into their outputs
xis vcm vcm isp isn b0 b1 b2 b3 isc ibias vpc vnc vcm vdd 0 integrator
iis isp isn dc 0 ac 1
xiz vcm vcm izp izn blow blow blow blow izc ibias vpc vnc vcm vdd 0 integrator
iiz izp izn dc 0 ac 1
xif vcm vcm ifp ifn bhigh bhigh bhigh bhigh ifc ibias vpc vnc vcm vdd 0 integrator
iif ifp ifn dc 0 ac 1

* bank switch of one unit, on and off, its drain driven at 0 V as in the bank
vson son 0 dc 0 ac 1
xson son 0 bhigh 0 cap_bank_switch units=1 ; its second side shorted, so the source sees one switch
vsoff soff 0 dc 0 ac 1
xsoff soff 0 blow 0 cap_bank_switch units=1

* bank unit capacitor and the integrator's floor with no load, 0.5 pF and 120 fF of load
vcu cu 0 dc {vdd/2} ac 1
xcu cu 0 cap_cmim w=26.17u l=26.17u
vcf cf 0 dc {vdd/2} ac 1
xcf cf 0 cap_cmim w={sqrt(1.5p/1.5e-15)*1u} l={sqrt(1.5p/1.5e-15)*1u}
vco co 0 dc {vdd/2} ac 1
xco co 0 cap_cmim w={sqrt(1.0p/1.5e-15)*1u} l={sqrt(1.0p/1.5e-15)*1u}
vcm2 cm2 0 dc {vdd/2} ac 1
xcm2 cm2 0 cap_cmim w={sqrt(1.38p/1.5e-15)*1u} l={sqrt(1.38p/1.5e-15)*1u}

* degeneration resistor of the unit cell
vres rr 0 0.1
xres rr 0 0 rsil w=1u l=700u

.control
set num_threads=1

* Prove the operating point, VTUNE on its hold and the cells' outputs near VCM
op
echo "progress: operating point done"
let vtune_op = v(vtune)
let vcm_op = v(vcm)
let out_cm_mv = 1e3 * ((v(oup) + v(oun)) / 2 - v(vcm))
let resistor_ohm = -0.1 / i(vres)
let pair_gm_us = 1e6 * @n.xou.xm1.nsg13_lv_nmos[gm]
let pair_id_ua = 1e6 * abs(@n.xou.xm1.nsg13_lv_nmos[ids])
let tail_gm_us = 1e6 * @n.xou.xm3.nsg13_lv_nmos[gm]
let tail_id_ua = 1e6 * abs(@n.xou.xm3.nsg13_lv_nmos[ids])
print vtune_op vcm_op out_cm_mv resistor_ohm pair_gm_us pair_id_ua tail_gm_us tail_id_ua
let node1_cm_mv = 1e3 * ((v(n1p) + v(n1n)) / 2 - v(vcm))
let node2_cm_mv = 1e3 * ((v(n2p) + v(n2n)) / 2 - v(vcm))
let node3_cm_mv = 1e3 * ((v(n3p) + v(n3n)) / 2 - v(vcm))
let node4_cm_mv = 1e3 * ((v(n4p) + v(n4n)) / 2 - v(vcm))
print node1_cm_mv node2_cm_mv node3_cm_mv node4_cm_mv

* Admittances and gains from 1 kHz to 10 MHz, as real and imaginary parts
ac dec 20 1k 10meg
echo "progress: ac sweep done"
let aou = v(oup) - v(oun)
let ao1 = v(o1p) - v(o1n)
let ao2 = v(o2p) - v(o2n)
let alu = v(lup) - v(lun)
let al20 = v(l20p) - v(l20n)
let al40 = v(l40p) - v(l40n)
let al1 = v(l1p) - v(l1n)
let al2 = v(l2p) - v(l2n)
let yiu = -i(vipu)
let yi1 = -i(vip1)
let yi2 = -i(vip2)
let yis = 1 / (v(isn) - v(isp))
let yiz = 1 / (v(izn) - v(izp))
let yif = 1 / (v(ifn) - v(ifp))
let yson = -i(vson)
let ysoff = -i(vsoff)
let ycu = -i(vcu)
let ycf = -i(vcf)
let yco = -i(vco)
let ycm2 = -i(vcm2)
wrdata blocks_ac.txt real(aou) imag(aou) real(ao1) imag(ao1) real(ao2) imag(ao2) real(alu) imag(alu) real(al1) imag(al1) real(al2) imag(al2) real(yiu) imag(yiu) real(yi1) imag(yi1) real(yi2) imag(yi2) real(yis) imag(yis) real(yiz) imag(yiz) real(yif) imag(yif) real(yson) imag(yson) real(ysoff) imag(ysoff) real(ycu) imag(ycu) real(ycf) imag(ycf) real(yco) imag(yco) real(ycm2) imag(ycm2) real(al20) imag(al20) real(al40) imag(al40)

* Output noise of each shorted cell across its noiseless load
noise v(lup,lun) vlpu dec 20 10 1meg
setplot noise1
wrdata noise_unit.txt onoise_spectrum
setplot const
noise v(l1p,l1n) vlp1 dec 20 10 1meg
setplot noise3
wrdata noise_scale1.txt onoise_spectrum
setplot const
noise v(l2p,l2n) vlp2 dec 20 10 1meg
setplot noise5
wrdata noise_scale2.txt onoise_spectrum
echo "progress: noise done"

* Large-signal curve of the unit cell
dc vsweep -0.2 0.2 0.002
let sweep_i = 0.01 * (v(dup) - v(dun))
wrdata blocks_dc.txt sweep_i
echo "progress: dc sweep done"
.endc
.end
