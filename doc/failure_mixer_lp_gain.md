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

Attempt 1 (this layout) is recorded here. The chain rows are unaffected: the
low-power conversion gain is at least 19.5 dB at the four corners and the
crossings on the extracted core against the specification's 12 dB. The row
stays in `signoff/pending` until the mixer is mended. The fixes in view are a
mode-dependent bleed (half the RF pair current in low power, which the load
drop allows because the low-power tail is half the high-gain one) and shorter
drainp and drainn bars between the quad and the bleed sources.

A schematic run at ff_cold (`signoff sim ... mixer_lo --schematic`, scratch copy
of the mixer) with the first cut's 16-times bleed in both modes gave 4.23 dB in
low power against 3.13 dB with the 24-times bleed, and 8.28 dB against 7.73 dB
in high gain. With the extraction's 1.2 dB loss that is only about 3.0 dB, so a
mode-dependent bleed must go lower than 16 times in low power.
