# Crossings record, extracted

Written by `tcl/crossings.tcl` (`make crossings`) on commit 2fb6610, from `signoff sim bench/crossings.toml` on the extracted core. Every figure and every row verdict that the runs printed is listed, misses too.

## Bench figures

| Bench | Corner | Figures |
|---|---|---|
| conv_hg | ss_cold | fc_mhz=1575.2, code=2, gain_db=29.397, gain_pin_db=28.724, idd_ma=3.186 |
| conv_hg | ff_hot_wcs | fc_mhz=1577.8, code=2, gain_db=28.935, gain_pin_db=28.59, idd_ma=3.5684 |
| conv_hg | ss_hot_bcs | fc_mhz=1572.5, code=10, gain_db=28.504, gain_pin_db=27.742, idd_ma=3.3222 |
| conv_hg | ff_cold_wcs | fc_mhz=1576.2, code=2, gain_db=29.676, gain_pin_db=28.887, idd_ma=3.5828 |
| conv_hg | ss_cold_bcs | fc_mhz=1570.2, code=10, gain_db=27.579, gain_pin_db=26.491, idd_ma=3.1519 |
| conv_lp | ss_cold | fc_mhz=1578.7, code=2, gain_db=22.997, gain_pin_db=23.546, idd_ma=1.453 |
| conv_lp | ff_hot_wcs | fc_mhz=1581.5, code=2, gain_db=21.859, gain_pin_db=22.664, idd_ma=1.6055 |
| conv_lp | ss_hot_bcs | fc_mhz=1576.6, code=10, gain_db=22.091, gain_pin_db=23.002, idd_ma=1.5086 |
| conv_lp | ff_cold_wcs | fc_mhz=1580.7, code=2, gain_db=23.348, gain_pin_db=23.823, idd_ma=1.6251 |
| conv_lp | ss_cold_bcs | fc_mhz=1574.6, code=10, gain_db=21.505, gain_pin_db=22.042, idd_ma=1.4459 |
| s11_hg | ss_cold | s11_db=-18.581 |
| s11_hg | ff_hot_wcs | s11_db=-19.255 |
| s11_hg | ss_hot_bcs | s11_db=-15.014 |
| s11_hg | ff_cold_wcs | s11_db=-18.231 |
| s11_hg | ss_cold_bcs | s11_db=-13.957 |
| phase_hg | ss_cold | phase_deg=184.66, imbalance_db=0.007 |
| phase_hg | ff_hot_wcs | phase_deg=184.57, imbalance_db=0.01 |
| phase_hg | ss_hot_bcs | phase_deg=181.83, imbalance_db=0.339 |
| phase_hg | ff_cold_wcs | phase_deg=184.64, imbalance_db=0.01 |
| phase_hg | ss_cold_bcs | phase_deg=181.93, imbalance_db=0.343 |
| nf_hg | ss_cold | nf_db=2.804 |
| nf_hg | ff_hot_wcs | nf_db=4 |
| nf_hg | ss_hot_bcs | nf_db=3.521 |
| nf_hg | ff_cold_wcs | nf_db=2.696 |
| nf_hg | ss_cold_bcs | nf_db=2.448 |
| mixer_op | ss_cold | margin_min_hg_mv=66.315, if_cm_hg_v=0.9416, switch_vds_hg_v=0.5286, margin_min_lp_mv=88.945, if_cm_lp_v=0.9229, switch_vds_lp_v=0.5172 |
| mixer_op | ff_hot_wcs | margin_min_hg_mv=32.953, if_cm_hg_v=0.8619, switch_vds_hg_v=0.2881, margin_min_lp_mv=83.991, if_cm_lp_v=0.8314, switch_vds_lp_v=0.268 |
| mixer_op | ss_hot_bcs | margin_min_hg_mv=43.526, if_cm_hg_v=0.9139, switch_vds_hg_v=0.4323, margin_min_lp_mv=87.981, if_cm_lp_v=0.8959, switch_vds_lp_v=0.4223 |
| mixer_op | ff_cold_wcs | margin_min_hg_mv=53.947, if_cm_hg_v=1.1823, switch_vds_hg_v=0.6595, margin_min_lp_mv=95.688, if_cm_lp_v=1.1501, switch_vds_lp_v=0.6386 |
| mixer_op | ss_cold_bcs | margin_min_hg_mv=66.314, if_cm_hg_v=0.971, switch_vds_hg_v=0.5567, margin_min_lp_mv=90.569, if_cm_lp_v=0.9578, switch_vds_lp_v=0.5505 |

## Rows at the crossings

| Row | Verdict | Figure |
|---|---|---|
| convert_tt | met | 27.579 dB (at least 18) at ss_cold_bcs; 5 values from 27.579 to 29.676 |
| gain_hg | met | 27.579 dB (at least 18) at ss_cold_bcs; 5 values from 27.579 to 29.676 |
| gain_lp | met | 21.505 dB (at least 12) at ss_cold_bcs; 5 values from 21.505 to 23.348 |
| s11_hg | met | -13.957 dB (at most -10) at ss_cold_bcs; 5 values from -19.255 to -13.957 |
| phase_hg | met | 184.664 deg (at least 172, at most 188) at ss_cold; 5 values from 181.83 to 184.66 |
| nf_hg | met | 4 dB (at most 5.5) at ff_hot_wcs; 5 values from 2.448 to 4 |
| idd_hg | met | 3.5828 mA (at most 4.5) at ff_cold_wcs; 5 values from 3.1519 to 3.5828 |
| imbalance_hg | met | 0.343 dB (at most 1.5) at ss_cold_bcs; 5 values from 0.007 to 0.343 |
| mixer_saturation_hg | met | 32.953 mV (at least 20) at ff_hot_wcs; 5 values from 32.953 to 66.315 |
| mixer_saturation_lp | met | 83.991 mV (at least 20) at ff_hot_wcs; 5 values from 83.991 to 95.688 |
| mixer_if_cm_hg | met | 0.8619 V (at least 0.7) at ff_hot_wcs; 5 values from 0.8619 to 1.1823 |
| mixer_if_cm_lp | met | 0.8314 V (at least 0.7) at ff_hot_wcs; 5 values from 0.8314 to 1.1501 |
| mixer_switch_vds_hg | met | 0.2881 V (at least 0.25) at ff_hot_wcs; 5 values from 0.2881 to 0.6595 |
| mixer_switch_vds_lp | met | 0.268 V (at least 0.25) at ff_hot_wcs; 5 values from 0.268 to 0.6386 |
| trim_room_hg | met | 2 (at least 1, at most 14) at ss_cold; 5 values from 2 to 10 |
| trim_room_lp | met | 2 (at least 1, at most 14) at ss_cold; 5 values from 2 to 10 |

## LO common-mode window

The LO common-mode sweep was not run on the extracted core, for its CPU time; see the schematic record.

