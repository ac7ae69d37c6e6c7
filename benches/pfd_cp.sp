Phase-frequency detector and charge pump

.include ../circuits/pfd_cp.sp
.include ../circuits/loop_filter.sp

* Supplies and bias
vsupply vdd 0 {vdd}
vsupply_slow vdd_slow 0 {vdd}
vbias bias_supply 0 {vdd}
ireference bias_supply nref 10u
xreference nref nref 0 0 sg13_lv_nmos w=2u l=2u
xcnref nref 0 cparasitic c=200f

* VMID steps to half the supply so that the preset has to settle
vmid_source vmid_step 0 pwl(0 0.3 100n 0.3 200n {0.5*vdd})
rmid vmid_step vmid 10k
xcmid vmid 0 cparasitic c=50f

* Reference at 1 MHz from the search logic, which divides CLK from DONE, through 1 kohm
* into a 1 pF line, about 2 ns edges
vreference reference_source 0 pulse(0 {vdd} 6.25u 1n 1n 499n 1u)
rreference reference_source reference 1k
xcreference reference 0 cparasitic c=1p

* Enable at 1.1 us, search done at 6 us, no hold
venable enable_source 0 pwl(0 0 1.1u 0 1.103u {vdd})
renable enable_source enable 1k
vdone done_source 0 pwl(0 0 6u 0 6.003u {vdd})
rdone done_source done 1k
vhold hold_source 0 0
rhold hold_source hold 1k

* Master 2 % slow and 2 % fast, first edges 20 ns from the reference edge at 6.25 us
vosc_slow osc_slow_source 0 pulse(0 {vdd} 6.27u 2n 2n 508.2n 1.0204u)
rosc_slow osc_slow_source osc_slow 1k
xcosc_slow osc_slow 0 cparasitic c=20f
vosc_fast osc_fast_source 0 pulse(0 {vdd} 6.23u 2n 2n 488.2n 0.9804u)
rosc_fast osc_fast_source osc_fast 1k
xcosc_fast osc_fast 0 cparasitic c=20f

* Loop with the master slow
xslow reference osc_slow enable done hold vmid tune_slow c1_slow nref vdd_slow 0 pfd_cp
xfilter_slow tune_slow c1_slow 0 loop_filter
xctune_slow tune_slow 0 cparasitic c=50f

* Loop with the master fast
xfast reference osc_fast enable done hold vmid tune_fast c1_fast nref vdd 0 pfd_cp
xfilter_fast tune_fast c1_fast 0 loop_filter
xctune_fast tune_fast 0 cparasitic c=50f

* Pump currents into a held VTUNE, UP alone with no master edge, DN alone with no reference
* The held blocks take VMID from the held level so that their preset does not load the VMID line
rosc_none osc_none 0 1k
rreference_none reference_none 0 1k
vheld held 0 {0.5*vdd}
xpump_up reference osc_none enable done hold held tune_up c1_up nref vdd 0 pfd_cp
vmeasure_up tune_up held 0
xfilter_up tune_up c1_up 0 loop_filter
xpump_down reference_none osc_slow enable done hold held tune_down c1_down nref vdd 0 pfd_cp
vmeasure_down tune_down held 0
xfilter_down tune_down c1_down 0 loop_filter

.save v(xslow.reference) v(xslow.down) v(tune_slow) v(c1_slow) v(tune_fast) v(vmid) i(vmeasure_up) i(vmeasure_down) i(vsupply_slow)
.tran 1n 17.5u

.control
run

* Gated reference, which runs only from DONE at 6 us
meas tran reference_first when v(xslow.reference)=0.6 rise=3
meas tran reference_last when v(xslow.reference)=0.6 rise=11
let ref_hz = 8 / (reference_last - reference_first)
print ref_hz

* Preset level while DONE is low
meas tran tune_preset find v(tune_slow) at=5.5u
meas tran c1_preset find v(c1_slow) at=5.5u
meas tran mid_preset find v(vmid) at=5.5u
let preset_err_mv = 1e3 * max(abs(tune_preset - mid_preset), abs(c1_preset - mid_preset))
print preset_err_mv

* Pump currents
meas tran up_current avg i(vmeasure_up) from=8u to=10u
meas tran down_current avg i(vmeasure_down) from=8u to=10u
let icp_up_ua = up_current * 1e6
let icp_dn_ua = -down_current * 1e6
let icp_mismatch_pct = 200 * (icp_up_ua - icp_dn_ua) / (icp_up_ua + icp_dn_ua)
print icp_up_ua icp_dn_ua icp_mismatch_pct

* Reset overlap, the width of a DN pulse while the master lags
meas tran down_on when v(xslow.down)=0.6 rise=3
meas tran down_off when v(xslow.down)=0.6 fall=3
let reset_ns = (down_off - down_on) * 1e9
print reset_ns

* Direction of VTUNE, averaged over one reference period at each end
meas tran slow_start avg v(tune_slow) from=7u to=8u
meas tran slow_end avg v(tune_slow) from=16u to=17u
meas tran fast_start avg v(tune_fast) from=7u to=8u
meas tran fast_end avg v(tune_fast) from=16u to=17u
let vtune_slope_slow = (slow_end - slow_start) / 9
let vtune_slope_fast = (fast_end - fast_start) / 9
print vtune_slope_slow vtune_slope_fast

* Supply current of one block while it pumps
meas tran supply_current avg i(vsupply_slow) from=7u to=17u
let idd_ua = -supply_current * 1e6
print idd_ua
.endc
.end
