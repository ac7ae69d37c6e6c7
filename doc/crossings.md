# Crossings

Each block's bench ran once at each crossing of the specification's ranges, on the schematic.
This page is written by `crossings/report.py` (`make crossings`), which ran `signoff sim crossings/crossings.toml BENCH --corner CROSSING`
for every bench and crossing below. Rows are the project's and the specification's limits, and every line that
signoff printed about a row is kept, failures included.

## ss_cold_high

ss, 1.32 V, -40 C, wcs passives.

```
gm_cell:
  gm_cell ss_cold_high: unit_ua=44.41, bias_vnc=1.0442, bias_vpc=0.6608, bias_ibias=0.40312, headroom_pair_mv=256.69, headroom_tail_mv=51.67, headroom_ncasc_mv=20.757, headroom_pcasc_mv=337.71, headroom_load_mv=51.498, headroom_cload_mv=63.174, headroom_mv=20.757, gm_us=60.748, gm_go=559.59, cmfb_fc_code0_hz=1.8229e+06, cmfb_fc_code15_hz=5.4057e+05, cmfb_pm_code0_deg=59.772, cmfb_pm_code15_deg=75.131, cmfb_pm_deg=59.772..75.131, cmfb_gain_code0_db=12.183, cmfb_gain_code15_db=12.183
  row cmfb_stability, met on the schematic: 59.77249 deg (at least 45) at ss_cold_high; 2 values from 59.772 to 75.131
  row gm_gain, met on the schematic: 559.5884 (at least 200) at ss_cold_high
  row gm_headroom, missed on the schematic: 20.75679 mV (at least 50) at ss_cold_high
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/gm_cell_ss_cold_high/spec
tuning:
  tuning ss_cold_high: bias_ibias_mid=0.40312, vtoi_vtune_headroom_mv=526.3, vtoi_vmid_headroom_mv=425.79, gm_low_pct=-31.537, gm_high_pct=19.604, kvco_mhz_per_v=1.2335, gm_mid_us=60.749
  row gm_range_low, met on the schematic: -31.53732 % (at most -15) at ss_cold_high
  row gm_range_high, met on the schematic: 19.60423 % (at least 15) at ss_cold_high
  row vtoi_headroom, met on the schematic: 526.2951 mV (at least 0) at ss_cold_high
  row kvco, missed on the schematic: 1.233484 MHz/V (at least 0.69, at most 1.1) at ss_cold_high
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb; runs in build/crossings/tuning_ss_cold_high/spec
integrator:
  integrator ss_cold_high: ugf_code0_hz=1.8304e+06, ugf_code6_hz=1.1231e+06, ugf_code15_hz=7.109e+05
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/integrator_ss_cold_high/spec
comparator:
  comparator ss_cold_high: t_up=8.9325e-06, t_down=1.8944e-05, v_up=0.0053144, v_down=-0.0054358, hysteresis_mv=10.75, t_cross=3.3002e-05, t_rise=3.3051e-05, t_fall=3.3552e-05, t_next=3.4051e-05, delay_ns=49.31, duty_pct=50.094, i_avg=-1.496e-05, idd_ua=14.96
  Not a sign-off. Schematic of comparator; runs in build/crossings/comparator_ss_cold_high/spec
pfd_cp:
  pfd_cp ss_cold_high: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.29037e-05, timestep = 1.25e-21: trouble with node "nref", run simulation(s) aborted and 1 more; see build/crossings/pfd_cp_ss_cold_high/spec/pfd_cp/ss_cold_high/run.log
  Not a sign-off. Schematic of pfd_cp, loop_filter; runs in build/crossings/pfd_cp_ss_cold_high/spec
master:
  master ss_cold_high: vcm_op_v=0.67542, ibias_op_v=0.40312, ibias_op_ua=9.4292, vd_max=0.066827, vd_min=-0.066816, amplitude_mvpp=133.64, early_max=0.066827, early_min=-0.066816, late_max=0.066784, late_min=-0.066782, amplitude_drift_pct=-0.058327, env1_max=0.07194, env1_min=-0.071147, env2_max=0.067734, env2_min=-0.067909, env3_max=0.067008, env3_min=-0.067009, envelope_5us_mvpp=143.09, envelope_10us_mvpp=135.64, envelope_15us_mvpp=134.02, hold_v=0.83856, hold_preset_v=0.86162, final_mvpp=133.57, limiter_a=8.2278e-06, limiter_ua=8.2278, cm1_v=0.039689, cm2_v=0.026504, cm1_mv=39.689, cm2_mv=26.504, cm_offset_mv=39.689 and 9 more
  row master_startup, met on the schematic: 2.534621 us (at most 10) at ss_cold_high
  row master_amplitude, met on the schematic: 133.6434 mV (at least 100, at most 170) at ss_cold_high
  row master_drift, met on the schematic: -0.05832685 % (at least -2, at most 2) at ss_cold_high
  row master_common_mode, missed on the schematic: 39.68853 mV (at most 10) at ss_cold_high
  row master_error, met on the schematic: 0.3867 % (at least -1, at most 1) at ss_cold_high
  Not a sign-off. Schematic of tune_bias, limiter, comparator, gm_cell, gm_cmfb and 1 more; runs in build/crossings/master_ss_cold_high/spec
untuned:
  untuned ss_cold_high: cutoff_hz=1.1183e+06, dc_gain_db=-0.090884
  row cutoff_untuned, measured on the schematic: 1118282 Hz (no limit) at ss_cold_high
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/untuned_ss_cold_high/spec
```

## ff_hot_low

ff, 1.08 V, 125 C, bcs passives.

```
gm_cell:
  gm_cell ff_hot_low: unit_ua=42.872, bias_vnc=0.72472, bias_vpc=0.58873, bias_ibias=0.23977, headroom_pair_mv=30.099, headroom_tail_mv=11.418, headroom_ncasc_mv=-39.478, headroom_pcasc_mv=107.73, headroom_load_mv=25.585, headroom_cload_mv=30.249, headroom_mv=-39.478, gm_us=39.33, gm_go=138.88, cmfb_fc_code0_hz=1.092e+06, cmfb_fc_code15_hz=3.9016e+05, cmfb_pm_code0_deg=83.322, cmfb_pm_code15_deg=83.829, cmfb_pm_deg=83.322..83.829, cmfb_gain_code0_db=8.9194, cmfb_gain_code15_db=8.9208
  row cmfb_stability, met on the schematic: 83.32179 deg (at least 45) at ff_hot_low; 2 values from 83.322 to 83.829
  row gm_gain, missed on the schematic: 138.8808 (at least 200) at ff_hot_low
  row gm_headroom, missed on the schematic: -39.47774 mV (at least 50) at ff_hot_low
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/gm_cell_ff_hot_low/spec
tuning:
  tuning ff_hot_low: bias_ibias_mid=0.23978, vtoi_vtune_headroom_mv=280.48, vtoi_vmid_headroom_mv=196.07, gm_low_pct=-30.758, gm_high_pct=20.927, kvco_mhz_per_v=0.71288, gm_mid_us=39.332
  row gm_range_low, met on the schematic: -30.75759 % (at most -15) at ff_hot_low
  row gm_range_high, met on the schematic: 20.92653 % (at least 15) at ff_hot_low
  row vtoi_headroom, met on the schematic: 280.4824 mV (at least 0) at ff_hot_low
  row kvco, met on the schematic: 0.7128803 MHz/V (at least 0.69, at most 1.1) at ff_hot_low
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb; runs in build/crossings/tuning_ff_hot_low/spec
integrator:
  integrator ff_hot_low: ugf_code0_hz=1.4368e+06, ugf_code6_hz=8.8387e+05, ugf_code15_hz=5.6078e+05
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/integrator_ff_hot_low/spec
comparator:
  comparator ff_hot_low: t_up=8.6076e-06, t_down=1.8615e-05, v_up=0.0035206, v_down=-0.0035983, hysteresis_mv=7.1189, t_cross=3.3001e-05, t_rise=3.3054e-05, t_fall=3.3553e-05, t_next=3.4054e-05, delay_ns=52.96, duty_pct=49.951, i_avg=-1.5944e-05, idd_ua=15.944
  Not a sign-off. Schematic of comparator; runs in build/crossings/comparator_ff_hot_low/spec
pfd_cp:
  pfd_cp ff_hot_low: the measure reference_last found nothing, and other figures rest on it; see build/crossings/pfd_cp_ff_hot_low/spec/pfd_cp/ff_hot_low/run.log
  Not a sign-off. Schematic of pfd_cp, loop_filter; runs in build/crossings/pfd_cp_ff_hot_low/spec
master:
  master ff_hot_low: vcm_op_v=0.61497, ibias_op_v=0.23977, ibias_op_ua=8.2343, vd_max=0.075455, vd_min=-0.075383, amplitude_mvpp=150.84, early_max=0.073758, early_min=-0.075139, late_max=0.075455, late_min=-0.075383, amplitude_drift_pct=1.3036, env1_max=0.082708, env1_min=-0.087051, env2_max=0.086656, env2_min=-0.086466, env3_max=0.078376, env3_min=-0.077855, envelope_5us_mvpp=169.76, envelope_10us_mvpp=173.12, envelope_15us_mvpp=156.23, hold_v=0.77379, hold_preset_v=0.82181, final_mvpp=150.84, limiter_a=1.0933e-05, limiter_ua=10.933, cm1_v=0.0026902, cm2_v=-3.8303e-05, cm1_mv=2.6902, cm2_mv=-0.038303, cm_offset_mv=2.6902 and 9 more
  row master_startup, met on the schematic: 8.779198 us (at most 10) at ff_hot_low
  row master_amplitude, met on the schematic: 150.8383 mV (at least 100, at most 170) at ff_hot_low
  row master_drift, met on the schematic: 1.303604 % (at least -2, at most 2) at ff_hot_low
  row master_common_mode, met on the schematic: 2.690163 mV (at most 10) at ff_hot_low
  row master_error, met on the schematic: -0.2853591 % (at least -1, at most 1) at ff_hot_low
  Not a sign-off. Schematic of tune_bias, limiter, comparator, gm_cell, gm_cmfb and 1 more; runs in build/crossings/master_ff_hot_low/spec
untuned:
  untuned ff_hot_low: cutoff_hz=8.3136e+05, dc_gain_db=-0.14239
  row cutoff_untuned, measured on the schematic: 831364.1 Hz (no limit) at ff_hot_low
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/untuned_ff_hot_low/spec
```

## ss_hot_fast_passives

ss, 1.08 V, 125 C, bcs passives.

```
gm_cell:
  gm_cell ss_hot_fast_passives: unit_ua=40.507, bias_vnc=0.8304, bias_vpc=0.50029, bias_ibias=0.32422, headroom_pair_mv=71.009, headroom_tail_mv=-17.924, headroom_ncasc_mv=-8.0765, headroom_pcasc_mv=74.871, headroom_load_mv=19.389, headroom_cload_mv=24.067, headroom_mv=-17.924, gm_us=38.102, gm_go=213.51, cmfb_fc_code0_hz=5.9733e+05, cmfb_fc_code15_hz=2.5105e+05, cmfb_pm_code0_deg=122.89, cmfb_pm_code15_deg=121.82, cmfb_pm_deg=121.82..122.89, cmfb_gain_code0_db=2.5156, cmfb_gain_code15_db=2.5275
  row cmfb_stability, met on the schematic: 121.8153 deg (at least 45) at ss_hot_fast_passives; 2 values from 121.82 to 122.89
  row gm_gain, met on the schematic: 213.5095 (at least 200) at ss_hot_fast_passives
  row gm_headroom, missed on the schematic: -17.92384 mV (at least 50) at ss_hot_fast_passives
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/gm_cell_ss_hot_fast_passives/spec
tuning:
  tuning ss_hot_fast_passives: bias_ibias_mid=0.32422, vtoi_vtune_headroom_mv=348.43, vtoi_vmid_headroom_mv=174.07, gm_low_pct=-26.666, gm_high_pct=18.64, kvco_mhz_per_v=0.65294, gm_mid_us=38.103
  row gm_range_low, met on the schematic: -26.66593 % (at most -15) at ss_hot_fast_passives
  row gm_range_high, met on the schematic: 18.63956 % (at least 15) at ss_hot_fast_passives
  row vtoi_headroom, met on the schematic: 348.4323 mV (at least 0) at ss_hot_fast_passives
  row kvco, missed on the schematic: 0.6529393 MHz/V (at least 0.69, at most 1.1) at ss_hot_fast_passives
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb; runs in build/crossings/tuning_ss_hot_fast_passives/spec
integrator:
  integrator ss_hot_fast_passives: ugf_code0_hz=1.3946e+06, ugf_code6_hz=8.5742e+05, ugf_code15_hz=5.4339e+05
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/integrator_ss_hot_fast_passives/spec
comparator:
  comparator ss_hot_fast_passives: t_up=8.613e-06, t_down=1.8625e-05, v_up=0.0035614, v_down=-0.0036537, hysteresis_mv=7.2151, t_cross=3.4001e-05, t_rise=3.3055e-05, t_fall=3.3556e-05, t_next=3.4055e-05, delay_ns=-945.76, duty_pct=50.08, i_avg=-1.4841e-05, idd_ua=14.841
  Not a sign-off. Schematic of comparator; runs in build/crossings/comparator_ss_hot_fast_passives/spec
pfd_cp:
  pfd_cp ss_hot_fast_passives: the measure reference_last found nothing, and other figures rest on it; see build/crossings/pfd_cp_ss_hot_fast_passives/spec/pfd_cp/ss_hot_fast_passives/run.log
  Not a sign-off. Schematic of pfd_cp, loop_filter; runs in build/crossings/pfd_cp_ss_hot_fast_passives/spec
master:
  master ss_hot_fast_passives: vcm_op_v=0.65975, ibias_op_v=0.32422, ibias_op_ua=8.2745, vd_max=0.011291, vd_min=-0.012891, amplitude_mvpp=24.182, early_max=0.011291, early_min=-0.012891, late_max=0.0021942, late_min=-0.0019529, amplitude_drift_pct=-82.85, env1_max=0.056365, env1_min=-0.053075, env2_max=0.08793, env2_min=-0.08809, env3_max=0.054626, env3_min=-0.062453, envelope_5us_mvpp=109.44, envelope_10us_mvpp=176.02, envelope_15us_mvpp=117.08, hold_v=0.38243, hold_preset_v=0.73939, final_mvpp=4.1471, limiter_a=1.5878e-05, limiter_ua=15.878, cm1_v=0.22872, cm2_v=-0.12711, cm1_mv=228.72, cm2_mv=-127.11, cm_offset_mv=228.72 and 9 more
  row master_startup, missed on the schematic: 1000 us (at most 10) at ss_hot_fast_passives
  row master_amplitude, missed on the schematic: 24.18184 mV (at least 100, at most 170) at ss_hot_fast_passives
  row master_drift, missed on the schematic: -82.8502 % (at least -2, at most 2) at ss_hot_fast_passives
  row master_common_mode, missed on the schematic: 228.7221 mV (at most 10) at ss_hot_fast_passives
  row master_error, missed on the schematic: -28.57897 % (at least -1, at most 1) at ss_hot_fast_passives
  Not a sign-off. Schematic of tune_bias, limiter, comparator, gm_cell, gm_cmfb and 1 more; runs in build/crossings/master_ss_hot_fast_passives/spec
untuned:
  untuned ss_hot_fast_passives: cutoff_hz=8.47e+05, dc_gain_db=-0.1082
  row cutoff_untuned, measured on the schematic: 847003.3 Hz (no limit) at ss_hot_fast_passives
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/untuned_ss_hot_fast_passives/spec
```

## ff_cold_slow_passives

ff, 1.32 V, -40 C, wcs passives.

```
gm_cell:
  gm_cell ff_cold_slow_passives: unit_ua=46.55, bias_vnc=0.77082, bias_vpc=0.74511, bias_ibias=0.31896, headroom_pair_mv=77.226, headroom_tail_mv=73.231, headroom_ncasc_mv=135.12, headroom_pcasc_mv=369.41, headroom_load_mv=57.393, headroom_cload_mv=70.661, headroom_mv=57.393, gm_us=62.802, gm_go=520.1, cmfb_fc_code0_hz=1.8765e+06, cmfb_fc_code15_hz=5.6603e+05, cmfb_pm_code0_deg=55.393, cmfb_pm_code15_deg=70.573, cmfb_pm_deg=55.393..70.573, cmfb_gain_code0_db=13.359, cmfb_gain_code15_db=13.36
  row cmfb_stability, met on the schematic: 55.39251 deg (at least 45) at ff_cold_slow_passives; 2 values from 55.393 to 70.573
  row gm_gain, met on the schematic: 520.0988 (at least 200) at ff_cold_slow_passives
  row gm_headroom, met on the schematic: 57.39331 mV (at least 50) at ff_cold_slow_passives
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/gm_cell_ff_cold_slow_passives/spec
tuning:
  tuning ff_cold_slow_passives: bias_ibias_mid=0.31896, vtoi_vtune_headroom_mv=456.7, vtoi_vmid_headroom_mv=445.53, gm_low_pct=-35.541, gm_high_pct=20.511, kvco_mhz_per_v=1.2967, gm_mid_us=62.804
  row gm_range_low, met on the schematic: -35.54141 % (at most -15) at ff_cold_slow_passives
  row gm_range_high, met on the schematic: 20.51108 % (at least 15) at ff_cold_slow_passives
  row vtoi_headroom, met on the schematic: 456.7047 mV (at least 0) at ff_cold_slow_passives
  row kvco, missed on the schematic: 1.296668 MHz/V (at least 0.69, at most 1.1) at ff_cold_slow_passives
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb; runs in build/crossings/tuning_ff_cold_slow_passives/spec
integrator:
  integrator ff_cold_slow_passives: ugf_code0_hz=1.892e+06, ugf_code6_hz=1.1608e+06, ugf_code15_hz=7.3484e+05
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/integrator_ff_cold_slow_passives/spec
comparator:
  comparator ff_cold_slow_passives: t_up=8.9248e-06, t_down=1.8935e-05, v_up=0.0052557, v_down=-0.0053944, hysteresis_mv=10.65, t_cross=3.3001e-05, t_rise=3.3051e-05, t_fall=3.3551e-05, t_next=3.4051e-05, delay_ns=49.3, duty_pct=50.041, i_avg=-1.6035e-05, idd_ua=16.035
  Not a sign-off. Schematic of comparator; runs in build/crossings/comparator_ff_cold_slow_passives/spec
pfd_cp:
  pfd_cp ff_cold_slow_passives: reference_first=3.2519e-06, reference_last=1.3252e-05, ref_hz=1e+06, tune_preset=0.90293, c1_preset=0.44383, mid_preset=0.66, preset_err_mv=242.93, up_current=2.7584e-06, down_current=-2.6787e-06, icp_up_ua=2.7584, icp_dn_ua=2.6787, icp_mismatch_pct=2.9342, down_on=8.3129e-06, down_off=8.3139e-06, reset_ns=1.01, slow_start=0.53121, slow_end=0.63824, fast_start=0.96157, fast_end=1.1461, vtune_slope_slow=0.011892, vtune_slope_fast=0.020502, supply_current=-1.1405e-05, idd_ua=11.405
  Not a sign-off. Schematic of pfd_cp, loop_filter; runs in build/crossings/pfd_cp_ff_cold_slow_passives/spec
master:
  master ff_cold_slow_passives: vcm_op_v=0.62407, ibias_op_v=0.31896, ibias_op_ua=9.3224, vd_max=0.074309, vd_min=-0.074311, amplitude_mvpp=148.62, early_max=0.074307, early_min=-0.074309, late_max=0.074309, late_min=-0.074311, amplitude_drift_pct=0.0022609, env1_max=0.074803, env1_min=-0.076598, env2_max=0.074369, env2_min=-0.074353, env3_max=0.074315, env3_min=-0.074316, envelope_5us_mvpp=151.4, envelope_10us_mvpp=148.72, envelope_15us_mvpp=148.63, hold_v=0.92851, hold_preset_v=0.9471, final_mvpp=148.62, limiter_a=1.1615e-05, limiter_ua=11.615, cm1_v=0.049186, cm2_v=0.035564, cm1_mv=49.186, cm2_mv=35.564, cm_offset_mv=49.186 and 9 more
  row master_startup, met on the schematic: 2.215974 us (at most 10) at ff_cold_slow_passives
  row master_amplitude, met on the schematic: 148.6192 mV (at least 100, at most 170) at ff_cold_slow_passives
  row master_drift, met on the schematic: 0.002260862 % (at least -2, at most 2) at ff_cold_slow_passives
  row master_common_mode, missed on the schematic: 49.18561 mV (at most 10) at ff_cold_slow_passives
  row master_error, met on the schematic: -0.3259074 % (at least -1, at most 1) at ff_cold_slow_passives
  Not a sign-off. Schematic of tune_bias, limiter, comparator, gm_cell, gm_cmfb and 1 more; runs in build/crossings/master_ff_cold_slow_passives/spec
untuned:
  untuned ff_cold_slow_passives: cutoff_hz=1.1557e+06, dc_gain_db=-0.066932
  row cutoff_untuned, measured on the schematic: 1155743 Hz (no limit) at ff_cold_slow_passives
  Not a sign-off. Schematic of tune_bias, gm_cell, gm_cmfb, cap_bank; runs in build/crossings/untuned_ff_cold_slow_passives/spec
```

## Search at one end, run at the other

tt, 1.20 V, typ passives, schematic. The code is searched at one end of the temperature range and held, and
the master is trimmed to 1 MHz within 0.2 % at the other end by held transients, as the matching trim does.
This section is written by `crossings/temperature_step.py` (`make temperature-step LOCK=0`), which ran
`signoff sim crossings/crossings.toml temperature_search --corner CORNER` at tt_cold (-40 C) and tt_hot (125 C), then
`signoff sim crossings/crossings.toml temperature_trim --corner CORNER` with the code in TEMPERATURE_STEP_CODE.
Every deck's log is read for a failed operating point.

The tuning range is 0.25 V to 0.95 V, the range of bench tuning and of the matching trim.
The trim may probe up to 0.1 V from a rail, to find a VTUNE needed outside the range.

| Search | Code | Source | Search time from EN | VTUNE after lock | Run folder |
|---|---|---|---|---|---|
| -40 C | 10 | search deck, stopped by ngspice at 61.5 us with DONE high | 37.8 us | no lock | `build/tempstep/search_tt_cold` |
| 125 C | 2 | search deck | 45.0 us | no lock | `build/tempstep/search_tt_hot` |

| Trim | Code | VTUNE for 1 MHz | Master nearest 1 MHz | Against the range | Run folder |
|---|---|---|---|---|---|
| at 125 C, code of -40 C | 10 | none, the master stops tuning first | 700.9 kHz at 0.857 V, stops or no longer tunes at 0.864 V | outside, no VTUNE puts the master at 1 MHz | `build/tempstep/hot_with_cold` |
| at -40 C, code of 125 C | 2 | not reached, the last secant gives -0.001 V | 1120.3 kHz at 0.100 V | outside, 251 mV below the range | `build/tempstep/cold_with_hot` |
| at -40 C, code of -40 C | 10 | 0.589 V | 1000.1 kHz at 0.589 V | inside, 339 mV from the nearer end | `build/tempstep/cold_with_cold` |
| at 125 C, code of 125 C | 2 | 0.577 V | 1001.5 kHz at 0.577 V | inside, 327 mV from the nearer end | `build/tempstep/hot_with_hot` |

At 125 C with the code found at -40 C, no VTUNE puts the master at 1 MHz. It comes nearest at 700.9 kHz (-29.9 %) at 0.857 V and stops tuning beyond.
At -40 C with the code found at 125 C, the trim ends at 1120.3 kHz (+12.0 %) at 0.100 V, 150 mV beyond the range, without reaching 1 MHz.

Where the master stops or no longer tunes is described in `doc/notes/master-common-mode-top-hot.md`.

VTUNE leaves the tuning range in both crossings, so the figure of row vtune_window is a miss.

Each trim step as the bench printed it:

```
hot_with_cold:
  trim: code 10, vtune 0.6000 V gives 602.36 kHz
  trim: code 10, vtune 1.0571 V: the master does not oscillate (fewer than three rising crossings)
  trim: code 10, vtune 0.8285 V gives 692.60 kHz
  trim: code 10, vtune 0.9428 V: the master does not oscillate (fewer than three rising crossings)
  trim: code 10, vtune 0.8857 V gives 493.71 kHz, against the slope of the points before, so the master no longer tunes there
  trim: code 10, vtune 0.8571 V gives 700.92 kHz
  trim: code 10, vtune 0.8714 V gives 540.74 kHz, against the slope of the points before, so the master no longer tunes there
  trim: code 10, vtune 0.8642 V gives 601.97 kHz, against the slope of the points before, so the master no longer tunes there
cold_with_hot:
  trim: code 2, vtune 0.6000 V gives 1716.80 kHz
  trim: code 2, vtune 0.1000 V gives 1120.27 kHz
  trim: the next step repeats a VTUNE already tried
cold_with_cold:
  trim: code 10, vtune 0.6000 V gives 1013.83 kHz
  trim: code 10, vtune 0.5841 V gives 994.16 kHz
  trim: code 10, vtune 0.5888 V gives 1000.08 kHz
hot_with_hot:
  trim: code 2, vtune 0.6000 V gives 1019.64 kHz
  trim: code 2, vtune 0.5774 V gives 1001.54 kHz
```
