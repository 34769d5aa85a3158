# Low-power mixer gain after extraction

The mixer's own row holds its conversion gain, tank ends to IF under LO drive,
to the worst-corner budget of the Siemix architecture (section Budgets): 5 dB in
high gain and 3 dB in low power. On the schematic the low-power figure was
5.2 dB at tt and 3.0 dB at ff_cold. The extracted mixer (`signoff run
signoff/siemix_mixer.toml`) gave 3.9 dB at tt and 1.93 dB at ff_cold, so the
row is missed at ff_cold. High gain lost 0.7 dB and still reads 7.2 dB there.

Cause, from the schematic against the extracted runs: the PMOS bleed takes
three quarters of each RF pair current (the R10 fix), so in low power each
switch pair carries only 50 uA and its input conductance is low. The quad
source nodes (drainp, drainn) carry 90 fF of extracted wiring on top of the
RF pair, switch and bleed junctions, and that capacitance takes a larger share
of the RF current at 1.575 GHz when the switches are slow to accept it.
ff_cold is worst because its loads are 32% low.

Attempt 1, the layout of commit 7eb2ee9, is the one described above. The chain
rows were unaffected: the low-power conversion gain stayed at 19.5 dB or more at
the four corners and the crossings on the extracted core.

A schematic run at ff_cold (`signoff sim ... mixer_lo --schematic`, scratch copy
of the mixer) with the first cut's 16-times bleed in both modes gave 4.23 dB in
low power against 3.13 dB with the 24-times bleed, and 8.28 dB against 7.73 dB
in high gain. With the extraction's 1.2 dB loss that is only about 3.0 dB, so a
mode-dependent bleed must go lower than 16 times in low power.

## Fix

Attempt 2 makes the bleed depend on the mode. A second PMOS reference diode
(4 um, two fingers) sits beside the 2 um one, and a small PMOS switch driven by
hg connects its source in low power only. The bleed sources then mirror 8 times
the reference current instead of 24 times, so in low power each switch pair
carries three quarters of its side current, and its input conductance is three
times higher against the quad-source wiring. High gain is unchanged. The mixer
gains an hg port, drawn as a Metal2 pin on the right edge, and the two devices
sit in the bleed's n-well beside the bleed sources, so the quad-source wiring is
untouched.

Schematic runs at ff_cold with the low-power bleed at 0, 4 and 8 times gave
4.51, 4.46 and 4.40 dB. At ff_hot_wcs the bleed switched off entirely let the
IF common mode fall to 0.69 V in low power and gave only 4.79 dB, against 5.91 dB
at 8 times, so 8 times was kept.

`signoff sim signoff/siemix_mixer.toml mixer_lo` on the extracted mixer of
commit 01dd1e3:

| Corner | Gain, hg | Gain, lp | Margin, hg | Margin, lp | IF common mode, lp |
|---|---|---|---|---|---|
| tt | 9.03 dB | 5.77 dB | 59.3 mV | 99.9 mV | 0.98 V |
| ss_hot | 10.25 dB | 6.73 dB | 60.6 mV | 102.9 mV | 0.80 V |
| ff_cold | 7.16 dB | 4.01 dB | 59.5 mV | 98.6 mV | 1.16 V |
| ff_hot_wcs | 9.21 dB | 4.33 dB | 43.7 mV | 86.6 mV | 0.78 V |

The low-power row now holds with 1 dB to spare at ff_cold, and high gain still
reads 7.16 dB there (7.2 dB before).
