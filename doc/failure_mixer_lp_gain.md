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
(2 um, like the first) sits beside the reference, and a small PMOS switch driven
by hg connects its source in low power only. The bleed sources then mirror 12
times the reference current instead of 24 times, so in low power each switch
pair carries half of its side current instead of a quarter, and its input
conductance is twice as high against the quad-source wiring. High gain is
unchanged. The mixer gains an hg port, drawn as a Metal2 pin on the right edge,
and the two devices sit in the bleed's n-well beside the bleed sources, so the
quad-source wiring is untouched.

Schematic runs at ff_cold with the low-power bleed at 0, 4 and 8 times gave
4.51, 4.46 and 4.40 dB. At ff_hot_wcs the bleed switched off entirely let the
IF common mode fall to 0.69 V in low power and gave only 4.79 dB.

The first version of the fix (commit 01dd1e3) used 8 times. A reading of that
change found two faults that `mixer_lo` does not show:
- the switch Vds at balance in low power was 0.238 V at ff_hot_wcs against the
  0.25 V of the headroom rows, because the loads then carry three quarters of
  each side current;
- `mixer_op` held the new mode switch, which works in the linear region, and in
  high gain the cut-off diode, whose source floats at leakage levels, to the
  20 mV saturation margin, so the locked-corner margin rows failed.

The bleed was set to 12 times in low power, `mixer_op` leaves out devices gated
by hg and, in high gain, the branch they cut off (and prints what it left out),
and the mixer's configuration now holds the headroom rows of `mixer_op` at
ff_hot_wcs as well.

Runs on the extracted mixer of the 12-times layout (`signoff sim`, extracted
core): `mixer_lo` at ff_cold gave 7.16 dB in high gain and 3.86 dB in low
power, with 100 mV of margin. `mixer_op` at ff_hot_wcs gave a switch Vds of
0.288 V (high gain) and 0.268 V (low power), an IF common mode of 0.83 V in low
power and at least 33 mV of margin, and at tt and ss_hot the high-gain margins
of 52.8 and 43.6 mV are those of the layout before the change. The figures of
every corner come from the sign-off run named in the README.
