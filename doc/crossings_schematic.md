# Crossings record, schematic

Written by `tcl/crossings.tcl` (`make crossings`) on commit 3043cad, from `signoff sim bench/crossings.toml` --schematic. Every figure and every row verdict that the runs printed is listed, misses too.

## Bench figures

| Bench | Corner | Figures |
|---|---|---|
| conv_hg | ss_cold | fc_mhz=1584.1, code_record_diff=2, code=4, gain_db=28.898, gain_pin_db=28.301, idd_ma=3.3026 |
| conv_hg | ff_hot_wcs | fc_mhz=1566.2, code_record_diff=3, code=5, gain_db=28.991, gain_pin_db=28.692, idd_ma=3.6948 |
| conv_hg | ss_hot_bcs | fc_mhz=1575.7, code_record_diff=2, code=12, gain_db=28.324, gain_pin_db=27.721, idd_ma=3.4417 |
| conv_hg | ff_cold_wcs | fc_mhz=1583.2, code_record_diff=2, code=4, gain_db=29.034, gain_pin_db=28.329, idd_ma=3.7131 |
| conv_hg | ss_cold_bcs | fc_mhz=1571.4, code_record_diff=2, code=12, gain_db=27.331, gain_pin_db=26.408, idd_ma=3.2685 |
| conv_lp | ss_cold | fc_mhz=1567.8, code_record_diff=3, code=5, gain_db=22.194, gain_pin_db=22.736, idd_ma=1.5163 |
| conv_lp | ff_hot_wcs | fc_mhz=1572.5, code_record_diff=3, code=5, gain_db=22.397, gain_pin_db=23.174, idd_ma=1.6726 |
| conv_lp | ss_hot_bcs | fc_mhz=1582.3, code_record_diff=2, code=12, gain_db=21.718, gain_pin_db=22.77, idd_ma=1.5736 |
| conv_lp | ff_cold_wcs | fc_mhz=1569.1, code_record_diff=3, code=5, gain_db=22.546, gain_pin_db=23.013, idd_ma=1.6957 |
| conv_lp | ss_cold_bcs | fc_mhz=1578, code_record_diff=2, code=12, gain_db=20.942, gain_pin_db=21.63, idd_ma=1.5089 |
| s11_hg | ss_cold | fc_mhz=1584.1, code=4, s11_db=-17.307 |
| s11_hg | ff_hot_wcs | fc_mhz=1566.2, code=5, s11_db=-17.026 |
| s11_hg | ss_hot_bcs | fc_mhz=1575.7, code=12, s11_db=-17.431 |
| s11_hg | ff_cold_wcs | fc_mhz=1583.2, code=4, s11_db=-17.322 |
| s11_hg | ss_cold_bcs | fc_mhz=1571.4, code=12, s11_db=-16.018 |
| phase_hg | ss_cold | fc_mhz=1584.1, code=4, phase_deg=181.84, imbalance_db=0.384 |
| phase_hg | ff_hot_wcs | fc_mhz=1566.2, code=5, phase_deg=182.09, imbalance_db=0.326 |
| phase_hg | ss_hot_bcs | fc_mhz=1575.7, code=12, phase_deg=181.98, imbalance_db=0.345 |
| phase_hg | ff_cold_wcs | fc_mhz=1583.2, code=4, phase_deg=181.87, imbalance_db=0.384 |
| phase_hg | ss_cold_bcs | fc_mhz=1571.4, code=12, phase_deg=182.1, imbalance_db=0.341 |
| nf_hg | ss_cold | fc_mhz=1584.1, code=4, nf_db=2.911 |
| nf_hg | ff_hot_wcs | fc_mhz=1566.2, code=5, nf_db=4.125 |
| nf_hg | ss_hot_bcs | fc_mhz=1575.7, code=12, nf_db=3.617 |
| nf_hg | ff_cold_wcs | fc_mhz=1583.2, code=4, nf_db=2.814 |
| nf_hg | ss_cold_bcs | fc_mhz=1571.4, code=12, nf_db=2.514 |
| mixer_op | ss_cold | margin_min_hg_mv=74.537, drive_margin_hg_mv=96.202, if_cm_hg_v=0.9452, switch_vds_hg_v=0.5474, margin_min_lp_mv=85.229, drive_margin_lp_mv=93.081, if_cm_lp_v=0.9503, switch_vds_lp_v=0.5527 |
| mixer_op | ff_hot_wcs | margin_min_hg_mv=63.295, drive_margin_hg_mv=70.537, if_cm_hg_v=0.8707, switch_vds_hg_v=0.3092, margin_min_lp_mv=60.811, drive_margin_lp_mv=68.668, if_cm_lp_v=0.8765, switch_vds_lp_v=0.3147 |
| mixer_op | ss_hot_bcs | margin_min_hg_mv=78.8, drive_margin_hg_mv=87.175, if_cm_hg_v=0.9181, switch_vds_hg_v=0.4503, margin_min_lp_mv=74.551, drive_margin_lp_mv=83.767, if_cm_lp_v=0.927, switch_vds_lp_v=0.4583 |
| mixer_op | ff_cold_wcs | margin_min_hg_mv=77.012, drive_margin_hg_mv=84.145, if_cm_hg_v=1.194, switch_vds_hg_v=0.6833, margin_min_lp_mv=73.869, drive_margin_lp_mv=81.417, if_cm_lp_v=1.1851, switch_vds_lp_v=0.6793 |
| mixer_op | ss_cold_bcs | margin_min_hg_mv=75.718, drive_margin_hg_mv=96.004, if_cm_hg_v=0.973, switch_vds_hg_v=0.5739, margin_min_lp_mv=85.307, drive_margin_lp_mv=92.865, if_cm_lp_v=0.9784, switch_vds_lp_v=0.5796 |

## Rows at the crossings

| Row | Verdict | Figure |
|---|---|---|
| convert_tt | met | 27.331 dB (at least 18) at ss_cold_bcs; 5 values from 27.331 to 29.034 |
| gain_hg | met | 27.331 dB (at least 18) at ss_cold_bcs; 5 values from 27.331 to 29.034 |
| gain_lp | met | 20.942 dB (at least 12) at ss_cold_bcs; 5 values from 20.942 to 22.546 |
| s11_hg | met | -16.018 dB (at most -10) at ss_cold_bcs; 5 values from -17.431 to -16.018 |
| phase_hg | met | 182.1 deg (at least 172, at most 188) at ss_cold_bcs; 5 values from 181.84 to 182.1 |
| nf_hg | met | 4.125 dB (at most 5.5) at ff_hot_wcs; 5 values from 2.514 to 4.125 |
| idd_hg | met | 3.7131 mA (at most 4.5) at ff_cold_wcs; 5 values from 3.2685 to 3.7131 |
| imbalance_hg | met | 0.384 dB (at most 1.5) at ss_cold; 5 values from 0.326 to 0.384 |
| mixer_saturation_hg | met | 63.295 mV (at least 20) at ff_hot_wcs; 5 values from 63.295 to 78.8 |
| mixer_saturation_lp | met | 60.811 mV (at least 20) at ff_hot_wcs; 5 values from 60.811 to 85.307 |
| mixer_if_cm_hg | met | 0.8707 V (at least 0.7) at ff_hot_wcs; 5 values from 0.8707 to 1.194 |
| mixer_if_cm_lp | met | 0.8765 V (at least 0.7) at ff_hot_wcs; 5 values from 0.8765 to 1.1851 |
| mixer_switch_vds_hg | met | 0.3092 V (at least 0.25) at ff_hot_wcs; 5 values from 0.3092 to 0.6833 |
| mixer_switch_vds_lp | met | 0.3147 V (at least 0.25) at ff_hot_wcs; 5 values from 0.3147 to 0.6793 |
| trim_room_hg | met | 12 (at least 1, at most 14) at ss_hot_bcs; 5 values from 4 to 12 |
| trim_room_lp | met | 12 (at least 1, at most 14) at ss_hot_bcs; 5 values from 5 to 12 |
| tune_record_hg | missed | 3 (at least 0, at most 0) at ff_hot_wcs; 5 values from 2 to 3, 5 outside |
| tune_record_lp | missed | 3 (at least 0, at most 0) at ss_cold; 5 values from 2 to 3, 5 outside |
