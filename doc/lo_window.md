# LO common-mode window

Written by `tcl/window.tcl` (`make window`) on commit 89731f6, from `signoff sim bench/crossings.toml mixer_op` on the extracted core at LO common modes of 0.650 to 1.350 V in 25 mV steps, no mismatch. Inside the window every mixer device keeps 20 mV beyond Vdsat at balance, the RF pair and tail keep 20 mV under LO drive and the switches keep 0.25 V at balance, in both modes. Each edge is interpolated between the two levels either side of it.

| Corner | Lower edge (V) | Set by | Upper edge (V) | Set by | Width (mV) |
|---|---|---|---|---|---|
| tt | 0.787 | margin_min_hg_mv | 1.266 | switch_vds_hg_v | 479 |
| ss_hot | 0.855 | margin_min_hg_mv | 1.104 | switch_vds_hg_v | 249 |
| ss_cold | 0.864 | margin_min_hg_mv | 1.251 | switch_vds_hg_v | 387 |
| ff_cold | 0.728 | margin_min_hg_mv | above 1.350 | beyond the sweep | more than 622 |
| ff_hot_wcs | 0.724 | margin_min_hg_mv | 0.995 | switch_vds_hg_v | 271 |
| ss_hot_bcs | 0.852 | margin_min_hg_mv | 1.152 | switch_vds_hg_v | 300 |
| ff_cold_wcs | 0.728 | margin_min_hg_mv | above 1.350 | beyond the sweep | more than 622 |
| ss_cold_bcs | 0.862 | margin_min_hg_mv | 1.286 | switch_vds_hg_v | 424 |

The window common to every corner and crossing runs from 0.864 to 0.995 V, 131 mV wide, centred on 0.929 V. The stated LO common mode is 0.930 V.

The narrowest window of one corner is that of ss_hot, 249 mV wide and centred on 0.980 V. The windows of the corners are offset from each other, because the slow corners set the lower edge and the fast, hot, low-supply crossing the upper one, so the stated value is the centre of the common window.

## Slack at each level

Smallest slack over the figures above, in mV, with the figure that sets it.

| LO common mode (V) | tt | ss_hot | ss_cold | ff_cold | ff_hot_wcs | ss_hot_bcs | ff_cold_wcs | ss_cold_bcs |
|---|---|---|---|---|---|---|---|---|
| 0.650 | -103 margin_min_hg | -143 margin_min_hg | -149 margin_min_hg | -62 margin_min_hg | -55 margin_min_hg | -142 margin_min_hg | -62 margin_min_hg | -149 margin_min_hg |
| 0.675 | -86 margin_min_hg | -129 margin_min_hg | -136 margin_min_hg | -42 margin_min_hg | -37 margin_min_hg | -128 margin_min_hg | -43 margin_min_hg | -135 margin_min_hg |
| 0.700 | -68 margin_min_hg | -113 margin_min_hg | -121 margin_min_hg | -22 margin_min_hg | -18 margin_min_hg | -112 margin_min_hg | -23 margin_min_hg | -121 margin_min_hg |
| 0.725 | -49 margin_min_hg | -97 margin_min_hg | -106 margin_min_hg | -2 margin_min_hg | 1 margin_min_hg | -95 margin_min_hg | -3 margin_min_hg | -105 margin_min_hg |
| 0.750 | -29 margin_min_hg | -79 margin_min_hg | -89 margin_min_hg | 18 margin_min_hg | 20 margin_min_hg | -78 margin_min_hg | 18 margin_min_hg | -88 margin_min_hg |
| 0.775 | -10 margin_min_hg | -61 margin_min_hg | -71 margin_min_hg | 39 margin_min_hg | 31 margin_min_lp | -59 margin_min_hg | 38 margin_min_hg | -70 margin_min_hg |
| 0.800 | 10 margin_min_hg | -42 margin_min_hg | -51 margin_min_hg | 47 margin_min_lp | 32 margin_min_lp | -40 margin_min_hg | 46 margin_min_lp | -50 margin_min_hg |
| 0.825 | 30 margin_min_hg | -23 margin_min_hg | -31 margin_min_hg | 48 margin_min_lp | 34 margin_min_lp | -21 margin_min_hg | 48 margin_min_lp | -30 margin_min_hg |
| 0.850 | 48 margin_min_lp | -4 margin_min_hg | -11 margin_min_hg | 49 margin_min_lp | 36 margin_min_lp | -2 margin_min_hg | 49 margin_min_lp | -10 margin_min_hg |
| 0.875 | 50 margin_min_lp | 15 margin_min_hg | 9 margin_min_hg | 51 margin_min_lp | 37 margin_min_lp | 18 margin_min_hg | 51 margin_min_lp | 10 margin_min_hg |
| 0.900 | 51 margin_min_lp | 34 margin_min_hg | 30 margin_min_hg | 52 margin_min_lp | 39 margin_min_lp | 37 margin_min_hg | 52 margin_min_lp | 31 margin_min_hg |
| 0.925 | 53 margin_min_lp | 54 margin_min_hg | 50 margin_min_hg | 54 margin_min_lp | 40 margin_min_lp | 54 margin_min_lp | 54 margin_min_lp | 52 margin_min_hg |
| 0.950 | 54 margin_min_lp | 56 margin_min_lp | 66 margin_min_lp | 55 margin_min_lp | 41 switch_vds_hg | 56 margin_min_lp | 55 margin_min_lp | 66 margin_min_lp |
| 0.975 | 56 margin_min_lp | 57 margin_min_lp | 68 margin_min_lp | 56 margin_min_lp | 18 switch_vds_hg | 57 margin_min_lp | 56 margin_min_lp | 68 margin_min_lp |
| 1.000 | 57 margin_min_lp | 59 margin_min_lp | 69 margin_min_lp | 57 margin_min_lp | -5 switch_vds_hg | 59 margin_min_lp | 57 margin_min_lp | 69 margin_min_lp |
| 1.025 | 59 margin_min_lp | 60 margin_min_lp | 70 margin_min_lp | 59 margin_min_lp | -27 switch_vds_hg | 61 margin_min_lp | 59 margin_min_lp | 70 margin_min_lp |
| 1.050 | 60 margin_min_lp | 50 switch_vds_hg | 71 margin_min_lp | 60 margin_min_lp | -50 switch_vds_hg | 61 margin_min_hg | 60 margin_min_lp | 71 margin_min_lp |
| 1.075 | 62 margin_min_lp | 27 switch_vds_hg | 72 margin_min_lp | 61 margin_min_lp | -72 switch_vds_hg | 61 margin_min_hg | 61 margin_min_lp | 73 margin_min_lp |
| 1.100 | 63 margin_min_lp | 4 switch_vds_hg | 73 margin_min_hg | 62 margin_min_lp | -95 switch_vds_hg | 46 switch_vds_hg | 62 margin_min_lp | 73 margin_min_hg |
| 1.125 | 64 margin_min_lp | -19 switch_vds_hg | 73 margin_min_hg | 63 margin_min_lp | -117 switch_vds_hg | 24 switch_vds_hg | 63 margin_min_lp | 73 margin_min_hg |
| 1.150 | 65 margin_min_lp | -42 switch_vds_hg | 73 margin_min_hg | 65 margin_min_lp | -139 switch_vds_hg | 2 switch_vds_hg | 64 margin_min_lp | 73 margin_min_hg |
| 1.175 | 67 margin_min_lp | -65 switch_vds_hg | 70 switch_vds_hg | 66 margin_min_lp | -160 switch_vds_hg | -21 switch_vds_hg | 66 margin_min_lp | 73 margin_min_hg |
| 1.200 | 60 switch_vds_hg | -87 switch_vds_hg | 47 switch_vds_hg | 67 margin_min_lp | -180 switch_vds_hg | -43 switch_vds_hg | 67 margin_min_lp | 73 margin_min_hg |
| 1.225 | 37 switch_vds_hg | -110 switch_vds_hg | 24 switch_vds_hg | 68 margin_min_lp | -198 switch_vds_hg | -65 switch_vds_hg | 68 margin_min_lp | 55 switch_vds_hg |
| 1.250 | 15 switch_vds_hg | -132 switch_vds_hg | 1 switch_vds_hg | 69 margin_min_lp | -212 switch_vds_hg | -87 switch_vds_hg | 69 margin_min_lp | 33 switch_vds_hg |
| 1.275 | -8 switch_vds_hg | -154 switch_vds_hg | -22 switch_vds_hg | 70 margin_min_lp | -223 switch_vds_hg | -109 switch_vds_hg | 70 margin_min_lp | 10 switch_vds_hg |
| 1.300 | -30 switch_vds_hg | -175 switch_vds_hg | -45 switch_vds_hg | 71 margin_min_lp | -230 switch_vds_hg | -131 switch_vds_hg | 71 margin_min_lp | -13 switch_vds_hg |
| 1.325 | -53 switch_vds_hg | -194 switch_vds_hg | -68 switch_vds_hg | 72 margin_min_lp | -235 switch_vds_hg | -153 switch_vds_hg | 68 switch_vds_hg | -35 switch_vds_hg |
| 1.350 | -75 switch_vds_hg | -210 switch_vds_hg | -92 switch_vds_hg | 72 margin_min_hg | -239 switch_vds_hg | -174 switch_vds_hg | 45 switch_vds_hg | -58 switch_vds_hg |
