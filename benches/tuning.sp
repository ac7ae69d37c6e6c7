gm cell tuning range and tuning gain

.include ../circuits/gm_cell.sp
.include ../circuits/gm_cmfb.sp
.include ../circuits/tune_bias.sp

* supply
VDD vdd 0 {vdd}

* bias and cells bottom of the tuning range
Ilow vdd iref_low 10u
VTlow vt_low 0 {0.25}
RTlow vt_low vtune_low 100k
XBlow iref_low vtune_low ibias_low vpc_low vnc_low nref_low vcm_low vmid_low vdd 0 tune_bias
XWIlow ibias_low 0 cparasitic c=50f
VPlow sp_low vcm_low dc 0 ac 0.5
VNlow sn_low vcm_low dc 0 ac -0.5
RPlow sp_low inp_low 1k
RNlow sn_low inn_low 1k
XAlow inp_low inn_low ap_low an_low acmc_low ibias_low vpc_low vnc_low vdd 0 gm_cell
XAFlow ap_low an_low vcm_low acmc_low ibias_low vdd 0 gm_cmfb
XLlow inp_low inn_low lp_low ln_low lcmc_low ibias_low vpc_low vnc_low vdd 0 gm_cell
XLFlow lp_low ln_low vcm_low lcmc_low ibias_low vdd 0 gm_cmfb
RLlow lp_low ln_low 10k

* bias and cells below VMID
Iminus vdd iref_minus 10u
VTminus vt_minus 0 {vdd/2-0.02}
RTminus vt_minus vtune_minus 100k
XBminus iref_minus vtune_minus ibias_minus vpc_minus vnc_minus nref_minus vcm_minus vmid_minus vdd 0 tune_bias
XWIminus ibias_minus 0 cparasitic c=50f
VPminus sp_minus vcm_minus dc 0 ac 0.5
VNminus sn_minus vcm_minus dc 0 ac -0.5
RPminus sp_minus inp_minus 1k
RNminus sn_minus inn_minus 1k
XAminus inp_minus inn_minus ap_minus an_minus acmc_minus ibias_minus vpc_minus vnc_minus vdd 0 gm_cell
XAFminus ap_minus an_minus vcm_minus acmc_minus ibias_minus vdd 0 gm_cmfb
XLminus inp_minus inn_minus lp_minus ln_minus lcmc_minus ibias_minus vpc_minus vnc_minus vdd 0 gm_cell
XLFminus lp_minus ln_minus vcm_minus lcmc_minus ibias_minus vdd 0 gm_cmfb
RLminus lp_minus ln_minus 10k

* bias and cells at VMID
Imid vdd iref_mid 10u
VTmid vt_mid 0 {vdd/2}
RTmid vt_mid vtune_mid 100k
XBmid iref_mid vtune_mid ibias_mid vpc_mid vnc_mid nref_mid vcm_mid vmid_mid vdd 0 tune_bias
XWImid ibias_mid 0 cparasitic c=50f
VPmid sp_mid vcm_mid dc 0 ac 0.5
VNmid sn_mid vcm_mid dc 0 ac -0.5
RPmid sp_mid inp_mid 1k
RNmid sn_mid inn_mid 1k
XAmid inp_mid inn_mid ap_mid an_mid acmc_mid ibias_mid vpc_mid vnc_mid vdd 0 gm_cell
XAFmid ap_mid an_mid vcm_mid acmc_mid ibias_mid vdd 0 gm_cmfb
XLmid inp_mid inn_mid lp_mid ln_mid lcmc_mid ibias_mid vpc_mid vnc_mid vdd 0 gm_cell
XLFmid lp_mid ln_mid vcm_mid lcmc_mid ibias_mid vdd 0 gm_cmfb
RLmid lp_mid ln_mid 10k

* bias and cells above VMID
Iplus vdd iref_plus 10u
VTplus vt_plus 0 {vdd/2+0.02}
RTplus vt_plus vtune_plus 100k
XBplus iref_plus vtune_plus ibias_plus vpc_plus vnc_plus nref_plus vcm_plus vmid_plus vdd 0 tune_bias
XWIplus ibias_plus 0 cparasitic c=50f
VPplus sp_plus vcm_plus dc 0 ac 0.5
VNplus sn_plus vcm_plus dc 0 ac -0.5
RPplus sp_plus inp_plus 1k
RNplus sn_plus inn_plus 1k
XAplus inp_plus inn_plus ap_plus an_plus acmc_plus ibias_plus vpc_plus vnc_plus vdd 0 gm_cell
XAFplus ap_plus an_plus vcm_plus acmc_plus ibias_plus vdd 0 gm_cmfb
XLplus inp_plus inn_plus lp_plus ln_plus lcmc_plus ibias_plus vpc_plus vnc_plus vdd 0 gm_cell
XLFplus lp_plus ln_plus vcm_plus lcmc_plus ibias_plus vdd 0 gm_cmfb
RLplus lp_plus ln_plus 10k

* bias and cells top of the tuning range
Ihigh vdd iref_high 10u
VThigh vt_high 0 {vdd-0.25}
RThigh vt_high vtune_high 100k
XBhigh iref_high vtune_high ibias_high vpc_high vnc_high nref_high vcm_high vmid_high vdd 0 tune_bias
XWIhigh ibias_high 0 cparasitic c=50f
VPhigh sp_high vcm_high dc 0 ac 0.5
VNhigh sn_high vcm_high dc 0 ac -0.5
RPhigh sp_high inp_high 1k
RNhigh sn_high inn_high 1k
XAhigh inp_high inn_high ap_high an_high acmc_high ibias_high vpc_high vnc_high vdd 0 gm_cell
XAFhigh ap_high an_high vcm_high acmc_high ibias_high vdd 0 gm_cmfb
XLhigh inp_high inn_high lp_high ln_high lcmc_high ibias_high vpc_high vnc_high vdd 0 gm_cell
XLFhigh lp_high ln_high vcm_high lcmc_high ibias_high vdd 0 gm_cmfb
RLhigh lp_high ln_high 10k

* bias and cells 20 mV below the VTUNE at lock, moved by the loop below
Ilocka vdd iref_locka 10u
VTlocka vt_locka 0 {vdd/2-0.02}
RTlocka vt_locka vtune_locka 100k
XBlocka iref_locka vtune_locka ibias_locka vpc_locka vnc_locka nref_locka vcm_locka vmid_locka vdd 0 tune_bias
XWIlocka ibias_locka 0 cparasitic c=50f
VPlocka sp_locka vcm_locka dc 0 ac 0.5
VNlocka sn_locka vcm_locka dc 0 ac -0.5
RPlocka sp_locka inp_locka 1k
RNlocka sn_locka inn_locka 1k
XAlocka inp_locka inn_locka ap_locka an_locka acmc_locka ibias_locka vpc_locka vnc_locka vdd 0 gm_cell
XAFlocka ap_locka an_locka vcm_locka acmc_locka ibias_locka vdd 0 gm_cmfb
XLlocka inp_locka inn_locka lp_locka ln_locka lcmc_locka ibias_locka vpc_locka vnc_locka vdd 0 gm_cell
XLFlocka lp_locka ln_locka vcm_locka lcmc_locka ibias_locka vdd 0 gm_cmfb
RLlocka lp_locka ln_locka 10k

* bias and cells 20 mV above the VTUNE at lock, moved by the loop below
Ilockb vdd iref_lockb 10u
VTlockb vt_lockb 0 {vdd/2+0.02}
RTlockb vt_lockb vtune_lockb 100k
XBlockb iref_lockb vtune_lockb ibias_lockb vpc_lockb vnc_lockb nref_lockb vcm_lockb vmid_lockb vdd 0 tune_bias
XWIlockb ibias_lockb 0 cparasitic c=50f
VPlockb sp_lockb vcm_lockb dc 0 ac 0.5
VNlockb sn_lockb vcm_lockb dc 0 ac -0.5
RPlockb sp_lockb inp_lockb 1k
RNlockb sn_lockb inn_lockb 1k
XAlockb inp_lockb inn_lockb ap_lockb an_lockb acmc_lockb ibias_lockb vpc_lockb vnc_lockb vdd 0 gm_cell
XAFlockb ap_lockb an_lockb vcm_lockb acmc_lockb ibias_lockb vdd 0 gm_cmfb
XLlockb inp_lockb inn_lockb lp_lockb ln_lockb lcmc_lockb ibias_lockb vpc_lockb vnc_lockb vdd 0 gm_cell
XLFlockb lp_lockb ln_lockb vcm_lockb lcmc_lockb ibias_lockb vdd 0 gm_cmfb
RLlockb lp_lockb ln_lockb 10k

.control
save all @n.xbhigh.xm8.nsg13_lv_nmos[vds] @n.xbhigh.xm8.nsg13_lv_nmos[vdss] @n.xbhigh.xm9.nsg13_lv_nmos[vds] @n.xbhigh.xm9.nsg13_lv_nmos[vdss]
op
echo "progress: operating point done"

* Keep VMID and the ends of the VTUNE range for the search below
let vtune_mid = v(vt_mid)
let vtune_bottom = v(vt_low)
let vtune_top = v(vt_high)
set vtune_lock = "$&vtune_mid"
set vtune_bottom = "$&vtune_bottom"
set vtune_top = "$&vtune_top"
let bias_ibias_mid = v(ibias_mid)
print bias_ibias_mid
print v(ibias_low) v(ibias_mid) v(ibias_high) v(xbhigh.sv1) v(xbhigh.sv2) v(xblow.sv1) v(xblow.sv2) v(xbhigh.pn) v(xbhigh.pd)

* input devices of the V to I at the top of the VTUNE range
let vtoi_vtune_headroom_mv = 1000*(abs(@n.xbhigh.xm8.nsg13_lv_nmos[vds]) - abs(@n.xbhigh.xm8.nsg13_lv_nmos[vdss]))
let vtoi_vmid_headroom_mv = 1000*(abs(@n.xbhigh.xm9.nsg13_lv_nmos[vds]) - abs(@n.xbhigh.xm9.nsg13_lv_nmos[vdss]))
print vtoi_vtune_headroom_mv vtoi_vmid_headroom_mv
ac lin 1 1 1

* transconductance from the loaded and unloaded gains
let aopen_low = mag(v(ap_low,an_low)/v(inp_low,inn_low))
let aload_low = mag(v(lp_low,ln_low)/v(inp_low,inn_low))
let gm_low = aload_low/10e3/(1-aload_low/aopen_low)
let aopen_minus = mag(v(ap_minus,an_minus)/v(inp_minus,inn_minus))
let aload_minus = mag(v(lp_minus,ln_minus)/v(inp_minus,inn_minus))
let gm_minus = aload_minus/10e3/(1-aload_minus/aopen_minus)
let aopen_mid = mag(v(ap_mid,an_mid)/v(inp_mid,inn_mid))
let aload_mid = mag(v(lp_mid,ln_mid)/v(inp_mid,inn_mid))
let gm_mid = aload_mid/10e3/(1-aload_mid/aopen_mid)
let aopen_plus = mag(v(ap_plus,an_plus)/v(inp_plus,inn_plus))
let aload_plus = mag(v(lp_plus,ln_plus)/v(inp_plus,inn_plus))
let gm_plus = aload_plus/10e3/(1-aload_plus/aopen_plus)
let aopen_high = mag(v(ap_high,an_high)/v(inp_high,inn_high))
let aload_high = mag(v(lp_high,ln_high)/v(inp_high,inn_high))
let gm_high = aload_high/10e3/(1-aload_high/aopen_high)

* range, and tuning gain of the untuned cell over the nominal 8 pF
let gm_low_pct = 100*(gm_low/gm_mid-1)
let gm_high_pct = 100*(gm_high/gm_mid-1)
let kvco_nominal_mhz_per_v = (gm_plus-gm_minus)/0.04/(2*pi*8e-12)/1e6
let gm_mid_us = gm_mid*1e6
print gm_low_pct
print gm_high_pct
print kvco_nominal_mhz_per_v
print gm_mid_us

* Search the code at VMID as cap_search does, with C(code) = 8 pF (0.60 + 0.063 code).
* Bit 3 down to 0 stays set when eight master periods span at most 65 counts of both
* CLK edges. The count is taken as rounded, so a bit stays set below 65.5 counts.
let code = 0
let trial_bit = 8
repeat 4
  let trial = code + trial_bit
  let counts = 64e6*2*pi*8e-12*(0.6+0.063*trial)/gm_mid
  if counts < 65.5
    let code = trial
  end
  let trial_bit = trial_bit/2
end
print code
let gm_target = 2*pi*1e6*8e-12*(0.6+0.063*code)
set gm_target = "$&gm_target"

* Find the VTUNE at which the cell's Gm puts the master at 1 MHz, by Newton steps from VMID
repeat 6
  alter vtlocka dc = $vtune_lock - 0.02
  alter vtlockb dc = $vtune_lock + 0.02
  ac lin 1 1 1
  let aopen_locka = mag(v(ap_locka,an_locka)/v(inp_locka,inn_locka))
  let aload_locka = mag(v(lp_locka,ln_locka)/v(inp_locka,inn_locka))
  let gm_locka = aload_locka/10e3/(1-aload_locka/aopen_locka)
  let aopen_lockb = mag(v(ap_lockb,an_lockb)/v(inp_lockb,inn_lockb))
  let aload_lockb = mag(v(lp_lockb,ln_lockb)/v(inp_lockb,inn_lockb))
  let gm_lockb = aload_lockb/10e3/(1-aload_lockb/aopen_lockb)
  let gm_lock = (gm_locka+gm_lockb)/2
  let gm_slope = (gm_lockb-gm_locka)/0.04
  let vtune_lock = $vtune_lock
  let gm_lock_error_pct = 100*(gm_lock/$gm_target - 1)
  echo "progress: Gm $&gm_lock_error_pct % from its target at VTUNE $vtune_lock V"
  let vtune_next = vtune_lock + ($gm_target - gm_lock)/gm_slope
  set vtune_lock = "$&vtune_next"
end

* Print the tuning gain at the searched code and lock, once Gm is within 0.1 % of its target
* inside the VTUNE range. (dGm/dVTUNE) / (2 pi C(code)) equals (dGm/dVTUNE) / Gm times 1 MHz
* there, in MHz/V.
print vtune_lock
print gm_lock_error_pct
if abs(gm_lock_error_pct) < 0.1 & vtune_lock > $vtune_bottom & vtune_lock < $vtune_top
  let kvco_mhz_per_v = gm_slope/gm_lock
  print kvco_mhz_per_v
end
.endc
.end
