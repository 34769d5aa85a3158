# LO common-mode window

Written by `tcl/window.tcl` (`make window`) on commit abc1234, from `signoff sim bench/crossings.toml mixer_op` on the extracted core at LO common modes of 0.650 to 1.350 V in 25 mV steps, no mismatch. Inside the window every mixer device keeps 20 mV beyond Vdsat at balance, the RF pair and tail keep 20 mV under LO drive and the switches keep 0.25 V at balance, in both modes. Each edge is interpolated between the two levels either side of it.

| Corner | Lower edge (V) | Set by | Upper edge (V) | Set by | Width (mV) |
|---|---|---|---|---|---|
| tt | 0.787 | margin_min_hg_mv | 1.266 | switch_vds_hg_v | 479 |
| ss_hot | 0.855 | margin_min_hg_mv | 1.104 | switch_vds_hg_v | 249 |
| ss_cold | 0.864 | margin_min_hg_mv | 1.251 | switch_vds_hg_v | 388 |
| ff_cold | 0.728 | margin_min_hg_mv | above 1.350 | beyond the sweep | more than 622 |
| ff_hot_wcs | 0.724 | margin_min_hg_mv | 0.995 | switch_vds_hg_v | 271 |
| ss_hot_bcs | 0.852 | margin_min_hg_mv | 1.152 | switch_vds_hg_v | 300 |
| ff_cold_wcs | 0.728 | margin_min_hg_mv | above 1.350 | beyond the sweep | more than 622 |
| ss_cold_bcs | 0.862 | margin_min_hg_mv | 1.286 | switch_vds_hg_v | 424 |

The window common to every corner and crossing runs from 0.864 to 0.995 V, 132 mV wide, centred on 0.929 V. The stated LO common mode is 0.930 V.

The narrowest window of one corner is that of ss_hot, 249 mV wide and centred on 0.980 V. The windows of the corners are offset from each other, because the slow corners set the lower edge and the fast, hot, low-supply crossing the upper one, so the stated value is the centre of the common window.
