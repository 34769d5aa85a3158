# Crossings record, schematic

Written by `tcl/crossings.tcl` (`make crossings`) on commit 86e10bc, from `signoff sim bench/crossings.toml` --schematic. Every figure and every row verdict that the runs printed is listed, misses too.

## Bench figures

| Bench | Corner | Figures |
|---|---|---|
| conv_hg | ss_cold | fc_mhz=1580.6, code=4, gain_db=29.153, gain_pin_db=28.553, idd_ma=3.1857 |
| conv_hg | ff_hot_wcs | fc_mhz=1585.7, code=4, gain_db=28.901, gain_pin_db=28.617, idd_ma=3.5681 |
| conv_hg | ss_hot_bcs | fc_mhz=1569.6, code=12, gain_db=28.449, gain_pin_db=27.841, idd_ma=3.3219 |
| conv_hg | ff_cold_wcs | fc_mhz=1580.6, code=4, gain_db=29.463, gain_pin_db=28.756, idd_ma=3.5825 |
| conv_hg | ss_cold_bcs | fc_mhz=1580.5, code=11, gain_db=27.781, gain_pin_db=26.863, idd_ma=3.1516 |
| conv_lp | ss_cold | fc_mhz=1582.1, code=4, gain_db=21.138, gain_pin_db=21.686, idd_ma=1.4573 |
| conv_lp | ff_hot_wcs | fc_mhz=1563.7, code=5, gain_db=21.835, gain_pin_db=22.609, idd_ma=1.6123 |
| conv_lp | ss_hot_bcs | fc_mhz=1573.3, code=12, gain_db=20.621, gain_pin_db=21.668, idd_ma=1.5139 |
| conv_lp | ff_cold_wcs | fc_mhz=1582.6, code=4, gain_db=21.311, gain_pin_db=21.784, idd_ma=1.6303 |
| conv_lp | ss_cold_bcs | fc_mhz=1568.2, code=12, gain_db=19.686, gain_pin_db=20.369, idd_ma=1.4495 |
| s11_hg | ss_cold | s11_db=-17.292 |
| s11_hg | ff_hot_wcs | s11_db=-17.193 |
| s11_hg | ss_hot_bcs | s11_db=-17.232 |
| s11_hg | ff_cold_wcs | s11_db=-17.252 |
| s11_hg | ss_cold_bcs | s11_db=-15.911 |
| phase_hg | ss_cold | phase_deg=183.94, imbalance_db=0.104 |
| phase_hg | ff_hot_wcs | phase_deg=183.82, imbalance_db=0.107 |
| phase_hg | ss_hot_bcs | phase_deg=181.14, imbalance_db=0.449 |
| phase_hg | ff_cold_wcs | phase_deg=183.93, imbalance_db=0.1 |
| phase_hg | ss_cold_bcs | phase_deg=181.26, imbalance_db=0.447 |
| nf_hg | ss_cold | nf_db=2.903 |
| nf_hg | ff_hot_wcs | nf_db=4.139 |
| nf_hg | ss_hot_bcs | nf_db=3.611 |
| nf_hg | ff_cold_wcs | nf_db=2.796 |
| nf_hg | ss_cold_bcs | nf_db=2.513 |
| mixer_op | ss_cold | margin_min_hg_mv=66.315, if_cm_hg_v=0.9409, switch_vds_hg_v=0.528, margin_min_lp_mv=108.4, if_cm_lp_v=0.9984, switch_vds_lp_v=0.5629 |
| mixer_op | ff_hot_wcs | margin_min_hg_mv=32.95, if_cm_hg_v=0.861, switch_vds_hg_v=0.2872, margin_min_lp_mv=86.217, if_cm_lp_v=0.9525, switch_vds_lp_v=0.3433 |
| mixer_op | ss_hot_bcs | margin_min_hg_mv=43.524, if_cm_hg_v=0.915, switch_vds_hg_v=0.4333, margin_min_lp_mv=100.29, if_cm_lp_v=0.9842, switch_vds_lp_v=0.472 |
| mixer_op | ff_cold_wcs | margin_min_hg_mv=53.945, if_cm_hg_v=1.1817, switch_vds_hg_v=0.6589, margin_min_lp_mv=97.914, if_cm_lp_v=1.2379, switch_vds_lp_v=0.6905 |
| mixer_op | ss_cold_bcs | margin_min_hg_mv=66.314, if_cm_hg_v=0.9717, switch_vds_hg_v=0.5574, margin_min_lp_mv=108.45, if_cm_lp_v=1.0167, switch_vds_lp_v=0.5803 |

## Rows at the crossings

| Row | Verdict | Figure |
|---|---|---|
| convert_tt | met | 27.781 dB (at least 18) at ss_cold_bcs; 5 values from 27.781 to 29.463 |
| gain_hg | met | 27.781 dB (at least 18) at ss_cold_bcs; 5 values from 27.781 to 29.463 |
| gain_lp | met | 19.686 dB (at least 12) at ss_cold_bcs; 5 values from 19.686 to 21.835 |
| s11_hg | met | -15.911 dB (at most -10) at ss_cold_bcs; 5 values from -17.292 to -15.911 |
| phase_hg | met | 183.935 deg (at least 172, at most 188) at ss_cold; 5 values from 181.14 to 183.94 |
| nf_hg | met | 4.139 dB (at most 5.5) at ff_hot_wcs; 5 values from 2.513 to 4.139 |
| idd_hg | met | 3.5825 mA (at most 4.5) at ff_cold_wcs; 5 values from 3.1516 to 3.5825 |
| imbalance_hg | met | 0.449 dB (at most 1.5) at ss_hot_bcs; 5 values from 0.1 to 0.449 |
| mixer_saturation_hg | met | 32.95 mV (at least 20) at ff_hot_wcs; 5 values from 32.95 to 66.315 |
| mixer_saturation_lp | met | 86.217 mV (at least 20) at ff_hot_wcs; 5 values from 86.217 to 108.45 |
| mixer_if_cm_hg | met | 0.861 V (at least 0.7) at ff_hot_wcs; 5 values from 0.861 to 1.1817 |
| mixer_if_cm_lp | met | 0.9525 V (at least 0.7) at ff_hot_wcs; 5 values from 0.9525 to 1.2379 |
| mixer_switch_vds_hg | met | 0.2872 V (at least 0.25) at ff_hot_wcs; 5 values from 0.2872 to 0.6589 |
| mixer_switch_vds_lp | met | 0.3433 V (at least 0.25) at ff_hot_wcs; 5 values from 0.3433 to 0.6905 |
| trim_room_hg | met | 12 (at least 1, at most 14) at ss_hot_bcs; 5 values from 4 to 12 |
| trim_room_lp | met | 12 (at least 1, at most 14) at ss_hot_bcs; 5 values from 4 to 12 |

## LO common-mode window

Smallest Vds minus Vdsat of the RF pair and tail under LO drive (mixer_lo, mV, high gain / low power) for each LO common mode, and the window over which both modes keep 20.0 mV. The sweep steps by 0.1 V, so each edge is known to 0.1 V.

| Corner | 0.55 V | 0.65 V | 0.75 V | 0.85 V | 0.95 V | 1.05 V | 1.15 V | Window |
|---|---|---|---|---|---|---|---|---|
| tt | -60 / -18 | 23 / 67 | 49 / 98 | 55 / 103 | 60 / 109 | 64 / 113 | 69 / 117 | 0.65 to 1.15 V |
| ss_hot | -108 / -72 | -28 / 14 | 49 / 93 | 56 / 106 | 61 / 112 | 66 / 117 | 70 / 121 | 0.75 to 1.15 V |
| ss_cold | -129 / -103 | -46 / -1 | 47 / 93 | 69 / 113 | 74 / 117 | 78 / 121 | 81 / 125 | 0.75 to 1.15 V |
| ff_cold | -13 / 34 | 46 / 92 | 51 / 97 | 56 / 102 | 60 / 107 | 64 / 111 | 68 / 114 | 0.65 to 1.15 V |
| ff_hot_wcs | -4 / 36 | 28 / 80 | 34 / 86 | 39 / 91 | 44 / 96 | 48 / 100 | 51 / 103 | 0.65 to 1.15 V |
| ss_hot_bcs | -108 / -72 | -29 / 14 | 49 / 92 | 56 / 106 | 61 / 112 | 66 / 117 | 70 / 121 | 0.75 to 1.15 V |
| ff_cold_wcs | -9 / 37 | 46 / 92 | 51 / 97 | 56 / 102 | 60 / 107 | 64 / 111 | 68 / 114 | 0.65 to 1.15 V |
| ss_cold_bcs | -130 / -104 | -49 / -3 | 43 / 91 | 69 / 113 | 73 / 117 | 78 / 121 | 81 / 125 | 0.75 to 1.15 V |
