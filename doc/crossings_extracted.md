# Crossings record, extracted

Written by `tcl/crossings.tcl` (`make crossings`) on commit 89731f6, from `signoff sim bench/crossings.toml` on the extracted core. Every figure and every row verdict that the runs printed is listed, misses too.

## Bench figures

| Bench | Corner | Figures |
|---|---|---|
| conv_hg | ss_cold | fc_mhz=1574.8, code_record_diff=0, code=2, gain_db=29.179, gain_pin_db=28.498, idd_ma=3.305 |
| conv_hg | ff_hot_wcs | fc_mhz=1577.3, code_record_diff=0, code=2, gain_db=29.113, gain_pin_db=28.759, idd_ma=3.6973 |
| conv_hg | ss_hot_bcs | fc_mhz=1574.7, code_record_diff=0, code=10, gain_db=28.28, gain_pin_db=27.514, idd_ma=3.4442 |
| conv_hg | ff_cold_wcs | fc_mhz=1575.4, code_record_diff=0, code=2, gain_db=29.263, gain_pin_db=28.467, idd_ma=3.7156 |
| conv_hg | ss_cold_bcs | fc_mhz=1572.4, code_record_diff=0, code=10, gain_db=27.403, gain_pin_db=26.311, idd_ma=3.2709 |
| conv_lp | ss_cold | fc_mhz=1578, code_record_diff=0, code=2, gain_db=22.47, gain_pin_db=23.012, idd_ma=1.5172 |
| conv_lp | ff_hot_wcs | fc_mhz=1580.9, code_record_diff=0, code=2, gain_db=22.474, gain_pin_db=23.269, idd_ma=1.6735 |
| conv_lp | ss_hot_bcs | fc_mhz=1578.7, code_record_diff=0, code=10, gain_db=21.617, gain_pin_db=22.524, idd_ma=1.5744 |
| conv_lp | ff_cold_wcs | fc_mhz=1579.8, code_record_diff=0, code=2, gain_db=22.768, gain_pin_db=23.235, idd_ma=1.6966 |
| conv_lp | ss_cold_bcs | fc_mhz=1576.5, code_record_diff=0, code=10, gain_db=21.002, gain_pin_db=21.536, idd_ma=1.5098 |
| s11_hg | ss_cold | fc_mhz=1574.8, code=2, s11_db=-18.808 |
| s11_hg | ff_hot_wcs | fc_mhz=1577.3, code=2, s11_db=-19.372 |
| s11_hg | ss_hot_bcs | fc_mhz=1574.7, code=10, s11_db=-14.973 |
| s11_hg | ff_cold_wcs | fc_mhz=1575.4, code=2, s11_db=-18.505 |
| s11_hg | ss_cold_bcs | fc_mhz=1572.4, code=10, s11_db=-13.907 |
| phase_hg | ss_cold | fc_mhz=1574.8, code=2, phase_deg=182.05, imbalance_db=0.318 |
| phase_hg | ff_hot_wcs | fc_mhz=1577.3, code=2, phase_deg=181.94, imbalance_db=0.314 |
| phase_hg | ss_hot_bcs | fc_mhz=1574.7, code=10, phase_deg=182.08, imbalance_db=0.308 |
| phase_hg | ff_cold_wcs | fc_mhz=1575.4, code=2, phase_deg=182.05, imbalance_db=0.322 |
| phase_hg | ss_cold_bcs | fc_mhz=1572.4, code=10, phase_deg=182.17, imbalance_db=0.312 |
| nf_hg | ss_cold | fc_mhz=1574.8, code=2, nf_db=2.788 |
| nf_hg | ff_hot_wcs | fc_mhz=1577.3, code=2, nf_db=3.968 |
| nf_hg | ss_hot_bcs | fc_mhz=1574.7, code=10, nf_db=3.523 |
| nf_hg | ff_cold_wcs | fc_mhz=1575.4, code=2, nf_db=2.692 |
| nf_hg | ss_cold_bcs | fc_mhz=1572.4, code=10, nf_db=2.449 |
| mixer_op | ss_cold | margin_min_hg_mv=74.517, drive_margin_hg_mv=95.565, if_cm_hg_v=0.945, switch_vds_hg_v=0.5473, margin_min_lp_mv=85.148, drive_margin_lp_mv=91.801, if_cm_lp_v=0.9501, switch_vds_lp_v=0.5526 |
| mixer_op | ff_hot_wcs | margin_min_hg_mv=63.172, drive_margin_hg_mv=69.851, if_cm_hg_v=0.8704, switch_vds_hg_v=0.3091, margin_min_lp_mv=60.716, drive_margin_lp_mv=67.216, if_cm_lp_v=0.8763, switch_vds_lp_v=0.3145 |
| mixer_op | ss_hot_bcs | margin_min_hg_mv=78.68, drive_margin_hg_mv=86.714, if_cm_hg_v=0.9179, switch_vds_hg_v=0.4502, margin_min_lp_mv=74.458, drive_margin_lp_mv=82.544, if_cm_lp_v=0.9268, switch_vds_lp_v=0.4582 |
| mixer_op | ff_cold_wcs | margin_min_hg_mv=76.903, drive_margin_hg_mv=83.555, if_cm_hg_v=1.1939, switch_vds_hg_v=0.6832, margin_min_lp_mv=73.784, drive_margin_lp_mv=80.097, if_cm_lp_v=1.1849, switch_vds_lp_v=0.6791 |
| mixer_op | ss_cold_bcs | margin_min_hg_mv=75.7, drive_margin_hg_mv=95.445, if_cm_hg_v=0.9728, switch_vds_hg_v=0.5739, margin_min_lp_mv=85.226, drive_margin_lp_mv=91.674, if_cm_lp_v=0.9783, switch_vds_lp_v=0.5795 |

## Rows at the crossings

| Row | Verdict | Figure |
|---|---|---|
| convert_tt | met | 27.403 dB (at least 18) at ss_cold_bcs; 5 values from 27.403 to 29.263 |
| gain_hg | met | 27.403 dB (at least 18) at ss_cold_bcs; 5 values from 27.403 to 29.263 |
| gain_lp | met | 21.002 dB (at least 12) at ss_cold_bcs; 5 values from 21.002 to 22.768 |
| s11_hg | met | -13.907 dB (at most -10) at ss_cold_bcs; 5 values from -19.372 to -13.907 |
| phase_hg | met | 182.172 deg (at least 172, at most 188) at ss_cold_bcs; 5 values from 181.94 to 182.17 |
| nf_hg | met | 3.968 dB (at most 5.5) at ff_hot_wcs; 5 values from 2.449 to 3.968 |
| idd_hg | met | 3.7156 mA (at most 4.5) at ff_cold_wcs; 5 values from 3.2709 to 3.7156 |
| imbalance_hg | met | 0.322 dB (at most 1.5) at ff_cold_wcs; 5 values from 0.308 to 0.322 |
| mixer_saturation_hg | met | 63.172 mV (at least 20) at ff_hot_wcs; 5 values from 63.172 to 78.68 |
| mixer_saturation_lp | met | 60.716 mV (at least 20) at ff_hot_wcs; 5 values from 60.716 to 85.226 |
| mixer_if_cm_hg | met | 0.8704 V (at least 0.7) at ff_hot_wcs; 5 values from 0.8704 to 1.1939 |
| mixer_if_cm_lp | met | 0.8763 V (at least 0.7) at ff_hot_wcs; 5 values from 0.8763 to 1.1849 |
| mixer_switch_vds_hg | met | 0.3091 V (at least 0.25) at ff_hot_wcs; 5 values from 0.3091 to 0.6832 |
| mixer_switch_vds_lp | met | 0.3145 V (at least 0.25) at ff_hot_wcs; 5 values from 0.3145 to 0.6791 |
| trim_room_hg | met | 2 (at least 1, at most 14) at ss_cold; 5 values from 2 to 10 |
| trim_room_lp | met | 2 (at least 1, at most 14) at ss_cold; 5 values from 2 to 10 |
| tune_record_hg | met | 0 (at least 0, at most 0) at ss_cold; 5 values from 0 to 0 |
| tune_record_lp | met | 0 (at least 0, at most 0) at ss_cold; 5 values from 0 to 0 |
