# Power-down current at the fast, hot crossing

The own power-down rows hold the supply current with en low to 1 uA. The wake benches
hold them at the four locked corners, where the extracted chip drew at most 0.022 uA
(ff_cold). At the crossing of fast MOS with high-resistance passives, hot and at 1.08 V
(ff_hot_wcs), `signoff sim bench/crossings.toml wake_hg` and `wake_lp` on the extracted
core of commit 130003e gave 1.009 and 1.008 uA, so the rows were missed there. A reviewer
had first seen the figure in an operating point of the chip.

Cause, from an operating point of the same deck with en low: the 200 um mixer supply
header (l = 0.13 um) leaked 0.55 uA at 85 C on fast silicon. That current lifts vmix to
14 mV, and the next stage's 50 kohm loads on ifp and ifn return it to vss through the
mixer loads. The remaining 0.46 uA is spread over the other blocks.

Fix: the header is drawn at l = 0.18 um. In the same operating point the header then
leaks 0.18 uA and the chip 0.63 uA, while the header's drop with en high grows from 8.4 to
13.1 mV at 0.88 mA (0.25 um would leak 0.10 uA for an 18.9 mV drop). The bias and
power-down blocks are schematic only, so no layout changes.

With the 0.18 um header, `wake_hg` and `wake_lp` at ff_hot_wcs on the extracted core gave
0.635 and 0.633 uA with unchanged wake-up times (0.31 and 0.37 us), and `mixer_op` kept
every headroom row: at ff_hot_wcs the low-power switch Vds went from 0.268 to 0.266 V,
and at ss_hot the smallest high-gain margin from 43.6 to 39.3 mV. These runs were made
on the working tree just before the commit that carries the change. The wake benches
do not run at the crossings in CI, so this record is the row's only figure there.
