gm cell transconductance, gain, supply current and common-mode loop margin

.include ../circuits/gm_cell.sp
.include ../circuits/gm_cmfb.sp
.include ../circuits/cap_bank.sp
.include ../circuits/tune_bias.sp

* supply and references
VDD vdd 0 {vdd}
VDDU vddu 0 {vdd}
IREF vdd iref 10u
VTUNE vtune_src 0 {vdd/2}
RTUNE vtune_src vtune 100k
XBIAS iref vtune ibias vpc vnc nref vcm vmid vdd 0 tune_bias
XW1 ibias 0 cparasitic c=50f
XW2 vpc 0 cparasitic c=50f

* differential stimulus through 1 kohm a side
VINP sp vcm dc 0 ac 0.5
VINN sn vcm dc 0 ac -0.5
RSP sp inp 1k
RSN sn inn 1k

* unit cell on its own supply, unloaded
XA inp inn ap an acmc ibias vpc vnc vddu 0 gm_cell
XAF ap an vcm acmc ibias vddu 0 gm_cmfb

* unit cell with a 10 kohm differential load
XL inp inn lp ln lcmc ibias vpc vnc vdd 0 gm_cell
XLF lp ln vcm lcmc ibias vdd 0 gm_cmfb
RL lp ln 10k

* common-mode test source for the loop breaks
VT test 0 dc 0 ac 1
VHI hi 0 {vdd}
RHI hi bhi 1k
RLO 0 blo 1k

* node 1 of a damped loop at code 0, built from the integrator's parts
XI0 vcm vcm p0 n0 c0 ibias vpc vnc vdd 0 gm_cell
XD0 n0 p0 p0 n0 c0 ibias vpc vnc vdd 0 gm_cell scale=1.848
XK0 vcm vcm p0 n0 c0 ibias vpc vnc vdd 0 gm_cell
XF0 s0p s0n vcm c0 ibias vdd 0 gm_cmfb
XN0 p0 n0 q0p q0n qc0 ibias vpc vnc vdd 0 gm_cell
XNF0 q0p q0n vcm qc0 ibias vdd 0 gm_cmfb
XC10 p0 n0 cap_cmim w=35.59u l=35.59u
XC20 n0 p0 cap_cmim w=35.59u l=35.59u
XC30 p0 0 cap_cmim w=31.62u l=31.62u
XC40 n0 0 cap_cmim w=31.62u l=31.62u
XB0 p0 n0 blo blo blo blo vdd 0 cap_bank
XWP0 p0 0 cparasitic c=30f
XWN0 n0 0 cparasitic c=30f
XWC0 c0 0 cparasitic c=30f

* break the loop at the sense inputs, keeping the operating point
LBP0 p0 s0p 1e6
LBN0 n0 s0n 1e6
CBP0 test s0p 1
CBN0 test s0n 1

* node 1 of a damped loop at code 15
XI15 vcm vcm p15 n15 c15 ibias vpc vnc vdd 0 gm_cell
XD15 n15 p15 p15 n15 c15 ibias vpc vnc vdd 0 gm_cell scale=1.848
XK15 vcm vcm p15 n15 c15 ibias vpc vnc vdd 0 gm_cell
XF15 s15p s15n vcm c15 ibias vdd 0 gm_cmfb
XN15 p15 n15 q15p q15n qc15 ibias vpc vnc vdd 0 gm_cell
XNF15 q15p q15n vcm qc15 ibias vdd 0 gm_cmfb
XC115 p15 n15 cap_cmim w=35.59u l=35.59u
XC215 n15 p15 cap_cmim w=35.59u l=35.59u
XC315 p15 0 cap_cmim w=31.62u l=31.62u
XC415 n15 0 cap_cmim w=31.62u l=31.62u
XB15 p15 n15 bhi bhi bhi bhi vdd 0 cap_bank
XWP15 p15 0 cparasitic c=30f
XWN15 n15 0 cparasitic c=30f
XWC15 c15 0 cparasitic c=30f
LBP15 p15 s15p 1e6
LBN15 n15 s15n 1e6
CBP15 test s15p 1
CBN15 test s15n 1

.control
save inp inn ap an lp ln p0 n0 p15 n15 vcm vnc vpc ibias test vddu#branch
op
echo "progress: operating point done"
let unit_ua = -i(vddu)*1e6
print unit_ua
print v(vcm) v(ap) v(p0) v(p15)
let bias_vnc = v(vnc)
let bias_vpc = v(vpc)
let bias_ibias = v(ibias)
print bias_vnc bias_vpc bias_ibias

* headroom of every signal-path device, Vds less Vdsat
let h_pair = abs(@n.xa.xm1.nsg13_lv_nmos[vds]) - abs(@n.xa.xm1.nsg13_lv_nmos[vdss])
let h_tail = abs(@n.xa.xm3.nsg13_lv_nmos[vds]) - abs(@n.xa.xm3.nsg13_lv_nmos[vdss])
let h_ncasc = abs(@n.xa.xm13.nsg13_lv_nmos[vds]) - abs(@n.xa.xm13.nsg13_lv_nmos[vdss])
let h_pcasc = abs(@n.xa.xm9.nsg13_lv_pmos[vds]) - abs(@n.xa.xm9.nsg13_lv_pmos[vdss])
let h_load = abs(@n.xa.xm5.nsg13_lv_pmos[vds]) - abs(@n.xa.xm5.nsg13_lv_pmos[vdss])
let h_cload = abs(@n.xa.xm7.nsg13_lv_pmos[vds]) - abs(@n.xa.xm7.nsg13_lv_pmos[vdss])
print @n.xa.xm1.nsg13_lv_nmos[vds] @n.xa.xm1.nsg13_lv_nmos[vdss] @n.xa.xm3.nsg13_lv_nmos[vds] @n.xa.xm3.nsg13_lv_nmos[vdss]
print @n.xa.xm13.nsg13_lv_nmos[vds] @n.xa.xm13.nsg13_lv_nmos[vdss] @n.xa.xm9.nsg13_lv_pmos[vds] @n.xa.xm9.nsg13_lv_pmos[vdss]
print @n.xa.xm5.nsg13_lv_pmos[vds] @n.xa.xm5.nsg13_lv_pmos[vdss] @n.xa.xm7.nsg13_lv_pmos[vds] @n.xa.xm7.nsg13_lv_pmos[vdss]
let headroom_pair_mv = 1000*h_pair
let headroom_tail_mv = 1000*h_tail
let headroom_ncasc_mv = 1000*h_ncasc
let headroom_pcasc_mv = 1000*h_pcasc
let headroom_load_mv = 1000*h_load
let headroom_cload_mv = 1000*h_cload
print headroom_pair_mv headroom_tail_mv headroom_ncasc_mv headroom_pcasc_mv headroom_load_mv headroom_cload_mv
let headroom_mv = headroom_pair_mv
if headroom_tail_mv < headroom_mv
  let headroom_mv = headroom_tail_mv
end
if headroom_ncasc_mv < headroom_mv
  let headroom_mv = headroom_ncasc_mv
end
if headroom_pcasc_mv < headroom_mv
  let headroom_mv = headroom_pcasc_mv
end
if headroom_load_mv < headroom_mv
  let headroom_mv = headroom_load_mv
end
if headroom_cload_mv < headroom_mv
  let headroom_mv = headroom_cload_mv
end
print headroom_mv

* gain and transconductance at 1 Hz
ac lin 1 1 1
let aopen = mag(v(ap,an)/v(inp,inn))
let aload = mag(v(lp,ln)/v(inp,inn))
let gm_go = aopen
let gm_us = 1e6*aload/10e3/(1-aload/aopen)
print gm_us
print gm_go

* common-mode loop gain on node 1
ac dec 40 1k 1g
let t0 = -(v(p0)+v(n0))/2/v(test)
let t15 = -(v(p15)+v(n15))/2/v(test)
let t0db = db(t0)
let t15db = db(t15)
let p0deg = 180+180/pi*cph(t0)
let p15deg = 180+180/pi*cph(t15)
meas ac cmfb_fc_code0_hz when t0db=0
meas ac cmfb_fc_code15_hz when t15db=0
meas ac cmfb_pm_code0_deg find p0deg when t0db=0
meas ac cmfb_pm_code15_deg find p15deg when t15db=0
let cmfb_gain_code0_db = t0db[0]
let cmfb_gain_code15_db = t15db[0]
print cmfb_gain_code0_db cmfb_gain_code15_db
.endc
.end
