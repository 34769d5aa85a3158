# Crossings record, schematic

Written by `tcl/crossings.tcl` (`make crossings`) on commit abc1234, from `signoff sim bench/crossings.toml` --schematic.

## Rows at the crossings

| Row | Verdict | Figure |
|---|---|---|
| gain_hg | met | 27.781 dB (at least 18) at ss_cold_bcs; 5 values from 27.781 to 29.463 |
| nf_hg | missed | 5.6 dB (at most 5.5) at ff_hot_wcs; 5 values from 2.513 to 5.6 |
| s11_hg | met | -15.911 dB (at most -10) at ss_cold_bcs; 5 values from -17.292 to -15.911 |

## LO common-mode window

| Corner | 0.65 V | 0.75 V | 0.85 V | Window |
|---|---|---|---|---|
| tt | 23 / 67 | 49 / 98 | 55 / 103 | 0.65 to 0.85 V |
| ss_hot | -28 / 14 | 49 / 93 | 56 / 106 | 0.75 V upward |
| ss_cold | -46 / -1 | -2 / 9 | 10 / 13 | none |
