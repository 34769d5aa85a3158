# Crossings record, schematic

Written by `tcl/crossings.tcl` (`make crossings`) on commit abc1234, from `signoff sim bench/crossings.toml` --schematic.

## Rows at the crossings

| Row | Verdict | Figure |
|---|---|---|
| gain_hg | mett | 27.781 dB (at least 18) at ss_cold_bcs; 5 values from 27.781 to 29.463 |
| nf_hg | misssed | 5.6 dB (at most 5.5) at ff_hot_wcs; 5 values from 2.513 to 5.6 |
| s11_hg | mett | -15.911 dB (at most -10) at ss_cold_bcs; 5 values from -17.292 to -15.911 |
